# Roatix: 4.000 GHz bang-bang digital PLL with an LC DCO and a duty-cycle corrector.
#   make        the main job at typical: build, characterise the blocks, run the
#               transistor loop, write its figures and plots
#   make test   the project's tests, then the whole sign-off (signoff run of the
#               drawn bank's configuration and of the whole IP's)
SHELL := /bin/bash
# a bench piped into tee still fails the target when it fails
.SHELLFLAGS := -o pipefail -c
CFG := signoff/roatix.toml
BANK_CFG := signoff/dco_bank.toml
# KLayout's Python module (the kit's PCells) lives with the EDA tools, not in the venv
KLAYOUT_PY := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export KLAYOUT_PATH := $(or $(KLAYOUT_PATH),$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout)
VENV := build/venv
PY := $(VENV)/bin/python
# every Python step, the benches that signoff starts too, takes the venv's python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: all build venv rtl va model layout cases test pytest tb signoff blocks loop behav ten dcc dcc_joint flow crossings loop_start track typical plots clean

all: build typical plots

# the two benches of the main job side by side: the loop (about 46 minutes at tt)
# takes four cores for its own characterisation, the blocks bench four
typical: build
	$(MAKE) -j2 blocks loop ROATIX_JOBS_BLOCKS=4

build: venv rtl va model layout

# ---- Python: numpy, matplotlib, pytest
venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

# ---- logic: unit benches, lint, synthesis, the d_cosim objects (rtl/build.sh)
rtl: build/rtl/ctrl_cosim.vvp

build/rtl/ctrl_cosim.vvp: $(wildcard rtl/*.sv rtl/*.tcl) rtl/build.sh tb/dlf_tb.sv tb/dlf_replay.sv tb/dcc_search.sv \
		tb/ctrl_unit_tb.sv tb/reset_tb.sv tb/reset.sh
	bash rtl/build.sh

# ---- real-number model around the real logic (Verilator)
model: build/model/rnm_ctrl build/model/rnm_loop

build/model/rnm_ctrl build/model/rnm_loop &: $(wildcard model/rnm/*.sv) $(filter-out %_cosim.sv,$(wildcard rtl/*.sv)) model/build_rnm.sh
	bash model/build_rnm.sh

# ---- the drawn bank (KLayout script; the GDS stays in build/) and its extracted
# netlist with parallel devices merged, which the blocks and loop benches simulate
layout: build/layout/dco_bank.gds build/layout/dco_bank_merged.spice

build/layout/dco_bank.gds: layout/dco_bank.py
	mkdir -p build/layout
	$(KLAYOUT_PY) layout/dco_bank.py $@

build/layout/dco_bank_merged.spice: build/layout/dco_bank.gds circuits/dco_bank.sp layout/merge_extracted.py
	signoff extract $(BANK_CFG) dco_bank
	python3 layout/merge_extracted.py build/extracted/dco_bank.spice $@

# ---- behavioural DCO (Verilog-A, compiled by OpenVAF)
va: build/va/dco_behav.osdi

build/va/dco_behav.osdi: model/va/dco_behav.va
	mkdir -p build/va
	openvaf -o $@ $<

# ---- benches at typical, while designing and for the datasheet figures
ROATIX_JOBS_BLOCKS ?= 1

blocks: build
	ROATIX_JOBS=$(ROATIX_JOBS_BLOCKS) signoff sim $(CFG) $@ --corner tt | tee build/$@_tt.txt

loop behav ten dcc: build
	signoff sim $(CFG) $@ --corner tt | tee build/$@_tt.txt

# the trim search in d_cosim against the whole transistor chain, tt, 42 % in
# (outside CI: about 10 minutes, the dcc bench beside it)
dcc_joint: build
	signoff sim $(CFG) $@ --corner tt | tee build/$@_tt.txt

# the logic's stock OpenROAD flow in build/flow (10 minutes on three cores), its figures and the picture of the routed logic
flow:
	bash flow/run.sh build/flow | tee build/flow.txt
	$(KLAYOUT_PY) flow/picture.py build/flow/results/ihp-sg13g2/roatix_ctrl/base/6_final.gds doc/roatix_ctrl_layout.png

# the loop bench at one corner from another start (outside CI): PRESET_OFF LSB
# from the DCO bench's lock code (negative: the DCO fast) and fb E0_PS beyond the
# detector's balance point (negative: early), in build/loop_start/START
START ?= other_side
PRESET_OFF ?= -2
E0_PS ?= -53
CORNER ?= tt
loop_start: build
	mkdir -p build/loop_start
	LOOP_PRESET_OFF=$(PRESET_OFF) LOOP_E0_PS=$(E0_PS) signoff sim $(CFG) loop --corner $(CORNER) \
	  --out build/loop_start/$(START) | tee build/loop_start/$(START).txt

# the track bench (benches/track.py) at each corner side by side, and at tt until
# lockdet's flag at the loop bench's own step (outside CI: about two hours), from
# the loop bench's run in TRACK_LOOP_RUN. It checks the model beside the
# transistors and never feeds it: the model's parameters come from the blocks
# bench alone.
TRACK_CORNERS ?= tt slow fast
TRACK_LOOP_RUN ?= build/signoff/roatix/spec/loop
track: build
	mkdir -p build/track
	status=0; ( TRACK_LOOP_RUN=$(abspath $(TRACK_LOOP_RUN)) TRACK_STEPS=32 TRACK_UNTIL_LOCK=1 TRACK_CHECK=0 \
	    signoff sim benches/track.toml track --corner tt -j 1 --out build/track/tt_lock \
	    > build/track/tt_lock.txt 2>&1 || exit 1 ) & \
	for c in $(TRACK_CORNERS); do ( TRACK_LOOP_RUN=$(abspath $(TRACK_LOOP_RUN)) \
	    signoff sim benches/track.toml track --corner $$c -j 1 --out build/track/$$c \
	    > build/track/$$c.txt 2>&1 || exit 1 ) & done; \
	for j in $$(jobs -p); do wait $$j || status=1; done; \
	tail -n 40 build/track/*.txt; exit $$status

# the blocks, dcc and edge benches once at each corner crossing, three side by side (outside CI)
CROSSINGS ?= slow_cold fast_hot tt_pas_slow tt_pas_fast slow_pas_fast fast_pas_slow
CROSSINGS_REF ?=

crossings: build
	for c in $(CROSSINGS); do mkdir -p build/crossings/$$c; done
	status=0; printf '%s\n' $(CROSSINGS) | xargs -P3 -I{} sh -c 's=0; \
	  ROATIX_JOBS=1 signoff sim benches/crossings.toml blocks --corner {} -j 1 --out build/crossings/{}/blocks \
	    > build/crossings/{}/blocks.txt 2>&1 || s=1; \
	  signoff sim benches/crossings.toml dcc --corner {} --samples 2 -j 1 --out build/crossings/{}/dcc \
	    > build/crossings/{}/dcc.txt 2>&1 || s=1; \
	  ROATIX_JOBS=1 signoff sim benches/crossings.toml edge --corner {} -j 1 --out build/crossings/{}/edge \
	    > build/crossings/{}/edge.txt 2>&1 || s=1; exit $$s' || status=1; \
	$(PY) benches/crossings.py build/crossings $(CROSSINGS) $(if $(CROSSINGS_REF),--reference $(CROSSINGS_REF)) \
	  | tee build/crossings/summary.md || status=1; \
	exit $$status

# the runs whose files are drawn: make's own at tt, or a sign-off run's (LOOP_RUN, and BLOCKS_RUN below)
LOOP_RUN ?= build/signoff/roatix.sim.loop/spec/loop
PLOT_CORNERS ?= tt

plots: build
	$(PY) model/plots.py tuning $(BLOCKS_RUN)/tt/tuning.csv doc/tuning_tt.png --title "DCO tuning, blocks bench at tt (schematic, bank extracted)"
	for c in $(PLOT_CORNERS); do \
	  g=$$(sed -n 's/^gear_cycle = \([0-9]*\)$$/\1/p' $(LOOP_RUN)/$$c/command.log); \
	  [ -n "$$g" ] || { echo "no gear_cycle in $(LOOP_RUN)/$$c/command.log"; exit 1; }; \
	  $(PY) model/plots.py lock $(LOOP_RUN)/$$c/lock.csv doc/lock_$$c.png --gear-shift $$g \
	    --title "Lock transient, loop bench at $$c (schematic, bank extracted)" || exit 1; \
	done
	$(PY) model/noise_budget.py plot $(BLOCKS_RUN)/tt/phase_noise.csv doc/phase_noise_tt.png --title "Phase noise by source, estimate, blocks bench at tt (schematic, bank extracted)"
	$(KLAYOUT_PY) layout/plot.py build/layout/dco_bank.gds doc/dco_bank_layout.png

# ---- the logic bench's parameter sets, from blocks runs at every corner (slow:
# about an hour of ngspice); BLOCKS_RUN may name a sign-off run's blocks folder
BLOCKS_RUN ?= build/signoff/roatix.sim.blocks/spec/blocks

cases: build
	@if [ "$(BLOCKS_RUN)" = "build/signoff/roatix.sim.blocks/spec/blocks" ]; then \
	  for c in tt slow fast; do signoff sim $(CFG) blocks --corner $$c || exit 1; done; fi
	for c in tt slow fast; do $(PY) model/cases.py $(BLOCKS_RUN)/$$c tests/cases/params_$$c.txt || exit 1; done

# ---- tests
test: build pytest tb signoff

pytest:
	$(PY) -m pytest -q tests

tb: build/rtl/dlf_tb.vvp
	vvp -n build/rtl/dlf_tb.vvp

build/rtl/dlf_tb.vvp: rtl/dlf.sv tb/dlf_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/dlf.sv tb/dlf_tb.sv

# both configurations run even when the first fails
signoff: build
	status=0; signoff run $(BANK_CFG) || status=1; signoff run $(CFG) || status=1; exit $$status

clean:
	rm -rf build
