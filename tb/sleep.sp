* sram32x8 power-down current, CLK held, inputs high, settled retention state
.include harness_cells.sp
.include ../build/stim/sleep.sp
.control
set wr_singlescale
set wr_vecnames
* gear: trapezoidal rings on the supply current once the time step grows
option method=gear
save v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdd) v(xcore.vddp) v(xcore.vssa)
tran 0.2n $&tstop 0 50n
wrdata waves.txt v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(vdd) v(xcore.vddp) v(xcore.vssa)
.endc
.end
