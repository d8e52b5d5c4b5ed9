* sram32x8 sense amplifier input offset on the column slice
* DL/DLB from the bench with the mux off; vin = V(DL) - V(DLB) is bisected
* between reads that each fire SAE and LE, with alterparam and reset keeping
* the run's one mismatch draw; QI = 1 is a read of DL high
.include ../ip/column.sp
.include ../ip/colslice.sp
.param vin=0
* supplies
vdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vddp vddp_s 0 {vdd}
rvddp vddp_s vddp 1
vvssa vssa_s 0 0
rvssa vssa_s vssa 1
* data lines: 100 mV below VDDP, as at SAE in a read
vdl dl_s 0 {vdd - 0.1 + vin/2}
rdl dl_s dl 3k
cdl dl 0 50f
vdlb dlb_s 0 {vdd - 0.1 - vin/2}
rdlb dlb_s dlb 3k
cdlb dlb 0 50f
* column idle: word lines low, mux off, no write; PCHB high as in a read, so
* the SA's own reset is off while the input is applied
vwl wl_s 0 0
rwl wl_s wl 100
vpchb pchb_s 0 {vdd}
rpchb pchb_s pchb 100
vsel sel_s 0 0
rsel sel_s sel 100
vselb selb_s 0 {vdd}
rselb selb_s selb 100
vd d_s 0 0
rd d_s d 100
vwen wen_s 0 0
rwen wen_s wen 100
vlclk lclk_s 0 {vdd}
rlclk lclk_s lclk 100
* output latch cleared, then SAE and LE with 100 ps edges
vqclr qclr_s 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
rqclr qclr_s qclr 100
vsae sae_s 0 pwl(0 0 0.5n 0 0.6n {vdd})
rsae sae_s sae 100
vle le_s 0 pwl(0 0 0.5n 0 0.6n {vdd})
rle le_s le 100
* the slice and the unselected mux half on DL/DLB
xs bl blb dl dlb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pchb sel selb d wen lclk sae le qclr qi vdd vddp vssa 0 colslice
xu bl1 blb1 dl dlb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pchb sel selb vdd vddp vssa 0 column
* QI load: power's Q gate and wire
cqi qi 0 30f
* cells hold 0; an unguided operating point leaves them metastable
.nodeset v(xs.xcol.xc0.q)=0 v(xs.xcol.xc0.qb)={vdd} v(xs.xcol.xc1.q)=0 v(xs.xcol.xc1.qb)={vdd} v(xs.xcol.xc2.q)=0 v(xs.xcol.xc2.qb)={vdd} v(xs.xcol.xc3.q)=0 v(xs.xcol.xc3.qb)={vdd}
.nodeset v(xs.xcol.xc4.q)=0 v(xs.xcol.xc4.qb)={vdd} v(xs.xcol.xc5.q)=0 v(xs.xcol.xc5.qb)={vdd} v(xs.xcol.xc6.q)=0 v(xs.xcol.xc6.qb)={vdd} v(xs.xcol.xc7.q)=0 v(xs.xcol.xc7.qb)={vdd}
.nodeset v(xs.xcol.xc8.q)=0 v(xs.xcol.xc8.qb)={vdd} v(xs.xcol.xc9.q)=0 v(xs.xcol.xc9.qb)={vdd} v(xs.xcol.xc10.q)=0 v(xs.xcol.xc10.qb)={vdd} v(xs.xcol.xc11.q)=0 v(xs.xcol.xc11.qb)={vdd}
.nodeset v(xs.xcol.xc12.q)=0 v(xs.xcol.xc12.qb)={vdd} v(xs.xcol.xc13.q)=0 v(xs.xcol.xc13.qb)={vdd} v(xs.xcol.xc14.q)=0 v(xs.xcol.xc14.qb)={vdd} v(xs.xcol.xc15.q)=0 v(xs.xcol.xc15.qb)={vdd}
.nodeset v(xu.xc0.q)=0 v(xu.xc0.qb)={vdd} v(xu.xc1.q)=0 v(xu.xc1.qb)={vdd} v(xu.xc2.q)=0 v(xu.xc2.qb)={vdd} v(xu.xc3.q)=0 v(xu.xc3.qb)={vdd}
.nodeset v(xu.xc4.q)=0 v(xu.xc4.qb)={vdd} v(xu.xc5.q)=0 v(xu.xc5.qb)={vdd} v(xu.xc6.q)=0 v(xu.xc6.qb)={vdd} v(xu.xc7.q)=0 v(xu.xc7.qb)={vdd}
.nodeset v(xu.xc8.q)=0 v(xu.xc8.qb)={vdd} v(xu.xc9.q)=0 v(xu.xc9.qb)={vdd} v(xu.xc10.q)=0 v(xu.xc10.qb)={vdd} v(xu.xc11.q)=0 v(xu.xc11.qb)={vdd}
.nodeset v(xu.xc12.q)=0 v(xu.xc12.qb)={vdd} v(xu.xc13.q)=0 v(xu.xc13.qb)={vdd} v(xu.xc14.q)=0 v(xu.xc14.qb)={vdd} v(xu.xc15.q)=0 v(xu.xc15.qb)={vdd}
.option noinit
.control
save v(qi) v(vdd) v(xs.xsa.st) v(xs.xsa.sc)
* decision levels from the supply
op
let vs = v(vdd)
let hiq = 0.8*vs
let loq = 0.2*vs
let stq = 0.1*vs
let split = 0.1*vs
set hiq = $&hiq
set loq = $&loq
set stq = $&stq
set split = $&split
setplot new
set work = $curplot
let first = 0
foreach pass 1 2
  * start: +-25 mV (6 sigma); in the first pass each end must decide its own way
  let lo = -0.025
  let hi = 0.025
  let step = 0
  if $pass eq 2
    let step = 2
  end
  let ok = 1
  while step lt 11
    if step eq 0
      let x = lo
    else
      if step eq 1
        let x = hi
      else
        let x = (lo + hi)/2
      end
    end
    alterparam vin = $&x
    reset
    * run until the latch commits (ST or SC low), near the trip point tens of ns
    * at ss, then 2 ns more for the output latch, which can move before the
    * commit while S and R are both high
    stop when v(xs.xsa.st) < $stq
    stop when v(xs.xsa.sc) < $stq
    tran 20p 200n 0 20p
    delete all
    let tc = time[length(time)-1] + 2n
    if tc lt 200n
      stop when time > $&tc
      resume
      delete all
    end
    set tp = $curplot
    setplot $work
    let qv = {$tp}.v(qi)
    let dv = {$tp}.v(xs.xsa.st) - {$tp}.v(xs.xsa.sc)
    destroy $tp
    let q = qv[length(qv)-1]
    let d = dv[length(dv)-1]
    let one = (q gt $hiq) * (d gt $split)
    let zero = (q lt $loq) * (d lt -$split)
    if (one + zero) lt 1
      let ok = 0
      echo "offset: no decision at vin = $&x V"
      break
    end
    if step eq 0
      if one gt 0
        let ok = 0
        echo "offset: QI = 1 at the low end"
        break
      end
    end
    if step eq 1
      if zero gt 0
        let ok = 0
        echo "offset: QI = 0 at the high end"
        break
      end
    end
    if step gt 1
      if one gt 0
        let hi = x
      else
        let lo = x
      end
    end
    let step = step + 1
  end
  if ok eq 0
    break
  end
  * 9 halvings of 50 mV: 0.1 mV, against a sigma of about 5 mV
  let mid = 1000*(lo + hi)/2
  if $pass eq 1
    let first = mid
    echo "offset_mv = $&mid"
  else
    let rep = abs(mid - first)
    echo "offset_repeat_mv = $&rep"
  end
end
.endc
.end
