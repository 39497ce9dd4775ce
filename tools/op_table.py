#!/usr/bin/env python3
# ============================================================================
# op_table.py -- operating point of every analog MOS
# ============================================================================
"""Write doc/op_table.rst from the operating points of the block benches.

The op_ decks of records/crossings.toml are run on the schematic at
ss_n40C_1v62 and ff_n40C_1v98, each prints ngspice's ``show m`` table, and
every MOS is listed with its region, Vgs - Vth and Vds - Vdsat. ngspice
prints these with the PMOS signs folded, so every value reads as for an NMOS.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "records/crossings.toml"
BENCHES = ("op_bblna", "op_gm", "op_mixer")
CORNERS = ("ss_n40C_1v62", "ff_n40C_1v98")
BUDGET_CORNER = "ss_n40C_1v62"
PARAMETERS = ("id", "vgs", "vds", "vth", "vdsat")
THIN_MARGIN = 0.050

# ---------------------------------------------------------------- instances
# bench, instance in its deck, block; devices of the bench itself are skipped
INSTANCES = (
    ("op_bblna", "xdut", "bblna"),
    ("op_gm", "xbias", "bias"),
    ("op_gm", "xa_d0", "gm_w100"),
    ("op_gm", "xa_d1", "gm_w071"),
    ("op_mixer", "xcore", "mixer_core"),
)

# ---------------------------------------------------------------- intent
# Devices are meant to be in saturation in strong inversion unless listed
# here. "moderate" is saturated near threshold by design and "weak" well
# below it, "switch" is on in triode or off, and "off" carries no current
# in the working state. "omit" leaves a device out of the table.
INTENT = {
    "bblna": (
        (r"xs[pn]\d", "switch", "trim switch"),
        (r"xt[pn]\d", "switch", "trim bit inverter"),
        (r"xmp[pn]|xmpd", "moderate", "inverter PMOS and its replica, sized for gm/Id"),
        (r"xmls|xmlr|xmea|xmeb|xmec|xmed", "weak",
         "CMFB level shifters, error pair and its mirror, at 1 to 5 uA"),
        (r"xk\w+|xf\w+|xb\w+", "off", "power-down clamps and fast-settle devices, open in operation"),
        (r"xl[pn]\d", "switch", "fast-settle gate logic"),
    ),
    "bias": (
        (r"xcore_nk", "moderate", "eight-unit device of the constant-gm core"),
        (r"xsu_sense", "switch", "start-up sense, holds the kick gate low while the core runs"),
        (r"xsu_kick", "off", "start-up kick, off while the core runs"),
    ),
    "mixer_core": (
        (r"xms[pn]\d", "switch", "RF switch"),
        (r".*", "omit", "pulse shaper logic, rail to rail at 4fs"),
    ),
}

# blocks with no entry in the table, and why
LEFT_OUT = {
    "clkgen": "clock buffers, TSPC ring and decode, rail to rail at 4fs",
}

# ---------------------------------------------------------------- headroom budget
CURRENT_SOURCES = {
    "bblna": r"xmet|xmpb|xmbn|xmps|xmpr|xmpc|xmnr",
    "bias": r"xcore_pm|xnb_src|xpb_sink|xgb_src|xcm_src",
    "gm_w100": r"xtail",
    "gm_w071": r"xtail",
}
GM_PAIR = (("gm_w100", "xin_p"), ("gm_w071", "xin_p"))
GM_GATE_NODE = "v(gbias)"
BBLNA_NMOS = r"xmn[pn]"
BUDGET = {"switch_drive": 0.35, "pmos_available": 1.25, "source_vds": 0.25,
          "bblna_nmos": 0.15}


class OperatingPointError(Exception):
    """A run that is missing, failed or cannot be read."""


# ============================================================================
# Reading
# ============================================================================

def read_show(text):
    """Device name to parameters, from the blocks of ngspice's ``show m``."""
    devices = {}
    names = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            names = None
            continue
        if fields[0] == "device":
            names = fields[1:]
            for name in names:
                if name in devices:
                    raise OperatingPointError(f"device {name} listed twice")
                devices[name] = {}
            continue
        if names is None or fields[0] == "model":
            continue
        if fields[0] in PARAMETERS:
            values = fields[1:]
            if len(values) != len(names):
                raise OperatingPointError(
                    f"row {fields[0]} has {len(values)} values for {len(names)} devices")
            for name, value in zip(names, values):
                try:
                    number = float(value)
                except ValueError as error:
                    raise OperatingPointError(f"{fields[0]} of {name}: {value!r}") from error
                if not math.isfinite(number):
                    raise OperatingPointError(f"{fields[0]} of {name} is {value}")
                devices[name][fields[0]] = number
    if not devices:
        raise OperatingPointError("no device table in the log")
    for name, values in devices.items():
        missing = [key for key in PARAMETERS if key not in values]
        if missing:
            raise OperatingPointError(f"{name} lacks {', '.join(missing)}")
    return devices


def check_log(text, where):
    """An ngspice error voids a run, even if tables follow it."""
    match = re.search(r"(?m)^Error\b.*$", text)
    if match:
        raise OperatingPointError(f"{where}: {match.group(0)}")


def read_figures(text):
    """Lines of the form ``name = number``."""
    figures = {}
    for match in re.finditer(r"(?m)^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text):
        figures[match.group(1).lower()] = float(match.group(2))
    return figures


def instance_path(name):
    """m.xdut.xmnp.msky130_fd_pr__nfet_01v8, perhaps cut short, to xdut.xmnp."""
    parts = name.lower().split(".")
    if len(parts) < 3 or parts[0] != "m" or not parts[-1].startswith("m"):
        raise OperatingPointError(f"unexpected device name {name}")
    return ".".join(parts[1:-1])


def cell_devices(cell):
    """MOS instances of a cell: name to (drain, gate, source, bulk, kind)."""
    devices = {}
    for line in cell.read_text().splitlines():
        fields = line.split()
        if len(fields) > 5 and re.match(r"(?i)sky130_fd_pr__[np]fet_01v8$", fields[5]):
            kind = "nmos" if "nfet" in fields[5].lower() else "pmos"
            devices[fields[0].lower()] = (*[field.lower() for field in fields[1:5]], kind)
    if not devices:
        raise OperatingPointError(f"{cell}: no MOS")
    return devices


def intent_of(block, device):
    for pattern, intent, note in INTENT.get(block, ()):
        if re.fullmatch(pattern, device):
            return intent, note
    return "sat", ""


# ============================================================================
# Region and margins
# ============================================================================

def classify(values):
    """Region, Vgs - Vth and Vds - Vdsat of one device."""
    overdrive = values["vgs"] - values["vth"]
    saturation = abs(values["vds"]) - values["vdsat"]
    if overdrive < 0:
        region = "subvt"
    elif saturation < 0:
        region = "triode"
    else:
        region = "sat"
    return region, overdrive, saturation


def thin_margins(rows, corner, limit=THIN_MARGIN):
    """Devices meant to be saturated whose margin is under the limit."""
    found = []
    for row in rows:
        point = row["corners"][corner]
        if row["intent"] in ("sat", "moderate") and point["overdrive"] < limit:
            found.append((row["block"], row["device"], row["intent"], "Vgs - Vth",
                          point["overdrive"]))
        if row["intent"] in ("sat", "moderate", "weak") and point["saturation"] < limit:
            found.append((row["block"], row["device"], row["intent"], "Vds - Vdsat",
                          point["saturation"]))
    return found


def least(items):
    """The item of least value, as (value, label); fails on an empty list."""
    items = list(items)
    if not items:
        raise OperatingPointError("no device for a budget line")
    return min(items, key=lambda item: item[0])


# ============================================================================
# Runs
# ============================================================================

def run_benches(folder):
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS),
               "--schematic", "-j", "2", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise OperatingPointError(f"{' '.join(command)} exited with {result.returncode}")


def load(folder):
    """Rows of every listed device, and the printed figures of each run."""
    cells = {block: cell_devices(ROOT / f"cells/{block}.spice")
             for _, _, block in INSTANCES}
    runs = {}
    for bench in BENCHES:
        for corner in CORNERS:
            log = folder / "spec" / bench / corner / "run.log"
            if not log.is_file():
                raise OperatingPointError(f"{log} is missing")
            text = log.read_text()
            check_log(text, log)
            deck = (log.parent / "run.sp").read_text()
            supply = re.search(r"(?m)^\.param vdd=([0-9.]+)", deck)
            if not supply:
                raise OperatingPointError(f"{log.parent / 'run.sp'}: no vdd")
            figures = read_figures(text)
            figures["vdd"] = float(supply.group(1))
            runs[bench, corner] = (read_show(text), figures)

    rows = []
    for bench, instance, block in INSTANCES:
        found = {}
        for corner in CORNERS:
            devices, _ = runs[bench, corner]
            for name, values in devices.items():
                path = instance_path(name)
                if not path.startswith(instance + "."):
                    continue
                device = path[len(instance) + 1:]
                if device not in cells[block]:
                    raise OperatingPointError(f"{block}: {device} is not in the cell")
                found.setdefault(device, {})[corner] = values
        missing = sorted(set(cells[block]) - set(found))
        if missing:
            raise OperatingPointError(f"{block}: no operating point for {', '.join(missing)}")
        for device in cells[block]:
            intent, note = intent_of(block, device)
            if intent == "omit":
                continue
            points = {}
            for corner in CORNERS:
                if corner not in found[device]:
                    raise OperatingPointError(f"{block}.{device}: nothing at {corner}")
                values = found[device][corner]
                region, overdrive, saturation = classify(values)
                points[corner] = dict(values, region=region, overdrive=overdrive,
                                      saturation=saturation)
            rows.append({"block": block, "device": device, "kind": cells[block][device][4],
                         "intent": intent, "note": note, "corners": points})
    return rows, runs, cells


def budget_lines(rows, runs, corner=BUDGET_CORNER):
    """The headroom budget at one corner: (item, worst, where, budget)."""
    def point(block, device):
        for row in rows:
            if row["block"] == block and row["device"] == device:
                return row["corners"][corner]
        raise OperatingPointError(f"{block}.{device} is not in the table")

    lines = []
    drive = least((row["corners"][corner]["overdrive"], f"{row['block']}.{row['device']}")
                  for row in rows
                  if row["block"] == "mixer_core" and row["intent"] == "switch"
                  and row["corners"][corner]["overdrive"] > 0)
    lines.append(("Switch gate drive above threshold, body effect included",
                  *drive, BUDGET["switch_drive"]))

    _, figures = runs["op_gm", corner]
    if GM_GATE_NODE not in figures:
        raise OperatingPointError(f"op_gm at {corner} printed no {GM_GATE_NODE}")
    available = least((figures["vdd"] - BUDGET["source_vds"] - figures[GM_GATE_NODE],
                       f"{block}.{device} (needs {point(block, device)['vgs']:.3f} V)")
                      for block, device in GM_PAIR)
    lines.append(("PMOS source-gate voltage available (gm-cell pair, tail at 0.25 V)",
                  *available, BUDGET["pmos_available"]))

    sources = least((abs(row["corners"][corner]["vds"]), f"{row['block']}.{row['device']}")
                    for row in rows
                    if re.fullmatch(CURRENT_SOURCES.get(row["block"], "(?!)"), row["device"]))
    lines.append(("Current-source drain-source voltage", *sources, BUDGET["source_vds"]))

    nmos = least((row["corners"][corner]["saturation"], f"{row['block']}.{row['device']}")
                 for row in rows
                 if row["block"] == "bblna" and re.fullmatch(BBLNA_NMOS, row["device"]))
    lines.append(("BBLNA NMOS Vds above Vdsat", *nmos, BUDGET["bblna_nmos"]))
    return lines


# ============================================================================
# Document
# ============================================================================

def table(header, body):
    """An RST simple table with columns sized to their content."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, body), rule])


def microamps(value):
    return "0" if abs(value) < 1e-12 else f"{value * 1e6:.3g}"


def millivolts(value):
    return f"{value * 1e3:.0f}"


def document(rows, runs, cells):
    out = [
        ".. " + "=" * 75,
        ".. op_table.rst -- operating point of every analog MOS (generated)",
        ".. " + "=" * 75,
        "",
        "==========================",
        "wakefront operating points",
        "==========================",
        "",
        "This file is generated by ``tools/op_table.py`` (``make op_table``) from the",
        "operating points of the op_ benches on the schematic, and is never edited by",
        "hand. Each bench holds a block as its block bench does: the BBLNA as in",
        "bblna_char at code 4 fed from the bias block, the bias block and gm-cells as",
        "in gm_char, and the mixer core with CK high and window 0 open, so that phase 0",
        "is on and every other phase is off.",
        "",
        "1. Headroom budget",
        "==================",
        "",
        "The headroom budget of \"wakefront: architecture and budgets\" (Section 4) is",
        f"checked at {BUDGET_CORNER} below.",
        "",
    ]
    budget = []
    for item, worst, where, limit in budget_lines(rows, runs):
        status = "met" if worst >= limit else "missed"
        budget.append((item, f"{worst:.3f}", f"{limit:.2f}", where, status))
    out += [table(("Item", "Worst (V)", "Budget (V)", "Device", "Status"), budget), ""]

    thin = []
    for corner in CORNERS:
        for block, device, intent, margin, value in thin_margins(rows, corner):
            thin.append((f"{block}.{device}", intent, corner, margin, millivolts(value)))
    out += ["Devices meant to be saturated with less than 50 mV of margin are listed below.",
            ""]
    out += [table(("Device", "Intent", "Corner", "Margin", "mV"), thin) if thin else "None.", ""]

    out += ["2. Devices", "==========", "",
            "Vov is Vgs - Vth and Vsat is Vds - Vdsat, both in mV, with PMOS signs folded.",
            "A device is in region subvt when Vgs is below Vth, whatever its Vds. Intent sat",
            "means saturation in strong inversion, moderate means saturation near threshold",
            "by design, weak means saturation well below threshold, switch means on in",
            "triode or off, and off means no current in the working state.", ""]
    for number, (_, _, block) in enumerate(INSTANCES, start=1):
        block_rows = [row for row in rows if row["block"] == block]
        title = f"2.{number} {block}"
        out += [title, "-" * len(title), "",
                f"The devices of {block} are listed below.", ""]
        body = []
        for row in block_rows:
            cells_row = [row["device"], row["kind"], row["intent"]]
            for corner in CORNERS:
                point = row["corners"][corner]
                cells_row += [microamps(point["id"]), point["region"],
                              millivolts(point["overdrive"]), millivolts(point["saturation"])]
            body.append(cells_row)
        header = ["Device", "Type", "Intent"]
        for corner in CORNERS:
            label = corner.split("_")[0]
            header += [f"Id {label} (µA)", f"Region {label}", f"Vov {label}", f"Vsat {label}"]
        out += [table(header, body), ""]
        notes = sorted({(row["intent"], row["note"]) for row in block_rows if row["note"]})
        if notes:
            out += [f"The intents other than sat in {block} are these:", ""]
            out += [f"- {note} ({intent})" for intent, note in notes]
            out += [""]

    out += ["3. Devices left out", "===================", "",
            "The devices below have no meaningful static operating point.", ""]
    left = [(block, len(cells_of), reason) for block, reason in LEFT_OUT.items()
            for cells_of in [cell_devices(ROOT / f"cells/{block}.spice")]]
    for block in cells:
        omitted = [device for device in cells[block] if intent_of(block, device)[0] == "omit"]
        if omitted:
            note = next(note for pattern, intent, note in INTENT[block] if intent == "omit")
            left.append((block, len(omitted), note))
    out += [table(("Block", "MOS", "Reason"), left), ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/op_table",
                        help="folder of the signoff sim runs")
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already in the folder")
    parser.add_argument("--out", default="doc/op_table.rst")
    arguments = parser.parse_args()

    folder = ROOT / arguments.runs
    try:
        if not arguments.reuse:
            run_benches(folder)
        rows, runs, cells = load(folder)
        text = document(rows, runs, cells)
    except OperatingPointError as error:
        raise SystemExit(f"op_table: {error}")
    (ROOT / arguments.out).write_text(text + "\n")
    print(text)


if __name__ == "__main__":
    main()
