* ==========================================================================
* core_phases.sp -- mixer core phase gap from driven clock and windows
* ==========================================================================

* ---- supply ----
VDD      VDD       0         {vdd}
VICORE   VDD       vdd_core  0

* ---- 4fs clock ----
* 797.87 ps period, 40 ps edges, 50 % duty at half supply. The 100 ohm
* source stands in for the clock buffer's last stage; the first rising
* edge crosses half supply at 420 ps.
VCK      ck_src    0   pulse(0 {vdd} 400p 40p 40p 358.935p 797.87p)
VCKB     ckb_src   0   pulse({vdd} 0 400p 40p 40p 358.935p 797.87p)
RCK      ck_src    CK        100
RCKB     ckb_src   CKB       100

* ---- enable windows at fs ----
* Window k selects clock half k of the fs period, whose start crosses
* half supply at 420 ps + k x 398.935 ps. As the decoder drives them at
* tt, each opens 265 ps before its half and closes 120 ps after it,
* with 80 ps edges from a 300 ohm source.
VW0      w0_src    0   pulse(0 {vdd} 115p     80p 80p 703.935p 3191.48p)
VW1      w1_src    0   pulse(0 {vdd} 513.935p 80p 80p 703.935p 3191.48p)
VW2      w2_src    0   pulse(0 {vdd} 912.87p  80p 80p 703.935p 3191.48p)
VW3      w3_src    0   pulse(0 {vdd} 1311.81p 80p 80p 703.935p 3191.48p)
VW4      w4_src    0   pulse(0 {vdd} 1710.74p 80p 80p 703.935p 3191.48p)
VW5      w5_src    0   pulse(0 {vdd} 2109.68p 80p 80p 703.935p 3191.48p)
VW6      w6_src    0   pulse(0 {vdd} 2508.61p 80p 80p 703.935p 3191.48p)
VW7      w7_src    0   pulse(0 {vdd} 2907.55p 80p 80p 703.935p 3191.48p)
RW0      w0_src    W0        300
RW1      w1_src    W1        300
RW2      w2_src    W2        300
RW3      w3_src    W3        300
RW4      w4_src    W4        300
RW5      w5_src    W5        300
RW6      w6_src    W6        300
RW7      w7_src    W7        300

* ---- core ----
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
* Two fs periods (6.383 ns) settle, two more are measured
.save v(VDD) v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4)
+     v(xcore.g5) v(xcore.g6) v(xcore.g7) vicore#branch
* KLU gives the sparse solver's answer in about two thirds of the time
.options klu
.tran 2p 13.4n 0 5p

.control
run

let half   = mean(v(VDD)) / 2
let start  = 6.38296e-9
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
meas tran idd_mixer avg i(VICORE) from=$&start to=$&stop
let idd_core_ua = idd_mixer * 1e6

print gap_ps width_ps idd_core_ua
.endc

.end
