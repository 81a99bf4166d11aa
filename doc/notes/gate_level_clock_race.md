# Gate-level clock race in the loop bench

The synthesized engine, simulated with the kit's cell models and no delays, calibrated one cycle
early and took the wrong cal_mode around the release.

## What was seen

The first run of the loop testbench on the netlist of the flow's synthesis step counted 172
cycles to ready against 173 on the RTL, and failed 12 checks where cal_mode changed 5 ns or
0.5 ns before the edge that raises the synchronised reset. A change to load mode was missed (the
trim lines showed code 18 of a search), and a change to calibration did not calibrate.

## Cause

The sg13g2_stdcell Verilog models carry zero delays. The flops of the search run on the gated
clock (clk through the enable latch and an AND gate), one delta cycle behind clk, so they already
saw the synchroniser and the mode flops updated at the same edge. Silicon has clk-to-Q delays
far longer than that skew once the clock tree is balanced, which the flow's timing rows check.

## Fix

The logic bench has OpenSTA write the cells' delays from the typical Liberty view and Icarus
annotates them (`-gspecify`, `$sdf_annotate`). Icarus reads neither OpenSTA's min::max values,
conditional paths nor escaped names, so the bench writes plain names and min:typ:max triples and
drops the conditional and interconnect entries (the netlist is unplaced). The comparator now
strobes on phi1 and comp_en together, and the bench reads outputs 1 ns after an edge. With the
delays, the netlist gives the RTL's figures: 173 cycles, and the same 78 failures (design notes
on the trim range against the comparator offset and on the final code at the bottom of the
range).
