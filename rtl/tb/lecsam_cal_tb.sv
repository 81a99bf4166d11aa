// Calibration engine testbench
`timescale 1ns/1ps

module lecsam_cal_tb;

  localparam real PERIOD      = 10.0;
  localparam real PHI1_DELAY  = 0.4;
  localparam real PHI1_WIDTH  = 4.0;
  localparam real SHARE_RATIO = 0.75;
  localparam int  READY_CYCLES = 168;

  logic       clk = 1'b0;
  logic       phi1 = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_mode = 1'b0;
  logic [4:0] trim_in = '0;
  logic       comp_q = 1'b0;
  logic [4:0] trim_n;
  logic       chop_n, comp_en_n, cal_n, force8_n, force7_n, ready;

  lecsam_cal dut (.*);

  wire [4:0] trim    = ~trim_n;
  wire       chop    = ~chop_n;
  wire       comp_en = ~comp_en_n;
  wire       cal     = ~cal_n;
  wire       force8  = ~force8_n;
  wire       force7  = ~force7_n;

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

  // Mixer output and comparator, in trim steps
  real mixer_offset = 0.0;
  real comp_offset  = 0.0;
  real out_level    = 0.0;

  always @(negedge clk)
    out_level = SHARE_RATIO * out_level
              + (1.0 - SHARE_RATIO) * (mixer_offset + (real'(trim) - 15.5));

  always @(posedge phi1 or negedge comp_en)
    if (!comp_en) comp_q <= 1'b0;
    else if (chop) comp_q <= (-out_level + comp_offset) > 0.0;
    else           comp_q <= (out_level + comp_offset) > 0.0;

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
    if (rst_n && comp_en) begin
      if (force8 == force7 || force8 == last_force8)
        alternation_errors++;
    end
    last_force8 = force8;
  end

  // Engine clock edges after release
  int gated_edges = 0;
  always @(posedge dut.gclk) gated_edges++;

  // Reference SAR result for one pass
  function automatic int sar_reference(real offset, bit inverted);
    int code = 0;
    for (int c = 0; c < 32; c++) begin
      real level = offset + (real'(c) - 15.5);
      if (!inverted ? (level <= 0.0) : (level < 0.0)) code = c;
    end
    return code;
  endfunction

  task automatic apply_reset();
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    check(cal && trim == 16 && !chop && !comp_en && !ready && force8 && !force7,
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

  task automatic run_calibration(real vm, real vc);
    int cycles, edges_at_ready;
    int ref1, ref2, ref_mean;
    string tag;

    tag = $sformatf("vm=%0.1f vc=%0.1f", vm, vc);
    $display("calibrating with %s", tag);
    mixer_offset = vm;
    comp_offset  = vc;
    cal_mode     = 1'b0;
    trim_in      = 5'd3;
    alternation_errors = 0;
    trim_moves_off_phi1 = 0;
    apply_reset();
    out_level = mixer_offset + 0.5;

    release_and_wait(cycles);
    edges_at_ready = gated_edges;

    ref1 = sar_reference(vm + vc, 1'b0);
    ref2 = sar_reference(vm - vc, 1'b1);
    ref_mean = (ref1 + ref2 + 1) >> 1;
    $display("  ready after %0d cycles, code1=%0d code2=%0d trim=%0d (expected %0d %0d %0d)",
             cycles, dut.code1, dut.code2, trim, ref1, ref2, ref_mean);

    check(cycles == READY_CYCLES, {tag, " ready cycle"});
    check(dut.code1 == ref1, {tag, " code1"});
    check(dut.code2 == ref2, {tag, " code2"});

    repeat (2) @(posedge clk);
    #1;
    check(trim == ref_mean, {tag, " final trim"});
    check(!cal && !chop && !comp_en && !force8 && !force7 && ready, {tag, " released outputs"});
    check(alternation_errors == 0, {tag, " 8/7 alternation"});
    check(trim_moves_off_phi1 == 0, {tag, " trim only on phi1"});

    repeat (10) @(posedge clk);
    check(gated_edges == edges_at_ready, {tag, " engine clock stopped"});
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
    check(!cal && !chop && !comp_en && !force8 && !force7 && ready, {tag, " released outputs"});
    check(trim_moves_off_phi1 == 0, {tag, " trim only on phi1"});
  endtask

  initial begin
    // Offsets in trim steps; both passes land half a step from a threshold
    run_calibration(0.0, 0.0);
    run_calibration(5.0, 3.0);
    run_calibration(-7.0, 4.0);
    run_calibration(12.0, -2.0);
    run_calibration(-3.0, -6.0);
    run_calibration(-14.0, 1.0);

    // Offsets beyond the trim range
    run_calibration(20.0, 1.0);
    run_calibration(-20.0, -1.0);

    run_load(5'd5);
    run_load(5'd27);

    // Reset during a calibration
    $display("resetting in pass 1");
    cal_mode = 1'b0;
    apply_reset();
    rst_n = 1'b1;
    repeat (60) @(posedge clk);
    #1;
    check(comp_en && cal && !ready, "calibrating before reset");
    apply_reset();

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
