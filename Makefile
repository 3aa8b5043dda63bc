CONFIG = signoff/mintrel.toml
BENCHES = function startup loop settle thd noise supply dac trim transition rails

.PHONY: all gmid test signoff typical check crossings clean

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

# Each configuration's shortest bench once at the range crossings, outside CI; doc/crossings.rst keeps the figures.
CROSSINGS = ss_3v6_m40c ff_3v0_105c ff_3v6_m40c_rcwcs ss_3v0_105c_rcbcs
BLOCKS = input_pairs current_switch folded_cascode trim_dac

crossings: layout
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim crossings/mintrel.toml function --corner $$corner --out build/crossings/mintrel_$$corner \
	    > build/crossings/mintrel_$$corner.log 2>&1; \
	  for block in $(BLOCKS); do \
	    signoff sim crossings/$$block.toml $$block --corner $$corner --out build/crossings/$${block}_$$corner \
	      > build/crossings/$${block}_$$corner.log 2>&1; \
	  done; \
	done
	for log in build/crossings/*.log; do echo "$$log"; grep '^row' $$log || echo "  no row printed"; done

clean:
	rm -rf build
