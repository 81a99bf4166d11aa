Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases through
it by calculation (headroom, range, the logic's sequences, the CPU time of the longest run) and reported
only faults they could show with a failing case. A second reading of the plan and the
specification added three cases. The table keeps each finding, its severity, the fix or the
reason for none, and the bench or run that covers it. The benches are those of
``signoff/lecsam.toml``, except the ``cal`` bench, which is too long for CI and runs from ``make
cal-sweep`` (``benches/cal_sweep.toml``). Their figures are in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim DAC sized by MIM area alone carries about 1.3 fF a bit of switch parasitics that do
       not scale, so step 0 to 1 is 1.6 mV and step 15 to 16 is -0.6 mV. Calibration then settles
       2.3 mV off.
     - high
     - Bit k is 2^k repeated LSB plates with switches scaled by 2^k, no dummies, and the LSB is
       sized from its total top-plate charge.
     - ``trim`` bench at tt, slow and fast (every level, step, DNL); ``cal_residual``
   * - 2
     - A NAND SR latch behind a StrongARM that resets both outputs low is forced to Q = Qb = 1,
       so every decision reads 1 and calibration does nothing.
     - high
     - NOR SR latch, reset to a known state while the comparator is disabled.
     - ``comparator`` bench at tt, slow and fast (±0.5 mV on the retained output pair, strobe from
       the clock generator, read before the next rising clock); ``cal`` bench prints ``code1`` and
       ``code2``
   * - 3
     - A word register on the rising edge of phase 1 races the DDS launch at the fast corner and
       tears a 0111 to 1000 step about 38 times in 200 cycles.
     - medium
     - Register A closes at the falling clock edge, register B opens after phase 1 rises. Both are
       built as latches on the non-overlapping phases, so no latch pair is ever open at once. The
       word acts one cycle after launch.
     - ``gain`` bench launches the word 0.25 ns after the rising clock with real edges, at every
       corner
   * - 4
     - Comparator kickback through chopper gates of unequal on-resistance leaves an offset that
       the two-pass mean does not cancel, about 1 mV sigma.
     - medium
     - Chopper gates sized for R·Cin at most 30 ps at slow.
     - ``chopper`` bench, 40 draws at tt, slow and fast: half the offset difference of the two
       chopper states within ±0.3 mV, with the kickback kept on the retained output pair
   * - 5
     - The offset before calibration cannot be read in 40 cycles, and a code times the nominal
       step misreads it by the step error.
     - medium
     - The ``offset`` bench drives the blocks of the top netlist from the bench in place of the
       engine. Its figure is the settled output at code 16 less the threshold bracketed by the
       comparator's decisions against its actual input along a trim ramp.
     - ``offset_before_cal``; the ``cal`` bench prints the same quantity from pass 1 as
       ``pre_offset_mv`` for the same seed
   * - 6
     - With six cycles of settling a SAR decision still sees 18% of the previous trial step, and
       the residual reaches -2.02 mV.
     - high
     - Settle 16, 14, 12, 12 and 12 cycles before the decisions, about 165 cycles to ready.
     - ``cal_cycles`` and ``cal_residual`` (``make cal-sweep``); the engine's own Icarus test
       checks the schedule
   * - 7
     - The CI time left out the faults, the array configuration and the real offset bench.
     - high
     - A cost table with every item, faults aimed only at short rows, and the first whole-circuit
       run timed before sizing.
     - ``.ci/run`` prints the minutes of each configuration; the README keeps the CPU time of each
       bench. The calibration rows cost 2.4 times the table's figure and left CI for ``make
       cal-sweep`` (design note on the cost of the calibration rows)
   * - 8
     - The blocks as first described need about 786 MOS.
     - medium
     - NOR2 polarity gating and the lighter trim DAC, at most 680 MOS in all.
     - ``make mos-count``
   * - 9
     - An 11 um pitch is needed to reach the top plates; 9.5 um leaves 1.34 um.
     - high
     - 11 um pitch, core area budget 0.03 mm².
     - DRC and LVS of the drawn array in ``signoff/lecsam_array.toml`` (design note on the drawn
       mixing array)
   * - 10
     - Switches near the centre of a 140 um core lie 70 um from an edge tie (LU.b).
     - medium
     - Substrate tie rows inside the core.
     - DRC of the drawn array, whose kit deck checks LU.b (``signoff/lecsam_array.toml``)
   * - 11
     - The sampling time constant is about 0.74 ns at slow, over the first 0.6 ns budget.
     - low
     - Budget raised to 0.75 ns; no change of design (0.02 dB).
     - ``conversion_gain`` at slow
   * - 12
     - HR3 of the quantized word depends on the DDS start phase (34.7 dB at phase 0, 33.85 dB at
       0.3 rad).
     - low
     - Benches and model start the word at phase 0 and quote the worst input phase.
     - not built yet: ``hr3`` and ``hr3_stretch`` come with the model (listed in
       ``signoff/pending``)
   * - 13
     - The specification asks for a script of the project's own for LU.b and the wide-line
       spacing rules.
     - noted
     - None. The sign-off DRC runs the kit's deck, which checks both rules, and the project writes
       no second check of what its sign-off checks. The README lists this item as not done.
     - DRC of the drawn array with the kit's main and maximal decks (``signoff/lecsam_array.toml``)

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Calibration with the word forced to 15 trims out an offset sampled on the unit capacitors
       (w = +1), which averages away while mixing (mean w = 0), so the trim itself becomes the
       offset. A residual read with the word still at 15 hides it.
     - high
     - During calibration the forced word alternates between 8 and 7 every cycle (mean w = 0, as
       while mixing), and the residual is read with the 9.5 MHz word running, as the mean over two
       whole LO periods after 15 cycles of settling.
     - ``cal`` bench (``residual_mv``, ``make cal-sweep``); the engine's Icarus test checks the
       alternation
   * - S2
     - Conversion gain and static linearity are never simulated with the extracted array, so a
       layout that slows sampling or couples input to output passes both rows.
     - high
     - Once the array is drawn, the gain and codes benches include its extracted netlist in place
       of the schematic cell.
     - every bench of ``signoff/lecsam.toml`` (the array's layout key); ``array_linearity`` on the
       array alone in ``signoff/lecsam_array.toml``
   * - S3
     - At the budget's lowest step (0.88 mV) the trim range is ±13.6 mV. A 16 mV offset saturates
       the search, and a figure formed from code 16 and the nearest trial code reads 13.2 mV and
       passes.
     - medium
     - The trim step is held between 1.0 and 1.2 mV at every corner by a row of the ``trim``
       bench, and the offset readout fails when the trim ramp does not bracket the threshold.
     - ``trim`` bench (``trim_step``, and ``trim_range`` for at least 15.5 mV each way);
       ``offset_before_cal``; unit test of the readout

Review of the first cut
-----------------------

The first whole circuit on transistors was reviewed in the same way, against its runs and its
sources. Each case below was worked through with the figures of those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator's offset through the chopper has sigma 5.5 mV over 33 of 40 draws at fast,
       and 7 draws lie beyond ±12 mV. A draw with a 17 mV comparator offset and a 2 mV mixer
       offset saturates a search and leaves about 2.5 mV, over cal_residual.
     - high
     - Input pair 30 um / 0.5 um and NMOS latch devices 0.3 um long, so the pair's gain holds
       the latch mismatch down (design note on the comparator offset at fast).
     - ``comparator_offset_sigma``, ``chopper_residue`` and ``comparator_decisions`` at tt, slow
       and fast, 40 draws of the ``chopper`` bench at each
   * - R2
     - Each pass keeps the highest code below the threshold, so the rule (c1 + c2 + 1) >> 1
       leaves -1 to +0.5 step. With the output at code 16 at +0.05 step and no comparator offset,
       both passes end at 15 and -1.03 mV remains at tt.
     - high for the stretch row
     - Pass 2 judges levels half a step above its trial codes, and the final code is (c1 + c2 +
       2) >> 1, held at 31. Two passes of whole-step resolution cannot bound the residual below
       0.75 step once the comparator has an offset. The rule reaches that bound, and ±0.5 step
       without a comparator offset, plus settling (design note on the final-code rule).
     - The engine's Icarus testbench tries fractional offsets of both signs and checks each
       residual; ``cal_residual_stretch`` (``make cal-sweep``)
   * - R3
     - The comparator sees one share fewer than stated, and two decisions still see a fifth of a
       step of the previous trial.
     - medium
     - Each wait is the least number of shares n with D x 0.75^n at most 0.08 step after a
       change of D steps. The first trial allows a start 120 steps off. Ready rises 173 cycles
       after release (design note on the settling schedule).
     - The engine's Icarus testbench fails any strobe more than 0.085 step from its settled
       level; ``cal_cycles``
   * - R4
     - The trim DAC, array units, comparator and chopper carry no wire loads. The trim's smallest
       plate node is about 2.5 fF, and 0.26 fF a plate moves trim_step at fast past 1.2 mV.
     - medium
     - Estimated wire loads in the trim DAC, comparator and chopper. The trim plates shrink to
       the MIM minimum (design note on the trim wire loads). The array's wiring comes from its
       extraction, and the clock generator keeps only the route to the array.
     - ``trim`` bench at tt, slow and fast; every whole-circuit bench simulates the extracted
       array
   * - R5
     - The comparator and chopper benches drive 4.5 pF through 1 kohm from ideal sources, which
       bleeds away the kickback that the circuit keeps on its output pair, and they run with
       tolerances of their own.
     - medium
     - Both benches share sampled charge onto a retained output pair, take the strobe from the
       clock generator behind a kit clock buffer, load q with a kit inverter and run with the
       sign-off settings.
     - ``comparator`` and ``chopper`` benches
   * - R6
     - The bridges at q, clk and phi1 are unloaded, and ready comes from an ideal source.
     - low
     - Each bridge input is loaded with a kit inverter and its wire, and every engine output,
       ready too, is driven through a kit cell.
     - Every whole-circuit bench (``spice/lecsam_logic.spice``)
   * - R7
     - During calibration units 1 to 7 share straight, unit 8 alternates and units 9 to 15 share
       crossed, while the 9.5 MHz word weights them 0.77 down to -0.77. Each unit's sampled
       offset is weighted differently, about 0.16 of the unit offset sigma.
     - medium
     - None in the circuit: no static calibration word can give the units fractional weights.
       The error is measured and listed: sigma 0.038 mV and mean -0.066 mV over 40 draws at tt
       (design note on the calibration word's offset weighting).
     - Own row ``cal_word_error`` of the ``weighting`` bench (``make weighting``, outside CI)
   * - R8
     - The README calls the 19.5 MHz component a trace of the quantized word, and says the 8/7
       word averages out as mixing does. A co-simulation deck runs in no target, and notes say
       that runs were made by hand.
     - low
     - The README names the sum product (10 + 9.5 MHz) and the weighting error. The deck is
       removed, and every note names the command of its runs.
     - Reading of the README and the notes

Review of the drawn array
-------------------------

The landed circuit with the drawn array was reviewed against its extraction and a few transistor
runs at slow. Each case below was worked through with those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At ss, -40 C and 1.08 V, with the bulks at the rails, the sampling gate (2 um N and P)
       measured 2.08 kohm at 0.35 V and 7.21 kohm at 0.45 V, the share NMOS (1 um) 4.90 and
       18.4 kohm, and the input mux (40 um) 89 and 282 ohm. The PMOS is off at the top of the
       swing, so the sampling time constant was about 1.5 ns against 0.75 ns. With vcm at 0.40 V
       the gain at slow fell to -7.41 dB, and the line gain of the codes bench to 0.839.
     - high
     - Sampling NMOS 8.5 um with 4.25 um dummies, share switches 6 um, input mux 200 um, phi1 and
       phi1b drivers doubled, and every comment on drive strength corrected (design note on the
       starved switches). The trim plates grow to 1.32 um square, because the wider switches
       lowered the trim step to 0.87 mV (design note on the trim step after the switch work). The share time constant now meets 0.5 ns up to vcm 0.40 V. The sampling
       time constant meets 0.75 ns only up to vcm 0.32 V, because at the top of the swing the
       NMOS is in weak inversion and more width loads the 200 ohm driver with more junction than
       it saves. The gain at slow and vcm 0.40 V is -6.24 dB, 0.16 dB below that at 0.30 V.
     - Own rows ``sampling_time_constant`` and ``share_time_constant`` (``switches`` bench at slow,
       vcm 0.30, 0.35 and 0.40 V), the first listed as unmet at 0.35 and 0.40 V; ``gain`` and
       ``codes`` at slow with vcm 0.30 and 0.40 V in ``make crossings``
   * - A2
     - In the extraction outp coupled 21.9 fF to vdd and outn 0.29 fF, because the outp spine
       stood beside the vdd spine and the outp tracks crossed the seven left-hand spines. Supply
       ripple then lands differentially on the held output, and no bench could see it with vdd
       from an ideal source.
     - high
     - Each output spine stands between two vss spines at mirrored places, every global track runs
       past both output spines, and the plate bands shield the output plates. outp now couples
       0.266 fF to vdd and outn 0.279 fF (design note on the drawn mixing array), and 0.353
       and 0.355 fF in the extraction of the merged layout (commit 9a3443f).
     - ``ripple`` bench at tt, slow and fast through package, bond wire and decoupling: own rows
       ``supply_balance`` (49 MHz, 47.6 dB before and 67.0 dB after on the layout alone, 63.0
       dB with the wider switches in the CI run of commit 9a3443f) and ``supply_rejection``
   * - A3
     - cal_mode and trim_in were read without synchronisation at the first engine edge after
       release. The state flops, START 00 and RELEASE 10, could resolve to DONE 11, and the engine
       then gated its own clock with cal high and ready low until the next reset.
     - high
     - cal_mode and trim_in are captured on every clk edge while the synchronised reset is low,
       the clock gate opens on ready alone, which only RELEASE sets, and DONE with ready low goes
       to RELEASE.
     - The engine's Icarus testbench: cal_mode and trim_in moved at six offsets around the release
       in both directions (24 cases), a reset 40 and 120 cycles into the search each followed by a
       whole calibration, and a state forced to DONE in pass 1. The RTL before the fix fails 19 of
       these checks, the fixed RTL none.
   * - A4
     - The pb3 track at the spare position was 24 fF of Metal3 tied to nothing.
     - low
     - The track is tied to the vss spines.
     - LVS and extraction of ``signoff/lecsam_array.toml`` (no floating net)
   * - A5
     - The bottom dummy row lay 37.6 um below row 0, so only row 3 had a plate neighbour.
     - low
     - Both dummy rows stand one tile pitch beyond rows 0 and 3.
     - ``array_linearity``
   * - A6
     - The trim bench drove pb and cal from ideal sources and put 30 fF ideal capacitors in place of
       the chopper.
     - low
     - cal, the strobe enable, the chopper and each polarity line come from a kit inverter, and the
       real chopper and comparator load the outputs.
     - ``trim`` bench at tt, slow and fast
   * - A7
     - The comparator and chopper benches stood in for the units and the output pair with ideal
       capacitors.
     - low
     - The 1.5 pF of sampled units and the 4.5 pF of output pair are kit MIM capacitors of the same
       area. The ideal capacitors left are named in the decks: 80 fF of estimated trim switches and
       output bus, and the 0.2 pF output load.
     - ``comparator`` and ``chopper`` benches
   * - A8
     - The README said that every bench simulates the extracted array, while the comparator and
       chopper benches hold no array.
     - low
     - The README's bench table says which blocks each bench holds.
     - Reading of the README
   * - A9
     - The whole circuit counts 689 MOS against a budget of 680.
     - low
     - None in the circuit. The nine over the budget are in the kit cells that load and drive the
       engine's bridges, which stand for the engine's own cells, and the budget's reason, the CPU
       time of CI, is tracked directly by the cost report. Listed as ``mos_budget``.
     - ``make mos-count``; the CPU report of ``.ci/run``
   * - A10
     - The offset bench read the output 2 ns into the strobe cycle, after the comparator's kick had
       moved the output pair by up to 0.4 mV at 1.2 V.
     - low
     - The offset bench reads the comparator's input at the instant of each strobe (design note on
       the offset bench's strobe kick).
     - ``offset_before_cal``
   * - A11
     - With the wider array switches and larger trim plates, the trim DNL at fast reached
       0.501 LSB, all in the step from code 15 to 16. The share gates of every bit came from NOR
       gates of one size, so bit 4's fell slowest and still conducted when its plates began to
       sample in the short non-overlap of the fast corner.
     - medium
     - The NOR gates of bits 3 and 4 are two and four times the minimum (design note on the trim
       MSB at fast). The DNL at fast is 0.049 LSB.
     - ``trim`` bench at tt, slow and fast (``trim_dnl``, ``trim_range``)
   * - A12
     - After the switch work the supply ripple bench gave 39.46 dB at slow against the 40 dB of
       ``supply_rejection``, at the 99 MHz tone (41.31 dB before). Hand runs with one block at a
       time on a quiet supply put about half of that output on the array's own vdd. The sn
       track, moved away from sp to cut their coupling, now runs beside the unit's vdd track in
       channel A, and the extraction couples sn 23.39 fF to vdd against 4.36 fF for sp. The sn
       spine also lies beside the phi1 spine (25.5 fF against 1.5 fF for sp).
     - medium
     - None kept. A vss shield between sn and vdd, vss spines beside sp and sn, and both
       together balance the extracted couplings, but the best gives 40.87 dB at slow and takes
       ``supply_balance`` to 59.65 dB. The rest of the path runs through the PMOS wells and the
       gating logic of the array (design note on the supply ripple bench). Listed as unmet.
     - ``supply_rejection`` and ``supply_balance``, now at tt, slow and fast in CI
   * - A13
     - The README quoted static_linearity and array_linearity as deviations from the ideal
       weights, but the benches first fit a least-squares gain.
     - low
     - The README states the reading; the gain error shows in the conversion gain.
     - Reading of the README

Review of the repaired array
----------------------------

The circuit with the repaired array (commit 295df54) was reviewed again with block runs of its
own. Each case below was worked through with those runs, and each fix is shown by the run or
test in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The codes bench fitted an output pole of 0.687 to 0.697 over the corners, not 0.75. The
       wider switches put about 30 fF of junction and overlap on each unit plate, so an output
       pair of 45 plates no longer held three times the units' charge. Pass 2's half-step
       pattern then strobed 0.56 to 0.58 step above its trial code instead of 0.497, and the
       residual bound grew to about 0.78 step.
     - medium
     - The unit value counts the switch capacitance on its plate (139 fF), and the output pair
       is 45 of those: plates of 28.9 um square, 6.26 pF a side, 38 % more plate (design note
       on the output pole). The engine and the trim plates are unchanged. Pass 2 strobes
       (1 - a)(1 + a + a^5) steps above its trial code, 0.497, 0.494 and 0.500 step at tt,
       slow and fast.
     - Own row ``output_pole`` (0.74 to 0.76, codes bench at tt, slow and fast): 0.7502,
       0.7520 and 0.7474 in ``signoff sim`` on commit 1e2aa9c
   * - R2
     - At ff, 1.32 V and 85 C the share gates of units 1 and 8 fell through 0.6 V at the instant
       phi1 rose through it, because 0.5 um NOR pull-downs discharged 12 um of share gate. The
       share and sampling switches of a unit were on together.
     - medium
     - The phi2b pull-downs of the unit's NOR gates (M10NA, M11NA) are 2 um. The polarity
       pull-downs stay at 0.5 um, since the polarity lines move only while phi2b holds the gates
       low (design note on the share gates at fast).
     - Own row ``share_gate_gap`` (at least 50 ps, switches bench at tt, slow and fast): 150.3,
       251.6 and 100.8 ps on commit 1e2aa9c, and -0.6 ps at fast on a copy with the 0.5 um
       pull-downs
   * - R3
     - With the measured pole, the offset bench's ramp bracketed totals only from about -9.3 to
       +13.5 mV, so a draw with a legal total of -12 mV would have stopped the run.
     - medium
     - The output pair starts 24 mV high, the ramp runs from code 31 to code 0 two codes a cycle
       and holds code 0, and the level at code 16 is fitted from nine idle shares after the
       ramp. The deck runs 34 cycles instead of 33 (design note on the offset bench's window).
     - ``tests/test_offset_reading.py`` (known totals of ±14.5, ±14.0, -9.3, 0, 2.3 and 13.5 mV
       at steps of 1.021 and 1.2 mV and poles of 0.69 to 0.76, and a total of 19 mV that must
       fail); ``offset_before_cal``
   * - R4
     - The switches bench read the share time constant over a window that opened after the
       share was over, so it divided noise by noise: -0.078 ns at tt with vcm 0.40 V and
       1.039 ns on a mismatch draw, against 0.185 ns at slow.
     - medium
     - The share is timed from the unit's own share gate rising through 0.6 V until its error
       falls to 1/e, from an error of at least 20 mV, and the reading fails below that or when
       the share does not settle (design note on the share time constant). The honest reading
       at slow with vcm 0.40 V is 0.591 ns, over the 0.5 ns budget, and is listed.
     - Own row ``share_time_constant`` (switches bench at slow with vcm 0.30, 0.35 and 0.40 V):
       0.282, 0.376 and 0.591 ns, and 0.181 ns at tt and 0.100 ns at fast with vcm 0.40 V;
       tests of the reading on known exponentials in ``tests/test_measure.py``
   * - R5
     - At slow with vcm 0.40 V the comparator bench took 4 wrong decisions with a delay of
       4097 ps against a strobe of about 4.1 ns.
     - low
     - Two causes (design note on the comparator at a common mode of 0.40 V). The sign-off step
       control lets ngspice take 0.3 ns steps while the latch regenerates, and the same deck with
       the step capped at 0.05 ns decided right in 3392 ps. The NOR latch's three 0.3 um PMOS in
       series took 1 ns of that, and its gates are now 1 um (pull-downs 0.5 um). The comparator
       and chopper benches cap their step at 0.05 ns, and the chopper's fine ramps span ±1.5 mV.
     - ``comparator_decisions`` at tt, slow and fast (1218, 2294 and 866 ps); the comparator at
       slow with vcm 0.40 V (0 wrong, 2835 ps) and 0.30 V (0 wrong, 2047 ps) in ``signoff sim
       benches/crossings.toml`` on commit b929efb; ``chopper_residue`` and
       ``comparator_offset_sigma``
   * - R6
     - The gain and cal benches built the DDS word in floating point, and the sine's zero at
       cycle 200 rounded to word 7 where the DDS gives 8. The model, which counts the DDS phase
       exactly, found it.
     - low
     - The benches count the DDS phase in whole steps of 2 pi / 200.
     - ``model_agreement``

Review of the calibration loop
------------------------------

The engine was run around the model's loop (the loop bench of the logic bench) and the cal
bench's blocks were measured on transistors. Each case below came from those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A comparator offset of +9 mV with a total of +1 mV ends with code1 = 15 and code2 = 0
       and leaves +2.5 mV. Pass 2 sees the total plus twice the comparator offset, which lies
       beyond the trim's range of about ±15 mV. The plan's grid of totals to ±14 mV and
       comparator offsets to ±9 mV needs about ±32 mV.
     - high
     - None yet. Both passes stay inside the range wherever the mixer's own offset plus the
       comparator's stays within it, and the worst residual found there is 0.698 mV. The grid
       needs a sixth trim bit or a comparator offset held to a few mV (design note on the trim
       range against the comparator offset). The 72 cases are listed misses of the loop bench
       and stand on the open list.
     - Loop bench, ``tests/cases/logic_listed_misses.txt``; ``cal_residual`` on every draw
   * - C2
     - Totals of +25 and +40 mV, beyond the bottom of the range, end at code 1 and not 0.
     - low
     - None yet. Passes at 0 and 0 cannot tell a null below half a step from one above it, and
       releasing 0 would cost up to a step inside the range (design note on the final code at
       the bottom of the range). The 6 cases are listed misses.
     - Loop bench
   * - C3
     - With the kit's cell models at zero delay, the synthesized netlist ran a cycle early and
       missed cal_mode changes 5 and 0.5 ns before the release edge.
     - low
     - The netlist runs with the cells' typical delays from an SDF that OpenSTA writes (design
       note on the gate-level clock race). The RTL was right.
     - Loop bench on the netlist (``logic_bench``)
   * - C4
     - The chopper's straight and crossed switches conduct together for about 0.6 ns at a swap,
       which moves the held pair by 1.2 to 3.6 mV.
     - low
     - None needed: 19 shares follow the swap before pass 2's first strobe, which leaves less
       than 0.02 mV of it. The cal bench measures the kick and the model carries it.
     - ``cal_nominal_codes`` and ``cal_nominal_agreement`` at tt, slow and fast
   * - C5
     - The weighting bench averaged its levels while the output pair was still settling from
       its state at release (64.8 mV at tt, 415 mV at fast), and read -0.300 mV at fast where a
       settling fit gives -0.023 mV.
     - medium
     - The reading fits the settling (design note on the weighting window). `make weighting`
       was not rerun, so its 40-draw record is from the old reading.
     - ``tests/test_weighting_reading.py``
