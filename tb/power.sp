* sram32x8 active power, alternating reads and writes at 100 MHz
.include harness_cells.sp
.include ../build/stim/power.sp
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdd)
tran 0.1n $&tstop
wrdata waves.txt v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdd)
.endc
.end
