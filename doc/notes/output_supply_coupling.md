# Supply coupled onto outp alone

## What was seen

The extraction of the drawn array gave 21.9 fF from outp to vdd and 0.29 fF from outn to vdd.
outp also had 0.17 to 0.60 fF more than outn to each of phi1, phi1b and phi2b. The supply ripple
bench on that layout read 47.60 dB of rejection at 49 MHz (4.17e-3 V/V), about the ratio of the
unbalanced 21.6 fF to the held node (design note on the supply ripple bench).

## Cause

The outp spine was the outermost at the left, 1 um from the vdd spine along its whole length,
and every outp track crossed the seven other left spines on its way into the array. outn had a
vss spine as its only neighbour at the right.

## Fix

Each output spine now lies between two vss spines, outp at the left and outn at the right, at
mirrored places about the array centre. The spines of the other nets stand beyond the outer vss
spine, and every global track runs on past both output spines, so both are crossed by the same
tracks. The output tracks are mirror images and cross no spine but their own side's inner vss.

The first drawing of this fix still left outp 0.77 fF more than outn to vdd and 0.1 to 0.6 fF
more to each other left spine, because the outp plates and their TopMetal1 tabs stood over and
beside those spines. The Metal5 bottom band of each output column is now widened toward its
output spine over the spines, so the plates and tabs see vss on both sides.

| Net to outp and to outn (fF) | Before | First drawing | Final |
|---|---|---|---|
| vdd | 21.937 and 0.286 | 1.038 and 0.279 | 0.266 and 0.279 |
| phi2b | 0.627 and 0.028 | 0.985 and 0.385 | 0.386 and 0.385 |
| phi1 | 0.399 and 0.229 | 0.823 and 0.413 | 0.414 and 0.412 |

## Runs

`signoff run signoff/lecsam_array.toml --only drc,lvs,pex` on each layout, and the sums of the
extracted capacitors between the two nets in `build/signoff/lecsam_array/netlists/lecsam_array.spice`.
The ripple bench on the final layout (commit d5d7931) reads 67.04 dB at 49 MHz.
