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
resistors, and so the match, from one tester reflection measurement.

The block diagram is shown below.

::

                 +--------+  RFP  +-------------+ BB0..7 +--------+ D0..D3 +---------+  IP IN
    antenna ---->| balun  |------>| mixer_core  |------->| bblna  |------->| gm_w100 |------> I
    50 ohm       | 1:2    |------>| 16 switches |        |  x4    |        | gm_w071 |------> Q
                 +--------+  RFN  | 8 x CH      |        +--------+        |   x6    |  QP QN
                                  +-------------+           ^   ^          +---------+
    CLKP/CLKN ----> clkgen --CK,CKB,W0..W7--^        TRIM2..0   |  iq_load     ^
    1.2533 GHz      /4 TSPC ring, windows                bias --+--------------+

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
CLKP, CLKN    input      1.2533 GHz differential clock, rail to rail
IP, IN        output     differential I baseband, for a next stage of about 0.5 pF
QP, QN        output     differential Q baseband, for a next stage of about 0.5 pF
TRIM2..TRIM0  input      static feedback-resistor code, set by the trim procedure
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
Clock                                   1.2533 GHz, 50 Ω source, 40 ps edges
Wanted input                            3fs + offset, 940 MHz band
Source                                  50 Ω antenna through a 1:2 balun, Q = 20
RF pad and ESD capacitance              0.25 pF from each of RFP and RFN to VSS
Balun centre tap                        AC ground only, at most 1 nF to VSS
Baseband common mode                    0.35 V, held by the BBLNA loops
I and Q output common mode              0.27 V at tt, set by the gm-cells and loads
I and Q load                            about 0.5 pF per output
======================================  ========================================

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
0872082 (``bash .ci/run``, 23.4 minutes on eight cores and 147
CPU-minutes), in which all three configurations ended in SIGNOFF PASS. A
repeat at commit 7aa4327, with only documents changed, gave the same
figures. The table is generated by
``tools/spec_table.py`` from that run's ``spec/values.csv`` files.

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
tt_027C_1v80    7     −16.59         −15.41        28.76       8.94
ss_n40C_1v62    7     −14.97         −12.11        28.24       9.03
ss_085C_1v62    7     −14.97         −10.18        27.18       9.14
ff_n40C_1v98    7     −16.99         −14.86        29.64       9.19
==============  ====  =============  ============  ==========  ===========

The prediction at code 7 is about 1.2 dB better than the part reads at tt,
where test and corner coincide. ss_085C_1v62 keeps the least margin, 1.2 dB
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
38.5 dB against the limit of 25 dB, the gain lay in 28.3 to 30.0 dB and the
trim picked code 7 in every sample. The phase gap held in 20 samples of the
phases bench (least 43.8 ps) and in 20 samples at the crossing
sf_n40C_1v98 (least 32.0 ps).

The estimated yield is the share of 200 samples at tt with the supply at
1.62 V in which every binding row that the model estimates holds (S11 after
trim, both gains, image rejection, fs rejection and the noise figure), each
sample trimmed at 27 °C and 1.8 V on its own draws. It is 0.995. In the one
failing sample a BBLNA settled with both outputs at 0.63 V against a VCM of
0.35 V in the tester's deck, so the sample counts as a failed part. In the
other 199 the gain lay in 26.6 to 28.6 dB, S11 after trim in −13.1 to
−14.3 dB and the fs rejection at 37.0 dB or more.

.. figure:: fs_rejection_histogram.png

   fs rejection over the 30 mismatch samples at tt_027C_1v80, model, from
   the fresh-clone CI run of 2026-12-21 at commit 0872082.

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
typical. At tt_027C_1v80 the noise at I splits, relative to the antenna's
own noise in both sidebands of 3fs, as 1.62 (antenna and balun), 0.51
(switches), 4.03 (BBLNA input, 3.7 nV/√Hz and 1.9 pA/√Hz per node) and
1.68 (gm-cells and load), a noise factor of 7.84.

==============  ==========
Corner          NF, dB
==============  ==========
tt_027C_1v80    8.94
ss_n40C_1v62    9.03
ss_085C_1v62    9.14
ff_n40C_1v98    9.19
==============  ==========

Over the 30 mismatch samples at tt_027C_1v80 the estimate is 8.62 to
9.22 dB, and over the samples at 1.62 V it is 8.73 to 9.45 dB.

10. Linearity
=============

The in-band IIP3 is the two-tone intercept of the BBLNA and gm-cell chain,
measured on the baseband chain with both tones in the 3fs pattern on all
four paths and carried to the antenna by the model's gain. The gm-cells are
source-degenerated, which raises their intercept by their loop gain gm·RS.
It is −15.3 dBm at tt_027C_1v80, −17.9 and −14.9 dBm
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

12. Not covered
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
* At the corner crossings sf_n40C_1v98 and fs_n40C_1v98 the stability bench
  finds no operating point, so the BBLNA loops are not shown there, although
  the block settles in its working state from a supply ramp. This stands in
  ``signoff/pending``.
* Mismatch at ss_n40C_1v62 moved one BBLNA's output pair to 160 mV below
  VCM in one of eight samples of a trial run, and one of the 200 yield
  samples settled with a BBLNA's outputs at 0.63 V at 27 °C and 1.8 V. The
  common-mode loop is not yet shown under mismatch, and the sign-off
  samples are at tt only.
* The 3fs response at the fs tone's offset is interpolated, which read
  within 0.02 dB of a 3fs tone at 6fs/256 interpolated the same way from its
  neighbours at tt.
* The RF pads and the centre-tap capacitor are the bench's stated port
  conditions. The centre tap's own DC restore after a supply or mode step
  is not simulated.
* The gain over baseband offset and the S11 over trim code in the plots are
  the model's.
