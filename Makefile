CONFIG := signoff/aegeq.toml
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
LANE_OUT := build/lane
MODEL_OUT := build/model
MODEL_TT := build/model_tt/spec/model/tt

.PHONY: all test check signoff lane lane-mismatch ctrl flow tapmul layout clean model-converge model-echo model-amplitude

all: test

# UNIT TESTS OF THE MEASUREMENTS
check:
	$(PYTHON) -m pytest -q tests

# CONTROL LOGIC IN ICARUS
ctrl:
	$(PYTHON) benches/ctrl.py

# CONTROL LOGIC THROUGH THE STOCK OPENROAD FLOW (ihp-sg13g2)
flow:
	flow/run.sh build/flow

# WHOLE SIGN-OFF
# Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is in signoff/pending.
# The drawn core's configuration runs beside the lane's, because the lane benches leave cores idle
# for most of their run; its report is printed whole after the lane's, and either failing fails.
signoff: layout
	signoff run signoff/core.toml > build/core_signoff.txt 2>&1 & drawn=$$!; \
	signoff run $(CONFIG); lane=$$?; \
	wait $$drawn; core=$$?; \
	cat build/core_signoff.txt; \
	test $$lane -eq 0 && test $$core -eq 0

test: check signoff

# MAIN JOB: THE LANE AT TT
lane:
	signoff sim $(CONFIG) lane --corner tt --out $(LANE_OUT)
	$(PYTHON) scripts/plot_lane.py $(LANE_OUT)/spec/lane/tt/lane_waves.npz $(LANE_OUT)

# LANE UNDER MISMATCH
# Six fixed-seed samples at 2.25 V and 0 C and three at tt, each from half its own converged
# weights; CI runs the first two of each. The table lists every sample, failures too.
lane-mismatch:
	signoff sim $(CONFIG) lane_mismatch --corner ss_cold --samples 6 --out build/lane_mismatch/ss_cold; \
	signoff sim $(CONFIG) lane_mismatch --corner tt --samples 3 --out build/lane_mismatch/tt; \
	$(PYTHON) scripts/mismatch_table.py build/lane_mismatch | tee build/lane_mismatch/table.txt

tapmul:
	signoff sim $(CONFIG) tapmul --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/tapmul

# MODEL RECORDS TOO LONG FOR CI
# Each writes a small text table to $(MODEL_OUT); the sweeps reuse the parameters fitted at tt.
model-converge:
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out $(MODEL_OUT)/corners
	$(PYTHON) model/records.py converge $(MODEL_OUT)/corners/spec/model $(MODEL_OUT)
	$(PYTHON) scripts/plot_model.py $(MODEL_OUT)/corners/spec/model/tt $(MODEL_OUT)

$(MODEL_TT)/model_params.json:
	signoff sim $(CONFIG) model --corner tt --out build/model_tt

model-echo: $(MODEL_TT)/model_params.json
	$(PYTHON) model/records.py echo $(MODEL_TT) $(MODEL_OUT)

model-amplitude: $(MODEL_TT)/model_params.json
	$(PYTHON) model/records.py amplitude $(MODEL_TT) $(MODEL_OUT)

# DRAWN CORE
# Magic stops without an error status when the script fails, so the last GDS it writes is checked.
layout:
	rm -rf build/layout && mkdir -p build/layout
	$${PYTHON_EXE:-python3} layout/kit_cells.py build/layout/kit_cells.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl </dev/null
	test -s build/layout/aegeq_core.gds

clean:
	rm -rf build
