* ==========================================================================
* gm_w100.spice -- AC-coupled PMOS transconductor, weight 1
* ==========================================================================

.subckt gm_w100 INP INN OUTP OUTN PBIAS GBIAS VDD VSS

* ---- tail ----
* 24 unit fingers against 6 in the PBIAS diode, 32 uA at tt
xtail    tail   PBIAS  VDD  VDD  sky130_fd_pr__pfet_01v8 w=24 l=1   nf=24 ad=3.48 as=3.77 pd=31.0 ps=33.5

* ---- input pair ----
* n-well tied to the tail node to keep the source-gate voltage low at ss
xin_p    OUTN   gate_p tail tail sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=24 ad=3.48 as=3.77 pd=31.0 ps=33.5
xin_n    OUTP   gate_n tail tail sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=24 ad=3.48 as=3.77 pd=31.0 ps=33.5

* ---- input coupling ----
* 3.2 pF with 1.25 Mohm puts the low corner near 40 kHz. A longer
* resistor with a smaller capacitor loses gain to the resistor's own
* capacitance and makes the weight depend on it.
xcc_p    INP    gate_p sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcc_n    INN    gate_n sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrg_p    gate_p GBIAS  VSS  sky130_fd_pr__res_high_po w=0.35 l=1250
xrg_n    gate_n GBIAS  VSS  sky130_fd_pr__res_high_po w=0.35 l=1250

.ends gm_w100
