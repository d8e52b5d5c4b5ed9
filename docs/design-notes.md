# Design notes

Each design failure met while building the macro, with its cause and fix, in the order they were
met. Block benches named here were run on the schematic at the corner given.

## Column slice

- **Slow QI fall in the output latch** (slice read at tt, 142 ps keeper delay). The first output
  latch was a ratioed SR latch whose reset relied on the keeper to raise the output node. Fixed by
  driving that node up with a PMOS stack and down with an NMOS stack.
- **False reset on small splits.** With 10 to 30 mV at the SA input, the winning SA node dips to
  about 0.73 V, so the reset input pulsed to 1.2 to 1.7 V and could glitch QI on a repeated read.
  The latch now sets only on "S and not R" and resets only on "R and not S"; both high holds.
- **Read 0 stalled** (QI at 0.96 V after 3.8 ns at tt). The three-PMOS reset stack could not beat
  a minimum-length keeper NMOS. The keeper devices on that node were lengthened to 0.42/1.0.
- **Read 0 slow at ss** (918 ps against 553 ps for read 1). The PMOS stack was weak. It was widened
  to 6 um, the QI NMOS to 3 um, and the S, R, RB and LEB inverters were upsized (590/634 ps now).
- **The SA's PMOS isolation cannot pass a low DL.** The SA nodes bottom out near |Vtp| (about
  1.05 V at tt) in a write. This is harmless for reads; QI stays put in a write only because LE
  stays low, which the timing guarantees.

## Row decoder and timing

- **Two nets that differ only in case were one net.** Inside rowdec the latch outputs a1 to a4 were
  the ports A1 to A4 (SPICE names are case-insensitive), so each latch output was tied to its own
  pin and several wordlines rose. The outputs were renamed q1 to q4.
- **LCLK was slow**, 0.22 to 0.24 ns after CLK at tt against 0.2 ns for the hold budget. LCLK now
  has its own lightly loaded clock branch with an upsized NOR3 input and output stage (0.186 ns at
  tt, 0.261 ns at ss), and each latch input has a two-inverter data delay for hold margin, paid
  for out of setup slack.
- **Precharge still on when the wordline opened** (PCHB at 90% 40 ps after WL at 10%). WLEN now
  goes through a three-stage taper and the PCHB driver was upsized: the margin is +83 ps at tt,
  +125 ps at ss and +58 ps at ff.

## Power and sequencer

- **pfet_01v8 at L = 0.15 leaks 9 to 57 nA/um at ff 85 C** (header-off bench). At L = 0.18 it leaks
  about 0.15 nA/um and at L = 0.25 (W of 1 um or more) under 5 pA/um. The header uses L = 0.18
  and every always-on PMOS L = 0.25.
- **The cell reads 200 uA at ff (97 uA at ss), not the 60 uA first assumed**, so a full row
  draws 3.2 mA at the wordline edge. A 49 um footer let VSSA rise 50 mV; 154 um gives 16.6 mV.
- **A 140 um header gave 83 mV of VDDP droop at ff**, from precharging 16 discharged bitlines
  (about 1.3 pC with a 3 mA peak). The decap alone would need about 40 pF, so the header went
  to 448 um (droop 28 mV at ff).
- **vlnggen names its output after the first .v argument.** With only .sv sources it wrote a file
  called `.so`. The Makefile links the co-simulation top in as `sram_seq.v`.
- **d_cosim outputs read 0 until the first time step plus their delay** (1 ns unless set). From a
  collapsed start SLEEP was 0 for about 0.25 ns and the header began to open. The model line sets
  `delay=100p` and the collapsed start holds the header gate and the mode nets by `.ic`.
- **Verilator sees no edge on an RSTB held low from t = 0**, so reset acted only at the first clock
  edge. The stimulus starts RSTB high and pulls it low at 1 ns.
- **Icarus rejects `unique case` and a ternary between enum values.** The sequencer uses a plain
  `case` and `if`/`else`.

## Read margin and offset benches

- **signoff supplies only the listed cells that a deck instantiates.** The snm bench instantiates
  `bitcell_half` alone, so it includes `ip/bitcell.sp` itself.
- **Metastable cells after the operating point.** The offset bench's operating point left every
  cell of its column with Q = QB at about 0.79 V, drawing 0.52 mA. A `.nodeset` now puts each
  cell at Q = 0.
- **A 10 ns decision window was too short at ss.** Near its trip point the latch regenerates with
  a time constant of 7 to 8 ns at ss (0.4 ns at tt): both SA nodes fall to about 0.6 V with the
  NMOS pair near threshold. The bench now stops when the latch commits and runs 2 ns more.
- **QI moved before the SA committed at ss.** In one ss sample at vin = 0, QI reached 1.34 V at
  2.3 ns while ST - SC was only 0.11 V: with both S and R high the output latch does not simply
  hold. The offset bench decides only after the commit; the latch itself is still open (see the
  pending list).

## Macro

- **Header 64 times too weak after its fingers were merged.** To cut simulation time the header,
  footer and decap fingers were merged into one kit device each with the kit's `mult` parameter.
  In sky130A's models `mult` only scales the mismatch term; the device itself stays one finger.
  VDDP sagged to 1.29 V during reads at ss and a read of 0 never reached Q (access bench at ss).
  The merged devices now use ngspice's instance multiplier `m`, checked against one finger by an
  operating point (64.0 times the current).

- **Benches ran on ngspice's SPARSE solver.** signoff's run setup does not select KLU, and the
  first access run took 5.8 minutes for three 210 ns transients. `.option klu` now sits in the
  bench harness.
- **The first read after the collapsed wake would have raised no Q bit** (seen in the generated
  stimulus, before any run). It read word 0, which holds 0x00 in the checkerboard, so the wake
  had no rising bit to be timed on. That read now takes word 1 (0xFF).
- **Non-increasing PWL time points.** The stimulus gave CSB and WEB an initial event at the same
  time as their starting level, which ngspice warns about and reorders. Initial levels are now
  the first point of each source, and the generator refuses any later event that does not move
  forward in time.
- **A read of 0 after a read of 1 failed at ss, -40 C** (access bench). After a decision the
  sense amplifier's latch kept its state against the PMOS isolation devices once SAE fell, and
  the low SA node recharged only through the isolation device from a data line it had itself
  pulled down by charge sharing. At the next sense the low node was still near 0.8 V and the
  latch read the old value. The sense amplifier now has its own reset: a PMOS stack on each of
  ST and SC to VDDP, conducting once SAE has fallen and while PCHB is low, so it is off while the
  data lines develop.
- **A one-sided equalizer in that reset gave 16 mV of offset** (offset bench at ss). Its SAE gate
  coupled the SAE edge into ST and not SC. The equalizer was removed; the two stacks are
  symmetric, with SAE on the inner device of each.
- **The sense chain fired SAE 1.35 ns after the wordline at ss**, by which time the bitline had
  swung fully (slice bench: a 250 mV data-line split at ss 0.4 ns after the wordline). The chain
  went from 15 to 7 NAND3-inverter pairs.
- **The latch regenerated with a 7 to 8 ns time constant near its trip point at ss** (offset
  bench): with PMOS 4/1 both SA nodes settled near 0.6 V with the NMOS pair near threshold. The
  PMOS pair is now 4/0.5; one offset sample at ss went from about 90 to 52 CPU-seconds.
- **Bit cells flipped during the wake from collapsed rails, with every wordline low** (retention
  bench at tt). The benches had set ngspice's `xtrtol=7` to undo the XSPICE bridges' cut of
  trtol to 1, which ran 1.5 times faster; at trtol 7 the time step grew to 0.6 ns while VDDP
  ramped and the bistable cells converged to their other state within one step. With trtol 1
  the same deck keeps every cell. The benches now leave trtol at 1.

## Attempts at missed limits

- **Active power, 0.6 mW at tt.** The first cut draws 0.781 mW with alternating reads and writes
  (power bench, whole signoff run, schematic). A copy of the same deck with a 0 V source in each
  block's VDDP connection split the mean supply current of 434 uA over the bench's 20-cycle window
  as follows: timing 141 uA, the 8 column slices (their columns' precharge, write drivers and sense
  amplifiers) 206 uA, the 8 unselected columns' precharge 62 uA, rowdec 22 uA, and about 3 uA on
  VDD. The timing block's clock, LCLK and PCHB drivers and the
  sense amplifiers' full-swing nodes are the first places to look; the sense amplifier's offset
  (3.4 to 3.7 mV sigma against 8 mV) leaves room to shrink its NMOS pair. In a write the wordline
  stays open for the whole high phase, so the half-selected columns discharge their bitlines
  fully; a self-timed write cut-off has to keep the write time at sf (300 ps from wordline to cell
  flip in the slice bench).
  - Attempt 1, not adopted: the sense amplifier's NMOS pair halved to two 2/0.5 instances a side,
    in a scratch copy (`signoff sim` of the power bench at tt and of the offset bench at tt with
    40 samples, schematic). Active power fell only from 0.781 to 0.772 mW while the offset sigma
    rose from 3.68 to 5.58 mV, so the SA's own nodes are a small share and the pair stays as it
    is. The write drivers' full-swing data lines, the output latches and the timing drivers
    remain to be measured.


## Margin, latch and slice benches

- **Sign of the split at SAE.** A stored 1 holds the cell's BL-side node high, so a read of 1
  discharges BLB and DLB, and ST, behind DL, stays high. The checker signs ST - SC and
  DL - DLB by the expected bit on that rule; in the patterns bench at tt every read and bit
  came out positive, the least at 236 mV, with all 512 bits read correctly.

- **The whole array in the snm deck made each DC point cost about 2.5 s.** A scratch deck with
  the 256 cells in 16 columns and the power block, at tt without mismatch, needed about 5 s for
  its operating point and about 2.5 s for each point of a butterfly sweep, so 40 samples at five
  corners were out of reach. The deck now reduces the array to the devices that leak into
  VSSA in retention, in four groups of 64 copies, against the footer switch, the diode and the
  header at power's sizes. Its VSSA matched the scratch deck's operating point of the real
  cells, 0.353 against 0.352 V at tt and 0.483 against 0.483 V at ff (plain runs of the snm
  bench, schematic); at ff the sleep bench settles at the same 0.483 V. Bypass halves the
  rest of the cost, since the reduction stands still through the sweeps.
- **A DC sweep of the write cell showed no hysteresis.** Swept down and back, the cell flipped
  at the same bitline level each way: ngspice applies the nodeset at every point of a DC
  sweep, so the state before the sweep point is lost. The write margin now comes from a
  transient with slow bitline ramps, 18 mV/ns against a cell that settles in tens of ps.
- **Wordlines close after the precharge returns, in every write** (patterns bench, schematic:
  `signoff sim signoff/sram32.toml patterns --corner tt -j 1 --out build/signoff/margins1`, and
  `--corner ff,sf -j 2 --out build/signoff/margins3`). PCHB's 90% fall comes before the
  wordline's 10% fall by 216 ps at tt, 179 ps at ff and 256 ps at sf, against a row of at
  least 50 ps the other way. In a read the SAE cut-off closes the wordline about 4 ns early;
  in a write only CLK's fall closes it, through the WLEN gate, its three-stage taper, the row
  NAND3 and the driver, while PCHB falls through one gate and its driver. The fix belongs in
  the timing block: the self-timed write wordline cut-off, or a PCHB fall held back behind
  WLEN. Open.
- **PCHB's rise leads the wordlines by only 33 ps at ff** (same runs; 59 ps at tt, 66 ps at
  sf), against 50 ps. The PCHB driver now also carries the sense amplifiers' reset gates.
  Open, for the timing block.
- **VDDP droops 42 mV at tt, 53 mV at ff and 33 mV at sf during reads** (same runs), against
  30 mV. The peak comes 1.0 to 1.2 ns after CLK, while SAE rises and the output latches and
  QI drivers switch; the droop at the CLK edge itself is 20 to 27 mV. VSSA rises 10.3, 15.6
  and 8.2 mV, within its 20 mV. Open, for the header, the VDDP decap or the sense-time load.
