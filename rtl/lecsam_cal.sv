// LECSAM calibration engine
`timescale 1ns/1ps

module lecsam_cal (
  input  logic       clk,
  input  logic       phi1,
  input  logic       rst_n,
  input  logic       cal_mode,
  input  logic [4:0] trim_in,
  input  logic       comp_q,
  output logic [4:0] trim_n,
  output logic       chop_n,
  output logic       comp_en_n,
  output logic       comp_rst_n,
  output logic       cal_n,
  output logic       force8_n,
  output logic       force7_n,
  output logic       ready_n
);

  localparam logic [4:0] MID_CODE = 5'd16;
  localparam logic [4:0] TOP_CODE = 5'd31;

  // Shares of the output pair between a trim change and the strobe that
  // judges it, for a settling error below 0.08 step with a = 0.75 (design
  // note on the settling schedule). The first trial settles from the state at
  // release, the first trial of pass 2 from the jump back to code 16 and the
  // chopper swap, and every later trial from the previous trial code.
  // The first trial allows for up to 120 steps at release, so a short reset
  // or the state left by mixing needs no extra wait.
  localparam int FIRST_SHARES   = 26;
  localparam int PASS1_SHARES_8 = 17;
  localparam int PASS1_SHARES_4 = 14;
  localparam int PASS1_SHARES_2 = 12;
  localparam int PASS1_SHARES_1 = 9;
  localparam int PASS2_SHARES_16 = 19;
  localparam int PASS2_SHARES_8  = 17;
  localparam int PASS2_SHARES_4  = 15;
  localparam int PASS2_SHARES_2  = 12;
  localparam int PASS2_SHARES_1  = 11;

  // A code set at a decision edge is first shared in the next cycle, and the
  // strobe before the next decision edge sees the shares up to the cycle
  // before it, so the timer is loaded with one more than the shares. The first
  // trial also counts the shares of the two synchroniser cycles.
  localparam logic [5:0] FIRST_DELAY = 6'(FIRST_SHARES - 2);

  typedef enum logic [1:0] {START, SEARCH, RELEASE, DONE} state_t;

  state_t     state;
  logic [1:0] rst_sync;
  logic       rst_sync_n;
  logic       clk_enable;
  logic       gclk;
  logic       pass2;
  logic [4:0] trial;
  logic [5:0] timer;
  logic [4:0] code;
  logic [4:0] code1;
  logic [4:0] trim_stage;
  logic [4:0] trim;
  logic       cal, chop, comp_en, comp_rst, force8, force7, ready;
  logic       mode_load;
  logic [4:0] code_load;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_sync_n = rst_sync[1];

  // Capture the mode and the stored code while the synchronised reset is low.
  // The search then decides from a flop that has had a whole cycle to settle,
  // so the two state bits can never take different readings of a cal_mode
  // that moves at the release.
  always_ff @(posedge clk)
    if (!rst_sync_n) begin
      mode_load <= cal_mode;
      code_load <= trim_in;
    end

  // Gate the engine clock once released. Only the release raises ready, so a
  // state that lands in DONE any other way keeps its clock and recovers.
  always_latch
    if (!clk) clk_enable = !ready;

  assign gclk = clk & clk_enable;

  // Decide the trial bit, the next wait and the final code
  logic       clear_bit;
  logic [4:0] decided;
  logic [6:0] final_sum;
  logic [4:0] final_code;
  logic [5:0] step_delay;
  int         step_shares;

  assign clear_bit  = pass2 ? !comp_q : comp_q;
  assign decided    = clear_bit ? (code & ~trial) : code;
  assign final_sum  = {2'b00, code1} + {2'b00, decided} + 7'd2;
  assign final_code = final_sum[6] ? TOP_CODE : final_sum[5:1];

  always_comb begin
    case ({pass2, trial})
      {1'b0, 5'b10000}: step_shares = PASS1_SHARES_8;
      {1'b0, 5'b01000}: step_shares = PASS1_SHARES_4;
      {1'b0, 5'b00100}: step_shares = PASS1_SHARES_2;
      {1'b1, 5'b10000}: step_shares = PASS2_SHARES_8;
      {1'b1, 5'b01000}: step_shares = PASS2_SHARES_4;
      {1'b1, 5'b00100}: step_shares = PASS2_SHARES_2;
      {1'b1, 5'b00010}: step_shares = PASS2_SHARES_1;
      default:          step_shares = PASS1_SHARES_1;
    endcase
    step_delay = 6'(step_shares + 1);
  end

  // Run the two search passes
  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state    <= START;
      pass2    <= 1'b0;
      trial    <= 5'b10000;
      timer    <= '0;
      code     <= MID_CODE;
      code1    <= '0;
      cal      <= 1'b1;
      chop     <= 1'b0;
      comp_rst <= 1'b1;
      force8   <= 1'b1;
      force7   <= 1'b0;
      ready    <= 1'b0;
    end else begin
      case (state)
        START:
          if (mode_load) begin
            code  <= code_load;
            state <= RELEASE;
          end else begin
            comp_rst <= 1'b0;
            force8   <= 1'b0;
            force7   <= 1'b1;
            timer    <= FIRST_DELAY;
            state    <= SEARCH;
          end

        SEARCH: begin
          force8 <= !force8;
          force7 <= !force7;
          if (timer != 0) begin
            timer <= timer - 6'd1;
          end else if (!trial[0]) begin
            code  <= decided | (trial >> 1);
            trial <= trial >> 1;
            timer <= step_delay;
          end else if (!pass2) begin
            code1 <= decided;
            code  <= MID_CODE;
            trial <= 5'b10000;
            pass2 <= 1'b1;
            chop  <= 1'b1;
            timer <= 6'(PASS2_SHARES_16 + 1);
          end else begin
            code  <= final_code;
            state <= RELEASE;
          end
        end

        RELEASE: begin
          cal      <= 1'b0;
          chop     <= 1'b0;
          comp_rst <= 1'b1;
          force8   <= 1'b0;
          force7   <= 1'b0;
          ready    <= 1'b1;
          state    <= DONE;
        end

        DONE:
          if (!ready) state <= RELEASE;
      endcase
    end

  // Half-step pattern of pass 2: code + 1 in shares 0, 1 and 5 before the
  // strobe (share j is staged with the timer at j + 2) puts the strobed level
  // at code + 0.497 step with a = 0.75. Pass 2 then judges the half-step
  // levels that centre the final rule (design note on the final-code rule).
  logic half_step;

  assign half_step = pass2 && state == SEARCH && code != TOP_CODE
                     && (timer == 6'd2 || timer == 6'd3 || timer == 6'd7);

  // Stage the code in the share phase
  always_ff @(negedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) trim_stage <= MID_CODE;
    else             trim_stage <= code + {4'd0, half_step};

  // Strobe the comparator only in the cycle before a decision edge. The
  // enable rises with clk and falls with it, so it brackets that cycle's
  // phi1 alone; rising at the falling clk edge instead would race the end of
  // the previous phi1 and could cut a short strobe there.
  logic strobe_open, strobe_closed;

  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) strobe_open <= 1'b0;
    else             strobe_open <= state == SEARCH && timer == 6'd1;

  always_ff @(negedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) strobe_closed <= 1'b0;
    else             strobe_closed <= strobe_open;

  assign comp_en = strobe_open && !strobe_closed;

  // Move the trim lines only after phi1 rises
  always_ff @(posedge phi1 or negedge rst_sync_n)
    if (!rst_sync_n) trim <= MID_CODE;
    else             trim <= trim_stage;

  assign trim_n     = ~trim;
  assign chop_n     = ~chop;
  assign comp_en_n  = ~comp_en;
  assign comp_rst_n = ~comp_rst;
  assign cal_n      = ~cal;
  assign force8_n   = ~force8;
  assign force7_n   = ~force7;
  assign ready_n    = ~ready;

endmodule
