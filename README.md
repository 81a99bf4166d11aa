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

RESULTS_TABLE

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

CPU_TABLE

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
- CI time. CI_TIME_TEXT
