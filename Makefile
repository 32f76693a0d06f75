# Phaseflat channel filter

CONFIG := signoff/filter.toml
SIM := signoff sim $(CONFIG)
VENV := .venv
VENV_STAMP := $(VENV)/built

# Put the project venv first, so that the post scripts that signoff starts as python3 use it too.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
PYTHON ?= python3

include mk/ctrl.mk

.PHONY: all venv sim test pytest extracted floating signoff review population sweep clean layout layout-plot datasheet-plots

all: ctrl

# Python packages of the measurement scripts and plots
venv: $(VENV_STAMP)

# Remove any half-built venv first, so that python3 below is the host's interpreter.
$(VENV_STAMP):
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --no-cache-dir -q numpy scipy matplotlib pytest
	touch $@

# Typical function and AC benches, and the response plots
sim: ctrl venv extracted
	$(SIM) function --corner tt --samples 0
	$(SIM) trim --corner tt --samples 0
	$(SIM) atten --corner tt --samples 0
	$(PYTHON) scripts/plot_ac.py --file build/signoff/filter.sim.atten/spec/atten/tt/response.txt \
		--column gain_rel --out doc/response.png --title "Response at the trimmed code, tt, extracted slice"

# Unit tests of the measurement code, then the whole sign-off
test: venv ctrl pytest floating signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# Extracted slice with the fingers of each device merged, which the benches simulate
# Magic writes every finger as a device of its own, and that ran the filter benches 2.7 times slower.
# The configurations in signoff/ name the merged netlist, so Magic's extraction runs from a bare one.
extracted: venv layout
	signoff extract layout/extract_slice.toml pf_unit
	$(PYTHON) scripts/merge_fingers.py build/extracted/pf_unit.spice --out build/extracted/pf_unit_merged.spice

# Nets of the extracted slice with no DC path, which signoff's LVS does not see
floating: extracted
	$(PYTHON) scripts/floating_nets.py build/extracted/pf_unit_merged.spice --cell pf_unit

signoff: ctrl venv extracted
	signoff run $(CONFIG)
	signoff run signoff/pf_unit.toml

# Design-review benches at the corners that the review names
review: ctrl venv extracted
	$(SIM) ota_hd3 --schematic --samples 0
	$(SIM) ota_noise --schematic --samples 0
	$(SIM) headroom --schematic --corner ss_hot --samples 0
	$(SIM) headroom --schematic --corner ss_cold --samples 0
	$(SIM) cmc_rail --corner tt --samples 8
	$(SIM) fullscale --corner ss_cold --samples 0
	$(SIM) spread --schematic --corner tt,ss_cold --samples 32 --out build/review/spread
	for corner in tt ss_cold; do \
		$(PYTHON) review/spread_summary.py build/review/spread/spec/spread --corner $$corner || exit 1; \
	done

# THD and trimmed edge over the CI's mismatch draw and the project's three named draws, outside make test
# Every netlist change draws new dies, so the population is judged over all four draws.
POPULATION_SEEDS := 5 6 7
POPULATION := build/population

population: ctrl venv extracted
	$(SIM) thd trim --out $(POPULATION)/ci
	for seed in $(POPULATION_SEEDS); do \
		$(SIM) thd trim --seed $$seed --out $(POPULATION)/seed$$seed || exit 1; \
	done
	$(PYTHON) review/population.py $(POPULATION)/ci $(foreach seed,$(POPULATION_SEEDS),$(POPULATION)/seed$(seed)) \
		--row thd_mismatch --limit -40 --near -43
	$(PYTHON) review/population.py $(POPULATION)/ci $(foreach seed,$(POPULATION_SEEDS),$(POPULATION)/seed$(seed)) \
		--row passband_edge_mismatch --limit 3 --near 2

# Model passband edge over every code at the five corners, and THD against amplitude, outside make test
# signoff empties the bench's run folder on every call, so each corner's table is copied out first.
SWEEP_RUNS := build/signoff/filter.sim.model_sweep/spec/model_sweep
SWEEP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

sweep: ctrl venv extracted
	rm -rf build/sweep
	mkdir -p build/sweep
	for corner in $(SWEEP_CORNERS); do \
		$(SIM) model_sweep --corner $$corner --samples 0 || exit 1; \
		cp $(SWEEP_RUNS)/$$corner/sweep.csv build/sweep/$$corner.csv || exit 1; \
		cp $(SWEEP_RUNS)/$$corner/thd.csv build/sweep/$${corner}_thd.csv || exit 1; \
	done
	$(PYTHON) -m model.sweep collect --dir build/sweep --csv doc/sweep.csv --png doc/sweep.png \
		--thd-csv doc/thd_amplitude.csv --thd-png doc/thd_amplitude.png

clean:
	rm -rf build

# Slice layout, drawn by the kit's device generators in batch Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pf_unit.tcl

# Plot of the slice layout for the README, with a Python that has the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py --gds build/layout/pf_unit.gds --cell pf_unit --out doc/pf_unit.png --width 700

# Datasheet curves from the extracted slice: the response at every corner at its trimmed code,
# the input noise density and the wake-up at tt
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DATASHEET := build/datasheet

datasheet-plots: ctrl venv extracted
	mkdir -p $(DATASHEET)
	for corner in $(CORNERS); do \
		$(SIM) atten --corner $$corner --samples 0 || exit 1; \
		cp build/signoff/filter.sim.atten/spec/atten/$$corner/response.txt $(DATASHEET)/response_$$corner.txt || exit 1; \
	done
	$(SIM) noise --corner tt --samples 0
	cp build/signoff/filter.sim.noise/spec/noise/tt/noise_density.txt $(DATASHEET)/
	$(SIM) wake --corner tt --samples 0
	cp build/signoff/filter.sim.wake/spec/wake/tt/wake.txt $(DATASHEET)/
	$(PYTHON) scripts/plot_ac.py --dir $(DATASHEET) $(foreach corner,$(CORNERS),--file response_$(corner).txt --label $(corner)) \
		--column gain_rel --out doc/response_corners.png --title "Response at the trimmed code of each corner, extracted slice"
	$(PYTHON) scripts/plot_curve.py --file $(DATASHEET)/noise_density.txt --column inoise_spectrum --scale 1e9 \
		--log --xlabel "Frequency (Hz)" --ylabel "Input noise (nV/rtHz)" \
		--title "Input-referred noise density at tt, extracted slice" --out doc/noise_density.png
	$(PYTHON) scripts/plot_curve.py --file $(DATASHEET)/wake.txt --column vdiff --x-scale 1e6 --mark 0.1 --mark 1.1 \
		--xlabel "Time (us)" --ylabel "Differential output (V)" \
		--title "Wake-up at tt, EN rises at 0.1 us, extracted slice" --out doc/wake.png
