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

## Macro

- **Benches ran on ngspice's SPARSE solver.** signoff's run setup does not select KLU, and the
  first access run took 5.8 minutes for three 210 ns transients. `.option klu` now sits in the
  bench harness.
- **Non-increasing PWL time points.** The stimulus gave CSB and WEB an initial event at the same
  time as their starting level, which ngspice warns about and reorders. Initial levels are now
  the first point of each source, and the generator refuses any later event that does not move
  forward in time.
