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


def code_by_search(rb4, match, trim_table):
    """Brute force over the same model: the reference answer of the rule."""
    levels = []
    for code in trim.CODES:
        reflection = reflection_of(rb4 * trim.rb_scale(code, trim_table), match)
        levels.append(20 * math.log10(abs(reflection)))
    reaching = [code for code in trim.CODES if levels[code] <= trim.TEST_S11_DB]
    return max(reaching) if reaching else min(trim.CODES, key=lambda code: levels[code])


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


def test_matched_part_takes_the_highest_code(tables):
    match, trim_table = tables
    rb = rb_for_best_match(match)
    code, predictions = trim.pick_code(reflection_of(rb, match), FREQUENCY, match, trim_table)
    assert code == 7
    assert abs(predictions[7]) > abs(predictions[4])


# 3.5 to 4.6 stop at interior codes, 0.2 and 8 reach the level at no code
@pytest.mark.parametrize("scale, expected", [(0.6, 7), (3.5, 5), (3.8, 4), (4.6, 2), (0.2, 7), (8.0, 0)])
def test_rule_agrees_with_search(tables, scale, expected):
    match, trim_table = tables
    rb = rb_for_best_match(match) * scale
    code, predictions = trim.pick_code(reflection_of(rb, match), FREQUENCY, match, trim_table)
    assert code == expected == code_by_search(rb, match, trim_table)
    expected_reflection = reflection_of(rb * trim.rb_scale(code, trim_table), match)
    assert abs(predictions[code] - expected_reflection) < 1e-6


def test_interior_code_is_the_last_below_the_level(tables):
    match, trim_table = tables
    rb = rb_for_best_match(match) * 3.8
    code, predictions = trim.pick_code(reflection_of(rb, match), FREQUENCY, match, trim_table)
    levels = [20 * math.log10(abs(prediction)) for prediction in predictions]
    assert levels[code] <= trim.TEST_S11_DB < levels[code + 1]


@pytest.mark.parametrize("scale", [0.2, 8.0])
def test_no_code_reaching_the_level_takes_the_least_reflection(tables, scale):
    match, trim_table = tables
    rb = rb_for_best_match(match) * scale
    code, predictions = trim.pick_code(reflection_of(rb, match), FREQUENCY, match, trim_table)
    assert all(20 * math.log10(abs(item)) > trim.TEST_S11_DB for item in predictions)
    assert abs(predictions[code]) == min(abs(item) for item in predictions)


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


# ---------------------------------------------------------------- test conditions
HEADER = """* ss_085C_1v62
.option seed=7
.temp 85
.param vdd=1.62
"""


def test_header_moves_to_test_conditions(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = trim.test_header(header, tmp_path / "tester").read_text()
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert ".option seed=7" in text and ".temp 85" not in text and "1.62" not in text


@pytest.mark.parametrize("text", [HEADER.replace(".temp 85\n", ""), HEADER + ".temp 85\n"])
def test_header_without_one_temperature_fails(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(WaveformError, match="temp"):
        trim.test_header(header, tmp_path / "tester")


def test_missing_header_fails(tmp_path):
    with pytest.raises(WaveformError):
        trim.test_header(tmp_path / "absent.spice", tmp_path)


def test_test_conditions():
    assert trim.at_test(1.8, 27.0)
    assert not trim.at_test(1.62, 27.0) and not trim.at_test(1.8, 85.0)
