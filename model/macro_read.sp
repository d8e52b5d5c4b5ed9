* sram32x8 model: the whole macro reads two words from a loaded state, the modes held at RUN
.include ../ip/column.sp
.include ../ip/colslice.sp
.include ../ip/sram32x8_core.sp

.option klu
.option bypass=1
* 1 Tohm from every node to ground lets the operating point converge without gmin
* stepping: half the CPU time at tt, and access within 0.02%
.option rshunt=1e12

* supplies: the VDD source carries the macro alone, through its own source resistance
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vio vio 0 {vdd}

* pins driven by kit buffers on their own supply
xdrive_clk s_clk 0 0 vio vio clk sky130_fd_sc_hd__buf_2
xdrive_csb s_csb 0 0 vio vio csb sky130_fd_sc_hd__buf_2
xdrive_web s_web 0 0 vio vio web sky130_fd_sc_hd__buf_2
xdrive_a0 s_a0 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 s_a1 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 s_a2 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 s_a3 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
xdrive_a4 s_a4 0 0 vio vio a4 sky130_fd_sc_hd__buf_2
xdrive_d0 s_d 0 0 vio vio d0 sky130_fd_sc_hd__buf_2
xdrive_d1 s_d 0 0 vio vio d1 sky130_fd_sc_hd__buf_2
xdrive_d2 s_d 0 0 vio vio d2 sky130_fd_sc_hd__buf_2
xdrive_d3 s_d 0 0 vio vio d3 sky130_fd_sc_hd__buf_2
xdrive_d4 s_d 0 0 vio vio d4 sky130_fd_sc_hd__buf_2
xdrive_d5 s_d 0 0 vio vio d5 sky130_fd_sc_hd__buf_2
xdrive_d6 s_d 0 0 vio vio d6 sky130_fd_sc_hd__buf_2
xdrive_d7 s_d 0 0 vio vio d7 sky130_fd_sc_hd__buf_2

* sequencer's output buffers on VDD, held at RUN
vrun_low run_low 0 0
vrun_high run_high 0 {vdd}
xseq_iso run_low 0 0 vdd vdd iso sky130_fd_sc_hd__buf_1
xseq_sleep run_low 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_1
xseq_foot run_high 0 0 vdd vdd foot sky130_fd_sc_hd__buf_1
xseq_qclr run_low 0 0 vdd vdd qclr sky130_fd_sc_hd__buf_1

* the macro
xcore vdd 0 clk csb web a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 iso sleep foot qclr sram32x8_core

* Q loads: a kit inverter and 20 fF of wire each
xload_q0 q0 0 0 vio vio q0_b sky130_fd_sc_hd__inv_1
cload_q0 q0 0 20f
xload_q1 q1 0 0 vio vio q1_b sky130_fd_sc_hd__inv_1
cload_q1 q1 0 20f
xload_q2 q2 0 0 vio vio q2_b sky130_fd_sc_hd__inv_1
cload_q2 q2 0 20f
xload_q3 q3 0 0 vio vio q3_b sky130_fd_sc_hd__inv_1
cload_q3 q3 0 20f
xload_q4 q4 0 0 vio vio q4_b sky130_fd_sc_hd__inv_1
cload_q4 q4 0 20f
xload_q5 q5 0 0 vio vio q5_b sky130_fd_sc_hd__inv_1
cload_q5 q5 0 20f
xload_q6 q6 0 0 vio vio q6_b sky130_fd_sc_hd__inv_1
cload_q6 q6 0 20f
xload_q7 q7 0 0 vio vio q7_b sky130_fd_sc_hd__inv_1
cload_q7 q7 0 20f

* rises at 5 and 15 ns: read word 30 (0xFF), then word 0 (0x00); A[4:1] and CSB move at
* the setup limit, 0.5 ns before each rise
vstim_clk s_clk 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vstim_csb s_csb 0 pwl(0 {vdd} 4.5n {vdd} 4.6n 0)
vstim_web s_web 0 {vdd}
vstim_d s_d 0 0
vstim_a0 s_a0 0 0
vstim_a1 s_a1 0 pwl(0 0 4.5n 0 4.6n {vdd} 14.5n {vdd} 14.6n 0)
vstim_a2 s_a2 0 pwl(0 0 4.5n 0 4.6n {vdd} 14.5n {vdd} 14.6n 0)
vstim_a3 s_a3 0 pwl(0 0 4.5n 0 4.6n {vdd} 14.5n {vdd} 14.6n 0)
vstim_a4 s_a4 0 pwl(0 0 4.5n 0 4.6n {vdd} 14.5n {vdd} 14.6n 0)

* the checkerboard in every cell and Q at 0, from the run folder
.include macro_state.sp

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 0.1n 21n 0 0.5n
wrdata macro_read.txt v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
