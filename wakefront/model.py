# ============================================================================
# model.py -- runner of the real-number front-end model
# ============================================================================
"""Write the model's parameter file, run the SystemVerilog model in Icarus and
read back its figures.

The model and its testbench live in model/. Every parameter is in SI units and
every figure is returned as a float keyed by the name the testbench prints.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "wakefront_model.sv", ROOT / "model" / "wakefront_model_tb.sv")
PARAMETERS_NAME = "model_parameters.txt"
TIMEOUT_S = 120

FIGURES = (
    "s11_db", "reflection_re", "reflection_im", "zin_side_re", "zin_side_im",
    "zport_re", "zport_im", "gain_i_db", "gain_q_db", "image_rejection_db",
    "fs_rejection_db", "h5_rel_db", "nf_db",
)

_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
_CHATTER = re.compile(r"^(VCD (info|warning):|.*: \$finish called at \d+)")


class ModelError(Exception):
    """The model could not run, or its output was not a full set of figures."""


def _keys():
    keys = [
        "fs_hz", "offset_hz", "temp_k", "source_ohm",
        "balun_lp_h", "balun_lh_h", "balun_k", "balun_q", "balun_qf_hz", "balun_cw_f",
        "rf_node_f",
    ]
    for phase in range(8):
        for side in ("plus", "minus"):
            keys += [f"x_p{phase}_{side}", f"tau_p{phase}_{side}_s", f"rsw_p{phase}_{side}_ohm"]
    for node in range(8):
        keys += [f"y_n{node}_re", f"y_n{node}_im"]
    for path in range(4):
        keys += [f"h_k{path}_i_re", f"h_k{path}_i_im", f"h_k{path}_q_re", f"h_k{path}_q_im"]
    for path in range(4):
        keys += [f"nbb_v_k{path}", f"nbb_i_k{path}", f"nbb_vi_k{path}"]
    keys += ["ngm_i", "ngm_q", "ip3_d_v"]
    return tuple(keys)


KEYS = _keys()


def write_parameters(path, values):
    """One "key value" line per key of KEYS, in that order."""
    missing = [key for key in KEYS if key not in values]
    unknown = sorted(set(values) - set(KEYS))
    if missing:
        raise ModelError(f"parameters lack {', '.join(missing)}")
    if unknown:
        raise ModelError(f"unknown parameters {', '.join(unknown)}")
    lines = []
    for key in KEYS:
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{key} = {value!r} is not a real number")
        if not math.isfinite(value):
            raise ModelError(f"{key} = {value!r} is not finite")
        lines.append(f"{key} {float(value):.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def _call(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{what} did not finish within {TIMEOUT_S} s") from None
    if result.returncode != 0:
        reasons = [line for line in result.stdout.splitlines() if line.startswith("model:")]
        detail = "\n".join(reasons) or (result.stdout + result.stderr).strip()[-2000:]
        raise ModelError(f"{what} failed with status {result.returncode}: {detail}")
    return result.stdout


def parse(text):
    """Figures from the testbench output; anything unexpected is an error."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#") or _CHATTER.match(line):
            continue
        match = _FIGURE.match(line)
        if match is None:
            raise ModelError(f"unparsed model output: {line!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise ModelError(f"unparsed model output: {line!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{name} = {text_value} is not finite")
        if name in figures:
            raise ModelError(f"{name} is printed twice")
        figures[name] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError(f"model printed no {', '.join(missing)}")
    return figures


def run_file(parameters, folder):
    """Compile the model into ``folder`` and run it on a parameter file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    program = folder / "model.vvp"
    _call(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)], "iverilog")
    output = _call(["vvp", "-n", str(program), f"+parameters={parameters}"], "vvp")
    (folder / "model.log").write_text(output)
    return parse(output)


def run(values, folder):
    """Write ``values`` to folder/model_parameters.txt and return the figures."""
    parameters = Path(folder) / PARAMETERS_NAME
    Path(folder).mkdir(parents=True, exist_ok=True)
    write_parameters(parameters, values)
    return run_file(parameters, folder)
