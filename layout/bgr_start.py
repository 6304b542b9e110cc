"""bgr_start's layout: the start-up of fieref, compact, with no matching and no dummies.

Two rows of thick-oxide devices over one channel of Metal2 tracks:
- the top row holds MPS alone, its 60 um gate drawn as one straight finger, which sets the
  block's width;
- the n-well tie (VDDA) runs under MPS and over the small PMOS, in two pieces on either
  side of MPS's gate head, so that MPS's source and every small PMOS source reach it on
  short Metal1;
- the lower row holds the small PMOS (MPN1, MPN2, MPK, MPI) in the same n-well and, beyond
  the well's edge, the NMOS (MNN1, MNN2, MNK, MNS) beside a substrate-tie bar;
- every drain and gate drops on Metal1 to its Metal2 track in the channel below the row
  (MPS's drain on Metal2, across the n-well tie), and the NMOS sources drop to the
  substrate-tie rail (VSSA) under the channel; MPS's gate (VSSA) drops to the tie bar.
The 60 um gate is one finger because the netlist has one device: LVS does not merge MOS
in series, and the block stays 63 um by 12 um with it."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import ROOT, Kit, plot, snap  # noqa: E402

OUTPUT = os.path.join(ROOT, "build", "gds", "bgr_start.gds")

# DEVICES as in bgr_start.sch: name, w, l, left net, gate net, right net (um)
PMOS = [
    ("MPN1", 1.0, 0.5, "VDDA", "SN", "IG"),
    ("MPN2", 1.0, 0.5, "VDDA", "PDL", "IG"),
    ("MPK", 1.0, 0.5, "VDDA", "IG", "KICK"),
    ("MPI", 0.3, 4.0, "VDDA", "IG", "INJ"),
]
NMOS = [
    ("MNN1", 1.0, 0.5, "IG", "SN", "NN"),
    ("MNN2", 1.0, 0.5, "NN", "PDL", "VSSA"),
    ("MNK", 1.0, 0.5, "VSSA", "IG", "KICK"),
    ("MNS", 1.0, 4.0, "SN", "VBG", "VSSA"),
]
MPS = ("MPS", 0.3, 60.0, "VDDA", "VSSA", "SN")
PORTS = ["VBG", "KICK", "INJ", "PDL", "VDDA", "VSSA"]

# GEOMETRY (um). The lower row's actives start at y = 0.
GAP = 1.0            # active to active inside a group
WELL = 0.62          # NWell beyond P+ active, and from NWell to N+ active (NW.c1, NW.d1)
WELL_GAP = 0.8       # from the well's edge to the first NMOS, beyond NW.d1
TAP_Y = 2.3          # n-well tie, 1 um tall (NBL.a): its well clears the NMOS by NW.d1
MPS_Y = 4.1          # MPS's active: above the tie's active by its pSD's 0.4 and a margin
HEAD = (-0.95, -0.71, -0.55)   # gate head below the active: poly's end, contact's bottom, top
TIE_GAP = 1.0        # from MPS's gate head to the n-well tie's pieces
TRACK_W = 0.4        # Metal2 tracks
TRACK_PITCH = 0.8
TRACK_TOP = -1.4     # the first track's middle, clear of the gate heads' Metal1
TRACK_GAP = 0.6      # between two nets' segments on one track
PAD = 0.31           # Metal1 landing under a Via1 (0.19 cut, 0.06 around)
STRIP = 0.16         # the PCell's own Metal1 over a contact column


def main():
    kit = Kit("bgr_start")
    box = kit.box
    drops = []        # (net, x, top, layer): drops that end on a track
    to_rail = []      # (x, top): VSSA drops to the substrate-tie rail

    def device(spec, kind, x, y):
        # one PCell, its gate head below the active; returns the three terminals' x
        name, w, l, left, gate, right = spec
        kit.pcell(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng="1")
        xs = (x + 0.15, x + 0.34 + l / 2, x + l + 0.53)
        return name, w, l, left, gate, right, xs

    def landing(xc, yc):
        # a Metal1 pad, one Via1 cut, a Metal2 pad
        for layer in ("M1", "M2"):
            box(layer, xc - PAD / 2, yc - PAD / 2, xc + PAD / 2, yc + PAD / 2)
        kit.cuts("V1", xc - PAD / 2, yc - PAD / 2, xc + PAD / 2, yc + PAD / 2)

    def gate_head(xc, y, width=0.5):
        # poly from the gate down past Cnt.e, one contact, its Metal1 pad
        half = min(width, 0.5) / 2
        box("GatPoly", xc - half, y + HEAD[0], xc + half, y - 0.18)
        box("Cont", xc - 0.08, y + HEAD[1], xc + 0.08, y + HEAD[2])
        box("M1", xc - STRIP / 2, y + HEAD[1] - 0.05, xc + STRIP / 2, y + HEAD[2] + 0.05)

    # LOWER ROW: PMOS, then the well's edge, then NMOS and the tie bar
    x = 1.0
    placed = []
    for spec in PMOS:
        placed.append(("pmosHV",) + device(spec, "pmosHV", x, 0.0))
        x += spec[2] + 0.68 + GAP
    pmos_right = x - GAP
    x = pmos_right + WELL + WELL_GAP
    for spec in NMOS:
        placed.append(("nmosHV",) + device(spec, "nmosHV", x, 0.0))
        x += spec[2] + 0.68 + GAP
    bar_x = x        # the tie bar beside the NMOS, 1 um wide

    nn = []
    for kind, name, w, l, left, gate, right, xs in placed:
        gate_head(xs[1], 0.0, l)
        drops.append((gate, xs[1], HEAD[2] + 0.05, "M1"))
        for net, xt in ((left, xs[0]), (right, xs[2])):
            if net == "VDDA":
                box("M1", xt - STRIP / 2, 0.0, xt + STRIP / 2, TAP_Y + 0.5)
            elif net == "VSSA":
                to_rail.append((xt, w))
            elif net == "NN":
                nn.append(xt)
            else:
                drops.append((net, xt, w, "M1"))
    # NN: MNN1's right terminal to MNN2's left one, across the gap between them
    box("M1", min(nn) - STRIP / 2, 0.3, max(nn) + STRIP / 2, 0.7)

    # TOP ROW: MPS, one finger of 60 um, its source over the tie's left end
    name, w, l, left, gate, right = MPS
    kit.pcell("pmosHV", 0.0, MPS_Y, w=f"{w:g}u", l=f"{l:g}u", ng="1")
    mps_right = l + 0.68
    box("M1", 0.15 - STRIP / 2, TAP_Y + 0.5, 0.15 + STRIP / 2, MPS_Y + w)
    # its drain crosses the n-well tie on Metal2 to its track; its gate (VSSA) drops on
    # Metal1 through a gap in the tie to the tie bar beside the NMOS
    drain = (l + 0.53, MPS_Y + w / 2)
    landing(*drain)
    drops.append((right, drain[0], drain[1], "M2"))
    bar_mid = bar_x + 0.5
    gate_head(bar_mid, MPS_Y)
    box("M1", bar_mid - STRIP / 2, 0.6, bar_mid + STRIP / 2, MPS_Y + HEAD[2])

    # N-WELL TIE (VDDA) along MPS, within LU.a of all its P+ active, in two pieces on
    # either side of MPS's gate head
    tap_left = 0.0
    kit.well_tie(tap_left, TAP_Y, bar_mid - TIE_GAP - tap_left, 1.0)
    kit.well_tie(bar_mid + TIE_GAP, TAP_Y, mps_right - bar_mid - TIE_GAP, 1.0)
    kit.label("M1", "VDDA", tap_left + 0.16, TAP_Y + 0.03, tap_left + 2.16, TAP_Y + 0.97)

    # CHANNEL: each net's segment on the first track where it clears the others
    spans = {}
    for net, xt, top, layer in drops:
        low, high = spans.get(net, (xt, xt))
        spans[net] = (min(low, xt), max(high, xt))
    tracks = []        # per track, the segments' (left, right)
    track_of = {}
    for net in sorted(spans, key=lambda n: spans[n][0]):
        low, high = spans[net]
        left, right = low - PAD / 2 - 0.05, high + PAD / 2 + 0.05
        if net in PORTS and right - left < 2.0:
            right = left + 2.0
        for number, used in enumerate(tracks):
            if all(right + TRACK_GAP <= a or left >= b + TRACK_GAP for a, b in used):
                break
        else:
            number = len(tracks)
            tracks.append([])
        tracks[number].append((left, right))
        track_of[net] = (number, left, right)
    for net, (number, left, right) in track_of.items():
        y = TRACK_TOP - number * TRACK_PITCH
        if net in PORTS:
            kit.label("M2", net, left, y - TRACK_W / 2, right, y + TRACK_W / 2)
        else:
            box("M2", left, y - TRACK_W / 2, right, y + TRACK_W / 2)
    for net, xt, top, layer in drops:
        number = track_of[net][0]
        y = TRACK_TOP - number * TRACK_PITCH
        if layer == "M2":
            # no other net's segment may lie between the landing and the track
            for above in range(number):
                if any(a <= xt <= b for a, b in tracks[above]):
                    raise SystemExit(f"{net}'s Metal2 drop at x {xt:.2f} crosses track {above}")
            box("M2", xt - TRACK_W / 2, y, xt + TRACK_W / 2, top)
            continue
        box("M1", xt - STRIP / 2, y, xt + STRIP / 2, top)
        box("M1", xt - PAD / 2, y - PAD / 2, xt + PAD / 2, y + PAD / 2)
        kit.cuts("V1", xt - PAD / 2, y - PAD / 2, xt + PAD / 2, y + PAD / 2)

    # SUBSTRATE TIES (VSSA): the rail under the channel and the bar beside the NMOS
    lowest = TRACK_TOP - (len(tracks) - 1) * TRACK_PITCH
    rail_top = snap(lowest - TRACK_W / 2 - 0.5)
    rail = (rail_top - 1.0, rail_top)
    kit.tie(0.0, rail[0], bar_x + 1.0, 1.0)
    bar_bottom = rail_top + 0.5
    kit.tie(bar_x, bar_bottom, 1.0, 1.0 - bar_bottom)
    box("M1", bar_x + 0.08, rail_top - 0.2, bar_x + 0.92, bar_bottom + 0.3)
    for xt, top in to_rail:
        box("M1", xt - STRIP / 2, rail_top - 0.2, xt + STRIP / 2, top)
    kit.label("M1", "VSSA", 0.16, rail[0] + 0.03, 2.16, rail[1] - 0.03)

    # WELL AND THICK OXIDE: one n-well over the tie, MPS and the small PMOS; one
    # ThickGateOx over every device and tie
    box("NWell", -WELL, TAP_Y - WELL, mps_right + WELL, MPS_Y + w + WELL)
    box("NWell", -WELL, -WELL, pmos_right + WELL, TAP_Y)
    box("ThickGateOx", -1.0, rail[0] - 0.5, mps_right + 1.0, MPS_Y + w + 1.0)

    # REPORT
    kit.write(OUTPUT)
    width, height = kit.extent()
    print("mps_fingers = 1")
    print(f"tracks = {len(tracks)}")
    print(f"width_um = {width:.2f}")
    print(f"height_um = {height:.2f}")
    print(f"area_um2 = {width * height:.1f}")
    # no dummies: scripts/dummies.tcl reads these lines and drops none
    print("dummy_sg13_hv_nmos = 0")
    print("dummy_sg13_hv_pmos = 0")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--plot":
        plot(OUTPUT, sys.argv[2])
    elif len(sys.argv) == 1:
        main()
    else:
        raise SystemExit("usage: bgr_start.py [--plot PNG]")
