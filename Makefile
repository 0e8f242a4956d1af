# Receive lane
PYTHON ?= python3
CORNER ?= tt

.PHONY: test check lane lane17 lane31 dice dice_survey logic flow plots sar_sweep clean wire2x wire2x_blocks crossings

# Short tests, then the whole sign-off
test: check
	bash scripts/signoff_gate.sh signoff/lane.toml

check:
	$(PYTHON) -m pytest -q tests

# Transistor lane at one corner
lane:
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# Transistor lane at the -17 dBm levels and the code searched there, at one corner
lane17:
	signoff sim signoff/lane.toml lane_margin --corner $(CORNER) --out build/lane17_$(CORNER)

# Transistor lane on the stretch of PRBS31 that holds its 31 ones and 28 zeros, at fast and slow
# The row model_agreement is of the repeated PRBS7 and stays unmeasured on this pattern, so each
# signoff sim exits 1 and make goes on (the leading -); read bit_errors and the eye in each run.
lane31:
	-LANE_PATTERN=prbs31 signoff sim signoff/lane.toml lane --corner fast --out build/lane31_fast
	-LANE_PATTERN=prbs31 signoff sim signoff/lane.toml lane --corner slow --out build/lane31_slow

# Dice at typical (rxlane.die): every transistor of every lane instance its own 15 mV threshold draw.
# dice_survey runs the front-end and slicer trim searches on dice 1 to 20; dice runs the transistor
# lane of each die in DICE at the trims that the searches find on that die's own decks.
# DICE: from the survey at commit 054c4a8, die 9 has the largest LA offset after the
# front end's search, die 4 the largest untrimmed slicer offset, die 19 the largest slicer code and
# die 10 the largest untrimmed integrator offset.
DICE ?= 9 4 19 10
dice_survey:
	BALANCE_DICE=1 signoff sim signoff/lane.toml balance --corner tt --out build/dice_survey_balance
	OFFSET_DICE=1 OFFSET_SEEDS=$(shell seq -s, 1 20) signoff sim signoff/lane.toml offset --corner tt \
		--out build/dice_survey_offset

dice: $(addprefix die_,$(DICE))

die_%:
	LANE_DIE=$* signoff sim signoff/lane.toml lane --corner tt --out build/dice/die$*

logic:
	signoff sim signoff/lane.toml logic

# Logic through the OpenROAD flow, timed at the slow and fast Liberty corners
flow:
	signoff sim signoff/lane.toml flow --out build/flow

# SAR conversions at 5, 50 and 300 uA, which the sign-off run leaves out for time
sar_sweep:
	SAR_SINKS=5,50,300 signoff sim signoff/lane.toml sar --corner $(CORNER) --out build/sar_sweep_$(CORNER)

# Plots of doc/ from fresh runs of the model, lane and flow benches
# The lane bench at slow also runs the lane at doubled wire load, for the rows that sit there.
# The channel plot runs its own AC decks on the model runs' netlists, and the layout plot draws
# the routed logic with the klayout module of PYTHON_EXE.
REVISION = $(shell git rev-parse --short HEAD)
PLOTS ?= build/plots
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LEF = $(FLOW_HOME)/platforms/asap7/lef
plots:
	signoff sim signoff/lane.toml model --corner slow --out $(PLOTS)/model_slow
	signoff sim signoff/lane.toml model --corner tt --out $(PLOTS)/model_tt
	signoff sim signoff/lane.toml model --corner fast --out $(PLOTS)/model_fast
	signoff sim signoff/lane.toml lane --corner slow --out $(PLOTS)/lane_slow
	signoff sim signoff/lane.toml lane --corner tt --out $(PLOTS)/lane_tt
	signoff sim signoff/lane.toml flow --out $(PLOTS)/flow
	$(PYTHON) scripts/plot_channel.py $(PLOTS)/model_slow/spec/model/slow $(PLOTS)/model_tt/spec/model/tt \
		$(PLOTS)/model_fast/spec/model/fast --work $(PLOTS)/channel --png doc/channel.png \
		--label "AC run of the model bench's block netlists at slow, tt and fast, $(REVISION)"
	$(PYTHON) scripts/plot_eye.py $(PLOTS)/lane_slow/spec/lane/slow --png doc/eye_slow.png \
		--label "lane bench, slow, $(REVISION)"
	$(PYTHON) scripts/plot_eye.py $(PLOTS)/lane_tt/spec/lane/tt --png doc/eye_tt.png \
		--label "lane bench, tt, $(REVISION)"
	$(PYTHON) scripts/plot_model.py $(PLOTS)/model_slow/spec/model/slow --png doc/model_eye_slow.png \
		--label "model bench, slow, $(REVISION)"
	$(PYTHON) scripts/plot_model.py $(PLOTS)/model_tt/spec/model/tt --png doc/model_eye_tt.png \
		--label "model bench, tt, $(REVISION)"
	$(PYTHON) scripts/plot_bathtub.py $(PLOTS)/model_slow/spec/model/slow $(PLOTS)/model_tt/spec/model/tt \
		$(PLOTS)/model_fast/spec/model/fast --png doc/model_bathtub.png --label "model bench, $(REVISION)"
	$(PYTHON) scripts/plot_training.py $(PLOTS)/model_tt/spec/model/tt/training/training_results.json \
		--png doc/training_tt.png --label "-20 dBm, model bench, tt, $(REVISION)"
	$(PYTHON) scripts/plot_sweep.py $(PLOTS)/model_tt/spec/model/tt $(PLOTS)/model_slow/spec/model/slow \
		$(PLOTS)/model_fast/spec/model/fast --png doc/sensitivity_codes.png --label "model bench, $(REVISION)"
	$(PYTHON) scripts/plot_noise.py $(PLOTS)/model_slow/spec/model/slow --png doc/noise_blocks_slow.png \
		--label "model bench, slow, $(REVISION)"
	$(PYTHON) scripts/plot_layout.py $(PLOTS)/flow --work $(PLOTS)/layout --png doc/routed_logic.png \
		--klayout-python "$(KLAYOUT_PYTHON)" --lef $(LEF)/asap7_tech_1x_201209.lef \
		$(addprefix --lef ,$(wildcard $(LEF)/asap7sc7p5t_28_*_1x_*.lef)) --label "flow bench, $(REVISION)"

# Lane at 1x and 2x wire load at every corner, with its datasheet section
# A lane run holds two ngspice processes during its block runs, so JOBS 4 fills the 8 cores.
JOBS ?= 4
wire2x:
	$(PYTHON) scripts/wire2x.py run --jobs $(JOBS)
	$(PYTHON) scripts/wire2x.py report

# Lane with one block's wire load doubled at a time
wire2x_blocks:
	$(PYTHON) scripts/wire2x.py blocks --root build/wire2x_blocks --corner $(CORNER) --jobs $(JOBS)
	$(PYTHON) scripts/wire2x.py blocks-report --root build/wire2x_blocks --corner $(CORNER)

# Block decks, noise, la_zero, lane and balance at the four crossed corners
crossings:
	$(PYTHON) scripts/crossings.py run --jobs $(JOBS)
	$(PYTHON) scripts/crossings.py report

clean:
	rm -rf build spec
