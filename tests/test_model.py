# ============================================================================
# test_model.py -- real-number model against closed forms
# ============================================================================
import math

import pytest

from wakefront import FS_HZ, balun, model
from wakefront.model import ModelError

OFFSET_HZ = 4.896e6
TEMP_K = 290.0
R0 = 50.0
KB = 1.380649e-23
NMAX = 31
ROOT_HALF = 1 / math.sqrt(2)
WEIGHTS_I = (1.0, -ROOT_HALF, 0.0, ROOT_HALF)
WEIGHTS_Q = (0.0, -ROOT_HALF, 1.0, -ROOT_HALF)

# Test 1 of the known answers
X0 = 0.11
RSW = 25.0
RB = 450.0
GAIN = 10.0


def ideal_values(x0=X0, rsw=RSW, rb=RB, gain=GAIN):
    """Nearly ideal balun, almost no RF node capacitance, eight identical paths.

    The coils of 10 mH with a coupling of 1 - 1e-12 leave about 2e-4 ohm of
    leakage reactance at 3fs, and 1 aF on the RF nodes settles in 1e-16 s,
    so the switched RF node reduces to the charge balance of the thesis.
    """
    values = {
        "fs_hz": FS_HZ, "offset_hz": OFFSET_HZ, "temp_k": TEMP_K, "source_ohm": R0,
        "balun_lp_h": 1e-2, "balun_lh_h": 1e-2, "balun_k": 1 - 1e-12, "balun_q": 1e12,
        "balun_qf_hz": 1.0, "balun_cw_f": 0.0, "rf_node_f": 1e-18,
    }
    for phase in range(8):
        for side in ("plus", "minus"):
            values[f"x_p{phase}_{side}"] = x0
            values[f"tau_p{phase}_{side}_s"] = 0.0
            values[f"rsw_p{phase}_{side}_ohm"] = rsw
    for node in range(8):
        values[f"y_n{node}_re"] = 1 / rb
        values[f"y_n{node}_im"] = 0.0
    for path in range(4):
        values[f"h_k{path}_i_re"] = gain * WEIGHTS_I[path]
        values[f"h_k{path}_i_im"] = 0.0
        values[f"h_k{path}_q_re"] = gain * WEIGHTS_Q[path]
        values[f"h_k{path}_q_im"] = 0.0
        values[f"nbb_v_k{path}"] = 0.0
        values[f"nbb_i_k{path}"] = 0.0
        values[f"nbb_vi_k{path}"] = 0.0
    values.update(ngm_i=0.0, ngm_q=0.0, ip3_d_v=0.0)
    return values


# ---------------------------------------------------------------- closed forms
def sinc(n, x0=X0):
    return math.sin(n * math.pi * x0) / (n * math.pi * x0)


def beta(x0=X0, rsw=RSW, rb=RB):
    return rb / (rb + (100 + rsw) / (2 * x0))


def side_input_ohm(x0=X0, rsw=RSW, rb=RB):
    return (100 + rsw) / (8 * x0 * (1 - sinc(3, x0) ** 2 * beta(x0, rsw, rb))) - 100


def port_voltage(x0=X0, rsw=RSW, rb=RB):
    port = side_input_ohm(x0, rsw, rb) / 2
    return port / (port + R0)


def db(ratio):
    return 20 * math.log10(ratio)


@pytest.fixture
def run(tmp_path):
    def runner(values):
        return model.run(values, tmp_path)
    return runner


# ---------------------------------------------------------------- ideal paths
def test_ideal_balun_is_transparent(run):
    figures = run(ideal_values())
    assert abs(complex(figures["emf_side_re"], figures["emf_side_im"]) - 1) < 1e-6
    assert abs(complex(figures["zth_side_re"], figures["zth_side_im"]) - 100) < 1e-3


def test_ideal_paths_null_fs_and_image(run):
    figures = run(ideal_values())
    assert set(model.FIGURES) <= set(figures)
    assert "iip3_dbm" not in figures

    zin = side_input_ohm()
    assert figures["zin_side_re"] == pytest.approx(zin, rel=1e-5)
    assert abs(figures["zin_side_im"]) < 1e-3
    assert complex(figures["zport_re"], figures["zport_im"]) == pytest.approx(zin / 2, rel=1e-5)
    reflection = (zin / 2 - R0) / (zin / 2 + R0)
    assert figures["reflection_re"] == pytest.approx(reflection, rel=1e-4)
    assert figures["s11_db"] == pytest.approx(db(abs(reflection)), abs=1e-3)

    gain = db(4 * beta() * sinc(3) * GAIN / port_voltage())
    assert figures["gain_i_db"] == pytest.approx(gain, abs=1e-4)
    assert figures["gain_q_db"] == pytest.approx(gain, abs=1e-4)
    assert figures["fs_rejection_db"] >= 200
    assert figures["image_rejection_db"] >= 200
    assert figures["h5_rel_db"] == pytest.approx(db(abs(sinc(5) / sinc(3))), abs=1e-4)


# ---------------------------------------------------------------- recombination faults
def slipped(error):
    values = ideal_values()
    values["h_k1_i_re"] = -GAIN * (1 + error) / math.sqrt(2)
    return values


def slip_rejection_db(error):
    wanted = abs(2 + error * (1 - 1j) / 2) * sinc(3)
    return db(wanted / (sinc(1) * abs(error) / math.sqrt(2)))


@pytest.mark.parametrize("error", [0.02, -0.02])
def test_weight_slip_sets_fs_rejection(run, error):
    figures = run(slipped(error))
    assert figures["fs_rejection_db"] == pytest.approx(slip_rejection_db(error), abs=0.01)
    image = abs(4 + error * (1 - 1j) / 2) / (abs(error) / math.sqrt(2))
    assert figures["image_rejection_db"] == pytest.approx(db(image), abs=0.01)

    doubled = run(slipped(2 * error))
    drop = figures["fs_rejection_db"] - doubled["fs_rejection_db"]
    assert drop == pytest.approx(db(2), abs=0.05)


def test_swapped_path_3_in_i(run):
    # I(1) = G c1 (1 - j) and I(3) = G c3 (1 - j), while Q stays -2j G c3
    values = ideal_values()
    values["h_k3_i_re"] = -values["h_k3_i_re"]
    figures = run(values)
    assert figures["fs_rejection_db"] == pytest.approx(db(sinc(3) / sinc(1)), abs=0.01)
    assert figures["image_rejection_db"] == pytest.approx(10 * math.log10(5), abs=0.01)
    gain = db(2 * math.sqrt(2) * beta() * sinc(3) * GAIN / port_voltage())
    assert figures["gain_i_db"] == pytest.approx(gain, abs=1e-4)


# ---------------------------------------------------------------- switch faults
def test_open_minus_switch_of_phase_4_unbalances_node_0(run):
    # node 0 then charges from RF+ alone, to G s_n/(G + 1/RB), so I no longer nulls fs
    values = ideal_values()
    values["rsw_p4_minus_ohm"] = 1e15
    figures = run(values)
    conductance = X0 / (100 + RSW)
    alone = conductance * RB / (conductance * RB + 1)
    shift = alone - beta()
    expected = db(abs(4 * beta() + shift) * sinc(3) / (abs(shift) * sinc(1)))
    assert figures["fs_rejection_db"] == pytest.approx(expected, abs=0.01)


def test_skewed_minus_side_scales_each_harmonic(run):
    # a skew of angle a on every RF- switch scales harmonic n by |cos(n a/2)|
    values = ideal_values()
    skew = 1 / (48 * FS_HZ)
    values.update({f"tau_p{phase}_minus_s": skew for phase in range(8)})
    figures = run(values)
    angle = 2 * math.pi / 48
    ratio = (sinc(5) * math.cos(5 * angle / 2)) / (sinc(3) * math.cos(3 * angle / 2))
    assert figures["h5_rel_db"] == pytest.approx(db(abs(ratio)), abs=1e-4)
    assert figures["fs_rejection_db"] >= 200


# ---------------------------------------------------------------- noise figure
def folded_factor(x0=X0, rsw=RSW):
    harmonics = [n for n in range(1, NMAX + 1, 2) if n % 8 in (3, 5)]
    folding = sum(sinc(n, x0) ** 2 for n in harmonics) / sinc(3, x0) ** 2
    return folding + rsw / (16 * x0 * sinc(3, x0) ** 2 * R0)


def test_noise_figure_of_ideal_paths(run):
    figures = run(ideal_values())
    assert 10 ** (figures["nf_db"] / 10) == pytest.approx(folded_factor(), rel=1e-5)


def node_conductance(x0=X0, rsw=RSW, sides=2):
    """Conductance that the mixer puts on a node in the small-L, small-C limit."""
    return sides * x0 / (100 + rsw)


def bblna_density(voltage, current, correlation, conductance, rb=RB):
    """Density at the BBLNA input u of one node: |g e - i|^2 / |g + 1/RB|^2."""
    drawn = conductance ** 2 * voltage + current - 2 * conductance * correlation
    return drawn / (conductance + 1 / rb) ** 2


def logged_noise(folder, output):
    """Contributions printed by the testbench for output I or Q."""
    for line in (folder / "model.log").read_text().splitlines():
        if line.startswith(f"# noise at {output} "):
            words = line.split(":", 1)[1].split()
            return {name: float(value) for name, value in zip(words[::2], words[1::2])}
    raise AssertionError(f"no noise line for {output}")


def test_noise_figure_with_baseband_noise(run):
    # The gm noise is larger at I, so I sets the figure. The BBLNA input noise
    # is now a voltage per node, which the mixer divides as it does the signal.
    voltage, gm = 1e-18, 4e-16
    values = ideal_values()
    values.update({f"nbb_v_k{path}": voltage for path in range(4)})
    values.update(ngm_i=gm, ngm_q=gm / 4)
    figures = run(values)
    thermal = KB * TEMP_K * R0
    expected = (folded_factor()
                + voltage / (32 * sinc(3) ** 2 * thermal)
                + gm / (128 * GAIN ** 2 * beta() ** 2 * sinc(3) ** 2 * thermal))
    assert 10 ** (figures["nf_db"] / 10) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_bblna_current_and_correlation(run, tmp_path, sign):
    # Each term is of the size of the others, so a swapped sign or a factor
    # of two in any of them moves the figure by more than 20 %.
    voltage, current = 2e-18, 4e-24
    correlation = sign * 0.5 * math.sqrt(voltage * current)
    values = ideal_values()
    for path in range(4):
        values.update({f"nbb_v_k{path}": voltage, f"nbb_i_k{path}": current,
                       f"nbb_vi_k{path}": correlation})
    figures = run(values)
    conductance = node_conductance()
    density = bblna_density(voltage, current, correlation, conductance)
    weights = sum(weight ** 2 for weight in WEIGHTS_I)
    assert logged_noise(tmp_path, "I")["bblna"] == pytest.approx(2 * GAIN ** 2 * weights * density,
                                                                 rel=1e-5)
    drawn = conductance ** 2 * voltage + current - 2 * conductance * correlation
    expected = folded_factor() + drawn / (32 * conductance ** 2 * sinc(3) ** 2 * KB * TEMP_K * R0)
    assert 10 ** (figures["nf_db"] / 10) == pytest.approx(expected, rel=1e-5)


def test_open_switch_leaves_its_node_with_one_side(run, tmp_path):
    # the RF- switch of phase 4 feeds node 0, which weighs 1 at I and 0 at Q
    voltage, current = 2e-18, 4e-24
    correlation = 0.5 * math.sqrt(voltage * current)
    values = ideal_values()
    for path in range(4):
        values.update({f"nbb_v_k{path}": voltage, f"nbb_i_k{path}": current,
                       f"nbb_vi_k{path}": correlation})
    values["rsw_p4_minus_ohm"] = 1e15
    run(values)
    both = bblna_density(voltage, current, correlation, node_conductance())
    alone = bblna_density(voltage, current, correlation, node_conductance(sides=1))
    at_i = GAIN ** 2 * (alone + both + sum(weight ** 2 for weight in WEIGHTS_I[1:]) * 2 * both)
    at_q = GAIN ** 2 * sum(weight ** 2 for weight in WEIGHTS_Q) * 2 * both
    assert logged_noise(tmp_path, "I")["bblna"] == pytest.approx(at_i, rel=1e-5)
    assert logged_noise(tmp_path, "Q")["bblna"] == pytest.approx(at_q, rel=1e-5)


# ---------------------------------------------------------------- linearity
def test_iip3_from_the_d0_amplitude(run):
    amplitude = 0.35
    values = ideal_values()
    values["ip3_d_v"] = amplitude
    figures = run(values)
    emf = amplitude / (2 * beta() * sinc(3))
    assert figures["iip3_dbm"] == pytest.approx(10 * math.log10(emf ** 2 / (8 * R0) / 1e-3),
                                                abs=1e-4)


# ---------------------------------------------------------------- balun
def test_side_source_matches_the_balun_module(run):
    values = ideal_values()
    values.update(balun_lp_h=balun.PRIMARY_H, balun_lh_h=balun.SECONDARY_HALF_H, balun_k=balun.COUPLING,
                  balun_q=balun.COIL_Q, balun_qf_hz=balun.Q_FREQUENCY_HZ)
    figures = run(values)
    emf, source = balun.side_source(3 * FS_HZ + OFFSET_HZ, R0)
    assert complex(figures["emf_side_re"], figures["emf_side_im"]) == pytest.approx(emf, rel=1e-8)
    assert complex(figures["zth_side_re"], figures["zth_side_im"]) == pytest.approx(source, rel=1e-8)


def test_port_matches_the_balun_module(run, monkeypatch):
    # the model puts the winding capacitance on the RF nodes, inside its side load
    monkeypatch.setattr(balun, "WINDING_F", 0.0)
    monkeypatch.setattr(balun, "PAD_F", 0.0)
    values = ideal_values()
    values.update(
        balun_lp_h=balun.PRIMARY_H, balun_lh_h=balun.SECONDARY_HALF_H, balun_k=balun.COUPLING,
        balun_q=balun.COIL_Q, balun_qf_hz=balun.Q_FREQUENCY_HZ, balun_cw_f=0.0,
        rf_node_f=0.3e-12,
    )
    # a hold capacitance gives the side impedance a reactance to carry through
    values.update({f"y_n{node}_im": 2 * math.pi * OFFSET_HZ * 150e-12 for node in range(8)})
    figures = run(values)
    side = complex(figures["zin_side_re"], figures["zin_side_im"])
    assert abs(side.imag) > 1
    expected = balun.port_impedance(side, 3 * FS_HZ + OFFSET_HZ)
    assert complex(figures["zport_re"], figures["zport_im"]) == pytest.approx(expected, rel=1e-6)


# ---------------------------------------------------------------- failures
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot open"):
        model.run_file(tmp_path / "absent.txt", tmp_path)


def test_garbled_parameter_file_fails(tmp_path, cases):
    with pytest.raises(ModelError, match="offset_hz value .* is not a number"):
        model.run_file(cases / "model_garbled.txt", tmp_path)


def test_short_parameter_file_fails(tmp_path, cases):
    with pytest.raises(ModelError, match="ends before ip3_d_v"):
        model.run_file(cases / "model_short.txt", tmp_path)


@pytest.mark.parametrize("key, value, reason", [
    ("nbb_i_k2", -1e-24, "must not be negative"),
    ("nbb_vi_k1", 3e-21, "exceeds the correlation of one"),
])
def test_unphysical_bblna_noise_fails(run, key, value, reason):
    values = ideal_values()
    values.update({f"nbb_v_k{path}": 2e-18 for path in range(4)})
    values.update({f"nbb_i_k{path}": 4e-24 for path in range(4)})
    values[key] = value
    with pytest.raises(ModelError, match=reason):
        run(values)


def test_bblna_key_out_of_order_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, ideal_values())
    text = path.read_text().replace("nbb_v_k1", "nbb_x_k1")
    path.write_text(text)
    with pytest.raises(ModelError, match="nbb_x_k1 where nbb_v_k1 is due"):
        model.run_file(path, tmp_path)


def test_overlapping_windows_fail(run):
    values = ideal_values(x0=0.13)
    with pytest.raises(ModelError, match="overlap"):
        run(values)


def test_missing_tools_fail(run, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="not installed"):
        run(ideal_values())


def test_missing_key_fails(tmp_path):
    values = ideal_values()
    del values["rsw_p3_minus_ohm"]
    with pytest.raises(ModelError, match="rsw_p3_minus_ohm"):
        model.write_parameters(tmp_path / "parameters.txt", values)


@pytest.mark.parametrize("key, value", [("balun_gain", 1.0), ("temp_k", math.nan),
                                        ("y_n2_re", 1j)])
def test_bad_parameter_fails(tmp_path, key, value):
    values = ideal_values()
    values[key] = value
    with pytest.raises(ModelError, match=key):
        model.write_parameters(tmp_path / "parameters.txt", values)


def test_parameter_file_follows_keys(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, ideal_values())
    lines = path.read_text().splitlines()
    assert [line.split()[0] for line in lines] == list(model.KEYS)
    assert len(model.KEYS) == 106


def test_stray_output_fails():
    figures = "\n".join(f"{name} = 1.0" for name in model.FIGURES)
    assert model.parse(figures + "\n# noise at I\n")["nf_db"] == 1.0
    with pytest.raises(ModelError, match="unparsed"):
        model.parse(figures + "\nWARNING: stray line\n")
    with pytest.raises(ModelError, match="nf_db"):
        model.parse(figures.replace("nf_db = 1.0", ""))


# ---------------------------------------------------------------- switched RF node
def stepped_side_load(emf, source, node_f, x0, rsw, rb, hold_f, offset, step=1e-12,
                      settle=24, periods=64):
    """Time-step solution of both RF sides, the switches and eight held nodes.

    Each side is the Thevenin source R + jwL of the model into an RF node of
    node_f. Returns the load at the secondary terminals and D0 per volt of
    side EMF, from whole periods of the offset.
    """
    omega = 2 * math.pi * (3 * FS_HZ + offset)
    resistance, inductance = source.real, source.imag / omega
    period = 1 / FS_HZ
    count = int(round((settle + periods) * period / step))
    nodes = [0.0] * 8
    state = {side: [0.0, 0.0] for side in (1, -1)}
    start = settle * period
    current_sum = voltage_sum = difference_sum = 0j
    leak = math.exp(-step / (rb * hold_f))
    for index in range(count):
        time = index * step
        slot = time / period * 8 % 8
        phase = int(slot)
        conducting = abs(slot - phase - 0.5) < x0 * 4
        drive = (emf * complex(math.cos(omega * time), math.sin(omega * time))).real
        for side in (1, -1):
            current, voltage = state[side]
            node = phase if side == 1 else (phase + 4) % 8
            switch = (voltage - nodes[node]) / rsw if conducting else 0.0
            current += step * (side * drive - resistance * current - voltage) / inductance
            voltage += step * (current - switch) / node_f
            state[side] = [current, voltage]
            if conducting:
                nodes[node] += step * switch / hold_f
            if side == 1 and time >= start:
                rotation = complex(math.cos(omega * time), -math.sin(omega * time))
                current_sum += current * rotation
                voltage_sum += voltage * rotation
        nodes = [level * leak for level in nodes]
        if time >= start:
            difference_sum += (nodes[0] - nodes[4]) * complex(math.cos(2 * math.pi * offset * time),
                                                             -math.sin(2 * math.pi * offset * time))
    return voltage_sum / current_sum, 2 * difference_sum / ((count - int(start / step)) * emf)


def test_switched_rf_node_matches_a_time_step_solution(run, monkeypatch):
    # The real balun and RF node capacitance, where the charge balance alone
    # misses the load by far. The model holds each node for the period while
    # the time steps let it droop through RB and CH, which leaves about 8 %
    # between the two loads and 0.35 dB between the two gains.
    offset = FS_HZ / 64
    hold_f, x0, rsw, rb = 7.9e-12, 0.085, 24.0, 417.0
    values = ideal_values(x0=x0, rsw=rsw, rb=rb)
    values.update(
        offset_hz=offset, balun_lp_h=balun.PRIMARY_H, balun_lh_h=balun.SECONDARY_HALF_H,
        balun_k=balun.COUPLING, balun_q=balun.COIL_Q, balun_qf_hz=balun.Q_FREQUENCY_HZ,
        balun_cw_f=balun.WINDING_F, rf_node_f=0.3e-12,
    )
    values.update({f"y_n{node}_im": 2 * math.pi * offset * hold_f for node in range(8)})
    figures = run(values)
    emf = complex(figures["emf_side_re"], figures["emf_side_im"])
    source = complex(figures["zth_side_re"], figures["zth_side_im"])
    load, difference = stepped_side_load(emf, source, 0.3e-12 + 2 * balun.WINDING_F, x0, rsw, rb,
                                         hold_f, offset)

    assert complex(figures["zin_side_re"], figures["zin_side_im"]) == pytest.approx(load, rel=0.1)
    monkeypatch.setattr(balun, "WINDING_F", 0.0)
    monkeypatch.setattr(balun, "PAD_F", 0.0)
    port = balun.port_impedance(load, 3 * FS_HZ + offset)
    gain = db(2 * GAIN * abs(difference * emf) / abs(port / (port + R0)))
    assert figures["gain_i_db"] == pytest.approx(gain, abs=0.5)
