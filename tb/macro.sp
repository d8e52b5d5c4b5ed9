* sram32x8 whole macro: both checkerboards over 32 words, 1 us retention, wake, every bit read back
.include harness.sp
.include ../build/stim/macro.sp
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) 
tran 0.5n $&tstop
wrdata waves.txt v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) 
.endc
.end
