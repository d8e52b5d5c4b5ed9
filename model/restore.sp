* sram32x8 model: VDDP restored from collapsed rails once SLEEP falls
.include fixture.sp

* The fixture carries one io; the other seven io's VDDP wiring, bitlines and data lines charge
* with VDDP, 7 x (55 fF + 4 x 14 fF + 2 x 10 fF)
cother_io vddp 0 0.9p

* SETTLE from RETAIN at the CLK fall at 1 ns: SLEEP falls and FOOT rises, ISO and QCLR stay
* high, so the wordlines stay clamped and the precharge on while the clock runs
vmode_sleep s_sleep 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vmode_foot s_foot 0 pwl(0 0 1n 0 1.1n {vdd})
vmode_iso s_iso 0 {vdd}
vmode_qclr s_qclr 0 {vdd}
vstim_clk s_clk 0 pulse({vdd} 0 1n 0.1n 0.1n 4.9n 10n)
vstim_csb s_csb 0 {vdd}
vstim_web s_web 0 {vdd}
vstim_d0 s_d0 0 0
vstim_a0 s_a0 0 0
vstim_a1 s_a1 0 0
vstim_a2 s_a2 0 0
vstim_a3 s_a3 0 0
vstim_a4 s_a4 0 0

* collapsed periphery
.ic v(vddp)=0 v(bl0)=0 v(blb0)=0 v(bl1)=0 v(blb1)=0 v(dl0)=0 v(dlb0)=0

.control
set wr_singlescale
set wr_vecnames
save v(sleep) v(vddp)
tran 0.05n 100n 0 0.5n
wrdata restore.txt v(sleep) v(vddp)
.endc
.end
