* sram32x8 whole macro: both checkerboards over 32 words, 1 us retention, wake, every bit read back
.include harness.sp
* a functional bench: reltol 2e-3 takes a fifth fewer time points, and moved the patterns
* bench's margins at tt by 1.4% at most
.option reltol=2e-3
.include ../build/stim/macro.sp
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) 
* stop every 100 ns of simulated time to print progress; the steps taken are the same
let total = tstop*1e9
let next = 100n
stop when time > $&next
tran 0.5n $&tstop
while next lt tstop
  let now = time[length(time)-1]*1e9
  echo "progress: $&now ns of $&total ns simulated"
  let next = next + 100n
  delete all
  if next lt tstop
    stop when time > $&next
  end
  resume
end
wrdata waves.txt v(clk) v(pd) v(rdy) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) 
.endc
.end
