# ============================================================================
# frontend.py -- whole front end bench: tester run, trim, trimmed runs
# ============================================================================
"""Command bench of the whole front end on transistors.

Run by signoff once for each corner, from the project's root, with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set. It prints
each figure as ``name = number`` and exits non-zero when a run fails.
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
SETTLE_S       = 20 * PERIOD_S
TONE_DBM       = -55.0       # a tone; small-signal, so third-order products stay off the image bins
OUTPUT_LOAD_F  = 0.5e-12
MAX_STEP_S     = 10e-12

OFFSET_LOW  = FS_HZ / 256
OFFSET_MAIN = FS_HZ / 64
OFFSET_HIGH = 9 * FS_HZ / 256
OFFSET_H5   = 5 * FS_HZ / 256    # lands at -5fs/256, on no 3fs tone or image

SAVED = ["v(ant)", "i(vsense)", "v(ip)", "v(in)", "v(qp)", "v(qn)"]


@dataclass
class Run:
    name: str
    code: int
    tones: list                  # RF frequencies, Hz
    window_s: float

    @property
    def stop_s(self):
        return SETTLE_S + self.window_s


def tone_amplitude():
    """EMF of a 50 ohm source that makes TONE_DBM available."""
    return 2 * math.sqrt(2 * 50.0 * 10 ** (TONE_DBM / 10 - 3))


# ---------------------------------------------------------------- top with split supplies
def split_top():
    """The top with one supply pin for each instance, for per-block current.

    The instances and their wiring are those of cells/wakefront.spice; only the
    VDD pin of each is brought out separately.
    """
    lines = join_continuations(TOP.read_text())
    headers = [index for index, line in enumerate(lines)
               if line.lower().split()[:2] == [".subckt", "wakefront"]]
    if len(headers) != 1:
        raise WaveformError(f"{TOP}: expected one .subckt wakefront, found {len(headers)}")
    header = headers[0]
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
                raise WaveformError(f"{TOP}: instance {tokens[0]} has no VDD pin")
            instances.append(name)
            body.append(" ".join([tokens[0]] + nodes + [tokens[-1]]))
        elif tokens and not tokens[0].startswith("*"):
            raise WaveformError(f"{TOP}: line is not an instance: {line}")
    if not instances:
        raise WaveformError(f"{TOP}: no instances")
    ports = lines[header].split()[2:]
    ports = [port for port in ports if port.upper() != "VDD"] + ["vdd_" + name for name in instances]
    subckt = [".subckt wakefront_bench " + " ".join(ports)] + body + [".ends wakefront_bench"]
    return subckt, ports, instances


# ---------------------------------------------------------------- deck
def write_deck(run, folder, vdd, header, netlist):
    subckt, ports, instances = split_top()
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

    connections = {"RFP": "rfp", "RFN": "rfn", "CLKP": "clkp", "CLKN": "clkn",
                   "IP": "ip", "IN": "in", "QP": "qp", "QN": "qn",
                   "TRIM0": "trim0", "TRIM1": "trim1", "TRIM2": "trim2", "VSS": "0"}
    nodes = []
    for port in ports:
        if port.startswith("vdd_"):
            nodes.append(port)
        elif port.upper() in connections:
            nodes.append(connections[port.upper()])
        else:
            raise WaveformError(f"{TOP}: port {port} has no bench connection")
    lines.append("Xdut " + " ".join(nodes) + " wakefront_bench")
    for output in ("ip", "in", "qp", "qn"):
        lines.append(f"Cload_{output} {output} 0 {OUTPUT_LOAD_F:.4g}")

    saved = SAVED + [f"i(v{name})" for name in instances]
    lines += [
        ".options reltol=1e-3",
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
    voltage = fit_tones(data["time"], data["v(ant)"], frequencies, SETTLE_S, run.stop_s)
    current = fit_tones(data["time"], data["i(vsense)"], frequencies, SETTLE_S, run.stop_s)
    return voltage, current


def output_phasors(data, run, offsets):
    time = data["time"]
    in_phase = fit_baseband(time, data["v(ip)"] - data["v(in)"], offsets, SETTLE_S, run.stop_s)
    quadrature = fit_baseband(time, data["v(qp)"] - data["v(qn)"], offsets, SETTLE_S, run.stop_s)
    return in_phase, quadrature


def main():
    try:
        header, netlist, base, vdd, temp_c = signoff_environment()
    except (KeyError, ValueError) as error:
        print(f"frontend: environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        # tester reflection at code 4
        main_rf = 3 * FS_HZ + OFFSET_MAIN
        tester = Run("tester", trim.MEASURED_CODE, [main_rf], 64 * PERIOD_S)
        (data,) = simulate([tester], base, vdd, header, netlist)
        (voltage,), (current,) = port_phasors(data, tester, [main_rf])
        untrimmed = measure.reflection(voltage, current)
        # one tone carries no intermodulation onto the image bin
        (tester_i,), (tester_q,) = output_phasors(data, tester, [OFFSET_MAIN])
        print(f"# image rejection of the tester tone alone: "
              f"{measure.image_rejection_db(tester_i, tester_q):.2f} dB")
        code, predictions = trim.pick_code(untrimmed, main_rf)
        print(f"s11_untrimmed_db = {20 * math.log10(abs(untrimmed)):.3f}")
        print(f"trim_code = {code}")
        for index, prediction in enumerate(predictions):
            print(f"# predicted |S11| at code {index}: {20 * math.log10(abs(prediction)):.2f} dB")

        # trimmed runs: in-band grid with a 5fs tone, and the fs tone alone
        offsets = [OFFSET_LOW, OFFSET_MAIN, OFFSET_HIGH]
        rf_tones = [3 * FS_HZ + offset for offset in offsets] + [5 * FS_HZ + OFFSET_H5]
        trimmed = Run("trimmed", code, rf_tones, 256 * PERIOD_S)
        fs_run = Run("fs", code, [FS_HZ + OFFSET_MAIN], 64 * PERIOD_S)
        started = [(run, *start(run, base, vdd, header, netlist)) for run in (trimmed, fs_run)]

        # the model at this corner and code, from its own block benches; a
        # failure stops the transient runs rather than leave them running
        try:
            _, estimate, *_ = model_bench.estimate(base / "model", header, netlist, vdd, temp_c,
                                                        code=code)
        except BaseException:
            for _, process, _, _ in started:
                process.kill()
            raise

        data, fs_data = [finish(run, process, folder, saved) for run, process, folder, saved in started]

        voltages, currents = port_phasors(data, trimmed, rf_tones)
        in_phase, quadrature = output_phasors(data, trimmed, offsets + [OFFSET_H5])
        main = 1
        print(f"s11_db = {measure.s11_db(voltages[main], currents[main]):.3f}")
        print(f"zin_real_ohm = {(voltages[main] / currents[main]).real:.2f}")
        gains = [(measure.gain_db(in_phase[index], voltages[index]),
                  measure.gain_db(quadrature[index], voltages[index])) for index in range(3)]
        print(f"gain_i_db = {gains[main][0]:.3f}")
        print(f"gain_q_db = {gains[main][1]:.3f}")
        rejections = [measure.image_rejection_db(in_phase[index], quadrature[index]) for index in range(3)]
        print(f"image_rejection_db = {min(rejections):.3f}")
        print(f"bw_drop_db = {measure.bandwidth_drop_db(gains[0], gains[2]):.3f}")
        waves = [measure.incident_wave(voltage, current) for voltage, current in zip(voltages, currents)]
        print(f"h5_rel_db = {measure.h5_relative_db(in_phase[3], quadrature[3], waves[3], in_phase[main], quadrature[main], waves[main]):.3f}")

        total = 0.0
        for name in split_top()[2]:
            power = measure.supply_power_mw(data["time"], data[f"i(v{name})"], vdd,
                                            SETTLE_S, trimmed.stop_s, PERIOD_S)
            total += power
            print(f"# power of {name}: {power:.3f} mW")
        print(f"power_mw = {total:.3f}")

        (fs_voltage,), (fs_current,) = port_phasors(fs_data, fs_run, [FS_HZ + OFFSET_MAIN])
        fs_wave = measure.incident_wave(fs_voltage, fs_current)
        fs_i, fs_q = output_phasors(fs_data, fs_run, [OFFSET_MAIN])
        fs_responses = (measure.gain_db(fs_i[0], fs_wave), measure.gain_db(fs_q[0], fs_wave))
        main_responses = (measure.gain_db(in_phase[main], waves[main]),
                          measure.gain_db(quadrature[main], waves[main]))
        print(f"fs_rejection_db = {measure.fs_rejection_db(main_responses, fs_responses):.3f}")

        print(f"# model at code {code}: gain I {estimate['gain_i_db']:.3f} dB, "
              f"Q {estimate['gain_q_db']:.3f} dB, S11 {estimate['s11_db']:.2f} dB")
        error_db = max(abs(estimate["gain_i_db"] - gains[main][0]),
                       abs(estimate["gain_q_db"] - gains[main][1]))
        print(f"model_error_db = {error_db:.3f}")
    except (WaveformError, ModelError, OSError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
