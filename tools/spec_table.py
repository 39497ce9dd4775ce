#!/usr/bin/env python3
# ============================================================================
# spec_table.py -- characteristics table from a sign-off run
# ============================================================================
"""Write the datasheet's table of every row at every corner.

The figures come from the spec/values.csv of each configuration's sign-off
run, the limits from the configurations and their locked files. A row with
mismatch samples gives its worst sample and the count, or its mean where the
row asks for one. ``--markdown`` prints the same table for the README.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt_027C_1v80", "ss_n40C_1v62", "ss_085C_1v62", "ff_n40C_1v98"]

CONFIGS = {
    "wakefront":   ("signoff/wakefront.toml", "build/signoff/wakefront/spec/values.csv"),
    "mixer_core":  ("signoff/mixer_core.toml", "build/signoff/mixer_core/spec/values.csv"),
    "phases_sf":   ("signoff/phases_sf.toml", "build/signoff/phases_sf/spec/values.csv"),
}

# the project's own rows beyond the specification
OWN_CONFIGS = {
    "wake":        ("signoff/wake.toml", "build/signoff/wake/spec/values.csv"),
    "cm_loop":     ("signoff/cm_loop.toml", "build/signoff/cm_loop/spec/values.csv"),
    "gm_match":    ("signoff/gm_match.toml", "build/signoff/gm_match/spec/values.csv"),
}

# where each bench's figures come from
SOURCES = {
    "frontend":    "extracted core",
    "phases":      "extracted core",
    "core_phases": "core alone, extracted",
    "model":       "model",
    "stability":   "schematic",
    "startup":     "schematic",
    "pd_current":  "extracted core",
    "wake":        "extracted core",
    "wake_start":  "extracted core",
}


class TableError(Exception):
    pass


def rows_of(config):
    """Rows of a configuration and of every file it includes."""
    path = ROOT / config
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config}: {error}") from None
    rows = list(table.get("spec", []))
    if "include" in table:
        rows += rows_of(table["include"])
    return rows


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                value = float(record["value"])
                if not math.isfinite(value):
                    raise TableError(f"{path}: {record['row']} at {record['where']} is {value}")
                values.setdefault(record["row"], []).append((record["where"], value))
    except (OSError, KeyError, ValueError) as error:
        raise TableError(f"{path}: {error}") from None
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    if row.get("stretch"):
        parts.append("stretch" if parts else "printed")
    return ", ".join(parts)


def cell_text(row, entries):
    """The figure at one corner: the value, the worst sample or the mean."""
    if not entries:
        return ""
    values = [value for _, value in entries]
    samples = [where for where, _ in entries if " sample " in f" {where} "]
    if len(entries) == 1 and " " in entries[0][0]:
        # a figure signoff has already reduced, such as a mean over samples
        return f"{values[0]:.4g} ({entries[0][0].split(' ', 1)[1]})"
    if not samples:
        return f"{values[0]:.4g}" if len(values) == 1 else " / ".join(f"{value:.4g}" for value in values)
    if row.get("statistic") == "mean":
        return f"{sum(values) / len(values):.3g} (mean of {len(values)})"
    worst = min(values) if "min" in row or "max" not in row else max(values)
    return f"{worst:.4g} (worst of {len(values)})"


def build(configs, base):
    table = []
    for name, (config, values_path) in configs.items():
        values_path = Path(base) / values_path
        values = read_values(values_path)
        for row in rows_of(config):
            bench = row["figure"].split(".")[0]
            entries = values.get(row["name"], [])
            if not entries:
                raise TableError(f"{values_path}: no figure of row {row['name']}")
            by_corner = {corner: [entry for entry in entries if entry[0].split()[0] == corner]
                         for corner in CORNERS}
            others = sorted({entry[0].split()[0] for entry in entries} - set(CORNERS))
            cells = [cell_text(row, by_corner[corner]) for corner in CORNERS]
            source = SOURCES.get(bench, "schematic")
            if row["name"] == "model_agreement":
                source = "model and extracted core"
            label = row["name"] + (f" ({', '.join(others)})" if others else "")
            table.append([label, limit_text(row), row.get("unit", ""), source] + cells
                         + [cell_text(row, [entry for entry in entries
                                            if entry[0].split()[0] in others])])
    return table


def rst(table, run, last="Crossing"):
    header = ["Row", "Limit", "Unit", "Source"] + CORNERS + [last]
    widths = [max(len(str(line[index]) or "–") for line in table + [header])
              for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [f".. Generated by tools/spec_table.py from {run}; do not edit.", "",
             rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for line in table:
        lines.append("  ".join((str(text) or "–").ljust(width)
                               for text, width in zip(line, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


def markdown(table, last="Crossing"):
    header = ["Row", "Limit", "Unit", "Source"] + CORNERS + [last]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(text) for text in line) + " |" for line in table]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that made the figures, for the header")
    parser.add_argument("--out", default="doc/characteristics.rst")
    parser.add_argument("--markdown", action="store_true", help="print the README's table instead")
    parser.add_argument("--base", default=str(ROOT), help="the clone whose build/ holds the run")
    parser.add_argument("--own", action="store_true",
                        help="the project's own rows, with other corners in the last column")
    arguments = parser.parse_args()
    configs, last = (OWN_CONFIGS, "Other corner") if arguments.own else (CONFIGS, "Crossing")
    try:
        table = build(configs, arguments.base)
    except TableError as error:
        print(f"spec_table: {error}", file=sys.stderr)
        return 1
    if arguments.markdown:
        sys.stdout.write(markdown(table, last))
    else:
        (ROOT / arguments.out).write_text(rst(table, arguments.run, last))
    return 0


if __name__ == "__main__":
    sys.exit(main())
