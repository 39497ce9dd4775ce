# ============================================================================
# conftest.py -- shared synthetic records for the measurement tests
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases():
    return CASES


def tone_record(frequencies, phasors, stop, step=2e-12, jitter=True, drift=0.0):
    """Samples of sum Re(X exp(jwt)) on a slightly uneven grid, like ngspice's."""
    count = int(round(stop / step))
    time = np.linspace(0.0, stop, count + 1)
    if jitter:
        time[1:-1] += 0.3 * step * np.sin(np.arange(1, count) * 0.7)
    signal = drift * time / stop
    for frequency, phasor in zip(frequencies, phasors):
        signal = signal + (phasor * np.exp(2j * math.pi * frequency * time)).real
    return time, signal
