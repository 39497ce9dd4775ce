# ============================================================================
# blocks.py -- block benches that feed the real-number model
# ============================================================================
"""Short block simulations whose results parameterise the real-number model.

Three decks run in one corner and sample, each a separate ngspice process
that includes signoff's header and netlist:

* switches: the extracted mixer core clocked by driven CK, CKB and enable
  windows, with the RF side and every baseband node held at the bias
  block's VCM, so the current of each node source gives each switch's
  conductance in time;
* baseband: the four BBLNAs, six gm-cells, I/Q load and bias of the top,
  each baseband node driven through the source resistance that the
  measured switches and the balun give it, with the node admittance and
  path transfer of each trim code asked for, and the .noise that splits
  each BBLNA's input noise into voltage, current and correlation;
* two_tone: the baseband chain driven in the 3fs pattern by two tones, for
  the third-order intercept of the BBLNA and gm-cell chain.

Each deck draws its own mismatch from the sample's seed. The baseband deck
holds every path in one netlist, so every BBLNA and gm-cell has its own draw.
"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import FS_HZ, balun
from .waveform import WaveformError, fit_tones, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "wakefront.spice"

SPICE_INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set num_threads=1"]

# ngspice output that voids a run
RUN_FAULTS    = (r"(?im)^\s*error", r"Transient op started", r"(?i)timestep too small")
SOLVER_FAULTS = RUN_FAULTS + (r"(?i)no convergence", r"(?i)singular matrix")

# ---------------------------------------------------------------- bench constants
OFFSET_HZ       = FS_HZ / 64      # baseband offset of the wanted tone
PERIOD_S        = 1 / FS_HZ
CODES           = range(8)
SOURCE_OHM      = 50.0            # antenna
COUPLING_F      = 1e-6
# noiseless node terminations of the .noise runs beside the mixer's own
SHORT_OHM       = 1.0
# A larger open resistance leaves the coupling node all but floating and
# stalls the operating point.
OPEN_OHM        = 1e6
TERMINATIONS    = ("mixer", "short", "open")
# The fit of each BBLNA's input noise may give a correlation a little above
# one from rounding alone, when one device's noise sets both sources.
CORRELATION_TOLERANCE = 1e-3
OUTPUT_LOAD_F   = 0.5e-12
# A BBLNA node this far off VCM voids the code. The limit follows the
# headroom budget rather than the worst sample: 0.1 V off VCM costs the
# switch about a quarter of its gate drive or the BBLNA NMOS most of its
# drain margin at ss_n40C_1v62.
NODE_LIMIT_V    = 0.1

# switch deck
CLOCK_EDGE_S    = 40e-12
WINDOW_EDGE_S   = 80e-12
WINDOW_LEAD_S   = 265e-12         # enable opens this far ahead of its clock half
WINDOW_LAG_S    = 120e-12         # and closes this far after it
CLOCK_OHM       = 100.0
WINDOW_OHM      = 300.0
PROBE_V         = 0.02            # RF sides held at VCM +/- this
# 20 ps and KLU read the windows 0.3 % wider than 10 ps and the sparse
# solver, the same for every switch, in a third less time
SWITCH_STEP_S   = 20e-12
SWITCH_SETTLE_S = 500e-12         # after the first clock edge, before the measured period
# A tester's switches that serve only the code choice run looser, which
# reads each window within 0.1 % at 1.8 V in 40 % less time.
LOOSE_OPTIONS   = "reltol=2e-3 trtol=14"
TIGHT_OPTIONS   = "reltol=1e-3 trtol=7"

# two-tone deck
TONE_OFFSETS_HZ = (FS_HZ / 64, FS_HZ / 64 + FS_HZ / 256)
TONE_D0_V       = 5e-3            # each tone at D0, about -40 dBm at the antenna
TWO_TONE_SETTLE = 64 * PERIOD_S
TWO_TONE_WINDOW = 256 * PERIOD_S
TWO_TONE_STEP_S = 1e-9


# The baseband deck runs powered up, so the wake timer's nets are tied.
POWERED_UP = {"pdi": "VSS", "fs": "VSS", "pdb": "VDD", "fsb": "VDD"}


class NotWorking(WaveformError):
    """The deck converged, but a loop sits outside its working state."""


# ---------------------------------------------------------------- netlist pieces
def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def baseband_subckt():
    """The top's BBLNA, gm-cell, load and bias instances as subckt baseband.

    The lines are taken from cells/wakefront.spice as they stand, so the
    recombination signs and the wiring are those of the product.
    """
    lines = join_continuations(TOP.read_text())
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", "wakefront"]]
    if len(starts) != 1:
        raise WaveformError(f"{TOP}: expected one .subckt wakefront")
    body = []
    for line in lines[starts[0] + 1:]:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".ends":
            break
        if tokens and tokens[0][0] in "xX" and tokens[-1].lower() not in ("clkgen", "mixer_core", "wake_timer", "pd_header"):
            body.append(" ".join(POWERED_UP.get(token, token) for token in tokens))
    kinds = [line.split()[-1].lower() for line in body]
    for kind, count in (("bblna", 4), ("gm_w100", 2), ("gm_w071", 4), ("iq_load", 1), ("bias", 1)):
        if kinds.count(kind) != count:
            raise WaveformError(f"{TOP}: expected {count} {kind}, found {kinds.count(kind)}")
    ports = " ".join([f"bb{node}" for node in range(8)] +
                     ["IP", "IN", "QP", "QN", "TRIM0", "TRIM1", "TRIM2", "VDD", "VSS"])
    return [f".subckt baseband {ports}"] + body + [".ends baseband"]


def hold_capacitors(netlist):
    """Capacitors from each BB node to VSS in the mixer core of ``netlist``.

    The lines are copied onto the bench's nodes bb0..bb7, so the baseband deck
    loads each node with the core's own CH and wiring capacitance.
    """
    lines = join_continuations(Path(netlist).read_text())
    inside = False
    found = {node: [] for node in range(8)}
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == "mixer_core"
            continue
        if tokens[0].lower() == ".ends":
            inside = False
            continue
        if not inside or len(tokens) < 4:
            continue
        first, second = tokens[1].upper(), tokens[2].upper()
        capacitor = tokens[0][0] in "cC" or "cap_mim" in line.lower()
        if not capacitor or "VSS" not in (first, second):
            continue
        other = second if first == "VSS" else first
        match = re.fullmatch(r"BB([0-7])", other)
        if match:
            node = int(match.group(1))
            name = f"{tokens[0]}_hold{node}"
            found[node].append(" ".join([name, f"bb{node}", "0"] + tokens[3:]))
    empty = [node for node, items in found.items() if not items]
    if empty:
        raise WaveformError(f"{netlist}: no hold capacitor found on BB{empty}")
    return [line for node in range(8) for line in found[node]]


# ---------------------------------------------------------------- running ngspice
def signoff_environment():
    """Header, netlist, run folder, supply and temperature that signoff gives a command bench."""
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_TEMP"]))



def spice_environment(folder):
    """The .spiceinit of a run folder and the environment of its ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    return dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))


def check_output(name, code, text, folder, patterns):
    """A non-zero exit, or output that matches one of ``patterns``, voids the run."""
    if code != 0:
        raise WaveformError(f"{name}: ngspice exit {code}, see {folder}")
    for pattern in patterns:
        if re.search(pattern, text):
            raise WaveformError(f"{name}: ngspice output matches '{pattern}', see {folder}")


def run_deck(name, text, folder):
    """Run one deck in ``folder``; its output, with its messages apart so
    that they cannot break an echoed line, is returned after the checks."""
    folder = Path(folder)
    environment = spice_environment(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path, message_path = folder / f"{name}.log", folder / f"{name}.err"
    with log_path.open("w") as log, message_path.open("w") as messages:
        code = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                              stderr=messages, env=environment).returncode
    log = log_path.read_text(errors="replace")
    check_output(name, code, log + message_path.read_text(errors="replace"), folder, SOLVER_FAULTS)
    return log


def echoed(log, names):
    """Values printed as ``name = number``; every name must be there once."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise WaveformError(f"{match.group(1)} printed twice")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise WaveformError(f"unparsed value in: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise WaveformError(f"missing from the log: {', '.join(missing[:5])}")
    for name, value in values.items():
        if not math.isfinite(value):
            raise WaveformError(f"{name} is {value}")
    return values


def header_lines(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}"]


def trim_lines(code, vdd):
    return [f"Vtrim{bit} trim{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(3)]


def alter_code(code, vdd):
    return [f"alter vtrim{bit} = {vdd if (code >> bit) & 1 else 0}" for bit in range(3)]


def mixer_side_ohm(switches, source_ohm=SOURCE_OHM, frequency=3 * FS_HZ + OFFSET_HZ):
    """Source resistance of each baseband node: its two switches to the balun.

    Node m is joined to RF+ by the switch of phase m and to RF- by that of
    phase m + 4, each for its window x, through its on-resistance and the
    real part of the side's Thevenin source at 3fs, so the node sees the
    conductance x/(R + rsw) of each. This is the thesis' limit of small
    source inductance and RF node capacitance. The model's own switched
    solve replaces it in the estimate, and the decks use it as the working
    termination.
    """
    _, source = balun.side_source(frequency, source_ohm)
    resistances = []
    for node in range(8):
        conductance = 0.0
        for phase, side in ((node, "plus"), ((node + 4) % 8, "minus")):
            item = switches[(phase, side)]
            conductance += item["x"] / (source.real + item["rsw"])
        resistances.append(1 / conductance)
    return resistances


def termination_admittance(resistance, frequency):
    """Admittance of a node's termination with its coupling capacitor."""
    return 1 / (resistance + 1 / (2j * math.pi * frequency * COUPLING_F))


def mixer_side_lines(netlist, sources, termination):
    """Each node: AC-coupled drive through the mixer's source resistance.

    ``sources[node]`` holds the lines that drive net drv<node>, and
    ``termination[node]`` is that node's resistance. The resistor is
    noiseless, because the model adds the source and switch noise of the
    mixer itself.
    """
    if len(termination) != 8 or not all(value > 0 for value in termination):
        raise WaveformError(f"node terminations must be eight positive resistances: {termination}")
    lines = []
    for node in range(8):
        lines += sources[node] + [
            f"Ccpl{node} drv{node} cpl{node} {COUPLING_F:g}",
            f"Rmix{node} cpl{node} mix{node} {termination[node]:.6g} noisy=0",
            f"Vnode{node} mix{node} bb{node} 0",
        ]
    return lines + hold_capacitors(netlist)


def alter_terminations(resistances):
    return [f"alter rmix{node} = {resistance:.6g}" for node, resistance in enumerate(resistances)]


# ---------------------------------------------------------------- baseband deck
def nodesets(loops_only=False):
    """Working-state guesses, as in bblna_char and gm_char.

    The decks allow gmin stepping but no source stepping and no transient
    operating point, so the bias block and the four loops need these to
    settle in their working state at every corner and sample. With
    ``loops_only`` only the bias block's nodes, each loop's vp and the
    BBLNA outputs are guessed. ngspice clears a matrix row for every
    nodeset in each iteration that holds them, which made 130 guesses cost
    ten times the devices' own evaluation, and the baseband deck runs 19
    operating points: the 20 guesses took 24 iterations at 0.084 s an
    operating point where the 130 took 16 at 0.18 s.
    """
    base = "xbase"
    guesses = {
        f"{base}.xbias.pgate": "{vdd-1.2}", f"{base}.xbias.ngate": "0.72",
        f"{base}.xbias.xstart": "0.03", f"{base}.xbias.vref": "0.71",
        f"{base}.pbias": "{vdd-1.2}", f"{base}.gbias": "0.15", f"{base}.nbias": "0.76",
        f"{base}.vcm": "0.35", "ip": "0.3", "in": "0.3", "qp": "0.3", "qn": "0.3",
    }
    for node in range(8):
        guesses[f"bb{node}"] = guesses[f"mix{node}"] = guesses[f"cpl{node}"] = "0.35"
    for path in range(4):
        amplifier = f"{base}.xbb{path}"
        guesses.update({
            f"{base}.d{path}p": "0.35", f"{base}.d{path}n": "0.35",
            f"{amplifier}.sense": "0.35", f"{amplifier}.refsource": "0.35",
            f"{amplifier}.tail": "0.35", f"{amplifier}.vp": "{vdd-0.95}",
            f"{amplifier}.gpp": "{vdd-0.95}", f"{amplifier}.gpn": "{vdd-0.95}",
            f"{amplifier}.eb": "{vdd-1.0}", f"{amplifier}.shiftbias": "{vdd-1.15}",
            f"{amplifier}.sensehi": "1.0", f"{amplifier}.refhi": "1.0",
            f"{amplifier}.sinkgate": "0.75", f"{amplifier}.nbl": "0.76",
            f"{amplifier}.gnp": "0.76", f"{amplifier}.gnn": "0.76",
        })
        for node in ("fp1", "fp2", "fp3", "fn1", "fn2", "fn3"):
            guesses[f"{amplifier}.{node}"] = "0.35"
    for cell in ("xgi0", "xgi1", "xgi3", "xgq2", "xgq1", "xgq3"):
        guesses[f"{base}.{cell}.tail"] = "1.2"
    if loops_only:
        outputs = {f"{base}.d{path}{end}" for path in range(4) for end in "pn"}
        guesses = {node: value for node, value in guesses.items()
                   if node.startswith(f"{base}.xbias.") or node.endswith(".vp") or node in outputs
                   or node in {f"{base}.{net}" for net in ("pbias", "gbias", "nbias", "vcm")}}
    items = [f"v({node})={value}" for node, value in guesses.items()]
    return [".nodeset " + " ".join(items[start:start + 6]) for start in range(0, len(items), 6)]


def baseband_deck(header, netlist, vdd, codes, termination, noise_codes=(), offset_hz=OFFSET_HZ):
    lines = header_lines("model bench: baseband chain, every trim code", header, netlist)
    lines += baseband_subckt()
    sources = [[f"Vdrv{node} drv{node} 0 dc 0 ac 0"] for node in range(8)]
    lines += [f"VDD vdd 0 {vdd}"] + trim_lines(codes[0], vdd)
    lines += mixer_side_lines(netlist, sources, termination)
    nodes = " ".join(f"bb{node}" for node in range(8))
    lines += [f"Xbase {nodes} ip in qp qn trim0 trim1 trim2 vdd 0 baseband"]
    lines += [f"Cload_{output} {output} 0 {OUTPUT_LOAD_F:g}" for output in ("ip", "in", "qp", "qn")]
    # Every analysis finds its own operating point, so the direct iteration from
    # the nodesets is tried first and gmin stepping is left for the points
    # where it fails. The operating points and AC runs use KLU, and .noise,
    # which ngspice runs only on the sparse solver, switches to it: the same
    # figures as the sparse solver throughout, in three quarters of the time
    # on a tester deck. Every deck runs its codes on the same solver, so a
    # code run twice repeats exactly.
    lines += nodesets(loops_only=True) + [".options gminsteps=10 srcsteps=0 klu", ".control",
                                          "optran 1 1 0 0 1u 0"]

    names = []
    frequency = f"{offset_hz:.9g}"
    for code in codes:
        lines += alter_code(code, vdd) + ["op"]
        tag = f"c{code}"
        lines.append(f"let {tag}_vcm = v(xbase.vcm)")
        lines.append(f"echo \"{tag}_vcm = $&{tag}_vcm\"")
        names.append(f"{tag}_vcm")
        for path in range(4):
            for end, node in (("p", f"xbase.d{path}p"), ("n", f"xbase.d{path}n"), ("i", f"bb{path}"),
                              ("j", f"bb{path + 4}")):
                lines.append(f"let {tag}_cm{path}{end} = v({node})")
                lines.append(f"echo \"{tag}_cm{path}{end} = $&{tag}_cm{path}{end}\"")
                names.append(f"{tag}_cm{path}{end}")
        lines.append(f"let {tag}_idd = -i(vdd)")
        lines.append(f"echo \"{tag}_idd = $&{tag}_idd\"")
        names.append(f"{tag}_idd")

        # one path driven at a time, differentially
        for path in range(4):
            plus, minus = path, path + 4
            lines += [f"alter @vdrv{plus}[acmag] = 0.5", f"alter @vdrv{minus}[acmag] = 0.5",
                      f"alter @vdrv{minus}[acphase] = 180",
                      f"ac lin 1 {frequency} {frequency}"]
            probes = {
                "vp": f"v(bb{plus})", "vn": f"v(bb{minus})",
                "ip": f"i(vnode{plus})", "in": f"i(vnode{minus})",
                "d": f"v(xbase.d{path}p) - v(xbase.d{path}n)",
                "i": "v(ip) - v(in)", "q": "v(qp) - v(qn)",
            }
            for key, expression in probes.items():
                for part in ("real", "imag"):
                    name = f"{tag}_p{path}_{key}_{part[:2]}"
                    lines.append(f"let {name} = {part}({expression})")
                    lines.append(f"echo \"{name} = $&{name}\"")
                    names.append(name)
            lines += [f"alter @vdrv{plus}[acmag] = 0", f"alter @vdrv{minus}[acmag] = 0",
                      f"alter @vdrv{minus}[acphase] = 0"]

        if code not in noise_codes:
            continue

        # output noise densities at the mixer's termination, then with every node shorted and open
        lines.append("option sparse")
        outputs = [("ni", "v(ip, in)"), ("nq", "v(qp, qn)")]
        for kind in TERMINATIONS:
            if kind != "mixer":
                lines += alter_terminations(termination_resistances(termination, kind))
            outputs += [(f"nd{path}_{kind}", f"v(xbase.d{path}p, xbase.d{path}n)") for path in range(4)]
            for key, output in outputs:
                name = f"{tag}_{key}"
                # A failed run would leave the last spectrum in place to be read.
                lines.append("destroy all")
                lines.append(f"noise {output} vdrv0 lin 1 {frequency} {frequency}")
                lines.append(f"let {name} = onoise_spectrum^2")
                lines.append(f"echo \"{name} = $&{name}\"")
                names.append(name)
            outputs = []
        lines += alter_terminations(termination) + ["option klu"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def complex_of(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def termination_resistances(termination, kind):
    return {"mixer": list(termination), "short": [SHORT_OHM] * 8, "open": [OPEN_OHM] * 8}[kind]


def bblna_sources(densities, gain, admittances, terminations, frequency):
    """Input noise of one BBLNA, per node, from its output noise at three terminations.

    Each half sees its termination Gs and holds a noise voltage e in series
    with its input and a current i drawn from its node, so that the half's
    share of the output density is |A|^2 |Gs e - i|^2 / |Gs + Y|^2. Both
    halves are taken alike. ``densities`` and ``terminations`` are keyed by
    the kinds of TERMINATIONS, each termination a pair of resistances.
    Returns the voltage and current densities of one node and the real part
    of their correlation <e i*>; its imaginary part is not measured.
    """
    scale = 1 / min(terminations["mixer"])
    matrix, right = [], []
    for kind in TERMINATIONS:
        row = np.zeros(3)
        for resistance, admittance in zip(terminations[kind], admittances):
            source = termination_admittance(resistance, frequency)
            weight = abs(gain) ** 2 / abs(source + admittance) ** 2
            row += weight * np.array([abs(source / scale) ** 2, -2 * source.real / scale, 1.0])
        matrix.append(row)
        right.append(densities[kind])
    solution = np.linalg.solve(np.array(matrix), np.array(right))
    voltage, correlation, current = solution[0] / scale ** 2, solution[1] / scale, solution[2]
    if not (voltage > 0 and current > 0):
        raise WaveformError(f"BBLNA noise fit gives {voltage:.3e} V^2/Hz and {current:.3e} A^2/Hz")
    coefficient = correlation / math.sqrt(voltage * current)
    if abs(coefficient) > 1 + CORRELATION_TOLERANCE:
        raise WaveformError(f"BBLNA noise fit gives a correlation of {coefficient:.4f}")
    correlation = max(-1.0, min(1.0, coefficient)) * math.sqrt(voltage * current)
    return voltage, current, correlation


def baseband_results(values, codes, termination, noise_codes=(), offset_hz=OFFSET_HZ):
    """Per code: node admittances, path transfers and, where run, noise densities."""
    results = {}
    for code in codes:
        tag = f"c{code}"
        vcm = values[f"{tag}_vcm"]
        for path in range(4):
            levels = {end: values[f"{tag}_cm{path}{end}"] for end in "pnij"}
            if max(abs(level - vcm) for level in levels.values()) > NODE_LIMIT_V:
                raise NotWorking(f"code {code}: BBLNA {path} nodes at "
                                    + ", ".join(f"{level:.3f}" for level in levels.values())
                                    + f" V, VCM {vcm:.3f} V: not the working state")
        admittance = [0j] * 8
        transfer_i, transfer_q, gain = [], [], []
        for path in range(4):
            prefix = f"{tag}_p{path}"
            node_plus, node_minus = complex_of(values, f"{prefix}_vp"), complex_of(values, f"{prefix}_vn")
            current_plus = complex_of(values, f"{prefix}_ip")
            current_minus = complex_of(values, f"{prefix}_in")
            differential = node_plus - node_minus
            if abs(differential) == 0 or node_plus == 0 or node_minus == 0:
                raise WaveformError(f"code {code}: path {path} has no input signal")
            # ngspice's source current flows from its + node through it to its - node
            admittance[path] = current_plus / node_plus
            admittance[path + 4] = current_minus / node_minus
            transfer_i.append(complex_of(values, f"{prefix}_i") / differential)
            transfer_q.append(complex_of(values, f"{prefix}_q") / differential)
            gain.append(complex_of(values, f"{prefix}_d") / differential)
        offset = max(abs(values[f"{tag}_cm{path}{end}"] - vcm) for path in range(4) for end in "pnij")
        results[code] = {
            "vcm": vcm, "idd": values[f"{tag}_idd"], "offset": offset, "admittance": admittance,
            "transfer_i": transfer_i, "transfer_q": transfer_q, "gain": gain, "bblna_noise": None,
        }
        if code not in noise_codes:
            continue

        # each BBLNA's input noise, and the gm-cells' as the rest at I and Q
        sources = []
        for path in range(4):
            densities = {kind: values[f"{tag}_nd{path}_{kind}"] for kind in TERMINATIONS}
            terminations = {kind: [termination_resistances(termination, kind)[node]
                                   for node in (path, path + 4)] for kind in TERMINATIONS}
            sources.append(bblna_sources(densities, gain[path], (admittance[path], admittance[path + 4]),
                                         terminations, offset_hz))
        noise_i, noise_q = values[f"{tag}_ni"], values[f"{tag}_nq"]
        carried_i = sum(values[f"{tag}_nd{path}_mixer"] * abs(transfer_i[path] / gain[path]) ** 2
                        for path in range(4))
        carried_q = sum(values[f"{tag}_nd{path}_mixer"] * abs(transfer_q[path] / gain[path]) ** 2
                        for path in range(4))
        results[code].update({
            "bblna_noise": sources,
            # what the BBLNA outputs carry is taken out, leaving gm-cells, load and bias
            "gm_noise_i": max(noise_i - carried_i, 0.0), "gm_noise_q": max(noise_q - carried_q, 0.0),
            "noise_i": noise_i, "noise_q": noise_q,
        })
    return results


def run_baseband(folder, header, netlist, vdd, termination, codes=tuple(CODES), noise_codes=(),
                 name="baseband", offset_hz=OFFSET_HZ):
    codes = list(codes)
    unknown = [code for code in noise_codes if code not in codes]
    if unknown:
        raise WaveformError(f"noise asked at codes {unknown} outside the deck's {codes}")
    text, names = baseband_deck(header, netlist, vdd, codes, termination, noise_codes, offset_hz)
    log = run_deck(name, text, folder)
    return baseband_results(echoed(log, names), codes, termination, noise_codes, offset_hz)


def same_draws(first, second, tolerance=1e-9):
    """Whether two baseband runs at one code drew the same mismatch."""
    pairs = list(zip(first["transfer_i"] + first["transfer_q"] + first["admittance"],
                     second["transfer_i"] + second["transfer_q"] + second["admittance"]))
    pairs.append((first["idd"], second["idd"]))
    return all(abs(one - two) <= tolerance * max(abs(one), abs(two), 1e-12) for one, two in pairs)


# ---------------------------------------------------------------- switch deck
def switch_deck(header, netlist, supplies, loose=()):
    """The switch deck at each supply in turn, in one ngspice run.

    The first supply is the netlist's own. Each later one is applied by
    altering the supply, clock and window sources, so every supply sees the
    same mismatch draws without a second parse. The supplies whose index is
    in ``loose`` run at LOOSE_OPTIONS.
    """
    supplies = list(supplies)
    vdd = supplies[0]
    clock_period = PERIOD_S / 4
    half = clock_period / 2 - CLOCK_EDGE_S
    start = 400e-12
    first_half = start + CLOCK_EDGE_S / 2
    window_width = clock_period / 2 + WINDOW_LEAD_S + WINDOW_LAG_S - WINDOW_EDGE_S

    def clock(level, rising):
        low, high = (0, level) if rising else (level, 0)
        return f"{low} {high} {start:.6g} {CLOCK_EDGE_S:g} {CLOCK_EDGE_S:g} {half:.6g} {clock_period:.6g}"

    def window(level, phase):
        opens = (first_half + phase * clock_period / 2 - WINDOW_LEAD_S - WINDOW_EDGE_S / 2) % PERIOD_S
        return f"0 {level} {opens:.6g} {WINDOW_EDGE_S:g} {WINDOW_EDGE_S:g} {window_width:.6g} {PERIOD_S:.6g}"

    lines = header_lines("model bench: switch conductance of the mixer core", header, netlist)
    lines += [
        f"VDD vdd 0 {vdd}",
        f"Vck ck_src 0 pulse({clock(vdd, True)})",
        f"Vckb ckb_src 0 pulse({clock(vdd, False)})",
        f"Rck ck_src ck {CLOCK_OHM:g}",
        f"Rckb ckb_src ckb {CLOCK_OHM:g}",
    ]
    for phase in range(8):
        lines += [f"Vw{phase} w{phase}_src 0 pulse({window(vdd, phase)})",
                  f"Rw{phase} w{phase}_src w{phase} {WINDOW_OHM:g}"]
    # Every level follows the bias block's VCM, which the baseband deck will
    # settle only after this deck has given it the node terminations.
    lines += ["Ecm held 0 vcm 0 1",
              f"Vrfp rfp held dc {PROBE_V:g} ac 0", f"Vrfn rfn held dc {-PROBE_V:g} ac 0"]
    lines += [f"Vbb{node} bb{node} held 0" for node in range(8)]
    windows = " ".join(f"w{phase}" for phase in range(8))
    nodes = " ".join(f"bb{node}" for node in range(8))
    lines.append(f"Xcore ck ckb {windows} rfp rfn {nodes} vdd 0 mixer_core")
    # after the core, so that the core's switches keep their mismatch draws
    lines.append("Xbias pbias gbias nbias vcm 0 vdd 0 vdd vdd 0 bias")
    guesses = {"xbias.pgate": "{vdd-1.2}", "xbias.ngate": "0.72", "xbias.xstart": "0.03",
               "xbias.vref": "0.71", "pbias": "{vdd-1.2}", "gbias": "0.15", "nbias": "0.76",
               "vcm": "0.35"}
    lines.append(".nodeset " + " ".join(f"v({node})={value}" for node, value in guesses.items()))
    measured = start + SWITCH_SETTLE_S
    stop = measured + PERIOD_S
    saved = [f"i(vbb{node})" for node in range(8)]
    analysis = f"tran {SWITCH_STEP_S:g} {stop:.6g} 0 {SWITCH_STEP_S:g}"
    frequency = f"{3 * FS_HZ + OFFSET_HZ:.9g}"
    lines += [
        ".options reltol=1e-3 klu",
        ".save " + " ".join(saved) + " i(vrfp) i(vrfn) v(vcm)",
        ".control",
        "set wr_singlescale",
    ]
    for index, level in enumerate(supplies):
        tag = f"s{index}"
        if loose:
            lines.append(f"option {LOOSE_OPTIONS if index in loose else TIGHT_OPTIONS}")
        if index:
            lines += [f"alter vdd = {level:g}",
                      f"alter @vck[pulse] = [ {clock(level, True)} ]",
                      f"alter @vckb[pulse] = [ {clock(level, False)} ]"]
            lines += [f"alter @vw{phase}[pulse] = [ {window(level, phase)} ]" for phase in range(8)]
        lines += [
            f"alter vrfp = {PROBE_V:g}",
            f"alter vrfn = {-PROBE_V:g}",
            # every gate is low at t = 0, so the RF sides see only the off switches and wiring
            "op",
            f"let {tag}_vcm_v = v(vcm)",
            f"echo \"{tag}_vcm_v = $&{tag}_vcm_v\"",
            "alter @vrfp[acmag] = 1",
            f"ac lin 1 {frequency} {frequency}",
            f"let {tag}_rf_plus_f = abs(imag(i(vrfp))) / (2 * pi * {frequency})",
            f"echo \"{tag}_rf_plus_f = $&{tag}_rf_plus_f\"",
            "alter @vrfp[acmag] = 0",
            "alter @vrfn[acmag] = 1",
            f"ac lin 1 {frequency} {frequency}",
            f"let {tag}_rf_minus_f = abs(imag(i(vrfn))) / (2 * pi * {frequency})",
            f"echo \"{tag}_rf_minus_f = $&{tag}_rf_minus_f\"",
            "alter @vrfn[acmag] = 0",
            # The RF sides swap levels for the second run, so the gate charge
            # that each switch puts into its node cancels in the difference.
            analysis,
            f"wrdata switches_{tag}_a.dat " + " ".join(saved),
            f"alter vrfp = {-PROBE_V:g}",
            f"alter vrfn = {PROBE_V:g}",
            analysis,
            f"wrdata switches_{tag}_b.dat " + " ".join(saved),
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", saved, measured, stop


def switch_windows(time, currents, start, stop):
    """Window, centre offset and on-resistance of each of the 16 switches.

    ``currents`` holds each node's source current as the difference of the
    two runs over 2 PROBE_V. Over one fs period it shows the RF+ switch of
    phase n as a positive lobe and the RF- switch of phase n + 4 as a
    negative one, each that switch's conductance g(t). Its on-resistance is
    1/max g, its window the area of g over max g, and its centre the
    centroid of g, taken over an eighth of the period around the lobe.
    """
    count = 4096
    grid = start + (stop - start) * np.arange(count) / count
    period = stop - start
    span = np.arange(-count // 16, count // 16)
    offsets = span * period / count
    switches = {}
    for node in range(8):
        conductance = np.interp(grid, time, currents[node])
        for side, phase, sign in (("plus", node, 1.0), ("minus", (node + 4) % 8, -1.0)):
            lobe = sign * conductance
            top = lobe.max()
            if not top > 0:
                raise WaveformError(f"switch of phase {phase}, RF {side}, never conducts")
            above = np.flatnonzero(lobe > top / 2)
            # middle of the lobe, on the circle of one period
            angle = np.angle(np.mean(np.exp(2j * np.pi * above / count)))
            middle = int(round(angle / (2 * np.pi) * count)) % count
            shape = lobe[(middle + span) % count]
            area = shape.sum() * period / count
            if not area > 0:
                raise WaveformError(f"switch of phase {phase}, RF {side}: no net charge")
            centre = grid[middle] + (shape * offsets).sum() * period / count / area
            switches[(phase, side)] = {"x": area / top / PERIOD_S, "centre": centre,
                                       "rsw": 1 / top}

    # centres against the ideal p Ts/8 grid, less their common delay
    eighth = PERIOD_S / 8
    lags = {key: item["centre"] - key[0] * eighth for key, item in switches.items()}
    common = np.angle(np.mean([np.exp(2j * np.pi * lag / PERIOD_S) for lag in lags.values()]))
    common *= PERIOD_S / (2 * np.pi)
    for key, item in switches.items():
        item["tau"] = (lags[key] - common + PERIOD_S / 2) % PERIOD_S - PERIOD_S / 2
        del item["centre"]
    return switches


def run_switches_at(folder, header, netlist, supplies, loose=()):
    """Per supply: each switch's window, skew and on-resistance, the RF node
    capacitance and VCM, from one deck."""
    supplies = list(supplies)
    text, saved, start, stop = switch_deck(header, netlist, supplies, loose)
    log = run_deck("switches", text, folder)
    names = [name.lower() for name in saved]
    results = []
    for index in range(len(supplies)):
        tag = f"s{index}"
        echoes = echoed(log, [f"{tag}_rf_plus_f", f"{tag}_rf_minus_f", f"{tag}_vcm_v"])
        first = read_wrdata(Path(folder) / f"switches_{tag}_a.dat", names)
        second = read_wrdata(Path(folder) / f"switches_{tag}_b.dat", names)
        grid = first["time"]
        currents = [(first[name] - np.interp(grid, second["time"], second[name])) / (2 * PROBE_V)
                    for name in names]
        windows = switch_windows(grid, currents, start, stop)
        rf_node = (echoes[f"{tag}_rf_plus_f"] + echoes[f"{tag}_rf_minus_f"]) / 2
        results.append((windows, rf_node, echoes[f"{tag}_vcm_v"]))
    return results


def run_switches(folder, header, netlist, vdd):
    """Each switch's window, skew and on-resistance, the RF node capacitance and VCM."""
    (result,) = run_switches_at(folder, header, netlist, [vdd])
    return result


# ---------------------------------------------------------------- two-tone deck
def two_tone_deck(header, netlist, vdd, code, termination, level=TONE_D0_V):
    lines = header_lines("model bench: two tones through the baseband chain", header, netlist)
    lines += baseband_subckt()
    lines += [f"VDD vdd 0 {vdd}"] + trim_lines(code, vdd)
    tone_a, tone_b = TONE_OFFSETS_HZ
    sources = []
    for node in range(8):
        path = node % 4
        sign = 1 if node < 4 else -1
        # the 3fs pattern: Dk = A cos(3 k pi / 4), half on each node of the pair
        amplitude = sign * level / 2 * math.cos(3 * path * math.pi / 4)
        sources.append([f"Vtone{node}a drv{node} mid{node} sin(0 {amplitude:.6g} {tone_a:.9g})",
                        f"Vtone{node}b mid{node} 0 sin(0 {amplitude:.6g} {tone_b:.9g})"])
    lines += mixer_side_lines(netlist, sources, termination)
    nodes = " ".join(f"bb{node}" for node in range(8))
    lines += [f"Xbase {nodes} ip in qp qn trim0 trim1 trim2 vdd 0 baseband"]
    lines += [f"Cload_{output} {output} 0 {OUTPUT_LOAD_F:g}" for output in ("ip", "in", "qp", "qn")]
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    saved = ["v(ip)", "v(in)", "v(bb0)", "v(bb4)"]
    lines += nodesets() + [
        ".options reltol=1e-4 gminsteps=10 srcsteps=0 method=gear",
        ".save " + " ".join(saved),
        f".tran {TWO_TONE_STEP_S:g} {stop:.6g} 0 {TWO_TONE_STEP_S:g}",
        ".control",
        "optran 0 1 0 0 1u 0",
        "set wr_singlescale",
        "run",
        "wrdata two_tone.dat " + " ".join(saved),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved, TWO_TONE_SETTLE, stop


def intercept(time, output, drive, start, stop):
    """IP3 amplitude at D0 from the fundamentals and third-order products."""
    tone_a, tone_b = TONE_OFFSETS_HZ
    products = (2 * tone_a - tone_b, 2 * tone_b - tone_a)
    frequencies = [tone_a, tone_b, *products]
    phasors = fit_tones(time, output, frequencies, start, stop)
    inputs = fit_tones(time, drive, [tone_a, tone_b], start, stop)
    fundamental = (abs(phasors[0]) + abs(phasors[1])) / 2
    third = max(abs(phasors[2]), abs(phasors[3]))
    level = (abs(inputs[0]) + abs(inputs[1])) / 2
    if not third > 0:
        raise WaveformError("no third-order product found")
    return level * math.sqrt(fundamental / third)


def run_two_tone(folder, header, netlist, vdd, code, termination, level=TONE_D0_V):
    text, saved, start, stop = two_tone_deck(header, netlist, vdd, code, termination, level)
    run_deck("two_tone", text, folder)
    data = read_wrdata(Path(folder) / "two_tone.dat", [name.lower() for name in saved])
    return intercept(data["time"], data["v(ip)"] - data["v(in)"], data["v(bb0)"] - data["v(bb4)"],
                     start, stop)


# ---------------------------------------------------------------- model parameters
def model_values(temp_c, code_result, switches, rf_node_f, ip3_d_v=0.0, offset_hz=OFFSET_HZ,
                 noise=True):
    """The model's parameters from one corner's block results.

    A deck run without .noise serves the reflection and gains only, and must
    be asked for with ``noise=False``; its noise figure is then that of the
    source and switches alone.
    """
    if noise and code_result["bblna_noise"] is None:
        raise WaveformError("the baseband deck ran no .noise at this code")
    values = {
        "fs_hz": FS_HZ, "offset_hz": offset_hz, "temp_k": temp_c + 273.15, "source_ohm": SOURCE_OHM,
        "balun_lp_h": balun.PRIMARY_H, "balun_lh_h": balun.SECONDARY_HALF_H,
        "balun_k": balun.COUPLING, "balun_q": balun.COIL_Q, "balun_qf_hz": balun.Q_FREQUENCY_HZ,
        # the RF pads load each switched node beside the core's own capacitance
        "balun_cw_f": balun.WINDING_F, "rf_node_f": rf_node_f + balun.PAD_F,
    }
    for phase in range(8):
        for side in ("plus", "minus"):
            item = switches[(phase, side)]
            values[f"x_p{phase}_{side}"] = item["x"]
            values[f"tau_p{phase}_{side}_s"] = item["tau"]
            values[f"rsw_p{phase}_{side}_ohm"] = item["rsw"]
    for node, admittance in enumerate(code_result["admittance"]):
        values[f"y_n{node}_re"] = admittance.real
        values[f"y_n{node}_im"] = admittance.imag
    for path in range(4):
        values[f"h_k{path}_i_re"] = code_result["transfer_i"][path].real
        values[f"h_k{path}_i_im"] = code_result["transfer_i"][path].imag
        values[f"h_k{path}_q_re"] = code_result["transfer_q"][path].real
        values[f"h_k{path}_q_im"] = code_result["transfer_q"][path].imag
        voltage, current, correlation = code_result["bblna_noise"][path] if noise else (0.0, 0.0, 0.0)
        values[f"nbb_v_k{path}"] = voltage
        values[f"nbb_i_k{path}"] = current
        values[f"nbb_vi_k{path}"] = correlation
    if noise:
        values.update(ngm_i=code_result["gm_noise_i"], ngm_q=code_result["gm_noise_q"])
    else:
        values.update(ngm_i=0.0, ngm_q=0.0)
    values["ip3_d_v"] = ip3_d_v
    return values
