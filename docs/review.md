# Design review

The plan was reviewed twice before design work, by reading the specification and the plan; no
simulation was run for either review. Each finding below has the fix that the design now carries
and the bench case or run that shows it.

## First review

| id | failing case | severity | fix | test or run that shows it |
|---|---|---|---|---|
| R1 | The sequencer clocked through retention costs about 2.4 uA a flop at ff, more than the whole power-down limit. | high | Power-down current is stated with CLK held. In RETAIN the sequencer gates its own clock off; PD falling reopens it. | sleep bench, with the sequencer as the routed netlist of kit cells: CLK held after one more pulse, then 20 cycles of CLK running in RETAIN (project row pd_clock_running_ua, a stretch row at ff); seq bench (no rise passes the clock gate through RETAIN with CLK running). |
| R2 | ISO moving a flop delay after CLK rise cuts an access accepted on the power-down edge. | high | ISO, SLEEP and FOOT change only at CLK fall, RDY and QCLR only at CLK rise. | retention bench: a write on the power-down edge, read back after the wake (row retained); a read on the power-down edge (row pd_edge_read). |
| R3 | A one-cycle PD pulse goes through RETAIN and SETTLE and misses the wake limit. | medium | ISOLATE with PD already low returns to RUN. | seq bench (one-cycle PD pulses). |
| R4 | Header and footer sized only for the wake let VSSA rise and VDDP sag by hundreds of mV in a read. | high | Both switches sized for RUN first (VDDP droop 30 mV, VSSA rise 20 mV with a full row reading at ff). | patterns bench at every corner: rows vssa_rise_mv and vddp_droop_mv. The first runs of those rows missed the droop (50 mV at ff); the header is now 1120 um (design notes). |
| R5 | Input latches reopening before WLEN and WEN fall corrupt a word. | high | LCLK = CLK or WLEN or WEN, built from the real WLEN and WEN nets. | patterns, address and power benches move inputs at CLK + 0.3 ns with back-to-back writes to adjacent words. |
| R6 | SAE blocked only by ISO fires in writes and deselected cycles. | high | SAE only in a selected read; the wordline cut-off acts in reads only. | patterns bench: a deselected cycle and a write between two reads with Q held (row q_held). |
| R7 | The output latch wakes at random and Q shows stale data. | medium | The output latch is cleared by QCLR, so Q is 0 until the first read after a wake; wake_ns is timed on the Q bits that must rise, and any Q movement before that read fails the bench. | retention bench, both wakes; macro bench. |
| R8 | No bench reaches the real retention state. | high | The retention bench starts from collapsed rails (.ic with the pattern in the cells, VDDP, bitlines and data lines at 0 V, VSSA raised). | retention bench, first wake, at every corner. |
| R9 | The SA offset budget used one device's sigma and left out the kit's size factors. | high | Budget with the pair's sigma and the size factors. | pelgrom bench (stretch rows); offset bench, 40 samples at tt, ss and ff; docs/sizing.md. |
| R10 | The benches cost 270 to 450 CPU-minutes. | medium | Offset on the slice alone, CLK held in retention, short benches; the model's own figures on a short bench of the block decks, which the planted header fault reruns. | CI prints each configuration's wall and CPU minutes. |
| R11 | The sleep bench reads falsely low before VDDP and VSSA settle. | medium | The sleep bench runs 120 us with CLK held, averages the last 10 us and refuses a figure while C dV/dt of VDDP or VSSA exceeds 2% of the current. | sleep bench; tests/test_sramcheck.py (settling rule on known signals). |
| R12 | A transmission-gate input latch on VDDP back-powers VDDP from a high pin in retention. | high | Every input enters VDDP on a gate. | sleep bench with every input held high (vddp_v printed). |

## Second review

| id | failing case | severity | fix | test or run that shows it |
|---|---|---|---|---|
| S1 | A read accepted on the power-down edge is cleared from Q by ISO at the next fall, before the user's next edge. | high | A separate QCLR clears the output latch and forces Q to 0 at the CLK rise that enters RETAIN, one cycle after ISO. | retention bench: a read on the power-down edge, sampled before the next rise (row pd_edge_read). |
| S2 | With every word 0xFF or 0x00, an address slip or a bit-order slip passes every pattern bench. | high | A bench writes a word unique to each address, {~A[2:0], A[4:0]}, to all 32 words and reads them back. | address bench (row address_tt). |
| S3 | A wake "from collapsed rails" that starts from reset recharges the rails before PD is released. | high | The co-simulation build starts the sequencer in RETAIN (SEQ_START_RETAIN, simulation only), and the checker refuses the run unless VDDP, bitlines and data lines are still near 0 V and VSSA still raised at the PD release. | retention bench; tests/test_sramcheck.py (collapsed-start check). |
| S4 | A user who stops CLK when RDY falls leaves the macro in ISOLATE with header and footer on. | medium | The pin table states that after RDY falls, CLK must give one more complete high pulse before it may be held low. | sleep, retention and macro benches enter retention with exactly that sequence. |
| S5 | Bisection by alterparam that redraws the mismatch at each step understates the offset sigma. | high | signoff keeps a run's mismatch across alterparam and reset; the offset bench bisects twice in one run and prints the difference. | offset bench, figure offset_repeat_mv. |

## Review of the first core

The landed core was read block by block and simulated in a copy with extra probes. The ten
cases it found, and what the core now does about each:

| id | failing case | severity | fix | test or run that shows it |
|---|---|---|---|---|
| C1 | In a write the amplifier's isolation passed DL's low to about \|Vtp\|, so an S or R inverter conducted for the whole high phase (about 66 uA of the bench's 439 uA at tt). | high | The isolation gates have their own control, RDWB, low only in a selected read while CLK is high and until one chain pair before SAE. Writes, deselected cycles and ISO keep the amplifier isolated. | power bench (row active_mw at tt); slice and patterns benches read through the new control at every corner. |
| C2 | The power bench wrote 0x00 into one column and read words it had never written, so A0, D and Q hardly toggled. | high | The bench alternates writes of changing data into both columns on changing rows with reads of the word written two cycles before, and Q turns over every bit on each read. | tests/test_stimulus.py (A0, every D bit and every Q bit toggle in the window; every read is of a written word); power bench. |
| C3 | Every read swung the bitlines and data lines to near 0 V before SAE. | high | A read's wordline is a pulse, cut by the sense chain's first stage, so the data lines swing about 0.4 V; SAE waits for ST and SC to follow (design notes, attempts at missed limits). | patterns bench: split_mv (ST - SC at SAE, least over the bench's reads) at every corner, dl_split_mv beside it; power bench. |
| C4 | The write data latch had no input delay, so its hold margin against LCLK was about zero at ss. | medium | The same two-inverter input delay as the address and control latches. | latch bench: inputs moved 0.1 ns inside the hold and the setup limit, every written value read back, every corner (row latch_bits). |
| C5 | The offset bench fired SAE and LE from ideal 100 ps edges. | medium | The offset bench drives the amplifier from the macro's own timing block, with seven more amplifiers and the other blocks' gate loads on SAE, RDWB, LE and PCHB. One bisection a sample; the repeat check is a short bench of its own. | offset bench (row sa_offset_mv, 40 samples at tt, ss and ff, extracted slice); offset_repeat bench (row offset_repeat_mv). |
| C6 | The PCHB-before-WL margin was measured once, before the amplifiers' reset gates were added to PCHB. | medium | Both race margins are rows. Their first runs failed both (33 ps at ff; in writes PCHB fell before the wordline by up to 256 ps), so PCHB's fall now waits for a replica of the row path and its driver is stronger. | patterns bench: pchb_to_wl_ps (PCHB high before any WL rises) and wl_to_pchb_ps (every WL low before PCHB falls), at least 50 ps at every corner. |
| C7 | Write margin with mismatch was not measured. | medium | A row. | snm bench: write margin, mean - 3 sigma, 40 samples, every corner. |
| C8 | Retention hold margin with mismatch was not measured at the settled retention voltage. | high | A row, with VSSA from an operating point of the array's leakage, the footer switch off and the diode at that corner. | snm bench: hold margin in retention, mean - 3 sigma, and the retention cell voltage at every corner and at ff with 1.62 V; corner crossings (sf 1.62 V 85 C). |
| C9 | pd_edge_read sampled Q 0.2 ns before the next rise, while the pin table said the data stays until after it. | low | The bench samples Q 0.1 ns after the next rise, and the pin table gives that hold. | retention bench (row pd_edge_read); tests/test_stimulus.py. |
| C10 | The estimated wire loads are the same at every corner. | low | None in the circuit. The drawn slice's extracted capacitance now replaces the largest estimates (its bitlines, its share of each wordline, its data lines and its own tracks of every control net); the global runs across the eight slices are estimated from the drawn pitch, about 100 um at 0.2 fF/um. | This table; no run. |

## Review of the change after the first core

The changed plan (isolation only in a selected read, limited read swing, a power budget per
block, the drawn slice) was read against the specification and the landed netlists.

| id | failing case | severity | fix | test or run that shows it |
|---|---|---|---|---|
| D1 | A power-down row with CLK running fails by design: a kit-cell clock gate alone costs about 1.6 uA at ff and 100 MHz. | medium | The running-clock figure is a stretch row (pd_clock_running_ua, 2 uA at ff). The routed sequencer has the kit's smallest clock gate (dlclkp_1) as the only cell on CLK, with no clock-tree buffer ahead of it. | sleep bench at ff with the routed sequencer as kit cells (idd_clock_ua); the seq_flow bench's netlist. |
| D2 | CI cannot hold 60 minutes if every new check is a whole-macro run. | medium | The latch and slice benches run on the timing block, the row decoder and one slice; the offset bench bisects once a sample; bypass is on; the model's transistor read is two cycles from .ic; the planted faults rerun the slice's short row, the model bench and the sequencer bench; the patterns, macro and address benches run at reltol 2e-3. | CI's printed wall and CPU minutes for each configuration. |
| D3 | The 0.54 mW budget is out of reach with the first three levers alone. | high | The budget is set from the fair pattern's measured figure and lists the sequencer's clock. All the levers were tried but the self-timed write wordline cut-off, which cannot save the half-selected bitlines' charge at tt (they reach 0.02 V 0.35 ns after the wordline opens, sooner than a write at sf completes). active_mw stays pending with its analysis. | power bench; budget table in docs/sizing.md; design notes, attempts at missed limits. |
| D4 | A bitline split overstates what the amplifier sees behind the mux and the isolation device. | high | The split row measures ST - SC at SAE, with DL - DLB printed beside it. | patterns bench, every corner (split_mv, dl_split_mv). |
| D5 | An isolation fault on the wrong phase only slows the read and can pass. | medium | The planted fault drives RDWB from the PCHB driver's input, so the isolation is open only while PCHB is low and the amplifier never sees its data lines during a read. Scratch runs of the slice's row with the patch applied first missed at tt, ff, sf and fs and passed at ss, where the data lines' swing reaches the closed amplifier through coupling; with the slice bench's fixture on the core's loads it misses at all five corners. | tests/faults/sa_isolation_on_pchb.patch, run by `signoff run signoff/colslice.toml`. On the redrawn slice the faulted reads still came out right, ST standing about 2 mV above SC at SAE through coupling from the data lines, so the fault is now aimed at slice_split_one_mv, the slice bench's split at SAE (1.4 mV under the fault at fs in a scratch run, against 94 mV). |

## Review of the drawn slice, the model and the sequencer

This review measured the landed slice in scratch copies. The cases below are the ones that the
amplifier's sizing and the redrawn slice answer; the others of that review (idle power, the
sequencer's timing at every kit corner, the benches' late reads, the model's tolerance, the
worst power-down corner and March C- backgrounds) belong to later work and are not built yet.
Figures are from the runs named in the design notes (the sense amplifier sized from its offset
budget; the slice redrawn on three tiers; active power on the redrawn slice) and from the
clean-clone CI run recorded in the README.

| id | failing case | severity | fix | test or run that shows it |
|---|---|---|---|---|
| F1 | The first drawn slice's amplifier had a systematic offset of +0.4 to +12.9 mV with mismatch off, from LE, SAE and PCHB tracks beside one side of the pair, and reads of 1 at fs kept 59 mV of split against 98 mV for reads of 0. | high | The whole amplifier on one tier with no met3 on ST and SC, mirrored about the slice's centre line with named shields, the pairs interdigitated so the mirror takes ST onto SC, and ST and SC crossing twice on four core tracks. A first ABBA fold left +8 to +12 mV, all of it wiring: a 0.1 fF load on either node moves the offset by 2.5 mV. | offset bench with mismatch off at every corner (project row sa_offset_mean_mv, 2 mV either way); 40-sample sigma at tt, ss, ff (locked) and fs (project row sa_offset_fs_mv); split by polarity at every corner (split_one_mv, split_zero_mv). |
| F2 | ST and SC shared diffusion unequally, and the dummies sat in separate diffusions 1.8 um from the outer gates. | medium | Each drain of the pair lies between two fingers of its own device, with equal junctions on ST and SC (1.83 um2 and 12.1 um of perimeter a node, ten terminals each, read from the extracted netlist); dummies in the same diffusion at the same gate pitch, the NMOS dummies tied to TAIL (with a VSS gate netgen kept them as devices). The fold is ABAB, not ABBA: an ABBA fold cannot be mirrored onto itself with ST and SC swapped, and left 0.29 fF more of rail on SC. The centroids of ST's and SC's devices are 1.8 um apart, so a linear Vth gradient of g mV/um adds 1.8 g mV, which no bench models. | extracted netlist; offset mean row. |
| F3 | PCHB ran beside DLB and BLB, skewing every read's split by polarity. | medium | PCHB equidistant from both lines of each pair. | coupling bench on the extracted slice (colslice.toml rows coupling_clock_dl_ff and coupling_clock_bl_ff, 0.02 fF); split rows by polarity. |
| F4 | The layout script held a small placer and track sorter, five tiers and about 175 um of met3 spines, with inverters split across tiers. | high | Three tiers written out as explicit strips and track lists, each inverter whole in a tier, sizes read from the block netlists. Signal met3 is about 160 um, so the wiring still costs about 75 uA of active power (a scratch copy of the power deck with the slice's capacitors removed). | DRC, LVS and extraction in colslice.toml; the coupling bench's seven rows (clocks at most 0.02 fF, other nets 0.05 fF, ST and SC totals within 1%); power bench. |
| F5 | The amplifier was sized above its offset budget and drew 122 of 408 uA at tt. | high | Pairs at half their area (NMOS two 2/0.5 halves a side, PMOS 2/0.5), 5.5 mV sigma by the Pelgrom relation and 5.1 to 6.0 mV measured on the schematic; tail 3 um, reset stacks 1 um, output side at half. On the drawn slice, with the timing block as finally sized, the sigma is 6.4 to 7.2 mV, inside the 8 mV limit. | offset bench (40 samples at tt, ss, ff, fs; project row sa_offset_budget_mv at 7.5 mV); access bench at ss; power bench at tt. |

## Review of the plan after the third review

| id | failing case | severity | fix | test or run that shows it |
|---|---|---|---|---|
| G1 | A 50 mV split floor stops protecting a smaller amplifier: a four-sigma weak cell keeps about half the nominal split. | high | Split rows by polarity at 2 x (6 sigma + \|mean\|) = 94 mV, for a sigma of 7.5 mV (the drawn slice gave 6.4 to 7.2 mV; held by sa_offset_budget_mv) and the mean at its 2 mV bound; the same floor on the slice's own split rows. | patterns bench at every corner (split_one_mv, split_zero_mv); slice bench at every corner (slice_split_one_mv, slice_split_zero_mv); offset rows at tt, ss, ff and fs. |
| G5 | A coupling row on any moving net is unmeetable in a mirrored layout and loose where it matters. | medium | Mirror pairs are compared, \|C(N, ST) - C(N', SC)\|, with DL and DLB, BL and BLB, S and R as mirrors and each clock (and TAIL) its own; the worst clock and the worst other net onto each pair are rows. | coupling bench (tools/coupling.py, with its tests) on the extracted slice in colslice.toml. |

## Review of the timed model's defaults

| id | failing case | severity | fix | test or run that shows it |
|---|---|---|---|---|
| M1 | The model's default read stages were an earlier circuit's: 1.691 against 1.963 ns at tt, 13.8% early. | low | Every derived parameter defaults to one tt model-bench run. | model bench at tt, project row model_defaults_error_pct (1.62%). |

## Review of the results' wording

| id | failing case | severity | fix | test or run that shows it |
|---|---|---|---|---|
| W1 | Split rows called the least over every read, though the patterns bench's inputs settle 9.7 ns early and setup-limit reads keep less. | low | Rows, README and datasheet say so; the common-centroid pairs stand pending. | the split rows' text; signoff/pending. |
