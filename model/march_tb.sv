// March C- on the sram32x8 model at 100 MHz, then a power-down and wake.

`timescale 1ns / 1ps

module march_tb #(
  // the model's own defaults, the typical corner (tt, 1.8 V, 27 C); the model bench overrides
  // them with each corner's characterisation
  parameter real T_CLK_WLEN_NS  = 0.222692,
  parameter real T_WORDLINE_NS  = 0.2154,
  parameter real T_SPLIT_NS     = 0.697256,
  parameter real T_SENSE_NS     = 0.529554,
  parameter real T_OUTPUT_NS    = 0.266502,
  parameter real T_CLEAR_NS     = 0.42912,
  parameter real T_RESTORE_NS   = 6.92353,
  parameter real I_ARRAY_UA     = 2.45393e-3,
  parameter real I_HEADER_UA    = 2.86519e-4,
  parameter real I_DRIVERS_UA   = 2.65445e-6,
  parameter real I_SEQUENCER_UA = 1.09872e-5
);

  localparam real PERIOD_NS = 10.0;
  localparam real INPUT_NS  = 0.3;      // inputs move this long after a rise
  localparam real STROBE_NS = 0.2;      // Q is checked this long before the next rise
  localparam int  WORDS     = 32;
  localparam int  MARCH_READS = 5 * WORDS;
  localparam int  RDY_WAIT  = 20;       // rises allowed for RDY after a reset or a wake
  localparam logic [7:0] ZERO = 8'h00, ONE = 8'hFF;
  localparam logic [7:0] KEPT = 8'hA5;  // written before the power-down, read after the wake
  localparam int  KEPT_ADDR = 13;

  logic       CLK = 1'b0, CSB = 1'b1, WEB = 1'b1, PD = 1'b0, RSTB = 1'b1;
  logic [4:0] A = '0;
  logic [7:0] D = '0;
  logic [7:0] Q;
  logic       RDY;

  sram32x8_model #(
    .T_CLK_WLEN_NS  (T_CLK_WLEN_NS),
    .T_WORDLINE_NS  (T_WORDLINE_NS),
    .T_SPLIT_NS     (T_SPLIT_NS),
    .T_SENSE_NS     (T_SENSE_NS),
    .T_OUTPUT_NS    (T_OUTPUT_NS),
    .T_CLEAR_NS     (T_CLEAR_NS),
    .T_RESTORE_NS   (T_RESTORE_NS),
    .I_ARRAY_UA     (I_ARRAY_UA),
    .I_HEADER_UA    (I_HEADER_UA),
    .I_DRIVERS_UA   (I_DRIVERS_UA),
    .I_SEQUENCER_UA (I_SEQUENCER_UA)
  ) dut (.*);

  // clock, first rise at 10 ns
  initial begin
    #(PERIOD_NS);
    forever begin
      CLK = 1'b1;
      #(PERIOD_NS / 2);
      CLK = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // Q against the access time: each change of Q after a rise, and the latest one
  realtime t_last_rise;
  real     q_delay_ns = -1.0;

  always @(posedge CLK) t_last_rise = $realtime;
  always @(Q)
    if ($realtime > t_last_rise && $realtime - t_last_rise > q_delay_ns
        && $realtime - t_last_rise < PERIOD_NS / 2 && !$isunknown(Q) && RSTB)
      q_delay_ns = $realtime - t_last_rise;

  // one operation a cycle, inputs set just after the rise
  int reads_ok = 0;
  int reads    = 0;
  int errors   = 0;

  task automatic next_cycle();
    @(posedge CLK);
    #(INPUT_NS);
  endtask

  task automatic idle();
    CSB = 1'b1;
    WEB = 1'b1;
    next_cycle();
  endtask

  task automatic write(input int addr, input logic [7:0] word);
    CSB = 1'b0;
    WEB = 1'b0;
    A   = addr[4:0];
    D   = word;
    next_cycle();
  endtask

  // the data is checked just before the following rise
  task automatic read(input int addr, input logic [7:0] expect_word, output logic ok);
    CSB = 1'b0;
    WEB = 1'b1;
    A   = addr[4:0];
    @(posedge CLK);
    #(PERIOD_NS - STROBE_NS);
    ok = (Q === expect_word);
    if (!ok)
      $display("read of word %0d at %0.1f ns: Q %b, expected %b", addr,
               $realtime - PERIOD_NS + STROBE_NS, Q, expect_word);
    @(posedge CLK);
    #(INPUT_NS);
  endtask

  task automatic march_read(input int addr, input logic [7:0] expect_word);
    logic ok;
    read(addr, expect_word, ok);
    reads++;
    if (ok) reads_ok++;
  endtask

  task automatic wait_ready();
    int rises;
    rises = 0;
    while (!RDY && rises < RDY_WAIT) begin
      idle();
      rises++;
    end
    if (!RDY) begin
      $display("RDY did not rise within %0d cycles", RDY_WAIT);
      $fatal(1);
    end
  endtask

  // March C-: up or down (w0); up (r0, w1); up (r1, w0); down (r0, w1); down (r1, w0); (r0)
  task automatic march();
    for (int w = 0; w < WORDS; w++) write(w, ZERO);
    for (int w = 0; w < WORDS; w++) begin march_read(w, ZERO); write(w, ONE); end
    for (int w = 0; w < WORDS; w++) begin march_read(w, ONE); write(w, ZERO); end
    for (int w = WORDS - 1; w >= 0; w--) begin march_read(w, ZERO); write(w, ONE); end
    for (int w = WORDS - 1; w >= 0; w--) begin march_read(w, ONE); write(w, ZERO); end
    for (int w = 0; w < WORDS; w++) march_read(w, ZERO);
  endtask

  // power-down: RETAIN from the second rise, three cycles in it, then PD released just after a
  // rise, the worst case; reads from the rise after RDY until one gives valid data
  task automatic power_cycle();
    logic ok;
    int   tries;
    write(KEPT_ADDR, KEPT);
    PD = 1'b1;
    repeat (5) idle();
    PD = 1'b0;
    wait_ready();
    tries = 0;
    ok = 1'b0;
    while (!ok && tries < RDY_WAIT) begin
      read(KEPT_ADDR, KEPT, ok);
      tries++;
    end
    if (!ok) begin
      $display("word %0d not read back after the wake", KEPT_ADDR);
      errors++;
    end
  endtask

  initial begin
    // reset: RSTB low over the first rise
    #1.0 RSTB = 1'b0;
    @(posedge CLK);
    #(INPUT_NS) RSTB = 1'b1;
    wait_ready();

    march();
    if (reads != MARCH_READS) begin
      $display("March C- made %0d reads, not %0d", reads, MARCH_READS);
      errors++;
    end
    power_cycle();

    $display("march_reads_ok = %0d", reads_ok);
    $display("access_ns = %0.4f", q_delay_ns);
    $display("access_model_ns = %0.4f", dut.access_ns);
    if (dut.wake_ns >= 0.0)
      $display("wake_ns = %0.4f", dut.wake_ns);
    else begin
      $display("no wake measured");
      errors++;
    end
    $display("pd_ua = %g", dut.pd_ua);
    if (q_delay_ns < 0.0 || q_delay_ns > dut.access_ns + 1.0e-3
        || q_delay_ns < dut.access_ns - 1.0e-3) begin
      $display("Q moved %0.4f ns after the rise, against an access of %0.4f ns",
               q_delay_ns, dut.access_ns);
      errors++;
    end
    if (errors) $fatal(1, "%0d errors", errors);
    $finish;
  end

endmodule
