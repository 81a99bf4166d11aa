# Supply ripple bench

`benches/ripple.sp` runs the whole circuit (the extracted array and the other blocks'
schematics) at tt, slow and fast with the mixer's vdd fed from a rippled source through a package and
bond-wire impedance and a decoupling capacitor at the pin. The bench drivers (clock, word and
reset buffers) have their own quiet supply, and vss is the ideal ground, so the ripple is that
of vdd against vss. Every other bench feeds vdd from an ideal source and cannot see supply
coupling.

| Element | Value |
|---|---|
| source | vdd plus three tones of 20 mV at 2, 49 and 99 MHz |
| package and bond wire | 0.3 ohm and 2 nH in series |
| decoupling at the pin | 200 pF with 1 ohm in series |
| inputs | both at vcm through 200 ohm |
| word | 15, held: every unit shares straight |
| trim | code 16, loaded at release |
| run | outputs start at vcm, 30 lead cycles, a window of 100 cycles |

The network resonates near 250 MHz, so the pin carries 20.0, 20.75 and 23.5 mV of the three
tones. With word 15 every path through the units reaches the output with full weight. The
9.5 MHz word is not used, because it repeats every 200 cycles and puts the units'
polarity-dependent offset on every multiple of 500 kHz of the sampled output, which a window of
100 cycles cannot tell apart from the tones' aliases. With a fixed word the only lines are the
aliases of the tones.

## What is measured

The next stage takes the held output once a cycle, so the post script samples outp - outn 4 ns
into phase 1 of each of the 100 cycles and reads each tone at its alias. A tone at f lands at
its distance from the nearest multiple of 100 MHz: 2 MHz stays at 2 MHz, 49 MHz lands at 49 MHz
near the Nyquist frequency, and 99 MHz lands at 1 MHz, next to the 500 kHz IF. The pin ripple is
read from the continuous vdd waveform over the 100 cycles that end at the last sample. The
window holds a whole number of periods of every tone and alias, so the tones and the supply's
own clock harmonics do not leak into one another.

| Figure | Meaning |
|---|---|
| pin_ripple_F_mv | ripple at the vdd pin |
| output_F_uv | differential output at the alias of F |
| output_per_volt_F | output per volt of pin ripple (V/V) |
| rejection_F_db | the inverse of output_per_volt_F in dB |
| supply_rejection_db | the least rejection of the three tones |

Two paths bring the ripple to the differential output:

- Capacitance from vdd to one output more than to the other. The held node follows vdd through
  it between shares, and every share removes a quarter of what it gathered. The path is weak at
  low alias frequencies and strong for tones whose values at the share and at the sampling
  instant differ, such as 49 and 99 MHz.
- The systematic output offset (about 1.8 mV in this bench) depends on vdd, most likely through
  the charge that the switches inject every cycle. This path acts like an input sampled once a
  cycle and passes the output pair's recursion (a = 0.75), so it is whole at low alias
  frequencies and about (1 - a)/(1 + a) = 0.14 of that near the Nyquist frequency.

The 49 MHz figure therefore shows the balance of the output pair, and the 2 MHz and 99 MHz
figures show the offset's supply sensitivity.

## Figures

| Tone | Output per volt, before | Rejection, before | Output per volt, after | Rejection, after |
|---|---|---|---|---|
| 2 MHz | 5.04e-3 | 45.95 dB | 5.28e-3 | 45.55 dB |
| 49 MHz | 4.17e-3 | 47.60 dB | 4.45e-4 | 67.04 dB |
| 99 MHz (alias 1 MHz) | 6.53e-3 | 43.70 dB | 6.70e-3 | 43.47 dB |

Before is the layout of commit 6855dfd, with 21.9 fF from outp to vdd against 0.29 fF from outn.
After is the layout of commit d5d7931, with 0.266 and 0.279 fF (design note on the drawn mixing
array). Before, the 49 MHz figure matches the unbalanced 21.6 fF over the held node's 5 pF or so
(4.3e-3). After, what is left there is of the size that the offset path leaves near the Nyquist
frequency. Both runs used the sources of commit 02f7fdc:

```
signoff sim signoff/lecsam.toml ripple --corner tt --samples 0 -j 1 --out build/sim-ripple-after
```

The before run was made the same way in a copy of the tree whose `layout/lecsam_array.tcl` is
that of 6855dfd. One run costs 130 clock cycles, 351 s of CPU before and 372 s after (the deck's
own CPU line).

The 2 MHz and 99 MHz figures did not move. They are set by the offset's supply sensitivity,
which the output pair's layout does not set. Two static runs of the after layout, made by hand
(`ngspice -b` on copies of the bench's run deck with the tones removed, 45 cycles), read an
offset of 1.782 mV with 1.200 V at the source and 1.895 mV with 1.220 V, that is 5.7 mV/V, close
to the 5.3 mV/V at 2 MHz. The calibration trims the offset at the supply it sees at release, so
ripple in the band and near the clock frequency modulates the offset around the trimmed value.

Two more hand runs at 1.220 V fed one block from a quiet 1.200 V supply each:

| Block on the quiet supply | Offset | Sensitivity |
|---|---|---|
| none | 1.895 mV | 5.66 mV/V |
| trim DAC | 1.845 mV | 3.16 mV/V |
| mixing array | 1.900 mV | 5.87 mV/V |

The trim DAC therefore brings about 2.5 mV/V, and the array's own vdd (its gating logic and the
PMOS wells) none. The rest, about 3.2 mV/V, comes through the other blocks. The phase swing of
the clock generator is the likely path, but it has not been separated yet.

## Rows

| Row | Limit | Before | After |
|---|---|---|---|
| supply_rejection | at least 40 dB, worst tone, tt | 43.70 dB | 43.47 dB |
| supply_balance | at least 60 dB at 49 MHz, tt | 47.60 dB | 67.04 dB |

supply_rejection protects the IF. With 10 mV of ripple at the pin, 40 dB keeps the spur at
0.1 mV, a tenth of the ±1 mV residual offset of the stretch row and 60 dB below the 96 mV output
of a full-scale input. The layout does not limit it. With the switches of that time its margin
was 3.5 dB at tt; the wider switches have used it up (below).

supply_balance watches the output pair. At 49 MHz, 1 mV/V corresponds to about 5 fF of
unbalanced coupling from vdd on the 5 pF held node, a quarter of the coupling that was found.
The old layout misses it by 12 dB, and the repaired one meets it by 7 dB.

Both rows are held at tt, since every run of the bench costs about 6 CPU-minutes and CI is
over its budget already. The slow and fast corners were run once outside CI, on commit 6082417
(`signoff sim signoff/lecsam.toml ripple --corner slow,fast --samples 0 -j 2`, 360 s and 397 s
of CPU):

| Corner | Rejection at 2, 49 and 99 MHz | supply_rejection_db |
|---|---|---|
| tt | 45.55, 67.04, 43.47 dB | 43.47 dB |
| slow | 50.89, 66.31, 41.31 dB | 41.31 dB |
| fast | 43.09, 63.37, 43.39 dB | 43.09 dB |

Both rows would then hold at every corner, supply_rejection by only 1.3 dB at slow.

## After the switch work

The wider sampling, share and mux switches of the design note on the starved switches were
merged with the mirrored output pair afterwards. The CI run of commit 9a3443f ran the bench at
tt, and `signoff sim signoff/lecsam.toml ripple --corner slow,fast --samples 0 -j 2` on the
same commit ran it at slow and fast (376 s and 398 s of CPU):

| Corner | Rejection at 2, 49 and 99 MHz | Output per volt at 99 MHz | supply_rejection_db |
|---|---|---|---|
| tt | 45.83, 63.01, 40.58 dB | 9.35e-3 | 40.58 dB |
| slow | 47.58, 61.13, 39.46 dB | 10.64e-3 | 39.46 dB |
| fast | 45.94, 63.34, 40.70 dB | 9.22e-3 | 40.70 dB |

supply_balance holds at every corner, by 1.1 dB at slow. supply_rejection misses its 40 dB at
slow by 0.54 dB and holds at tt and fast by less than 1 dB. The 99 MHz figure fell by about
2.9 dB at tt and 1.9 dB at slow, while the 2 MHz figure hardly moved, so the wider switches
raised the part of the offset's supply sensitivity that acts at the clock edges rather than the
static part.

To find the path, the run deck of the slow run above was copied eight times and run by hand
(`ngspice -b` with the kit's .spiceinit, so without the sign-off's xtrtol of 3), once as it
stands and once each with one block's vdd on a quiet 1.08 V supply:

| Block on the quiet supply | Output per volt at 2 MHz | at 49 MHz | at 99 MHz | supply_rejection_db |
|---|---|---|---|---|
| none | 4.44e-3 | 7.76e-4 | 9.95e-3 | 40.05 dB |
| clock generator | 0.48e-3 | 15.7e-4 | 12.71e-3 | 37.92 dB |
| mixing array | 4.54e-3 | 8.74e-4 | 4.56e-3 | 46.83 dB |
| input mux | 4.54e-3 | 7.72e-4 | 9.66e-3 | 40.30 dB |
| decoder | 4.42e-3 | 7.81e-4 | 9.96e-3 | 40.03 dB |
| trim DAC | 4.41e-3 | 7.76e-4 | 9.95e-3 | 40.04 dB |
| chopper and comparator | 4.42e-3 | 7.79e-4 | 9.93e-3 | 40.06 dB |
| engine's cells | 4.59e-3 | 8.14e-4 | 9.92e-3 | 40.07 dB |

The hand run without a quiet block gives 40.05 dB where the sign-off run gave 39.46 dB; the
difference is the truncation tolerance, and the rows of the table compare with the first row.

- The slow path (2 MHz) lies almost wholly on the clock generator's supply: the phases swing
  to vdd. The trim DAC, which hand runs before the switch work credited with about 2.5 mV/V,
  now adds nothing measurable.
- At 99 MHz the array's own vdd brings about half of the output. The extraction of the CI run
  shows why: sn couples 23.39 fF to vdd and sp 4.36 fF. In channel A of every tile the sn
  track runs at 16.4 um, next to the unit's vdd track at 17.5 um with only the short x10 and
  x11 stubs between them, while sp at 15.3 um has the p track and the plates beside it. The
  sn track moved there when the sp and sn tracks were pulled apart (design note on the sp and
  sn tracks). In phase 1 the 19 fF difference feeds vdd ripple into sn through the 200 ohm
  source, about 2 pi x 99 MHz x 19 fF x 210 ohm = 2.5e-3 of the ripple by a first-order
  estimate, of the order of the 5.4e-3 that the quiet array removes, and a tone near the
  clock frequency has nearly the same value at each sampling instant, so it lands like an
  offset at its 1 MHz alias. At 2 MHz the same capacitance does nothing measurable.
- With the clock generator on a quiet supply the 99 MHz figure gets worse, so its path there
  partly cancels that of the array.

The fix is in the drawn array: give sp and sn the same neighbours in channel A, or a vss
track between sn and vdd, so that both couple alike to vdd. It has not been drawn yet, since it
means a redraw of every tile and a rerun of every bench.

Since the switches' charge follows the corner, both rows now run at tt, slow and fast in CI,
three runs of about 6 CPU-minutes, and supply_rejection stands in the list of open items.
