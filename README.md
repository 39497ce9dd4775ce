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
`cells/wakefront.spice` holding instances only. The mixer core is drawn by
the Magic script `layout/mixer_core.tcl` from the kit's device generators
(see `doc/mixer_core_layout.png`), and every bench that holds the core
simulates it as extracted. The other blocks are simulated on their
schematics, which carry junction areas and estimated wire loads.

## 1 Results

The table below gives each row of the specification at the four corners,
from the fresh-clone run of `bash .ci/run` on 2026-12-20 at commit ad4aa53,
which took 21.7 minutes of wall time on eight cores for all three sign-off
configurations. The source column says where each figure comes from.
"Extracted core" means the mixer core extracted from its layout
(capacitance only) with the other blocks on their schematics, and
"schematic" means transistors with estimated wire loads and no drawn block.
signoff's own tables label every figure of signoff/wakefront.toml
"schematic", because blocks other than the core stay schematics. Its run
notes list the blocks simulated from SPICE, the mixer core is not among
them, and the core's GDS is one of the run's inputs. No figure comes from
the real-number model, which is not built yet.

| Row | Limit | Source | tt_027C_1v80 | ss_n40C_1v62 | ss_085C_1v62 | ff_n40C_1v98 |
|---|---|---|---|---|---|---|
| S11 after trim (dB) | at most −9 | extracted core | −20.0 | −16.6 | −13.4 | −18.3 |
| S11 at code 4, before trim (dB) | printed | extracted core | −20.1 | −13.8 | −11.2 | −16.8 |
| Code picked by the trim | | extracted core | 4 | 0 | 0 | 7 |
| Re(Zin) at the port after trim (Ω) | | extracted core | 51.2 | 61.3 | 71.0 | 42.1 |
| Conversion gain to I (dB) | at least 18 | extracted core | 33.9 | 23.1 | 22.4 | 37.1 |
| Conversion gain to Q (dB) | at least 18 | extracted core | 33.8 | 23.1 | 22.4 | 37.5 |
| Gain drop, 1.22 to 11.0 MHz (dB) | at most 3 | extracted core | 0.45 | 0.48 | 0.54 | 0.55 |
| Image rejection (dB) | at least 30 at tt, 25 elsewhere | extracted core | 34.8 | 49.6 | 54.9 | 30.3 |
| Rejection of fs (dB) | at least 25 | extracted core | 58.4 | 49.2 | 53.3 | 48.1 |
| 5fs response relative to 3fs (dB) | printed | extracted core | −4.17 | −3.57 | −3.53 | −4.46 |
| Least phase gap (ps) | at least 20 | extracted core | 51.2 | 75.3 | 85.2 | 45.4 |
| Least phase gap, core alone (ps) | at least 20 | extracted core | 49.0 | 59.4 | 78.2 | 37.5 |
| Power at 1.8 V (mW) | at most 8 | extracted core | 7.34 | | | |
| BBLNA differential phase margin (deg) | at least 45 | schematic | 71.1 | 70.1 | 72.2 | 70.0 |
| BBLNA common-mode phase margin (deg) | at least 45 | schematic | 92.0 | 51.3 | 95.0 | 67.6 |
| Start-up current ratio | 0.95 to 1.05 | schematic | 1.000 | 1.000 | 1.000 | 1.000 |

Conversion gain is referred to the port voltage, which is the lower reading
wherever Re(Zin) is above 50 Ω. The fs rejection and the 5fs response are
referred to the incident wave at the port, (V + 50 I)/2, so that a mismatch
at those frequencies cannot flatter them. The phase margins are the worst
over the eight trim codes, with the mixer side open and closed and the bias
block's own current.

The phase gap held in 20 fixed-seed mismatch samples at tt_027C_1v80, with a
least gap of 43.5 ps. The project's own configuration signoff/phases_sf.toml
holds the gap at the slow-NMOS, fast-PMOS crossing sf_n40C_1v98, where it is
narrowest: 37.9 ps nominal and 31.8 ps in the worst of 20 samples. The core
alone (signoff/mixer_core.toml) passed DRC in the kit's KLayout deck and in
Magic's full rules, matched in LVS, occupies 88,449 µm² and carries 4.15 pF
of extracted wiring. Its layout fault, which lands the RFN switches on the
wrong BB tracks, failed LVS, and the fault that removes the bias start-up
device failed the start-up row, as both must. The power at tt is 2.47 mW in
clkgen, 2.03 mW in the mixer core, 0.62 mW in each BBLNA, 0.27 mW in the six
gm-cells and 0.10 mW in the bias.

Two design targets are not met, although their rows are. The power of
7.34 mW at tt is over the design ceiling of 7 mW (the limit is 8 mW), and
S11 after trim at ss_085C_1v62 is −13.4 dB against an aim of −15 dB. The
image rejection at tt and ff is set by third-order products of the bench's
four tones, now that the gain is high. The design notes give the reasons
and what was tried.

Three rows have no figure yet, because they need the real-number model:
the fs rejection over 30 mismatch samples, the noise figure and the model's
agreement with the transistors. They stand in `signoff/pending` with every
part not built yet, and the last line of the main configuration's run is
SIGNOFF OPEN. The list also holds one case of the corner crossings, where
the stability bench finds no operating point (design notes, section 2.6). The other two configurations end in SIGNOFF PASS.

## 2 Use

Two commands do all the set-up and work on a fresh machine of this kind,
from the root of a clone:

| Command | What it does |
|---|---|
| `make frontend` | installs the Python packages and runs the whole front end at the typical corner, printing every figure (about 20 minutes) |
| `make test` | installs the Python packages, runs the pytest cases, prints `signoff/pending` and runs the whole sign-off |

`make phases`, `make stability` and `make startup` run one bench at the
typical corner, and `make blocks` runs the block benches of the BBLNA and the
gm-cells at every corner. `make layout` builds the core's GDS from its
script and `make layout-png` redraws its picture. Three records are kept
outside CI, and the design notes give their results: `make trim_span` runs
the tester deck at codes 0, 4 and 7 at every corner, `make crossings` runs
each block's shortest bench at ten corner crossings, and `make op_table`
writes the operating-point table `doc/op_table.rst`.

The project needs `signoff`, the sign-off command installed on this machine,
ngspice 45, Magic, Netgen and KLayout with the SKY130 kit under `$PDK_ROOT`,
and `$PYTHON_EXE` with the klayout module. `make test` runs `signoff run` on
every configuration in `signoff/`, which runs every bench at every corner
and holds each figure to the specification, and for the drawn core checks
DRC, LVS and extraction. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which is printed by every CI run.

## 3 Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file, and the top |
| `layout/` | the Magic script of the mixer core |
| `benches/` | ngspice decks: phases, core_phases, stability, startup, the block benches and the op_ decks |
| `wakefront/` | Python measurement, trim, and the frontend and codes command benches |
| `tools/` | generators of the committed tables and of the layout picture, the operating-point table and the crossings record |
| `tests/` | pytest cases, `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the three configurations, the locked limits files and the pending list |
| `records/` | configurations of the records kept outside CI |
| `doc/` | design notes, the design review table, the operating-point table and the layout picture |
