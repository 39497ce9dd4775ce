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

* level shifter bias, 5 uA
XMBN  shiftbias nbl       VSS       VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP  shiftbias shiftbias VDD       VDD sky130_fd_pr__pfet_01v8 L=2   W=16 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5

* Diode level shifters at 1.25 uA lift the sense node and VCM by one NMOS
* gate voltage, so the error pair runs at a defined current. The shifter
* on VCM returns its current through XMNR, a copy of XMPR's current, to
* load the bias block's divider with no net current. The copy is a plain
* mirror, because a cascode biased from refhi held VCM at VSS whenever VCM
* started low.
XMPS  sensehi   shiftbias VDD       VDD sky130_fd_pr__pfet_01v8 L=2   W=4  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLS  sensehi   sensehi   sense     VSS sky130_fd_pr__nfet_01v8 L=1   W=16 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5
XMPR  refhi     shiftbias VDD       VDD sky130_fd_pr__pfet_01v8 L=2   W=4  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLR  refhi     refhi     refsource VSS sky130_fd_pr__nfet_01v8 L=1   W=16 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5
XMPC  sinkgate  shiftbias VDD       VDD sky130_fd_pr__pfet_01v8 L=2   W=4  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC  sinkgate  sinkgate  VSS       VSS sky130_fd_pr__nfet_01v8 L=4   W=2  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR  VCM       sinkgate  VSS       VSS sky130_fd_pr__nfet_01v8 L=4   W=2  ad=0.58 as=0.58 pd=4.58 ps=4.58

* the sense network's 10 kohm, so that both shifters see the same drop
XRRA  refsource VCM       VSS sky130_fd_pr__res_high_po W=1 L=57
XRRB  refsource VCM       VSS sky130_fd_pr__res_high_po W=1 L=57

* error pair, 10 uA tail, pushing and pulling vp
XMEA  eb        sensehi   tail      VSS sky130_fd_pr__nfet_01v8 L=1   W=8  nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XMEB  vp        refhi     tail      VSS sky130_fd_pr__nfet_01v8 L=1   W=8  nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XMET  tail      nbl       VSS       VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMEC  eb        eb        VDD       VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5
XMED  vp        eb        VDD       VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5

* vp carries no diode load, so the pair's output resistance and RPP set the
* loop gain at the crossover. XCVP, 0.2 pF, takes the bypass switches'
* charge when the window closes, which would otherwise leave vp 20 mV off.
XCVP  VDD       vp        sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* The CMFB mirrors reach NBIAS through a resistor as well, so that every
* BBLNA loads the bias block only through high-value poly.
XRNB  nbl  NBIAS VSS sky130_fd_pr__res_high_po W=0.35 L=1000
XCNB  nbl  VSS   sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2

* --------------------------------------------------------------------------
* Power-down
* --------------------------------------------------------------------------

* inputs clamped, so the outputs rest at VSS through RF
XKIP  INP       PD        VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XKIN  INN       PD        VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58

* gates and CMFB nodes held at the rail that turns their devices off
XKGNP gnp       PD        VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKGNN gnn       PD        VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKNBL nbl       PD        VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKSH  sensehi   PD        VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKRH  refhi     PD        VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKSG  sinkgate  PD        VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKTL  tail      PD        VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKGPP gpp       PDB       VDD       VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKGPN gpn       PDB       VDD       VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKVP  vp        PDB       VDD       VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKEB  eb        PDB       VDD       VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XKSB  shiftbias PDB       VDD       VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* --------------------------------------------------------------------------
* Fast settle
* --------------------------------------------------------------------------

* settle = FS and not PD, so that no bypass fights a power-down clamp
XLP1  settleb   FS        VDD       VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2  settleb   PDB       VDD       VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1  settleb   FS        stack     VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLN2  stack     PDB       VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLP3  settle    settleb   VDD       VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN3  settle    settleb   VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* Window boost. Four more copies of the tail slew vp and the PMOS gates,
* with their coupling capacitors, down from VDD while the gate resistors
* are bypassed. vp has no diode load, so the boosted loop holds the outputs
* at VCM exactly as the normal one does, and vp and the gates sit where
* they will stay once the window closes. The copies' gates are switched,
* not their drains, so that no node floats while they are off.
XFNS  boostn    settle    nbl       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XFNO  boostn    settleb   VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XFET  tail      boostn    VSS       VSS sky130_fd_pr__nfet_01v8 L=0.5  W=8   nf=8 ad=1.16 as=1.31 pd=10.3 ps=11.6

* Shifter bias boost, a gated copy of XMBN and XMBP at four times their
* size, so that shiftbias is ready early and at its own level.
XFBN  shiftbias boostn    VSS       VSS sky130_fd_pr__nfet_01v8 L=0.5  W=4   nf=4 ad=0.58 as=0.73 pd=5.16 ps=6.45
XFBG  boostb    settle    shiftbias VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XFBT  boostb    settleb   shiftbias VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XFBO  boostb    settle    VDD       VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XFBP  shiftbias boostb    VDD       VDD sky130_fd_pr__pfet_01v8 L=2    W=64  nf=16 ad=9.28 as=10.4 pd=74.3 ps=83.5

* NMOS gates. An NMOS switch cannot pass the 0.79 V of NBIAS at
* ss_n40C_1v62, so each gate gets its own diode at the NBIAS diode's
* density and 22 uA while the window is open, switched at its source.
XFPF  boostf    settle    shiftbias VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XFPS  boostf    settleb   shiftbias VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XFPP  boostf    settle    VDD       VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XFPNP gnp       boostf    VDD       VDD sky130_fd_pr__pfet_01v8 L=1    W=40  nf=10 ad=5.8 as=6.96 pd=46.9 ps=56.3
XFNDP gnp       gnp       diodep    VSS sky130_fd_pr__nfet_01v8 L=0.5  W=5   ad=1.45 as=1.45 pd=10.6 ps=10.6
XFNSP diodep    settle    VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
XFPNN gnn       boostf    VDD       VDD sky130_fd_pr__pfet_01v8 L=1    W=40  nf=10 ad=5.8 as=6.96 pd=46.9 ps=56.3
XFNDN gnn       gnn       dioden    VSS sky130_fd_pr__nfet_01v8 L=0.5  W=5   ad=1.45 as=1.45 pd=10.6 ps=10.6
XFNSN dioden    settle    VSS       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4   ad=1.16 as=1.16 pd=8.58 ps=8.58
* Outside the window each diode's source is tied to its gate, so it
* cannot float and drift after the window closes or in power-down.
XFTP  diodep    settleb   gnp       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFTN  dioden    settleb   gnn       VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Closing the window lifts the NMOS gates by about 6 mV, mostly through
* XFPNP's gate step, and the loop would drive vp 50 mV off to correct it
* through RPP. 11.5 fF from FS, which falls first, takes the charge back.
XDNP  gnp       FS        sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4
XDNN  gnn       FS        sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4

* resistor bypasses
XBFP  INP       settle    OUTP      VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
XBFN  INN       settle    OUTN      VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPP  gpp       settle    vp        VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPPP gpp       settleb   vp        VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPN  gpn       settle    vp        VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPNP gpn       settleb   vp        VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNB  nbl       settle    NBIAS     VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2   ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bblna
