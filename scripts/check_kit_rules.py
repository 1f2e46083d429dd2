#!/usr/bin/env python3
# ==============================================================================
# check_kit_rules.py        Latch-up ties and wide-line spacing on a GDS
# ==============================================================================
"""The project's own measure of two SG13G2 layout rules.

    python3 scripts/check_kit_rules.py build/layout/kelvin_matrix.gds [--cell NAME]

Layer numbers come from the kit's layer table (sg13g2.lyp under $PDK_ROOT).
The exit status is 1 on a violation and 2 when the GDS or the layer table
can't be read.
"""

import argparse
import math
import os
import re
import sys

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# ------------------------------------------------------------------------------
# Rules (um)
# ------------------------------------------------------------------------------

TIE_DISTANCE = 20.0     # LU.b, N+ outside an N-well to a substrate tie

# Space beside a line wider than 'wider', over a parallel run above 'run'
WIDE_RULES = [
    # layer        wider   space   run
    ("Metal1",     0.30,   0.22,   1.0),
    ("Metal1",     10.0,   0.60,   10.0),
    ("Metal2",     0.39,   0.24,   1.0),
    ("Metal2",     10.0,   0.60,   10.0),
    ("Metal3",     0.39,   0.24,   1.0),
    ("Metal3",     10.0,   0.60,   10.0),
    ("Metal4",     0.39,   0.24,   1.0),
    ("Metal4",     10.0,   0.60,   10.0),
    ("Metal5",     0.39,   0.24,   1.0),
    ("Metal5",     10.0,   0.60,   10.0),
    ("TopMetal2",  5.0,    5.0,    50.0),
]

NEEDED_LAYERS = ["Activ", "pSD", "NWell"] + sorted({rule[0] for rule in WIDE_RULES})

# Polygon standing in for a circle; inscribed, so distances read high by
# at most 0.01 % and a tie is never credited with more reach than it has.
DISK_SIDES = 256


class CheckError(Exception):
    """The check can't run: no GDS, an unreadable one, or no layer table."""


# ==============================================================================
# Inputs
# ==============================================================================

def layer_table(path=None):
    """Drawing layers of the kit's layer table, name -> (layer, datatype)."""
    if path is None:
        path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_TABLE)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"layer table {path}: {error.strerror}") from error
    layers = {}
    for name, source in re.findall(r"<name>([^<]+)\.drawing</name>\s*<source>(\d+/\d+)", text):
        number, datatype = source.split("/")
        layers[name] = (int(number), int(datatype))
    missing = [name for name in NEEDED_LAYERS if name not in layers]
    if missing:
        raise CheckError(f"layer table {path} lacks {', '.join(missing)}")
    return layers


def read_gds(path, cell=None):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable ({str(error).splitlines()[0]})") from error
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path}: no cell {cell}")
        return layout, top
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, layout.cell(tops[0])


def flat(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# ==============================================================================
# LU.b
# ==============================================================================

def disk(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])


def tie_distance(layout, top, layers, limit=TIE_DISTANCE):
    """Largest distance (um) from N+ outside an N-well to a substrate tie.

    N+ is active area without pSD, a tie is active area with pSD, both
    outside the N-well. Returns None when there is no such N+ and inf when
    there is no tie at all. The figure is found by bisection to 5 nm, up to
    ten times the limit; beyond that it reads inf.
    """
    activ = flat(layout, top, layers["Activ"])
    psd = flat(layout, top, layers["pSD"])
    nwell = flat(layout, top, layers["NWell"])
    n_plus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    dbu = layout.dbu

    def covered(reach):
        return (n_plus - ties.minkowski_sum(disk(reach / dbu))).is_empty()

    low, high = 0.0, limit
    while not covered(high):
        low, high = high, high * 2
        if high > 10 * limit:
            return math.inf
    while high - low > 0.005:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


# ==============================================================================
# Wide-line spacing
# ==============================================================================

def wide_space(metal, wider, space, run, dbu):
    """Spaces (um) beside parts of metal wider than 'wider', over a run above 'run'.

    Returns (number of wide parts, sorted list of spaces below twice the rule
    or 1 um more, whichever is larger).
    """
    half = round(wider / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, []
    # Only the true outline of a wide part, not where it was cut from the rest
    outline = wide.edges() & metal.edges()
    search = round(max(2 * space, space + 1.0) / dbu)
    pairs = outline.separation_check(metal.edges(), search, False, db.Metrics.Projection,
                                     None, round(run / dbu) + 1, None)
    spaces = {}
    for pair in pairs.each():
        key = tuple(sorted((str(pair.first), str(pair.second))))
        spaces[key] = pair.distance() * dbu
    return wide.count(), sorted(spaces.values())


# ==============================================================================
# Report
# ==============================================================================

def check(path, cell=None, table=None, out=sys.stdout):
    """Print every figure; return the number of violations."""
    layers = layer_table(table)
    layout, top = read_gds(path, cell)
    dbu = layout.dbu
    violations = 0
    print(f"{'Rule':<22} {'Figure':<46} {'Bound':<10} Result", file=out)

    worst = tie_distance(layout, top, layers)
    if worst is None:
        figure, result = "no N+ outside an N-well", "pass"
    elif math.isinf(worst):
        figure, result = "N+ with no substrate tie in reach", "FAIL"
    else:
        figure = f"worst N+ to tie {worst:.3f} um"
        result = "pass" if worst <= TIE_DISTANCE else "FAIL"
    violations += result == "FAIL"
    print(f"{'LU.b':<22} {figure:<46} {'<= ' + f'{TIE_DISTANCE:g}':<10} {result}", file=out)

    metals = {}
    for name, wider, space, run in WIDE_RULES:
        if name not in metals:
            metals[name] = flat(layout, top, layers[name])
        count, spaces = wide_space(metals[name], wider, space, run, dbu)
        rule = f"{name} >{wider:g} run>{run:g}"
        if count == 0:
            figure, result = f"no line wider than {wider:g} um", "pass"
        elif not spaces:
            figure, result = f"{count} wide parts, nothing within {max(2 * space, space + 1):g} um", "pass"
        else:
            bad = sum(1 for value in spaces if value < space - 1e-9)
            figure = f"{count} wide parts, least space {spaces[0]:.3f} um"
            if bad:
                figure += f", {bad} below"
            result = "FAIL" if bad else "pass"
            violations += bad
        print(f"{rule:<22} {figure:<46} {'>= ' + f'{space:g}':<10} {result}", file=out)
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-line spacing on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, where the GDS has several")
    parser.add_argument("--layers", help="layer table (.lyp), default the kit's")
    args = parser.parse_args(argv)
    try:
        violations = check(args.gds, args.cell, args.layers)
    except CheckError as error:
        print(f"check_kit_rules: {error}", file=sys.stderr)
        return 2
    print(f"{violations} violation{'s' if violations != 1 else ''}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
