# ============================================================================
# test_frontend_top.py -- split-supply copy of the top for the bench
# ============================================================================
import pytest

from wakefront import frontend
from wakefront.waveform import WaveformError


def test_every_instance_gets_its_own_supply():
    subckt, ports, instances = frontend.split_top()
    assert len(instances) == 15
    assert all("vdd_" + name in ports for name in instances)
    body = [line for line in subckt if line.lower().startswith("x")]
    assert all(" VDD " not in f" {line} " for line in body)


@pytest.mark.parametrize("text, message", [
    (".subckt wakefront A VDD VSS\nX1 A VDD VSS cell\nR1 A VSS 1k\n.ends\n", "not an instance"),
    (".subckt wakefront A VDD VSS\nX1 A VSS cell\n.ends\n", "no VDD"),
    (".subckt other A VDD VSS\nX1 A VDD VSS cell\n.ends\n", "one .subckt wakefront"),
])
def test_malformed_top_fails(tmp_path, monkeypatch, text, message):
    top = tmp_path / "wakefront.spice"
    top.write_text(text)
    monkeypatch.setattr(frontend, "TOP", top)
    with pytest.raises(WaveformError, match=message):
        frontend.split_top()
