# Zarvia IF VGA: build, benches and tests.
#   make                 build the gain logic and the cell, run every bench at tt
#   make test            the project's tests, the deep n-well check, the sign-off check whole (signoff run),
#                        then the offset row at the four corners signoff leaves out (make offsetcorners)
#   make sim BENCH=gain [CORNER=tt]   one bench at one corner while working
#   make rtl             compile rtl/gain_ctrl.sv for ngspice's d_cosim (build/rtl)
#   make layout          draw the OFC cell (build/layout) and its PNG
#   make extract         extract it (signoff extract) and merge its fingers for the IP's runs
#   make stress crossings mismatch powers   runs outside CI, recorded in doc/runs/ (runs/extra.toml)
#   make netcompare gradient   the drawn OFC's two netlists compared; a gradient across it (doc/runs/)
#   make fingercheck     one device's current, drawn fingers against the merged forms (doc/runs/)
#   make psrrpaths       supply rejection by path at every corner (doc/runs/psrr_paths.md)
#   make allcodes        every code's AC response at the five corners (doc/runs/allcodes.md and its plot)
#   make thdhf           in-band THD at 5 and 10 MHz, code 35, at every corner (doc/runs/thd_inband.md)
#   make stepcheck [BENCH=overload|startup|thd] [BEFORE=DIR BEFORE_LABEL=...]   a bench's time-step record
#   make outputdc        the X-port current by branch at code 0 (doc/runs/output_dc.md)
#   make devstress dnwcut   device voltages against the kit's ratings; the planted cut deep n-well tie (doc/runs/)
#   make poweroff        where vcm's current goes with vdd and vddd at 0, by path (doc/runs/poweroff_paths.md)
# `signoff` is the project's sign-off tool (on PATH); only SIGNOFF PASS is signed off.

PYTHON  ?= python3
CONFIG  := signoff/vga.toml
BENCHES := gain bw allcodes thd offset loop power noise function startup psrr overload ccii sw bias ctl
CORNER  ?= tt
VVP     := build/rtl/gain_ctrl.vvp
export TMPDIR ?= /tmp

.PHONY: all rtl results sim test pytest signoff clean layout extract stress crossings mismatch powers stepcheck allcodes thdhf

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

test: pytest dnwcheck signoff offsetcorners

# the offset row at the four corners that signoff's run leaves out (signoff/pending, offset_sigma_corners)
OFFSET_CORNERS := ss_cold,ss_hot,ff_cold,ff_hot
.PHONY: offsetcorners
offsetcorners: $(VVP) extract
	@rm -rf build/signoff/offset_corners
	@signoff sim $(CONFIG) offset --corner $(OFFSET_CORNERS) --samples 30 -j $(NPROC) --out build/signoff/offset_corners \
	  > build/logs/offset_corners.log 2>&1 || { echo "offsetcorners: signoff sim failed; its output: build/logs/offset_corners.log"; tail -20 build/logs/offset_corners.log; exit 1; }
	$(PYTHON) benches/post/offset_corners.py build/signoff/offset_corners $(OFFSET_CORNERS) 30

# the deep n-well ties, which no device has as a terminal (DRC and LVS cannot see them)
.PHONY: dnwcheck dnwcut
dnwcheck: layout
	$(PYTHON) layout/dnw_check.py build/layout/zv_ofc.gds zv_ofc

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

# a bench's figures before a change (BEFORE: the spec/ folder of a finished run; none for a
# new bench), after it, and after it with the time step halved (runs/halfstep/BENCH.patch on a
# copy), at tt and the bench's worst corners: BENCH=function (the default), BENCH=overload
# (tt on the redrawn cell and ss_cold before it: the 5 us baseline; ff_hot: the 1 us one) or BENCH=startup (ss_cold: the slowest
# start); STEP_J=N runs N at once (default: all)
STEP_BENCH            = $(or $(BENCH),function)
STEP_CORNERS_function = tt,ss_hot
STEP_CORNERS_overload = tt,ss_cold,ff_hot
STEP_CORNERS_startup  = tt,ss_cold
STEP_CORNERS_thd      = tt,ss_cold,ss_hot
STEP_CORNERS_thdhf    = tt,ss_hot
stepcheck: $(VVP) extract
	runs/stepcheck.sh $(STEP_BENCH) $(STEP_CORNERS_$(STEP_BENCH)) "$(BEFORE)" "$(BEFORE_LABEL)" \
	  doc/runs/step_$(STEP_BENCH).md "$(NOTE)"

# gate and junction voltages of every g5v0d10v5 device in three benches at ff_hot (5.5 V)
.PHONY: devstress
devstress: $(VVP) extract
	$(PYTHON) runs/stress_volts.py --corner ff_hot --benches startup,function,sw --out build/stress_volts \
	  --record doc/runs/stress_volts.md

# vcm first with vdd and vddd at 0: every path of the pin's current by the junction or element
# it crosses, at tt and ff_hot, as the IP's runs simulate it and with the drawn p-well islands'
# diodes to their deep n-wells added (runs/poweroff.sp, runs/poweroff_dnw.sp)
.PHONY: poweroff
poweroff: extract
	$(PYTHON) runs/poweroff_paths.py --corner tt,ff_hot --out build/signoff/poweroff --record doc/runs/poweroff_paths.md

# the planted cut tie on a copy: signoff's drc, lvs and pex, then the deep n-well check
dnwcut:
	runs/record.sh doc/runs/dnw_tie_cut.md "DRC, LVS and extraction with zv_cfol's deep n-well tie cut" \
	  runs/dnw_tie_cut.sh tests/planted/cfol_dnw_tie_cut.patch

# supply rejection by path: each block on its own vdd source, at every corner (runs/psrr_paths.py
# splits copies of the cells in its run folders; ip/ and layout/ stay as they are)
.PHONY: psrrpaths
PSRR_PATHS_CMD = signoff sim runs/psrr_paths.toml psrr_paths --corner $(ALL5) -j 2 --out build/signoff/psrr_paths
psrrpaths: $(VVP) extract
	@mkdir -p build/signoff
	$(PSRR_PATHS_CMD) > build/signoff/psrr_paths.log 2>&1; st=$$?; grep -v '^Not a sign-off' build/signoff/psrr_paths.log; \
	  $(PYTHON) runs/psrr_paths.py record build/signoff/psrr_paths doc/runs/psrr_paths.md $$st $(PSRR_PATHS_CMD)

# the X-port current of both stages by branch at code 0, the OFC merged, per finger and as its
# schematic, at every corner (runs/xport_dc.py instruments copies of the cells in its run folders)
.PHONY: outputdc
OUTPUTDC_CMD = signoff sim $(EXTRA) xport_dc --corner $(ALL5) -j 2 --out build/signoff/outputdc
outputdc: $(VVP) extract
	@mkdir -p build/signoff
	$(OUTPUTDC_CMD) > build/signoff/outputdc.log 2>&1; st=$$?; grep -v '^Not a sign-off' build/signoff/outputdc.log; \
	  [ $$st -eq 0 ] || { echo "outputdc: the run failed (exit $$st)"; exit 1; }
	$(PYTHON) runs/xport_dc.py record build/signoff/outputdc/spec doc/runs/output_dc.md $(ALL5) "$(OUTPUTDC_CMD)"

# supply power at every corner (the row judges tt alone), for the datasheet
powers: $(VVP) extract
	runs/record.sh doc/runs/power_corners.md "Supply power at every corner, the most over codes 0, 7, 14, 21, 28 and 35" \
	  signoff sim $(EXTRA) power --corner $(ALL5) -j $(J) --out build/signoff/powers


# the drawn OFC's finger-merged netlist against Magic's per-finger one (runs/fingers.toml) in
# the whole IP, gain, bw and nominal offset at every corner (doc/runs/netlist_compare.md)
.PHONY: netcompare gradient
NETOUT ?= build/signoff/netcompare
NC_M  = signoff sim $(CONFIG) gain bw --corner $(ALL5) -j $(J) --out $(NETOUT)_merged
NC_F  = signoff sim runs/fingers.toml gain bw --corner $(ALL5) -j $(J) --out $(NETOUT)_fingers
NC_OM = signoff sim $(CONFIG) offset --corner $(ALL5) --samples 0 -j $(J) --out $(NETOUT)_merged_offset
NC_OF = signoff sim runs/fingers.toml offset --corner $(ALL5) --samples 0 -j $(J) --out $(NETOUT)_fingers_offset
netcompare: $(VVP) extract
	$(NC_M)
	$(NC_F)
	$(NC_OM)
	$(NC_OF)
	$(PYTHON) runs/netlist_compare.py doc/runs/netlist_compare.md $(ALL5) $(NETOUT)_merged/spec \
	  $(NETOUT)_fingers/spec --offset $(NETOUT)_merged_offset/spec $(NETOUT)_fingers_offset/spec \
	  --cmd "$(NC_M)" --cmd "$(NC_F)" --cmd "$(NC_OM)" --cmd "$(NC_OF)"

# one device's current: drawn fingers apart against the merge's forms (nf, summed w, m with
# mult), both types, three corners (doc/runs/finger_check.md)
.PHONY: fingercheck
fingercheck:
	$(PYTHON) runs/finger_check.py --record doc/runs/finger_check.md

# a 1% current-factor gradient across the drawn OFC, each MOS at its drawn place, in the whole
# IP at tt and ss_hot (doc/runs/gradient.md; klayout's Python reads the GDS)
gradient: $(VVP) extract
	$${PYTHON_EXE:-python3} runs/gradient.py --corner tt,ss_hot

clean:
	rm -rf build

# ---- the real-number model over every code at each corner (doc/runs/model_sweep.md) ----
.PHONY: sweep
sweep: build/extracted/zv_ofc_m.spice
	@mkdir -p build/model
	signoff sim model/sweep.toml model_sweep --corner $(ALL5) -j 1 --out build/model/sweep \
	  > build/model/sweep.log 2>&1; st=$$?; grep -v '^Not a sign-off' build/model/sweep.log; \
	  $(PYTHON) model/sweep_record.py build/model/sweep $$st

# ---- every code's AC response at the five corners (doc/runs/allcodes.md, doc/plots/allcodes.png);
# the all-code bench also runs in CI, whose spec/allcodes folder runs/allcodes_record.py takes too ----
.PHONY: allcodes
ALLCODES_CMD = signoff sim signoff/vga.toml allcodes --corner $(ALL5) -j 5 --out build/signoff/allcodes
allcodes: extract
	@mkdir -p build/signoff
	@tree=$$($(PYTHON) runs/tree.py) || exit 1; \
	  $(ALLCODES_CMD) > build/signoff/allcodes.log 2>&1 || { tail -20 build/signoff/allcodes.log; exit 1; }; \
	  grep -v '^Not a sign-off' build/signoff/allcodes.log; \
	  $(PYTHON) runs/allcodes_record.py build/signoff/allcodes/spec/allcodes "\`$(ALLCODES_CMD)\` on $$tree"

# ---- in-band THD: 5 and 10 MHz, code 35, every corner (the thdhf bench, no row) ----
thdhf: $(VVP) extract
	runs/record.sh doc/runs/thd_inband.md "In-band THD at 5 and 10 MHz, code 35, every corner, the input that gives 0.8 Vpp out at 1 MHz" \
	  signoff sim $(CONFIG) thdhf --corner $(ALL5) -j 5 --out build/signoff/thdhf
