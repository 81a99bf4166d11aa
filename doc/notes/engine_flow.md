# Calibration engine through the stock OpenROAD flow

The calibration engine (`rtl/lecsam_cal.sv`) is synthesized to sg13g2_stdcell and placed and
routed by the stock ORFS platform ihp-sg13g2 in `$FLOW_HOME`. The project adds settings
(`flow/config.mk`), the constraints and two small scripts that replace the platform's routing
tracks and layer adjustment, and no flow step of its own.
`flow/run_flow.sh` runs it from synthesis to `6_final.gds` and prints the three flow figures.
You can run it as `make flow` (work folder `build/flow`) or as the `flow` bench of
`signoff/lecsam.toml`, which runs it once in its own run folder. `make flow-plot` then draws
`doc/engine_layout.png` from the GDS. The flow's `make lvs` fails as installed and is not run.

![Routed calibration engine](../engine_layout.png)

## Clocks and constraints

`flow/lecsam_cal.sdc` holds the constraints. Every delay is derated by 5 % each way (early 0.95,
late 1.05, on cells and on nets).

| Clock | Source | Definition | Registers |
|---|---|---|---|
| clk | port clk | 10 ns, rising at 0 | reset synchroniser, mode and code capture, clock-gate latch |
| gated clk | clock gate output | clk propagated through the gate, no clock of its own | search state, timer, codes, strobe, trim staging (rising and falling edges) |
| phi1 | port phi1 | 10 ns, rising at 0 with a source latency of 0.2 ns early and 1.0 ns late | trim register |

phi1 comes from the clock generator and rises after the non-overlap behind the rising clk edge,
so it is related to clk and the trim staging path (falling gated clk to rising phi1) is timed.
The gated clock needs no definition of its own because it is clk itself, and the timer checks
the gate's enable against clk (setup and hold of the clock gating check).

| Port | Constraint | Reason |
|---|---|---|
| comp_q, cal_mode, trim_in | input delay 0.2 to 4.0 ns after rising clk | the comparator decides in phase 1 within 2.9 ns of the strobe and holds until the next rising edge |
| rst_n | input delay 0, at most 5 ns to the synchroniser, no hold check | asynchronous, released through the two-stage synchroniser |
| every output | settled 1 ns before the falling clk edge, not before it | outputs reach the analog blocks in phase 1, ahead of the share |
| inputs, outputs | driven by sg13g2_buf_4, 10 fF load | kit buffer at each input, bridge inverters at each output |

## Settings

`flow/config.mk` sets only what the stock platform leaves open or gets wrong for this block.

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | reads the SystemVerilog of the engine |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow (1.08 V, 125 C), fast (1.32 V, -40 C) | the platform times and repairs one corner unless told otherwise |
| HOLD_SLACK_MARGIN | 0.2 ns | with 0.1 ns, detailed routing left 0.03 ns of hold slack (see below) |
| CORE_MARGIN | 20 um | at the stock 17.5 um the router spent four extra passes on one spacing violation (see below) |
| MAKE_TRACKS | 0.48 um across, 0.42 um up on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, as the sign-off's notes for this kit give |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 binds the clock tree too |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells in the fill |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.60 | a small block that routes clean in one pass |

## Clock gate

The RTL gates the engine clock with a latch that is open while clk is low and an AND of clk
with the latch output. The flow maps the latch to sg13g2_dllrq_1 (GATE_N on clk, RESET_B tied
high by sg13g2_tiehi) and the AND to sg13g2_nand2_1, whose output feeds the gated clock tree
through inverters. `flow/run_flow.sh` prints both cells from the final netlist. The kit's
integrated clock gate sg13g2_lgcp_1 is on the platform's don't-use list, and the RTL keeps the
plain latch so that Icarus, d_cosim and synthesis all read the same source. In the routed
block the gating check has 4.26 ns of setup slack at slow and 0.25 ns of hold slack at fast.

## Results

The figures come from the flow's own reports: the route violations from the router's metric
(`5_2_route.json`), checked against the count listed in `5_route_drc.rpt`, and the worst setup
and hold slack from the final metrics (`6_report.json`), which the flow takes over both corners
after extraction of the routed block. `flow/flow_figures.py` reads them and fails when a report
is missing, a figure is not a number, the two route counts differ or the final report does not
hold both corners.

| Figure | Value | Binding path and corner |
|---|---|---|
| flow.route_violations | 0 | |
| flow.setup_slack_ns | 1.839 ns | recovery of the falling-edge trim staging against the synchronised reset, slow |
| flow.hold_slack_ns | 0.195 ns | hold of the stored-code capture register on its own feedback, fast (removal of the search state 0.21 ns, gating check 0.25 ns) |

The block holds 421 cells (6076 um², 53 of them sequential, 60 added by timing repair) in a
167.8 um square die with 38 % utilization of the core.

These figures are from `signoff sim signoff/lecsam.toml flow -j 2` on commit 25ee77e, and
`make flow` on the same commit gave the same figures. It took 95 s of wall time and 114 CPU-seconds
(the script's own account of make and every tool it started) on two cores, while the rest of
the machine was busy with other runs. Detailed routing is most of it, 57 s of wall time.

## Design failures met

**Thin hold slack after routing.** With HOLD_SLACK_MARGIN at 0.1 ns, the repair after the clock
tree left 0.12 ns, and the routed block 0.029 ns, on the removal check of the trim register
(clocked by phi1, reset by the synchronised reset, which releases at the rising clk edge 0.2 to
1.0 ns before phi1). Detailed routing and extraction took 0.09 ns off that path. At that value a
few tens of picoseconds of extraction difference would take it negative. The margin is now
0.2 ns, and the routed block holds 0.195 ns (runs above).

**Router stuck on one violation.** At the stock CORE_MARGIN of 17.5 um the power ring's via
stacks reached 1 um from the die edge, and the clk pin on Metal3 beside one gave a Metal3
spacing violation that the router cleared only in its 19th pass. Detailed routing took 283
CPU-seconds of a 337 CPU-second run. At 20 um the violations reach 0 in the fourth pass, and the
whole run takes 114 CPU-seconds.

## Not covered

The script does not check the routed GDS against the kit's DRC decks. The flow's own `make drc`
(the platform's minimal KLayout deck), run once by hand on the GDS of `make flow`, flags 15
rules, each once over the whole die: the metal and gate-poly density and fill rules (M1.j/k to
M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d, TM2.c/d, AFil.g/g1, AFil.g2/g3, GFil.g). It flags no
width, spacing or enclosure rule. A trial with the flow's metal fill (USE_FILL = 1) cleared only
the two TopMetal rules, so the fill is left to the chip that holds the block. The flow's LVS is
not run, and the routed netlist is not simulated with the kit's cell models.
