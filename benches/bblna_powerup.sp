* ==========================================================================
* bblna_powerup.sp -- BBLNA and bias settling from a supply ramp
* ==========================================================================

* ---- supply ramp and code 4 ----
VDD   vdd   0     pwl(0 0 20u {vdd})
XBIAS pbias gbias nbias vcm 0 vdd 0 vdd vdd 0 bias
VT0   trim0 0     0
VT1   trim1 0     0
VT2   trim2 vdd   0

* ---- mixer side at DC ----
* The mixer gives the baseband nodes no DC path, so CH alone loads them
XCHP  bbp   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN  bbn   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63

* ---- amplifier and gm-cell load ----
XDUT  bbp bbn outp outn trim0 trim1 trim2 vcm nbias 0 vdd 0 vdd vdd 0 bblna
CLP   outp  0     0.35p
CLN   outn  0     0.35p

* ---- analysis ----
* Everything starts at zero, so the state reached is the one a power-up
* reaches, whatever other DC solutions the circuit has.
.options gminsteps=0 srcsteps=0
.control
tran 20n 400u 0 20n uic
meas tran outcm_end avg v(outp) from=380u to=400u
meas tran vcm_end   avg v(vcm)  from=380u to=400u
meas tran idd_end   avg i(VDD)  from=380u to=400u
let outcm_error_mv = (outcm_end - vcm_end) * 1e3
let idd_ua         = -idd_end * 1e6
print outcm_error_mv idd_ua
.endc

.end
