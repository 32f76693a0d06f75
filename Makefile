# Phaseflat channel filter

PYTHON ?= python3
CONFIG := signoff/filter.toml
SIM := signoff sim $(CONFIG)

include mk/ctrl.mk

.PHONY: all sim test pytest signoff review clean

all: ctrl

# Typical function and AC benches, and the response plots
sim: ctrl
	$(SIM) function --corner tt --samples 0
	$(SIM) trim --corner tt --samples 0
	$(SIM) atten --corner tt --samples 0
	$(PYTHON) scripts/plot_ac.py --file build/signoff/filter.sim.atten/spec/atten/tt/response.txt \
		--column gain_rel --out doc/response.png --title "Response at the trimmed code, tt, schematic"

# Unit tests of the measurement code, then the whole sign-off
test: ctrl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	signoff run $(CONFIG)

# Design-review benches at the corners that the review names
review: ctrl
	$(SIM) ota_hd3 --schematic --samples 0
	$(SIM) ota_noise --schematic --samples 0
	$(SIM) headroom --schematic --corner ss_hot --samples 0
	$(SIM) headroom --schematic --corner ss_cold --samples 0
	$(SIM) cmc_rail --corner tt --samples 8
	$(SIM) fullscale --corner ss_cold --samples 0

clean:
	rm -rf build
