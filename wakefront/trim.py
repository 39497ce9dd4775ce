# ============================================================================
# trim.py -- feedback-resistor code from one reflection measurement
# ============================================================================
"""Pick the BBLNA feedback-resistor code from the reflection at code 4.

The reflection is moved through the balun to the mixer's port, the BBLNA
input resistance at code 4 is solved from the mixer's match, each code's
resistance follows from RB = (RF + Ro)/(1 + Gm Ro), and the code with the
least predicted reflection is chosen.
"""

import json
import math
from pathlib import Path

from . import balun
from .measure import Z0_OHM
from .waveform import WaveformError

CODES = range(8)
MEASURED_CODE = 4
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
    """The code of least predicted |reflection|, with every prediction."""
    predictions = predict(reflection, frequency, match, trim_table)
    code = min(CODES, key=lambda index: abs(predictions[index]))
    return code, predictions
