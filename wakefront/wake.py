# ============================================================================
# wake.py -- power-down current and wake-up benches
# ============================================================================
"""Command benches of the power-down mode, run by signoff for each corner.

``python3 -m wakefront.wake pd_current`` holds the whole macro in power-down.
``python3 -m wakefront.wake wake_time`` releases PD and times the wake-up of
the bias, the BBLNAs and the gm-cells, and prints the average power of the
duty-cycled receiver.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import FS_HZ, balun, trim
from .blocks import echoed, join_continuations, nodesets, run_deck, signoff_environment
from .frontend import CLOCK_EDGE_S, CLOCK_PERIOD_S, RF_DC_V, dut_lines, split_top
from .waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# ---------------------------------------------------------------- bench constants
PERIOD_S        = 1 / FS_HZ
PD_EDGE_S       = 100e-12
# Every corner and sample of the last sign-off run picked code 7 at test.
WAKE_CODE       = 7
SETTLE_BAND_V   = 0.020
GAIN_BAND_DB    = 1.0

# power-down current: clock running while PD is high
PD_CLOCK_S      = 8 * PERIOD_S
PD_MEASURE_S    = 4 * PERIOD_S
# A 10 ps step ceiling reads the running clock's share within 0.005 uA of
# 5 ps at tt (0.0111 against 0.0145 uA in all) in 40 % of the time.
PD_MAX_STEP_S   = 10e-12

# wake-up run
TONE_HZ         = FS_HZ / 64
TONE_PERIOD_S   = 1 / TONE_HZ
GRID_S          = TONE_PERIOD_S / 100
PD_FALL_S       = 100e-9
WAKE_RUN_S      = 6e-6
DRIFT_SPAN_S    = 1e-6
WAKE_MAX_STEP_S = 10e-9
WAKE_OPTIONS    = "klu"
# The differential tone across each baseband pair, behind the mixer's
# source resistance of 1.1 kohm a node, about 1 mV a pair.
TONE_V          = 1e-3
SOURCE_OHM      = 2200.0
TONE_PHASE      = math.pi / 4
# The bench drives the wake timer's outputs: PDI and PDB follow PD through
# the timer's buffers, and FS and FSB end after the stated count of fs
# cycles, which the wake_window bench judges on the timer itself (511.6 to
# 512.8 cycles over the corners). Counting the window on the timer in this
# run cost 9 CPU-minutes a corner, almost all of it in the sub-ns steps of
# the count while the analog blocks hardly moved.
CONTROL_DELAY_S = 0.3e-9
CONTROL_EDGE_S  = 100e-12

# powered-up run for the on-power: whole periods of fs after a short settle
ON_SETTLE_S     = 12 * PERIOD_S
ON_MEASURE_S    = 8 * PERIOD_S
ON_MAX_STEP_S   = 20e-12
ON_OPTIONS      = "klu reltol=2e-3 trtol=14"

# whole front end: the frontend bench's tone level, PD released after the
# clock has run a few periods
FULL_TONE_DBM   = -55.0
FULL_PD_FALL_S  = 8 * PERIOD_S
FULL_RUN_S      = 3e-6

# duty cycle of the receiver
CYCLE_S         = 100e-3
SLCK_HZ         = 32768.0
LOOK_PERIODS    = 3

# Blocks whose nodes must settle, and nets that are not analog nodes
SETTLING_CELLS  = ("bias", "bblna", "gm_w100", "gm_w071")
CONTROL_NETS    = {"pdi", "pdb", "fs", "fsb", "vdd", "vss", "0", "trim0", "trim1", "trim2"}


# ---------------------------------------------------------------- netlist pieces
def subckt_ports(cell):
    """Port names of ``cell`` from its file under cells/."""
    for line in join_continuations((CELLS / f"{cell}.spice").read_text()):
        tokens = line.split()
        if tokens[:2] == [".subckt", cell]:
            return tokens[2:]
    raise WaveformError(f"cells/{cell}.spice: no .subckt {cell}")


def internal_nets(cell):
    """Nets inside ``cell`` that are not its ports (MOS, R and C terminals)."""
    ports = {port.lower() for port in subckt_ports(cell)}
    nets = set()
    inside = False
    for line in join_continuations((CELLS / f"{cell}.spice").read_text()):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() == ".subckt":
            inside = tokens[1] == cell
            continue
        if tokens[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        kind = tokens[0][0].lower()
        if kind == "x":
            model = next(token for token in tokens[1:] if token.startswith("sky130_fd_pr__"))
            count = 4 if "fet" in model else 3 if "res" in model else 2
            terminals = tokens[1:1 + count]
        elif kind in "rc":
            terminals = tokens[1:3]
        else:
            raise WaveformError(f"cells/{cell}.spice: unexpected line: {line}")
        nets.update(net.lower() for net in terminals if net.lower() not in ports)
    return sorted(nets)


def rf_and_clock(vdd, clock_running, clock_high=False):
    """Antenna source, balun and pads, and the 4fs clock from 50 ohm."""
    lines = ["Vant src 0 0", "Rsource src ant 50"] + balun.spice_lines()
    if clock_running:
        width = CLOCK_PERIOD_S / 2 - CLOCK_EDGE_S
        timing = f"{CLOCK_EDGE_S:.4g} {CLOCK_EDGE_S:.4g} {width:.6g} {CLOCK_PERIOD_S:.6g}"
        lines += [f"Vclkp clkp_s 0 pulse(0 {vdd} 0 {timing})",
                  f"Vclkn clkn_s 0 pulse({vdd} 0 0 {timing})"]
    else:
        high, low = (vdd, 0) if clock_high else (0, vdd)
        lines += [f"Vclkp clkp_s 0 {high}", f"Vclkn clkn_s 0 {low}"]
    lines += ["Rclkp clkp_s clkp 50", "Rclkn clkn_s clkn 50"]
    return lines


def top_instance(ports, instances, vdd, pd_node):
    """The split-supply top, its supply sources, trim pins and loads."""
    lines = [f"V{name} vdd_{name} 0 {vdd}" for name in instances]
    lines += [f"Vtrim{bit} trim{bit} 0 {vdd if (WAKE_CODE >> bit) & 1 else 0}" for bit in range(3)]
    return lines + dut_lines(ports, pd_node)


def supply_echo(instances, tag):
    """Control lines that print each instance's supply current in uA."""
    lines = []
    for name in instances:
        lines += [f"let {tag}_{name} = -i(v{name}) * 1e6", f"echo \"{tag}_{name} = $&{tag}_{name}\""]
    return lines


def deck_text(title, header, netlist, body, control):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"] + body
    lines += [".control", "set wr_singlescale"] + control + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# The operating point must converge by Newton, gmin or source stepping; a
# fallback to a transient operating point fails the run.
NO_TRANSIENT_OP = "optran 1 1 1 0 1u 0"


# ---------------------------------------------------------------- power-down current
def pd_current(header, netlist, base, vdd):
    subckt, ports, instances = split_top()
    figures = {}
    for level, high in (("low", False), ("high", True)):
        body = subckt + rf_and_clock(vdd, False, high) + ["Vpd pd 0 " + f"{vdd}"]
        body += top_instance(ports, instances, vdd, "pd")
        control = [NO_TRANSIENT_OP, "op"] + supply_echo(instances, "op")
        log = run_deck(f"pd_{level}", deck_text(f"power-down, clock held {level}", header, netlist,
                                                body, control), base / f"pd_{level}")
        values = echoed(log, [f"op_{name}" for name in instances])
        figures[level] = values
        total = sum(values.values())
        print(f"pd_static_{level}_ua = {total:.5g}")
        for name in instances:
            print(f"# clock {level}: {name} {values[f'op_{name}']:.4g} uA")

    # clock running for whole periods after the static point
    body = subckt + rf_and_clock(vdd, True) + [f"Vpd pd 0 {vdd}"]
    body += top_instance(ports, instances, vdd, "pd")
    saved = [f"i(v{name})" for name in instances]
    control = [NO_TRANSIENT_OP, f"tran 5p {PD_CLOCK_S:.6g} 0 {PD_MAX_STEP_S:.4g}",
               f"wrdata pd_clock.dat " + " ".join(saved)]
    run_deck("pd_clock", deck_text("power-down, clock running", header, netlist,
                                   body + [".options klu", ".save " + " ".join(saved)], control),
             base / "pd_clock")
    data = read_wrdata(base / "pd_clock" / "pd_clock.dat", [name.lower() for name in saved])
    start, stop = PD_CLOCK_S - PD_MEASURE_S, PD_CLOCK_S
    grid = np.linspace(start, stop, 4001)
    running = 0.0
    for name, column in zip(instances, saved):
        mean = -np.trapezoid(np.interp(grid, data["time"], data[column.lower()]), grid) / (stop - start) * 1e6
        running += mean
        print(f"# clock running: {name} {mean:.4g} uA")
    print(f"pd_clock_ua = {running:.5g}")
    worst = max(sum(figures["low"].values()), sum(figures["high"].values()), running)
    print(f"pd_current_ua = {worst:.5g}")
    return worst


# ---------------------------------------------------------------- wake-up run
def control_edges(vdd, pd_fall, window_cycles):
    """PWL sources on the timer's outputs: PDI and PDB after PD, FS and FSB
    at the end of the window."""
    release = pd_fall + CONTROL_DELAY_S
    window_end = pd_fall + window_cycles * PERIOD_S

    def step(node, before, after, at):
        return (f"V{node}_edge xdut.{node} 0 pwl(0 {before:g} {at:.6e} {before:g} "
                f"{at + CONTROL_EDGE_S:.6e} {after:g})")

    return [step("pdi", vdd, 0, release), step("pdb", 0, vdd, release),
            step("fs", vdd, 0, window_end), step("fsb", 0, vdd, window_end)]


def settling_nodes(subckt):
    """Saved nets of the bias, BBLNA and gm-cell instances, inner and outer."""
    ports = {port.lower() for port in subckt[0].split()[2:]}
    nodes = set()
    for line in subckt:
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX" or tokens[-1].lower() not in SETTLING_CELLS:
            continue
        instance, cell = tokens[0].lower(), tokens[-1].lower()
        # the top's own pins are the bench's nodes of the same name
        nodes.update(net if net in ports else f"xdut.{net}" for net in (token.lower() for token in tokens[1:-1])
                     if net not in CONTROL_NETS and not net.startswith("vdd_"))
        nodes.update(f"xdut.{instance}.{net}" for net in internal_nets(cell) if net not in CONTROL_NETS)
    return sorted(nodes)


def centred_mean(signal, samples):
    """Mean over ``samples`` points centred on each point; NaN near the ends."""
    kernel = np.ones(samples) / samples
    mean = np.full(signal.shape, np.nan)
    valid = np.convolve(signal, kernel, mode="valid")
    offset = samples // 2
    mean[offset:offset + valid.size] = valid
    return mean


def settle_time(time, mean, final, band, start):
    """Time after ``start`` at which ``mean`` last leaves ``final`` +/- band."""
    outside = np.flatnonzero((np.abs(mean - final) > band) & (time >= start))
    if outside.size == 0:
        return 0.0
    return time[outside[-1]] - start


def tone_amplitudes(time, signal, samples, stride):
    """Amplitude of the tone in windows of one tone period, with offset and slope."""
    centres, amplitudes = [], []
    omega = 2 * math.pi * TONE_HZ
    for first in range(0, time.size - samples, stride):
        window = slice(first, first + samples)
        t = time[window]
        centre = t.mean()
        basis = np.column_stack([np.cos(omega * t), np.sin(omega * t), np.ones_like(t), t - centre])
        solution, *_ = np.linalg.lstsq(basis, signal[window], rcond=None)
        centres.append(centre)
        amplitudes.append(math.hypot(solution[0], solution[1]))
    return np.array(centres), np.array(amplitudes)


def wake_deck(subckt, ports, instances, vdd, header, netlist, nodes):
    body = subckt + rf_and_clock(vdd, False)
    body.append(f"Vpd pd 0 pwl(0 {vdd} {PD_FALL_S:.6g} {vdd} {PD_FALL_S + PD_EDGE_S:.6g} 0)")
    body += top_instance(ports, instances, vdd, "pd")
    body += control_edges(vdd, PD_FALL_S, wake_window_cycles())
    # the baseband tone across each pair, in the 3fs pattern of the mixer
    for pair in range(4):
        phase = math.degrees(3 * pair * math.pi / 4 + TONE_PHASE)
        body += [f"Vtone{pair} tone{pair} xdut.bb{pair + 4} sin(0 {TONE_V:g} {TONE_HZ:.9g} 0 0 {phase:.4f})",
                 f"Rtone{pair} tone{pair} xdut.bb{pair} {SOURCE_OHM:g}"]
    stop = PD_FALL_S + WAKE_RUN_S
    saved = [f"v({node})" for node in nodes] + ["v(xdut.fs)"]
    saved += [f"i(v{name})" for name in instances]
    control = [NO_TRANSIENT_OP,
               f"tran {GRID_S:.6g} {stop:.6g} 0 {WAKE_MAX_STEP_S:.4g}",
               "linearize",
               "wrdata wake.dat " + " ".join(saved)]
    body += [f".options {WAKE_OPTIONS}", ".save " + " ".join(saved)]
    return deck_text("wake-up from power-down, timer outputs from the bench", header, netlist, body,
                     control), saved


def window_end(time, fs, vdd):
    """Time at which FS last falls through half supply; FS must end low."""
    high = fs > vdd / 2
    if high[-1] or not high.any():
        raise WaveformError("FS did not fall after PD")
    return time[np.flatnonzero(high)[-1] + 1]


def wake_window_cycles():
    """Cycles of the fast-settle window, from the count stated in the wake timer."""
    text = (CELLS / "wake_timer.spice").read_text()
    counts = re.findall(r"(?m)^\*\s*N = (\d+):", text)
    if len(counts) != 1:
        raise WaveformError("cells/wake_timer.spice: expected one 'N = count:' comment at the last stage")
    return int(counts[0])


def on_power(vdd, header, netlist, base):
    """Supply power with PD low and the clock running, fast-settle switches open.

    The blocks take FS low from the bench, so the power is that after the
    window whatever state the wake timer's count starts in.
    """
    subckt, ports, instances = split_top("closed")
    body = subckt + rf_and_clock(vdd, True) + top_instance(ports, instances, vdd, "0")
    body.append(f".ic v(ctap)={RF_DC_V:g}")
    body += working_guesses()
    saved = [f"i(v{name})" for name in instances]
    stop = ON_SETTLE_S + ON_MEASURE_S
    control = [NO_TRANSIENT_OP, f"tran 5p {stop + 100e-12:.6g} 0 {ON_MAX_STEP_S:.4g}",
               "wrdata on.dat " + " ".join(saved)]
    body += [f".options {ON_OPTIONS}", ".save " + " ".join(saved)]
    run_deck("on", deck_text("powered up, clock running", header, netlist, body, control), base / "on")
    data = read_wrdata(base / "on" / "on.dat", [name.lower() for name in saved])
    grid = np.linspace(ON_SETTLE_S, stop, 8001)
    total = 0.0
    for column in saved:
        current = np.trapezoid(np.interp(grid, data["time"], data[column.lower()]), grid) / ON_MEASURE_S
        total += -current * vdd * 1e3
    return total


def settling(data, nodes, start, outputs=(("i", "v(ip)", "v(in)"), ("q", "v(qp)", "v(qn)"))):
    """Settle times of every node's DC and of the tone at I and Q after ``start``.

    Each node is averaged over one tone period, which removes the tone and
    any ripple at multiples of its frequency, fs included. The final value
    is the last such average, and the drift over the last microsecond is
    returned so that a run too short to define it can be told apart.
    """
    time = data["time"]
    step = np.diff(time)
    if np.max(np.abs(step - GRID_S)) > 1e-3 * GRID_S:
        raise WaveformError("wake record is not on its linear grid")
    samples = int(round(TONE_PERIOD_S / GRID_S))
    drift_samples = int(round(DRIFT_SPAN_S / GRID_S))
    end = time[-1]

    slowest, node_time, drift = "", 0.0, 0.0
    for node in nodes:
        mean = centred_mean(data[f"v({node})"], samples)
        last = np.flatnonzero(np.isfinite(mean))[-1]
        final = mean[last]
        drift = max(drift, abs(final - mean[last - drift_samples]))
        settled = settle_time(time[:last + 1], mean[:last + 1], final, SETTLE_BAND_V, start)
        if settled > node_time or not slowest:
            slowest, node_time = node, settled

    gains = {}
    gain_time = 0.0
    for name, plus, minus in outputs:
        centres, amplitudes = tone_amplitudes(time, data[plus] - data[minus], samples, samples // 10)
        final = np.median(amplitudes[centres >= end - DRIFT_SPAN_S])
        if not final > 0:
            raise WaveformError(f"no tone at {name.upper()} after wake-up")
        error_db = 20 * np.log10(np.maximum(amplitudes, 1e-30) / final)
        outside = np.flatnonzero((np.abs(error_db) > GAIN_BAND_DB) & (centres >= start))
        # a window centred there holds samples up to half a period later
        settled = centres[outside[-1]] - start + TONE_PERIOD_S / 2 if outside.size else 0.0
        gains[name] = (final, settled)
        gain_time = max(gain_time, settled)
    return slowest, node_time, drift, gains, gain_time


def print_settling(slowest, node_time, drift, gains, gain_time, reference, prefix="wake"):
    print(f"# slowest node {slowest}: {node_time * 1e6:.3f} us")
    for name, (final, settled) in gains.items():
        print(f"# tone at {name.upper()} after wake-up: {final * 1e3:.4g} mV, "
              f"{20 * math.log10(final / reference):.2f} dB over the source, settled at {settled * 1e6:.3f} us")
    print(f"{prefix}_nodes_us = {node_time * 1e6:.4g}")
    print(f"{prefix}_drift_mv = {drift * 1e3:.4g}")
    print(f"{prefix}_gain_us = {gain_time * 1e6:.4g}")
    wake = max(node_time, gain_time)
    print(f"{prefix}_time_us = {wake * 1e6:.4g}")
    return wake


def working_guesses():
    """The baseband deck's working-state guesses, on the top's copy.

    Without them the powered-up operating point failed at ff_n40C_1v98.
    """
    lines = []
    for line in nodesets():
        items = []
        for item in line.split()[1:]:
            node, value = item[2:].split(")=")
            if node.startswith(("mix", "cpl")):
                continue
            if node.startswith("xbase."):
                node = "xdut." + node[len("xbase."):]
            elif node.startswith("bb"):
                node = "xdut." + node
            items.append(f"v({node})={value}")
        if items:
            lines.append(".nodeset " + " ".join(items))
    return lines


def wake_time(header, netlist, base, vdd):
    subckt, ports, instances = split_top("driven")
    nodes = settling_nodes(subckt)
    text, saved = wake_deck(subckt, ports, instances, vdd, header, netlist, nodes)
    run_deck("wake", text, base / "wake")
    data = read_wrdata(base / "wake" / "wake.dat", [name.lower() for name in saved])
    window = window_end(data["time"], data["v(xdut.fs)"], vdd)
    print(f"wake_window_us = {(window - PD_FALL_S) * 1e6:.4g}")
    wake = print_settling(*settling(data, nodes, PD_FALL_S), 2 * TONE_V)

    # power-down current at the start of the run, and the on-power
    pd_ua = sum(-data[f"i(v{name})"][0] * 1e6 for name in instances)
    on_mw = on_power(vdd, header, netlist, base)
    look = LOOK_PERIODS / SLCK_HZ
    average = on_mw * 1e3 * (wake + look) / CYCLE_S + vdd * pd_ua
    print(f"ipd_ua = {pd_ua:.5g}")
    print(f"pon_mw = {on_mw:.4g}")
    print(f"avg_power_uw = {average:.4g}")


# ---------------------------------------------------------------- whole front end
def full_wake(header, netlist, base, vdd):
    """The whole front end from power-down, with the clock and an RF tone."""
    subckt, ports, instances = split_top()
    nodes = settling_nodes(subckt)
    amplitude = tone_amplitude()
    frequency = 3 * FS_HZ + TONE_HZ
    body = subckt + [f"Vant src 0 sin(0 {amplitude:.6g} {frequency:.12g})", "Rsource src ant 50"]
    body += balun.spice_lines()
    body += [line for line in rf_and_clock(vdd, True) if line.lower().startswith(("vclk", "rclk"))]
    body.append(f"Vpd pd 0 pwl(0 {vdd} {FULL_PD_FALL_S:.6g} {vdd} {FULL_PD_FALL_S + PD_EDGE_S:.6g} 0)")
    body += top_instance(ports, instances, vdd, "pd")
    stop = FULL_PD_FALL_S + FULL_RUN_S
    saved = [f"v({node})" for node in nodes] + ["v(ant)"] + [f"i(v{name})" for name in instances]
    body += [f".options {ON_OPTIONS}", ".save " + " ".join(saved)]
    control = [NO_TRANSIENT_OP, f"tran {GRID_S:.6g} {stop:.6g} 0 {ON_MAX_STEP_S:.4g}",
               "linearize", "wrdata full_wake.dat " + " ".join(saved)]
    run_deck("full_wake", deck_text("whole front end from power-down, clock and RF tone", header,
                                    netlist, body, control), base / "full_wake")
    data = read_wrdata(base / "full_wake" / "full_wake.dat", [name.lower() for name in saved])
    port = data["v(ant)"][data["time"] >= stop - DRIFT_SPAN_S]
    print_settling(*settling(data, nodes, FULL_PD_FALL_S), (port.max() - port.min()) / 2, prefix="full_wake")


def tone_amplitude():
    """EMF of a 50 ohm source that makes FULL_TONE_DBM available."""
    return 2 * math.sqrt(2 * 50.0 * 10 ** (FULL_TONE_DBM / 10 - 3))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"pd_current": pd_current, "wake_time": wake_time, "full_wake": full_wake}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m wakefront.wake {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        header, netlist, base, vdd, _ = signoff_environment()
    except (KeyError, ValueError) as error:
        print(f"wake: environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        benches[argv[0]](header, netlist, base, vdd)
    except (WaveformError, OSError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
