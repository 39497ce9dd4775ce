.. ===========================================================================
.. design_review.rst -- review findings and the runs that cover them
.. ===========================================================================

=========================
wakefront design review
=========================

1. Findings
===========

The plan was reviewed by hand calculation against the kit's device tables and
R. V. Rena's thesis on sub-sampling mixer-first RF front ends (2023) before
any circuit was drawn, and a second reading of the plan added case R1. A
review of the first release on transistors, which ran CI in a fresh clone and
a deck of its own, added cases R2 to R8, and the drawing of the core added R9
and R10. A review of the whole release, which also ran the model bench with
the codes forced and a deck of its own on the extracted core, added R11 to
R15. A review of the plan for the power-down mode and the wake-up
detector added P1 to P5, and a review of the trim-at-test release added
R16 to R20. Each finding is listed with its failing case, its fix and the
test or run that covers it. The last column says whether that test exists in
this release or is still to come, and open items stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - ss, 1.62 V, −40 °C: with PMOS gates at the 0.40 V common mode under a
       current source, the CMFB rails and gm-cell current falls to 0.4 of
       design.
     - Both BBLNA gates and the gm-cell inputs are AC-coupled, the CMFB sense
       is two grounded-source NMOS devices, VCM is 0.35 V.
     - Exists: frontend gain_i, gain_q and stability cm_phase_margin_deg at
       ss_n40C_1v62. Still to come: the operating-point note of every device
       at that corner.
   * - F2
     - high
     - Each node is charged from both RF sides, so each side sees 2RB and a
       code that moves RB by 20 % moves Zin by only 9 %.
     - Match calculated with 2RB and the conduction window, RB 340 to 450 Ω.
     - Exists: s11_untrimmed printed at every corner, the sizing note.
   * - F3
     - high
     - Pulses of Ts/8 leave no gap, and a model on ideal Ts/8 pulses reads the
       gain up to 1.2 dB high.
     - Pulse is Ts/8 less the gap, x is taken from block benches.
     - Exists: phases gap_ps and width_ps, and model_agreement from the
       frontend bench, where the model takes each switch's window from the
       extracted core.
   * - F4
     - high
     - A 204 ns window has no bin at 1.25 MHz or 10 MHz, and a 5fs tone on the
       image bin misreads gain and image rejection.
     - Tester run on 64/fs, trimmed run on 256/fs with three 3fs tones and a
       5fs tone at −5fs/256, the fs tone in its own run.
     - Exists: frontend bench, ``tests/test_measure.py`` including the 5fs
       tone on the image bin.
   * - F5
     - high
     - A path's fs gain is 1.24 times its 3fs gain, so the matching budget was
       half what it must be.
     - Sigma of at most 1 % for each gain and weight, 0.5 % systematic.
     - Exists: fs_rejection_mismatch on the model bench (30 samples at every
       corner) and the planted faults ``tests/faults/gm_w071_tail_copied.patch``
       and ``tests/faults/gm_w071_degeneration_copied.patch``, which must fail
       it.
   * - F6
     - medium
     - Switch gates and clock lines take 2.8 to 4.3 mW against 2.1 mW planned.
     - Sizing note, current-reuse BBLNA, ceiling 7 mW.
     - Exists: frontend power_mw with the power of every block printed.
   * - F7
     - medium
     - With RF equal to Ro the trim costs 2 dB of gain, and RF ratios alone
       overstate each step twofold.
     - Prediction from RB = (RF + Ro)/(1 + Gm·Ro) and the corrected match.
     - Exists: frontend trim_code and gains at the picked code,
       ``tests/test_trim.py`` at both end codes and mid range.
   * - F8
     - medium
     - A start-up failure and a working-state run that also settles at zero
       read a ratio of 1.
     - Working state pinned by .nodeset and held within 20 % of design, a
       fallback operating point fails, ramp of at least 1 ms.
     - Exists: startup bench and the planted fault that removes the start-up
       device.
   * - F9
     - medium
     - Four frontend corners, 233 model samples and 24 phases runs exceed 27
       minutes on eight cores.
     - Faults aim at short benches, frontend about 1.5 µs a corner.
     - Exists: CI wall time recorded in the README.
   * - R1
     - high
     - One BBLNA and one gm-cell a mismatch sample make path errors common to
       every path, so the fs null survives any device mismatch.
     - Each sample must simulate four BBLNA and six gm-cell instances with
       independent draws and pass each path's gain, RB and weight to the
       model.
     - Exists: the model bench's baseband deck holds the four BBLNAs and six
       gm-cells of the top in one netlist, and its switch deck the 16
       switches of the extracted core, so each path and switch has its own
       draw in every sample.
   * - R2
     - high
     - At code 4 Re(Zin) at the port was 52.6 Ω at tt, 67.3 and 78.1 Ω at
       the ss corners and 40.1 Ω at ff, and the whole code range moved S11
       by 0.5 to 3.3 dB, so the trim picked an end code at three corners.
     - Ro raised to 6.2 kΩ and Gm to 4.3 mS, RF = RF4·(0.30 + 0.175·code),
       S = 0.467, and a trim model whose reactance follows RB. The code now
       moves Re(Zin) by 8 to 11 Ω at every corner and the trim picks code 4
       at tt. At ss_085C_1v62 S11 after trim is −13.4 dB against the aim of
       −15 dB, because more reach would need RB below 1/Gm.
     - Exists: ``make trim_span`` (tester run at codes 0, 4 and 7 at every
       corner, in the design notes), frontend s11_db, s11_untrimmed_db,
       trim_code and zin_real_ohm, ``tests/test_trim.py``.
   * - R3
     - medium
     - Conversion gain was 20.15 dB at ss_085C_1v62, under 3 dB of margin
       before extraction and before the trim lowers RB there.
     - BBLNA gain raised by 8 dB at code 4 with the match change of R2, and
       I and Q loads of 8.7 kΩ. The least gain at the picked code is
       22.4 dB (ss_085C_1v62, extracted core). Power at tt is 7.34 mW,
       over the 7 mW ceiling, as recorded in the design notes.
     - Exists: frontend gain_i_db, gain_q_db and power_mw at every corner.
   * - R4
     - medium
     - At 5fs the port is about 26 Ω, so its voltage is about 3 dB below the
       incident wave, and h5_rel_db read −0.77 dB at tt against about −4.4 dB
       for a 50 Ω source of equal available power.
     - The fs and 5fs responses, and the 3fs response they are compared
       with, are referred to the incident wave (V + 50 I)/2 at the port.
       Conversion gain stays referred to the port voltage.
     - Exists: frontend h5_rel_db and fs_rejection_db, and the mismatched-port
       cases of ``tests/test_measure.py`` (fs worst taken in both orders).
   * - R5
     - medium
     - The operating-point note of F1 was missing.
     - A generated table of every analog MOS at ss_n40C_1v62 and
       ff_n40C_1v98, with the headroom budget checked at ss_n40C_1v62.
     - Exists: ``make op_table`` writes ``doc/op_table.rst``, the note in the
       design notes, ``tests/test_op_table.py``.
   * - R6
     - medium
     - No block had been run at the crossings that the ranges allow.
     - Each block's shortest bench at ten crossings, outside CI. Every row
       that ran held. At sf_n40C_1v98 and fs_n40C_1v98 the stability bench
       finds no operating point, while a power-up transient of the BBLNA
       settles in its working state there. That case is listed in
       ``signoff/pending``.
     - Exists: ``make crossings`` with ``records/crossings.toml`` and its
       record ``records/crossings.md``, results in the design notes.
   * - R7
     - medium
     - The least gap was 30.7 ps at sf_n40C_1v98 on the schematic, and
       26.4 ps in the worst tt mismatch seed moved there.
     - The gap is judged on the extracted core at sf and fs with 20 mismatch
       samples. It is 13 ps clear of the limit there after the skew of R9,
       and sf_n40C_1v98 is kept as rows of the project's own configuration.
     - Exists: ``signoff/phases_sf.toml`` in CI (nominal and 20 samples),
       sf and fs in ``make crossings``.
   * - R8
     - low
     - Stability ran at code 4 with an ideal 10 µA reference, and the output
       common mode missed VCM by −20 to +33 mV.
     - The stability bench runs every code with the mixer side open and
       closed, fed from the bias block, and prints the worst margins. The CM
       error reaches no later stage through the coupling capacitors, as the
       design notes explain.
     - Exists: stability at every corner (worst CM margin 51.3° at
       ss_n40C_1v62).
   * - R9
     - medium
     - The extracted wiring loads the pulse-start path, so the gap rose to
       118 ps and the pulse narrowed to 276 ps at ss_085C_1v62, which lowers
       the conduction window, the gain and the match at the slow corners.
     - The second inverter's pull-down (XMNB) widened from 1.6 to 2 µm.
     - Exists: phases, phases_sf and core_phases on the extracted core.
   * - R10
     - low
     - The extracted CK and CKB loads moved the clock duty to 49.4 % at
       ff_n40C_1v98, outside the 50 ± 0.5 % budget.
     - The final NMOS of both clock buffers trimmed from 6.6 to 6.4 µm,
       which holds 49.55 to 50.38 % at the four corners and sf_n40C_1v98.
     - Run: a copy of the phases bench with duty measures, recorded in the
       design notes.
   * - R11
     - high
     - The trim re-ran at every corner's temperature and supply and chose
       the least S11, which no limit asks for. At 1.62 V it picked code 0,
       where the gain fell to 22.7 dB and the noise figure rose to 14.7 dB,
       and the yield read 0 of 200.
     - The tester trims once, at 27 °C and 1.8 V on the part's process and
       passives, and the part holds that code everywhere. The code is the
       highest whose predicted S11 at test reaches −12 dB, or the least
       predicted S11 where none does. The frontend bench runs its tester
       deck at those conditions, and the model bench trims every sample
       there.
     - Exists: frontend and model at every corner and sample, which print
       trim_code, the S11, the gains and the noise figure; the yield row.
   * - R13
     - medium
     - The noise figure held at tt with 0.29 dB to spare and missed 10 dB in
       6 of 30 samples. The BBLNA noise was read at a fixed 570 Ω per node
       for a window of 0.11, where the switch deck measures 0.085, and was
       added per path outside the mixer solve.
     - The switch deck runs first and gives each node its termination from
       the measured windows and on-resistances. The baseband deck gives each
       BBLNA half a noise voltage, a noise current and their correlation,
       and the model carries them through the switched-node solve.
     - Exists: model at every corner and in 30 samples at tt, which print
       nf_db with its split; pytest closed forms of the noise terms.
   * - R14
     - medium
     - The gain spread from 22.4 to 37.9 dB over the corners, and a fixed
       detector threshold would move by as much.
     - The trim at test alone brought every corner to code 7 (35.2 to
       38.5 dB on the model). The gm-cells are source-degenerated and the
       loads lowered, so the gm stage gain is a ratio of poly resistors and
       8 dB lower, and the weights stay ratios of like parts.
     - Exists: frontend gain_i and gain_q at every corner; model gain in 30
       samples at tt.
   * - R15
     - medium
     - No bench held the RF pads, and nothing said that the balun's centre
       tap must have no DC path.
     - 0.25 pF from each of RFP and RFN to VSS in the frontend bench, the
       trim's de-embedding and the model, a 1 nF centre-tap capacitor in
       the bench, and both stated in the datasheet's operating conditions.
     - Exists: frontend and model at every corner; pytest of the balun
       network.
   * - R12
     - high
     - One BBLNA in eight left its working point under mismatch at
       ss_n40C_1v62, both outputs 0.16 V below VCM, because the common-mode
       loop had 13 to 22 dB of gain, and the model bench's node screen had
       been widened to 0.25 V.
     - The common-mode loop is rebuilt on NMOS diode level shifters at a
       defined current with an error pair that drives vp without a diode
       load, 55 to 59 dB of loop gain. The node screen is 0.1 V, the
       headroom.
     - Exists: cm_hold in signoff/cm_loop.toml, every output within 50 mV
       of VCM at every code in 30 samples at tt_027C_1v80, ss_n40C_1v62 and
       ff_n40C_1v98; stability cm_loop_gain_db.
   * - R17
     - high
     - The common-mode loop crossed over at 4.8 to 63 kHz and settled in
       about 65 µs, because its translation ran on a weak-inversion sense
       current of 0.27 to 27 nA.
     - The translation runs at 1.25 µA and the error pair at 10 µA, the
       loop crosses over at 0.35 to 0.65 MHz, and a fast-settle window of
       512 fs cycles after PD falls bypasses the slow gate-bias resistors
       and precharges the loop.
     - Exists: cm_crossover and cm_margin_settle in signoff/cm_loop.toml;
       wake_time in signoff/wake.toml at the four sign-off corners.
   * - R19
     - medium
     - The gm-cell weight's sigma sat at the 1 % budget, set by the tail
       current ratio.
     - The tails have four times their area at the same W/L, with the PBIAS
       diode scaled alike. The sigma fell by 20 to 30 %, and the input pair
       and degeneration now set most of it.
     - Exists: fs_rejection_mismatch at tt in signoff/wakefront.toml and
       fs_rejection_mismatch_ss at ss_n40C_1v62 in signoff/gm_match.toml;
       gm_weight at the four corners, which both gm-cell faults fail.
   * - P2
     - high
     - Leakage in power-down: an always-on domain and the off PMOS of the
       drivers exceed 1 µA at ff_085C_1v98, and a transient cannot reach
       the leakage steady state.
     - Every current path is cut and every node held at a rail in
       power-down, and the current is read from operating points that must
       converge without a transient fallback, at each static clock level,
       and from a transient with the clock running. The supply header of
       the clock path is left to the logic's supplies.
     - Exists: pd_current and pd_current_hot in signoff/wake.toml, and the
       clock-gate fault, which must fail pd_current_hot.
   * - P3
     - high
     - A whole-front-end wake run costs about 68 CPU-minutes a corner.
     - The wake_time bench runs the bias, BBLNAs, gm-cells, the static
       mixer core and clkgen without the 4fs clock, with the wake timer's
       outputs driven by the bench at the count stated in its netlist;
       the wake_window bench runs the timer itself. The whole front end
       with the clock and an RF tone is the record ``make full_wake``.
     - Exists: wake_time at the four corners and fs_window on the timer,
       both in signoff/wake.toml; the record in the datasheet, section
       12.
   * - P5
     - medium
     - Slow nodes on wake-up (CMFB bias filter, GBIAS under 34 pF of
       couplings, gm_w071 gate RC of 4.7 µs), undefined power-down states,
       and the DC restore into the centre-tap capacitor.
     - Every node has a stated power-down state, the baseband nodes are
       clamped to VSS, and the window closes the fast-settle switches on
       every slow node. The centre tap is bounded at 1 nF.
     - Exists: wake_time and wake_settled at the four corners; the whole
       front-end record with the 1 nF centre tap.
