* sram32x8 bench harness: the macro with its sequencer co-simulated from the RTL
.include macro_io.sp

* The XSPICE bridges lower trtol from 7 to 1 for the whole circuit. Leave it so: at 7 the
* time step grew to 0.6 ns through the wake and bit cells flipped within one step.

* sequencer input gates on VDD (the first gate of each pin)
xseq_clk clk 0 0 vdd vdd seq_clk_b sky130_fd_sc_hd__inv_1
xseq_pd pd 0 0 vdd vdd seq_pd_b sky130_fd_sc_hd__inv_1
xseq_rstb rstb 0 0 vdd vdd seq_rstb_b sky130_fd_sc_hd__inv_1

* sequencer: RTL co-simulated, output stage as kit buffers on VDD
aseq_in [clk pd rstb] [d_clk d_pd d_rstb] seq_in
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
aseq [d_clk d_pd d_rstb] [d_rdy d_iso d_sleep d_foot d_qclr] seq
* d_cosim adds its own output delay, 1 ns unless set
.model seq d_cosim simulation="$ROOT/build/seq/sram_seq.so" delay=100p
aseq_out [d_rdy d_iso d_sleep d_foot d_qclr] [b_rdy b_iso b_sleep b_foot b_qclr] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xseq_rdy b_rdy 0 0 vdd vdd rdy sky130_fd_sc_hd__buf_1
xseq_iso b_iso 0 0 vdd vdd iso sky130_fd_sc_hd__buf_1
xseq_sleep b_sleep 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_1
xseq_foot b_foot 0 0 vdd vdd foot sky130_fd_sc_hd__buf_1
xseq_qclr b_qclr 0 0 vdd vdd qclr sky130_fd_sc_hd__buf_1
crdy rdy 0 10f
