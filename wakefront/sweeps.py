# ============================================================================
# sweeps.py -- model sweeps of gain and match for the datasheet
# ============================================================================
"""Command bench of the datasheet's model curves, outside CI.

At one corner, nominal: the model's reflection at every trim code, and its
conversion gain at the trim's code over baseband offsets from 0.3 to
30 MHz. The block decks are those of the model bench. Both tables are
written as CSV into the run folder, and the least and greatest gain are
printed.
"""

import math
import os
import sys
from pathlib import Path

from . import FS_HZ, blocks, model, trim
from .model_bench import estimate
from .waveform import WaveformError

OFFSETS_HZ = [FS_HZ / 1024 * 2 ** (step / 2) for step in range(0, 15)]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"sweeps: environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        code, _, _, switches, rf_node = estimate(folder, header, netlist, vdd, temp_c)

        # reflection at every code
        baseband = blocks.run_baseband(folder / "codes", header, netlist, vdd)
        rows = ["code,s11_db,gain_i_db,gain_q_db"]
        for each in trim.CODES:
            figures = model.run(blocks.model_values(temp_c, baseband[each], switches, rf_node),
                                folder / "codes" / f"model_{each}")
            rows.append(f"{each},{figures['s11_db']:.3f},{figures['gain_i_db']:.3f},"
                        f"{figures['gain_q_db']:.3f}")
        (folder / "codes.csv").write_text("\n".join(rows) + "\n")

        # gain over baseband offset at the trim's code
        rows = ["offset_hz,gain_i_db,gain_q_db"]
        gains = []
        for index, offset in enumerate(OFFSETS_HZ):
            place = folder / "offsets" / f"point_{index}"
            result = blocks.run_baseband(place, header, netlist, vdd, [code], offset_hz=offset)
            figures = model.run(blocks.model_values(temp_c, result[code], switches, rf_node,
                                                    offset_hz=offset), place)
            gains.append(figures["gain_i_db"])
            rows.append(f"{offset:.6g},{figures['gain_i_db']:.3f},{figures['gain_q_db']:.3f}")
        (folder / "offsets.csv").write_text("\n".join(rows) + "\n")
    except (WaveformError, model.ModelError, OSError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"gain_least_db = {min(gains):.3f}")
    print(f"gain_most_db = {max(gains):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
