# Baseband biquad: build, main job, tests and the longer design runs

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIG := signoff/biquad.toml
CORNERS := tt ss_cold ss_hot ff_hot
comma := ,

.PHONY: setup build caparrays rtl gates layout extract sizing tone test pytest ctrl signoff pending review crossings mismatch noise-transient plots datasheet clean

# SET-UP AND BUILD
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: caparrays rtl gates layout extract sizing

# The capacitor arrays are typed out by their script and committed beside it.
caparrays:
	$(PYTHON) cells/caparrays.py

rtl: build/rtl/biquad_ctrl.vvp

build/rtl/biquad_ctrl.vvp: rtl/biquad_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The whole-filter benches run the controller as XSPICE gates mapped from the same RTL.
gates: build/ctrl/biquad_ctrl.spice

build/ctrl/biquad_ctrl.json: rtl/biquad_ctrl.sv rtl/biquad_ctrl_gates.ys
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log rtl/biquad_ctrl_gates.ys

build/ctrl/biquad_ctrl.spice: build/ctrl/biquad_ctrl.json rtl/gates_xspice.py
	$(PYTHON) rtl/gates_xspice.py $< $@ --top biquad_ctrl --reset rst_n

# The OTA core is drawn by its script; the GDS is never committed.
layout: build/gds/ota.gds

build/gds/ota.gds: layout/ota.py cells/ota.spice
	mkdir -p build/gds
	$(PYTHON) layout/ota.py $@

# The filter's rows simulate Magic's extraction of the OTA with its parallel fingers merged into one
# instance each, which keeps every extracted capacitor and runs the whole-filter benches at the
# schematic's speed.
extract: build/extracted/ota_merged.spice

build/extracted/ota.spice: build/gds/ota.gds cells/ota.spice signoff/ota.toml
	signoff extract signoff/ota.toml ota -D merged=

build/extracted/ota_merged.spice: build/extracted/ota.spice cells/ota.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< cells/ota.spice $@

sizing:
	$(PYTHON) sizing/gmid_sweep.py --jobs 4
	$(PYTHON) sizing/tgate_ron.py

# MAIN JOB
# The 250 kHz tone through the whole filter at the typical corner, range H.
tone: setup build
	signoff sim $(CONFIG) tone --corner tt --at range_l=0

# TESTS
test: setup build pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q python/tests

# The controller's Icarus bench and reset tests alone. signoff's ctrl bench runs the same script,
# which there also checks the mapped gates and their output buffers in ngspice.
ctrl: gates
	bash tb/ctrl.sh

signoff:
	signoff run signoff/biquad.toml
	signoff run signoff/ota.toml

pending:
	@echo "== signoff/pending: rows and parts not met or not built yet =="
	@cat signoff/pending

# DESIGN-REVIEW RUNS
# Every bench at the four corners on the schematic, the common-mode step in both ranges, and the
# mismatch samples of the OTA gain and the filter offset at tt.
# Outside CI: about 20 minutes on 8 cores, set-up and build included. Logs land in build/review/.
review: setup build
	mkdir -p build/review
	signoff sim $(CONFIG) cm_step --corner tt --at range_l=0,1 2>&1 | tee build/review/cm_step.txt
	signoff sim $(CONFIG) ota_ac ota_op loop settle slew noise --corner $(subst $(eval) ,$(comma),$(CORNERS)) --samples 0 2>&1 | tee build/review/ota.txt
	signoff sim $(CONFIG) tone range_change power switch --corner $(subst $(eval) ,$(comma),$(CORNERS)) --samples 0 2>&1 | tee build/review/filter.txt
	signoff sim $(CONFIG) start bias_start --corner $(subst $(eval) ,$(comma),$(CORNERS)) --at range_l=0,1 --samples 0 2>&1 | tee build/review/start.txt
	signoff sim $(CONFIG) ota_ac --corner tt --samples 8 --at range_l=0,1 2>&1 | tee build/review/ota_mismatch.txt
	signoff sim $(CONFIG) offset --corner tt --samples 12 --at range_l=0 2>&1 | tee build/review/offset.txt

# CROSSINGS
# The shortest bench of each block at the crossings of review/review.toml, both ranges.
# Outside CI. Logs land in build/review/.
CROSSINGS := ss_cold_low_rc ff_hot_low_vdd ff_hot_high_rc ff_cold ff_cold_low_vdd

crossings: setup build
	mkdir -p build/review
	signoff sim review/review.toml ota_ac loop settle switch bias_start --corner $(subst $(eval) ,$(comma),$(CROSSINGS)) --samples 0 --at range_l=0,1 --out build/review/crossings 2>&1 | tee build/review/crossings.txt

# MISMATCH AT THE COLD CORNER
# Eight fixed-seed samples of the tone in H and of the start in L at ss_cold. Outside CI.
mismatch: setup build
	mkdir -p build/review
	signoff sim review/review.toml tone --corner ss_cold --samples 8 --at range_l=0 --out build/review/mismatch_tone 2>&1 | tee build/review/mismatch_tone.txt
	signoff sim review/review.toml start --corner ss_cold --samples 8 --at range_l=1 --out build/review/mismatch_start 2>&1 | tee build/review/mismatch_start.txt

# NOISE TRANSIENT
# The whole filter at tt in range H with seeded white noise at each OTA input, sized from the noise
# bench's .noise run at the same corner, against the estimate for those sources. 4,800 clocks put
# 240 periodogram bins in the band. Outside CI: about 95 minutes on one core. Figures land in
# build/noise-transient/figures.txt.
NOISE_CLOCKS := 4800
NOISE_ESTIMATE := build/noise-transient/estimate

noise-transient: setup caparrays rtl gates layout extract
	signoff sim $(CONFIG) noise --corner tt --samples 0 -j 1 --out $(NOISE_ESTIMATE)
	$(PYTHON) model/noise_transient.py $(NOISE_ESTIMATE)/spec/noise/tt_range_l_0 build/noise-transient/run \
		--clocks $(NOISE_CLOCKS) --spiceinit $(NOISE_ESTIMATE)/spice/.spiceinit > build/noise-transient/figures.txt
	cat build/noise-transient/figures.txt

# DATASHEET PLOTS
# The tone at tt and at its worst corner, the slowest step, the cold start and the sizing tables,
# drawn into doc/plots/ by doc/plots/draw.py, and the OTA's layout by doc/plots/layout.py, which needs
# KLayout's Python module.
PLOTS := build/plots/spec

plots: setup build
	$(PYTHON) -m pip install --quiet -r doc/plots/requirements.txt
	signoff sim $(CONFIG) tone --corner tt,ff_hot --at range_l=0 --samples 0 --out build/plots
	signoff sim $(CONFIG) settle --corner ss_hot --at range_l=0 --samples 0 --out build/plots/settle
	signoff sim $(CONFIG) start --corner ss_cold --at range_l=0 --samples 0 --out build/plots/start
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/plots/model
	signoff sim $(CONFIG) agree --corner tt,ss_cold,ss_hot,ff_hot --at range_l=0 --samples 0 --out build/plots/agree
	$(PYTHON) doc/plots/draw.py --tone tt $(PLOTS)/tone/tt_range_l_0.0/tone.raw \
		--tone ff_hot $(PLOTS)/tone/ff_hot_range_l_0.0/tone.raw \
		--settle ss_hot build/plots/settle/spec/settle/ss_hot_range_l_0.0/settle.raw \
		--start ss_cold build/plots/start/spec/start/ss_cold_range_l_0.0/start.raw \
		--model build/plots/model/spec/model --agree build/plots/agree/spec/agree
	$(KLAYOUT_PYTHON) doc/plots/layout.py build/gds/ota.gds doc/plots/ota_layout.png

# DATASHEET
# doc/datasheet.md from doc/datasheet.in.md, the figures of the last `make test` and the noise in range L,
# which no row runs.
datasheet:
	signoff sim $(CONFIG) noise --corner $(subst $(eval) ,$(comma),$(CORNERS)) --at range_l=1 --samples 0 --out build/datasheet/noise_l
	$(PYTHON) doc/datasheet.py --spec-low build/datasheet/noise_l/spec

clean:
	rm -rf build
