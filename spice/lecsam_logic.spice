* LECSAM calibration logic

.subckt lecsam_logic clk phi1 rst_n cal_mode trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 comp_q
+ t0 t1 t2 t3 t4 chop comp_en comp_rst cal force8 force8b force7 force7b ready vdd vss

* input bridges, threshold at mid supply
ain [%vd(clk vss) %vd(phi1 vss) %vd(rst_n vss) %vd(cal_mode vss)
+ %vd(trim_in4 vss) %vd(trim_in3 vss) %vd(trim_in2 vss) %vd(trim_in1 vss) %vd(trim_in0 vss)
+ %vd(comp_q vss)]
+ [dclk dphi1 drst_n dcal_mode dtrim_in4 dtrim_in3 dtrim_in2 dtrim_in1 dtrim_in0 dcomp_q] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* input loads: one kit cell input each, as the engine's flop or gate would load it,
* and the route to the engine at about 0.2 fF/um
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

* clock from the pad side of the clock generator, about 100 um
xwire_clk clk vss cparasitic C=20f
* phi1 branch from the clock generator, about 50 um
xwire_phi1 phi1 vss cparasitic C=10f
* comparator latch to the engine, about 25 um
xwire_comp_q comp_q vss cparasitic C=5f
* pins to the engine, about 50 um each
xwire_rst_n rst_n vss cparasitic C=10f
xwire_cal_mode cal_mode vss cparasitic C=10f
xwire_trim_in0 trim_in0 vss cparasitic C=10f
xwire_trim_in1 trim_in1 vss cparasitic C=10f
xwire_trim_in2 trim_in2 vss cparasitic C=10f
xwire_trim_in3 trim_in3 vss cparasitic C=10f
xwire_trim_in4 trim_in4 vss cparasitic C=10f

* engine, vector ports MSB first
* The sign-off tool copies the $ROOT path below into each run folder. ngspice
* itself does not expand it, so a deck run outside sign-off must give the path in full.
aengine [dclk dphi1 drst_n dcal_mode dtrim_in4 dtrim_in3 dtrim_in2 dtrim_in1 dtrim_in0 dcomp_q]
+ [dtrim_n4 dtrim_n3 dtrim_n2 dtrim_n1 dtrim_n0 dchop_n dcomp_en_n dcomp_rst_n dcal_n dforce8_n
+ dforce7_n dready_n] logic_engine
.model logic_engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/lecsam_cal.vvp"] delay=150p

* output bridges, edges of a kit flop's output
aout [dtrim_n0 dtrim_n1 dtrim_n2 dtrim_n3 dtrim_n4 dchop_n dcomp_en_n dcomp_rst_n dcal_n dforce8_n
+ dforce7_n dready_n]
+ [%vd(trim_n0 vss) %vd(trim_n1 vss) %vd(trim_n2 vss) %vd(trim_n3 vss) %vd(trim_n4 vss)
+ %vd(chop_n vss) %vd(comp_en_n vss) %vd(comp_rst_n vss) %vd(cal_n vss) %vd(force8_n vss)
+ %vd(force7_n vss) %vd(ready_n vss)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=70p t_fall=70p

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

.ends lecsam_logic
