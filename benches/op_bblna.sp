* ==========================================================================
* op_bblna.sp -- BBLNA operating point, as in bblna_char
* ==========================================================================

* ---- supplies and references ----
VDD   vdd   0     {vdd}
XBIAS pbias gbias nbias vcm 0 vdd 0 vdd vdd 0 bias

* code 4
VT0   trim0 0     0
VT1   trim1 0     0
VT2   trim2 0     {vdd}

* ---- mixer side ----
* The mixer gives the baseband nodes no DC path, so the source is AC-coupled
CSP   0     cp    1u
CSN   0     cn    1u
RSP   cp    bbp   1.1k
RSN   cn    bbn   1.1k
XCHP  bbp   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN  bbn   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63
VIP   bbp   inp   0
VIN   bbn   inn   0

* ---- amplifier and load ----
XDUT  inp inn outp outn trim0 trim1 trim2 vcm nbias 0 vdd 0 vdd vdd 0 bblna
CLP   outp  0     0.35p
CLN   outn  0     0.35p

* ---- operating point ----
* Direct Newton iteration only, so the bias block needs these guesses
.nodeset v(xbias.pgate)={vdd-1.2} v(xbias.ngate)=0.72 v(xbias.xstart)=0.03
.nodeset v(pbias)={vdd-1.2} v(gbias)=0.15 v(nbias)=0.76 v(vcm)=0.35 v(xbias.vref)=0.71
.nodeset v(cp)=0.35 v(cn)=0.35 v(bbp)=0.35 v(bbn)=0.35 v(inp)=0.35 v(inn)=0.35
.nodeset v(outp)=0.35 v(outn)=0.35 v(xdut.sense)=0.35 v(xdut.refsource)=0.35 v(xdut.tail)=0.35
.nodeset v(xdut.vp)={vdd-0.95} v(xdut.gpp)={vdd-0.95} v(xdut.gpn)={vdd-0.95} v(xdut.eb)={vdd-1.0}
.nodeset v(xdut.shiftbias)={vdd-1.15} v(xdut.sensehi)=1.0 v(xdut.refhi)=1.0 v(xdut.sinkgate)=0.75
.nodeset v(xdut.gnp)=0.76 v(xdut.gnn)=0.76 v(xdut.nbl)=0.76
.nodeset v(xdut.fp1)=0.35 v(xdut.fp2)=0.35 v(xdut.fp3)=0.35 v(xdut.fn1)=0.35 v(xdut.fn2)=0.35 v(xdut.fn3)=0.35
.options gminsteps=0 srcsteps=0 itl1=500

.control
* direct iteration on, no gmin or source steps, no transient op
optran 1 0 0 0 1u 0
op
set width=400
show m : id vgs vds vth vdsat
let idd_ua = -i(vdd) * 1e6
print idd_ua
print v(outp) v(outn) v(vcm) v(nbias) v(xdut.vp) v(xdut.sense)
.endc

.end
