// Self-checking testbench of sram_seq inside the timed model, with the RTL alone beside it

`timescale 1ns / 1ps

module sram_seq_tb;

  // RDY rises at the second rise after SETTLE begins (a reset release, or the wake's first rise)
  localparam int  SETTLE_CYCLES = 2;

  localparam real PERIOD_NS = 10.0;
  localparam real HOLD_NS   = 0.3;    // inputs move this long after a rise
  localparam real STROBE_NS = 0.2;    // Q is read this long before the next rise
  localparam real Q_HOLD_NS = 0.05;   // a read's Q must still stand this long after the next rise
  localparam real HELD_NS   = 200.0;  // CLK held low in retention

  typedef enum logic [1:0] {RUN, ISOLATE, RETAIN, SETTLE} mode_t;

  // pins
  logic       CLK = 1'b0, CSB = 1'b1, WEB = 1'b1, PD = 1'b0, RSTB = 1'b1;
  logic [4:0] A = '0;
  logic [7:0] D = '0;
  logic [7:0] Q;
  logic       RDY;
  logic       clock_running = 1'b1;

  sram32x8_model dut (
    .CLK (CLK), .CSB (CSB), .WEB (WEB), .A (A), .D (D), .Q (Q),
    .PD (PD), .RSTB (RSTB), .RDY (RDY)
  );

  // The synthesised and co-simulated sequencer takes the RTL's own settle count, which the
  // model may set apart, so the RTL alone is held to the same rules.
  logic alone_rdy, alone_iso, alone_sleep, alone_foot, alone_qclr;

  sram_seq u_alone (
    .CLK (CLK), .PD (PD), .RSTB (RSTB),
    .RDY (alone_rdy), .ISO (alone_iso), .SLEEP (alone_sleep), .FOOT (alone_foot),
    .QCLR (alone_qclr)
  );

  always begin
    #(PERIOD_NS / 2) CLK = clock_running;
    #(PERIOD_NS / 2) CLK = 1'b0;
  end

  // checks
  int    failures = 0;
  mode_t expected = SETTLE;
  logic  checking = 1'b0;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  // outputs of both sequencers: RDY and QCLR follow the mode after a rise, ISO, SLEEP and
  // FOOT after the fall that follows it
  task automatic check_rise_outputs(input mode_t mode, input string what);
    logic rdy, qclr;
    rdy  = (mode == RUN);
    qclr = (mode == RETAIN) || (mode == SETTLE);
    check(RDY === rdy && dut.u_seq.QCLR === qclr,
          $sformatf("%s: model RDY %b QCLR %b, %s wants %b %b", what, RDY, dut.u_seq.QCLR,
                    mode.name(), rdy, qclr));
    check(alone_rdy === rdy && alone_qclr === qclr,
          $sformatf("%s: RTL alone RDY %b QCLR %b, %s wants %b %b", what, alone_rdy,
                    alone_qclr, mode.name(), rdy, qclr));
  endtask

  task automatic check_fall_outputs(input mode_t mode, input string what);
    logic iso, sleep, foot;
    iso   = (mode != RUN);
    sleep = (mode == RETAIN);
    foot  = (mode != RETAIN);
    check(dut.u_seq.ISO === iso && dut.u_seq.SLEEP === sleep && dut.u_seq.FOOT === foot,
          $sformatf("%s: model ISO %b SLEEP %b FOOT %b, %s wants %b %b %b", what,
                    dut.u_seq.ISO, dut.u_seq.SLEEP, dut.u_seq.FOOT, mode.name(), iso, sleep,
                    foot));
    check(alone_iso === iso && alone_sleep === sleep && alone_foot === foot,
          $sformatf("%s: RTL alone ISO %b SLEEP %b FOOT %b, %s wants %b %b %b", what,
                    alone_iso, alone_sleep, alone_foot, mode.name(), iso, sleep, foot));
  endtask

  // the next rise moves the mode to `mode`; optionally Q must still hold a read's word just
  // after it
  task automatic next_rise(input mode_t mode, input string what,
                           input logic q_past_rise = 1'b0, input logic [7:0] q_word = 'x);
    mode_t previous;
    previous = expected;
    @(posedge CLK);
    expected = mode;
    if (q_past_rise) begin
      #(Q_HOLD_NS);
      check(Q === q_word, $sformatf("%s: Q %h just after the rise, the read gave %h", what, Q,
                                    q_word));
      #(HOLD_NS - Q_HOLD_NS);
    end else
      #(HOLD_NS);
    check_rise_outputs(mode, what);
    check_fall_outputs(previous, {what, ", before the fall"});
  endtask

  always @(negedge CLK)
    if (checking) begin
      #(HOLD_NS);
      check_fall_outputs(expected, "after the fall");
    end

  // mode outputs move only at their own edge, or under reset
  always @(dut.u_seq.ISO or dut.u_seq.SLEEP or dut.u_seq.FOOT or alone_iso or alone_sleep
           or alone_foot)
    if (checking && RSTB === 1'b1)
      check(CLK === 1'b0, "ISO, SLEEP or FOOT moved while CLK was high");

  always @(RDY or dut.u_seq.QCLR or alone_rdy or alone_qclr)
    if (checking && RSTB === 1'b1)
      check(CLK === 1'b1, "RDY or QCLR moved while CLK was low");

  // rises that pass the clock gate
  int gated_rises = 0;
  always @(posedge dut.u_seq.gclk) gated_rises++;
  int alone_gated_rises = 0;
  always @(posedge u_alone.gclk) alone_gated_rises++;

  // pins for the next rise
  task automatic idle(input logic pd = PD);
    CSB = 1'b1;
    WEB = 1'b1;
    PD  = pd;
  endtask

  task automatic write(input logic [4:0] addr, input logic [7:0] data, input logic pd = PD);
    CSB = 1'b0;
    WEB = 1'b0;
    A   = addr;
    D   = data;
    PD  = pd;
  endtask

  task automatic read(input logic [4:0] addr, input logic pd = PD);
    CSB = 1'b0;
    WEB = 1'b1;
    A   = addr;
    PD  = pd;
  endtask

  // Q at this cycle's strobe, while the pins move on for the next rise
  task automatic check_q(input logic [7:0] word, input string what);
    fork
      begin
        #(PERIOD_NS - HOLD_NS - STROBE_NS);
        check(Q === word, $sformatf("%s: Q %h, wants %h", what, Q, word));
      end
    join_none
  endtask

  // RDY rises at the SETTLE_CYCLES-th rise after SETTLE began
  task automatic settle(input string what);
    repeat (SETTLE_CYCLES - 1)
      next_rise(SETTLE, {what, ", counting"});
    next_rise(RUN, {what, ", counted"});
  endtask

  // a word written and read back in RUN
  task automatic write_read(input logic [4:0] addr, input logic [7:0] data, input string what);
    write(addr, data);
    next_rise(RUN, what);
    read(addr);
    next_rise(RUN, what);
    idle();
    check_q(data, {what, ", read back"});
  endtask

  // enter retention with PD at a rise, one more high pulse, then RETAIN
  task automatic power_down(input string what);
    PD = 1'b1;
    next_rise(ISOLATE, what);
    idle();
    next_rise(RETAIN, what);
  endtask

  initial begin : scenarios
    int gated_before, alone_before;

    // reset from power-up: every output at its reset level at once, CLK running
    #1 RSTB = 1'b0;
    #1;
    check_rise_outputs(SETTLE, "in reset");
    check_fall_outputs(SETTLE, "in reset");
    @(posedge CLK) #(HOLD_NS);
    RSTB = 1'b1;
    checking = 1'b1;
    settle("settle after reset");
    check(Q === 8'h00, $sformatf("Q %h after reset, wants 00", Q));

    // RUN: writes and reads
    write_read(5'd3, 8'hA5, "RUN word 3");
    write_read(5'd12, 8'h3C, "RUN word 12");
    write_read(5'd31, 8'hF0, "RUN word 31");

    // one-cycle PD pulses: ISOLATE for one cycle, then RUN again; SLEEP never rises
    repeat (2) begin
      PD = 1'b1;
      next_rise(ISOLATE, "one-cycle PD pulse");
      idle(1'b0);
      next_rise(RUN, "PD released in ISOLATE");
      next_rise(RUN, "back in RUN");
    end

    // a read on the PD edge completes and stands on Q past the next rise; a write on it lands
    read(5'd3, 1'b1);
    next_rise(ISOLATE, "read on the PD edge");
    idle();
    check_q(8'hA5, "read on the PD edge");
    next_rise(RETAIN, "after the PD-edge read", 1'b1, 8'hA5);
    idle(1'b0);
    next_rise(SETTLE, "wake after the PD-edge read");
    settle("wake after the PD-edge read");

    write(5'd12, 8'h5A, 1'b1);
    next_rise(ISOLATE, "write on the PD edge");
    idle();
    next_rise(RETAIN, "after the PD-edge write");

    // CLK running through RETAIN: the gate passes no rise, nothing moves, Q stays 0
    gated_before = gated_rises;
    alone_before = alone_gated_rises;
    repeat (6)
      next_rise(RETAIN, "RETAIN with CLK running");
    check(Q === 8'h00, $sformatf("Q %h in retention, wants 00", Q));
    check(gated_rises == gated_before && alone_gated_rises == alone_before,
          $sformatf("the gated clocks rose %0d and %0d times in 6 rises of RETAIN",
                    gated_rises - gated_before, alone_gated_rises - alone_before));

    // PD released in RETAIN for one cycle, raised again in SETTLE
    idle(1'b0);
    next_rise(SETTLE, "PD released in RETAIN for one cycle");
    idle(1'b1);
    next_rise(RETAIN, "PD raised again in SETTLE");
    next_rise(RETAIN, "back in RETAIN");

    // wake with CLK running; a write and a read on the rise where RDY rises are ignored
    idle(1'b0);
    next_rise(SETTLE, "wake with CLK running");
    repeat (SETTLE_CYCLES - 1)
      next_rise(SETTLE, "wake with CLK running, counting");
    write(5'd31, 8'h0F);
    next_rise(RUN, "write on the rise where RDY rises");
    read(5'd12);
    next_rise(RUN, "read on the first accepted rise");
    idle();
    check_q(8'h5A, "read on the first accepted rise, word written on the PD edge");
    read(5'd31);
    next_rise(RUN, "word 31 after the ignored write");
    idle();
    check_q(8'hF0, "word 31 kept its word through the ignored write");

    read(5'd3);
    next_rise(RUN, "read before a wake with CLK held");
    idle();
    check_q(8'hA5, "word 3");

    // CLK held low through RETAIN, PD released while it is held; Q is 0 until the first read
    power_down("power-down before CLK held");
    @(negedge CLK) #(HOLD_NS);
    clock_running = 1'b0;
    checking = 1'b0;
    #(HELD_NS);
    check_rise_outputs(RETAIN, "CLK held");
    check_fall_outputs(RETAIN, "CLK held");
    PD = 1'b0;
    #(PERIOD_NS);
    check_rise_outputs(RETAIN, "PD released with CLK held, before the first rise");
    check_fall_outputs(RETAIN, "PD released with CLK held, before the first rise");
    clock_running = 1'b1;
    checking = 1'b1;
    next_rise(SETTLE, "first rise after CLK held");
    repeat (SETTLE_CYCLES - 1)
      next_rise(SETTLE, "wake after CLK held, counting");
    read(5'd3);
    next_rise(RUN, "read on the rise where RDY rises");
    idle();
    check_q(8'h00, "Q after the ignored read, before the first accepted one");
    read(5'd3);
    next_rise(RUN, "read after the wake with CLK held");
    idle();
    check_q(8'hA5, "word 3 retained with CLK held");

    // PD high through a reset: SETTLE goes straight to RETAIN, and a wake counts afresh
    @(posedge CLK);
    @(negedge CLK) #1;
    checking = 1'b0;
    PD   = 1'b1;
    RSTB = 1'b0;
    #1;
    check_rise_outputs(SETTLE, "reset with PD high");
    check_fall_outputs(SETTLE, "reset with PD high");
    expected = SETTLE;
    @(posedge CLK) #(HOLD_NS);
    RSTB = 1'b1;
    checking = 1'b1;
    next_rise(RETAIN, "PD high after reset");
    idle(1'b0);
    next_rise(SETTLE, "wake after reset into RETAIN");
    settle("wake after reset into RETAIN");
    read(5'd12);
    next_rise(RUN, "read after reset and wake");
    idle();
    check_q(8'h5A, "word 12 kept through reset");

    checking = 1'b0;
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "the program did not finish in 20 us");
  end

endmodule
