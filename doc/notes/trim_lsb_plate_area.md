# Trim LSB plate below the MIM area rule

The trim DAC was first sized with the planned LSB plate of 1.14 um square. That plate is
1.2996 um², just under the 1.3 um² minimum MIM area (MIM.f), so the drawn DAC would fail DRC.

Cause: the plan took the minimum MIM width (1.14 um, MIM.a) for the side without checking the
area rule, which binds first for a square plate.

Fix: every trim plate is 1.16 um square (2.20 fF with perimeter). The larger plate also centres
the step between the corners: 1.089 mV at tt, 1.157 mV at slow and 1.029 mV at fast.

Run: a deck of the trim DAC alone, run with `ngspice -b` at tt, slow and fast with the kit's corner
libraries (no mismatch); that deck was replaced by the `trim` bench and is not kept. The
`trim` bench reads a mean step of 1.103 mV at tt (`signoff sim signoff/lecsam.toml trim
--corner tt`).
