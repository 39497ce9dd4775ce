# ============================================================================
# test_datasheet_plots.py -- datasheet plots from synthetic inputs
# ============================================================================
import subprocess
import sys

import pytest

from tools import datasheet_plots

CORNERS = ("tt_027C_1v80", "ss_n40C_1v62")
PLOTS   = ("gain_vs_offset.png", "s11_vs_code.png", "gate_phases.png", "fs_rejection_histogram.png")
PNG     = b"\x89PNG\r\n\x1a\n"


def write_inputs(root, rejection="31.2"):
    values = root / "values.csv"
    lines = ["row,where,value,unit,netlist",
             "fs_rejection,tt_027C_1v80,33.0,dB,extracted"]
    for corner in CORNERS:
        for sample in range(1, 5):
            value = rejection if sample == 3 else f"{28 + sample * 1.5:.1f}"
            lines.append(f"fs_rejection_mismatch,{corner} sample {sample},{value},dB,extracted")
    values.write_text("\n".join(lines) + "\n")

    sweeps = root / "sweeps"
    for corner in CORNERS:
        folder = sweeps / corner
        folder.mkdir(parents=True)
        offsets = ["offset_hz,gain_i_db,gain_q_db"]
        offsets += [f"{3e5 * 2 ** step:.6g},{30 - step * 0.4:.3f},{30 - step * 0.5:.3f}"
                    for step in range(7)]
        (folder / "offsets.csv").write_text("\n".join(offsets) + "\n")
        codes = ["code,s11_db,gain_i_db,gain_q_db"]
        codes += [f"{code},{-14 + abs(code - 4) * 1.5:.3f},30.0,29.5" for code in range(8)]
        (folder / "codes.csv").write_text("\n".join(codes) + "\n")

    gates = root / "gates.csv"
    period_ps = 3e12 / 940e6
    lines = ["time_ps," + ",".join(f"g{phase}" for phase in range(8))]
    for step in range(0, 3192, 4):
        time = step * 2.0
        levels = []
        for phase in range(8):
            place = (time / period_ps * 8 - phase) % 8
            levels.append(f"{1.8 if 0.1 < place < 0.9 else 0.0:.3f}")
        lines.append(f"{time:.1f}," + ",".join(levels))
    gates.write_text("\n".join(lines) + "\n")
    return values, sweeps, gates


def arguments(values, sweeps, gates, out):
    return ["--values", str(values), "--sweeps", str(sweeps), "--waves", str(gates),
            "--out", str(out)]


# ---------------------------------------------------------------- plots
def test_four_plots_are_written(tmp_path):
    values, sweeps, gates = write_inputs(tmp_path)
    out = tmp_path / "doc"
    assert datasheet_plots.main(arguments(values, sweeps, gates, out)) == 0
    for name in PLOTS:
        assert (out / name).read_bytes()[:8] == PNG


def test_rejection_samples_by_corner(tmp_path):
    values, _, _ = write_inputs(tmp_path)
    samples = datasheet_plots.read_rejection(values)
    assert sorted(samples) == sorted(CORNERS)
    assert samples["tt_027C_1v80"] == pytest.approx([29.5, 31.0, 31.2, 34.0])


# ---------------------------------------------------------------- failures
def test_missing_input_fails(tmp_path):
    values, sweeps, gates = write_inputs(tmp_path)
    (sweeps / CORNERS[1] / "codes.csv").unlink()
    out = tmp_path / "doc"
    with pytest.raises(SystemExit) as error:
        datasheet_plots.main(arguments(values, sweeps, gates, out))
    assert "codes.csv" in str(error.value.code)
    assert not out.exists()


@pytest.mark.parametrize("bad", ["nan", "NaN", ""])
def test_nan_value_fails(tmp_path, bad):
    values, sweeps, gates = write_inputs(tmp_path, rejection=bad)
    with pytest.raises(SystemExit) as error:
        datasheet_plots.main(arguments(values, sweeps, gates, tmp_path / "doc"))
    assert "values.csv:" in str(error.value.code)


def test_empty_table_fails(tmp_path):
    values, sweeps, gates = write_inputs(tmp_path)
    gates.write_text("time_ps," + ",".join(f"g{phase}" for phase in range(8)) + "\n")
    with pytest.raises(SystemExit) as error:
        datasheet_plots.main(arguments(values, sweeps, gates, tmp_path / "doc"))
    assert "empty table" in str(error.value.code)


def test_command_line_exit_status(tmp_path):
    values, sweeps, gates = write_inputs(tmp_path)
    gates.unlink()
    result = subprocess.run([sys.executable, str(datasheet_plots.ROOT / "tools/datasheet_plots.py")]
                            + arguments(values, sweeps, gates, tmp_path / "doc"),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert "gates.csv" in result.stderr
