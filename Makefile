# Zarvia IF VGA: build, benches and tests.
#   make                 build the gain logic, run every bench at tt, print the results
#   make test            the project's tests, then the sign-off check whole (signoff run)
#   make sim BENCH=gain [CORNER=tt]   one bench at one corner while working
#   make rtl             compile rtl/gain_ctrl.sv for ngspice's d_cosim (build/rtl)
# `signoff` is the project's sign-off tool (on PATH); only SIGNOFF PASS is signed off.

PYTHON  ?= python3
CONFIG  := signoff/vga.toml
BENCHES := gain bw thd offset loop power noise function startup ccii sw bias ctl
CORNER  ?= tt
VVP     := build/rtl/gain_ctrl.vvp
export TMPDIR ?= /tmp

.PHONY: all rtl results sim test pytest signoff clean

all: results

rtl: $(VVP)

$(VVP): rtl/gain_ctrl.sv rtl/gain_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s gain_ctrl_cosim -o $@ rtl/gain_ctrl.sv rtl/gain_ctrl_cosim.sv

# every bench at the typical corner, one after another (the figures as signoff sim prints them)
results: $(VVP)
	@mkdir -p build
	@for b in $(BENCHES); do \
	  signoff sim $(CONFIG) $$b --corner $(CORNER) > build/results.$$b.txt 2>&1; st=$$?; \
	  grep -v '^Not a sign-off' build/results.$$b.txt; \
	  [ $$st -eq 0 ] || { echo "bench $$b failed (exit $$st)"; exit 1; }; \
	done

sim: $(VVP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: $(VVP)
	$(PYTHON) -m pytest -q tests

signoff: $(VVP)
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
