import os
import re
import sys

K = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [K + "/python", K + "/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers library SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build/gds/int1.gds")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0), "nwell": (31, 0)}
PIN = {"m2": (10, 2), "m3": (30, 2), "tm1": (126, 2)}
TEXT = {"m2": (10, 25), "m3": (30, 25), "tm1": (126, 25)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("int1")
L = {name: ly.layer(*gds) for name, gds in LAYERS.items()}
wires = []  # (layer, box, net) of every shape drawn here, for the short check at the end


# plate order of every mim, read from the schematic (first node = top plate)
def plates(path, subckt):
    text = open(os.path.join(ROOT, path)).read()
    body = re.search(rf"(?ms)^\.subckt {subckt}\b.*?^\.ends", text).group(0)
    caps = {}
    for line in body.splitlines():
        f = line.split("$")[0].split()
        if len(f) > 3 and f[3] == "cap_cmim":
            size = dict(p.split("=") for p in f[4:])
            caps[f[0]] = (f[1], f[2], float(size["w"].rstrip("u")), float(size["l"].rstrip("u")))
    return caps


NET = plates("circuits/int1_net.sp", "int1_net")
INV = plates("circuits/inv.sp", "inv")


# the p half is drawn at x < 0; the n half is the same drawing mirrored, with its own net names
SIDE = ["p"]


def n(name):
    k = SIDE[0]
    if name.startswith("~"):  # a net inside this side's inverter
        return f"xi{k}.{name[1:]}"
    if name in ("vg", "out", "t", "b", "q", "rf", "in"):
        return name + k
    if name == "dac_pgate":
        return "dacpb" if k == "p" else "dacnb"
    if name == "dac_ngate":
        return "dacn" if k == "p" else "dacp"
    return name


MIRROR = [1]  # -1 while the n half is drawn


def box(layer, x1, y1, x2, y2, net=None):
    x1, x2 = x1 * MIRROR[0], x2 * MIRROR[0]
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(L[layer]).insert(b)
    if net is not None:
        wires.append((layer, b, net))
    return b


def cut(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
        raise SystemExit(f"pcell {name} {params} is empty")
    t = db.DTrans(db.DTrans.M90 if MIRROR[0] < 0 else db.DTrans.R0, db.DVector(x * MIRROR[0], y))
    top.insert(db.DCellInstArray(cell.cell_index(), t))
    return cell


WIRE = 0.2  # lanes and metal4 lines at their least width


# vias: metal pads sized for the via rules (v1..v4 0.19, tv1 0.42, tv2 0.9)
def via12(x, y, net):
    cut("via1", x, y, 0.19)
    box("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)
    box("m2", x - 0.1, y - 0.145, x + 0.1, y + 0.145, net)


def via23(x, y, net):
    cut("via2", x, y, 0.19)
    box("m2", x - 0.1, y - 0.15, x + 0.1, y + 0.15, net)
    box("m3", x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)


def via34(x, y, net):
    cut("via3", x, y, 0.19)
    box("m3", x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)
    box("m4", x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)


def via45(x, y, net):
    cut("via4", x, y, 0.19)
    box("m4", x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)
    box("m5", x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)


def via5t(x, y, net):  # metal5 island up to topmetal1
    cut("tv1", x, y, 0.42)
    box("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31, net)
    box("tm1", x - 0.9, y - 0.9, x + 0.9, y + 0.9, net)


def viatt(x, y, net):  # topmetal1 to topmetal2
    cut("tv2", x, y, 0.9)
    box("tm1", x - 1.0, y - 1.0, x + 1.0, y + 1.0, net)
    box("tm2", x - 1.0, y - 1.0, x + 1.0, y + 1.0, net)


def vline(layer, x, y1, y2, w, net):
    return box(layer, x - w / 2, y1, x + w / 2, y2, net)


def hline(layer, y, x1, x2, w, net):
    return box(layer, x1, y - w / 2, x2, y + w / 2, net)


# transistor strip
# nmos row below a channel of metal3 tracks, pmos row above: every pin goes straight to its net's
# track on metal2 (metal5 for the nets in HIGH), every capacitor plate comes down to its track on metal4
TRACKS = 38
Y_N = 10.0  # nmos active top
Y_C = Y_N + 1.0  # channel bottom
Y_P = Y_C + 0.6 * TRACKS + 1.0  # pmos active bottom
stubs = []  # (net, x, y of the pin, row)
trunks = []  # (net, x, y of the top)


def mos(kind, x0, w, l, ng, d, g, s):
    """one device with its active's left edge at x0; source and drain strips alternate from the left"""
    act = 0.30 + ng * (l + 0.38)
    pitch = l + 0.38
    lower = kind == "nmos"
    pcell(kind, {"w": f"{w * ng:g}u", "l": f"{l:g}u", "ng": str(ng)}, x0, Y_N - w if lower else Y_P)
    for k in range(ng + 1):
        xs = x0 + 0.15 + k * pitch
        net = n(s if k % 2 == 0 else d)
        y = Y_N + 0.35 if lower else Y_P - 0.35
        box("m1", xs - 0.15, y + 0.15 if lower else y - 0.15, xs + 0.15, Y_N - 0.3 if lower else Y_P + 0.3)
        via12(xs, y, net)
        stubs.append((net, xs * MIRROR[0], y, "n" if lower else "p"))
    # gate bar on the far side, its contact left of the device
    yb = Y_N - w - 0.5 if lower else Y_P + w + 0.5
    for k in range(ng):
        gx = x0 + 0.34 + k * pitch
        box("poly", gx, yb, gx + l, Y_N - w if lower else Y_P + w)
    xg = x0 - 0.45
    box("poly", xg - 0.15, yb - 0.15, x0 + 0.34 + (ng - 1) * pitch + l, yb + 0.15)
    cut("cont", xg, yb, 0.16)
    via12(xg, yb, n(g))
    stubs.append((n(g), xg * MIRROR[0], yb, "n" if lower else "p"))
    return act


def tgate(x0, a, b, en, enb, wn, wp):
    mos("nmos", x0, wn, 0.13, 1, a, en, b)
    mos("pmos", x0, wp, 0.13, 1, a, enb, b)
    return 0.81


def tap(x0):
    """substrate tie below and well tie above, in one slot"""
    pcell("ptap1", {"w": "1u", "l": "1u"}, x0, Y_N - 1.6)
    via12(x0 + 0.5, Y_N - 1.1, "vss")
    stubs.append(("vss", (x0 + 0.5) * MIRROR[0], Y_N - 1.1, "n"))
    pcell("ntap1", {"w": "1u", "l": "1u"}, x0, Y_P + 0.6)
    via12(x0 + 0.5, Y_P + 1.1, "vdd")
    stubs.append(("vdd", (x0 + 0.5) * MIRROR[0], Y_P + 1.1, "p"))
    return 1.0


# slots of the p half from the cell's left edge toward the axis, as in the schematic: a tgate's nodes
# a, b, en, enb, wn, wp; a stack slot's pmos above its nmos (d, g, s); "~" marks a net inside the inverter
TG = "tg"
HALF = [
    ("tap",),  # ties at the cell's edge
    # inverter stack, under its floating-battery caps
    ("stack", ("pmos", 8, 0.5, 3, "~vrp", "vbps", "vdd"), ("nmos", 8, 0.5, 1, "~vrn", "vbns", "vss")),  # xps, xns
    ("stack", ("pmos", 8, 0.5, 3, "~np", "~gp", "~vrp"), ("nmos", 8, 0.5, 1, "~nn", "~gn", "~vrn")),  # xpi, xni
    ("stack", ("pmos", 8, 0.3, 3, "out", "vbpc", "~np"), ("nmos", 8, 0.3, 1, "out", "vbnc", "~nn")),  # xpc, xnc
    ("tap",),  # ties for the stack's far side
    # floating-battery switches under the caps' drops
    (TG, "~gn", "vgnr", "rst", "rstb", 0.3, 0.6),  # s9: gate presets next to the input pair
    (TG, "~gp", "vgpr", "rst", "rstb", 0.3, 0.6),  # s10
    (TG, "~rn1", "vgnr", "phi2", "phi2b", 0.3, 0.6),  # s1: pairs that share a refresh plate side by side
    (TG, "~rn1", "~gn", "phi1", "phi1b", 0.3, 0.6),  # s3
    (TG, "~rn2", "vcf", "phi2", "phi2b", 0.3, 0.6),  # s2
    (TG, "~rn2", "vg", "phi1", "phi1b", 0.3, 0.6),  # s4
    (TG, "~rp1", "vgpr", "phi2", "phi2b", 0.5, 1),  # s5
    (TG, "~rp1", "~gp", "phi1", "phi1b", 0.5, 1),  # s7
    (TG, "~rp2", "vcf", "phi2", "phi2b", 0.5, 1),  # s6
    (TG, "~rp2", "vg", "phi1", "phi1b", 0.5, 1),  # s8: under the virtual ground's drop
    (TG, "vg", "vcf", "rst", "rstb", 1, 2),  # s11
    ("tap",),  # ties amid the switches
    # the virtual ground's own switches round its drop, keeping it short
    (TG, "vg", "out", "rst", "rstb", 1, 2),  # xr1
    (TG, "q", "vg", "phi2", "phi2b", 0.5, 1),  # xq3
    (TG, "b", "vg", "phi2", "phi2b", 4, 8),  # xs4: under the cs1 top-plate drop
    (TG, "in", "t", "phi1d", "phi1db", 4, 8),  # xs1: its input pin away from xs4
    ("dac",),  # xd1 over xd2, sharing the bottom plate's pin
    (TG, "q", "vcm", "phi1", "phi1b", 0.5, 1),  # xq1: under ccm
    ("tap",),  # ties before the axis
    # refresh switches under the sense caps
    (TG, "rf", "out", "phi2", "phi2b", 0.3, 0.6),  # xm7
    (TG, "rf", "m", "phi1", "phi1b", 0.3, 0.6),  # xm5
]
X_LEFT = -80.0


def draw_half():
    x = X_LEFT
    for slot in HALF:
        kind = slot[0]
        x0 = x + 0.6
        if kind == "tap":
            act = tap(x0)
        elif kind == TG:
            act = tgate(x0, *slot[1:])
        elif kind == "stack":
            act = mos(slot[1][0], x0, *slot[1][1:])
            mos(slot[2][0], x0 + 0.6, *slot[2][1:])
        else:
            act = mos("nmos", x0, 1, 0.13, 1, "vss", "dac_ngate", "t")
            mos("pmos", x0, 2, 0.13, 1, "refp", "dac_pgate", "t")
        x = x0 + act + 0.6


# capacitors
def cap(spec, xl, yb, xt, xb, nets=lambda name: name):
    """one mim with its lower left corner at (xl, yb); its top plate comes down through a topmetal1 tab at
    xt, its bottom plate through a via in the metal5 rim at xb; both go on down to the channel on metal4"""
    top_net, bottom_net, w, l = spec
    pcell("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, xl, yb)
    t, b = nets(top_net), nets(bottom_net)
    box("tm1", xt - 0.9, yb - 2.45, xt + 0.9, yb + min(1.5, l - 0.54), t)  # the pcell's plate starts 0.54 in
    via5t(xt, yb - 1.55, t)
    via45(xt, yb - 1.55, t)
    via45(xb, yb - 0.3, b)
    trunks.append((t, xt * MIRROR[0], yb - 1.55))
    trunks.append((b, xb * MIRROR[0], yb - 0.3))


def inverter_net(name):
    return n("vg") if name == "in" else n("~" + name)


Y_CAP = Y_P + 13.0  # bottom edge of the capacitors above the strip


def draw_half_caps():
    # floating batteries left of the array, widest on top, so that each one's pins pass beside those below
    cap(INV["xccn"], -82.6, Y_CAP, -81.0, -78.0, inverter_net)
    cap(INV["xcrn"], -82.6, Y_CAP + 13.2, -72.6, -70.8, inverter_net)
    cap(INV["xccp"], -82.6, Y_CAP + 29.8, -69.85, -68.0, inverter_net)
    cap(INV["xcrp"], -82.6, Y_CAP + 49.0, -65.8, -62.9, inverter_net)
    # common-mode drain and sense caps as mirrored pairs beside the hold cap on the axis
    p = SIDE[0] == "p"
    cap(NET["xcqp" if p else "xcqn"], -27.0, Y_CAP, -25.55, -20.4)
    cap(NET["xm1" if p else "xm2"], -18.0, Y_CAP, -16.2, -14.1)
    cap(NET["xm3" if p else "xm4"], -11.75, Y_CAP, -10.45, -8.85)


# the cs1/ci1 array
# 6 x 6 units in a ring of dummies. The upper three rows hold ci1p in columns 0, 3 and 4 and ci1n in the
# others, the lower three the reverse, so every capacitor's centroid is the array's centre while only three
# column edges a half face the other side's plates; the four cs1 units sit at the ends of the two middle
# rows, point-symmetric. Each column's upper units share their plates and leave upward, its lower units
# downward, so no signal's wiring passes over another signal's plates, only over the dummies.
UNIT = NET["xcip1"][2]  # the schematic's unit, 10 um
PITCH = UNIT + 1.8  # topmetal1 plates 1.72 apart, metal5 0.6 apart
Y_A = Y_CAP + 78.9  # array centre
CS_AT = {(0, 2): "p", (5, 3): "p", (5, 2): "n", (0, 3): "n"}
# lanes above and below the array: virtual grounds and outputs, cs1 plates; p and n lanes 6 um apart
LANE = {"T1": Y_A + 49.6, "T2": Y_A + 55.6, "L1": Y_CAP + 29.0, "L2": Y_CAP + 25.0, "L3": Y_CAP + 19.0,
        "L4": Y_CAP + 15.0}


def cx(i):
    return (i - 3.5) * PITCH


def cy(j):
    return Y_A + (3.5 - j) * PITCH


def core(c, r):
    """capacitor at core column c, row r (row 0 on top): 'ci'/'cs' and side"""
    if (c, r) in CS_AT:
        return "cs", CS_AT[(c, r)]
    upper_p = c in (0, 3, 4)
    return "ci", ("p" if upper_p else "n") if r <= 2 else ("n" if upper_p else "p")


def plate_rect(i, j1, j2, rim, layer, net):
    box(layer, cx(i) - rim, cy(j2) - rim, cx(i) + rim, cy(j1) + rim, net)


def draw_array():
    for i in range(8):
        for j in range(8):
            pcell("cmim", {"w": f"{UNIT:g}u", "l": f"{UNIT:g}u"}, cx(i) - UNIT / 2, cy(j) - UNIT / 2)
    # dummy ring: both plates on vss, plates joined around the ring and to each other between units
    for layer, rim in (("m5", 5.6), ("tm1", 5.04)):
        box(layer, cx(0) - rim, cy(7) - rim, cx(7) + rim, cy(7) + rim, "vss")
        box(layer, cx(0) - rim, cy(0) - rim, cx(7) + rim, cy(0) + rim, "vss")
        box(layer, cx(0) - rim, cy(7) - rim, cx(0) + rim, cy(0) + rim, "vss")
        box(layer, cx(7) - rim, cy(7) - rim, cx(7) + rim, cy(0) + rim, "vss")
    for k in range(7):
        g = (k - 3) * PITCH
        for x, y in ((g, cy(0)), (g, cy(7)), (cx(0), Y_A + g), (cx(7), Y_A + g)):
            cut("tv1", x, y, 0.42)
    for x in (-3 * PITCH, 3 * PITCH):
        via45(x, cy(7), "vss")
        trunks.append(("vss", x, cy(7)))

    # ci1 groups: plates joined down each half column, leaving through the dummy row on topmetal2 and metal4
    for c in range(6):
        i = c + 1
        for rows, up in (((0, 1, 2), True), ((3, 4, 5), False)):
            rows = [r for r in rows if core(c, r)[0] == "ci"]
            side = core(c, rows[0])[1]
            top_net, bottom_net = NET[f"xci{side}1"][:2]
            plate_rect(i, rows[0] + 1, rows[-1] + 1, 5.6, "m5", bottom_net)
            plate_rect(i, rows[0] + 1, rows[-1] + 1, 5.04, "tm1", top_net)
            s = -1 if side == "p" else 1
            gap = (cy(rows[0] + 1) + cy(rows[0] + 2)) / 2 if up else (cy(rows[-1]) + cy(rows[-1] + 1)) / 2
            lane = LANE[("T1" if up else "L1") if side == "p" else ("T2" if up else "L4")]
            xt, xb = cx(i) + 2.5 * s, cx(i) - 2.5 * s
            viatt(xt, gap, top_net)
            vline("tm2", xt, gap, lane, 2.0, top_net)
            viatt(xt, lane, top_net)
            via45(xb, gap, bottom_net)
            vline("m4", xb, gap, lane, WIRE, bottom_net)
            via34(xb, lane, bottom_net)

    # cs1 units: out sideways over the dummy column to the lines beside the array
    for (c, r), side in CS_AT.items():
        i, j = c + 1, r + 1
        top_net, bottom_net = NET[f"xcs{side}1"][:2]
        s = -1 if c == 0 else 1
        line = SIDE_LINE[(c, r)]
        xt = cx(i) + (2.5 if side == "n" else -2.5)
        viatt(xt, cy(j), top_net)
        hline("tm2", cy(j), xt, line, 2.0, top_net)
        yb = cy(j) + (2.5 if r == 2 else -2.5)
        via45(cx(i) + 5.3 * s, yb, bottom_net)
        hline("m4", yb, cx(i) + 5.3 * s, line, WIRE, bottom_net)
        lane = LANE["L2" if side == "p" else "L3"]
        vline("tm2", line, lane, cy(j) + 1.0, 2.0, top_net)
        viatt(line, lane, top_net)
        vline("m4", line, lane, yb + 0.15, WIRE, bottom_net)
        via34(line, lane, bottom_net)


# lines beside the array: the cs1 unit of the upper middle row outside, the lower one inside
SIDE_LINE = {(0, 2): -55.5, (0, 3): -49.5, (5, 2): 55.5, (5, 3): 49.5}
V_LINE = 59.5


def draw_lanes():
    # virtual grounds and outputs from the top lanes down the outer lines to the bottom lanes
    for side, s, top, bottom in (("p", -1, "T1", "L1"), ("n", 1, "T2", "L4")):
        vg, out = NET[f"xci{side}1"][:2]
        x = V_LINE * s
        for lane in (top, bottom):
            viatt(x, LANE[lane], vg)
            via34(x, LANE[lane], out)
        vline("tm2", x, LANE[bottom], LANE[top], 2.0, vg)
        vline("m4", x, LANE[bottom], LANE[top], WIRE, out)
    # each lane spans from its outer line to the farthest stripe it collects
    spans = {
        "T1": (-V_LINE, cx(5) - 2.5, cx(5) + 2.5, "p"),
        "T2": (cx(2) + 2.5, V_LINE, cx(2) - 2.5, "n"),
        "L1": (-V_LINE, cx(6) - 2.5, cx(6) + 2.5, "p"),
        "L4": (cx(1) + 2.5, V_LINE, cx(1) - 2.5, "n"),
    }
    for lane, (a, b, m4_end, side) in spans.items():
        vg, out = NET[f"xci{side}1"][:2]
        y = LANE[lane]
        hline("tm1", y, min(a, b) - 1.0, max(a, b) + 1.0, 1.64, vg)
        lo, hi = (a, max(b, m4_end)) if side == "p" else (min(a, m4_end), b)
        hline("m3", y, lo - 0.3, hi + 0.3, WIRE, out)
    # the cs1 cross lanes join each side's two units
    for lane, side, a, b in (("L2", "p", SIDE_LINE[(0, 2)], SIDE_LINE[(5, 3)]),
                             ("L3", "n", SIDE_LINE[(0, 3)], SIDE_LINE[(5, 2)])):
        top_net, bottom_net = NET[f"xcs{side}1"][:2]
        hline("tm1", LANE[lane], a - 1.0, b + 1.0, 1.64, top_net)
        hline("m3", LANE[lane], a - 0.3, b + 0.3, WIRE, bottom_net)
    # drops to the channel beside the switches they feed
    for s, side, lane_vg, lane_cs in ((-1, "p", "L1", "L2"), (1, "n", "L4", "L3")):
        vg, out = NET[f"xci{side}1"][:2]
        b, t = NET[f"xcs{side}1"][:2]
        for net, x, lane, top_metal in ((vg, 44.0, lane_vg, True), (out, 45.5, lane_vg, False),
                                        (b, 41.0, lane_cs, True), (t, 42.5, lane_cs, False)):
            x *= s
            y = LANE[lane]
            if top_metal:
                via5t(x, y, net)
                via45(x, y, net)
            else:
                via34(x, y, net)
            trunks.append((net, x, y))


# axis
def draw_axis():
    # the transconductor's mirror pmos outside, its input pair and tail below them; the refresh and
    # reset switches, the bottom-plate short and two ties between
    mos("pmos", -20.5, 2.4, 10, 1, "od", "od", "vdd")  # xo4
    mos("nmos", -20.9, 2, 2, 1, "os", "vbns", "vss")  # xo3
    mos("nmos", -17.4, 1, 6, 1, "vcf", "m", "os")  # xo1
    tgate(-8.0, "m", "vcm", "rst", "rstb", 0.3, 0.6)  # xm9
    tap(-5.5)
    tgate(-0.405, "bp", "bn", "phi1", "phi1b", 4, 8)  # xs3
    MIRROR[0] = -1
    mos("pmos", -20.5, 2.4, 10, 1, "vcf", "od", "vdd")  # xo5
    mos("nmos", -17.4, 1, 6, 1, "od", "vcm", "os")  # xo2
    tgate(-8.0, "vcf", "vcm", "rst", "rstb", 0.3, 0.6)  # xm13
    tap(-5.5)
    MIRROR[0] = 1
    cap(NET["xch"], -5.75, Y_CAP, -4.3, 5.0)


# channel
LOWER = ["phi1", "phi2", "phi1d", "rst", "dacn"]  # nmos gates, nearest the nmos row; dacp shares dacn's
UPPER = ["dacpb", "rstb", "phi1db", "phi2b", "phi1b"]  # pmos gates, nearest the pmos row; dacnb with dacpb
PORTS = ("inp inn refp outp outn dacp dacpb dacn dacnb phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db "
         "rst rstb vgnr vgpr vbns vbps vbnc vbpc vcm vdd vss").split()
X_EDGE = 83.2
# The inputs leave straight down from their switches to the cell's lower edge and take no track: along the
# channel a step on them couples into the gates and bias lines that the integrator holds.
BELOW = ("inp", "inn")
Y_EDGE = Y_N - 8.0 - 0.65  # lower edge of the widest devices' gate bars
# The sampling switch's own pins couple each input to its top plate, and an input step then kicks the
# integrator through cs1 while the switch is open. Under the strip each top plate runs a tail beside the
# other side's input, so that input's opposite step takes the charge back: a p tail over the inn line, a
# n tail, lower down, over the inp line. The lengths make the other input's coupling 0.25 fF the larger
# on the extraction, which also takes back what the inputs put on qp, bp and vg where they cross the
# channel; the settle deck's error after the step was least from 0.13 to 0.4 fF.
TAIL = {"p": (Y_EDGE - 0.5, 15.9), "n": (Y_EDGE - 2.5, 20.8)}  # row and length of each side's tail
Y_BOTTOM = Y_EDGE - 3.1  # the cell's lower edge, where the inputs' ports are
# The pins of the sense node, the hold node and the inverters' gates reach their tracks on metal5, away
# from the metal2 pins beside them (the other side of each switch) and with less to the substrate.
HIGH = ("m", "xip.gn", "xip.gp", "xin.gn", "xin.gp", "vcf")
# nets that keep the tracks beside them free over their span
QUIET = {"m", "vcf", "od", "os", "rfp", "rfn", "bp", "bn", "outp", "outn", "vgp", "vgn", "~gn", "~gp"}


def track_y(k):
    return Y_C + 0.3 + 0.6 * k


PAIRS = {"vgp": "vgn", "outp": "outn", "tp": "tn", "bp": "bn", "qp": "qn", "rfp": "rfn", "dacn": "dacp",
         "dacpb": "dacnb"}
RIGHT = ("outn", "dacp", "dacnb")  # ports of the n half's own nets, at the right edge


def mirror(net):
    """the n half's net for a p half's net and the reverse; a net of the axis is its own"""
    both = {**PAIRS, **{m: p for p, m in PAIRS.items()}}
    if net[:4] in ("xip.", "xin."):
        return ("xin." if net[:4] == "xip." else "xip.") + net[4:]
    return both.get(net, net)


def assign_tracks():
    """a fixed track for each net: gate clocks at the channel's edges, supplies next to them, the rest
    packed between, those reached only from the nmos row lowest; a p net and its mirror share a track"""
    spans = {}
    for net, x, *_ in stubs + trunks:
        if net in BELOW:
            continue
        a, b = spans.get(net, (x, x))
        spans[net] = (min(a, x), max(b, x))
    for net in PORTS:
        if net in spans:
            a, b = spans[net]
            spans[net] = (a, X_EDGE) if net in RIGHT else (-X_EDGE, b)
    # The channel is drawn mirror-symmetric, a p net's track and neighbours as its n partner's: each span
    # takes its mirror image (its partner's, for a pair), so no line couples more to one side than the other.
    for net, (a, b) in list(spans.items()):
        other = mirror(net)
        c, d = spans[other] if other in spans else (a, b)
        spans[net] = (min(a, -d), max(b, -c))
    track = {net: k for k, net in enumerate(LOWER)}
    track["dacp"] = track["dacn"]
    track["vss"] = len(LOWER)
    reach = {}
    for net, x, y, row in stubs:
        reach.setdefault(net, set()).add(row)

    def band(net):
        r = reach.get(net, set())
        return 0 if r == {"n"} else 2 if r == {"p"} else 1

    def quiet(net):
        return net in QUIET or net.startswith("xi") and "~" + net[4:] in QUIET

    def apart(span, other):
        return span[1] + 1.0 < other[0] or other[1] + 1.0 < span[0]

    def free(k, g):
        if not all(apart(spans[g], o) for o in rows.get(k, [])):
            return False
        return all(apart(spans[g], o) for j in (k - 1, k + 1) for o in rows.get(j, [])
                   if quiet(g) or o[2])

    rows = {}
    first = len(LOWER) + 1
    analog = [m for m in spans if m not in track and m not in UPPER + ["dacnb", "vdd"]]
    floor = {0: 0}
    for net in sorted(analog, key=lambda m: (band(m), spans[m][0])):
        if net in track:
            continue
        if band(net) not in floor:
            floor[band(net)] = max(rows) + 1
        # a pair shares a track where it can; a pair that meets on the axis takes two tracks side by side
        other = mirror(net)
        group = [(net, 0)]
        if other != net and other in spans and other not in track:
            group.append((other, 0 if apart(spans[net], spans[other]) else 1))
        k = floor[band(net)]
        while not all(free(k + j, g) for g, j in group):
            k += 1
        for g, j in group:
            rows.setdefault(k + j, []).append((*spans[g], quiet(g)))
            track[g] = first + k + j
    track["vdd"] = first + max(rows) + 1
    for k, net in enumerate(UPPER):
        track[net] = track["vdd"] + 1 + k
    track["dacnb"] = track["dacpb"]
    if max(track.values()) >= TRACKS:
        raise SystemExit(f"the channel needs {max(track.values()) + 1} tracks, it has {TRACKS}")
    return track, spans


def stack(x, y, net, pin=True):
    """vias up to metal5 at a pin (from metal2) or on a track (from metal3), pads up to the least area"""
    if pin:
        via23(x, y, net)
        box("m2", x - 0.1, y - 0.375, x + 0.1, y + 0.375, net)
        box("m3", x - 0.15, y - 0.25, x + 0.15, y + 0.25, net)
    via34(x, y, net)
    via45(x, y, net)
    box("m4", x - 0.15, y - 0.25, x + 0.15, y + 0.25, net)


def draw_channel(track, spans):
    for net, (a, b) in spans.items():
        y = track_y(track[net])
        hline("m3", y, max(a - 0.3, -X_EDGE), min(b + 0.3, X_EDGE), 0.3, net)
    for net, x, y, row in stubs:
        if net in BELOW:
            if row == "n":
                vline("m2", x, Y_BOTTOM, y + 0.145, 0.2, net)
            # over the channel on metal5, well above the switch's other pin and the tracks
            stack(x, y, net)
            if row == "p":
                vline("m5", x, Y_N + 0.35, y, WIRE, net)
            continue
        yt = track_y(track[net])
        if net in HIGH and all(abs(x - tx) > 0.6 for other, tx, ty in trunks):  # clear of capacitor trunks
            stack(x, y, net)
            stack(x, yt, net, pin=False)
            vline("m5", x, min(y, yt), max(y, yt), WIRE, net)
            continue
        vline("m2", x, min(y, yt) - 0.145, max(y, yt) + 0.145, 0.2, net)
        via23(x, yt, net)
    for net, x, y in trunks:
        yt = track_y(track[net])
        vline("m4", x, yt - 0.15, y + 0.15, WIRE, net)
        via34(x, yt, net)


# ports and checks
SPACE = {"m1": 0.18, "m2": 0.21, "m3": 0.21, "m4": 0.21, "m5": 0.21, "tm1": 1.64, "tm2": 2.0}


def label(layer, x, y, text, pin=None):
    if pin is not None:
        top.shapes(ly.layer(*PIN[layer])).insert(pin)
    top.shapes(ly.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def draw_tails():
    pins = {net: x for net, x, y, row in stubs if net in BELOW and row == "n"}
    for side, s, other in (("p", -1, "inn"), ("n", 1, "inp")):
        y, length = TAIL[side]
        plate = "t" + side
        # the top plate's pin nearest the axis, the dac's
        xt = min((x for net, x, yp, row in stubs if net == plate and row == "n"), key=abs)
        vline("m2", xt, y - 0.1, Y_N + 0.35, 0.2, plate)
        via23(xt, y, plate)
        hline("m3", y, xt, xt - s * length, WIRE, plate)
        # the other input's line, from its own port line to just past the tail
        xo = pins[other]
        hline("m3", y - 0.5, xt + s * 0.3, xo, WIRE, other)
        via23(xo, y - 0.5, other)


def draw_ports(track):
    for net in BELOW:
        x = next(x for other, x, y, row in stubs if other == net)
        label("m2", x, Y_BOTTOM + 0.5, net, db.DBox(x - 0.1, Y_BOTTOM, x + 0.1, Y_BOTTOM + 1.0))
    for net in PORTS:
        if net in BELOW:
            continue
        if net in track:
            y = track_y(track[net])
            x1 = X_EDGE - 1.0 if net in RIGHT else -X_EDGE
        else:  # ports with nothing inside: a stub of metal at the left edge
            y = 2.0 + 0.8 * ["phi2d", "phi2db"].index(net)
            hline("m3", y, -X_EDGE, -X_EDGE + 2.0, 0.3, net)
            x1 = -X_EDGE
        label("m3", x1 + 0.5, y, net, db.DBox(x1, y - 0.15, x1 + 1.0, y + 0.15))
    # inner nets that keep their names in the extraction
    label("tm1", -20.0, LANE["L1"], "vgp")
    label("tm1", 20.0, LANE["L4"], "vgn")
    label("m3", 0.0, track_y(track["vcf"]), "vcf")


def check_shorts():
    """no two nets' shapes drawn here touch or come closer than the layer's spacing"""
    bad = []
    for layer, space in SPACE.items():
        shapes = sorted((b.left, b.bottom, b.right, b.top, net) for lay, b, net in wires if lay == layer)
        active = []
        for x1, y1, x2, y2, net in shapes:
            active = [s for s in active if s[2] + space > x1 - 1e-6]
            for a1, b1, a2, b2, other in active:
                if other != net and a2 + space > x1 + 1e-6 and b1 < y2 + space - 1e-6 and y1 < b2 + space - 1e-6:
                    bad.append(f"{layer}: {net} ({x1:.2f},{y1:.2f};{x2:.2f},{y2:.2f}) against {other} "
                               f"({a1:.2f},{b1:.2f};{a2:.2f},{b2:.2f})")
            active.append((x1, y1, x2, y2, net))
    if bad:
        print("\n".join(bad[:40]))
        raise SystemExit(f"{len(bad)} shorts or spacing faults between nets")


def main():
    for side, m in (("p", 1), ("n", -1)):
        SIDE[0], MIRROR[0] = side, m
        draw_half()
        draw_half_caps()
    SIDE[0], MIRROR[0] = "p", 1
    draw_axis()
    draw_array()
    draw_lanes()
    track, spans = assign_tracks()
    draw_channel(track, spans)
    draw_tails()
    draw_ports(track)
    # one well over the pmos row
    box("nwell", X_LEFT, Y_P - 0.6, -X_LEFT, Y_P + 9.3)
    check_shorts()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    b = top.dbbox()
    print(f"wrote {OUT}: {b.width():.1f} x {b.height():.1f} um, {max(track.values()) + 1} tracks")


main()
