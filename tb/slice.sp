* sram32x8 one slice written and read at nominal timing: write 1, read, write 0, read
.include slice_fixture.sp

* inputs move 0.3 ns after each rise, as in the macro benches
vstim_clk s_clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 4.9n 10n)
vstim_csb s_csb 0 pwl(0 {vdd} 10.3n {vdd} 10.4n 0 50.3n 0 50.4n {vdd})
vstim_web s_web 0 pwl(0 {vdd} 10.3n {vdd} 10.4n 0 20.3n 0 20.4n {vdd} 30.3n {vdd} 30.4n 0 40.3n 0 40.4n {vdd})
vstim_d0 s_d0 0 pwl(0 0 10.3n 0 10.4n {vdd} 30.3n {vdd} 30.4n 0)
vstim_a0 s_a0 0 0
vstim_a1 s_a1 0 0
vstim_a2 s_a2 0 0
vstim_a3 s_a3 0 0
vstim_a4 s_a4 0 0

.control
save v(q0) v(vio) v(sae) v(xslice0.xsa_st) v(xslice0.xsa_sc)
tran 0.1n 62n 0 0.5n

* Q strobed 0.2 ns before the rise after each read
let vs = vecmax(v(vio))
meas tran read1 find v(q0) at=39.8n
meas tran read0 find v(q0) at=59.8n
let bits = (read1 gt 0.8*vs) + (read0 lt 0.2*vs)
echo "reads: Q $&read1 V then $&read0 V"
echo "bits_correct = $&bits"

* split at SAE's 50% rise in each read, toward the bit read
let half = 0.5*vs
meas tran sae1 when v(sae)=$&half rise=1 td=30n
meas tran sae0 when v(sae)=$&half rise=1 td=50n
meas tran st1 find v(xslice0.xsa_st) at=$&sae1
meas tran sc1 find v(xslice0.xsa_sc) at=$&sae1
meas tran st0 find v(xslice0.xsa_st) at=$&sae0
meas tran sc0 find v(xslice0.xsa_sc) at=$&sae0
let one = 1000*(st1 - sc1)
let zero = 1000*(sc0 - st0)
echo "split_one_mv = $&one"
echo "split_zero_mv = $&zero"
.endc
.end
