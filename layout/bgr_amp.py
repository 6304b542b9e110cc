"""bgr_amp: the error amplifier's mirror load, the second stage and its clamp, the output
source and the tail, the compensation, the VBG filter plates and the source gate filter.
Every device is placed once from the kit's PCells and every strap is drawn here.

Floor plan, from the bottom: the MIM plates (CF, CC); a channel with RZ and the VBG and D1
lines; the n-channel row in a substrate-tie ring; a channel with the PDH and PC lines; the
p-channel row with its n-well tie; the GF line, RF and CG. VDDA's metal stays in the
p-channel row and above, beyond the tie ring and the PDH and PC lines, so none runs over
or beside D1, D2 or VBG."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import ROOT, Kit, db, plot, schematic_size, um  # noqa: E402

OUTPUT = os.path.join(ROOT, "build", "gds", "bgr_amp.gds")

# A transistor's side strips reach M2 lanes beyond its bus-side edge, nearest first; the
# tie strip lies beyond them, and the tie net's strips run straight into it.
LANES = [(0.6, 1.4), (2.0, 2.8)]
TIE = (3.2, 4.2)
GAP = 2.0           # between the Activ of neighbouring devices
FINGER_GAP = 1.2    # between the mirror's fingers
# RF as one bent rppd (the kit's PCell): 41 segments of 140.755 um, 40 bends at 0.18 um,
# which the kit's model reads as 5800.04 um, the schematic's 5800 um
RF_W, RF_SEGMENT, RF_BENDS, RF_SPACE = 0.5, 140.755, 40, 0.18
CF_SIDE, CC_SIDE, CG_SIDE = 57.7, 51.6, 32.0
CG_LENGTH = 48.0   # CG's height: 2.3 pF, so GF's parasitics weigh less against it
PLATE = 0.6         # the cmim PCell's Metal5 beyond its MIM


def mos(k, kind, x, y, w, l, ng, gate, strips, lanes, up=1, tie=None):
    """One PCell at Activ's lower left (x, y); the gate bar on its 'up' side (+1 above,
    -1 below), strips in 'lanes' to their M2 lane on the other side, tie strips to the tie,
    strips on the gate's net up to the bar. Returns the bar, the buses and the extent."""
    fw = w / ng
    k.pcell(kind, x, y, w=um(w), l=um(l), ng=str(ng))
    pitch = l + 0.38

    def gy(d):   # beyond the gate-side edge
        return y + fw + d if up > 0 else y - d

    def by(d):   # beyond the bus-side edge
        return y - d if up > 0 else y + fw + d

    g0, g1 = x + 0.34, x + 0.34 + (ng - 1) * pitch + l
    for i in range(ng):
        gx = x + 0.34 + i * pitch
        k.box("GatPoly", gx, gy(0), gx + l, gy(0.95))
        count = int((l - 0.2 - 0.16) / 0.36) + 1
        start = gx + (l - (count - 1) * 0.36 - 0.16) / 2
        for c in range(count):
            k.box("Cont", start + c * 0.36, gy(0.55), start + c * 0.36 + 0.16, gy(0.71))
    k.box("GatPoly", g0, gy(0.3), g1, gy(0.95))
    bar = k.box("M1", g0, gy(0.45), g1, gy(0.81))
    spans = {}
    for j, net in enumerate(strips):
        cx = x + 0.15 + j * pitch
        if net == gate:
            k.box("M1", cx - 0.08, gy(-0.1), cx + 0.08, gy(0.81))
            k.box("M1", min(cx - 0.08, g0), gy(0.45), max(cx + 0.08, g1), gy(0.81))
        if net in lanes:
            near, far = LANES[lanes[net]]
            k.box("M1", cx - 0.155, by(0), cx + 0.155, by(far))
            k.cuts("V1", cx - 0.155, by(near), cx + 0.155, by(far))
            spans.setdefault(net, []).append(cx)
        elif net == tie:
            k.box("M1", cx - 0.155, by(0), cx + 0.155, by(sum(TIE) / 2))
    buses = {}
    for net, xs in spans.items():
        near, far = LANES[lanes[net]]
        buses[net] = k.box("M2", min(xs) - 0.155, by(near), max(xs) + 0.155, by(far))
    strip_x = [x + 0.15 + j * pitch for j in range(ng + 1)]
    return {"bar": bar, "buses": buses, "x": (x, x + ng * pitch + 0.3), "strips": strip_x}


def top_via(k, x, y):
    # one TopVia1 centred at (x, y) on a Metal5 pad of at least 0.62 um
    k.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def main():
    # RF's segments and bends must add up to the schematic's RF as the kit's model reads a
    # bent rppd, (b + 1) l + b (2 / 1.85 (w + 0.006) + ps) (LVS does not compare the bodies)
    rf_w, rf_l = schematic_size("bgr_amp", "RF")
    drawn_l = (RF_BENDS + 1) * RF_SEGMENT + RF_BENDS * (2 / 1.85 * (RF_W + 0.006) + RF_SPACE)
    if abs(rf_w - RF_W) > 1e-3 or abs(rf_l - drawn_l) > 0.1:
        raise SystemExit(f"RF is {rf_w} x {rf_l} um in the schematic, drawn {drawn_l:.2f} um long")
    k = Kit("bgr_amp")
    k.layers["TopVia1"] = k.layout.layer(125, 0)
    k.layers["TopMetal1"] = k.layout.layer(126, 0)
    box, cuts, stack = k.box, k.cuts, k.stack

    # N-CHANNEL ROW: Activ's bottom at y = 0, gate bars above, lanes and the tie below
    # MNPD1 | dummy A B B A dummy (A = MN3, B = MN4) | D1 riser | MNPD2 | MN6 | MR1 | MR2 |
    # MCL | GR riser | MNPDG
    n = "nmosHV"
    tie = "VSSA"
    x = 2.0
    d = {}
    d["MNPD1"] = mos(k, n, x, 0, 1, 0.5, 1, "PDH", ["VSSA", "D1"], {"D1": 0}, tie=tie)
    x = d["MNPD1"]["x"][1] + GAP + 1.0
    fingers = []
    roles = [("VSSA", ["VSSA", "VSSA"]), ("D2", ["VSSA", "D2"]), ("D2", ["VSSA", "D1"]),
             ("D2", ["D1", "VSSA"]), ("D2", ["D2", "VSSA"]), ("VSSA", ["VSSA", "VSSA"])]
    for gate, strips in roles:
        fingers.append(mos(k, n, x, 0, 8, 16, 1, gate, strips, {"D1": 0}, tie=tie))
        x = fingers[-1]["x"][1] + FINGER_GAP
    mirror_right = fingers[-1]["x"][1]
    d1_riser = mirror_right + 2.0                       # centre of the D1 riser
    x = mirror_right + 4.0
    d["MNPD2"] = mos(k, n, x, 0, 2, 0.5, 1, "PDH", ["VSSA", "VBG"], {"VBG": 0}, tie=tie)
    x = d["MNPD2"]["x"][1] + GAP
    d["MN6"] = mos(k, n, x, 0, 38, 16, 2, "D1", ["VSSA", "VBG", "VSSA"], {"VBG": 0}, tie=tie)
    x = d["MN6"]["x"][1] + GAP
    d["MR1"] = mos(k, n, x, 0, 20, 4, 2, "GM", ["VSSA", "GM", "VSSA"], {"GM": 0}, tie=tie)
    x = d["MR1"]["x"][1] + GAP
    d["MR2"] = mos(k, n, x, 0, 20, 2, 2, "GR", ["GM", "GR", "GM"], {"GM": 0}, tie=tie)
    x = d["MR2"]["x"][1] + GAP
    d["MCL"] = mos(k, n, x, 0, 40, 2, 4, "GR", ["D1", "CL", "D1", "CL", "D1"], {"CL": 0, "D1": 1}, tie=tie)
    gr_riser = d["MCL"]["x"][1] + 2.0
    x = d["MCL"]["x"][1] + 4.0
    d["MNPDG"] = mos(k, n, x, 0, 1, 0.5, 1, "PDH", ["VSSA", "GR"], {"GR": 0}, tie=tie)
    right = d["MNPDG"]["x"][1] + 2.0
    tallest = 19.0                                      # MN6's fingers
    box("ThickGateOx", 1.5, -0.52, right - 1.5, tallest + 0.52)

    # lanes joined across devices: D1 under the mirror to MNPD1 and the riser, VBG from
    # MNPD2 to MN6, GM from MR1 to MR2
    lane = LANES[0]
    box("M2", d["MNPD1"]["buses"]["D1"][0], -lane[1], d1_riser + 0.3, -lane[0])
    box("M2", d["MNPD2"]["buses"]["VBG"][0], -lane[1], d["MN6"]["buses"]["VBG"][2], -lane[0])
    box("M2", d["MR1"]["buses"]["GM"][0], -lane[1], d["MR2"]["buses"]["GM"][2], -lane[0])
    # the mirror's gate bar (D2) across A B B A; GR's from MR2 across MCL to the GR riser
    box("M1", fingers[1]["bar"][0], fingers[1]["bar"][1], fingers[4]["bar"][2], fingers[1]["bar"][3])
    gr_bar = d["MR2"]["bar"]
    box("M1", gr_bar[0], gr_bar[1], gr_riser + 0.3, gr_bar[3])

    # substrate-tie ring (LU.b): bottom, top, and both ends
    ring_top = tallest + 1.6
    k.tie(0, -TIE[1], right, 1.0)
    k.tie(0, ring_top, right, 1.0)
    for tx in (0, right - 1.0):
        k.tie(tx, -TIE[0] + 0.4, 1.0, ring_top - 0.4 - (-TIE[0] + 0.4))
        box("M1", tx + 0.08, -TIE[1] + 0.2, tx + 0.92, ring_top + 0.8)

    # D1 riser (Metal3): from the D1 line below up to MN6's gate bar
    channel = {"vbg": (-6.2, -5.0), "d1": (-8.0, -6.8)}   # Metal4 lines below the row
    rx = (d1_riser - 0.3, d1_riser + 0.3)
    mn6_bar = d["MN6"]["bar"]
    box("M3", rx[0], channel["d1"][0], rx[1], mn6_bar[3] + 0.12)
    cuts("V2", rx[0], -lane[1], rx[1], -lane[0])
    box("M3", rx[0], mn6_bar[1] - 0.12, mn6_bar[0] + 1.2, mn6_bar[3] + 0.12)
    stack("M1", "M3", mn6_bar[0] + 0.2, mn6_bar[1], mn6_bar[0] + 1.2, mn6_bar[3])
    cuts("V3", rx[0], channel["d1"][0], rx[1], channel["d1"][1])

    # GR riser (Metal3): MCL's gate bar and MNPDG's drain lane, on up to MPCR
    gx = (gr_riser - 0.3, gr_riser + 0.3)
    stack("M1", "M3", gx[0], gr_bar[1], gx[1], gr_bar[3])
    box("M2", gx[0], -lane[1], d["MNPDG"]["buses"]["GR"][2], -lane[0])
    cuts("V2", gx[0], -lane[1], gx[1], -lane[0])

    # PDH line (Metal2) above the ring; each power-down gate rises to it in Metal2
    pdh = (ring_top + 1.8, ring_top + 2.6)
    pdh_x = []
    for key in ("MNPD1", "MNPD2", "MNPDG"):
        bx0, by0, bx1, by1 = d[key]["bar"]
        cuts("V1", bx0, by0, bx1, by1)
        box("M2", bx0, by0 - 0.06, bx1, pdh[1])
        pdh_x += [bx0, bx1]
    box("M2", min(pdh_x), pdh[0], max(pdh_x), pdh[1])
    k.label("M2", "PDH", min(pdh_x), pdh[0], min(pdh_x) + 2.0, pdh[1])

    # P-CHANNEL ROW: lane-side edge (top of Activ) at y_top, gate bars below
    pc = (pdh[1] + 0.8, pdh[1] + 1.6)
    # GF's gate bar 2.4 um clear of the PC line: GF must follow VDDA, not PC
    y_top = pc[1] + 3.2 + 4.0
    p = "pmosHV"
    tie = "VDDA"

    def pmos(x, w, l, ng, gate, strips, lanes):
        return mos(k, p, x, y_top - w / ng, w, l, ng, gate, strips, lanes, up=-1, tie=tie)

    d["MPDG"] = pmos(4.0, 1, 0.5, 1, "PDL", ["VDDA", "GF"], {"GF": 0})
    x = d["MPDG"]["x"][1] + 3.5
    d["MPT1C"] = pmos(x, 32, 1, 8, "PC", ["TA", "TAIL"] * 4 + ["TA"], {"TA": 0, "TAIL": 1})
    x = d["MPT1C"]["x"][1] + GAP
    d["MPT1"] = pmos(x, 32, 4, 8, "GF", ["VDDA", "TA"] * 4 + ["VDDA"], {"TA": 0})
    gf_riser = d["MPT1"]["x"][1] + 2.0
    x = d["MPT1"]["x"][1] + 4.0
    d["MPO"] = pmos(x, 80, 4, 20, "GF", ["VDDA", "OA"] * 10 + ["VDDA"], {"OA": 0})
    x = d["MPO"]["x"][1] + GAP
    d["MPOC"] = pmos(x, 80, 1, 20, "PC", ["OA", "SRC"] * 10 + ["OA"], {"OA": 0, "SRC": 1})
    # MPCR stands over the GR riser; PB comes down at its left, GR goes down at its middle
    x = gr_riser - 2.3
    d["MPCR"] = pmos(x, 4, 4, 1, "PB", ["VDDA", "GR"], {"GR": 0})
    if d["MPCR"]["x"][0] < d["MPOC"]["x"][1] + GAP:
        raise SystemExit("MPCR overlaps MPOC: the GR riser stands too far left")
    box("ThickGateOx", 3.3, y_top - 4.62, d["MPCR"]["x"][1] + 0.7, y_top + 0.62)

    lane_p = [(y_top + a, y_top + b) for a, b in LANES]
    box("M2", d["MPT1C"]["buses"]["TA"][0], lane_p[0][0], d["MPT1"]["buses"]["TA"][2], lane_p[0][1])
    box("M2", d["MPO"]["buses"]["OA"][0], lane_p[0][0], d["MPOC"]["buses"]["OA"][2], lane_p[0][1])
    k.label("M2", "TAIL", *d["MPT1C"]["buses"]["TAIL"])
    k.label("M2", "SRC", *d["MPOC"]["buses"]["SRC"])
    k.label("M1", "PDL", *d["MPDG"]["bar"])

    # GF: MPT1's and MPO's gate bars joined across the riser's gap
    gf_bar = d["MPT1"]["bar"]
    box("M1", gf_bar[0], gf_bar[1], d["MPO"]["bar"][2], gf_bar[3])
    # PC line (Metal2) below the gate bars, an M1 tab down from each cascode's bar
    pc_x = []
    for key in ("MPT1C", "MPOC"):
        bx0, by0, bx1, by1 = d[key]["bar"]
        mid = (bx0 + bx1) / 2
        box("M1", mid - 0.3, pc[0], mid + 0.3, by1)
        cuts("V1", mid - 0.3, pc[0], mid + 0.3, pc[1])
        pc_x.append(mid)
    box("M2", pc_x[0] - 0.3, pc[0], pc_x[1] + 0.3, pc[1])
    k.label("M2", "PC", pc_x[0] - 0.3, pc[0], pc_x[0] + 1.7, pc[1])

    # n-well tie along the row, which also takes CG's bottom plate; one n-well for the row,
    # RF and CG
    ntap = (y_top + TIE[0], y_top + TIE[1])
    k.well_tie(3.0, ntap[0], d["MPCR"]["x"][1] - 2.5, 1.0)
    k.label("M1", "VDDA", 40.0, ntap[0] + 0.2, 44.0, ntap[1] - 0.2)

    # TOP BAND: GF line (Metal4), CG at the left, RF's units to its right
    gf = (ntap[1] + 0.8, ntap[1] + 2.3)
    cg_y = gf[1] + 1.5                                  # CG's Metal5 from here
    rf_y = cg_y + 0.5                                   # RF's bodies from here
    rf_x = CG_SIDE + 2 * PLATE + 2.8
    box("M4", 4.5, gf[0], gf_riser + 0.5, gf[1])
    # GF risers: from the joined gate bar, and from MPDG's drain lane
    stack("M1", "M3", gf_riser - 0.3, gf_bar[1], gf_riser + 0.3, gf_bar[3])
    box("M3", gf_riser - 0.3, gf_bar[1], gf_riser + 0.3, gf[1])
    cuts("V3", gf_riser - 0.3, gf[0], gf_riser + 0.3, gf[1])
    mpdg = d["MPDG"]["buses"]["GF"]
    box("M3", mpdg[0] - 0.15, mpdg[1], mpdg[2] + 0.15, gf[1])
    cuts("V2", mpdg[0] - 0.15, mpdg[1], mpdg[2] + 0.15, mpdg[3])
    cuts("V3", mpdg[0] - 0.15, gf[0], mpdg[2] + 0.15, gf[1])

    # CG: bottom plate (VDDA) down to a stack on the n-well tie, top plate (GF) to the line
    k.pcell("cmim", PLATE, cg_y + PLATE, w=um(CG_SIDE), l=um(CG_LENGTH))
    stack("M1", "M5", 10.0, ntap[0] + 0.2, 14.0, ntap[1] - 0.2)
    box("M5", 10.0, ntap[0] + 0.2, 14.0, cg_y + 0.5)
    island = (24.0, 28.0)
    box("M5", island[0], gf[0] - 0.2, island[1], gf[1] + 0.2)
    cuts("V4", island[0], gf[0], island[1], gf[1])
    box("TopMetal1", island[0] - 0.5, gf[0] - 0.4, island[1] + 0.5, cg_y + 3.0)
    top_via(k, sum(island) / 2, sum(gf) / 2)

    # RF: one bent rppd (the kit's PCell, RF_BENDS bends), lying along the band; its first
    # segment's end (GF) at the top left, beside CG, its last (PB) at the bottom right
    rf_at = (rf_x + 1.0, rf_y + (RF_BENDS + 1) * (RF_W + RF_SPACE) + 0.02)
    cell = k.pcell("rppd", *rf_at, rotation=270, w=um(RF_W), l=um(RF_SEGMENT), b=str(RF_BENDS), ps=um(RF_SPACE))
    ends = []
    shapes = cell.begin_shapes_rec(k.layout.layer(8, 2))
    while not shapes.at_end():
        placed = db.DCplxTrans(1, 270, False, db.DVector(*rf_at)) * shapes.dtrans()
        ends.append(shapes.shape().dbbox().transformed(placed))
        shapes.next()
    gf_end, pb_end = sorted(ends, key=lambda end: end.left)
    rf_box = k.bbox(cell, *rf_at, rotation=270)
    if gf_end.top < rf_box[3] - 1.0 or pb_end.bottom > rf_box[1] + 1.0:
        raise SystemExit("RF's ends are not at its top left and bottom right")
    # GF's end: a stack to Metal5, TopVia1 to CG's top plate
    pad = (CG_SIDE + 2 * PLATE + 0.8, CG_SIDE + 2 * PLATE + 2.4)
    box("M1", pad[0], gf_end.bottom, gf_end.right, gf_end.top)
    stack("M1", "M5", pad[0], gf_end.bottom, pad[1], gf_end.top + 2.0)
    box("TopMetal1", CG_SIDE + PLATE - 3.0, gf_end.bottom - 0.5, pad[1] + 0.4, gf_end.top + 2.2)
    top_via(k, sum(pad) / 2, gf_end.top + 1.0)
    # The n-well reaches 5 um past CG and RF and down to the tie ring, so that GF's metal
    # sees the well (VDDA) and not the substrate: in the first drawing GF's gate bar lay
    # 0.35 um inside the well's edge and CG partly outside it, and GF's 12.7 fF to the
    # substrate cost 1.8 dB of the 10 kHz PSRR and 8.5 dB of its minimum (tt)
    well_top = max(rf_box[3], cg_y + CG_LENGTH + 2 * PLATE) + 5.0
    box("NWell", -5.0, ring_top + 1.3, d["MPCR"]["x"][1] + 1.0, well_top)

    # PB: RF's end down and across to a riser down to MPCR's gate bar
    pb_x = (d["MPCR"]["x"][0] + 0.3, d["MPCR"]["x"][0] + 0.9)
    pb_y = (gf[0] + 0.5, gf[1])
    box("M1", pb_end.left, pb_y[0], pb_end.right, pb_end.top)
    box("M1", pb_end.left, pb_y[0], pb_x[1], pb_y[1])
    stack("M1", "M3", pb_x[0], pb_y[0], pb_x[1], pb_y[1], pads=False)
    box("M2", pb_x[0], pb_y[0], pb_x[1], pb_y[1])
    mpcr_bar = d["MPCR"]["bar"]
    box("M3", pb_x[0], mpcr_bar[1], pb_x[1], pb_y[1])
    stack("M1", "M3", pb_x[0], mpcr_bar[1], pb_x[1], mpcr_bar[3])
    k.label("M3", "PB", pb_x[0], ntap[1] + 0.1, pb_x[1], gf[0])
    # GR: MPCR's drain lane to the riser, down to the n-channel row
    gr_lane = d["MPCR"]["buses"]["GR"]
    box("M2", gx[0], gr_lane[1], gr_lane[2], gr_lane[3])
    cuts("V2", gx[0], gr_lane[1], gx[1], gr_lane[3])
    box("M3", gx[0], -lane[1], gx[1], gr_lane[3])

    # CHANNEL BELOW THE ROW: the VBG and D1 lines (Metal4), RZ, then the plates
    vbg_lane = d["MN6"]["buses"]["VBG"]
    vx = (vbg_lane[0], vbg_lane[2])
    box("M3", vx[0], channel["vbg"][0], vx[1], -lane[0])
    cuts("V2", vx[0], -lane[1], vx[1], -lane[0])
    cuts("V3", vx[0], channel["vbg"][0], vx[1], channel["vbg"][1])
    k.label("M2", "VBG", vbg_lane[0] - 6.0, -lane[1], vbg_lane[0] - 3.0, -lane[0])
    k.label("M2", "D1", fingers[2]["strips"][1] - 1.0, -lane[1], fingers[2]["strips"][1] + 1.0, -lane[0])
    bar = fingers[2]["bar"]
    k.label("M1", "D2", bar[0] + 6.0, bar[1], bar[0] + 8.0, bar[3])
    k.label("M2", "CL", *d["MCL"]["buses"]["CL"])
    k.label("M2", "NB", 0.2, pc[0], 2.2, pc[1])
    # MCL's source lane down to the D1 line
    mcl = d["MCL"]["buses"]["D1"]
    mx = (d["MCL"]["strips"][2] - 0.3, d["MCL"]["strips"][2] + 0.3)
    box("M3", mx[0], channel["d1"][0], mx[1], mcl[3])
    cuts("V2", mx[0], mcl[1], mx[1], mcl[3])
    cuts("V3", mx[0], channel["d1"][0], mx[1], channel["d1"][1])

    # RZ, lying along the channel: VBG at its left end, CZ at its right
    rz_y = (-11.5, -9.5)
    rz_right = 162.0
    k.pcell("rppd", rz_right, rz_y[0], rotation=90, w="2u", l="154u", b="0")
    rz_left = rz_right - 154.0
    vbg_pad = (rz_left - 2.9, rz_left - 0.6)
    box("M1", vbg_pad[0], rz_y[0], rz_left - 0.13, rz_y[1])
    stack("M1", "M5", vbg_pad[0], rz_y[0], vbg_pad[1], rz_y[1])
    box("M4", vbg_pad[0], rz_y[0], vbg_pad[1], channel["vbg"][1])
    box("M4", vbg_pad[0], channel["vbg"][0], vx[1], channel["vbg"][1])
    cz_pad = (rz_right + 0.6, rz_right + 2.9)
    box("M1", rz_right + 0.13, rz_y[0], cz_pad[1], rz_y[1])
    stack("M1", "M5", cz_pad[0], rz_y[0], cz_pad[1], rz_y[1])
    box("M4", d1_riser - 0.3, channel["d1"][0], mx[1], channel["d1"][1])

    # PLATES: CF0 CF1 CC in the upper row, CF2 CF3 below; CF's bottom plates one Metal5
    # piece on VSSA, its top plates joined in TopMetal1
    cf = CF_SIDE + 2 * PLATE
    top = -15.0
    for col, row in ((0, 0), (1, 0), (0, 1), (1, 1)):
        k.pcell("cmim", col * cf + PLATE, top - (row + 1) * cf + PLATE, w=um(CF_SIDE), l=um(CF_SIDE))
    inset = PLATE + 0.25                                 # the top plate inside its Metal5
    box("TopMetal1", cf - inset - 0.5, top - cf / 2 - 5, cf + inset + 0.5, top - cf / 2 + 5)
    for col in (0, 1):
        mid = col * cf + cf / 2
        box("TopMetal1", mid - 5, top - cf - inset - 0.5, mid + 5, top - cf + inset + 0.5)
    box("TopMetal1", vbg_pad[0] - 0.4, top - 2.0, vbg_pad[1] + 0.4, rz_y[1] + 0.2)
    top_via(k, sum(vbg_pad) / 2, sum(rz_y) / 2)
    # VSSA: a Metal5 tab from CF0's plate up to a stack on the ring's bottom tie
    box("M5", 0.5, top, 3.5, -TIE[1] + 0.9)
    stack("M1", "M5", 0.5, -TIE[1] + 0.1, 3.5, -TIE[0] - 0.1)
    k.label("M1", "VSSA", 20.0, -TIE[1] + 0.2, 24.0, -TIE[0] - 0.2)
    # CC: top plate (CZ) up to RZ's right end, bottom plate (D1) up to the D1 line
    cc_x = 2 * cf + 2.0
    k.pcell("cmim", cc_x + PLATE, top - CC_SIDE - PLATE, w=um(CC_SIDE), l=um(CC_SIDE))
    box("TopMetal1", cz_pad[0] - 0.4, top - 2.0, cz_pad[1] + 0.4, rz_y[1] + 0.2)
    top_via(k, sum(cz_pad) / 2, sum(rz_y) / 2)
    d1_tab = (cz_pad[1] + 2.5, cc_x + CC_SIDE + 2 * PLATE - 0.5)
    box("M5", d1_tab[0], top, d1_tab[1], channel["d1"][1])
    cuts("V4", d1_tab[0], channel["d1"][0], d1_tab[1], channel["d1"][1])
    if d1_tab[1] > mx[1] + 0.05:
        raise SystemExit("the D1 line does not reach CC's tab")

    # REPORT
    k.write(OUTPUT)
    w_um, h_um = k.extent()
    # the kit's rppd model reads a bent resistor as (b + 1) l + (2 weff / kappa + ps) b,
    # weff = w + 6 nm, kappa = 1.85
    model_l = (RF_BENDS + 1) * RF_SEGMENT + (2 * (RF_W + 0.006) / 1.85 + RF_SPACE) * RF_BENDS
    print(f"width_um = {w_um:.2f}")
    print(f"height_um = {h_um:.2f}")
    print(f"rf_segments = {RF_BENDS + 1}")
    print(f"rf_segment_l_um = {RF_SEGMENT}")
    print(f"rf_model_l_um = {model_l:.2f}")
    print("dummy_sg13_hv_nmos = 2")
    print("dummy_sg13_hv_pmos = 0")
    print("dummy_rppd = 0")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--plot":
        plot(OUTPUT, sys.argv[2])
    elif len(sys.argv) == 1:
        main()
    else:
        raise SystemExit("usage: bgr_amp.py [--plot PNG]")
