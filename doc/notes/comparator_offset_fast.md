# Comparator offset far over budget at the fast corner

The architecture's offset budget gives the comparator an input offset of sigma 3 mV, with 40
draws inside ±9 mV. The first comparator (input pair 10 um / 0.5 um, latch devices 4 um / 0.2 um,
tail 4 um / 0.13 um) met it at slow only.

## What was seen

- `signoff sim signoff/lecsam.toml chopper --corner slow --samples 40` gave sigma 2.33 mV.
- `signoff sim signoff/lecsam.toml chopper --corner fast --samples 40 -j 1`: 33 draws gave offsets
  from -10.81 mV to +9.08 mV, sigma 5.5 mV. The other 7 found no decision change within the
  bench's ramp of ±12 mV, so their offsets lay beyond it.
- The calibration sweep at fast (`make cal-sweep`, doc/cal_sweep.md): draw 26 saturated both
  searches (codes 0 and 31), an offset that reverses with the chopper of more than 16 mV. A draw
  with a 17 mV comparator offset and a 2 mV mixer offset would leave about 2.5 mV after
  calibration.

These runs used the earlier benches, which drove the output pair through 1 kohm from ideal
sources and held tolerances of their own (reltol 1e-4, trtol 7).

## Cause

At fast the input pair sees 0.98 V of gate drive from the 0.34 V common mode, and the 4 um tail
lets it run at a large overdrive. Its gm/Id is low, so the pair builds little differential on
da and db before the latch devices take over, and their mismatch reaches the input almost
unattenuated. A low overdrive also leaves the pair's own current-factor mismatch (2 nm of length
on 0.5 um) as a voltage.

Two kinds of run showed it, both on the earlier sizes at fast:

| Run | Result |
|---|---|
| Chopper bench, 20 draws, mismatch on the input pair alone | sigma 2.80 mV |
| Chopper bench, 20 draws, mismatch on the NMOS latch pair alone | sigma 4.83 mV |
| Chopper bench, 13 draws, mismatch on the PMOS latch pair alone | sigma 3.84 mV |
| Threshold shift for 10 mV in series with one latch gate, nominal | 5.9 mV (PMOS), 7.8 mV (NMOS) |

The mismatch was switched off device by device with the kit's `mm_ok=0` instance parameter in a
copy of the netlist. The threshold shifts come from a deck of the comparator alone with ideal
strobe and inputs, bisecting the input in 11 steps. Neither the decks nor the netlist copies are
kept. The kit's threshold mismatch for the NMOS latch (3.9 mV um per device, 0.8 um2) is 6.2 mV
for the pair, so a gain of 0.78 ahead of the latch leaves about 4.8 mV at the input, as the
draws show.

## Fix

The input pair is 30 um / 0.5 um (W/L 60, 15 um2), and the NMOS latch devices are 0.3 um long.
The tail and the PMOS latch keep their sizes. A wider pair at the same tail current works at a
lower overdrive, which raises the gain ahead of the latch and shrinks the current-factor term.

Every step was checked with the threshold-shift deck at fast and the decision delay at slow for
0.5 mV, then with the benches. The referral is the threshold shift over the gate offset, for the
PMOS and NMOS latch pairs. Wire loads were added to the comparator before the last three rows.

| Pair W/L (um) | NMOS latch L | Referral at fast | Delay at slow | Outcome |
|---|---|---|---|---|
| 10 / 0.5 | 0.2 um | 0.59, 0.78 | 1.74 ns | the design seen above |
| 20 / 0.5 | 0.2 um | 0.48, 0.51 | 1.83 ns | gain too low |
| 40 / 0.5 | 0.3 um | 0.25, 0.17 | 3.25 ns | `comparator` bench at slow: 4 wrong decisions, delay 3680 ps |
| 28 / 0.35 | 0.3 um | 0.31, 0.23 | 2.37 ns | `comparator` bench at slow: 0 wrong, 2672 ps |
| 30 / 0.5 | 0.3 um | 0.31, 0.22 | 2.59 ns | kept, see the runs below |

A smaller tail gives more gain too (20 / 0.5 with a 1 um tail: 0.30 and 0.29) but slows the
decision at slow as much as the wider pair. Longer PMOS latch devices (0.3 um) raised the NMOS
referral to 0.31 and were not kept. The delay is limited because the strobe lasts only phase 1
and the engine reads q at the next rising clock.

The larger pair kicks more charge onto the output pair, which keeps it (a = 0.75), so the
chopper residue and the decisions are judged on benches that keep it too.

## Runs that show the fix

Both benches now drive the comparator as the circuit does: the output pair holds 4.78 pF a side
and takes 1.5 pF of sampled charge each phase 2, the clock generator makes the strobe from a
kit-cell clock buffer, q drives an sg13g2_inv_1 over 10 fF of wire, and the sign-off settings
apply. The figures below are from those benches.

The first runs of these benches were
`signoff sim signoff/lecsam.toml comparator --corner tt,slow,fast -j 2` and
`signoff sim signoff/lecsam.toml chopper --corner tt,slow,fast --samples 40 -j 2`:

| Corner | Offset sigma | Worst draw | Residue | Wrong decisions | Decision delay |
|---|---|---|---|---|---|
| tt | 1.31 mV (39 draws) | +2.67 mV | -0.112 to +0.061 mV | 0 | 1546 ps |
| slow | 0.98 mV (40 draws) | +2.38 mV | -0.290 to +0.246 mV | 0 | 2824 ps |
| fast | 2.25 mV (39 draws) | -4.50 mV | -0.100 to +0.072 mV | 0 | 1076 ps |

Two draws stopped there (below). With the chopper bench's charge tolerance tightened,
`signoff sim signoff/lecsam.toml chopper --corner tt,slow,fast --samples 40 -j 7` ran all 120
draws on the merged circuit with the extracted array:

| Corner | Offset sigma | Worst draw | Residue |
|---|---|---|---|
| tt | 1.27 mV | +2.55 mV | -0.040 to +0.030 mV |
| slow | 0.94 mV | +2.24 mV | -0.024 to +0.045 mV |
| fast | 2.15 mV | -4.32 mV | -0.100 to +0.087 mV |

Every draw lies inside ±9 mV and every sigma under 3 mV, so the offset budget holds at all three
corners. The CI run gives the figures that the README quotes.

### Stopped draws

In that run two draws stopped with a time step too small, draw 17 at tt (pass 1, at 291.3 ns) and
draw 5 at fast (pass 2, at 91.0 ns), so sign-off reported both chopper rows as not measured at tt
and fast. Each stop falls about 1.3 ns after a rising clock, while the latch resolves a small
input, and ngspice names the bench's clock buffer node clk_b. The cause is numerical: Newton's
iteration loses the latch's regeneration and the step collapses to 6e-22 s.

Each variant below ran a stopped draw's deck from its sign-off run folder with `ngspice -b
run.sp`, one change at a time:

| Change | Outcome |
|---|---|
| M22 and M23 (the devices that balance the SR latch's gate load) removed | tt draw 17 and fast draw 5 ran through, but a full chopper run without them stopped at tt draw 28 and slow draw 20 |
| clock source edges of 100 ps instead of 50 ps | tt draw 17 and fast draw 5 ran through, but a full run stopped at tt draw 21 |
| gmin 1e-11 | tt draw 17 ran through, fast draw 5 stopped |
| itl4 50, or maxord 2 | tt draw 21 stopped |
| abstol 1e-10, or vntol 1e-5 | tt draw 21 ran through |
| chgtol 1e-15 | tt draws 17 and 21 and fast draw 5 ran through |

The chopper bench now sets chgtol to 1e-15, ten times tighter than ngspice's own, and keeps every
other sign-off setting. The tighter tolerance asks for more time points, about 45 s a draw
instead of 32 s. M22 and M23 stay in the comparator.

The residue at slow had little margin in the first run. Draw 7 at slow gave -0.290 mV, and the
same deck with the fine ramps over 4 mV in 64 cycles instead of 2 mV in 32 gave +0.075 mV
(`ngspice -b run.sp` in a copy of the draw's run folder), so the decision depended on the ramp's
history by about 0.2 mV. With the tighter charge tolerance the worst residue at slow is 0.045 mV,
so most of that history was the simulator's.

## CPU time

Each bench runs on one thread. ngspice's analysis time restarts at the `reset` between the
chopper bench's three passes, so the bench prints it before each reset as well as at the end,
and `benches/cpu_report.py` adds the figures. In the run of 120 draws above, with seven runs
sharing the machine, the chopper bench took 1794 s at tt, 2193 s at slow and 1977 s at fast,
about 45 s a draw. The comparator bench takes under a minute a corner.
