#!/usr/bin/env python3
# ==============================================================================
# code_residue.py           Code plus residue of a short conversion
# ==============================================================================
"""Input-referred result of a conversion from its code and final state.

A conversion of 2*half cycles ends with

    2*half*r = count + 1/2 + (VCM - VINT)*CI/(CA*Vref)

where count is the number of reference steps applied (the code less the
final decision), r = Rcell/Rref, and VINT is read in the final step, after
the state has been negated. The offset charge per cycle, in reference
steps, follows from the counts of the two halves and the states at their
ends:

    offset = (count_f - count_s - (s0 - 2*s_half - s_end)/q) / (2*half)

with s0 = -q/2 the preset and q = CA*Vref/CI.

Usage (from a bench's post step, in the run folder $SIGNOFF_DIR):

    python3 scripts/code_residue.py supply     conversion_lo.txt conversion_hi.txt
    python3 scripts/code_residue.py offset     conversion.txt
"""

import math
import os
import sys

REQUIRED = ("half", "code", "dout_final", "vint_final", "vcm_final", "vref",
            "ci_over_ca", "ratio")


class MeasurementError(Exception):
    pass


def read_values(path):
    """Read 'name value' lines; every required name must be present once."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasurementError(f"{path}:{number}: cannot read '{line.strip()}'")
            name, text = fields
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: '{text}' is not a number")
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: {name} is not finite")
            if name in values:
                raise MeasurementError(f"{path}:{number}: {name} given twice")
            values[name] = value
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    if values["vref"] <= 0 or values["ci_over_ca"] <= 0 or values["ratio"] <= 0:
        raise MeasurementError(f"{path}: vref, ci_over_ca and ratio must be positive")
    if values["half"] < 1 or values["half"] != int(values["half"]):
        raise MeasurementError(f"{path}: half must be a whole number of cycles")
    if values["dout_final"] not in (0.0, 1.0):
        raise MeasurementError(f"{path}: dout_final must be 0 or 1")
    return values


def step(values):
    """Reference step at VINT in volts (CA*Vref/CI)."""
    return values["vref"] / values["ci_over_ca"]


def residue(values):
    """Final state in reference steps, with the sign that the count needs."""
    return (values["vcm_final"] - values["vint_final"]) / step(values)


def count(values):
    """Reference steps applied: the code less the final decision.

    The final decision adds one when the state is below VCM, that is when
    the comparator output is low.
    """
    return values["code"] - (1.0 - values["dout_final"])


def scaled(values):
    """Code plus residue, scaled to a 256-cycle conversion."""
    cycles = 2 * values["half"]
    return 256.0 / cycles * (count(values) + 0.5 + residue(values))


def ideal(values):
    return 256.0 * values["ratio"]


def offset_share(values):
    """Offset charge per cycle in reference steps, from the two halves."""
    for name in ("count_forward", "count_second", "vint_half", "vcm_half"):
        if name not in values:
            raise MeasurementError(f"no {name}")
    q = step(values)
    s0 = -0.5 * q
    s_half = values["vint_half"] - values["vcm_half"]
    s_end = values["vint_final"] - values["vcm_final"]
    difference = values["count_forward"] - values["count_second"]
    return (difference - (s0 - 2.0 * s_half - s_end) / q) / (2 * values["half"])


def main(argv):
    if len(argv) < 2 or argv[0] not in ("supply", "offset"):
        raise MeasurementError("usage: code_residue.py supply LOW HIGH | offset FILE")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = [os.path.join(folder, name) for name in argv[1:]]
    if argv[0] == "supply":
        if len(paths) != 2:
            raise MeasurementError("supply needs the low and the high supply run")
        low, high = (read_values(path) for path in paths)
        print(f"value_low = {scaled(low):.4f}")
        print(f"value_high = {scaled(high):.4f}")
        print(f"shift_lsb = {scaled(high) - scaled(low):.4f}")
    else:
        if len(paths) != 1:
            raise MeasurementError("offset needs one run")
        values = read_values(paths[0])
        print(f"value = {scaled(values):.4f}")
        print(f"ideal_code = {ideal(values):.4f}")
        print(f"residual_lsb = {scaled(values) - ideal(values):.4f}")
        print(f"offset_share = {offset_share(values):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"code_residue: {error}", file=sys.stderr)
        sys.exit(1)
