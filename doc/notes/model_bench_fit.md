# Model bench: sampling gain, plate names and word weights

Three faults of the model bench were met on its first runs at tt.

The model's conversion gain came out at -12.20 dB against -6.18 dB on transistors. The sampling
gain was divided by twice the tone's differential peak (0.2 V instead of 0.1 V), which halved
every tone in the model. The derivation of the parameters is now in the measurement module
with a known-answer test (an ideal fit must give a sampling gain of exactly 1), and the bench
gives -6.176 dB against -6.184 dB on transistors.

With the unit 8 plate fault applied, the bench stopped: the array has no unit plate xu1_cp.
Magic names the nets of an array whose layout no longer matches the schematic by their place
(net_70_795_8_2), and only pins keep their names. The bench now finds each unit plate from its
switches: the NMOS gated by phi1 from sp or sn, and the polarity line pb1 to pb15 that gates
the NOR driving its share switches. On the intact array this gives the same 30 plates as the
names.

The next run under the fault stopped on the block fit, which left 4 % of the signal against its
2 % bound. The fit weighed the word by (2A - 15)/15, which no longer holds with unit 8 short.
The fit now takes the weights from the unit capacitances, including the capacitance that the
pole adds to every plate, and leaves 0.46 % under the fault and 0.11 % on the intact array. That
added capacitance (about 12 fF a plate, as the switches' junctions would give) was first a
scale factor on every plate, which left unit 8 under the fault at 14 fF instead of 26 fF and
the fit at 1.0 %. It is now the same capacitance added to each plate.

Under the fault the model then gives 27.28 dB of HR3 at the 1st percentile at tt with 8 input
phases, and 26.85 dB with the 24 that the bench now takes, under the 28 dB of the hr3 row, and agrees with the transistor gain (-6.316 dB) within 0.008 dB.

Runs: `signoff sim signoff/lecsam.toml model --corner tt --samples 0`, on the worktree and on a
copy with tests/faults/unit8_plates_open.patch applied and `make layout` run.
