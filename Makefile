# Zarvia IF VGA: build, benches and tests.
#   make                 build the gain logic and the cell, run every bench at tt
#   make test            the project's tests, then the sign-off check whole (signoff run)
#   make sim BENCH=gain [CORNER=tt]   one bench at one corner while working
#   make rtl             compile rtl/gain_ctrl.sv for ngspice's d_cosim (build/rtl)
#   make layout          draw the OFC cell (build/layout) and its PNG
#   make extract         extract it (signoff extract) and merge its fingers for the IP's runs
#   make stress crossings mismatch powers   runs outside CI, recorded in doc/runs/ (runs/extra.toml)
#   make stepcheck BEFORE=DIR BEFORE_LABEL=...   the function bench's time-step record
# `signoff` is the project's sign-off tool (on PATH); only SIGNOFF PASS is signed off.

PYTHON  ?= python3
CONFIG  := signoff/vga.toml
BENCHES := gain bw thd offset loop power noise function startup ccii sw bias ctl
CORNER  ?= tt
VVP     := build/rtl/gain_ctrl.vvp
export TMPDIR ?= /tmp

.PHONY: all rtl results sim test pytest signoff clean layout extract stress crossings mismatch powers stepcheck

all: results

rtl: $(VVP)

$(VVP): rtl/gain_ctrl.sv rtl/gain_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s gain_ctrl_cosim -o $@ rtl/gain_ctrl.sv rtl/gain_ctrl_cosim.sv

# every bench at the typical corner, one after another (the figures as signoff sim prints them)
results: $(VVP) extract
	@mkdir -p build
	@for b in $(BENCHES); do \
	  signoff sim $(CONFIG) $$b --corner $(CORNER) > build/results.$$b.txt 2>&1; st=$$?; \
	  grep -v '^Not a sign-off' build/results.$$b.txt; \
	  [ $$st -eq 0 ] || { echo "bench $$b failed (exit $$st)"; exit 1; }; \
	done

sim: $(VVP) extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: $(VVP)
	$(PYTHON) -m pytest -q tests

# one ngspice run a core that this process may use (nproc follows taskset)
NPROC := $(shell nproc)

signoff: $(VVP) extract
	signoff run signoff/ofc.toml -j $(NPROC)
	signoff run $(CONFIG) -j $(NPROC)

test: pytest signoff

# the drawn OFC cell: its four Magic cells, the top (build/layout/zv_ofc.gds), its PNG
# (Magic's own output goes to build/logs/layout.CELL.log, whose path is printed if it fails)
layout:
	@mkdir -p build/layout build/logs
	@for s in ccii_core ccii_bias tia cfol ofc; do \
	  test -f layout/$$s.tcl || { echo "layout/$$s.tcl is missing"; exit 1; }; \
	  log=build/logs/layout.$$s.log; \
	  magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/$$s.tcl \
	    </dev/null > $$log 2>&1 || { echo "make layout: Magic failed on layout/$$s.tcl; its output: $$log"; tail -20 $$log; exit 1; }; \
	done
	@$${PYTHON_EXE:-python3} doc/plots/ofc_layout.py > build/logs/layout.png.log 2>&1 || \
	  { echo "make layout: the layout plot failed; its output: build/logs/layout.png.log"; tail -20 build/logs/layout.png.log; exit 1; }
	@echo "layout: build/layout/zv_ofc.gds and doc/plots/ofc_layout.png (Magic's output in build/logs/layout.*.log)"

# the IP's runs simulate the drawn cell's extraction with its fingers merged (m = count)
extract: layout
	signoff extract signoff/ofc.toml zv_ofc
	$(PYTHON) layout/merge_fingers.py build/extracted/zv_ofc.spice build/extracted/zv_ofc_m.spice

# ---- runs outside CI, each recorded with its command and exit status ----
EXTRA := runs/extra.toml
CROSS := x_ss_cold_rclow,x_ff_hot_4v5,x_ss_hot_5v5
ALL5  := tt,ss_cold,ss_hot,ff_cold,ff_hot
J     ?= 3

stress: $(VVP) extract
	runs/record.sh doc/runs/stress.md "bw with 20 fF from W1 to ib1" \
	  signoff sim $(EXTRA) bw_w1ib bw --corner tt,ss_hot -j $(J) --out build/signoff/stress

crossings: $(VVP) extract
	runs/record.sh doc/runs/crossings.md "Corner crossings, each block's shortest bench" \
	  signoff sim $(EXTRA) ccii bias sw bw --corner $(CROSS) -j $(J) --out build/signoff/crossings

mismatch: $(VVP) extract
	runs/record.sh doc/runs/mismatch_offset.md "Offset, 30 fixed-seed samples at every corner" \
	  signoff sim $(EXTRA) offset --corner $(ALL5) --samples 30 -j $(J) --out build/signoff/mismatch_offset
	runs/record.sh doc/runs/mismatch_gain.md "Gain and step errors, 30 fixed-seed samples at tt" \
	  signoff sim $(EXTRA) gain --corner tt --samples 30 -j $(J) --out build/signoff/mismatch_gain

# the function bench's figures before a change (BEFORE: the spec/ folder of a finished run),
# after it, and after it with the time step halved (runs/halfstep/function.patch on a copy)
stepcheck: $(VVP) extract
	runs/stepcheck.sh function tt,ss_hot "$(BEFORE)" "$(BEFORE_LABEL)" doc/runs/step_function.md "$(NOTE)"

# supply power at every corner (the row judges tt alone), for the datasheet
powers: $(VVP) extract
	runs/record.sh doc/runs/power_corners.md "Supply power at every corner, code 35" \
	  signoff sim $(EXTRA) power --corner $(ALL5) -j $(J) --out build/signoff/powers

clean:
	rm -rf build

# ---- the real-number model over every code at each corner (doc/runs/model_sweep.md) ----
.PHONY: sweep
sweep: build/extracted/zv_ofc_m.spice
	@mkdir -p build/model
	signoff sim model/sweep.toml model_sweep --corner $(ALL5) -j 1 --out build/model/sweep \
	  > build/model/sweep.log 2>&1; st=$$?; grep -v '^Not a sign-off' build/model/sweep.log; \
	  $(PYTHON) model/sweep_record.py build/model/sweep $$st
