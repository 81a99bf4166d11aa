// Calibration loop around the model
`timescale 1ns/1ps

module lecsam_cal_loop_tb;

  localparam real PERIOD = 10.0;
  localparam real PHI1_DELAY = 0.4;
  localparam real PHI1_WIDTH = 4.0;
  localparam real CODE_READ = 4.0;
  localparam real SHARE_TIME = 6.0;
  localparam real OUTPUT_DELAY = 1.0;
  localparam int  WORD_PERIODS = 19;
  localparam int  WORD_CYCLES = 200;
  localparam int  READY_LIMIT = 300;
  localparam int  WAIT_LIMIT = 400;
  localparam int  LOAD_LIMIT = 4;
  localparam int  RESIDUAL_DELAY = 15;
  localparam real RESIDUAL_LIMIT = 2e-3;
  localparam real RESIDUAL_STRETCH = 1e-3;
  localparam real OFFSET_ROW = 14e-3;

  // Settling error allowed at a strobe, in steps (design note on the settling schedule)
  localparam real SETTLE_BOUND = 0.085;

  // Residual bounds of the final-code rule in steps, before settling and DNL
  localparam real RULE_BOUND = 0.75;
  localparam real RULE_BOUND_NO_OFFSET = 0.5;

  lecsam_model model ();

  logic       clk = 1'b0;
  logic       phi1 = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_mode = 1'b0;
  logic [4:0] trim_in = '0;
  logic       comp_q;
  logic [4:0] trim_n;
  logic       chop_n, comp_en_n, comp_rst_n, cal_n, force8_n, force7_n, ready_n;

  lecsam_cal dut (.*);

  // Cell delays of the synthesized netlist, so that flops on the gated clock do not race
  // those on clk as they would with zero delays
`ifdef GATE_LEVEL
  string delay_file;
  initial
    if ($value$plusargs("sdf=%s", delay_file)) $sdf_annotate(delay_file, dut);
    else $fatal(1, "lecsam_cal_loop_tb: a netlist run needs +sdf=FILE");
`endif

  wire [4:0] trim     = ~trim_n;
  wire       chop     = ~chop_n;
  wire       comp_en  = ~comp_en_n;
  wire       comp_rst = ~comp_rst_n;
  wire       cal      = ~cal_n;
  wire       force8   = ~force8_n;
  wire       force7   = ~force7_n;
  wire       ready    = ~ready_n;
  wire [11:0] outputs = {trim_n, chop_n, comp_en_n, comp_rst_n, cal_n, force8_n, force7_n, ready_n};

  // Checks
  int checks = 0;
  int failures = 0;
  int stretch_misses = 0;
  bit quiet = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // Clocks: phi1 follows clk by 0.4 ns and ends early
  always #(PERIOD / 2) clk = ~clk;

  realtime last_phi1_rise = -1.0;
  int clk_edges = 0;

  always @(posedge clk) begin
    clk_edges++;
    #(PHI1_DELAY);
    last_phi1_rise = $realtime;
    phi1 = 1'b1;
    #(PHI1_WIDTH) phi1 = 1'b0;
  end

  // Held output and its integral for the residual window
  realtime held_since = 0.0;
  real     held_level = 0.0;
  realtime window_start = 1.0e12;
  realtime window_stop = 1.0e12;
  real     window_area = 0.0;

  task automatic note_change();
    realtime from, to;
    from = held_since > window_start ? held_since : window_start;
    to = $realtime < window_stop ? $realtime : window_stop;
    if (to > from) window_area += held_level * (to - from);
    held_since = $realtime;
    held_level = model.differential();
  endtask

  // Share in phase 2 with the engine's trim code and word lines
  logic [4:0] cycle_codes [0:4];
  int  last_word = 8;

  always @(posedge clk) begin
    #(CODE_READ);
    for (int share = 0; share < 4; share++) cycle_codes[share] = cycle_codes[share + 1];
    cycle_codes[4] = trim;
    #(SHARE_TIME - CODE_READ);
    model.trim_code = trim;
    model.force8 = force8;
    model.force7 = force7;
    last_word = force8 ? 8 : force7 ? 7 : 0;
    model.step(model.dds_word(model.cycle, WORD_PERIODS, WORD_CYCLES));
    note_change();
  end

  // The chopper's swap kicks the pair
  always @(chop)
    if ($realtime > 0) begin
      model.kick(model.kick_chop);
      note_change();
    end

  // Comparator: strobed at phi1 with comp_en, decides through the chopper after its
  // regeneration time, keeps its previous state when that overruns the window, reset by comp_rst
  logic q_latch = 1'b0;
  logic q_upset = 1'b0;
  assign comp_q = q_latch ^ q_upset;

  int  strobes = 0;
  real strobe_levels [0:15];
  int  strobe_codes [0:15];
  int  strobe_words [0:15];
  logic strobe_chop [0:15];
  logic read_decisions [0:15];
  bit  reading = 1'b0;

  wire strobe = phi1 & comp_en;

  always @(posedge strobe) begin
    real delay;
    logic decided;
    logic [4:0] least;
    least = cycle_codes[0];
    for (int share = 1; share < 5; share++) if (cycle_codes[share] < least) least = cycle_codes[share];
    if (strobes < 16) begin
      strobe_levels[strobes] = model.differential();
      strobe_codes[strobes] = least;
      strobe_words[strobes] = last_word;
      strobe_chop[strobes] = chop;
    end
    strobes++;
    reading = 1'b1;
    decided = model.decision(chop);
    delay = 1e9 * model.decision_delay(chop);
    if (delay <= 1e9 * model.window) begin
      if (delay <= 0.0) q_latch = decided;
      else fork
        #(delay) q_latch = decided;
      join_none
    end
    model.kick(chop ? model.kick_strobe_1 : model.kick_strobe_0);
    note_change();
  end

  always @(posedge comp_rst) q_latch = 1'b0;

  // The engine reads the latch at the clk edge after the strobe
  always @(posedge clk)
    if (reading) begin
      if (strobes <= 16) read_decisions[strobes - 1] = comp_q;
      reading = 1'b0;
    end

  // Trim moves only with phi1 or reset, within a flop's delay
  int trim_moves_off_phi1 = 0;

  always @(trim)
    if (rst_n && $realtime > 0 && ($realtime < last_phi1_rise || $realtime > last_phi1_rise + OUTPUT_DELAY))
      trim_moves_off_phi1++;

  // Word alternation while searching
  int  alternation_errors = 0;
  bit  last_force8;

  always @(posedge clk) begin
    #(OUTPUT_DELAY);
    if (rst_n && cal && !comp_rst && (force8 == force7 || force8 == last_force8))
      alternation_errors++;
    last_force8 = force8;
  end

  // Settled levels under the calibration word at every code, after a share of word 8 and of
  // word 7, for the model as it stands
  real levels [7:8][0:31];

  task automatic settle_levels();
    for (int code = 0; code < 32; code++) begin
      model.start(0);
      model.trim_code = code;
      for (int share = 0; share < 120; share++) begin
        model.force8 = share % 2 == 0;
        model.force7 = share % 2 == 1;
        model.step(0);
        if (share >= 118) levels[model.force8 ? 8 : 7][code] = model.differential();
      end
    end
    model.force8 = 1'b0;
    model.force7 = 1'b0;
  endtask

  real level_shift = 0.0;

  function automatic real level(input int code);
    return 0.5 * (levels[8][code] + levels[7][code]) + level_shift;
  endfunction

  // Level at code 16 under word 8 alone, the state that reset holds
  task automatic reset_level(output real settled);
    model.start(0);
    model.trim_code = 16;
    model.force8 = 1'b1;
    for (int share = 0; share < 120; share++) model.step(0);
    model.force8 = 1'b0;
    settled = model.differential();
  endtask

  // Fractional code at which the mean level crosses v, beyond 0 and 31 by the end steps
  function automatic real null_code(input real v);
    int code;
    code = 0;
    while (code < 30 && level(code + 1) < v) code++;
    return code + (v - level(code)) / (level(code + 1) - level(code));
  endfunction

  // Largest DNL of the trim under the calibration word, in steps
  function automatic real trim_dnl();
    real mean, worst, error;
    mean = (level(31) - level(0)) / 31.0;
    worst = 0.0;
    for (int code = 0; code < 31; code++) begin
      error = (level(code + 1) - level(code)) / mean - 1.0;
      if (error < 0.0) error = -error;
      if (error > worst) worst = error;
    end
    return worst;
  endfunction

  // Result of one calibration
  int  cal_cycles, cal_strobes, cal_code1, cal_code2, cal_final, cal_failures;
  real cal_residual, cal_level16, cal_settle;
  bit  cal_ready;

  // Pass result from five trials as the engine searches: a trial keeps its bit when the
  // decision is low (pass 1) or high (pass 2); -1 when the trial codes do not follow
  function automatic int pass_result(input int first);
    int code, weight;
    bit clear;
    code = 16;
    for (int trial = 0; trial < 5; trial++) begin
      weight = 16 >> trial;
      if (strobe_codes[first + trial] != code) return -1;
      clear = strobe_chop[first + trial] ? !read_decisions[first + trial] : read_decisions[first + trial];
      if (clear) code -= weight;
      if (trial < 4) code += weight >> 1;
    end
    return code;
  endfunction

  // Largest settling error of the ten strobes against the settled levels, in steps. Pass 2
  // strobes judge a level half a step above their trial code, below code 31.
  function automatic real settle_error(input real pole);
    real worst, target, step, error, pattern;
    int  code;
    worst = 0.0;
    pattern = (1.0 - pole) * (1.0 + pole + pole ** 5);
    for (int index = 0; index < 10 && index < strobes; index++) begin
      code = strobe_codes[index];
      target = levels[strobe_words[index] == 7 ? 7 : 8][code] + level_shift;
      step = code < 31 ? levels[8][code + 1] - levels[8][code] : levels[8][31] - levels[8][30];
      if (strobe_chop[index] && code < 31) target += pattern * step;
      error = (strobe_levels[index] - target) / step;
      if (error < 0.0) error = -error;
      if (error > worst) worst = error;
    end
    return worst;
  endfunction

  // Reset with the clocks running, the model held in the reset state
  task automatic apply_reset();
    rst_n = 1'b0;
    q_upset = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    check(cal && trim == 16 && !chop && !comp_en && comp_rst && !ready && force8 && !force7,
          "reset values");
  endtask

  // Release at mid cycle, then count rising clk edges until ready
  task automatic release_and_wait(input real release_level);
    @(posedge clk);
    #3;
    model.hold(release_level);
    note_change();
    strobes = 0;
    alternation_errors = 0;
    trim_moves_off_phi1 = 0;
    rst_n = 1'b1;
    cal_cycles = 0;
    while (!ready && cal_cycles < WAIT_LIMIT) begin
      @(posedge clk);
      #(OUTPUT_DELAY);
      cal_cycles++;
    end
    cal_ready = ready;
  endtask

  // One calibration from a reset; the model holds the offsets and the comparator
  task automatic calibrate(input real release_level);
    int         failures_before, strobes_at_ready;
    logic [11:0] outputs_at_ready;
    failures_before = failures;
    apply_reset();
    release_and_wait(release_level);
    cal_strobes = strobes;
    if (!cal_ready) begin
      check(1'b0, $sformatf("ready within %0d cycles", WAIT_LIMIT));
      cal_failures = failures - failures_before;
      return;
    end

    // residual window: two word periods, from 15 cycles after the edge that raised ready
    window_area = 0.0;
    window_start = $realtime - OUTPUT_DELAY + (1 + RESIDUAL_DELAY) * PERIOD;
    window_stop = window_start + 2.0 * WORD_CYCLES / WORD_PERIODS * PERIOD;

    check(cal_cycles <= READY_LIMIT, $sformatf("ready after %0d cycles", cal_cycles));
    check(strobes == 10, $sformatf("%0d strobes, not ten", strobes));
    check(alternation_errors == 0, "8/7 alternation while searching");
    check(trim_moves_off_phi1 == 0, "trim moves only after phi1 rises");
    check(!cal && !chop && !comp_en && comp_rst && !force8 && !force7,
          "released outputs");

    cal_code1 = strobes >= 5 ? pass_result(0) : -1;
    cal_code2 = strobes >= 10 ? pass_result(5) : -1;
    check(cal_code1 >= 0 && cal_code2 >= 0, "trial codes follow the search");
    cal_level16 = strobe_levels[0];

    // the released code must follow the final-code rule and hold while q moves
    @(posedge clk);
    #(CODE_READ);
    cal_final = trim;
    if (cal_code1 >= 0 && cal_code2 >= 0)
      check(cal_final == ((cal_code1 + cal_code2 + 2) >> 1 > 31 ? 31 : (cal_code1 + cal_code2 + 2) >> 1),
            $sformatf("final code %0d from passes %0d and %0d", cal_final, cal_code1, cal_code2));
    outputs_at_ready = outputs;
    strobes_at_ready = strobes;
    for (int cycle = 0; cycle < 10; cycle++) begin
      @(posedge clk);
      q_upset = ~q_upset;
    end
    #1;
    q_upset = 1'b0;
    check(outputs == outputs_at_ready && strobes == strobes_at_ready,
          "outputs and strobes hold after ready while q moves");

    // residual
    #(window_stop - $realtime + 1.0);
    note_change();
    cal_residual = window_area / (window_stop - window_start);
    window_start = 1.0e12;
    window_stop = 1.0e12;
    cal_failures = failures - failures_before;
  endtask

  // Offsets of one case: the total that pass 1 sees (level at code 16 less the straight
  // threshold) and the comparator's own offset, which the chopper turns round; residue is
  // what the chopper leaves of it
  real base_fixed_offset;

  task automatic set_offsets(input real total, input real offset, input real residue);
    model.comparator_offset = 0.0;
    model.threshold_0 = offset + residue;
    model.threshold_1 = -offset + residue;
    level_shift = 0.0;
    level_shift = total + model.threshold_0 - level(16);
    model.fixed_offset = base_fixed_offset + level_shift;
  endtask

  // Worst figures
  real worst_residual = 0.0;
  real worst_rule_residual = 0.0;
  real worst_settle = 0.0;
  real worst_code_error = 0.0;
  int  worst_cycles = 0;
  int  calibrations = 0;

  // One case of the sweep and its checks
  task automatic run_case(input real total, input real offset, input real residue,
                          input real release_steps, input real pole, input real dnl, input bit ideal);
    real center, target, straight, swapped, bound, error, magnitude, step;
    bit  reachable, in_rule;
    string tag;

    set_offsets(total, offset, residue);
    step = (level(31) - level(0)) / 31.0;
    tag = $sformatf("pole %0.4f total %+0.3f mV offset %+0.3f mV residue %+0.3f mV", pole,
                    1e3 * total, 1e3 * offset, 1e3 * residue);

    calibrate(level(16) + release_steps * step);
    calibrations++;
    if (!cal_ready) return;
    cal_settle = settle_error(pole);
    if (cal_cycles > worst_cycles) worst_cycles = cal_cycles;

    // codes at which the mean level meets the chopper's centre and each pass's threshold
    center = null_code(residue);
    straight = null_code(model.threshold_0);
    swapped = null_code(model.threshold_1) - 0.5;
    reachable = center >= 0.0 && center <= 31.0;
    in_rule = straight >= 0.0 && straight < 31.0 && swapped >= 0.0 && swapped < 30.0;

    if (ideal) begin
      if (cal_settle > worst_settle) worst_settle = cal_settle;
      check(cal_settle <= SETTLE_BOUND + 0.01,
            $sformatf("%s: settling %0.4f step at a strobe", tag, cal_settle));
    end

    if (in_rule) begin
      bound = (offset == 0.0 ? RULE_BOUND_NO_OFFSET : RULE_BOUND) + SETTLE_BOUND + dnl;
      error = cal_final - center;
      if (error < 0.0) error = -error;
      if (error > worst_code_error) worst_code_error = error;
      magnitude = cal_residual - residue;
      if (magnitude < 0.0) magnitude = -magnitude;
      if (magnitude > worst_rule_residual) worst_rule_residual = magnitude;
      check(error <= bound, $sformatf("%s: final code %0d lies %0.3f codes from the null at %0.3f",
                                      tag, cal_final, error, center));
    end

    if (reachable && total <= OFFSET_ROW + 1e-9 && total >= -OFFSET_ROW - 1e-9) begin
      magnitude = cal_residual - residue;
      if (magnitude < 0.0) magnitude = -magnitude;
      if (magnitude > worst_residual) worst_residual = magnitude;
      check(magnitude <= RESIDUAL_LIMIT, $sformatf("%s: residual %+0.3f mV (codes %0d %0d, final %0d, null %0.2f)",
                                                   tag, 1e3 * cal_residual, cal_code1, cal_code2, cal_final, center));
      if (magnitude > RESIDUAL_STRETCH) stretch_misses++;
    end

    if (straight < 0.0 && swapped < 0.0 || straight > 31.0 && swapped > 31.0) begin
      target = straight < 0.0 ? 0 : 31;
      check(cal_code1 == target && cal_code2 == target && cal_final == target,
            $sformatf("%s: beyond the trim's range, codes %0d %0d final %0d", tag, cal_code1, cal_code2, cal_final));
    end
    if (!quiet)
      $display("  %s: %0d cycles, codes %0d %0d, final %0d, null %0.2f, residual %+0.4f mV",
               tag, cal_cycles, cal_code1, cal_code2, cal_final, center, 1e3 * cal_residual);
  endtask

  // Pole of the output pair: the pair takes the rest of the node
  task automatic set_pole(input real pole);
    real shared_p, shared_n;
    shared_p = 0.0;
    shared_n = 0.0;
    for (int unit = 1; unit <= model.UNITS; unit++) begin
      shared_p += model.unit_p[unit];
      shared_n += model.unit_n[unit];
    end
    for (int bit_index = 0; bit_index < model.TRIM_BITS; bit_index++) begin
      shared_p += model.trim_a[bit_index];
      shared_n += model.trim_a[bit_index];
    end
    model.pair_p = pole / (1.0 - pole) * shared_p - model.load_p;
    model.pair_n = pole / (1.0 - pole) * shared_n - model.load_n;
  endtask

  // Load mode: trim_in at release
  task automatic run_load(input logic [4:0] value);
    cal_mode = 1'b1;
    trim_in = value;
    apply_reset();
    release_and_wait(level(16));
    check(cal_ready && cal_cycles <= LOAD_LIMIT, $sformatf("load %0d: ready after %0d cycles", value, cal_cycles));
    @(posedge phi1);
    #(OUTPUT_DELAY);
    check(trim == value, $sformatf("load %0d: trim %0d", value, trim));
    check(!cal && !chop && !comp_en && comp_rst && !force8 && !force7 && ready && strobes == 0,
          $sformatf("load %0d: released outputs", value));
    check(trim_moves_off_phi1 == 0, $sformatf("load %0d: trim only after phi1", value));
    cal_mode = 1'b0;
  endtask

  // cal_mode and trim_in moving at an offset from the edge at which the synchronised reset
  // rises; the engine must act on the values held at that edge
  task automatic run_mode_change(input bit mode_before, input real offset, input bit change_code);
    logic [4:0] code_before, code_after, code_held;
    bit mode_held;
    int start;
    string tag;

    code_before = 5'd9;
    code_after = change_code ? 5'd22 : code_before;
    tag = $sformatf("cal_mode %0d to %0d at %+0.1f ns%s", mode_before, !mode_before, offset,
                    change_code ? " with trim_in" : "");
    cal_mode = mode_before;
    trim_in = code_before;
    apply_reset();
    @(posedge clk);
    #3;
    model.hold(level(16));
    note_change();
    strobes = 0;
    rst_n = 1'b1;
    start = clk_edges;
    @(posedge clk);
    if (offset < 0.0) begin
      #(PERIOD + offset);
      cal_mode = !mode_before;
      trim_in = code_after;
      @(posedge clk);
    end else begin
      @(posedge clk);
      #(offset);
      cal_mode = !mode_before;
      trim_in = code_after;
    end
    mode_held = offset < 0.0 ? !mode_before : mode_before;
    code_held = offset < 0.0 ? code_after : code_before;
    while (!ready && clk_edges - start < WAIT_LIMIT) begin
      @(posedge clk);
      #(OUTPUT_DELAY);
    end
    if (mode_held) begin
      check(ready && clk_edges - start <= LOAD_LIMIT, {tag, " loads within 4 cycles"});
      @(posedge phi1);
      #(OUTPUT_DELAY);
      check(trim == code_held, {tag, $sformatf(" loads %0d, trim %0d", code_held, trim)});
    end else begin
      check(ready && clk_edges - start <= READY_LIMIT && strobes == 10, {tag, " calibrates"});
    end
    check(!cal && !chop && !comp_en && comp_rst && !force8 && !force7 && ready,
          {tag, " released outputs"});
    cal_mode = 1'b0;
  endtask

  // Reset in the middle of a search, then a whole calibration must follow
  task automatic run_interrupted(input int cycles_in, input bit second_pass, input real pole, input real dnl);
    apply_reset();
    @(posedge clk);
    #3;
    strobes = 0;
    rst_n = 1'b1;
    repeat (cycles_in) @(posedge clk);
    #1;
    check(!comp_rst && cal && !ready && chop == second_pass,
          $sformatf("searching in pass %0d, %0d cycles after release", second_pass + 1, cycles_in));
    run_case(-3.4e-3, 1.2e-3, 0.0, 0.0, pole, dnl, 1'b1);
  endtask

  // Figures of the comparator step: thresholds, regeneration and kicks as on transistors
  task automatic run_comparator_cases(input real pole, input real dnl);
    model.decision_1mv = 1.2e-9;
    model.decision_tau = 0.2e-9;
    model.window = 9.6e-9;
    model.kick_strobe_0 = 0.4e-3;
    model.kick_strobe_1 = -0.4e-3;
    model.kick_chop = 2.4e-3;
    for (int index = 0; index < 9; index++)
      run_case(-12e-3 + 3e-3 * index, 1.1e-3 * (index % 3 - 1), 0.05e-3, 0.0, pole, dnl, 1'b0);
    model.decision_1mv = 0.0;
    model.decision_tau = 0.0;
    model.window = 1.0;
    model.kick_strobe_0 = 0.0;
    model.kick_strobe_1 = 0.0;
    model.kick_chop = 0.0;
  endtask

  // A state upset into DONE during the search must end in a release (RTL only: the state is
  // internal)
  task automatic run_upset();
`ifndef GATE_LEVEL
    apply_reset();
    rst_n = 1'b1;
    repeat (40) @(posedge clk);
    #1 force dut.state = dut.DONE;
    @(negedge clk) release dut.state;
    repeat (4) @(posedge clk);
    #1;
    check(ready && !cal, "upset into DONE releases the mixer");
`endif
  endtask

  // Offsets of the sweep (V)
  localparam int  TOTAL_STEPS = 56;
  real comparator_offsets [9] = '{-9e-3, -4.4e-3, -1.37e-3, -0.31e-3, 0.0, 0.62e-3, 2.42e-3, 5.1e-3, 9e-3};
  real mode_offsets [6] = '{-5.0, -0.5, 0.2, 1.0, 5.0, 10.2};
  string corners [3] = '{"tt", "slow", "fast"};

  string parameter_file, pole_file, calibrate_file, output_file;
  real   poles [3];
  int    out;

  // Settings of the model's records, which do not bear on a run with the inputs at vcm
  function automatic bit record_setting(input string key);
    string names [16] = '{"mode", "cycles", "window", "draws", "phases", "seed", "unit_sigma",
                          "pair_sigma", "word_periods", "word_cycles", "frequency", "sampling_gain",
                          "sampling_phase", "harmonic_frequency", "harmonic_sampling_gain",
                          "harmonic_sampling_phase"};
    foreach (names[index]) if (key == names[index]) return 1'b1;
    return 1'b0;
  endfunction

  // One calibration with the parameters as given, written as "name = value" lines
  task automatic run_one();
    real release_level;
    if (model.release_given) release_level = model.release_level;
    else reset_level(release_level);
    model.start(0);
    calibrate(release_level);
    if (!cal_ready) $fatal(1, "lecsam_cal_loop_tb: ready did not rise within %0d cycles", WAIT_LIMIT);
    out = $fopen(output_file, "w");
    if (out == 0) $fatal(1, "lecsam_cal_loop_tb: cannot write %s", output_file);
    $fdisplay(out, "cycles = %0d", cal_cycles);
    $fdisplay(out, "code1 = %0d", cal_code1);
    $fdisplay(out, "code2 = %0d", cal_code2);
    $fdisplay(out, "final_code = %0d", cal_final);
    $fdisplay(out, "residual_mv = %.6f", 1e3 * cal_residual);
    $fdisplay(out, "level16_mv = %.6f", 1e3 * cal_level16);
    $fdisplay(out, "failures = %0d", cal_failures);
    $fclose(out);
  endtask

  initial begin
    for (int share = 0; share < 5; share++) cycle_codes[share] = 16;
    model.input_amplitude = 0.0;

    // one calibration for run_cal_loop
    if ($value$plusargs("calibrate=%s", calibrate_file)) begin
      if (!$value$plusargs("output=%s", output_file)) $fatal(1, "lecsam_cal_loop_tb: give +output=FILE");
      model.read_parameters(calibrate_file);
      for (int index = 0; index < model.other_names.size(); index++)
        if (!record_setting(model.other_names[index]))
          $fatal(1, "lecsam_cal_loop_tb: unknown parameter %s", model.other_names[index]);
      model.input_amplitude = 0.0;
      quiet = 1'b1;
      run_one();
      $finish(0);
    end

    // self-checking loop
    if (!$value$plusargs("parameters=%s", parameter_file) || !$value$plusargs("poles=%s", pole_file))
      $fatal(1, "lecsam_cal_loop_tb: give +parameters=FILE and +poles=FILE, or +calibrate=FILE and +output=FILE");
    model.read_parameters(parameter_file);
    model.read_parameters(pole_file);
    for (int index = 0; index < model.other_names.size(); index++) begin
      int corner;
      corner = -1;
      foreach (corners[c]) if (model.other_names[index] == {"pole_", corners[c]}) corner = c;
      if (corner < 0) $fatal(1, "lecsam_cal_loop_tb: unknown parameter %s", model.other_names[index]);
      poles[corner] = model.other_values[index];
    end
    model.input_amplitude = 0.0;
    base_fixed_offset = model.fixed_offset;
    quiet = $test$plusargs("quiet");

    foreach (corners[c]) begin
      real dnl, step;
      if (poles[c] <= 0.0 || poles[c] >= 1.0) $fatal(1, "lecsam_cal_loop_tb: no pole for %s", corners[c]);
      set_pole(poles[c]);
      model.fixed_offset = base_fixed_offset;
      level_shift = 0.0;
      settle_levels();
      dnl = trim_dnl();
      step = (level(31) - level(0)) / 31.0;
      $display("pole %0.4f (%s): trim step %0.4f mV, DNL %0.3f step, code 16 at %+0.3f mV",
               poles[c], corners[c], 1e3 * step, dnl, 1e3 * level(16));

      // totals across the offset row at every comparator offset, starting far off either way
      $display("sweeping totals from -14 to +14 mV at %0d comparator offsets", $size(comparator_offsets));
      foreach (comparator_offsets[o])
        for (int index = 0; index <= TOTAL_STEPS; index++)
          run_case(-OFFSET_ROW + 2.0 * OFFSET_ROW * index / TOTAL_STEPS, comparator_offsets[o],
                   (o % 3 - 1) * 0.09e-3, (index % 3 - 1) * 120.0, poles[c], dnl, 1'b1);

      // output at code 16 just either side of its null with no comparator offset
      run_case(0.05 * step, 0.0, 0.0, 0.0, poles[c], dnl, 1'b1);
      check(cal_final == 16, $sformatf("a total of +0.05 step ends at code 16, not %0d", cal_final));
      run_case(-0.05 * step, 0.0, 0.0, 0.0, poles[c], dnl, 1'b1);
      check(cal_final == 16, $sformatf("a total of -0.05 step ends at code 16, not %0d", cal_final));

      // totals beyond the trim's range
      $display("totals beyond the trim's range");
      run_case(25e-3, 0.0, 0.0, 0.0, poles[c], dnl, 1'b1);
      run_case(-25e-3, 0.0, 0.0, 0.0, poles[c], dnl, 1'b1);
      run_case(40e-3, 3e-3, 0.0, 120.0, poles[c], dnl, 1'b1);
      run_case(-40e-3, -3e-3, 0.0, -120.0, poles[c], dnl, 1'b1);

      $display("comparator with regeneration, window and kicks");
      run_comparator_cases(poles[c], dnl);

      $display("reset in the middle of each pass");
      run_interrupted(40, 1'b0, poles[c], dnl);
      run_interrupted(120, 1'b1, poles[c], dnl);
    end

    $display("loading trim_in with cal_mode high");
    run_load(5'd5);
    run_load(5'd27);

    $display("moving cal_mode and trim_in around the release");
    foreach (mode_offsets[index]) begin
      run_mode_change(1'b0, mode_offsets[index], 1'b0);
      run_mode_change(1'b1, mode_offsets[index], 1'b0);
      run_mode_change(1'b0, mode_offsets[index], 1'b1);
      run_mode_change(1'b1, mode_offsets[index], 1'b1);
    end
    run_interrupted(60, 1'b0, poles[0], 0.05);

    run_upset();

    $display("calibrations = %0d", calibrations);
    $display("worst_cycles = %0d", worst_cycles);
    $display("worst_residual_mv = %.4f", 1e3 * worst_residual);
    $display("worst_rule_residual_mv = %.4f", 1e3 * worst_rule_residual);
    $display("worst_code_error = %.4f", worst_code_error);
    $display("worst_settling_step = %.4f", worst_settle);
    $display("stretch_misses = %0d", stretch_misses);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
