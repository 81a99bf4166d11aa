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
  output logic       cal_n,
  output logic       force8_n,
  output logic       force7_n,
  output logic       ready
);

  localparam logic [4:0] MID_CODE = 5'd16;

  // Cycles from one decision edge to the next, less one. The first decision
  // of pass 1 comes 40 edges after the engine starts (24 of wait, 16 of
  // settling); every later step allows one extra edge because a new code
  // reaches the trim lines only at the phi1 edge of the following cycle.
  localparam logic [5:0] FIRST_DELAY   = 6'd38;
  localparam logic [5:0] RESTART_DELAY = 6'd16;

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
  logic [4:0] code2;
  logic [4:0] trim_stage;
  logic [4:0] trim;
  logic       cal, chop, comp_en, force8, force7;

  // Synchronise the reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_sync_n = rst_sync[1];

  // Gate the engine clock once released
  always_latch
    if (!clk) clk_enable = (state != DONE);

  assign gclk = clk & clk_enable;

  // Decide the trial bit and settle times
  logic       clear_bit;
  logic [4:0] decided;
  logic [5:0] code_sum;
  logic [5:0] step_delay;

  assign clear_bit = pass2 ? !comp_q : comp_q;
  assign decided   = clear_bit ? (code & ~trial) : code;
  assign code_sum  = {1'b0, code1} + {1'b0, decided} + 6'd1;

  always_comb
    case (trial)
      5'b10000: step_delay = 6'd14;
      5'b01000: step_delay = 6'd12;
      default:  step_delay = 6'd12;
    endcase

  // Run the two search passes
  always_ff @(posedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      state   <= START;
      pass2   <= 1'b0;
      trial   <= 5'b10000;
      timer   <= '0;
      code    <= MID_CODE;
      code1   <= '0;
      code2   <= '0;
      cal     <= 1'b1;
      chop    <= 1'b0;
      comp_en <= 1'b0;
      force8  <= 1'b1;
      force7  <= 1'b0;
      ready   <= 1'b0;
    end else begin
      case (state)
        START:
          if (cal_mode) begin
            code  <= trim_in;
            state <= RELEASE;
          end else begin
            comp_en <= 1'b1;
            force8  <= 1'b0;
            force7  <= 1'b1;
            timer   <= FIRST_DELAY;
            state   <= SEARCH;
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
            timer <= RESTART_DELAY;
          end else begin
            code2 <= decided;
            code  <= code_sum[5:1];
            state <= RELEASE;
          end
        end

        RELEASE: begin
          cal     <= 1'b0;
          chop    <= 1'b0;
          comp_en <= 1'b0;
          force8  <= 1'b0;
          force7  <= 1'b0;
          ready   <= 1'b1;
          state   <= DONE;
        end

        default: ;
      endcase
    end

  // Stage the code in the share phase
  always_ff @(negedge gclk or negedge rst_sync_n)
    if (!rst_sync_n) trim_stage <= MID_CODE;
    else             trim_stage <= code;

  // Move the trim lines only after phi1 rises
  always_ff @(posedge phi1 or negedge rst_sync_n)
    if (!rst_sync_n) trim <= MID_CODE;
    else             trim <= trim_stage;

  assign trim_n    = ~trim;
  assign chop_n    = ~chop;
  assign comp_en_n = ~comp_en;
  assign cal_n     = ~cal;
  assign force8_n  = ~force8;
  assign force7_n  = ~force7;

endmodule
