# Real-number model

The model (`model/lecsam_model.sv`) is the mixing array's recursion written as charge sharing,
one side at a time. In phase 1 every unit samples its side of the input through the sampling
loss. In phase 2 the units 1 to A share onto their own side and the units above A onto the
other side, where A is the word that acts in this cycle. The trim bits share with them, and
the held pair keeps its charge. On each side

    Vshare = (Q[k] + (Cpair + Cload) V[k-1]) / (Cpair + Cload + Cshared)
    V[k] = V[k-1] + (1 - e) (Vshare - V[k-1])

where Q[k] is the charge of the units and trim plates that share onto that side, Cshared their
capacitance and e the share residue. With equal units, no trim and e = 0, the difference of
the two sides is exactly Vout[k] = a Vout[k-1] + (1 - a) w[k] Vin[k], with w = (2A - 15)/15,
which the unit tests check. The model runs in Verilator, which is about 130 times faster than
Icarus on the same record
(design note on the model's simulator).

## What the model holds

| Item | In the model | Where the bench takes it from |
|---|---|---|
| Unit capacitances | 15 a side, each plate with its own value | cap_cmim and the extracted wiring on each unit plate of the extracted array |
| Output pair | drawn plates a side, plus a load | drawn plates from the extracted array; the load or a capacitance added to every unit plate, whichever makes the pole equal to the block run's |
| Trim | 5 bits, plates a and b a side, code | trim schematic; code 16 |
| Sampling loss | gain and phase at the input frequency | block run, at 10 and 29 MHz |
| Share settling | share residue e | 0, since the share time constant is below 0.5 ns in a 4.4 ns phase and the block run's pole holds any incomplete share |
| Pole | from the capacitances above | block run |
| Word latency | cycles from launch to action, and the calibration word 8/7 | block run |
| Offsets | a unit's sampled charge (follows the word), the fixed charge of the switches and trim, the comparator offset behind the chopper | block run; comparator offset 0 in this bench |
| Unit mismatch | seeded Gaussian draw of every plate | kit's cap_cmim matching, 1 % at 1 um², on the 8.16 um unit plate (0.123 %) and the output pair's 28.9 um plates |

A draw scales the whole unit plate, the capacitance added for the pole included, so the
spread in the model is a quarter to a third larger than that of the capacitors alone, which
errs on the safe side for HR3.

The capacitance figures come from the SG13G2 Process Specification (Rev. 1.2, section 2.12,
MIM Capacitor). Its matching coefficient KCMIM is left blank there, so the mismatch is the one
in the kit's own ngspice statistical model of cap_cmim.

Unit plates are found by their switches (the NMOS gated by phi1 from sp or sn, and the
polarity line that gates their share switches), not by name, because an array extracted
under a layout fault keeps only the names of its pins.

## The model in the calibration loop

The model also runs around the calibration engine. The engine's force8 and force7 lines select
word 8 or word 7, and the DDS word acts when both are low. The comparator is seen through the
chopper as a threshold on outp - outn in each chopper state, with a regeneration time, a window
at the engine's reading edge and the kicks of the strobe and of the chopper swap. The model reads
its parameters with its own reader (`read_parameters`), which both testbenches use and which
hands them the names that are not the model's. The loop, its checks and the `run_cal_loop`
runner are described in Calibration loop and logic bench. The record modes and their figures
are unchanged: a record of the gain bench's stimulus and an HR3 set of three draws, each with
the parameters of the model bench at tt in the CI run of eec6792, came out bit for bit as
before.

## The model bench

`signoff sim signoff/lecsam.toml model --corner CORNER` runs `benches/model_bench.py` at each
corner. It takes the capacitances from `$SIGNOFF_NETLIST` and runs `benches/model_block.sp`,
37 cycles of the whole circuit with a 10 MHz and a 29 MHz tone of 100 mV differential peak
each and a fixed pseudo-random word. A least-squares fit of

    v[k] = a v[k-1] + w[k-1-L] (p10 cos + q10 sin + p29 cos + q29 sin)((k-1) T) + c + d w[k-1-L]

gives the pole a, the sampling gain and phase at both tones, the latency L (the best of 0 to
3, which must leave less than a third of the next one's residual) and the offsets. The fit must
leave less than 2 % of the signal. The word's weights w come from the unit capacitances, so a
short unit does not spoil the fit.

The model then runs the gain bench's stimulus (10 MHz at 200 mV differential peak, 9.5 MHz word
from DDS phase 0, the tone over cycles 30 to 229) and the HR3 set: the drawn array and 500
mismatch draws (`tests/cases/model_seeds.txt`), each at 24 input phases 15 degrees apart, with
a 10 MHz and a 29 MHz input of the same amplitude. HR3 is the worst rejection over the phases, and the row
takes the 1st percentile of the 500 draws (the 5th lowest). Last, the bench simulates
`benches/gain.sp` at the same corner and reads it with `benches/gain_post.py`.

| Figure | Meaning |
|---|---|
| gain_db | model conversion gain at 500 kHz |
| transistor_gain_db | conversion gain of the whole circuit on transistors, gain bench |
| gain_error_db | gain_db less transistor_gain_db (model_agreement) |
| hr3_p1_db | model HR3, 1st percentile of 500 draws (hr3, hr3_stretch) |
| hr3_drawn_db, hr3_drawn_worst_phase_deg | model HR3 of the drawn array and its worst input phase |
| hr3_min_db | model HR3, least of the 500 draws |
| pole, latency_cycles, sampling_gain_10mhz, sampling_gain_29mhz, fit_residual_pct | block run's fit |
| unit_plate_ff, unit_extra_ff, unit_spread_pct | mean unit plate in the model, capacitance added to each plate, spread of the extracted plates |
| unit_offset_mv, fixed_offset_mv | offsets in the model |
| cpu_block_s, cpu_model_s, cpu_gain_s | CPU time of the parts |

## Results

The CI run of commit eec6792 (`signoff run signoff/lecsam.toml` in `.ci/run`, no mismatch in
the transistor runs) gave the figures below, on the array with the output pair of 45 unit
values that count the switch capacitance. The model's figures come from the model with the
extracted array's capacitances, and the transistor gain comes from the whole circuit with the
extracted array and the other blocks' schematics.

| Corner | Pole | Model gain | Transistor gain | Error | HR3, drawn array | HR3, 1st percentile | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0.7506 | -6.139 dB | -6.148 dB | +0.008 dB | 34.73 dB | 34.64 dB | 895 |
| slow | 0.7525 | -6.245 dB | -6.255 dB | +0.010 dB | 34.76 dB | 34.66 dB | 910 |
| fast | 0.7477 | -6.084 dB | -6.093 dB | +0.009 dB | 34.72 dB | 34.63 dB | 839 |

Latency is 1 cycle at every corner, and the worst input phase of the drawn array is 120 degrees.
Of each run's CPU time, the block run takes 120 to 131 s, the model about 3 s and the transistor
gain 715 to 776 s, on a machine that CI kept busy.

The first cut of the bench, on the array before its output pair was enlarged (commit e598bdb,
pole 0.687 to 0.698), gave errors of +0.019 to +0.028 dB and the same 1st percentiles within
0.04 dB. It read HR3 at 8 input phases, 45 degrees apart, which missed the worst phase and read
0.4 dB high, so the bench takes 24. The gain bench then still built its DDS word in floating
point and launched word 7 at cycle 200 where the DDS gives 8, which the model does not do.

## Planted fault

The planted fault `unit8_plates_open` (tests/faults/unit8_plates_open.patch) leaves out the
TopVia1 cuts of unit 8 in the array's layout script, so both its capacitors hang unconnected
and its plates keep only the capacitance of its switches and wiring. The fault entry rebuilds
the layout and must fail the hr3 row. In the CI run of commit eec6792 it gave a 1st percentile
of 27.03 to 27.11 dB over tt, slow and fast, under the 28 dB of the row, and the model kept
following the transistor gain. A copy of commit d648b06 with the patch, run by hand at tt
(`signoff sim signoff/lecsam.toml model --corner tt --samples 0`), gave 27.05 dB, a model gain
of -6.280 dB against -6.282 dB on transistors.

## Long spectrum

`make model-spectrum` runs the model bench at tt and then `benches/model_spectrum.py`, which
takes that run's parameters and runs three records of 2^16 cycles (10, 29.2 and 48.4 MHz in,
each 200 mV differential peak) and sums them, since the model is linear. The HR3 and HR5 tones
are off 29 and 48 MHz so that each word line lands at its own frequency, so the plot shows
single lines, while the hr3 row adds the word's lines at 28.5 and 29.5 MHz at 500 kHz. Above
29 MHz the sampling loss is taken as that at 29 MHz.

![Model output spectrum](model_spectrum.png)
