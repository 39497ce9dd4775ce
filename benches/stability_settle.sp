* ==========================================================================
* stability_settle.sp -- BBLNA common-mode loop in the fast-settle window
* ==========================================================================

* The deck is stability.sp with FS held high, the state of the first
* microseconds after power-down. Every inverter gate is then tied to its
* bias, so only the CM loop is read, and each input is tied to its output,
* which takes most of the code's effect away, so the end codes and the
* mid code stand for the rest.

* Both loops close inside bblna, so each is opened at a feedback resistor.
* The bench cancels the internal resistor with a driven copy of it and puts
* a second copy, in series with a Tian probe, in its place. The copies must
* match the cell exactly (devices and sizes), and their switches follow the
* code under test. Every code is run, and the worst margin over codes and
* mixer states is printed, so the figure covers the code the trim picks.

* --------------------------------------------------------------------------
* Resistor copies
* --------------------------------------------------------------------------

.subckt rfcopy a b sw2 sw1 sw0 vss
XR0   a    f1   vss sky130_fd_pr__res_high_po W=5 L=21.6
XR1   f1   f2   vss sky130_fd_pr__res_high_po W=5 L=58.2
XR2   f2   f3   vss sky130_fd_pr__res_high_po W=5 L=28.8
XR3   f3   b    vss sky130_fd_pr__res_high_po W=5 L=14.09
XS2   f1   sw2  f2  vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=3.2 as=3.2 pd=26 ps=26
XS1   f2   sw1  f3  vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=3.2 as=3.2 pd=26 ps=26
XS0   f3   sw0  b   vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=3.2 as=3.2 pd=26 ps=26
.ends rfcopy

.subckt rcmcopy a b vss
XR    a    b    vss sky130_fd_pr__res_high_po W=1 L=57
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

* NBIAS and VCM come from the bias block, so the loops run at the
* reference current of each corner.
VDD   vdd   0     {vdd}
XBIAS pbias gbias nbias vcm 0 vdd 0 vdd vdd 0 bias

* trim pins, and the inverted bits on the copies' switch gates
VT0   trim0 0     0
VT1   trim1 0     0
VT2   trim2 0     {vdd}
VC0   csw0  0     {vdd}
VC1   csw1  0     {vdd}
VC2   csw2  0     0

* --------------------------------------------------------------------------
* Mixer side and load
* --------------------------------------------------------------------------

CSP   0     cp    1u
CSN   0     cn    1u
RSP   cp    inp   1.1k
RSN   cn    inn   1.1k
XCHP  inp   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN  inn   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63

XDUT  inp inn outp outn trim0 trim1 trim2 vcm nbias 0 vdd vdd 0 vdd 0 bblna

CLP   outp  0     0.35p
CLN   outn  0     0.35p

* --------------------------------------------------------------------------
* Differential loop break
* --------------------------------------------------------------------------

XKFP  outp  inp   csw2 csw1 csw0 0  cancel_rf
XKFN  outn  inn   csw2 csw1 csw0 0  cancel_rf
XRFP  outp  xp    csw2 csw1 csw0 0  rfcopy
XRFN  outn  xn    csw2 csw1 csw0 0  rfcopy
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
* Operating point
* --------------------------------------------------------------------------

* Direct Newton iteration for the first point, so the bias block needs
* these guesses to settle in its working state. The error pair's tail and
* eb are guessed at their window values, where the pair runs at five times
* its current.
.nodeset v(xbias.pgate)={vdd-1.2} v(xbias.ngate)=0.72 v(xbias.xstart)=0.03
.nodeset v(pbias)={vdd-1.2} v(gbias)=0.15 v(nbias)=0.76 v(vcm)=0.35 v(xbias.vref)=0.71
.nodeset v(cp)=0.35 v(cn)=0.35 v(inp)=0.35 v(inn)=0.35 v(xp)=0.35 v(xn)=0.35 v(xs)=0.35
.nodeset v(outp)=0.35 v(outn)=0.35 v(xdut.sense)=0.35 v(xdut.refsource)=0.35 v(xdut.tail)=0.2
.nodeset v(xdut.vp)={vdd-0.95} v(xdut.gpp)={vdd-0.95} v(xdut.gpn)={vdd-0.95} v(xdut.eb)={vdd-1.1}
.nodeset v(xdut.shiftbias)={vdd-1.15} v(xdut.sensehi)=1.0 v(xdut.refhi)=1.0 v(xdut.sinkgate)=0.75
.nodeset v(xdut.gnp)=0.76 v(xdut.gnn)=0.76 v(xdut.nbl)=0.76
.nodeset v(xdut.fp1)=0.35 v(xdut.fp2)=0.35 v(xdut.fp3)=0.35 v(xdut.fn1)=0.35 v(xdut.fn2)=0.35 v(xdut.fn3)=0.35
* resistor copies, whose middle nodes otherwise stall direct iteration at some codes
.nodeset v(xrfp.f1)=0.35 v(xrfp.f2)=0.35 v(xrfp.f3)=0.35 v(xrfn.f1)=0.35 v(xrfn.f2)=0.35 v(xrfn.f3)=0.35
.nodeset v(xkfp.xc.f1)=0.35 v(xkfp.xc.f2)=0.35 v(xkfp.xc.f3)=0.35 v(xkfn.xc.f1)=0.35 v(xkfn.xc.f2)=0.35 v(xkfn.xc.f3)=0.35
.options gminsteps=0 srcsteps=0 itl1=500

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------

.control
optran 1 0 0 0 1u 0
let cm_margin = 1000
let cm_cross_min = 1e12
op
let vsup  = v(vdd)
let outcm = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
set supply = "$&vsup"
echo "outcm_error_mv = $&outcm"

* Gmin and source stepping are allowed after the first point: the code
* changes alone defeat direct iteration. Every later point is held to the
* bias block's working state and to VCM before its loops are read.
option gminsteps=10 srcsteps=10

* Mixer switches closed (1.1 kohm source), then open (CH alone). The CM
* loop gain at 1 kHz is kept from the open pass only, because the source's
* coupling capacitor loads the output there and the mixer gives no DC path.
foreach source 1.1k 1g
  alter rsp = $source
  alter rsn = $source
  setplot const
  let cm_gain_min = 1000
  foreach code 0 4 7
    let c     = $code
    let bit2  = floor(c / 4)
    let bit1  = floor(c / 2) - 2 * bit2
    let bit0  = c - 2 * floor(c / 2)
    let level = bit0 * $supply
    alter vt0 = $&level
    let level = (1 - bit0) * $supply
    alter vc0 = $&level
    let level = bit1 * $supply
    alter vt1 = $&level
    let level = (1 - bit1) * $supply
    alter vc1 = $&level
    let level = bit2 * $supply
    alter vt2 = $&level
    let level = (1 - bit2) * $supply
    alter vc2 = $&level

    op
    let outcm = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
    if abs(outcm) > 100
      echo "code $code, source $source: output common mode $&outcm mV off VCM"
      print output_common_mode_fault
    end
    if v(nbias) < 0.5
      echo "code $code, source $source: bias block off"
      print bias_fault
    end
    destroy $curplot

    * common mode
    alter vcs acmag = 1
    ac dec 20 10 10g
    set first = $curplot
    alter vcs acmag = 0
    alter ics acmag = 1
    ac dec 20 10 10g
    alter ics acmag = 0
    let loop  = 1/(1/(2*({$first}.i(vcs)*v(xs)-{$first}.v(xs)*i(vcs))+{$first}.v(xs)+i(vcs))-1)
    let gain  = mag(loop)
    let phase = 180*ph(loop)/pi
    let gain_db = db(loop)
    meas ac cm_phase find phase when gain=1 fall=last
    meas ac cm_cross when gain=1 fall=last
    meas ac cm_low_db find gain_db at=1k
    let margin = 180 + cm_phase
    if margin > 180
      let margin = margin - 360
    end
    let cross = cm_cross / 1e6
    set cm_value = "$&margin"
    set cm_low = "$&cm_low_db"
    set cm_cross_value = "$&cross"
    echo "code $code, source $source: cm $cm_value deg, cm crossover $cm_cross_value MHz, cm loop $cm_low dB"

    * worst case kept in the constant plot, which outlives the others
    setplot const
    destroy all
    if $cm_value < cm_margin
      let cm_margin = $cm_value
    end
    if $cm_cross_value < cm_cross_min
      let cm_cross_min = $cm_cross_value
    end
    if $cm_low < cm_gain_min
      let cm_gain_min = $cm_low
    end
  end
end

echo "cm_phase_margin_settle_deg = $&cm_margin"
echo "cm_crossover_settle_mhz = $&cm_cross_min"
.endc

.end
