# Design review

The plan was reviewed twice before design work, by reading the specification and the plan; no
simulation was run for either review. Each finding below has the fix that the design now carries
and the bench case or run that shows it. Rows marked "not covered yet" name the part that will
cover them.

## First review

| id | failing case | severity | fix | test or run that shows it |
|---|---|---|---|---|
| R1 | The sequencer clocked through retention costs about 2.4 uA a flop at ff, more than the whole power-down limit. | high | Power-down current is stated with CLK held. In RETAIN the sequencer gates its own clock off; PD falling reopens it. | sleep bench (CLK held after one more pulse). Not covered yet: idd with the clock running, and the sequencer's own bench (the sequencer bench, a later part). |
| R2 | ISO moving a flop delay after CLK rise cuts an access accepted on the power-down edge. | high | ISO, SLEEP and FOOT change only at CLK fall, RDY and QCLR only at CLK rise. | retention bench: a write on the power-down edge, read back after the wake (row retained); a read on the power-down edge (row pd_edge_read). |
| R3 | A one-cycle PD pulse goes through RETAIN and SETTLE and misses the wake limit. | medium | ISOLATE with PD already low returns to RUN. | Not covered yet: PD pulses in the sequencer bench. |
| R4 | Header and footer sized only for the wake let VSSA rise and VDDP sag by hundreds of mV in a read. | high | Both switches sized for RUN first (VDDP droop 30 mV, VSSA rise 20 mV with a full row reading at ff). | patterns at every corner. Not covered yet: project rows of VSSA and VDDP bounce. |
| R5 | Input latches reopening before WLEN and WEN fall corrupt a word. | high | LCLK = CLK or WLEN or WEN, built from the real WLEN and WEN nets. | patterns, address and power benches move inputs at CLK + 0.3 ns with back-to-back writes to adjacent words. |
| R6 | SAE blocked only by ISO fires in writes and deselected cycles. | high | SAE only in a selected read; the wordline cut-off acts in reads only. | patterns bench: a deselected cycle and a write between two reads with Q held (row q_held). |
| R7 | The output latch wakes at random and Q shows stale data. | medium | The output latch is cleared by QCLR, so Q is 0 until the first read after a wake; wake_ns is timed on the Q bits that must rise, and any Q movement before that read fails the bench. | retention bench, both wakes; macro bench. |
| R8 | No bench reaches the real retention state. | high | The retention bench starts from collapsed rails (.ic with the pattern in the cells, VDDP, bitlines and data lines at 0 V, VSSA raised). | retention bench, first wake, at every corner. |
| R9 | The SA offset budget used one device's sigma and left out the kit's size factors. | high | Budget with the pair's sigma and the size factors. | pelgrom bench (stretch rows); offset bench, 40 samples at tt, ss and ff; docs/sizing.md. |
| R10 | The benches cost 270 to 450 CPU-minutes. | medium | Offset on the slice alone, CLK held in retention, short benches. | CI prints each configuration's run time. |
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
