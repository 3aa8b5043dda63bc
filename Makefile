CONFIG = signoff/mintrel.toml
BENCHES = function startup loop settle thd noise supply dac trim transition rails

.PHONY: all gmid test signoff typical check clean

all: gmid

gmid:
	python3 -m mintrel.gmid

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Every bench at the typical corner, one after the other; spec/table.md of each run holds its figures.
typical:
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

check: test signoff

.PHONY: layout
layout:
	python3 layout/draw.py

clean:
	rm -rf build
