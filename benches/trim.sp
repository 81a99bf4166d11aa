* LECSAM trim DAC code sweep

.include build/netlist/lecsam_trim.spice
.include build/netlist/lecsam_array.spice
.include build/netlist/lecsam_clkgen.spice
.include build/netlist/lecsam_inmux.spice
.include build/netlist/lecsam_chopper.spice
.include build/netlist/lecsam_comparator.spice

* supplies: vdd feeds the blocks, vddb the bench drivers
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* vcm reference with its source resistance and decoupling
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
cvcm vcm 0 20p

* 100 MHz clock from a bench buffer
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
xclkbuf1 clk_b clk_src vddb 0 sg13g2_inv_1
xclkbuf2 clk clk_b vddb 0 sg13g2_inv_4

* trim code counting up every 5 cycles from cycle 20, launched 1.5 ns into phase 1
vt0 t0_src 0 pulse(0 {vdd} 251.5n 50p 50p 49.95n 100n)
vt1 t1_src 0 pulse(0 {vdd} 301.5n 50p 50p 99.95n 200n)
vt2 t2_src 0 pulse(0 {vdd} 401.5n 50p 50p 199.95n 400n)
vt3 t3_src 0 pulse(0 {vdd} 601.5n 50p 50p 399.95n 800n)
vt4 t4_src 0 pulse(0 {vdd} 1001.5n 50p 50p 799.95n 1600n)
xtbuf0a t0_b t0_src vddb 0 sg13g2_inv_1
xtbuf0b t0 t0_b vddb 0 sg13g2_inv_1
xtbuf1a t1_b t1_src vddb 0 sg13g2_inv_1
xtbuf1b t1 t1_b vddb 0 sg13g2_inv_1
xtbuf2a t2_b t2_src vddb 0 sg13g2_inv_1
xtbuf2b t2 t2_b vddb 0 sg13g2_inv_1
xtbuf3a t3_b t3_src vddb 0 sg13g2_inv_2
xtbuf3b t3 t3_b vddb 0 sg13g2_inv_2
xtbuf4a t4_b t4_src vddb 0 sg13g2_inv_2
xtbuf4b t4 t4_b vddb 0 sg13g2_inv_2

* engine and decoder outputs from kit inverters: cal high, comparator idle, chopper
* straight and comparator held in reset as after release
vlow low 0 0
vhigh high 0 {vdd}
xinvcal cal low vdd 0 sg13g2_inv_1
xinvcompen comp_en high vdd 0 sg13g2_inv_1
xinvcomprst comp_rst low vdd 0 sg13g2_inv_1
xinvchop chop high vdd 0 sg13g2_inv_1

* word at 8: units 1 to 8 straight, 9 to 15 crossed, one decoder gate a line
xinvpb1 pb1 high vdd 0 sg13g2_inv_1
xinvpb2 pb2 high vdd 0 sg13g2_inv_1
xinvpb3 pb3 high vdd 0 sg13g2_inv_1
xinvpb4 pb4 high vdd 0 sg13g2_inv_1
xinvpb5 pb5 high vdd 0 sg13g2_inv_1
xinvpb6 pb6 high vdd 0 sg13g2_inv_1
xinvpb7 pb7 high vdd 0 sg13g2_inv_1
xinvpb8 pb8 high vdd 0 sg13g2_inv_1
xinvpb9 pb9 low vdd 0 sg13g2_inv_1
xinvpb10 pb10 low vdd 0 sg13g2_inv_1
xinvpb11 pb11 low vdd 0 sg13g2_inv_1
xinvpb12 pb12 low vdd 0 sg13g2_inv_1
xinvpb13 pb13 low vdd 0 sg13g2_inv_1
xinvpb14 pb14 low vdd 0 sg13g2_inv_1
xinvpb15 pb15 low vdd 0 sg13g2_inv_1

* the mixer around the trim, inputs on vcm
xclkgen clk comp_en phi1 phi1b phi2 phi2b strobeb vdd 0 lecsam_clkgen
xinmux vcm vcm vcm cal sp sn vdd 0 lecsam_inmux
xarray sp sn phi1 phi1b phi2b pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8
+ pb9 pb10 pb11 pb12 pb13 pb14 pb15 outp outn vdd 0 lecsam_array
xtrim outp outn vcm phi1 phi2b t0 t1 t2 t3 t4 vdd 0 lecsam_trim

* next stage: chopper and comparator, q into the engine's input bridge, and the output load
xchopper outp outn chop cp cn vdd 0 lecsam_chopper
xcomparator cp cn strobeb comp_rst q vdd 0 lecsam_comparator
xqload q_engine q vdd 0 sg13g2_inv_1
coutp outp 0 0.2p
coutn outn 0 0.2p

.tran 0.5n 1825n
.control
save v(outp) v(outn)
run
rusage
wrdata trim.txt v(outp) v(outn)
* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
