* ==========================================================================
* bblna_wake.sp -- BBLNA settling from power-down exit
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and controls
* --------------------------------------------------------------------------

* The bias block has no power-down of its own yet, so it runs throughout.
VDD   vdd   0     {vdd}
XBIAS pbias gbias nbias vcm 0 vdd 0 vdd vdd 0 bias

* code 7, the code the tester picks
VT0   trim0 0     {vdd}
VT1   trim1 0     {vdd}
VT2   trim2 0     {vdd}

* PD falls at 1 us and FS 1.63 us later. The DC values are the working
* state, which the operating point reads as each node's final value.
VPD   pd    0     dc 0      pwl(0 {vdd} 1u {vdd} 1.001u 0)
VPDB  pdb   0     dc {vdd} pwl(0 0 1u 0 1.001u {vdd})
VFS   fs    0     dc 0      pwl(0 {vdd} 2.63u {vdd} 2.631u 0)
VFSB  fsb   0     dc {vdd} pwl(0 0 2.63u 0 2.631u {vdd})

* --------------------------------------------------------------------------
* Amplifiers
* --------------------------------------------------------------------------

* The mixer side is open: each baseband node carries its hold capacitor
* alone, as when the switches are off.
XCHP0 in0p 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN0 in0n 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHP1 in1p 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN1 in1n 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHP2 in2p 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN2 in2n 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHP3 in3p 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN3 in3n 0 sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XBB0  in0p in0n out0p out0n trim0 trim1 trim2 vcm nbias pd pdb fs fsb vdd 0 bblna
CL0P  out0p 0 0.35p
CL0N  out0n 0 0.35p
XBB1  in1p in1n out1p out1n trim0 trim1 trim2 vcm nbias pd pdb fs fsb vdd 0 bblna
CL1P  out1p 0 0.35p
CL1N  out1n 0 0.35p
XBB2  in2p in2n out2p out2n trim0 trim1 trim2 vcm nbias pd pdb fs fsb vdd 0 bblna
CL2P  out2p 0 0.35p
CL2N  out2n 0 0.35p
XBB3  in3p in3n out3p out3n trim0 trim1 trim2 vcm nbias pd pdb fs fsb vdd 0 bblna
CL3P  out3p 0 0.35p
CL3N  out3n 0 0.35p

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------

.nodeset v(xbias.pgate)={vdd-1.2} v(xbias.ngate)=0.72 v(xbias.xstart)=0.03
.nodeset v(pbias)={vdd-1.2} v(gbias)=0.15 v(nbias)=0.76 v(vcm)=0.35 v(xbias.vref)=0.71
.options gminsteps=10 srcsteps=10 itl1=500

.control
optran 1 1 1 0 1u 0
op
set final = $curplot
let idd_on = -i(vdd) * 1e6
echo "idd_on_ua = $&idd_on"
tran 2n 8u 0 2n
meas tran idd_window avg i(vdd) from=2.2u to=2.6u
let window_ua = -idd_window * 1e6
echo "idd_window_ua = $&window_ua"

* last time each node was more than 20 mV from its working value
let worst = 0
set worst_node = none
foreach node
+ nbias vcm in0p in0n out0p out0n
+ xbb0.gnp xbb0.gnn xbb0.gpp xbb0.gpn xbb0.vp xbb0.nbl
+ xbb0.eb xbb0.tail xbb0.shiftbias xbb0.sensehi xbb0.refhi xbb0.sinkgate
+ xbb0.sense xbb0.refsource in1p in1n out1p out1n
+ xbb1.gnp xbb1.gnn xbb1.gpp xbb1.gpn xbb1.vp xbb1.nbl
+ xbb1.eb xbb1.tail xbb1.shiftbias xbb1.sensehi xbb1.refhi xbb1.sinkgate
+ xbb1.sense xbb1.refsource in2p in2n out2p out2n
+ xbb2.gnp xbb2.gnn xbb2.gpp xbb2.gpn xbb2.vp xbb2.nbl
+ xbb2.eb xbb2.tail xbb2.shiftbias xbb2.sensehi xbb2.refhi xbb2.sinkgate
+ xbb2.sense xbb2.refsource in3p in3n out3p out3n
+ xbb3.gnp xbb3.gnn xbb3.gpp xbb3.gpn xbb3.vp xbb3.nbl
+ xbb3.eb xbb3.tail xbb3.shiftbias xbb3.sensehi xbb3.refhi xbb3.sinkgate
+ xbb3.sense xbb3.refsource
  let error = abs(v($node) - {$final}.v($node))
  let late  = (error gt 0.02) * time
  let last  = vecmax(late) - 1e-6
  if last > worst
    let worst = last
    set worst_node = $node
  end
end
let settle_us = worst * 1e6
echo "slowest node: $worst_node"
echo "wake_settle_us = $&settle_us"

* The same inside the window, before the switches open. The error pair's
* tail and eb are left out there, because the pair runs at five times its
* current in the window and they sit 0.1 V off until it closes.
let worst = 0
foreach node
+ nbias vcm in0p in0n out0p out0n
+ xbb0.gnp xbb0.gnn xbb0.gpp xbb0.gpn xbb0.vp xbb0.nbl
+ xbb0.shiftbias xbb0.sensehi xbb0.refhi xbb0.sinkgate xbb0.sense xbb0.refsource
+ in1p in1n out1p out1n xbb1.gnp xbb1.gnn
+ xbb1.gpp xbb1.gpn xbb1.vp xbb1.nbl xbb1.shiftbias xbb1.sensehi
+ xbb1.refhi xbb1.sinkgate xbb1.sense xbb1.refsource in2p in2n
+ out2p out2n xbb2.gnp xbb2.gnn xbb2.gpp xbb2.gpn
+ xbb2.vp xbb2.nbl xbb2.shiftbias xbb2.sensehi xbb2.refhi xbb2.sinkgate
+ xbb2.sense xbb2.refsource in3p in3n out3p out3n
+ xbb3.gnp xbb3.gnn xbb3.gpp xbb3.gpn xbb3.vp xbb3.nbl
+ xbb3.shiftbias xbb3.sensehi xbb3.refhi xbb3.sinkgate xbb3.sense xbb3.refsource
  let error = abs(v($node) - {$final}.v($node))
  let late  = (error gt 0.02) * (time lt 2.63e-6) * time
  let last  = vecmax(late) - 1e-6
  if last > worst
    let worst = last
  end
end
let window_us = worst * 1e6
echo "window_settle_us = $&window_us"

* the same after the fast-settle window, which shows what FS falling moves
let jump = 0
foreach node
+ nbias vcm in0p in0n out0p out0n
+ xbb0.gnp xbb0.gnn xbb0.gpp xbb0.gpn xbb0.vp xbb0.nbl
+ xbb0.eb xbb0.tail xbb0.shiftbias xbb0.sensehi xbb0.refhi xbb0.sinkgate
+ xbb0.sense xbb0.refsource in1p in1n out1p out1n
+ xbb1.gnp xbb1.gnn xbb1.gpp xbb1.gpn xbb1.vp xbb1.nbl
+ xbb1.eb xbb1.tail xbb1.shiftbias xbb1.sensehi xbb1.refhi xbb1.sinkgate
+ xbb1.sense xbb1.refsource in2p in2n out2p out2n
+ xbb2.gnp xbb2.gnn xbb2.gpp xbb2.gpn xbb2.vp xbb2.nbl
+ xbb2.eb xbb2.tail xbb2.shiftbias xbb2.sensehi xbb2.refhi xbb2.sinkgate
+ xbb2.sense xbb2.refsource in3p in3n out3p out3n
+ xbb3.gnp xbb3.gnn xbb3.gpp xbb3.gpn xbb3.vp xbb3.nbl
+ xbb3.eb xbb3.tail xbb3.shiftbias xbb3.sensehi xbb3.refhi xbb3.sinkgate
+ xbb3.sense xbb3.refsource
  let error = abs(v($node) - {$final}.v($node))
  let after = (time gt 2.7e-6) * error
  if vecmax(after) > jump
    let jump = vecmax(after)
  end
end
let jump_mv = jump * 1e3
echo "after_window_mv = $&jump_mv"
.endc

.end
