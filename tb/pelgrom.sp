* Vth mismatch of nfet_01v8 and pfet_01v8 pairs, for the Pelgrom coefficients
* Each pair is two diode-connected devices at the same current density (0.5 uA per square);
* since the kit's mismatch is on Vth alone, dVgs of a pair is its dVth.
vdd vdd 0 {vdd}
in_0p42x0p15a vdd gn_0p42x0p15a 1.4e-06
xn_0p42x0p15a gn_0p42x0p15a gn_0p42x0p15a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
in_0p42x0p15b vdd gn_0p42x0p15b 1.4e-06
xn_0p42x0p15b gn_0p42x0p15b gn_0p42x0p15b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
in_0p84x0p15a vdd gn_0p84x0p15a 2.8e-06
xn_0p84x0p15a gn_0p84x0p15a gn_0p84x0p15a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
in_0p84x0p15b vdd gn_0p84x0p15b 2.8e-06
xn_0p84x0p15b gn_0p84x0p15b gn_0p84x0p15b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
in_4p0x0p5a vdd gn_4p0x0p5a 4e-06
xn_4p0x0p5a gn_4p0x0p5a gn_4p0x0p5a 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
in_4p0x0p5b vdd gn_4p0x0p5b 4e-06
xn_4p0x0p5b gn_4p0x0p5b gn_4p0x0p5b 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
in_1p0x1p0a vdd gn_1p0x1p0a 5e-07
xn_1p0x1p0a gn_1p0x1p0a gn_1p0x1p0a 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
in_1p0x1p0b vdd gn_1p0x1p0b 5e-07
xn_1p0x1p0b gn_1p0x1p0b gn_1p0x1p0b 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
in_4p0x4p0a vdd gn_4p0x4p0a 5e-07
xn_4p0x4p0a gn_4p0x4p0a gn_4p0x4p0a 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
in_4p0x4p0b vdd gn_4p0x4p0b 5e-07
xn_4p0x4p0b gn_4p0x4p0b gn_4p0x4p0b 0 0 sky130_fd_pr__nfet_01v8 w=4.0 l=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
ip_0p42x0p15a gp_0p42x0p15a 0 1.4e-06
xp_0p42x0p15a gp_0p42x0p15a gp_0p42x0p15a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ip_0p42x0p15b gp_0p42x0p15b 0 1.4e-06
xp_0p42x0p15b gp_0p42x0p15b gp_0p42x0p15b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
ip_4p0x1p0a gp_4p0x1p0a 0 2e-06
xp_4p0x1p0a gp_4p0x1p0a gp_4p0x1p0a vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
ip_4p0x1p0b gp_4p0x1p0b 0 2e-06
xp_4p0x1p0b gp_4p0x1p0b gp_4p0x1p0b vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=1.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
ip_1p0x1p0a gp_1p0x1p0a 0 5e-07
xp_1p0x1p0a gp_1p0x1p0a gp_1p0x1p0a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
ip_1p0x1p0b gp_1p0x1p0b 0 5e-07
xp_1p0x1p0b gp_1p0x1p0b gp_1p0x1p0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
ip_4p0x4p0a gp_4p0x4p0a 0 5e-07
xp_4p0x4p0a gp_4p0x4p0a gp_4p0x4p0a vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
ip_4p0x4p0b gp_4p0x4p0b 0 5e-07
xp_4p0x4p0b gp_4p0x4p0b gp_4p0x4p0b vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=4.0 ad=1.16 as=1.16 pd=8.58 ps=8.58
ip_4p0x0p5a gp_4p0x0p5a 0 4e-06
xp_4p0x0p5a gp_4p0x0p5a gp_4p0x0p5a vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ip_4p0x0p5b gp_4p0x0p5b 0 4e-06
xp_4p0x0p5b gp_4p0x0p5b gp_4p0x0p5b vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
op
let d = 1000*(v(gn_0p42x0p15a) - v(gn_0p42x0p15b))
echo "dvth_n_0p42x0p15_mv = $&d"
let d = 1000*(v(gn_0p84x0p15a) - v(gn_0p84x0p15b))
echo "dvth_n_0p84x0p15_mv = $&d"
let d = 1000*(v(gn_4p0x0p5a) - v(gn_4p0x0p5b))
echo "dvth_n_4p0x0p5_mv = $&d"
let d = 1000*(v(gn_1p0x1p0a) - v(gn_1p0x1p0b))
echo "dvth_n_1p0x1p0_mv = $&d"
let d = 1000*(v(gn_4p0x4p0a) - v(gn_4p0x4p0b))
echo "dvth_n_4p0x4p0_mv = $&d"
let d = 1000*(v(gp_0p42x0p15a) - v(gp_0p42x0p15b))
echo "dvth_p_0p42x0p15_mv = $&d"
let d = 1000*(v(gp_4p0x1p0a) - v(gp_4p0x1p0b))
echo "dvth_p_4p0x1p0_mv = $&d"
let d = 1000*(v(gp_1p0x1p0a) - v(gp_1p0x1p0b))
echo "dvth_p_1p0x1p0_mv = $&d"
let d = 1000*(v(gp_4p0x4p0a) - v(gp_4p0x4p0b))
echo "dvth_p_4p0x4p0_mv = $&d"
let d = 1000*(v(gp_4p0x0p5a) - v(gp_4p0x0p5b))
echo "dvth_p_4p0x0p5_mv = $&d"
.endc
.end
