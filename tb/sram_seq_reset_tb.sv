// Reset test of sram_seq: the RTL and the routed gates, every output known after reset

`timescale 1ns / 1ps

module sram_seq_reset_tb;

  localparam real PERIOD_NS = 10.0;
  localparam real HOLD_NS   = 0.3;
  localparam int  OUTPUTS   = 5;
  localparam int  CYCLES    = 8;

  logic CLK  = 1'b0;
  logic PD   = 1'b0;
  logic RSTB = 1'b1;
  logic running = 1'b0;

  logic [OUTPUTS-1:0] rtl_out, gate_out;
  logic [OUTPUTS-1:0] rtl_unknown  = '0;
  logic [OUTPUTS-1:0] gate_unknown = '0;

  sram_seq u_rtl (
    .CLK (CLK), .PD (PD), .RSTB (RSTB),
    .RDY (rtl_out[4]), .ISO (rtl_out[3]), .SLEEP (rtl_out[2]), .FOOT (rtl_out[1]),
    .QCLR (rtl_out[0])
  );

  sram_seq_gates u_gates (
    .CLK (CLK), .PD (PD), .RSTB (RSTB),
    .RDY (gate_out[4]), .ISO (gate_out[3]), .SLEEP (gate_out[2]), .FOOT (gate_out[1]),
    .QCLR (gate_out[0])
  );

  always begin
    #(PERIOD_NS / 2);
    if (running) CLK = 1'b1;
    #(PERIOD_NS / 2);
    CLK = 1'b0;
  end

  task automatic sample(input string when);
    for (int i = 0; i < OUTPUTS; i++) begin
      if ($isunknown(rtl_out[i]) && !rtl_unknown[i]) begin
        rtl_unknown[i] = 1'b1;
        $display("unknown: RTL output %0d is %b %s", i, rtl_out[i], when);
      end
      if ($isunknown(gate_out[i]) && !gate_unknown[i]) begin
        gate_unknown[i] = 1'b1;
        $display("unknown: gate output %0d is %b %s", i, gate_out[i], when);
      end
    end
  endtask

  initial begin
    // reset from power-up with CLK held low, then with CLK running
    #1 RSTB = 1'b0;
    #4 sample("in reset, CLK held");
    running = 1'b1;
    repeat (2) begin
      @(posedge CLK) #(HOLD_NS) sample("in reset, CLK running");
    end
    RSTB = 1'b1;
    repeat (CYCLES) begin
      @(negedge CLK) #(HOLD_NS) sample("after the release");
      @(posedge CLK) #(HOLD_NS) sample("after the release");
    end
    $display("RTL %b, gates %b after reset (RDY ISO SLEEP FOOT QCLR)", rtl_out, gate_out);
    $display("unknown_after_reset = %0d", $countones(rtl_unknown) + $countones(gate_unknown));
    $finish;
  end

endmodule
