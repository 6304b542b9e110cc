"""bgr_bias, the PTAT bias of fieref, drawn from the kit's PCells.

One row of devices with their active areas on y = 0: the NMOS (MN1 and MN2 in a common-
centroid row of equal fingers, then the rest), the PMOS in one n-well, and RB's rppd units at
the right. Sources and drains drop on Metal1 stubs to Metal2 tracks below the row, gates rise
to Metal2 tracks above it, and a Metal3 riser joins a net's two tracks. MK (200 um long)
lies under the lower tracks with a substrate tie along its length."""
import os
import sys

import kit
from kit import SPACE, Kit, snap, um

OUTPUT = os.path.join(kit.ROOT, "build", "gds", "bgr_bias.gds")
PORTS = ["PB", "PC", "NB", "PBT", "KICK", "TENH", "PDH", "PDL", "VDDA", "VSSA"]

STUB = 0.4          # Metal1 stub from a terminal to its track (and Metal3 riser)
TRACK = 0.5         # Metal2 track: one row of Via1 cuts
PITCH = 0.9         # between tracks
GAP = 1.0           # between the active areas of unmatched devices
FINGER_GAP = 0.6    # between the fingers of the centroid row
TIE_GAP = 1.8       # from a device's active area to a tie column (beyond its ThickGateOx)
ROW_TIE = 8.0       # height of a tie column in the NMOS row; 4 um in the n-well

# RB: rppd units as the core's (2 x 28 um), in one chain, a dummy unit at each end
UNIT_W, UNIT_L, RB_UNITS = 2.0, 28.0, 20
RB_Y = 1.0          # bottom of the units' bodies; their contact bars lie 0.13 to 0.43 beyond
UNIT_PITCH = UNIT_W + 0.4   # units abut at their EXTBlock

# MN1 and MN2: 8 um fingers, L 2 um, each on its own active area at one pitch, so every
# finger sees the same surroundings; A = MN1, B = MN2 (K = 8), D = dummy on VSSA
FINGER_W, FINGER_L = 8.0, 2.0
CENTROID = "DBBBBABBBBD"
ROLES = {"A": ("VSSA", "NB", "NB"), "B": ("NR", "NB", "PB"), "D": ("VSSA", "VSSA", "VSSA")}

# MK: 0.5 x 200 um, one device as the schematic gives it, left end 2.5 um before the row
MK_W, MK_L, MK_X = 0.5, 200.0, -2.5


class Bias:
    def __init__(self):
        self.k = Kit("bgr_bias")
        self.metal = []     # (layer, net, box): drawn metal, checked for clearance
        self.pins = []      # (kind, net, x, y): "low" drops to a lower track, "rise" and "up" climb

    def m1(self, net, x1, y1, x2, y2, layer="M1"):
        box = self.k.box(layer, x1, y1, x2, y2)
        self.metal.append((layer, net, box))

    # DEVICES
    def mos(self, pmos, x, y, w, l, left, gate, right, head=None, pin=True):
        # one finger at (x, y); left and right strips carry 'left' and 'right', the gate head
        # rises above the active area at 'head' (default its middle), 2 um wide at most
        k = self.k
        k.pcell("pmosHV" if pmos else "nmosHV", x, y, w=um(w), l=um(l), ng="1")
        g1, g2 = snap(x + 0.34), snap(x + 0.34 + l)
        middle = snap((g1 + g2) / 2 if head is None else head)
        h1, h2 = max(g1, snap(middle - 1.0)), min(g2, snap(middle + 1.0))
        k.box("GatPoly", h1, y + w, h2, y + w + 0.95)
        count = int((h2 - h1 - 0.36) / 0.36 + 1e-6) + 1
        start = snap((h1 + h2) / 2 - ((count - 1) * 0.36 + 0.16) / 2)
        for number in range(count):
            c = start + number * 0.36
            k.box("Cont", c, y + w + 0.55, c + 0.16, y + w + 0.71)
        pad = (y + w + 0.45, y + w + 0.81)
        strips = (snap(x + 0.15), snap(x + l + 0.53))
        self.m1(gate, h1, pad[0], h2, pad[1])
        for net, centre in zip((left, right), strips):
            self.metal.append(("M1", net, (centre - 0.08, y, centre + 0.08, y + w)))
        if gate == left == right:
            # a dummy: the gate pad joined to the left strip
            self.m1(gate, strips[0] - STUB / 2, y + w - 0.5, strips[0] + STUB / 2, pad[1])
            self.m1(gate, strips[0] - STUB / 2, pad[0], h2, pad[1])
        elif pin:
            self.pins.append(("up", gate, middle, pad[0]))
        return strips, middle, x + l + 0.68

    def row(self, pmos, x, devices, gap=GAP):
        # devices: (name, w, l, left, gate, right) side by side from x; returns the end of the
        # last active area and each device's strips and gate
        placed = {}
        start = x
        for name, w, l, left, gate, right in devices:
            strips, middle, end = self.mos(pmos, x, 0.0, w, l, left, gate, right)
            for net, centre in zip((left, right), strips):
                self.pins.append(("low", net, centre, 0.3))
            placed[name] = (strips, middle)
            x = snap(end + gap)
        end = x - gap
        margin = 0.62 if pmos else 0.27
        top = max(w for _, w, _, _, _, _ in devices) + (0.62 if pmos else 0.52)
        self.k.box("ThickGateOx", start - margin, -(0.62 if pmos else 0.52), end + margin, top)
        return end, placed

    def tie_column(self, x, height, well=False):
        # a ptap1 (or an ntap1, 1 um wide) column from y = 0, its stub to VSSA (VDDA)
        net = "VDDA" if well else "VSSA"
        if well:
            self.k.well_tie(x, 0.0, 1.0, height)
        else:
            self.k.tie(x, 0.0, 1.0, height)
        self.metal.append(("M1", net, (x + 0.08, 0.08, x + 0.92, height - 0.08)))
        self.pins.append(("low", net, x + 0.5, 0.3))
        return x + 1.0

    # CHECK
    def check(self):
        # Metal1 and Metal3 of different nets at least SPACE apart
        for i, (layer, net, a) in enumerate(self.metal):
            for other_layer, other_net, b in self.metal[i + 1:]:
                if layer != other_layer or net == other_net:
                    continue
                dx = max(b[0] - a[2], a[0] - b[2])
                dy = max(b[1] - a[3], a[1] - b[3])
                if dx < SPACE - 1e-6 and dy < SPACE - 1e-6:
                    raise SystemExit(f"{layer} of {net} and {other_net} too close at {a} {b}")


def levels(spans):
    # left-edge assignment: nets whose spans do not meet share a track level
    ends, level = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1][0]):
        for number, last in enumerate(ends):
            if left >= last + SPACE:
                ends[number] = right
                level[net] = number
                break
        else:
            ends.append(right)
            level[net] = len(ends) - 1
    return level, len(ends)


def main():
    # RB's units must add up to the schematic's single RB (LVS does not compare the bodies)
    rb_w, rb_l = kit.schematic_size("bgr_bias", "RB")
    if abs(rb_w - UNIT_W) > 1e-3 or abs(rb_l - RB_UNITS * UNIT_L) > 1e-3:
        raise SystemExit(f"RB is {rb_w} x {rb_l} um in the schematic, drawn {RB_UNITS} x {UNIT_L} um units of {UNIT_W} um")
    b = Bias()
    k = b.k

    # NMOS ROW: tie, centroid row, tie, the rest, tie
    x = b.tie_column(0.0, ROW_TIE) + TIE_GAP
    fingers = [(f"{role}{n}", FINGER_W, FINGER_L, *ROLES[role]) for n, role in enumerate(CENTROID)]
    centroid_left = x
    x, _ = b.row(False, x, fingers, FINGER_GAP)
    centroid_right = x
    x = b.tie_column(x + TIE_GAP, ROW_TIE) + TIE_GAP
    x, nmos = b.row(False, x, [
        ("MN5", 8.0, 2.0, "VSSA", "NB", "PC"),
        ("MN6", 8.0, 2.0, "VSSA", "NB", "T1"),
        ("MN6S", 2.0, 0.5, "T1", "TENH", "PBT"),
        ("MND1", 1.0, 0.5, "VSSA", "PDH", "NB"),
        ("MKC", 0.5, 20.0, "VSSA", "KICK", "PC"),
    ])
    x = b.tie_column(x + TIE_GAP, ROW_TIE)

    # PMOS IN ONE N-WELL: tie, the matched mirror and cascodes (same orientation), tie, the
    # rest, tie
    well_left = x + 2.5
    x = b.tie_column(well_left + 1.0, 4.0, well=True) + TIE_GAP
    x, _ = b.row(True, x, [
        ("MP3C", 4.0, 1.0, "P3", "PC", "PB"),
        ("MP3", 4.0, 4.0, "VDDA", "PB", "P3"),
        ("MP4", 4.0, 4.0, "VDDA", "PB", "P4"),
        ("MP4C", 4.0, 1.0, "P4", "PC", "NB"),
    ])
    x = b.tie_column(x + TIE_GAP, 4.0, well=True) + TIE_GAP
    x, _ = b.row(True, x, [
        ("MPCD", 1.0, 8.0, "VDDA", "PC", "PC"),
        ("MPT", 2.0, 10.0, "VDDA", "PBT", "PBT"),
        ("MPTU", 1.0, 0.5, "VDDA", "TENH", "PBT"),
        ("MPD1", 1.0, 0.5, "VDDA", "PDL", "PB"),
        ("MPD2", 1.0, 0.5, "VDDA", "PDL", "PC"),
        ("MPD3", 1.0, 0.5, "VDDA", "PDL", "PBT"),
    ])
    x = b.tie_column(x + TIE_GAP, 4.0, well=True)
    well_right = x + 1.0
    k.box("NWell", well_left, -1.0, well_right, 5.0)

    # RB: units in one row, a chain from NR (first unit's bottom) to VSSA (last unit's bottom)
    slots = RB_UNITS + 2
    rb_x0 = snap(well_right + 3.0 + 1.4)

    def slot_x(slot):
        return rb_x0 + slot * UNIT_PITCH

    bottom = (RB_Y - 0.43, RB_Y - 0.13)
    top = (RB_Y + UNIT_L + 0.13, RB_Y + UNIT_L + 0.43)
    for slot in range(slots):
        k.pcell("rppd", slot_x(slot), RB_Y, w=um(UNIT_W), l=um(UNIT_L), b="0")
    for layer in ("EXTBlock", "pSD"):
        k.box(layer, slot_x(0) - 0.2, RB_Y - 0.61, slot_x(slots - 1) + UNIT_W + 0.2, RB_Y + UNIT_L + 0.61)
    for unit in range(RB_UNITS - 1):
        # unit n ends at its top when n is even, at its bottom when odd; the next starts there
        bar = top if unit % 2 == 0 else bottom
        b.m1(f"rb{unit}", slot_x(unit + 1) + 0.02, bar[0], slot_x(unit + 2) + UNIT_W - 0.02, bar[1])
    b.m1("NR", slot_x(1) + 0.02, bottom[0], slot_x(1) + UNIT_W - 0.02, bottom[1])
    b.pins.append(("low", "NR", slot_x(1) + UNIT_W / 2, bottom[1]))
    # the last unit's bottom joins the right dummy's; both dummies tie their bars on an outer strip
    b.m1("VSSA", slot_x(slots - 2) + 0.02, bottom[0], slot_x(slots - 1) + UNIT_W - 0.02, bottom[1])
    for slot, strip in ((0, slot_x(0) - 1.4), (slots - 1, slot_x(slots - 1) + UNIT_W + 0.6)):
        for bar in (bottom, top):
            b.m1("VSSA", min(strip, slot_x(slot) + 0.02), bar[0], max(strip + 0.8, slot_x(slot) + UNIT_W - 0.02), bar[1])
        b.m1("VSSA", strip, bottom[0], strip + 0.8, top[1])
        b.pins.append(("low", "VSSA", slot_x(slot) + UNIT_W / 2, bottom[1]))

    # MK: its gate head under MKC's, so the KICK riser stands on both; drain PB at its left
    # end, left of the row; source VSSA at its right end
    mk_l, mk_x = MK_L, MK_X
    mk_gate = nmos["MKC"][1]
    mk_strips = (snap(mk_x + 0.15), snap(mk_x + mk_l + 0.53))

    # TRACKS
    riser = {}
    for kind, net, px, _ in b.pins:
        if kind == "up" and net not in riser and any(p[0] == "low" and p[1] == net for p in b.pins):
            riser[net] = px
    riser["KICK"] = mk_gate
    lower_pins = [(n, px) for kd, n, px, _ in b.pins if kd == "low"]
    lower_pins += [("PB", mk_strips[0]), ("VSSA", mk_strips[1]), ("KICK", mk_gate)]
    lower_pins += list(riser.items())
    upper_pins = [(n, px) for kd, n, px, _ in b.pins if kd == "up"]

    def spans_of(pins):
        spans = {}
        for net, px in pins:
            left, right = spans.get(net, (px, px))
            spans[net] = (min(left, px), max(right, px))
        return {net: (snap(l - STUB), snap(r + STUB)) for net, (l, r) in spans.items()}

    lower, upper = spans_of(lower_pins), spans_of(upper_pins)
    lower_level, lower_count = levels(lower)
    upper_level, upper_count = levels(upper)
    up0 = snap(max(FINGER_W, 4.0) + 0.81 + 0.6)

    def lower_y(net):
        y2 = -1.0 - lower_level[net] * PITCH
        return y2 - TRACK, y2

    def upper_y(net):
        y1 = up0 + upper_level[net] * PITCH
        return y1, y1 + TRACK

    for net, (left, right) in lower.items():
        k.box("M2", left, lower_y(net)[0], right, lower_y(net)[1])
    for net, (left, right) in upper.items():
        k.box("M2", left, upper_y(net)[0], right, upper_y(net)[1])

    # MK and its tie, under the lowest track
    lowest = min(lower_y(net)[0] for net in lower)
    mk_y = snap(lowest - SPACE - (MK_W + 0.81))   # its gate pad clear of the stubs above
    b.mos(False, mk_x, mk_y, MK_W, mk_l, "PB", "KICK", "VSSA", head=mk_gate, pin=False)
    b.pins += [("rise", "PB", mk_strips[0], mk_y + 0.3), ("rise", "VSSA", mk_strips[1], mk_y + 0.3),
               ("rise", "KICK", mk_gate, mk_y + MK_W + 0.45)]
    tie_y = mk_y - 0.52 - 1.0 - 1.0   # 1 um tall, 1 um beyond MK's ThickGateOx
    k.tie(mk_x, tie_y, mk_l + 0.68, 1.0)
    b.m1("VSSA", mk_x + 0.08, tie_y + 0.08, mk_x + mk_l + 0.6, tie_y + 0.92)
    b.m1("VSSA", mk_strips[1] - STUB / 2, tie_y + 0.5, mk_strips[1] + STUB / 2, mk_y + 0.3)

    # STUBS, Via1 on the tracks, risers
    for kind, net, px, py in b.pins:
        y1, y2 = upper_y(net) if kind == "up" else lower_y(net)
        x1, x2 = px - STUB / 2, px + STUB / 2
        if kind == "low":
            b.m1(net, x1, y1, x2, py)
        else:
            b.m1(net, x1, py, x2, y2)
        k.cuts("V1", x1, y1, x2, y2)
    for net, px in riser.items():
        x1, x2 = px - STUB / 2, px + STUB / 2
        b.m1(net, x1, lower_y(net)[0], x2, upper_y(net)[1], layer="M3")
        k.cuts("V2", x1, lower_y(net)[0], x2, lower_y(net)[1])
        k.cuts("V2", x1, upper_y(net)[0], x2, upper_y(net)[1])

    # PORTS: each on the left end of its longer track
    for net in PORTS:
        tracks = [(lower[net], lower_y)] if net in lower else []
        tracks += [(upper[net], upper_y)] if net in upper else []
        (left, right), place = max(tracks, key=lambda track: track[0][1] - track[0][0])
        y1, y2 = place(net)
        k.label("M2", net, left, y1, min(right, left + 1.0), y2)

    b.check()
    k.write(OUTPUT)
    width, height = k.extent()
    print(f"lower_tracks = {lower_count}")
    print(f"upper_tracks = {upper_count}")
    print(f"centroid_row_um = {centroid_right - centroid_left:.2f}")
    print(f"rb_units = {RB_UNITS}")
    print(f"rb_squares = {RB_UNITS * UNIT_L / UNIT_W:g}")
    print(f"width_um = {width:.2f}")
    print(f"height_um = {height:.2f}")
    print(f"area_um2 = {width * height:.0f}")
    # dummies as drawn, every terminal on one net: the extraction step drops exactly these
    print(f"dummy_sg13_hv_nmos = {CENTROID.count('D')}")
    print("dummy_sg13_hv_pmos = 0")
    print("dummy_rppd = 2")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--plot":
        kit.plot(OUTPUT, sys.argv[2])
    elif len(sys.argv) == 1:
        main()
    else:
        raise SystemExit("usage: bgr_bias.py [--plot PNG]")
