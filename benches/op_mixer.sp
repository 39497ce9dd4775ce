* ==========================================================================
* op_mixer.sp -- mixer switches held on at a static clock state
* ==========================================================================

* ---- supply ----
VDD      VDD       0         {vdd}

* ---- static state: CK high, window 0 open, phase 0 on ----
VCK      ck_src    0         {vdd}
VCKB     ckb_src   0         0
VW0      w0_src    0         {vdd}
RCK      ck_src    CK        50
RCKB     ckb_src   CKB       50
RW0      w0_src    W0        50
RW1      W1        0         50
RW2      W2        0         50
RW3      W3        0         50
RW4      W4        0         50
RW5      W5        0         50
RW6      W6        0         50
RW7      W7        0         50

Xcore    CK CKB W0 W1 W2 W3 W4 W5 W6 W7 RFP RFN BB0 BB1 BB2 BB3 BB4 BB5 BB6
+        BB7 VDD 0 mixer_core

* ---- RF terminations ----
RRFP     RFP       rf_cm     100
RRFN     RFN       rf_cm     100
VRF      rf_cm     0         0.35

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

.control
op
set width=400
show m : id vgs vds vth vdsat
let idd_ua = -i(VDD) * 1e6
print idd_ua
.endc

.end
