CONFIG = signoff/mintrel.toml
BENCHES = function startup loop sweep settle thd noise supply dac trim transition rails

.PHONY: all gmid test signoff typical schematic check crossings clean layout pictures \
	model-run model-trim model-temperature model-thd model-devices model-records offset-common-mode

all: gmid

gmid:
	python3 -m mintrel.gmid

test:
	python3 -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)

# Every bench at the typical corner, one after the other; spec/table.md of each run holds its figures.
typical: layout
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

check: test signoff

layout:
	python3 layout/draw.py

pictures: layout
	klayout -zz -r layout/picture.py

# The macro's function, loop, noise and settle benches and each drawn block's own bench at every
# range crossing, outside CI; doc/crossings.rst keeps the figures. Crossings run in parallel under
# make -j, one ngspice each.
CROSSINGS = $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossings/corners.toml)
BLOCKS = input_pairs current_switch folded_cascode trim_dac
CROSSING_BENCHES = function loop noise settle
CROSSING_LOGS = $(foreach corner,$(CROSSINGS),build/crossings/$(corner).log)

crossings: layout
	rm -rf build/crossings
	$(MAKE) $(CROSSING_LOGS)
	for log in $(CROSSING_LOGS); do echo "$$log"; grep '^row' $$log || echo "  no row printed"; done

build/crossings/%.log:
	mkdir -p build/crossings
	{ signoff sim crossings/mintrel.toml $(CROSSING_BENCHES) --corner $* --out build/crossings/mintrel_$* -j 1; \
	  for block in $(BLOCKS); do \
	    signoff sim crossings/$$block.toml $$block --corner $* --out build/crossings/$${block}_$* -j 1; \
	  done; } > $@.part 2>&1; mv $@.part $@

# The main benches at the typical corner with every block as its schematic, for the comparison
# with the extracted core in the design notes.
SCHEMATIC_BENCHES = function loop sweep settle noise supply

schematic:
	signoff sim $(CONFIG) $(SCHEMATIC_BENCHES) --schematic --corner tt --out build/schematic

# Records of the behavioural model, too long for CI, against the transistors where they can be.
# model-run leaves the extracted netlist and the headers of the nominal tt run and of samples 1 and 2;
# doc/model.rst keeps what the records print, failures too.
MODEL_RUN = build/model_records/run
MODEL_RECORDS = build/model_records

model-run: layout
	signoff sim $(CONFIG) model --corner tt --samples 2 -j 1 --out $(MODEL_RUN)

model-trim: model-run
	python3 -m mintrel.model_records trim --run $(MODEL_RUN) --sample 1 --out $(MODEL_RECORDS)/trim.txt

model-temperature: model-run
	python3 -m mintrel.model_records temperature --run $(MODEL_RUN) --sample 1 --out $(MODEL_RECORDS)/temperature.txt

model-thd: model-run
	python3 -m mintrel.model_records thd --run $(MODEL_RUN) --out $(MODEL_RECORDS)/thd.txt

model-devices: model-run
	python3 -m mintrel.model_records devices --run $(MODEL_RUN) --sample 1 --out $(MODEL_RECORDS)/devices.txt

# Every record runs even when one fails, and the target fails if any did.
model-records: model-run
	status=0; \
	python3 -m mintrel.model_records thd --run $(MODEL_RUN) --out $(MODEL_RECORDS)/thd.txt || status=1; \
	python3 -m mintrel.model_records trim --run $(MODEL_RUN) --sample 1 --out $(MODEL_RECORDS)/trim.txt || status=1; \
	python3 -m mintrel.model_records temperature --run $(MODEL_RUN) --sample 1 \
	  --out $(MODEL_RECORDS)/temperature.txt || status=1; \
	python3 -m mintrel.model_records devices --run $(MODEL_RUN) --sample 1 --out $(MODEL_RECORDS)/devices.txt || status=1; \
	exit $$status

# Trimmed offset over source common mode, outside CI. The sign-off's trim run leaves each sample's
# seeded header and netlist, and the sweep trims each sample at VDDA/2 and reads it at nine source
# common modes from 0 to VDDA. TRIM_RUN may name a sign-off run folder that holds the trim samples
# already (build/signoff/mintrel after signoff run), which skips the trim run. Both steps always
# run, and the target fails if either did.
COMMON_MODE = build/common_mode
SAMPLES = 30
JOBS = 2
TRIM_RUN =

offset-common-mode: layout
	mkdir -p $(COMMON_MODE)
	status=0; run="$(TRIM_RUN)"; \
	if [ -z "$$run" ]; then \
	  run=$(COMMON_MODE)/run; \
	  signoff sim $(CONFIG) trim --corner tt --samples $(SAMPLES) -j $(JOBS) --out $$run \
	    > $(COMMON_MODE)/run.log 2>&1 || status=1; \
	  grep '^row' $(COMMON_MODE)/run.log || echo "no row printed"; \
	fi; \
	python3 -m mintrel.trim_command sweep --run $$run --samples $(SAMPLES) --jobs $(JOBS) \
	  --out $(COMMON_MODE)/offset.txt || status=1; \
	exit $$status

clean:
	rm -rf build

# Datasheet plots from one run folder, every plot unless PLOTS names some; doc/datasheet.rst
# names the run behind each. The offset over source common mode is drawn from the table that
# COMMON_MODE_TABLE names (build/common_mode/offset.txt after make offset-common-mode).
RUN = build/signoff/mintrel
PLOTS =
COMMON_MODE_TABLE =

plots:
	python3 doc/plots.py $(RUN) $(PLOTS) $(if $(COMMON_MODE_TABLE),--common-mode $(COMMON_MODE_TABLE))
