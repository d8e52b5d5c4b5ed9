* sram32x8 retention: wake from collapsed rails, a read on the power-down edge, then 1 us with CLK held and a wake
.include harness.sp
.include ../build/stim/retention.sp
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xcore.vddp) v(xcore.vssa) v(xcore.bl0) v(xcore.blb15) v(xcore.dl0)
tran 0.5n $&tstop
wrdata waves.txt v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xcore.vddp) v(xcore.vssa) v(xcore.bl0) v(xcore.blb15) v(xcore.dl0)
.endc
.end
