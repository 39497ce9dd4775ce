* ==========================================================================
* gm_w071.spice -- AC-coupled PMOS transconductor, weight 0.707
* ==========================================================================

.subckt gm_w071 INP INN OUTP OUTN PBIAS GBIAS PD PDB FS FSB VDD VSS

* The weight is 17 unit fingers against 24 in gm_w100 (0.7083), for
* the tail and the pair alike, with the degeneration scaled by 24/17.
* Equal finger sizes keep both cells in one model bin. Never build the
* ratio with m, which would share one mismatch draw.

* ---- tail ----
xtail    tail   PBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8 w=34 l=2   nf=17 ad=5.22 as=5.22 pd=41.2 ps=41.2

* ---- input pair ----
xin_p    OUTN   gate_p src_p src_p sky130_fd_pr__pfet_01v8 w=34 l=0.5 nf=34 ad=4.93 as=5.22 pd=43.9 ps=46.4
xin_n    OUTP   gate_n src_n src_n sky130_fd_pr__pfet_01v8 w=34 l=0.5 nf=34 ad=4.93 as=5.22 pd=43.9 ps=46.4

* ---- degeneration ----
* 8.47 kohm, 24/17 of gm_w100's 6.0 kohm with the contact head of each
* resistor counted, so the lengths are not in that ratio.
xrs_p    tail   src_p  VSS  sky130_fd_pr__res_high_po w=1 l=24.9
xrs_n    tail   src_n  VSS  sky130_fd_pr__res_high_po w=1 l=24.9

* ---- input coupling ----
* The resistor scales with the weight. The capacitor is larger than
* 17/24 of gm_w100 because the gate resistor's own capacitance does
* not shrink with it. At 40 x 33 um the divider trims the weight from
* 0.7083 to 0.7071.
xcc_p    INP    gate_p sky130_fd_pr__cap_mim_m3_1 w=40 l=33
xcc_n    INN    gate_n sky130_fd_pr__cap_mim_m3_1 w=40 l=33
xrg_p    gate_p GBIAS  VSS  sky130_fd_pr__res_high_po w=0.35 l=1765
xrg_n    gate_n GBIAS  VSS  sky130_fd_pr__res_high_po w=0.35 l=1765

* ---- power-down and fast settle ----
* PBIAS at VDD turns the tail off, and the clamp holds the tail and the
* sources at VSS so that the pair cannot conduct. While FS is high the
* gates follow GBIAS directly instead of through the gate resistors.
xpd_tail tail   PD     VSS  VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfs_p    gate_p FS     GBIAS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfs_n    gate_n FS     GBIAS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends gm_w071
