* ==========================================================================
* startup.sp -- bias start-up from a slow supply ramp
* ==========================================================================

* ---- supplies ----
vramp   vdd_ramp 0 pwl(0 0 1m {vdd})
vpin    vdd_pin  0 {vdd}
vsense  dsense   0 0.8

* ---- ramped and pinned copies ----
xramp   pb_r gb_r nb_r vcm_r 0 vdd_ramp 0 vdd_ramp vdd_ramp 0 bias
xpin    pb_p gb_p nb_p vcm_p 0 vdd_pin 0 vdd_pin vdd_pin 0 bias

* Working state for the pinned copy only. The ramped copy starts at
* 0 V supply, where the zero-current state is the only solution.
.nodeset v(xpin.pgate)={vdd-1.1} v(xpin.ngate)=0.72 v(xpin.xstart)=0.03

* ---- reference current sense ----
* Each NBIAS is mirrored into a 0.8 V test source, as a BBLNA device
* would mirror it, so the diode itself stays unloaded.
vmr     dsense   dr   0
vmp     dsense   dp   0
xmr     dr nb_r 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp     dp nb_p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- design current at this corner ----
* I = n VT ln(8) / Rs, with the core's Rs measured on a copy and
* n = 1.9 for the 8:1 pair in moderate inversion (10 uA at tt)
vrtest  rtest 0 1
xrtest  rtest 0 0 sky130_fd_pr__res_high_po w=1 l=30
bkelvin tkelvin 0 v = temper + 273.15

* ---- operating point ----
* Only direct Newton iteration is allowed. ngspice 45 would otherwise
* fall back to gmin stepping, source stepping and then a transient
* operating point, which can settle the pinned copy at zero current.
.options gminsteps=0 srcsteps=0

.tran 1u 1.2m

.control
* direct iteration on, no gmin or source steps, no transient op
optran 1 0 0 0 1u 0
run
let i_ramp   = i(vmr)[length(i(vmr)) - 1]
let i_pin    = i(vmp)[length(i(vmp)) - 1]
let r_core   = -1 / i(vrtest)[0]
let vt       = 1.380649e-23 * v(tkelvin)[0] / 1.602176634e-19
let i_design = 1.9 * vt * ln(8) / r_core
echo "pinned $&i_pin A, design $&i_design A, ramped $&i_ramp A"
if abs(i_pin / i_design - 1) > 0.2
  echo "error: pinned working state is not within 20 % of the design current"
  quit 1
end
let current_ratio = i_ramp / i_pin
print current_ratio
.endc

.end
