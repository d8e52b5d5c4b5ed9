* a capacitor line cut short
.subckt colslice BL BLB DL DLB PCHB SAE RDWB LE VDDP VSS
X0 xsa_st xsa_sc xsa_tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X1 xsa_r xsa_st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 xsa_s xsa_sc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 xsa_leb LE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X4 xsa_st RDWB DL VDDP sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 SAE xsa_st 0.30f
C1 SAE xsa_sc 0.25f
C2 PCHB xsa_st 1.2e-16
C3 PCHB xsa_sc 1.1e-16
C4 DL xsa_st 0.10f
C5 DLB xsa_sc
C6 DLB xsa_st 0.02f
C7 DL xsa_sc 0.01f
C8 xsa_r xsa_st 0.40f
C9 xsa_s xsa_sc 0.43f
C10 PCHB BL 0.20f
C11 PCHB BLB 0.20f
C12 DL BL 0.70f
C13 DLB BLB 0.72f
C14 xsa_st VSS 5f
C15 xsa_sc VSS 5.1f
C16 xsa_st xsa_sc 1f
.ends colslice
