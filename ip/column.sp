* sram32x8 column: 16 cells, precharge and equalizer, half of the 2:1 mux
.subckt column BL BLB DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB SEL SELB VDD VDDP VSSA VSS
* cells
xc0 BL BLB WL0 VDD VSSA VSS bitcell
xc1 BL BLB WL1 VDD VSSA VSS bitcell
xc2 BL BLB WL2 VDD VSSA VSS bitcell
xc3 BL BLB WL3 VDD VSSA VSS bitcell
xc4 BL BLB WL4 VDD VSSA VSS bitcell
xc5 BL BLB WL5 VDD VSSA VSS bitcell
xc6 BL BLB WL6 VDD VSSA VSS bitcell
xc7 BL BLB WL7 VDD VSSA VSS bitcell
xc8 BL BLB WL8 VDD VSSA VSS bitcell
xc9 BL BLB WL9 VDD VSSA VSS bitcell
xc10 BL BLB WL10 VDD VSSA VSS bitcell
xc11 BL BLB WL11 VDD VSSA VSS bitcell
xc12 BL BLB WL12 VDD VSSA VSS bitcell
xc13 BL BLB WL13 VDD VSSA VSS bitcell
xc14 BL BLB WL14 VDD VSSA VSS bitcell
xc15 BL BLB WL15 VDD VSSA VSS bitcell
* precharge, small because PCHB switches every cycle: a written bitline has the
* whole low phase to return, and the settle to rise from 0 V on wake
xpc0 BL PCHB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpc1 BLB PCHB VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* equalizer
xeq BL PCHB BLB VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* mux half BL -> DL; NMOS carries the write 0, PMOS the read near VDDP
xmn0 BL SEL DL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp0 BL SELB DL VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mux half BLB -> DLB
xmn1 BLB SEL DLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 BLB SELB DLB VDDP sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends column
