CONFIG := signoff/aegeq.toml
PYTHON ?= python3
LANE_OUT := build/lane

.PHONY: all test check signoff lane ctrl tapmul clean

all: test

# UNIT TESTS OF THE MEASUREMENTS
check:
	$(PYTHON) -m pytest -q tests

# CONTROL LOGIC IN ICARUS
ctrl:
	$(PYTHON) benches/ctrl.py

# WHOLE SIGN-OFF
# Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is in signoff/pending.
signoff:
	signoff run $(CONFIG)

test: check signoff

# MAIN JOB: THE LANE AT TT
lane:
	signoff sim $(CONFIG) lane --corner tt --out $(LANE_OUT)
	$(PYTHON) scripts/plot_lane.py $(LANE_OUT)/spec/lane/tt/lane_waves.npz $(LANE_OUT)

tapmul:
	signoff sim $(CONFIG) tapmul --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/tapmul

clean:
	rm -rf build
