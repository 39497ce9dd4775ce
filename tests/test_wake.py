# ============================================================================
# test_wake.py -- settling, tone and netlist readers of the wake benches
# ============================================================================
import math

import numpy as np
import pytest

from wakefront import wake
from wakefront.waveform import WaveformError


def record(settle_tau, gain_tau, offset_v=0.3, step_v=0.2, stop=4e-6, start=0.1e-6):
    """A node stepping by step_v and a tone growing with its own time constant."""
    time = np.arange(0, stop, wake.GRID_S)
    after = np.clip(time - start, 0, None)
    node = offset_v + step_v * np.exp(-after / settle_tau) * (time >= start)
    tone = 1e-3 * (1 - np.exp(-after / gain_tau)) * (time >= start)
    carrier = np.cos(2 * math.pi * wake.TONE_HZ * time)
    # the tone rides on the node too, and must average out
    return {"time": time, "v(a)": node + 0.05 * carrier,
            "v(ip)": tone * carrier, "v(in)": -tone * carrier,
            "v(qp)": tone * carrier, "v(qn)": -tone * carrier}


# ---------------------------------------------------------------- settle times of known answer
def test_node_settle_time_follows_the_exponential():
    data = record(settle_tau=0.3e-6, gain_tau=0.05e-6)
    slowest, node_time, drift, _, _ = wake.settling(data, ["a"], 0.1e-6)
    expected = 0.3e-6 * math.log(0.2 / wake.SETTLE_BAND_V)
    assert slowest == "a"
    assert node_time == pytest.approx(expected, abs=4 * wake.GRID_S)
    assert drift < 1e-4


def test_gain_settle_time_follows_the_tone():
    data = record(settle_tau=0.05e-6, gain_tau=0.4e-6)
    *_, gains, gain_time = wake.settling(data, ["a"], 0.1e-6)
    # within 1 dB once 1 - exp(-t/tau) > 10^(-1/20); half a window later at most
    expected = 0.4e-6 * -math.log(1 - 10 ** (-1 / 20))
    assert gain_time == pytest.approx(expected, abs=0.6 * wake.TONE_PERIOD_S)
    assert gains["i"][0] == pytest.approx(2e-3, rel=1e-3)


def test_doubled_time_constant_doubles_the_settle_time():
    short = wake.settling(record(0.2e-6, 0.05e-6), ["a"], 0.1e-6)[1]
    long = wake.settling(record(0.4e-6, 0.05e-6), ["a"], 0.1e-6)[1]
    assert long / short == pytest.approx(2, rel=0.03)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_slowest_node_is_picked_in_either_order(order):
    data = record(0.2e-6, 0.05e-6)
    slow = record(0.5e-6, 0.05e-6)["v(a)"]
    data["v(b)"] = slow
    slowest, node_time, *_ = wake.settling(data, list(order), 0.1e-6)
    assert slowest == "b"
    assert node_time == pytest.approx(0.5e-6 * math.log(10), abs=4 * wake.GRID_S)


def test_falling_step_counts_like_a_rising_one():
    data = record(0.3e-6, 0.05e-6, step_v=-0.2)
    node_time = wake.settling(data, ["a"], 0.1e-6)[1]
    assert node_time == pytest.approx(0.3e-6 * math.log(10), abs=4 * wake.GRID_S)


def test_drift_at_the_end_is_reported():
    data = record(3e-6, 0.05e-6)
    drift = wake.settling(data, ["a"], 0.1e-6)[2]
    assert drift > 0.02


# ---------------------------------------------------------------- bad records
def test_record_off_its_grid_fails():
    data = record(0.2e-6, 0.05e-6)
    data["time"] = data["time"] * 1.5
    with pytest.raises(WaveformError, match="linear grid"):
        wake.settling(data, ["a"], 0.1e-6)


def test_missing_tone_fails():
    data = record(0.2e-6, 0.05e-6)
    data["v(ip)"] = np.zeros_like(data["time"])
    data["v(in)"] = np.zeros_like(data["time"])
    with pytest.raises(WaveformError, match="no tone"):
        wake.settling(data, ["a"], 0.1e-6)


def test_missing_node_fails():
    with pytest.raises(KeyError):
        wake.settling(record(0.2e-6, 0.05e-6), ["b"], 0.1e-6)


# ---------------------------------------------------------------- tone fit
def test_tone_amplitude_with_offset_and_slope():
    time = np.arange(0, 2e-6, wake.GRID_S)
    signal = 3e-3 * np.sin(2 * math.pi * wake.TONE_HZ * time + 0.7) + 0.2 + 1e4 * time
    _, amplitudes = wake.tone_amplitudes(time, signal, 100, 10)
    assert np.allclose(amplitudes, 3e-3, rtol=1e-6)


# ---------------------------------------------------------------- netlist readers
def test_internal_nets_leave_out_the_ports():
    nets = wake.internal_nets("bias")
    assert "pgate" in nets and "ngate" in nets
    assert "vcm" not in nets and "vdd" not in nets


def test_control_edges_follow_pd_and_end_the_window_after_the_count():
    lines = wake.control_edges(1.8, 100e-9, 512)
    edges = {}
    for line in lines:
        tokens = line.replace("(", " ").replace(")", " ").split()
        values = [float(value) for value in tokens[4:]]
        edges[tokens[1]] = (values[1], values[2], values[-1])   # before, edge time, after
    assert set(edges) == {"xdut.pdi", "xdut.pdb", "xdut.fs", "xdut.fsb"}
    assert edges["xdut.pdi"][0] == 1.8 and edges["xdut.pdi"][2] == 0
    assert edges["xdut.pdb"][0] == 0 and edges["xdut.pdb"][2] == 1.8
    assert edges["xdut.pdi"][1] == pytest.approx(100e-9 + wake.CONTROL_DELAY_S)
    assert edges["xdut.fs"][1] == pytest.approx(100e-9 + 512 * wake.PERIOD_S)
    assert edges["xdut.fsb"][1] == edges["xdut.fs"][1]


def test_wake_deck_drives_the_timer_outputs_and_has_no_timer():
    subckt, ports, instances = wake.split_top("driven")
    text, _ = wake.wake_deck(subckt, ports, instances, 1.8, "h", "n", ["xdut.vcm"])
    assert "wake_timer" not in text
    assert sum(line.startswith(("Vpdi_edge", "Vpdb_edge", "Vfs_edge", "Vfsb_edge"))
               for line in text.splitlines()) == 4


def test_settling_nodes_cover_the_blocks():
    subckt, _, _ = wake.split_top()
    nodes = wake.settling_nodes(subckt)
    assert "xdut.vcm" in nodes and "xdut.xbias.pgate" in nodes and "ip" in nodes
    assert not any(node.endswith((".pdi", ".fs", ".pdb", ".fsb")) for node in nodes)


# ---------------------------------------------------------------- window
def test_window_end_is_the_last_fall():
    time = np.arange(10) * 1e-9
    fs = np.array([1.8, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0, 0])
    assert wake.window_end(time, fs, 1.8) == pytest.approx(7e-9)


@pytest.mark.parametrize("fs", [np.full(10, 1.8), np.zeros(10)])
def test_window_that_never_closes_or_never_opens_fails(fs):
    with pytest.raises(WaveformError, match="FS did not fall"):
        wake.window_end(np.arange(10) * 1e-9, fs, 1.8)


def test_window_count_is_read_from_the_timer():
    assert wake.wake_window_cycles() in (256, 512, 1024)


def test_missing_window_count_fails(tmp_path, monkeypatch):
    (tmp_path / "wake_timer.spice").write_text("* no count here\n")
    monkeypatch.setattr(wake, "CELLS", tmp_path)
    with pytest.raises(WaveformError, match="N = count"):
        wake.wake_window_cycles()
