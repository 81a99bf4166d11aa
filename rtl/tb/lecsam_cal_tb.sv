// Calibration engine testbench
`timescale 1ns/1ps

module lecsam_cal_tb;

  localparam real PERIOD      = 10.0;
  localparam real PHI1_DELAY  = 0.4;
  localparam real PHI1_WIDTH  = 4.0;
  localparam real SHARE_RATIO = 0.75;

  // Settling error allowed at a strobe (0.08 step) plus the half-step
  // pattern's own error (0.003 step)
  localparam real SETTLE_BOUND = 0.085;

  // Residual bounds in steps: 0.75 for any comparator offset, 0.5 without one
  localparam real RESIDUAL_BOUND      = 0.75 + SETTLE_BOUND;
  localparam real RESIDUAL_BOUND_ZERO = 0.5 + SETTLE_BOUND;

  logic       clk = 1'b0;
  logic       phi1 = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_mode = 1'b0;
  logic [4:0] trim_in = '0;
  logic       comp_q = 1'b0;
  logic [4:0] trim_n;
  logic       chop_n, comp_en_n, comp_rst_n, cal_n, force8_n, force7_n, ready_n;

  lecsam_cal dut (.*);

  wire [4:0] trim     = ~trim_n;
  wire       chop     = ~chop_n;
  wire       comp_en  = ~comp_en_n;
  wire       comp_rst = ~comp_rst_n;
  wire       cal      = ~cal_n;
  wire       force8   = ~force8_n;
  wire       force7   = ~force7_n;
  wire       ready    = ~ready_n;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // Clocks: phi1 follows clk by 0.4 ns and ends early
  always #(PERIOD / 2) clk = ~clk;

  realtime last_phi1_rise = -1.0;

  always @(posedge clk) begin
    #(PHI1_DELAY);
    last_phi1_rise = $realtime;
    phi1 = 1'b1;
    #(PHI1_WIDTH) phi1 = 1'b0;
  end

  // Mixer output in trim steps: V = Vm + (code - 16), one share a cycle
  real mixer_offset = 0.0;
  real comp_offset  = 0.0;
  real out_level    = 0.0;

  always @(negedge clk)
    out_level = SHARE_RATIO * out_level
              + (1.0 - SHARE_RATIO) * (mixer_offset + real'(trim) - 16.0);

  // Comparator: strobed in phi1, offset reversed by the chopper, latch held
  // until reset
  int  strobes = 0;
  real worst_settle = 0.0;

  always @(posedge phi1)
    if (comp_en) begin
      strobes++;
      check_settling();
      if (chop) comp_q <= (-out_level + comp_offset) > 0.0;
      else      comp_q <= ( out_level + comp_offset) > 0.0;
    end

  always @(posedge comp_rst) comp_q <= 1'b0;

  // Level a strobe should see: the trial code, half a step up in pass 2
  task automatic check_settling();
    real target, error;
    target = mixer_offset + real'(dut.code) - 16.0;
    if (dut.pass2 && dut.code != 5'd31) target += 0.5;
    error = out_level - target;
    if (error < 0.0) error = -error;
    if (error > worst_settle) worst_settle = error;
    if (error > SETTLE_BOUND)
      check(1'b0, $sformatf("settling at strobe %0d: %0.4f step off", strobes, error));
  endtask

  // Trim moves only with phi1 or reset
  int trim_moves_off_phi1 = 0;

  always @(trim)
    if (rst_n && $realtime > 0 && $realtime != last_phi1_rise)
      trim_moves_off_phi1++;

  // Word alternation during calibration
  int  alternation_errors = 0;
  bit  last_force8;

  always @(posedge clk) begin
    #0.1;
    if (rst_n && cal && !comp_rst) begin
      if (force8 == force7 || force8 == last_force8)
        alternation_errors++;
    end
    last_force8 = force8;
  end

  // Engine clock edges after release
  int gated_edges = 0;
  always @(posedge dut.gclk) gated_edges++;

  // Any clk edge after the synchronised release that the engine misses while ready is low
  int stalled_edges = 0;
  int edges_before_clk;
  int clk_edges = 0;

  always @(posedge clk) clk_edges++;

  always @(posedge clk) begin
    edges_before_clk = gated_edges;
    #0.1;
    if (rst_n && dut.rst_sync_n && !ready && gated_edges == edges_before_clk)
      stalled_edges++;
  end

  // Pass results: highest code whose level keeps the bit, 0 when none
  function automatic int pass1_code(real vm, real vc);
    int code = 0;
    for (int c = 0; c < 32; c++)
      if (vm + real'(c) - 16.0 + vc <= 0.0) code = c;
    return code;
  endfunction

  function automatic int pass2_code(real vm, real vc);
    int code = 0;
    for (int c = 0; c < 32; c++)
      if (vm + real'(c) - 16.0 + (c < 31 ? 0.5 : 0.0) < vc) code = c;
    return code;
  endfunction

  // Edges from release to ready, from the engine's schedule
  function automatic int schedule_cycles();
    return 3 + dut.FIRST_SHARES
         + dut.PASS1_SHARES_8 + dut.PASS1_SHARES_4 + dut.PASS1_SHARES_2 + dut.PASS1_SHARES_1
         + dut.PASS2_SHARES_16
         + dut.PASS2_SHARES_8 + dut.PASS2_SHARES_4 + dut.PASS2_SHARES_2 + dut.PASS2_SHARES_1
         + 2 * 9;
  endfunction

  task automatic apply_reset();
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    check(cal && trim == 16 && !chop && !comp_en && comp_rst && !ready && force8 && !force7,
          "reset values");
  endtask

  // Release at mid cycle and count rising edges to ready
  task automatic release_and_wait(output int cycles);
    @(posedge clk);
    #3 rst_n = 1'b1;
    cycles = 0;
    while (!ready && cycles < 400) begin
      @(posedge clk);
      cycles++;
      #0.5;
    end
  endtask

  real worst_residual = 0.0;
  real worst_residual_zero = 0.0;
  int  calibrations = 0;

  // One calibration; offsets and the release state in trim steps
  task automatic run_calibration(real vm, real vc, real release_error, bit verbose);
    int  cycles, edges_at_ready, strobes_at_start;
    int  low1, high1, low2, high2, final_code;
    real residual, magnitude;
    bit  in_range;
    string tag;

    tag = $sformatf("vm=%0.3f vc=%0.3f", vm, vc);
    if (verbose) $display("calibrating with %s, release %0.1f step off", tag, release_error);
    mixer_offset = vm;
    comp_offset  = vc;
    cal_mode     = 1'b0;
    trim_in      = 5'd3;
    alternation_errors = 0;
    trim_moves_off_phi1 = 0;
    apply_reset();
    out_level = vm + release_error;
    strobes_at_start = strobes;

    release_and_wait(cycles);
    edges_at_ready = gated_edges;
    calibrations++;

    // accept either code where the threshold lies within the settling bound
    low1  = pass1_code(vm, vc - SETTLE_BOUND);
    high1 = pass1_code(vm, vc + SETTLE_BOUND);
    low2  = pass2_code(vm, vc - SETTLE_BOUND);
    high2 = pass2_code(vm, vc + SETTLE_BOUND);

    repeat (2) @(posedge clk);
    #1;
    final_code = trim;
    residual   = vm + real'(final_code) - 16.0;
    magnitude  = residual < 0.0 ? -residual : residual;
    in_range   = dut.code1 != 0 && dut.code1 != 31 && high2 != 0 && low2 != 31;

    if (verbose)
      $display("  ready after %0d cycles, code1=%0d code2=%0d final=%0d, residual %0.3f step",
               cycles, dut.code1, high2 == low2 ? high2 : -1, final_code, residual);

    check(cycles == schedule_cycles(), {tag, " ready cycle"});
    check(strobes - strobes_at_start == 10, {tag, " ten strobes"});
    check(dut.code1 >= high1 && dut.code1 <= low1 || dut.code1 >= low1 && dut.code1 <= high1,
          {tag, " code1"});
    check(final_code == ((dut.code1 + low2 + 2) >> 1 > 31 ? 31 : (dut.code1 + low2 + 2) >> 1)
          || final_code == ((dut.code1 + high2 + 2) >> 1 > 31 ? 31 : (dut.code1 + high2 + 2) >> 1),
          {tag, " final code"});
    if (in_range) begin
      if (magnitude > worst_residual) worst_residual = magnitude;
      check(magnitude <= RESIDUAL_BOUND, {tag, $sformatf(" residual %0.3f step", residual)});
      if (vc == 0.0) begin
        if (magnitude > worst_residual_zero) worst_residual_zero = magnitude;
        check(magnitude <= RESIDUAL_BOUND_ZERO,
              {tag, $sformatf(" residual %0.3f step without comparator offset", residual)});
      end
    end
    check(!cal && !chop && !comp_en && comp_rst && !force8 && !force7 && ready,
          {tag, " released outputs"});
    check(alternation_errors == 0, {tag, " 8/7 alternation"});
    check(trim_moves_off_phi1 == 0, {tag, " trim only on phi1"});

    repeat (10) @(posedge clk);
    check(gated_edges == edges_at_ready, {tag, " engine clock stopped"});
    check(strobes - strobes_at_start == 10, {tag, " no strobe after release"});
  endtask

  task automatic run_load(logic [4:0] value);
    int cycles;
    string tag;

    tag = $sformatf("load %0d", value);
    $display("loading trim code %0d", value);
    cal_mode = 1'b1;
    trim_in  = value;
    trim_moves_off_phi1 = 0;
    apply_reset();
    release_and_wait(cycles);
    $display("  ready after %0d cycles", cycles);
    check(cycles <= 4, {tag, " ready within 4 cycles"});
    @(posedge phi1);
    #0.1;
    check(trim == value, {tag, " trim"});
    check(!cal && !chop && !comp_en && comp_rst && !force8 && !force7 && ready,
          {tag, " released outputs"});
    check(trim_moves_off_phi1 == 0, {tag, " trim only on phi1"});
  endtask

  // Release with cal_mode or trim_in moving at an offset from the edge at which the
  // synchronised reset rises; the engine must act on the values held at that edge
  task automatic run_mode_change(bit mode_before, real offset, bit change_code);
    int cycles, edges_at_ready, edges_at_release;
    bit mode_held;
    logic [4:0] code_before, code_after, code_held;
    string tag;

    code_before = 5'd9;
    code_after  = change_code ? 5'd22 : code_before;
    tag = $sformatf("cal_mode %0d to %0d at %0.1f ns%s", mode_before, !mode_before, offset,
                    change_code ? " with trim_in" : "");
    mixer_offset = 1.3;
    comp_offset  = -0.4;
    cal_mode     = mode_before;
    trim_in      = code_before;
    stalled_edges = 0;
    apply_reset();
    out_level = mixer_offset;

    // release at mid cycle; the synchronised reset rises at the second edge after it
    @(posedge clk);
    #3 rst_n = 1'b1;
    edges_at_release = clk_edges;
    @(posedge clk);
    if (offset < 0.0) begin
      #(PERIOD + offset);
      cal_mode = !mode_before;
      trim_in  = code_after;
      @(posedge clk);
    end else begin
      @(posedge clk);
      #(offset);
      cal_mode = !mode_before;
      trim_in  = code_after;
    end
    mode_held = offset < 0.0 ? !mode_before : mode_before;
    code_held = offset < 0.0 ? code_after : code_before;

    while (!ready && clk_edges - edges_at_release < 400) begin
      @(posedge clk);
      #0.5;
    end
    cycles = clk_edges - edges_at_release;
    edges_at_ready = gated_edges;
    if (mode_held) begin
      check(cycles <= 4, {tag, " load ready within 4 cycles"});
      @(posedge phi1);
      #0.1;
      check(trim == code_held, {tag, $sformatf(" loads %0d", code_held)});
    end else begin
      check(cycles == schedule_cycles(), {tag, " calibrates"});
    end
    check(stalled_edges == 0, {tag, " engine clock runs until ready"});
    check(!cal && !chop && !comp_en && comp_rst && !force8 && !force7 && ready,
          {tag, " released outputs"});
    repeat (4) @(posedge clk);
    check(gated_edges == edges_at_ready, {tag, " engine clock stopped after ready"});
  endtask

  int  reset_cycles[2] = '{40, 120};
  real mode_offsets[6] = '{-5.0, -0.5, 0.2, 1.0, 5.0, 10.2};

  real sweep_offsets[7] = '{-3.62, -0.5, -0.23, 0.0, 0.31, 0.5, 2.77};

  initial begin
    $display("schedule: %0d cycles from release to ready", schedule_cycles());

    // Output at code 16 just above zero: the code must go to 16, not 15
    run_calibration(0.05, 0.0, 0.0, 1'b1);
    check(trim == 16, "vm=0.05 vc=0 ends at code 16");
    run_calibration(-0.05, 0.0, 0.0, 1'b1);
    check(trim == 16, "vm=-0.05 vc=0 ends at code 16");

    // Fractional offsets of both signs, release state up to 120 steps off either way
    run_calibration(2.3, 0.4, 6.0, 1'b1);
    run_calibration(-2.3, -0.4, -6.0, 1'b1);
    run_calibration(4.71, -3.35, -120.0, 1'b1);
    run_calibration(-4.71, 3.35, 120.0, 1'b1);
    run_calibration(12.45, 1.6, 120.0, 1'b1);
    run_calibration(-13.55, -1.6, -120.0, 1'b1);
    run_calibration(0.45, 0.5, 0.0, 1'b1);
    run_calibration(-0.45, -0.5, 0.0, 1'b1);

    // Offsets beyond the trim range
    run_calibration(20.0, 1.0, 0.0, 1'b1);
    run_calibration(-20.0, -1.0, 0.0, 1'b1);

    // Sweep the mixer offset across the trim range at several comparator offsets
    $display("sweeping the mixer offset from -14.9 to +14.9 step");
    foreach (sweep_offsets[index])
      for (int step = 0; step <= 80; step++)
        run_calibration(-14.9 + 0.3725 * step, sweep_offsets[index],
                        (step % 3 - 1) * 120.0, 1'b0);
    $display("worst residual %0.3f step, %0.3f step without comparator offset",
             worst_residual, worst_residual_zero);
    $display("worst settling error at a strobe %0.4f step", worst_settle);

    // The sweep must reach past the half step that one pass can leave
    check(worst_residual > 0.5, "sweep reaches residuals beyond half a step");

    run_load(5'd5);
    run_load(5'd27);

    // cal_mode and trim_in moving around the release
    $display("moving cal_mode and trim_in around the release");
    foreach (mode_offsets[index]) begin
      run_mode_change(1'b0, mode_offsets[index], 1'b0);
      run_mode_change(1'b1, mode_offsets[index], 1'b0);
      run_mode_change(1'b0, mode_offsets[index], 1'b1);
      run_mode_change(1'b1, mode_offsets[index], 1'b1);
    end

    // Reset in the middle of each pass, then a whole calibration
    foreach (reset_cycles[index]) begin
      $display("resetting %0d cycles into the search", reset_cycles[index]);
      cal_mode = 1'b0;
      apply_reset();
      rst_n = 1'b1;
      repeat (reset_cycles[index]) @(posedge clk);
      #1;
      check(!comp_rst && cal && !ready && dut.pass2 == (reset_cycles[index] > 90),
            $sformatf("searching %0d cycles after release", reset_cycles[index]));
      run_calibration(-3.2, 1.1, 0.0, 1'b1);
    end

    // A state upset into DONE during the search must end in a release, not a lock-up
    $display("forcing the state to DONE in pass 1");
    cal_mode = 1'b0;
    stalled_edges = 0;
    apply_reset();
    rst_n = 1'b1;
    repeat (40) @(posedge clk);
    #1 force dut.state = dut.DONE;
    @(negedge clk) release dut.state;
    repeat (4) @(posedge clk);
    #1;
    check(ready && !cal && stalled_edges == 0, "upset into DONE releases the mixer");

    $display("%0d calibrations", calibrations);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
