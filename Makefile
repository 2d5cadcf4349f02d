# gunjit: benches, measurement tests and sign-off
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ
RUN ?= build/signoff/gunjit/spec
MODEL_RUN ?= $(RUN)/model/$(CORNER)
RECORDS ?= doc

.PHONY: test unit signoff transfer transfer-schematic clocking system crossings lsb decode wake power leak \
	linearity noise sequencer layout extracted layout-png model-mismatch model-rms-sweep model-cdf datasheet-plots \
	stage-steps starver-share outside-share stage-sensitivity clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q

# Every configuration, whole, all at once, each into its own log. SIGNOFF OPEN (exit 0)
# means every failure is listed in signoff/pending; FAIL and ERROR stop the build. The
# drawn core is built and extracted first.
signoff: extracted
	@mkdir -p build
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/signoff-$$name.log; \
		[ "$$(cat build/signoff-$$name.status)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# The macro's main job at one corner: stepped offsets in, codes out.
transfer: extracted
	signoff sim signoff/gunjit.toml decode --corner $(CORNER)
	@cat build/signoff/gunjit.sim.decode/spec/decode/$(CORNER)/transfer.csv

# The same with the schematic core in place of the drawn one.
transfer-schematic:
	signoff sim signoff/gunjit.toml decode --corner $(CORNER) --schematic --out build/signoff/gunjit.sim.decode-schematic
	@cat build/signoff/gunjit.sim.decode-schematic/spec/decode/$(CORNER)/transfer.csv

# The clock rates and high times at which the macro decodes, at the three corners, two at a
# time. Outside CI.
clocking: extracted
	signoff sim sweeps/clocking.toml clocking --corner typ,slow_cold,fast_hot -j 2
	@for corner in typ slow_cold fast_hot; do \
		echo "== $$corner"; cat build/signoff/clocking.sim.clocking/spec/clocking/$$corner/clocking.csv; \
	done

# The sequencer and the macro through d_cosim, which the wake bench runs, and its counts.
system: extracted
	signoff sim signoff/gunjit.toml wake --corner $(CORNER)
	@cat build/signoff/gunjit.sim.wake/spec/wake/$(CORNER)/counts.csv

lsb decode wake power leak linearity noise: extracted
	signoff sim signoff/gunjit.toml $@ --corner $(CORNER)

# The sequencer's bench, its reset test and its flow, outside signoff.
sequencer:
	bash benches/sequencer.sh
	bash benches/reset.sh
	env PYTHONPATH=. $(PYTHON) flow/run.py

# The drawn core. The kit's PCells need the klayout module of $(PYTHON_EXE), and each
# import of the kit writes under TMPDIR, so every run gets its own.
layout:
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp $(PYTHON_EXE) layout/gj_core.py

# Magic's netlist of the drawn core, then one device line for each group of parallel
# fingers, which the configurations simulate.
extracted: layout
	signoff extract signoff/gj_core.toml gj_core -D merged=""
	$(PYTHON) layout/merge_fingers.py build/extracted/gj_core.spice build/extracted/gj_core_merged.spice

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout/gj_core.gds doc/layout.png

# Each block's shortest bench at the crossings of the ranges, outside CI.
crossings: extracted
	signoff run crossings/crossings.toml

# RECORDS
# Too long for CI. Each writes a CSV, whose first line names its input folder and the
# commit, and a PNG into $(RECORDS). RUN is a spec folder of signoff (a whole run, or
# build/signoff/gunjit.sim.BENCH/spec for one bench), and MODEL_RUN a folder holding
# blocks.csv and model.csv.
model-mismatch:
	env PYTHONPATH=. $(PYTHON) records/model_records.py --output $(RECORDS) mismatch $(RUN)/linearity

model-rms-sweep:
	env PYTHONPATH=. $(PYTHON) records/model_records.py --output $(RECORDS) rms-sweep $(MODEL_RUN)

model-cdf:
	env PYTHONPATH=. $(PYTHON) records/model_records.py --output $(RECORDS) cdf $(MODEL_RUN)

datasheet-plots:
	env PYTHONPATH=. $(PYTHON) records/datasheet.py --output $(RECORDS) all $(RUN)

# STAGE PAIR
# The input gates, the bias and both lines from their schematics, with tap loads and no
# latches, at typ (benches/lines.toml). Each target writes its record into $(RECORDS).
# starver-share runs the lines with the starvers' mismatch switched off in copies of the
# line netlists, which leaves the switching devices' share of the stage step, and
# outside-share switches off every switch and starver, which leaves the rest.
LINES_RUN ?= build/lines

stage-steps:
	signoff sim benches/lines.toml steps --corner typ --samples 30 -j 2 --out $(LINES_RUN)/steps
	env PYTHONPATH=. $(PYTHON) records/stage_records.py --output $(RECORDS) --name stage_steps \
		--about "lines" steps $(LINES_RUN)/steps/spec/steps

starver-share:
	signoff sim benches/lines.toml starvers_matched --corner typ --samples 30 -j 2 --out $(LINES_RUN)/starvers
	env PYTHONPATH=. $(PYTHON) records/stage_records.py --output $(RECORDS) --name starver_share \
		--about "lines with the starvers' mismatch off" steps $(LINES_RUN)/starvers/spec/starvers_matched

outside-share:
	signoff sim benches/lines.toml stages_matched --corner typ --samples 30 -j 2 --out $(LINES_RUN)/stages
	env PYTHONPATH=. $(PYTHON) records/stage_records.py --output $(RECORDS) --name outside_share \
		--about "lines with the mismatch of every switch and starver off" steps \
		$(LINES_RUN)/stages/spec/stages_matched

stage-sensitivity:
	signoff sim benches/lines.toml gate length mobility --corner typ -j 2 --out $(LINES_RUN)/sensitivity
	env PYTHONPATH=. $(PYTHON) records/stage_records.py --output $(RECORDS) --name stage_gate_sensitivity \
		--about "gate offsets of 20 mV, per mV" sensitivity $(LINES_RUN)/sensitivity/spec/gate
	env PYTHONPATH=. $(PYTHON) records/stage_records.py --output $(RECORDS) --name stage_length_sensitivity \
		--about "length offsets of 5 nm, per nm" sensitivity $(LINES_RUN)/sensitivity/spec/length
	env PYTHONPATH=. $(PYTHON) records/stage_records.py --output $(RECORDS) --name stage_mobility_sensitivity \
		--about "mobility factor moved by 1 %, per %" sensitivity $(LINES_RUN)/sensitivity/spec/mobility

clean:
	rm -rf build
