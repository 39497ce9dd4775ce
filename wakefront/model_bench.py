# ============================================================================
# model_bench.py -- block benches and the real-number model, one sample
# ============================================================================
"""Command bench of the real-number model.

Run by signoff once for each corner and mismatch sample. The block decks
simulate the mixer core's switches and then the baseband chain at code 4
at the tester's 27 C and 1.8 V, with the sample's own draws, and the
switches give the baseband nodes their terminations. The model gives the
reflection there, the product's trim procedure picks the code from it, the
blocks are simulated at the corner with that code, .noise included, and
the model gives every figure there. The nominal run adds the two-tone deck
for the in-band IIP3.
"""

import math
import os
import sys
import tomllib
from pathlib import Path

from . import FS_HZ, blocks, model, trim
from .waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wakefront.limits.toml"

# model figures that stand for the specification's figures
ESTIMATES = {
    "frontend.s11_db":            "s11_db",
    "frontend.gain_i_db":         "gain_i_db",
    "frontend.gain_q_db":         "gain_q_db",
    "frontend.image_rejection_db": "image_rejection_db",
    "frontend.fs_rejection_db":   "fs_rejection_db",
    "model.fs_rejection_db":      "fs_rejection_db",
    "model.nf_db":                "nf_db",
}


def rows_held(figures, corner, limits_path=LIMITS):
    """Whether every binding row that the model estimates holds, and the misses."""
    try:
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WaveformError(f"{limits_path}: {error}") from None
    misses = []
    judged = 0
    for row in limits.get("spec", []):
        name = ESTIMATES.get(row.get("figure"))
        if name is None or row.get("stretch", False):
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        value = figures[name]
        judged += 1
        if "min" in row and value < row["min"]:
            misses.append(f"{row['name']} {value:.2f} < {row['min']}")
        if "max" in row and value > row["max"]:
            misses.append(f"{row['name']} {value:.2f} > {row['max']}")
    if judged == 0:
        raise WaveformError(f"{limits_path}: no row that the model estimates")
    return not misses, misses


def test_code(folder, header, netlist, vdd, temp_c):
    """The tester's code: the model's reflection at code 4 at 27 C and 1.8 V.

    The decks keep the corner's process, passives and seed, so a mismatch
    sample is trimmed on its own draws. Returns the code, the predictions,
    the test-condition block results, which serve the corner as well when it
    is at the test conditions, and the corner's switches when only its
    supply differs from the tester's.
    """
    folder = Path(folder) / "tester"
    measured = trim.MEASURED_CODE
    supplies = [trim.TEST_VDD]
    if not trim.at_test(vdd, temp_c):
        header = trim.test_header(header, folder)
        # a corner at the test temperature gets its own switches from the same deck
        if abs(temp_c - trim.TEST_TEMP_C) < 1e-9:
            supplies.append(vdd)
    # the tester's own switches serve the code choice alone when the corner has its own
    loose = (0,) if len(supplies) > 1 else ()
    switched = blocks.run_switches_at(folder / "switches", header, netlist, supplies, loose)
    switches, rf_node, vcm = switched[0]
    termination = blocks.mixer_side_ohm(switches)
    baseband = blocks.run_baseband(folder / "baseband", header, netlist, trim.TEST_VDD, termination,
                                   [measured])
    # the reflection needs no .noise
    tester = model.run(blocks.model_values(trim.TEST_TEMP_C, baseband[measured], switches, rf_node,
                                           noise=False), folder / "model")
    reflection = complex(tester["reflection_re"], tester["reflection_im"])
    code, predictions = trim.pick_code(reflection, 3 * FS_HZ + blocks.OFFSET_HZ)
    return code, predictions, (baseband, switches, rf_node, vcm, termination), switched[1:]


def estimate(folder, header, netlist, vdd, temp_c, code=None, two_tone=False):
    """Block benches and the model at the corner; the code is the tester's unless given.

    At the test conditions the tester's switches serve the corner, and the
    baseband deck reruns code 4 beside the code with its .noise, which must
    repeat the first run exactly to show that both drew the same mismatch.
    """
    folder = Path(folder)
    measured = trim.MEASURED_CODE
    tested, corner_switches = None, []
    if code is None:
        code, _, tested, corner_switches = test_code(folder, header, netlist, vdd, temp_c)
    if tested is not None and trim.at_test(vdd, temp_c):
        first, switches, rf_node, vcm, termination = tested
        codes = sorted({measured, code})
        baseband = blocks.run_baseband(folder / "baseband", header, netlist, vdd, termination, codes,
                                       [code], name="baseband_trimmed")
        if not blocks.same_draws(first[measured], baseband[measured]):
            raise WaveformError("the trimmed baseband deck did not repeat the mismatch of the first")
    else:
        if corner_switches:
            switches, rf_node, vcm = corner_switches[0]
        else:
            switches, rf_node, vcm = blocks.run_switches(folder / "switches", header, netlist, vdd)
        termination = blocks.mixer_side_ohm(switches)
        baseband = blocks.run_baseband(folder / "baseband", header, netlist, vdd, termination, [code],
                                       [code])
    intercept = 0.0
    if two_tone:
        intercept = blocks.run_two_tone(folder / "two_tone", header, netlist, vdd, code, termination)
    figures = model.run(blocks.model_values(temp_c, baseband[code], switches, rf_node, intercept),
                        folder / "model")
    return code, figures, baseband, switches, rf_node, vcm, termination


def main():
    try:
        header, netlist, folder, vdd, temp_c = blocks.signoff_environment()
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"model: environment incomplete: {error}", file=sys.stderr)
        return 2
    # signoff leaves the seed empty for the nominal run
    nominal = not os.environ.get("SIGNOFF_SEED", "")

    # A sample whose loops settle outside their working state is a part that
    # fails, so it counts against the yield and gives no other figure.
    try:
        code, figures, baseband, switches, rf_node, vcm, termination = estimate(
            folder, header, netlist, vdd, temp_c, two_tone=nominal)
        held, misses = rows_held(figures, corner)
    except blocks.NotWorking as error:
        print(f"# not in the working state: {error}")
        print("pass = 0")
        return 0
    except (WaveformError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    chosen = baseband[code]
    windows = [item["x"] for item in switches.values()]
    print(f"# code {code}; windows x {min(windows):.4f} to {max(windows):.4f}; "
          f"RF node {rf_node * 1e12:.3f} pF; VCM {chosen['vcm']:.3f} V "
          f"({vcm:.3f} V in the switch deck)")
    print(f"# node terminations {min(termination):.1f} to {max(termination):.1f} ohm")
    for path, (voltage, current, correlation) in enumerate(chosen["bblna_noise"]):
        print(f"# BBLNA {path} input noise per node: {math.sqrt(voltage) * 1e9:.3f} nV/rtHz, "
              f"{math.sqrt(current) * 1e12:.3f} pA/rtHz, correlation "
              f"{correlation / math.sqrt(voltage * current):+.3f}")
    print(f"trim_code = {code}")
    print(f"bblna_node_offset_v = {chosen['offset']:.4f}")
    for name in ("s11_db", "gain_i_db", "gain_q_db", "image_rejection_db", "h5_rel_db"):
        print(f"model_{name} = {figures[name]:.3f}")
    print(f"fs_rejection_db = {figures['fs_rejection_db']:.3f}")
    print(f"nf_db = {figures['nf_db']:.3f}")
    for line in (folder / "model" / "model.log").read_text().splitlines():
        if line.startswith("# noise"):
            print(line)
    if nominal:
        print(f"iip3_dbm = {figures['iip3_dbm']:.3f}")
    for miss in misses:
        print(f"# row missed by the model: {miss}")
    print(f"pass = {1 if held else 0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
