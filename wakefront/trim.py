# ============================================================================
# trim.py -- feedback-resistor code from one reflection measurement
# ============================================================================
"""Pick the BBLNA feedback-resistor code from the reflection at code 4.

The tester measures the reflection once, at 27 C and 1.8 V, and the part
keeps that code over temperature and supply. The reflection is moved
through the balun to the mixer's port, the BBLNA input resistance at code 4
is solved from the mixer's match, and each code's resistance follows from
RB = (RF + Ro)/(1 + Gm Ro). The gain rises with the code, so the highest
code whose predicted S11 reaches TEST_S11_DB is chosen, which leaves room
for temperature, supply and mismatch against the -9 dB limit. Where no code
reaches it, the code of least predicted reflection is chosen.
"""

import json
import math
import re
from pathlib import Path

from . import balun
from .measure import Z0_OHM
from .waveform import WaveformError

CODES = range(8)
MEASURED_CODE = 4
TEST_TEMP_C = 27.0
TEST_VDD = 1.8
TEST_S11_DB = -12.0
MATCH_KEYS = ("gamma3", "shunt_ohm", "rsw_ohm", "reactance_ohm", "reactance_per_rb")
_HERE = Path(__file__).resolve().parent


def load_table(name):
    path = _HERE / name
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise WaveformError(f"trim code {code!r} is outside 0 to 7")
    return code


def side_from_rb(rb, match):
    """Zin per side = Rsw + Zsh || (gamma3 * 2 RB) + j (X0 + X1 RB)."""
    translated = match["gamma3"] * 2 * rb
    shunt = match["shunt_ohm"]
    return complex(match["rsw_ohm"] + shunt * translated / (shunt + translated),
                   match["reactance_ohm"] + match["reactance_per_rb"] * rb)


def rb_from_side(side, match):
    """The RB whose predicted real part equals that of ``side`` (clamped)."""
    low, high = 10.0, 1e5
    target = side.real
    if target <= side_from_rb(low, match).real:
        return low
    if target >= side_from_rb(high, match).real:
        return high
    for _ in range(100):
        middle = math.sqrt(low * high)
        if side_from_rb(middle, match).real < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def rb_scale(code, trim_table):
    """RB(code)/RB(4) = (S r + 1 - S), with r = RF(code)/RF(4)."""
    check_code(code)
    ratio = trim_table["rf_ratio"][code] / trim_table["rf_ratio"][MEASURED_CODE]
    sensitivity = trim_table["sensitivity"]
    return sensitivity * ratio + 1 - sensitivity


def require(table, keys, name):
    missing = [key for key in keys if key not in table]
    if missing:
        raise WaveformError(f"{name} lacks {', '.join(missing)}")


def predict(reflection, frequency, match=None, trim_table=None):
    """Predicted port reflection at each code, from the one at code 4."""
    match = match or load_table("match_table.json")
    trim_table = trim_table or load_table("trim_table.json")
    require(match, MATCH_KEYS, "match table")
    require(trim_table, ("rf_ratio", "sensitivity"), "trim table")
    if len(trim_table["rf_ratio"]) != len(CODES):
        raise WaveformError("trim table must hold eight ratios")
    reflection = complex(reflection)
    if not (math.isfinite(reflection.real) and math.isfinite(reflection.imag)):
        raise WaveformError("reflection is NaN or infinite")
    if abs(reflection) >= 1:
        raise WaveformError(f"|reflection| = {abs(reflection):.3f} is not that of a passive port")

    port = Z0_OHM * (1 + reflection) / (1 - reflection)
    side = balun.side_impedance(port, frequency)
    rb_measured = rb_from_side(side, match)
    offset = side - side_from_rb(rb_measured, match)

    predictions = []
    for code in CODES:
        side_code = side_from_rb(rb_measured * rb_scale(code, trim_table), match) + offset
        port_code = balun.port_impedance(side_code, frequency)
        predictions.append((port_code - Z0_OHM) / (port_code + Z0_OHM))
    return predictions


def pick_code(reflection, frequency, match=None, trim_table=None):
    """The highest code predicted to reach TEST_S11_DB, with every prediction."""
    predictions = predict(reflection, frequency, match, trim_table)
    limit = 10 ** (TEST_S11_DB / 20)
    reaching = [code for code in CODES if abs(predictions[code]) <= limit]
    if reaching:
        return max(reaching), predictions
    return min(CODES, key=lambda index: abs(predictions[index])), predictions


# ---------------------------------------------------------------- test conditions
def at_test(vdd, temp_c):
    """Whether a corner's supply and temperature are those of the tester."""
    return abs(vdd - TEST_VDD) < 1e-9 and abs(temp_c - TEST_TEMP_C) < 1e-9


def test_header(header, folder):
    """A copy of a corner's header at the tester's temperature and supply.

    Process, passives, mismatch switches and seed stay those of the corner,
    so a mismatch sample keeps its draws.
    """
    header = Path(header)
    try:
        text = header.read_text()
    except OSError as error:
        raise WaveformError(f"{header}: {error}") from None
    replaced = {}
    for key, pattern, line in (("temp", r"(?im)^\.temp\s+\S+\s*$", f".temp {TEST_TEMP_C:g}"),
                               ("vdd", r"(?im)^\.param\s+vdd\s*=\s*\S+\s*$",
                                f".param vdd={TEST_VDD:g}")):
        text, count = re.subn(pattern, line, text)
        replaced[key] = count
    wrong = [key for key, count in replaced.items() if count != 1]
    if wrong:
        raise WaveformError(f"{header}: expected one line each for {', '.join(wrong)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "test_header.spice"
    path.write_text(text)
    return path
