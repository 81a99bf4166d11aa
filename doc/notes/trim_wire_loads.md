# Trim step over its limit once wire loads were added

The trim DAC was simulated without wire loads. Its smallest plate node holds about 2.5 fF, so
every 0.1 fF of wire on a plate raises the step by about 4%, and the step at fast (1.087 mV) had
only 10% left below the 1.2 mV of trim_step.

## What was seen

`lecsam_trim` now carries an estimated wire load on every plate node and every switch gate line:

| Node | Estimate | Basis |
|---|---|---|
| each plate (a0 to a4, b0 to b4, once for every plate) | 0.3 fF | TopMetal1 strap 0.1 fF, via stack to Metal1 0.1 fF, Metal1 to the plate's switches 0.1 fF |
| gate lines s_k and x_k | 0.3 + 0.2 x 2^k fF (0.5 to 3.5 fF) | 3 um of Metal1 and 1 um along each of the two switches for every finger pair, 0.1 fF/um |

The plate loads are repeated with the plates, so every bit stays a repeat of the LSB cell. With
the 1.16 um square plates, `signoff sim signoff/lecsam.toml trim --corner fast -j 1 --out
build/trim_fast` gave a mean step of 1.2121 mV (limit 1.2 mV), DNL 0.222 LSB, and a step of 1.481
mV from code 15 to 16.

## Cause

The step is the LSB plate node's charge over the sampled capacitance of the array, so wire on
the plate node adds to it in full (0.3 fF on about 2.5 fF, 12%). The plate cannot shrink much:
1.16 um square was chosen just over the 1.3 um² of MIM.f.

## Fix

Every trim plate is 1.14 um by 1.145 um, 1.305 um², the least area over MIM.f at the minimum
width of MIM.a. That takes about 0.06 fF off each plate.

The run on the final netlist is `signoff sim signoff/lecsam.toml trim --corner tt,slow,fast -j 2
--out build/eng_trim`, which met trim_step, trim_monotonic, trim_dnl and trim_range at every
corner:

| Corner | Step | Smallest step | Largest step | DNL | Range |
|---|---|---|---|---|---|
| tt | 1.1710 mV | 1.0972 mV | 1.1905 mV | 0.063 LSB | 18.151 mV |
| slow | 1.1754 mV | 1.1031 mV | 1.1947 mV | 0.062 LSB | 18.218 mV |
| fast | 1.1886 mV | 1.1267 mV | 1.4672 mV | 0.234 LSB | 18.423 mV |

Every trim row is met, but the step at fast keeps only 0.011 mV below its limit. A larger wire
load than estimated, or a drawn layout with longer plate straps, would break trim_step again.
No further relief is left in the LSB cell, because its plate is at the MIM minimum and its
switches at two fingers of the minimum width. A smaller step would have to come from a larger
sampled capacitance in the array.

With the wire loads the DNL at fast rose from 0.07 to 0.23 LSB. A least-squares fit of the 32
levels that the run printed to five bit weights and an offset (numpy, residual 0.001 mV rms)
shows where it comes from:

| Corner | Bit 0 | Bit 1 | Bit 2 | Bit 3 | Bit 4 |
|---|---|---|---|---|---|
| tt | 1.1895 mV | 2.3573 mV | 4.6927 mV | 9.3630 mV | 18.700 mV |
| fast | 1.1959 mV | 2.3693 mV | 4.7159 mV | 9.4081 mV | 19.156 mV |

Bits 0 to 3 follow 2^k x 1.168 mV (tt) or 2^k x 1.173 mV (fast) plus a constant 0.02 mV that does
not scale with the bit. At tt bit 4 follows the same line. At fast it carries 0.36 mV more than the
line of the lower bits predicts, so the step from code 15 to 16 (1.467 mV) is the largest. The cause
of the heavy MSB at fast has not been found. Its gate lines carry the largest wire load and are
driven by the same NOR gate as every other bit, which is the first thing to examine. The DNL stays
within the 0.5 LSB of trim_dnl.
## With the extracted array

The extracted array adds its drawn wiring to the output pair (222 fF and 220 fF in place of the
50 fF estimates), so every trim level shrinks by the same ratio.
`signoff sim signoff/lecsam.toml trim --corner tt,slow,fast -j 3`, on the merged circuit with
the extracted array, met the four trim rows with room at both ends of trim_step:

| Corner | Step | Smallest step | Largest step | DNL | Range |
|---|---|---|---|---|---|
| tt | 1.0626 mV | 0.9988 mV | 1.0794 mV | 0.060 LSB | 16.471 mV |
| slow | 1.0679 mV | 1.0037 mV | 1.0885 mV | 0.060 LSB | 16.552 mV |
| fast | 1.0613 mV | 1.0056 mV | 1.2014 mV | 0.132 LSB | 16.451 mV |

The heavy MSB at fast remains (the code 15 to 16 step is the largest), at 0.13 LSB of DNL.
