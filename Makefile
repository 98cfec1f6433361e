PYTHON ?= python3
CORNER ?= tt
RUN := build/run

.PHONY: setup loop loop-full test signoff plots benches clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

# the typical-corner lock, as signoff runs it, with its run folder kept
loop: setup
	$(PYTHON) benches/loop.py --corner $(CORNER) --out $(RUN)/loop-$(CORNER)

# the whole loop on transistors, about 70 minutes of one core a corner
loop-full: setup
	$(PYTHON) benches/loop.py --full --corner $(CORNER) --out $(RUN)/loop-full-$(CORNER)

test: setup
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/khatune.toml

# LOOP_RUN is a loop bench's run folder (make loop's, or signoff's build/signoff/khatune/spec/loop/tt)
LOOP_RUN ?= $(RUN)/loop-tt
RUN_NAME ?= make loop at tt
plots:
	$(PYTHON) -m khatune.plot lock $(LOOP_RUN) doc/lock_transient_tt.png --run "$(RUN_NAME)"

# block sizing benches, one deck each
BENCHES := $(basename $(notdir $(wildcard benches/*.sp)))

benches: $(addprefix bench-,$(BENCHES))

bench-%: benches/%.sp
	$(PYTHON) -m khatune.spice $< --corner $(CORNER) --out $(RUN)/$*-$(CORNER)

clean:
	rm -rf build

# the control logic's cocotb bench around the model, with its run folder kept
.PHONY: logic
logic: setup
	$(PYTHON) benches/logic.py --out $(RUN)/logic

# the model bench at one corner, with its block runs kept; the committed parameters come from model-params
.PHONY: model model-params
model: setup
	$(PYTHON) benches/model.py --corner $(CORNER) --out $(RUN)/model-$(CORNER)

# the committed parameters of one corner; MODEL_REUSE=1 fits again from the block runs already in MODEL_FOLDER (a
# make model folder, or signoff's spec/model/CORNER folder for the drawn ring's extraction)
MODEL_FOLDER ?= $(RUN)/model-$(CORNER)
model-params: setup
	$(PYTHON) -m khatune.model.fit --corner $(CORNER) --folder $(MODEL_FOLDER) \
		--out khatune/model/params_$(CORNER).json $(if $(MODEL_REUSE),--reuse)

# the phase noise plot from a model bench's run folder at tt (make model's, or signoff's
# build/signoff/khatune/spec/model/tt)
MODEL_RUN ?= $(RUN)/model-tt
MODEL_RUN_NAME ?= make model at tt
.PHONY: phase-noise
phase-noise:
	$(PYTHON) -m khatune.plot phase-noise $(MODEL_RUN) doc/phase_noise.png --run "$(MODEL_RUN_NAME)"

# the ring bench at one corner outside signoff, with its run folder kept (KHATUNE_RING_JOBS limits its ngspice runs)
.PHONY: ring
ring: setup
	$(PYTHON) benches/ring.py --corner $(CORNER) --out $(RUN)/ring-$(CORNER)

# the ring bench against its full characterisation (both ends of the control range at every mid code, longer
# counts, every 16th fine code) at one corner, the largest difference of each figure and of the per-code
# frequencies and overlaps; RING_REFERENCE names another reference run folder and skips the full run
RING_REFERENCE ?= $(RUN)/ring-full-$(CORNER)
.PHONY: ring-check
ring-check: setup
ifeq ($(RING_REFERENCE),$(RUN)/ring-full-$(CORNER))
	$(PYTHON) benches/ring.py --full --corner $(CORNER) --out $(RING_REFERENCE)
endif
	$(PYTHON) benches/ring.py --corner $(CORNER) --out $(RUN)/ring-$(CORNER)
	$(PYTHON) -m khatune.ringcheck $(RING_REFERENCE) $(RUN)/ring-$(CORNER)


# the drawn ring: its GDS, checked for the kit's rule licon.15, which signoff's DRC deck leaves out (layout/rules.py),
# Magic's extraction at each corner's capacitance (signoff's nominal one for tt, Magic's
# high style for ss and low style for ff) and the merged netlists build/extracted/CORNER/ring.spice that the
# benches simulate
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
EXTRACTED := build/extracted
RING_GDS := build/layout/ring.gds
.PHONY: ring-gds ring-layout ring-plot
ring-gds:
	$(KLAYOUT_PYTHON) layout/ring.py $(RING_GDS)

ring-layout: ring-gds
	$(KLAYOUT_PYTHON) layout/rules.py $(RING_GDS)
	signoff extract signoff/ring.toml
	$(PYTHON) layout/extract.py run hrhc $(EXTRACTED)/ss/ring_extracted.spice
	$(PYTHON) layout/extract.py run lrlc $(EXTRACTED)/ff/ring_extracted.spice
	$(PYTHON) layout/merge.py $(EXTRACTED)/ring.spice $(EXTRACTED)/tt/ring.spice
	$(PYTHON) layout/merge.py $(EXTRACTED)/ss/ring_extracted.spice $(EXTRACTED)/ss/ring.spice
	$(PYTHON) layout/merge.py $(EXTRACTED)/ff/ring_extracted.spice $(EXTRACTED)/ff/ring.spice
	$(PYTHON) layout/extract.py check $(EXTRACTED)/tt/ring.spice $(EXTRACTED)/ss/ring.spice $(EXTRACTED)/ff/ring.spice

ring-plot: ring-layout
	$(KLAYOUT_PYTHON) layout/plot.py

# the typical jitter estimate's noise sources ahead of the loop, for khatune-model, from a model bench run folder at
# tt (signoff sim's, on the drawn ring, or make model's build/run/model-tt, on the schematic); NOISE_RUN_NAME goes
# into the file and should name the run's command and commit
NOISE_RUN ?= build/signoff/khatune.sim.model/spec/model/tt
NOISE_RUN_NAME ?= signoff sim signoff/khatune.toml model --corner tt, run folder $(NOISE_RUN), drawn ring from its extraction
.PHONY: noise-sources
noise-sources:
	$(PYTHON) -m khatune.model.noise --folder $(NOISE_RUN) --run "$(NOISE_RUN_NAME)" --out khatune/model/noise_tt.json

# each block's shortest bench at the crossings of the corners' ranges, the ring's drift where the band search's code
# can't tell process from supply and temperature and the model's ramp started hot, two runs at once, each in its own
# folder under build/crossings, and the generated table doc/crossings.md; run outside CI
.PHONY: crossings
crossings: setup ring-layout
	$(PYTHON) -m khatune.crossings --out build/crossings --table doc/crossings.md

# the logic's OpenROAD flow and its timing outside signoff, with its run folder kept
.PHONY: flow
flow:
	$(PYTHON) flow/flow.py --out build/flow

# the temperature ramp's plot from a model bench's run folder at ss or ff (make model's, or signoff's
# build/signoff/khatune/spec/model/ff)
.PHONY: ramp-plot
ramp-plot: MODEL_RUN = $(RUN)/model-ff
ramp-plot: MODEL_RUN_NAME = make model at ff
ramp-plot:
	$(PYTHON) -m khatune.plot ramp $(MODEL_RUN) doc/temperature_ramp.png --run "$(MODEL_RUN_NAME)"

# the period model's runs at one corner, on the schematic with lumped wire on the stage nodes and on the corner's own
# extraction (Magic's high-capacitance style at ss, low at ff, the nominal merged netlist at tt), and their fit
.PHONY: period-fit
period-fit: setup ring-layout
	$(PYTHON) benches/period.py --corner $(CORNER) --out $(RUN)/period-$(CORNER)-schematic
	$(PYTHON) benches/period.py --corner $(CORNER) --source extracted --out $(RUN)/period-$(CORNER)-extracted
	$(PYTHON) -m khatune.period $(RUN)/period-$(CORNER)-schematic/periods.json $(RUN)/period-$(CORNER)-extracted/periods.json
