# ============================================================================
# gate_waves.py -- switch-gate waveforms over two fs periods
# ============================================================================
import sys
from pathlib import Path

import numpy as np

from . import FS_HZ
from .blocks import header_lines, run_deck, signoff_environment
from .waveform import WaveformError, read_wrdata

PHASES         = range(8)
PERIOD_S       = 1 / FS_HZ
CLOCK_PERIOD_S = PERIOD_S / 4
CLOCK_EDGE_S   = 40e-12
SETTLE_S       = 2 * PERIOD_S
WINDOW_S       = 2 * PERIOD_S
STEP_S         = 2e-12
GRID_PS        = 2.0
# A rise of the following phase further than this from a fall is taken to
# belong to another pulse, so window edges cut no false gap.
PAIRING_PS     = PERIOD_S * 1e12 / 4

GATES = [f"v(xcore.g{phase})" for phase in PHASES]
SAVED = GATES + ["v(clkp)"]


# ---------------------------------------------------------------- deck
def gate_deck(header, netlist, vdd):
    high = CLOCK_PERIOD_S / 2 - CLOCK_EDGE_S
    clock = f"{CLOCK_EDGE_S:g} {CLOCK_EDGE_S:g} {high:.6g} {CLOCK_PERIOD_S:.6g}"
    windows = " ".join(f"W{phase}" for phase in PHASES)
    nodes = " ".join(f"BB{node}" for node in range(8))
    lines = header_lines("switch-gate waveforms, clkgen and mixer_core", header, netlist)
    lines += [
        "",
        "* supply",
        f"VDD      VDD       0         {vdd}",
        "VICLK    VDD       vdd_clk   0",
        "VICORE   VDD       vdd_core  0",
        "",
        "* 4fs clock from 50 ohm",
        f"VCLKP    clkp_src  0   pulse(0 {vdd} 0 {clock})",
        f"VCLKN    clkn_src  0   pulse({vdd} 0 0 {clock})",
        "RCLKP    clkp_src  CLKP  50",
        "RCLKN    clkn_src  CLKN  50",
        "",
        "* blocks",
        f"Xclk     CLKP CLKN CK CKB {windows} fclk 0 vdd_clk vdd_clk 0 clkgen",
        f"Xcore    CK CKB {windows} RFP RFN {nodes} vdd_core 0 mixer_core",
        "",
        "* RF terminations",
        "RRFP     RFP       rfp_cm    100",
        "RRFN     RFN       rfn_cm    100",
        "VRFP     rfp_cm    0         0.35",
        "VRFN     rfn_cm    0         0.35",
        "",
        "* BBLNA input resistance",
    ]
    lines += [f"RBB{node}     BB{node}       bb_cm     450" for node in range(8)]
    lines += [
        "VBB      bb_cm     0         0.35",
        "",
        "* analysis",
        ".save " + " ".join(SAVED),
        f".tran {STEP_S:g} {SETTLE_S + WINDOW_S:.6g} 0 5p",
        ".control",
        "set wr_singlescale",
        "run",
        "wrdata gates.dat " + " ".join(SAVED),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- window
def resample(record):
    """The gates over the last two fs periods, on a 2 ps grid from zero."""
    stop = record["time"][-1]
    if stop < SETTLE_S + WINDOW_S * (1 - 1e-6):
        raise WaveformError(f"record ends at {stop:.4g} s, before the window")
    start = stop - WINDOW_S
    grid_ps = np.arange(0.0, WINDOW_S * 1e12, GRID_PS)
    gates = [np.interp(start + grid_ps * 1e-12, record["time"], record[name]) for name in GATES]
    return grid_ps, gates


def crossings(time_ps, signal, level, rising):
    """Times where ``signal`` passes ``level``, interpolated between samples."""
    below = signal < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time_ps[index] + fraction * GRID_PS


def least_gap(time_ps, gates, half):
    rises = [crossings(time_ps, gate, half, True) for gate in gates]
    falls = [crossings(time_ps, gate, half, False) for gate in gates]
    for phase in PHASES:
        if not len(rises[phase]) or not len(falls[phase]):
            raise WaveformError(f"phase {phase} never crosses half supply in the window")

    gaps = []
    for phase in PHASES:
        following = (phase + 1) % 8
        pair = []
        for fall in falls[phase]:
            nearest = rises[following][np.argmin(abs(rises[following] - fall))]
            if abs(nearest - fall) < PAIRING_PS:
                pair.append(nearest - fall)
        if not pair:
            raise WaveformError(f"phase {following} never rises near a fall of phase {phase}")
        gaps += pair
    return min(gaps)


def write_csv(path, time_ps, gates):
    header = "time_ps," + ",".join(f"g{phase}" for phase in PHASES)
    rows = [f"{time:.1f}," + ",".join(f"{gate[index]:.5f}" for gate in gates)
            for index, time in enumerate(time_ps)]
    Path(path).write_text(header + "\n" + "\n".join(rows) + "\n")


# ---------------------------------------------------------------- bench
def main():
    try:
        header, netlist, folder, vdd, _ = signoff_environment()
    except (KeyError, ValueError) as error:
        print(f"gate_waves: environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        run_deck("gates", gate_deck(header, netlist, vdd), folder)
        record = read_wrdata(folder / "gates.dat", [name.lower() for name in SAVED])
        time_ps, gates = resample(record)
        write_csv(folder / "gates.csv", time_ps, gates)
        gap = least_gap(time_ps, gates, vdd / 2)
    except (WaveformError, OSError) as error:
        print(f"gate_waves: {error}", file=sys.stderr)
        return 1

    print(f"gap_ps = {gap:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
