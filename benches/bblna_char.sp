* ==========================================================================
* bblna_char.sp -- BBLNA gain, input resistance and bandwidth
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and references
* --------------------------------------------------------------------------

VDD   vdd   0     {vdd}
VCM   vcm   0     0.35
IREF  0     nbias 10u
XMB   nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code 4
.param bit0 = 0  bit1 = 0  bit2 = 1
VT0   trim0 0     {bit0 * vdd}
VT1   trim1 0     {bit1 * vdd}
VT2   trim2 0     {bit2 * vdd}

* --------------------------------------------------------------------------
* Mixer side
* --------------------------------------------------------------------------

* The source is AC-coupled because the mixer gives the baseband nodes no
* DC path of their own.
VSP   srcp  0     dc 0 ac  0.5
VSN   srcn  0     dc 0 ac -0.5
CSP   srcp  cp    1u
CSN   srcn  cn    1u
RSP   cp    bbp   1.1k
RSN   cn    bbn   1.1k
XCHP  bbp   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63
XCHN  bbn   0     sky130_fd_pr__cap_mim_m3_1 W=63 L=63

* input current probes
VIP   bbp   inp   0
VIN   bbn   inn   0

* --------------------------------------------------------------------------
* Amplifier and load
* --------------------------------------------------------------------------

XDUT  inp inn outp outn trim0 trim1 trim2 vcm nbias vdd 0 bblna

* gm-cell inputs and probes
CLP   outp  0     0.35p
CLN   outn  0     0.35p

* --------------------------------------------------------------------------
* Analyses
* --------------------------------------------------------------------------

.control
op
let outcm = (v(outp) + v(outn)) / 2
let idd   = -i(vdd) * 1e6
echo "outcm_v = $&outcm"
echo "idd_ua = $&idd"

ac dec 40 100 2g
let gain  = db(v(outp, outn) / v(inp, inn))
let zin   = v(inp, inn) / i(vip)
meas ac gain_db   find gain at=4.896meg
let rin   = real(zin)
meas ac rin_diff_ohm    find rin at=4.896meg
let rb    = rin_diff_ohm / 2
let edge  = gain_db - 3
meas ac f_high_hz when gain = edge fall = last
meas ac f_low_hz  when gain = edge rise = 1
let bw    = f_high_hz / 1e6
let lowf  = f_low_hz / 1e3
echo "gain_db = $&gain_db"
echo "rb_ohm = $&rb"
echo "bw_mhz = $&bw"
echo "fl_khz = $&lowf"

* code 0
alterparam bit2 = 0
reset
ac lin 3 4.8meg 5meg
let zin   = v(inp, inn) / i(vip)
let rin   = real(zin)
meas ac rin_diff_code0_ohm   find rin at=4.896meg
let rb0   = rin_diff_code0_ohm / 2
echo "rb_code0_ohm = $&rb0"

* code 7
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
reset
ac lin 3 4.8meg 5meg
let zin   = v(inp, inn) / i(vip)
let rin   = real(zin)
meas ac rin_diff_code7_ohm   find rin at=4.896meg
let rb7   = rin_diff_code7_ohm / 2
echo "rb_code7_ohm = $&rb7"
.endc

.end
