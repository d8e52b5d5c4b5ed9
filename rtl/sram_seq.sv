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
  logic          clock_enable;
  logic          gclk;
  logic          reset_sync_n;

  // Clock gate: enable latched while CLK is low
  assign clock_enable = !((state == RETAIN) && PD);

`ifdef SYNTHESIS
  // The kit's gate is the only cell on CLK, so a clock running through RETAIN costs its pin
  // alone. The flow builds its clock tree from gclk, never ahead of this gate.
  sky130_fd_sc_hd__dlclkp_1 u_clock_gate (
    .CLK  (CLK),
    .GATE (clock_enable),
    .GCLK (gclk)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!CLK)
      enable_latched = clock_enable;
  end

  assign gclk = CLK & enable_latched;
`endif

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

  // Reset release at the fall after RSTB rises
  // RSTB asserts at once, but a release at the pin would race the rise at the registers behind
  // the clock gate. Released at the fall, they leave reset half a cycle before their next rise.
  always_ff @(negedge gclk or negedge RSTB) begin
    if (!RSTB)
      reset_sync_n <= 1'b0;
    else
      reset_sync_n <= 1'b1;
  end

  // Rise: state, count, RDY, QCLR
  always_ff @(posedge gclk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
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
    state          = RETAIN;
    cnt            = '0;
    enable_latched = 1'b0;
    reset_sync_n   = 1'b1;
    RDY            = 1'b0;
    QCLR           = 1'b1;
    ISO            = 1'b1;
    SLEEP          = 1'b1;
    FOOT           = 1'b0;
  end
`endif

endmodule
