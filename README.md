<!-- ========================================================================
     README.md -- wakefront wake-up receiver front end
     ======================================================================== -->

# wakefront

wakefront is the always-on wake-up receiver front end of a power-management
chip for sensor nodes, on SKY130. It takes a 940 MHz tone or frame from a
50 Ω antenna port, through an off-chip 1:2 balun, to differential I and Q
baseband. An eight-path passive mixer clocked at fs = 313.33 MHz converts its
third harmonic, 3fs = 940 MHz, to zero IF, so its eight 12.5 % phases come
from a 1.2533 GHz clock and not from the 3.76 GHz that carrier-rate phases
would need. Four baseband amplifiers set the input match through the mixer
and amplify, and six weighted transconductors recombine the paths into I and
Q and null the response at fs.

```
              +--------+  RFP  +-------------+ BB0..7 +--------+ D0..D3 +---------+  IP IN
  antenna --->| balun  |------>| mixer_core  |------->| bblna  |------->| gm_w100 |------> I
  50 ohm      | 1:2    |------>| 16 switches |        |  x4    |        | gm_w071 |------> Q
              +--------+  RFN  | 8 x CH      |        +--------+        |   x6    |  QP QN
                               +-------------+           ^   ^          +---------+
  CLKP/CLKN ---> clkgen --CK,CKB,W0..W7--^        TRIM2..0   |  iq_load     ^
  1.2533 GHz     /4 TSPC ring, windows                bias --+--------------+
```

The circuit is hand-written SPICE on the kit's nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po, one block a file in `cells/`, with the top
`cells/wakefront.spice` holding instances only.

## 1 Results

The table below gives each row at the four corners, from the fresh-clone run
of `bash .ci/run` (that is, `signoff run signoff/wakefront.toml`) on
2026-12-20 at commit 5a90f0c, which took 27.7 minutes of wall time on eight
cores. A second fresh-clone run at commit 44de7f5, with the locked limits
beside the clone for the lock check, gave the same figures and took 22.4
minutes. Every figure comes from the schematic, which means transistors with
junction areas and estimated wire loads. No block is drawn and the
real-number model is not built yet, so no figure comes from an extracted
layout or from the model.

| Row | Limit | tt_027C_1v80 | ss_n40C_1v62 | ss_085C_1v62 | ff_n40C_1v98 |
|---|---|---|---|---|---|
| S11 after trim (dB) | at most −9 | −22.0 | −16.4 | −13.2 | −19.0 |
| S11 at code 4, before trim (dB) | printed | −21.9 | −15.0 | −12.2 | −18.0 |
| Code picked by the trim | | 4 | 0 | 0 | 7 |
| Conversion gain to I (dB) | at least 18 | 25.5 | 20.9 | 20.2 | 28.3 |
| Conversion gain to Q (dB) | at least 18 | 25.6 | 20.9 | 20.1 | 28.3 |
| Gain drop, 1.22 to 11.0 MHz (dB) | at most 3 | 0.27 | 0.35 | 0.41 | 0.17 |
| Image rejection (dB) | at least 30 at tt, 25 elsewhere | 50.8 | 54.3 | 58.2 | 48.2 |
| Rejection of fs (dB) | at least 25 | 55.7 | 55.7 | 55.7 | 54.5 |
| 5fs response relative to 3fs (dB) | printed | −0.77 | −0.64 | −0.64 | −0.59 |
| Least phase gap (ps) | at least 20 | 44.6 | 64.4 | 73.5 | 37.9 |
| Power at 1.8 V (mW) | at most 8 | 6.17 | | | |
| BBLNA differential phase margin (deg) | at least 45 | 84.5 | 81.9 | 84.8 | 84.0 |
| BBLNA common-mode phase margin (deg) | at least 45 | 92.5 | 67.3 | 95.2 | 83.5 |
| Start-up current ratio | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 |

The phase gap also held in 20 fixed-seed mismatch samples at tt_027C_1v80,
with a least gap of 38.5 ps. The planted fault that removes the bias
start-up device failed the start-up row, as it must. The power at tt is
2.30 mW in clkgen, 1.57 mW in mixer_core, 0.48 mW in each BBLNA, 0.27 mW in
the six gm-cells and 0.10 mW in the bias.

Three rows have no figure yet, because they need the real-number model:
the fs rejection over 30 mismatch samples, the noise figure and the model's
agreement with the transistors. They stand in `signoff/pending` with every
part not built yet, and the last line of the run is SIGNOFF OPEN.

## 2 Use

Two commands do all the set-up and work on a fresh machine of this kind,
from the root of a clone:

| Command | What it does |
|---|---|
| `make frontend` | installs the Python packages and runs the whole front end at the typical corner, printing every figure (about 20 minutes) |
| `make test` | installs the Python packages, runs the pytest cases, prints `signoff/pending` and runs the whole sign-off |

`make phases`, `make stability` and `make startup` run one bench at the
typical corner, and `make blocks` runs the block benches of the BBLNA and the
gm-cells at every corner.

The project needs `signoff`, the sign-off command installed on this machine,
and ngspice 45 with the SKY130 kit under `$PDK_ROOT`. `signoff run
signoff/wakefront.toml` runs every bench at every corner and holds each
figure to the specification. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which is printed by every CI run.

## 3 Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, and the top |
| `benches/` | ngspice decks: phases, stability, startup and the block benches |
| `wakefront/` | Python measurement, trim and the frontend command bench |
| `tools/` | generators of the committed tables in `wakefront/` |
| `tests/` | pytest cases, `tests/cases/` and the planted fault in `tests/faults/` |
| `signoff/` | the configuration, the locked limits file and the pending list |
| `doc/` | design notes and the design review table |
