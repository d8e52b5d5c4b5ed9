* sram32x8 column slice: one column with its write driver and sense amplifier
.subckt colslice BL BLB DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB SEL SELB D WEN LCLK SAE RDWB LE QCLR QI VDD VDDP VSSA VSS
xcol BL BLB DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCHB SEL SELB VDD VDDP VSSA VSS column
xwd DL DLB D WEN LCLK VDDP VSS wdriver
xsa DL DLB SAE RDWB LE QCLR QI PCHB VDDP VSS senseamp
.ends colslice
