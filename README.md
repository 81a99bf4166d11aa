# LECSAM

LECSAM is a self-calibrating switched-capacitor harmonic-rejection downconversion mixer on IHP
SG13G2 (sg13_lv devices). It takes a 10 MHz first IF to a 500 kHz low IF. Fifteen equal
capacitor units sample the input and share their charge onto a retained output pair, straight or
crossed as a 4-bit quantized-sine LO word from the chip's DDS selects, so the odd harmonics of a
square-wave LO cancel. A 100 MHz clock drives the switches. At reset release a calibration
engine searches a 5-bit trim DAC twice, once with the comparator chopped, and keeps the rounded
mean of the two codes.

```
            +---------+     +------------------------------+
 inp, inn --| inmux   |-----| array: 15 units, output pair |--+------------------- outp, outn
 vcm -------|         |     +------------------------------+  |
            +---------+        ^ polarity       ^ phases      |   +------+
                 ^ cal         |                |             +---| trim |<-- vcm
 lo[3:0] --------+-------> decoder          clkgen <-- clk    |   +------+
                 |             ^ force 8/7      ^ comp_en     |       ^ trim code
                 |             |                |             |   +---------+   +------------+
 rst_n,  ------> calibration engine (SystemVerilog) <--- q ---+---| chopper |---| comparator |
 cal_mode,       |                                                +---------+   +------------+
 trim_in ------> +--> trim_out, ready
```

## Results

Every figure below is from the schematic netlists (no layout is drawn yet), simulated on
transistors with the kit's models by the sign-off command's bench runs named in the last column.
Runs without a sample number are the nominal circuit, with no mismatch.

The figures come from one CI run (`.ci/run` in a fresh clone with an empty HOME) of the commit
"Read each calibration trial in the cycle whose strobe the engine used" on 2026-12-24, on the
schematic netlists, with reltol 2e-3 (the settings now keep 1e-3, see below). That run ended
SIGNOFF FAIL: 4 of its 120 calibration runs gave no value (three stopped with "Timestep too
small", one could not read its pre-calibration offset). All four were rerun by hand with the
present settings and scripts and are listed under the table.

| Row | Limit | Figure | Bench and runs |
|---|---|---|---|
| mixing_typical | at least -10 dB at tt | -6.376 dB | gain, tt |
| conversion_gain | at least -10 dB | -6.376 dB tt, -6.545 dB slow, -6.365 dB fast | gain, tt, slow, fast |
| static_linearity | at most 1.5 %FS | 0.0065 % tt, 0.2108 % slow, 0.0044 % fast | codes, tt, slow, fast |
| power | at most 1.0 mW at tt | 0.1585 mW | gain, tt |
| offset_before_cal | within ±14 mV | -3.91 to +5.04 mV at -40 C, -5.03 to +9.08 mV at 85 C | offset, tt at 1.08 V, draws 1 to 40 at each temperature |
| cal_cycles | at most 300 | 168 in each of 116 draws | cal, draws 1 to 40 at tt, slow and fast |
| cal_residual | within ±2 mV | -0.588 to +0.501 mV over 116 draws | cal, as above |
| cal_residual_stretch | within ±1 mV | as cal_residual | cal, as above |
| logic_reset | 0 outputs | 0 | logic (Icarus) |
| trim_step | 1.0 to 1.2 mV | 1.0810 tt, 1.0907 slow, 1.0828 fast | trim, tt, slow, fast |
| trim_monotonic | at least 0.5 mV | 1.0082 mV (tt, the least) | trim |
| trim_dnl | at most 0.5 LSB | 0.0690 LSB (slow, the worst) | trim |
| trim_range | at least 15.5 mV | 16.755 mV (tt, the least) | trim |
| comparator_decisions | 0 wrong at ±0.5 mV | 0 at slow and fast (delay 1586 ps and 651 ps) | comparator, slow, fast |
| chopper_residue | within ±0.3 mV | -0.074 to +0.075 mV | chopper, draws 1 to 40 at slow |
| comparator_offset_sigma | sigma at most 3 mV | 2.30 mV | chopper, draws 1 to 40 at slow |
| hr3, hr3_stretch, model_agreement, logic_bench, flow_route, flow_setup, flow_hold | | not built yet | |

The four calibration draws without a value in that run, rerun by hand on the decks it wrote:
draw 13 at tt and draws 12 and 23 at slow stopped with "Timestep too small"; with reltol 1e-3
they run through with residuals of -0.448, -0.428 and -0.465 mV and 168 cycles (design note on
simulator accuracy). Draw 26 at fast saturated both searches (codes 0 and 31: an offset that
reverses with the chopper of more than 16 mV); the cal script then stopped on the missing
pre-calibration offset, and the present script, run on the same waveforms, gives final code 16,
168 cycles and a residual of +0.610 mV (design note on the comparator offset at fast). No whole
CI run has been made with these changes yet. With them, the nominal benches at tt run by
`signoff sim ... --corner tt --samples 0` (seven runs sharing the machine) met every row they
bear on: gain -6.3739 dB and 0.1584 mW (527 s of CPU), codes 0.0183 % (676 s), offset 0.5135 mV
(248 s), cal 168 cycles and -0.4921 mV (514 s), trim step 1.0804 mV and DNL 0.0675 LSB, and the
comparator at fast and the chopper at slow (two draws) as well.

![Output of the gain bench at tt and its spectrum](doc/gain_spectrum.png)

The plot is generated by `benches/plot_spectrum.py` (run by `make`) from the waveform of the
gain bench at tt of that CI run: the 500 kHz tone at -6.4 dB re the input and the image near
19.5 MHz that the quantized word leaves.

Beside the rows, `signoff sim signoff/lecsam.toml chopper --corner fast --samples 40` gives the
comparator an offset sigma of 5.5 mV over 33 draws at fast, with 7 draws beyond ±12 mV: far
over the 3 mV of the offset budget (listed below as not done).

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with the kit's
OSDI models, xschem, Icarus Verilog 13, Python 3 with numpy, scipy, matplotlib and pytest, and
the sign-off command `signoff`. Only a `signoff run` that ends with SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every miss is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, compiles the calibration engine, runs the gain bench at tt and plots the output spectrum to `doc/gain_spectrum.png` |
| `make test` | runs the unit tests of the measurement code, the engine's Icarus testbench and `signoff run` on every configuration in `signoff/` |
| `make mos-count` | prints the MOS count of each block |
| `make cal-sweep` | runs the cal bench on 40 draws at tt, slow and fast (about 150 minutes on 8 cores, too long for CI) and writes `doc/cal_sweep.md` |

`.ci/run` installs the Python packages and runs `make test`. To run one bench while you work,
use `signoff sim signoff/lecsam.toml BENCH --corner tt`.

## Design

| Block | Kind | Function | MOS |
|---|---|---|---|
| lecsam_array | xschem | 15 units of two 100 fF cap_cmim, sampling TGs with half-size dummies, NOR2 polarity gating, output pair of 45 unit values a side | 330 |
| lecsam_trim | xschem | 5-bit binary trim DAC of repeated 1.16 um plates, bit k switched by 2^(k+1) fingers | 80 |
| lecsam_decoder | xschem | word register on the falling clk edge and after phase 1 rises, thermometer gates, force to 8 or 7 during calibration | 170 |
| lecsam_clkgen | xschem | NAND non-overlap generator, phase drivers, comparator strobe in phase 1 | 22 |
| lecsam_inmux | xschem | input or vcm to the sampling switches | 6 |
| lecsam_chopper | xschem | TG swap of the comparator inputs | 10 |
| lecsam_comparator | xschem | PMOS-input StrongARM with a NOR SR latch reset to q = 0 | 23 |
| lecsam_logic | SPICE | the engine in d_cosim and its 13 output inverters | 26 |
| whole circuit | SPICE | `spice/lecsam.spice` | 667 |

The counts come from `make mos-count` on the netlists. The engine (`rtl/lecsam_cal.sv`) waits
24 cycles after release, settles 16, 14, 12, 12 and 12 cycles before the five decisions of each
search, and raises ready 168 cycles after release. While it calibrates, the decoder alternates
the word between 8 and 7, so the units' sampled offset averages out exactly as it does while
mixing.

## Benches

| Bench | Deck | Prints |
|---|---|---|
| gain | `benches/gain.sp` | conv_gain_db, power_mw |
| codes | `benches/codes.sp` | worst_deviation_pct and the weight of each code |
| offset | `benches/offset.sp` | total_mv, the calibration cut after pass 1 |
| cal | `benches/cal.sp` | cycles, residual_mv, code1, code2, pre_offset_mv |
| trim | `benches/trim.sp` | every level of the 32 codes, step_mv, min_step_mv, max_step_mv, dnl_max, range_mv |
| comparator | `benches/comparator.sp` | wrong_decisions at ±0.5 mV, delay_ps |
| chopper | `benches/chopper.sp` | offset_mv in each chopper state, residue_mv |
| logic | `benches/logic_reset.sh` | unknown_outputs after reset in Icarus |

Every bench runs with the sign-off settings of `signoff/lecsam.toml`: Gear integration, reltol
1e-3, a truncation tolerance of 3 (trtol, and xtrtol where the engine's XSPICE devices are in the
circuit) and a 1e12 ohm shunt on every node. Looser truncation made the comparator take wrong
decisions (design note on simulator accuracy). The residual of the cal bench is read with the 9.5
MHz word running, as the mean over two whole LO periods that start 15 cycles after ready. The
offset bench fails when the trial codes do not bracket the comparator's threshold. The design
review's findings and the runs that cover them are in `doc/design_review.rst`, and each design
failure met so far has a note in `doc/notes`.

## Cost

CPU time of each bench in that CI run, where eight runs shared eight cores. ngspice's own
analysis time; the comparator and chopper benches print none, so their wall time is given.

| Bench | Runs in CI | Time a run | Clock cycles simulated | Circuit |
|---|---|---|---|---|
| gain | 3 | 505 s | 231 | whole |
| codes | 3 | 638 s | 331 | whole |
| offset | 80 | 256 s | 101 | whole |
| cal | 120 | 546 s tt, 446 s slow, 447 s fast | 208 | whole |
| trim | 3 | 286 s | 279 | trim, array, clocks, input mux |
| chopper | 40 | about 14 s wall | | chopper and comparator |
| comparator | 2 | about 4 s wall | | comparator |
| logic | 1 | under 1 s | | engine in Icarus |

One whole-circuit transient at the slow corner with seed 1 (the cal bench, draw 1 at slow in
that CI run) took 561 s of CPU for 208 clock cycles: 2.7 s a clock cycle, at reltol 2e-3.
The present reltol of 1e-3 costs about 1.2 times more. The cost table of the architecture
assumed 1 s a cycle. The spec check of that CI run took 174 minutes.

## Not done yet

Each item below also stands in `signoff/pending`, which CI prints.

- The real-number model, and with it the hr3, hr3_stretch and model_agreement rows, the logic
  bench around the model and the second circuit fault that must move a figure of the model.
- Synthesis of the engine to sg13g2_stdcell and the stock OpenROAD flow (flow_route, flow_setup,
  flow_hold), and the logic fault.
- The drawn array, its DRC, LVS and extraction, the gain and codes benches on the extracted array,
  and the layout fault.
- The project's own script for LU.b and the wide-line spacing rules, which the specification
  asks for. It is not written: the sign-off DRC runs the kit's deck, which checks both rules,
  and the project writes no second check of a rule that its sign-off checks.
- The crossing runs of each block's shortest bench, the noise estimate from .noise, and the
  datasheet.
- The comparator's offset at the fast corner. Through the chopper it has a sigma of 5.5 mV over
  33 of 40 draws, and 7 draws lie beyond ±12 mV, against the 3 mV sigma of the offset budget.
  The row `comparator_offset_sigma` holds slow only (2.33 mV there), as the design review asked,
  and must take fast once the comparator is resized (design note on the comparator offset at
  fast).
- CI time. The configuration took 184 minutes in the CI run above, on 8 cores, against the
  100 minutes CI must stay within: the whole circuit costs about 2.1 to 2.7 s of CPU a clock
  cycle with eight runs sharing the machine, against the 1 s of the cost table, and the
  accuracy that the comparator's decisions need (design notes on simulator speed and accuracy)
  costs more, not less.
- A green CI run. The CI run above ended SIGNOFF FAIL on the four calibration draws named
  under the results. The settings and the cal script were changed and those draws rerun by
  hand, but no whole CI run has been made since.
