# ============================================================================
# test_measure.py -- front-end figures on tones of known answer
# ============================================================================
import cmath
import math

import numpy as np
import pytest

from conftest import tone_record
from wakefront import FS_HZ, frontend, measure
from wakefront.waveform import WaveformError, fit_baseband, fit_tones

PERIOD = 1 / FS_HZ


# ---------------------------------------------------------------- reflection
def test_reflection_of_known_loads():
    assert measure.reflection(100.0, 1.0) == pytest.approx(1 / 3)
    assert measure.reflection(25.0, 1.0) == pytest.approx(-1 / 3)
    assert measure.s11_db(50.0 * (1 + 0.1j), 1.0) == pytest.approx(
        20 * math.log10(abs(0.05j / (1 + 0.05j))))


def test_reflection_needs_inflowing_current():
    # the current sensed the wrong way round turns a 100 ohm load into -100 ohm
    assert abs(measure.reflection(100.0, -1.0)) == pytest.approx(3.0)


def test_reflection_from_waveforms_of_a_known_port():
    # 3fs + fs/64 across 75 - 20j ohm
    frequency = 3 * FS_HZ + FS_HZ / 64
    impedance = 75 - 20j
    current = 1e-3 * cmath.exp(0.4j)
    time, v = tone_record([frequency], [impedance * current], 64 * PERIOD)
    _, i = tone_record([frequency], [current], 64 * PERIOD)
    (voltage,) = fit_tones(time, v, [frequency], 0.0, 64 * PERIOD)
    (flow,) = fit_tones(time, i, [frequency], 0.0, 64 * PERIOD)
    expected = (impedance - 50) / (impedance + 50)
    assert abs(measure.reflection(voltage, flow) - expected) < 1e-4


# ---------------------------------------------------------------- gain and sidebands
def test_gain_of_known_ratio():
    assert measure.gain_db(0.1, 0.01) == pytest.approx(20.0)
    assert measure.gain_db(0.05, 0.01) == pytest.approx(20 * math.log10(5))


def test_gain_fails_on_nan():
    with pytest.raises(WaveformError):
        measure.gain_db(float("nan"), 0.01)


def test_wanted_sideband_is_positive_offset():
    # I = cos, Q = sin is the wanted response to 3fs + offset
    wanted, image = measure.sidebands(1.0, -1j)
    assert wanted == pytest.approx(1.0) and image == pytest.approx(0.0, abs=1e-12)


def test_image_rejection_of_known_imbalance():
    # 1 % amplitude and 1 degree of phase error in Q
    error = 1.01 * cmath.exp(1j * math.radians(1.0))
    expected = 20 * math.log10(abs(1 + error) / abs(1 - error))
    assert measure.image_rejection_db(1.0, -1j * error) == pytest.approx(expected)
    assert 39 < expected < 42


def test_image_rejection_catches_swapped_q():
    assert measure.image_rejection_db(1.0, +1j * 1.01) < -40


# ---------------------------------------------------------------- incident wave on a mismatched port
def port_of(emf, impedance, z0=50.0):
    """Voltage and inflowing current of a port of ``impedance`` driven from z0."""
    current = emf / (z0 + impedance)
    return impedance * current, current


@pytest.mark.parametrize("impedance", [26.0, 200.0, 30 - 40j, 50.0])
def test_incident_wave_is_half_the_emf(impedance):
    voltage, current = port_of(0.2 * cmath.exp(0.7j), impedance)
    assert measure.incident_wave(voltage, current) == pytest.approx(0.1 * cmath.exp(0.7j))


def test_incident_wave_fails_on_nan():
    with pytest.raises(WaveformError):
        measure.incident_wave(float("nan"), 1e-3)


def test_h5_response_is_not_flattered_by_a_low_port():
    # 5fs port at 26 ohm, 3fs port matched, equal EMF: the 5fs response is
    # 0.3 against 0.98, whatever the port voltage at 5fs
    voltage3, current3 = port_of(1.0, 50.0)
    voltage5, current5 = port_of(1.0, 26.0)
    wave3 = measure.incident_wave(voltage3, current3)
    wave5 = measure.incident_wave(voltage5, current5)
    expected = 20 * math.log10(0.3 / 0.98)
    assert measure.h5_relative_db(0.3, 0.3j, wave5, 0.98, -0.98j, wave3) == pytest.approx(expected)
    flattered = measure.h5_relative_db(0.3, 0.3j, voltage5, 0.98, -0.98j, voltage3)
    assert flattered - expected == pytest.approx(20 * math.log10(76 / 52), abs=1e-9)


@pytest.mark.parametrize("fs_outputs", [(0.02, 0.01), (0.01, 0.02)])
def test_fs_rejection_on_a_high_port_takes_the_worse_path(fs_outputs):
    # fs port at 200 ohm reads 0.8 of the EMF, the incident wave 0.5
    voltage3, current3 = port_of(1.0, 50.0)
    voltage1, current1 = port_of(1.0, 200.0)
    wave3 = measure.incident_wave(voltage3, current3)
    wave1 = measure.incident_wave(voltage1, current1)
    main = (measure.gain_db(1.0, wave3), measure.gain_db(1.0, wave3))
    fs = tuple(measure.gain_db(output, wave1) for output in fs_outputs)
    assert measure.fs_rejection_db(main, fs) == pytest.approx(20 * math.log10(1 / 0.02))
    by_voltage = tuple(measure.gain_db(output, voltage1) for output in fs_outputs)
    assert measure.fs_rejection_db(main, by_voltage) - measure.fs_rejection_db(main, fs) == pytest.approx(
        20 * math.log10(0.8 / 0.5))


# ---------------------------------------------------------------- picked worst, both orders
def test_fs_rejection_takes_worse_of_i_and_q():
    assert measure.fs_rejection_db((20.0, 21.0), (-10.0, -2.0)) == pytest.approx(23.0)
    assert measure.fs_rejection_db((21.0, 20.0), (-2.0, -10.0)) == pytest.approx(23.0)


def test_bandwidth_drop_takes_worse_of_i_and_q():
    assert measure.bandwidth_drop_db((25.0, 25.2), (24.0, 22.2)) == pytest.approx(3.0)
    assert measure.bandwidth_drop_db((25.2, 25.0), (22.2, 24.0)) == pytest.approx(3.0)


# ---------------------------------------------------------------- power
def test_power_of_constant_current():
    time = np.linspace(0, 10 * PERIOD, 2001)
    current = np.full_like(time, -2e-3)
    assert measure.supply_power_mw(time, current, 1.8, 2 * PERIOD, 6 * PERIOD, PERIOD) == pytest.approx(3.6)


def test_power_of_pulsed_current_counts_whole_periods():
    time = np.linspace(0, 8 * PERIOD, 80001)
    current = -4e-3 * ((time / PERIOD) % 1 < 0.25)
    assert measure.supply_power_mw(time, current, 1.8, PERIOD, 5 * PERIOD, PERIOD) == pytest.approx(1.8, rel=1e-3)


def test_power_rejects_partial_period():
    time = np.linspace(0, 10 * PERIOD, 2001)
    with pytest.raises(WaveformError):
        measure.supply_power_mw(time, np.zeros_like(time), 1.8, 0.0, 2.5 * PERIOD, PERIOD)


# ---------------------------------------------------------------- whole trimmed record
AMPLITUDES = {frontend.OFFSET_LOW: 1.0, frontend.OFFSET_MAIN: 0.98, frontend.OFFSET_UPPER: 0.9,
              frontend.OFFSET_HIGH: 0.8}


def synthetic_outputs(h5_offset, h5_amplitude=0.3, q_error=1.0, fs_amplitude=0.002):
    """I and Q for the corner run: 3fs tones, a 5fs tone at -h5_offset, an fs tone."""
    offsets = list(frontend.OFFSETS_3FS)
    stop = frontend.WINDOW_S
    frequencies, i_phasors, q_phasors = [], [], []
    for offset in offsets:
        frequencies.append(offset)
        i_phasors.append(AMPLITUDES[offset])
        q_phasors.append(-1j * AMPLITUDES[offset] * q_error)
    # the 5fs tone appears at -offset in I + jQ: I = cos, Q = -sin
    frequencies.append(h5_offset)
    i_phasors.append(h5_amplitude)
    q_phasors.append(1j * h5_amplitude)
    # the fs residue has no fixed sequence; here it sits in I alone
    frequencies.append(frontend.OFFSET_FS)
    i_phasors.append(fs_amplitude)
    q_phasors.append(0.0)
    time, in_phase = tone_record(frequencies, i_phasors, stop, step=50e-12)
    _, quadrature = tone_record(frequencies, q_phasors, stop, step=50e-12)
    return time, in_phase, quadrature, offsets


def measure_outputs(time, in_phase, quadrature, offsets, h5_offset):
    stop = frontend.WINDOW_S
    fit_offsets = list(dict.fromkeys(offsets + [h5_offset, frontend.OFFSET_FS]))
    i_fit = fit_baseband(time, in_phase, fit_offsets, 0.0, stop)
    q_fit = fit_baseband(time, quadrature, fit_offsets, 0.0, stop)
    return fit_offsets, i_fit, q_fit


def test_bench_offsets_keep_every_tone_on_its_own_bin():
    offsets = list(frontend.OFFSETS_3FS) + [frontend.OFFSET_H5, frontend.OFFSET_FS]
    assert len(set(offsets)) == len(offsets)
    assert frontend.OFFSET_LOW <= 1.25e6 and frontend.OFFSET_HIGH >= 10e6
    assert frontend.OFFSET_MAIN == FS_HZ / 64
    assert min(frontend.AROUND_FS) < frontend.OFFSET_FS < max(frontend.AROUND_FS)


def test_trimmed_record_gives_known_figures():
    time, i_sig, q_sig, offsets = synthetic_outputs(frontend.OFFSET_H5)
    fit_offsets, i_fit, q_fit = measure_outputs(time, i_sig, q_sig, offsets, frontend.OFFSET_H5)
    port = 0.01
    gains = [(measure.gain_db(i_fit[k], port), measure.gain_db(q_fit[k], port)) for k in range(4)]
    assert gains[1][0] == pytest.approx(20 * math.log10(0.98 / port), abs=1e-3)
    assert gains[1][1] == pytest.approx(gains[1][0], abs=1e-3)
    assert measure.bandwidth_drop_db(gains[0], gains[3]) == pytest.approx(-20 * math.log10(0.8), abs=1e-3)
    assert min(measure.image_rejection_db(i_fit[k], q_fit[k]) for k in range(4)) > 60
    h5 = measure.h5_relative_db(i_fit[4], q_fit[4], port, i_fit[1], q_fit[1], port)
    assert h5 == pytest.approx(20 * math.log10(0.3 / 0.98), abs=1e-3)
    assert abs(i_fit[5]) == pytest.approx(0.002, rel=1e-3)


def test_5fs_tone_on_the_image_bin_spoils_the_reading():
    # placed at -fs/64, the 5fs response reads as a huge image of the main tone
    time, i_sig, q_sig, offsets = synthetic_outputs(frontend.OFFSET_MAIN)
    fit_offsets, i_fit, q_fit = measure_outputs(time, i_sig, q_sig, offsets, frontend.OFFSET_MAIN)
    assert measure.image_rejection_db(i_fit[1], q_fit[1]) < 20
    assert abs(measure.gain_db(i_fit[1], 0.01) - 20 * math.log10(0.98 / 0.01)) > 1


def test_q_gain_twice_i_is_seen():
    time, i_sig, q_sig, offsets = synthetic_outputs(frontend.OFFSET_H5, q_error=2.0)
    fit_offsets, i_fit, q_fit = measure_outputs(time, i_sig, q_sig, offsets, frontend.OFFSET_H5)
    assert measure.gain_db(q_fit[1], 0.01) - measure.gain_db(i_fit[1], 0.01) == pytest.approx(6.02, abs=0.01)
    assert measure.image_rejection_db(i_fit[1], q_fit[1]) == pytest.approx(20 * math.log10(3), abs=0.01)


# ---------------------------------------------------------------- interpolation
def test_interpolation_is_exact_on_a_quadratic():
    offsets = [2.0, 4.0, 5.0]
    levels = [0.5 * offset ** 2 - offset + 3 for offset in offsets]
    assert measure.interpolate_db(offsets, levels, 3.0) == pytest.approx(4.5 - 3 + 3, abs=1e-12)
    assert measure.interpolate_db(list(reversed(offsets)), list(reversed(levels)), 3.0) == pytest.approx(4.5)


def test_interpolation_returns_the_tone_at_its_own_offset():
    assert measure.interpolate_db([1.0, 2.0, 4.0], [10.0, 20.0, 5.0], 4.0) == pytest.approx(5.0)


@pytest.mark.parametrize("offsets, levels, at, message", [
    ([1.0, 2.0, 4.0], [1.0, 2.0, 3.0], 5.0, "outside"),
    ([1.0, 2.0, 2.0], [1.0, 2.0, 3.0], 1.5, "differ"),
    ([1.0, 2.0], [1.0, 2.0], 1.5, "three"),
    ([1.0, 2.0, 4.0], [1.0, math.nan, 3.0], 1.5, "NaN"),
])
def test_bad_interpolation_fails(offsets, levels, at, message):
    with pytest.raises(WaveformError, match=message):
        measure.interpolate_db(offsets, levels, at)
