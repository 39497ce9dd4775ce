.. ===========================================================================
.. datasheet.rst -- wakefront 940 MHz wake-up receiver front end
.. ===========================================================================

==========================================================
wakefront: 940 MHz sub-sampling wake-up receiver front end
==========================================================

1. Description
==============

wakefront is the always-on receive front end of a power-management chip on
SKY130. It takes a 940 MHz tone or frame from a 50 Ω antenna port through an
off-chip 1:2 balun and delivers differential I and Q baseband. An eight-path
passive mixer clocked at fs = 313.33 MHz converts its third harmonic,
3fs = 940 MHz, to zero IF, so the eight 12.5 % phases come from a 1.2533 GHz
clock. Four baseband amplifiers (BBLNA) set the input match through the
mixer and amplify, and six weighted transconductors recombine the paths into
I and Q and null the response at fs. A 3-bit code trims the BBLNA feedback
resistors, and so the match, from one tester reflection measurement. Pin PD
powers the front end down, so that a power-management chip can duty-cycle
it, and a fast-settle window of 512 fs cycles after PD falls brings every
slow node back to its working value on nominal devices (section 12).

The block diagram is shown below.

::

                 +--------+  RFP  +-------------+ BB0..7 +--------+ D0..D3 +---------+  IP IN
    antenna ---->| balun  |------>| mixer_core  |------->| bblna  |------->| gm_w100 |------> I
    50 ohm       | 1:2    |------>| 16 switches |        |  x4    |        | gm_w071 |------> Q
                 +--------+  RFN  | 8 x CH      |        +--------+        |   x6    |  QP QN
                                  +-------------+           ^   ^          +---------+
    CLKP/CLKN ----> clkgen --CK,CKB,W0..W7--^  ^     TRIM2..0   |  iq_load     ^
    1.2533 GHz      /4 TSPC ring, windows      |          bias --+--------------+
                       | FCLK          pd_header (core supply)     ^
                       v                       ^                   |
    PD ----------> wake_timer --PDI,PDB,FS,FSB-+-------------------+--> every block

I = D0 − 0.707·D1 + 0.707·D3 and Q = D2 − 0.707·D1 − 0.707·D3, where Dk is
the difference of baseband nodes k and k + 4. The mixer core is drawn
(section 11). The other blocks are transistor schematics with junction areas
and estimated wire loads.

2. Pins
=======

The top-level pins are listed in the table below.

============  =========  ===============================================================
Pin           Direction  Function
============  =========  ===============================================================
RFP, RFN      input      RF from the balun secondary, at the baseband common mode in DC
CLKP, CLKN    input      1.2533 GHz clock, rail to rail, 50 % duty,
                         CLKN the complement of CLKP
IP, IN        output     differential I baseband, for a next stage of about 0.5 pF
QP, QN        output     differential Q baseband, for a next stage of about 0.5 pF
TRIM2..TRIM0  input      static feedback-resistor code, set by the trim procedure
PD            input      1.8 V CMOS, high for power-down; the clock must run when it falls
VDD, VSS      supply     1.62 to 1.98 V, ground
============  =========  ===============================================================

3. Operating conditions
=======================

The front end is specified under the conditions below.

======================================  ========================================
Condition                               Value
======================================  ========================================
Supply                                  1.62 to 1.98 V
Temperature                             −40 to 85 °C
Clock                                   1.2533 GHz, 50 Ω source, 40 ps edges,
                                        50 % duty, CLKN the complement of CLKP
Wanted input                            3fs + offset, 940 MHz band
Source                                  50 Ω antenna through a 1:2 balun, Q = 20
RF pad and ESD capacitance              0.25 pF from each of RFP and RFN to VSS
Balun centre tap                        AC ground only, at most 1 nF to VSS
Baseband common mode                    0.35 V, held by the BBLNA loops
I and Q output common mode              0.16 to 0.32 V over corners and samples, 0 V in power-down
I and Q load                            about 0.5 pF per output
======================================  ========================================

The benches drive the clock so. The even switch pulses are formed from
CLKP and the odd ones from CLKN, so a duty error of the clock widens the
even pulses against the odd ones and lowers the fs rejection.

The balun's centre tap must not have a DC path to ground or a supply,
because the switches would carry it to every baseband node and pull the
BBLNA inputs off their common mode. RFP and RFN take their DC from the
baseband through the switches. A centre-tap capacitor larger than 1 nF
slows the DC restore of the RF and baseband nodes. The frontend bench and
the model carry the 0.25 pF pads, and the bench carries the 1 nF centre
tap. The model treats the balanced secondary as one coil, so the centre tap
carries no current there and its capacitor has no effect on the figures.

The four sign-off corners are tt_027C_1v80, ss_n40C_1v62 and ss_085C_1v62
(slow resistors and capacitors) and ff_n40C_1v98 (fast resistors and
capacitors). The baseband low corner, set by the AC couplings of the BBLNA
and gm-cell gates, lies near 36 kHz at tt, which also removes the DC offset
of clock self-mixing.

4. Electrical characteristics
=============================

The table below gives every row of the specification at every corner, with
its limit and the source of its figure. "Extracted core" means the drawn
mixer core extracted for capacitance, with the other blocks on their
schematics. "Model" means the real-number model with its parameters from
block decks simulated at the same corner and sample (section 7). A row with
mismatch samples gives its worst sample, or the mean for the yield. The
crossing column holds the project's own rows at sf_n40C_1v98.

.. include:: characteristics.rst

The figures come from the fresh-clone CI run of 2026-12-21 at commit
15e732a (``bash .ci/run``, 25.1 minutes on eight cores and 149
CPU-minutes), in which all six configurations ended in SIGNOFF PASS. The table is generated
by ``tools/spec_table.py`` from that run's ``spec/values.csv`` files. The
project's own rows of the power-down mode, the common-mode loop and the
gm-cell matching follow from the same run, with the leakage corner
ff_085C_1v98 in the last column (``tools/spec_table.py --own``).

.. include:: own_characteristics.rst

Conversion gain is referred to the port voltage. The fs and 5fs responses
are referred to the incident wave at the port, (V + 50 I)/2. The frontend
bench drives −55 dBm tones, so its gain and image rejection are small-signal
figures. Its corner run holds 3fs tones at fs/256, fs/64, 6fs/256 and
9fs/256, a 5fs tone and an fs tone at 5fs/256, and the 3fs response at the
fs tone's offset is interpolated through the three nearest 3fs tones. The phase margins are the worst over the eight trim codes, with the
mixer side open and closed.

.. figure:: gain_vs_offset.png

   Conversion gain to I against baseband offset at the tester's code 7,
   model, from ``make sweeps`` on the circuits of commit 8103cea.

5. Trim procedure
=================

The part is trimmed once, at test, at 27 °C and 1.8 V, and keeps its code
over the whole range of temperature and supply. The tester applies code 4
and measures the complex reflection at the antenna port at 3fs + fs/64.
The procedure moves the reflection through the balun and the RF pads to
one RF side, solves the BBLNA input resistance at code 4 from the mixer's
match, and predicts the reflection at every code from
RB = (RF + Ro)/(1 + Gm·Ro) and the designed feedback-resistor ratios. The
gain rises with the code, so the highest code whose predicted S11 is
−12 dB or lower is applied. The 3 dB between that level and the −9 dB limit
is the room for temperature, supply and mismatch. Where no code reaches
−12 dB, the code of least predicted S11 is applied.

The frontend bench runs this procedure on the transistor front end, with
its tester run at 27 °C and 1.8 V on the corner's process and passives,
and simulates the corner with the code that it picks. The model bench runs
it on the model's own reflection for every corner and mismatch sample. The
table below gives, for each corner, the code, the S11 that the procedure
predicts at test, and the S11, gain to I and noise-figure estimate of the
part at the corner with that code, from the CI run of section 4.

==============  ====  =============  ============  ==========  ===========
Corner          Code  S11 at test,   S11 after     Gain to I,  NF, dB
                      predicted, dB  trim, dB      dB          (model)
==============  ====  =============  ============  ==========  ===========
tt_027C_1v80    7     −16.40         −15.27        28.65       8.97
ss_n40C_1v62    7     −14.72         −11.63        27.89       9.07
ss_085C_1v62    7     −14.72         −9.91         27.03       9.16
ff_n40C_1v98    7     −16.85         −14.87        29.46       9.23
==============  ====  =============  ============  ==========  ===========

The prediction at code 7 is about 1.1 dB better than the part reads at tt,
where test and corner coincide. ss_085C_1v62 keeps the least margin, 0.9 dB
to the −9 dB limit. The model's own trim picks code 7 at every corner and in
every mismatch sample that settled in its working state.

.. figure:: s11_vs_code.png

   S11 against trim code at each corner, model, from ``make sweeps`` on
   the circuits of commit 8103cea. The part runs at code 7 everywhere.

6. Clock phases
===============

The eight switch gates are driven by AND pulse shapers from the divided
enable windows and the two clock halves, so adjacent pulses come from
opposite clock halves and their gap comes only from the shapers' skew.

.. figure:: gate_phases.png

   The eight gate voltages over two fs periods at tt_027C_1v80, clkgen and
   the extracted core, from ``make waves`` on the circuits of commit
   3165c32. The least gap is 51.2 ps.

7. Real-number model
====================

The model ``model/wakefront_model.sv`` runs in Icarus Verilog with real
ports. It solves each switched RF side over one fs period in closed form,
with the balun as a Thevenin source (R + jωL at each harmonic) into the RF
node capacitance, and the charge balance of the eight baseband nodes with
their own admittance. Each switch has its own window, centre and
on-resistance. Each path has its own transfer to I and Q, which holds its
BBLNA gain and the weight of its gm-cell. From these the model gives the
port impedance, the conversion gain, the image rejection, the responses at
fs and 5fs, the noise figure and the in-band IIP3.

The model bench simulates, for every corner and mismatch sample, the 16
switches of the extracted core, the baseband chain of four BBLNAs and six
gm-cells in one netlist (every path its own draw) with each node terminated
by the resistance that the measured switches give it, and at the nominal
corner a two-tone run of the baseband chain. It first runs the switches and
the chain at 27 °C and 1.8 V to trim the sample as the tester would
(section 5), then runs them at the corner with that code. The model's
conversion gain is compared with the transistors' at every corner in the
row model_agreement.

8. Mismatch and yield
=====================

Mismatch is drawn with fixed seeds by the kit's mismatch models. The model
bench draws every BBLNA, gm-cell and switch separately in each sample, so
path gains, input resistances, weights and switch windows all spread as the
devices do, and each sample is trimmed at test on its own draws.

In 30 samples at tt_027C_1v80 the fs rejection held, with the least at
45.0 dB against the limit of 25 dB, and in 30 samples at ss_n40C_1v62 the
least was 41.2 dB. Every BBLNA output stayed within 36 mV of VCM at every
code in 30 samples at each of tt_027C_1v80, ss_n40C_1v62 and
ff_n40C_1v98, and the gm-cell weight's sigma was 0.58, 0.68 and 0.60 % at
those corners (``gm_char`` with 30 samples on the cells of commit
4ceb6d2). In the CI run at commit 15e732a the phase gap held in 20
samples of the phases bench (least 45.1 ps) and in 20 samples at the
crossing sf_n40C_1v98 (least 33.8 ps).

The estimated yield is the share of 200 samples at tt with the supply at
1.62 V in which every binding row that the model estimates holds (S11 after
trim, both gains, image rejection, fs rejection and the noise figure), each
sample trimmed at 27 °C and 1.8 V on its own draws. It is 1.0: every one
of the 200 samples holds, where one sample had a BBLNA latched off its
working point before the common-mode loop was rebuilt.

.. figure:: fs_rejection_histogram.png

   fs rejection over the 30 mismatch samples at tt_027C_1v80, model, from
   the fresh-clone CI run of 2026-12-21 at commit 0872082, before the
   power-down mode; the plot was not redrawn from the later run.

9. Noise figure
===============

The DSB noise figure is an estimate from .noise of the blocks, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The model folds the antenna and balun noise of every odd harmonic
up to 31fs through its own transfer and adds the white noise of each switch
averaged over its window. Each BBLNA half enters as a noise voltage, a noise
current and their correlation, read by .noise with its node terminated
three ways, and the model carries them through its switched-node solve, so
the noise of one node reaches the neighbouring paths as the signal does.
The rest of the baseband chain adds its .noise density at the I and Q
outputs.

The table below gives the estimate at the four corners at the tester's
code, from the CI run of section 4. The specification states the row at
typical. At tt_027C_1v80 in the earlier run at commit 0872082, before the
power-down mode, the noise at I split, relative to the antenna's
own noise in both sidebands of 3fs, as 1.62 (antenna and balun), 0.51
(switches), 4.03 (BBLNA input, 3.7 nV/√Hz and 1.9 pA/√Hz per node) and
1.68 (gm-cells and load), a noise factor of 7.84.

==============  ==========
Corner          NF, dB
==============  ==========
tt_027C_1v80    8.97
ss_n40C_1v62    9.07
ss_085C_1v62    9.16
ff_n40C_1v98    9.23
==============  ==========

In that earlier run the estimate was 8.62 to 9.22 dB over the 30 mismatch
samples at tt_027C_1v80 and 8.73 to 9.45 dB over the samples at 1.62 V.
The split and the sample ranges were not read again from the run of
section 4.

10. Linearity
=============

The in-band IIP3 is the two-tone intercept of the BBLNA and gm-cell chain,
measured on the baseband chain with both tones in the 3fs pattern on all
four paths and carried to the antenna by the model's gain. The gm-cells are
source-degenerated, which raises their intercept by their loop gain gm·RS.
It is −15.4 dBm at tt_027C_1v80, −17.9 and −14.8 dBm
at the slow corners and −15.8 dBm at ff_n40C_1v98, against the stretch aim
of −12 dBm. More degeneration would take the noise figure at ss_085C_1v62
over 10 dB (design notes, section 1.8). The switches' own nonlinearity is not in the figure.

11. Layout
==========

The mixer core is drawn by a Magic script from the kit's device generators.
Eight identical slices lie in one row, each with its AND gate, driver, two
switches and hold capacitor, with the RF trunks along the row, equal-length
gate and baseband wires, and a dummy capacitor column at each end. The core
passes the kit's DRC in KLayout and Magic and matches its schematic in LVS.

.. figure:: mixer_core_layout.png

   The mixer core layout (88,449 µm²), from ``make layout-png``.

12. Power-down and wake-up
==========================

With PD high every current path of the front end is cut: the bias core and
its start-up, the BBLNA inverters and common-mode loops, the gm-cell tails
and the clock generator's buffers, ring and window decode. The mixer core's
supply is switched off by ``pd_header``. The 1.2533 GHz clock may run or
stop in power-down, and nothing of it reaches the switches. The clock must
be running when PD falls, because the wake-up is counted in its cycles.
When PD falls the bias restarts, the eight phases return in order, and a
fast-settle window of 512 fs cycles (1.634 µs) bypasses the slow bias
resistors of the BBLNAs and gm-cells and boosts the common-mode loops and
the bias outputs, so that on nominal devices every node sits at its
working value when the window closes. Nothing holds the bias through
power-down.

Each node rests in power-down as given in the table below, so that the
step on leaving it is known.

=====================================  ============================================
Node                                   State in power-down
=====================================  ============================================
Baseband nodes BB0..BB7                VSS, clamped by the BBLNAs
BBLNA outputs, I and Q outputs         VSS, through the feedback and load resistors
BBLNA and gm-cell gate nodes           NMOS gates at VSS, PMOS gates at VDD
PBIAS, NBIAS, GBIAS, VCM               VDD, VSS, VSS, VSS
Switch gates g0..g7                    VSS, the core's supply switched off
CK, CKB, W0..W7, FCLK                  static, held by the clock generator
RFP, RFN and the centre tap            floating on the centre-tap capacitor
Wake timer's count                     reset
=====================================  ============================================

The figures below come from the CI run at commit 15e732a (configuration
``signoff/wake.toml``). The power-down current is the worst of operating
points with the clock held low and held high, each converged without a
transient fallback, and of eight fs periods with the clock running. The
wake-up time is read on nominal devices, on a bench without the 4fs clock,
with the mixer core held in its state at PD exit by its own drivers and
the wake timer's outputs driven by the bench at its count of 512 fs
cycles; the timer's own window is read on the timer (fs_window). It is the
later of the last time any node of the bias block, the BBLNAs and the
gm-cells is more than 20 mV from its final DC and the last time a 4.9 MHz
tone across the baseband pairs is more than 1 dB from its final level at I
and Q. The average power is P_on·(t_wake + t_look)/T_cycle + VDD·I_pd with
T_cycle = 100 ms and t_look = 3 periods of 32.768 kHz (91.6 µs).

==============  ==================  =============  ===========  =============
Corner          Power-down, µA      Wake-up, µs    P_on, mW     Average, µW
==============  ==================  =============  ===========  =============
tt_027C_1v80    0.012               1.80           7.41         6.94
ss_n40C_1v62    0.0030              1.81           5.45         5.09
ss_085C_1v62    0.036               1.80           6.18         5.81
ff_n40C_1v98    0.0040              1.80           8.58         8.02
ff_085C_1v98    2.71
==============  ==================  =============  ===========  =============

The limits of the project's own rows are 1 µA of power-down current at the
four sign-off corners and 5 µA at ff_085C_1v98, and 5 µs of wake-up, and
the aims are 0.2 µA at tt, 2 µs and 10 µW. At ff_085C_1v98 the current,
worst with the clock running, is 1.83 µA in the clock generator, 0.84 µA
in the four BBLNAs and 0.05 µA in the wake timer. The clock-running
figure is the mean of a transient at a 10 ps step ceiling and carries an
integration error of about 0.01 µA: it read −0.007 µA at ff_n40C_1v98,
where the static points read 0.004 µA. P_on is the whole front end's
power with the clock running after the window has closed, and I_pd the
current at the start of the wake-up run, which leaves out the wake timer
(0.07 µA at most, at ff_085C_1v98, in the power-down current bench). The
window closes 1.633 to 1.637 µs after PD falls at the four corners, and
the first switch-gate pulse follows PD by 4.8 to 6.0 ns, in order and
with the steady gap (benches ``wake_start`` and ``wake_window``).

The whole front end on nominal devices, with the clock and a −55 dBm tone
at 3fs + fs/64, was run from power-down at tt_027C_1v80 by
``make full_wake``, outside CI, at commit 21321bc, whose circuits are
those of section 4. PD fell after eight fs periods of the clock, and the
run lasted 3 µs beyond it. Every node of the bias block, the BBLNAs and
the gm-cells was within 20 mV of its final DC 1.77 µs after PD fell, and
the tone at I and Q within 1 dB of its final level at 1.79 and 1.81 µs, so
the whole front end wakes in 1.81 µs with the DC restore of the RF side
through the running switches and the 1 nF centre tap included. The nodes
drifted by at most 5.4 mV over the last microsecond, which bounds the
final values the run read. The run took about 80 CPU-minutes.

13. Not covered
===============

The following are not covered by the figures above.

* The noise figure is an estimate from .noise, not a periodic noise
  analysis, and the switches' noise is taken as white within each window.
* The IIP3 leaves out the mixer switches and carries the baseband chain's
  intercept to the antenna with the model's small-signal gain.
* The model bench draws no mismatch in clkgen, so clock duty and skew errors
  are not in the fs rejection samples. The phases bench covers the gap
  with the whole clock path.
* Only the mixer core is drawn. The other blocks are schematics with
  estimated wire loads, and the extraction is of capacitance only.
* The common-mode loop's crossover row is held on the nominal devices. In
  ten mismatch samples of the stability bench at ss_n40C_1v62 one sample
  crossed over at 287 kHz, below the project's 0.3 MHz.
* With mismatch the front end is not settled in the wake-up time of
  section 12. When the window closes, the feedback resistors and NBIAS
  take over and each BBLNA's differential output steps to its offset; the
  AC-coupled gm-cell gates settle from that step with their 4 µs time
  constant, so I and Q still carry a DC offset at the end of the wake-up
  time. The entry into power-down is not simulated. The wake-up time of
  the short bench is read without the 4fs clock, so the DC restore of the
  RF side through the running switches is in the whole front-end record of
  section 12 only, at tt_027C_1v80 and not at the other corners.
* The CK duty at ff_n40C_1v98 reads 49.44 %, 0.06 % outside the design
  budget of 50 ± 0.5 % (design notes, section 6.3). The phase gap rows hold.
* The 3fs response at the fs tone's offset is interpolated, which read
  within 0.02 dB of a 3fs tone at 6fs/256 interpolated the same way from its
  neighbours at tt.
* The RF pads and the centre-tap capacitor are the bench's stated port
  conditions. The centre tap's own DC restore after a supply or mode step
  is not simulated.
* The gain over baseband offset and the S11 over trim code in the plots are
  the model's.
