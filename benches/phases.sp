* ==========================================================================
* phases.sp -- switch-gate phase gap, width and supply current
* ==========================================================================

* ---- supply ----
* Each block draws through its own 0 V source so that its current can be read
VDD      VDD       0         {vdd}
VICLK    VDD       vdd_clk   0
VICORE   VDD       vdd_core  0

* ---- 4fs clock from 50 ohm ----
* 797.87 ps period, 40 ps edges, 50 % duty at half supply
VCLKP    clkp_src  0   pulse(0 {vdd} 0 40p 40p 358.935p 797.87p)
VCLKN    clkn_src  0   pulse({vdd} 0 0 40p 40p 358.935p 797.87p)
RCLKP    clkp_src  CLKP  50
RCLKN    clkn_src  CLKN  50

* ---- power-down ----
* The run starts in power-down, whose operating point is unique: with PD
* low from the start the dividers' latches left ngspice no unique
* solution at ss_n40C_1v62, and only its transient fallback found one.
* PD falls after one clock period; the first switch-gate pulse follows
* within 6 ns (wake_start).
VPDI     pdi       0   dc {vdd} pulse({vdd} 0 797.87p 100p 100p 1 2)
VPDB     pdb       0   dc 0     pulse(0 {vdd} 797.87p 100p 100p 1 2)

* ---- blocks ----
Xclk     CLKP CLKN CK CKB W0 W1 W2 W3 W4 W5 W6 W7 fclk pdi pdb vdd_clk 0 clkgen
Xcore    CK CKB W0 W1 W2 W3 W4 W5 W6 W7 RFP RFN BB0 BB1 BB2 BB3 BB4 BB5 BB6
+        BB7 vdd_core 0 mixer_core

* ---- RF terminations ----
RRFP     RFP       rfp_cm    100
RRFN     RFN       rfn_cm    100
VRFP     rfp_cm    0         0.35
VRFN     rfn_cm    0         0.35

* ---- BBLNA input resistance ----
RBB0     BB0       bb_cm     450
RBB1     BB1       bb_cm     450
RBB2     BB2       bb_cm     450
RBB3     BB3       bb_cm     450
RBB4     BB4       bb_cm     450
RBB5     BB5       bb_cm     450
RBB6     BB6       bb_cm     450
RBB7     BB7       bb_cm     450
VBB      bb_cm     0         0.35

* ---- analysis ----
* Three fs periods (9.574 ns) restart and settle the ring, two more are
* measured
.save v(VDD) v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4)
+     v(xcore.g5) v(xcore.g6) v(xcore.g7) vdd#branch viclk#branch vicore#branch
* KLU and a 10 ps ceiling move the gap by less than 0.1 ps against the
* sparse solver at 5 ps, in half the time
.options klu
.tran 2p 16.5n 0 10p

.control
* gmin and source stepping allowed, no transient operating point
optran 1 1 1 0 1u 0
run

let half   = mean(v(VDD)) / 2
let start  = 9.57444e-9
let stop   = start + 6.38296e-9
let period = 3.19148e-9
let gap_ps   = 1e6
let width_ps = 0
let faults = 0

* ---- phase order, gap and width ----
* Phase k+1 must rise 300 to 500 ps after phase k, or the windowed
* measure fails and voids the run.
foreach k 0 1 2 3 4 5 6 7
  let following = ($k + 1) % 8
  set kn = "$&following"
  foreach n 1 2
    meas tran up$k$n when v(xcore.g$k)=$&half rise=$n from=$&start
    let lo = up$k$n + 200e-12
    let hi = up$k$n + 600e-12
    meas tran down$k$n when v(xcore.g$k)=$&half fall=1 from=$&lo to=$&hi
    let lo = up$k$n + 300e-12
    let hi = up$k$n + 500e-12
    meas tran next$k$n when v(xcore.g$kn)=$&half rise=1 from=$&lo to=$&hi
    let lo = up$k$n
    meas tran first$k$n when v(xcore.g$kn)=$&half rise=1 from=$&lo
    if first$k$n < next$k$n
      echo "phase $kn rises early after phase $k"
      let faults = faults + 1
    end
    let gap   = (next$k$n - down$k$n) * 1e12
    let width = (down$k$n - up$k$n) * 1e12
    if gap < gap_ps
      let gap_ps = gap
    end
    let width_ps = width_ps + width / 16
  end
end

* ---- one pulse per phase and fs period ----
set one = 1
foreach k 0 1 2 3 4 5 6 7
  let lo = down$k$one
  meas tran again$k when v(xcore.g$k)=$&half rise=1 from=$&lo
  if again$k < up$k$one + period - 50e-12
    echo "phase $k repeats within one fs period"
    let faults = faults + 1
  end
end

* A measure that cannot succeed turns a phase fault into a failed run
if faults > 0
  meas tran phase_order_fault when v(VDD)=-1 rise=1
end

* ---- supply current over two fs periods ----
meas tran idd_all   avg i(VDD)    from=$&start to=$&stop
meas tran idd_clock avg i(VICLK)  from=$&start to=$&stop
meas tran idd_mixer avg i(VICORE) from=$&start to=$&stop
let idd_ua        = -idd_all * 1e6
let idd_clkgen_ua = idd_clock * 1e6
let idd_core_ua   = idd_mixer * 1e6

print gap_ps width_ps idd_ua idd_clkgen_ua idd_core_ua
.endc

.end
