* ==========================================================================
* bias_wake.sp -- bias and gm-cell settling after power-down
* ==========================================================================

* ---- supply and power-down controls ----
* PD falls at 1 us and FS 1.63 us later, about 512 fs cycles.
.param tpd=1u tfs=2.63u tedge=2n
vdd     vdd 0 {vdd}
vpd     pd  0 dc 0     pwl(0 {vdd} {tpd} {vdd} {tpd+tedge} 0)
vpdb    pdb 0 dc {vdd} pwl(0 0 {tpd} 0 {tpd+tedge} {vdd})
vfs     fs  0 dc 0     pwl(0 {vdd} {tfs} {vdd} {tfs+tedge} 0)
vfsb    fsb 0 dc {vdd} pwl(0 0 {tfs} 0 {tfs+tedge} {vdd})

* ---- baseband stand-in ----
* The BBLNA inputs and outputs leave VSS for 0.35 V with a 0.25 us time
* constant from 0.1 us after PD falls, and the outputs drive the gm-cells
* through 1.25 kohm.
bbb     bb 0 v = time > {tpd+0.1u} ? 0.35 * (1 - exp(-(time - {tpd+0.1u}) / 0.25u)) : 0

* ---- blocks ----
xbias   pbias gbias nbias vcm pd pdb fs fsb vdd 0 bias
rd0p    bb d0p 1.25k
rd0n    bb d0n 1.25k
rd1p    bb d1p 1.25k
rd1n    bb d1n 1.25k
rd2p    bb d2p 1.25k
rd2n    bb d2n 1.25k
rd3p    bb d3p 1.25k
rd3n    bb d3n 1.25k
xgi0    d0p d0n ip in pbias gbias pd pdb fs fsb vdd 0 gm_w100
xgi1    d1n d1p ip in pbias gbias pd pdb fs fsb vdd 0 gm_w071
xgi3    d3p d3n ip in pbias gbias pd pdb fs fsb vdd 0 gm_w071
xgq2    d2p d2n qp qn pbias gbias pd pdb fs fsb vdd 0 gm_w100
xgq1    d1n d1p qp qn pbias gbias pd pdb fs fsb vdd 0 gm_w071
xgq3    d3n d3p qp qn pbias gbias pd pdb fs fsb vdd 0 gm_w071
xload   ip in qp qn vdd 0 iq_load

* ---- NBIAS load of four BBLNAs ----
* Each BBLNA NMOS gate couples 3 pF from its input and reaches NBIAS
* through 1290 um of poly, bypassed while FS is high.
.subckt nbias_load NBIAS IN FS VSS
xr   gate NBIAS VSS   sky130_fd_pr__res_high_po w=0.35 l=1290
xsw  gate FS NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xc   IN   gate        sky130_fd_pr__cap_mim_m3_1 w=39 l=39
.ends nbias_load
xnl0    nbias bb fs 0 nbias_load
xnl1    nbias bb fs 0 nbias_load
xnl2    nbias bb fs 0 nbias_load
xnl3    nbias bb fs 0 nbias_load
xnl4    nbias bb fs 0 nbias_load
xnl5    nbias bb fs 0 nbias_load
xnl6    nbias bb fs 0 nbias_load
xnl7    nbias bb fs 0 nbias_load

* ---- operating point ----
.save v(xbias.pgate) v(xbias.ngate) v(xbias.xstart) v(xbias.vref) v(nbias) v(pbias) v(gbias) v(vcm) v(xgi0.tail) v(xgi0.gate_p) v(xgi0.gate_n) v(xgi1.tail) v(xgi1.gate_p) v(xgi1.gate_n) v(xgi3.tail) v(xgi3.gate_p) v(xgi3.gate_n) v(xgq2.tail) v(xgq2.gate_p) v(xgq2.gate_n) v(xgq1.tail) v(xgq1.gate_p) v(xgq1.gate_n) v(xgq3.tail) v(xgq3.gate_p) v(xgq3.gate_n) v(ip) v(in) v(qp) v(qn) v(xnl0.gate) v(pd) v(fs)
.nodeset v(xbias.pgate)={vdd-1.2} v(xbias.ngate)=0.72 v(xbias.xstart)=0.03
.nodeset v(pbias)={vdd-1.2} v(gbias)=0.15 v(nbias)=0.76 v(vcm)=0.35 v(xbias.vref)=0.71
.nodeset v(ip)=0.3 v(in)=0.3 v(qp)=0.3 v(qn)=0.3
.nodeset v(xgi0.tail)=1.2 v(xgi1.tail)=1.2 v(xgi3.tail)=1.2
.nodeset v(xgq2.tail)=1.2 v(xgq1.tail)=1.2 v(xgq3.tail)=1.2

.control
* direct iteration, then gmin and source stepping, never a transient op
optran 1 1 1 0 1u 0

* final state from the DC values, PD and FS low
op
let f_pgate = v(xbias.pgate)
set f_pgate = "$&f_pgate"
let f_ngate = v(xbias.ngate)
set f_ngate = "$&f_ngate"
let f_xstart = v(xbias.xstart)
set f_xstart = "$&f_xstart"
let f_vref = v(xbias.vref)
set f_vref = "$&f_vref"
let f_nbias = v(nbias)
set f_nbias = "$&f_nbias"
let f_pbias = v(pbias)
set f_pbias = "$&f_pbias"
let f_gbias = v(gbias)
set f_gbias = "$&f_gbias"
let f_vcm = v(vcm)
set f_vcm = "$&f_vcm"
let f_gi0_tail = v(xgi0.tail)
set f_gi0_tail = "$&f_gi0_tail"
let f_gi0_gate_p = v(xgi0.gate_p)
set f_gi0_gate_p = "$&f_gi0_gate_p"
let f_gi0_gate_n = v(xgi0.gate_n)
set f_gi0_gate_n = "$&f_gi0_gate_n"
let f_gi1_tail = v(xgi1.tail)
set f_gi1_tail = "$&f_gi1_tail"
let f_gi1_gate_p = v(xgi1.gate_p)
set f_gi1_gate_p = "$&f_gi1_gate_p"
let f_gi1_gate_n = v(xgi1.gate_n)
set f_gi1_gate_n = "$&f_gi1_gate_n"
let f_gi3_tail = v(xgi3.tail)
set f_gi3_tail = "$&f_gi3_tail"
let f_gi3_gate_p = v(xgi3.gate_p)
set f_gi3_gate_p = "$&f_gi3_gate_p"
let f_gi3_gate_n = v(xgi3.gate_n)
set f_gi3_gate_n = "$&f_gi3_gate_n"
let f_gq2_tail = v(xgq2.tail)
set f_gq2_tail = "$&f_gq2_tail"
let f_gq2_gate_p = v(xgq2.gate_p)
set f_gq2_gate_p = "$&f_gq2_gate_p"
let f_gq2_gate_n = v(xgq2.gate_n)
set f_gq2_gate_n = "$&f_gq2_gate_n"
let f_gq1_tail = v(xgq1.tail)
set f_gq1_tail = "$&f_gq1_tail"
let f_gq1_gate_p = v(xgq1.gate_p)
set f_gq1_gate_p = "$&f_gq1_gate_p"
let f_gq1_gate_n = v(xgq1.gate_n)
set f_gq1_gate_n = "$&f_gq1_gate_n"
let f_gq3_tail = v(xgq3.tail)
set f_gq3_tail = "$&f_gq3_tail"
let f_gq3_gate_p = v(xgq3.gate_p)
set f_gq3_gate_p = "$&f_gq3_gate_p"
let f_gq3_gate_n = v(xgq3.gate_n)
set f_gq3_gate_n = "$&f_gq3_gate_n"
let f_ip = v(ip)
set f_ip = "$&f_ip"
let f_in = v(in)
set f_in = "$&f_in"
let f_qp = v(qp)
set f_qp = "$&f_qp"
let f_qn = v(qn)
set f_qn = "$&f_qn"
let f_nbias_load = v(xnl0.gate)
set f_nbias_load = "$&f_nbias_load"

* wake-up from power-down
* Each node's settling time is the last time its error crosses 20 mV.
* The hold error is read just before FS falls and the release error
* is the largest error after it.
tran 2n 10u 0 5n
let settle_max = 0
let hold_max = 0
let release_max = 0

let e_pgate = abs(v(xbias.pgate) - $f_pgate)
meas tran t_pgate when e_pgate=0.02 cross=last
meas tran h_pgate find e_pgate at=2.62u
meas tran r_pgate max e_pgate from=2.632u to=10u
if e_pgate[length(e_pgate) - 1] > 0.02
  echo "error: pgate ends outside 20 mV of its DC"
  quit 1
end
let settle_pgate_us = (t_pgate - 1u) * 1e6
print settle_pgate_us
if settle_pgate_us > settle_max
  let settle_max = settle_pgate_us
end
if h_pgate > hold_max
  let hold_max = h_pgate
end
if r_pgate > release_max
  let release_max = r_pgate
end

let e_ngate = abs(v(xbias.ngate) - $f_ngate)
meas tran t_ngate when e_ngate=0.02 cross=last
meas tran h_ngate find e_ngate at=2.62u
meas tran r_ngate max e_ngate from=2.632u to=10u
if e_ngate[length(e_ngate) - 1] > 0.02
  echo "error: ngate ends outside 20 mV of its DC"
  quit 1
end
let settle_ngate_us = (t_ngate - 1u) * 1e6
print settle_ngate_us
if settle_ngate_us > settle_max
  let settle_max = settle_ngate_us
end
if h_ngate > hold_max
  let hold_max = h_ngate
end
if r_ngate > release_max
  let release_max = r_ngate
end

let e_xstart = abs(v(xbias.xstart) - $f_xstart)
meas tran t_xstart when e_xstart=0.02 cross=last
meas tran h_xstart find e_xstart at=2.62u
meas tran r_xstart max e_xstart from=2.632u to=10u
if e_xstart[length(e_xstart) - 1] > 0.02
  echo "error: xstart ends outside 20 mV of its DC"
  quit 1
end
let settle_xstart_us = (t_xstart - 1u) * 1e6
print settle_xstart_us
if settle_xstart_us > settle_max
  let settle_max = settle_xstart_us
end
if h_xstart > hold_max
  let hold_max = h_xstart
end
if r_xstart > release_max
  let release_max = r_xstart
end

let e_vref = abs(v(xbias.vref) - $f_vref)
meas tran t_vref when e_vref=0.02 cross=last
meas tran h_vref find e_vref at=2.62u
meas tran r_vref max e_vref from=2.632u to=10u
if e_vref[length(e_vref) - 1] > 0.02
  echo "error: vref ends outside 20 mV of its DC"
  quit 1
end
let settle_vref_us = (t_vref - 1u) * 1e6
print settle_vref_us
if settle_vref_us > settle_max
  let settle_max = settle_vref_us
end
if h_vref > hold_max
  let hold_max = h_vref
end
if r_vref > release_max
  let release_max = r_vref
end

let e_nbias = abs(v(nbias) - $f_nbias)
meas tran t_nbias when e_nbias=0.02 cross=last
meas tran h_nbias find e_nbias at=2.62u
meas tran r_nbias max e_nbias from=2.632u to=10u
if e_nbias[length(e_nbias) - 1] > 0.02
  echo "error: nbias ends outside 20 mV of its DC"
  quit 1
end
let settle_nbias_us = (t_nbias - 1u) * 1e6
print settle_nbias_us
if settle_nbias_us > settle_max
  let settle_max = settle_nbias_us
end
if h_nbias > hold_max
  let hold_max = h_nbias
end
if r_nbias > release_max
  let release_max = r_nbias
end

let e_pbias = abs(v(pbias) - $f_pbias)
meas tran t_pbias when e_pbias=0.02 cross=last
meas tran h_pbias find e_pbias at=2.62u
meas tran r_pbias max e_pbias from=2.632u to=10u
if e_pbias[length(e_pbias) - 1] > 0.02
  echo "error: pbias ends outside 20 mV of its DC"
  quit 1
end
let settle_pbias_us = (t_pbias - 1u) * 1e6
print settle_pbias_us
if settle_pbias_us > settle_max
  let settle_max = settle_pbias_us
end
if h_pbias > hold_max
  let hold_max = h_pbias
end
if r_pbias > release_max
  let release_max = r_pbias
end

let e_gbias = abs(v(gbias) - $f_gbias)
meas tran t_gbias when e_gbias=0.02 cross=last
meas tran h_gbias find e_gbias at=2.62u
meas tran r_gbias max e_gbias from=2.632u to=10u
if e_gbias[length(e_gbias) - 1] > 0.02
  echo "error: gbias ends outside 20 mV of its DC"
  quit 1
end
let settle_gbias_us = (t_gbias - 1u) * 1e6
print settle_gbias_us
if settle_gbias_us > settle_max
  let settle_max = settle_gbias_us
end
if h_gbias > hold_max
  let hold_max = h_gbias
end
if r_gbias > release_max
  let release_max = r_gbias
end

let e_vcm = abs(v(vcm) - $f_vcm)
meas tran t_vcm when e_vcm=0.02 cross=last
meas tran h_vcm find e_vcm at=2.62u
meas tran r_vcm max e_vcm from=2.632u to=10u
if e_vcm[length(e_vcm) - 1] > 0.02
  echo "error: vcm ends outside 20 mV of its DC"
  quit 1
end
let settle_vcm_us = (t_vcm - 1u) * 1e6
print settle_vcm_us
if settle_vcm_us > settle_max
  let settle_max = settle_vcm_us
end
if h_vcm > hold_max
  let hold_max = h_vcm
end
if r_vcm > release_max
  let release_max = r_vcm
end

let e_gi0_tail = abs(v(xgi0.tail) - $f_gi0_tail)
meas tran t_gi0_tail when e_gi0_tail=0.02 cross=last
meas tran h_gi0_tail find e_gi0_tail at=2.62u
meas tran r_gi0_tail max e_gi0_tail from=2.632u to=10u
if e_gi0_tail[length(e_gi0_tail) - 1] > 0.02
  echo "error: gi0_tail ends outside 20 mV of its DC"
  quit 1
end
let settle_gi0_tail_us = (t_gi0_tail - 1u) * 1e6
print settle_gi0_tail_us
if settle_gi0_tail_us > settle_max
  let settle_max = settle_gi0_tail_us
end
if h_gi0_tail > hold_max
  let hold_max = h_gi0_tail
end
if r_gi0_tail > release_max
  let release_max = r_gi0_tail
end

let e_gi0_gate_p = abs(v(xgi0.gate_p) - $f_gi0_gate_p)
meas tran t_gi0_gate_p when e_gi0_gate_p=0.02 cross=last
meas tran h_gi0_gate_p find e_gi0_gate_p at=2.62u
meas tran r_gi0_gate_p max e_gi0_gate_p from=2.632u to=10u
if e_gi0_gate_p[length(e_gi0_gate_p) - 1] > 0.02
  echo "error: gi0_gate_p ends outside 20 mV of its DC"
  quit 1
end
let settle_gi0_gate_p_us = (t_gi0_gate_p - 1u) * 1e6
print settle_gi0_gate_p_us
if settle_gi0_gate_p_us > settle_max
  let settle_max = settle_gi0_gate_p_us
end
if h_gi0_gate_p > hold_max
  let hold_max = h_gi0_gate_p
end
if r_gi0_gate_p > release_max
  let release_max = r_gi0_gate_p
end

let e_gi0_gate_n = abs(v(xgi0.gate_n) - $f_gi0_gate_n)
meas tran t_gi0_gate_n when e_gi0_gate_n=0.02 cross=last
meas tran h_gi0_gate_n find e_gi0_gate_n at=2.62u
meas tran r_gi0_gate_n max e_gi0_gate_n from=2.632u to=10u
if e_gi0_gate_n[length(e_gi0_gate_n) - 1] > 0.02
  echo "error: gi0_gate_n ends outside 20 mV of its DC"
  quit 1
end
let settle_gi0_gate_n_us = (t_gi0_gate_n - 1u) * 1e6
print settle_gi0_gate_n_us
if settle_gi0_gate_n_us > settle_max
  let settle_max = settle_gi0_gate_n_us
end
if h_gi0_gate_n > hold_max
  let hold_max = h_gi0_gate_n
end
if r_gi0_gate_n > release_max
  let release_max = r_gi0_gate_n
end

let e_gi1_tail = abs(v(xgi1.tail) - $f_gi1_tail)
meas tran t_gi1_tail when e_gi1_tail=0.02 cross=last
meas tran h_gi1_tail find e_gi1_tail at=2.62u
meas tran r_gi1_tail max e_gi1_tail from=2.632u to=10u
if e_gi1_tail[length(e_gi1_tail) - 1] > 0.02
  echo "error: gi1_tail ends outside 20 mV of its DC"
  quit 1
end
let settle_gi1_tail_us = (t_gi1_tail - 1u) * 1e6
print settle_gi1_tail_us
if settle_gi1_tail_us > settle_max
  let settle_max = settle_gi1_tail_us
end
if h_gi1_tail > hold_max
  let hold_max = h_gi1_tail
end
if r_gi1_tail > release_max
  let release_max = r_gi1_tail
end

let e_gi1_gate_p = abs(v(xgi1.gate_p) - $f_gi1_gate_p)
meas tran t_gi1_gate_p when e_gi1_gate_p=0.02 cross=last
meas tran h_gi1_gate_p find e_gi1_gate_p at=2.62u
meas tran r_gi1_gate_p max e_gi1_gate_p from=2.632u to=10u
if e_gi1_gate_p[length(e_gi1_gate_p) - 1] > 0.02
  echo "error: gi1_gate_p ends outside 20 mV of its DC"
  quit 1
end
let settle_gi1_gate_p_us = (t_gi1_gate_p - 1u) * 1e6
print settle_gi1_gate_p_us
if settle_gi1_gate_p_us > settle_max
  let settle_max = settle_gi1_gate_p_us
end
if h_gi1_gate_p > hold_max
  let hold_max = h_gi1_gate_p
end
if r_gi1_gate_p > release_max
  let release_max = r_gi1_gate_p
end

let e_gi1_gate_n = abs(v(xgi1.gate_n) - $f_gi1_gate_n)
meas tran t_gi1_gate_n when e_gi1_gate_n=0.02 cross=last
meas tran h_gi1_gate_n find e_gi1_gate_n at=2.62u
meas tran r_gi1_gate_n max e_gi1_gate_n from=2.632u to=10u
if e_gi1_gate_n[length(e_gi1_gate_n) - 1] > 0.02
  echo "error: gi1_gate_n ends outside 20 mV of its DC"
  quit 1
end
let settle_gi1_gate_n_us = (t_gi1_gate_n - 1u) * 1e6
print settle_gi1_gate_n_us
if settle_gi1_gate_n_us > settle_max
  let settle_max = settle_gi1_gate_n_us
end
if h_gi1_gate_n > hold_max
  let hold_max = h_gi1_gate_n
end
if r_gi1_gate_n > release_max
  let release_max = r_gi1_gate_n
end

let e_gi3_tail = abs(v(xgi3.tail) - $f_gi3_tail)
meas tran t_gi3_tail when e_gi3_tail=0.02 cross=last
meas tran h_gi3_tail find e_gi3_tail at=2.62u
meas tran r_gi3_tail max e_gi3_tail from=2.632u to=10u
if e_gi3_tail[length(e_gi3_tail) - 1] > 0.02
  echo "error: gi3_tail ends outside 20 mV of its DC"
  quit 1
end
let settle_gi3_tail_us = (t_gi3_tail - 1u) * 1e6
print settle_gi3_tail_us
if settle_gi3_tail_us > settle_max
  let settle_max = settle_gi3_tail_us
end
if h_gi3_tail > hold_max
  let hold_max = h_gi3_tail
end
if r_gi3_tail > release_max
  let release_max = r_gi3_tail
end

let e_gi3_gate_p = abs(v(xgi3.gate_p) - $f_gi3_gate_p)
meas tran t_gi3_gate_p when e_gi3_gate_p=0.02 cross=last
meas tran h_gi3_gate_p find e_gi3_gate_p at=2.62u
meas tran r_gi3_gate_p max e_gi3_gate_p from=2.632u to=10u
if e_gi3_gate_p[length(e_gi3_gate_p) - 1] > 0.02
  echo "error: gi3_gate_p ends outside 20 mV of its DC"
  quit 1
end
let settle_gi3_gate_p_us = (t_gi3_gate_p - 1u) * 1e6
print settle_gi3_gate_p_us
if settle_gi3_gate_p_us > settle_max
  let settle_max = settle_gi3_gate_p_us
end
if h_gi3_gate_p > hold_max
  let hold_max = h_gi3_gate_p
end
if r_gi3_gate_p > release_max
  let release_max = r_gi3_gate_p
end

let e_gi3_gate_n = abs(v(xgi3.gate_n) - $f_gi3_gate_n)
meas tran t_gi3_gate_n when e_gi3_gate_n=0.02 cross=last
meas tran h_gi3_gate_n find e_gi3_gate_n at=2.62u
meas tran r_gi3_gate_n max e_gi3_gate_n from=2.632u to=10u
if e_gi3_gate_n[length(e_gi3_gate_n) - 1] > 0.02
  echo "error: gi3_gate_n ends outside 20 mV of its DC"
  quit 1
end
let settle_gi3_gate_n_us = (t_gi3_gate_n - 1u) * 1e6
print settle_gi3_gate_n_us
if settle_gi3_gate_n_us > settle_max
  let settle_max = settle_gi3_gate_n_us
end
if h_gi3_gate_n > hold_max
  let hold_max = h_gi3_gate_n
end
if r_gi3_gate_n > release_max
  let release_max = r_gi3_gate_n
end

let e_gq2_tail = abs(v(xgq2.tail) - $f_gq2_tail)
meas tran t_gq2_tail when e_gq2_tail=0.02 cross=last
meas tran h_gq2_tail find e_gq2_tail at=2.62u
meas tran r_gq2_tail max e_gq2_tail from=2.632u to=10u
if e_gq2_tail[length(e_gq2_tail) - 1] > 0.02
  echo "error: gq2_tail ends outside 20 mV of its DC"
  quit 1
end
let settle_gq2_tail_us = (t_gq2_tail - 1u) * 1e6
print settle_gq2_tail_us
if settle_gq2_tail_us > settle_max
  let settle_max = settle_gq2_tail_us
end
if h_gq2_tail > hold_max
  let hold_max = h_gq2_tail
end
if r_gq2_tail > release_max
  let release_max = r_gq2_tail
end

let e_gq2_gate_p = abs(v(xgq2.gate_p) - $f_gq2_gate_p)
meas tran t_gq2_gate_p when e_gq2_gate_p=0.02 cross=last
meas tran h_gq2_gate_p find e_gq2_gate_p at=2.62u
meas tran r_gq2_gate_p max e_gq2_gate_p from=2.632u to=10u
if e_gq2_gate_p[length(e_gq2_gate_p) - 1] > 0.02
  echo "error: gq2_gate_p ends outside 20 mV of its DC"
  quit 1
end
let settle_gq2_gate_p_us = (t_gq2_gate_p - 1u) * 1e6
print settle_gq2_gate_p_us
if settle_gq2_gate_p_us > settle_max
  let settle_max = settle_gq2_gate_p_us
end
if h_gq2_gate_p > hold_max
  let hold_max = h_gq2_gate_p
end
if r_gq2_gate_p > release_max
  let release_max = r_gq2_gate_p
end

let e_gq2_gate_n = abs(v(xgq2.gate_n) - $f_gq2_gate_n)
meas tran t_gq2_gate_n when e_gq2_gate_n=0.02 cross=last
meas tran h_gq2_gate_n find e_gq2_gate_n at=2.62u
meas tran r_gq2_gate_n max e_gq2_gate_n from=2.632u to=10u
if e_gq2_gate_n[length(e_gq2_gate_n) - 1] > 0.02
  echo "error: gq2_gate_n ends outside 20 mV of its DC"
  quit 1
end
let settle_gq2_gate_n_us = (t_gq2_gate_n - 1u) * 1e6
print settle_gq2_gate_n_us
if settle_gq2_gate_n_us > settle_max
  let settle_max = settle_gq2_gate_n_us
end
if h_gq2_gate_n > hold_max
  let hold_max = h_gq2_gate_n
end
if r_gq2_gate_n > release_max
  let release_max = r_gq2_gate_n
end

let e_gq1_tail = abs(v(xgq1.tail) - $f_gq1_tail)
meas tran t_gq1_tail when e_gq1_tail=0.02 cross=last
meas tran h_gq1_tail find e_gq1_tail at=2.62u
meas tran r_gq1_tail max e_gq1_tail from=2.632u to=10u
if e_gq1_tail[length(e_gq1_tail) - 1] > 0.02
  echo "error: gq1_tail ends outside 20 mV of its DC"
  quit 1
end
let settle_gq1_tail_us = (t_gq1_tail - 1u) * 1e6
print settle_gq1_tail_us
if settle_gq1_tail_us > settle_max
  let settle_max = settle_gq1_tail_us
end
if h_gq1_tail > hold_max
  let hold_max = h_gq1_tail
end
if r_gq1_tail > release_max
  let release_max = r_gq1_tail
end

let e_gq1_gate_p = abs(v(xgq1.gate_p) - $f_gq1_gate_p)
meas tran t_gq1_gate_p when e_gq1_gate_p=0.02 cross=last
meas tran h_gq1_gate_p find e_gq1_gate_p at=2.62u
meas tran r_gq1_gate_p max e_gq1_gate_p from=2.632u to=10u
if e_gq1_gate_p[length(e_gq1_gate_p) - 1] > 0.02
  echo "error: gq1_gate_p ends outside 20 mV of its DC"
  quit 1
end
let settle_gq1_gate_p_us = (t_gq1_gate_p - 1u) * 1e6
print settle_gq1_gate_p_us
if settle_gq1_gate_p_us > settle_max
  let settle_max = settle_gq1_gate_p_us
end
if h_gq1_gate_p > hold_max
  let hold_max = h_gq1_gate_p
end
if r_gq1_gate_p > release_max
  let release_max = r_gq1_gate_p
end

let e_gq1_gate_n = abs(v(xgq1.gate_n) - $f_gq1_gate_n)
meas tran t_gq1_gate_n when e_gq1_gate_n=0.02 cross=last
meas tran h_gq1_gate_n find e_gq1_gate_n at=2.62u
meas tran r_gq1_gate_n max e_gq1_gate_n from=2.632u to=10u
if e_gq1_gate_n[length(e_gq1_gate_n) - 1] > 0.02
  echo "error: gq1_gate_n ends outside 20 mV of its DC"
  quit 1
end
let settle_gq1_gate_n_us = (t_gq1_gate_n - 1u) * 1e6
print settle_gq1_gate_n_us
if settle_gq1_gate_n_us > settle_max
  let settle_max = settle_gq1_gate_n_us
end
if h_gq1_gate_n > hold_max
  let hold_max = h_gq1_gate_n
end
if r_gq1_gate_n > release_max
  let release_max = r_gq1_gate_n
end

let e_gq3_tail = abs(v(xgq3.tail) - $f_gq3_tail)
meas tran t_gq3_tail when e_gq3_tail=0.02 cross=last
meas tran h_gq3_tail find e_gq3_tail at=2.62u
meas tran r_gq3_tail max e_gq3_tail from=2.632u to=10u
if e_gq3_tail[length(e_gq3_tail) - 1] > 0.02
  echo "error: gq3_tail ends outside 20 mV of its DC"
  quit 1
end
let settle_gq3_tail_us = (t_gq3_tail - 1u) * 1e6
print settle_gq3_tail_us
if settle_gq3_tail_us > settle_max
  let settle_max = settle_gq3_tail_us
end
if h_gq3_tail > hold_max
  let hold_max = h_gq3_tail
end
if r_gq3_tail > release_max
  let release_max = r_gq3_tail
end

let e_gq3_gate_p = abs(v(xgq3.gate_p) - $f_gq3_gate_p)
meas tran t_gq3_gate_p when e_gq3_gate_p=0.02 cross=last
meas tran h_gq3_gate_p find e_gq3_gate_p at=2.62u
meas tran r_gq3_gate_p max e_gq3_gate_p from=2.632u to=10u
if e_gq3_gate_p[length(e_gq3_gate_p) - 1] > 0.02
  echo "error: gq3_gate_p ends outside 20 mV of its DC"
  quit 1
end
let settle_gq3_gate_p_us = (t_gq3_gate_p - 1u) * 1e6
print settle_gq3_gate_p_us
if settle_gq3_gate_p_us > settle_max
  let settle_max = settle_gq3_gate_p_us
end
if h_gq3_gate_p > hold_max
  let hold_max = h_gq3_gate_p
end
if r_gq3_gate_p > release_max
  let release_max = r_gq3_gate_p
end

let e_gq3_gate_n = abs(v(xgq3.gate_n) - $f_gq3_gate_n)
meas tran t_gq3_gate_n when e_gq3_gate_n=0.02 cross=last
meas tran h_gq3_gate_n find e_gq3_gate_n at=2.62u
meas tran r_gq3_gate_n max e_gq3_gate_n from=2.632u to=10u
if e_gq3_gate_n[length(e_gq3_gate_n) - 1] > 0.02
  echo "error: gq3_gate_n ends outside 20 mV of its DC"
  quit 1
end
let settle_gq3_gate_n_us = (t_gq3_gate_n - 1u) * 1e6
print settle_gq3_gate_n_us
if settle_gq3_gate_n_us > settle_max
  let settle_max = settle_gq3_gate_n_us
end
if h_gq3_gate_n > hold_max
  let hold_max = h_gq3_gate_n
end
if r_gq3_gate_n > release_max
  let release_max = r_gq3_gate_n
end

let e_ip = abs(v(ip) - $f_ip)
meas tran t_ip when e_ip=0.02 cross=last
meas tran h_ip find e_ip at=2.62u
meas tran r_ip max e_ip from=2.632u to=10u
if e_ip[length(e_ip) - 1] > 0.02
  echo "error: ip ends outside 20 mV of its DC"
  quit 1
end
let settle_ip_us = (t_ip - 1u) * 1e6
print settle_ip_us
if settle_ip_us > settle_max
  let settle_max = settle_ip_us
end
if h_ip > hold_max
  let hold_max = h_ip
end
if r_ip > release_max
  let release_max = r_ip
end

let e_in = abs(v(in) - $f_in)
meas tran t_in when e_in=0.02 cross=last
meas tran h_in find e_in at=2.62u
meas tran r_in max e_in from=2.632u to=10u
if e_in[length(e_in) - 1] > 0.02
  echo "error: in ends outside 20 mV of its DC"
  quit 1
end
let settle_in_us = (t_in - 1u) * 1e6
print settle_in_us
if settle_in_us > settle_max
  let settle_max = settle_in_us
end
if h_in > hold_max
  let hold_max = h_in
end
if r_in > release_max
  let release_max = r_in
end

let e_qp = abs(v(qp) - $f_qp)
meas tran t_qp when e_qp=0.02 cross=last
meas tran h_qp find e_qp at=2.62u
meas tran r_qp max e_qp from=2.632u to=10u
if e_qp[length(e_qp) - 1] > 0.02
  echo "error: qp ends outside 20 mV of its DC"
  quit 1
end
let settle_qp_us = (t_qp - 1u) * 1e6
print settle_qp_us
if settle_qp_us > settle_max
  let settle_max = settle_qp_us
end
if h_qp > hold_max
  let hold_max = h_qp
end
if r_qp > release_max
  let release_max = r_qp
end

let e_qn = abs(v(qn) - $f_qn)
meas tran t_qn when e_qn=0.02 cross=last
meas tran h_qn find e_qn at=2.62u
meas tran r_qn max e_qn from=2.632u to=10u
if e_qn[length(e_qn) - 1] > 0.02
  echo "error: qn ends outside 20 mV of its DC"
  quit 1
end
let settle_qn_us = (t_qn - 1u) * 1e6
print settle_qn_us
if settle_qn_us > settle_max
  let settle_max = settle_qn_us
end
if h_qn > hold_max
  let hold_max = h_qn
end
if r_qn > release_max
  let release_max = r_qn
end

let e_nbias_load = abs(v(xnl0.gate) - $f_nbias_load)
meas tran t_nbias_load when e_nbias_load=0.02 cross=last
meas tran h_nbias_load find e_nbias_load at=2.62u
meas tran r_nbias_load max e_nbias_load from=2.632u to=10u
if e_nbias_load[length(e_nbias_load) - 1] > 0.02
  echo "error: nbias_load ends outside 20 mV of its DC"
  quit 1
end
let settle_nbias_load_us = (t_nbias_load - 1u) * 1e6
print settle_nbias_load_us

let wake_settle_us = settle_max
let fs_hold_mv     = hold_max * 1e3
let fs_release_mv  = release_max * 1e3
print wake_settle_us fs_hold_mv fs_release_mv
.endc

.end
