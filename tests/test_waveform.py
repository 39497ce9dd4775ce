# ============================================================================
# test_waveform.py -- waveform reader and tone fit
# ============================================================================
import cmath

import numpy as np
import pytest

from conftest import tone_record
from wakefront import FS_HZ
from wakefront.waveform import WaveformError, fit_baseband, fit_tones, read_wrdata

PERIOD = 1 / FS_HZ


def test_baseband_fit_recovers_amplitude_and_phase_under_drift():
    frequencies = [FS_HZ / 64, 9 * FS_HZ / 256]
    phasors = [0.05 * cmath.exp(0.7j), 0.02 * cmath.exp(-2.1j)]
    time, signal = tone_record(frequencies, phasors, 80 * PERIOD, step=20e-12, drift=0.01)
    fitted = fit_baseband(time, signal + 0.3, frequencies, 16 * PERIOD, 80 * PERIOD)
    for expected, found in zip(phasors, fitted):
        assert abs(found - expected) < 2e-3 * abs(expected)


def test_baseband_fit_ignores_clock_harmonics():
    # clock feedthrough at fs and 4fs must not leak into the fs/64 tone
    frequencies = [FS_HZ / 64, FS_HZ, 4 * FS_HZ]
    time, signal = tone_record(frequencies, [0.01, 0.5j, 0.3], 64 * PERIOD, step=5e-12)
    (found,) = fit_baseband(time, signal, [FS_HZ / 64], 0.0, 64 * PERIOD)
    assert abs(found - 0.01) < 1e-5


def test_rf_fit_separates_clock_harmonics():
    frequencies = [3 * FS_HZ + FS_HZ / 64, 3 * FS_HZ, 4 * FS_HZ]
    time, signal = tone_record(frequencies, [0.01j, 0.2, 0.3], 64 * PERIOD, step=5e-12)
    (found,) = fit_tones(time, signal + 0.1, [3 * FS_HZ + FS_HZ / 64], 0.0, 64 * PERIOD)
    assert abs(found - 0.01j) < 1e-5


def test_fit_phase_sign_follows_convention():
    # Re(X e^{jwt}) with X = -j is sin(wt): a swapped sign would give +j
    time = np.linspace(0, 64 * PERIOD, 40001)
    signal = np.sin(2 * np.pi * FS_HZ / 64 * time)
    (found,) = fit_tones(time, signal, [FS_HZ / 64], 0.0, 64 * PERIOD)
    assert abs(found - (-1j)) < 1e-4
    (found,) = fit_baseband(time, signal, [FS_HZ / 64], 0.0, 64 * PERIOD)
    assert abs(found - (-1j)) < 1e-4


def test_fit_rejects_window_outside_record():
    time = np.linspace(0, 10 * PERIOD, 1001)
    with pytest.raises(WaveformError):
        fit_tones(time, np.zeros_like(time), [FS_HZ], 0.0, 20 * PERIOD)


def test_fit_rejects_swapped_window_edges():
    time = np.linspace(0, 10 * PERIOD, 1001)
    with pytest.raises(WaveformError):
        fit_tones(time, np.zeros_like(time), [FS_HZ], 8 * PERIOD, 2 * PERIOD)


def test_fit_rejects_nan():
    time = np.linspace(0, 10 * PERIOD, 1001)
    signal = np.zeros_like(time)
    signal[500] = np.nan
    with pytest.raises(WaveformError):
        fit_tones(time, signal, [FS_HZ], 0.0, 10 * PERIOD)


def test_read_good_table(tmp_path):
    path = tmp_path / "good.dat"
    rows = [f"{index * 1e-11:e} {index * 0.1:e} {-index * 0.2:e}" for index in range(20)]
    path.write_text("\n".join(rows) + "\n")
    data = read_wrdata(path, ["v(a)", "v(b)"])
    assert data["v(b)"][3] == pytest.approx(-0.6)
    assert data["time"][19] == pytest.approx(19e-11)


@pytest.mark.parametrize("name", ["garbled.dat", "truncated.dat", "nan.dat"])
def test_read_bad_tables_fail(cases, name):
    with pytest.raises(WaveformError):
        read_wrdata(cases / name, ["v(a)", "v(b)"])


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        read_wrdata(tmp_path / "absent.dat", ["v(a)"])


def test_read_short_table_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("0 1\n1e-12 2\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v(a)"])


def test_fit_rejects_partial_clock_period():
    time = np.linspace(0, 10 * PERIOD, 1001)
    with pytest.raises(WaveformError, match="whole number"):
        fit_tones(time, np.zeros_like(time), [FS_HZ / 64], 0.0, 7.5 * PERIOD)


def test_read_drops_repeated_breakpoint_and_rejects_backward_time(tmp_path):
    rows = [f"{index * 1e-11:e} {index:e}" for index in range(20)]
    rows.insert(5, rows[4])
    path = tmp_path / "repeat.dat"
    path.write_text("\n".join(rows) + "\n")
    assert len(read_wrdata(path, ["v(a)"])["time"]) == 20
    rows[7], rows[8] = rows[8], rows[7]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(WaveformError, match="backwards"):
        read_wrdata(path, ["v(a)"])
