* ==========================================================================
* cm_hold.sp -- BBLNA output common mode against VCM, four amplifiers
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------

VDD   vdd   0     {vdd}
XBIAS pbias gbias nbias vcm 0 vdd 0 vdd vdd 0 bias

VT0   trim0 0     0
VT1   trim1 0     0
VT2   trim2 0     {vdd}

* --------------------------------------------------------------------------
* Amplifiers
* --------------------------------------------------------------------------

* Each input carries the core's hold capacitor and, as behind the mixer,
* no DC path, so every output sits where its own loop puts it.
XCHP0 in0p 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN0 in0n 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHP1 in1p 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN1 in1n 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHP2 in2p 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN2 in2n 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHP3 in3p 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN3 in3n 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XBB0  in0p in0n out0p out0n trim0 trim1 trim2 vcm nbias 0 vdd 0 vdd vdd 0 bblna
XBB1  in1p in1n out1p out1n trim0 trim1 trim2 vcm nbias 0 vdd 0 vdd vdd 0 bblna
XBB2  in2p in2n out2p out2n trim0 trim1 trim2 vcm nbias 0 vdd 0 vdd vdd 0 bblna
XBB3  in3p in3n out3p out3n trim0 trim1 trim2 vcm nbias 0 vdd 0 vdd vdd 0 bblna

* --------------------------------------------------------------------------
* Operating point
* --------------------------------------------------------------------------

.nodeset v(xbias.pgate)={vdd-1.2} v(xbias.ngate)=0.72 v(xbias.xstart)=0.03
.nodeset v(pbias)={vdd-1.2} v(gbias)=0.15 v(nbias)=0.76 v(vcm)=0.35 v(xbias.vref)=0.71
.nodeset v(in0p)=0.35 v(in0n)=0.35 v(out0p)=0.35 v(out0n)=0.35 v(xbb0.sense)=0.35 v(xbb0.refsource)=0.35
.nodeset v(xbb0.vp)={vdd-0.95} v(xbb0.gpp)={vdd-0.95} v(xbb0.gpn)={vdd-0.95} v(xbb0.eb)={vdd-1.0} v(xbb0.tail)=0.35
.nodeset v(xbb0.shiftbias)={vdd-1.15} v(xbb0.sensehi)=1.0 v(xbb0.refhi)=1.0 v(xbb0.sinkgate)=0.75
.nodeset v(xbb0.gnp)=0.76 v(xbb0.gnn)=0.76 v(xbb0.nbl)=0.76
.nodeset v(xbb0.fp1)=0.35 v(xbb0.fp2)=0.35 v(xbb0.fp3)=0.35 v(xbb0.fn1)=0.35 v(xbb0.fn2)=0.35 v(xbb0.fn3)=0.35
.nodeset v(in1p)=0.35 v(in1n)=0.35 v(out1p)=0.35 v(out1n)=0.35 v(xbb1.sense)=0.35 v(xbb1.refsource)=0.35
.nodeset v(xbb1.vp)={vdd-0.95} v(xbb1.gpp)={vdd-0.95} v(xbb1.gpn)={vdd-0.95} v(xbb1.eb)={vdd-1.0} v(xbb1.tail)=0.35
.nodeset v(xbb1.shiftbias)={vdd-1.15} v(xbb1.sensehi)=1.0 v(xbb1.refhi)=1.0 v(xbb1.sinkgate)=0.75
.nodeset v(xbb1.gnp)=0.76 v(xbb1.gnn)=0.76 v(xbb1.nbl)=0.76
.nodeset v(xbb1.fp1)=0.35 v(xbb1.fp2)=0.35 v(xbb1.fp3)=0.35 v(xbb1.fn1)=0.35 v(xbb1.fn2)=0.35 v(xbb1.fn3)=0.35
.nodeset v(in2p)=0.35 v(in2n)=0.35 v(out2p)=0.35 v(out2n)=0.35 v(xbb2.sense)=0.35 v(xbb2.refsource)=0.35
.nodeset v(xbb2.vp)={vdd-0.95} v(xbb2.gpp)={vdd-0.95} v(xbb2.gpn)={vdd-0.95} v(xbb2.eb)={vdd-1.0} v(xbb2.tail)=0.35
.nodeset v(xbb2.shiftbias)={vdd-1.15} v(xbb2.sensehi)=1.0 v(xbb2.refhi)=1.0 v(xbb2.sinkgate)=0.75
.nodeset v(xbb2.gnp)=0.76 v(xbb2.gnn)=0.76 v(xbb2.nbl)=0.76
.nodeset v(xbb2.fp1)=0.35 v(xbb2.fp2)=0.35 v(xbb2.fp3)=0.35 v(xbb2.fn1)=0.35 v(xbb2.fn2)=0.35 v(xbb2.fn3)=0.35
.nodeset v(in3p)=0.35 v(in3n)=0.35 v(out3p)=0.35 v(out3n)=0.35 v(xbb3.sense)=0.35 v(xbb3.refsource)=0.35
.nodeset v(xbb3.vp)={vdd-0.95} v(xbb3.gpp)={vdd-0.95} v(xbb3.gpn)={vdd-0.95} v(xbb3.eb)={vdd-1.0} v(xbb3.tail)=0.35
.nodeset v(xbb3.shiftbias)={vdd-1.15} v(xbb3.sensehi)=1.0 v(xbb3.refhi)=1.0 v(xbb3.sinkgate)=0.75
.nodeset v(xbb3.gnp)=0.76 v(xbb3.gnn)=0.76 v(xbb3.nbl)=0.76
.nodeset v(xbb3.fp1)=0.35 v(xbb3.fp2)=0.35 v(xbb3.fp3)=0.35 v(xbb3.fn1)=0.35 v(xbb3.fn2)=0.35 v(xbb3.fn3)=0.35
.options gminsteps=0 srcsteps=0 itl1=500

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------

.control
optran 1 0 0 0 1u 0
let hold  = 0
let cm_worst = 0
op
let vsup  = v(vdd)
set supply = "$&vsup"

* Gmin and source stepping are allowed after the first point, because the
* code changes alone defeat direct iteration. Each point must still find
* the bias block running.
option gminsteps=10 srcsteps=10
foreach code 0 1 2 3 4 5 6 7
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
  if v(nbias) < 0.5
    echo "code $code: bias block off"
    print bias_fault
  end
  let worst = 0
  foreach node out0p out0n out1p out1n out2p out2n out3p out3n
    let error = abs(v($node) - v(vcm)) * 1e3
    if error > worst
      let worst = error
    end
  end
  let cm = 0
  foreach path 0 1 2 3
    let error = abs((v(out{$path}p) + v(out{$path}n)) / 2 - v(vcm)) * 1e3
    if error > cm
      let cm = error
    end
  end
  echo "code $code: largest output offset $&worst mV, largest common-mode error $&cm mV"
  if worst > hold
    let hold = worst
  end
  if cm > cm_worst
    let cm_worst = cm
  end
  destroy $curplot
end

let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
echo "cm_hold_mv = $&hold"
echo "cm_error_mv = $&cm_worst"
.endc

.end
