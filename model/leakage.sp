* sram32x8 model: retention leakage of the power block, the sequencer's cells and one column
.include ../ip/column.sp

.option klu
* currents of femtoamperes at the cold corners: the default gmin and abstol would swamp them
.option gmin=1e-15 abstol=1e-15

* each part on its own VDD source
vdd_power vdd_power 0 {vdd}
vdd_sequencer vdd_sequencer 0 {vdd}
vdd_array vdd_array 0 {vdd}
vio vio 0 {vdd}

* VDDP and every net of the periphery collapsed to 0 V. The header's current into VDDP is
* then the most it can pass, and the periphery draws just that once VDDP settles.
vvddp_header vddp_header 0 0
vvddp_array vddp_array 0 0

* VSSA swept from 0.1 to 0.8 V, past its settled level at every corner (0.6 V at most); the
* column takes its share through an ammeter
vvssa vssa 0 0.5
vsense_array vssa vssa_array 0

* sequencer: pin gates and output buffers on VDD in RETAIN (CLK low, PD and RSTB high;
* RDY 0, ISO 1, SLEEP 1, FOOT 0, QCLR 1)
vpin_clk pin_clk 0 0
vpin_pd pin_pd 0 {vdd}
vpin_rstb pin_rstb 0 {vdd}
xseq_clk pin_clk 0 0 vdd_sequencer vdd_sequencer seq_clk_b sky130_fd_sc_hd__inv_1
xseq_pd pin_pd 0 0 vdd_sequencer vdd_sequencer seq_pd_b sky130_fd_sc_hd__inv_1
xseq_rstb pin_rstb 0 0 vdd_sequencer vdd_sequencer seq_rstb_b sky130_fd_sc_hd__inv_1
vseq_low seq_low 0 0
vseq_high seq_high 0 {vdd}
* QCLR high in the sweep; in the transient it rises at 1 ns, from RUN, to time Q's clear
vseq_qclr b_qclr 0 dc {vdd} pwl(0 0 1n 0 1.1n {vdd})
xseq_rdy seq_low 0 0 vdd_sequencer vdd_sequencer rdy sky130_fd_sc_hd__buf_1
xseq_iso seq_high 0 0 vdd_sequencer vdd_sequencer iso sky130_fd_sc_hd__buf_1
xseq_sleep seq_high 0 0 vdd_sequencer vdd_sequencer sleep sky130_fd_sc_hd__buf_1
xseq_foot seq_low 0 0 vdd_sequencer vdd_sequencer foot sky130_fd_sc_hd__buf_1
xseq_qclr b_qclr 0 0 vdd_sequencer vdd_sequencer qclr sky130_fd_sc_hd__buf_1
crdy rdy 0 10f

* power block; QI0 collapsed in the sweep, holding a read 1 in the transient
vqi0 qi0 0 dc 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xpower sleep foot iso qclr isoi qclri qi0 vddp_header vddp_header vddp_header vddp_header
+ vddp_header vddp_header vddp_header q0 q1 q2 q3 q4 q5 q6 q7 vdd_power vddp_header
+ vssa 0 power
cisoi isoi 0 40f
cqclri qclri 0 20f
xload_q0 q0 0 0 vio vio q0_b sky130_fd_sc_hd__inv_1
cload_q0 q0 0 20f

* one column of 16 cells, wordlines clamped low, the rest on the collapsed VDDP
xcolumn vddp_array vddp_array vddp_array vddp_array 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddp_array vddp_array vddp_array vdd_array vddp_array vssa_array 0 column
.nodeset v(xcolumn.xc0.q)={vdd} v(xcolumn.xc0.qb)=0.1 v(xcolumn.xc1.q)=0.1 v(xcolumn.xc1.qb)={vdd}
.nodeset v(xcolumn.xc2.q)={vdd} v(xcolumn.xc2.qb)=0.1 v(xcolumn.xc3.q)=0.1 v(xcolumn.xc3.qb)={vdd}
.nodeset v(xcolumn.xc4.q)={vdd} v(xcolumn.xc4.qb)=0.1 v(xcolumn.xc5.q)=0.1 v(xcolumn.xc5.qb)={vdd}
.nodeset v(xcolumn.xc6.q)={vdd} v(xcolumn.xc6.qb)=0.1 v(xcolumn.xc7.q)=0.1 v(xcolumn.xc7.qb)={vdd}
.nodeset v(xcolumn.xc8.q)={vdd} v(xcolumn.xc8.qb)=0.1 v(xcolumn.xc9.q)=0.1 v(xcolumn.xc9.qb)={vdd}
.nodeset v(xcolumn.xc10.q)={vdd} v(xcolumn.xc10.qb)=0.1 v(xcolumn.xc11.q)=0.1 v(xcolumn.xc11.qb)={vdd}
.nodeset v(xcolumn.xc12.q)={vdd} v(xcolumn.xc12.qb)=0.1 v(xcolumn.xc13.q)=0.1 v(xcolumn.xc13.qb)={vdd}
.nodeset v(xcolumn.xc14.q)={vdd} v(xcolumn.xc14.qb)=0.1 v(xcolumn.xc15.q)=0.1 v(xcolumn.xc15.qb)={vdd}

* A DC sweep, so no charging current blurs the leakage; the cells hold their nodesets from
* one point to the next, and the driver checks that they did
.control
set wr_singlescale
set wr_vecnames
dc vvssa 0.1 0.8 0.05
wrdata leakage.txt i(vdd_power) i(vdd_sequencer) i(vdd_array) i(vvddp_header) i(vvssa) i(vsense_array) v(xcolumn.xc0.q) v(xcolumn.xc0.qb) v(xcolumn.xc1.q) v(xcolumn.xc1.qb)
tran 0.01n 3n
wrdata clear.txt v(b_qclr) v(q0)
.endc
.end
