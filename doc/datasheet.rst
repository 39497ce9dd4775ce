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
3165c32 (``bash .ci/run``, 26.5 minutes on eight cores), in which all three
configurations ended in SIGNOFF PASS. The table is generated by
``tools/spec_table.py`` from that run's ``spec/values.csv`` files.

Conversion gain is referred to the port voltage. The fs and 5fs responses
are referred to the incident wave at the port, (V + 50 I)/2. The frontend
bench drives −55 dBm tones, so its gain and image rejection are small-signal
figures. The phase margins are the worst over the eight trim codes, with the
mixer side open and closed.

.. figure:: gain_vs_offset.png

   Conversion gain to I against baseband offset at the model's trim code,
   from ``make sweeps`` on commit 3165c32.

5. Trim procedure
=================

The tester applies code 4 and measures the complex reflection at the antenna
port at 3fs + fs/64. The procedure moves the reflection through the balun to
one RF side, solves the BBLNA input resistance at code 4 from the mixer's
match, predicts the reflection at every code from
RB = (RF + Ro)/(1 + Gm·Ro) and the designed feedback-resistor ratios, and
applies the code of the least predicted S11. The frontend bench runs exactly
this procedure on the transistor front end. The model bench runs it on the
model's own reflection.

The table below gives the code picked at each corner and the real part of
the port impedance after trim, from the CI run of section 4.

==============  ===========  ==============  ==================
Corner          Code, part   Code, model     Re(Zin) after trim
==============  ===========  ==============  ==================
tt_027C_1v80    4            3               51.2 Ω
ss_n40C_1v62    0            0               61.3 Ω
ss_085C_1v62    0            0               70.9 Ω
ff_n40C_1v98    7            7               42.1 Ω
==============  ===========  ==============  ==================

The model reads S11 at code 4 about 2 dB better than the part at tt, so its
prediction favours code 3 there.

.. figure:: s11_vs_code.png

   S11 against trim code at each corner, model, from ``make sweeps`` on
   commit 3165c32.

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

The model bench simulates, for every corner and mismatch sample, the
baseband chain of four BBLNAs and six gm-cells in one netlist (every path
its own draw), the 16 switches of the extracted core, and at the nominal
corner a two-tone run of the baseband chain. The model's conversion gain is
compared with the transistors' at every corner in the row model_agreement.

8. Mismatch and yield
=====================

Mismatch is drawn with fixed seeds by the kit's mismatch models. The model
bench draws every BBLNA, gm-cell and switch separately in each sample, so
path gains, input resistances, weights and switch windows all spread as the
devices do. In 30 samples at tt_027C_1v80 the fs rejection held, with the
least at 34.6 dB against the limit of 25 dB. The phase gap held in 20
samples of the phases bench (least 43.5 ps) and in 20 samples at the
crossing sf_n40C_1v98 (least 31.8 ps).

The estimated yield is the share of 200 samples at tt with the supply at
1.62 V in which every binding row that the model estimates holds (S11 after
trim, both gains, image rejection, fs rejection and the noise figure). It
is 0. In
every sample the trim picks code 0 at that supply, and the noise figure
estimate then reads 14.1 to 15.6 dB against the 10 dB limit, which the
specification states at 1.8 V. Every other estimated row held in every
sample. At 1.8 V, 24 of the 30 samples met every estimated row, and the 6
others missed the noise figure by up to 0.95 dB.

.. figure:: fs_rejection_histogram.png

   fs rejection over the 30 mismatch samples at tt_027C_1v80, model, from
   the fresh-clone CI run of 2026-12-21 at commit 3165c32.

9. Noise figure
===============

The DSB noise figure is an estimate from .noise of the blocks, because
ngspice has no periodic noise analysis and its devices are silent in
transient. The model folds the antenna and balun noise of every odd harmonic
up to 31fs through its own transfer, adds the white noise of each switch
averaged over its window, and adds the noise densities that .noise gives at
the I and Q outputs of the baseband chain. At tt_027C_1v80 the estimate is
9.71 dB at the model's trim code 3, against the limit of 10 dB. The BBLNA's
input noise is the largest share (5.66 of a noise factor of 9.36), ahead of
the antenna and balun (1.67), the gm-cells and load (1.57) and the switches
(0.45). At code 0, which the trim picks at 1.62 V, the estimate is 14.7 dB.

10. Linearity
=============

The in-band IIP3 is the two-tone intercept of the BBLNA and gm-cell chain,
measured on the baseband chain with both tones in the 3fs pattern on all
four paths and carried to the antenna by the model's gain. It is
−20.1 dBm at tt_027C_1v80, −13.7 and −10.7 dBm at the slow corners and
−25.4 dBm at ff_n40C_1v98, against the stretch aim of −12 dBm. The
intercept held within 1 dB over tone levels of 5 to 20 mV at D0 at every
corner (``make sweeps`` on commit 3165c32 with the level sweep), so the
products are third-order at the 5 mV that the model bench uses. At 2.5 mV
the slow corners read 2.0 and 3.7 dB lower, where the products are
smallest. The switches' own nonlinearity is not in the figure.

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
  VCM in one of eight samples of a trial run. The sign-off samples are at
  tt only.
* The gain over baseband offset and the S11 over trim code in the plots are
  the model's.
