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
BLOCK = {"r1a": 2, "r1b": 2, "r3a": 4, "r3b": 4}   # units side by side in the interleave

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
    # Magic's extraction rules: milliohm per square and per cut, high-end corner
    values = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "variants":
                inside = " ".join(words[1:]) == variant
                continue
            if not inside:
                continue
            if words[0] == "resist" and words[1].startswith("(allm"):
                level = int(words[1][5])
                values[f"M{level}"] = float(words[2]) / 1000.0
            elif words[0] == "contact" and words[1].startswith("via") and words[1][3:].isdigit():
                values[f"V{words[1][3:]}"] = float(words[2]) / 1000.0
    for name in METALS + CUTS:
        if name not in values:
            raise SystemExit(f"{path}: no {name} resistance in variant {variant}")
    return values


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


# COMMON-CENTROID ORDER OF THE RESISTOR UNITS
def unit_sequence(counts, rows):
    total = sum(counts[name] for name in RESISTORS)
    centre = ["r2"] * counts["r2"]
    odd = [name for name in RESISTORS if name != "r2" and counts[name] % 2]
    for name in odd:
        print(f"note: {name} has an odd count; its last unit sits beside R2 and its centroid is off by half a pitch")
        centre.append(name)
    columns = math.ceil(total / rows)
    if (rows * columns - len(centre)) % 2:
        columns += 1
    slots = rows * columns
    half = (slots - len(centre)) // 2
    pairs = {name: counts[name] // 2 for name in RESISTORS if name != "r2"}
    fill = half - sum(pairs.values())
    # units in blocks, so neighbours of one resistor join on Metal1 without vias;
    # the blocks of every resistor spread evenly over the half
    blocks = []
    for rank, name in enumerate(pairs):
        size = BLOCK[name]
        sizes = [size] * (pairs[name] // size) + ([pairs[name] % size] if pairs[name] % size else [])
        for index, units in enumerate(sizes):
            blocks.append(((index + 0.5) / len(sizes), rank, name, units))
    order = []
    for _, _, name, units in sorted(blocks):
        order += [name] * units
    sequence = ["dummy"] * fill + order
    return sequence + centre + sequence[::-1], columns


def main():
    counts = read_counts(COUNTS)
    sheet = read_sheet_resistance(EXTRACT_TECH)
    drawing = Drawing(sheet)
    box, wire, cuts, stack = drawing.box, drawing.wire, drawing.cuts, drawing.stack

    unit_w, unit_l = counts["unit_w"], counts["unit_l"]
    cluster = counts["cluster"]

    # RESISTOR ARRAY GEOMETRY
    # Units abut at their EXTBlock (0.2 um beyond the poly); contact bars are M1 at both ends.
    pitch = unit_w + 0.4
    bar_in, bar_out = 0.13, 0.43
    stub_zone = 3.6
    track_w, track_pitch = 0.9, 1.2
    total = sum(counts[name] for name in RESISTORS)
    rows = max(1, round(math.sqrt(total * pitch / (unit_l + 14.0))))
    if rows % 2 == 0:
        rows += 1   # R2 then sits at the centre of the middle row
    sequence, columns = unit_sequence(counts, rows)
    slots = columns + 2
    x0 = -slots * pitch / 2 + 0.2

    def slot_x(slot):
        return x0 + slot * pitch

    grid = []
    for row in range(rows):
        line = ["dummy"] + sequence[row * columns:(row + 1) * columns] + ["dummy"]
        grid.append(line)

    # CHAINS
    def serpentine(name):
        order = []
        for row in range(rows):
            line = [slot for slot in range(slots) if grid[row][slot] == name]
            order += [(row, slot) for slot in (line if row % 2 == 0 else line[::-1])]
        return order

    chains = {}
    for name in RESISTORS:
        order = serpentine(name)
        if name in ("r1a", "r1b"):
            order = order[::-1]
        chains[name] = order
    centre_row = grid.index(next(line for line in grid if "r2" in line))
    r2_slots = [slot for slot in range(slots) if grid[centre_row][slot] == "r2"]
    if r2_slots != list(range(r2_slots[0], r2_slots[0] + len(r2_slots))):
        raise SystemExit("R2's units are not together")
    chains["r2"] = [(centre_row, slot) for slot in r2_slots]
    ends = {"r1a": ("VBG", "VA"), "r1b": ("VBG", "VB"), "r2": ("VB", "VC"), "r3a": ("VA", "VSSA"), "r3b": ("VB", "VSSA")}

    # channel c lies below row c: a unit in row r touches channels r (bottom) and r + 1 (top)
    links = []       # (name, channel, [(kind, row, slot), ...])
    bridges = []     # (name, channel, row, slot_a, slot_b)
    terminals = []   # (name, net, channel, row, slot)
    jumpers = []     # (name, channel_a, channel_b, side, (row, slot), (row, slot))
    for name, order in chains.items():
        row, slot = order[0]
        entry = row if name in ("r3a", "r3b") else row + 1
        terminals.append((name, ends[name][0], entry, row, slot))
        for (row, slot), (next_row, next_slot) in zip(order, order[1:]):
            exit_channel = row if entry == row + 1 else row + 1
            if next_row == row and abs(next_slot - slot) == 1:
                bridges.append((name, exit_channel, row, slot, next_slot))
                entry = exit_channel
            elif exit_channel in (next_row, next_row + 1):
                links.append((name, exit_channel, [("unit", row, slot), ("unit", next_row, next_slot)]))
                entry = exit_channel
            else:
                target = next_row if exit_channel < next_row else next_row + 1
                side = "left" if (slot + next_slot) / 2 < slots / 2 else "right"
                jumpers.append((name, exit_channel, target, side, (row, slot), (next_row, next_slot)))
                entry = target
        row, slot = order[-1]
        exit_channel = row if entry == row + 1 else row + 1
        terminals.append((name, ends[name][1], exit_channel, row, slot))

    # SIDE COLUMNS: jumpers next to the array, then the buses
    jumper_w, jumper_pitch = 1.0, 1.6
    bus_w, bus_pitch = 2.0, 2.8
    side_jumpers = {"left": [], "right": []}
    for index, jumper in enumerate(jumpers):
        side_jumpers[jumper[3]].append(index)
    array_left = slot_x(0) - 0.2
    array_right = slot_x(slots - 1) + unit_w + 0.2
    dummy_strip = 1.2   # outer M1 strip that ties the end dummies
    jumper_x = {}
    for side, indices in side_jumpers.items():
        for position, index in enumerate(indices):
            offset = dummy_strip + 1.0 + position * jumper_pitch
            jumper_x[index] = (array_left - offset - jumper_w / 2) if side == "left" else (array_right + offset + jumper_w / 2)
    reach = dummy_strip + 1.0 + max(len(indices) for indices in side_jumpers.values()) * jumper_pitch + 0.5
    bus_nets = ["VB", "VA", "VBG", "VSSA"]
    bus_x = {}
    for position, net in enumerate(bus_nets):
        offset = reach + position * bus_pitch + bus_w / 2
        bus_x[("left", net)] = array_left - offset
        bus_x[("right", net)] = array_right + offset

    def unit_end_x(channel, row, slot):
        # stubs from the row below use the unit's left half, from the row above its right half
        x = slot_x(slot)
        if channel == row + 1:
            return x + 0.02, x + unit_w / 2 - 0.17
        return x + unit_w / 2 + 0.17, x + unit_w - 0.02

    # segments per channel: [left, right, endpoints, resistor, track]
    segments = {channel: [] for channel in range(rows + 1)}
    for name, channel, endpoints in links:
        spans = [unit_end_x(channel, row, slot) for _, row, slot in endpoints]
        segments[channel].append([min(a for a, b in spans), max(b for a, b in spans), endpoints, name])
    for index, (name, channel_a, channel_b, side, start, finish) in enumerate(jumpers):
        x = jumper_x[index]
        for channel, (row, slot) in ((channel_a, start), (channel_b, finish)):
            span = unit_end_x(channel, row, slot)
            m3 = (x - jumper_w / 2, x + jumper_w / 2)
            segments[channel].append([min(span[0], m3[0]), max(span[1], m3[1]), [("unit", row, slot), ("m3", m3, index)], name])
    for name, net, channel, row, slot in terminals:
        if name == "r2":
            continue
        span = unit_end_x(channel, row, slot)
        side = "left" if slot < slots / 2 else "right"
        x = bus_x[(side, net)]
        m3 = (x - bus_w / 2, x + bus_w / 2)
        segments[channel].append([min(span[0], m3[0]), max(span[1], m3[1]), [("unit", row, slot), ("bus", m3, side, net)], name])

    # TRACKS: left-edge assignment in every channel
    tracks = {}
    for channel, items in segments.items():
        items.sort(key=lambda item: item[0])
        ends_at = []
        for item in items:
            for number, last in enumerate(ends_at):
                if item[0] >= last + SPACE:
                    ends_at[number] = item[1]
                    item.append(number)
                    break
            else:
                ends_at.append(item[1])
                item.append(len(ends_at) - 1)
        tracks[channel] = len(ends_at)
    depth = max(tracks.values())
    channel_h = 2 * stub_zone + depth * track_pitch + 0.6
    row_h = unit_l + 2 * bar_out
    row_pitch = row_h + channel_h

    res_base = 0.0   # bottom of channel 0; shifted later with everything else

    def row_y(row):
        return res_base + channel_h + bar_out + row * row_pitch

    def channel_y(channel):
        return res_base + channel * row_pitch

    def track_y(channel, number):
        return channel_y(channel) + stub_zone + 0.3 + number * track_pitch + track_w / 2

    def bar(channel, row):
        # y span of the contact bar of a unit in 'row' that faces 'channel'
        if channel == row + 1:
            return row_y(row) + unit_l + bar_in, row_y(row) + unit_l + bar_out
        return row_y(row) - bar_out, row_y(row) - bar_in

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

    def cluster_of(row, column):
        if row in (0, side - 1) or column in (0, side - 1):
            return None
        return ((row - 1) // cluster, (column - 1) // cluster)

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
                box("M1", cx - 1.55, cy + 1.0, cx - 0.75, cy + 2.8)
                cuts("V1", cx - 1.55, cy + 2.0, cx - 0.75, cy + 2.8)

    # dummy columns: collector strips joined from end to end
    for column in (0, side - 1):
        cx = column_x[column]
        box("M1", cx - 1.55, row_cy[0] - 1.26, cx - 0.75, row_cy[-1] + 1.25)
    # dummy rows: emitters joined across the array
    for row in (0, side - 1):
        cy = row_cy[row]
        box("M2", column_x[0] - 0.925, cy - 0.4, column_x[-1] + 0.925, cy + 0.4)

    # CLUSTER STRAPS
    clusters = {}
    for i in range(3):
        for j in range(3):
            cell_rows = list(range(1 + i * cluster, 1 + (i + 1) * cluster))
            cell_columns = list(range(1 + j * cluster, 1 + (j + 1) * cluster))
            first, last = column_x[cell_columns[0]], column_x[cell_columns[-1]]
            for row in cell_rows:
                cy = row_cy[row]
                box("M2", first - 1.55, cy + 2.0, last - 0.75, cy + 2.8)       # collector and base
                box("M2", first - 0.925, cy - 0.4, last + 0.925, cy + 0.4)     # emitters
            bottom, top = row_cy[cell_rows[0]], row_cy[cell_rows[-1]]
            cb_x = (first - 1.75, first - 0.55)
            e_x = (last - 0.6, last + 0.6)
            box("M3", cb_x[0], bottom + 2.0, cb_x[1], top + 2.8)
            box("M3", e_x[0], bottom - 0.4, e_x[1], top + 0.4)
            for row in cell_rows:
                cuts("V2", cb_x[0], row_cy[row] + 2.0, cb_x[1], row_cy[row] + 2.8)
                cuts("V2", e_x[0], row_cy[row] - 0.4, e_x[1], row_cy[row] + 0.4)
            middle = (bottom + top) / 2 + 1.2
            clusters[(i, j)] = {"cb": cb_x, "e": e_x, "middle": middle, "bottom": bottom, "top": top}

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

    # HBT BUS LINES (Metal4): collector net of Q2, emitters, and VA at Q1
    q1 = (1, 1)
    vc_lines = {}
    e_lines = {}
    for i in range(3):
        strap = clusters[(i, 0)]
        vc_lines[i] = (strap["top"] + 0.6, strap["top"] + 2.4)
        e_lines[i] = (strap["bottom"] + 3.5, strap["bottom"] + 5.0)
    va_line = (clusters[q1]["middle"] - 0.75, clusters[q1]["middle"] + 0.75)
    sense_pad = (clusters[q1]["bottom"] + 2.1, clusters[q1]["bottom"] + 2.9)

    # R2 and the trunk to Q2 (Metal3)
    r2_last = chains["r2"][-1]
    vc_terminal = next(t for t in terminals if t[0] == "r2" and t[1] == "VC")
    vb_terminal = next(t for t in terminals if t[0] == "r2" and t[1] == "VB")
    # The trunk starts at R2's last unit and moves left past any cluster strap in its way.
    trunk_width = 6.0
    trunk_left = slot_x(r2_last[1]) + 0.02
    straps = [interval for strap in clusters.values() for interval in (strap["cb"], strap["e"])]
    for x1, x2 in sorted(straps, reverse=True):
        if x2 > trunk_left - SPACE and x1 < trunk_left + trunk_width + SPACE:
            trunk_left = x1 - SPACE - trunk_width
    trunk_right = trunk_left + trunk_width
    for x1, x2 in straps:
        if x2 > trunk_left - SPACE and x1 < trunk_right + SPACE:
            raise SystemExit("the Q2 trunk finds no room between the cluster straps")
    if trunk_right < slot_x(r2_last[1]) + 0.5:
        raise SystemExit("the Q2 trunk cannot reach R2's last unit")
    if vc_terminal[2] == vb_terminal[2] and trunk_left < slot_x(chains["r2"][0][1]) + unit_w + SPACE:
        raise SystemExit("the Q2 trunk runs into R2's VB junction")

    # Q2's collector net: each row line from the trunk to its clusters, the rows in parallel
    trunk_mid = (trunk_left + trunk_right) / 2
    vc_rows = 0.0
    for i, (y1, y2) in vc_lines.items():
        left_strap = clusters[(i, 0)]["cb"]
        right_strap = clusters[(i, 2)]["cb"]
        wire("M4", left_strap[0], y1, right_strap[1], y2)
        row_ohm = sheet["V3"] / cuts("V3", trunk_left, y1, trunk_right, y2)
        branches = 0.0
        for j in range(3):
            if (i, j) == q1:
                continue
            x1, x2 = clusters[(i, j)]["cb"]
            length = abs((x1 + x2) / 2 - trunk_mid)
            branches += 1.0 / (sheet["M4"] * length / (y2 - y1) + sheet["V3"] / cuts("V3", x1, y1, x2, y2))
        vc_rows += 1.0 / (row_ohm + 1.0 / branches)
    for i, (y1, y2) in e_lines.items():
        box("M4", bus_x[("left", "VSSA")] - bus_w / 2, y1, bus_x[("right", "VSSA")] + bus_w / 2, y2)
        for j in range(3):
            x1, x2 = clusters[(i, j)]["e"]
            cuts("V3", x1, y1, x2, y2)
        for side_name in ("left", "right"):
            x = bus_x[(side_name, "VSSA")]
            cuts("V3", x - bus_w / 2, y1, x + bus_w / 2, y2)
        for x in (ring_left, ring_right):
            stack("M1", "M4", x + 0.05, y1, x + 0.95, y2)

    # VA: R1A's and R3A's ends reach Q1's strap from the side buses
    va_branches = ["strap_r1a_ohm", "strap_r3a_ohm"]
    box("M4", bus_x[("left", "VA")] - bus_w / 2, va_line[0], bus_x[("right", "VA")] + bus_w / 2, va_line[1])
    q1_mid = sum(clusters[q1]["cb"]) / 2
    drawing.add(va_branches, sheet["M4"] * abs(bus_x[("left", "VA")] - q1_mid) / (va_line[1] - va_line[0]))
    cuts("V3", clusters[q1]["cb"][0], va_line[0], clusters[q1]["cb"][1], va_line[1], va_branches)
    for side_name in ("left", "right"):
        x = bus_x[(side_name, "VA")]
        cuts("V3", x - bus_w / 2, va_line[0], x + bus_w / 2, va_line[1], va_branches if side_name == "left" else None)

    lowest = min(y1 for y1, y2 in vc_lines.values())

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

    # dummies: both bars tied, joined to the outer strip, then to VSSA
    for row in range(rows):
        line = grid[row]
        groups = []
        left = 0
        while left < slots and line[left] == "dummy":
            left += 1
        groups.append((0, left - 1, "left"))
        right = slots - 1
        while right >= 0 and line[right] == "dummy":
            right -= 1
        groups.append((right + 1, slots - 1, "right"))
        for slot in range(left, right + 1):
            if line[slot] == "dummy":
                raise SystemExit(f"a filler unit in row {row} is not at a row end")
        for first, last, side_name in groups:
            if side_name == "left":
                strip = (array_left - dummy_strip, array_left - dummy_strip + 0.8)
                span = (strip[0], slot_x(last) + unit_w - 0.02)
            else:
                strip = (array_right + dummy_strip - 0.8, array_right + dummy_strip)
                span = (slot_x(first) + 0.02, strip[1])
            for channel in (row, row + 1):
                y1, y2 = bar(channel, row)
                box("M1", span[0], y1, span[1], y2)
            box("M1", strip[0], row_y(row) - bar_out, strip[1], row_y(row) + unit_l + bar_out)
            middle = row_y(row) + unit_l / 2
            x = bus_x[(side_name, "VSSA")]
            box("M2", min(strip[0], x - bus_w / 2), middle - 0.5, max(strip[1], x + bus_w / 2), middle + 0.5)
            cuts("V1", strip[0], middle - 0.5, strip[1], middle + 0.5)
            cuts("V2", x - bus_w / 2, middle - 0.5, x + bus_w / 2, middle + 0.5)

    # bridges between neighbouring units of one resistor (Metal1 only)
    for name, channel, row, slot_a, slot_b in bridges:
        y1, y2 = bar(channel, row)
        if channel == row + 1:
            y2 = y2 + 0.6
        else:
            y1 = y1 - 0.6
        left, right = sorted((slot_a, slot_b))
        wire("M1", slot_x(left) + 0.02, y1, slot_x(right) + unit_w - 0.02, y2, [f"strap_{name}_ohm"])

    # channel tracks
    for channel, items in segments.items():
        for left, right, endpoints, name, number in items:
            y = track_y(channel, number)
            branch = [f"strap_{name}_ohm"]
            wire("M2", left, y - track_w / 2, right, y + track_w / 2, branch)
            for endpoint in endpoints:
                if endpoint[0] == "unit":
                    _, row, slot = endpoint
                    x1, x2 = unit_end_x(channel, row, slot)
                    y1, y2 = bar(channel, row)
                    far = y + track_w / 2 if channel == row + 1 else y - track_w / 2
                    wire("M1", x1, min(y1, far), x2, max(y2, far), branch)
                    cuts("V1", x1, y - track_w / 2, x2, y + track_w / 2, branch)
                else:
                    x1, x2 = endpoint[1]
                    cuts("V2", x1, y - track_w / 2, x2, y + track_w / 2, branch)

    # jumpers over a row at the side (Metal3)
    for index, (name, channel_a, channel_b, side_name, start, finish) in enumerate(jumpers):
        ya, yb = (next(track_y(channel, item[4]) for item in segments[channel]
                       if item[2][-1][0] == "m3" and item[2][-1][2] == index)
                  for channel in (channel_a, channel_b))
        x = jumper_x[index]
        wire("M3", x - jumper_w / 2, min(ya, yb) - track_w / 2, x + jumper_w / 2, max(ya, yb) + track_w / 2, [f"strap_{name}_ohm"])

    # BUSES beside the resistor array (Metal3), down to the HBT lines
    res_top = channel_y(rows) + channel_h
    vbg_line = (res_top + 0.5, res_top + 2.5)
    for side_name in ("left", "right"):
        for net in bus_nets:
            x = bus_x[(side_name, net)]
            bottom = channel_y(0) + 1.0
            top = channel_y(rows) + channel_h
            if net == "VA":
                bottom = va_line[0]
            elif net == "VSSA":
                bottom = min(e_lines[i][0] for i in e_lines)
            elif net == "VBG":
                top = vbg_line[1]
            box("M3", x - bus_w / 2, bottom, x + bus_w / 2, top)
        x = bus_x[(side_name, "VBG")]
        cuts("V3", x - bus_w / 2, vbg_line[0], x + bus_w / 2, vbg_line[1],
             ["strap_r1a_ohm", "strap_r1b_ohm"] if side_name == "left" else None)
    box("M4", bus_x[("left", "VBG")] - bus_w / 2, vbg_line[0], bus_x[("right", "VBG")] + bus_w / 2, vbg_line[1])
    drawing.add(["strap_r1a_ohm", "strap_r1b_ohm"], sheet["M4"] * abs(bus_x[("left", "VBG")]) / (vbg_line[1] - vbg_line[0]))
    drawing.label("M4", "VBG", -2.0, vbg_line[0], 2.0, vbg_line[1])
    drawing.label("M4", "VA", bus_x[("left", "VA")] + 1.5, va_line[0], bus_x[("left", "VA")] + 5.5, va_line[1])
    e_label = e_lines[0]
    drawing.label("M4", "VSSA", bus_x[("left", "VSSA")] + 1.5, e_label[0], bus_x[("left", "VSSA")] + 5.5, e_label[1])

    # bus figures: each branch's terminal runs along its bus to the far end
    for name, net, channel, row, slot in terminals:
        if name == "r2":
            continue
        y = track_y(channel, next(item[4] for item in segments[channel] if item[3] == name and ("unit", row, slot) in item[2] and item[2][-1][0] == "bus"))
        if net == "VA":
            length = y - va_line[1]
        elif net == "VSSA":
            length = y - max(e_lines[i][1] for i in e_lines)
        elif net == "VBG":
            length = vbg_line[0] - y
        else:
            length = 0.0
        drawing.add([f"strap_{name}_ohm"], sheet["M3"] * abs(length) / bus_w)

    # R2: the VB junction at its first unit (sense and current apart), the trunk at its last
    name, net, channel, row, slot = vb_terminal
    x1, x2 = slot_x(slot) + 0.02, slot_x(slot) + unit_w - 0.02
    y1, y2 = bar(channel, row)
    up = channel == row + 1
    pad = (y2, y2 + stub_zone - 0.2) if up else (y1 - stub_zone + 0.2, y1)
    box("M1", x1, pad[0], x2, pad[1])
    sense = (pad[0], pad[0] + 0.7) if up else (pad[1] - 0.7, pad[1])
    junction = (pad[0] + 1.1, pad[1]) if up else (pad[0], pad[1] - 1.1)
    stack("M1", "M4", x1, junction[0], x2, junction[1], [f"strap_r1b_ohm", f"strap_r3b_ohm"])
    vb_sense_x = (slot_x(slot) + unit_w / 2 - 0.4, slot_x(slot) + unit_w / 2 + 0.4)
    stack("M1", "M5", vb_sense_x[0], sense[0], vb_sense_x[1], sense[1])
    vb_line = junction
    wire("M4", bus_x[("left", "VB")] - bus_w / 2, vb_line[0], x2, vb_line[1], ["strap_r1b_ohm", "strap_r3b_ohm"])
    wire("M4", x1, vb_line[0], bus_x[("right", "VB")] + bus_w / 2, vb_line[1])
    for side_name in ("left", "right"):
        x = bus_x[(side_name, "VB")]
        cuts("V3", x - bus_w / 2, vb_line[0], x + bus_w / 2, vb_line[1])
    drawing.label("M4", "VB", bus_x[("left", "VB")] + 1.5, vb_line[0], bus_x[("left", "VB")] + 5.5, vb_line[1])
    box("M5", vb_sense_x[0], gate_b_y[0], vb_sense_x[1], sense[1])
    stack("M2", "M5", vb_sense_x[0], gate_b_y[0], vb_sense_x[1], gate_b_y[1])
    if abs(vb_sense_x[0] - va_sense_x[0]) < 2.0:
        raise SystemExit("the VA and VB sense lines coincide")

    name, net, channel, row, slot = vc_terminal
    x1, x2 = slot_x(slot) + 0.02, slot_x(slot) + unit_w - 0.02
    y1, y2 = bar(channel, row)
    up = channel == row + 1
    pad = (y2, y2 + stub_zone - 0.2) if up else (y1 - stub_zone + 0.2, y1)
    stack("M1", "M3", x1, pad[0], x2, pad[1], ["strap_r2_ohm"])
    wire("M3", trunk_left, lowest, trunk_right, pad[1], ["strap_r2_ohm"])
    drawing.add(["strap_r2_ohm"], 1.0 / vc_rows)

    # REPORT
    width = drawing.top.dbbox().width()
    height = drawing.top.dbbox().height()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    r2_ohm = counts["r2"] * 260.0 * unit_l / unit_w
    print(f"rows = {rows}")
    print(f"units_per_row = {columns}")
    print(f"tracks_per_channel = {depth}")
    print(f"jumpers = {len(jumpers)}")
    print(f"hbt_tie_distance_um = {worst:.2f}")
    print(f"width_um = {width:.2f}")
    print(f"height_um = {height:.2f}")
    # dummies as drawn, every terminal on one net: the extraction step drops exactly these
    print(f"dummy_npn13g2 = {sum(cluster_of(r, c) is None for r in range(side) for c in range(side))}")
    print(f"dummy_rppd = {sum(line.count('dummy') for line in grid)}")
    print(f"dummy_sg13_hv_pmos = {order.count('dummy')}")
    for name in RESISTORS:
        print(f"strap_{name}_ohm = {drawing.straps.get(f'strap_{name}_ohm', 0.0):.3f}")
    share = drawing.straps["strap_r2_ohm"] / r2_ohm * 100
    print(f"strap_r2_share_pct = {share:.4f}")
    if share >= 0.1:
        raise SystemExit(f"R2's straps are {share:.3f} % of R2, over 0.1 %")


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
