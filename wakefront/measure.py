# ============================================================================
# measure.py -- front-end figures from fitted phasors
# ============================================================================
"""Figures of the front end from port and output phasors.

Phasors follow waveform.fit_tones. The port current flows into the front end.
I and Q are differential outputs, and the wanted response to a tone at
3fs + offset lies at +offset in I + jQ. Conversion gain is referred to the
port voltage. The fs and 5fs responses are referred to the incident wave,
because the port is far from 50 ohm there and its voltage would flatter them.
"""

import math

import numpy as np

from .waveform import WaveformError

Z0_OHM = 50.0


def _finite(*values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value, dtype=complex))):
            raise WaveformError("NaN or infinite phasor")


def _db(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise WaveformError(f"ratio {ratio!r} has no level in dB")
    return 20 * math.log10(ratio)


def reflection(port_voltage, port_current, z0=Z0_OHM):
    """Complex reflection at the port from its voltage and inflowing current."""
    _finite(port_voltage, port_current)
    if port_current == 0:
        raise WaveformError("no port current")
    impedance = port_voltage / port_current
    return (impedance - z0) / (impedance + z0)


def s11_db(port_voltage, port_current, z0=Z0_OHM):
    return _db(abs(reflection(port_voltage, port_current, z0)))


def incident_wave(port_voltage, port_current, z0=Z0_OHM):
    """Incident wave (V + Z0 I)/2, half the source EMF whatever the match."""
    _finite(port_voltage, port_current)
    return (port_voltage + z0 * port_current) / 2


def gain_db(output, reference):
    """Gain in dB to one output from the port voltage or the incident wave."""
    _finite(output, reference)
    if reference == 0:
        raise WaveformError("no port reference")
    return _db(abs(output) / abs(reference))


def sidebands(in_phase, quadrature):
    """Amplitudes at +offset and -offset in I + jQ."""
    _finite(in_phase, quadrature)
    return abs(in_phase + 1j * quadrature) / 2, abs(in_phase - 1j * quadrature) / 2


def image_rejection_db(in_phase, quadrature):
    """Wanted sideband over image, from the I and Q balance at one offset."""
    wanted, image = sidebands(in_phase, quadrature)
    if image == 0:
        image = wanted * 1e-10
    return _db(wanted / image)


def fs_rejection_db(gain_3fs_db, gain_fs_db):
    """Worse of I and Q: each pair is (I, Q) gain in dB at the same offset.

    Both pairs must share one reference, the incident wave at the port.
    """
    return min(gain_3fs_db[0] - gain_fs_db[0], gain_3fs_db[1] - gain_fs_db[1])


def h5_relative_db(i5, q5, wave5, i3, q3, wave3):
    """Response at 5fs + d5 (found at -d5) relative to that at 3fs + d3.

    Each response is referred to its own incident wave at the port.
    """
    _, image5 = sidebands(i5, q5)
    wanted3, _ = sidebands(i3, q3)
    _finite(wave5, wave3)
    if wave5 == 0 or wave3 == 0:
        raise WaveformError("no incident wave")
    return _db((image5 / abs(wave5)) / (wanted3 / abs(wave3)))


def interpolate_db(offsets, levels, at):
    """Level at ``at`` from the quadratic through three (offset, level) points."""
    offsets = [float(offset) for offset in offsets]
    levels = [float(level) for level in levels]
    if len(offsets) != 3 or len(levels) != 3:
        raise WaveformError("interpolation takes three offsets and three levels")
    if len(set(offsets)) != 3:
        raise WaveformError("interpolation offsets must differ")
    if not all(math.isfinite(value) for value in offsets + levels + [at]):
        raise WaveformError("NaN or infinite level")
    if not min(offsets) <= at <= max(offsets):
        raise WaveformError(f"offset {at:.6g} lies outside the tones {min(offsets):.6g} to {max(offsets):.6g}")
    total = 0.0
    for index, (offset, level) in enumerate(zip(offsets, levels)):
        weight = 1.0
        for other_index, other in enumerate(offsets):
            if other_index != index:
                weight *= (at - other) / (offset - other)
        total += weight * level
    return total


def bandwidth_drop_db(gain_low_db, gain_high_db):
    """Worse of I and Q: gain at the low offset less gain at the high one."""
    return max(gain_low_db[0] - gain_high_db[0], gain_low_db[1] - gain_high_db[1])


def supply_power_mw(time, current, vdd, start, stop, period):
    """Mean power drawn from a supply over whole periods of [start, stop).

    ``current`` is the ngspice branch current of the supply source, which is
    negative while the source delivers power.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise WaveformError("NaN or infinite sample")
    periods = (stop - start) / period
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise WaveformError(f"window holds {periods:.4f} periods, not a whole number")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise WaveformError("power window is not inside the record")
    grid = np.linspace(start, stop, 20001)
    mean = np.trapezoid(np.interp(grid, time, current), grid) / (stop - start)
    return -mean * vdd * 1e3
