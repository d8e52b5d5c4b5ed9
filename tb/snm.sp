* sram32x8 bit cell read, hold, write and retention margins
* butterfly of one cell from its two halves with the loop opened:
* curve A is QB = fA(Q), curve B is Q = fB(QB); the largest square in each lobe
* is found 45 degrees rotated, where its diagonal joins the two curves at one u
* bitcell_half, from the cell's own file
.include ../ip/bitcell.sp
.option klu
* the retention devices stand still through the sweeps: skipping them halves the run
.option bypass=1

* supplies; the cell draws microamps, so 1 ohm drops microvolts
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vssa vssa 0 0

* precharged bitlines, each half on its own
vbl bl_s 0 {vdd}
rbl bl_s bl 1
vblb blb_s 0 {vdd}
rblb blb_s blb 1

* word line: on for read, off for hold
vwl wl_s 0 {vdd}
rwl wl_s wl 1k

* swept inputs, gates only
vq q_s 0 0
rq q_s q 1k
vqb qb_s 0 0
rqb qb_s qb 1k

* the two halves, loop open
xa bl wl q qb_a vdd vssa 0 bitcell_half
xb blb wl qb q_b vdd vssa 0 bitcell_half

* write: a whole cell with VSSA at ground and the wordline high; BL then BLB ramped down
* and back slowly enough to be static (18 mV/ns against a cell that settles in tens of ps).
* A transient, because a DC sweep puts the nodeset back at every point and loses the state.
vblw blw_s 0 pwl(0 {vdd} 10n {vdd} 110n 0 120n {vdd})
rblw blw_s blw 1
vblbw blbw_s 0 pwl(0 {vdd} 130n {vdd} 230n 0 240n {vdd})
rblbw blbw_s blbw 1
vwlw wlw_s 0 {vdd}
rwlw wlw_s wlw 1k
xw blw blbw wlw vdd 0 0 bitcell
.nodeset v(xw.q)={vdd} v(xw.qb)=0

* retention state of the array for its VSSA: footer switch off, diode on, header off, at
* the power block's sizes; the bitlines sit on the collapsed VDDP through the precharge
xftr vssr 0 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=22
xdio vssr vssr 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xhdr vddr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=160

* The 256 cells as their leaking devices, each cell with Q high and QB on VSSA: the off
* pull-down and pull-up into VSSA and both pass gates to the bitline. Four groups of 64
* copies keep the mean leakage of each device's draw; the spread of the sum comes out
* 4 times too wide, which only widens the hold margin's sigma. The missing periphery
* would pull VDDP lower and so VSSA lower too.
xlpd0 vdd vssr vssr 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64
xlpu0 vssr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
xlgb0 vddr 0 vssr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
xlgq0 vdd 0 vddr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
xlpd1 vdd vssr vssr 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64
xlpu1 vssr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
xlgb1 vddr 0 vssr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
xlgq1 vdd 0 vddr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
xlpd2 vdd vssr vssr 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64
xlpu2 vssr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
xlgb2 vddr 0 vssr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
xlgq2 vdd 0 vddr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
xlpd3 vdd vssr vssr 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=64
xlpu3 vssr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
xlgb3 vddr 0 vssr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64
xlgq3 vdd 0 vddr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64

.control
set wr_singlescale
set wr_vecnames
op
let vs = v(vdd)
let vret = v(vssr)
let vbit = v(vddr)
let cell = vs - vret
let held = (v(xw.q) - v(xw.qb)) gt 0.5*vs
set held = $&held
set vs = $&vs
set vret = $&vret
set vbit = $&vbit
echo "retention_cell_v = $&cell"
echo "retention state: VSSA $&vret V, VDDP $&vbit V"

* 2 mV step: within 0.05 mV of a 0.5 mV step
set step = 2m

* read, hold, then hold on the retention state's VSSA and bitlines
foreach state 1 2 3
  if $state eq 1
    alter vwl dc = $vs
  else
    alter vwl dc = 0
  end
  if $state eq 3
    alter vssa dc = $vret
    alter vbl dc = $vbit
    alter vblb dc = $vbit
  end

  * curve A, u = (Q - QB)/sqrt2 rising with Q
  dc vq 0 $vs $step
  set pa = $curplot
  let u = (v(q) - v(qb_a))/sqrt(2)
  let va = (v(q) + v(qb_a))/sqrt(2)
  setscale u

  * curve B, QB swept down so that u rises
  dc vqb $vs 0 -$step
  set pb = $curplot
  let u = (v(q_b) - v(qb))/sqrt(2)
  let vb = (v(q_b) + v(qb))/sqrt(2)
  setscale u

  * diagonal between the curves where both are defined
  setplot $pa
  set polydegree = 1
  let d = va - interpolate({$pb}.vb)
  let m = (u ge vecmin({$pb}.u)) * (u le vecmax({$pb}.u))

  * square side = diagonal / sqrt2, in mV
  let lobe1 = 1000*vecmax(d*m)/sqrt(2)
  let lobe2 = 1000*vecmax(-d*m)/sqrt(2)
  let snm = lobe1
  if lobe2 lt lobe1
    let snm = lobe2
  end
  if $state eq 1
    echo "rsnm_mv = $&snm"

    * read butterfly, both curves as Q and QB
    wrdata butterfly_a.txt v(q) v(qb_a)
    setplot $pb
    wrdata butterfly_b.txt v(q_b) v(qb)
    setplot $pa
  end
  if $state eq 2
    echo "hsnm_mv = $&snm"
  end
  if $state eq 3
    echo "retention_hsnm_mv = $&snm"
  end
  echo "lobes in state $state: $&lobe1 $&lobe2 mV"
end

* write trip points: the bitline level at which the cell flips, each way
tran 0.1n 250n 0 0.2n
meas tran trip0 find v(blw) when v(xw.q)=v(xw.qb) cross=1
meas tran trip1 find v(blbw) when v(xw.q)=v(xw.qb) cross=2
let wm = 100*trip0/$vs
if trip1 lt trip0
  let wm = 100*trip1/$vs
end
echo "write trip points: BL $&trip0 V, BLB $&trip1 V"
if $held eq 1
  echo "write_margin_pct = $&wm"
else
  echo "write cell not holding Q high at the operating point: no write margin"
end
.endc
.end
