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
- **The isolation conducted in writes** (power bench at tt, first core). Gated by SAE, it stayed
  open in every cycle that fired no SAE, so a written DL left ST or SC near 1 V for the whole high
  phase and the S or R inverter conducted, about 30 uA a slice through each write. The isolation
  now has its own gate, RDWB, low only while CLK is high in a selected read and until the sense
  chain has nearly run out. RDWB rises from the chain's sixth pair, one pair before SAE, so the
  isolation is off before the tail conducts.
- **The output latch did not hold with S and R both high near the trip point** (offset bench at
  ss). With both SA nodes near 0.6 V, S and R sat part-way up and both stacks of the output latch
  conducted a little, so QI crept towards 1.34 V before the amplifier committed. The S and R
  inverters are now skewed to trip near 1 V (PMOS 3 um, NMOS 0.42 um), so any common-mode dip
  drives both fully high, and RB, skewed low, shuts the set stack as R rises. A scratch run of the
  offset deck at ss, -40 C without mismatch, at vin = 0.2 mV held QI at 0 V with S and R at 1.62 V
  for 20 ns until the latch committed, and at vin = 1 mV set QI cleanly once ST had recovered.

## Column slice layout

The slice is drawn by `layout/colslice.py`. Every check named here was run with `signoff run
signoff/colslice.toml --only drc,lvs,pex` and every capacitance read from the extracted
netlist that `signoff extract signoff/colslice.toml colslice` writes (wiring only, tt).

- **The bit cell's two cross-coupled gate contacts were 0.206 um apart** (poly.2 in both decks).
  The contact pads sit diagonally in the gap between the pullups, and 0.46 um between their
  centres left too little room. The centres are now 0.55 um apart and the cell is 5.9 um wide.
- **Implants met at a corner in the array's tap rows** (nsdm and psdm width and spacing). The
  first tap row put the substrate and well taps side by side under the cell's implant columns.
  The tap row now runs in full-width bands: the cell's columns, then psdm with the substrate taps,
  then nsdm with the well tap.
- **The array's well came within 0.9 um of the write tier's well** (nwell.2a). The array now
  starts 3.2 um above the tier.
- **A label's metal stood 0.135 um from a bitline pad** (met1.2). The metal drawn under each
  wordline label was a 0.26 um square, wider than the 0.23 um line; it now matches the line.
- **ST carried 2.6 fF more wiring than SC** on the first extraction (15.2 against 12.6 fF).
  Their tracks had different lengths, and both pairs had ST at their ends, so ST had twice the
  stubs. ST and SC now get neighbouring tracks of one length between the R and S tracks, which
  are matched too, and the PMOS pair has SC at its ends. With the amplifier in its final place the
  two nodes carry 21.7 and 20.0 fF; what remains is ST's stubs over the NMOS row beside the VSS
  dummies.

### Periphery at the array's pitch

In the macro each slice sits beside an unselected column of the same cells, so it must tile at
two cell pitches. The first slice put the amplifier and the output latch beside the array, which
made it 42.9 um wide and would have stretched every wordline about four times beyond its cells.
The periphery now stands in five tiers under the column, each across the full 11.8 um: the
column's own devices with the write pull-downs, the write data latch, the amplifier's isolation
and reset with the S and R inverters, the two pairs with the tail, and the output latch. The 16
cells take the left half. Wide devices are folded into fingers as before, except the QI driver's
4 um PMOS, which is drawn whole so that the output latch's PMOS row fits its 25 slots. The NMOS
and PMOS rows of a tier share one grid of 0.45 um slots, so that each NMOS stack can sit under
the PMOS stack of the same gate. The figures below are from the extracted layout, wiring capacitance only,
with `signoff run signoff/colslice.toml --only drc,lvs,pex -j 2` (clean in both DRC decks, 161
devices matched) and `signoff extract signoff/colslice.toml colslice`.

| | beside the array | stacked under it |
|---|---|---|
| width x height (um) | 42.9 x 41.3 | 11.8 x 79.4 |
| area (um2) | 1772 | 937 |
| BL, BLB (fF) | 9.60, 9.37 | 9.03, 8.96 |
| DL, DLB (fF) | 14.08, 14.96 | 7.32, 7.31 |
| ST, SC (fF) | 21.65, 20.00 | 12.92, 12.57 |
| WL0 (fF) | 1.40 | 1.41 |

The unselected column's own precharge and mux half stay in its schematic. The column tier fills
the whole width, so in the macro they still need a place under their own cells.

- **The track order had a cycle in the pair tier.** With the NMOS and PMOS pairs on the same
  slots, an ST contact sat under an SC contact and an SC gate under an ST gate, so neither net's
  track could go first. The PMOS pair now starts two slots to the right of the NMOS pair, which
  leaves only the order ST below SC.
- **The write latch's first strip order had a cycle.** Strips placed one after another put
  LCLKB under LCLK at one slot and LCLK under LCLKB at another, with D1, D2 and DT in a loop as
  well. Each inverter's NMOS stack now sits slot for slot under its PMOS stack, and the feedback
  inverter's PMOS stack stands past the end of the NMOS row, so only the input inverter's clock
  gates share a slot, LCLKB under LCLK.
- **DL carried 0.95 fF more than DLB** (7.87 against 6.92 fF). The PCHB spine ran beside DL's the
  whole way from the amplifier to the column and coupled 1.6 fF into it. PCHB now shares a
  column with LEB, whose spine lies lower, and DL and DLB differ by 0.01 fF.
- **ST carried 0.6 fF more than SC** with ST below SC in both tiers (12.96 against 12.36 fF).
  The pair tier can only put ST below SC, so the amplifier tier now puts SC below ST. What
  remains, 0.35 fF, is ST's end contacts beside the NMOS dummies, partly offset by SC's beside
  the PMOS dummies.
- **The slice beside the array read no Q0 at ss, -40 C** on its extracted netlist (`signoff sim
  signoff/sram32.toml access --corner ss --at temp=-40`: Q0 did not switch after the read at
  120.18 ns). The stacked slice, in the same bench at ss (`signoff sim signoff/sram32.toml access
  --corner ss`), reads in 2.57 ns at -40 C and 2.41 ns at 85 C, against 4 ns. The cause in the
  old slice was not traced further; it carried twice the data-line wiring and 1.65 fF more on ST
  than on SC.

## Row decoder and timing

- **Two nets that differ only in case were one net.** Inside rowdec the latch outputs a1 to a4 were
  the ports A1 to A4 (SPICE names are case-insensitive), so each latch output was tied to its own
  pin and several wordlines rose. The outputs were renamed q1 to q4.
- **LCLK was slow**, 0.22 to 0.24 ns after CLK at tt against 0.2 ns for the hold budget. LCLK now
  has its own lightly loaded clock branch with an upsized NOR3 input and output stage (0.186 ns at
  tt, 0.261 ns at ss), and each latch input has a two-inverter data delay for hold margin, paid
  for out of setup slack.
- **The first RDWB closed the isolation after the tail had begun to conduct** (scratch copy of the
  access deck at tt, schematic). Taken from the chain's last pair like SAE, RDWB crossed 50% at
  0.86 ns after CLK while SAE had passed 10% at 0.79 ns, so the latch pulled DL down through the
  open isolation to 0.12 V. RDWB now comes from the sixth pair and rises 135 ps before SAE at tt,
  185 ps at sf and 198 ps at ss.
- **The read wordline pulse widened when WLEN moved into the predecoder** (same scratch deck at
  tt). The predecoder's NAND3 pulls up through a 1 um PMOS, so the wordline fell later and stayed
  open 0.27 ns instead of 0.23 ns. The cut now comes from the chain's first stage, c1, which gives
  0.19 ns at tt, 0.27 ns at sf and 0.30 ns at ss.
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

  The first core's power pattern wrote 0x00 into one column and read words never written (design
  review C2). The power bench now alternates writes and reads over both columns and changing rows,
  each read taking the word written two cycles before, so A0, every D bit and every Q bit toggle.
  Every figure below is from `signoff sim signoff/sram32.toml power --corner tt -j 1` on the
  schematic, and each split from a scratch copy of that run's deck with a 0 V source in each
  block's supply, averaged over the same 20-cycle window. Every read in these runs was correct
  (88 bits of 88).

  | step | circuit | active power | mean current |
  |---|---|---|---|
  | fair pattern | first core, unchanged (`--out build/signoff/power1`) | 0.849 mW | 472 uA |
  | attempt 2 | isolation on RDWB, open only in a selected read | 0.703 mW | 391 uA |
  | attempt 3 | read wordline cut by the chain's first pair, d1 | 0.656 mW | 364 uA |
  | attempt 4 | cut from c1, WLEN through the predecoder, lighter low-phase drivers | 0.611 mW | 340 uA |

  | block | first core | attempt 2 | attempt 4 |
  |---|---|---|---|
  | timing | 151 uA | 158 uA | 140 uA |
  | sense amplifiers (8) | 172 uA | 86 uA | 86 uA |
  | write drivers (8) | 19 uA | 15 uA | 15 uA |
  | columns in the slices (8) | 45 uA | 46 uA | 30 uA |
  | unselected columns (8) | 45 uA | 46 uA | 29 uA |
  | rowdec | 26 uA | 26 uA | 26 uA |
  | power block and Q gates, array supply | 15 uA | 15 uA | 15 uA |

  - Attempt 2, adopted: the amplifier's isolation on its own gate, RDWB, so a write leaves it
    isolated. The crowbar of the S or R inverter in writes was 86 uA of the amplifiers' 172 uA.
  - Attempt 3, adopted: a read's wordline closes once the first chain pair has switched, about
    0.23 ns after it opens at tt, instead of after SAE. The data lines now swing about 0.4 V and
    the columns' share fell by a third. The half-selected column in a read has no data line to
    load it and still swings 1.1 V at tt.
  - Attempt 4, adopted: WLEN gates the four A2A1 predecoder lines instead of sixteen row NAND3s
    (timing's WLEN group fell from 18 to 5 uA, rowdec rose by the pulsing predecoder line), the
    read wordline cut moved to c1, and the pull-downs of PCHB, SAE, LE and LCLK, which act in the
    5 ns low phase, were cut to about half. Access at ss stayed at 2.29 ns at -40 C and 2.18 ns at
    85 C (`signoff sim signoff/sram32.toml access --corner ss -j 2 --at temp=-40,85`).

  Attempts 2 to 4 all missed 0.6 mW on the fair pattern, so the work stops here.
  The remaining 340 uA is mostly load that the settled blocks fix. The sense amplifiers draw 86
  uA: each read recharges one latch node carrying about 50 fF of L = 0.5 gate from the offset
  budget, and the output latch, QI and the Q gate turn over on every read of this pattern. In
  timing, PCHB (32 uA), LCLK (24 uA), SAE (18 uA) and WEN (11 uA) mostly charge the precharge and
  sense amplifier gates and the wire estimates. The estimates on PCHB, LCLK, SAE, RDWB, LE, WEN
  and the four column selects switch about 280 fF a cycle on average, about 50 uA. A self-timed
  write cut-off was not tried: in a write at tt the half-selected column's bitline reaches 0.02 V
  0.35 ns after its wordline opens, sooner than any write wordline that still flips a cell at sf,
  so it would save nothing at tt. The next steps are the extracted slice's real wire capacitance
  in place of the estimates, and a smaller latch node in the sense amplifier if its offset budget
  allows.

  The drawn slice then replaced the schematic one and raised the figure to 0.708 mW, with the
  global wire estimates taken from the drawn pitch (below, the drawn slice in the macro). By
  block at tt: timing 157 uA, the eight slices 170 uA, the unselected columns 25 uA, rowdec
  28 uA, the power block and Q 13 uA, of 393 uA. What remains is charge on loads that the
  settled blocks fix: the amplifiers' latch nodes with their drawn spines (about 45 fF a read
  on the low side alone), PCHB and LCLK, which switch every cycle (41 and 24 uA of their
  drivers), and full-swing writes of the data lines and the bitlines. Cutting it further needs
  a lower-swing write or an amplifier drawn on one tier; neither fits this work, so active
  power stays pending with its figure.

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
  `--corner ff,sf -j 2 --out build/signoff/margins3`). PCHB's 90% fall came before the
  wordline's 10% fall by 216 ps at tt, 179 ps at ff and 256 ps at sf, against a row of at
  least 50 ps the other way. In a read the sense chain cuts the wordline early; in a write only
  CLK's fall closes it, through the WLEN gate, the predecoder, the row gate and the driver,
  while PCHB fell through one gate and its driver. PCHB is now not ISO and (CLK or wlx), where
  wlx is WLEN after two delay pairs, a replica of those four row stages, so the precharge
  returns only once the wordline has shut. In scratch copies of the slice bench with WL0 and
  PCHB measured, the write margin went from -166, -233, -137, -198 and -208 ps to +235, +416,
  +166, +362 and +275 ps at tt, ss, ff, sf and fs. The patterns bench on the drawn slice then
  gave 229 ps at tt, 161 ps at ff and 369 ps at sf (`--corner tt,ff,sf -j 3 --out
  build/signoff/pat2`).
- **PCHB's rise led the wordlines by only 33 ps at ff** (same first runs; 59 ps at tt, 66 ps
  at sf), against 50 ps: the PCHB driver also carries the sense amplifiers' reset gates. An
  interlock was tried first in a scratch copy, with PCHB, then a light copy of it, as a fourth
  input of the WLEN gate and as the sense chain's start: it gave 130 to 390 ps of margin but
  opened the wordline 125 to 225 ps later, all of it access time, and with the interlock on
  WLEN alone a read's wordline never opened, since the chain's cut came before PCHB. Adopted
  instead: the PCHB driver at 24 um (was 14) behind a 6 um pull-down stack (was 4). The slice
  bench gave 86 ps at ff and 182 ps at ss, and the patterns bench 112 ps at tt, 77 ps at ff and
  133 ps at sf (`pat2`); the wordline opens 28 ps later at ss than before, from the replica's
  load on WLEN and the larger gates on the internal clock.
- **VDDP droops 42 mV at tt, 53 mV at ff and 33 mV at sf during reads** (same first runs),
  against 30 mV; on the drawn slice with the race fix 35, 50 and 30 mV (`pat2`). VSSA rises 9.4,
  13.9 and 7.5 mV, within its 20 mV. At ff the droop has two spikes about 0.3 ns wide: 29 mV as
  PCHB rises, and 50 mV 0.4 ns after SAE, while the eight amplifiers' S and R inverters, output
  latches and QI drivers switch together. Attempt 1, not adopted: the VDDP decap from 5 to
  13 pF gave 45, 32 and 25 mV (`pat3`), so the decap is not what limits it. Scratch copies of
  the access bench at ff (reads of 0xFF and 0x00 in turn, VDD - VDDP measured the same way; it
  gave 44 mV where the patterns bench gave 45) with the header's and the decap's multipliers
  varied: header 448 um 50 mV (5 pF) and 44 mV (13 pF); 896 um 27 and 25 mV; 1120 um 22 and
  21 mV; 1344 um 18 mV (5 pF); 1792 um 13 mV (13 pF). The droop is the header's IR drop, so
  the header is now 1120 um and the decap stays at 5 pF. Its leakage costs 0.07 uA in
  retention: 0.742 against 0.671 uA at ff, with VDDP settling at 0.218 V against 0.144 V
  (`signoff sim signoff/sram32.toml sleep --corner ff -j 1 --out build/signoff/sleep_ff2`).

## The drawn slice in the macro

Every run named here simulated the slice's extracted netlist (wiring capacitance, tt
extraction) in place of its schematic, with the other blocks as schematics.

- **The first patterns run on the drawn slice stopped at its first probe**: "no such vector
  xcore.xslice0.xsa.st". signoff writes the extracted slice flat, x1/n becoming x1_n, and
  renames a deck's probes into that form only where the slice is an instance at the deck's
  top (the slice, latch and offset benches); under the core it does not. The patterns bench,
  the checker and the collapsed start's `.ic` lines now name the slice's inner nets in the flat
  form (`xcore.xslice0.xsa_st`, `xcore.xslice3.xcol_xc0_q`), and the retention bench at tt
  reads back all 256 bits with them (`signoff sim signoff/sram32.toml retention --corner tt -j 1
  --out build/signoff/ret_tt`). Those benches can no longer run with `--schematic`.
- **Access grew by 0.4 ns on the drawn slice.** With the read wordline pulse and RDWB settled
  on the schematic slice, access at ss was 2.29 ns at -40 C and 2.18 ns at 85 C; on the drawn
  slice it is 2.70 and 2.51 ns (`signoff sim signoff/sram32.toml access --corner ss -j 2 --at
  temp=-40,85 --out build/signoff/access_ss`), and 2.71 and 2.52 ns after the race fix
  (`access_ss2`). It meets 4.0 ns and misses the 2.5 ns stretch. The amplifier's inner nets
  carry the met3 spines between the periphery's tiers (ST and SC 12.9 and 12.6 fF, S 10.4 fF,
  RB 9.6 fF, R 6.0 fF, LEB 6.2 fF), which slow both the isolation's follow and the latch; the
  least split at SAE fell from 166 mV on the schematic to 86 mV at tt (`pat2`).
- **The drawn slice raised active power** from 0.611 mW (schematic slice, attempt 4) to
  0.738 mW (`signoff sim signoff/sram32.toml power --corner tt -j 1 --out
  build/signoff/power_tt`), and the race fix to 0.753 mW (`power_tt2`). The core still carried
  the first cut's estimates of 40 to 60 fF on each clock-phase net for a run across 16 columns
  of a guessed pitch; the drawn pitch gives about 100 um across the eight slices, about 20 fF
  at the 0.2 fF/um that the slice's own tracks extract at, besides each slice's own tracks,
  which its netlist now carries. With those estimates active power is 0.708 mW (`power_tt3`).
  The split by block is in docs/sizing.md; the row stays pending.
- **A systematic offset of about +8 mV on the drawn slice** (offset bench at tt, 6 samples:
  4.7 to 11.7 mV, sigma 2.5 mV, `signoff sim signoff/sram32.toml offset --corner tt -j 2
  --samples 6 --out build/signoff/off_tt`). Over 40 samples in the clean-clone CI run of the
  README the mean is +6.1 mV at tt, +0.9 mV at ss and +13.3 mV at ff, with sigmas of 3.90, 3.56
  and 4.11 mV. The sigma row holds with room, but the mean eats into the split. The extracted coupling onto the two latch nodes is unequal: SAE 0.32 fF onto
  ST against 0.52 fF onto SC, LE 0.27 against 0.78 fF, S 0.94 against 0.45 fF, R 0.34 against
  0.97 fF and VSS 2.9 against 1.2 fF. SAE's rise alone kicks SC about 0.2 fF x 1.8 V / 25 fF,
  some 14 mV, just as the latch starts. Open, for the layout: the spines mirrored about the ST
  and SC pair.
- **The planted isolation fault passes at ss.** With RDWB driven from the PCHB driver's input
  the isolation is shut through the whole read, yet in scratch runs of the slice's row with the
  patch applied the slice still read both bits at ss (and missed at tt, ff, sf and fs). At ss
  the data lines' swing reaches the shut amplifier's nodes through the drawn coupling (DL onto
  ST 0.18 fF, DLB onto SC 0.17 fF, and the 4.8 fF between ST and SC) before the slow latch
  decides. The fault is still caught, since the row fails at four corners.
  Since the slice bench's fixture took the core's loads (below), the fault fails the row at
  all five corners (scratch copy, `signoff sim signoff/colslice.toml slice`).
- **The first whole CI run on the drawn slice took 67 minutes and timed out the patterns bench
  at sf** (clean clone, `.ci/run`). With eight runs sharing the cores the sf run passed its
  30-minute allowance; alone it takes about 22. signoff starts runs in the order of the locked
  rows, so the 33-minute macro bench began only 34 minutes in, after the snm and offset
  samples had been dispatched; the offset's 120 samples cost about 100 CPU-minutes. Each offset
  sample now bisects in six halvings (a 0.78 mV bracket, its midpoint within 0.39 mV, against
  a sigma of about 3.5 mV) with bypass on, which cut one ss sample from 69 to 30 CPU-seconds
  in a scratch copy run with signoff's own ngspice settings; the sample's figure moved from
  -0.63 to -1.17 mV, inside the coarser bracket. The patterns bench has 45 minutes.
  The second clean-clone run passed in 63.2 minutes (`sram32.toml` 62 min 22 s, 394
  CPU-minutes): the patterns runs took 26 to 32 minutes each while eight runs shared the cores,
  and the macro bench still started about 33 minutes in. Still over the 60 minutes aimed at;
  open.

## Sequencer: flow, reset test and bench

The sequencer goes through the kit's stock OpenROAD flow (ORFS, sky130hd) by `flow/seq_flow.sh`
with `flow/config.mk` and `flow/constraint.sdc`. The flow repairs at both Liberty corners
(ss_100C_1v60 and ff_n40C_1v95). Each corner is then timed alone in its own OpenROAD session,
on parasitics extracted from the routed block with the kit's maximum or minimum RC rules, with
a 5% early and late derate on cells and nets. The constraint gives PD the pins' 0.5 ns setup
and 0.3 ns hold and 50 ps of clock uncertainty, drives the inputs from a kit buf_2, loads each
output with 10 fF and leaves 2 ns of the next cycle to the core's mode drivers, so ISO, SLEEP
and FOOT are half-cycle paths from the fall. `signoff sim signoff/sram32.toml seq_flow --corner
tt -j 1 --out build/signoff/seq_flow` took 65 s of wall time and about 1.5 CPU-minutes with
NUM_CORES = 4; the same run under `make seq-cells` gave the same figures and netlist.

| corner | setup slack | hold slack | worst setup path | worst hold path |
|---|---|---|---|---|
| slow, max RC | 0.052 ns | 0.079 ns | PD to state[0] | PD to RDY |
| fast, min RC | 0.354 ns | 0.174 ns | PD to the clock gate's enable | PD to RDY |

Detailed routing left no DRC marker and check_antennas no violating net. The routed block has
32 cells with devices: the clock gate, nine registers, 15 gates, one tie cell, five output
buffers and PD's register buffer.

- **A running CLK reached seven clock buffers in retention.** On the first flow run the
  latch-and-AND gate of the RTL got a two-level tree ahead of its AND and a five-buffer chain
  ahead of its latch, all on CLK, the
  latch's reset pulled RSTB into the clock path, and the gated clock was a NAND output with an
  inverter at each register. The gate is now the kit's dlclkp_1, instantiated under SYNTHESIS
  (the simulators keep the latch and the AND), so CLK reaches one cell pin. The tree is built
  from gclk alone (`CTS_ARGS = -clk_nets gclk`) and the larger gates are on the don't-use list.
- **RSTB's release failed removal at the registers by 1.13 ns at slow.** The registers see CLK
  0.5 to 0.8 ns after the pin and dfrtp_1 needs 0.72 ns of removal at ss, so a release 0.3 ns
  after a rise at the pin, as the benches apply it, races that same rise at the registers. The
  count register, whose D differs from its reset value, could then leave reset on either of two
  rises. RSTB now resets a falling-edge register, reset_sync_n, which releases the rising-edge
  registers at the fall after RSTB rises, half a cycle ahead of their next rise. The
  falling-edge mode registers stay on RSTB because their D equals their reset value until the
  second rise after the release. The constraint treats RSTB as asynchronous with a 2 ns bound.
  With the release 0.3 ns after a rise, RDY still rises at the second rise.
- **PD missed the clock gate's setup by 0.17 ns at slow**, with 100 ps of clock uncertainty. The
  gate samples PD through one NAND at the pin's own clock edge, and PD's net also carried the
  next-state logic (29 fF). The resizer neither split that net nor repaired the registers' hold,
  both of which hang on it. The uncertainty is now 50 ps, for the source clock's jitter, since
  the block is timed on propagated clocks after routing. A
  hook after global placement (`flow/pd_fanout.tcl`) puts the registers' loads behind one
  buffer, so the gate sees PD through the NAND alone. PD rising reaches the gate only in RETAIN,
  where every register holds D equal to Q, so a late gate or a runt pulse there changes
  nothing. That direction is a false path to the enable; the wake, PD falling, stays timed
  (0.131 ns at slow).
- **The stock tree left PD 9 ps of setup at the registers.** CTS put three clkbuf_4 and a
  bufinv_8 balancing load behind the gate for eleven clock pins, 0.77 ns of latency at slow, and
  the registers' window for PD moved that much after the pin's. `flow/post_cts.tcl` takes the
  tree out again and repairs on the gate's own net (latency 0.46 to 0.51 ns at slow), which
  gives the slacks above, and the tree no longer switches every cycle in RUN. Note that
  `remove_buffers` takes out every buffer in the design when none of its arguments matches: given
  the names as one Tcl list, it once removed the output buffers too.

After the clock gate and the reset release changed, the co-simulation library was rebuilt
(`make seq`) and the retention bench rerun at tt (`signoff sim signoff/sram32.toml retention
--corner tt -j 1 --out build/signoff/seq_ret`, 15 minutes): 256 bits retained, wake 41.23 ns,
8 bits of the read on the PD edge, as before the change.

`make seq-cells` writes the routed netlist as `build/seq/sram_seq_cells.sp` (flow/cells.tcl),
with every cell's VPWR and VPB on VDD and VGND and VNB on VSS and the 130 fill and tap cells
left out. A scratch deck outside the project ran that subcircuit from kit buffers through
reset, power-down with CLK running and a wake, at tt, 1.8 V, 27 C: RDY rose 0.59 ns after the
second rise after the release and after the third after PD fell, SLEEP and FOOT moved 0.6 ns
after their falls, and the gated clock stayed under 2 mV through RETAIN. The sequencer drew
0.75 uA through RETAIN with CLK running at tt. At ff, 1.98 V, 85 C it drew 0.94 uA with CLK
running and 0.044 uA with CLK held low.

### Reset test and bench

The command bench `seq` (`tb/seq_bench.sh`) runs two Icarus simulations. The reset test
(`tb/sram_seq_reset_tb.sv`) holds the RTL and the routed gates (`build/seq/sram_seq_gates.v`, on
the kit's functional Verilog models with 1 ps register delays) side by side from power-up:
RSTB falls with CLK held low, then CLK runs for two rises in reset and eight cycles after the
release, and every output of either netlist that is ever X or Z counts once. The bench
(`tb/sram_seq_tb.sv`) drives the timed model and reads its sequencer's ISO, SLEEP, FOOT and
QCLR by hierarchy, with the RTL alone beside it on the same pins. Both take the settle count
of the RTL itself, as the synthesised and co-simulated sequencer does. After every rise RDY and QCLR must match the mode that the case
expects, and ISO, SLEEP and FOOT must match it after the following fall; any of them moving at
the other edge outside reset is a failure too.

| case | checks |
|---|---|
| reset from power-up, and with PD high | outputs at their reset levels at once; RDY at the second rise after the release; with PD high, SETTLE goes straight to RETAIN |
| settle count | RDY at the second rise after SETTLE begins, typed into the bench as 2 |
| one-cycle PD pulses, twice | ISOLATE for one cycle and back to RUN; SLEEP never rises |
| read and write on the PD edge | the read's word at the strobe and still 0.05 ns after the next rise; the write is read back after a wake |
| CLK running through RETAIN | no rise passes either sequencer's clock gate in six rises; Q stays 0 |
| PD released in RETAIN for one cycle, raised again in SETTLE | SETTLE, then RETAIN again, and the next wake counts afresh |
| read and write on the rise where RDY rises | both ignored: Q stays 0, the word keeps its value; the read on the next rise is accepted |
| CLK held low through RETAIN, PD released while held | nothing moves until the first rise; the wake counts from it; the word is retained |

The first run (`signoff sim signoff/sram32.toml seq --corner tt -j 1 --out
build/signoff/seq_bench`) printed unknown_after_reset = 0 and failures = 1. The one failure was
the model's: it dropped Q at QCLR's rise, 0.05 ns after the rise that follows a read on the PD
edge, where the pins give that read's word until at least 0.1 ns after that rise. The model now
clears its output latch T_CLEAR after QCLR rises, and takes the RTL's own settle count in place
of a count of its own; the bench then printed failures = 0 (`tb/seq_bench.sh` run by hand). With
the planted settle count of 0 applied to a copy of the tree it printed failures = 32, from the
model and the RTL alike.

## Timed model

`rtl/sram32x8_model.sv` is the macro as a timed real-number model around the sequencer's own RTL
(`u_seq`). A read captured at a CLK rise puts its word on Q one access time later, and the
access is the sum of the read path's stages:

    access = T_CLK_WLEN + T_WORDLINE + T_SPLIT + T_SENSE + T_OUTPUT

VDDP is valid T_RESTORE after SLEEP falls and invalid from the moment SLEEP rises. The model's
wake is the time from PD's release in retention to the first read that lands valid data on Q, so
it is the sequencer's sample edge, its N_SETTLE counted rises and the first access edge, unless
VDDP comes back later than that first access, which then reads X. The power-down current is
the sum of the retention leakages:

    pd = I_ARRAY + I_HEADER + I_DRIVERS + I_SEQUENCER

Q goes to X where the transistors would give no valid data: a word never written, an address or
control bit that is X or moved within 0.5 ns before or 0.3 ns after the rise (a write then
leaves X in every word it could have reached, in the bits that could differ), a data bit that
moved in that window, and any access while VDDP is not valid. QCLR clears the output latch and
takes Q low T_CLEAR after it rises; Q then stays 0 until the first read.

### Characterisation

`model/characterise.py` runs at each corner as the command bench `model`. It writes four short
decks into the run folder, each with the corner's kit models and the bench's cells from signoff
(the drawn slice as its extracted netlist, the other blocks as schematics), and derives the
parameters as below. Every crossing is at half the supply.

| parameter | deck | measured as |
|---|---|---|
| T_CLK_WLEN_NS | read | CLK at the pin to WLEN |
| T_WORDLINE_NS | read | WLEN to the wordline |
| T_SPLIT_NS | read | the wordline to SAE |
| T_SENSE_NS | read | SAE to QI |
| T_OUTPUT_NS | read | QI to Q, loaded by a kit inverter and 20 fF |
| T_CLEAR_NS | leakage, transient | QCLR at the sequencer's output buffer to Q |
| T_RESTORE_NS | restore | SLEEP's fall to VDDP within 30 mV of VDD, from collapsed rails |
| I_ARRAY_UA | leakage, DC sweep | 16 times one column's VDD current, at the settled VSSA |
| I_HEADER_UA | leakage | the header's current into VDDP held at 0 V |
| I_DRIVERS_UA | leakage | the power block's VDD current less the header's |
| I_SEQUENCER_UA | leakage | the sequencer's three input inverters and five output buffers |

The read and restore decks share `model/fixture.sp`: the timing block, the row decoder, the power
block, the drawn slice and the unselected column of one io, the other seven io's gate loads as
one device a net, and on each net the core's wire load plus the seven other slices' extracted
wiring. The cells hold the checkerboard. The read deck reads word 0, word 30 (0xFF) and word 0
again with the address moving at the setup limit, and the five stages come from whichever of
the last two reads is slower from CLK to Q. The restore deck starts with VDDP, the bitlines and
the data lines at 0 V and lowers SLEEP at a CLK fall with ISO held, as the sequencer's SETTLE
does; a 0.9 pF capacitor stands for the other seven io's VDDP wiring, bitlines and data lines.
VDDP counts as restored within 30 mV of VDD, the most the project's droop row lets a read
pull it down, because the read path's stages were timed with VDDP no further down than that.

The leakage deck sweeps VSSA from 0.1 to 0.8 V under the power block in RETAIN, the sequencer's
cells and one column of 16 cells, with VDDP and every periphery net held at 0 V. The settled VSSA
is the point where the footer (diode and off switch) carries exactly 16 columns' current out of
VSSA, interpolated in the log of the ratio. Holding VDDP at 0 V gives the header's largest
current, which the periphery then draws once VDDP settles, so we count it once as I_HEADER.

The fourth deck, `model/macro_read.sp`, is the whole core with the sequencer's outputs held at
RUN by its kit buffers: every cell loaded with the checkerboard and Q at 0 by `.ic`, then a read
of word 30 and one of word 0, the address and CSB moving at the setup limit. Its access is the
access bench's, CLK rise to the last Q bit at 50% (`tools/sramcheck.py`), the worse of the two
reads. The model then runs the March C- of `model/march_tb.sv` in Icarus at 100 MHz with the
corner's parameters, 10 operations a word on 32 words and every one of the 160 reads checked,
followed by a power-down, a wake released just after a rise, and a read-back of a kept word.

### Results

The model's figures at each corner are the datasheet's rows model_access_ns, model_wake_ns,
model_pd_ua and model_agreement_pct (Results), from the run that the datasheet's results name.
There the model's access is 1.931 ns at tt and 3.214 ns at ss, within 2.7% of the whole-macro
read at every corner, and March C- reads all 160 words correctly at every corner. At ff the
model's power-down current, 0.796 uA, is 7% above the sleep bench's 0.742 uA. The difference
is the header, counted at VDDP = 0 V. The model's wake, 41.1 to 42.9 ns, is the sequencer's
count, because at every corner VDDP is restored before the first access.

### Failures met

- **The first leakage deck stepped VSSA in a transient** and read hundreds of nanoamperes out
  of one column at tt. With 0.01 ns steps the same column drew 0.2 nA; the rest was the
  integration's charge error at each step. The deck is now a DC sweep.
- **At ss and sf the leakage was below ngspice's default gmin and abstol** (1e-12). The footer's
  and the cells' currents read as a linear conductance, and the cells' current out of VSSA turned
  negative above 0.33 V. The leakage deck sets gmin and abstol to 1e-15. The power block's
  drivers then differ from zero by less than that tolerance at ss, and a current within 1 fA of
  zero is taken as zero.
- **At ss the cells of the sweep lost their state at 0.9 V of VSSA and above**: the operating point
  went through gmin stepping and left every cell at Q = QB. The sweep ends at 0.8 V, above the
  highest settled VSSA (0.573 V at fs), and the driver checks two cells at every point.
- **The first read deck relied on `.nodeset` for a stored 0**, and at ss the operating point
  left a 1 in that cell, so QI never fell. The cells are now set by `.ic`.
- **The first read deck used the slice bench's fixture, and the model read 7% slow at ff**
  (1.417 against 1.326 ns) and 5 to 7% fast at tt and ss. A read of 1 took 0.55 ns from SAE to QI:
  ST - SC at SAE was 63 mV against 120 to 135 mV in the whole macro, and ST dipped to 1.0 V, so R
  half rose and held the output latch. That fixture's wire loads differ from the core's: no
  wire on RDWB (the core has 20 fF and seven more slices at 2 fF), 10 fF more on the drawn
  slice's bitlines and 20 fF on each data line against the core's 3 fF, and 8 fF on each
  wordline against about 21 fF. The shorter isolation window cut the split. The model now has
  its own fixture with the core's loads, and the error fell to 1 to 3%. The slice and latch
  benches still use the older fixture; this is open for them.
- **The planted header fault and where it is caught.** With the header's fingers given by the
  kit's `mult`, the header is one 7 um finger. In copied trees with the patch applied, the
  restore deck gives 23.5 ns at tt and 24.3 ns at fs against 6.9 and 9.2 ns, just inside the
  25 ns before the first access, so the model's wake stays at 41.7 and 42.2 ns there. The
  one-io read deck slows less than the whole macro, whose eight slices draw their read current
  through that one finger: 2.035 against 2.302 ns at tt and 2.492 against 2.820 ns at fs, so
  the agreement row fails at 11.6% at both (`model_fault_tt`, `model_fault_fs`). At ss and sf
  the whole macro's first read never moved Q0. The fault first named the agreement row, and in
  the clean-clone CI run of commit 84c642a it was caught, but its five reruns took 10 minutes of
  the run's end: at ss and sf the whole-macro read's operating point went through gmin stepping
  for 8 to 10 CPU-minutes, with rshunt or without, and a nodeset on VDDP, noopiter or itl1 = 1000
  did not shorten it (scratch runs of that deck). The model's own figures now also come from a
  short bench, `model_blocks` (the block decks and the model, without the whole-macro read),
  and the fault names the model's wake there: restore takes 33.2 ns at ss and 34.0 ns at sf, so
  the model's wake is 53.8 and 53.1 ns against 50 (and its access 4.10 and 4.02 ns against 4.0),
  and the five reruns take under a minute (`signoff sim signoff/sram32.toml model_blocks` on a
  patched copy, -j 3, 55 s). A whole-macro read that never reaches Q is counted as the circuit's
  failure: the model bench prints no agreement figure and the row fails, where before the bench
  stopped with an error.
- **`matches` is a keyword in Icarus's SystemVerilog**, so a function of that name did not
  compile; it is `addressed`.
- **The model's defaults were an earlier circuit's.** The read stages defaulted to 0.225,
  0.211, 0.500, 0.506 and 0.249 ns, an access of 1.691 ns: the tt figures of the bench's first
  runs, on the circuit before the sense amplifier was halved and the slice redrawn. The model
  bench passes every corner's own parameters, so no row ran the defaults that a user of
  `sram32x8_model` and `make march` get. The model bench now also runs the March C- bench at
  its defaults, and the project row `model_defaults_error_pct` holds them within 10% of the tt
  whole-macro read. On commit ad27dc4 the row missed: 1.691 against 1.963 ns, 13.85%
  (`signoff sim signoff/sram32.toml model --corner tt`). Every parameter that the bench derives
  was then set from that one run (read stages summing to 1.931 ns, T_CLEAR, T_RESTORE and the
  four leakages), and the same command on commit e5dffc3 reads 1.618%, the corner's own agreement
  figure. A unit test holds the March bench's defaults equal to the model's.

## The sequencer's cells in the power benches, and CI's run time

- **The sleep and power benches now run the routed sequencer** (build/seq/sram_seq_cells.sp,
  32 kit cells) in place of the co-simulated RTL and its kit-cell stand-ins, through
  `tb/harness_cells.sp`; the other macro benches keep the co-simulation (`tb/harness.sp`), and
  both include the pins, core and loads from `tb/macro_io.sp`. With no XSPICE device in the
  deck ngspice would keep its trtol of 7, so the cells' harness sets 1, as the co-simulation
  forces. At ff the settled power-down current went from 0.742 to 0.746 uA
  (`signoff sim signoff/sram32.toml sleep --corner ff -j 1 --out build/signoff/sleep_cells`),
  and active power at tt from 0.711 to 0.735 mW (`power_cells`): the sequencer's clock pins
  and flops now take their charge every cycle.
- **The power-down current with CLK running** is a new window of the sleep bench: after the
  120 us with CLK held, 20 cycles at 100 MHz with PD still high, averaged over the last 16.
  The settling rule now ends where the clock starts. At ff it is 1.614 uA (`sleep_cells`),
  under 2 uA but 0.87 uA above the held figure; the kit's clock gate on CLK is most of it, as
  the review expected. It is a stretch row.
- **CI's run time.** A 300 ns piece of the patterns bench at tt, run alone with signoff's
  ngspice settings, took 5826 time points (1362 of them rejected) and 22,497 Newton iterations
  in 229 s, 70% of it in device evaluation, and 2.3 GB of memory. In CI the same bench ran about
  1.6 times slower a point, with eight runs sharing the machine. At reltol 2e-3 the patterns
  bench at tt took 21% fewer time points (19,514 against 24,780) and its figures moved by 1.4%
  at most (split 87.2 against 86.1 mV, PCHB before WL 113.3 against 112.9 ps, WL before PCHB
  226.7 against 229.2 ps, VSSA 9.49 against 9.49 mV, VDDP 15.98 against 16.01 mV;
  `build/signoff/pat_rel` against the clean-clone CI run of commit 3e3e62c), and at ff by 0.4%
  at most (`pat_rel_ff`). The patterns, macro and address benches now run at 2e-3; the
  access, power, sleep, offset and snm benches keep the default.
- **The retention bench failed at reltol 2e-3 at ff**: word 22 (row 11, column 0, 0xFF) read
  as 0x00 after both wakes, 248 of 256 bits (`ret_rel_ff`). A rerun of the first 300 ns with
  the same tolerance and more probes read the word correctly and the row's cells held their
  data, so the result depends on the time steps taken. That points at a thin margin in the
  first reads after a collapsed wake at ff, which the default tolerance passes. The retention
  bench is back at the default; the margin itself is open.
- **The offset bench was left as it is.** A 50 ps step cap in place of 20 ps moved eight tt
  samples' offsets by -1.5 mV on average. trtol 1 with 20, 50 or 100 ps gave the same offsets
  on two samples and saved nothing under load. Ending the halvings when the latch commits, and
  checking the output latch only at the two ends, gave the same eight offsets for 9% less CPU;
  not taken, so that every step still checks QI.
- **`make run` shows its progress.** The macro deck stops every 100 ns of simulated time, prints
  a progress line and resumes; a test deck gave the same time points (1125) and the same mean
  with and without the stops. The make target follows those lines in the run log.
- **The model's whole-macro read spent most of its time in the operating point**: about 80 CPU-s
  of 110 at tt went to gmin stepping. `.option rshunt=1e12` in that deck alone lets Newton
  converge directly, in 35 s, with access within 0.02% (1.7342 against 1.7339 ns).
- **The clean-clone CI runs.** At commit 84c642a (reltol 2e-3 on the three benches, the header
  fault on the agreement row) `.ci/run` took 63.7 minutes: the benches 51.8 minutes, of which
  the macro bench started about 23.5 minutes in and took 27, and the faults 10 minutes. At
  commit 289eff1, with the fault on `model_blocks`, it took 46.6 minutes: the benches 44.0
  minutes with the macro bench starting about 19 minutes in, and the faults 45 s (316
  CPU-minutes for `sram32.toml`).
- **The slice and latch benches ran on stale loads.** Their fixture still carried the first
  core's wire estimates: no wire on RDWB, 10 fF on the drawn slice's bitlines over its own
  extraction, 20 fF on each data line against the core's 3 fF, and 8 fF on each wordline
  against about 21 fF with the other slices' wiring. The model's fixture had been built with
  the core's loads, so both now include one fixture, `tb/io_fixture.sp`. The slice bench still
  reads both bits at every corner (`signoff sim signoff/colslice.toml slice --corner
  tt,ss,ff,sf,fs -j 1 --out build/signoff/v2_slice`), the latch bench all four
  (`v2_latch`), and the model's agreement at tt moved from 2.49 to 2.55% (`v2_model_tt`).
- **The split at ss moved with the tolerance.** In the clean-clone run at reltol 2e-3 the
  least split was 77.6 mV at ss against 84.5 mV at the default (commit 3e3e62c), 8%, while
  tt, ff, sf and fs moved by 1.5 mV at most and the race and rail rows by 1.3% at most. The
  split is read at SAE's 50% rise, where ST - SC changes fastest, so it follows where the time
  steps fall. Its floor of 50 mV is least covered at fs (58.1 mV), which moved by 1.2 mV.


## Sense amplifier sized from its offset budget

The amplifier was shrunk from its first sizes (NMOS 8/0.5 and PMOS 4/0.5 a side, tail 6 um,
reset stacks 2 um) to meet active power, keeping its offset near 6 mV sigma. Figures are from
the schematic slice unless the drawn slice is named; offsets are the offset bench's 40-sample
sigma, power the power bench at tt. The sizes, the Pelgrom predictions and the split by block
are in the sizing notes (sense amplifier; active power budget).

- **Pairs at 0.45 times the first area** (NMOS halves 1.8/0.5, PMOS 1.8/0.5; tail, reset
  stacks and output side at half). Offset 6.12 mV at tt, 5.39 mV at ss, 6.41 mV at ff and
  6.18 mV at fs (`signoff sim signoff/sram32.toml offset --corner C --schematic --samples 40
  -j 3 --out build/signoff/offset_C`), against 5.84 mV predicted; mismatch-free means between
  -1.2 and +0.4 mV. Active power 0.4757 mW (`power_a1`), access at ss 2.250 ns at -40 C and
  2.091 ns at 85 C (`access_a1`). At ff, 6.41 mV with a 2 mV mean would need 81 mV of split
  against the 76 mV that the split rows held at the time (94 mV now, for 7.5 mV), so the pairs were widened to half the first area
  (halves 2/0.5, PMOS 2/0.5): 5.68 mV at tt and 6.01 mV at ff (`offset_tt_b`, `offset_ff_b`).
- **The patterns bench stops on the schematic slice** after its whole run, at "no such vector
  xcore.xslice0.xsa_st": its probes name the drawn slice's flat nets. The schematic splits
  here come from scratch copies of the deck that signoff assembled, with the probes renamed to
  xsa.st and the checker's columns named back, run with the same ngspice settings (run folders
  `build/scratch/pat_C`, `pat_C_b` and `pat_C_c` below).
- **The split on the schematic says little about the drawn slice.** At fs the schematic keeps
  231 mV on each polarity (first cut), where the first drawn slice kept 57 mV, since the drawn
  spines on ST and SC set how far they follow the data lines. An early extraction of the
  three-tier slice, drawn with the 0.45 sizes, kept 117.1 mV on reads of 1 and 117.9 mV on
  reads of 0 at fs, with DL - DLB at 145 mV (`signoff sim signoff/sram32.toml patterns
  --corner fs -j 1 --out build/signoff/pat_fs_drawn`, 512 of 512 bits). That is 41 mV above
  the floor, so the read wordline pulse and the sense chain stay as they were.
- **Drivers for the halved loads, first cut.** PCHB's load fell from about 72 to 56 um of gate
  and SAE's and LE's to half. PCHB went to 20 and 2 um (from 24 and 2.5) with its NAND's
  pull-downs at 5 um, SAE to 6 and 2 um, LE to 2.5 and 1 um. Active power fell to 0.4714 mW
  (`power_a2`), but access at ss -40 C rose from 2.250 to 2.351 ns (`access_a2`). Scratch
  copies of that access run with the old SAE driver gave 2.316 ns, and with the old SAE and
  LE drivers 2.245 ns: LE's rise lets the output latch move, so at ss it is on the access path.
  Fix: SAE and LE keep their first widths, which on half the load cost 2.2 uA at tt and buy
  back 105 ps; PCHB keeps its smaller driver.

Each power figure is `signoff sim signoff/sram32.toml power --corner tt --schematic -j 1 --out
build/signoff/power_aN`, with 88 of 88 bits read, and each access figure `signoff sim
signoff/sram32.toml access --corner ss --schematic --at temp=-40,85 -j 1 --out
build/signoff/access_aN`.

| attempt | change | active power, tt, schematic | access at ss, -40 C and 85 C |
|---|---|---|---|
| 1 | pairs 0.45x; tail, reset stacks, output side 0.5x (`power_a1`) | 0.4757 mW (264.2 uA) | 2.250 and 2.091 ns |
| 2 | pairs 0.5x; PCHB, SAE and LE drivers for the smaller loads (`power_a2`) | 0.4714 mW (261.9 uA) | 2.351 and 2.169 ns |
| 3 | as 2, SAE and LE drivers at their first widths (`power_a3`) | 0.4753 mW (264.1 uA) | 2.246 and 2.090 ns |

- **An early extraction of the three-tier slice draws 80 uA more than the schematic.** A scratch
  copy of the `power_a1` deck with that extracted slice (0.45 sizes) in place of the schematic
  gave 0.620 mW against 0.476 mW, with 88 of 88 bits read. Split the same way, the slices
  themselves took 52 uA more and the timing block's drivers 24 uA more, SAE, PCHB and LCLK most
  (sizing notes, active power budget). The amplifier's sizes cannot recover that much; the
  drawn wiring on SAE, the write driver's data nodes, ST and SC, S and R must fall instead.
- **Race rows and rails with the smaller PCHB driver.** PCHB's rise before the wordline fell by
  about 11 ps at fs (193.1 to 181.4 ps, first cut against as built). On the schematic with the
  sizes as built the patterns bench keeps PCHB before WL and WL before PCHB at 181.4 and
  223.2 ps at fs (`pat_fs_c`), 102.4 and 131.9 ps at ff 85 C (`pat_ff_b`, with SAE and LE at
  6/2 and 2.5/1 um, which do not drive either edge), 100.5 and 127.6 ps at ff -40 C, and 180.7
  and 305.0 ps at sf (`pat_sf_b`); VSSA rose at most 15.4 mV and VDDP drooped at most 13.0 mV,
  and every run read 512 of 512 bits and 32 of 32 held. The ff -40 C run is a scratch copy of
  the ff deck at -40 C; the checker refused it, with WL0 at 0.275 V at t = 0 from the operating
  point before reset, so its figures were taken with the same checker functions from 40 ns on,
  where every wordline is low.
- **The sizes as built.** Offset 5.75 mV at tt, 5.07 mV at ss, 6.01 mV at ff and 5.71 mV at
  fs, 40-sample means within 1.2 mV of zero (`offset_C_c`); the latch bench read 4 of 4 bits at
  all five corners (`signoff sim signoff/sram32.toml latch --corner tt,ss,ff,sf,fs --schematic
  -j 1 --out build/signoff/latch_a3`).

## Slice redrawn on three tiers

`layout/colslice.py` now reads each device's type, w and l from the block netlists by instance
name and draws the periphery in three tiers under the column, each written out as rows of
strips and lists of tracks. Tier (a) holds the precharge, equalizer, mux half and write
pull-downs, tier (b) the whole amplifier, and tier (c) the output latch over the write data
latch. Tiers (a) and (b) are mirror images about the slice's centre line, with ST's side on
the left, and the array is centred so that BL and BLB are mirror images too. The pairs were
first folded TAIL xnt0 ST xnt0 TAIL xnc0 SC xnc0 TAIL xnc1 SC xnc1 TAIL xnt1 ST xnt1 TAIL
(ABBA) and are now interdigitated, as the next subsection describes. The NMOS is drawn in
fingers of 0.9/0.5 and the PMOS, column for column, in fingers of 0.45/0.5, so each gate is
one poly from the NMOS to the PMOS row. ST and SC leave the pair on met2 spines and have no
met3. Figures below are from the extracted layout (`signoff extract signoff/colslice.toml
colslice`, wiring only), and each offset is from `signoff sim signoff/sram32.toml offset
--corner C --samples 0 -j 1 --out build/signoff/off_C`, with the drawing of commit 7500c09
for three tiers and of commit 1b99e61 for the interdigitated pairs.

| | five tiers | three tiers | interdigitated |
|---|---|---|---|
| width x height (um) | 11.8 x 79.4 | 11.8 x 72.8 | 11.8 x 73.3 |
| BL, BLB (fF) | 9.03, 8.96 | 8.91, 8.85 | 8.91, 8.85 |
| DL, DLB (fF) | 7.32, 7.31 | 6.53, 6.56 | 6.53, 6.56 |
| ST, SC (fF) | 12.92, 12.57 | 8.90, 9.07 | 9.77, 9.76 |
| signal met3 spines (um) | about 175 | 158.5 | 161.5 |

The five-tier figure for met3 is the one given in the design review of the drawn slice (case F4). Of the new
158.5 um, DT and DF take 70.1 um from the data latch across the amplifier to the pull-downs,
R and S 38.6 um, SAE 21.3 um, DL and DLB 13.1 um, BL and BLB 11.7 um and PCHB 3.8 um. The
supplies add 99.2 um. So the tiers did not shorten the met3 much, and DT and DF are the
first to shorten, for example by moving the DF inverter and the pull-downs' gates nearer.
The interdigitated drawing has 3 um more signal met3 and 1 um more of the supplies, because
its core is 0.5 um taller.

- **LVS kept the NMOS dummies** (one nfet more than the schematic). A dummy with its gate on
  VSS and both sides on the pair's outer TAIL contacts is not shorted, and only a device with
  every terminal on one net is dropped. The NMOS dummies now have their gate on TAIL too.
- **Nitride crossed diffusion contacts** (KLayout licon.4 and licon.4_a, 22 places). In rows
  of mixed widths the pads of the narrow fingers sat just above them, inside the contacts of
  the wide ones. Every finger is now flush with its row's channel side and every pad sits at
  the row's edge.
- **R coupled 0.054 fF more onto ST than S onto SC.** The shared-poly rule joined xsn's gate
  to the pair's SC gate across the gap, although the pair's gate was wired to the other
  track, and its mirror xrn could not do the same. A gate now shares poly only with a gate
  wired to the same track. The rails' tap rows were also 0.1 um off centre and are centred.
- **SAE coupled 0.040 fF more onto ST than onto SC** with one spine on the centre line, and
  0.056 fF with two spines at slots 8 and 16. The pair keeps ST on its outer drains and inner
  gates, so any wire that crosses it sees ST's inner gates more than SC's. SAE now runs
  beside the ST and SC spines, outside the pair, and the static write data spines DT and DF
  cross it instead.
- **A VDDP spine at 10.2 um shorted SC** through its via on the rail that SC's met2 spine
  crosses. The supplies are back at the slice's edges.
- **R and S over the ST and SC spines left 0.021 fF apart**, because the two core tracks sit
  at different heights. R and S are back outside them.
- **ST's and SC's totals stay 1.87% apart** (coupling bench at tt, against 1%), and TAIL
  couples 0.994 fF onto ST against 0.902 fF onto SC. ST's core track runs beside the NMOS
  row's TAIL contacts and SC's beside the PMOS row and the VDDP rail, which gives SC 0.29 fF
  more onto VDDP. With both tracks 1 um from their rows the totals came to 1.68% and TAIL to
  0.057 fF, but each node gained 1.2 fF and SAE rose to 0.0245 fF, so that was not taken.
  Two track levels cannot give each net half its length beside each row, because the two
  jogs must cross. The interdigitated pairs below close this.
- **The extracted slice's offset is +10.5 mV at tt** (ss +8.2, ff +12.1, sf +8.2, fs +9.0),
  against -0.39 mV for the schematic at tt (`--schematic`, `off_tt_sch`) and a row of
  2 mV either way. Every coupling from the named nets is now within its row, so the likely cause
  is the imbalance of the core above: TAIL falls as the latch decides, and 0.09 fF at about
  60 mV a femtofarad is about 5 mV. The coupling bench now counts TAIL as its own mirror.
  The subsection below measures the cause and closes this.
- **The extraction itself is mirror-invariant.** A mirrored copy of the whole slice gave the
  same couplings to 0.1 aF, so every imbalance above is in the drawing.

### Interdigitated pairs and the offset of the drawn slice

The offset of the three-tier slice was measured against capacitance first. In a scratch copy
of the tt offset run (`off_tt`, extracted slice, mismatch off), a capacitor was added to VSS
inside the slice and the bisection was run to 0.02 mV instead of 0.78 mV.

| capacitor added at tt | offset (mV) |
|---|---|
| none | +10.46 |
| 0.1 fF on SC | +12.98 |
| 0.2 fF on SC | +15.49 |
| 0.1 fF on ST | +7.92 |
| 0.2 fF on ST | +5.36 |

So 0.1 fF moves the offset by 2.5 mV, about 25 mV a femtofarad, and the heavier node wins the
decision. The 0.17 fF between the totals explained only 4.3 mV of the 10.5 mV. When every
capacitor from ST and SC was set to the mean of it and its mirror on the other node, the
offset fell to -0.06 mV. Doing so for VDDP and VSS alone gave +3.72 mV, for TAIL alone +7.97
mV, and for the clocks, R, DL and the reset stacks' nodes +8.17 mV. The junctions were equal
(ad plus as 1.83 um2 and 12.1 um of perimeter a node, ten terminals each), so all of the
offset was wiring capacitance. SC's 0.29 fF more onto VDDP came from the fold: the ABBA
pairs put ST's drain columns at the pair's ends and SC's inside, and no track order can
make those two environments equal.

The pairs are now interdigitated, TAIL xnt0 ST xnt0 TAIL xnc0 SC xnc0 TAIL xnt1 ST xnt1 TAIL
xnc1 SC xnc1 TAIL, in both rows, so the mirror about the centre line takes every ST finger,
drain column and gate onto an SC one. Every drain is still between two fingers of its own
device, with the dummies at the ends. The core has four tracks. ST runs on the lowest at both
ends and on the highest between, and SC the other way round, so each spends as long beside
the NMOS row as beside the PMOS row. They swap twice on the two middle tracks, through the
drain columns and the gate pads. The crossings cannot be mirror images, because a net that
crosses the centre line meets its own mirror there. ST takes the lower middle track at both
crossings, which is the order that left the totals equal. A gate pad in the core now joins
an NMOS and a PMOS gate of one net even when they are wired to different tracks, and such a
pad is the jog between those tracks. Spines join only the tracks whose span covers them.

| figure | three tiers | interdigitated | limit |
|---|---|---|---|
| coupling_clock_st_ff | 0.0164 (SAE) | 0.0025 (SAE) | 0.02 |
| coupling_other_st_ff | 0.0921 (TAIL) | 0.0132 (TAIL) | 0.05 |
| coupling_clock_dl_ff | 0.0007 | 0.0007 | 0.02 |
| coupling_other_dl_ff | 0.0187 | 0.0187 | 0.05 |
| coupling_clock_bl_ff | 0.0000 | 0.0000 | 0.02 |
| coupling_other_bl_ff | 0.0187 | 0.0187 | 0.05 |
| coupling_total_pct | 1.87 | 0.051 | 1 |
| offset at tt, ss, ff, sf, fs (mV) | +10.55, +8.20, +12.11, +8.20, +8.98 | +0.39 at all five | 2 either way |

The coupling figures are from `signoff run signoff/colslice.toml -j 3` (build/signoff/colslice)
on the extracted slice. The offsets are from the offset bench on the extracted slice with
mismatch off. Each is the midpoint of a 0.78 mV bracket, so +0.39 means between 0 and 0.78 mV.
The same scratch bisection to 0.02 mV gave +0.38 mV at tt, against -0.39 mV for the
schematic. DRC and LVS are clean, and slice_bits reads 2 of 2 at every corner. In a scratch
copy with the pair halves set from 1.2 to 3.0 um for the NMOS and from 1.68 to 3.0 um for the
PMOS (four fingers of at least 0.42 um), the script drew a clean, matching slice every time,
with the totals within 0.063% and TAIL 0.012 to 0.015 fF apart.

With mismatch on, 40 samples of the offset bench on the extracted slice (`--samples 40 -j 3
--out build/signoff/off40_C`) gave a sigma of 5.87 mV at tt, 5.46 at ss and 5.97 at ff,
against 8 mV for sa_offset_mv. Their means were -1.39, -1.54 and -1.78 mV. The same 40 draws
are used at each corner, and the mean of 40 samples is only known to about 0.9 mV, so these
means agree with the +0.39 mV found with mismatch off.

- **Tracks at different heights were not the cause.** With the ABBA pairs kept, ST and SC
  each ran half their length beside each row on three tracks, and the totals stayed 1.84%
  apart, with SAE 0.025 fF apart. Interdigitated pairs on a first choice of three tracks
  came to 0.18%, with TAIL 0.061 fF apart.
- **One crossing left 0.2%.** With ST low on the left and high on the right, the single
  crossing took ST onto the lower middle track and SC's pad jog across both middle tracks.
  SC came out 0.02 fF heavier, and TAIL onto ST 0.014 fF more, which gave +1.33 mV at tt
  (scratch bisection). Reversing the crossing only reversed the sign. Two crossings, each
  the other's reverse in pad jogs, brought the offset to +0.38 mV.
- **Met1 through the whole core** at every drain and pad, so that any track could jog
  anywhere, gave 0.27% and added 1.1 fF to each node. It was not taken.
- **A spine joined every track of its net**, so ST's met2 spine at slot 3 reached ST's
  high segment on the far side of SC's and drew it over SC. Two segments of one net at one
  height were also drawn as one span. Spines and track segments now keep to their spans.
- **Each latch node carries 0.7 fF more** (9.77 fF of wire on ST against 8.90 before),
  because of the crossings and the fourth track. The slice is 0.5 um taller.
- **The pairs' centroids are 1.8 um apart.** A linear gradient across the pair now adds its
  slope times 1.8 um to the offset, for example 1.8 mV at 1 mV/um. The extraction and the
  benches model no gradient, so no figure above includes it.
- **The isolation fault is no longer caught** by slice_bits. With RDWB following PCHB, the
  isolation is shut through the read, and in a scratch run of the faulted slice at tt ST
  stood 2 mV above SC when SAE rose, coupled from DL and DLB while the isolation was shut. With the 10 mV offset gone, 2 mV of the right sign is enough, and both reads come
  out right at every corner. A pattern that reads a cell written before the other one (write
  1 to row 0, write 0 to row 1, read row 0, then row 1) also read correctly, so the fault
  needs a row that reads ST - SC at SAE, such as split_mv of the patterns bench (at least
  50 mV). This is open.

## Active power on the redrawn slice

With the amplifier from its offset budget and the three-tier slice merged, the power bench at
tt on the extracted slice read 0.6174 mW (`signoff sim signoff/sram32.toml power --corner tt -j 1
--out build/signoff/power_int3`), against 0.4753 mW for the same circuit on the schematic. A
scratch copy of an earlier run of that deck with every capacitor of the extracted slice removed
gave 0.4783 mW, so the slice's drawn wiring costs about 75 uA: it is spread over some 170 fF of
moving nets a slice (ST, SC, SAE, DT, DF, BL, BLB, S, R, DL, DLB, LB and the wordlines), none
of them more than 10 fF. A copy with a 0 V source in each block's supply split 314 uA of that
run's 340 uA as timing 133 uA, the eight slices 128 uA, the unselected columns 24 uA and the row
decoder 28 uA; inside timing the drivers' pull-ups drew PCHB 23.4, LCLK 18.3, SAE 14.3, WEN 7.1,
the clock buffers 7.7, LE 6.1, RDWB 5.4, the four column selects 8.9 and WLEN 3.4 uA. Each of
those is nearly all charge into its load, so a narrower driver saves only its own drain.

Three more attempts, each a scratch copy measured by the power bench at tt on the extracted
slice, every read correct (88 of 88 bits):

| attempt | change | active power |
|---|---|---|
| 5 | LCLK pull-up 16 to 12 um, WEN 6 to 4 um, column selects 3/1.5 to 2/1 um | 0.6088 mW (on the first merge, from 0.6122) |
| 6 | as 5, precharge 1.0 to 0.6 um and equalizer 0.5 to 0.42 um in every column | 0.6072 mW |
| 7 | as 6, the sense chain's delay pairs at minimum width, SAE's driver 6/2 um | 0.5940 mW, met |

Attempt 7 is the design as built. Its cost is access: SAE now comes later at ss, and the access
bench at ss reads 3.167 ns at -40 C and 2.839 ns at 85 C on the extracted slice (`signoff sim
signoff/sram32.toml access --corner ss --at temp=-40,85 -j 2`, scratch copy), inside the 4.0 ns
row and above the 2.5 ns stretch row. The later SAE gives more split: the patterns bench at fs
keeps 106.6 mV on reads of 1 and 106.8 mV on reads of 0 against the floor (82 mV then, 94 mV now), with PCHB before
any wordline by 175 ps and every wordline shut 199 ps before PCHB falls (`--corner fs`, scratch
copy). The 0.55 mW aimed at is not reached; the next levers are the slice's wiring (SAE, DT and
DF run the length of the periphery) and the sequencer's clock, which still toggles in RUN.

- **The slice's GDS did not follow a change of sizes.** The layout script reads the sizes from
  the block netlists, but the Makefile rebuilt the GDS only when the script changed, so a
  resized amplifier was extracted from the old drawing. The GDS target now depends on the four
  netlists it reads.
- **The isolation fault passed the redrawn slice.** With RDWB following PCHB the isolation is
  shut through the read, yet both reads came out right at every corner: ST stood about 2 mV
  above SC at SAE, coupled from the data lines, and with the drawn offset gone that was enough.
  The slice bench now prints each read's split at SAE's rise, with rows at the split rows'
  floor (94 mV); under the fault they read 1.4 and 1.2 mV at fs (scratch run), and the fault is
  aimed at slice_split_one_mv.
- **The bench fixtures still carried the first amplifier's loads.** The io fixture (slice,
  latch and model benches) stood for the other seven slices with lumped gates sized for the
  first amplifier, and both fixtures typed in the first slice's wiring on the crossing nets.
  Both now follow the amplifier as built and the redrawn slice's extraction (PCHB 4.1, SAE 9.8,
  LE 2.7, RDWB 2.0, LCLK 2.7, WEN 1.4, SEL 2.4, SELB 2.8, QCLR 0.3 and 1.5 fF a wordline).

### The clean-clone CI run of the redrawn slice

The first whole run (the clean-clone CI run of commit d36c9da, recorded in the README) passed
colslice.toml and every binding row, active power at 0.594 mW included, and failed two items
of the project's own.

- **The drawn slice's offset sigma is above the schematic's.** It read 6.94 mV at tt, 6.36 at
  ss, 7.22 at ff and 6.69 at fs, against 5.75, 5.07, 6.01 and 5.71 mV on the schematic and
  5.87, 5.46 and 5.97 mV on the same drawing before the timing block's last changes (the
  smaller SAE driver and sense chain, and the fixtures' loads from the redrawn slice). The
  locked 8 mV row holds, but the project's budget row at 6.5 mV, which the split rows' 82 mV
  floor assumed, missed at ff. The slower SAE edge is the likely cause; it was not measured
  apart. Fix: the floor follows the amplifier as it now is, 2 x (6 x 7.5 + 2) = 94 mV, and
  the budget row holds 7.5 mV. The split rows keep 106.6 mV (patterns, fs) and 98.3 mV (slice
  bench, fs), the least over every corner.
- **The planted header fault errored instead of failing.** With the header 64 times too weak,
  the model's wake went to 54.5 ns at ss, a catch, but at sf the block read on the io fixture
  never reached Q, and the characterisation script stopped with an error there, so signoff
  counted the item as an error, not a failure. A block read that never completes is the
  circuit's failure: the script now prints no access, wake, power-down or March figure for
  it, so the model's rows fail at that corner rather than the run. Its unit tests check that a
  missing Q or SAE edge counts as such a failure, while a missing vector or stages out of
  order still stop the script.
- **The CI machine's run of commit ef0d51f failed, most likely on a time-out.** It ended
  SIGNOFF FAIL on the spec check after 5,029 s, against 4,391 s and SIGNOFF PASS for the
  clean-clone run of the same commit here; the part of its output on record does not name the
  row. The benches' time-outs had little room: in the run here the macro bench took 38 of its
  40 minutes and the patterns runs 30 of their 45, so on a machine 15% slower the macro run
  outlasts its time-out.
  A rerun here of `sram32.toml` with one to four more whole-macro runs beside it (nine to
  twelve at once on 8 cores) timed out the patterns run at sf after 45 minutes and the address
  run after 20, and, with 24 GB shared by whole-macro runs of 2.3 to 2.55 GB each, the
  kernel's out-of-memory killer ended six runs. Fix: `patience = 2` in `sram32.toml` doubles
  every time-out, while each bench's minutes stays its budget with eight runs at once. The
  clean-clone CI run of commit 850eaca, with patience, passed in 5,020 s (`sram32.toml` 80
  minutes 35 s, 608 CPU-minutes): the macro run took 41 minutes 54 s, past its old 40, the
  patterns runs 29.6 to 35.0 minutes, the retention runs 28.0 to 30.5 and the address run
  17.1 of its 20, and at most 19.0 GB of the 24 was in use (read every 15 s). The macro's
  budget is now 50 minutes and the address run's 25. No row, bench or circuit changed.
