* sram32x8 one io of the core, with the other seven io's loads
.include ../ip/bitcell.sp
.include ../ip/column.sp
.include ../ip/wdriver.sp
.include ../ip/senseamp.sp
.include ../ip/colslice.sp
.include ../ip/timing.sp
.include ../ip/rowdec.sp
.include ../ip/power.sp

.option klu
.option bypass=1

* supplies: VDD carries the fixture alone, through its own source resistance
vdd vdd_source 0 {vdd}
rvdd vdd_source vdd 0.5
vio vio 0 {vdd}

* pins driven by kit buffers on their own supply
xdrive_clk s_clk 0 0 vio vio clk sky130_fd_sc_hd__buf_2
xdrive_csb s_csb 0 0 vio vio csb sky130_fd_sc_hd__buf_2
xdrive_web s_web 0 0 vio vio web sky130_fd_sc_hd__buf_2
xdrive_a0 s_a0 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
xdrive_a1 s_a1 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
xdrive_a2 s_a2 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
xdrive_a3 s_a3 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
xdrive_a4 s_a4 0 0 vio vio a4 sky130_fd_sc_hd__buf_2
xdrive_d0 s_d0 0 0 vio vio d0 sky130_fd_sc_hd__buf_2

* blocks, wired as in the core; bit 0 only
xpower sleep foot iso qclr isoi qclri qi0 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 vdd vddp vssa 0 power
xtiming clk csb web a0 isoi pchb wlen sae rdwb le wen lclk sel0 sel0b sel1 sel1b vddp 0 timing
xrowdec a1 a2 a3 a4 lclk wlen isoi wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vddp 0 rowdec
xslice0 bl0 blb0 dl0 dlb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb sel0 sel0b d0 wen lclk sae rdwb le qclri qi0 vdd vddp vssa 0 colslice
xcolumn0 bl1 blb1 dl0 dlb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb sel1 sel1b vdd vddp vssa 0 column

* Gate load of the seven slices and columns left out, one device a net at their summed
* width with its channel tied as the real gates see it: cheaper than the 1,400 devices
* that would carry it. Per bit: PCHB 7 um PMOS (precharge, equalizer, SA reset), SAE 3 um n and 2 um p
* each (tail and reset), RDWB 2 um p (isolation), LE 1.5 n and 1 p, WEN 4 n, LCLK 0.84 n and 1.68 p,
* 2 um on each mux select, QCLR 1 n; on each wordline 0.84 um a cell for 14 columns.
xlpchb vddp pchb vddp vddp sky130_fd_pr__pfet_01v8 w=49 l=0.15 ad=14.21 as=14.21 pd=98.58 ps=98.58
xlsaep vddp sae vddp vddp sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlrdwb vddp rdwb vddp vddp sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlsaen 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
xllep vddp le vddp vddp sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xllen 0 le 0 0 sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xlwen 0 wen 0 0 sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
xllclkp vddp lclk vddp vddp sky130_fd_pr__pfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xllclkn 0 lclk 0 0 sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.705 as=1.705 pd=12.34 ps=12.34
xlsel0 0 sel0 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlsel0b vddp sel0b vddp vddp sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlsel1 0 sel1 0 0 sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlsel1b vddp sel1b vddp vddp sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xlqclr 0 qclri 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlwl0 0 wl0 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl1 0 wl1 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl2 0 wl2 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl3 0 wl3 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl4 0 wl4 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl5 0 wl5 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl6 0 wl6 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl7 0 wl7 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl8 0 wl8 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl9 0 wl9 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl10 0 wl10 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl11 0 wl11 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl12 0 wl12 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl13 0 wl13 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl14 0 wl14 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1
xlwl15 0 wl15 0 0 sky130_fd_pr__nfet_01v8 w=11.76 l=0.15 ad=3.41 as=3.41 pd=24.1 ps=24.1

* Wire loads of the core's nets (ip/gen_core.py), and on each net that crosses the slices the
* seven other slices' extracted wiring: wordline 1.5 fF a slice, PCHB 4.1, SAE 9.8, LE 2.7,
* LCLK 2.7, RDWB 2.0, WEN 1.4, SEL 2.4, SELB 2.8, QCLR 0.3. The drawn slice's own bitlines
* carry their extracted wiring alone.
cwl0 wl0 0 22f
cwl1 wl1 0 22f
cwl2 wl2 0 22f
cwl3 wl3 0 22f
cwl4 wl4 0 22f
cwl5 wl5 0 22f
cwl6 wl6 0 22f
cwl7 wl7 0 22f
cwl8 wl8 0 22f
cwl9 wl9 0 22f
cwl10 wl10 0 22f
cwl11 wl11 0 22f
cwl12 wl12 0 22f
cwl13 wl13 0 22f
cwl14 wl14 0 22f
cwl15 wl15 0 22f
cbl1 bl1 0 10f
cblb1 blb1 0 10f
cdl0 dl0 0 3f
cdlb0 dlb0 0 3f
cqi0 qi0 0 15f
cpchb pchb 0 50f
csae sae 0 89f
crdwb rdwb 0 34f
cle le 0 39f
cwen wen 0 30f
clclk lclk 0 50f
cisoi isoi 0 40f
cqclri qclri 0 23f
csel0 sel0 0 37f
csel0b sel0b 0 40f
csel1 sel1 0 20f
csel1b sel1b 0 20f

* Q load: a kit inverter and 20 fF of wire
xload_q0 q0 0 0 vio vio q0_b sky130_fd_sc_hd__inv_1
cload_q0 q0 0 20f
