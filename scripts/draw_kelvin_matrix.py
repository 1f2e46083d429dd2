# ==============================================================================
# draw_kelvin_matrix.py     Kelvin matrix layout on the kit's PCells
# ==============================================================================
"""Draw kelvin_matrix as GDS, in KLayout with the kit's PCell library.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \\
        -r scripts/draw_kelvin_matrix.py -rd out=build/layout/kelvin_matrix.gds \\
        [-rd png=doc/kelvin_matrix_layout.png]

Sizes come from scripts/gen_kelvin_matrix.py, which writes the schematic
that LVS compares against.
"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_kelvin_matrix as netlist  # noqa: E402

# ------------------------------------------------------------------------------
# Layers (kit layer table)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),    "GatPoly":     (5, 0),    "Cont":        (6, 0),
    "pSD":         (14, 0),   "NWell":       (31, 0),
    "Metal1":      (8, 0),    "Via1":        (19, 0),   "Metal2":      (10, 0),
    "Via2":        (29, 0),   "Metal3":      (30, 0),   "Via3":        (49, 0),
    "Metal4":      (50, 0),   "Via4":        (66, 0),   "Metal5":      (67, 0),
    "TopVia1":     (125, 0),  "TopMetal1":   (126, 0),
    "Metal2.text": (10, 25),  "Metal3.text": (30, 25),
}

GRID = 0.005

# ------------------------------------------------------------------------------
# Floor plan (um)
# ------------------------------------------------------------------------------
# Columns from the left: the two MIM capacitors, Rref, cells 0 to 7. Each
# column has its string in a ring, its transistors in one row below and its
# own tracks in the channel under the row. The VMID divider runs along the
# bottom edge.

SLOT0_Y     = 4.6      # lowest channel track
SLOT_PITCH  = 0.55
SLOTS       = 19
ROW_Y       = 16.0     # bottom edge of every transistor's active area
RING_Y      = 21.0     # outer bottom edge of the substrate rings
RING_WIDTH  = 0.5
RING_GAP    = 1.4      # ring to resistor body
UNIT_SPACE  = 1.0      # resistor body to body
COLUMN_GAP  = 1.5
MIM_COLUMN  = 24.0
DEVICE_GAP  = 0.55     # gate contact to the next active area
STUB_CLEAR  = 0.55     # least pitch of two vertical Metal2 lines

# Track slots from the bottom. Lines that come up from below (SEL to the
# edge, the divider) end on the lowest slots, so that no stub from the row
# shares their span. VDD lies between the force pair and the sense pair, and
# slot 8 stays empty, to keep force steps off the sense lines.
GLOBAL_SLOTS   = {"vmid": 0, "VSS": 1, "ft": 3, "FB": 4, "VDD": 5, "ST": 6, "SB": 7}
LOW_LOCAL_SLOT = 2
LOCAL_SLOTS    = list(range(9, SLOTS))
PORT_TRACKS    = ["VDD", "VSS", "FB", "ST", "SB", "FA", "RSA", "RSB", "RSM", "EN"]


def snap(value):
    return round(value / GRID) * GRID


def slot_y(slot):
    return SLOT0_Y + slot * SLOT_PITCH


# ==============================================================================
# Drawing
# ==============================================================================

class Canvas:

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(pya.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def vline(self, layer, x, y0, y1, width=0.2):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def hline(self, layer, y, x0, x1, width=0.2):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(pya.DText(text, snap(x), snap(y)))

    def place(self, name, params, x, y, rotation=0):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"PCell {name} not found; KLAYOUT_PATH must hold the kit's klayout folder")
        trans = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), trans))
        return variant

    def boxes(self, variant, layer):
        return sorted((shape.dbbox() for shape in variant.shapes(self.index[layer]).each()),
                      key=lambda box: box.bottom)

    def via1(self, x, y):
        self.square("Via1", x, y, 0.19)
        self.rect("Metal1", x - 0.125, y - 0.155, x + 0.125, y + 0.155)
        self.rect("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def via2(self, x, y):
        self.square("Via2", x, y, 0.19)
        self.rect("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.rect("Metal3", x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def stack(self, x, y, top):
        """Vias from Metal2 up to Metal5, and on to TopMetal1 if top says so."""
        self.square("Metal2", x, y, 0.4)
        for via, metal in (("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
            self.square(via, x, y, 0.19)
            self.square(metal, x, y, 0.4)
        self.square("Metal5", x, y, 1.0)
        if top == "TopMetal1":
            self.square("TopVia1", x, y, 0.42)


class Channel:
    """Metal2 stubs onto Metal3 tracks, one track per net and slot."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.slots = dict(GLOBAL_SLOTS)
        self.taps = {}

    def stub(self, net, x, y_top):
        """From a Via1 at (x, y_top) down to the track of net."""
        y = slot_y(self.slots[net])
        self.canvas.vline("Metal2", x, y - 0.145, y_top + 0.145)
        self.canvas.via2(x, y)
        self.taps.setdefault((net, self.slots[net]), []).append(x)

    def rise(self, net, x, y_bottom):
        """From a Via1 at (x, y_bottom) up to the track of net."""
        y = slot_y(self.slots[net])
        self.canvas.vline("Metal2", x, y_bottom - 0.145, y + 0.145)
        self.canvas.via2(x, y)
        self.taps.setdefault((net, self.slots[net]), []).append(x)

    def draw(self, right):
        for (net, slot), xs in self.taps.items():
            x0, x1 = min(xs) - 0.2, max(xs) + 0.2
            if net in GLOBAL_SLOTS:
                x0, x1 = 0.0, right
            if net in PORT_TRACKS:
                x0 = 0.0
                self.canvas.label("Metal3.text", net, 0.3, slot_y(slot))
            self.canvas.hline("Metal3", slot_y(slot), x0, x1)


# ==============================================================================
# Transistors and ties
# ==============================================================================
# Every device sits with its active area on ROW_Y and takes each terminal
# down to the channel on a stub of its own. A two-finger device has its drain
# on the inner strip and its source on both outer strips.

def stub_offsets(entry):
    """x of each stub from the device's origin, with its terminal."""
    if entry[0] in ("ntap", "ptap"):
        return [("tie", 0.25)]
    kind, width, length, fingers, nets = entry
    pitch = length + 0.38
    strips = [("drain" if strip == 1 else "source", 0.15 + strip * pitch)
              for strip in range(fingers + 1)]
    return strips + [("gate", fingers * pitch + 0.8)]


def mos(canvas, entry, x):
    kind, width, length, fingers, (drain, gate, source) = entry
    nets = {"drain": drain, "gate": gate, "source": source}
    pitch = length + 0.38
    canvas.place("nmos" if kind == "n" else "pmos",
                 {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}, x, ROW_Y)

    stubs = []
    for role, offset in stub_offsets(entry):
        if role != "gate":
            canvas.via1(x + offset, ROW_Y + 0.155)
            stubs.append((nets[role], x + offset, ROW_Y + 0.155))

    # Gate fingers joined below the active area, contact at the right
    x_gate = x + stub_offsets(entry)[-1][1]
    for finger in range(fingers):
        x_poly = x + 0.34 + finger * pitch
        canvas.rect("GatPoly", x_poly, ROW_Y - 0.55, x_poly + length, ROW_Y - 0.15)
    canvas.rect("GatPoly", x + 0.34, ROW_Y - 0.55, x_gate + 0.15, ROW_Y - 0.25)
    canvas.square("Cont", x_gate, ROW_Y - 0.4, 0.16)
    canvas.rect("Metal1", x_gate - 0.15, ROW_Y - 1.05, x_gate + 0.15, ROW_Y - 0.27)
    canvas.via1(x_gate, ROW_Y - 0.85)
    stubs.append((gate, x_gate, ROW_Y - 0.85))
    return stubs, x_gate + 0.15 - x, width / fingers


def tap(canvas, kind, x, height=1.5):
    """ntap to VDD inside the well, or ptap to VSS in the substrate."""
    canvas.rect("Activ", x, ROW_Y, x + 0.5, ROW_Y + height)
    canvas.rect("Metal1", x, ROW_Y, x + 0.5, ROW_Y + height)
    if kind == "ptap":
        canvas.rect("pSD", x - 0.18, ROW_Y - 0.18, x + 0.68, ROW_Y + height + 0.18)
    y = ROW_Y + 0.25
    while y < ROW_Y + height - 0.18:
        canvas.square("Cont", x + 0.25, y, 0.16)
        y += 0.4
    canvas.via1(x + 0.25, ROW_Y + 0.155)
    net = "VDD" if kind == "ntap" else "VSS"
    return [(net, x + 0.25, ROW_Y + 0.155)], 0.5, height


def device_row(canvas, channel, x, devices, reserved):
    """NMOS and the ptap left to right, then PMOS and the ntap in one N-well.

    A device moves right until none of its stubs comes near a reserved x,
    where a wire from the ring above passes. Returns the right edge.
    """
    well = None
    for entry in devices:
        if entry[0] == "p" and well is None:
            x += 1.3
            well = [x - 0.45, 0.0]
        while any(abs(x + offset - spot) < STUB_CLEAR
                  for _, offset in stub_offsets(entry) for spot in reserved):
            x += 0.1
        if entry[0] in ("ntap", "ptap"):
            stubs, extent, height = tap(canvas, entry[0], x)
        else:
            stubs, extent, height = mos(canvas, entry, x)
        for net, stub_x, stub_y in stubs:
            channel.stub(net, stub_x, stub_y)
        if well is not None:
            well[1] = max(well[1], height)
        x += extent + DEVICE_GAP
    right = x - DEVICE_GAP
    canvas.rect("NWell", well[0], ROW_Y - 0.45, right + 0.35, ROW_Y + well[1] + 0.45)
    return right + DEVICE_GAP


def cell_devices(address):
    on, off, sel = f"on{address}", f"off{address}", f"SEL{address}"
    top_force, top_sense = f"ct_force{address}", f"ct_sense{address}"
    bottom_force, bottom_sense = f"cb_force{address}", f"cb_sense{address}"
    return [
        # kind  W    L     ng  (drain, gate, source)
        ("n",   6,   0.5,  2,  ("ft", on, top_force)),
        ("n",   3,   0.5,  2,  ("ST", on, top_sense)),
        ("n",   6,   0.5,  2,  ("FB", on, bottom_force)),
        ("n",   3,   0.5,  2,  ("SB", on, bottom_sense)),
        ("n",   1,   0.5,  1,  (top_force, off, "vmid")),
        ("n",   1,   0.13, 1,  (off, sel, "VSS")),
        ("n",   2,   0.13, 1,  (on, off, "VSS")),
        ("ptap",),
        ("p",   6,   0.5,  2,  ("FB", off, bottom_force)),
        ("p",   3,   0.5,  2,  ("SB", off, bottom_sense)),
        ("p",   1,   0.5,  1,  (top_force, on, "vmid")),
        ("p",   2,   0.13, 1,  (off, sel, "VDD")),
        ("p",   4,   0.13, 1,  (on, off, "VDD")),
        ("ntap",),
    ]


REFERENCE_DEVICES = [
    # kind  W    L     ng  (drain, gate, source)
    ("n",   3,   0.5,  2,  ("RSA", "enbuf", "fa_sense")),
    ("n",   3,   0.5,  2,  ("RSB", "enbuf", "ft_sense")),
    ("n",   3,   0.5,  2,  ("RSM", "enbuf", "mid_sense")),
    ("n",   0.5, 0.13, 1,  ("enb", "EN", "VSS")),
    ("n",   0.5, 0.13, 1,  ("enbuf", "enb", "VSS")),
    ("ptap",),
    ("p",   3,   0.5,  2,  ("RSA", "enb", "fa_sense")),
    ("p",   3,   0.5,  2,  ("RSM", "enb", "mid_sense")),
    ("p",   1,   0.13, 1,  ("enb", "EN", "VDD")),
    ("p",   1,   0.13, 1,  ("enbuf", "enb", "VDD")),
    ("p",   2,   0.13, 1,  ("vtop", "enb", "VDD")),
    ("ntap",),
]


# ==============================================================================
# Resistor strings
# ==============================================================================

def ring(canvas, x0, y0, x1, y1):
    """P+ substrate ring with one row of contacts, outer edges given."""
    w = RING_WIDTH
    for side in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                 (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
        canvas.rect("Activ", *side)
        canvas.rect("Metal1", *side)
        canvas.rect("pSD", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
    for y in (y0 + w / 2, y1 - w / 2):
        x = x0 + 0.5
        while x < x1 - 0.4:
            canvas.square("Cont", x, y, 0.16)
            x += 0.5
    for x in (x0 + w / 2, x1 - w / 2):
        y = y0 + 1.0
        while y < y1 - 0.9:
            canvas.square("Cont", x, y, 0.16)
            y += 0.5


def resistor_string(canvas, x0, kind, width, units, length, mid_tap):
    """Units side by side, a dummy at each end, inside a ring.

    The string snakes from unit 1 to unit N. Its first terminal is at the
    bottom of unit 1 for even N and at its top for odd N; its last terminal
    is at the bottom of unit N. Returns the Via1 of each wire that leaves
    the ring downwards, by name, and the ring's right edge.
    """
    pitch = width + UNIT_SPACE
    body_y = RING_Y + RING_WIDTH + RING_GAP
    first_x = x0 + RING_WIDTH + RING_GAP
    count = units + 2
    top = body_y + length + RING_GAP + RING_WIDTH
    right = first_x + count * pitch - UNIT_SPACE + RING_GAP + RING_WIDTH
    ring(canvas, x0, RING_Y, right, top)

    xs = [first_x + index * pitch for index in range(count)]
    for x in xs:
        variant = canvas.place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0},
                               x, body_y)
    bottom_strip, top_strip = canvas.boxes(variant, "Metal1")

    def strip(index, end):
        box = bottom_strip if end == "bottom" else top_strip
        return (xs[index] + box.left, body_y + box.bottom,
                xs[index] + box.right, body_y + box.top)

    def centre(index):
        return xs[index] + width / 2

    # Dummies tied to the ring at both ends
    for index in (0, count - 1):
        canvas.rect("Metal1", centre(index) - 0.15, RING_Y + 0.2,
                    centre(index) + 0.15, strip(index, "bottom")[3])
        canvas.rect("Metal1", centre(index) - 0.15, strip(index, "top")[1],
                    centre(index) + 0.15, top - 0.2)

    # Series links
    for unit in range(1, units):
        odd_link = unit % 2 == 1
        end = ("top" if odd_link else "bottom") if units % 2 == 0 else \
              ("bottom" if odd_link else "top")
        left, right_unit = strip(unit, end), strip(unit + 1, end)
        canvas.rect("Metal1", left[2] - 0.1, left[1], right_unit[0] + 0.1, left[3])

    # Kelvin terminals. The sense via sits on the contact strip itself; the
    # force via sits on a Metal1 tab into the gap beside the unit. The force
    # current thus never flows through the sense wire or its via.
    wires = {}
    gap_left = xs[1] - UNIT_SPACE / 2
    gap_right = xs[units] + width + UNIT_SPACE / 2

    sx0, sy0, sx1, sy1 = strip(1, "bottom" if units % 2 == 0 else "top")
    canvas.rect("Metal1", gap_left - 0.15, sy0, sx0 + 0.1, sy1)
    canvas.via1(centre(1), (sy0 + sy1) / 2)
    if units % 2 == 0:
        canvas.rect("Metal1", gap_left - 0.15, sy0 - 0.6, gap_left + 0.15, sy1)
        canvas.via1(gap_left, sy0 - 0.4)
        wires["first_force"] = (gap_left, sy0 - 0.4)
        wires["first_sense"] = (centre(1), (sy0 + sy1) / 2)
    else:
        # Top terminal: force down the gap, sense across to the left dummy
        canvas.rect("Metal1", gap_left - 0.15, sy0 - 0.7, gap_left + 0.15, sy1)
        canvas.via1(gap_left, sy0 - 0.5)
        wires["first_force"] = (gap_left, sy0 - 0.5)
        canvas.hline("Metal2", (sy0 + sy1) / 2, centre(0) - 0.1, centre(1) + 0.1, width=0.29)
        wires["first_sense"] = (centre(0), (sy0 + sy1) / 2)

    sx0, sy0, sx1, sy1 = strip(units, "bottom")
    canvas.rect("Metal1", sx1 - 0.1, sy0, gap_right + 0.15, sy1)
    canvas.rect("Metal1", gap_right - 0.15, sy0 - 0.6, gap_right + 0.15, sy1)
    canvas.via1(gap_right, sy0 - 0.4)
    canvas.via1(centre(units), (sy0 + sy1) / 2)
    wires["last_force"] = (gap_right, sy0 - 0.4)
    wires["last_sense"] = (centre(units), (sy0 + sy1) / 2)

    if mid_tap:
        sx0, sy0, sx1, sy1 = strip(units // 2, "bottom")
        canvas.via1(centre(units // 2), (sy0 + sy1) / 2)
        wires["mid_sense"] = (centre(units // 2), (sy0 + sy1) / 2)

    canvas.via1(x0 + RING_WIDTH / 2, RING_Y + RING_WIDTH / 2)
    wires["ring"] = (x0 + RING_WIDTH / 2, RING_Y + RING_WIDTH / 2)
    return wires, right


def column(canvas, channel, x0, cell, devices, wire_nets, local_nets):
    """One string with its ring, its transistor row and its local tracks."""
    kind, width, units, nominal = cell
    for net, slot in zip(local_nets, LOCAL_SLOTS):
        channel.slots[net] = slot
    wires, ring_right = resistor_string(canvas, x0, kind, width, units,
                                        drawn_length(*cell), "mid_sense" in wire_nets)
    for name, (x, y) in wires.items():
        channel.stub(wire_nets[name], x, y)
    row_right = device_row(canvas, channel, x0 + 0.6, devices,
                           [x for x, _ in wires.values()])
    return max(row_right, ring_right)


def drawn_length(kind, width, units, nominal):
    """The schematic's unit length, on the 5 nm grid."""
    return snap(float(f"{netlist.unit_length(kind, width, units, nominal):.4g}"))


# ==============================================================================
# Capacitors and the VMID divider
# ==============================================================================

def mim(canvas, channel, size, x, y, top_net, top_x, bottom_x):
    """cap_cmim with both plates taken down to the channel."""
    variant = canvas.place("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y)
    plate = canvas.boxes(variant, "TopMetal1")[0]
    if top_x - 0.85 < x + plate.left:
        raise ValueError(f"top plate strip at {top_x} leaves the plate, whose inset grows with size")

    # Top plate down to an island below the bottom plate
    island_y = y - 1.9
    canvas.rect("TopMetal1", top_x - 0.85, island_y - 0.85, top_x + 0.85, y + 1.0)
    canvas.stack(top_x, island_y, "TopMetal1")
    channel.stub(top_net, top_x, island_y)

    # Bottom plate from a tab to VSS
    canvas.rect("Metal5", bottom_x - 0.5, island_y - 0.5, bottom_x + 0.5, y - 0.3)
    canvas.stack(bottom_x, island_y, "Metal5")
    channel.stub("VSS", bottom_x, island_y)


def divider(canvas, channel, sel_lines):
    """Both rhigh of 200 um along the bottom, joined at their right ends."""
    length = 200.0
    x_body = 2.4
    ends = {}
    for net, y in (("vtop", 3.4), ("VSS", 1.6)):
        variant = canvas.place("rhigh", {"w": "0.5u", "l": f"{length:g}u", "b": 0},
                               x_body + length, y - 0.25, rotation=90)
        bottom, top = canvas.boxes(variant, "Metal1")
        # Turned by 90 degrees: the PCell's top end is at the left
        x_right = x_body + length
        ends[net] = ((x_right - top.top, y - 0.25 + top.left, x_right - top.bottom, y - 0.25 + top.right),
                     (x_right - bottom.top, y - 0.25 + bottom.left,
                      x_right - bottom.bottom, y - 0.25 + bottom.right))

    # Left ends, each to its own track
    for net, x_via in (("vtop", 0.6), ("VSS", 1.35)):
        x0, y0, x1, y1 = ends[net][0]
        canvas.rect("Metal1", x_via - 0.15, y0, x1, y1)
        canvas.via1(x_via, (y0 + y1) / 2)
        channel.rise(net, x_via, (y0 + y1) / 2)

    # Right ends joined, then up to VMID clear of the SEL lines
    ax0, ay0, ax1, ay1 = ends["vtop"][1]
    by0 = ends["VSS"][1][1]
    x_join = (ax0 + ax1) / 2
    while any(abs(x_join - x) < STUB_CLEAR for x in sel_lines):
        x_join += 0.1
    canvas.rect("Metal1", ax0, by0, ax1, ay1)
    canvas.rect("Metal1", ax0, ay0, x_join + 0.15, ay1)
    canvas.via1(x_join, (ay0 + ay1) / 2)
    channel.rise("vmid", x_join, (ay0 + ay1) / 2)


# ==============================================================================
# Block
# ==============================================================================

def draw():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("kelvin_matrix")
    canvas = Canvas(layout, top)
    channel = Channel(canvas)

    # Capacitors
    channel.slots["FA"] = LOCAL_SLOTS[0]
    mim(canvas, channel, 20.0, 2.0, 19.2, "vmid", 3.4, 20.6)
    fa_side = float(f"{(netlist.FA_BALANCE_FF / 1.5) ** 0.5:.3g}")
    mim(canvas, channel, fa_side, 2.0, 43.5, "FA", 6.0, 9.0)

    # Reference
    channel.slots["vtop"] = LOW_LOCAL_SLOT
    right = column(canvas, channel, MIM_COLUMN, netlist.REFERENCE, REFERENCE_DEVICES,
                   {"first_force": "FA", "first_sense": "fa_sense", "last_force": "ft",
                    "last_sense": "ft_sense", "mid_sense": "mid_sense", "ring": "VSS"},
                   ["FA", "fa_sense", "ft_sense", "mid_sense", "RSA", "RSB", "RSM",
                    "enb", "enbuf", "EN"])
    x = right + COLUMN_GAP

    # Cells
    sel_lines = []
    for address, cell in enumerate(netlist.CELLS):
        local_nets = [f"{name}{address}" for name in
                      ("ct_force", "ct_sense", "cb_force", "cb_sense", "on", "off")]
        channel.slots[f"SEL{address}"] = LOW_LOCAL_SLOT
        right = column(canvas, channel, x, cell, cell_devices(address),
                       {"first_force": f"ct_force{address}",
                        "first_sense": f"ct_sense{address}",
                        "last_force": f"cb_force{address}",
                        "last_sense": f"cb_sense{address}", "ring": "VSS"},
                       local_nets)

        # SEL from the first inverter's NMOS gate on down to the bottom edge
        sel_x = min(x_tap for (net, _), xs in channel.taps.items() if net == f"SEL{address}"
                    for x_tap in xs)
        canvas.vline("Metal2", sel_x, 0.0, slot_y(LOW_LOCAL_SLOT))
        canvas.label("Metal2.text", f"SEL{address}", sel_x, 0.3)
        sel_lines.append(sel_x)
        x = right + COLUMN_GAP

    divider(canvas, channel, sel_lines)
    channel.draw(x)
    return layout, top


def picture(gds, path):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    width = 1800
    view.save_image(path, width, round(width * box.height() / box.width()))


def main():
    target = globals().get("out", "build/layout/kelvin_matrix.gds")
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout, top = draw()
    layout.write(target)
    box = top.dbbox()
    print(f"kelvin_matrix: {box.width():.2f} x {box.height():.2f} um, written to {target}")
    image = globals().get("png")
    if image:
        picture(target, image)
        print(f"picture: {image}")


main()
