# Corner crossings

The five named corners pair each process with one end of the supply and temperature ranges.
The crossings below pair them the other way, where a block could stop working between the
named corners: slow and cold at the highest supply, fast and hot at the lowest, and the two
skewed processes with the supply low and the temperature at the other end. Each block's
shortest bench runs there once, outside CI.

| bench | blocks it covers | figures |
|---|---|---|
| snm | bit cell, its write margin, its hold margin at the settled retention state | rsnm_mv, write_margin_pct, retention_hsnm_mv (mean - 3 sigma of 40 samples), retention_cell_v |
| latch | input latches of the timing block and row decoder, the write data latch, one slice | bits_correct, of 4 |
| slice | timing block, row decoder, one slice with its sense amplifier and output latch | bits_correct, of 2 |

## Running them

    make crossings

The target runs `signoff sim signoff/sram32.toml snm latch` and `signoff sim
signoff/colslice.toml slice` at each crossing with `--corner` for the process and
`--at vdd=... --at temp=...` for the conditions, into `build/signoff/crossings/`. Each `--at`
takes one name, and the names combine: a comma inside one flag would sweep that name instead.
The corner keeps its own resistance and capacitance settings, which no deck here uses.

## Results

From one run of `make crossings`, schematic, 40 samples for the three margins. The limits
are those of the rows at the named corners: 50 mV for both noise margins, 10% of VDD for
the write margin, 0.9 V for the retention cell voltage.

| crossing | run folder | rsnm (mV) | write margin (% of VDD) | retention hold margin (mV) | retention cell (V) | latch bits | slice bits |
|---|---|---|---|---|---|---|---|
| ss, 1.98 V, -40 C | crossings/ss_1.98v_-40c | 409.7 | 26.6 | 635.5 | 1.554 | 4 | 2 |
| ff, 1.62 V, 85 C | crossings/ff_1.62v_85c | 253.0 | 25.7 | 410.3 | 1.154 | 4 | 2 |
| sf, 1.62 V, 85 C | crossings/sf_1.62v_85c | 218.9 | 32.5 | 491.4 | 1.368 | 4 | 2 |
| fs, 1.62 V, -40 C | crossings/fs_1.62v_-40c | 353.5 | 14.9 | 399.8 | 1.175 | 4 | 2 |
| ff, 1.98 V, -40 C | crossings/ff_1.98v_-40c | 340.4 | 32.1 | 638.2 | 1.616 | 4 | 2 |

Every block works at every crossing and every row holds. The retention cell voltage is
printed from the plain run at each crossing.

After that run the timing block changed (PCHB's fall now waits for a replica of the row path,
and its driver is stronger) and the slice became its extracted netlist. The latch and slice
benches were run again at every crossing, with `signoff sim signoff/sram32.toml latch` and
`signoff sim signoff/colslice.toml slice` as above, into `crossings/latch_*` and
`crossings/slice_*`: 4 of 4 and 2 of 2 bits at each of the five. The snm bench covers the bit
cell alone, which did not change, and was not run again.

For comparison, the same benches at the named corners, from the schematic: the margins from
`signoff sim signoff/sram32.toml snm --corner tt -j 1 --samples 40` and the same at
`--corner ss,ff,sf,fs`, the retention cell voltage from plain runs (`--samples 0`) at all five,
and the bits from `signoff sim signoff/sram32.toml latch slice --corner tt,ss,ff,sf,fs -j 3`.

| corner | rsnm (mV) | write margin (% of VDD) | retention hold margin (mV) | retention cell (V) | latch bits | slice bits |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 321.8 | 26.4 | 582.3 | 1.446 | 4 | 2 |
| ss, 1.62 V, -40 C | 330.2 | 20.8 | 509.3 | 1.220 | 4 | 2 |
| ff, 1.98 V, 85 C | 289.4 | 30.2 | 559.6 | 1.497 | 4 | 2 |
| sf, 1.62 V, -40 C | 252.8 | 33.5 | 437.7 | 1.287 | 4 | 2 |
| fs, 1.62 V, 85 C | 327.9 | 13.6 | 273.7 | 1.047 | 4 | 2 |

The crossings find two lows that no named corner shows. The read margin is least at sf hot
(218.9 mV against 252.8 mV at sf cold), and the write margin at fs cold comes within
1.3 points of the named fs corner (14.9% against 13.6%). The hold margin in retention and the
retention cell voltage are least at the named fs corner, where the diode's VSSA is highest.
The retention cell voltage at ff with the lowest supply, the row the plan sets, is 1.154 V.

The latch and slice columns above were run on the slice fixture's first wire loads. That
fixture has since taken the core's loads (design notes, the sequencer's cells in the power
benches), and both benches read every bit at the five named corners on it; the crossings were
not rerun with it.
