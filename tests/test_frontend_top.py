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


def test_switched_block_counts_in_its_switch():
    subckt, ports, instances = frontend.split_top()
    assert "xmix" not in instances and "xhdr" in instances
    core = [line for line in subckt if line.lower().startswith("xmix")]
    assert len(core) == 1 and "vdd_core" in core[0].split()


def test_closed_window_ties_the_blocks_and_leaves_out_the_timer():
    subckt, ports, instances = frontend.split_top("closed")
    assert not any(line.split()[-1] == "wake_timer" for line in subckt)
    assert "xwt" in instances and "vdd_xwt" in ports
    assert "Vfs_closed fs VSS 0" in subckt and "Vpdi_closed pdi VSS 0" in subckt
    assert "Vfsb_closed fsb vdd_xwt 0" in subckt and "Vpdb_closed pdb vdd_xwt 0" in subckt
    # the timer's clock gate stays on clkgen's FCLK
    assert f"Cxwt_fclk fclk VSS {frontend.FCLK_GATE_F:g}" in subckt


def test_driven_timer_leaves_its_outputs_to_the_bench():
    subckt, _, _ = frontend.split_top("driven")
    assert not any(line.split()[-1] == "wake_timer" for line in subckt)
    assert not any(line.startswith("V") for line in subckt)
    assert any(line.startswith("Cxwt_fclk fclk ") for line in subckt)


def test_every_mode_keeps_the_other_instances():
    pin = frontend.split_top("pin")
    for mode in ("closed", "driven"):
        subckt, ports, instances = frontend.split_top(mode)
        assert instances == pin[2] and ports == pin[1]
        others = [line for line in pin[0] if line.startswith("X") and line.split()[-1] != "wake_timer"]
        assert all(line in subckt for line in others)


def test_unknown_timer_mode_fails():
    with pytest.raises(ValueError, match="timer mode"):
        frontend.split_top("open")


@pytest.mark.parametrize("mode", ["closed", "driven"])
def test_closed_window_needs_a_timer(tmp_path, monkeypatch, mode):
    top = tmp_path / "wakefront.spice"
    top.write_text(".subckt wakefront A VDD VSS\nX1 A VDD VSS cell\n.ends\n")
    monkeypatch.setattr(frontend, "TOP", top)
    with pytest.raises(WaveformError, match="one wake_timer"):
        frontend.split_top(mode)


def test_block_without_any_supply_fails(tmp_path, monkeypatch):
    top = tmp_path / "wakefront.spice"
    top.write_text(".subckt wakefront A VDD VSS\nX1 A vdd_other VSS cell\n.ends\n")
    monkeypatch.setattr(frontend, "TOP", top)
    with pytest.raises(WaveformError, match="no VDD"):
        frontend.split_top()
