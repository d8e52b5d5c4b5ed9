* rowdec: A[4:1] latches, 2:4 predecoders, 16 NAND2 + wordline drivers, ISO clamps

* transparent-low latch, input on a gate (R12)
.subckt rowdec_lat D LCK LKB Q QB VDDP VSS
* input delay: adds hold margin, setup has slack
xp7 d1 D VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn7 d1 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp8 d2 d1 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn8 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input clocked inverter
xp1 n1 d2 VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 X LCK n1 VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 X LKB n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 n2 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* storage inverter
xp3 Q X VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 Q X VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* keeper, on while LCK high; weak so the input wins at once
xp4 n3 Q VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp5 X LKB n3 VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 X LCK n4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4 n4 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* complement
xp6 QB Q VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* predecode AND2, drives 4 NAND3 inputs (about 14 um of gate)
.subckt rowdec_pre A B Y VDDP VSS
xp1 YB A VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 YB B VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 YB A n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 Y YB VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3 Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

* predecode AND3 with WLEN: only one of the four lines pulses each access,
* so WLEN loads four gates instead of sixteen rows; drives 4 row inputs
.subckt rowdec_pre_en A B EN Y VDDP VSS
xp1 YB A VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 YB B VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 YB EN VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 YB EN n2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn2 n2 B n1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn1 n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp4 Y YB VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn4 Y YB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

* one row: NAND2 (the enabled A line next to the output), WL driver, clamp
.subckt rowdec_row PA PB ISO WL VDDP VSS
xp1 WLB PA VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp2 WLB PB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn2 WLB PA n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 n1 PB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* driver: 30 fF, 10-90 rise < 150 ps at tt
xp4 WL WLB VDDP VDDP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4 WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp on ISO (VDD domain): holds WL low while VDDP collapses
xn5 WL ISO VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt rowdec A1 A2 A3 A4 LCLK WLEN ISO WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 VDD VDDP VSS
* local latch clock
xp1 LKB LCLK VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 LKB LCLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* address latches
xl1 A1 LCLK LKB q1 q1b VDDP VSS rowdec_lat
xl2 A2 LCLK LKB q2 q2b VDDP VSS rowdec_lat
xl3 A3 LCLK LKB q3 q3b VDDP VSS rowdec_lat
xl4 A4 LCLK LKB q4 q4b VDDP VSS rowdec_lat
* predecode A2A1, enabled by WLEN
xpa0 q1b q2b WLEN pa0 VDDP VSS rowdec_pre_en
xpa1 q1 q2b WLEN pa1 VDDP VSS rowdec_pre_en
xpa2 q1b q2 WLEN pa2 VDDP VSS rowdec_pre_en
xpa3 q1 q2 WLEN pa3 VDDP VSS rowdec_pre_en
* predecode A4A3
xpb0 q3b q4b pb0 VDDP VSS rowdec_pre
xpb1 q3 q4b pb1 VDDP VSS rowdec_pre
xpb2 q3b q4 pb2 VDDP VSS rowdec_pre
xpb3 q3 q4 pb3 VDDP VSS rowdec_pre
* rows, k = 4*(A4A3) + (A2A1)
xr0 pa0 pb0 ISO WL0 VDDP VSS rowdec_row
xr1 pa1 pb0 ISO WL1 VDDP VSS rowdec_row
xr2 pa2 pb0 ISO WL2 VDDP VSS rowdec_row
xr3 pa3 pb0 ISO WL3 VDDP VSS rowdec_row
xr4 pa0 pb1 ISO WL4 VDDP VSS rowdec_row
xr5 pa1 pb1 ISO WL5 VDDP VSS rowdec_row
xr6 pa2 pb1 ISO WL6 VDDP VSS rowdec_row
xr7 pa3 pb1 ISO WL7 VDDP VSS rowdec_row
xr8 pa0 pb2 ISO WL8 VDDP VSS rowdec_row
xr9 pa1 pb2 ISO WL9 VDDP VSS rowdec_row
xr10 pa2 pb2 ISO WL10 VDDP VSS rowdec_row
xr11 pa3 pb2 ISO WL11 VDDP VSS rowdec_row
xr12 pa0 pb3 ISO WL12 VDDP VSS rowdec_row
xr13 pa1 pb3 ISO WL13 VDDP VSS rowdec_row
xr14 pa2 pb3 ISO WL14 VDDP VSS rowdec_row
xr15 pa3 pb3 ISO WL15 VDDP VSS rowdec_row
.ends
