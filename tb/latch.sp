* sram32x8 input latches at 0.1 ns inside setup and hold: every input inverted between its windows
.include slice_fixture.sp

* Each input pin is its value for the coming rise, inverted by a flag from 0.2 ns after a
* rise until it settles 0.4 ns before the next: a latch that closes late takes the inverse
* of its own cycle, one that needs more setup the inverse of the next, and either shows as
* a wrong word. The values change at each rise plus 3 ns, inside the flag.
vstim_clk s_clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 4.9n 10n)
vflag flag 0 pulse(0 {vdd} 10.2n 0.1n 0.1n 9.2n 10n)

* cycles at 10, 20, ... 120 ns: idle, write 1 to words 0, 31, 21 and 10, write 0 to 31 and
* 10, read 0, 31, 21 and 10, idle
vvalue_csb value_csb 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 113n 0 113.1n {vdd})
vvalue_web value_web 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 73n 0 73.1n {vdd})
vvalue_d0 value_d0 0 pwl(0 0 13n 0 13.1n {vdd} 53n {vdd} 53.1n 0)
vvalue_even value_even 0 pwl(0 0 23n 0 23.1n {vdd} 43n {vdd} 43.1n 0 53n 0 53.1n {vdd} 63n {vdd} 63.1n 0 83n 0 83.1n {vdd} 103n {vdd} 103.1n 0)
vvalue_odd value_odd 0 pwl(0 0 23n 0 23.1n {vdd} 33n {vdd} 33.1n 0 43n 0 43.1n {vdd} 73n {vdd} 73.1n 0 83n 0 83.1n {vdd} 93n {vdd} 93.1n 0 103n 0 103.1n {vdd} 113n {vdd} 113.1n 0)

* value xor flag, before the kit buffers; A0, A2 and A4 share one value, A1 and A3 another
bstim_csb s_csb 0 v = v(value_csb) + v(flag) - 2*v(value_csb)*v(flag)/{vdd}
bstim_web s_web 0 v = v(value_web) + v(flag) - 2*v(value_web)*v(flag)/{vdd}
bstim_d0 s_d0 0 v = v(value_d0) + v(flag) - 2*v(value_d0)*v(flag)/{vdd}
bstim_a0 s_a0 0 v = v(value_even) + v(flag) - 2*v(value_even)*v(flag)/{vdd}
bstim_a1 s_a1 0 v = v(value_odd) + v(flag) - 2*v(value_odd)*v(flag)/{vdd}
bstim_a2 s_a2 0 v = v(value_even) + v(flag) - 2*v(value_even)*v(flag)/{vdd}
bstim_a3 s_a3 0 v = v(value_odd) + v(flag) - 2*v(value_odd)*v(flag)/{vdd}
bstim_a4 s_a4 0 v = v(value_even) + v(flag) - 2*v(value_even)*v(flag)/{vdd}

.control
save v(q0) v(vio)
tran 0.1n 122n 0 0.5n

* Q strobed 0.2 ns before the rise after each read: 1, 0, 1, 0
let vs = vecmax(v(vio))
meas tran word0 find v(q0) at=89.8n
meas tran word31 find v(q0) at=99.8n
meas tran word21 find v(q0) at=109.8n
meas tran word10 find v(q0) at=119.8n
let bits = (word0 gt 0.8*vs) + (word31 lt 0.2*vs) + (word21 gt 0.8*vs) + (word10 lt 0.2*vs)
echo "reads: Q $&word0 $&word31 $&word21 $&word10 V"
echo "bits_correct = $&bits"
.endc
.end
