# ============================================================================
# test_op_table.py -- operating-point table parsing and regions
# ============================================================================
import pytest

from tools import op_table
from tools.op_table import OperatingPointError


def read(cases, name):
    return op_table.read_show((cases / name).read_text())


def row(device, overdrive, saturation, intent="sat", corner="ss_n40C_1v62"):
    return {"block": "bblna", "device": device, "intent": intent,
            "corners": {corner: {"overdrive": overdrive, "saturation": saturation}}}


# ---------------------------------------------------------------- known values
def test_every_device_and_parameter_is_read(cases):
    devices = read(cases, "op_show.log")
    assert sorted(devices) == ["m.xdut.xmnp.msky130_f", "m.xdut.xmpp.msky130_f",
                               "m.xdut.xms.msky130_fd", "m.xdut.xsp0.msky130_f"]
    assert devices["m.xdut.xsp0.msky130_f"]["vds"] == pytest.approx(1.45e-3)
    assert devices["m.xdut.xms.msky130_fd"]["id"] == pytest.approx(2.37278e-11)


def test_saturated_nmos(cases):
    region, overdrive, saturation = op_table.classify(read(cases, "op_show.log")["m.xdut.xmnp.msky130_f"])
    assert region == "sat"
    assert overdrive == pytest.approx(0.101, abs=1e-9)
    assert saturation == pytest.approx(0.244, abs=1e-9)


def test_pmos_just_under_threshold_is_subthreshold(cases):
    region, overdrive, saturation = op_table.classify(read(cases, "op_show.log")["m.xdut.xmpp.msky130_f"])
    assert region == "subvt"
    assert overdrive == pytest.approx(-0.009, abs=1e-9)
    assert saturation == pytest.approx(1.206, abs=1e-9)


def test_closed_switch_is_triode(cases):
    region, overdrive, saturation = op_table.classify(read(cases, "op_show.log")["m.xdut.xsp0.msky130_f"])
    assert region == "triode"
    assert overdrive == pytest.approx(0.773, abs=1e-9)
    assert saturation == pytest.approx(-0.25455, abs=1e-9)


def test_reverse_drain_counts_by_magnitude():
    values = {"id": -1e-6, "vgs": 1.0, "vds": -0.4, "vth": 0.7, "vdsat": 0.1}
    assert op_table.classify(values) == ("sat", pytest.approx(0.3), pytest.approx(0.3))


def test_instance_path_of_a_cut_name():
    assert op_table.instance_path("m.xdut.xmnp.msky130_f") == "xdut.xmnp"
    assert op_table.instance_path("m.xbias.xcore_pd.msky") == "xbias.xcore_pd"


# ---------------------------------------------------------------- worst pick
@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_worst_in_either_order(order):
    items = [(0.30, "xmnp"), (0.12, "xmet")][::order]
    assert op_table.least(items) == (0.12, "xmet")


@pytest.mark.parametrize("order", [1, -1])
def test_thin_margin_found_in_either_order(order):
    rows = [row("xmnp", 0.101, 0.244), row("xmet", 0.180, 0.030)][::order]
    assert op_table.thin_margins(rows, "ss_n40C_1v62") == [
        ("bblna", "xmet", "sat", "Vds - Vdsat", 0.030)]


def test_overdrive_of_a_weak_device_is_not_a_margin():
    rows = [row("xms", -0.349, 0.040, intent="weak"), row("xmpp", -0.021, 1.232, intent="moderate"),
            row("xsp0", 0.449, -0.206, intent="switch")]
    assert op_table.thin_margins(rows, "ss_n40C_1v62") == [
        ("bblna", "xms", "weak", "Vds - Vdsat", 0.040),
        ("bblna", "xmpp", "moderate", "Vgs - Vth", -0.021)]


def test_least_of_nothing_fails():
    with pytest.raises(OperatingPointError):
        op_table.least([])


# ---------------------------------------------------------------- bad input
def test_garbled_value_fails(cases):
    with pytest.raises(OperatingPointError, match="vds"):
        read(cases, "op_show_garbled.log")


def test_short_row_fails(cases):
    with pytest.raises(OperatingPointError, match="vdsat"):
        read(cases, "op_show_short.log")


def test_ngspice_error_voids_the_run(cases):
    text = "Error: The operating point could not be simulated successfully.\n"
    text += (cases / "op_show.log").read_text()
    with pytest.raises(OperatingPointError, match="operating point"):
        op_table.check_log(text, "run.log")
    op_table.check_log((cases / "op_show.log").read_text(), "run.log")


def test_log_without_table_fails():
    with pytest.raises(OperatingPointError):
        op_table.read_show("Note: Simulation executed from .control section\n")


def test_missing_run_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="missing"):
        op_table.load(tmp_path)
