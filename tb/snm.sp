* sram32x8 bit cell read and hold static noise margin
* butterfly of one cell from its two halves with the loop opened:
* curve A is QB = fA(Q), curve B is Q = fB(QB); the largest square in each lobe
* is found 45 degrees rotated, where its diagonal joins the two curves at one u
* bitcell_half, from the cell's own file
.include ../ip/bitcell.sp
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
.control
op
let vs = v(vdd)
set vs = $&vs
* 0.5 mV step: within 0.01 mV of a 0.1 mV step
set step = 0.5m
foreach wl $vs 0
  alter vwl dc = $wl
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
  if $wl eq 0
    echo "hsnm_mv = $&snm"
  else
    echo "rsnm_mv = $&snm"
  end
  echo "lobes at wl $wl: $&lobe1 $&lobe2 mV"
end
.endc
.end
