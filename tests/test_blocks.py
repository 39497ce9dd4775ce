# ============================================================================
# test_blocks.py -- readers of the model bench's block decks
# ============================================================================
import math

import numpy as np
import pytest

from wakefront import FS_HZ, balun, blocks, model_bench
from wakefront.waveform import WaveformError

PERIOD = 1 / FS_HZ


# ---------------------------------------------------------------- netlists
def test_hold_capacitors_come_from_the_core_only(cases):
    lines = blocks.hold_capacitors(cases / "mixer_core_holds.spice")
    assert len(lines) == 9
    assert "X3_hold2 bb2 0 sky130_fd_pr__cap_mim_m3_1 l=28 w=28" in lines
    assert "C9_hold0 bb0 0 12f" in lines
    assert not any(line.startswith(("C1", "C10", "X11")) for line in lines)


def test_a_node_without_hold_capacitor_fails(tmp_path, cases):
    text = (cases / "mixer_core_holds.spice").read_text().replace("X5 BB4 VSS", "X5 BB4 RFN")
    netlist = tmp_path / "core.spice"
    netlist.write_text(text)
    with pytest.raises(WaveformError, match="BB\\[4\\]"):
        blocks.hold_capacitors(netlist)


def test_baseband_takes_the_top_instances():
    lines = blocks.baseband_subckt()
    kinds = [line.split()[-1] for line in lines[1:-1]]
    assert sorted(kinds) == sorted(["bblna"] * 4 + ["gm_w100"] * 2 + ["gm_w071"] * 4
                                   + ["iq_load", "bias"])


# ---------------------------------------------------------------- switch windows
def lobe(time, centre, width, edge, conductance):
    """Trapezoid of the given area width, centred at ``centre``, periodic in PERIOD."""
    offset = (time - centre + PERIOD / 2) % PERIOD - PERIOD / 2
    rise = np.clip((width / 2 + edge / 2 - np.abs(offset)) / edge, 0.0, 1.0)
    return conductance * rise


def test_switch_windows_of_known_lobes():
    start = 1e-9
    time = start + np.arange(0, 4096) * PERIOD / 4096
    skew = {3: 2e-12}
    currents = []
    for node in range(8):
        plus = lobe(time, start + node * PERIOD / 8 + skew.get(node, 0.0), 0.09 * PERIOD, 60e-12, 1 / 24)
        minus = lobe(time, start + ((node + 4) % 8) * PERIOD / 8, 0.09 * PERIOD, 60e-12, 1 / 25)
        currents.append(plus - minus)
    windows = blocks.switch_windows(time, currents, start, start + PERIOD)
    assert windows[(0, "plus")]["rsw"] == pytest.approx(24.0, rel=1e-3)
    assert windows[(4, "minus")]["rsw"] == pytest.approx(25.0, rel=1e-3)
    assert windows[(2, "plus")]["x"] == pytest.approx(0.09, rel=1e-3)
    # one skewed switch against the mean of sixteen
    assert windows[(3, "plus")]["tau"] - windows[(2, "plus")]["tau"] == pytest.approx(2e-12, abs=0.1e-12)


def test_a_dead_switch_fails():
    start = 1e-9
    time = start + np.arange(0, 4096) * PERIOD / 4096
    currents = [lobe(time, start + node * PERIOD / 8, 0.09 * PERIOD, 60e-12, 1 / 24) for node in range(8)]
    with pytest.raises(WaveformError, match="never conducts"):
        blocks.switch_windows(time, currents, start, start + PERIOD)


# ---------------------------------------------------------------- printed values
def test_echoed_values_need_every_name():
    log = "a = 1.5\nnoise line\nb = -2e-3\n"
    assert blocks.echoed(log, ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    with pytest.raises(WaveformError, match="missing"):
        blocks.echoed(log, ["a", "c"])
    with pytest.raises(WaveformError, match="twice"):
        blocks.echoed(log + "a = 2\n", ["a"])
    with pytest.raises(WaveformError, match="unparsed"):
        blocks.echoed("a = 1.O\n", ["a"])


def test_repeated_draws_are_recognised():
    first = {"transfer_i": [1 + 2j] * 4, "transfer_q": [3j] * 4, "admittance": [2e-3] * 8, "idd": 1.6e-3}
    second = dict(first)
    assert blocks.same_draws(first, second)
    second["transfer_i"] = [1 + 2.001j] + [1 + 2j] * 3
    assert not blocks.same_draws(first, second)


# ---------------------------------------------------------------- rows the model estimates
FIGURES = {"s11_db": -20.0, "gain_i_db": 30.0, "gain_q_db": 30.0, "image_rejection_db": 40.0,
           "fs_rejection_db": 40.0, "nf_db": 9.0}


def test_rows_held_at_tt():
    held, misses = model_bench.rows_held(FIGURES, "tt_027C_1v80")
    assert held and misses == []


@pytest.mark.parametrize("name, value, row", [("nf_db", 10.5, "noise_figure"),
                                              ("image_rejection_db", 28.0, "quadrature_tt"),
                                              ("s11_db", -8.0, "s11"),
                                              ("gain_q_db", 17.0, "gain_q")])
def test_a_missed_row_is_named(name, value, row):
    figures = dict(FIGURES, **{name: value})
    held, misses = model_bench.rows_held(figures, "tt_027C_1v80")
    assert not held
    assert any(miss.startswith(row + " ") for miss in misses)


def test_rows_of_other_corners_are_left_out():
    # the noise figure and the tt image rejection row are stated at tt only
    figures = dict(FIGURES, nf_db=14.0, image_rejection_db=28.0)
    held, _ = model_bench.rows_held(figures, "ss_085C_1v62")
    assert held


def test_limits_without_estimated_rows_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "power"\nfigure = "frontend.power_mw"\nmax = 8\n')
    with pytest.raises(WaveformError, match="no row"):
        model_bench.rows_held(FIGURES, "tt_027C_1v80", limits)


# ---------------------------------------------------------------- node terminations and BBLNA noise
def uniform_switches(x=0.085, rsw=24.0):
    return {(phase, side): {"x": x, "rsw": rsw, "tau": 0.0}
            for phase in range(8) for side in ("plus", "minus")}


def test_terminations_follow_the_switches():
    switches = uniform_switches()
    switches[(4, "minus")]["rsw"] = 1e12
    _, source = balun.side_source(3 * FS_HZ + blocks.OFFSET_HZ, blocks.SOURCE_OHM)
    resistances = blocks.mixer_side_ohm(switches)
    both = (source.real + 24.0) / (2 * 0.085)
    assert resistances[1] == pytest.approx(both, rel=1e-9)
    # the RF- switch of phase 4 feeds node 0
    assert resistances[0] == pytest.approx(2 * both, rel=1e-6)
    assert resistances[4] == pytest.approx(both, rel=1e-9)


def output_density(voltage, current, correlation, gain, admittances, resistances, frequency):
    """Forward form of bblna_sources: |A|^2 sum |Gs e - i|^2 / |Gs + Y|^2 over both halves."""
    total = 0.0
    for resistance, admittance in zip(resistances, admittances):
        source = blocks.termination_admittance(resistance, frequency)
        drawn = abs(source) ** 2 * voltage + current - 2 * source.real * correlation
        total += abs(gain) ** 2 * drawn / abs(source + admittance) ** 2
    return total


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bblna_noise_split_of_known_sources(sign):
    frequency = blocks.OFFSET_HZ
    voltage, current = 1.4e-17, 3.5e-24
    correlation = sign * 0.3 * math.sqrt(voltage * current)
    gain, admittances = -6.8 + 0.6j, (1.9e-3 + 2.4e-4j, 1.92e-3 + 2.5e-4j)
    terminations = {"mixer": (580.0, 590.0), "short": (blocks.SHORT_OHM,) * 2,
                    "open": (blocks.OPEN_OHM,) * 2}
    densities = {kind: output_density(voltage, current, correlation, gain, admittances, pair, frequency)
                 for kind, pair in terminations.items()}
    found = blocks.bblna_sources(densities, gain, admittances, terminations, frequency)
    assert found == pytest.approx((voltage, current, correlation), rel=1e-6)


def test_unphysical_bblna_noise_fails():
    frequency = blocks.OFFSET_HZ
    gain, admittances = -6.8, (1.9e-3, 1.9e-3)
    terminations = {"mixer": (580.0, 580.0), "short": (blocks.SHORT_OHM,) * 2,
                    "open": (blocks.OPEN_OHM,) * 2}
    densities = {kind: output_density(1.4e-17, 3.5e-24, 0.0, gain, admittances, pair, frequency)
                 for kind, pair in terminations.items()}
    # noise at the mixer's termination above what both sources together can give
    garbled = dict(densities, mixer=4 * densities["mixer"])
    with pytest.raises(WaveformError, match="correlation"):
        blocks.bblna_sources(garbled, gain, admittances, terminations, frequency)
    garbled = dict(densities, open=-densities["open"])
    with pytest.raises(WaveformError, match="noise fit"):
        blocks.bblna_sources(garbled, gain, admittances, terminations, frequency)


def test_model_values_need_the_noise_runs():
    result = {"admittance": [2e-3] * 8, "transfer_i": [1.0] * 4, "transfer_q": [1.0] * 4,
              "bblna_noise": None}
    with pytest.raises(WaveformError, match="no .noise"):
        blocks.model_values(27.0, result, uniform_switches(), 0.3e-12)
    values = blocks.model_values(27.0, result, uniform_switches(), 0.3e-12, noise=False)
    assert values["nbb_v_k2"] == 0.0 and values["ngm_i"] == 0.0


def test_noise_codes_must_be_in_the_deck(tmp_path):
    with pytest.raises(WaveformError, match="outside the deck"):
        blocks.run_baseband(tmp_path, "header.spice", "netlist.spice", 1.8, [580.0] * 8, [4], [7])


def test_switch_deck_holds_every_level_at_the_bias_vcm():
    text, _, _, _ = blocks.switch_deck("header.spice", "netlist.spice", [1.8])
    assert "Xbias pbias gbias nbias vcm 0 vdd 0 vdd vdd 0 bias" in text
    assert text.index("Xcore") < text.index("Xbias")
    assert all(f"Vbb{node} bb{node} held 0" in text for node in range(8))


def test_switch_deck_runs_each_supply_in_turn():
    text, _, _, _ = blocks.switch_deck("header.spice", "netlist.spice", [1.8, 1.62])
    assert text.count("\nop\n") == 2 and "alter vdd = 1.62" in text
    assert "alter @vck[pulse] = [ 0 1.62 " in text and "alter @vckb[pulse] = [ 1.62 0 " in text
    assert all(f"alter @vw{phase}[pulse] = [ 0 1.62 " in text for phase in range(8))
    for tag in ("s0", "s1"):
        assert f"wrdata switches_{tag}_a.dat" in text and f"wrdata switches_{tag}_b.dat" in text
    # the first supply is the netlist's own, with no alter ahead of it
    assert text.index("VDD vdd 0 1.8") < text.index("alter vdd")
    assert text.index("switches_s0_b.dat") < text.index("alter vdd = 1.62")


def test_only_the_listed_supplies_run_loose():
    text, _, _, _ = blocks.switch_deck("header.spice", "netlist.spice", [1.8, 1.62], loose=(0,))
    first, second = text.index("option " + blocks.LOOSE_OPTIONS), text.index("option " + blocks.TIGHT_OPTIONS)
    assert first < text.index("switches_s0_a.dat") < second < text.index("switches_s1_a.dat")
    single, _, _, _ = blocks.switch_deck("header.spice", "netlist.spice", [1.8])
    assert "option reltol" not in single
