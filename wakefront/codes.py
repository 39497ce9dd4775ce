# ============================================================================
# codes.py -- tester reflection at the end codes and code 4
# ============================================================================
"""Command bench of the trim's reach on the whole front end.

Runs the tester deck of the frontend bench at codes 0, 4 and 7 side by side
and prints, for each code, the reflection and Zin at the antenna port with
the trim's prediction from the code 4 run beside them, and the gain to I and
Q at the tester tone.
"""

import math
import sys

from . import FS_HZ, trim
from .frontend import (OFFSET_MAIN, PERIOD_S, Run, output_phasors, port_phasors, signoff_environment,
                       simulate)
from .measure import Z0_OHM, gain_db, reflection
from .waveform import WaveformError

CODES = (0, trim.MEASURED_CODE, 7)


def main():
    try:
        header, netlist, base, vdd, _ = signoff_environment()
    except (KeyError, ValueError) as error:
        print(f"codes: environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        frequency = 3 * FS_HZ + OFFSET_MAIN
        runs = [Run(f"tester_code{code}", code, [frequency], 64 * PERIOD_S) for code in CODES]
        reflections = {}
        gains = {}
        for run, data in zip(runs, simulate(runs, base, vdd, header, netlist)):
            (voltage,), (current,) = port_phasors(data, run, [frequency])
            (in_phase,), (quadrature,) = output_phasors(data, run, [OFFSET_MAIN])
            reflections[run.code] = reflection(voltage, current)
            gains[run.code] = (gain_db(in_phase, voltage), gain_db(quadrature, voltage))

        code, predictions = trim.pick_code(reflections[trim.MEASURED_CODE], frequency)
        for index in CODES:
            measured = reflections[index]
            impedance = Z0_OHM * (1 + measured) / (1 - measured)
            print(f"s11_code{index}_db = {20 * math.log10(abs(measured)):.3f}")
            print(f"zin_real_code{index}_ohm = {impedance.real:.2f}")
            print(f"zin_imag_code{index}_ohm = {impedance.imag:.2f}")
            print(f"s11_predicted_code{index}_db = {20 * math.log10(abs(predictions[index])):.3f}")
            print(f"gain_i_code{index}_db = {gains[index][0]:.3f}")
            print(f"gain_q_code{index}_db = {gains[index][1]:.3f}")
        print(f"trim_code = {code}")
    except (WaveformError, OSError) as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
