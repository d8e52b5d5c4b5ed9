* sram32x8 bench harness: the macro with its sequencer as the routed netlist of kit cells
.include macro_io.sp
.include ../build/seq/sram_seq_cells.sp

* No XSPICE device here, so ngspice keeps its trtol of 7 unless told. Set 1, as in the
* co-simulated harness: at 7 the step grew through the wake and bit cells flipped.
.option trtol=1

* sequencer on VDD, always on, its pins driven straight from the macro's pins
xseq clk pd rstb rdy iso sleep foot qclr vdd 0 sram_seq_cells
crdy rdy 0 10f
