* sram32x8 checkerboard and inverse written and read at 100 MHz, with Q held through a deselected cycle and a write
.include harness.sp
.include ../build/stim/patterns.sp
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) 
tran 0.5n $&tstop
wrdata waves.txt v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) 
.endc
.end
