* sram32x8 fixture of one bit: timing, row decoder, power, one column slice and the unselected column
.include io_fixture.sp

* modes held in RUN by kit buffers on VDD, as the sequencer's outputs
vrun_low run_low 0 0
vrun_high run_high 0 {vdd}
xmode_sleep run_low 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_1
xmode_foot run_high 0 0 vdd vdd foot sky130_fd_sc_hd__buf_1
xmode_iso run_low 0 0 vdd vdd iso sky130_fd_sc_hd__buf_1
xmode_qclr run_low 0 0 vdd vdd qclr sky130_fd_sc_hd__buf_1

* cells hold 0; an unguided operating point leaves them metastable
.nodeset v(xslice0.xcol.xc0.q)=0 v(xslice0.xcol.xc0.qb)={vdd} v(xslice0.xcol.xc1.q)=0 v(xslice0.xcol.xc1.qb)={vdd} v(xslice0.xcol.xc2.q)=0 v(xslice0.xcol.xc2.qb)={vdd} v(xslice0.xcol.xc3.q)=0 v(xslice0.xcol.xc3.qb)={vdd}
.nodeset v(xslice0.xcol.xc4.q)=0 v(xslice0.xcol.xc4.qb)={vdd} v(xslice0.xcol.xc5.q)=0 v(xslice0.xcol.xc5.qb)={vdd} v(xslice0.xcol.xc6.q)=0 v(xslice0.xcol.xc6.qb)={vdd} v(xslice0.xcol.xc7.q)=0 v(xslice0.xcol.xc7.qb)={vdd}
.nodeset v(xslice0.xcol.xc8.q)=0 v(xslice0.xcol.xc8.qb)={vdd} v(xslice0.xcol.xc9.q)=0 v(xslice0.xcol.xc9.qb)={vdd} v(xslice0.xcol.xc10.q)=0 v(xslice0.xcol.xc10.qb)={vdd} v(xslice0.xcol.xc11.q)=0 v(xslice0.xcol.xc11.qb)={vdd}
.nodeset v(xslice0.xcol.xc12.q)=0 v(xslice0.xcol.xc12.qb)={vdd} v(xslice0.xcol.xc13.q)=0 v(xslice0.xcol.xc13.qb)={vdd} v(xslice0.xcol.xc14.q)=0 v(xslice0.xcol.xc14.qb)={vdd} v(xslice0.xcol.xc15.q)=0 v(xslice0.xcol.xc15.qb)={vdd}
.nodeset v(xcolumn0.xc0.q)=0 v(xcolumn0.xc0.qb)={vdd} v(xcolumn0.xc1.q)=0 v(xcolumn0.xc1.qb)={vdd} v(xcolumn0.xc2.q)=0 v(xcolumn0.xc2.qb)={vdd} v(xcolumn0.xc3.q)=0 v(xcolumn0.xc3.qb)={vdd}
.nodeset v(xcolumn0.xc4.q)=0 v(xcolumn0.xc4.qb)={vdd} v(xcolumn0.xc5.q)=0 v(xcolumn0.xc5.qb)={vdd} v(xcolumn0.xc6.q)=0 v(xcolumn0.xc6.qb)={vdd} v(xcolumn0.xc7.q)=0 v(xcolumn0.xc7.qb)={vdd}
.nodeset v(xcolumn0.xc8.q)=0 v(xcolumn0.xc8.qb)={vdd} v(xcolumn0.xc9.q)=0 v(xcolumn0.xc9.qb)={vdd} v(xcolumn0.xc10.q)=0 v(xcolumn0.xc10.qb)={vdd} v(xcolumn0.xc11.q)=0 v(xcolumn0.xc11.qb)={vdd}
.nodeset v(xcolumn0.xc12.q)=0 v(xcolumn0.xc12.qb)={vdd} v(xcolumn0.xc13.q)=0 v(xcolumn0.xc13.qb)={vdd} v(xcolumn0.xc14.q)=0 v(xcolumn0.xc14.qb)={vdd} v(xcolumn0.xc15.q)=0 v(xcolumn0.xc15.qb)={vdd}
