* ==========================================================================
* bblna_noise.sp -- BBLNA input-referred noise at the IF
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------

* NBIAS and VCM come from the bias block, so the noise carries the
* reference current of each corner (about 7 uA at ss_n40C_1v62).
VDD   vdd   0     {vdd}
XBIAS pbias gbias nbias vcm 0 vdd 0 vdd vdd 0 bias

VT0   trim0 0     0
VT1   trim1 0     0
VT2   trim2 0     {vdd}

* --------------------------------------------------------------------------
* Mixer side
* --------------------------------------------------------------------------

* The source is AC-coupled because the mixer gives the baseband nodes no
* DC path of their own. Its resistors are noiseless, so that the figure
* holds the amplifier alone.
VSP   srcp  0     dc 0 ac  0.5
VSN   srcn  0     dc 0 ac -0.5
CSP   srcp  cp    1u
CSN   srcn  cn    1u
RSP   cp    bbp   1.1k noisy=0
RSN   cn    bbn   1.1k noisy=0
XCHP  bbp   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN  bbn   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63

* input current probes
VIP   bbp   inp   0
VIN   bbn   inn   0

* --------------------------------------------------------------------------
* Amplifier and load
* --------------------------------------------------------------------------

XDUT  inp inn outp outn trim0 trim1 trim2 vcm nbias 0 vdd 0 vdd vdd 0 bblna

* gm-cell inputs and probes
CLP   outp  0     0.35p
CLN   outn  0     0.35p

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------

* Direct Newton iteration only, as in the startup bench, so the bias
* block needs these guesses to settle in its working state.
.nodeset v(xbias.pgate)={vdd-1.2} v(xbias.ngate)=0.72 v(xbias.xstart)=0.03
.nodeset v(pbias)={vdd-1.2} v(gbias)=0.15 v(nbias)=0.76 v(vcm)=0.35 v(xbias.vref)=0.71
.nodeset v(cp)=0.35 v(cn)=0.35 v(bbp)=0.35 v(bbn)=0.35 v(inp)=0.35 v(inn)=0.35
.nodeset v(outp)=0.35 v(outn)=0.35 v(xdut.sense)=0.35 v(xdut.refsource)=0.35 v(xdut.tail)=0.35
.nodeset v(xdut.vp)={vdd-0.95} v(xdut.gpp)={vdd-0.95} v(xdut.gpn)={vdd-0.95} v(xdut.eb)={vdd-1.0}
.nodeset v(xdut.shiftbias)={vdd-1.15} v(xdut.sensehi)=1.0 v(xdut.refhi)=1.0 v(xdut.sinkgate)=0.75
.nodeset v(xdut.gnp)=0.76 v(xdut.gnn)=0.76 v(xdut.nbl)=0.76
.nodeset v(xdut.fp1)=0.35 v(xdut.fp2)=0.35 v(xdut.fp3)=0.35 v(xdut.fn1)=0.35 v(xdut.fn2)=0.35 v(xdut.fn3)=0.35
.options gminsteps=0 srcsteps=0 itl1=500

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------

* Output noise over the gain from the amplifier's own input, codes 0, 4
* and 7. The spectrum plot is the one before the integrated noise.
.control
optran 1 0 0 0 1u 0
op
let vsup  = v(vdd)
set supply = "$&vsup"
option gminsteps=10 srcsteps=10
foreach code 0 4 7
  let c     = $code
  let bit2  = floor(c / 4)
  let bit1  = floor(c / 2) - 2 * bit2
  let bit0  = c - 2 * floor(c / 2)
  let level = bit0 * $supply
  alter vt0 = $&level
  let level = bit1 * $supply
  alter vt1 = $&level
  let level = bit2 * $supply
  alter vt2 = $&level
  op
  ac lin 3 4.796meg 4.996meg
  let gain  = mag(v(outp, outn) / v(inp, inn))
  meas ac gain_at find gain at=4.896meg
  set gain_value = "$&gain_at"
  noise v(outp, outn) vsp lin 3 4.796meg 4.996meg
  setplot previous
  let density = onoise_spectrum[1] / $gain_value * 1e9
  echo "noise_code{$code}_nv = $&density"
  setplot const
  destroy all
end
.endc

.end
