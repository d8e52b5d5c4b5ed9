// d_cosim top of sram_seq: one input vector and one output vector, as Verilator reorders ports.

`timescale 1ns / 1ps

module sram_seq_cosim (
  input  logic [2:0] seq_in,   // CLK PD RSTB
  output logic [4:0] seq_out   // RDY ISO SLEEP FOOT QCLR
);

  sram_seq u_seq (
    .CLK   (seq_in[2]),
    .PD    (seq_in[1]),
    .RSTB  (seq_in[0]),
    .RDY   (seq_out[4]),
    .ISO   (seq_out[3]),
    .SLEEP (seq_out[2]),
    .FOOT  (seq_out[1]),
    .QCLR  (seq_out[0])
  );

endmodule
