#!/usr/bin/env python3
# ==============================================================================
# model_bench.py            Block runs, converter model and its agreement
# ==============================================================================
"""Model parameters from block runs, the model's codes, one transistor code.

Under signoff (bench model) it runs at the corner that signoff gives, with
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, in $SIGNOFF_DIR, and prints

    diff_lsb        model less transistors, code plus residue of cell 7 at 256
                    cycles, both from a conversion of 16 + 16 cycles
    code_cellN      model code of cell N
    worst_error_lsb worst model code error against 256*Rcell/Rref

With "cells" (bench model_cells) it makes the block runs and prints the
model's codes and worst error alone, with no transistor conversion.

By hand, with the header and netlist that such a run left:

    python3 scripts/model_bench.py sweep --header H --netlist N --out DIR
    python3 scripts/model_bench.py temperature --header H --netlist N --out DIR
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = range(8)
PARAM_NAMES = (["i_fwd", "i_rev", "i_leak", "r_ref"] + [f"r_cell{cell}" for cell in CELLS]
               + ["preset_share", "c_a", "c_b", "c_i", "a0", "v_ota_offset", "v_cmp_offset"])
TEMPERATURES = [-40, -15, 0, 27, 50, 85, 105, 125]
CONVERT_CELL = 7
CONVERT_HALF = 16
TRANSISTOR_MINUTES = 60
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_ERROR = re.compile(r"(?m)^\s*(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                         r"Timestep too small|no such command|Unable to open|Transient op finished")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist and kit
# ------------------------------------------------------------------------------

def spice_number(text):
    """A SPICE value with an optional scale suffix, '5.77u' or '1.5E-15'."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?\w*", text.strip(), re.I)
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match[1]) * scales.get((match[2] or "").lower(), 1.0)


def joined_lines(text):
    return text.replace("\n+", " ").split("\n")


def subckt_lines(text, name):
    lines, inside = [], False
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(line)
    raise BenchError(f"the netlist has no subcircuit {name}")


def mim_sizes(netlist):
    """Drawn width and length in um of CA, CB and CI in the integrator."""
    sizes = {}
    for line in subckt_lines(netlist, "integrator"):
        words = line.split()
        name = words[0].lower()
        if name in ("xca", "xcb", "xci"):
            if "cap_cmim" not in (word.lower() for word in words):
                raise BenchError(f"{words[0]} in the integrator is no cap_cmim")
            values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
            try:
                sizes[name[1:]] = (spice_number(values["w"]) * 1e6, spice_number(values["l"]) * 1e6)
            except KeyError:
                raise BenchError(f"{words[0]} in the integrator has no w or l") from None
    if sorted(sizes) != ["ca", "cb", "ci"]:
        raise BenchError(f"the integrator holds {sorted(sizes)} of CA, CB, CI")
    return sizes


def arithmetic(text):
    """Value of a numeric expression such as '0.9*1.5E-15'."""
    if not re.fullmatch(r"[\d.eE+\-*/() ]+", text):
        raise BenchError(f"not a plain number: {text!r}")
    try:
        return float(eval(text, {"__builtins__": {}}))
    except Exception:
        raise BenchError(f"not a plain number: {text!r}") from None


def mim_constants(header):
    """Capacitance per area (F/um2) and per perimeter (F/um) of cap_cmim at the corner of the header."""
    match = re.search(r"(?im)^\.lib\s+(\S*cornerCAP\.lib)\s+(\w+)", header)
    if not match:
        raise BenchError("the header loads no cornerCAP.lib section")
    path, section = match[1], match[2]
    text = open(path).read()
    body = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl", text)
    if not body:
        raise BenchError(f"{path} has no section {section}")
    area = re.search(r"(?im)^\.param\s+cap_carea\s*=\s*(.+?)\s*$", body[1])
    model_file = re.search(r"(?im)^\.include\s+(\S+)", body[1])
    if not area or not model_file:
        raise BenchError(f"section {section} of {path} sets no cap_carea or includes no model")
    model = open(os.path.join(os.path.dirname(path), model_file[1])).read()
    core = re.search(r"(?im)^\.model\s+cmim_core\s+C\s*\((.*)\)", model)
    if not core or "cjsw" not in core[1].lower():
        raise BenchError("the kit's cmim_core model has no CJSW")
    perimeter = re.search(rf"(?i)CJSW\s*=\s*({NUMBER})", core[1])
    return arithmetic(area[1]), float(perimeter[1])


def mim_capacitance(width, length, area, perimeter):
    return area * width * length + perimeter * 2 * (width + length)


def capacitors(header, netlist):
    area, perimeter = mim_constants(header)
    return {f"c_{name[1]}": mim_capacitance(*size, area, perimeter) for name, size in mim_sizes(netlist).items()}


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def start_ngspice(folder, name, body):
    """Write folder/name/run.sp and start ngspice on it; returns the process and its log."""
    folder = os.path.abspath(folder)
    os.makedirs(os.path.join(folder, name), exist_ok=True)
    deck = os.path.join(folder, name, "run.sp")
    log = os.path.join(folder, name, "run.log")
    with open(deck, "w") as handle:
        handle.write(body)
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=os.path.dirname(deck), stdout=output, stderr=subprocess.STDOUT)
    return process, deck, log


def finish_ngspice(process, deck, log, minutes):
    """Wait for a run and return its log. Any error or a time-out raises."""
    try:
        process.wait(timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"ngspice ran past {minutes} minutes on {deck}") from None
    text = open(log, errors="replace").read()
    error = SPICE_ERROR.search(text)
    if process.returncode != 0 or error:
        line = text[text.rfind("\n", 0, error.start()) + 1:].split("\n")[0].strip() if error else ""
        raise BenchError(f"ngspice failed on {deck}: {line or f'exit code {process.returncode}'}")
    return text


def run_ngspice(folder, name, body, minutes=20):
    return finish_ngspice(*start_ngspice(folder, name, body), minutes)


def measures(text, names):
    """The values that ngspice printed as 'name = value' for each name, all finite."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", text)
        if not found:
            raise BenchError(f"ngspice printed no value for {name}")
        value = float(found[-1])
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
        values[name] = value
    return values


def read_columns(path, columns):
    """Rows of a wrdata file, each with the given number of numbers."""
    rows = []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise BenchError(f"{path}: a line has {len(words)} columns, not {columns}")
        rows.append([float(word) for word in words])
    if len(rows) < 3:
        raise BenchError(f"{path} holds too few rows")
    return rows


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

SUPPLY = """\
vsup   vdd_s 0 pwl(0 0 100n {vdd})
rsup   vdd_s vdd 0.5
ven    en_s 0 pwl(0 0 200n 0 202n {vdd})
ren    en_s en 1k
"""

FORCE_WINDOW = 3e-6
FORCE_START = 1e-6
FORCE_AVERAGE = 0.5e-6


def force_deck(header, netlist):
    """Bias, force source and matrix: each cell forward, then cell 7 reversed."""
    lines = [f"Force current and matrix resistances", header, f".include {netlist}", SUPPLY]
    lines += ["vref   vbref_s 0 {vbref}", "rref   vbref_s vbref 1k", "cref   vbref 0 1p"]
    lines += ["xbias  vdd 0 en ibota ibisrc bias",
              "xisrc  vdd 0 en vbref ibisrc rev fa_s fb_s setf setf rdy isrc",
              "vifa   fa_s fa 0",
              "vifb   fb_s fb 0",
              "xkm    vdd 0 en fa fb rsa rsb rsm st sb sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 kelvin_matrix",
              "xota   vdd 0 en ibota vcm_s vcm_s ota_out ota",
              "vcm    vcm_s 0 {2*vdd/7}",
              "crdy   rdy 0 5f"]
    for cell in CELLS:
        begin = FORCE_START + cell * FORCE_WINDOW
        end = begin + FORCE_WINDOW
        points = ["0 0"] if cell else ["0 {vdd}"]
        if cell:
            points += [f"{begin:.9g} 0", f"{begin + 2e-9:.9g} {{vdd}}"]
        if cell < 7:
            points += [f"{end:.9g} {{vdd}}", f"{end + 2e-9:.9g} 0"]
        lines.append(f"vsel{cell} sel{cell}_s 0 pwl({' '.join(points)})")
        lines.append(f"rsel{cell} sel{cell}_s sel{cell} 1k")
    reverse = FORCE_START + 8 * FORCE_WINDOW
    stop = reverse + FORCE_WINDOW
    lines += [f"vrev   rev_s 0 pwl(0 0 {reverse:.9g} 0 {reverse + 2e-9:.9g} {{vdd}})", "rrev   rev_s rev 1k"]
    lines += [".option method=gear reltol=1e-4", f".tran 1n {stop:.9g} 0 20n", ".control", "set num_threads=1", "set numdgt=10", "run"]
    lines += ["let vref = v(rsa) - v(rsb)", "let vcell = v(st) - v(sb)", "let vmid = v(rsa) - v(rsm)"]
    windows = [(f"f{cell}", FORCE_START + (cell + 1) * FORCE_WINDOW) for cell in CELLS] + [("r7", stop)]
    for label, end in windows:
        span = f"from={end - FORCE_AVERAGE:.9g} to={end - 10e-9:.9g}"
        for quantity, vector in (("ifa", "i(vifa)"), ("ifb", "i(vifb)"), ("vref", "vref"), ("vcell", "vcell"), ("vmid", "vmid")):
            lines.append(f"meas tran {quantity}_{label} avg {vector} {span}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def force_names():
    labels = [f"f{cell}" for cell in CELLS] + ["r7"]
    return [f"{quantity}_{label}" for label in labels for quantity in ("ifa", "ifb", "vref", "vcell", "vmid")]


def force_parameters(values):
    """Force currents, resistances, leakage and preset share from the force run.

    Forward, the current enters FA (ifa > 0) and leaves FB (ifb < 0), and the
    matrix leakage, ifb less ifa, is placed on FT, the worst place, where the
    cell carries it. Reversed, the current enters FB.
    """
    forward_in = values[f"ifa_f{CONVERT_CELL}"]
    forward_out = -values[f"ifb_f{CONVERT_CELL}"]
    reverse_in = values["ifb_r7"]
    if min(forward_in, forward_out, reverse_in) <= 0:
        raise BenchError("the force current does not flow from FA to FB forward and from FB to FA reversed")
    if values[f"vref_f{CONVERT_CELL}"] <= 0 or values["vref_r7"] >= 0:
        raise BenchError("the Rref sense voltage does not turn with the force current")
    params = {"i_fwd": forward_in, "i_rev": reverse_in, "i_leak": forward_out - forward_in,
              "r_ref": values[f"vref_f{CONVERT_CELL}"] / forward_in,
              "preset_share": values[f"vmid_f{CONVERT_CELL}"] / values[f"vref_f{CONVERT_CELL}"]}
    for cell in CELLS:
        current = -values[f"ifb_f{cell}"]
        if current <= 0 or values[f"vcell_f{cell}"] <= 0:
            raise BenchError(f"cell {cell} carries no forward current")
        params[f"r_cell{cell}"] = values[f"vcell_f{cell}"] / current
    return params


OTA_SPAN = 4e-3
OTA_STEP = 2e-6
OTA_SWING = 0.1


def ota_deck(header, netlist):
    """Open-loop DC sweep of the OTA input about VCM, bias from the bias block."""
    lines = ["OTA gain and offset", header, f".include {netlist}",
             "vsup   vdd 0 {vdd}", "ven    en 0 {vdd}",
             "xbias  vdd 0 en ibota ibisrc bias",
             "rsink  vdd ibisrc 100k",
             "vcm    vcm 0 {2*vdd/7}",
             "vdiff  inn vcm 0",
             "xota   vdd 0 en ibota vcm inn out ota",
             ".option reltol=1e-4",
             f".dc vdiff {-OTA_SPAN:g} {OTA_SPAN:g} {OTA_STEP:g}",
             ".control", "set num_threads=1", "set numdgt=10", "run",
             "let vcm_level = v(vcm)[0]", "print vcm_level",
             "wrdata ota_sweep.txt v(out)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(xs, ys, level):
    """First x at which y crosses level, by linear interpolation."""
    for index in range(1, len(xs)):
        low, high = ys[index - 1] - level, ys[index] - level
        if low == 0:
            return xs[index - 1]
        if low * high < 0:
            return xs[index - 1] + (xs[index] - xs[index - 1]) * low / (low - high)
    raise BenchError(f"the sweep never crosses {level:.6g}")


def ota_parameters(rows, vcm):
    """Offset (VX less VCM where OUT is at VCM) and DC gain over VCM +- 0.1 V.

    The sweep raises INN, so OUT must fall through VCM.
    """
    xs = [row[0] for row in rows]
    ys = [row[1] for row in rows]
    if not ys[0] > vcm + OTA_SWING or not ys[-1] < vcm - OTA_SWING:
        raise BenchError("the OTA output does not fall through VCM +- 0.1 V over the sweep")
    offset = crossing(xs, ys, vcm)
    span = crossing(xs, ys, vcm - OTA_SWING) - crossing(xs, ys, vcm + OTA_SWING)
    if span <= 0:
        raise BenchError("the OTA output does not fall monotonically")
    return {"a0": 2 * OTA_SWING / span, "v_ota_offset": offset}


CMP_COARSE = (24e-3, 25)
CMP_FINE = (3e-3, 31)
CMP_PERIOD = 500e-9
CMP_START = 3e-6


def comparator_levels(center, span, steps):
    """Staircase of INP against VCM: up from center - span to center + span, then down."""
    rising = [center - span + 2 * span * step / (steps - 1) for step in range(steps)]
    return rising + rising[::-1]


def comparator_deck(header, netlist, levels):
    """Comparator on the integrator's own VCMC and FIRE, INP stepped about VCM.

    PHASE runs at 2 MHz with no integrating step, so the clock generator
    fires the comparator as in a conversion while no charge moves, and INP
    moves in the middle of phase 2, while FIRE is low. PHASE passes a kit
    buffer, as it does on the chip, because a source edge straight into the
    integrator stopped the run at -40 C with a time step too small.
    """
    points = ["0 0"]
    for step, level in enumerate(levels):
        change = CMP_START + step * CMP_PERIOD - CMP_PERIOD / 4
        points.append(f"{change:.9g} {points[-1].split()[1]}")
        points.append(f"{change + 2e-9:.9g} {level:.9g}")
    stop = CMP_START + len(levels) * CMP_PERIOD
    lines = ["Comparator offset", header, f".include {netlist}", SUPPLY,
             "vlow   low 0 0",
             f"vphase phase_s 0 pulse(0 {{vdd}} {CMP_START - CMP_PERIOD / 2:.9g} 1n 1n {CMP_PERIOD / 2 - 1e-9:.9g} {CMP_PERIOD:.9g})",
             "rphase phase_s phase_a 100",
             "xphbuf phase phase_a vdd 0 sg13g2_buf_1",
             f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             "xint   vdd 0 en phase low low low low low st sb rsa rsb rsm vx vint vcm vcmc fire integrator",
             "rvx    vx vcm 1meg", "rvint  vint vcm 1meg",
             "vst    st_s 0 0.5", "rst    st_s st 10k",
             "vsb    sb_s 0 0.3", "rsb    sb_s sb 10k",
             "vrsa   rsa_s 0 0.7", "rrsa   rsa_s rsa 10k",
             "vrsb   rsb_s 0 0.5", "rrsb   rsb_s rsb 10k",
             "vrsm   rsm_s 0 0.6", "rrsm   rsm_s rsm 10k",
             "einp   inp_e 0 vcm 0 1",
             "vstep  inp_r inp_e pwl(" + " ".join(points) + ")",
             "rinp   inp_r inp 1k",
             "xcmp   vdd 0 fire inp vcmc dout comparator",
             "cdout  dout 0 5f",
             ".option method=gear reltol=1e-4 cshunt=1f",
             f".tran 1n {stop:.9g} 0 10n",
             ".control", "set num_threads=1", "set numdgt=10", "run", "let above = v(inp) - v(vcm)"]
    for step in range(len(levels)):
        lines.append(f"meas tran d{step} find v(dout) at={CMP_START + step * CMP_PERIOD + 200e-9:.9g}")
        lines.append(f"meas tran x{step} find above at={CMP_START + step * CMP_PERIOD + 100e-9:.9g}")
    lines += ["let vdd_level = v(vdd)[length(v(vdd)) - 1]", "print vdd_level", ".endc", ".end", ""]
    return "\n".join(lines)


def comparator_names(count):
    return [f"{kind}{step}" for step in range(count) for kind in ("d", "x")] + ["vdd_level"]


def trip_level(levels, decisions, before):
    """Level of one ramp at which its decisions balance, from the count of the first kind.

    The kickback of each decision moves the next, so near its trip level the
    comparator alternates over a band of a few steps, and the count places
    the level in that band as a ramp converter would. The ramp must start
    and end with opposite decisions, so that a trip outside it fails.
    """
    if decisions[0] != before or decisions[-1] == before:
        raise BenchError("the comparator trips outside the staircase")
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    return levels[0] + step * (decisions.count(before) - 0.5)


def comparator_offset(levels, decisions):
    """Mean of the trip levels of a staircase up and then down, in INP less VCM."""
    half = len(levels) // 2
    rising = trip_level(levels[:half], decisions[:half], 0)
    falling = trip_level(levels[half:], decisions[half:], 1)
    return 0.5 * (rising + falling)


def comparator_parameters(values, count):
    threshold = 0.5 * values["vdd_level"]
    decisions = [int(values[f"d{step}"] > threshold) for step in range(count)]
    levels = [values[f"x{step}"] for step in range(count)]
    return comparator_offset(levels, decisions)


def block_parameters(header, netlist, folder):
    """Every model parameter from the block runs and the netlist."""
    header_text = open(header).read()
    netlist_text = open(netlist).read()
    params = capacitors(header_text, netlist_text)
    header_include = f".include {header}"

    text = run_ngspice(folder, "force", force_deck(header_include, netlist))
    params |= force_parameters(measures(text, force_names()))

    text = run_ngspice(folder, "ota", ota_deck(header_include, netlist))
    vcm = measures(text, ["vcm_level"])["vcm_level"]
    params |= ota_parameters(read_columns(os.path.join(folder, "ota", "ota_sweep.txt"), 2), vcm)

    # A coarse staircase finds the trip, and a fine one about it sets the offset
    center = 0.0
    for name, (span, steps) in (("comparator_coarse", CMP_COARSE), ("comparator_fine", CMP_FINE)):
        levels = comparator_levels(center, span, steps)
        text = run_ngspice(folder, name, comparator_deck(header_include, netlist, levels))
        center = comparator_parameters(measures(text, comparator_names(len(levels))), len(levels))
    params["v_cmp_offset"] = center
    return params


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def write_params(path, params, source):
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    with open(path, "w") as handle:
        for name in PARAM_NAMES:
            handle.write(f"{name} {params[name]:.12e}\n")
    with open(path + ".source", "w") as handle:
        handle.write(f"Generated by scripts/model_bench.py from {source}\n")


def read_params(path):
    params = {}
    for number, line in enumerate(open(path), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in PARAM_NAMES or words[0] in params:
            raise BenchError(f"{path} line {number} is not a 'name value' line of a new parameter")
        params[words[0]] = spice_number(words[1])
    if len(params) != len(PARAM_NAMES):
        raise BenchError(f"{path} lacks {', '.join(name for name in PARAM_NAMES if name not in params)}")
    return params


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def compile_model(folder, testbench, half=None):
    """The model testbench, at the product's 128 cycles a half unless half is given."""
    os.makedirs(folder, exist_ok=True)
    name = os.path.splitext(os.path.basename(testbench))[0]
    vvp = os.path.join(folder, name + (f"_h{half}" if half else "") + ".vvp")
    sources = [os.path.join(ROOT, "rtl", "lofkel_ctrl.sv"), os.path.join(ROOT, "model", "lofkel_model.sv"), testbench]
    defines = ["-P", f"{name}.HALF={half}"] if half else []
    done = subprocess.run(["iverilog", "-g2012", *defines, "-o", vvp, *sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def run_vvp(vvp, arguments, log, minutes=30):
    try:
        done = subprocess.run(["vvp", "-n", vvp, *arguments], capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model ran past {minutes} minutes") from None
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"the model run failed, see {log}")
    return done.stdout


def model_codes(text):
    """Codes of the eight cells from the model testbench: 'cell N code C expected E value V'."""
    codes = {}
    for cell, code, expected in re.findall(rf"(?m)^cell (\d) code (\d+) expected (\d+) value {NUMBER}$", text):
        codes[int(cell)] = (int(code), int(expected))
    if sorted(codes) != list(CELLS):
        raise BenchError("the model testbench did not report all eight cells")
    return codes


def model_values(text):
    """Code plus residue of the eight cells from the same lines."""
    values = {}
    for cell, value in re.findall(rf"(?m)^cell (\d) code \d+ expected \d+ value ({NUMBER})$", text):
        values[int(cell)] = float(value)
    if sorted(values) != list(CELLS):
        raise BenchError("the model testbench did not report all eight values")
    return values


def run_model(params_file, folder, values=False, half=None):
    """Codes and expected codes of the eight cells, or their code plus residue."""
    vvp = compile_model(folder, os.path.join(ROOT, "model", "tb_lofkel_model.sv"), half)
    log = os.path.join(folder, f"model_h{half}.log" if half else "model.log")
    text = run_vvp(vvp, [f"+params={params_file}"], log)
    return model_values(text) if values else model_codes(text)


def worst_error(codes, params):
    """Model code less 256*Rcell/Rref, the largest in size with its sign."""
    errors = [codes[cell] - 256 * params[f"r_cell{cell}"] / params["r_ref"] for cell in CELLS]
    return max(errors, key=abs)


# ------------------------------------------------------------------------------
# Transistor conversion
# ------------------------------------------------------------------------------

def library_cells():
    text = open(os.path.join(ROOT, "signoff", "lofkel.toml")).read()
    match = re.search(r"(?m)^cells\s*=\s*\[([^\]]*)\]", text)
    if not match:
        raise BenchError("signoff/lofkel.toml lists no library cells")
    return re.findall(r'"(\w+)"', match[1])


def flat_deck(path, skipped, seen=()):
    """The deck with the project's own includes read in, less the library cells' files."""
    lines = []
    for line in open(path).read().replace("$ROOT", ROOT).split("\n"):
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        if not match:
            lines.append(line)
            continue
        name = match[1]
        local = os.path.join(ROOT, name)
        if name == "sg13g2_stdcell.spice":
            lines.append(f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
        elif os.path.normpath(local) in skipped:
            continue
        elif os.path.exists(local) and local not in seen:
            lines += flat_deck(local, skipped, (*seen, path))
        else:
            raise BenchError(f"{path} includes {name}, which is not in the project")
    return lines


def without_subckts(lines, names):
    kept, inside = [], None
    for line in lines:
        words = line.split()
        if inside is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            inside = words[1].lower()
        elif inside is not None and words and words[0].lower() == ".ends":
            inside = None
        elif inside is None:
            kept.append(line)
    return kept


def transistor_deck(header, netlist, vvp):
    """benches/offset.sp for cell 7 on the netlist of the run, with its own build of the logic."""
    skipped = {os.path.normpath(os.path.join(ROOT, "cells", f"{cell}.sp")) for cell in library_cells()}
    lines = flat_deck(os.path.join(ROOT, "benches", "offset.sp"), skipped)
    defined = {words[1].lower() for words in (line.split() for line in joined_lines(open(netlist).read()))
               if len(words) > 1 and words[0].lower() == ".subckt"}
    lines = without_subckts(lines, defined)
    body = "\n".join(lines)
    body, count = re.subn(rf'(?m)^(\.model\s.*sim_args=\[")[^"]*ctrl_h{CONVERT_HALF}\.vvp("\])', rf"\g<1>{vvp}\g<2>", body)
    if count != 1:
        raise BenchError(f"benches/offset.sp loads no ctrl_h{CONVERT_HALF}.vvp")
    body = re.sub(r"(?m)^\.param cell=\S+", f".param cell={CONVERT_CELL}", body)
    body = re.sub(r"(?mi)^\.end\s*$", "", body)
    title, rest = body.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}\n.end\n"


def transistor_value_of(path):
    """Code plus residue at 256 cycles from the result file of the short conversion."""
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import code_residue

    try:
        values = code_residue.read_values(path)
    except code_residue.MeasurementError as error:
        raise BenchError(f"the transistor conversion: {error}") from None
    if values["half"] != CONVERT_HALF:
        raise BenchError(f"the transistor conversion ran {values['half']:g} cycles a half, not {CONVERT_HALF}")
    return code_residue.scaled(values)


def start_transistor(header, netlist, folder):
    """Start the short conversion of cell 7; returns the process and a function that waits for its value."""
    os.makedirs(os.path.join(folder, "convert"), exist_ok=True)
    vvp = os.path.join(folder, "convert", f"ctrl_h{CONVERT_HALF}.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-P", f"lofkel_ctrl_cosim.HALF={CONVERT_HALF}", "-o", vvp,
                           os.path.join(ROOT, "rtl", "lofkel_ctrl.sv"), os.path.join(ROOT, "rtl", "lofkel_ctrl_cosim.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on the logic: {done.stderr.strip()}")
    process, deck, log = start_ngspice(folder, "convert",
                                       transistor_deck(header, netlist, f"./ctrl_h{CONVERT_HALF}.vvp"))

    def value():
        finish_ngspice(process, deck, log, TRANSISTOR_MINUTES)
        return transistor_value_of(os.path.join(os.path.dirname(deck), "conversion.txt"))

    return process, value


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def temperature_header(header, temperature):
    text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temperature}", open(header).read())
    if count != 1:
        raise BenchError(f"{header} sets no single .temp")
    return text


def temperature_point(header, netlist, folder, temperature):
    folder = os.path.join(folder, f"temp_{temperature}")
    os.makedirs(folder, exist_ok=True)
    local = os.path.join(folder, "header.spice")
    with open(local, "w") as handle:
        handle.write(temperature_header(header, temperature))
    params = block_parameters(local, netlist, folder)
    write_params(os.path.join(folder, "model.params"), params, f"block runs at {temperature} C")
    return temperature, run_model(os.path.join(folder, "model.params"), os.path.join(folder, "model"), values=True)


def temperature_record(header, netlist, folder, output, jobs):
    started = time.time()
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = dict(pool.map(lambda temp: temperature_point(header, netlist, folder, temp), TEMPERATURES))
    with open(output, "w") as handle:
        handle.write("# Generated by scripts/model_bench.py temperature: model code plus residue of every\n"
                     "# cell at 256 cycles, with the model's parameters from block runs at typical process\n"
                     "# and 1.2 V at each temperature\n"
                     f"# (header and netlist of {os.path.relpath(os.path.dirname(header), ROOT)}).\n#\n")
        handle.write(f"# {'temp_c':>4} {'cell':>4} {'code':>10}\n")
        for temperature in TEMPERATURES:
            for cell in CELLS:
                handle.write(f"{temperature:>6} {cell:>4} {results[temperature][cell]:>10.4f}\n")
    print(f"temperature record written to {output} in {time.time() - started:.0f} s")


def sweep_summary(rows):
    """Worst error against 256*ratio and the missing codes of a ratio sweep of (ratio, code) rows."""
    errors = [code - 256 * ratio for ratio, code in rows]
    seen = {code for _, code in rows}
    low, high = min(seen), max(seen)
    missing = [code for code in range(low, high + 1) if code not in seen]
    return min(errors), max(errors), low, high, missing


def sweep_record(header, netlist, folder, output, points):
    started = time.time()
    params = block_parameters(header, netlist, os.path.join(folder, "blocks"))
    params_file = os.path.join(folder, "model.params")
    write_params(params_file, params, f"block runs with {header}")
    vvp = compile_model(os.path.join(folder, "model"), os.path.join(ROOT, "model", "tb_model_sweep.sv"))
    low, high = 0.1, 0.9
    text = run_vvp(vvp, [f"+params={params_file}", f"+low={low}", f"+high={high}", f"+points={points}"],
                   os.path.join(folder, "model", "sweep.log"), minutes=120)
    rows = [(float(ratio), int(code)) for ratio, code in re.findall(rf"(?m)^ratio ({NUMBER}) code (\d+)$", text)]
    if len(rows) != points:
        raise BenchError(f"the sweep gave {len(rows)} codes, not {points}")
    error_min, error_max, code_low, code_high, missing = sweep_summary(rows)
    with open(output, "w") as handle:
        handle.write("# Generated by scripts/model_bench.py sweep: model codes over a fine sweep of Rcell/Rref\n"
                     f"# with the parameters of block runs ({os.path.relpath(header, ROOT)}).\n\n")
        handle.write(f"{'quantity':<24} {'value':>12}\n")
        handle.write(f"{'ratios':<24} {points:>12}\n")
        handle.write(f"{'ratio range':<24} {f'{low:g} to {high:g}':>12}\n")
        handle.write(f"{'codes':<24} {f'{code_low} to {code_high}':>12}\n")
        handle.write(f"{'least error (LSB)':<24} {error_min:>12.3f}\n")
        handle.write(f"{'largest error (LSB)':<24} {error_max:>12.3f}\n")
        handle.write(f"{'missing codes':<24} {len(missing):>12}\n")
        if missing:
            handle.write(f"{'missing':<24} {' '.join(map(str, missing)):>12}\n")
    sweep_plot(rows, os.path.splitext(output)[0] + ".png")
    print(f"sweep written to {output} in {time.time() - started:.0f} s")


def sweep_plot(rows, path):
    """Code error against the ratio, with the cells' range marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ratios = [ratio for ratio, _ in rows]
    errors = [code - 256 * ratio for ratio, code in rows]
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    axes.plot(ratios, errors, ",", color="tab:blue")
    axes.axhline(0.5, color="grey", linewidth=0.6)
    axes.axhline(-0.5, color="grey", linewidth=0.6)
    axes.set_xlabel("Rcell/Rref")
    axes.set_ylabel("code - 256 Rcell/Rref (LSB)")
    axes.set_title("Model code error, block parameters at typical", fontsize=10)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def signoff_cells():
    """Block runs and the model's eight codes, with no transistor conversion."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    params = block_parameters(header, netlist, folder)
    params_file = os.path.join(folder, "model.params")
    write_params(params_file, params, f"block runs at corner {os.environ.get('SIGNOFF_CORNER', '')}")
    codes = {cell: code for cell, (code, _) in run_model(params_file, os.path.join(folder, "model")).items()}
    error = worst_error(codes, params)
    for cell in CELLS:
        print(f"code_cell{cell} = {codes[cell]}")
    print(f"worst_error_lsb = {error:.3f}")


def signoff_run():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    process, transistor = start_transistor(header, netlist, folder)
    try:
        params = block_parameters(header, netlist, folder)
        params_file = os.path.join(folder, "model.params")
        write_params(params_file, params, f"block runs at corner {os.environ.get('SIGNOFF_CORNER', '')}")
        codes = {cell: code for cell, (code, _) in run_model(params_file, os.path.join(folder, "model")).items()}
        error = worst_error(codes, params)
        model_value = run_model(params_file, os.path.join(folder, "model"), values=True,
                                half=CONVERT_HALF)[CONVERT_CELL]
        transistor_value = transistor()
    finally:
        if process.poll() is None:
            process.kill()
            process.wait()
    print(f"model_value = {model_value:.4f}")
    print(f"transistor_value = {transistor_value:.4f}")
    print(f"diff_lsb = {model_value - transistor_value:.4f}")
    for cell in CELLS:
        print(f"code_cell{cell} = {codes[cell]}")
    print(f"worst_error_lsb = {error:.3f}")


def hand_environment(folder):
    """ngspice start-up for a run by hand: the kit's own file, one thread."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    place = os.path.join(folder, "spice")
    os.makedirs(place, exist_ok=True)
    with open(os.path.join(place, ".spiceinit"), "w") as handle:
        handle.write(open(kit).read() + "\nset num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = place
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record", nargs="?", choices=["cells", "sweep", "temperature"])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--out")
    parser.add_argument("--output")
    parser.add_argument("--points", type=int, default=3277)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        if arguments.record in (None, "cells"):
            if "SIGNOFF_DIR" not in os.environ:
                raise BenchError("the bench and its cells record run under signoff only")
            if arguments.record is None:
                signoff_run()
            else:
                signoff_cells()
            return 0
        if not (arguments.header and arguments.netlist and arguments.out):
            raise BenchError("a record needs --header, --netlist and --out")
        for path in (arguments.header, arguments.netlist):
            if not os.path.exists(path):
                raise BenchError(f"{path} does not exist")
        header, netlist = os.path.abspath(arguments.header), os.path.abspath(arguments.netlist)
        out = os.path.abspath(arguments.out)
        os.makedirs(out, exist_ok=True)
        hand_environment(out)
        if arguments.record == "sweep":
            sweep_record(header, netlist, out, arguments.output or os.path.join(ROOT, "doc", "model_sweep.txt"),
                         arguments.points)
        else:
            temperature_record(header, netlist, out,
                               arguments.output or os.path.join(ROOT, "doc", "model_codes_temp.txt"), arguments.jobs)
        return 0
    except (BenchError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
