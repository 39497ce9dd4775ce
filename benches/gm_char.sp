* ==========================================================================
* gm_char.sp -- gm-cell gain, weight and bandwidth into the I load
* ==========================================================================

* ---- supply and bias ----
vdd     vdd 0 {vdd}
xbias   pbias gbias nbias vcm 0 vdd 0 vdd vdd 0 bias

* ---- baseband sources ----
* 0.35 V common mode behind 1.25 kohm, the BBLNA output resistance
vcm_in  cm_in 0 0.35
vdrv_p  drv_p 0 dc 0.35 ac  0.5
vdrv_n  drv_n 0 dc 0.35 ac -0.5

* ---- copy A, weight 1 driven ----
rsa0p   drv_p   a_d0p 1.25k
rsa0n   drv_n   a_d0n 1.25k
rsa1p   cm_in   a_d1p 1.25k
rsa1n   cm_in   a_d1n 1.25k
rsa3p   cm_in   a_d3p 1.25k
rsa3n   cm_in   a_d3n 1.25k
xa_d0   a_d0p a_d0n a_ip a_in pbias gbias 0 vdd 0 vdd vdd 0 gm_w100
xa_d1   a_d1p a_d1n a_in a_ip pbias gbias 0 vdd 0 vdd vdd 0 gm_w071
xa_d3   a_d3p a_d3n a_ip a_in pbias gbias 0 vdd 0 vdd vdd 0 gm_w071
xa_load a_ip a_in a_qp a_qn vdd 0 iq_load

* ---- copy B, weight 0.707 driven ----
rsb0p   cm_in   b_d0p 1.25k
rsb0n   cm_in   b_d0n 1.25k
rsb1p   cm_in   b_d1p 1.25k
rsb1n   cm_in   b_d1n 1.25k
rsb3p   drv_p   b_d3p 1.25k
rsb3n   drv_n   b_d3n 1.25k
xb_d0   b_d0p b_d0n b_ip b_in pbias gbias 0 vdd 0 vdd vdd 0 gm_w100
xb_d1   b_d1p b_d1n b_in b_ip pbias gbias 0 vdd 0 vdd vdd 0 gm_w071
xb_d3   b_d3p b_d3n b_ip b_in pbias gbias 0 vdd 0 vdd vdd 0 gm_w071
xb_load b_ip b_in b_qp b_qn vdd 0 iq_load

* ---- next stage ----
cla_ip  a_ip 0 0.5p
cla_in  a_in 0 0.5p
cla_qp  a_qp 0 0.5p
cla_qn  a_qn 0 0.5p
clb_ip  b_ip 0 0.5p
clb_in  b_in 0 0.5p
clb_qp  b_qp 0 0.5p
clb_qn  b_qn 0 0.5p

* ---- operating point ----
* Direct Newton iteration only, as in the startup bench, so these
* guesses are needed to converge at every corner.
.nodeset v(xbias.pgate)={vdd-1.2} v(xbias.ngate)=0.72 v(xbias.xstart)=0.03
.nodeset v(pbias)={vdd-1.2} v(gbias)=0.15 v(nbias)=0.76 v(vcm)=0.35 v(xbias.vref)=0.71
.nodeset v(a_ip)=0.3 v(a_in)=0.3 v(b_ip)=0.3 v(b_in)=0.3
.nodeset v(xa_d0.tail)=1.2 v(xa_d1.tail)=1.2 v(xa_d3.tail)=1.2
.nodeset v(xb_d0.tail)=1.2 v(xb_d1.tail)=1.2 v(xb_d3.tail)=1.2
.options gminsteps=0 srcsteps=0

.control
* direct iteration on, no gmin or source steps, no transient op
optran 1 0 0 0 1u 0
op
let outcm_v = (v(a_ip) + v(a_in)) / 2
let idd_ua  = -i(vdd) * 1e6
print outcm_v idd_ua
ac dec 100 1k 1g
let gain_a = mag(v(a_ip) - v(a_in))
let gain_b = mag(v(b_ip) - v(b_in))
meas ac g100 find gain_a at=4.896e6
meas ac g071 find gain_b at=4.896e6
let g_half = g100 / sqrt(2)
meas ac f_high when gain_a=g_half fall=last
let gain_w100_db = 20 * log10(g100)
let weight_ratio = g071 / g100
let bw_mhz       = f_high / 1e6
print gain_w100_db weight_ratio bw_mhz
.endc

.end
