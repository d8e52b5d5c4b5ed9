* sram32x8 bench pins: the core, its supplies, pin drivers and loads
.include ../ip/column.sp
.include ../ip/colslice.sp
.include ../ip/sram32x8_core.sp

.option klu
* skip evaluating devices whose terminals did not move: about 12% less CPU
.option bypass=1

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
xdrive_d0 s_d0 0 0 vio vio d0 sky130_fd_sc_hd__buf_2
xdrive_d1 s_d1 0 0 vio vio d1 sky130_fd_sc_hd__buf_2
xdrive_d2 s_d2 0 0 vio vio d2 sky130_fd_sc_hd__buf_2
xdrive_d3 s_d3 0 0 vio vio d3 sky130_fd_sc_hd__buf_2
xdrive_d4 s_d4 0 0 vio vio d4 sky130_fd_sc_hd__buf_2
xdrive_d5 s_d5 0 0 vio vio d5 sky130_fd_sc_hd__buf_2
xdrive_d6 s_d6 0 0 vio vio d6 sky130_fd_sc_hd__buf_2
xdrive_d7 s_d7 0 0 vio vio d7 sky130_fd_sc_hd__buf_2
xdrive_pd s_pd 0 0 vio vio pd sky130_fd_sc_hd__buf_2
xdrive_rstb s_rstb 0 0 vio vio rstb sky130_fd_sc_hd__buf_2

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
