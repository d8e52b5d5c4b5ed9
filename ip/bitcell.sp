* sram32x8 6T bit cell
* one half: inverter IN -> OUT and the pass gate from OUT to its bitline
.subckt bitcell_half BL WL IN OUT VDD VSSA VSS
* pass gate; cell ratio PD/PG = 2 for read margin
xpg BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down on the array ground; bulk at VSS so a raised VSSA back-biases it in retention
xpd OUT IN VSSA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up; PMOS mobility keeps it weaker than the pass gate for write
xpu OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell_half

* two halves cross-coupled on Q and QB
.subckt bitcell BL BLB WL VDD VSSA VSS
xh0 BL WL QB Q VDD VSSA VSS bitcell_half
xh1 BLB WL Q QB VDD VSSA VSS bitcell_half
.ends bitcell
