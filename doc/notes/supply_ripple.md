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

Balancing sp and sn in the drawn array was tried next, and it is not enough on its own (the
section on the sampling buses' supply coupling, below).

Since the switches' charge follows the corner, both rows now run at tt, slow and fast in CI,
three runs of about 6 CPU-minutes, and supply_rejection stands in the list of open items.

## The sampling buses' supply coupling

Two imbalances between the sampling buses were redrawn out of the tile, one at a time and
together. No redraw is kept in the layout, because every one of them lowers the 49 MHz figure
below the limit of supply_balance at slow, and those that balance the spines also lower the
99 MHz figure.

| Layout | Channel A above the sn track (16.4 um) | Spines beyond the outer vss spine |
|---|---|---|
| present | x10 and x11 stubs at 16.95 um, vdd at 17.5 um | sp, sn, phi1, phi1b, phi2b, vdd |
| A | x10 and x11 at 16.95 um, a vss shield at 17.5 um, vdd at 18.05 um | as present |
| B | as present | sp, vss, sn, vss, phi1, phi1b, phi2b, vdd |
| A and B | as A | as B |

A first form of A put the vss shield at 16.95 um and the x10 and x11 stubs above vdd at
18.05 um. That gave sn 4.34 fF to vdd against 4.28 fF for sp, but the shield then ran 0.55 um
from sn over the whole width and loaded sn with 38.5 fF more than sp (230.8 fF against
192.3 fF), so it was dropped before any bench run.

Every layout passed DRC and LVS where it was checked (A and B together, and the first form of
A), and its couplings come from the extracted netlist of `make layout` followed by `signoff run
signoff/lecsam_array.toml --only drc,lvs,pex -j 1`. The netlists of A and of B alone are the
ones that the ripple runs below extracted. Each figure is the sum of the extracted capacitors
between the two nets (fF):

| Layout | sp to vdd | sn to vdd | sp to sn | sp to phi1 | sn to phi1 | outp, outn to vdd | sp, sn in all |
|---|---|---|---|---|---|---|---|
| present | 4.36 | 23.39 | 48.81 | 1.55 | 25.48 | 0.353, 0.355 | 191.5, 192.4 |
| A | 3.88 | 4.14 | 48.92 | 1.54 | 25.48 | 0.321, 0.322 | 191.6, 192.3 |
| B | 4.36 | 23.58 | 24.84 | 1.54 | 1.51 | 0.353, 0.355 | 192.0, 193.4 |
| A and B | 3.84 | 3.88 | 24.94 | 1.54 | 1.51 | 0.321, 0.322 | 192.2, 193.5 |

The present layout's extraction gives 48.8 fF between sp and sn and 0.353 and 0.355 fF from the
outputs to vdd, where the design notes on the sp and sn tracks and on the drawn mixing array
give 44.5 fF and 0.266 and 0.279 fF from earlier layouts. The spines hold the other imbalance
of sn: its spine lay between those of sp and phi1, so sn coupled 25.5 fF to phi1 and sp 1.5 fF.

The ripple bench ran at slow on each layout (`signoff sim signoff/lecsam.toml ripple --corner
slow -j 1`, and `--corner slow,tt -j 2` for A and B together). The present figures are those of
the section above:

| Layout | Corner | Rejection at 2, 49 and 99 MHz | Output per volt at 99 MHz | supply_rejection_db |
|---|---|---|---|---|
| present | slow | 47.58, 61.13, 39.46 dB | 10.64e-3 | 39.46 dB |
| A | slow | 47.52, 59.65, 40.87 dB | 9.04e-3 | 40.87 dB |
| B | slow | 67.23, 56.17, 38.11 dB | 12.42e-3 | 38.11 dB |
| A and B | slow | 66.69, 55.55, 38.82 dB | 11.45e-3 | 38.82 dB |
| A and B | tt | 64.96, 55.33, 38.36 dB | 12.08e-3 | 38.36 dB |

- A brings supply_rejection to 40.87 dB at slow, but supply_balance falls to 59.65 dB and
  misses its 60 dB. The 99 MHz output fell by 1.6e-3 per volt, far less than the 5.4e-3 that
  the quiet array removed in the hand runs above, so most of the array's own path does not
  pass through the sn track.
- B removes the offset's static supply sensitivity: the 2 MHz output falls from 4.2e-3 to
  0.43e-3 per volt. The path that the hand runs put on the clock generator's supply is
  therefore the phi1 swing coupling into sn through the spines. At 49 and 99 MHz, B makes the
  output larger.
- Both imbalances partly cancelled a larger path at 49 and 99 MHz that does not run through
  the sp and sn couplings. With both removed, 49 MHz falls 4.45 dB below the limit of
  supply_balance at slow, although the outputs' own coupling to vdd is balanced within
  0.001 fF.

The other checks were run on A and B together only, and all of them hold:

| Check | Command | Result |
|---|---|---|
| array_linearity | `signoff sim signoff/lecsam_array.toml array_codes --corner tt,slow,fast -j 2` | 0.1267, 0.2671, 0.1205 %FS at tt, slow, fast, against the ideal weights scaled by their least-squares gain (line gain, next row) |
| line gain | same run | 0.9749, 0.9722, 0.9605 |
| sampling_time_constant | `signoff sim signoff/lecsam.toml switches --corner slow -j 2` | 0.729, 0.800, 1.004 ns at vcm 0.30, 0.35, 0.40 V |
| share_time_constant | same run | 0.106, 0.186, 0.400 ns |

The halved coupling between sp and sn shortened the sampling time constant by 3 ps. The line
gain is about 0.55 % below that of the CI run of commit 9a3443f (0.9803, 0.9769, 0.9662), and
the cause was not traced. The ripple bench was not run at fast on any redraw, and array_codes
and switches were not run on A or B alone.

To find the path left on the layout with A and B, the run deck of its slow run was copied and
run by hand (`ngspice -b` with the kit's .spiceinit and `set xtrtol=3`, which reproduces the
sign-off figures exactly), once as it stands and once with the array's vdd on a quiet supply
at the corner's 1.08 V:

| Array's vdd | Rejection at 2, 49 and 99 MHz | Output per volt at 99 MHz |
|---|---|---|
| rippled | 66.69, 55.55, 38.82 dB | 11.45e-3 |
| quiet | 76.18, 89.42, 76.43 dB | 0.15e-3 |

With sp and sn balanced, the whole output at 49 and 99 MHz therefore comes through the array's
own vdd, but not through the sp and sn tracks. On the present layout the quiet clock generator
raised the 99 MHz output to 12.71e-3, about the size of this remaining array path.

Two more hand runs of the same deck split the array's vdd inside its extracted netlist. One put
the bulk of the sampling and dummy PMOS (the n-well under sp, sn, cp and cn) on the quiet
supply, the other the sources and bulks of the gating PMOS:

| On the quiet supply | Rejection at 2, 49 and 99 MHz | Output per volt at 99 MHz |
|---|---|---|
| sampling and dummy PMOS bulk | 69.07, 61.74, 44.54 dB | 5.93e-3 |
| gating PMOS | 74.12, 62.00, 45.64 dB | 5.22e-3 |

Each takes about half of the 99 MHz output away, and either block alone would let both rows hold
at slow if it were quiet. Two leads for the next step follow from the extracted netlist:

- The extraction lumps the whole diffusion area of a plate node (8.29 um² and 67.9 um of
  perimeter) on one of its devices, the dummy PMOS for 25 of the 30 plate nodes, so that
  junction goes to the n-well at vdd. In units 4 and 15 it lands on the PMOS for cp and on the dummy NMOS for cn, and in
  unit 3 the other way round, so cp carries one unit's lumped junction more to vdd than cn.
  The same holds in the present layout. The tracks do not set it, and whether the physical
  junctions are as unbalanced as the lumped ones was not checked.
- The gating logic drives the share switches' gates to vdd, so their charge at turn-off
  follows the ripple at the end of every share.

The two redraws therefore remove real imbalances of sp and sn, but the rows need these two
paths balanced as well before either redraw can be kept.
