* ==========================================================================
* bias_pd.sp -- bias and gm-cell supply current in power-down
* ==========================================================================

* ---- supply and power-down controls ----
vdd     vdd 0 {vdd}
vpd     pd  0 {vdd}
vpdb    pdb 0 0
vfs     fs  0 {vdd}
vfsb    fsb 0 0

* ---- blocks ----
* The BBLNA outputs rest at VSS in power-down, here behind their
* 1.25 kohm output resistance.
vbb     bb 0 0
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

.control
* direct iteration, then gmin and source stepping, never a transient op
optran 1 1 1 0 1u 0
op
let pd_current_na = -(i(vdd) + i(vpd) + i(vfs)) * 1e9
print pd_current_na
print v(pbias) v(xbias.pgate) v(xbias.fgate) v(xbias.ngate) v(xbias.xstart) v(nbias) v(gbias) v(vcm) v(xbias.vref) v(xbias.vfast) v(xbias.nsrc)
print v(xgi0.tail) v(xgi1.tail) v(xgi0.gate_p) v(xgi1.gate_n) v(ip) v(in) v(qp) v(qn)
print i(vdd) i(vpd) i(vfs) i(vpdb) i(vfsb)
.endc

.end
