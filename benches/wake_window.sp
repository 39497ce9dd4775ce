* ==========================================================================
* wake_window.sp -- fast-settle window and control edges of the wake timer
* ==========================================================================

* ---- supply ----
VDD      VDD       0         {vdd}

* ---- power-down pin ----
* PD falls at 4.787 ns with a 100 ps edge, as in wake_start
VPD      PD        0   dc {vdd} pulse({vdd} 0 4.78722n 100p 100p 1 2)

* ---- fs count ----
* FCLK is parked high in power-down. clkgen's first falling edge comes
* 1.8 to 2.9 ns after PD falls over the four corners (wake_start,
* fclk_delay_ns), so the source falls 2.4 ns after PD.
VFCLK    fclk      0   dc {vdd} pulse({vdd} 0 7.21222n 50p 50p 1.54574n 3.19148n)

* ---- timer ----
Xtimer   PD fclk pdi pdb fs fsb VDD 0 wake_timer

* ---- control net loads ----
* Switch gates of the rest of the macro
CPDI     pdi       0         2p
CPDB     pdb       0         2p
CFS      fs        0         2p
CFSB     fsb       0         2p

* ---- analysis ----
* The ripple counter needs the default tolerances. Looser ones let a
* false toggle through and shortened the window.
.save v(VDD) v(PD) v(pdi) v(pdb) v(fs) v(fsb)
.options klu
.tran 500p 1.75u 0 1n

.control
* gmin and source stepping allowed, no transient operating point
optran 1 1 1 0 1u 0
run

let half = mean(v(VDD)) / 2
let low  = mean(v(VDD)) * 0.1
let high = mean(v(VDD)) * 0.9

* ---- window ----
meas tran pd_fall when v(PD)=$&half fall=1
meas tran fs_fall when v(fs)=$&half fall=1
meas tran fsb_rise when v(fsb)=$&half rise=1
let fs_window_ns     = (fs_fall - pd_fall) * 1e9
let fs_window_cycles = fs_window_ns / 3.19148
let fs_skew_ps       = abs(fsb_rise - fs_fall) * 1e12

* ---- control edges into 2 pF, 10 to 90 % ----
meas tran pdi_edge trig v(pdi) val=$&high fall=1 targ v(pdi) val=$&low fall=1
meas tran pdb_edge trig v(pdb) val=$&low rise=1 targ v(pdb) val=$&high rise=1
meas tran fs_edge trig v(fs) val=$&high fall=1 targ v(fs) val=$&low fall=1
meas tran fsb_edge trig v(fsb) val=$&low rise=1 targ v(fsb) val=$&high rise=1
let control_edge_ns = vecmax(pdi_edge) * 1e9
foreach edge pdb_edge fs_edge fsb_edge
  if $edge * 1e9 > control_edge_ns
    let control_edge_ns = $edge * 1e9
  end
end

print fs_window_ns fs_window_cycles fs_skew_ps control_edge_ns
.endc

.end
