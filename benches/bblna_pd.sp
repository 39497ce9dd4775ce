* ==========================================================================
* bblna_pd.sp -- BBLNA supply current and node states in power-down
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and controls
* --------------------------------------------------------------------------

* The bias block cuts its core in power-down, so NBIAS and VCM rest at VSS.
VDD   vdd   0     {vdd}
VNB   nbias 0     0
VCM   vcm   0     0

* code 7, the code the tester picks
VT0   trim0 0     {vdd}
VT1   trim1 0     {vdd}
VT2   trim2 0     {vdd}

* power-down, with the fast-settle window open as the wake timer holds it
VPD   pd    0     {vdd}
VPDB  pdb   0     0
VFS   fs    0     {vdd}
VFSB  fsb   0     0

* --------------------------------------------------------------------------
* Amplifier
* --------------------------------------------------------------------------

XCHP  inp   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN  inn   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XDUT  inp inn outp outn trim0 trim1 trim2 vcm nbias pd pdb fs fsb vdd 0 bblna
CLP   outp  0     0.35p
CLN   outn  0     0.35p

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------

* The point must converge by itself: gmin and source stepping are allowed,
* a transient operating point is not.
.options gminsteps=10 srcsteps=10 itl1=500

.control
optran 1 1 1 0 1u 0
op
let idd_na   = -i(vdd) * 1e9
let inb_na   = -i(vnb) * 1e9
let icm_na   = -i(vcm) * 1e9
echo "idd_pd_na = $&idd_na"
echo "inbias_pd_na = $&inb_na"
echo "ivcm_pd_na = $&icm_na"
print v(inp) v(inn) v(outp) v(outn) v(xdut.gnp) v(xdut.gnn) v(xdut.gpp) v(xdut.gpn)
print v(xdut.vp) v(xdut.nbl) v(xdut.eb) v(xdut.tail) v(xdut.shiftbias) v(xdut.sensehi) v(xdut.refhi)
print v(xdut.sinkgate) v(xdut.sense) v(xdut.refsource) v(xdut.settle) v(xdut.boostn) v(xdut.boostf) v(xdut.diodep)
.endc

.end
