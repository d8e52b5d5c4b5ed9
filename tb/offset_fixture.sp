* sram32x8 sense amplifier offset fixture: the slice's amplifier fired by the macro's own timing block
.include ../ip/column.sp
.include ../ip/colslice.sp
.param vin=0
.option klu
.option bypass=1

* supplies
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vddp vddp_s 0 {vdd}
rvddp vddp_s vddp 1
vvssa vssa_s 0 0
rvssa vssa_s vssa 1
vio vio 0 {vdd}

* data lines of the amplifier under test: 100 mV below VDDP, as at SAE in a read
vdl dl_s 0 {vdd - 0.1 + vin/2}
rdl dl_s dl 3k
cdl dl 0 50f
vdlb dlb_s 0 {vdd - 0.1 - vin/2}
rdlb dlb_s dlb 3k
cdlb dlb 0 50f

* one read: CLK rises at 1 ns and stays high until the amplifier has decided
vclk s_clk 0 pwl(0 0 1n 0 1.1n {vdd})
xdrive_clk s_clk 0 0 vio vio clk sky130_fd_sc_hd__buf_2
vcsb csb_s 0 0
rcsb csb_s csb 100
vweb web_s 0 {vdd}
rweb web_s web 100
va0 a0_s 0 0
ra0 a0_s a0 100
viso iso_s 0 0
riso iso_s iso 100
* output latch cleared before the read
vqclr qclr_s 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rqclr qclr_s qclr 100

* the macro's timing block drives PCHB, SAE, RDWB, LE, WEN and LCLK
xtiming clk csb web a0 iso pchb wlen sae rdwb le wen lclk sel0 sel0b sel1 sel1b vddp 0 timing

* the slice under test, mux off and word lines low, and the unselected column on its data lines
vwl wl_s 0 0
rwl wl_s wl 100
vsel sel_s 0 0
rsel sel_s sel 100
vselb selb_s 0 {vdd}
rselb selb_s selb 100
vd d_s 0 0
rd d_s d 100
xs bl blb dl dlb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pchb sel selb d wen lclk sae rdwb le qclr qi vdd vddp vssa 0 colslice
xu bl1 blb1 dl dlb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pchb sel selb vdd vddp vssa 0 column
cqi qi 0 30f

* the other seven amplifiers on SAE, RDWB, LE and PCHB, each reading a 100 mV split
vdlo dlo_s 0 {vdd - 0.1}
rdlo dlo_s dlo 1k
rdlbo vddp dlbo 1k
xsa1 dlo dlbo sae rdwb le qclr qi1 pchb vddp 0 senseamp
xsa2 dlo dlbo sae rdwb le qclr qi2 pchb vddp 0 senseamp
xsa3 dlo dlbo sae rdwb le qclr qi3 pchb vddp 0 senseamp
xsa4 dlo dlbo sae rdwb le qclr qi4 pchb vddp 0 senseamp
xsa5 dlo dlbo sae rdwb le qclr qi5 pchb vddp 0 senseamp
xsa6 dlo dlbo sae rdwb le qclr qi6 pchb vddp 0 senseamp
xsa7 dlo dlbo sae rdwb le qclr qi7 pchb vddp 0 senseamp

* gate loads of the blocks not in this bench, the core's wire estimates (20 fF a net) and the
* other seven slices' own extracted tracks (PCHB 4.1, SAE 9.8, RDWB 2.0, LE 2.7 fF a slice)
* PCHB: 15 more columns' precharge and equalizer gates (2.5 um each)
cpchb pchb 0 110f
csae sae 0 89f
crdwb rdwb 0 35f
cle le 0 39f
* WLEN: 4 predecoder gates, the LCLK gate and the precharge replica; WEN and LCLK: 7 more
* write drivers and the latches
cwlen wlen 0 45f
cwen wen 0 80f
clclk lclk 0 100f
csel sel0 0 30f
cselb sel0b 0 30f
csel1 sel1 0 30f
csel1b sel1b 0 30f
