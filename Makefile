# Dobet build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# one ngspice run a core
JOBS ?= $(shell nproc)
MISMATCH_JOBS ?= 6

.PHONY: all setup rtl layout picture test unit signoff mc-window fmin-low crossings top-511 scan mismatch-300mv sweep all-n sdm-noise datasheet-runs plots clean

all: setup rtl layout

# install the Python packages the scripts import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# compile the logic (counters, clock gates, modulator) for ngspice's d_cosim bridge; the clock
# gates are the kit's cells, read from the kit's own functional Verilog
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_RTL := rtl/dobet_counters.sv rtl/dobet_sdm.sv rtl/dobet_logic.sv

rtl: build/rtl/dobet_logic_cosim.vvp

build/rtl/dobet_logic_cosim.vvp: $(LOGIC_RTL) rtl/dobet_logic_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o $@ -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v $(LOGIC_RTL) rtl/dobet_logic_cosim.sv

# the drawn core (gdstk), and its picture for the documentation
layout: build/layout/dobet_core.gds

build/layout/dobet_core.gds: layout/core.py spice/dobet_buf.spice spice/dobet_div23.spice spice/dobet_div2.spice
	$(PYTHON) layout/core.py $@

picture: doc/layout.png

doc/layout.png: build/layout/dobet_core.gds layout/render.py
	$(PYTHON) layout/render.py build/layout/dobet_core.gds $@

test: unit signoff

unit: rtl
	$(PYTHON) -m pytest -q tests

# the whole sign-off, on every configuration
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run -j $(JOBS) $$config || status=1; done; exit $$status

# recorded sweeps, outside CI: results in doc/mc_window.md, doc/fmin_low.md, doc/crossings.md and
# doc/top_511.md
mc-window fmin-low crossings top-511: rtl layout
	$(PYTHON) -m sweeps.record $@

# recorded scan outside CI: the presc bench on the extracted core from 0.15 GHz in 3 % steps to the
# first failure above 2.7 GHz, mc = 0 and 1, every corner; results in doc/scan.md and doc/scan.csv
scan: rtl layout
	$(PYTHON) -m sweeps.scan

# recorded mismatch samples outside CI: 20 at ss_hot and ss_cold, 2.5 and 2.7 GHz, mc = 1, 300 mVpp;
# results in doc/mismatch_300mv.md
mismatch-300mv: rtl layout
	$(PYTHON) -m sweeps.mismatch -j $(MISMATCH_JOBS)

# recorded runs on the model, outside CI: results in doc/model_sweep.csv and doc/model_all_n.csv
sweep: rtl layout
	$(PYTHON) -m sweeps.model_runs sweep

all-n: rtl layout
	$(PYTHON) -m sweeps.model_runs all-n

# recorded noise of the modulator on the model, outside CI: results in doc/sdm_noise.md,
# doc/sdm_spectrum.png, doc/sdm_phase_noise.png and doc/sdm_spurs.png
sdm-noise:
	$(PYTHON) -m sweeps.sdm_records spectrum phase-noise spurs

# the datasheet's curves: transistor sweeps (outside CI), then the plots from their values.csv and
# from the whole sign-off run's spec/values.csv
datasheet-runs: rtl layout
	$(PYTHON) -m sweeps.datasheet runs

plots:
	$(PYTHON) -m sweeps.datasheet plots

clean:
	rm -rf build spec
