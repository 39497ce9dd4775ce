.. ===========================================================================
.. design_notes.rst -- sizing, design failures and attempt records
.. ===========================================================================

======================
wakefront design notes
======================

1. Sizing
=========

The balun ratio, switch resistance, BBLNA input resistance, conduction window,
edge rate and trim sensitivity were chosen together before any circuit was
drawn. The match follows R. V. Rena's thesis on sub-sampling mixer-first RF
front ends (2023), Chapter 3, Section 3.3, with two corrections from the
design review. Each baseband node is charged from both RF sides, so each side
sees 2RB, and each switch conducts for a window x·Ts shorter than Ts/8.

1.1 Match
---------

The mixer side was calculated by ``tools/match_fit.py``, a switched-RC
calculation of one RF side with ideal switches of 25 Ω, a window x = 0.11
centred in each eighth of Ts, CH = 8 pF and RB per node, driven from 100 Ω at
3fs + fs/64. Its fit, written to ``wakefront/match_table.json``, gives
Zin per side = Rsw + Zsh || (γ3·2RB) with γ3 = 0.147 and Zsh = 209 Ω, and a
reactance of about −22 Ω from CH at the baseband offset. The ideal N-path
coefficient 8·(x·sinc(3πx))² gives 0.067 at this window, about half the
calculated value, so the calculation and not the closed form is used.

The balun model (``wakefront/balun.py``) is a 1:2 pair of coupled coils with
a primary of 14 nH, coupling 0.95 between all windings, Q = 20 at 940 MHz and
0.45 pF of winding capacitance across the secondary. Its coil loss adds about
1 dB of loss and part of the port's real part, so the best match falls at
RB = 342 Ω (S11 below −35 dB in the calculation) and not at the 450 Ω of a
lossless balun. The window x and Rsw are the first two numbers to check
against transistors, because γ3 moves by about 20 % across x = 0.105 to 0.115.

The sizing is summarised below.

=====================================  ==============  ==========================================
Quantity                               Value           Reason
=====================================  ==============  ==========================================
Balun ratio                            1:2             100 Ω a side, so switches and BBLNA current
                                                       shrink by the impedance ratio
Rsw                                    25 Ω            a quarter of the 100 Ω side, about 24 µm at
                                                       L = 0.15 µm with 1.45 V of gate drive
Conduction window x                    0.11            365 ps pulse at VDD/2 with a 35 ps gap and
                                                       60 to 80 ps edges
CH                                     8 pF            node pole above 30 MHz with RB || R's/x
RB at code 4                           340 to 450 Ω    best match with and without balun loss
BBLNA gain                             13 dB           (Gm·RF − 1)·Ro/(RF + Ro) with Gm·R = 10
Trim sensitivity S                     0.5             RF = Ro, so RB = 2R/(1 + Gm·R)
RF(code)/RF(4)                         0.6 + 0.1 code  Zin per side moves −10.5 % and +7 %
gm-cell weight 1 gain                  3.5 dB          tail 40 µA a unit, 0.35 mW for six cells
=====================================  ==============  ==========================================

1.2 Gain
--------

With a matched port each RF side carries the port voltage, and the node
voltage follows Vbb = A·sinc(3πx)·2RB/(2RB + R's/x), where A is the EMF of a
side and R's = Rs + Rsw. At x = 0.11 and RB = 450 Ω this is 0.73 times the
port voltage, and each pair Dk carries twice that. The recombination gives
I = 2·Dk amplitude, so the mixer and recombination contribute 9.4 dB and the
BBLNA and weight-1 gm-cell must add 15.6 dB for 25 dB of conversion gain.
The limit of 18 dB leaves 7 dB for corners and for balun loss.

1.3 Power
---------

The power budget of the architecture holds with the 1:2 balun. Sixteen
switch gates of about 50 fF at fs with their drivers take 1.6 to 2 mW, the
BBLNAs take 1.9 mW at 134 µA for each of eight inverters with Gm/Id = 30,
and the total estimate is 6.3 mW against the 7 mW ceiling, so the 1:3 balun
is not needed.

1.4 Sizing against the first simulation
---------------------------------------

The first transistor runs moved four numbers of the sizing note. The
figures come from the block benches named in each row, on the schematic at
tt_027C_1v80.

===========================  ============  ===============  ======================================
Quantity                     Sized         Simulated        Run
===========================  ============  ===============  ======================================
Switch width for 25 Ω        24 µm         40 µm            DC check of one switch, gate at VDD,
                                                            source at 0.35 V (24 µm gave 42 Ω)
Switch gate charge           65 fF         about 23 fF      phases, idd of mixer_core: all 16
                                                            gates take about 0.38 mW
Conduction window x          0.11          0.110 (tt),      phases, time the gate is above 0.95 V
                                           0.097 to 0.113
Pulse width at VDD/2         365 ps        353 ps           phases width_ps
Trim sensitivity S           0.5           0.40             bblna_char rb_code0_ohm and
                                                            rb_code7_ohm against rb_ohm
RB at code 4                 340 to 450 Ω  457 Ω            bblna_char rb_ohm
clkgen supply                1.7 mW        2.30 mW          phases idd_clkgen_ua
===========================  ============  ===============  ======================================

S stayed below 0.5 because the BBLNA's effective Gm is about 3.4 mS and not
4 mS. The NMOS mirrors NBIAS at 5 µA per µm and reaches a gm/Id of only
about 12 there, so RF = Ro cannot give both RB near 450 Ω and 13 dB of gain.
Ro was raised to about 4 kΩ, which lowers S. The code still moves RB by
−15 % and +10 % at tt.

1.5 Trim reach and gain
-----------------------

The mixer's input impedance spreads over the corners more than the BBLNA
can follow. The switch resistance rises at the slow, low-supply corners,
where the pulse is also narrower, and falls at ff_n40C_1v98. The shunt term
Zsh compresses the translated resistance, so the real part at the antenna
port moves by only about 24 Ω for a unit change of ln RB. RB cannot fall
much below 1/Gm, and a low RF costs gain, because (Gm·RF − 1)·Ro/(RF + Ro)
vanishes as Gm·RF approaches 1. The CM-sense resistors are therefore 20 kΩ,
which raises Ro from 4 kΩ to 6.2 kΩ, and the inverters carry 170 µA, which
raises Gm from 3.4 mS to 4.3 mS. RF4 is 5.4 kΩ and the code sets
RF = RF4·(0.30 + 0.175·code), which gives S = 0.467 and an RB span of 0.67
to 1.24 times its code-4 value. The BBLNA gain is 21.5 dB at code 4 and
14 dB at code 0 at ss_085C_1v62, and the I and Q loads of 8.7 kΩ added
1.2 dB at every corner (section 1.8 gives the present gm stage). At the
slow corners the per-corner trim of that time picked code 0, and the real
part stays
at 61 to 71 Ω, because a lower RF would take the gain below 21 dB. More reach
needs more Gm or a lower switch resistance.

The trim model holds a reactance that follows RB (X0 + X1·RB), fitted by
``tools/match_fit.py``, because the port reactance grows with RB. With a
constant reactance the predicted S11 at code 0 was 1.4 to 4.7 dB pessimistic.
It is still 0.7 dB (ss_085C_1v62) to 3.7 dB (tt) pessimistic at code 0 and
up to 1.3 dB optimistic at code 7, because the reactance grows about three
times faster than the calculation says.

The tester run at codes 0, 4 and 7 gives the reach below, from the
``make trim_span`` run of 2026-12-21 on the cells of commit ad4aa53, with the
extracted core. Each entry is S11 and the port impedance.

==============  ====================  ====================  ====================  ======
Corner          Code 0                Code 4                Code 7                Picked
==============  ====================  ====================  ====================  ======
tt_027C_1v80    −21.3 dB, 45.3−6.7j   −20.1 dB, 51.2−10.0j  −17.9 dB, 55.1−12.5j  4
ss_n40C_1v62    −16.6 dB, 61.3−12.1j  −13.8 dB, 67.5−16.9j  −12.3 dB, 71.6−20.5j  0
ss_085C_1v62    −13.4 dB, 71.0−15.7j  −11.2 dB, 78.0−22.1j  −10.1 dB, 82.4−26.8j  0
ff_n40C_1v98    −14.1 dB, 34.0−4.4j   −16.8 dB, 38.9−6.5j   −18.3 dB, 42.2−8.1j   7
==============  ====================  ====================  ====================  ======

The same runs give a conversion gain at codes 0, 4 and 7 of 24.5, 34.1 and
36.7 dB at tt, 22.4, 32.0 and 34.8 dB at ss_085C_1v62, and 25.5, 35.3 and
37.8 dB at ff_n40C_1v98, so the code that centres the match at the slow
corners is also the one of least gain.

The code range spans the corner spread in the sense that the picked code
moves Zin towards 50 Ω at every corner, and the trim picks the interior code
4 at tt. At ss_085C_1v62 the −15 dB aim is missed by about 2 dB after trim,
because −15 dB would need RB of about 215 Ω there, below 1/Gm (about 260 Ω).

1.6 Common-mode loop
--------------------

The output common mode misses VCM by −19 mV to +34 mV, because the CMFB loop
gain is 13 to 22 dB (stability bench, every code, both mixer states, with the
bias block's own current). This is enough because the BBLNA outputs reach the
gm-cells through coupling capacitors, so the error reaches no later stage.
It moves the baseband common mode, and with it the switch overdrive, by at
most 34 mV. The positive error falls at ff_n40C_1v98, where the switches have
the most overdrive, and at the slow corners the error is negative, which adds
overdrive.

1.7 Operating points
--------------------

The operating point of every analog MOS at ss_n40C_1v62 and ff_n40C_1v98 is
generated into "wakefront operating points" by ``make op_table``, and the
headroom budget is checked there at ss_n40C_1v62. Every line holds. The on
switch has 0.425 V of gate drive above its threshold with body effect. The
least current-source drain voltage is 0.293 V (the BBLNA CMFB tail, XMET).
The BBLNA NMOS drain sits 0.243 V above its saturation voltage. The line with
least room is the gm-cell pair: with GBIAS at 0.117 V and its tail at the
budgeted 0.25 V, 1.253 V of source-gate voltage is available against the
1.087 V it uses. The table was generated on the cells before the gm-cells
were degenerated (section 1.8) and has not been generated again, and its
pair line does not take off the 70 mV that RS drops at ss_n40C_1v62.

Every device that is meant to be saturated and has less than 50 mV of margin
is one of three kinds, and none of them depends on that margin. The BBLNA
inverter PMOS (XMPP, XMPN) and their replica XMPD sit 38 to 39 mV below
threshold at ss_n40C_1v62 and 48 to 50 mV below at ff_n40C_1v98. They are
sized for gm/Id and run in moderate inversion by design, the replica and the
common-mode loop set their current, and Vds exceeds Vdsat by more than 1.2 V.
The eight-unit device of the constant-gm core (xcore_nk) sits 24 and 14 mV
below threshold, the moderate inversion that its ln(8) current equation
assumes, and keeps 0.29 V of Vds above Vdsat. The gm-cell input pairs have
42 mV of overdrive at ss_n40C_1v62 and 61 mV at ff_n40C_1v98. The tail fixes
their current, a low overdrive only raises gm/Id, and Vds exceeds Vdsat by
0.83 V. The CMFB sense, translation and error devices run at nA to a few µA
below threshold by design and keep at least 0.18 V of Vds above Vdsat.

1.8 Gain window
---------------

With the part trimmed once at test, code 7 is picked at every sign-off
corner and the chain gained 35.2 to 38.5 dB. The gm-cells now take 8 dB
out with source degeneration, because the match fixes the BBLNA gain and
the mixer's. Each side of the pair carries RS = 6.0 kΩ between the tail and
its source, and the cell gain is RL/(RS + 1/gm), about 0.68 at tt into
loads of 7.2 kΩ. The pair is 48 fingers (34 in gm_w071), so 1/gm is about
4.6 kΩ and RS sets most of the gain. gm_w071 scales the resistors by 24/17
with the contact head counted, so the weight stays a ratio of like parts.
gm_char gives a weight ratio of 0.70681 at tt and 0.7059 to 0.7079 over the
corners.

The table below gives the model bench at the four corners with the tester's
code (runs ``gain_4`` of ``signoff sim`` on the cells of this section).

==============  =========  =======  ==========  =======  ===========
Corner          Gain, dB   NF, dB   IIP3, dBm   S11, dB  Output CM, V
==============  =========  =======  ==========  =======  ===========
tt_027C_1v80    29.01      9.26     −15.3       −17.1    0.268
ss_n40C_1v62    28.25      9.81     −17.9       −12.4    0.201
ss_085C_1v62    27.17      9.91     −15.0       −10.2    0.288
ff_n40C_1v98    30.07      9.13     −16.0       −16.8    0.238
==============  =========  =======  ==========  =======  ===========

The attempts are listed below, each run on the model bench at the four
corners with the tester's code 7 on that attempt's cells (old noise
estimate of section 5.2's fixed termination). Gains and IIP3 are given at
tt, ss_n40C_1v62, ss_085C_1v62 and ff_n40C_1v98.

===========================================  =========================  =============================
Attempt                                      Gain, dB                   IIP3, dBm
===========================================  =========================  =============================
1  loads of 3.5 kΩ only                      29.6 / 28.7 / 27.6 / 30.9  −24.7 / −27.3 / −23.8 / −25.4
2  RS 7.7 kΩ, loads 8.7 kΩ, 24-finger pair   28.9 / 28.2 / 27.1 / 29.9  −13.5 / −15.5 / −13.3 / −14.7
3  48-finger pair, RS 6.5 kΩ, loads 7.2 kΩ   28.6 / 27.9 / 26.8 / 29.7  −14.9 / −17.4 / −14.5 / −15.6
4  48-finger pair, RS 6.0 kΩ, loads 7.2 kΩ   29.0 / 28.2 / 27.2 / 30.1  −15.3 / −17.9 / −15.0 / −16.0
===========================================  =========================  =============================

Attempt 2 reached a noise figure of 10.13 dB at ss_085C_1v62 and attempt 1
left the output common mode at 0.13 V, so attempt 4 is kept.

The noise figure sets how far the degeneration can go. The load's noise
referred to the gm-cell input is RL/A² and dominates, so at a fixed gain
the noise grows with RL and RS together while the IP3 grows with gm·RS.
At ss_n40C_1v62 the DC drop across RS is 70 mV and the tail keeps 0.38 V
of drain-source voltage against its 0.25 V budget. In 30 mismatch samples
at tt the fs rejection was at least 38.1 dB, the noise figure at most
9.53 dB and the gain 28.3 to 29.4 dB, all at code 7.

1.9 Trim at test
----------------

The tester trims each part once, at 27 °C and 1.8 V on its process and
passive corner, and the part keeps that code from −40 to 85 °C and 1.62 to
1.98 V. The trim applies the highest code whose predicted S11 at test is
−12 dB or lower, which leaves 3 dB for temperature, supply and mismatch
against the limit, and the least predicted S11 only where no code reaches
that level. Code 7 gives the most gain and the least noise, and the
prediction reaches −12 dB with it at every process corner, so every corner
runs at code 7. The earlier trim, re-run at each corner towards the least
S11, picked code 0 at the slow corners and at 1.62 V, where the gain was
22 dB and the noise figure 14 to 15.6 dB.

The table below gives the CI run of the README at the four corners: the
S11 that the trim predicts at test for code 7, the S11 and gain to I of the
part at the corner, and the model's noise figure estimate.

==============  =============  ============  ==========  ==========
Corner          S11 at test,   S11 after     Gain to I,  NF, dB
                predicted, dB  trim, dB      dB          (model)
==============  =============  ============  ==========  ==========
tt_027C_1v80    −16.59         −15.41        28.76       8.94
ss_n40C_1v62    −14.97         −12.11        28.24       9.03
ss_085C_1v62    −14.97         −10.18        27.18       9.14
ff_n40C_1v98    −16.99         −14.86        29.64       9.19
==============  =============  ============  ==========  ==========

The RF pads of 0.25 pF a side moved the untrimmed S11 at tt from −20.1 to
about −16.4 dB, and the code-7 prediction is about 1.2 dB better than the
part reads at tt, the optimism at the top code that section 1.5 describes.
ss_085C_1v62 keeps the least margin, about 1.2 dB to the −9 dB limit.

2. Design failures
==================

Each failure met while the blocks were first simulated is kept here with its
cause and fix.

2.1 Clock generator and mixer core
----------------------------------

Retiming missed its window at ss_n40C_1v62
    The retiming flops sampled the inverted ring output, which arrives one
    inverter after the slow rise of the ring. They missed the half period,
    the even windows moved one slot, and phase 1 came before phase 0. The
    flops now sample the ring outputs directly.

Window lead of only 46 to 60 ps at the slow corners
    With the retiming flops clocked from CK, the windows opened too late.
    Clocked from the second buffer stage, the closing margin fell to 30 ps at
    tt. They are clocked from the third stage, which leaves at least 160 ps
    of lead and 80 ps of lag at every corner.

Model-bin fatal error at ff_n40C_1v98
    nfet_01v8 with two fingers of 2.8 to 3.5 µm, and four fingers of 0.42 to
    1.5 µm, stop ngspice with "Pclm is not positive". Single fingers up to
    7 µm or fingers of 4 µm and more are used, and every geometry in the
    cells was checked at all four corners.

clkgen drew 4.1 mW
    The first buffers were sized for edges well below 40 ps. They were
    reduced to 2.30 mW, which is still 0.6 mW over the block's share, so the
    clock path takes 3.87 mW against 3.7 mW.

CK duty swung from 48.1 to 51.1 % over corners
    The final NMOS width of both buffer chains was trimmed to hold 50 ± 0.5 %
    at every corner. The chains are mirror images, so a duty error changes all
    pulse widths alike and does not unbalance even and odd phases.

Gap grows at the slow corners
    The gap comes from skewed shaper stages and scales with gate delay. At
    least 35 ps at ff_n40C_1v98 gives 64 to 74 ps at the ss corners, where
    the pulse narrows to 324 to 333 ps and x falls to about 0.10.

2.2 Baseband amplifier
----------------------

Gain 11.2 dB and RB 560 Ω in the first cut
    With RF = Ro = 2.5 kΩ and an effective Gm of 3.2 mS, RB cannot fall below
    2/Gm. The PMOS was widened to 300 µm, the coupling capacitors enlarged to
    lose less to the gate capacitance, Ro raised to about 4 kΩ and RF4 set to
    2.57 kΩ.

Inverter current 12 % low under sign-off
    With ``ngbehavior=hsa``, which the kit's ngspice set-up uses, a device of
    twelve fingers behaves as twelve 2 µm devices, and each finger loses
    about 6 % at the 0.35 V drain. The NMOS now has fourteen fingers.

Output common mode at 0.406 V
    A 1:60 PMOS replica needed a large correction from the CMFB, whose limited
    loop gain left an offset. The replica is 1:40.

CMFB tail at 0.215 V at ss_n40C_1v62
    The current source had less than its 0.25 V. The first-stage PMOS diodes
    and the error pair were widened to 40 µm, which gives 0.289 V and moves a
    CMFB pole down, so the CM phase margin at that corner fell from 84° to 67°.

Grounded-source CM sense carries almost no current
    An nfet_01v8 with its gate at 0.35 V carries 0.2 nA (ss, −40 °C) to 80 nA
    (ss, 85 °C) for 20 µm, because its threshold is about 0.63 V. A second
    stage translates the two sense currents through PMOS diodes and compares
    them with an NMOS pair of 3.5 µA tail.

Both BBLNA loops close inside the cell
    Neither loop can be opened from outside bblna, so the stability bench
    cancels the feedback resistor (or the CM-sense resistors) with a driven
    copy and places a second copy in series with a Tian probe. The copies in
    ``benches/stability.sp`` must change whenever those resistors or the
    code 4 switch states change in ``cells/bblna.spice``, and the
    cancellation holds only without mismatch, so the bench runs at the
    nominal draw alone.

Trim could not centre the match
    With S = 0.40 and an RF span of 0.63 to 1.26, codes 0 and 7 moved the
    port by only −3.7 and +2.4 Ω at ss_085C_1v62 (codes bench on the former
    design). Zsh compresses the RB lever and RB cannot fall below about
    1/Gm. Ro and Gm were raised and the span widened (section 1.5).

Output common mode −75 mV at ss_n40C_1v62
    Scaling the PMOS replica with the wider inverter PMOS to 1:40 made the
    CMFB error pair run unbalanced (bblna_char). The replica stays at
    7.5 µm, now 1:52.

bblna_char lost its operating point with the bias block
    After a code change at tt and ss_085C_1v62, direct Newton alone did not
    converge once the ideal reference was replaced by the bias block. The
    bench gives node guesses for the BBLNA nodes and allows gmin stepping
    after the first point.

Stability bench lost its operating point at ss_085C_1v62 and ff_n40C_1v98
    A ``reset`` between codes re-applied gminsteps=0. The bench alters the
    source resistors in place instead.

2.3 Bias and gm-cells
---------------------

Start-up latched at 0.4 µA
    A kick device from the PMOS gate to the NMOS gate held both gates near
    0.56 V at ss_n40C_1v62, a stable state at 0.4 µA. The kick device now
    pulls the PMOS gate to VSS.

Model-bin fatal error of the start-up pull-up
    A pfet of W = 0.42 µm and L = 20 µm failed the model check at ss. L is
    15 µm.

Weight 0.732 instead of 0.707
    Scaling the width at a fixed finger count changes the finger width, and
    the models are binned by finger width. gm_w071 uses 17 fingers of 1 µm
    against 24 in gm_w100, for tail and pair alike.

Weight off by 1.7 % from the gate resistor
    The capacitance of the 2.2 MΩ gate resistor does not scale with the cell
    and divides the signal at the gate. A shorter resistor with a larger
    coupling capacitor is used, and the capacitor of gm_w071 was sized by
    simulation. gm_char gives a weight ratio of 0.70709 at tt and 0.7063 to
    0.7081 over corners.

Design current of the start-up check
    A constant-gm reference carries 7.1 µA at ss_n40C_1v62, 29 % below 10 µA,
    so a fixed window around 10 µA would void that corner. The startup bench
    holds the pinned current within 20 % of the design equation at each
    corner, I = n·VT·ln(8)/Rs with Rs measured on a copy of the core resistor
    and n = 1.9, which gives 10.1 µA at tt.

Gain 37.2 dB at tt with code 7
    Once the part was trimmed at test to the highest code that reaches
    −12 dB, code 7 was picked at every corner and the gain read 35.2 to
    38.5 dB against the 26 to 32 dB window. The loads alone were first cut
    to 3.5 kΩ, which gave 27.6 to 30.9 dB at a noise figure 0.1 dB higher,
    but the output common mode fell to 0.13 V and the IIP3 did not move
    (−27.3 to −23.8 dBm). In weak inversion gm·RL equals the output common
    mode over n·VT, so 8 dB less gain costs the common mode a factor of 2.5.
    The gain is now taken out by source degeneration (section 1.8).

Noise figure 10.1 dB at ss_085C_1v62 with the full load
    Degeneration of 7.7 kΩ into the 8.7 kΩ loads gave 27.1 to 29.9 dB and
    an IIP3 of −15.5 to −13.3 dBm, but the load's noise referred to the
    gm-cell input grows as RL/A², and the noise figure reached 10.13 dB at
    ss_085C_1v62. The load was cut to 7.2 kΩ and RS to 6.0 kΩ, which keeps
    A near 0.68 with less of both.

Doubling the pair width gained less than estimated
    The pair at 48 fingers lowered 1/gm only from 5.2 to 4.6 kΩ, because it
    was already near weak inversion, and the gain at tt fell to 28.6 dB. RS
    was cut from 6.5 to 6.0 kΩ to centre the window again.

Copied tail no longer caught
    With the degenerated cells a gm_w071 tail copied from gm_w100 moves the
    weight to 0.790 only, and the model read 26.5 dB of fs rejection at tt,
    too close to the limit for the planted fault to fail the mismatch row
    reliably. That fault stays in, and a second one, which copies the
    degeneration resistors, gives a weight of 0.853 and 21.9 dB.

2.4 Frontend bench
------------------

Image rejection read 30.2 dB at tt_027C_1v80
    The trimmed run carries three 3fs tones at fs/256, fs/64 and 9fs/256
    with a 5fs tone. Their third-order products fall exactly on the image
    bins of the first two (2·4 − 9 = −1 and 1 + 4 − 9 = −4 in units of
    fs/256), so at −35 dBm a tone the reading was set by intermodulation and
    not by the I and Q balance, which the single-tone tester run showed at
    77 dB. The same deck at −45 dBm a tone read 50.8 and 53.6 dB on the first
    two tones at tt and 51.3 and 48.2 dB at ff_n40C_1v98, 20 dB higher as
    third-order products must be, and the gains rose by 0.5 dB. Every tone of
    the bench is now at −45 dBm. The runs were copies of the trimmed deck of
    the signoff run of 2026-12-20 with only the tone amplitude changed.

Integration time
    The first deck used Gear integration with reltol = 1e-4 and took about
    7 minutes for the 64/fs tester run at tt. The default trapezoidal rule
    with reltol = 1e-3 took 3.9 minutes on the same deck and moved S11 by
    0.02 dB and the gains by 0.01 dB, so the bench uses it.

CI over a two-core machine's reach
    The frontend bench took 58.9 CPU-minutes at tt_027C_1v80 (``signoff
    sim`` of the bench as it stood on commit f1e5d93), because its tester,
    trimmed and fs runs simulated 84, 276 and 84 clock periods at about 8 s
    a period. Three changes cut it. The solver options were measured on a
    copy of the tester deck: KLU, a 20 ps step ceiling, reltol = 2e-3 and
    trtol = 14 together run a period in about 40 % of the time and moved S11
    by 0.05 dB and the gains by less than 0.01 dB. Device bypass saved a
    further fifth but moved the gains by 0.16 dB and the single-tone image
    rejection from 67 to 49 dB, so it is not used. The tester window was
    cut to 24 periods after a 12-period settle, which moved its reflection
    by 0.0002, and the corner run's settle to 16 periods. The fs tone now
    rides in the trimmed run at 5fs/256 beside 3fs tones at fs/256, fs/64, 6fs/256 and 9fs/256, and the 3fs
    response at its offset is interpolated through the three nearest 3fs
    tones, so the fs run is gone.

Cost of the trim at test
    The fresh-clone CI run at commit 8103cea, the first with the trim at
    test, took 182 CPU-minutes and 28.9 minutes of wall time on eight
    cores. By the times of its run folders the frontend bench took about
    62 CPU-minutes (about 15.5 a corner, of which the 272-period corner run
    is 13), the model bench about 79 (13.5 s a sample at 1.8 V and 16 s a
    sample at 1.62 V, where each sample is simulated at 27 °C and 1.8 V for
    its trim and again at the corner), the two faults that rerun the 30
    mismatch samples about 14, and the phase benches about 16. The tester
    run was then cut to 36 periods, and a yield sample's own switches at
    27 °C and 1.8 V, which serve only its code, run at reltol = 2e-3 and
    trtol = 14 in the same deck as its switches at 1.62 V, which keep the
    tight tolerances. The run at commit 0872082 took 147 CPU-minutes and
    23.4 minutes of wall time with the same figures, and repeats at
    commits 7aa4327 and 9c86953, with only documents changed, took 174 and
    159 CPU-minutes and 26.7 and 25.2 minutes. The CPU time of one run therefore varies by about a fifth under
    an eight-way load, and the 150-minute aim is not held with margin. The
    levers left are a model sample's two model runs of about 1.3 s each,
    where the tester needs only the reflection, one baseband deck for both
    supplies of a yield sample, and the 60 mismatch samples that the two
    weight faults rerun. The frontend bench
    stays above 10 CPU-minutes a corner, because a tone at 1.25 MHz or
    below needs 256 clock periods of the whole front end at about 3.2 s
    each.

Phase and switch decks
    The phases bench runs on KLU with a 10 ps step ceiling, which took its
    run at tt from 42 to 23 CPU-seconds and moved the gap by 0.04 ps at tt
    and ff_n40C_1v98 and by 0.09 ps at sf_n40C_1v98. The core_phases bench
    moved by 0.48 ps at ff_n40C_1v98 with the same ceiling and keeps 5 ps,
    because its four runs cost little. The model bench's switch deck runs
    on KLU at a 20 ps step, which reads every window 0.3 % wider (0.0849 to
    0.0852 at tt) and took a third off the deck.

Trimmed window of 128 periods
    A 128-period window on a grid of fs/128 would have halved the trimmed
    run, with the low tone at fs/256 fitted over half its cycle. On a
    synthetic record with exact tones and no drift the fit read that tone
    0.15 dB high in Q, because half a sine is nearly a parabola and the fit
    carries a quadratic drift for the coupling capacitors' settling. The
    window stays at 256 periods, one whole cycle of the tone at fs/256 and
    the least that holds a tone at 1.25 MHz or below.

2.5 Mixer core layout
---------------------

LVS found 66 nets against 62
    The hold-capacitor strap landed on the SP track, which ends before the
    strap in slices 4 to 7, so BB4 to BB7 lost their CH top plates. The
    strap now runs to the SP diffusion strap, alike in every slice (first
    ``signoff extract`` of the core).

LVS found XMPD at 18 µm against 20 µm
    The finger width was computed by Tcl integer division (20/3 gave 6 µm).
    The script divides in floating point.

Metal1 area errors on single-finger devices
    The unused lower poly-contact pad of each single-finger device stood
    alone at 0.067 µm², which both DRC decks refused (64 errors in KLayout,
    192 in Magic). Both contact rows are joined in metal1 on every device.

Gap of 70 ps against 45 ps on the first extraction at tt
    The CK and CKB trunks coupled by 26 fF, the logic lines ran at 0.8 µm
    pitch and the gate join sat beside the first drain strip. The trunks
    were moved 2.4 µm apart (11 fF of coupling), the lines to 1.4 µm pitch
    and the join outside the guard ring, which gave 67 ps (core_phases at
    tt_027C_1v80). The rest is the wiring of the slow pulse-start path and
    was taken out by the shaper skew in section 3.2.

Gate wiring differed by slice from 21.4 to 23.7 fF
    BB tracks that spanned only four slice pitches made each gate tee cross
    two to eight tracks. Every track now runs the whole row, which gives
    23.3 to 23.8 fF, slice 0 being about 2 % low at the row's end.

2.6 Corner crossings
--------------------

The shortest bench of each block was run by ``make crossings`` at ten
crossings: ss at −40 °C with 1.98 V, ff at 85 °C with 1.62 V, ss transistors
with low-resistance, low-capacitance passives at 1.62 V and ff transistors
with high-resistance, high-capacitance passives at 1.98 V, each at both
temperatures, and sf and fs at both temperatures at 1.98 V with low
passives. Slow transistors run at the low supply and fast ones at the high
supply, the ends at which each kind is already worst, and 1.98 V is the
worst supply for the phase gap. The phases bench ran on the extracted core
with 20 mismatch samples at sf and fs. The figures below are from the run of
2026-12-21 on the cells of commit ad4aa53, recorded in
``records/crossings.md``.

=====================  =======  =========  =========  ==========  =======
Crossing               Gap, ps  DM margin  CM margin  CM error,   Start-up
                                deg        deg        mV          ratio
=====================  =======  =========  =========  ==========  =======
ss_n40C_1v98           42.2     69.3       50.5       +4          1.000
ff_085C_1v62           58.7     73.0       94.1       +27         1.000
ss_n40C_1v62_rclow     75.3     67.9       49.3       −20         1.000
ss_085C_1v62_rclow     85.2     70.6       94.9       −11         1.000
ff_n40C_1v98_rchigh    45.4     72.1       71.7       +37         1.000
ff_085C_1v98_rchigh    42.2     73.7       93.5       +51         1.000
sf_n40C_1v98           37.9     no run     no run     +30         1.000
sf_085C_1v98           45.2     71.0       92.6       +37         1.000
fs_n40C_1v98           40.1     no run     no run     +1          1.000
fs_085C_1v98           49.4     70.4       93.7       +12         1.000
=====================  =======  =========  =========  ==========  =======

Every row that ran held. The least gap is at sf_n40C_1v98, and over 20
mismatch samples it is 31.8 ps there, 39.2 ps at sf_085C_1v98, 34.6 ps at
fs_n40C_1v98 and 43.3 ps at fs_085C_1v98. Slow NMOS and
fast PMOS hold each clock high about 0.6 % longer than at ff_n40C_1v98,
which takes about 5 ps from the gap, and the shaper loses about 2 ps more.
The least CM phase margin, 49.3°, is with low passives at ss_n40C_1v62. The
CM error column is from bblna_powerup, a transient of the bias block and one
BBLNA from a 20 µs supply ramp, which matches the DC figure of the stability
bench wherever both ran. The gm-cell weight ratio stays within 0.7063 to
0.7087 at every crossing.

Stability and bblna_char find no operating point at sf_n40C_1v98
    Both benches start from direct Newton iteration with node guesses made
    for the sign-off corners, and stability also fails at fs_n40C_1v98.
    The power-up transient settles in the working state at both crossings
    (CM error +30 and +1 mV, 389 and 457 µA), so the block works there. A
    free operating point with gmin and source stepping found a second DC
    solution of bblna_char at sf_n40C_1v98 with the outputs at 1.39 V, which
    the power-up does not reach. Five changes to the stability bench were
    tried: gmin and source stepping from the first point, no node guesses,
    guesses between the corners, a longer iteration limit, and the same
    with a shunt conductance. None found the point at both crossings, and
    four of them lost it at a sign-off corner, so the bench is unchanged,
    the loops at these two crossings stay unshown, and the case is listed
    in ``signoff/pending``.

2.7 Real-number model
---------------------

Charge balance alone read the slow corners 1 dB low
    The first model used the charge balance of the thesis with the balun's
    Thevenin resistance (winding capacitance included) and each switch's
    window weighted by the source in series. Against the frontend bench of
    commit f0fcc19 its gain was off by −0.58, −0.93, −1.07 and +0.34 dB at
    tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62 and ff_n40C_1v98, and its port
    impedance was 65.8, 78.0, 90.5 and 52.2 Ω where the transistors gave
    51.2, 61.3, 71.0 and 42.1 Ω. The RF node capacitance keeps taking the
    source's charge through the gaps between the windows and hands it to the
    next switch, which the charge balance cannot see. The model now solves
    the switched RF node with the balun's source inductance, the winding
    capacitance and the core's own, and reads 52.9, 63.1, 73.7 and 42.5 Ω
    and a gain 0.13 dB high at tt. These runs were block decks of the model
    bench on the four corners' nominal netlists with a Python copy of each
    model version.

The frontend's gain was compressed at ff_n40C_1v98
    With that model the gain still read 1.25 dB high at ff_n40C_1v98. The
    two-tone deck gave the BBLNA and gm-cell chain an IP3 amplitude of
    24 mV at D0 there (34 mV at tt), and the frontend's four −45 dBm tones
    put about 2.5 mV each on D0, which compresses the wanted tone by an
    estimated 0.6 dB. The frontend's tones are now at −55 dBm. The same bench then
    read 34.13 dB at tt and 37.89 dB at ff (33.9 and 37.1 dB before), and the
    image rejection rose from 34.8 and 30.3 dB to 53.3 and 50.0 dB, because
    the third-order products of section 2.4 fell by 20 dB. The runs were
    ``signoff sim`` of the frontend bench at both corners on commit
    f0fcc19 with only the tone level changed.

The two-tone deck stopped at the slow and fast corners
    With the trapezoidal rule the baseband transient failed with a time step
    too small at ss_n40C_1v62, ss_085C_1v62 and ff_n40C_1v98. Gear
    integration runs at every corner.

Gate charge hid each switch's window
    The first switch deck held the RF sides at VCM ± 50 mV and read each
    switch's conductance from its node's current. The charge of the gate
    edges put spikes of about 0.5 mA on the lobes, so the windows of the RF+
    and RF- switches read 0.084 and 0.068 and their on-resistance 23 and
    18 Ω. The deck now runs twice with the RF levels swapped at ± 20 mV and
    takes the difference, in which the gate charge cancels, and both sides
    read the same window.

The model ran three times for one parameter set
    Every input change re-ran the mixer's solve, which took 2.6 s a run. The
    solve now runs once on an evaluate strobe that the testbench raises
    after the parameters, and a run takes 0.8 s.

The baseband deck found no operating point in a sample at 1.62 V
    Direct Newton iteration from the nodesets failed in two of eight samples
    at tt with the supply at 1.62 V. The decks now allow gmin stepping
    but still no source stepping and no transient operating point. The
    baseband deck tries the direct iteration first (``optran 1 1 0 0 1u 0``)
    since section 5.2 added its noise runs, and the two-tone deck goes
    straight to gmin stepping (``optran 0 1 0 0 1u 0``). The gmin-stepping notes that ngspice then writes broke
    echoed lines in the log, so its messages now go to a file of their own,
    which is checked for faults as well.

The nominal run printed no IIP3
    signoff sets SIGNOFF_SEED empty, not unset, for the nominal run, so the
    bench took every run for a mismatch sample and left out the two-tone
    deck. An empty seed now marks the nominal run.

Mismatch moved one BBLNA's outputs 160 mV below VCM
    In one of eight samples at ss_n40C_1v62 both outputs of BBLNA 2 sat at
    0.19 and 0.21 V with VCM at 0.357 V, and source stepping found the same
    state. The common-mode loop has little gain at that corner (section 1.6).
    The model bench now voids a code only when a node is 0.25 V from VCM,
    which a latched loop exceeds, prints the largest offset of each run, and
    counts a sample outside its working state as a failing part.

The BBLNA noise was read at a termination of the wrong window
    The baseband deck drove every node through a fixed 570 Ω, derived from
    a window of 0.11, while the switch deck reads 0.085 at tt and 0.066 at
    ss_085C_1v62, and the BBLNA noise was added per path outside the
    mixer's solve. The switch deck now runs first, with VCM from a bias
    block of its own placed after the core so that the core keeps its
    draws, and the baseband deck takes each node's termination from the
    measured switches. The BBLNA noise is split and carried through the
    solve as section 5.2 describes. The figure fell by 0.4 dB at tt and
    0.9 dB at the slow corners.

The open termination stalled the operating point
    With the open termination at 1 GΩ the coupling node was all but
    floating, gmin stepping failed in the noise runs of mismatch samples,
    and ngspice went on with the last noise spectrum, which the deck then
    echoed as the next path's. The open termination is 1 MΩ, every noise
    run starts from ``destroy all`` so that a failed one leaves nothing to
    read, and the error in the log voids the deck as before.

The noise runs doubled the baseband deck
    The split of section 5.2 needs 14 noise runs at the code of the
    estimate where 6 ran before, and every analysis found its operating
    point again by gmin stepping, about 0.25 s each. The deck now runs
    .noise at that code only, tries the direct iteration first, and takes
    1.3 to 3 s where it took 4 to 7 s. The bias block adds about 1.5 s to
    each switch deck of a mismatch sample.

3. Mixer core layout
====================

The core is drawn by ``layout/mixer_core.tcl`` from the kit's device
generators, with every wire placed by the script. Eight identical slices
stand in one row above ten columns of five 28 µm MIM units, the end columns
being dummies with both plates on VSS. SP sits above a band of eight BB
tracks and SN below it, both gates facing the band, so the gate tee has the
same length to both switches. Every BB wire joins slice k to slice k + 4 over
four pitches with the same vertical run, and every track runs the whole row
so that each slice crosses all eight alike. The RF and clock ports sit at the
trunk centre, which gives every BB node the same total RF trunk length. The
CK and CKB trunks run above the logic, away from the capacitor array.

3.1 Extraction against the schematic
------------------------------------

The core occupies 310 × 285 µm and carries 4.15 pF of wiring, of which
2.96 pF is BB to VSS inside the capacitor columns (about 370 fF a node beside
the 7.9 pF CH). Each slice carries 24 fF on its gate net, 12 fF on the NAND
node, 9 fF on the first inverter and 11 fF on the second. CK and CKB carry
56 and 60 fF, close to the 60 fF that the schematic estimated, but the gate
nets carry more than twice the 10 fF estimate. The extracted core draws about
0.6 mW more than the schematic at tt (phases, idd_core_ua of 1123 µA against
871 µA with the estimated loads).

3.2 Shaper skew on the extracted core
-------------------------------------

The extra wiring loads mostly the pulse-start path, the NAND node and the
second inverter, so on the first extraction the gap grew and the pulse
narrowed at every corner, to 276 ps at ss_085C_1v62. The pull-down of the
second inverter (XMNB), which sets most of the skew, was widened. A
slow-NMOS, fast-PMOS crossing gives the narrowest gap, so sf_n40C_1v98 was
run beside the four corners. The table below gives the phases bench on the
extracted core, with clkgen on its schematic, for each width tried.

======  ==============  ==============  ==============  ==========================
XMNB    gap, sf_n40C    gap, ff_n40C    gap, ss_085C    width, ss_085C
µm      1v98, ps        1v98, ps        1v62, ps        1v62, ps
======  ==============  ==============  ==============  ==========================
1.6     54.3            59.9            118.3           276.1
2.0     39.4            46.8            88.3            306.1
2.4     29.4            37.8            69.2            325.2
3.2     16.7            26.0            45.4            349.0
======  ==============  ==============  ==============  ==========================

XMNB is 2 µm. The gap is then 53.2 ps at tt and 39.4 ps at sf_n40C_1v98,
and the least of 20 mismatch samples at sf_n40C_1v98 is 33.4 ps, 13 ps clear
of the limit. The runs were ``signoff sim`` of the phases bench with the
scratch width in both the script and the schematic, at ``--samples 0`` and
at ``--samples 20`` for sf. A wider XMNB would recover more of the pulse at
ss but brings sf within 10 ps of the limit. The gap at sf_n40C_1v98 is kept
as two rows of the project's own configuration ``signoff/phases_sf.toml``
(nominal and 20 mismatch samples).

3.3 Clock duty on the extracted core
------------------------------------

The extracted CK and CKB loads moved the clock duty at ff_n40C_1v98 to
49.43 % (CK) and 49.50 % (CKB), outside the 50 ± 0.5 % budget. The final
NMOS of both buffer chains was trimmed from 6.6 to 6.4 µm. The duty below
was read at half supply on a copy of the phases bench with the extracted
core, with XMNB at 2 µm.

================  ===============  ===============  ===========
Corner            6.6 µm, CK/CKB   6.4 µm, CK/CKB   gap at
                  %                %                6.4 µm, ps
================  ===============  ===============  ===========
tt_027C_1v80      50.06 / 50.19    50.25 / 50.38    51.2
ss_n40C_1v62      50.11 / 50.02    50.33 / 50.25    75.3
ss_085C_1v62      49.69 / 49.80    49.95 / 50.07    85.2
ff_n40C_1v98      49.43 / 49.50    49.55 / 49.63    45.4
sf_n40C_1v98      50.05 / 50.10    50.19 / 50.25    37.9
================  ===============  ===============  ===========

4. Open design targets
======================

Three design targets are not met, although the rows of the specification
are. None counts as a missed limit, so none stands in ``signoff/pending``.

4.1 Power at tt
---------------

The front end draws 7.34 mW at tt_027C_1v80 against the design ceiling of
7 mW (the limit is 8 mW). The extracted core added 0.46 mW in the core and
0.17 mW in clkgen, which drives the core's CK and CKB wiring, and the wider
trim reach of section 1.5 added 0.55 mW in the BBLNAs. The attempts below
were run on the phases and bblna_char benches with the extracted core and
were not kept.

=================================================  ============  =============================================
Attempt                                            Saving        Why it was not kept
=================================================  ============  =============================================
BBLNA inverters of 16 NMOS fingers and 350 µm      0.27 mW       RB rose by 9.5 % and the code-0 gain fell by
PMOS (150 µA)                                                    0.9 dB at ss_085C_1v62, the corner whose match
                                                                 and gain are already the poorest
Clock buffer stages 3 and 4 about 20 % smaller     0.10 mW       the CK and CKB duty then spread over 1.1 %
(final NMOS 5, 4.7 and 4.5 µm tried)                             across the corners and left the 50 ± 0.5 %
                                                                 budget at one end or the other
=================================================  ============  =============================================

Together the two would still leave about 6.97 mW with no margin. The
remaining lever is the core layout itself: the gate nets carry 24 fF against
the 10 fF estimated, and the shaper nodes about 37 fF a slice, most of it
in the long vertical run from the logic to the switches. A floorplan with
the drivers beside the switches is estimated to save 0.1 to 0.2 mW.

4.2 Match at ss_085C_1v62
-------------------------

The earlier aim of −15 dB after trim at ss_085C_1v62 assumed a trim at
every corner towards the least S11. The trim at test of section 1.9 picks
the code of most gain that reaches −12 dB at 27 °C and 1.8 V, so it trades
that return loss for gain and noise figure, and S11 at ss_085C_1v62 is now
about −10.2 dB against the limit of −9 dB. The aim is not pursued. Shrinking
the spread of the mixer itself, the switch resistance at low supply and the
narrower pulse at ss, would give that corner more room.

4.3 Noise figure
----------------

The model estimates a DSB noise figure of 8.94 dB at tt_027C_1v80 against
the architecture's aim of 7 dB (the limit is 10 dB), in the CI run of the
README. The BBLNA's input noise
sets it, as section 5.2 shows. Halving that noise needs about twice the
BBLNA current, which the power ceiling of section 4.1 does not allow.

5. Real-number model
====================

The model (``model/wakefront_model.sv``) takes every parameter from block
decks that the model bench simulates at the same corner and mismatch sample
(``wakefront/blocks.py``). The switch deck runs first. It clocks the
extracted core from driven CK, CKB and enable windows with both RF sides and
every baseband node held at the VCM of a bias block in the same deck, and
gives each of the 16 switches its window, centre and on-resistance from its
conductance in time, with the charge of its gate edges cancelled between two
runs of swapped RF levels. An AC run with every gate low gives the core's
own RF node capacitance, 0.30 pF a side at tt. The baseband deck holds the
four BBLNAs, six gm-cells, I/Q load and bias of the top in one netlist, so
each path has its own draw. Each node is driven through a noiseless
resistance R = 1/Σ x/(Rth + rsw) over the two switches that feed it, with
Rth the real part of the balun's side source at 3fs (74.6 Ω). The deck
gives each node's admittance, each path's transfer to I and Q and, at the
code of the estimate only, the .noise runs of section 5.2.

5.1 Mixer model
---------------

Each RF side is the balun's Thevenin source, R + jωL at the harmonic, into
an RF node that carries the balun's winding capacitance (twice 0.45 pF a
side) and the core's own. The switch of each phase joins that node to its
baseband node for its window. Over one period the two-state network is
solved segment by segment in closed form, with the baseband nodes held, and
the charge balance of the eight nodes gives their voltages. The charge
balance of the thesis, Chapter 3, Section 3.2.2, is its limit of small L
and C, which the pytest cases use for their closed forms.

5.2 Noise figure estimate
-------------------------

The DSB noise figure sums the source and balun noise of every odd harmonic
up to 31fs through the model's own transfer, the white noise of each switch
averaged over its window, the BBLNA's input noise carried through the
mixer's switched-node solve, and the rest of the baseband chain's .noise
density at the I and Q outputs. It is an estimate, because ngspice has no
periodic noise analysis and its devices are silent in transient.

Each BBLNA half is described by a noise voltage e in series with its input,
a current i drawn from its node, and the real part of their correlation.
The baseband deck reads the output noise of each path with every node
terminated by the mixer's resistance, shorted (1 Ω) and open (1 MΩ), all
noiseless, and solves the three densities from the output density
``|A|² |Gs·e − i|² / |Gs + Y|²`` of each half. The model's solve at 3fs gives the
mixer's own conductance matrix G between the eight nodes, so that each
amplifier sees u = (G − Y)⁻¹(G·e + i). G carries the charge that the RF node
hands from one switch to the next (about 20 % of a node's own conductance
at tt), so the noise of one node reaches the neighbouring paths and adds
coherently at I and Q. The two halves are taken to be alike and
independent, and the imaginary part of the correlation is not measured.
The rest of the chain is the noise at I and Q less what the BBLNA outputs
carry at the mixer's termination.

At tt_027C_1v80 and code 7 the noise at I splits as below, relative to the
antenna's own noise in both sidebands of 3fs, from the model bench on the
cells of commit b52bf5a, before the gm-cells were degenerated
(section 1.8). The BBLNA's input noise
there is 3.7 nV/√Hz and 1.9 pA/√Hz per node with a correlation of −0.31.

==================  ======
Source              Share
==================  ======
Antenna and balun   1.62
Switches            0.51
BBLNA input         4.02
gm-cells and load   0.57
Noise factor        6.73
==================  ======

The table below gives the figure at the four corners with the node
terminations that the switches give, on the same cells and runs, against
the former estimate, which
drove every node through a fixed 570 Ω and added the BBLNA noise per path
outside the mixer's solve.

==============  ===========  ===========  ============
Corner          Termination  NF, dB       NF, dB
                Ω            estimate     fixed 570 Ω
==============  ===========  ===========  ============
tt_027C_1v80    582          8.28         8.65
ss_n40C_1v62    766          8.37         9.27
ss_085C_1v62    856          8.37         9.29
ff_n40C_1v98    470          8.61         8.54
==============  ===========  ===========  ============

The fixed termination overstated the BBLNA noise most at the slow corners,
where the narrower windows give each node a higher source resistance and
divide the BBLNA's series noise less than the signal's.

5.3 Trim code of the model
--------------------------

The model bench applies the product's trim procedure to the model's own
reflection at code 4 at 27 °C and 1.8 V, exactly as the tester does on the
part. The model reads S11 about 1.5 dB better than the transistors at tt,
but with the rule of section 1.9 both pick code 7 at every corner, so the
model's noise figure and yield are read at the part's code.

5.4 Mismatch and yield
----------------------

In the fresh-clone CI run of 2026-12-21 at commit 0872082 the fs rejection
held in all 30 samples at tt_027C_1v80, the least being 38.5 dB (nominal
57.0 dB), every sample was trimmed to code 7, and the noise figure lay in
8.62 to 9.22 dB. The model agreed with the transistors' gain within 0.26,
0.01, 0.02 and 0.43 dB at the four corners.

The estimated yield at 1.62 V, the stretch row, is 0.995. Each sample is
trimmed at 27 °C and 1.8 V on its own draws and then run at 1.62 V with
that code. The earlier trim, re-run at 1.62 V, picked code 0 in every
sample and gave a yield of 0, with the noise figure at 14.1 to 15.6 dB. In
the one failing sample, sample 111, the first BBLNA settled with both
outputs and both inputs at 0.63 V against a VCM of 0.345 V in the tester's
deck at code 4, and the deck voided the sample as a part that fails.
Direct Newton iteration and gmin stepping both reach that state on a copy
of the deck, so it is an operating point of the sample's circuit and not
of the solver. It is a case of the common-mode loop under mismatch, seen
here at tt and 1.8 V, and the largest BBLNA node offset in the other
samples at 1.62 V was 137 mV.

5.5 Linearity
-------------

The model carries the two-tone intercept of the baseband chain to the
antenna. With the per-corner trim and the undegenerated gm-cells the
in-band IIP3 was −25.4 to −10.7 dBm (CI run at commit 3165c32), falling as
the code and the gain rose, because the gm-cells saw the larger BBLNA
swing. In the CI run at commit 0872082, with the tester's code 7 and the
degenerated gm-cells of section 1.8, it is −15.3 dBm at tt, −17.9 and
−14.9 dBm at the slow corners and −15.8 dBm at ff_n40C_1v98, against the
stretch aim of −12 dBm.

The aim is missed after three recorded attempts on the gm stage, the
attempts 2 to 4 in the table of section 1.8, with their failures in
section 2.3. The best
worst-corner figure was −15.5 dBm (attempt 2, RS = 7.7 kΩ into 8.7 kΩ),
which took the noise figure at ss_085C_1v62 to 10.13 dB. The kept design
reads −17.9 dBm at its worst corner. The load's noise referred to the
gm-cell input limits the degeneration, so a further step needs a
lower-noise gm stage or less BBLNA swing at the same gain.

6. Power-down and wake-up
=========================

Pin PD powers the front end down, and a fast-settle window counted in fs
cycles from PD falling brings every slow node back to its working value.
Each block's part is given below, and the benches of the whole macro close
the section.

6.1 Common-mode loop
--------------------

The BBLNA common-mode loop senses the output common mode on node ``sense``
through the two 20 kΩ resistors and compares it with VCM at a defined
current. Two NMOS diodes at 1.25 µA (XMLS, XMLR) lift the sense node and VCM
by one gate voltage, to about 1.0 V, from PMOS sources biased at 5 µA from
``nbl``. The error pair (XMEA, XMEB) takes a 10 µA tail on these levels and
drives vp both ways: XMEB pulls vp directly and XMEA pushes it through the
mirror XMEC and XMED. vp carries no diode load, only 0.2 pF to VDD (XCVP),
and reaches the PMOS gates through RPP and RPN as before. The pair's output
resistance and RPP then set the loop gain at the crossover (attempt 2 of
the crossover attempts below). No PMOS gate sits on a 0.35 V net and no
NMOS pair is stacked on VCM. The tail keeps 0.27 V of drain-source voltage at
ss_085C_1v62 and 0.29 V at ss_n40C_1v62.

The VCM shifter's current is returned to VSS by XMNR, a mirror copy of the
same PMOS current, so that the divider of the bias block carries no net
current by design. The residual of 12 to 22 nA per BBLNA comes from the
drain voltages of the copy and raises VCM by about 1 mV per BBLNA. A
10 kΩ copy of the sense network (XRRA, XRRB) in the reference path cancels
the 12.5 mV that the sense shifter's current drops across the sense
resistors. The loop adds about 6 µA per BBLNA to the supply current, or
about 43 µW at tt for four. It added 7.1 to 8.3 µA with the former diode
load on vp, whose removal saved 2.1 µA at tt and 1.6 µA at ss_085C_1v62.

The stability bench gives the loops below, the worst over the eight codes
with the mixer side open and closed. The loop gain is read at 1 kHz with
the mixer side open, as before. The least crossover is that of the mixer
side open, and the least CM margin that of the mixer side closed at code 7,
where the loop crosses over at 1.8 to 2.9 MHz. The figures in parentheses
are those of the loop with the diode load on vp (attempt 1 below).

==============  ===============  ===============  ==================  ================
Corner          DM margin, deg   CM margin, deg   CM crossover, kHz   CM loop gain, dB
==============  ===============  ===============  ==================  ================
tt_027C_1v80    71.4 (71.2)      57.3 (89.5)      475 (71)            57.1 (35.6)
ss_n40C_1v62    70.0 (69.9)      56.6 (89.6)      359 (46)            54.7 (32.6)
ss_085C_1v62    72.1 (72.0)      54.8 (89.7)      354 (51)            54.6 (33.1)
ff_n40C_1v98    70.4 (70.3)      60.7 (89.4)      649 (107)           59.5 (38.4)
==============  ===============  ===============  ==================  ================

The bench ``cm_hold`` holds the bias block and four BBLNAs, each input on a
7.9 pF MIM capacitor with no DC path, and reads every output against VCM at
every code. The table below gives the worst of 30 mismatch samples. The
offset of an output holds the differential offset, which no loop corrects,
beside the common-mode error.

==============  =====================  =========================
Corner          Largest offset, mV     Largest CM error, mV
==============  =====================  =========================
tt_027C_1v80    30.1 (32.8)            10.4 (17.1)
ss_n40C_1v62    33.7 (34.4)            10.6 (13.2)
ff_n40C_1v98    30.7 (38.1)            10.9 (22.6)
==============  =====================  =========================

The amplifier keeps its gain and input resistance, as the table below from
``bblna_char`` shows (before and after the level shifters). RB moves by at
most 1.1 % and the gain by at most 0.11 dB at any code, and the bandwidth
and low corner by less than 1 %. Taking the diode load off vp moved RB by
at most 0.5 % more and the gain by at most 0.05 dB more at the four
corners (crossover attempts below). From a supply ramp (``bblna_powerup``)
the outputs reach VCM within 0.9 to 1.3 mV at the four corners.

==============  ===============  ===============  ===============  ===================  ===================  ===================
Corner          RB code 0, Ω     RB code 4, Ω     RB code 7, Ω     Gain code 0, dB      Gain code 4, dB      Gain code 7, dB
==============  ===============  ===============  ===============  ===================  ===================  ===================
tt_027C_1v80    283.6 / 285.1    421.3 / 424.1    524.4 / 528.2    13.56 / 13.49        21.52 / 21.46        23.41 / 23.34
ss_n40C_1v62    294.8 / 294.6    429.4 / 427.9    530.0 / 527.5    14.25 / 14.30        22.28 / 22.32        24.22 / 24.27
ss_085C_1v62    326.7 / 326.4    491.1 / 489.0    613.1 / 609.6    14.04 / 14.07        21.63 / 21.68        23.43 / 23.49
ff_n40C_1v98    238.1 / 240.4    352.1 / 355.9    438.0 / 442.9    13.20 / 13.09        21.43 / 21.32        23.37 / 23.26
==============  ===============  ===============  ===============  ===================  ===================  ===================

In power-down every current path of the BBLNA is cut and every node is held
at a rail, as the table below lists. The bias block is assumed to hold
NBIAS and VCM at VSS in power-down.

=============================================  ============  ==========================================
Node                                           State         Held by
=============================================  ============  ==========================================
INP, INN                                       VSS           clamps XKIP, XKIN
OUTP, OUTN, sense                              VSS           RF and the sense resistors, from the inputs
gnp, gnn, nbl, tail, sensehi, refhi, sinkgate  VSS           NMOS clamps on PD
gpp, gpn, vp, eb, shiftbias                    VDD           PMOS clamps on PDB
fast-settle gates                              off           local logic, settle is FS and not PD
=============================================  ============  ==========================================

The power-down current of one BBLNA, from an operating point in
power-down with gmin and source stepping allowed and no transient
operating point (bench ``bblna_pd``, code 7), is given below.

==============  ============  ============
Corner          Current, nA   Share, nA
==============  ============  ============
tt_027C_1v80    1.34          50
ss_n40C_1v62    0.05
ss_085C_1v62    3.62          150
ff_n40C_1v98    0.36
ff_085C_1v98    209.5         400
==============  ============  ============

Wake-up is set by a fast-settle window. While FS is high and PD is low,
vp drives the PMOS gates through switches, each input is tied to its
output, each NMOS gate has its own diode at the NBIAS diode's density, and
four more copies of the tail run the error pair at five times its current,
so that the gates and their coupling capacitors slew from the rails in 0.5
to 0.9 µs. With no diode load on vp the window's loop holds the outputs at
VCM as the normal loop does, so vp and the gates settle at the values that
they keep once the window closes. When the window closes, XFPNP and XFPNN
lift the NMOS gates by about 6 mV at every corner through their gate step.
Two 11.5 fF capacitors from FS (XDNP, XDNN) take that charge back, because
the loop would otherwise drive vp 40 to 54 mV off for about 0.3 µs to
correct the gates through RPP. The bench ``bblna_wake`` runs the bias block and
four BBLNAs with the mixer side open, PD falling at 1 µs and FS 1.63 µs
later, and reads, from PD falling, the last time any BBLNA node, NBIAS or
VCM is more than 20 mV from its working value. The bench
``stability_settle`` reads the CM loop with the window open at codes 0, 4
and 7. The table below gives both, with the largest node error from 70 ns
after FS falls.

==============  ==============  ==============  ===================  ================  ==============
Corner          In window, µs   Overall, µs     Error after FS, mV   Margin open, deg  Crossover, MHz
==============  ==============  ==============  ===================  ================  ==============
tt_027C_1v80    0.82            1.66            15.1                 74.0              3.33
ss_n40C_1v62    1.41            1.67            8.4                  75.7              2.79
ss_085C_1v62    0.97            1.67            12.7                 74.4              2.43
ff_n40C_1v98    0.73            1.68            18.0                 73.9              4.62
==============  ==============  ==============  ===================  ================  ==============

The time in the window leaves out the error pair's tail and ``eb``, which
sit about 0.1 V off while the pair runs at five times its current and
return within 50 ns of FS falling. The overall time ends just after FS
falls at every corner, because those two nodes and the switches' charge
injection on vp and ``sinkgate`` move by more than 20 mV for a few tens of
nanoseconds. The bias block runs throughout this bench, so its own
wake-up is not included. With the window open the four BBLNAs draw 0.37 to
0.73 mA more than in operation (0.54 mA at tt), for the 1.63 µs of the
window only. The stability bench with the window open guesses the error
pair's tail and ``eb`` at their window values (0.2 V and VDD − 1.1 V),
because direct iteration from the normal guesses diverged at ss_n40C_1v62
and ff_n40C_1v98 once vp had no diode load.

The failures met while the loop was rebuilt are listed below with their
causes and fixes.

Outputs 12.5 mV below VCM
    The sense shifter's 1.25 µA flows to the outputs through the sense
    resistors and lifts ``sense`` above the output common mode. A 10 kΩ
    copy of the sense network now carries the VCM shifter's current.

VCM held at VSS
    A cascode on the VCM return, biased from the reference shifter, turned
    off whenever VCM started low, and the return mirror then sank all it
    could from VCM. The return is a plain mirror of L = 4 µm.

Operating points lost at some codes
    Direct iteration stalled on the middle nodes of the stability bench's
    resistor copies at code 2 at ff_n40C_1v98. Those nodes have guesses,
    and later points may use source stepping, checked against the bias
    block's working state and VCM.

Comparator slew sink did not converge
    A detector that switched a large sink onto vp while vp was high made
    the operating point with the window open fail at ss_n40C_1v62. It was
    replaced by the scaled copies.

vp stepped 25 mV when the window closed
    With the tail alone boosted, the window's state differed from the
    loop's final state and the slow loop had to recover it. The tail, the
    fixed sink and the replica were then boosted in one ratio. With no
    diode load on vp, the tail alone is boosted again and the window's
    state is the final one (crossover attempts, attempt 2).

NMOS gates not held at ss_n40C_1v62
    An NMOS switch with its gate at 1.62 V cannot pass the 0.79 V of NBIAS
    at ss_n40C_1v62, so the inputs' recovery pushed gnp 50 to 130 mV high.
    Each gate has its own diode, switched at its source.

NBIAS dropped to 0.6 V when the window opened
    The bypass of RNB charged four 0.8 pF filter capacitors from NBIAS.
    XCNB was cut to 0.2 pF, which moved the filter corner of ``nbl`` from
    0.2 to 0.9 MHz on a node that carries the CMFB bias only. It is now
    0.3 pF (0.6 MHz), because the charge taken back from the NMOS gates
    when the window closes also pulled ``nbl`` 21 mV low at ff_n40C_1v98.

At the corner crossings sf_n40C_1v98 and fs_n40C_1v98, where the former
loop left the stability bench without an operating point, the bench now
converges and reads DM margins of 69.4° and 67.9°, CM margins of 60.5° and
59.4°, crossovers of 658 and 693 kHz and loop gains of 59.8 and 60.1 dB
(89.4° and 89.6°, 104 and 84 kHz, 38.4 and 36.4 dB with the diode load on
vp). ``bblna_char`` converges at sf_n40C_1v98 as well.

.. rubric:: Crossover attempts

The project's target for the loop is a crossover of at least 0.3 MHz at
every sign-off corner, with at least 30 dB of loop gain and 45° of margin
at every code. With a diode load on vp the loop gain is
gm_p·Ro·A/(1 + s·RPP·CPP·(1 + Gm·Ro)), where A is the gain from ``sense``
to vp, Gm = gm_n + gm_p and Ro = 6.2 kΩ. Above its pole at about 1.6 kHz
the inverter holds its own output common mode through RF and the gate
couplings, so the crossover lies near A·(gm_p/Gm)·f_g, where
f_g = 1/(2π·RPP·CPP) is about 45 kHz. The diode held vp at about 40 kΩ and
A at 2 to 3, so the crossover can grow only with A or with f_g.

Three attempts are recorded. Attempt 1 is the level-shifter rebuild
described above. Attempt 2 takes the diode load off vp and is kept.
Attempt 3 lowers RPP on the loop of attempt 1 and is not kept. Each was run
on ``signoff/cm_loop.toml``: ``stability`` at the four sign-off corners,
``bblna_char`` and ``bblna_noise`` at tt_027C_1v80 and ss_085C_1v62,
``cm_hold`` at ss_n40C_1v62 with 30 samples, and ``bblna_pd`` and
``bblna_wake`` at tt_027C_1v80. Attempt 2 was also run on ``bblna_wake``
and ``stability_settle`` at the four corners, ``bblna_pd`` at the five
corners of the configuration and ``cm_hold`` at its three corners
(section figures above). ``bblna_noise`` gives the differential noise at
4.896 MHz referred to the amplifier's input, with the 1.1 kΩ source
noiseless.

Attempt 2 removes XMPD and XMPB from vp, and their window copies (XFNB,
XFPD and its gate switches). A at the crossover then becomes the pair's
transconductance times RPP/2 in parallel with the pair's output
resistance, about 20. The first cut crossed over at 361 kHz or more, but vp
was 37 to 54 mV off after the window closed (limit 20 mV) and the bench
with the window open found no operating point at ss_n40C_1v62 and
ff_n40C_1v98. The gates' charge when the window closes, which the former
loop let decay through the gate resistors, is now corrected by the loop
through RPP, and vp swings to do so. XDNP and XDNN take that charge back,
XCVP holds the bypass switches' charge on vp, XCNB was raised to 0.3 pF,
and the window bench guesses the pair's window state. The variants below
were tried and dropped.

* 0.5 pF on vp alone left vp 76 to 89 mV off after the window and cut the
  crossover to 341 kHz.
* The window copies of the diode load, kept, left vp 12 to 57 mV off, and
  still 50 mV with the later fixes, because the window's loop then settles
  elsewhere than the normal one.
* One tail copy instead of four left ss_n40C_1v62 short of its working
  state 7 µs after PD fell.
* XFPNP and XFPNN at L = 0.5 µm and half the width held the NMOS gates
  43 mV off in the window.

Attempt 3 keeps the loop of attempt 1 and cuts RPP and RPN from L = 650 µm
to L = 30 µm on the same coupling capacitors, which raises f_g by about
22. At L = 100 µm it crossed over at 184 kHz at ss_n40C_1v62 and at
L = 40 µm at 287 kHz. L = 100 µm with CPP and CPN of 140 µm side (6.5 times
the area) gave 33 kHz, because the lower RPP loads vp and A falls. At
L = 30 µm the crossover is met, but the noise rises by 0.8 to 1.3 dB and the
amplifier's low corner moves from about 30 kHz to 0.44 to 0.55 MHz. RPP's
thermal noise reaches the PMOS gates above f_g as 4kT/(ω²·RPP·CPP²), so it
grows as RPP falls unless CPP grows with it, and a larger CPP lowers f_g
again.

The table below gives the figures of the three attempts. Corner figures
are given at tt_027C_1v80, ss_n40C_1v62, ss_085C_1v62 and ff_n40C_1v98, and
code figures at codes 0, 4 and 7. Supply current is that of
``bblna_char``, the bias block with one BBLNA.

==========================================  =========================  =========================  =========================
Figure                                      Attempt 1                  Attempt 2                  Attempt 3
==========================================  =========================  =========================  =========================
CM crossover, kHz                           71 / 46 / 51 / 107         475 / 359 / 354 / 649      446 / 316 / 326 / 639
CM loop gain, dB                            35.6 / 32.6 / 33.1 / 38.4  57.1 / 54.7 / 54.6 / 59.5  38.3 / 36.4 / 36.4 / 40.6
CM margin, deg                              89.5 / 89.6 / 89.7 / 89.4  57.3 / 56.6 / 54.8 / 60.7  98.2 / 98.9 / 98.0 / 97.7
DM margin, deg                              71.2 / 69.9 / 72.0 / 70.3  71.4 / 70.0 / 72.1 / 70.4  72.4 / 71.0 / 73.2 / 71.4
RB at tt_027C_1v80, Ω                       285.1 / 424.1 / 528.2      285.9 / 425.6 / 530.3      284.3 / 422.2 / 524.9
RB at ss_085C_1v62, Ω                       326.4 / 489.0 / 609.6      327.0 / 489.8 / 610.7      324.8 / 485.5 / 604.3
Gain at tt_027C_1v80, dB                    13.49 / 21.46 / 23.34      13.46 / 21.42 / 23.31      13.41 / 21.38 / 23.27
Gain at ss_085C_1v62, dB                    14.07 / 21.68 / 23.49      14.05 / 21.66 / 23.47      14.02 / 21.63 / 23.44
Noise at tt_027C_1v80, nV/√Hz               2.54 / 2.08 / 2.20         2.55 / 2.09 / 2.21         2.87 / 2.41 / 2.57
Noise at ss_085C_1v62, nV/√Hz               2.82 / 2.42 / 2.56         2.83 / 2.43 / 2.57         3.09 / 2.71 / 2.90
Low corner, tt and ss_085C_1v62, kHz        36.0 / 28.6                36.0 / 28.5                547 / 442
Supply, tt and ss_085C_1v62, µA             404.3 / 393.7              402.2 / 392.1              404.3 / 393.7
cm_hold at ss_n40C_1v62, mV                 34.4                       33.7                       34.4
Power-down current at tt_027C_1v80, nA      1.34                       1.33                       1.34
Wake-up and error after FS at tt, µs, mV    1.66 / 11.4                1.66 / 15.1                1.66 / 12.2
==========================================  =========================  =========================  =========================

Attempt 2 meets the crossover with 54.6 dB of loop gain at its worst
corner and keeps every other figure. Its CM margin fell from about 90° to
54.8°, set by the mixer side closed at code 7, where the loop crosses over
at 1.8 MHz and XCVP's pole adds its phase. The crossover row is held at the
nominal device. Ten mismatch samples of ``stability`` spread the crossover
over 287 to 382 kHz at ss_n40C_1v62, with one sample below 0.3 MHz, and
over 303 to 371 kHz at ss_085C_1v62. The loop gain spread over 44.6 to
54.8 dB and the CM margin stayed at 54° or more. Attempt 1 gave 37 to
56 kHz and 30.4 to 34.9 dB in the same samples at ss_n40C_1v62. An error
pair of twice the width raised the nominal crossover by 5 % and lost the
operating point in two of the ten samples, so it was not kept.

6.2 Bias and gm-cells
---------------------

In power-down the bias block and the six gm-cells carry no current, and
every node rests at a rail. PD pulls pgate to VDD and ngate to VSS, which
stops the core and every PMOS mirror, and the start-up pull-up takes PD
on its gate, so it is off as well. The outputs rest at the rails that
turn their loads off. Every gm-cell tail is off through PBIAS, a clamp
holds the tail at VSS so that the pair cannot conduct, and the gates
follow GBIAS to VSS, so the I and Q outputs fall to 0 V on their loads.
Nothing holds the bias through power-down. When PD falls, the start-up
restarts the core from the zero-current state exactly as after a supply
ramp.

The power-down state of each node is given below.

=============================  ======  =========================================
Node                           State   Held by
=============================  ======  =========================================
pgate, fgate, PBIAS            VDD     xpd_pgate, xfs_pdoff, xpd_pbias
ngate, xstart                  VSS     xpd_ngate, xpd_start
NBIAS, GBIAS, VCM              VSS     xpd_nbias, xpd_gbias, xpd_vcm
nsrc, vref, vfast, cfast       VSS     the core resistor and the VCM dividers
nb_sw, gb_sw                   VSS     xfs_nb_sw, xfs_gb_sw
gm tail, src_p, src_n          VSS     xpd_tail, and RS from the tail
gm gate_p, gate_n              VSS     xfs_p and xfs_n to GBIAS
IP, IN, QP, QN                 VSS     the I and Q loads
=============================  ======  =========================================

While FS is high NBIAS, GBIAS and VCM are also driven by a copy of their
own source and load, four times larger for NBIAS and GBIAS and three
times for VCM. The copies are made of the same unit devices, so an
output keeps its value when FS falls and its copy is cut off. The copied
PMOS sources take their gate from pgate through fgate, which a pass
device joins to pgate only while FS is high and which is pulled to VDD
otherwise and in power-down. The switches of the copies sit at a source
or at the foot of a resistor, because no switch could pass NBIAS
(0.79 V) at ss_n40C_1v62, where an NMOS switch has 0.83 V of gate drive
against a threshold with body effect of about 0.9 V. PBIAS has no copy
and settles by itself. In the gm-cells, 0.5 µm switches bypass the gate
resistors while FS is high, so the twelve gates follow GBIAS, whose copy
drives the 34 pF of coupling capacitors through about 6 kΩ. The copies
draw 59 to 92 µA while FS is high and nothing otherwise.

The gm-cell tails have four times their former area at the same W/L,
fingers of 2 × 2 µm in place of 1 × 1 µm, and the PBIAS diode is scaled
alike, so the tail currents are unchanged. The tail keeps 0.383 V of
drain-source voltage at ss_n40C_1v62 against its 0.25 V budget. The
weight's sigma over mismatch samples is given below, from gm_char on
the cells of commit 36ead68 and on the present cells.

==============  ===========  ===========  ============  ============
Corner          30 samples,  30 samples,  300 samples,  300 samples,
                before, %    after, %     before, %     after, %
==============  ===========  ===========  ============  ============
tt_027C_1v80    0.72         0.58         0.83          0.66
ss_n40C_1v62    0.90         0.69         1.05          0.73
ff_n40C_1v98    0.78         0.60         0.90          0.68
==============  ===========  ===========  ============  ============

The nominal gain and weight did not move, as the table below shows
(gm_char at the four corners before and after).

==============  ==================  ==================
Corner          Gain w100, dB       Weight
                before / after      before / after
==============  ==================  ==================
tt_027C_1v80    −3.409 / −3.414     0.70681 / 0.70679
ss_n40C_1v62    −3.526 / −3.531     0.70636 / 0.70643
ss_085C_1v62    −3.603 / −3.614     0.70593 / 0.70596
ff_n40C_1v98    −3.114 / −3.112     0.70791 / 0.70782
==============  ==================  ==================

``signoff/gm_match.toml`` holds the weight within 0.5 % of 0.7071 at
the four corners (row gm_weight), which the two planted gm_w071 faults
must fail, so they no longer rerun the 30 model samples. A copied tail
gives a weight of 0.785 to 0.793 and copied degeneration 0.848 to 0.859.
The same file draws the model's fs rejection over 30 samples at
ss_n40C_1v62 (row fs_rejection_mismatch_ss), and holds the power-down
current and the wake-up of this section. The supply current of the bias
block, six gm-cells and I and Q loads with PD high, from an operating
point that converged without a transient fallback (bias_pd), is given
below against the block's share of the macro's budget.

==============  ===========  ===========
Corner          Current, nA  Share, nA
==============  ===========  ===========
tt_027C_1v80    0.11         100
ss_n40C_1v62    0.05         200
ss_085C_1v62    0.12         200
ff_n40C_1v98    0.25         200
ff_085C_1v98    0.37         500
==============  ===========  ===========

The wake-up bench (bias_wake) holds the bias block, the six gm-cells,
the I and Q loads and, on NBIAS, eight copies of a BBLNA NMOS gate
coupling (3 pF through 1290 µm of poly, bypassed while FS is high). The
BBLNA inputs and outputs are a stand-in that leaves VSS for 0.35 V with
a time constant of 0.25 µs from 0.1 µs after PD falls, which puts them
within 20 mV of 0.35 V 0.82 µs after PD falls. PD falls at 1 µs and FS
1.63 µs later, both in 2 ns. Each node's final value is the operating
point with PD and FS low, and its settling time runs from PD falling to
the last time its error crosses 20 mV. The table below gives the
settling times in µs, the largest error of any node just before FS
falls and the largest error after it.

==============  =====  =====  =====  =====  =====  =====  =====  =====  =====  =======
Corner          Core   NBIAS  PBIAS  VCM    GBIAS  Gates  Tails  I, Q   Hold   Release
                                                                        mV     mV
==============  =====  =====  =====  =====  =====  =====  =====  =====  =====  =======
tt_027C_1v80    0.10   0.20   0.75   0.18   0.98   0.99   0.93   0.83   3.7    10.1
ss_n40C_1v62    0.12   0.25   1.19   0.24   1.22   1.24   1.14   1.28   6.7    9.2
ss_085C_1v62    0.14   0.27   0.90   0.25   1.17   1.18   1.10   1.00   6.7    11.4
ff_n40C_1v98    0.08   0.13   0.63   0.13   0.81   0.81   0.77   0.69   4.2    9.8
==============  =====  =====  =====  =====  =====  =====  =====  =====  =====  =======

The core, NBIAS and VCM settle within 0.27 µs. GBIAS and the gm gates
follow the baseband stand-in, because each coupling capacitor charges
from GBIAS while FS is high, and they settle within about 0.4 µs of it.
The tails and the I and Q outputs follow PBIAS. Over 30 mismatch
samples at each corner the latest node settles at 1.53 µs
(ss_n40C_1v62), the largest error before FS falls is 15.4 mV, on the gm
gates, and the largest after it is 17.4 mV.

Start-up from a supply ramp holds with PD low (the startup row reads
1.000 at the four corners), and the stability margins and the model's
noise figure at tt are as in the README. The runs were ``signoff run
signoff/gm_match.toml -j 2`` and ``signoff sim`` of gm_char (30 and 300
samples), bias_pd, bias_wake (nominal and 30 samples), startup,
stability and model at the corners named.

GBIAS held 9 mV high while FS was high
    The first GBIAS copy returned its resistors to VSS through a 4 µm
    switch, whose drop at 20 µA put GBIAS 9.4 mV above its final value at
    ss_085C_1v62, and the gm gates were released 9.5 mV off. The switch
    is 16 µm, and the gates are now released within 6.7 mV.

NBIAS stepped 14 mV when FS fell
    With a 1 µm pull-up on fgate the copied PMOS sources kept conducting
    for a few ns after the NBIAS copy diode was cut off (ss_085C_1v62).
    A 4 µm pull-up keeps the step within 12 mV.

A PBIAS copy moved the tails while FS was high
    A copy of three times the PBIAS sink and diode settled PBIAS in
    0.27 µs, but in 2 of 30 samples at ss_n40C_1v62 it left PBIAS 8.5 mV
    off while FS was high. The tails followed, the I output stood 19.6 mV
    off and stepped by 20.8 mV when FS fell. A copy of twice the size did
    no better. Without a copy PBIAS settles within 1.19 µs, and the
    largest error of any node in those 30 samples is 15.7 mV.

The stability bench lost its operating point at ss_n40C_1v62
    Once the PBIAS copy was dropped, direct Newton iteration found no
    point in the stability bench at ss_n40C_1v62, because the source node
    of the NBIAS copy diode floated between two devices that were off. A
    weak pull-up (0.42/4 µm PMOS, off while FS is high) now holds it at
    VDD, and the margins are as before. A 1/0.15 µm pull-up raised the
    largest step at FS falling from 11.6 to 14.4 mV (ss_085C_1v62).

Four times the tail area took 20 to 30 % off the weight's sigma
    Over 100 samples at tt the tail-current ratio of the present cells
    has a sigma of 0.93 %, against 1.4 to 2.9 % before, and it correlates
    only 0.50 with the weight error, so the input pair and the
    degeneration now set most of the spread. A larger pair changes the
    gain and noise of section 1.8 and was not tried.

Thirty samples misjudged the change
    Thirty samples gave 0.53, 0.60 and 0.56 % after the tail change alone,
    0.71, 0.81 and 0.74 % once the first power-down devices were added and
    0.58, 0.69 and 0.60 % on the present cells. The power-down devices
    carry no current in normal operation, but they change the order of the
    mismatch draws. Over 300 samples at tt the tail change alone and the
    present cells read 0.63 and 0.66 %, so the table above gives 300
    samples as well.

fs_rejection_mismatch_ss misses 25 dB in one sample
    Sample 9 at ss_n40C_1v62 reads 20.8 dB (21.2 dB on the former cells),
    with a BBLNA whose nodes sit 0.235 V from VCM, the case of section 5.4.
    The next two samples, at 32.4 and 34.1 dB, have BBLNA offsets of 0.18
    and 0.16 V, and every sample with an offset below 0.06 V reads at
    least 38.3 dB. The row fails on the common-mode loop (section 6.1),
    not on the weights. At tt the worst of 30 samples is 40.4 dB, against
    38.5 dB before.

The gm gates follow the BBLNA outputs
    With the stand-in at a time constant of 0.5 µs, which leaves it 16 mV
    short of its final value when FS falls, the gm gates settle at 1.2 µs
    at tt but at 3.8 and 4.1 µs at ss_n40C_1v62 and ss_085C_1v62, because
    the rest of the step reaches the gates through the coupling capacitors
    after FS falls and decays with the 4 µs gate time constant. The BBLNA
    outputs must therefore be within about 10 mV of their final value when
    FS falls.

6.3 Clock gating and wake timer
-------------------------------

In power-down clkgen holds every switch gate of the mixer core low, and
nothing in clkgen, the core or the wake timer draws more than leakage,
whether the 4fs clock runs or not. The first stage of each input buffer
is a stacked inverter whose outer devices PD opens. A keeper then parks
the CK chain with clkp1 high and the CKB chain with clkn1 low, so that
the two chains sit at opposite levels and the cross pairs at stages 2
and 3 agree. A running clock then moves only the gates of the first
stage. Each chain carries the other chain's keeper as an idle dummy, so
the two chains load alike.

The ring is left with clkn3 low and the retiming flops with clkp3 high.
Keepers on PDB hold the nodes that the stopped clocks would leave
floating. The power-down state is listed below.

==============================  ===========  ==========================================
Node                            Level        Held by
==============================  ===========  ==========================================
clkp1, clkp2, clkp3, CK         1, 0, 1, 0   keeper on clkp1, then the chain
clkn1, clkn2, clkn3, CKB        0, 1, 0, 1   keeper on clkn1, then the chain
ring1_qb, ring2_qb              1, 1         keepers (ring x and y are static)
late1_y, late2_y, late_q        1, 1, 0      keepers (late x is static)
sync, odd and even enables      0            keepers on x or qb, then the chain
W0 to W7                        0            the enable device of each NAND3
FCLK                            1            ring2_q
switch gates g0 to g7           0            the core's shapers, with every W low
==============================  ===========  ==========================================

When PD falls the clock restarts, perhaps from a runt edge, while the
windows stay shut. A flop on FCLK samples PDB, a flop on clkn3 samples
that and opens the odd windows, and a flop on clkp3 opens the even ones.
The enables therefore change on the same edges that move the ring and the
retiming flops, and the first window of each kind opens as it would in
normal operation, ahead of its clock half. The first pulse is whole, and
every later one follows in order. FCLK is now taken from ring2_q, which
drives only two decode gates and no part of the ring's own loop. At tt
the enable flops, keepers and NAND3 decode add about 14 µA to the clock
current, the stacked first stage 8 µA and the longer W drivers 3 µA.

The wake timer buffers PD into PDI and PDB and makes FS and FSB, each
through a tapered chain of three or four inverters sized for 2 pF. The
window is counted by a ripple counter of ten static master-slave flops
(wake_flop), which keep their state with the clock stopped through normal
operation. The counter is cleared in power-down and counts the falling
edges of FCLK, which is parked high until two 4fs cycles after PD falls,
so the enable needs no flop of its own. Stage 1 is clocked from q0, so
the count starts at 1 and the last stage rises after 511 edges, which
with the restart of FCLK and the ripple gives a window of 512 fs cycles.
One stage more or less gives 1024 or 256. The last stage stops the count
clock, and FS falls with it.

The figures below are from ``signoff sim signoff/wake.toml wake_start``
and ``wake_window`` at each corner with ``--samples 0``. The currents are
those of clkgen, the core and the timer together, with PD high. The
static figure is the larger of the two operating points with the clock
parked low and high, and the running figure the mean over three clock
periods of the transient.

================  =========  =======  ========  ==========  ========  ==========  =========
Corner            Gap after  Order    First     Gate max    Static    Running     Window
                  PD, ps              pulse,    in PD, V    current,  current,    fs cycles
                                      ns                    µA        µA
================  =========  =======  ========  ==========  ========  ==========  =========
tt_027C_1v80      52.21      1        4.89      2.1e-7      0.028     0.101       511.88
ss_n40C_1v62      75.00      1        5.97      1.3e-9      0.0005    0.071       512.82
ss_085C_1v62      86.79      1        5.91      4.7e-7      0.051     0.146       512.69
ff_n40C_1v98      46.06      1        4.75      5.0e-8      0.010     0.059       511.56
ff_085C_1v98      43.47      1        4.79      8.4e-5      9.78      9.88        not run
================  =========  =======  ========  ==========  ========  ==========  =========

The least gap after PD falls matches the steady gap of the phases bench
within 0.5 ps, the first pulses included. In the window bench FCLK comes
from a source that falls 2.4 ns after PD, and wake_start finds the real
first fall 1.82 ns (ff_n40C_1v98) to 2.88 ns (ss_n40C_1v62) after PD, so
the window at ss_n40C_1v62 is about 0.15 cycles longer than shown. The
control edges into 2 pF are 1.3 to 2.7 ns from 10 to 90 %.

At ff_085C_1v98 the core alone leaks 7.95 µA, clkgen 1.73 µA and the
timer 0.05 µA, against a share of 2.5 µA. The pfet_01v8 at L = 0.15 µm
leaks 52 nA a µm there with 1.98 V across it, against 2.5 nA at 0.18 µm
and 5 pA at 0.25 µm, while the nfet leaks 47 pA. The core's final drivers
hold 160 µm of such PMOS off whenever the gates are low. The timer's
PMOS are therefore at 0.18 µm, its keepers at 0.25 µm, and the W drivers
of clkgen at 0.18 µm, which took clkgen from 2.90 to 1.73 µA and the
timer from 2.35 to 0.05 µA. The share needs a supply header for the core
and the clock path, as the plan foresees.

Normal operation keeps its rows. The phases bench and a copy of it that
also reads the clock duty at half supply gave the figures below, before
and after, at ``--samples 0``.

================  ==================  ==================  ===============
Corner            Gap, ps             CK / CKB duty, %    CK/CKB skew, ps
                  before / after      after               after
================  ==================  ==================  ===============
tt_027C_1v80      51.23 / 52.45       50.11 / 50.04       3.4
ss_n40C_1v62      75.54 / 75.12       50.46 / 49.78       7.7
ss_085C_1v62      85.27 / 86.90       49.85 / 50.33       5.8
ff_n40C_1v98      45.48 / 46.21       49.44 / 50.69       6.7
sf_n40C_1v98      37.99 / 39.40       49.96 / 50.22       3.0
================  ==================  ==================  ===============

The same duty reading gave 50.26, 50.33, 50.00, 49.55 and 50.17 % for CK
before, in the order of the table, matching section 3.3. Its CKB figures
do not match that table's, so the CKB column is read only against itself.
The clock current at tt rose from 1372.4 to 1397.6 µA, 45 µW.

The counter miscounted at first
    Both latches of the first flop were cleared through NOR gates, and a
    stage whose clock was high in power-down left its slave holding the
    master's forced low, so Q rose as the reset let go. FS fell 1 ns after
    PD. The master is now forced high through a NAND on RB and the slave
    low, which is consistent at either clock level.

Stages toggled on the falling clock
    With one local inverter the slow edge from the stage before kept both
    latches open at once, and the toggle raced through. At ff_n40C_1v98 the
    slave's keeper, still on while the slave opened, flipped the master
    instead, and stage 8 never toggled. Each flop now sharpens both clock
    phases, and its keepers are long and weak and let go on the raw clock,
    ahead of their latch's gate.

A false toggle at loose tolerances
    With reltol = 5e-3 and trtol = 14 the ripple counter took a coupling
    bump for an edge and the window came out at 218 cycles. The window
    bench runs at the default tolerances.

CK duty moved by 0.85 % with the stacked first stage
    With both stacks at twice the width of the old inverter the duty at tt
    was 51.1 % on CK and 49.0 % on CKB. A PMOS enable twice as wide as the
    clock device restored it. Wider stacks and other ratios, tried on
    the same copy of the phases bench, narrowed some corners and widened
    others. The spread kept leaves CK at 49.44 % at ff_n40C_1v98, 0.11 %
    below the old figure and 0.06 % outside the budget.

The stopped clock still set the time step
    A pulse source altered to a constant level keeps its breakpoints, and
    the clock sources held the step to 30 ps through a run of the timer.
    A delay beyond the run removes them. The counting was in any case too
    dear beside the 4fs clock, about 5 minutes a corner, so the window is
    counted on the timer alone in its own bench.

The phases bench lost its own operating point at ss_n40C_1v62
    With PD held low from the start, the gated first stage left the
    dividers' latches with no unique solution, and ngspice found one only
    by its transient fallback, which the project counts as a failed run.
    The bench now starts in power-down, whose operating point is unique,
    forbids the fallback, and releases PD after one clock period; the
    measurement starts three fs periods in, where it started two before.
    The gap read 75.10 ps at ss_n40C_1v62 against 75.12 ps, and 46.21 and
    86.89 ps at ff_n40C_1v98 and the other corners as before, with no
    fallback at any corner (``signoff sim`` of the phases bench on this
    change, no mismatch).

The wake benches take about 45 s (wake_start) and 90 s (wake_window) of
CPU a corner. Neither runs with mismatch samples, and the entry into
power-down is not checked.

6.4 Supply switch of the mixer core
-----------------------------------

The first integrated run in power-down drew 10.7 µA at ff_085C_1v98
against the 5 µA limit (``pd_current`` at that corner). The drawn core's
final drivers and their pull-down stage hold 160 µm and 20 µm of
L = 0.15 µm PMOS off while the switch gates sit low, and that PMOS leaks
about 52 nA/µm at 1.98 V and 85 °C, so the core alone drew 7.95 µA. The
clock generator's lengthened drivers and the wake timer's long PMOS had
already taken 2.5 µA off (section 6.3).

The core therefore runs from ``vdd_core`` behind ``pd_header``, a
2000 µm PMOS switch at L = 0.25 µm with 18 pF of MIM decoupling, which
PDI opens in power-down. L = 0.25 µm leaks about 5 pA/µm there, so the
switch adds about 1 nA. The macro then draws 2.72 µA at ff_085C_1v98 (CI
run at commit 4ceb6d2), of which
1.84 µA is the clock generator, 0.84 µA the four BBLNAs and 0.05 µA the
wake timer. The switch's own buffer has long PMOS for the same reason.
The core keeps its drawn layout, and the phases benches, which hold the
core on its own supply, are unchanged. The wake_start bench holds the
switch, so the first pulses after PD falls are read with the core's
supply rising behind it.

6.5 Power-down current and wake-up of the macro
-----------------------------------------------

Two command benches of ``wakefront/wake.py`` hold the whole top. The
``pd_current`` bench finds the operating point in power-down with the
clock held low and held high, each from Newton iteration, gmin or source
stepping with the transient fallback turned off, and runs eight fs
periods with the clock running. It prints the worst of the three. The
``wake`` bench starts from the operating point in power-down and releases
PD after 100 ns. The 4fs clock is held, so the mixer core rests in its
state at PD exit with every switch gate held low by its own drivers. The
wake timer is left out, and the bench drives its outputs: PDI and PDB
switch 0.3 ns after PD, and FS and FSB 512 fs cycles after it, the count
stated in the timer's netlist, which the ``wake_window`` bench judges on
the timer itself at the four corners.
A 4.9 MHz tone of 1 mV is applied across each baseband pair through
2.2 kΩ in the 3fs pattern. The bench reads every node of the bias block,
the BBLNAs and the gm-cells, averaged over one tone period, against its
value at the end of the run, and the tone at I and Q in windows of one
tone period, and prints the later of the last time a node is more than
20 mV off and the last time the tone is more than 1 dB off. The drift of
the nodes over the last microsecond is printed as well, so that a run too
short to define the final values fails its own row.

The whole front end with the clock and a −55 dBm tone, run from
power-down by ``make full_wake`` at tt_027C_1v80 (commit 21321bc), woke in
1.81 µs, within 10 ns of the short bench at that corner, so the DC restore
of the RF side through the running switches and the 1 nF centre tap ends
inside the window.

Failures met while the benches were brought up are listed below.

The operating point in power-down did not converge
    The stand-in count reached a net inside the top's copy that nothing
    drove, and the matrix was singular. The stand-in now drives the net
    of the copy by its full name.

Floating nodes set the wake-up time
    The source of each BBLNA gate diode and of the bias block's NBIAS copy
    floated once the window closed and drifted for microseconds, and the
    bench read 3.5 to 3.8 µs. Each is now held outside the window: the
    BBLNA diode's source is tied to its gate, and the bias block has a
    weak pull-up on the copy's source.

PD shorted to the buffered PD
    The top named the wake timer's buffered output ``pd``, which SPICE
    reads as the pin PD, so the buffer drove the pin. The buffered net is
    ``pdi``.

Counting the window at fs cost 9 CPU-minutes a corner
    Most of the run was spent in the sub-nanosecond steps of the ripple
    counter while the analog blocks hardly moved, and device bypass,
    which took a third off, moved the tone at I by 0.17 dB and its settle
    time by 20 ns at tt. The bench now drives the timer's outputs itself
    at the stated count, without device bypass, and the wake deck takes
    13 s at tt: 811 time points against 19,772. The wake-up time at tt
    moved from 1.82 to 1.80 µs (``signoff sim`` of the wake bench at tt on
    this change).

Steady-state runs opened with a DC restore of the RF side
    With the clock stopped, the operating point left the RF side at
    0.07 V on its switches' leakage, so the powered-up runs opened with a
    restore of the 1 nF centre tap, which the fast common-mode loop
    answered at full swing. The BBLNA outputs went to 1.79 V for tens of
    nanoseconds, the gm-cells cut off, and the tester read S11 2 dB higher
    than the circuit. The frontend bench and the on-power run hold the
    centre tap at 0.35 V for the operating point.

The powered-up operating point failed at ff_n40C_1v98
    The on-power run of the wake bench found no operating point at
    ff_n40C_1v98 by Newton iteration, gmin or source stepping, with the
    working-state guesses or without, and source stepping stalled in a
    latch of the wake timer's counter. The steady-state benches tie the
    blocks' PDI, PDB, FS and FSB to the state after a wake-up and leave
    the timer out, with a 3 fF capacitor for its clock gate on FCLK, and
    the operating point converges by gmin stepping. At first they held
    the timer in reset on nets of its own; its 292 transistors then made
    up a quarter of the top's, and its clock gate, open in reset, drew
    4 µW that the timer does not draw after a wake-up.


6.6 CI's cost after power-down
------------------------------

The fresh-clone CI run at commit 4ceb6d2 took 281 CPU-minutes against a
budget of 200. By the times of its run folders the frontend bench took
129 CPU-minutes, the model bench 73, the wake bench 37, the power-down
current bench 12 and the clock-gate fault, which reran it, 9. The top had
grown from 488 to 1086 transistors: the wake timer's 292, the BBLNAs'
new loop, fast-settle copies and clamps (76 each against 27), clkgen's
gating (182 against 116) and the bias block's (35 against 14). A 40 ns
piece of the frontend's corner deck took 31 and 37 s without the timer
against 57 and 50 s with it, run one after the other on an idle machine.
The changes:

* The steady-state decks leave the timer out (section 6.5), and the wake
  bench drives the timer's outputs.
* The power-down current's clock run has a 10 ps step ceiling in place of
  5 ps.
* The fault is aimed at pd_current_hot, which it reruns at one corner.
* The model bench's baseband decks run their operating points and AC runs
  on KLU and switch to the sparse solver for .noise, and guess 20 nodes of
  the bias block and the loops in place of 130 (``nodesets``). The model
  bench of signoff/wakefront.toml was run at every corner and sample on
  this change and compared with the CI run at commit 3543ea5, in which
  230 of its 234 runs gave figures (the other four failed the check
  below). In those 230 the trim code and every pass held, and the
  figures moved by at most 0.017 dB (S11), 0.014 dB (gains), 0.016 dB
  (noise figure), 0.16 dB (fs rejection) and 0.52 dB (image rejection,
  which lies at 38 to 80 dB), which is where the operating points settle
  within their tolerance. The model bench of signoff/gm_match.toml, run
  the same way, held fs_rejection_mismatch_ss at 41.24 dB against 41.25
  dB. The two benches took 42 and 6.1 CPU-minutes by their run folders
  against 63 and 8.0 in that CI run.

Tried and left out:

* A 25 or 30 ps step ceiling in the frontend's corner run took the time
  points from 56,717 to 48,494 or 41,970, but the image rejection at tt
  read 48.6 or 47.4 dB against 59.3 dB.
* Looser tolerances in the same run (reltol 3e-3 or 5e-3, or abstol
  1e-10 with vntol 10 µV) saved nothing: 866, 846 and 855 CPU-seconds
  against 812 s for the deck as it is, four copies run side by side.
* A tester run of 8 + 16 periods in place of 12 + 24 moved the
  reflection by 0.002, ten times the tolerance the trim was cut to.
* KLU in the tester's baseband deck alone failed the check that the
  trimmed deck repeats the tester's draws at the test conditions, since
  the two solvers round differently; both decks now use the same solver
  for the same code.

The fresh-clone CI run at commit 15e732a, with nothing else running, took
149 CPU-minutes (8,568 s user and 391 s system) and 25.1 minutes of wall
time on eight cores, and all six configurations ended in SIGNOFF PASS.
By its run folders the frontend bench took 64 CPU-minutes, the model
bench 45, the model bench of signoff/gm_match.toml 7.3, the wake bench
4.6, the power-down current bench 4.3 and the clock-gate fault 1.0. The
same work takes a fifth more or less from one run to the next on this
machine (section 2.4, "Cost of the trim at test"); a run a fifth dearer
would take about 180 CPU-minutes.
