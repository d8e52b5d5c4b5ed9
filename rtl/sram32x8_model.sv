// Timed real-number model of the sram32x8 macro.
//
// Inputs are captured at the CLK rise, and a read puts the addressed word on Q one access time
// later, the access being the sum of the read path's stages. The power modes come from the
// macro's own sequencer; the periphery supply is valid a restore time after SLEEP falls, and the
// power-down current is the sum of the retention leakages. Q goes to X wherever the transistors
// would give no valid data: a bad input window, an unknown address, an unwritten word or a read
// before the supply is back.

`timescale 1ns / 1ps

module sram32x8_model #(
  // Defaults are the typical corner (tt, 1.8 V, 27 C) as the model bench characterises it
  // (signoff sim signoff/sram32.toml model --corner tt); other corners pass their own.

  // read path, ns
  parameter real T_CLK_WLEN_NS  = 0.222692,   // CLK pin to WLEN
  parameter real T_WORDLINE_NS  = 0.2154,     // WLEN to the wordline
  parameter real T_SPLIT_NS     = 0.697256,   // wordline to SAE, the bitline split
  parameter real T_SENSE_NS     = 0.529554,   // SAE to the output latch (QI)
  parameter real T_OUTPUT_NS    = 0.266502,   // QI to the Q pin
  parameter real T_CLEAR_NS     = 0.42912,    // QCLR to Q low

  // input window, ns
  parameter real T_SETUP_NS     = 0.5,
  parameter real T_HOLD_NS      = 0.3,

  // wake, ns
  parameter real T_RESTORE_NS   = 6.92353,    // SLEEP fall to VDDP valid

  // retention leakage, uA
  parameter real I_ARRAY_UA     = 2.45393e-3, // cells from VDD, VSSA raised
  parameter real I_HEADER_UA    = 2.86519e-4, // header off, into the collapsed VDDP
  parameter real I_DRIVERS_UA   = 2.65445e-6, // mode drivers and Q gates on VDD
  parameter real I_SEQUENCER_UA = 1.09872e-5  // sequencer cells on VDD
) (
  input  logic       CLK, CSB, WEB,
  input  logic [4:0] A,
  input  logic [7:0] D,
  output logic [7:0] Q,
  input  logic       PD, RSTB,
  output logic       RDY
);

  localparam int  WORDS = 32;
  localparam real EPS_NS = 1.0e-3;

  // figures
  real access_ns = T_CLK_WLEN_NS + T_WORDLINE_NS + T_SPLIT_NS + T_SENSE_NS + T_OUTPUT_NS;
  real pd_ua     = I_ARRAY_UA + I_HEADER_UA + I_DRIVERS_UA + I_SEQUENCER_UA;
  real wake_ns   = -1.0;

  // sequencer
  logic iso, sleep, foot, qclr;

  // the sequencer's own settle count, as the transistor benches use it
  sram_seq u_seq (
    .CLK   (CLK),
    .PD    (PD),
    .RSTB  (RSTB),
    .RDY   (RDY),
    .ISO   (iso),
    .SLEEP (sleep),
    .FOOT  (foot),
    .QCLR  (qclr)
  );

  // VDDP: valid a restore time after SLEEP falls
  logic        vddp_ok = 1'bx;
  int unsigned sleep_moves = 0;

  task automatic restore(input int unsigned move);
    #(T_RESTORE_NS);
    if (move == sleep_moves)
      vddp_ok = 1'b1;
  endtask

  always @(sleep) begin
    sleep_moves++;
    vddp_ok = $isunknown(sleep) ? 1'bx : 1'b0;
    if (sleep === 1'b0)
      fork
        restore(sleep_moves);
      join_none
  end

  // input changes against the last rise
  realtime    t_rise = -1.0e9;
  realtime    t_csb = -1.0e9, t_web = -1.0e9;
  realtime    t_a [5];
  realtime    t_d [8];
  logic       csb_late, web_late;
  logic [4:0] a_late, a_seen;
  logic [7:0] d_late, d_seen;

  initial begin
    foreach (t_a[i]) t_a[i] = -1.0e9;
    foreach (t_d[i]) t_d[i] = -1.0e9;
  end

  function automatic logic in_hold();
    return $realtime < t_rise + T_HOLD_NS - EPS_NS;
  endfunction

  function automatic logic in_setup(input realtime t_change);
    return t_change > t_rise - T_SETUP_NS + EPS_NS;
  endfunction

  always @(CSB) begin
    t_csb = $realtime;
    if (in_hold()) csb_late = 1'b1;
  end

  always @(WEB) begin
    t_web = $realtime;
    if (in_hold()) web_late = 1'b1;
  end

  always @(A) begin
    for (int i = 0; i < 5; i++)
      if (A[i] !== a_seen[i]) begin
        t_a[i] = $realtime;
        if (in_hold()) a_late[i] = 1'b1;
      end
    a_seen = A;
  end

  always @(D) begin
    for (int i = 0; i < 8; i++)
      if (D[i] !== d_seen[i]) begin
        t_d[i] = $realtime;
        if (in_hold()) d_late[i] = 1'b1;
      end
    d_seen = D;
  end

  // array and output latch
  logic [7:0] mem [WORDS];
  logic [7:0] qi = 8'hxx;
  logic       q_clear = 1'bx;
  logic       waking = 1'b0;
  realtime    t_release;

  initial
    foreach (mem[w]) mem[w] = 8'hxx;

  function automatic logic [7:0] merge(input logic [7:0] x, input logic [7:0] y);
    for (int i = 0; i < 8; i++)
      merge[i] = (x[i] === y[i]) ? x[i] : 1'bx;
  endfunction

  function automatic logic addressed(input int w, input logic [4:0] addr);
    for (int i = 0; i < 5; i++)
      if (addr[i] !== 1'bx && addr[i] !== ((w >> i) & 1))
        return 1'b0;
    return 1'b1;
  endfunction

  // a read's data reaches Q one access after its rise
  task automatic land(input logic [7:0] data, input realtime t_clk);
    #(t_clk + access_ns - $realtime);
    qi = data;
    if (waking && !$isunknown(data)) begin
      wake_ns = $realtime - t_release;
      waking  = 1'b0;
    end
  endtask

  // QCLR clears the output latch a clear time after it rises, and holds Q low
  always @(qclr)
    q_clear <= #(T_CLEAR_NS) qclr;

  always @(q_clear)
    if (q_clear === 1'b1)
      qi = 8'h00;
    else if (q_clear !== 1'b0)
      qi = 8'hxx;

  assign Q = (q_clear === 1'b0) ? qi : (q_clear === 1'b1) ? 8'h00 : 8'hxx;

  // wake: PD released in retention
  always @(negedge PD)
    if (sleep === 1'b1) begin
      t_release = $realtime;
      waking    = 1'b1;
    end

  // access
  logic [4:0] addr;
  logic [7:0] data, written;
  logic       csb_v, web_v, iso_v, vddp_v, select;
  logic [4:0] a_bad;
  logic [7:0] d_bad;

  always @(posedge CLK) begin
    t_rise   = $realtime;
    csb_late = 1'b0;
    web_late = 1'b0;
    a_late   = '0;
    d_late   = '0;
    csb_v    = CSB;
    web_v    = WEB;
    addr     = A;
    data     = D;
    iso_v    = iso;
    vddp_v   = vddp_ok;
    for (int i = 0; i < 5; i++) a_bad[i] = in_setup(t_a[i]) || $isunknown(A[i]);
    for (int i = 0; i < 8; i++) d_bad[i] = in_setup(t_d[i]) || $isunknown(D[i]);
    if (in_setup(t_csb)) csb_v = 1'bx;
    if (in_setup(t_web)) web_v = 1'bx;

    // the hold window closes
    #(T_HOLD_NS);
    if (csb_late) csb_v = 1'bx;
    if (web_late) web_v = 1'bx;
    a_bad |= a_late;
    d_bad |= d_late;
    for (int i = 0; i < 5; i++) if (a_bad[i]) addr[i] = 1'bx;
    for (int i = 0; i < 8; i++) if (d_bad[i]) data[i] = 1'bx;
    select = !csb_v && !iso_v;

    // write: the word at the addressed row and A0 column takes D
    if (select !== 1'b0 && web_v !== 1'b1) begin
      written = (vddp_v === 1'b1) ? data : 8'hxx;
      for (int w = 0; w < WORDS; w++)
        if (addressed(w, addr))
          mem[w] = (select === 1'b1 && web_v === 1'b0 && !$isunknown(addr))
                   ? written : merge(mem[w], written);
    end

    // read
    if (select !== 1'b0 && web_v !== 1'b0) begin
      logic [7:0] word;
      logic       first;
      first = 1'b1;
      word  = 8'hxx;
      for (int w = 0; w < WORDS; w++)
        if (addressed(w, addr)) begin
          word  = first ? mem[w] : merge(word, mem[w]);
          first = 1'b0;
        end
      if (vddp_v !== 1'b1)
        word = 8'hxx;
      if (select !== 1'b1 || web_v !== 1'b1)
        word = merge(qi, word);
      fork
        land(word, t_rise);
      join_none
    end
  end

endmodule
