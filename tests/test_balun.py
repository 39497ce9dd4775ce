# ============================================================================
# test_balun.py -- balun model and de-embedding
# ============================================================================
import pytest

from wakefront import FS_HZ, balun

FREQUENCY = 3 * FS_HZ + FS_HZ / 64


@pytest.mark.parametrize("side", [100 - 20j, 60 + 5j, 180 - 60j])
def test_side_impedance_inverts_port_impedance(side):
    port = balun.port_impedance(side, FREQUENCY)
    assert balun.side_impedance(port, FREQUENCY) == pytest.approx(side, abs=1e-6)


def test_one_to_two_ratio_scales_the_load():
    # 100 ohm a side is 200 ohm across the secondary, near 50 ohm at the port
    port = balun.port_impedance(100 - 20j, FREQUENCY)
    assert 40 < port.real < 65 and abs(port.imag) < 15


def test_spice_lines_carry_the_model_values():
    text = "\n".join(balun.spice_lines())
    assert f"{balun.PRIMARY_H:.6g}" in text and "Kab" in text
    assert f"{balun.coil_resistance(balun.PRIMARY_H):.6g}" in text
