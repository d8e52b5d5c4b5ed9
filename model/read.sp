* sram32x8 model: one slice read through the timing block and the row decoder
.include fixture.sp

* RUN
vmode_sleep s_sleep 0 0
vmode_foot s_foot 0 {vdd}
vmode_iso s_iso 0 0
vmode_qclr s_qclr 0 0

* rises at 5, 15 and 25 ns: read word 0, word 30 and word 0 again; A[4:1] moves at the setup
* limit, 0.5 ns before each rise
vstim_clk s_clk 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vstim_csb s_csb 0 0
vstim_web s_web 0 {vdd}
vstim_d0 s_d0 0 0
vstim_a0 s_a0 0 0
vstim_a1 s_a1 0 pwl(0 0 14.5n 0 14.6n {vdd} 24.5n {vdd} 24.6n 0)
vstim_a2 s_a2 0 pwl(0 0 14.5n 0 14.6n {vdd} 24.5n {vdd} 24.6n 0)
vstim_a3 s_a3 0 pwl(0 0 14.5n 0 14.6n {vdd} 24.5n {vdd} 24.6n 0)
vstim_a4 s_a4 0 pwl(0 0 14.5n 0 14.6n {vdd} 24.5n {vdd} 24.6n 0)

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(wlen) v(wl0) v(wl15) v(sae) v(qi0) v(q0)
tran 0.05n 32n 0 0.2n
wrdata read.txt v(clk) v(wlen) v(wl0) v(wl15) v(sae) v(qi0) v(q0)
.endc
.end
