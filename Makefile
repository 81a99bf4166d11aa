# LECSAM build

CELLS := lecsam_array lecsam_trim lecsam_decoder lecsam_clkgen lecsam_inmux lecsam_chopper lecsam_comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: all netlist logic clean

all: netlist logic

netlist: $(NETLISTS)

# netlist one leaf
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlisting $*"
	cd xschem && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is empty or has no subckt"; rm -f $@; exit 1; }

# compile the calibration engine for d_cosim
logic: build/logic/lecsam_cal.vvp

build/logic/lecsam_cal.vvp: rtl/lecsam_cal.sv
	@mkdir -p build/logic
	iverilog -g2012 -s lecsam_cal -o $@ $<

clean:
	rm -rf build
