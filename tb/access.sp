* sram32x8 read access time, inputs at the setup limit
.include harness.sp
.include ../build/stim/access.sp
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) 
tran 0.1n $&tstop 0 0.5n
wrdata waves.txt v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) 
.endc
.end
