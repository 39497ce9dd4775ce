# ============================================================================
# frontend.py -- whole front end bench: tester run, trim, trimmed runs
# ============================================================================
"""Command bench of the whole front end on transistors.

Run by signoff once for each corner, from the project's root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. The tester
run measures the reflection at code 4 at 27 C and 1.8 V on the corner's
process and passives, and the corner is simulated with the code that the
trim picks there. It prints each figure as ``name = number`` and exits
non-zero when a run fails.
"""

import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import FS_HZ, balun, measure, model_bench, trim
from .blocks import RUN_FAULTS, check_output, join_continuations, signoff_environment, spice_environment
from .model import ModelError
from .waveform import WaveformError, fit_baseband, fit_tones, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "wakefront.spice"

# ---------------------------------------------------------------- stimulus
PERIOD_S       = 1 / FS_HZ
CLOCK_PERIOD_S = PERIOD_S / 4
CLOCK_EDGE_S   = 40e-12
SETTLE_S       = 16 * PERIOD_S
WINDOW_S       = 256 * PERIOD_S
# The tester fits only the port's RF tone, which has no slow drift to wait
# out; 12 and 24 periods read the reflection within 0.0002 of 20 and 64.
TESTER_SETTLE_S = 12 * PERIOD_S
TESTER_S        = 24 * PERIOD_S
TONE_DBM       = -55.0       # a tone; small-signal, so third-order products stay off the image bins
OUTPUT_LOAD_F  = 0.5e-12
# With the clock stopped the operating point leaves the RF side on its
# switches' leakage, near 0.07 V, so every run would open with a DC
# restore of the 1 nF centre tap that the BBLNAs answer at full swing.
# The centre tap is held at the baseband common mode for the operating
# point instead, where the running switches keep it.
RF_DC_V        = 0.35
# KLU, a 20 ps step ceiling and the looser tolerances below take 60 % off
# the run time and move S11 by 0.05 dB and the gains by less than 0.01 dB
# against the sparse solver at 10 ps and reltol 1e-3. Device bypass, which
# would save another fifth, moved the gains by 0.2 dB and is not used.
MAX_STEP_S     = 20e-12
OPTIONS        = "klu reltol=2e-3 trtol=14"

# Offsets from each tone's harmonic. The window's bin is fs/256, so the
# lowest tone is 1.22 MHz and the highest 11.0 MHz.
OFFSET_LOW   = FS_HZ / 256
OFFSET_H5    = 2 * FS_HZ / 256   # 5fs tone, lands at -2fs/256
OFFSET_MAIN  = FS_HZ / 64
OFFSET_FS    = 5 * FS_HZ / 256   # fs tone
OFFSET_UPPER = 6 * FS_HZ / 256
OFFSET_HIGH  = 9 * FS_HZ / 256

# 3fs tones of the corner run, and those whose responses are interpolated
# to the fs tone's offset
OFFSETS_3FS  = (OFFSET_LOW, OFFSET_MAIN, OFFSET_UPPER, OFFSET_HIGH)
AROUND_FS    = (OFFSET_MAIN, OFFSET_UPPER, OFFSET_HIGH)

SAVED = ["v(ant)", "i(vsense)", "v(ip)", "v(in)", "v(qp)", "v(qn)"]


@dataclass
class Run:
    name: str
    code: int
    tones: list                  # RF frequencies, Hz
    window_s: float
    settle_s: float = SETTLE_S

    @property
    def stop_s(self):
        return self.settle_s + self.window_s


def tone_amplitude():
    """EMF of a 50 ohm source that makes TONE_DBM available."""
    return 2 * math.sqrt(2 * 50.0 * 10 ** (TONE_DBM / 10 - 3))


# ---------------------------------------------------------------- top with split supplies
# The benches take the wake timer in one of three ways. "pin": as drawn,
# with PD from the bench's pin. "closed": the state after every wake-up,
# powered up with the fast-settle window over; the blocks take PD and FS
# low and PDB and FSB high from ties on the timer's supply pin, and the
# timer itself, whose counter has stopped and whose outputs are static,
# is left out: its 292 transistors doubled the cost of the steady-state
# runs, and its post-window current is leakage. Its clock gate still
# loads clkgen's FCLK, so a capacitor stands in for the two gates there
# (0.28 um^2 at about 8.5 fF/um^2, with their overlaps). "driven": the
# timer is left out and the bench drives PDI, PDB, FS and FSB itself; the
# timer's count is judged on its own bench (wake_window).
TIMER_MODES = ("pin", "closed", "driven")
WINDOW_CLOSED = {"pdi": "VSS", "pdb": None, "fs": "VSS", "fsb": None}
FCLK_GATE_F = 3e-15
SWITCHED_SUPPLIES = {"vdd_core"}


def split_top(timer="pin"):
    """The top with one supply pin for each instance, for per-block current.

    The instances and their wiring are those of cells/wakefront.spice; only the
    VDD pin of each is brought out separately. ``timer`` is one of
    TIMER_MODES; in "closed" and "driven" the timer's supply pin stays on the
    bench subcircuit, in "closed" feeding the ties and in "driven" nothing.
    """
    if timer not in TIMER_MODES:
        raise ValueError(f"timer mode {timer!r} is not one of {TIMER_MODES}")
    lines = join_continuations(TOP.read_text())
    headers = [index for index, line in enumerate(lines)
               if line.lower().split()[:2] == [".subckt", "wakefront"]]
    if len(headers) != 1:
        raise WaveformError(f"{TOP}: expected one .subckt wakefront, found {len(headers)}")
    header = headers[0]
    timers = []
    instances = []
    body = []
    for line in lines[header + 1:]:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".ends":
            break
        if tokens and tokens[0][0] in "xX":
            name = tokens[0].lower()
            nodes = ["vdd_" + name if token.upper() == "VDD" else token for token in tokens[1:-1]]
            if "vdd_" + name not in nodes:
                # a block behind a supply switch counts in the switch's current
                if any(token.lower() in SWITCHED_SUPPLIES for token in tokens[1:-1]):
                    body.append(line)
                    continue
                raise WaveformError(f"{TOP}: instance {tokens[0]} has no VDD pin")
            instances.append(name)
            if tokens[-1].lower() == "wake_timer":
                timers.append((name, nodes))
                if timer != "pin":
                    continue
            body.append(" ".join([tokens[0]] + nodes + [tokens[-1]]))
        elif tokens and not tokens[0].startswith("*"):
            raise WaveformError(f"{TOP}: line is not an instance: {line}")
    if not instances:
        raise WaveformError(f"{TOP}: no instances")
    if timer != "pin":
        if len(timers) != 1:
            raise WaveformError(f"{TOP}: expected one wake_timer instance, found {len(timers)}")
        name, nodes = timers[0]
        pins = [pin.lower() for pin in timer_ports()]
        wiring = dict(zip(pins, nodes))
        body.append(f"C{name}_fclk {wiring['fclk']} VSS {FCLK_GATE_F:g}")
        if timer == "closed":
            for pin, level in WINDOW_CLOSED.items():
                body.append(f"V{pin}_closed {wiring[pin]} {level or 'vdd_' + name} 0")
    ports = lines[header].split()[2:]
    ports = [port for port in ports if port.upper() != "VDD"] + ["vdd_" + name for name in instances]
    subckt = [".subckt wakefront_bench " + " ".join(ports)] + body + [".ends wakefront_bench"]
    return subckt, ports, instances


def timer_ports():
    """Port names of the wake timer, from its cell file."""
    text = (TOP.parent / "wake_timer.spice").read_text()
    for line in join_continuations(text):
        tokens = line.split()
        if tokens[:2] == [".subckt", "wake_timer"]:
            return tokens[2:]
    raise WaveformError("cells/wake_timer.spice: no .subckt wake_timer")


def dut_lines(ports, pd_node="0"):
    """The split-supply top on the bench's nodes, with the I and Q loads."""
    connections = {"RFP": "rfp", "RFN": "rfn", "CLKP": "clkp", "CLKN": "clkn",
                   "IP": "ip", "IN": "in", "QP": "qp", "QN": "qn",
                   "TRIM0": "trim0", "TRIM1": "trim1", "TRIM2": "trim2", "PD": pd_node, "VSS": "0"}
    nodes = []
    for port in ports:
        if port.startswith("vdd_"):
            nodes.append(port)
        elif port.upper() in connections:
            nodes.append(connections[port.upper()])
        else:
            raise WaveformError(f"{TOP}: port {port} has no bench connection")
    lines = ["Xdut " + " ".join(nodes) + " wakefront_bench"]
    lines += [f"Cload_{output} {output} 0 {OUTPUT_LOAD_F:.4g}" for output in ("ip", "in", "qp", "qn")]
    return lines


# ---------------------------------------------------------------- deck
def write_deck(run, folder, vdd, header, netlist):
    subckt, ports, instances = split_top("closed")
    amplitude = tone_amplitude()

    lines = [f"* frontend {run.name} run, trim code {run.code}",
             f".include {header}", f".include {netlist}"]
    lines += subckt

    # RF source, 50 ohm, port sense
    node = "src0"
    lines.append("Vgnd src0 0 0")
    for index, frequency in enumerate(run.tones):
        lines.append(f"Vtone{index} src{index + 1} src{index} sin(0 {amplitude:.6g} {frequency:.12g})")
        node = f"src{index + 1}"
    lines += [f"Rsource {node} sense 50", "Vsense sense ant 0"]
    lines += balun.spice_lines()

    # clock from 50 ohm, 40 ps edges
    width = CLOCK_PERIOD_S / 2 - CLOCK_EDGE_S
    lines += [
        f"Vclkp clkp_s 0 pulse(0 {vdd} 0 {CLOCK_EDGE_S:.4g} {CLOCK_EDGE_S:.4g} {width:.6g} {CLOCK_PERIOD_S:.6g})",
        f"Vclkn clkn_s 0 pulse({vdd} 0 0 {CLOCK_EDGE_S:.4g} {CLOCK_EDGE_S:.4g} {width:.6g} {CLOCK_PERIOD_S:.6g})",
        "Rclkp clkp_s clkp 50",
        "Rclkn clkn_s clkn 50",
    ]

    # trim pins and supplies
    bits = [(run.code >> bit) & 1 for bit in range(3)]
    for bit, level in enumerate(bits):
        lines.append(f"Vtrim{bit} trim{bit} 0 {vdd if level else 0}")
    for name in instances:
        lines.append(f"V{name} vdd_{name} 0 {vdd}")

    lines += dut_lines(ports)

    saved = SAVED + [f"i(v{name})" for name in instances]
    lines += [
        f".ic v(ctap)={RF_DC_V:g}",
        f".options {OPTIONS}",
        ".save " + " ".join(saved),
        f".tran 5p {run.stop_s + 100e-12:.12g} 0 {MAX_STEP_S:.4g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "run",
        f"wrdata {run.name}.dat " + " ".join(saved),
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / f"{run.name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, saved


def start(run, base, vdd, header, netlist):
    folder = base / run.name
    environment = spice_environment(folder)
    deck, saved = write_deck(run, folder, vdd, header, netlist)
    log = (folder / f"{run.name}.log").open("w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=environment)
    return process, folder, saved


def finish(run, process, folder, saved):
    code = process.wait()
    log = (folder / f"{run.name}.log").read_text(errors="replace")
    check_output(run.name, code, log, folder, RUN_FAULTS)
    names = [name.lower() for name in saved]
    return read_wrdata(folder / f"{run.name}.dat", names)


def simulate(runs, base, vdd, header, netlist):
    started = [(run, *start(run, base, vdd, header, netlist)) for run in runs]
    return [finish(run, process, folder, saved) for run, process, folder, saved in started]


# ---------------------------------------------------------------- measurement
def port_phasors(data, run, frequencies):
    voltage = fit_tones(data["time"], data["v(ant)"], frequencies, run.settle_s, run.stop_s)
    current = fit_tones(data["time"], data["i(vsense)"], frequencies, run.settle_s, run.stop_s)
    return voltage, current


def output_phasors(data, run, offsets):
    time = data["time"]
    in_phase = fit_baseband(time, data["v(ip)"] - data["v(in)"], offsets, run.settle_s, run.stop_s)
    quadrature = fit_baseband(time, data["v(qp)"] - data["v(qn)"], offsets, run.settle_s, run.stop_s)
    return in_phase, quadrature


def main():
    try:
        header, netlist, base, vdd, temp_c = signoff_environment()
    except (KeyError, ValueError) as error:
        print(f"frontend: environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        # tester reflection at code 4, 27 C and 1.8 V
        main_rf = 3 * FS_HZ + OFFSET_MAIN
        tester = Run("tester", trim.MEASURED_CODE, [main_rf], TESTER_S, TESTER_SETTLE_S)
        tester_header = header
        if not trim.at_test(vdd, temp_c):
            tester_header = trim.test_header(header, base / "tester")
        (data,) = simulate([tester], base, trim.TEST_VDD, tester_header, netlist)
        (voltage,), (current,) = port_phasors(data, tester, [main_rf])
        untrimmed = measure.reflection(voltage, current)
        code, predictions = trim.pick_code(untrimmed, main_rf)
        print(f"s11_untrimmed_db = {20 * math.log10(abs(untrimmed)):.3f}")
        print(f"trim_code = {code}")
        print(f"test_s11_db = {20 * math.log10(abs(predictions[code])):.3f}")
        for index, prediction in enumerate(predictions):
            print(f"# predicted |S11| at test, code {index}: {20 * math.log10(abs(prediction)):.2f} dB")

        # corner run: 3fs grid, 5fs tone and fs tone at the test code
        rf_tones = ([3 * FS_HZ + offset for offset in OFFSETS_3FS]
                    + [5 * FS_HZ + OFFSET_H5, FS_HZ + OFFSET_FS])
        trimmed = Run("trimmed", code, rf_tones, WINDOW_S)
        process, folder, saved = start(trimmed, base, vdd, header, netlist)

        # the model at this corner and code, from its own block benches; a
        # failure stops the transient run rather than leave it running
        try:
            _, estimate, *_ = model_bench.estimate(base / "model", header, netlist, vdd, temp_c,
                                                   code=code)
        except BaseException:
            process.kill()
            raise
        data = finish(trimmed, process, folder, saved)

        voltages, currents = port_phasors(data, trimmed, rf_tones)
        offsets = list(OFFSETS_3FS) + [OFFSET_H5, OFFSET_FS]
        in_phase, quadrature = output_phasors(data, trimmed, offsets)
        tone = {offset: index for index, offset in enumerate(OFFSETS_3FS)}
        low, main, high = tone[OFFSET_LOW], tone[OFFSET_MAIN], tone[OFFSET_HIGH]
        h5, fs_tone = len(OFFSETS_3FS), len(OFFSETS_3FS) + 1

        print(f"s11_db = {measure.s11_db(voltages[main], currents[main]):.3f}")
        print(f"zin_real_ohm = {(voltages[main] / currents[main]).real:.2f}")
        gains = [(measure.gain_db(in_phase[index], voltages[index]),
                  measure.gain_db(quadrature[index], voltages[index])) for index in tone.values()]
        print(f"gain_i_db = {gains[main][0]:.3f}")
        print(f"gain_q_db = {gains[main][1]:.3f}")
        rejections = [measure.image_rejection_db(in_phase[index], quadrature[index]) for index in tone.values()]
        print(f"image_rejection_db = {min(rejections):.3f}")
        print(f"bw_drop_db = {measure.bandwidth_drop_db(gains[low], gains[high]):.3f}")
        waves = [measure.incident_wave(voltage, current) for voltage, current in zip(voltages, currents)]
        print(f"h5_rel_db = {measure.h5_relative_db(in_phase[h5], quadrature[h5], waves[h5], in_phase[main], quadrature[main], waves[main]):.3f}")

        total = 0.0
        for name in split_top("closed")[2]:
            power = measure.supply_power_mw(data["time"], data[f"i(v{name})"], vdd,
                                            trimmed.settle_s, trimmed.stop_s, PERIOD_S)
            total += power
            print(f"# power of {name}: {power:.3f} mW")
        print(f"power_mw = {total:.3f}")

        # The 3fs response at the fs tone's offset is interpolated from the
        # 3fs tones about it, since a 3fs tone there would share its bin.
        around = [tone[offset] for offset in AROUND_FS]
        responses_3fs = [
            measure.interpolate_db(AROUND_FS, [measure.gain_db(outputs[index], waves[index]) for index in around],
                                   OFFSET_FS)
            for outputs in (in_phase, quadrature)]
        responses_fs = (measure.gain_db(in_phase[fs_tone], waves[fs_tone]),
                        measure.gain_db(quadrature[fs_tone], waves[fs_tone]))
        print(f"fs_rejection_db = {measure.fs_rejection_db(responses_3fs, responses_fs):.3f}")

        print(f"# model at code {code}: gain I {estimate['gain_i_db']:.3f} dB, "
              f"Q {estimate['gain_q_db']:.3f} dB, S11 {estimate['s11_db']:.2f} dB")
        print(f"model_nf_db = {estimate['nf_db']:.3f}")
        error_db = max(abs(estimate["gain_i_db"] - gains[main][0]),
                       abs(estimate["gain_q_db"] - gains[main][1]))
        print(f"model_error_db = {error_db:.3f}")
    except (WaveformError, ModelError, OSError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
