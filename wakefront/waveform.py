# ============================================================================
# waveform.py -- transient waveform files and tone fitting
# ============================================================================
"""Read ngspice ``wrdata`` tables and fit tones of known frequency."""

import math
from pathlib import Path

import numpy as np

from . import FS_HZ


class WaveformError(ValueError):
    """A waveform file or record that cannot be measured."""


def read_wrdata(path, names):
    """Read an ngspice ``wrdata`` table written with ``set wr_singlescale``.

    Returns a dict of arrays keyed by ``"time"`` and each of ``names``, in the
    column order that the deck wrote them.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file is missing")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names) + 1:
                raise WaveformError(
                    f"{path}:{number}: {len(fields)} columns, expected {len(names) + 1}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise WaveformError(f"{path}:{number}: unparsed line ({error})") from None
    if len(rows) < 16:
        raise WaveformError(f"{path}: only {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: NaN or infinite sample")
    steps = np.diff(table[:, 0])
    if np.any(steps < 0):
        raise WaveformError(f"{path}: time runs backwards")
    # ngspice writes a breakpoint twice; keep its first row
    table = table[np.concatenate(([True], steps > 0))]
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names, 1):
        columns[name] = table[:, index]
    return columns


def _check(time, signal, start, stop, period):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise WaveformError("time and signal differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise WaveformError("NaN or infinite sample")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise WaveformError(
            f"window {start:.4g} to {stop:.4g} s is not inside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    periods = (stop - start) / period
    if abs(periods - round(periods)) > 1e-6:
        raise WaveformError(f"window holds {periods:.4f} clock periods, not a whole number")
    return time, signal, int(round(periods))


def _solve(grid, samples, frequencies, drift):
    span = (grid - grid[0]) / (grid[-1] - grid[0]) - 0.5
    columns = [np.ones(len(grid))]
    if drift:
        columns += [span, span * span]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * grid
        columns += [np.cos(phase), -np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.stack(columns, axis=1), samples, rcond=None)
    first = len(columns) - 2 * len(frequencies)
    return [complex(solution[first + 2 * index], solution[first + 2 * index + 1])
            for index in range(len(frequencies))]


def fit_tones(time, signal, frequencies, start, stop, period=1 / FS_HZ):
    """Least-squares phasors of RF tones over [start, stop), with DC.

    The window holds whole clock periods and the signal is resampled with a
    whole number of points per period, so that clock harmonics and their
    aliases stay orthogonal to tones off the clock's harmonics. A phasor X
    means Re(X exp(jwt)).
    """
    time, signal, periods = _check(time, signal, start, stop, period)
    frequencies = [float(frequency) for frequency in frequencies]
    per_period = max(64, math.ceil(20 * max(frequencies) * period))
    count = periods * per_period
    grid = start + (stop - start) * np.arange(count) / count
    return _solve(grid, np.interp(grid, time, signal), frequencies, drift=False)


def fit_baseband(time, signal, frequencies, start, stop, period=1 / FS_HZ):
    """Phasors of baseband tones, below fs/2, from per-period means.

    Averaging over each clock period removes every clock harmonic exactly.
    DC and a quadratic drift are fitted with the tones, so that the settling
    of coupling capacitors does not leak into them, and the average's own
    response at each tone is divided out.
    """
    time, signal, periods = _check(time, signal, start, stop, period)
    frequencies = [float(frequency) for frequency in frequencies]
    if max(frequencies) >= 0.5 / period:
        raise WaveformError("a baseband tone lies at or above half the clock")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    edges = start + period * np.arange(periods + 1)
    means = np.diff(np.interp(edges, time, integral)) / period
    fitted = _solve(edges[:-1], means, frequencies, drift=True)
    result = []
    for frequency, phasor in zip(frequencies, fitted):
        turn = 2j * math.pi * frequency * period
        result.append(phasor / ((np.exp(turn) - 1) / turn))
    return result
