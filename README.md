# LECSAM

LECSAM is a self-calibrating switched-capacitor harmonic-rejection downconversion mixer on IHP
SG13G2 (sg13_lv devices). It takes a 10 MHz first IF to a 500 kHz low IF. Fifteen equal
capacitor units sample the input and share their charge onto a retained output pair, straight or
crossed as a 4-bit quantized-sine LO word from the chip's DDS selects, so the odd harmonics of a
square-wave LO cancel. A 100 MHz clock drives the switches. At reset release a calibration
engine searches a 5-bit trim DAC twice, once with the comparator chopped, and combines the two
codes into the one that centres the output offset.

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

The figures of the CI rows come from the CI run (`.ci/run` in a fresh clone with an empty HOME)
of commit c0bd401, "Cal sweep comparison: a draw that lacks a figure counts as failed in every
column; tests", on 2026-12-26. It ended SIGNOFF OPEN for lecsam, with every miss on the list of
open items, and SIGNOFF PASS for lecsam_array, and exited 0. The commits after c0bd401 change
documents, the list of open items, and how the model, cal and cal_nominal benches' runners write
and read their figures; the CI run of f21c364, "State how static_linearity and array_linearity
are read", on 2026-12-26 gave the same figures as this table at every digit it gives, the same
fault figures and the same verdicts, and exited 0, in more CPU time (Cost, below). Every bench of
`signoff/lecsam.toml` that holds the mixing array simulates its extracted netlist, with the other
blocks' schematics on transistors with the kit's models; the comparator bench and the cal bench's
comparator step hold no array (bench table below). `signoff/lecsam_array.toml` simulates the
extracted array alone. The model's figures come from the real-number model with the capacitances of
the extracted array and the parameters of a block run of the whole circuit at the same corner. Runs
without a sample number are the nominal circuit, with no mismatch.

The calibration rows are judged on every draw by the cal bench: the comparator and the mixer on
transistors, and the engine's RTL around the model set up with their figures (Design, below).
The cal_nominal bench runs the whole circuit's calibration with the engine at tt, slow and fast
beside it. Outside CI, `make cal-sweep` ran the 40 transistor draws at tt on this circuit
(`doc/cal_sweep.md`): 173 cycles in each, residuals of -0.059 to +0.956 mV, against -0.270 to
+0.248 mV from the cal bench on the same seeds.

The offset bench reads the total from the settled level at code 16 less the comparator's
threshold, which it takes from the comparator's decisions against its input at each strobe of a
trim ramp that falls about two steps a cycle. Each total is therefore known to within half a
bracket, about ±1.0 mV (brackets of 2.02 to 2.04 mV in the nominal runs of the design note), and
the 80 totals fall on a few levels about two trim steps apart. With the fitted pole of 0.750 and
the tt step of 1.070 mV, the strobes of the nominal run at 1.08 V reach from 21.5 mV above the
level at code 16 to 16.2 mV below it, so totals from -21.5 to +16.2 mV are bracketed, and a
worked recursion with the smallest step of the three corners (1.047 mV at fast) and levels at
code 16 within ±8 mV keeps the window beyond ±15.9 mV (design note on the offset bench's
window).

| Row | Limit | Figure | Source | Bench and runs |
|---|---|---|---|---|
| mixing_typical | at least -10 dB at tt | -6.148 dB | extracted array | gain, tt |
| conversion_gain | at least -10 dB | -6.148 dB tt, -6.255 dB slow, -6.093 dB fast | extracted array | gain, tt, slow, fast |
| static_linearity | at most 1.5 %FS | 0.031 % tt, 0.242 % slow, 0.035 % fast | extracted array | codes, tt, slow, fast |
| power | at most 1.0 mW at tt | 0.466 mW | extracted array | gain, tt |
| offset_before_cal | within ±14 mV | -0.70 to +3.44 mV at -40 C, -2.63 to +3.43 mV at 85 C | extracted array | offset, tt at 1.08 V, draws 1 to 40 at each temperature |
| cal_cycles | at most 300 | 173 in each of 120 draws | model loop with the engine's RTL, figures of the extracted array and the schematics on transistors | cal, draws 1 to 40 at tt, slow and fast |
| cal_residual | within ±2 mV | -0.270 to +0.248 mV tt, -0.224 to +0.075 mV slow, -0.613 to +0.543 mV fast | as cal_cycles | cal, as above |
| cal_residual_stretch | within ±1 mV (stretch) | as cal_residual: -0.613 mV at the worst (fast sample 29) | as cal_cycles | cal, as above |
| hr3 | at least 28 dB | 34.64 dB tt, 34.66 dB slow, 34.63 dB fast | model | model, 500 draws at each corner, worst of 24 input phases |
| hr3_stretch | at least 34 dB (stretch) | as hr3 | model | as hr3 |
| model_agreement | within ±0.5 dB | +0.008 dB tt, +0.010 dB slow, +0.009 dB fast (model -6.139, -6.245 and -6.084 dB) | model against the extracted array | model, tt, slow, fast |
| logic_reset | 0 outputs | 0 | RTL and synthesized netlist | logic (Icarus) |
| logic_bench | 0 failed checks | 0 of 37190 checks, with 156 listed misses (listed) and 258 stretch misses | RTL and synthesized netlist around the model | logic (Icarus, poles of tt, slow and fast) |
| flow_route | 0 violations | 0 | routed engine | flow (stock OpenROAD flow, slow and fast) |
| flow_setup | at least 0 ns | 1.839 ns | routed engine | flow, worst of slow and fast with a 5 % derate |
| flow_hold | at least 0 ns | 0.195 ns | routed engine | flow, as above |
| trim_step | 1.0 to 1.2 mV | 1.0701 tt, 1.0876 slow, 1.0473 fast | extracted array | trim, tt, slow, fast |
| trim_monotonic | at least 0.5 mV | 0.996 mV (fast, the least) | extracted array | trim, as above |
| trim_dnl | at most 0.5 LSB | 0.050 LSB (tt, the worst) | extracted array | trim, as above |
| trim_range | at least 15.5 mV | 16.233 mV (fast, the least) | extracted array | trim, as above |
| comparator_decisions | 0 wrong at ±0.5 mV | 0 at tt, slow and fast (delay 1218, 2294 and 866 ps) | schematic | comparator, tt, slow, fast |
| chopper_residue | within ±0.3 mV | -0.037 to +0.037 mV tt, -0.037 to +0.060 mV slow, -0.061 to +0.084 mV fast | schematic | cal (step 1), draws 1 to 40 at tt, slow and fast |
| comparator_offset_sigma | sigma at most 3 mV | 1.37 mV tt, 0.93 mV slow, 2.44 mV fast | schematic | cal (step 1), as above |
| array_linearity | at most 1.5 %FS | 0.036 % tt, 0.208 % slow, 0.046 % fast | extracted array alone | array_codes, tt, slow, fast (`signoff/lecsam_array.toml`) |
| cal_nominal_cycles (own) | at most 300 | 173 at tt, slow and fast | extracted array | cal_nominal, no mismatch (codes 14 and 14, 15 and 14, 14 and 14; final code 15 at each corner) |
| cal_nominal_residual (own) | within ±2 mV | +0.065 mV tt, -0.029 mV slow, +0.161 mV fast | extracted array | cal_nominal, as above |
| cal_nominal_codes (own) | 0 codes apart | 0 at tt, slow and fast | model loop against the extracted array | cal_nominal, as above |
| cal_nominal_agreement (own) | within ±0.3 mV | -0.006 mV tt, +0.003 mV slow, -0.013 mV fast (model loop +0.060, -0.026 and +0.148 mV) | model loop against the extracted array | cal_nominal, as above |
| output_pole (own) | 0.74 to 0.76 | 0.7502 tt, 0.7520 slow, 0.7474 fast | extracted array | codes, tt, slow, fast |
| share_gate_gap (own) | at least 50 ps | 150.3 ps tt, 251.6 ps slow, 100.8 ps fast | extracted array | switches, tt, slow, fast |
| supply_rejection (own) | at least 40 dB | 40.51 dB tt, 39.56 dB slow (unmet, listed), 40.45 dB fast, each at the 99 MHz tone | extracted array | ripple, tt, slow, fast |
| supply_balance (own) | at least 60 dB | 64.32 dB tt, 63.16 dB slow, 64.63 dB fast (49 MHz tone) | extracted array | ripple, as above |
| sampling_time_constant (own) | at most 0.75 ns at slow | 0.738 ns at vcm 0.30 V, 0.810 ns at 0.35 V, 1.019 ns at 0.40 V (unmet, listed) | extracted array | switches, slow at vcm 0.30, 0.35 and 0.40 V |
| share_time_constant (own) | at most 0.5 ns at slow | 0.282, 0.376 and 0.591 ns at vcm 0.30, 0.35 and 0.40 V (unmet at 0.40 V, listed) | extracted array | switches, as above |
| cal_word_error (own) | sigma at most 0.12 mV | 0.038 mV (mean -0.066 mV), read while the pair still settled from release (listed) | schematic array, before the repairs | weighting (`make weighting` on the commit "Add make crossings and make weighting"), draws 1 to 40 at tt; not in CI |

static_linearity and array_linearity are the worst deviation of the 16 code weights from the ideal
weights scaled by their least-squares gain (line_gain), in % of the scaled span, so the static gain
error is not in them and shows in the conversion gain.

The planted faults of the same run are caught: `final_rounding_plus_one` (the final code
rounded with +1 in place of +2, logic, 2316 failed checks against none) and, at every corner,
`unit8_polarity_line` (codes,
static_linearity 6.674 to 6.679 %FS against 1.5 %FS), `unit8_plates_open` (unit 8's plates left
unconnected in the layout, model, hr3 27.03 to 27.11 dB against 28 dB) and
`array_unit8_share_track` (array_codes, array_linearity 7.063 to 7.067 %FS against 1.5 %FS).

Outside CI, `make -j3 crossings SWEEP_JOBS=2` on commit 9a3443f, before the output pair, the
share-gate pull-downs and the comparator's latch were redrawn, ran the comparator, chopper,
trim and gain benches once, with no mismatch, at slow (ss, 1.08 V, -40 C, wcs passives),
fast_low (ff, 1.08 V, 85 C), slow_bcs (as slow with bcs passives) and fast_wcs (ff, 1.32 V,
85 C, wcs passives), and the gain, codes, comparator and trim benches at slow with vcm at 0.30
and 0.40 V; `doc/crossings.md` keeps their tables. At the four corner crossings every row judged
was met: 0 wrong comparator decisions (delay at most 2854 ps, at slow), trim_step 1.045 to
1.092 mV, trim_monotonic at least 0.854 mV, trim_dnl at most 0.192 LSB (slow_bcs), trim_range at
least 16.200 mV, conversion gain -6.304 to -6.177 dB and power at most 0.570 mW (fast_wcs). The
chopper's two rows are judged over mismatch draws, so none is judged at these nominal runs; its
nominal offset was within ±0.052 mV and its residue within ±0.051 mV there. The crossings have
not been run on the present circuit. The vcm cases are described under Ports.

![Output of the gain bench at tt and its spectrum](doc/gain_spectrum.png)

The plot is generated by `benches/plot_spectrum.py` from the waveform of the gain bench at tt of
the CI run above: the 500 kHz tone at -6.2 dB re the input, and near 19.5 MHz the sum
product of the 10 MHz input and the 9.5 MHz word.

![Drawn mixing array](doc/array_layout.png)

The array is drawn by `layout/lecsam_array.tcl` in Magic: 15 units common-centroid in a ring of
dummies, 0.0371 mm² with its spines and output pair, which are drawn as mirror images so that
supply ripple reaches both outputs alike (design note on the drawn mixing array).
`make layout-plot` draws the picture from the GDS.

## Ports

| Port | Direction | Domain | Range | Function |
|---|---|---|---|---|
| vdd, vss | supply | | 1.08 to 1.32 V, -40 to 85 C | supply and ground |
| inp, inn | in | analog | common mode vcm, 200 mV differential peak, driver at most 200 ohm a side | first IF at 10 MHz |
| vcm | in | analog | 0.35 V (below), about 100 ohm with 20 pF of decoupling | common mode of the sampling during calibration and reference of the trim DAC |
| outp, outn | out | analog | common mode about vcm, at most 0.2 pF a side, no DC path | low IF at 500 kHz, held between shares |
| clk | in | vdd | 100 MHz, 50 % duty | sampling clock; phase 1 while high |
| lo[3:0] | in | vdd | launched 0.2 to 0.5 ns after the rising clk edge | LO word from the DDS, taken at the falling edge and acting one cycle later |
| rst_n | in | vdd | active low, any length of at least two clk cycles | calibration starts at its release |
| cal_mode | in | vdd | held from two clk cycles before the release to two after | 0: calibrate at release, 1: load trim_in at release |
| trim_in[4:0] | in | vdd | as cal_mode | stored trim code to load |
| trim_out[4:0] | out | vdd | | trim code in use |
| ready | out | vdd | | high once the mixer is released |

Every row is judged with vcm at 0.35 V. The benches at slow with vcm at 0.30 and 0.40 V
(`make crossings` on commit 9a3443f, before the output pair and the comparator's latch were
redrawn) bound the range around it, as the table of the crossings shows. The conversion gain
(-6.168 and -6.322 dB) and the static codes (0.177 and 0.359 %FS against the ideal weights scaled
by their least-squares gain) hold at both ends. The sampling time constant meets its 0.75 ns budget
only up to 0.32 V, and the share time constant its 0.5 ns budget only up to about 0.38 V (0.591 ns
at 0.40 V, switches bench on commit 1e2aa9c), both listed. The comparator decides within its strobe
at 0.40 V since its NOR latch was widened (0 wrong decisions, 2835 ps, and 2047 ps at 0.30 V,
`signoff sim benches/crossings.toml comparator` on commit b929efb). The trim step follows vcm: at
slow it was 0.936 mV at 0.30 V, 1.092 mV at 0.35 V and 1.245 mV at 0.40 V, so it leaves its 1.0 to
1.2 mV window below about 0.32 V and above about 0.385 V, and at fast, where it was 1.021 mV at
0.35 V (1.047 mV with the larger output pair), it falls under 1.0 mV below about 0.343 V. These
runs therefore support vcm from about 0.345 V to about 0.38 V, and only 0.35 V is judged at every
corner.

The engine reads cal_mode and trim_in while its synchronised reset is low, that is until the
second rising clk edge after the release, and ignores them afterwards.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with the kit's
OSDI models, xschem, Magic, Icarus Verilog 13, Verilator 5 for the model, Yosys and OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) for the engine's flow,
Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`. Only a `signoff run` that ends with SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every miss is on the list of open items in
`signoff/pending`.

| Command | What it does |
|---|---|
| `make` | lists the targets |
| `make build` | netlists the leaf cells, compiles the calibration engine and the model, and draws the array |
| `make all` | builds, runs the gain bench at tt and plots its spectrum to `doc/gain_spectrum.png` |
| `make test` | runs the unit tests of the measurement code and `signoff run` on every configuration in `signoff/` |
| `make layout-plot` | draws `doc/array_layout.png` from the array's GDS (needs `PYTHON_EXE` with the klayout module) |
| `make flow` | takes the calibration engine through the stock OpenROAD flow to a routed GDS in `build/flow` |
| `make flow-plot` | draws `doc/engine_layout.png` from the engine's GDS (needs `PYTHON_EXE` with the klayout module) |
| `make model-spectrum` | runs the model bench at tt, then the model's 2^16-cycle spectrum to `doc/model_spectrum.png` |
| `make mos-count` | prints the MOS count of each block |
| `make crossings` | runs each block's shortest bench at the corner crossings, and gain and codes at slow with vcm at 0.30 and 0.40 V, and writes `doc/crossings.md` |
| `make weighting` | runs the weighting bench of the calibration word, 40 draws at tt |
| `make cal-sweep` | runs the whole circuit's calibration on 40 draws at tt, slow and fast (about 1250 CPU-minutes), then the cal bench on the same seeds, and writes `doc/cal_sweep.md` |

`.ci/run` installs the Python packages, runs `make test` and prints the CPU time of each bench
(the sum of the runs' own user and system time, which each deck prints at its end through
`benches/cpu_time.sh`) and that of the whole run. To run one bench while you work, use `signoff sim
signoff/lecsam.toml BENCH --corner tt`.

## Design

| Block | Kind | Function | MOS |
|---|---|---|---|
| lecsam_array | xschem, drawn in Magic | 15 units of two 100 fF cap_cmim, sampling gates of an 8.5 um NMOS and a 2 um PMOS with half-size dummies, 6 um share switches behind NOR2 polarity gating with 2 um phi2b pull-downs, output pair of five 28.9 um plates a side, 45 unit values of 139 fF (plate and switch capacitance) | 330 |
| lecsam_trim | xschem | 5-bit binary trim DAC of repeated 1.32 um plates, bit k switched by 2^(k+1) fingers, the share-gate NOR gates of bits 3 and 4 two and four times the minimum | 80 |
| lecsam_decoder | xschem | word register on the falling clk edge and after phase 1 rises, thermometer gates, force to 8 or 7 during calibration | 170 |
| lecsam_clkgen | xschem | NAND non-overlap generator, phase drivers (phi1 20/40 um, phi1b 16/32 um), comparator strobe in phase 1 | 22 |
| lecsam_inmux | xschem | input or vcm to the sampling switches, 200 um NMOS | 6 |
| lecsam_chopper | xschem | TG swap of the comparator inputs | 10 |
| lecsam_comparator | xschem | PMOS-input StrongARM (30 um / 0.5 um pair) with a NOR SR latch of 1 um PMOS stacks, reset to q = 0 | 23 |
| lecsam_logic | SPICE | the engine in d_cosim, the kit inverters that load its bridges and drive its outputs | 48 |
| whole circuit | SPICE | `spice/lecsam.spice` | 689 |
| driven circuit | SPICE | `spice/lecsam_driven.spice`: the whole circuit without the engine, whose kit inverters the offset bench drives | 689 |

The counts come from `make mos-count` on the netlists, 689 against the architecture's budget of 680 (listed). The engine (`rtl/lecsam_cal.sv`) searches
the trim code twice, the second time with the chopper swapped. Before each decision it waits the
least number of shares that leaves at most 0.08 step of the previous trim change, with the output
pair keeping a = 0.75 of its charge each cycle: 26 shares before the first trial, 17, 14, 12 and
9 before the others of pass 1, and 19, 17, 15, 12 and 11 in pass 2 (design note on the settling
schedule). Pass 2 judges levels half a step above its trial codes: it holds code + 1 in the
shares 0, 1 and 5 before its strobe, which puts the strobed level (1 - a)(1 + a + a^5) steps
above the trial code, 0.497, 0.494 and 0.500 step at the poles of 0.7502, 0.7520 and 0.7474 that
the codes bench fits at tt, slow and fast (`signoff sim` on commit 1e2aa9c). The final code is
(c1 + c2 + 2) >> 1, held at 31. With a comparator offset the residual is then at most 0.75 step plus
settling, the least that two passes can guarantee, and ±0.5 step without one (design note on the
final-code rule). Ready rises 173 cycles after release.

While the engine calibrates, the decoder alternates the word between 8 and 7. The units' sampled
offsets then reach the output with weights of +1, 0 and -1, not with the weights of the 9.5 MHz
word, so the offset trimmed out differs from the one left while mixing. The weighting bench
measures the difference (design note on the calibration word's offset weighting).

The real-number model (`model/lecsam_model.sv`, run in Verilator) is the array's recursion
written as charge sharing on each side, with the 15 unit capacitances a side and the output pair
read from the extracted array, the trim plates, the sampling loss, pole and word latency from a
37-cycle block run of the whole circuit at the same corner, and the offsets of the units, the
switches and the comparator behind the chopper. Unit mismatch is drawn from the kit's cap_cmim
matching (1 % at 1 um², 0.123 % on the 8.16 um plate) with fixed seeds. The model bench takes HR3
as the worst of 24 input phases for each of 500 draws and gives the 1st percentile (`doc/model.md`).

The cal bench judges the calibration rows on every draw in CI (`doc/cal_bench.md`). For each
corner and draw it measures on transistors the comparator behind its chopper (the threshold in
each chopper state, the regeneration and the reading window) and the mixer without its engine
for ten cycles (the pole, the levels at code 16 under words 8 and 7, the jumps to codes 0 and 31,
and the kicks of the strobe and the chopper swap). It then runs the engine's RTL in Icarus around
the model set up with those figures, and prints the cycles, the pass results, the final code and
the residual under the 9.5 MHz word. The draw's own weighting of the calibration word is not
simulated: the model carries its capacitances and the fitted unit offset, and the bench adds the
nominal circuit's word error of the corner (-0.0175, -0.0122 and -0.0234 mV at tt, slow and
fast) and says so in its output. ngspice assigns mismatch in instance order. The mixer deck keeps
the instances of the whole circuit in their order, as the offset bench does, but the comparator
deck holds fewer, so the two block runs of draw n are a fair sample of the population and not the
whole circuit's draw n. The cal_nominal bench runs the whole circuit's calibration with the engine
in d_cosim at each corner beside the cal bench's steps on the same circuit, and asks for the same
pass results and final code and residuals within 0.3 mV. Outside CI, `make cal-sweep` sets the
transistor draws beside the cal bench's on the same seeds (`doc/cal_sweep.md`).

The logic bench runs the engine around the model's loop in Icarus, on the RTL and on the netlist
of the flow's synthesis step with the kit's cell models and typical delays (`doc/cal_loop.md`):
totals across ±14 mV in fine steps at comparator offsets up to ±9 mV and at the poles of the
three corners, totals beyond the trim's range, cal_mode and trim_in loads, resets in the middle of
each pass, and cal_mode and trim_in moving around the release. Failed checks listed in
`tests/cases/logic_listed_misses.txt` are printed and counted apart as listed misses; every other
failed check counts in logic.failures.

![Model output spectrum, 2^16 cycles](doc/model_spectrum.png)

The calibration engine is synthesized to sg13g2_stdcell and placed and routed by the stock
OpenROAD flow for ihp-sg13g2 (`flow/run_flow.sh`), with clk at 100 MHz, phi1 as a second clock
for the trim register, a 5 % derate and the slow and fast Liberty corners. Its clock gate is an
sg13g2_dllrq_1 latch, open while clk is low, and an sg13g2_nand2_1 that feeds the gated clock
tree, because the kit's integrated clock gate sg13g2_lgcp_1 is on the platform's don't-use list
(design note on the engine's flow).

![Routed calibration engine](doc/engine_layout.png)

The picture is drawn by `layout/plot_layout.py` (`make flow-plot`) from the GDS that the flow
bench wrote in the CI run of eec6792: 421 cells in a 167.8 um square die.

## Benches

| Bench | Deck | Circuit | Prints |
|---|---|---|---|
| gain | `benches/gain.sp` | whole circuit with the engine | conv_gain_db, power_mw |
| codes | `benches/codes.sp` | whole circuit with the engine | worst_deviation_pct against the ideal weights scaled by their least-squares gain, line_gain and the weight of each code, from two cycles a code |
| offset | `benches/offset.sp` | whole circuit, the engine's cells driven from the bench (`spice/lecsam_driven.spice`) | total_mv, level16_mv and threshold_mv from one trim ramp from code 31 to code 0 and the settled level at code 16 after it |
| ripple | `benches/ripple.sp` | whole circuit with the engine | for 2, 49 and 99 MHz on vdd through package and bond wire: the pin ripple, the differential output at its alias per volt and in dB, supply_rejection_db |
| cal | `benches/cal_bench.py` with `benches/cal_comparator.sp` and `benches/cal_mixer.sp` | comparator and chopper, then the mixer without its engine (`spice/lecsam_driven.spice`), on transistors; the engine's RTL in Icarus around the model | cycles, residual_mv, code1, code2, final_code (model loop); the `mixer_*` and `comparator_*` figures, with comparator_offset_mv and comparator_residue_mv (transistors); word_error_mv (`doc/cal_bench.md`) |
| cal_nominal | `benches/cal_nominal.py` with `benches/cal.sp` | whole circuit with the engine, no mismatch, beside the cal bench's steps on the same circuit | transistor_*, model_*, code_mismatches, residual_difference_mv |
| trim | `benches/trim.sp` | array, trim, clock generator, input mux, chopper and comparator | every level of the 32 codes, step_mv, min_step_mv, max_step_mv, dnl_max, range_mv |
| switches | `benches/switches.sp` | array, trim, clock generator, input mux, chopper and comparator | sample_tau_ns at the top of the swing (vcm + 0.1 V), share_tau_ns timed from the unit's own share gate, share_gap_ps from the share gates falling to phi1 rising |
| comparator | `benches/comparator.sp` | clock generator, chopper and comparator, with MIM units and output pair | wrong_decisions at ±0.5 mV, delay_ps |
| logic | `benches/logic_bench.py` | engine RTL, and its netlist from the flow's synthesis step with the kit's cell models and typical delays, in Icarus around the model's loop | failures, listed_misses, checks, stretch_misses, unknown_outputs after reset (`doc/cal_loop.md`) |
| model | `benches/model_bench.py` with `benches/model_block.sp`, `benches/gain.sp` | the model in Verilator; the whole circuit for the block run and the transistor gain | gain_db, transistor_gain_db, gain_error_db, hr3_p1_db and the model's parameters (`doc/model.md`) |
| flow | `flow/run_flow.sh` | engine RTL through the stock OpenROAD flow | route_violations, setup_slack_ns, hold_slack_ns, worst of slow and fast |
| array_codes | `benches/array_codes.sp`, in `signoff/lecsam_array.toml` | array, trim, clock generator, input mux, chopper and comparator | worst_deviation_pct against the ideal weights scaled by their least-squares gain, line_gain, the phase edges |
| cal_transistor | `benches/cal.sp`, in `benches/cal_sweep.toml` | whole circuit with the engine | cycles, residual_mv, code1, code2, code_final, 40 draws at each corner |
| chopper | `benches/chopper.sp`, in `benches/crossings.toml` | as comparator | offset_mv in each chopper state, residue_mv |
| weighting | `benches/weighting.sp`, in `benches/weighting.toml` | whole circuit with the engine | error_mv, the output offset under the 9.5 MHz word less that under the calibration word |

Every bench that holds the array simulates its extracted netlist, from `signoff run` and `signoff
sim` alike, and the other blocks' schematics with their estimated wire loads.

Every bench runs with the sign-off settings of `signoff/lecsam.toml`: Gear integration, reltol
1e-3, a truncation tolerance of 3 (trtol, and xtrtol where the engine's XSPICE devices are in the
circuit) and a 1e12 ohm shunt on every node. Looser truncation made the comparator take wrong
decisions (design note on simulator accuracy). The comparator and chopper benches also cap the
time step at 0.05 ns, since the sign-off step control let the latch regenerate over 0.3 ns steps
and resolve late or the wrong way at slow with vcm 0.40 V (design note on the comparator at a
common mode of 0.40 V). The chopper bench also sets a charge tolerance of 1e-15, without which
about one draw in 50 stopped with a time step too small. The comparator and
chopper benches drive the comparator as the circuit does, from a retained output pair that takes
the sampled charge each cycle, with the strobe from the clock generator. The residual of a calibration
is read with the 9.5 MHz word running, as the mean over two whole LO periods that start 15
cycles after ready, on transistors and in the cal bench's model loop alike. The offset bench reads the comparator's threshold from its decisions against
its input at each strobe of a trim ramp from code 31 to code 0, from an output pair started
24 mV high. It fails when the ramp does not bracket the threshold, when the bracket is wider
than 2.4 mV, or when the settled level after the ramp does not fit a first-order settling within
0.02 mV rms. The design review's
findings and the runs that cover them are in `doc/design_review.rst`, and each design failure met
so far has a note in `doc/notes`.

## Cost

The CI run above took 441.5 CPU-minutes (user and system time of every process it started, from
the shell's own account) and 78 minutes on eight cores, alone on the machine. Each deck prints
its own run's user and system time at its end (`benches/cpu_time.sh`), the command benches print
that of the programs they start, and `.ci/run` sums these by bench (`benches/cpu_report.py`).
The runs of f21c364 (same decks) and eec6792 (before the cal bench) are beside it:

| Configuration and bench | Runs | CPU-minutes, c0bd401 | CPU-minutes, f21c364 | CPU-minutes, eec6792 |
|---|---|---|---|---|
| lecsam cal | 120 | 94.7 | 107.4 | |
| lecsam cal_nominal | 3 (1 before) | 31.8 | 40.8 | 11.3 |
| lecsam chopper | 0 (120 before) | | | 76.5 |
| lecsam codes | 3 | 11.3 | 15.0 | 12.4 |
| lecsam comparator | 3 | 2.7 | 2.9 | 3.0 |
| lecsam fault final_rounding_plus_one, logic | 1 | 1.1 | 1.1 | |
| lecsam fault unit8_plates_open, model | 3 | 34.4 | 45.7 | 38.6 |
| lecsam fault unit8_polarity_line, codes | 3 | 10.6 | 14.7 | 12.2 |
| lecsam flow | 1 | 2.0 | 2.2 | 2.2 |
| lecsam gain | 3 | 31.0 | 40.0 | 34.3 |
| lecsam logic | 1 | 1.1 | 1.1 | 0.0 |
| lecsam model | 3 | 37.6 | 47.8 | 44.2 |
| lecsam offset | 80 | 134.6 | 182.9 | 153.5 |
| lecsam ripple | 3 | 16.2 | 20.7 | 20.0 |
| lecsam switches | 6 | 1.7 | 2.2 | 2.0 |
| lecsam trim | 3 | 15.1 | 19.2 | 18.8 |
| lecsam_array array_codes | 3 | 6.1 | 7.7 | 6.6 |
| lecsam_array fault array_unit8_share_track, array_codes | 3 | 6.1 | 7.8 | 7.6 |
| all benches | | 438.1 | 559.2 | 443.1 |
| whole CI run, every process | | 441.5 | 564.2 | 446.3 |

The run of c0bd401 is within the 500 CPU-minutes budgeted for CI. The run of f21c364, with the
same decks, circuits and figures, took 564.2 CPU-minutes and 100 minutes on eight cores, alone on
the machine, which is over that budget. Against the run of c0bd401 the logic bench took as long,
the comparator 7 % more, the flow 10 %, the cal bench 13 % and the others 26 to 39 %. Run alone
afterwards on f21c364, `signoff sim signoff/lecsam.toml codes --corner tt -j 1` took
286.8 CPU-seconds against 312.7 for the same run within that CI run, so running beside the other
runs of CI added 9 % to it, against the 33 % by which the codes bench rose. The decks did not
change, and the rest of the rise was not traced. In the run of c0bd401 the cal bench's 120 draws
cost 45 to 51 CPU-seconds each, 34 to 38 of them in the driven mixer's ten cycles and 10 to 12 in
the comparator's single-strobe runs; the chopper bench, whose rows the cal bench now carries, is
gone from CI. There the benches that did not change took 8 to 12 % less than in the run of eec6792,
so part of the difference between those two runs is the machine and not the benches. Every run is
over the 240 CPU-minutes that would let CI pass on a machine with two cores, and that gap stays on
the list of open items. The attempts to cut the benches' cycles are recorded in the design note on
the CI's CPU budget.

Earlier runs summed ngspice's "Total analysis time", which this ngspice counts as elapsed time:
an analysis pinned to a core that a busy loop also held printed 102.4 s against 51.2 s of user
and system time (`tests/cases/analysis_time.sp`, run as its first lines say).

## Not done yet

Each item below also stands in `signoff/pending`, which CI prints.

- The loop bench's listed misses (`tests/cases/logic_listed_misses.txt`), which stay in the bench
  and are printed in each run but do not count in logic.failures. In 72 cases a comparator
  offset of +5.1 or ±9 mV, with a total of the same sign, puts pass 2 beyond the trim's range,
  since pass 2 sees the total plus twice the comparator offset; the residual is then 2.2 to
  5.1 mV. The specification's totals of ±14 mV with comparator offsets of ±9 mV need about twice
  the trim range (design note on the trim range against the comparator offset). In 6 cases a
  total beyond the bottom of the range ends at code 1 and not 0 (design note on the final code at
  the bottom of the range). Each appears once on the RTL and once on the netlist.
- The transistor sweep of the calibration at slow and fast. `make cal-sweep` ran at tt alone on
  the present circuit (`doc/cal_sweep.md`), where one draw of 40 left +0.956 mV, a tail that the
  cal bench does not give (design note on the cal bench against the transistor sweep).
- The 40-draw record of `make weighting`, read before its reading was repaired (design note on
  the weighting window), and not rerun.
- The project's own script for LU.b and the wide-line spacing rules, which the specification
  asks for. It is not written: the sign-off DRC runs the kit's deck, which checks both rules,
  and the project writes no second check of a rule that its sign-off checks.
- The noise estimate from .noise, and the datasheet.
- The sampling time constant. At slow it is 0.810 ns at vcm 0.35 V and 1.019 ns at 0.40 V
  against the architecture's 0.75 ns, after three recorded attempts at sizing (design note on the
  starved switches). At the top of the swing the NMOS is in weak inversion and the PMOS is off,
  and more width loads the 200 ohm driver with more junction than it saves. A bootstrapped
  sampling switch or a lower common mode would close the gap. The conversion gain at slow is
  -6.32 dB at vcm 0.40 V (`make crossings` on commit 9a3443f).
- The share time constant at vcm 0.40 V. Timed from the share gate's own edge, it is 0.591 ns at
  slow against 0.5 ns, for the same reason as the sampling time constant (design note on the
  share time constant).
- The trim step at the ends of the vcm range. It follows vcm, the trim DAC's reference, and at
  slow leaves its 1.0 to 1.2 mV at vcm 0.30 and 0.40 V (Ports, above).
- The CPU budget: CI took 564.2 CPU-minutes on f21c364 and 441.5 on c0bd401 with the same decks,
  against the 500 of CI and the 240 of a two-core machine (Cost, above).
- The residual bound of the stretch row. Two search passes of whole-step resolution bound the
  residual to 0.75 step plus settling once the comparator has an offset, about 0.80 mV at the tt
  step of 1.070 mV plus up to 0.085 step of settling, against its 1 mV, and the calibration
  word's weighting error adds up to 0.13 mV.
- The supply rejection at slow: 39.56 dB against the 40 dB of the own row, at the 99 MHz tone,
  whose 1 MHz alias passes the output pair's recursion whole. Three redraws that balance the
  extracted couplings of sp and sn to vdd and phi1 were tried, and the best gave 40.87 dB but
  took supply_balance under its 60 dB, so the layout was not changed. Most of the remaining path
  runs through the array's own vdd, about half through the wells of the sampling and dummy
  PMOS and half through the gating logic that drives the share gates to vdd (design note on the
  supply ripple bench).
- The MOS count, 689 against the architecture's 680. The nine over are in the kit cells that
  load and drive the engine's bridges, and the CPU time that the budget stands for is reported
  by every CI run.
- The routed engine's density and fill. The flow's own DRC deck, run by hand, flags the metal and
  gate-poly density and fill rules over the die, which are left to the chip that holds the
  block. The flow's LVS fails as installed and is not run, and the routed netlist is not yet
  simulated with the kit's cell models (design note on the engine's flow).
