* mixer core with hold capacitors, for the hold-capacitor reader
.subckt other A VSS
C1 A VSS 1p
.ends other
.subckt mixer_core CK CKB RFP RFN BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 VDD VSS
X1 BB0 VSS sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X2 VSS BB1 sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X3 BB2 VSS sky130_fd_pr__cap_mim_m3_1 l=28
+ w=28
X4 BB3 VSS sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X5 BB4 VSS sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X6 BB5 VSS sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X7 BB6 VSS sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X8 BB7 VSS sky130_fd_pr__cap_mim_m3_1 l=28 w=28
C9 BB0 VSS 12f
C10 BB0 RFP 7f
X11 BB0 g0 RFP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends mixer_core
