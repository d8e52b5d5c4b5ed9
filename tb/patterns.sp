* sram32x8 checkerboard and inverse written and read at 100 MHz, with Q held through a deselected cycle and a write
.include harness.sp
* a functional bench: reltol 2e-3 takes a fifth fewer time points, and moved the patterns
* bench's margins at tt by 1.4% at most
.option reltol=2e-3
.include ../build/stim/patterns.sp
.control
set wr_singlescale
set wr_vecnames

* pins
save v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd)

* margins: sense nodes, data lines, timing, rails
save v(xcore.xslice0.xsa_st) v(xcore.xslice1.xsa_st) v(xcore.xslice2.xsa_st) v(xcore.xslice3.xsa_st)
save v(xcore.xslice4.xsa_st) v(xcore.xslice5.xsa_st) v(xcore.xslice6.xsa_st) v(xcore.xslice7.xsa_st)
save v(xcore.xslice0.xsa_sc) v(xcore.xslice1.xsa_sc) v(xcore.xslice2.xsa_sc) v(xcore.xslice3.xsa_sc)
save v(xcore.xslice4.xsa_sc) v(xcore.xslice5.xsa_sc) v(xcore.xslice6.xsa_sc) v(xcore.xslice7.xsa_sc)
save v(xcore.dl0) v(xcore.dl1) v(xcore.dl2) v(xcore.dl3) v(xcore.dl4) v(xcore.dl5) v(xcore.dl6) v(xcore.dl7)
save v(xcore.dlb0) v(xcore.dlb1) v(xcore.dlb2) v(xcore.dlb3) v(xcore.dlb4) v(xcore.dlb5) v(xcore.dlb6) v(xcore.dlb7)
save v(xcore.sae) v(xcore.pchb) v(xcore.vddp) v(xcore.vssa)
save v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7)
save v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15)

tran 0.5n $&tstop
wrdata waves.txt v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd)
+ v(xcore.xslice0.xsa_st) v(xcore.xslice1.xsa_st) v(xcore.xslice2.xsa_st) v(xcore.xslice3.xsa_st)
+ v(xcore.xslice4.xsa_st) v(xcore.xslice5.xsa_st) v(xcore.xslice6.xsa_st) v(xcore.xslice7.xsa_st)
+ v(xcore.xslice0.xsa_sc) v(xcore.xslice1.xsa_sc) v(xcore.xslice2.xsa_sc) v(xcore.xslice3.xsa_sc)
+ v(xcore.xslice4.xsa_sc) v(xcore.xslice5.xsa_sc) v(xcore.xslice6.xsa_sc) v(xcore.xslice7.xsa_sc)
+ v(xcore.dl0) v(xcore.dl1) v(xcore.dl2) v(xcore.dl3) v(xcore.dl4) v(xcore.dl5) v(xcore.dl6) v(xcore.dl7)
+ v(xcore.dlb0) v(xcore.dlb1) v(xcore.dlb2) v(xcore.dlb3) v(xcore.dlb4) v(xcore.dlb5) v(xcore.dlb6) v(xcore.dlb7)
+ v(xcore.sae) v(xcore.pchb) v(xcore.vddp) v(xcore.vssa)
+ v(xcore.wl0) v(xcore.wl1) v(xcore.wl2) v(xcore.wl3) v(xcore.wl4) v(xcore.wl5) v(xcore.wl6) v(xcore.wl7)
+ v(xcore.wl8) v(xcore.wl9) v(xcore.wl10) v(xcore.wl11) v(xcore.wl12) v(xcore.wl13) v(xcore.wl14) v(xcore.wl15)
.endc
.end
