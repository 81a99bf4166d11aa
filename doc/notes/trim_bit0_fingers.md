# Binary weighting lost at bit 0

With the trim switches drawn as ng = 2^k fingers of 0.15 um, bit 0 weighed 1.074 mV against
1.006 to 1.020 mV per unit for the other bits. The DNL was 0.132 step at tt.

Cause: the kit's junction formulas give a single-finger device two outer diffusions, while a
device with an even finger count has its drain made only of inner diffusions. The plate-side
junction of bit 0 was therefore larger per plate than that of the higher bits.

Fix: bit k uses 2^(k+1) fingers of 0.15 um (0.3 um for bit 0, 4.8 um for bit 4), drain on the
plate side, so every plate-side junction and overlap scales exactly with the bit. The DNL fell
to 0.083 step at tt, 0.078 at slow and 0.089 at fast.

Run: a deck of the trim DAC alone, run with `ngspice -b` at tt with the single-finger variant and with
the final netlist; that deck was replaced by the `trim` bench and is not kept. The `trim` bench
on the whole trim path (`signoff sim signoff/lecsam.toml trim --corner tt`) reads a DNL of
0.064 step and a mean step of 1.103 mV. A weight of about 0.025 mV a bit that does not scale with the bit remains, and its
cause is not found yet. It costs about 0.09 step of DNL and makes the code 15 to 16 step the
smallest (0.937 mV at fast).
