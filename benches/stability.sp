* ==========================================================================
* stability.sp -- BBLNA differential and common-mode loop gain
* ==========================================================================

* Both loops close inside bblna, so each is opened at a feedback resistor.
* The bench cancels the internal resistor with a driven copy of it and puts
* a second copy, in series with a Tian probe, in its place. The copies must
* match the cell exactly (devices, sizes and the code 4 switch states).

.param rsrc = 1.1k

* --------------------------------------------------------------------------
* Resistor copies
* --------------------------------------------------------------------------

.subckt rfcopy a b sw2 sw1 sw0 vss
XR0   a    f1   vss sky130_fd_pr__res_high_po W=5 L=22.45
XR1   f1   f2   vss sky130_fd_pr__res_high_po W=5 L=14.54
XR2   f2   f3   vss sky130_fd_pr__res_high_po W=5 L=6.63
XR3   f3   b    vss sky130_fd_pr__res_high_po W=5 L=2.68
XS2   f1   sw2  f2  vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=3.2 as=3.2 pd=26 ps=26
XS1   f2   sw1  f3  vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=3.2 as=3.2 pd=26 ps=26
XS0   f3   sw0  b   vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=3.2 as=3.2 pd=26 ps=26
.ends rfcopy

.subckt rcmcopy a b vss
XR    a    b    vss sky130_fd_pr__res_high_po W=1 L=16.6
.ends rcmcopy

* Driven copy: both ends follow the given nets, and the current each end
* draws is returned to that net, so the internal branch carries no net current.
.subckt cancel_rf na nb sw2 sw1 sw0 vss
EA    ea   vss  na   vss  1
EB    eb   vss  nb   vss  1
VA    ea   ca   0
VB    eb   cb   0
XC    ca   cb   sw2  sw1  sw0 vss rfcopy
FA    vss  na   VA   1
FB    vss  nb   VB   1
.ends cancel_rf

.subckt cancel_rcm na nb vss
EA    ea   vss  na   vss  1
EB    eb   vss  nb   vss  1
VA    ea   ca   0
VB    eb   cb   0
XC    ca   cb   vss  rcmcopy
FA    vss  na   VA   1
FB    vss  nb   VB   1
.ends cancel_rcm

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------

VDD   vdd   0     {vdd}
VCM   vcm   0     0.35
IREF  0     nbias 10u
XMB   nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code 4
VT0   trim0 0     0
VT1   trim1 0     0
VT2   trim2 0     {vdd}

* --------------------------------------------------------------------------
* Mixer side and load
* --------------------------------------------------------------------------

CSP   0     cp    1u
CSN   0     cn    1u
RSP   cp    inp   {rsrc}
RSN   cn    inn   {rsrc}
XCHP  inp   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN  inn   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63

XDUT  inp inn outp outn trim0 trim1 trim2 vcm nbias vdd 0 bblna

CLP   outp  0     0.35p
CLN   outn  0     0.35p

* --------------------------------------------------------------------------
* Differential loop break
* --------------------------------------------------------------------------

XKFP  outp  inp   0    vdd  vdd  0  cancel_rf
XKFN  outn  inn   0    vdd  vdd  0  cancel_rf
XRFP  outp  xp    0    vdd  vdd  0  rfcopy
XRFN  outn  xn    0    vdd  vdd  0  rfcopy
VDP   xp    inp   dc 0 ac 0
VDN   xn    inn   dc 0 ac 0
IDP   0     xp    dc 0 ac 0
IDN   0     xn    dc 0 ac 0

* --------------------------------------------------------------------------
* Common-mode loop break
* --------------------------------------------------------------------------

XKCP  outp  xdut.sense  0  cancel_rcm
XKCN  outn  xdut.sense  0  cancel_rcm
XRCP  outp  xs    0    rcmcopy
XRCN  outn  xs    0    rcmcopy
VCS   xs    xdut.sense  dc 0 ac 0
ICS   0     xs    dc 0 ac 0

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------

.control
let dm_margin = 1000
let cm_margin = 1000

* mixer switches closed
op

* differential, antisymmetric probes read on the positive side
alter vdp acmag =  1
alter vdn acmag = -1
ac dec 20 10 10g
alter vdp acmag =  0
alter vdn acmag =  0
alter idp acmag =  1
alter idn acmag = -1
ac dec 20 10 10g
alter idp acmag =  0
alter idn acmag =  0
let loop  = 1/(1/(2*(ac1.i(vdp)*ac2.v(xp)-ac1.v(xp)*ac2.i(vdp))+ac1.v(xp)+ac2.i(vdp))-1)
let gain  = mag(loop)
let phase = 180*ph(loop)/pi
meas ac dm_phase find phase when gain=1 fall=last
let margin = 180 + dm_phase
if margin > 180
  let margin = margin - 360
end
if margin < dm_margin
  let dm_margin = margin
end

* common mode
alter vcs acmag = 1
ac dec 20 10 10g
alter vcs acmag = 0
alter ics acmag = 1
ac dec 20 10 10g
alter ics acmag = 0
let loop  = 1/(1/(2*(ac3.i(vcs)*ac4.v(xs)-ac3.v(xs)*ac4.i(vcs))+ac3.v(xs)+ac4.i(vcs))-1)
let gain  = mag(loop)
let phase = 180*ph(loop)/pi
meas ac cm_phase find phase when gain=1 fall=last
let margin = 180 + cm_phase
if margin > 180
  let margin = margin - 360
end
if margin < cm_margin
  let cm_margin = margin
end

* mixer switches open, CH alone
alterparam rsrc = 1g
reset
op

* differential, antisymmetric probes read on the positive side
alter vdp acmag =  1
alter vdn acmag = -1
ac dec 20 10 10g
alter vdp acmag =  0
alter vdn acmag =  0
alter idp acmag =  1
alter idn acmag = -1
ac dec 20 10 10g
alter idp acmag =  0
alter idn acmag =  0
let loop  = 1/(1/(2*(ac5.i(vdp)*ac6.v(xp)-ac5.v(xp)*ac6.i(vdp))+ac5.v(xp)+ac6.i(vdp))-1)
let gain  = mag(loop)
let phase = 180*ph(loop)/pi
meas ac dm_phase find phase when gain=1 fall=last
let margin = 180 + dm_phase
if margin > 180
  let margin = margin - 360
end
if margin < dm_margin
  let dm_margin = margin
end

* common mode
alter vcs acmag = 1
ac dec 20 10 10g
alter vcs acmag = 0
alter ics acmag = 1
ac dec 20 10 10g
alter ics acmag = 0
let loop  = 1/(1/(2*(ac7.i(vcs)*ac8.v(xs)-ac7.v(xs)*ac8.i(vcs))+ac7.v(xs)+ac8.i(vcs))-1)
let gain  = mag(loop)
let phase = 180*ph(loop)/pi
meas ac cm_phase find phase when gain=1 fall=last
let margin = 180 + cm_phase
if margin > 180
  let margin = margin - 360
end
if margin < cm_margin
  let cm_margin = margin
end

echo "dm_phase_margin_deg = $&dm_margin"
echo "cm_phase_margin_deg = $&cm_margin"
.endc

.end
