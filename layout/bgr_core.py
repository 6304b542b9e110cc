import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT_PYTHON = os.path.join(KIT, "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

COUNTS = os.path.join(ROOT, "cells", "bgr_core.counts")
OUTPUT = os.path.join(ROOT, "build", "gds", "bgr_core.gds")
HBT_GDS = os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
EXTRACT_TECH = os.path.join(KIT, "libs.tech", "magic", "ihp-sg13g2-extract.tech")

KEYS = ["unit_w", "unit_l", "r1a", "r1b", "r2", "r3a", "r3b", "cluster", "pair_w", "pair_l", "pair_fingers"]
INTEGERS = ["r1a", "r1b", "r2", "r3a", "r3b", "cluster", "pair_fingers"]
RESISTORS = ["r1a", "r1b", "r2", "r3a", "r3b"]
SIDES = ["r1a", "r1b", "r3a", "r3b"]   # mirrored about the centre column; R2 stands in it
# nets at the left and the right end of each chain (R2: top, bottom)
ENDS = {"r1a": ("VA", "VBG"), "r1b": ("VB", "VBG"), "r2": ("VB", "VC"), "r3a": ("VA", "VSSA"), "r3b": ("VB", "VSSA")}

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5"]
CUTS = ["V1", "V2", "V3", "V4"]

# VIA RULES (V1.a, V1.b, V1.c and their Vn kin, with margin)
VIA = 0.19
VIA_SPACE = 0.31   # V1.b1 and kin: arrays over 3 x 3
VIA_ENCLOSURE = 0.06
SPACE = 0.3  # between unrelated metal: above every wide-line rule below 10 um
WIDE_SPACE = 0.6  # beside metal 10 um wide or more (M1.f, Mn.f)

# RESISTOR STRING WIRING
# Every joint between two units is one Metal1 landing, 4 x 5 Via1 cuts, Metal2 and the
# same landing back down, so each branch carries the same wiring per unit.
LANDING = 2.4      # landing height: five rows of cuts on the unit's 1.96 um of Metal1
LANE_PITCH = 2.7   # Metal2 lanes over a unit's body
GAP = 5.2          # between the contact bars of facing rows: two landings and their space
EDGE = 1.0         # beyond the outer contact bars of the array
PLATE_GAP = 1.0    # between a unit's two Metal1 plates, at its middle


def read_counts(path):
    counts = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            fields = line.split()
            if len(fields) != 2:
                raise SystemExit(f"{path}:{number}: 'name value' expected: {line}")
            name, value = fields
            if name not in KEYS:
                raise SystemExit(f"{path}:{number}: unknown count {name}")
            if name in counts:
                raise SystemExit(f"{path}:{number}: {name} given twice")
            counts[name] = int(value) if name in INTEGERS else float(value)
            if counts[name] <= 0:
                raise SystemExit(f"{path}:{number}: {name} must be positive")
    missing = [name for name in KEYS if name not in counts]
    if missing:
        raise SystemExit(f"{path}: missing {' '.join(missing)}")
    return counts


def read_sheet_resistance(path, variant="(hrhc),(hrlc)"):
    # Magic's extraction rules: milliohm per square and per cut, high-end corner for the
    # wiring; rppd's sheet from the rules every variant shares ('pres', the typical 260)
    values = {}
    inside = False
    shared = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "variants":
                inside = " ".join(words[1:]) == variant
                shared = words[1:] == ["*"]
                continue
            if shared and words[0] == "resist" and words[1].startswith("pres/"):
                values["rppd"] = float(words[2]) / 1000.0
            if not inside:
                continue
            if words[0] == "resist" and words[1].startswith("(allm"):
                level = int(words[1][5])
                values[f"M{level}"] = float(words[2]) / 1000.0
            elif words[0] == "contact" and words[1].startswith("via") and words[1][3:].isdigit():
                values[f"V{words[1][3:]}"] = float(words[2]) / 1000.0
    for name in METALS + CUTS + ["rppd"]:
        if name not in values:
            raise SystemExit(f"{path}: no {name} resistance in variant {variant}")
    return values


def node_voltages(resistors, injections, ground):
    # nodal analysis, Gaussian elimination: resistors (node, node, ohm), injections {node: A}
    nodes = [node for node in dict.fromkeys(node for a, b, _ in resistors for node in (a, b)) if node != ground]
    index = {node: number for number, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for a, b, ohm in resistors:
        for p, q in ((a, b), (b, a)):
            if p == ground:
                continue
            matrix[index[p]][index[p]] += 1.0 / ohm
            if q != ground:
                matrix[index[p]][index[q]] -= 1.0 / ohm
    for node, amps in injections.items():
        if node != ground:
            matrix[index[node]][size] += amps
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-15:
            raise SystemExit("a node of the wiring network floats")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(column + 1, size):
            factor = matrix[row][column] / matrix[column][column]
            if factor:
                for k in range(column, size + 1):
                    matrix[row][k] -= factor * matrix[column][k]
    values = [0.0] * size
    for row in range(size - 1, -1, -1):
        rest = sum(matrix[row][k] * values[k] for k in range(row + 1, size))
        values[row] = (matrix[row][size] - rest) / matrix[row][row]
    result = {node: values[index[node]] for node in nodes}
    result[ground] = 0.0
    return result


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, sheet):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("bgr_core")
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.library = db.Library.library_by_name("SG13_dev")
        self.sheet = sheet
        self.straps = {}
        self.variants = {}

    # SHAPES
    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if right - left < 0.004 or top - bottom < 0.004:
            raise ValueError(f"empty {layer} box at {x1:.3f} {y1:.3f}")
        self.top.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))
        return left, bottom, right, top

    def add(self, branches, ohm):
        for branch in branches or ():
            self.straps[branch] = self.straps.get(branch, 0.0) + ohm

    def wire(self, layer, x1, y1, x2, y2, branches=None):
        left, bottom, right, top = self.box(layer, x1, y1, x2, y2)
        width, length = sorted((right - left, top - bottom))
        self.add(branches, self.sheet[layer] * length / width)

    def run(self, branches, layer, length, width):
        # metal in series with the branches, counted along the current's path
        self.add(branches, self.sheet[layer] * abs(length) / width)

    def cuts(self, cut, x1, y1, x2, y2, branches=None):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        pitch = VIA + VIA_SPACE
        columns = int((right - left - 2 * VIA_ENCLOSURE + VIA_SPACE) / pitch + 1e-6)
        rows = int((top - bottom - 2 * VIA_ENCLOSURE + VIA_SPACE) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {cut} at {x1:.3f} {y1:.3f}")
        x0 = (left + right) / 2 - (columns * pitch - VIA_SPACE) / 2
        y0 = (bottom + top) / 2 - (rows * pitch - VIA_SPACE) / 2
        for column in range(columns):
            for row in range(rows):
                x = snap(x0 + column * pitch)
                y = snap(y0 + row * pitch)
                self.box(cut, x, y, x + VIA, y + VIA)
        self.add(branches, self.sheet[cut] / (columns * rows))
        return columns * rows

    def stack(self, bottom, top, x1, y1, x2, y2, branches=None, pads=True):
        # metal pads and cut arrays from metal 'bottom' up to metal 'top' over one box
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            if pads:
                self.box(METALS[level], x1, y1, x2, y2)
            if level < high:
                self.cuts(CUTS[level], x1, y1, x2, y2, branches)

    def label(self, layer, text, x1, y1, x2, y2):
        number = LAYERS[layer][0]
        self.box(layer, x1, y1, x2, y2)
        pin = self.layout.layer(number, 2)
        self.top.shapes(pin).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        mark = self.layout.layer(number, 25)
        self.top.shapes(mark).insert(db.DText(text, db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))))

    # DEVICES
    def pcell(self, name, x, y, rotation=0, **values):
        # one instance a call: the kit's PCells are evaluated one at a time
        key = (name, tuple(sorted(values.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            parameters = {spec.name: spec.default for spec in declaration.get_parameters()}
            for parameter in values:
                if parameter not in parameters:
                    raise SystemExit(f"{name} has no parameter {parameter}")
            parameters.update(values)
            self.variants[key] = self.layout.add_pcell_variant(self.library, declaration.id(), parameters)
        cell = self.variants[key]
        self.top.insert(db.DCellInstArray(cell, db.DCplxTrans(1, rotation, False, db.DVector(snap(x), snap(y)))))
        return self.layout.cell(cell)

    def hbt_cell(self):
        source = db.Layout()
        source.read(HBT_GDS)
        cell = self.layout.create_cell("npn13G2")
        cell.copy_tree(source.cell("npn13G2"))
        return cell


# COMMON-CENTROID PLAN OF THE RESISTOR UNITS
# The units stand in columns as tall as the array. The centre column holds R2 in its
# middle rows; every other resistor is mirrored about it. From the centre outward each half
# holds the whole R1 columns (R1A and R1B alternating), two mixed columns with what is left
# of R1 and R3 and the fillers, then the whole R3 columns (R3A and R3B alternating). A chain
# runs up one column and down the next, so nearly every joint joins two units of one column.
def column_plan(counts, rows):
    n2 = counts["r2"]
    if n2 > rows or n2 % 2 == 0:
        raise SystemExit(f"R2's {n2} units do not stand centred in one column of {rows}")
    full, part = {}, {}
    for name in SIDES:
        if counts[name] % 2:
            raise SystemExit(f"{name} has an odd count: the plan mirrors each resistor about the centre column")
        full[name], part[name] = divmod(counts[name] // 2, rows)
    # R1A's and R3A's remainders stand at the bottom of their mixed column, R1B's and R3B's at the top
    if part["r1a"] + part["r3b"] > rows or part["r3a"] + part["r1b"] > rows:
        raise SystemExit("the remainders of R1 and R3 do not fit the two mixed columns")

    def mixed(bottom, top):
        return [bottom] * part[bottom] + ["filler"] * (rows - part[bottom] - part[top]) + [top] * part[top]

    def alternate(a, b):
        order = []
        for index in range(max(full[a], full[b])):
            order += [[a] * rows] * (index < full[a]) + [[b] * rows] * (index < full[b])
        return order

    below = (rows - n2) // 2
    centre = ["filler"] * below + ["r2"] * n2 + ["filler"] * (rows - below - n2)
    half = alternate("r1a", "r1b") + [mixed("r1a", "r3b"), mixed("r3a", "r1b")] + alternate("r3a", "r3b")
    columns = [["dummy"] * rows] + half[::-1] + [centre] + half + [["dummy"] * rows]
    return [[column[row] for column in columns] for row in range(rows)]


def pieces_of(grid, name):
    # (slot, bottom row, top row) of each run of one resistor's units in a column
    pieces = []
    for slot in range(len(grid[0])):
        rows = [row for row in range(len(grid)) if grid[row][slot] == name]
        if rows:
            if rows != list(range(rows[0], rows[-1] + 1)):
                raise SystemExit(f"{name}'s units in column {slot} are not together")
            pieces.append((slot, rows[0], rows[-1]))
    return pieces


def chain_of(grid, name, centre):
    # Left half first: from the mixed column (the chain's end) through the whole columns, an
    # outer group inward, an inner group outward on every other column and back on the rest;
    # then the mirror image on the right.
    rows = len(grid)
    slots = len(grid[0])
    left = [piece for piece in pieces_of(grid, name) if piece[0] < centre]
    starts = [piece for piece in left if piece[2] - piece[1] + 1 < rows]
    fulls = sorted((piece for piece in left if piece[2] - piece[1] + 1 == rows), key=lambda piece: centre - piece[0])
    if len(starts) > 1:
        raise SystemExit(f"{name} has more than one part column in a half")
    distance = [centre - piece[0] for piece in fulls]
    if not starts or (distance and centre - starts[0][0] > distance[-1]):
        order = fulls[::-1]
    elif not distance or centre - starts[0][0] < distance[0]:
        order = fulls[0::2] + fulls[1::2][::-1]
    else:
        raise SystemExit(f"{name}'s part column stands between its whole columns")
    half = starts + order
    mirror = [(slots - 1 - slot, bottom, top) for slot, bottom, top in half[::-1]]
    return half + mirror


def directions(chain, name):
    # up (True) or down for each piece; consecutive pieces meet at a shared top or bottom row
    for first in (True, False):
        up = first
        result = [up]
        for (slot, bottom, top), (_, next_bottom, next_top) in zip(chain, chain[1:]):
            if (up and next_top != top) or (not up and next_bottom != bottom):
                break
            up = not up
            result.append(up)
        else:
            return result
    raise SystemExit(f"{name}'s columns do not chain top to top and bottom to bottom")


def main():
    counts = read_counts(COUNTS)
    sheet = read_sheet_resistance(EXTRACT_TECH)
    drawing = Drawing(sheet)
    box, wire, cuts, stack, run = drawing.box, drawing.wire, drawing.cuts, drawing.stack, drawing.run

    unit_w, unit_l = counts["unit_w"], counts["unit_l"]
    cluster = counts["cluster"]
    # One unit: the kit's rppd sheet resistance (Magic's extraction rules, 260 Ohm/sq, the
    # typical value) times the drawn body, l / w squares; the contact heads are left out.
    unit_ohm = sheet["rppd"] * unit_l / unit_w

    # RESISTOR ARRAY GEOMETRY
    # Units abut at their EXTBlock (0.2 um beyond the poly); contact bars are M1 at both ends.
    pitch = unit_w + 0.4
    bar_in, bar_out = 0.13, 0.43
    total = sum(counts[name] for name in RESISTORS)
    rows = max(1, round(math.sqrt(total * pitch / (unit_l + 14.0))))
    if rows % 2 == 0:
        rows += 1   # R2 then stands at the centre of the middle column
    grid = column_plan(counts, rows)
    slots = len(grid[0])
    centre = slots // 2
    x0 = -slots * pitch / 2 + 0.2

    def slot_x(slot):
        return x0 + slot * pitch

    def metal_x(slot):
        # a unit's Metal1 and landings: its poly less 20 nm a side
        return slot_x(slot) + 0.02, slot_x(slot) + unit_w - 0.02

    # CHAINS: runs up and down the columns; a turn joins two columns at a top or bottom row
    chains = {name: chain_of(grid, name, centre) for name in SIDES}
    chains["r2"] = pieces_of(grid, "r2")
    verticals = []   # (name, slot, row): joint from a unit to the one above it
    turns = []       # (name, row, part, slot, slot)
    terminals = []   # (name, net, row, part, slot)
    for name, chain in chains.items():
        ups = [False] if name == "r2" else directions(chain, name)   # R2 runs down from VB to VC
        for (slot, bottom, top), up in zip(chain, ups):
            verticals += [(name, slot, row) for row in range(bottom, top)]
        for (slot, bottom, top), up, following in zip(chain, ups, chain[1:]):
            turns.append((name, top if up else bottom, "top" if up else "bottom", slot, following[0]))
        (slot, bottom, top), up = chain[0], ups[0]
        terminals.append((name, ENDS[name][0], bottom if up else top, "bottom" if up else "top", slot))
        (slot, bottom, top), up = chain[-1], ups[-1]
        terminals.append((name, ENDS[name][1], top if up else bottom, "top" if up else "bottom", slot))
    fillers = [(row, slot) for row in range(rows) for slot in range(slots) if grid[row][slot] == "filler"]
    vb_terminal = next(t for t in terminals if t[0] == "r2" and t[1] == "VB")
    vc_terminal = next(t for t in terminals if t[0] == "r2" and t[1] == "VC")

    # HBT ARRAY GEOMETRY
    hbt = drawing.hbt_cell()
    outline = hbt.dbbox()
    cell_w, cell_h = outline.width(), outline.height()
    cell_bottom, cell_top = outline.bottom, outline.top
    # the straps below assume the kit cell's pins: C and B on Metal1 bars above and below
    # the emitter, E on Metal2 at the origin
    pins = {}
    for shape in hbt.shapes(drawing.layout.layer(63, 0)).each():
        if shape.is_text():
            pins[shape.text_string] = shape.dtext.position()
    for name, y in (("C", 1.13), ("B", -1.14), ("E", 0.0)):
        if name not in pins or abs(pins[name].x) > 0.01 or abs(pins[name].y - y) > 0.01:
            raise SystemExit(f"npn13G2 in {HBT_GDS} has its {name} pin elsewhere than the straps assume")
    # the cell's own emitter Via1 cuts, between its Metal1 and its Metal2 pin
    emitter_cuts = 0
    shapes = hbt.begin_shapes_rec(drawing.layout.layer(*LAYERS["V1"]))
    while not shapes.at_end():
        emitter_cuts += 1
        shapes.next()
    if emitter_cuts == 0:
        raise SystemExit(f"npn13G2 in {HBT_GDS} has no Via1 under its emitter pin")
    gap = 2.4   # substrate-tie stripe between clusters
    side = 3 * cluster + 2

    def offsets_at(pitch):
        offsets = []
        position = 0.0
        for index in range(side):
            offsets.append(position)
            position += pitch
            if index in (cluster, 2 * cluster):
                position += gap
        return offsets

    offsets = offsets_at(cell_w)
    span_x = offsets[-1]
    column_x = [offset - span_x / 2 for offset in offsets]
    row_offsets = offsets_at(cell_h)

    # VERTICAL PLAN (y grows upward): input pair, HBT array, resistor array
    pair_w, pair_l, fingers = counts["pair_w"], counts["pair_l"], counts["pair_fingers"]
    pair_gate_top = pair_w + 6.0
    hbt_y0 = pair_gate_top + 12.0 - cell_bottom + 3.0
    row_cy = [hbt_y0 + offset for offset in row_offsets]
    hbt_top = row_cy[-1] + cell_top
    ring = 1.5    # outer substrate-tie ring beyond the dummy ring (pSD.b to the HBT cells)
    res_base = hbt_top + ring + 14.0
    row_pitch = unit_l + 2 * bar_out + GAP

    def row_y(row):
        # bottom of a unit's body
        return res_base + EDGE + bar_out + row * row_pitch

    def row_top(row):
        return row_y(row) + unit_l

    def bar(row, part):
        # y span of a unit's contact bar at its top or bottom
        if part == "top":
            return row_top(row) + bar_in, row_top(row) + bar_out
        return row_y(row) - bar_out, row_y(row) - bar_in

    def contact_y(row, part):
        # where the current leaves the poly: the middle of the contact bar
        return sum(bar(row, part)) / 2

    res_top = row_top(rows - 1) + bar_out + EDGE

    def cluster_of(row, column):
        if row in (0, side - 1) or column in (0, side - 1):
            return None
        return ((row - 1) // cluster, (column - 1) // cluster)

    # CLUSTER STRAP GEOMETRY, relative to a cell's centre
    # Collector and base: a Metal1 pad above each cell, 4 x 4 Via1 cuts to the row's Metal2,
    # 4 x 4 Via2 cuts to the strap left of the cluster. Emitters: one Metal2 row over each
    # row of pins, 4 x 8 Via2 cuts to the strap at the cluster's right.
    cb_row = (2.0, 4.0)          # y of the collector and base rows (Metal1 pads, Metal2)
    e_row = (-2.4, 1.7)          # y of the emitter rows (Metal2)
    cb_pad = (-1.55, 0.75)       # x of a cell's collector and base pad
    cb_strap = (-2.95, -0.55)    # x of the cb strap from the cluster's first cell
    e_strap = (-1.2, 1.2)        # x of the emitter strap from the cluster's last cell

    clusters = {}
    for i in range(3):
        for j in range(3):
            cell_columns = list(range(1 + j * cluster, 1 + (j + 1) * cluster))
            cell_rows = list(range(1 + i * cluster, 1 + (i + 1) * cluster))
            first, last = column_x[cell_columns[0]], column_x[cell_columns[-1]]
            bottom, top = row_cy[cell_rows[0]], row_cy[cell_rows[-1]]
            clusters[(i, j)] = {
                "cb": (first + cb_strap[0], first + cb_strap[1]),
                "e": (last + e_strap[0], last + e_strap[1]),
                "middle": (bottom + top) / 2 + 1.2, "bottom": bottom, "top": top,
                "rows": [row_cy[row] for row in cell_rows], "columns": [column_x[column] for column in cell_columns],
            }
    straps = [interval for strap in clusters.values() for interval in (strap["cb"], strap["e"])]

    # HBT BUS LINES (Metal4): collector net of Q2, emitters, and VA at Q1
    q1 = (1, 1)
    vc_lines = {}
    e_lines = {}
    for i in range(3):
        strap = clusters[(i, 0)]
        vc_lines[i] = (strap["top"] + 0.6, strap["top"] + 3.6)
        e_lines[i] = (strap["bottom"] + 3.3, strap["bottom"] + 9.5)
    va_line = (clusters[q1]["middle"] - 2.0, clusters[q1]["middle"] + 2.0)
    port_x = sum(clusters[q1]["e"]) / 2   # VSSA's label, on Q1's emitter line
    sense_pad = (clusters[q1]["bottom"] + 2.1, clusters[q1]["bottom"] + 2.9)

    # RISERS (Metal3) over the resistor array: VA down to Q1's line in the gap left of Q1's
    # column of clusters, wide above the HBT array; VB beside the sense strip at R2's top
    def free_gap(left_strap, right_strap):
        return left_strap[1] + SPACE, right_strap[0] - SPACE

    va_riser = free_gap(clusters[(1, 0)]["e"], clusters[q1]["cb"])
    if va_riser[1] - va_riser[0] < 2.0:
        raise SystemExit("no room for the VA riser between the cluster straps")
    vb_sense_x = (slot_x(centre) + unit_w / 2 - 0.4, slot_x(centre) + unit_w / 2 + 0.4)
    vb_riser = (va_riser[1] + 3.0, vb_sense_x[0] - SPACE)
    va_wide = (va_riser[0] - 6.0, vb_riser[0] - WIDE_SPACE)

    # SIDE BUSES (Metal3, VSSA): beside the end dummies' strip
    bus_w = 5.0
    array_left = slot_x(0) - 0.2
    array_right = slot_x(slots - 1) + unit_w + 0.2
    dummy_strip = 1.2   # outer M1 strip that ties the end dummies
    bus_x = {"left": array_left - dummy_strip - 1.0 - bus_w / 2, "right": array_right + dummy_strip + 1.0 + bus_w / 2}

    def bus_span(side_name):
        return bus_x[side_name] - bus_w / 2, bus_x[side_name] + bus_w / 2

    # VBG: a Metal3 plate over the columns where R1A and R1B end, with the port's label
    vbg_slots = [t[4] for t in terminals if t[1] == "VBG"]
    vbg_plate_x = (metal_x(min(vbg_slots))[0], metal_x(max(vbg_slots))[1])

    # LANES (Metal2) over the units' bodies, in the top or bottom part of a row: a turn's from
    # one landing to the other, a terminal's from its landing to its riser, plate or bus
    def target_of(name, net, row, slot):
        if net == "VA":
            return ("va", va_wide)
        if net == "VB":
            return ("vb", vb_riser)
        if net == "VBG":
            return ("vbg", vbg_plate_x)
        side_name = "left" if slot < centre else "right"
        return ("bus", bus_span(side_name))

    lanes = {(row, part): [] for row in range(rows) for part in ("top", "bottom")}
    for name, row, part, slot_a, slot_b in turns:
        left, right = metal_x(min(slot_a, slot_b))[0], metal_x(max(slot_a, slot_b))[1]
        lanes[(row, part)].append({"left": left, "right": right, "kind": "turn", "name": name, "slots": (slot_a, slot_b)})
    for name, net, row, part, slot in terminals:
        if name == "r2":
            continue
        kind, span = target_of(name, net, row, slot)
        left, right = min(metal_x(slot)[0], span[0]), max(metal_x(slot)[1], span[1])
        lanes[(row, part)].append({"left": left, "right": right, "kind": kind, "name": name, "net": net, "slots": (slot,), "target": span})
    for row, slot in fillers:
        # a filler's tie carries no current: any free lane of its row
        part = min(("top", "bottom"), key=lambda p: len(lanes[(row, p)]))
        span = bus_span("left" if slot < centre else "right")
        left, right = min(metal_x(slot)[0], span[0]), max(metal_x(slot)[1], span[1])
        lanes[(row, part)].append({"left": left, "right": right, "kind": "filler", "name": None, "slots": (slot,), "target": span})

    # left-edge assignment of lane numbers
    depth = 0
    for items in lanes.values():
        items.sort(key=lambda item: item["left"])
        ends_at = []
        for item in items:
            for number, last in enumerate(ends_at):
                if item["left"] >= last + SPACE:
                    ends_at[number] = item["right"]
                    item["lane"] = number
                    break
            else:
                ends_at.append(item["right"])
                item["lane"] = len(ends_at) - 1
        depth = max(depth, len(ends_at))
    # lanes stay over the plates and clear of the end dummies' Metal2 tie at a row's middle
    lane_room = int((unit_l / 2 - 0.1 - 0.5 - SPACE - LANDING) / LANE_PITCH) + 1
    if depth > lane_room:
        raise SystemExit(f"{depth} lanes in a row part, room for {lane_room}")

    def lane_y(row, part, number):
        if part == "top":
            y2 = row_top(row) + 0.1 - number * LANE_PITCH
            return y2 - LANDING, y2
        y1 = row_y(row) - 0.1 + number * LANE_PITCH
        return y1, y1 + LANDING

    # HBT CELLS
    if cluster < 3:
        raise SystemExit("clusters under 3 x 3 leave no room for the bus lines")
    for row in range(side):
        for column in range(side):
            cx, cy = column_x[column], row_cy[row]
            drawing.top.insert(db.DCellInstArray(hbt.cell_index(), db.DTrans(db.DVector(snap(cx), snap(cy)))))
            box("M1", cx - 1.55, cy - 1.26, cx - 0.75, cy + 1.25)   # collector to base
            if cluster_of(row, column) is None:
                box("M1", cx - 0.8, cy - 0.3, cx - 0.3, cy + 0.3)   # dummy: emitter to base
            else:
                box("M1", cx - 1.55, cy + 1.0, cx - 0.75, cy + cb_row[0])
                box("M1", cx + cb_pad[0], cy + cb_row[0], cx + cb_pad[1], cy + cb_row[1])
                cb_cell_cuts = cuts("V1", cx + cb_pad[0], cy + cb_row[0], cx + cb_pad[1], cy + cb_row[1])

    # dummy columns: collector strips joined from end to end
    for column in (0, side - 1):
        cx = column_x[column]
        box("M1", cx - 1.55, row_cy[0] - 1.26, cx - 0.75, row_cy[-1] + 1.25)
    # dummy rows: emitters joined across the array
    for row in (0, side - 1):
        cy = row_cy[row]
        box("M2", column_x[0] - 0.925, cy - 0.4, column_x[-1] + 0.925, cy + 0.4)

    # CLUSTER STRAPS
    for strap in clusters.values():
        first, last = strap["columns"][0], strap["columns"][-1]
        for cy in strap["rows"]:
            box("M2", strap["cb"][0], cy + cb_row[0], last + cb_pad[1], cy + cb_row[1])        # collector and base
            box("M2", first - 0.925, cy + e_row[0], strap["e"][1], cy + e_row[1])               # emitters
            strap["cb_cuts"] = cuts("V2", strap["cb"][0], cy + cb_row[0], strap["cb"][1], cy + cb_row[1])
            strap["e_cuts"] = cuts("V2", strap["e"][0], cy + e_row[0], strap["e"][1], cy + e_row[1])
        box("M3", strap["cb"][0], strap["bottom"] + cb_row[0], strap["cb"][1], strap["top"] + cb_row[1])
        box("M3", strap["e"][0], strap["bottom"] + e_row[0], strap["e"][1], strap["top"] + e_row[1])

    # SUBSTRATE TIES: ring round the array and stripes between clusters (LU.b)
    ring_left = column_x[0] - cell_w / 2 - ring
    ring_right = column_x[-1] + cell_w / 2 + ring - 1.0
    ring_bottom = row_cy[0] + cell_bottom - ring
    ring_top = row_cy[-1] + cell_top + ring - 1.0
    ring_height = ring_top + 1.0 - ring_bottom
    for x in (ring_left, ring_right):
        drawing.pcell("ptap1", x, ring_bottom, w="1.0u", l=f"{ring_height:.3f}u")
    inner_width = ring_right - ring_left - 1.0 - 2 * 0.6
    for y in (ring_bottom, ring_top):
        drawing.pcell("ptap1", ring_left + 1.6, y, w=f"{inner_width:.3f}u", l="1.0u")
        box("M1", ring_left + 0.5, y + 0.2, ring_right + 0.5, y + 0.8)
    stripe_x = []
    stripe_y = []
    for index in (cluster, 2 * cluster):
        stripe_x.append((column_x[index] + cell_w / 2 + column_x[index + 1] - cell_w / 2) / 2 - 0.5)
        stripe_y.append((row_cy[index] + cell_top + row_cy[index + 1] + cell_bottom) / 2 - 0.5)
    for x in stripe_x:
        drawing.pcell("ptap1", x, row_cy[0] + cell_bottom, w="1.0u", l=f"{row_cy[-1] + cell_top - row_cy[0] - cell_bottom:.3f}u")
        for row in (0, side - 1):
            cuts("V1", x + 0.1, row_cy[row] - 0.4, x + 0.9, row_cy[row] + 0.4)
    edges = [column_x[0] - cell_w / 2, stripe_x[0] - 0.6, stripe_x[0] + 1.6, stripe_x[1] - 0.6, stripe_x[1] + 1.6, column_x[-1] + cell_w / 2]
    for y in stripe_y:
        for left, right in zip(edges[0::2], edges[1::2]):
            drawing.pcell("ptap1", left, y, w=f"{right - left:.3f}u", l="1.0u")
        box("M1", ring_left + 0.5, y + 0.2, ring_right + 0.5, y + 0.8)
    for x in stripe_x:
        for y in stripe_y:
            box("M1", x + 0.1, y + 0.2, x + 0.9, y + 0.8)
        box("M1", x + 0.1, ring_bottom + 0.5, x + 0.9, ring_top + 0.5)

    # every N+ area of the array must lie within 20 um of a tie (LU.b)
    tie_x = [ring_left + 0.5, ring_right + 0.5] + [x + 0.5 for x in stripe_x]
    tie_y = [ring_bottom + 0.5, ring_top + 0.5] + [y + 0.5 for y in stripe_y]
    worst = 0.0
    for cx in column_x:
        for cy in row_cy:
            near = min(min(abs(cx - x) for x in tie_x), min(abs(cy - y) for y in tie_y)) + 1.0
            worst = max(worst, near)
    if worst > 19.5:
        raise SystemExit(f"an HBT lies {worst:.1f} um from the nearest substrate tie (LU.b: 20 um)")

    # R2 and the trunk to Q2 (Metal3)
    # The trunk starts at R2's last unit and moves left past any cluster strap in its way.
    trunk_width = 14.0
    trunk_left = metal_x(vc_terminal[4])[0]
    for x1, x2 in sorted(straps, reverse=True):
        if x2 > trunk_left - WIDE_SPACE and x1 < trunk_left + trunk_width + WIDE_SPACE:
            trunk_left = x1 - WIDE_SPACE - trunk_width
    trunk_right = trunk_left + trunk_width
    for x1, x2 in straps + [va_riser, va_wide]:
        if x2 > trunk_left - WIDE_SPACE and x1 < trunk_right + WIDE_SPACE:
            raise SystemExit("the Q2 trunk finds no room between the cluster straps and the VA riser")
    if trunk_left > metal_x(vc_terminal[4])[0] or trunk_right < metal_x(vc_terminal[4])[1]:
        raise SystemExit("the Q2 trunk does not cover R2's last unit")

    # Q2's collector net: the trunk's cuts on each row line, then each Q2 cluster's strap cuts
    trunk_mid = (trunk_left + trunk_right) / 2
    feed = []   # resistors from the trunk's foot on each row line to the Q2 clusters' straps
    for i, (y1, y2) in vc_lines.items():
        left_strap = clusters[(i, 0)]["cb"]
        right_strap = clusters[(i, 2)]["cb"]
        box("M4", left_strap[0], y1, right_strap[1], y2)
        feed.append((("trunk", i), ("row", i, trunk_mid), sheet["V3"] / cuts("V3", trunk_left, y1, trunk_right, y2)))
        points = [trunk_mid]
        for j in range(3):
            if (i, j) == q1:
                continue
            x1, x2 = clusters[(i, j)]["cb"]
            feed.append((("row", i, (x1 + x2) / 2), ("strap", i, j), sheet["V3"] / cuts("V3", x1, y1, x2, y2)))
            points.append((x1 + x2) / 2)
        points.sort()
        for xa, xb in zip(points, points[1:]):
            feed.append((("row", i, xa), ("row", i, xb), sheet["M4"] * (xb - xa) / (y2 - y1)))
    for i, (y1, y2) in e_lines.items():
        box("M4", bus_span("left")[0], y1, bus_span("right")[1], y2)
        for j in range(3):
            x1, x2 = clusters[(i, j)]["e"]
            clusters[(i, j)]["e_tap_cuts"] = cuts("V3", x1, y1, x2, y2)
        for side_name in ("left", "right"):
            x1, x2 = bus_span(side_name)
            bus_cuts = cuts("V3", x1, y1, x2, y2)
        for x in (ring_left, ring_right):
            stack("M1", "M4", x + 0.05, y1, x + 0.95, y2)

    # VA: the riser lands on Q1's line, which reaches Q1's strap and spans the array
    va_branches = ["strap_r1a_ohm", "strap_r3a_ohm"]
    box("M4", clusters[(1, 0)]["cb"][0], va_line[0], clusters[(1, 2)]["e"][1], va_line[1])
    q1_mid = sum(clusters[q1]["cb"]) / 2
    riser_mid = sum(va_riser) / 2
    drawing.run(va_branches, "M4", q1_mid - riser_mid, va_line[1] - va_line[0])
    cuts("V3", clusters[q1]["cb"][0], va_line[0], clusters[q1]["cb"][1], va_line[1], va_branches)
    cuts("V3", va_riser[0], va_line[0], va_riser[1], va_line[1], va_branches)

    # INPUT PAIR
    # Drains and sources meet their Metal2 lines over the fingers, so the n-well tie runs
    # under the whole row (LU.a) and ties to every source strip.
    if pair_w < 7.0:
        raise SystemExit("pair fingers under 7 um leave no room for the drain and tail lines")
    order = []
    for index in range(2 * fingers):
        order.append("MP1" if "ABBA"[index % 4] == "A" else "MP2")
    order = ["dummy"] + order + ["dummy"]
    finger_pitch = pair_l + 2.0
    finger_active = pair_l + 0.68
    pair_span = len(order) * finger_pitch - (finger_pitch - finger_active)
    pair_x0 = -pair_span / 2
    tail_y, d1_y, d2_y = (1.0, 1.8), (3.0, 3.8), (5.0, 5.8)
    gate_a_y, gate_b_y = (pair_w + 1.6, pair_w + 2.4), (pair_w + 3.0, pair_w + 3.8)
    tap_y = (-2.2, -1.2)
    for index, role in enumerate(order):
        x = pair_x0 + index * finger_pitch
        drawing.pcell("pmosHV", x, 0.0, w=f"{pair_w:g}u", l=f"{pair_l:g}u", ng="1")
        source = (x - 0.3, x + 0.23)
        drain = (x + pair_l + 0.45, x + pair_l + 0.98)
        box("GatPoly", x + 0.34, pair_w, x + pair_l + 0.34, pair_w + 0.95)
        count = int((pair_l - 0.2 - 0.16) / 0.36) + 1
        start = x + 0.34 + (pair_l - (count - 1) * 0.36 - 0.16) / 2
        for number in range(count):
            box("Cont", start + number * 0.36, pair_w + 0.55, start + number * 0.36 + 0.16, pair_w + 0.71)
        box("M1", x + 0.34, pair_w + 0.45, x + pair_l + 0.34, pair_w + 0.81)
        box("M1", source[0], tap_y[0] + 0.1, source[1], pair_w)
        cuts("V1", source[0], tail_y[0], source[1], tail_y[1])
        drain_line = {"MP1": d1_y, "MP2": d2_y, "dummy": tail_y}[role]
        box("M1", drain[0], 0.0, drain[1], pair_w)
        cuts("V1", drain[0], drain_line[0], drain[1], drain_line[1])
        middle = x + 0.34 + pair_l / 2
        if role == "dummy":
            box("M1", source[0], pair_w, source[1], pair_w + 0.81)
            box("M1", source[0], pair_w + 0.45, x + pair_l + 0.34, pair_w + 0.81)
        else:
            line = gate_a_y if role == "MP1" else gate_b_y
            box("M1", middle - 0.4, pair_w + 0.45, middle + 0.4, line[1])
            cuts("V1", middle - 0.4, line[0], middle + 0.4, line[1])
    pair_left = pair_x0 - 0.62
    pair_right = pair_x0 + (len(order) - 1) * finger_pitch + pair_l + 1.3
    box("ThickGateOx", pair_left, -0.62, pair_right, pair_w + 0.62)
    drawing.pcell("ntap1", pair_x0 - 0.3, tap_y[0], w=f"{pair_right - 1.0 - pair_x0:.3f}u", l="1.0u")
    box("NWell", pair_left - 1.0, tap_y[0] - 0.6, pair_right + 1.0, pair_w + 0.9)
    for y1, y2 in (tail_y, d1_y, d2_y):
        box("M2", pair_x0 - 0.5, y1, pair_right + 0.5, y2)
    box("M2", pair_x0, gate_a_y[0], pair_right - 1.0, gate_a_y[1])
    box("M2", pair_x0, gate_b_y[0], pair_right - 1.0, gate_b_y[1])
    drawing.label("M2", "TAIL", pair_x0 - 0.5, tail_y[0], pair_x0 + 1.5, tail_y[1])
    drawing.label("M2", "D1", pair_x0 - 0.5, d1_y[0], pair_x0 + 1.5, d1_y[1])
    drawing.label("M2", "D2", pair_x0 - 0.5, d2_y[0], pair_x0 + 1.5, d2_y[1])

    # GATE SENSE LINES (Metal5, no current): VA from Q1's strap, VB from R2's top end
    va_sense_x = (clusters[q1]["cb"][0], clusters[q1]["cb"][1])
    stack("M3", "M5", va_sense_x[0], sense_pad[0], va_sense_x[1], sense_pad[1])
    box("M5", va_sense_x[0], gate_a_y[0], va_sense_x[1], sense_pad[1])
    stack("M2", "M5", va_sense_x[0], gate_a_y[0], va_sense_x[1], gate_a_y[1])

    # RESISTOR UNITS
    for row in range(rows):
        for slot in range(slots):
            drawing.pcell("rppd", slot_x(slot), row_y(row), w=f"{unit_w:g}u", l=f"{unit_l:g}u", b="0")

    # marker layers in one piece over each row (EXTB.b, pSD.b: the PCell's ends are narrower)
    for row in range(rows):
        for layer, margin in (("EXTBlock", 0.61), ("pSD", 0.61)):
            box(layer, slot_x(0) - 0.2, row_y(row) - margin, slot_x(slots - 1) + unit_w + 0.2, row_y(row) + unit_l + margin)

    # PLATES: every unit is covered alike by Metal1 from each contact bar to its middle (a
    # filler's one plate ties its ends); turns and terminals land on them
    middle_gap = PLATE_GAP / 2
    for row in range(rows):
        middle = row_y(row) + unit_l / 2
        for slot in range(slots):
            x1, x2 = metal_x(slot)
            if grid[row][slot] == "filler":
                box("M1", x1, bar(row, "bottom")[0], x2, bar(row, "top")[1])
            else:
                box("M1", x1, middle + middle_gap, x2, bar(row, "top")[1])
                box("M1", x1, bar(row, "bottom")[0], x2, middle - middle_gap)

    # end dummies: both bars tied, joined to the outer strip, then to VSSA
    for row in range(rows):
        for slot, side_name in ((0, "left"), (slots - 1, "right")):
            if grid[row][slot] != "dummy":
                raise SystemExit(f"row {row} has no dummy at its {side_name} end")
            if side_name == "left":
                strip = (array_left - dummy_strip, array_left - dummy_strip + 0.8)
                span = (strip[0], metal_x(slot)[1])
            else:
                strip = (array_right + dummy_strip - 0.8, array_right + dummy_strip)
                span = (metal_x(slot)[0], strip[1])
            for part in ("top", "bottom"):
                y1, y2 = bar(row, part)
                box("M1", span[0], y1, span[1], y2)
            box("M1", strip[0], row_y(row) - bar_out, strip[1], row_y(row) + unit_l + bar_out)
            middle = row_y(row) + unit_l / 2
            x1, x2 = bus_span(side_name)
            box("M2", min(strip[0], x1), middle - 0.5, max(strip[1], x2), middle + 0.5)
            cuts("V1", strip[0], middle - 0.5, strip[1], middle + 0.5)
            cuts("V2", x1, middle - 0.5, x2, middle + 0.5)

    # VERTICAL JOINTS: a landing below the facing bars and one above, Metal2 between them
    joint_ohm = []
    for name, slot, row in verticals:
        branch = [f"strap_{name}_ohm"]
        x1, x2 = metal_x(slot)
        low = bar(row, "top")[1]              # outer edge of the lower unit's top bar
        high = bar(row + 1, "bottom")[0]      # outer edge of the upper unit's bottom bar
        before = drawing.straps.get(branch[0], 0.0)
        box("M1", x1, bar(row, "top")[0], x2, low + LANDING)
        box("M1", x1, high - LANDING, x2, bar(row + 1, "bottom")[1])
        cuts("V1", x1, low, x2, low + LANDING, branch)
        cuts("V1", x1, high - LANDING, x2, high, branch)
        box("M2", x1, low, x2, high)
        run(branch, "M1", low + LANDING / 2 - contact_y(row, "top"), x2 - x1)
        run(branch, "M1", contact_y(row + 1, "bottom") - (high - LANDING / 2), x2 - x1)
        run(branch, "M2", (high - LANDING / 2) - (low + LANDING / 2), x2 - x1)
        joint_ohm.append(drawing.straps[branch[0]] - before)

    # LANES
    def landing(row, part, number, slot, branch):
        # plate from the contact bar to the lane, 4 x 5 Via1 cuts; returns the landing's middle
        x1, x2 = metal_x(slot)
        y1, y2 = lane_y(row, part, number)
        cuts("V1", x1, y1, x2, y2, branch)
        run(branch, "M1", (y1 + y2) / 2 - contact_y(row, part), x2 - x1)
        return (x1 + x2) / 2

    riser_reach = {"va": [], "vb": [], "vbg": []}   # y spans of the lanes each riser meets
    lane_v2 = {}
    for (row, part), items in lanes.items():
        for item in items:
            y1, y2 = lane_y(row, part, item["lane"])
            box("M2", item["left"], y1, item["right"], y2)
            branch = [f"strap_{item['name']}_ohm"] if item["name"] else None
            before = drawing.straps.get(branch[0], 0.0) if branch else 0.0
            ends = [landing(row, part, item["lane"], slot, branch) for slot in item["slots"]]
            if item["kind"] == "turn":
                run(branch, "M2", ends[1] - ends[0], LANDING)
                joint_ohm.append(drawing.straps[branch[0]] - before)
                continue
            x1, x2 = item["target"]
            cuts("V2", x1, y1, x2, y2, branch)
            run(branch, "M2", (x1 + x2) / 2 - ends[0], LANDING)
            if item["kind"] in riser_reach:
                riser_reach[item["kind"]].append((y1, y2))
            lane_v2[(item["name"], item.get("net"))] = (y1 + y2) / 2
            if item["kind"] in ("bus", "filler"):
                # down the side bus to Q1's emitter line, along it to the port at Q1's strap
                if branch:
                    run(branch, "M3", (y1 + y2) / 2 - sum(e_lines[1]) / 2, bus_w)
                    drawing.add(branch, sheet["V3"] / bus_cuts)
                    run(branch, "M4", (x1 + x2) / 2 - port_x, e_lines[1][1] - e_lines[1][0])

    # VA riser: from the highest VA lane down to the HBT array, then narrow to Q1's line
    top_va = max(y2 for y1, y2 in riser_reach["va"])
    box("M3", va_riser[0], va_line[0], va_riser[1], hbt_top)
    box("M3", va_wide[0], hbt_top, va_wide[1], top_va)
    for name in ("r1a", "r3a"):
        run([f"strap_{name}_ohm"], "M3", hbt_top - sum(va_line) / 2, va_riser[1] - va_riser[0])
        run([f"strap_{name}_ohm"], "M3", lane_v2[(name, "VA")] - hbt_top, va_wide[1] - va_wide[0])

    # VB: R2's top bar, a sense strip next to it, then the junction: 4 x 7 Via1 cuts, Metal2,
    # 4 x 7 Via2 cuts to the riser, which R1B's and R3B's lanes reach
    name, net, row, part, slot = vb_terminal
    x1, x2 = metal_x(slot)
    top_bar = bar(row, "top")
    pad_top = top_bar[1] + GAP - SPACE
    sense = (top_bar[1], top_bar[1] + 0.7)
    junction = (sense[1] + 0.4, pad_top)
    box("M1", x1, top_bar[0], x2, pad_top)
    vb_branches = ["strap_r1b_ohm", "strap_r3b_ohm"]
    cuts("V1", x1, junction[0], x2, junction[1], vb_branches)
    box("M2", x1, junction[0] - 0.06, x2, junction[1] + 0.06)
    cuts("V2", x1, junction[0], x2, junction[1], vb_branches)
    box("M3", min(x1, vb_riser[0]), junction[0] - 0.06, x2, junction[1] + 0.06)
    run(vb_branches, "M1", sum(junction) / 2 - contact_y(row, "top"), x2 - x1)
    reach = riser_reach["vb"] + [junction]
    box("M3", vb_riser[0], min(y1 for y1, y2 in reach), vb_riser[1], max(y2 for y1, y2 in reach))
    for name in ("r1b", "r3b"):
        run([f"strap_{name}_ohm"], "M3", lane_v2[(name, "VB")] - sum(junction) / 2, vb_riser[1] - vb_riser[0])
    stack("M1", "M5", vb_sense_x[0], sense[0], vb_sense_x[1], sense[1])
    drawing.label("M3", "VB", vb_riser[0], junction[0], vb_riser[1], junction[1])
    box("M5", vb_sense_x[0], gate_b_y[0], vb_sense_x[1], sense[1])
    stack("M2", "M5", vb_sense_x[0], gate_b_y[0], vb_sense_x[1], gate_b_y[1])
    if abs(vb_sense_x[0] - va_sense_x[0]) < 2.0:
        raise SystemExit("the VA and VB sense lines coincide")

    # VBG: the plate joins R1A's and R1B's lanes; the port's label at its middle
    reach = riser_reach["vbg"]
    vbg_y = (min(y1 for y1, y2 in reach), max(y2 for y1, y2 in reach))
    box("M3", vbg_plate_x[0], vbg_y[0], vbg_plate_x[1], vbg_y[1])
    vbg_mid = sum(vbg_y) / 2
    for name in ("r1a", "r1b"):
        run([f"strap_{name}_ohm"], "M3", lane_v2[(name, "VBG")] - vbg_mid, vbg_plate_x[1] - vbg_plate_x[0])
    drawing.label("M3", "VBG", vbg_plate_x[0], vbg_mid - 1.0, vbg_plate_x[1], vbg_mid + 1.0)

    # VC: R2's bottom bar, a landing of 4 x 5 Via1 and Via2 cuts, then the trunk down to Q2
    name, net, row, part, slot = vc_terminal
    x1, x2 = metal_x(slot)
    low_bar = bar(row, "bottom")
    pad = (low_bar[0] - LANDING, low_bar[0])   # a landing, as in every joint
    box("M1", x1, pad[0], x2, low_bar[1])
    cuts("V1", x1, pad[0], x2, pad[1], ["strap_r2_ohm"])
    box("M2", x1, pad[0] - 0.06, x2, pad[1])
    cuts("V2", x1, pad[0], x2, pad[1], ["strap_r2_ohm"])
    run(["strap_r2_ohm"], "M1", contact_y(row, "bottom") - sum(pad) / 2, x2 - x1)
    lowest = min(y1 for y1, y2 in vc_lines.values())
    box("M3", trunk_left, lowest, trunk_right, pad[1])
    # the trunk from the pad past each row line, the rows' currents leaving on the way
    points = [("pad", sum(pad) / 2)] + [(("trunk", i), sum(vc_lines[i]) / 2) for i in vc_lines]
    points.sort(key=lambda point: -point[1])
    for (a, ya), (b, yb) in zip(points, points[1:]):
        feed.append((a, b, sheet["M3"] * (ya - yb) / trunk_width))

    # SIDE BUSES beside the resistor array (Metal3), down to the emitter lines
    for side_name in ("left", "right"):
        x1, x2 = bus_span(side_name)
        box("M3", x1, min(y1 for y1, y2 in e_lines.values()), x2, res_top)
    # VSSA's port at Q1's emitter strap: the emitters return to it by the shortest way
    drawing.label("M4", "VSSA", clusters[q1]["e"][0], e_lines[1][0], clusters[q1]["e"][1], e_lines[1][1])
    drawing.label("M4", "VA", va_riser[1] + 1.0, va_line[0], va_riser[1] + 3.0, va_line[1])

    # LINES OF Q1 AND Q2 IN THE dVbe LOOP
    # Inside a cluster each cell's current runs through its pin's cuts, along its row's Metal2
    # to the strap's Via2 cuts and along the strap to its tap on a Metal4 line. A diode
    # cluster sees the mean of its cells' potentials.
    def cluster_network(strap, side_name, tap_y, sense_y=None):
        resistors = []
        strap_x = sum(strap[side_name]) / 2
        strap_w = strap[side_name][1] - strap[side_name][0]
        if side_name == "e":
            row_y0, row_h, cut_ohm = e_row, e_row[1] - e_row[0], sheet["V1"] / emitter_cuts
            pads = [x for x in strap["columns"]]
            row_cuts = strap["e_cuts"]
        else:
            row_y0, row_h, cut_ohm = cb_row, cb_row[1] - cb_row[0], sheet["V1"] / cb_cell_cuts
            pads = [x + sum(cb_pad) / 2 for x in strap["columns"]]
            row_cuts = strap["cb_cuts"]
        points = [("tap", tap_y)]
        if sense_y is not None:
            points.append(("sense", sense_y))
        for k, cy in enumerate(strap["rows"]):
            xs = sorted(set(pads + [strap_x]))
            for m, x in enumerate(pads):
                resistors.append((("cell", k, m), ("row", k, x), cut_ohm))
            for xa, xb in zip(xs, xs[1:]):
                resistors.append((("row", k, xa), ("row", k, xb), sheet["M2"] * (xb - xa) / row_h))
            resistors.append((("row", k, strap_x), ("strap", k), sheet["V2"] / row_cuts))
            points.append((("strap", k), cy + sum(row_y0) / 2))
        points.sort(key=lambda point: point[1])
        for (a, ya), (b, yb) in zip(points, points[1:]):
            resistors.append((a, b, sheet["M3"] * max(yb - ya, 1e-3) / strap_w))
        cells = [("cell", k, m) for k in range(len(strap["rows"])) for m in range(len(pads))]
        injections = {cell: 1.0 / len(cells) for cell in cells}
        if sense_y is None:
            volts = node_voltages(resistors, injections, "tap")
            return sum(volts[cell] for cell in cells) / len(cells)
        volts = node_voltages(resistors, {cell: -amps for cell, amps in injections.items()} | {"tap": 1.0}, "tap")
        return volts["sense"] - sum(volts[cell] for cell in cells) / len(cells)

    some_q2 = clusters[(0, 0)]
    emitter_inside = cluster_network(some_q2, "e", sum(e_lines[0]) / 2)
    collector_inside = cluster_network(some_q2, "cb", sum(vc_lines[0]) / 2)
    collector_q1 = cluster_network(clusters[q1], "cb", sum(va_line) / 2, sum(sense_pad) / 2)

    # The emitter lines, the side buses and the port: Q1 carries I, each Q2 cluster I / 8.
    resistors = []
    e_h = e_lines[0][1] - e_lines[0][0]
    for i in range(3):
        if i < 2:
            for side_name in ("left", "right"):
                rise = sum(e_lines[i + 1]) / 2 - sum(e_lines[i]) / 2
                resistors.append(((side_name, i), (side_name, i + 1), sheet["M3"] * rise / bus_w))
        resistors.append((("left", i), ("line", i, "left"), sheet["V3"] / bus_cuts))
        resistors.append((("right", i), ("line", i, "right"), sheet["V3"] / bus_cuts))
        points = [(("line", i, "left"), bus_x["left"]), (("line", i, "right"), bus_x["right"])]
        for j in range(3):
            points.append((("tap", i, j), sum(clusters[(i, j)]["e"]) / 2))
            resistors.append((("tap", i, j), ("cluster", i, j), sheet["V3"] / clusters[(i, j)]["e_tap_cuts"] + emitter_inside))
        points.sort(key=lambda point: point[1])
        for (a, xa), (b, xb) in zip(points, points[1:]):
            resistors.append((a, b, sheet["M4"] * (xb - xa) / e_h))
    injections = {("cluster", i, j): (1.0 if (i, j) == q1 else 1.0 / 8) for i in range(3) for j in range(3)}
    volts = node_voltages(resistors, injections, ("tap",) + q1)   # VSSA's label
    emitter_q1 = volts[("cluster",) + q1]
    emitter_q2 = sum(volts[("cluster", i, j)] for i in range(3) for j in range(3) if (i, j) != q1) / 8
    # R2's feed: from its pad to the mean of the Q2 cells, each cluster taking I / 8
    fed = {node for a, b, _ in feed for node in (a, b)}
    q2_clusters = [key for key in clusters if key != q1 and ("strap",) + key in fed]
    for key in q2_clusters:
        feed.append((("strap",) + key, ("cells",) + key, collector_inside))
    volts = node_voltages(feed, {("cells",) + key: -1.0 / len(q2_clusters) for key in q2_clusters} | {"pad": 1.0}, "pad")
    drawing.add(["strap_r2_ohm"], -sum(volts[("cells",) + key] for key in q2_clusters) / len(q2_clusters))
    q1_line = emitter_q1 + collector_q1   # from VA's sense point through Q1 to the port
    q2_line = emitter_q2

    # REPORT
    width = drawing.top.dbbox().width()
    height = drawing.top.dbbox().height()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    print(f"rows = {rows}")
    print(f"columns = {slots - 2}")
    print(f"lanes_per_row_part = {depth}")
    print(f"joints = {len(joint_ohm)}")
    print(f"joint_min_ohm = {min(joint_ohm):.3f}")
    print(f"joint_max_ohm = {max(joint_ohm):.3f}")
    print(f"hbt_tie_distance_um = {worst:.2f}")
    print(f"width_um = {width:.2f}")
    print(f"height_um = {height:.2f}")
    # dummies as drawn, every terminal on one net: the extraction step drops exactly these
    print(f"dummy_npn13g2 = {sum(cluster_of(r, c) is None for r in range(side) for c in range(side))}")
    print(f"dummy_rppd = {sum(line.count('dummy') + line.count('filler') for line in grid)}")
    print(f"dummy_sg13_hv_pmos = {order.count('dummy')}")
    print(f"unit_ohm = {unit_ohm:.1f}")
    for name in RESISTORS:
        print(f"strap_{name}_ohm = {drawing.straps.get(f'strap_{name}_ohm', 0.0):.3f}")
    print(f"emitter_q1_ohm = {emitter_q1:.3f}")
    print(f"collector_q1_ohm = {collector_q1:.3f}")
    print(f"emitter_q2_ohm = {emitter_q2:.3f}")
    print(f"q1_line_ohm = {q1_line:.3f}")
    print(f"q2_line_ohm = {q2_line:.3f}")
    # Each branch's wiring as a fraction of its resistor, as VBG sees it:
    # VBG = (1 + R1/R3) (Vbe1 + I q1) + I R1 with I = dVbe / (R2 + q2 - q1), so Q1's line
    # counts (1 + R1/R3) times with R1 and the difference of the lines with R2.
    r1_r3 = counts["r1a"] / counts["r3a"]
    effective = {name: drawing.straps.get(f"strap_{name}_ohm", 0.0) for name in RESISTORS}
    for name in ("r1a", "r1b"):
        effective[name] += (1 + r1_r3) * q1_line
    effective["r2"] += q2_line - q1_line
    fractions = {name: effective[name] / (counts[name] * unit_ohm) * 100 for name in RESISTORS}
    for name in RESISTORS:
        print(f"fraction_{name}_pct = {fractions[name]:.4f}")
    spread = max(fractions.values()) / min(fractions.values()) - 1
    print(f"fraction_spread_pct = {spread * 100:.1f}")
    if max(fractions.values()) >= 0.1:
        raise SystemExit(f"a branch's wiring is {max(fractions.values()):.4f} % of its resistor, over 0.1 %")
    if spread > 0.1:
        raise SystemExit(f"the wiring fractions spread by {spread * 100:.1f} %, over 10 %")


def plot(path):
    # batch render of the written GDS: devices, Metal1 to Metal5, no text
    import klayout.lay as lay
    if not os.path.exists(OUTPUT):
        raise SystemExit(f"{OUTPUT} is missing: make gds first")
    view = lay.LayoutView()
    view.load_layout(OUTPUT, True)
    view.load_layer_props(os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (31, 0), (128, 0)}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(layer, properties)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    view.save_image(path, 900, 900)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--plot":
        plot(sys.argv[2])
    elif len(sys.argv) == 1:
        main()
    else:
        raise SystemExit("usage: bgr_core.py [--plot PNG]")
