// Power-mode sequencer of sram32x8.
//
// The sequencer moves the macro between RUN, ISOLATE, RETAIN and SETTLE on the power-down
// request PD, sampled at CLK rise. RDY and QCLR change at CLK rise; ISO, SLEEP and FOOT
// change only at CLK fall, so an access accepted at a rise completes before a mode moves.
// In RETAIN a latch-based gate holds the sequencer's own clock off until PD falls, and a wake
// passes through SETTLE for N_SETTLE counted rises while the periphery supply and the
// bitlines recover, before RDY rises.

`timescale 1ns / 1ps

module sram_seq #(
  parameter int N_SETTLE = 2
) (
  input  logic CLK,
  input  logic PD,
  input  logic RSTB,
  output logic RDY,
  output logic ISO,
  output logic SLEEP,
  output logic FOOT,
  output logic QCLR
);

  typedef enum logic [1:0] {
    RUN     = 2'd0,
    ISOLATE = 2'd1,
    RETAIN  = 2'd2,
    SETTLE  = 2'd3
  } state_t;

  localparam int CW = (N_SETTLE > 2) ? $clog2(N_SETTLE) : 1;

  state_t        state, next;
  logic [CW-1:0] cnt;
  logic          cnt_done;
  logic          hold_l;
  logic          gclk;

  // Clock gate: hold latched while CLK is low
  always_latch begin
    if (!RSTB)
      hold_l = 1'b0;
    else if (!CLK)
      hold_l = (state == RETAIN) && PD;
  end

  assign gclk = CLK & ~hold_l;

  // Next state
  assign cnt_done = (32'(cnt) + 1 >= N_SETTLE);

  always_comb begin
    next = state;
    case (state)
      RUN:     if (PD) next = ISOLATE;
      ISOLATE: if (PD) next = RETAIN;
               else next = RUN;
      RETAIN:  if (!PD) next = SETTLE;
      SETTLE:  if (PD) next = RETAIN;
               else if (cnt_done) next = RUN;
      default: next = SETTLE;
    endcase
  end

  // Rise: state, count, RDY, QCLR
  always_ff @(posedge gclk or negedge RSTB) begin
    if (!RSTB) begin
      state <= SETTLE;
      cnt   <= '0;
      RDY   <= 1'b0;
      QCLR  <= 1'b1;
    end else begin
      state <= next;
      cnt   <= (state == SETTLE && next == SETTLE) ? cnt + 1'b1 : '0;
      RDY   <= (next == RUN);
      QCLR  <= (next == RETAIN) || (next == SETTLE);
    end
  end

  // Fall: ISO, SLEEP, FOOT
  always_ff @(negedge gclk or negedge RSTB) begin
    if (!RSTB) begin
      ISO   <= 1'b1;
      SLEEP <= 1'b0;
      FOOT  <= 1'b1;
    end else begin
      ISO   <= (state != RUN);
      SLEEP <= (state == RETAIN);
      FOOT  <= (state != RETAIN);
    end
  end

`ifdef SEQ_START_RETAIN
  // Simulation only: start collapsed in RETAIN, no reset needed
  initial begin
    state  = RETAIN;
    cnt    = '0;
    hold_l = 1'b1;
    RDY    = 1'b0;
    QCLR   = 1'b1;
    ISO    = 1'b1;
    SLEEP  = 1'b1;
    FOOT   = 1'b0;
  end
`endif

endmodule
