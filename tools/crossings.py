#!/usr/bin/env python3
# ============================================================================
# crossings.py -- summary of the block benches at the crossings
# ============================================================================
"""Tabulate the figures that the block benches printed at the crossings.

Reads the run logs under each signoff sim folder given, holds every figure
that a row of the locked limits reads to that row (rows with samples to the
mismatch runs, the others to the nominal run), and prints the figures of the
benches that no row reads without a limit.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/wakefront.limits.toml"

# Row benches list their figures; the block benches print all they print.
FIGURES = {
    "phases": ("gap_ps", "width_ps", "idd_clkgen_ua", "idd_core_ua"),
    "stability": ("dm_phase_margin_deg", "cm_phase_margin_deg"),
    "startup": ("current_ratio",),
    "bblna_char": None,
    "gm_char": None,
}


def read_figures(text):
    """Last value printed under each name, as ``name = number``."""
    figures = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", text):
        figures[match.group(1).lower()] = float(match.group(2))
    return figures


def limits(path=LIMITS):
    """Figure name to [(row, min, max, sampled)], for every bench row."""
    found = {}
    for spec in tomllib.loads(path.read_text()).get("spec", []):
        if spec.get("stretch"):
            continue
        found.setdefault(spec["figure"], []).append(
            (spec["name"], spec.get("min"), spec.get("max"), "samples" in spec))
    return found


def judge(value, low, high):
    if value != value:
        return "missing"
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def bound(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def collect(folders):
    """(bench, corner) to {"nominal": figures, "samples": [figures]}."""
    runs = {}
    for folder in folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise SystemExit(f"crossings: {spec} is missing")
        for bench in FIGURES:
            for run in sorted((spec / bench).glob("*")) if (spec / bench).is_dir() else ():
                if not run.is_dir():
                    continue
                match = re.fullmatch(r"(.+?)(?:_sample_(\d+))?", run.name)
                corner, sample = match.group(1), match.group(2)
                log = run / "run.log"
                text = log.read_text() if log.is_file() else ""
                # Any ngspice error voids the run, as it does in sign-off
                figures = {} if re.search(r"(?m)^Error\b", text) else read_figures(text)
                entry = runs.setdefault((bench, corner), {"nominal": None, "samples": []})
                if sample is None:
                    entry["nominal"] = figures
                else:
                    entry["samples"].append(figures)
    if not runs:
        raise SystemExit("crossings: no runs found")
    return runs


def cell(entry, name):
    """The nominal value, and the spread over the samples where there are any."""
    nominal = (entry["nominal"] or {}).get(name, float("nan"))
    text = "failed" if nominal != nominal else f"{nominal:.4g}"
    if entry["nominal"] is None:
        text = "not run"
    sampled = [figures.get(name, float("nan")) for figures in entry["samples"]]
    if sampled:
        valid = [value for value in sampled if value == value]
        text += (f" ({min(valid):.4g} to {max(valid):.4g} in {len(valid)})"
                 if valid else " (no sample)")
        if len(valid) < len(sampled):
            text += f" {len(sampled) - len(valid)} failed"
    return nominal, sampled, text


def verdicts(bench, name, nominal, sampled, rows):
    """Row and status for each row that reads this figure."""
    found = []
    for row, low, high, sampled_row in rows.get(f"{bench}.{name}", []):
        if sampled_row and not sampled:
            continue
        statuses = {judge(value, low, high) for value in (sampled if sampled_row else [nominal])}
        status = next(s for s in ("missing", "missed", "met") if s in statuses)
        found.append(f"{row} {bound(low, high)} {status}")
    return found


def printed_only(bench, corners, runs):
    """Figures of a bench without rows, a line each, corners across."""
    names = []
    failures = 0
    for corner in corners:
        figures = runs[bench, corner]["nominal"]
        if not figures:
            failures += 1
            continue
        names += [name for name in figures if name not in names]
    lines = [f"## {bench}", "", "| Figure | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for name in names:
        values = []
        for corner in corners:
            figures = runs[bench, corner]["nominal"] or {}
            values.append(f"{figures[name]:.4g}" if name in figures else "absent")
        lines.append(f"| {name} | " + " | ".join(values) + " |")
    for corner in corners:
        if not runs[bench, corner]["nominal"]:
            lines.append(f"| run failed | {corner} |")
    return lines + [""], failures


def summary(runs, rows):
    lines = []
    failures = 0
    for bench, names in FIGURES.items():
        corners = sorted(corner for name, corner in runs if name == bench)
        if not corners:
            continue
        if names is None:
            found, failed = printed_only(bench, corners, runs)
            lines += found
            failures += failed
            continue
        lines += [f"## {bench}", "",
                  "| Corner | " + " | ".join(names) + " | Rows |",
                  "|---|" + "---|" * len(names) + "---|"]
        for corner in corners:
            entry = runs[bench, corner]
            texts, judged = [], []
            for name in names:
                nominal, sampled, text = cell(entry, name)
                texts.append(text)
                found = verdicts(bench, name, nominal, sampled, rows)
                judged += found
                failures += sum(not item.endswith(" met") for item in found)
                if "failed" in text or "not run" in text or "no sample" in text:
                    failures += 1
            lines.append(f"| {corner} | " + " | ".join(texts) + " | "
                         + ("; ".join(judged) or "printed only") + " |")
        lines.append("")
    return "\n".join(lines), failures


def absent(runs, corners, sampled):
    """Runs that were asked for and left nothing behind."""
    lost = [f"{bench} at {corner}" for bench in FIGURES for corner in corners
            if (runs.get((bench, corner)) or {}).get("nominal") is None]
    lost += [f"phases samples at {corner}" for corner in sampled
             if not (runs.get(("phases", corner)) or {}).get("samples")]
    return lost


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="signoff sim --out folders")
    parser.add_argument("--corners", default="", help="corners every bench ran at")
    parser.add_argument("--sampled", default="", help="corners of the phases mismatch runs")
    parser.add_argument("--out", help="file for the summary table")
    arguments = parser.parse_args()

    runs = collect(arguments.folders)
    text, failures = summary(runs, limits())
    lost = absent(runs, [c for c in arguments.corners.split(",") if c],
                  [c for c in arguments.sampled.split(",") if c])
    if lost:
        text += "\n## Runs missing\n\n" + "\n".join(f"- {item}" for item in lost) + "\n"
        failures += len(lost)
    if arguments.out:
        Path(arguments.out).write_text(text + "\n")
    print(text)
    if failures:
        print(f"crossings: {failures} figures missed or missing", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
