#!/usr/bin/env python3
# ============================================================================
# match_fit.py -- fit the mixer's match from a switched-RC calculation
# ============================================================================
"""Write wakefront/match_table.json: Zin per side = Rsw + Zsh || (gamma3 * 2 RB) + j X(RB).

One RF side of the differential eight-path mixer is simulated with ideal
switches of on-resistance Rsw, a conduction window of x Ts centred in each
eighth, CH per node and RB per node, driven from 100 ohm at 3fs + fs/64.
gamma3 and Zsh are fitted to the real part over a sweep of RB, and the
reactance X = X0 + X1 RB to the imaginary part.
"""

import argparse
import json
import math
from pathlib import Path

import numpy as np

FS_HZ = 940e6 / 3
SOURCE_OHM = 100.0


def side_impedance(rb, window, rsw, hold_f, step=1e-12, periods=24, settle=48):
    period = 1 / FS_HZ
    omega = 2 * math.pi * (3 * FS_HZ + FS_HZ / 64)
    count = int(round((periods + settle) * period / step))
    time = np.arange(count) * step
    slot = time / period * 8 % 8
    phase = np.floor(slot).astype(int)
    conducting = np.abs(slot - phase - 0.5) < window * 4
    source = np.cos(omega * time)
    nodes = np.zeros(8)
    series = SOURCE_OHM + rsw
    leak = math.exp(-step / (rb * hold_f))
    port_voltage = np.empty(count)
    port_current = np.zeros(count)
    for index in range(count):
        if conducting[index]:
            plus = phase[index]
            minus = (plus + 4) % 8
            current = (source[index] - nodes[plus]) / series
            nodes[plus] += step * current / hold_f
            nodes[minus] += step * (-source[index] - nodes[minus]) / series / hold_f
            port_current[index] = current
        nodes *= leak
        port_voltage[index] = source[index] - SOURCE_OHM * port_current[index]
    keep = time >= settle * period
    rotation = np.exp(-1j * omega * time[keep])
    return np.mean(port_voltage[keep] * rotation) / np.mean(port_current[keep] * rotation)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--window", type=float, default=0.11, help="conduction window x, in Ts")
    parser.add_argument("--rsw", type=float, default=25.0, help="switch on-resistance, ohm")
    parser.add_argument("--hold", type=float, default=8e-12, help="CH per node, F")
    parser.add_argument("--out", default="wakefront/match_table.json")
    arguments = parser.parse_args()

    sweep = [300.0, 450.0, 650.0, 900.0]
    impedances = [side_impedance(rb, arguments.window, arguments.rsw, arguments.hold) for rb in sweep]

    # 1/(Z - Rsw) = 1/Zsh + 1/(gamma3 * 2 RB), fitted on the real parts
    inverse = [1 / (impedance.real - arguments.rsw) for impedance in impedances]
    design = np.array([[1.0, 1 / (2 * rb)] for rb in sweep])
    (shunt_inverse, gamma_inverse), *_ = np.linalg.lstsq(design, np.array(inverse), rcond=None)

    # the hold capacitors make the reactance grow with RB
    reactance_fit = np.polyfit(sweep, [impedance.imag for impedance in impedances], 1)
    table = {
        "generated_by": "tools/match_fit.py",
        "window": arguments.window,
        "rsw_ohm": arguments.rsw,
        "hold_f": arguments.hold,
        "gamma3": 1 / gamma_inverse,
        "shunt_ohm": 1 / shunt_inverse,
        "reactance_ohm": float(reactance_fit[1]),
        "reactance_per_rb": float(reactance_fit[0]),
        "sweep_rb_ohm": sweep,
        "sweep_side_ohm": [[impedance.real, impedance.imag] for impedance in impedances],
    }
    Path(arguments.out).write_text(json.dumps(table, indent=2) + "\n")
    print(json.dumps(table, indent=2))


if __name__ == "__main__":
    main()
