# ============================================================================
# sweeps.py -- model sweeps of gain and match for the datasheet
# ============================================================================
"""Command bench of the datasheet's model curves, outside CI.

At one corner, nominal: the model's reflection at every trim code, its
conversion gain at the trim's code over baseband offsets from 0.3 to
39 MHz, and the two-tone intercept of the baseband chain at four tone
levels. The block decks are those of the model bench. The tables are
written as CSV into the run folder.
"""

import math
import sys

from . import FS_HZ, blocks, model, trim
from .model_bench import estimate
from .waveform import WaveformError

OFFSETS_HZ = [FS_HZ / 1024 * 2 ** (step / 2) for step in range(0, 15)]
TWO_TONE_LEVELS_V = [2.5e-3, 5e-3, 10e-3, 20e-3]


def main():
    try:
        header, netlist, folder, vdd, temp_c = blocks.signoff_environment()
    except (KeyError, ValueError) as error:
        print(f"sweeps: environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        code, _, _, switches, rf_node, _, termination = estimate(folder, header, netlist, vdd, temp_c)

        # reflection at every code
        baseband = blocks.run_baseband(folder / "codes", header, netlist, vdd, termination)
        rows = ["code,s11_db,gain_i_db,gain_q_db"]
        for each in trim.CODES:
            figures = model.run(blocks.model_values(temp_c, baseband[each], switches, rf_node,
                                                    noise=False),
                                folder / "codes" / f"model_{each}")
            rows.append(f"{each},{figures['s11_db']:.3f},{figures['gain_i_db']:.3f},"
                        f"{figures['gain_q_db']:.3f}")
        (folder / "codes.csv").write_text("\n".join(rows) + "\n")

        # gain over baseband offset at the trim's code
        rows = ["offset_hz,gain_i_db,gain_q_db"]
        gains = []
        for index, offset in enumerate(OFFSETS_HZ):
            place = folder / "offsets" / f"point_{index}"
            result = blocks.run_baseband(place, header, netlist, vdd, termination, [code],
                                         offset_hz=offset)
            figures = model.run(blocks.model_values(temp_c, result[code], switches, rf_node,
                                                    offset_hz=offset, noise=False), place)
            gains.append(figures["gain_i_db"])
            rows.append(f"{offset:.6g},{figures['gain_i_db']:.3f},{figures['gain_q_db']:.3f}")
        (folder / "offsets.csv").write_text("\n".join(rows) + "\n")

        # intercept against tone level, which stays put while the products are third-order
        rows = ["d0_level_v,ip3_d0_v"]
        intercepts = []
        for index, level in enumerate(TWO_TONE_LEVELS_V):
            intercept = blocks.run_two_tone(folder / "two_tone" / f"level_{index}", header, netlist,
                                            vdd, code, termination, level)
            intercepts.append(intercept)
            rows.append(f"{level:.4g},{intercept:.5g}")
        (folder / "two_tone.csv").write_text("\n".join(rows) + "\n")
    except (WaveformError, model.ModelError, OSError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"gain_least_db = {min(gains):.3f}")
    print(f"gain_most_db = {max(gains):.3f}")
    for level, intercept in zip(TWO_TONE_LEVELS_V, intercepts):
        print(f"# IP3 amplitude at D0: {intercept * 1e3:.2f} mV with tones of {level * 1e3:g} mV")
    print(f"ip3_spread_db = {20 * math.log10(max(intercepts) / min(intercepts)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
