* sram32x8 model fixture: one io of the core with the other seven io's loads
.include ../tb/io_fixture.sp

* modes from the sequencer's kit buffers on VDD; each deck sets the levels s_sleep, s_foot,
* s_iso and s_qclr
xmode_sleep s_sleep 0 0 vdd vdd sleep sky130_fd_sc_hd__buf_1
xmode_foot s_foot 0 0 vdd vdd foot sky130_fd_sc_hd__buf_1
xmode_iso s_iso 0 0 vdd vdd iso sky130_fd_sc_hd__buf_1
xmode_qclr s_qclr 0 0 vdd vdd qclr sky130_fd_sc_hd__buf_1

* cells hold the checkerboard, as in the whole-macro read: word 0 holds 0, word 30 holds 1
.ic v(xslice0.xcol.xc0.q)=0 v(xslice0.xcol.xc0.qb)={vdd} v(xslice0.xcol.xc1.q)={vdd} v(xslice0.xcol.xc1.qb)=0 v(xslice0.xcol.xc2.q)=0 v(xslice0.xcol.xc2.qb)={vdd} v(xslice0.xcol.xc3.q)={vdd} v(xslice0.xcol.xc3.qb)=0
.ic v(xslice0.xcol.xc4.q)=0 v(xslice0.xcol.xc4.qb)={vdd} v(xslice0.xcol.xc5.q)={vdd} v(xslice0.xcol.xc5.qb)=0 v(xslice0.xcol.xc6.q)=0 v(xslice0.xcol.xc6.qb)={vdd} v(xslice0.xcol.xc7.q)={vdd} v(xslice0.xcol.xc7.qb)=0
.ic v(xslice0.xcol.xc8.q)=0 v(xslice0.xcol.xc8.qb)={vdd} v(xslice0.xcol.xc9.q)={vdd} v(xslice0.xcol.xc9.qb)=0 v(xslice0.xcol.xc10.q)=0 v(xslice0.xcol.xc10.qb)={vdd} v(xslice0.xcol.xc11.q)={vdd} v(xslice0.xcol.xc11.qb)=0
.ic v(xslice0.xcol.xc12.q)=0 v(xslice0.xcol.xc12.qb)={vdd} v(xslice0.xcol.xc13.q)={vdd} v(xslice0.xcol.xc13.qb)=0 v(xslice0.xcol.xc14.q)=0 v(xslice0.xcol.xc14.qb)={vdd} v(xslice0.xcol.xc15.q)={vdd} v(xslice0.xcol.xc15.qb)=0
.ic v(xcolumn0.xc0.q)={vdd} v(xcolumn0.xc0.qb)=0 v(xcolumn0.xc1.q)=0 v(xcolumn0.xc1.qb)={vdd} v(xcolumn0.xc2.q)={vdd} v(xcolumn0.xc2.qb)=0 v(xcolumn0.xc3.q)=0 v(xcolumn0.xc3.qb)={vdd}
.ic v(xcolumn0.xc4.q)={vdd} v(xcolumn0.xc4.qb)=0 v(xcolumn0.xc5.q)=0 v(xcolumn0.xc5.qb)={vdd} v(xcolumn0.xc6.q)={vdd} v(xcolumn0.xc6.qb)=0 v(xcolumn0.xc7.q)=0 v(xcolumn0.xc7.qb)={vdd}
.ic v(xcolumn0.xc8.q)={vdd} v(xcolumn0.xc8.qb)=0 v(xcolumn0.xc9.q)=0 v(xcolumn0.xc9.qb)={vdd} v(xcolumn0.xc10.q)={vdd} v(xcolumn0.xc10.qb)=0 v(xcolumn0.xc11.q)=0 v(xcolumn0.xc11.qb)={vdd}
.ic v(xcolumn0.xc12.q)={vdd} v(xcolumn0.xc12.qb)=0 v(xcolumn0.xc13.q)=0 v(xcolumn0.xc13.qb)={vdd} v(xcolumn0.xc14.q)={vdd} v(xcolumn0.xc14.qb)=0 v(xcolumn0.xc15.q)=0 v(xcolumn0.xc15.qb)={vdd}
