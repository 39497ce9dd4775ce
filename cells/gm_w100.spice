* ==========================================================================
* gm_w100.spice -- AC-coupled PMOS transconductor, weight 1
* ==========================================================================

.subckt gm_w100 INP INN OUTP OUTN PBIAS GBIAS PD PDB FS FSB VDD VSS

* ---- tail ----
* 24 unit fingers against 6 in the PBIAS diode, 32 uA at tt. Fingers of
* 2 x 2 um give four times the area of 1 x 1 um at the same W/L, because
* the tail ratio sets most of the weight's mismatch.
xtail    tail   PBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8 w=48 l=2   nf=24 ad=6.96 as=7.54 pd=55.0 ps=59.5

* ---- input pair ----
* 48 fingers put the pair near weak inversion, so 1/gm is about 4.6 kohm
* and the degeneration sets more of the gain. Each n-well is tied to its
* own source to keep the source-gate voltage low at ss.
xin_p    OUTN   gate_p src_p src_p sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=48 ad=6.96 as=7.25 pd=61.9 ps=64.5
xin_n    OUTP   gate_n src_n src_n sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=48 ad=6.96 as=7.25 pd=61.9 ps=64.5

* ---- degeneration ----
* 6.0 kohm a side. The gain is RL/(RS + 1/gm), -3.4 dB at tt into the
* 7.2 kohm load, and the loop gain gm*RS raises the pair's IP3. The DC
* drop across RS, 70 mV at ss_n40C_1v62, comes out of the tail's headroom.
xrs_p    tail   src_p  VSS  sky130_fd_pr__res_high_po w=1 l=17.3
xrs_n    tail   src_n  VSS  sky130_fd_pr__res_high_po w=1 l=17.3

* ---- input coupling ----
* 3.2 pF with 1.25 Mohm puts the low corner near 40 kHz. A longer
* resistor with a smaller capacitor loses gain to the resistor's own
* capacitance and makes the weight depend on it.
xcc_p    INP    gate_p sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc_n    INN    gate_n sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrg_p    gate_p GBIAS  VSS  sky130_fd_pr__res_high_po w=0.35 l=1250
xrg_n    gate_n GBIAS  VSS  sky130_fd_pr__res_high_po w=0.35 l=1250

* ---- power-down and fast settle ----
* PBIAS at VDD turns the tail off, and the clamp holds the tail and the
* sources at VSS so that the pair cannot conduct. While FS is high the
* gates follow GBIAS directly instead of through the gate resistors.
xpd_tail tail   PD     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfs_p    gate_p FS     GBIAS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfs_n    gate_n FS     GBIAS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends gm_w100
