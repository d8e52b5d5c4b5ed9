* bisection of the sense amplifier's offset, run `passes` times on one mismatch draw
.option noinit
.control
save v(qi) v(vdd) v(xs.xsa.st) v(xs.xsa.sc)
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
let pass = 1
while pass le passes
  * +-25 mV is 6 sigma: in the first pass each end must decide its own way
  let lo = -0.025
  let hi = 0.025
  let step = 0
  if pass gt 1
    let step = 2
  end
  let ok = 1
  while step lt 8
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
    * run until the latch commits (ST or SC low), near the trip point tens of ns at ss,
    * then 2 ns more for the output latch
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
  * 6 halvings of 50 mV: the midpoint of a 0.78 mV bracket, within 0.39 mV, against a
  * sigma of about 3 mV
  let mid = 1000*(lo + hi)/2
  if pass eq 1
    let first = mid
    echo "offset_mv = $&mid"
  else
    let rep = abs(mid - first)
    echo "offset_repeat_mv = $&rep"
  end
  let pass = pass + 1
end
.endc
