* LECSAM top level driven from the bench

* The blocks of spice/lecsam.spice with the engine removed. The engine's kit inverters stay, so
* every block sees its real load and drive, and the bench drives the inverters' inputs (the
* nodes the engine's output bridges drive). Keep the instances and their order equal to
* lecsam.spice and lecsam_logic.spice: the mismatch draws follow the instance order, and
* tests/test_driven_netlist.py checks both.

.subckt lecsam_pins clk phi1 rst_n cal_mode trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 comp_q
+ t0 t1 t2 t3 t4 chop comp_en comp_rst cal force8 force8b force7 force7b ready
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 chop_n comp_en_n comp_rst_n cal_n force8_n force7_n ready_n
+ vdd vss

* input loads of the engine
xload_clk clk_load clk vdd vss sg13g2_inv_1
xload_phi1 phi1_load phi1 vdd vss sg13g2_inv_1
xload_rst_n rst_n_load rst_n vdd vss sg13g2_inv_1
xload_cal_mode cal_mode_load cal_mode vdd vss sg13g2_inv_1
xload_trim_in0 trim_in0_load trim_in0 vdd vss sg13g2_inv_1
xload_trim_in1 trim_in1_load trim_in1 vdd vss sg13g2_inv_1
xload_trim_in2 trim_in2_load trim_in2 vdd vss sg13g2_inv_1
xload_trim_in3 trim_in3_load trim_in3 vdd vss sg13g2_inv_1
xload_trim_in4 trim_in4_load trim_in4 vdd vss sg13g2_inv_1
xload_comp_q comp_q_load comp_q vdd vss sg13g2_inv_1

* routes to the engine
xwire_clk clk vss cparasitic C=20f
xwire_phi1 phi1 vss cparasitic C=10f
xwire_comp_q comp_q vss cparasitic C=5f
xwire_rst_n rst_n vss cparasitic C=10f
xwire_cal_mode cal_mode vss cparasitic C=10f
xwire_trim_in0 trim_in0 vss cparasitic C=10f
xwire_trim_in1 trim_in1 vss cparasitic C=10f
xwire_trim_in2 trim_in2 vss cparasitic C=10f
xwire_trim_in3 trim_in3 vss cparasitic C=10f
xwire_trim_in4 trim_in4 vss cparasitic C=10f

* trim lines
xinv_t0 t0 trim_n0 vdd vss sg13g2_inv_1
xinv_t1 t1 trim_n1 vdd vss sg13g2_inv_1
xinv_t2 t2 trim_n2 vdd vss sg13g2_inv_1
xinv_t3 t3 trim_n3 vdd vss sg13g2_inv_2
xinv_t4 t4 trim_n4 vdd vss sg13g2_inv_2

* chopper, comparator strobe enable and latch reset
xinv_chop chop chop_n vdd vss sg13g2_inv_1
xinv_comp_en comp_en comp_en_n vdd vss sg13g2_inv_1
xinv_comp_rst comp_rst comp_rst_n vdd vss sg13g2_inv_1

* input mux select
xinv_cal cal cal_n vdd vss sg13g2_inv_2

* decoder forces, both polarities
xinv_force8 force8 force8_n vdd vss sg13g2_inv_1
xinv_force8b force8b force8 vdd vss sg13g2_inv_1
xinv_force7 force7 force7_n vdd vss sg13g2_inv_1
xinv_force7b force7b force7 vdd vss sg13g2_inv_1

* ready
xinv_ready ready ready_n vdd vss sg13g2_inv_1

.ends lecsam_pins

.subckt lecsam_driven inp inn vcm outp outn clk lo0 lo1 lo2 lo3 rst_n cal_mode
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_out0 trim_out1 trim_out2 trim_out3 trim_out4
+ ready trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 chop_n comp_en_n comp_rst_n cal_n force8_n force7_n
+ ready_n q comp_en strobeb phi1 vdd vss

* engine pins, driven from the bench
xlogic clk phi1 rst_n cal_mode trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 q
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 chop comp_en comp_rst cal
+ force8 force8b force7 force7b ready
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 chop_n comp_en_n comp_rst_n cal_n force8_n force7_n ready_n
+ vdd vss lecsam_pins

* clocks
xclkgen clk comp_en phi1 phi1b phi2 phi2b strobeb vdd vss lecsam_clkgen

* input selection
xinmux inp inn vcm cal sp sn vdd vss lecsam_inmux

* LO word to unit polarity
xdecoder lo0 lo1 lo2 lo3 force8 force8b force7 force7b phi1 phi1b phi2 phi2b
+ pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15 vdd vss lecsam_decoder

* mixing array and output pair
xarray sp sn phi1 phi1b phi2b
+ pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15 outp outn vdd vss lecsam_array

* offset trim
xtrim outp outn vcm phi1 phi2b trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 vdd vss lecsam_trim

* offset sensing
xchopper outp outn chop cp cn vdd vss lecsam_chopper
xcomparator cp cn strobeb comp_rst q vdd vss lecsam_comparator

.ends lecsam_driven
