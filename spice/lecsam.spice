* LECSAM top level

.subckt lecsam inp inn vcm outp outn clk lo0 lo1 lo2 lo3 rst_n cal_mode
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_out0 trim_out1 trim_out2 trim_out3 trim_out4
+ ready vdd vss

* calibration engine and its output inverters
xlogic clk phi1 rst_n cal_mode trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 q
+ trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 chop comp_en comp_rst cal
+ force8 force8b force7 force7b ready vdd vss lecsam_logic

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

.ends lecsam
