* ==========================================================================
* wake_start.sp -- switch phases and supply current around power-down
* ==========================================================================

* ---- supply ----
VDD      VDD       0         {vdd}
VIBLOCK  VDD       vdd_block 0

* ---- 4fs clock from 50 ohm ----
* 797.87 ps period, 40 ps edges, running from the start
VCLKP    clkp_src  0   dc 0     pulse(0 {vdd} 0 40p 40p 358.935p 797.87p)
VCLKN    clkn_src  0   dc {vdd} pulse({vdd} 0 0 40p 40p 358.935p 797.87p)
RCLKP    clkp_src  CLKP  50
RCLKN    clkn_src  CLKN  50

* ---- power-down pin ----
* PD falls after six clock periods, with a 100 ps edge
VPD      PD        0   dc {vdd} pulse({vdd} 0 4.78722n 100p 100p 1 2)

* ---- blocks ----
Xtimer   PD fclk pdi pdb fs fsb vdd_block 0 wake_timer
Xclk     CLKP CLKN CK CKB W0 W1 W2 W3 W4 W5 W6 W7 fclk pdi pdb vdd_block 0 clkgen
Xhdr     pdi vdd_block vdd_core 0 pd_header
Xcore    CK CKB W0 W1 W2 W3 W4 W5 W6 W7 RFP RFN BB0 BB1 BB2 BB3 BB4 BB5 BB6
+        BB7 vdd_core 0 mixer_core

* ---- control net loads ----
* Switch gates of the rest of the macro
CPDI     pdi       0         2p
CPDB     pdb       0         2p
CFS      fs        0         2p
CFSB     fsb       0         2p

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
.save v(VDD) v(PD) v(fclk) viblock#branch
+     v(xcore.g0) v(xcore.g1) v(xcore.g2) v(xcore.g3) v(xcore.g4)
+     v(xcore.g5) v(xcore.g6) v(xcore.g7)
.options klu

.control
* gmin and source stepping allowed, no transient operating point
optran 1 1 1 0 1u 0

* ---- power-down, clock parked at each level ----
op
if $sim_status > 0
  echo "error: no operating point with the clock low"
  quit 1
end
let pd_static_low_ua = i(VIBLOCK) * 1e6
print pd_static_low_ua
let vdd_v = v(VDD)
set vdd_s = "$&vdd_v"
alter vclkp dc = $vdd_s
alter vclkn dc = 0
op
if $sim_status > 0
  echo "error: no operating point with the clock high"
  quit 1
end
let pd_static_high_ua = i(VIBLOCK) * 1e6
print pd_static_high_ua
alter vclkp dc = 0
alter vclkn dc = $vdd_s

* ---- clock running through power-down and its end ----
* A 5 ps ceiling, half that of phases.sp
tran 2p 22n 0 5p
let half   = mean(v(VDD)) / 2
let period = 797.87e-12
let faults = 0

meas tran pd_fall when v(PD)=$&half fall=1
let pd_start = 2 * period
let pd_stop  = 5 * period
meas tran i_pd avg i(VIBLOCK) from=$&pd_start to=$&pd_stop
let pd_clock_current_ua = i_pd * 1e6

let pd_gate_max_v = -1
foreach k 0 1 2 3 4 5 6 7
  meas tran gate_max$k max v(xcore.g$k) from=0 to=$&pd_fall
  if gate_max$k > pd_gate_max_v
    let pd_gate_max_v = gate_max$k
  end
end

* ---- gate overlap ----
let high_count = v(xcore.g0) gt half
foreach k 1 2 3 4 5 6 7
  let high_count = high_count + (v(xcore.g$k) gt half)
end
if vecmax(high_count) > 1
  echo "two switch gates are high together"
  let faults = faults + 1
end

* ---- pulses after PD falls ----
* Each pulse of phase k is followed by the next rise of any phase. It
* must be phase k+1, and the gap runs from the fall of k to that rise.
let wake_phase_gap_ps = 1e6
let wake_first_pulse_ns = 1e6
let pulses = 0
let order_faults = 0
foreach k 0 1 2 3 4 5 6 7
  let following = ($k + 1) % 8
  let from = pd_fall
  foreach n 1 2 3 4 5 6 7 8 9 10
    let rise_t = -1
    meas tran rise_t when v(xcore.g$k)=$&half rise=1 from=$&from
    if rise_t < 0
      break
    end
    let pulses = pulses + 1
    if (rise_t - pd_fall) * 1e9 < wake_first_pulse_ns
      let wake_first_pulse_ns = (rise_t - pd_fall) * 1e9
    end
    let fall_t = -1
    meas tran fall_t when v(xcore.g$k)=$&half fall=1 from=$&rise_t
    if fall_t < 0
      break
    end
    let next_t = 1
    let next_k = -1
    let after = rise_t + 1e-12
    foreach j 0 1 2 3 4 5 6 7
      let up_t = -1
      meas tran up_t when v(xcore.g$j)=$&half rise=1 from=$&after
      if up_t > 0
        if up_t < next_t
          let next_t = up_t
          let next_k = $j
        end
      end
    end
    if next_k >= 0
      if next_k ne following
        echo "phase $&next_k follows phase $k at $&rise_t s"
        let order_faults = order_faults + 1
      end
      let gap = (next_t - fall_t) * 1e12
      if gap < wake_phase_gap_ps
        let wake_phase_gap_ps = gap
      end
    end
    let from = fall_t
  end
end
if pulses < 24
  echo "only $&pulses pulses after PD fell"
  let faults = faults + 1
end
let wake_phase_order = 1
if order_faults > 0
  let wake_phase_order = 0
end

* ---- FCLK restart ----
meas tran fclk_start when v(fclk)=$&half fall=1 from=$&pd_fall
let fclk_delay_ns = (fclk_start - pd_fall) * 1e9

print pd_clock_current_ua pd_gate_max_v
print wake_phase_gap_ps wake_phase_order wake_first_pulse_ns fclk_delay_ns

* A measure that cannot succeed turns a fault into a failed run
if faults > 0
  meas tran wake_fault when v(VDD)=-1 rise=1
end

.endc

.end
