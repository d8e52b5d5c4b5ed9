* sram32x8 sense amplifier: latch type with PMOS isolation, output latch and QI driver
.subckt senseamp DL DLB SAE RDWB LE QCLR QI PCHB VDDP VSS
* isolation, open only while RDWB = 0 (selected read, before SAE): in a write
* DL at 0 V would leave ST or SC near |Vtp| and the S or R inverter conducting
xit ST RDWB DL VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic SC RDWB DLB VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS pair, 4/0.5 a side as two halves for common centroid. The offset budget
* of about 6 mV sigma sets the area, and no more: every read recharges it
xnt0 ST SC TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnt1 ST SC TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc0 SC ST TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc1 SC ST TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS pair, 2/0.5 a side: at L = 1 the latch regenerated with a 7 ns time
* constant at ss near its trip point
xpt ST SC VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc SC ST VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset of ST and SC once SAE has fallen and while PCHB is low: without it the
* latch held its last decision against the isolation devices, and at ss the
* low node was still near 0.8 V at the next sense. SAE drives the inner
* device of each stack, so its edge reaches ST and SC alike; no equalizer, whose
* one-sided SAE gate kicked ST 16 mV above SC
xrt1 rt SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt0 ST PCHB rt VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc1 rc SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrc0 SC PCHB rc VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail, half its old width with the pair: the decision stays well inside the
* access time at ss, and SAE carries 5 um of gate a column
xtl TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* set/reset sense, equal loads on ST and SC. Skewed to trip above mid-rail
* (0.91 V at tt, 0.78 V at ss, 1.62 V, -40 C): a common-mode dip of the latch
* (both nodes near Vtn at ss) then drives S and R both fully high, which the
* output latch holds, instead of leaving them mid-rail
xsn S SC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp S SC VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrn R ST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp R ST VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* reset and latch enable, active low for the pull-up; RB skewed low so a
* rising R blocks the set stack early
xrbn RB R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbp RB R VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlen LEB LE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlep LEB LE VDDP VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output latch node LB (QI = not LB), moves only while LE = 1:
* set (S and not R) pulls it low, reset (R and not S) high; S and R both high
* is a hold
xls2 LB LE LS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls1 LS1 S LS0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls0 LS0 RB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr2 LB LEB LR1 VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlr1 LR1 RB LR0 VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlr0 LR0 S VDDP VDDP sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* clear; QCLR (VDD domain) on a gate only
xclr L QCLR VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeper; long channels on the side the three-high stacks overwrite
xkn0 LB L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp0 LB L VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn1 L LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp1 L LB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* QI driver for ~30 fF (power's Q gate and wire)
xqn QI LB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xqp QI LB VDDP VDDP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends senseamp
