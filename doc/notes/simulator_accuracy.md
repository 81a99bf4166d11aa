# Loose time-step control gave wrong comparator decisions and a broken trim sweep

The first nominal runs of the calibration benches after the speed settings (design note on
simulator speed) failed in three ways:

- `cal` at tt and fast and `offset` at tt: the measurement stopped because the trial codes did
  not follow the comparator output read by the bench. The comparator output flipped from cycle
  to cycle on an input that moved by a few tenths of a millivolt, and the search walked upwards
  from an input above its threshold.
- `trim` at fast: levels jumped by up to 30 mV from one code to the next (DNL 19.8 LSB), and
  single samples moved by 1.7 mV inside one code.
- `cal` at slow: ngspice stopped with "Timestep too small" at 212.5 ns.

Cause: the truncation-error tolerance was too loose for this circuit. `trtol=50` (the benches
without the engine) and `xtrtol=20` (the benches with it) let the step grow so far that the
StrongARM's regeneration from a fraction of a millivolt and the charge sharing onto the held
output pair were integrated wrongly. The step-size test had been made on the gain bench, whose
figure averages over 200 cycles and does not show it. The slow-corner stop came at a moment
when no signal moved; the comparator latch's node between two off PMOS (qb1) sat 0.14 V above
the supply there, held by nothing but junction leakage, and a run with a shunt of 1e12 ohm on
every node went past that point.

Fix: `trtol=3` and `xtrtol=3` in the sign-off settings, and `rshunt=1e12` (about 1 pA at the
output common mode, against 4.5 pF held on each output: a time constant of seconds).

Second stop: with these settings and reltol 2e-3, the CI run of the calibration bench at tt,
draw 13, stopped with "Timestep too small" at 1.3711 us, in pass 2, just as the decoder's
polarity line of unit 8 switched (the word alternates between 8 and 7 every cycle). At that
moment the inner nodes of several series stacks in the array and the decoder sat up to 0.17 V
beyond the rails, held by their junctions alone. The same deck ran through with reltol 1e-3
(ngspice's own value) and with xtrtol 1, each run to 1.4 us with `ngspice -b` in its run folder; the whole deck of draw 13
with reltol 1e-3, run with `ngspice -b` to its end, gives code1 19, code2 11, final code 15, 168 cycles
and a residual of -0.4482 mV (656 s of CPU beside the CI run). The same CI run stopped two
more draws in the same way, at slow: draw 12 at 1.672 us and draw 23 at 0.462 us. Their whole
decks with reltol 1e-3, run with `ngspice -b`, went through: draw 12 gives codes 11 and 19, final 15 and
a residual of -0.4278 mV; draw 23 gives codes 17 and 13, final 15 and -0.4652 mV. The settings now hold
reltol 1e-3, which costs about 1.2 times the CPU of 2e-3. Whether it carries every draw is
not known until the next whole CI run; a stop that comes back calls for a look at those stacks
rather than another tolerance.

Runs: the decks that `signoff sim signoff/lecsam.toml cal --corner tt --samples 0` and
`... trim --corner fast --samples 0` wrote, run with `ngspice -b` in their run folders with the settings below; eleven to
fifteen simulations shared eight cores, so compare CPU times within the table only.

Calibration deck cut to 620 ns, with `rshunt=1e12`. Decisions are the comparator output read
1 ns before each rising clock of cycles 40 to 61 (code 16 until cycle 44, then the search):

| Setting | Decisions, cycles 40 to 61 | Output at cycle 58 | CPU s |
|---|---|---|---|
| xtrtol 20 with a 0.05 ns step cap (reference) | 1111110000000000000000 | -7.87 mV | 167 (from 400 ns) |
| xtrtol 1 (ngspice's own value with XSPICE) | 1111110000000000000000 | -7.87 mV | 207 |
| xtrtol 3 (chosen) | 1111110000000000000000 | -7.85 mV | 154 |
| xtrtol 7 | 1101010000000000000000 | -7.86 mV | 126 |
| xtrtol 20 with a 0.1 ns step cap | 1111101110000000000000 | -8.12 mV | 143 |
| xtrtol 20 (the old setting) | 0000011110000000001010 | +9.15 mV | 121 |

Calibration deck at slow cut to 225 ns: xtrtol 20 alone stopped at 212.5 ns, and so did
xtrtol 10; `rshunt=1e12`, `reltol=1e-3` or a 0.25 ns step cap each ran through; trtol 1 (no
xtrtol) ran through as well.

Trim sweep at fast: trtol 50 gave step 1.4646 mV and DNL 19.797 LSB; trtol 20 gave step
1.0506 mV, smallest step 1.0009 mV and DNL 0.169 LSB. The chosen trtol 3 is tighter still.

Cost: xtrtol 3 takes about 1.3 times the CPU of xtrtol 20, which lengthens CI (the open item
ci_time in the list of open items).
