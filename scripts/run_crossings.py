#!/usr/bin/env python3
# ==============================================================================
# run_crossings.py          Short benches at the corner crossings
# ==============================================================================
"""Runs the short benches once at every crossing and writes doc/crossings.md.

    python3 scripts/run_crossings.py [--config benches/crossings.toml]

Each figure is judged against the locked row that uses it. A run that
prints no figure is listed as a failure, never left out.
"""

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "benches/crossings.toml"
LIMITS = "signoff/lofkel.limits.toml"
DOC = "doc/crossings.md"
RUNS = "build/crossings"

# bench, figure, heading
FIGURES = [
    ("ota_loop",  "pm_deg",   "OTA phase margin"),
    ("isrc_loop", "pm_deg",   "Force-source phase margin"),
    ("wake",      "t_us",     "Wake-up"),
    ("leak",      "total_na", "Leakage"),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^({NUMBER})(?:\.\.({NUMBER}))?$")


class FigureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Limits and figures
# ------------------------------------------------------------------------------

def read_limits(path, figures):
    """Limit of the locked row for each BENCH.NAME figure, stretch rows aside."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    limits = {}
    for bench, name, _ in figures:
        figure = f"{bench}.{name}"
        for row in rows:
            if row.get("figure") == figure and not row.get("stretch"):
                limits[figure] = {
                    "row": row["name"],
                    "min": row.get("min"),
                    "max": row.get("max"),
                    "unit": row.get("unit", ""),
                }
    return limits


def parse_figures(text, bench, corner):
    """Figures of one bench and corner from the summary line of signoff sim.

    A name printed more than once comes as 'low..high'. The result maps each
    name to (low, high).
    """
    prefix = f"{bench} {corner}: "
    figures = {}
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        for item in line[len(prefix):].split(", "):
            name, equals, value = item.partition("=")
            match = VALUE.match(value.strip())
            if not equals or not name.strip() or not match:
                raise FigureError(f"{bench} at {corner}: cannot read '{item}'")
            low = float(match.group(1))
            high = float(match.group(2)) if match.group(2) else low
            if not (math.isfinite(low) and math.isfinite(high)):
                raise FigureError(f"{bench} at {corner}: {name} is not finite")
            figures[name.strip()] = (low, high)
    return figures


def judge(value, limit):
    """Worst end of the value against the limit: (worst, met)."""
    low, high = value
    if limit["min"] is not None and limit["max"] is not None:
        worst = low if low - limit["min"] < limit["max"] - high else high
    elif limit["min"] is not None:
        worst = low
    else:
        worst = high
    met = True
    if limit["min"] is not None and low < limit["min"]:
        met = False
    if limit["max"] is not None and high > limit["max"]:
        met = False
    return worst, met


def limit_text(limit):
    parts = []
    if limit["min"] is not None:
        parts.append(f"at least {limit['min']:g} {limit['unit']}")
    if limit["max"] is not None:
        parts.append(f"at most {limit['max']:g} {limit['unit']}")
    return " and ".join(parts)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_bench(config, bench, corners):
    """One signoff sim call for a bench at every crossing, two runs at a time."""
    out = os.path.join(RUNS, bench)
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners),
               "-j", "2", "--out", out]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(RUNS, f"{bench}.txt"), "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    return result.stdout, out


def collect(config, corners, limits):
    """Judged cells and failures for each crossing and bench."""
    cells = {corner: {} for corner in corners}
    failures = []
    for bench, name, _ in FIGURES:
        text, out = run_bench(config, bench, corners)
        figure = f"{bench}.{name}"
        for corner in corners:
            try:
                figures = parse_figures(text, bench, corner)
                if name not in figures:
                    raise FigureError(f"{bench} printed no {name} at {corner}")
            except FigureError as error:
                cells[corner][bench] = "failed"
                failures.append((corner, bench, str(error),
                                 os.path.join(out, "spec", bench, corner)))
                continue
            worst, met = judge(figures[name], limits[figure])
            cells[corner][bench] = f"{worst:.3g}, {'met' if met else 'not met'}"
    return cells, failures


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def passives(corner):
    found = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    return ", ".join(sorted(found))


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                            capture_output=True, text=True).stdout.strip()
    return f"{commit} with uncommitted changes" if status else commit


def write_doc(path, command, corners, limits, cells, failures):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# Lofkel corner crossings",
        "",
        "This document is generated by the crossings script (`make crossings`)",
        "and is rewritten by every run, so it should not be edited by hand.",
        f"It was made on {stamp} at commit {revision()} by `{command}`.",
        "",
        "## 1 Conditions",
        "",
        "The locked corners tie the passives to the transistors and take VBREF",
        "at the end of its tolerance that costs most headroom. The crossings",
        "below vary supply and temperature against process, mix slow and fast",
        "transistors with the opposite passives, and move VBREF to the other end",
        "of its 5 % tolerance. Every crossing is simulated on the schematics with",
        "the extracted Kelvin matrix, once, outside CI.",
        "",
        "| Crossing | MOS | Passives | VDD (V) | Temperature (C) | VBREF (V) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        vbref = corner.get("params", {}).get("vbref", "")
        lines.append(f"| {corner['name']} | {corner['process']} | {passives(corner)} "
                     f"| {corner['vdd']} | {corner['temp']} | {vbref} |")

    lines += [
        "",
        "## 2 Results",
        "",
        "Each figure is judged against the limit of the locked row that uses it,",
        "which the table below gives with the figure's heading. The worst value",
        "of a run is shown where the bench prints several.",
        "",
    ]
    heads = [f"{title} ({limit_text(limits[f'{bench}.{name}'])})"
             for bench, name, title in FIGURES]
    lines.append("| Crossing | " + " | ".join(heads) + " |")
    lines.append("|---" * (len(heads) + 1) + "|")
    for corner in corners:
        row = [cells[corner["name"]][bench] for bench, _, _ in FIGURES]
        lines.append(f"| {corner['name']} | " + " | ".join(row) + " |")

    lines += ["", "## 3 Failures", ""]
    if failures:
        lines += ["The runs below printed no figure, and their logs are kept in the",
                  "run folders that the table names.", "",
                  "| Crossing | Bench | Reason | Run folder |", "|---|---|---|---|"]
        for corner, bench, reason, folder in failures:
            lines.append(f"| {corner} | {bench} | {reason} | {folder} |")
    else:
        lines.append("Every run printed its figure.")

    lines += [
        "",
        "## 4 Benches",
        "",
        "The OTA loop, force-source loop, wake-up and leakage benches are run.",
        "The integrator settling deck is left out, because it is a hand-run deck",
        "that holds the ss_cold models, supply and bias current in its own lines.",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--doc", default=DOC)
    args = parser.parse_args()

    with open(args.config, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    limits = read_limits(LIMITS, FIGURES)
    os.makedirs(RUNS, exist_ok=True)

    names = [corner["name"] for corner in corners]
    cells, failures = collect(args.config, names, limits)
    command = "python3 " + " ".join(sys.argv)
    write_doc(args.doc, command, corners, limits, cells, failures)

    unmet = sum(cell.endswith("not met") for row in cells.values() for cell in row.values())
    print(f"{args.doc}: {unmet} not met, {len(failures)} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
