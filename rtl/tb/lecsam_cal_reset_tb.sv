// Calibration engine reset test
`timescale 1ns/1ps

module lecsam_cal_reset_tb;

  logic       clk, phi1, rst_n, cal_mode, comp_q;
  logic [4:0] trim_in;
  logic [4:0] trim_n;
  logic       chop_n, comp_en_n, comp_rst_n, cal_n, force8_n, force7_n, ready_n;

  lecsam_cal dut (.*);

  wire [11:0] outputs = {trim_n, chop_n, comp_en_n, comp_rst_n, cal_n, force8_n, force7_n, ready_n};
  logic [11:0] unknown = '0;

  // Record every output bit that is ever X or Z
  task automatic sample(input string where);
    for (int i = 0; i < 12; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;
    $display("  %s: outputs %b", where, outputs);
  endtask

  task automatic run_clocks(input int cycles);
    repeat (cycles) begin
      #5 clk = 1'b1;
      #0.4 phi1 = 1'b1;
      sample("clk high");
      #4.0 phi1 = 1'b0;
      #0.6 clk = 1'b0;
      sample("clk low");
    end
  endtask

  initial begin
    // Leave power-up at X, then assert reset with the clocks stopped
    {clk, phi1, rst_n, cal_mode, trim_in, comp_q} = '0;
    #1 sample("before any clock");

    $display("inputs at 0, reset held");
    run_clocks(4);

    $display("inputs at 1, reset held");
    cal_mode = 1'b1;
    trim_in  = '1;
    comp_q   = 1'b1;
    run_clocks(4);

    $display("inputs at 0 again");
    cal_mode = 1'b0;
    trim_in  = '0;
    comp_q   = 1'b0;
    run_clocks(2);

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
