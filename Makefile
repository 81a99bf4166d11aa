# LECSAM build

CELLS := lecsam_array lecsam_trim lecsam_decoder lecsam_clkgen lecsam_inmux lecsam_chopper lecsam_comparator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: help all build netlist logic model model-spectrum layout layout-plot flow flow-plot gain mos-count cal-sweep crossings weighting test clean
.DEFAULT_GOAL := help

# list the targets
help:
	@echo "make build        netlist the leaf cells, compile the engine, draw the array"
	@echo "make all          build, then the gain bench at tt and its spectrum plot"
	@echo "make test         unit tests and every sign-off configuration (CI)"
	@echo "make model-spectrum  model bench at tt, then the model's 2^16-cycle spectrum to doc/model_spectrum.png"
	@echo "make layout-plot  draw doc/array_layout.png from the array's GDS (needs PYTHON_EXE with klayout)"
	@echo "make flow         calibration engine through the stock OpenROAD flow to a routed GDS, in build/flow"
	@echo "make flow-plot    draw doc/engine_layout.png from the engine's GDS (needs PYTHON_EXE with klayout)"
	@echo "make mos-count    MOS count of every block"
	@echo "make crossings    each block's shortest bench at the corner crossings, gain, codes, comparator and trim at slow with vcm 0.30 and 0.40 V, to doc/crossings.md (-j4 runs them side by side)"
	@echo "make weighting    offset weighting of the calibration word, 40 draws at tt"
	@echo "make cal-sweep    calibration on transistors and on the cal bench, 40 draws at tt, slow and fast, to doc/cal_sweep.md (-j3 runs the corners side by side)"
	@echo "make clean        remove build/"

# build everything and run the typical-corner gain bench with its spectrum plot
all: build gain

build: netlist logic layout model

# real-number model, compiled by Verilator (about a hundred times faster than Icarus here)
model: build/model/Vlecsam_model_tb

build/model/Vlecsam_model_tb: model/lecsam_model.sv model/lecsam_model_tb.sv
	@mkdir -p build/model
	verilator --binary -O3 --top-module lecsam_model_tb -Mdir build/model/obj \
	  model/lecsam_model.sv model/lecsam_model_tb.sv > build/model/verilator.log 2>&1 \
	  || { tail -20 build/model/verilator.log; exit 1; }
	cp build/model/obj/Vlecsam_model_tb $@

netlist: $(NETLISTS)

# netlist one leaf
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	@echo "netlisting $*"
	cd xschem && $(XSCHEM) -o ../build/netlist -N $*.spice $*.sch
	@test -s $@ && grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is empty or has no subckt"; rm -f $@; exit 1; }

# draw the mixing array in Magic; a Tcl error leaves no GDS behind
layout: build/layout/lecsam_array.gds

build/layout/lecsam_array.gds: layout/lecsam_array.tcl
	@mkdir -p build/layout
	@rm -f $@
	@echo "drawing lecsam_array"
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lecsam_array.tcl \
	  < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "magic wrote no $@"; exit 1; }

# plot of the drawn array for the documentation
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/lecsam_array.gds doc/array_layout.png

# calibration engine through the stock OpenROAD flow, slow and fast corners
FLOW_GDS := build/flow/results/ihp-sg13g2/lecsam_cal/base/6_final.gds

flow:
	bash flow/run_flow.sh

# plot of the routed engine for the documentation
flow-plot:
	@test -s $(FLOW_GDS) || { echo "no $(FLOW_GDS): run make flow first"; exit 1; }
	$(PYTHON_EXE) layout/plot_layout.py $(FLOW_GDS) doc/engine_layout.png

# compile the calibration engine for d_cosim
logic: build/logic/lecsam_cal.vvp

build/logic/lecsam_cal.vvp: rtl/lecsam_cal.sv
	@mkdir -p build/logic
	iverilog -g2012 -s lecsam_cal -o $@ $<

# typical-corner gain bench and its output spectrum
gain: build
	signoff sim signoff/lecsam.toml gain --corner tt
	python3 benches/plot_spectrum.py build/signoff/lecsam.sim.gain/spec/gain/tt/gain.txt doc/gain_spectrum.png

# model bench at tt and the model's long spectrum with its parameters
model-spectrum: build
	signoff sim signoff/lecsam.toml model --corner tt --samples 0
	python3 benches/model_spectrum.py build/signoff/lecsam.sim.model/spec/model/tt/gain.par doc/model_spectrum.png \
	  "parameters of the model bench at tt (make model-spectrum on commit $$(git describe --always --dirty))"

# MOS count of every block and of the whole circuit
mos-count: build
	python3 benches/mos_count.py $(NETLISTS) spice/lecsam_logic.spice

# netlists of the sweeps: signoff/lecsam.toml gives the array its layout
SWEEP_SOURCE := mixing array's extracted netlist where a bench holds the array, and the other blocks' schematics

# calibration rows on transistors, 120 draws, too long for CI; a failed corner is recorded too.
# Each corner is its own target, so `make -j3 cal-sweep` runs the three side by side, each
# on SWEEP_JOBS cores.
CAL_CORNERS := tt slow fast
SWEEP_JOBS := 3

cal-sweep: $(CAL_CORNERS:%=cal-sweep-%)
	python3 benches/sweep_record.py build/cal_sweep doc/cal_sweep.md $(CAL_CORNERS) \
	  --title "Calibration sweep on transistors" --target cal-sweep --source "$(SWEEP_SOURCE)" \
	  --command "signoff sim benches/cal_sweep.toml cal_transistor --samples 40 --corner CORNER"
	for corner in $(CAL_CORNERS); do \
	  python3 benches/cal_compare.py build/cal_sweep/$$corner build/cal_sweep/bench_$$corner --corner $$corner \
	    --transistor-bench cal_transistor >> doc/cal_sweep.md || exit 1; \
	done

# the transistor draws of a corner, then the cal bench on the same seeds
cal-sweep-%: build
	@mkdir -p build/cal_sweep && git describe --always --dirty > build/cal_sweep/commit
	signoff sim benches/cal_sweep.toml cal_transistor --corner $* --samples 40 -j $(SWEEP_JOBS) --out build/cal_sweep/$* \
	  > build/cal_sweep/$*.log 2>&1 \
	  || echo "signoff sim at $* exited with an error; its table is recorded as it stands"
	tail -n 4 build/cal_sweep/$*.log
	signoff sim signoff/lecsam.toml cal --corner $* --samples 40 -j $(SWEEP_JOBS) --out build/cal_sweep/bench_$* \
	  > build/cal_sweep/bench_$*.log 2>&1 \
	  || echo "the cal bench at $* exited with an error; its draws are compared as they stand"
	tail -n 4 build/cal_sweep/bench_$*.log

# each block's shortest bench at the corner crossings, no mismatch, outside CI; gain, codes,
# the comparator and the trim DAC also run at slow with the input common mode at both ends of its range
CROSSING_CORNERS := slow,fast_low,slow_bcs,fast_wcs
CROSSING_BENCHES := comparator chopper trim gain
VCM_CORNERS := slow_low_vcm,slow_high_vcm
VCM_BENCHES := gain codes comparator trim

crossings: $(CROSSING_BENCHES:%=crossing-%) $(VCM_BENCHES:%=crossing-vcm-%)
	python3 benches/sweep_record.py build/crossings doc/crossings.md $(CROSSING_BENCHES) $(VCM_BENCHES:%=vcm-%) \
	  --title "Corner crossings" --target crossings --source "$(SWEEP_SOURCE)" \
	  --command "signoff sim benches/crossings.toml BENCH --corner $(CROSSING_CORNERS) --samples 0 (vcm-BENCH: --corner $(VCM_CORNERS))"

crossing-%: build
	@mkdir -p build/crossings && git describe --always --dirty > build/crossings/commit
	signoff sim benches/crossings.toml $* --corner $(CROSSING_CORNERS) --samples 0 -j $(SWEEP_JOBS) --out build/crossings/$* \
	  > build/crossings/$*.log 2>&1 \
	  || echo "signoff sim of $* exited with an error; its table is recorded as it stands"
	tail -n 4 build/crossings/$*.log

crossing-vcm-%: build
	@mkdir -p build/crossings && git describe --always --dirty > build/crossings/commit
	signoff sim benches/crossings.toml $* --corner $(VCM_CORNERS) --samples 0 -j $(SWEEP_JOBS) --out build/crossings/vcm-$* \
	  > build/crossings/vcm-$*.log 2>&1 \
	  || echo "signoff sim of $* at the vcm corners exited with an error; its table is recorded as it stands"
	tail -n 4 build/crossings/vcm-$*.log

# offset weighting of the calibration word against the mixing word, 40 draws at tt
weighting: build
	signoff sim benches/weighting.toml weighting --corner tt --out build/weighting

# unit tests, logic tests, then sign-off of every configuration
test: build
	python3 -m pytest -q tests
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "configuration $$config took $$(( ($$(date +%s) - start + 30) / 60 )) minutes"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

clean:
	rm -rf build
