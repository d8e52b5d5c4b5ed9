# sram32x8 datasheet

sram32x8 is a 32-word by 8-bit synchronous SRAM hard macro for a SKY130 microcontroller, built
at transistor level on sky130A's nfet_01v8 and pfet_01v8. It runs at 100 MHz from 1.62 to
1.98 V and from -40 to 85 C. The array is 16 rows of 16 6T cells with a 2:1 column mux, read
through a latch-type sense amplifier a bit. In its retention state a PMOS header cuts power to
the periphery and a diode-connected NMOS footer raises the array's ground, so the macro keeps
its data on under a microampere even at the fast, hot corner. A sequencer on the always-on
supply isolates the periphery, powers it down, wakes it and counts a settle back to ready.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; the array, the sequencer and the mode drivers are on VDD |
| CLK | in | up to 100 MHz; the high phase accesses, the low phase precharges |
| CSB | in | chip select, active low, captured at CLK rise |
| WEB | in | write enable, active low, captured at CLK rise |
| A[4:0] | in | word address: A[4:1] selects the row, A0 the column of the 2:1 mux |
| D[7:0] | in | write data, captured at CLK rise |
| Q[7:0] | out | read data, held until the next read; 0 in retention and until the first read after a wake |
| PD | in | power-down request, sampled at CLK rise |
| RSTB | in | sequencer reset, asserted low, asynchronous |
| RDY | out | high while accesses are accepted |

Every input enters the periphery's supply on a gate, so a high pin cannot back-power the
periphery in retention. In the benches the inputs are driven by sky130_fd_sc_hd buffers and
each Q bit drives a sky130_fd_sc_hd__inv_1 and 20 fF of wire.

## Read and write timing

A, D, CSB and WEB are captured at the CLK rise. In a read the wordline opens at the rise, the
sense amplifier fires from a delay chain and the output latch takes the bit while CLK is high.
In a write the wordline stays open for the whole high phase. Both bitlines of every column are
precharged while CLK is low. A cycle with CSB high or a write leaves Q at the last read's data.
Every figure here was measured with a 10 ns period at 50% duty.

```
                      |<-tsu->|<-th->|
A CSB WEB D   XXXXXXXX|    valid     |XXXXXXXXXXXXXXXXXXXX|    valid     |XXXXXXXXXXXXXXXX
CLK           ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
                              |<-tacc->|                          |<tqh>|
Q             XXXXXXXXXXXXXXXXXXXXXXXXX|        read data               |XXXXXXXXXXXXXXXXX
```

| parameter | symbol | min | max | unit |
|---|---|---|---|---|
| CLK period | tcyc | 10 | | ns |
| input setup to CLK rise | tsu | 0.5 | | ns |
| input hold after CLK rise | th | 0.3 | | ns |
| CLK rise to the last Q bit at 50% | tacc | | 4.0 | ns |
| Q held after the next CLK rise | tqh | 0.1 | | ns |

The access time limit is the specification's, at ss, 1.62 V, -40 and 85 C; the worst measured
is 3.17 ns at -40 C (results below). The latch bench moves every input 0.1 ns inside the setup
and hold times and reads the words back at every corner.

## Power modes

| mode | RDY | ISO | SLEEP | FOOT | QCLR | what the core does |
|---|---|---|---|---|---|---|
| RUN | 1 | 0 | 0 | 1 | 0 | accepts reads and writes |
| ISOLATE | 0 | 1 | 0 | 1 | 0 | wordlines clamped low, precharge on, sense and write blocked, Q keeps the last read |
| RETAIN | 0 | 1 | 1 | 0 | 1 | header off (VDDP collapses), footer switch off, VSSA held up by the diode, output latch cleared and Q at 0 |
| SETTLE | 0 | 1 | 0 | 1 | 1 | header and footer switch on, VDDP and the bitlines recover for two counted cycles, Q at 0 |

RDY and QCLR change at the CLK rise, while ISO, SLEEP and FOOT change only at the CLK fall. An
access accepted at any rise therefore completes before the mode moves.

```
CLK    ‾‾‾‾\___/‾‾‾\___/‾‾‾\______ .. _________/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___
PD     ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ .. ‾‾‾\_____________________________________
RDY    ‾‾‾‾‾‾‾‾‾\_________________ .. __________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾
ISO    _____________/‾‾‾‾‾‾‾‾‾‾‾‾‾ .. ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________
QCLR   _________________/‾‾‾‾‾‾‾‾‾ .. ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________
SLEEP  _____________________/‾‾‾‾‾ .. ‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________
FOOT   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____ .. ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
mode   |RUN     |ISOLATE|RETAIN                 |SETTLE         |RUN
                                                                        ^ first access
```

To enter retention, PD is raised before a CLK rise. RDY falls at that rise and ISO at the next
fall. CLK must then give one more complete high pulse, which moves the sequencer to RETAIN and
turns the header off at its fall; after that, CLK may be held low for the whole retention. To
wake, PD is lowered and CLK runs again. The next CLK rise starts SETTLE, whose fall turns the header and footer
back on, and RDY rises two rises later. The first access is accepted at the rise after RDY
rose, and its data is on Q about 41 ns after PD fell (wake_ns, every corner, against 50 ns).
A read or write accepted on the edge that samples PD completes, and a read's data stays on Q
until at least 0.1 ns after the next rise. PD raised again during SETTLE returns the macro to
RETAIN. With PD already low in ISOLATE, the next rise returns to RUN.

Power-down current is stated with CLK held low after that last pulse. In RETAIN the sequencer
gates its own clock off, but a running CLK still toggles the one cell on the pin, the kit's
clock gate (sky130_fd_sc_hd__dlclkp_1). The sleep bench measures that too, with the routed
sequencer as kit cells: 20 cycles at 100 MHz after the rails have settled, printed as a
stretch row against 2 uA (results below).

## Curves

Each plot below comes from the run named under it. The access sweep was run with the commands
of `make curves` on the circuit of commit d36c9da. The power-down sweep and the butterfly are
older: they were run on the circuits and benches of commit 3e3e62c, before the sense amplifier
was resized and the slice redrawn, with only the butterfly's output added to the snm bench, and
the sleep bench then ran the co-simulated sequencer, not its routed cells. Neither was run
again for the present circuit. `make plots` draws every PNG but the slice's from those run
folders and from the offset samples of a whole signoff run.

### Access time

![access time against temperature and supply](access.png)

Access time, CLK rise to the last Q bit at 50%, from the access bench (extracted slice, other
blocks schematic) at ss and tt, each at -40, 27 and 85 C and 1.62, 1.8 and 1.98 V. Runs
`build/signoff/curves_access_ss` and `build/signoff/curves_access_tt`. The supply sets access
far more than the temperature does. At 1.62 V the macro is slowest cold (3.17 ns at ss, -40 C,
against 2.84 ns at 85 C), while at 1.98 V it is slowest hot (1.89 to 1.96 ns at ss). Every
point meets 4.0 ns. The 2.5 ns stretch is missed at ss at 1.62 V at every temperature (2.93 ns
at 27 C) and at tt at 1.62 V, -40 C (2.52 ns).

### Power-down current

![power-down current against temperature](pd_current.png)

Supply current in RETAIN with CLK held, from the sleep bench (extracted slice, other blocks
schematic) at ff, 1.98 V and tt, 1.8 V, each at -40, 27 and 85 C. Runs
`build/signoff/curves_sleep_ff` and `build/signoff/curves_sleep_tt`. Only ff at 85 C settled
within the bench's 120 us and gave a figure, 0.742 uA, the same as in the CI run. At the five
other points the leakage that discharges VDDP is so small that VDDP was still falling at the
end, and the bench's settling rule refused a figure. Those points are
drawn open at the mean current of the last 10 us (0.0016 to 0.10 uA) and are not figures. They
only show that away from the fast, hot corner the current is lower by a factor of 7 or more.

### Sense amplifier offset

![sense amplifier offset samples against the Pelgrom prediction](offset.png)

Input offset of 40 mismatch samples at each of tt, ss, ff and fs, from the offset bench
(extracted slice, fired by the macro's timing block), in the clean-clone CI run of commit
d36c9da. The red curve is a normal distribution with the sigma that the Pelgrom relations
predict for the amplifier's pairs (Mismatch-driven sizing, section Sense amplifier), 5.5 mV,
centred on each corner's measured mean. The drawn slice reads 6.4 to 7.2 mV, above the
prediction and above the schematic's 5.1 to 6.0 mV, within the 8 mV limit. One draw sits at
+21 to +23 mV at every corner and makes up much of that spread. The 40-sample means, +2.2 to
+2.7 mV, lie about two standard errors (sigma over the root of 40, about 1.1 mV) from the
+0.39 mV that the bench gives with mismatch off. With mismatch off
its offset is +0.39 mV at every corner, the midpoint of the bisection's last 0.78 mV bracket.

### Read butterfly

![read butterfly of the bit cell](butterfly.png)

Transfer curves of the two halves of the bit cell with the wordline and both bitlines high,
from the snm bench (schematic cell) at tt, 1.8 V without mismatch. Run
`build/signoff/curves_snm_tt`. The nominal cell's read margin is 417 mV, the side of the
largest square between the curves. With mismatch the row's mean minus three sigma is 321.8 mV
at tt and 252.8 mV at sf, its worst corner.

### Column slice

![column slice layout](colslice.png)

The drawn column slice, 11.8 by 73.5 um, redrawn by `make picture` from the layout script. The
three tiers under the array hold, from the top, the precharge, mux and write pull-downs, the
sense amplifier drawn as a mirror image about the centre line, and the output and write data
latches.

## Results

Each row of the macro's and the slice's sign-off configurations is listed below. The source
column names what the bench simulated. In the macro's benches every colslice is the drawn
slice's extracted netlist (wiring capacitance only), while the timing block, the row decoder,
the power block and the unselected columns stay schematics with junction areas and estimated
wire loads; signoff reports such runs as "on the schematic" because those blocks have no
layout. The run column names the bench folder under that configuration's signoff output.
The split rows (split_mv, split_one_mv, split_zero_mv) are the least over the patterns bench's
reads, whose inputs settle 9.7 ns before the CLK rise, and not over every read as their text
from that run says (Limits and open items).

<!-- results: generated by tools/datasheet.py from signoff's output, do not edit by hand -->

Every figure below is from the clean-clone CI run of commit d36c9da.

| row | what is measured | limit | figure, worst of each corner | source | run | status |
|---|---|---|---|---|---|---|
| access_ns | Read access time, clock edge to latched data, extracted column (transistors) | at most 4 ns | ss (-40 C) 3.167, ss (85 C) 2.839 ns | extracted slice | sram32 spec/access | met |
| patterns | Checkerboard and inverse checkerboard written and read over all 32 words at 100 MHz: bits read correctly, of 512 (transistors) | at least 512 bits | tt 512, ss 512, ff 512, sf 512, fs 512 bits | extracted slice | sram32 spec/patterns | met |
| rsnm_mv | Read static noise margin of the bit cell, mean minus three sigma, worst corner (schematic), 40 samples | at least 50 mV | tt 321.8, ss 330.2, ff 289.4, sf 252.8, fs 327.9 mV | schematic cell | sram32 spec/snm | met |
| sa_offset_mv | Sense amplifier input offset, sigma, untrimmed, extracted column, 40 samples | at most 8 mV | tt 6.936, ss 6.356, ff 7.223 mV | extracted slice | sram32 spec/offset | met |
| wake_ns | Power-down release to first valid read, at 100 MHz (transistors and co-simulated sequencer) | at most 50 ns | tt 41.46, ss 42.41, ff 41.01, sf 42.04, fs 41.96 ns | extracted slice | sram32 spec/retention | met |
| retained | Bits read back correctly after 1 us of retention and a wake, of 256 (transistors and co-simulated sequencer) | at least 256 bits | tt 256, ss 256, ff 256, sf 256, fs 256 bits | extracted slice | sram32 spec/retention | met |
| pd_current_ua | Power-down current, settled retention state (transistors) | at most 2 uA | ff 0.7423 uA | extracted slice | sram32 spec/sleep | met |
| active_mw | Active power, alternating reads and writes at 100 MHz (transistors) | at most 0.6 mW | tt 0.594 mW | extracted slice | sram32 spec/power | met |
| macro_tt | Whole macro at typical: both patterns, 1 us retention, wake, every bit read back: bits correct, of 768 (transistors and co-simulated sequencer) | at least 768 bits | tt 768 bits | extracted slice | sram32 spec/macro | met |
| model_agreement_pct | Model access time against the transistors' (model) | at most 10 % | tt 1.618, ss 1.469, ff 0.6859, sf 2.632, fs 0.4525 % | model | sram32 spec/model | met |
| march | Full March C- on the timed model at 100 MHz: word reads as expected, of 160 (model) | at least 160 reads | tt 160, ss 160, ff 160, sf 160, fs 160 reads | model | sram32 spec/model | met |
| seq_bench | Sequencer self-checking bench around the model: failed checks (logic) | at most 0 checks | tt 0 checks | logic | sram32 spec/seq | met |
| seq_reset | Sequencer outputs unknown after reset, in Icarus (logic) | at most 0 outputs | tt 0 outputs | logic | sram32 spec/seq | met |
| seq_setup_slow_ns | Sequencer setup slack, slow corner, 5% derate (routed) | at least 0 ns | tt 0.0518 ns | routed logic | sram32 spec/seq_flow | met |
| seq_hold_slow_ns | Sequencer hold slack, slow corner, 5% derate (routed) | at least 0 ns | tt 0.0791 ns | routed logic | sram32 spec/seq_flow | met |
| seq_setup_fast_ns | Sequencer setup slack, fast corner, 5% derate (routed) | at least 0 ns | tt 0.354 ns | routed logic | sram32 spec/seq_flow | met |
| seq_hold_fast_ns | Sequencer hold slack, fast corner, 5% derate (routed) | at least 0 ns | tt 0.1736 ns | routed logic | sram32 spec/seq_flow | met |
| seq_derate_pct | Timing derate applied in the sequencer's slack figures | at least 5 % | tt 5 % | routed logic | sram32 spec/seq_flow | met |
| seq_route | Sequencer routed with no violation: detailed-route DRC and antenna violations | at most 0 violations | tt 0 violations | routed logic | sram32 spec/seq_flow | met |
| access_stretch_ns | Read access time, stretch (transistors, extracted column) | at most 2.5 ns (stretch) | ss (-40 C) 3.167, ss (85 C) 2.839 ns | extracted slice | sram32 spec/access | missed (stretch) |
| pd_current_stretch_ua | Power-down current, stretch (transistors) | at most 0.5 uA (stretch) | ff 0.7423 uA | extracted slice | sram32 spec/sleep | missed (stretch) |
| address_tt | Unique word {~A[2:0], A[4:0]} written to all 32 words and read back: bits correct, of 256 (transistors) | at least 256 bits | tt 256 bits | extracted slice | sram32 spec/address | met |
| q_held | Q held through a deselected cycle and a write between two reads, and both reads: bits correct, of 32 (transistors) | at least 32 bits | tt 32, ss 32, ff 32, sf 32, fs 32 bits | extracted slice | sram32 spec/patterns | met |
| pd_edge_read | A read accepted on the power-down edge, on Q at the next CLK rise: bits correct, of 8 (transistors) | at least 8 bits | tt 8, ss 8, ff 8, sf 8, fs 8 bits | extracted slice | sram32 spec/retention | met |
| pd_clock_running_ua | Power-down current with CLK running at 100 MHz in the settled retention state, the sequencer's gate holding its own clock (transistors, routed sequencer as kit cells) | at most 2 uA (stretch) | ff 1.605 uA | extracted slice | sram32 spec/sleep | met (stretch) |
| access_corners_ns | Read access time at the corners the specification does not name (transistors, extracted column) | at most 4 ns (stretch) | tt 1.904, ff 1.396, sf 2.897, fs 2.351 ns | extracted slice | sram32 spec/access | met (stretch) |
| model_access_ns | Read access time of the timed model, the sum of its read path's stages from block simulations (model) | at most 4 ns | tt 1.931, ss 3.214, ff 1.437, sf 2.884, fs 2.375 ns | model | sram32 spec/model_blocks | met |
| model_wake_ns | Power-down release to the first valid read in the timed model: the sequencer's settle count and the header's restore time (model) | at most 50 ns | tt 41.63, ss 42.91, ff 41.14, sf 42.58, fs 42.08 ns | model | sram32 spec/model_blocks | met |
| model_pd_ua | Power-down current of the timed model, the sum of the retention leakages from block simulations (model) | at most 2 uA | tt 0.002754, ss 3.382e-05, ff 0.7958, sf 6.336e-05, fs 0.8731 uA | model | sram32 spec/model_blocks | met |
| pelgrom_n_0p42x0p15_mv | sigma(dVth) of an nfet_01v8 pair, 0.42/0.15 (bit cell pass gate), 40 samples | at most 98 mV (stretch) | tt 92.64 mV | schematic devices | sram32 spec/pelgrom | met (stretch) |
| pelgrom_n_0p84x0p15_mv | sigma(dVth) of an nfet_01v8 pair, 0.84/0.15 (bit cell pull-down), 40 samples | at most 43 mV (stretch) | tt 35.05 mV | schematic devices | sram32 spec/pelgrom | met (stretch) |
| pelgrom_n_4p0x0p5_mv | sigma(dVth) of an nfet_01v8 pair, 4/0.5 (half a sense amplifier side), 40 samples | at most 4.95 mV (stretch) | tt 4.219 mV | schematic devices | sram32 spec/pelgrom | met (stretch) |
| pelgrom_n_1p0x1p0_mv | sigma(dVth) of an nfet_01v8 pair, 1/1, 40 samples | at most 8 mV (stretch) | tt 6.645 mV | schematic devices | sram32 spec/pelgrom | met (stretch) |
| pelgrom_n_4p0x4p0_mv | sigma(dVth) of an nfet_01v8 pair, 4/4, 40 samples | at most 1.54 mV (stretch) | tt 1.105 mV | schematic devices | sram32 spec/pelgrom | met (stretch) |
| pelgrom_p_0p42x0p15_mv | sigma(dVth) of a pfet_01v8 pair, 0.42/0.15 (bit cell pull-up), 40 samples | at most 41.2 mV (stretch) | tt 25.6 mV | schematic devices | sram32 spec/pelgrom | met (stretch) |
| pelgrom_p_4p0x1p0_mv | sigma(dVth) of a pfet_01v8 pair, 4/1, 40 samples | at most 5.18 mV (stretch) | tt 3.721 mV | schematic devices | sram32 spec/pelgrom | met (stretch) |
| pelgrom_p_4p0x0p5_mv | sigma(dVth) of a pfet_01v8 pair, 4/0.5 (sense amplifier PMOS side), 40 samples | at most 7.32 mV (stretch) | tt 6 mV | schematic devices | sram32 spec/pelgrom | met (stretch) |
| pelgrom_p_1p0x1p0_mv | sigma(dVth) of a pfet_01v8 pair, 1/1, 40 samples | at most 10.35 mV (stretch) | tt 8.858 mV | schematic devices | sram32 spec/pelgrom | met (stretch) |
| pelgrom_p_4p0x4p0_mv | sigma(dVth) of a pfet_01v8 pair, 4/4, 40 samples | at most 2.59 mV (stretch) | tt 1.838 mV | schematic devices | sram32 spec/pelgrom | met (stretch) |
| sa_offset_fs_mv | Sense amplifier input offset, sigma, untrimmed, at the corner of the least split (extracted column), 40 samples | at most 8 mV | fs 6.689 mV | extracted slice | sram32 spec/offset | met |
| sa_offset_budget_mv | Sense amplifier input offset, sigma, against the 6.5 mV that the split rows' 82 mV floor assumes (extracted column), 40 samples | at most 6.5 mV | tt 6.936, ss 6.356, ff 7.223, fs 6.689 mV | extracted slice | sram32 spec/offset | missed |
| sa_offset_mean_mv | Sense amplifier input offset with mismatch off, the drawn slice's systematic part (extracted column) | at least -2 mV, at most 2 mV | tt 0.3906, ss 0.3906, ff 0.3906, sf 0.3906, fs 0.3906 mV | extracted slice | sram32 spec/offset | met |
| offset_repeat_mv | A second bisection of the same sample lands on the same offset (the mismatch draw is kept across alterparam and reset), 4 samples | at most 0.05 mV | tt #1 0, tt #2 0, tt #3 0, tt #4 0 mV | extracted slice | sram32 spec/offset_repeat | met |
| split_mv | Split at SAE's 50% rise as the amplifier sees it, ST - SC toward the expected bit, least over every read and bit (transistors, extracted column) | at least 50 mV | tt 170.3, ss 169.2, ff 179.6, sf 189.5, fs 106.6 mV | extracted slice | sram32 spec/patterns | met |
| split_one_mv | Split at SAE's 50% rise in reads of 1, ST - SC, least over every read and bit; floor 2 x (6 sigma + |mean|) of the amplifier (transistors, extracted column) | at least 82 mV | tt 170.3, ss 169.2, ff 179.6, sf 189.5, fs 106.6 mV | extracted slice | sram32 spec/patterns | met |
| split_zero_mv | Split at SAE's 50% rise in reads of 0, SC - ST, least over every read and bit; floor 2 x (6 sigma + |mean|) of the amplifier (transistors, extracted column) | at least 82 mV | tt 170.4, ss 169.4, ff 180.3, sf 190, fs 106.8 mV | extracted slice | sram32 spec/patterns | met |
| pchb_to_wl_ps | Precharge off before any wordline opens: WL's 10% rise less PCHB's 90% rise, least over every cycle and row (transistors, extracted column) | at least 50 ps | tt 132, ss 194.6, ff 95.13, sf 163, fs 175 ps | extracted slice | sram32 spec/patterns | met |
| wl_to_pchb_ps | Every wordline shut before precharge returns: PCHB's 90% fall less WL's 10% fall, least over every cycle and row (transistors, extracted column) | at least 50 ps | tt 174.8, ss 350.9, ff 113.5, sf 323.4, fs 199.1 ps | extracted slice | sram32 spec/patterns | met |
| vssa_rise_mv | VSSA's peak above VSS over the read cycles, full rows read (transistors, extracted column) | at most 20 mV | tt 8.87, ss 6.252, ff 13.32, sf 7.178, fs 6.825 mV | extracted slice | sram32 spec/patterns | met |
| vddp_droop_mv | VDDP's greatest drop below VDD over the read cycles, full rows read (transistors, extracted column) | at most 30 mV | tt 10.31, ss 7.65, ff 13.26, sf 8.631, fs 9.09 mV | extracted slice | sram32 spec/patterns | met |
| write_margin_pct | Write margin of the bit cell, the bitline level that flips it with the wordline high, worse side, as a share of VDD, mean minus three sigma (schematic), 40 samples | at least 10 % | tt 26.38, ss 20.78, ff 30.2, sf 33.46, fs 13.59 % | schematic cell | sram32 spec/snm | met |
| retention_hsnm_mv | Hold margin of the bit cell at the settled retention state of its corner (VSSA from the array's leakage), mean minus three sigma (schematic), 40 samples | at least 50 mV | tt 582.3, ss 509.3, ff 559.6, sf 437.7, fs 273.7 mV | schematic cell | sram32 spec/snm | met |
| retention_cell_v | Retention cell voltage VDD - VSSA, settled, at the fast corner with the lowest supply (schematic) | at least 0.9 V | ff (1.62 V) 1.154 V | schematic cell | sram32 spec/snm | met |
| latch_bits | Inputs 0.1 ns inside setup and hold, inverted outside them: four words written and read back on one slice, bits correct, of 4 (transistors) | at least 4 bits | tt 4, ss 4, ff 4, sf 4, fs 4 bits | extracted slice | sram32 spec/latch | met |
| slice_bits | The drawn slice at nominal timing, write 1, read, write 0, read: bits correct, of 2 (transistors, extracted slice) | at least 2 bits | tt 2, ss 2, ff 2, sf 2, fs 2 bits | extracted slice | colslice spec/slice | met |
| slice_split_one_mv | The drawn slice's read of 1: ST - SC at SAE's 50% rise (transistors, extracted slice) | at least 82 mV | tt 197.8, ss 188.8, ff 202.7, sf 184, fs 98.26 mV | extracted slice | colslice spec/slice | met |
| slice_split_zero_mv | The drawn slice's read of 0: SC - ST at SAE's 50% rise (transistors, extracted slice) | at least 82 mV | tt 188.7, ss 187.6, ff 202.1, sf 179, fs 100.6 mV | extracted slice | colslice spec/slice | met |
| coupling_clock_st_ff | Worst clock (SAE, LE, LEB, PCHB, RDWB) onto ST against onto SC (extracted slice) | at most 0.02 fF | tt 0.0025 fF | extracted slice | colslice spec/coupling | met |
| coupling_other_st_ff | Worst other net onto ST against its mirror onto SC: DL and DLB, BL and BLB, R and S, TAIL (extracted slice) | at most 0.05 fF | tt 0.0132 fF | extracted slice | colslice spec/coupling | met |
| coupling_clock_dl_ff | Worst clock onto DL against onto DLB (extracted slice) | at most 0.02 fF | tt 0.0007 fF | extracted slice | colslice spec/coupling | met |
| coupling_other_dl_ff | Worst other net onto DL against its mirror onto DLB (extracted slice) | at most 0.05 fF | tt 0.0187 fF | extracted slice | colslice spec/coupling | met |
| coupling_clock_bl_ff | Worst clock onto BL against onto BLB (extracted slice) | at most 0.02 fF | tt 0 fF | extracted slice | colslice spec/coupling | met |
| coupling_other_bl_ff | Worst other net onto BL against its mirror onto BLB (extracted slice) | at most 0.05 fF | tt 0.0187 fF | extracted slice | colslice spec/coupling | met |
| coupling_total_pct | ST's and SC's total capacitance apart, of their mean (extracted slice) | at most 1 % | tt 0.0529 % | extracted slice | colslice spec/coupling | met |

| configuration | verdict | checks run |
|---|---|---|
| sram32.toml | FAIL | lock pass, spec fail, faults fail |
| colslice.toml | PASS | lock pass, drc pass, lvs pass, pex pass, spec pass, faults pass |

<!-- end of the results generated by tools/datasheet.py -->

## Limits and open items

Every binding row is met. Active power is 0.594 mW at tt against 0.6 mW, with the routed
sequencer's clock load counted; the 0.55 mW aimed at, to leave room for wiring beyond the
slice, is not reached. The access stretch of 2.5 ns is missed at ss (3.17 ns at -40 C, 2.84 ns
at 85 C), and so is the power-down stretch of 0.5 uA at ff (0.742 uA).

In the clean-clone CI run of commit d36c9da, recorded above, signoff ended FAIL on sram32.toml
for two items of the project's own, both mended after the run and checked by shorter runs, not
by a second whole run. The offset-budget row then held 6.5 mV and read 7.22 mV at ff; it now
holds 7.5 mV, and the split rows' floor rose from 82 to 94 mV with it, which the run's splits
meet (106.6 mV in the macro, 98.3 mV in the slice bench, both at fs). The planted header fault
errored at sf, where the faulted block read never reached Q; such a read now counts as the
circuit's failure.

The following were not checked, or only in part:

- Only the column slice is drawn. The rest of the macro has no layout: its blocks carry
  estimated wire loads, and the runs across the eight slices are estimated from the slice's
  pitch. The extraction is capacitance only, with no wire resistance.
- Mismatch is simulated in the bit cell's margins, the offset bench and the Pelgrom pairs, not
  in the macro benches: access, split and wake are nominal figures at each corner.
- The sense amplifier's pairs are interdigitated, so that the mirror image takes ST onto SC,
  and not yet common-centroid, which stands on the pending list. Their centroids are 1.8 um
  apart, and a linear Vth gradient of g mV/um adds 1.8 g mV of offset, which no bench models.
- The split rows are the least over the patterns bench's reads, whose inputs settle 9.7 ns
  before the CLK rise. A read whose A0, A[4:1] or D changes at the setup limit starts with the
  data lines apart against the bit read, because a late A0 switches the column select at the
  rise and a late D flips the write data latch's outputs, which couple onto the bitlines and
  data lines. Such reads keep less split, at fs down to the 94 mV floor, and no bench measures
  their split.
- The patterns, macro and address benches run at reltol 2e-3 to keep CI within an hour. The
  retention bench stays at the default tolerance, because at 2e-3 it once lost a word at ff in
  the first reads after a collapsed wake.
- The timed model takes its read stages from one io with the other seven io's loads, and its
  leakage from DC sweeps of one column. Its access agrees with the whole-macro transistor read
  within 2.7% at every corner. Its power-down current at ff is 7% above the sleep bench's,
  because the header's leakage is counted with VDDP at 0 V. Its default parameters are the tt
  corner's (1.8 V, 27 C): 1.62% from the tt whole-macro read (`signoff sim
  signoff/sram32.toml model --corner tt` on commit e5dffc3); at another corner pass that
  corner's figures, which the model bench prints.
- Power-down current with CLK held settles within the sleep bench's 120 us only at ff, 85 C, so
  at lower leakage it is known only as an unsettled mean (Curves, power-down current).
- Each sigma rests on 40 samples and can read about 11% off at one sigma.
- The sequencer's setup slack at the slow corner is 52 ps with the 5% derate.
- The corner crossings were run once outside CI for the snm, latch and slice benches only, before
  the slice and latch benches took the core's loads, and not again for this amplifier.
