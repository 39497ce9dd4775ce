# ============================================================================
# test_trim.py -- code choice from one reflection measurement
# ============================================================================
import math

import pytest

from wakefront import FS_HZ, balun, trim
from wakefront.waveform import WaveformError

FREQUENCY = 3 * FS_HZ + FS_HZ / 64


def reflection_of(rb, match, reactance=0.0):
    side = trim.side_from_rb(rb, match) + 1j * reactance
    port = balun.port_impedance(side, FREQUENCY)
    return (port - 50) / (port + 50)


@pytest.fixture
def tables():
    return trim.load_table("match_table.json"), trim.load_table("trim_table.json")


def best_code_by_search(rb4, match, trim_table):
    """Brute force over the same model: the reference answer."""
    levels = []
    for code in trim.CODES:
        reflection = reflection_of(rb4 * trim.rb_scale(code, trim_table), match)
        levels.append(abs(reflection))
    return min(trim.CODES, key=lambda code: levels[code])


def rb_for_best_match(match):
    low, high = 10.0, 1e5
    for _ in range(200):
        left = low * (high / low) ** (1 / 3)
        right = low * (high / low) ** (2 / 3)
        if abs(reflection_of(left, match)) < abs(reflection_of(right, match)):
            high = right
        else:
            low = left
    return low


def test_matched_part_keeps_code_4(tables):
    match, trim_table = tables
    rb = rb_for_best_match(match)
    code, _ = trim.pick_code(reflection_of(rb, match), FREQUENCY, match, trim_table)
    assert code == 4


@pytest.mark.parametrize("scale, expected", [(2.0, 0), (0.6, 7)])
def test_far_parts_take_the_end_codes(tables, scale, expected):
    match, trim_table = tables
    rb = rb_for_best_match(match) * scale
    code, predictions = trim.pick_code(reflection_of(rb, match), FREQUENCY, match, trim_table)
    assert code == expected
    assert code == best_code_by_search(rb, match, trim_table)
    assert abs(predictions[code]) < abs(predictions[4])


@pytest.mark.parametrize("scale", [0.75, 0.85, 0.95, 1.08, 1.2, 1.4])
def test_mid_range_agrees_with_search(tables, scale):
    match, trim_table = tables
    rb = rb_for_best_match(match) * scale
    code, predictions = trim.pick_code(reflection_of(rb, match), FREQUENCY, match, trim_table)
    assert code == best_code_by_search(rb, match, trim_table)
    expected = reflection_of(rb * trim.rb_scale(code, trim_table), match)
    assert abs(predictions[code] - expected) < 1e-6


@pytest.mark.parametrize("scale", [0.75, 1.45])
def test_span_centres_the_corner_spread(tables, scale):
    match, trim_table = tables
    rb = rb_for_best_match(match) * scale
    code, predictions = trim.pick_code(reflection_of(rb, match), FREQUENCY, match, trim_table)
    assert code != trim.MEASURED_CODE
    assert 20 * math.log10(abs(predictions[code])) < -27
    assert abs(predictions[code]) < abs(predictions[trim.MEASURED_CODE]) / 10 ** (5 / 20)


def test_prediction_keeps_measured_reactance(tables):
    match, trim_table = tables
    rb = rb_for_best_match(match)
    measured = reflection_of(rb, match, reactance=15.0)
    _, predictions = trim.pick_code(measured, FREQUENCY, match, trim_table)
    assert abs(predictions[4] - measured) < 1e-9


def test_low_code_lowers_rb(tables):
    _, trim_table = tables
    assert trim.rb_scale(0, trim_table) < trim.rb_scale(4, trim_table) == pytest.approx(1.0)
    assert trim.rb_scale(7, trim_table) > 1.0


@pytest.mark.parametrize("code", [-1, 8, 4.0, True, None])
def test_code_outside_range_fails(tables, code):
    _, trim_table = tables
    with pytest.raises(WaveformError, match="outside 0 to 7"):
        trim.rb_scale(code, trim_table)


@pytest.mark.parametrize("reflection", [complex(math.nan, 0), 1.2, complex(0, 1)])
def test_bad_reflection_fails(tables, reflection):
    match, trim_table = tables
    with pytest.raises(WaveformError):
        trim.pick_code(reflection, FREQUENCY, match, trim_table)


def test_short_trim_table_fails(tables):
    match, trim_table = tables
    broken = dict(trim_table, rf_ratio=trim_table["rf_ratio"][:7])
    with pytest.raises(WaveformError, match="eight"):
        trim.pick_code(0.1, FREQUENCY, match, broken)


def test_match_table_without_reactance_slope_fails(tables):
    match, trim_table = tables
    broken = {key: value for key, value in match.items() if key != "reactance_per_rb"}
    with pytest.raises(WaveformError, match="reactance_per_rb"):
        trim.pick_code(0.1, FREQUENCY, broken, trim_table)
