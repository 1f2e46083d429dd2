#!/usr/bin/env python3
# ==============================================================================
# fit_rt.py                 R(T) fit of the eight cells
# ==============================================================================
"""Fit R(T) = R0*(1 + TC1*dT + TC2*dT^2), dT = T - 27 C, for every cell.

Usage (from the project root):

    python3 scripts/fit_rt.py sweep --out build/work/rtfit/sweep
    python3 scripts/fit_rt.py fit CODES build/work/rtfit/sweep/rt_kit.txt [--plot]

The code table has lines 'temp_c cell code' (cell 0 to 7). The kit table is
the one that benches/rt_sweep.sp writes. A cell's resistance is taken as
code/256 times the kit's Rref at the same temperature.
"""

import argparse
import math
import os
import re
import subprocess
import sys

# One BLAS thread, because the machine's cores are shared
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy  # noqa: E402

CELLS       = 8
T_NOM       = 27.0
T_MIN       = -40.0
T_MAX       = 125.0
MIN_TEMPS   = 7
CODE_SCALE  = 256.0
MATCH_C     = 1e-6
KIT_COLUMNS = 2 + 1 + CELLS

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK   = os.path.join(ROOT, "benches", "rt_sweep.sp")
MATRIX = os.path.join(ROOT, "cells", "kelvin_matrix.sp")
PLOT   = os.path.join(ROOT, "doc", "cells_rt.png")

# Typical corner, the lines that signoff puts ahead of a deck at tt
MODEL_LIBS = (
    ("cornerMOSlv.lib", "mos_tt"),
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib",   "res_typ"),
    ("cornerCAP.lib",   "cap_typ"),
    ("cornerHBT.lib",   "hbt_typ"),
    ("cornerDIO.lib",   "dio_tt"),
)
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

UNIT = re.compile(r"^(xr(?:ref|\d)_u\d+)\s")


class FitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input tables
# ------------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise FitError(f"{where}: '{text}' is not finite")
    return value


def check_temp(temp, where):
    if not T_MIN <= temp <= T_MAX:
        raise FitError(f"{where}: {temp} C is outside {T_MIN:g} to {T_MAX:g} C")


def data_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    for number_, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if fields:
            yield f"{path}:{number_}", fields


def read_codes(path):
    """Return {cell: {temp: code}} with the same temperatures for every cell."""
    codes = {}
    for where, fields in data_lines(path):
        if len(fields) != 3:
            raise FitError(f"{where}: expected 'temp_c cell code', got {len(fields)} fields")
        temp = number(fields[0], where)
        check_temp(temp, where)
        if not re.fullmatch(r"\d+", fields[1]) or int(fields[1]) >= CELLS:
            raise FitError(f"{where}: cell '{fields[1]}' is not 0 to {CELLS - 1}")
        cell = int(fields[1])
        code = number(fields[2], where)
        if code <= 0:
            raise FitError(f"{where}: code {code:g} is not positive")
        table = codes.setdefault(cell, {})
        if any(abs(temp - seen) < MATCH_C for seen in table):
            raise FitError(f"{where}: cell {cell} has {temp:g} C twice")
        table[temp] = code

    missing = [cell for cell in range(CELLS) if cell not in codes]
    if missing:
        raise FitError(f"{path}: no codes for cell {', '.join(map(str, missing))}")
    reference = sorted(codes[0])
    for cell in range(CELLS):
        temps = sorted(codes[cell])
        if len(temps) < MIN_TEMPS:
            raise FitError(f"{path}: cell {cell} has {len(temps)} temperatures, "
                           f"at least {MIN_TEMPS} are needed")
        if len(temps) != len(reference) or any(
                abs(a - b) > MATCH_C for a, b in zip(temps, reference)):
            raise FitError(f"{path}: cell {cell} and cell 0 differ in temperatures")
    return codes


def read_kit(path):
    """Return {temp: (rref, [cell0 .. cell7])} from the sweep table."""
    kit = {}
    for where, fields in data_lines(path):
        if len(fields) != KIT_COLUMNS:
            raise FitError(f"{where}: expected {KIT_COLUMNS} columns, got {len(fields)}")
        values = [number(field, where) for field in fields]
        temp = values[1]
        check_temp(temp, where)
        if any(value <= 0 for value in values[2:]):
            raise FitError(f"{where}: a resistance is not positive")
        if any(abs(temp - seen) < MATCH_C for seen in kit):
            raise FitError(f"{where}: {temp:g} C appears twice")
        kit[temp] = (values[2], values[3:])
    if len(kit) < MIN_TEMPS:
        raise FitError(f"{path}: {len(kit)} temperatures, at least {MIN_TEMPS} are needed")
    return kit


def kit_at(kit, temp, path):
    for seen, row in kit.items():
        if abs(seen - temp) < MATCH_C:
            return row
    raise FitError(f"{path}: no kit row at {temp:g} C")


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(temps, resistances):
    """Least-squares R0, TC1 (1/K) and TC2 (1/K^2) about 27 C."""
    temps = numpy.asarray(temps, dtype=float)
    resistances = numpy.asarray(resistances, dtype=float)
    if len(numpy.unique(temps)) < MIN_TEMPS:
        raise FitError(f"{len(temps)} temperatures, at least {MIN_TEMPS} are needed")
    delta = temps - T_NOM
    design = numpy.column_stack([numpy.ones_like(delta), delta, delta ** 2])
    (r0, slope, curve), *_ = numpy.linalg.lstsq(design, resistances, rcond=None)
    if not r0 > 0:
        raise FitError("fitted R0 is not positive")
    model = design @ numpy.array([r0, slope, curve])
    rms = math.sqrt(numpy.mean(((resistances - model) / r0) ** 2))
    return r0, slope / r0, curve / r0, rms


def fit_cells(codes, kit, kit_path):
    """Fit every cell from its codes and from the kit over the same temperatures."""
    results = []
    for cell in range(CELLS):
        temps = sorted(codes[cell])
        rows = [kit_at(kit, temp, kit_path) for temp in temps]
        measured = [codes[cell][temp] / CODE_SCALE * row[0] for temp, row in zip(temps, rows)]
        own = [row[1][cell] for row in rows]
        results.append({
            "temps":    temps,
            "measured": measured,
            "fit":      fit(temps, measured),
            "kit":      fit(temps, own),
        })
    return results


def report(results):
    lines = []
    for cell, result in enumerate(results):
        r0, tc1, tc2, rms = result["fit"]
        kit_r0, kit_tc1, kit_tc2, _ = result["kit"]
        name = f"cell{cell}"
        lines += [
            figure(f"{name}_r0_ohm",       f"{r0:.2f}"),
            figure(f"{name}_tc1_ppm",      f"{tc1 * 1e6:.3f}"),
            figure(f"{name}_tc2_ppm2",     f"{tc2 * 1e6:.5f}"),
            figure(f"{name}_rms_ppm",      f"{rms * 1e6:.1f}"),
            figure(f"{name}_kit_r0_ohm",   f"{kit_r0:.2f}"),
            figure(f"{name}_kit_tc1_ppm",  f"{kit_tc1 * 1e6:.3f}"),
            figure(f"{name}_kit_tc2_ppm2", f"{kit_tc2 * 1e6:.5f}"),
            figure(f"{name}_dr0_ohm",      f"{r0 - kit_r0:.2f}"),
            figure(f"{name}_dtc1_ppm",     f"{(tc1 - kit_tc1) * 1e6:.3f}"),
            figure(f"{name}_dtc2_ppm2",    f"{(tc2 - kit_tc2) * 1e6:.5f}"),
        ]
    return lines


def figure(name, value):
    return f"{name:<20} = {value}"


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

MATERIALS = (("rppd", (0, 1, 2, 7)), ("rhigh", (3, 4, 5, 6)))


def plot(results, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.8), dpi=100)
    curve = numpy.linspace(T_MIN, T_MAX, 166)
    for axis, (material, cells) in zip(axes, MATERIALS):
        for cell in cells:
            result = results[cell]
            r0, tc1, tc2, _ = result["fit"]
            delta = curve - T_NOM
            line, = axis.plot(curve, 1 + tc1 * delta + tc2 * delta ** 2, linewidth=1,
                              label=f"cell {cell}")
            axis.plot(result["temps"], numpy.array(result["measured"]) / r0, "o",
                      markersize=3, color=line.get_color())
        axis.set_title(material)
        axis.set_xlabel("temperature (C)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("R(T) / R(27 C)")
    figure.text(0.01, 0.01, caption, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# Kit sweep
# ------------------------------------------------------------------------------

def units(path):
    """Resistor units of Rref and the cells, by instance name, from a netlist."""
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = UNIT.match(line.strip().lower())
                if match:
                    fields = line.split()
                    found[match.group(1)] = (fields[4].lower(), tuple(f.lower() for f in fields[5:]))
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    if not found:
        raise FitError(f"{path}: no resistor units")
    return found


def check_units(deck, matrix):
    ours, theirs = units(deck), units(matrix)
    if ours != theirs:
        differing = sorted(set(ours.items()) ^ set(theirs.items()))
        raise FitError(f"{deck} and {matrix} differ in their units: "
                       f"{', '.join(name for name, _ in differing)}")


def sweep(out, deck, matrix):
    check_units(deck, matrix)
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
    os.makedirs(out, exist_ok=True)

    with open(deck) as handle:
        title, *body = handle.read().splitlines()
    header = [title, "* Generated by scripts/fit_rt.py, typical corner"]
    header += [f".lib {pdk}/models/{name} {section}" for name, section in MODEL_LIBS]
    header += [f".include {pdk}/models/sg13g2_bondpad.lib", ".temp 27"]
    with open(os.path.join(out, "run.sp"), "w") as handle:
        handle.write("\n".join(header + body) + "\n")

    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {pdk}/osdi/{name}" for name in OSDI]
    with open(os.path.join(out, ".spiceinit"), "w") as handle:
        handle.write("\n".join(init) + "\n")

    table = os.path.join(out, "rt_kit.txt")
    if os.path.exists(table):
        os.remove(table)
    with open(os.path.join(out, "run.log"), "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise FitError(f"ngspice: {error.strerror}")
    with open(os.path.join(out, "run.log")) as log:
        errors = [line.strip() for line in log if re.match(r"\s*error", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise FitError(f"ngspice failed (exit {status}) in {out}: {'; '.join(errors[:3])}")

    kit = read_kit(table)
    temps = sorted(kit)
    lines = [figure("kit_table", os.path.relpath(table, ROOT))]
    names = ["rref"] + [f"cell{cell}" for cell in range(CELLS)]
    for column, name in enumerate(names):
        values = [kit[temp][0] if column == 0 else kit[temp][1][column - 1] for temp in temps]
        r0, tc1, tc2, _ = fit(temps, values)
        lines += [figure(f"{name}_kit_r0_ohm",   f"{r0:.2f}"),
                  figure(f"{name}_kit_tc1_ppm",  f"{tc1 * 1e6:.3f}"),
                  figure(f"{name}_kit_tc2_ppm2", f"{tc2 * 1e6:.5f}")]
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="R(T) fit of the eight cells")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("sweep", help="kit R(T) from benches/rt_sweep.sp at typical")
    run.add_argument("--out", default=os.path.join(ROOT, "build", "rt_sweep"))
    run.add_argument("--deck", default=DECK)
    run.add_argument("--matrix", default=MATRIX)

    fitting = commands.add_parser("fit", help="fit the cells from a code table")
    fitting.add_argument("codes")
    fitting.add_argument("kit")
    fitting.add_argument("--plot", nargs="?", const=PLOT, default=None, metavar="PNG")

    args = parser.parse_args(argv)
    try:
        if args.command == "sweep":
            lines = sweep(args.out, args.deck, args.matrix)
        else:
            results = fit_cells(read_codes(args.codes), read_kit(args.kit), args.kit)
            lines = report(results)
            if args.plot:
                caption = (f"scripts/fit_rt.py fit {os.path.relpath(args.codes, ROOT)} "
                           f"{os.path.relpath(args.kit, ROOT)}")
                plot(results, args.plot, caption)
    except FitError as error:
        print(f"fit_rt: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
