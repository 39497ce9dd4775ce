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

The figures below are those of the runs named in each row. Every figure
comes from the schematic (transistors with junction areas and estimated wire
loads); no block is drawn yet, and the real-number model is not built yet.

RESULTS_TABLE

## 2 Use

Two commands do all the set-up and work on a fresh machine of this kind,
from the root of a clone:

| Command | What it does |
|---|---|
| `make frontend` | installs the Python packages and runs the whole front end at the typical corner, printing every figure (about 15 CPU minutes) |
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
