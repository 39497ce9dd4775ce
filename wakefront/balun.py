# ============================================================================
# balun.py -- off-chip balun model and port de-embedding
# ============================================================================
"""Lumped balun and RF pads between the 50 ohm antenna port and RFP/RFN.

The same element values are written into the frontend bench, so the trim can
move a reflection measured at the antenna port to the mixer's own port.
"""

import math

import numpy as np

# ---------------------------------------------------------------- elements
PRIMARY_H       = 14e-9      # 1:2 turns, so the secondary is 4x
SECONDARY_HALF_H = 14.36e-9  # each half; the halves couple as tightly as the primary
COUPLING        = 0.95
COIL_Q          = 20.0       # at 3fs
Q_FREQUENCY_HZ  = 940e6
WINDING_F       = 0.45e-12   # across the secondary
PAD_F           = 0.25e-12   # pad and ESD, each of RFP and RFN to VSS
# The centre tap must reach ground only through a capacitor, since a DC path
# would pull every baseband node through the switches. 1 nF is the largest
# allowed and the slowest DC restore after power-down.
CENTRE_TAP_F    = 1e-9


def coil_resistance(inductance):
    return 2 * math.pi * Q_FREQUENCY_HZ * inductance / COIL_Q


def spice_lines():
    """The balun as SPICE lines between nodes ant, rfp, rfn and ground."""
    half = SECONDARY_HALF_H
    return [
        f"Lpri   ant     pri_r  {PRIMARY_H:.6g}",
        f"Rpri   pri_r   0      {coil_resistance(PRIMARY_H):.6g}",
        f"Lsa    rfp     sa_r   {half:.6g}",
        f"Rsa    sa_r    ctap   {coil_resistance(half):.6g}",
        f"Lsb    ctap    sb_r   {half:.6g}",
        f"Rsb    sb_r    rfn    {coil_resistance(half):.6g}",
        f"Kpa    Lpri    Lsa    {COUPLING}",
        f"Kpb    Lpri    Lsb    {COUPLING}",
        f"Kab    Lsa     Lsb    {COUPLING}",
        f"Cwind  rfp     rfn    {WINDING_F:.6g}",
        f"Cctap  ctap    0      {CENTRE_TAP_F:.6g}",
        f"Cpadp  rfp     0      {PAD_F:.6g}",
        f"Cpadn  rfn     0      {PAD_F:.6g}",
    ]


def side_source(frequency, source_ohm):
    """EMF per volt of antenna EMF and source impedance of each RF side.

    This is the two-port of the real-number model, without the winding
    capacitance, pads or centre-tap capacitor, which the model places on the
    switched RF nodes or leaves out.
    """
    omega = 2 * math.pi * frequency
    mutual = 2 * COUPLING * math.sqrt(PRIMARY_H * SECONDARY_HALF_H)
    primary = coil_resistance(PRIMARY_H) + 1j * omega * PRIMARY_H
    secondary = 2 * coil_resistance(SECONDARY_HALF_H) + 2j * omega * SECONDARY_HALF_H * (1 + COUPLING)
    loop = source_ohm + primary
    emf = 1j * omega * mutual / loop
    impedance = secondary + (omega * mutual) ** 2 / loop
    return emf / 2, impedance / 2


def port_impedance(side_impedance, frequency):
    """Impedance at the antenna port with each of RFP and RFN loaded to ground."""
    omega = 2 * math.pi * frequency
    inductance = np.array([PRIMARY_H, SECONDARY_HALF_H, SECONDARY_HALF_H])
    mutual = np.diag(inductance)
    for first, second in ((0, 1), (0, 2), (1, 2)):
        value = COUPLING * math.sqrt(inductance[first] * inductance[second])
        mutual[first, second] = mutual[second, first] = value
    coil = 1j * omega * mutual + np.diag([coil_resistance(value) for value in inductance])

    # unknowns: node voltages ant, rfp, ctap, rfn; coil currents primary, a, b
    admittance_side = 1 / side_impedance + 1j * omega * PAD_F
    y_wind = 1j * omega * WINDING_F
    y_ctap = 1j * omega * CENTRE_TAP_F
    matrix = np.zeros((7, 7), dtype=complex)
    source = np.zeros(7, dtype=complex)
    ant, rfp, ctap, rfn, primary, half_a, half_b = range(7)

    matrix[ant, primary] += 1
    source[ant] = 1.0
    matrix[rfp, rfp] += admittance_side + y_wind
    matrix[rfp, rfn] -= y_wind
    matrix[rfp, half_a] += 1
    matrix[rfn, rfn] += admittance_side + y_wind
    matrix[rfn, rfp] -= y_wind
    matrix[rfn, half_b] -= 1
    matrix[ctap, ctap] += y_ctap
    matrix[ctap, half_a] -= 1
    matrix[ctap, half_b] += 1

    # branch equations: v(from) - v(to) = Z i, primary ant->0, a rfp->ctap, b ctap->rfn
    branches = ((primary, ant, None), (half_a, rfp, ctap), (half_b, ctap, rfn))
    for row, (current, node_from, node_to) in enumerate(branches):
        equation = 4 + row
        matrix[equation, node_from] += 1
        if node_to is not None:
            matrix[equation, node_to] -= 1
        for column, (other, _, _) in enumerate(branches):
            matrix[equation, other] -= coil[row, column]

    # a unit current is forced into ant; its voltage is the impedance
    solution = np.linalg.solve(matrix, source)
    return complex(solution[ant])


def side_impedance(port_impedance_value, frequency):
    """Invert port_impedance: the per-side load that gives this port impedance."""
    samples = [50.0, 100.0 - 40.0j, 200.0 + 20.0j]
    values = [port_impedance(sample, frequency) for sample in samples]
    # port = (a z + b) / (c z + 1), a bilinear map of the load
    rows = [[sample, 1.0, -sample * value] for sample, value in zip(samples, values)]
    a, b, c = np.linalg.solve(np.array(rows, dtype=complex), np.array(values, dtype=complex))
    return complex((b - port_impedance_value) / (port_impedance_value * c - a))
