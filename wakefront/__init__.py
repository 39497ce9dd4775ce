# ============================================================================
# __init__.py -- wakefront measurement, trim and bench runner
# ============================================================================
"""Measurement, trim and bench code of the wakefront front end."""

FS_HZ = 940e6 / 3
"""Sampling clock fs; the mixer converts 3fs to zero IF."""
