"""What every layout script of fieref repeats: the kit's PCells loaded and placed one at a
time, boxes on named layers, via arrays and stacks, port labels and substrate ties.
Nothing here places a device of its own accord or routes a net."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT_PYTHON = os.path.join(KIT, "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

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
SPACE = 0.3        # between unrelated metal: above every wide-line rule below 10 um
WIDE_SPACE = 0.6   # beside metal 10 um wide or more (M1.f, Mn.f)
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    # a PCell length parameter
    return f"{snap(value):.3f}u"


class Kit:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {layer: self.layout.layer(*pair) for layer, pair in LAYERS.items()}
        self.library = db.Library.library_by_name("SG13_dev")
        self.variants = {}

    # SHAPES
    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if right - left < 0.004 or top - bottom < 0.004:
            raise ValueError(f"empty {layer} box at {x1:.3f} {y1:.3f}")
        self.top.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))
        return left, bottom, right, top

    def cuts(self, cut, x1, y1, x2, y2):
        # as many cuts as the box holds at the rules' pitch, centred; returns their count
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
        return columns * rows

    def stack(self, bottom, top, x1, y1, x2, y2, pads=True):
        # metal pads and cut arrays from metal 'bottom' up to metal 'top' over one box
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            if pads:
                self.box(METALS[level], x1, y1, x2, y2)
            if level < high:
                self.cuts(CUTS[level], x1, y1, x2, y2)

    def label(self, layer, text, x1, y1, x2, y2):
        # a port: the metal, its pin shape and the net's name on the text purpose
        number = LAYERS[layer][0]
        self.box(layer, x1, y1, x2, y2)
        pin = self.layout.layer(number, 2)
        self.top.shapes(pin).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        mark = self.layout.layer(number, 25)
        centre = db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))
        self.top.shapes(mark).insert(db.DText(text, db.DTrans(centre)))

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

    def bbox(self, cell, x, y, rotation=0):
        # a placed cell's extent, from the cell and its placement
        box = cell.dbbox().transformed(db.DCplxTrans(1, rotation, False, db.DVector(snap(x), snap(y))))
        return box.left, box.bottom, box.right, box.top

    def tie(self, x, y, w, l):
        # a substrate tie (ptap1) of w x l um with its lower left corner at (x, y)
        return self.pcell("ptap1", x, y, w=um(w), l=um(l))

    def well_tie(self, x, y, w, l):
        # an n-well tie (ntap1) of w x l um with its lower left corner at (x, y)
        return self.pcell("ntap1", x, y, w=um(w), l=um(l))

    # OUTPUT
    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)

    def extent(self):
        box = self.top.dbbox()
        return box.width(), box.height()


def plot(gds, path):
    # batch render of a written GDS: devices, Metal1 to Metal5, no text
    import klayout.lay as lay
    if not os.path.exists(gds):
        raise SystemExit(f"{gds} is missing: make gds first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (31, 0), (128, 0), (36, 0)}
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


def schematic_size(cell, device):
    """A device's w and l in um from the block's xschem netlist (build/netlist/CELL.spice),
    so that a script can stop when its drawing no longer adds up to the schematic: LVS does
    not compare resistor bodies."""
    path = os.path.join(ROOT, "build", "netlist", f"{cell}.spice")
    if not os.path.exists(path):
        raise SystemExit(f"{path} is missing: make netlists first")
    for line in open(path):
        words = line.split()
        if words and words[0].upper() == f"X{device}".upper():
            values = dict(word.split("=", 1) for word in words if "=" in word)
            return float(values["w"]) * 1e6, float(values["l"]) * 1e6
    raise SystemExit(f"{path} has no device {device}")
