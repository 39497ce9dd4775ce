* ==========================================================================
* bblna.spice -- inverter baseband amplifier with CMFB and trim
* ==========================================================================

.subckt bblna INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 VCM NBIAS PD PDB FS FSB VDD VSS

* --------------------------------------------------------------------------
* Inverters
* --------------------------------------------------------------------------

* 18 fingers of 2 um: 170 uA from the 2 um NBIAS diode at 10 uA, since
* each finger loses 6 % at the 0.35 V drain. Gm of 4.3 mS keeps the
* 1/Gm floor of RB low enough for code 0 to reach the ss corners.
XMNP  OUTP gnp  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=36  nf=18 ad=5.59 as=5.59 pd=46.8 ps=46.8
XMNN  OUTN gnn  VSS VSS sky130_fd_pr__nfet_01v8 L=0.5  W=36  nf=18 ad=5.59 as=5.59 pd=46.8 ps=46.8
* 390 um at L = 0.25, the NMOS current density of the former 300 um
XMPP  OUTP gpp  VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=390 nf=39 ad=59.0 as=59.0 pd=451  ps=451
XMPN  OUTN gpn  VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=390 nf=39 ad=59.0 as=59.0 pd=451  ps=451

* gate coupling
XCNP  INP  gnp  sky130_fd_pr__cap_mim_m3_1 W=39 L=39
XCNN  INN  gnn  sky130_fd_pr__cap_mim_m3_1 W=39 L=39
XCPP  INP  gpp  sky130_fd_pr__cap_mim_m3_1 W=55 L=55
XCPN  INN  gpn  sky130_fd_pr__cap_mim_m3_1 W=55 L=55

* gate bias, 40 kHz corner with the coupling capacitors
XRNP  gnp  NBIAS VSS sky130_fd_pr__res_high_po W=0.35 L=1290
XRNN  gnn  NBIAS VSS sky130_fd_pr__res_high_po W=0.35 L=1290
XRPP  gpp  vp    VSS sky130_fd_pr__res_high_po W=0.35 L=650
XRPN  gpn  vp    VSS sky130_fd_pr__res_high_po W=0.35 L=650

* --------------------------------------------------------------------------
* Feedback resistor and trim
* --------------------------------------------------------------------------

* RF(code) = RF4 * (0.3 + 0.175 * code), RF4 = 5.4 kohm with the switches.
* Code 0 is the lowest RF that keeps 14 dB of gain at ss_085C_1v62.
XRFP0 OUTP fp1  VSS sky130_fd_pr__res_high_po W=5 L=21.6
XRFP1 fp1  fp2  VSS sky130_fd_pr__res_high_po W=5 L=58.2
XRFP2 fp2  fp3  VSS sky130_fd_pr__res_high_po W=5 L=28.8
XRFP3 fp3  INP  VSS sky130_fd_pr__res_high_po W=5 L=14.09
XRFN0 OUTN fn1  VSS sky130_fd_pr__res_high_po W=5 L=21.6
XRFN1 fn1  fn2  VSS sky130_fd_pr__res_high_po W=5 L=58.2
XRFN2 fn2  fn3  VSS sky130_fd_pr__res_high_po W=5 L=28.8
XRFN3 fn3  INN  VSS sky130_fd_pr__res_high_po W=5 L=14.09

* A switch that is on takes its segment out, so each is driven by the
* inverted trim bit.
XSP2  fp1  sw2  fp2  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=3.2 as=3.2 pd=26 ps=26
XSP1  fp2  sw1  fp3  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=3.2 as=3.2 pd=26 ps=26
XSP0  fp3  sw0  INP  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=3.2 as=3.2 pd=26 ps=26
XSN2  fn1  sw2  fn2  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=3.2 as=3.2 pd=26 ps=26
XSN1  fn2  sw1  fn3  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=3.2 as=3.2 pd=26 ps=26
XSN0  fn3  sw0  INN  VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=3.2 as=3.2 pd=26 ps=26

* trim bit inverters
XTP0  sw0  TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN0  sw0  TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP1  sw1  TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN1  sw1  TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTP2  sw2  TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN2  sw2  TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* --------------------------------------------------------------------------
* Common-mode feedback
* --------------------------------------------------------------------------

* CM sense, 20 kohm each, which with the device output resistance gives
* Ro = 6.2 kohm. A high Ro puts RB near 1/Gm, so RF can be cut far before
* the gain falls.
XRCP  OUTP sense VSS sky130_fd_pr__res_high_po W=1 L=57
XRCN  OUTN sense VSS sky130_fd_pr__res_high_po W=1 L=57

* The sense and reference devices run in weak inversion at 0.35 V, so the
* first stage compares currents of a few nA to a few tens of nA.
XMS   sa   sense VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2 ad=2.9 as=2.9 pd=22 ps=22
XMR   sb   VCM   VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2 ad=2.9 as=2.9 pd=22 ps=22
XMSA  sa   sa    VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8  as=5.8  pd=46 ps=46
XMSB  sb   sb    VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=8 ad=5.8  as=5.8  pd=46 ps=46

* error pair on the translated levels
XMEA  VDD  sa    tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8  as=5.8  pd=46 ps=46
XMEB  eb   sb    tail VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8 ad=5.8  as=5.8  pd=46 ps=46
* 0.8 um: 3.5 uA tail
XMET  tail nbl   VSS  VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.8 ad=0.23 as=0.23 pd=2.18 ps=2.18
XMEC  eb   eb    VDD  VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMED  vp   eb    VDD  VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS gate bias, 1:52 replica of each inverter PMOS
XMPD  vp   vp    VDD  VDD sky130_fd_pr__pfet_01v8 L=0.25 W=7.5 ad=2.18 as=2.18 pd=15.6 ps=15.6
* 1 um: 5 uA, the replica current plus the nominal correction
XMPB  vp   nbl   VSS  VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58

* The CMFB mirrors reach NBIAS through a resistor as well, so that every
* BBLNA loads the bias block only through high-value poly.
XRNB  nbl  NBIAS VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XCNB  nbl  VSS   sky130_fd_pr__cap_mim_m3_1 W=20 L=20

.ends bblna
