#!/usr/bin/env python3
# ============================================================================
# trim_table.py -- feedback-resistor ratios of the BBLNA trim code
# ============================================================================
"""Write wakefront/trim_table.json from the feedback network in cells/bblna.spice.

The feedback resistor segments (XRFP*) and their shorting switches (XSP*) are
copied out of the cell and simulated at the typical corner for every code,
with both ends at the 0.35 V common mode. The trim sensitivity S = RF/(RF + Ro)
at code 4 is a design figure of the BBLNA, given on the command line.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wakefront.blocks import SPICE_INIT  # noqa: E402
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def feedback_lines(cell):
    lines = [line for line in cell.read_text().splitlines()
             if re.match(r"(?i)^X(RFP|SP)\d", line)]
    if len(lines) < 2:
        raise SystemExit(f"{cell}: no XRFP/XSP lines")
    return lines


def resistance(lines, code, vdd=1.8):
    deck = ["* feedback resistance at one code",
            f'.lib "{LIBRARY}" tt',
            "VSS VSS 0 0",
            "VOUT OUTP 0 0.35",
            "VIN INP 0 0.34"]
    for bit in range(3):
        level = 0 if (code >> bit) & 1 else vdd   # switch on takes its segment out
        deck.append(f"VSW{bit} sw{bit} 0 {level}")
    deck += lines
    deck += [".op", ".control", "run",
             "print 0.01/i(VIN)", "quit", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "rf.sp"
        path.write_text("\n".join(deck) + "\n")
        Path(folder, ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        output = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                check=True, cwd=folder, env=environment).stdout
    match = re.search(r"0\.01/i\(vin\)\s*=\s*([-+0-9.eE]+)", output)
    if not match:
        raise SystemExit(f"code {code}: no resistance in ngspice output")
    return float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sensitivity", type=float, default=0.467,
                        help="S = RF/(RF + Ro) at code 4, from bblna_char at tt_027C_1v80 "
                             "as (1 - rb_code0_ohm/rb_ohm)/(1 - rf_ratio[0])")
    parser.add_argument("--out", default=str(ROOT / "wakefront/trim_table.json"))
    arguments = parser.parse_args()

    lines = feedback_lines(ROOT / "cells/bblna.spice")
    values = [resistance(lines, code) for code in range(8)]
    table = {
        "generated_by": "tools/trim_table.py",
        "rf_ohm": values,
        "rf_ratio": [value / values[4] for value in values],
        "sensitivity": arguments.sensitivity,
    }
    Path(arguments.out).write_text(json.dumps(table, indent=2) + "\n")
    print(json.dumps(table, indent=2))


if __name__ == "__main__":
    main()
