# Comparator offset far over budget at the fast corner

The architecture's offset budget gives the comparator an input offset of sigma 3 mV, with 40
draws inside ±9 mV. The design review asked for the 40-draw chopper run at slow only, taking
slow as the comparator's worst corner, and the own row `comparator_offset_sigma` holds slow
alone. At slow the run gives sigma 2.33 mV. The fast corner is much worse.

Runs:

- `signoff sim signoff/lecsam.toml chopper --corner fast --samples 40 -j 1` (trtol 3 settings,
  bench tolerances reltol 1e-4 and trtol 7 of its own): 33 draws give offsets from -10.81 mV to
  +9.08 mV, sigma 5.5 mV. The other 7 draws found no decision change within the bench's coarse
  ramp of ±12 mV, so their offsets lie beyond ±12 mV, and the true sigma is larger still. The
  chopper residue of the 33 stays within ±0.1 mV.
- `signoff sim signoff/lecsam.toml cal --corner fast --samples 2` on the whole circuit: the two
  passes of draw 1 ended at codes 3 and 27 and those of draw 2 at 22 and 8, an offset that
  reverses with the chopper of about 12.9 mV and 7.7 mV. The chopper cancels it (final code 15,
  residuals -0.56 mV and -0.53 mV), but a pass saturates at code 0 or 31 once that offset and
  the mixer's exceed the trim range of about ±17 mV, and the calibration then misses.

- The CI run of 2026-12-24 (40 draws of the cal bench at fast, reltol 2e-3): the first pass
  ended between codes 2 and 26 and the pre-calibration offset read from it lay between
  -11.3 mV and +14.4 mV over 39 draws. In draw 26 both passes saturated (codes 0 and 31), so
  the offset that reverses with the chopper exceeded 16 mV there. The calibration still met
  its row in that draw (final code 16, residual +0.610 mV, read again by hand with the
  present script), because the mixer's own offset is only about 0.5 mV; a larger mixer offset
  in such a draw would be trimmed by half the saturation error only.

Cause: not analysed yet. The input pair (10 um / 0.5 um PMOS) was sized by its threshold
mismatch alone; at fast the pair integrates for a shorter time before the latch takes over, so
more of the latch's own mismatch (4 um / 0.2 um devices) reaches the input. This is the
likeliest reason and has not been checked by a run.

Fix: none yet. The open item comparator_offset_fast in the list of open items keeps it, and
the row `comparator_offset_sigma` must take the fast corner once the comparator is resized.
