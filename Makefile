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

# Plots of doc/ from fresh runs of the model and lane benches
REVISION = $(shell git rev-parse --short HEAD)
plots:
	signoff sim signoff/lane.toml model --corner slow --out build/plots/model_slow
	signoff sim signoff/lane.toml model --corner tt --out build/plots/model_tt
	signoff sim signoff/lane.toml model --corner fast --out build/plots/model_fast
	signoff sim signoff/lane.toml lane --corner slow --out build/plots/lane_slow
	$(PYTHON) scripts/plot_model.py build/plots/model_slow/spec/model/slow --eye doc/model_eye_slow.png \
		--bathtub doc/model_bathtub_slow.png --label "model bench, slow, $(REVISION)"
	$(PYTHON) scripts/plot_sweep.py build/plots/model_tt/spec/model/tt build/plots/model_slow/spec/model/slow \
		build/plots/model_fast/spec/model/fast --png doc/sensitivity_codes.png --label "model bench, $(REVISION)"
	$(PYTHON) scripts/plot_noise.py build/plots/model_slow/spec/model/slow --png doc/noise_blocks_slow.png \
		--label "model bench, slow, $(REVISION)"
	$(PYTHON) scripts/plot_training.py build/plots/model_tt/spec/model/tt/training/training_results.json \
		doc/training_tt.png --title "Training at -20 dBm, typical model, seed 1, $(REVISION)"
	$(PYTHON) scripts/plot_eye.py build/plots/lane_slow/spec/lane/slow doc/eye_slow.png \
		--title "Slicer input, slow corner, lane bench, $(REVISION)"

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
