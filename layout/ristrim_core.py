import sys
import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ristrim_core.gds"

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("ristrim_core")
L = {name: ly.layer(n, d) for name, (n, d) in {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "lilab": (67, 5), "m1lab": (68, 5), "m2lab": (69, 5), "m3lab": (70, 5)}.items()}
NDIFF, PDIFF, PTAP, NTAP = db.Region(), db.Region(), db.Region(), db.Region()
NPC = db.Region()


def g(v):
    return int(round(v * 200)) * 5


def box(layer, x1, y1, x2, y2):
    b = db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2)))
    top.shapes(L[layer]).insert(b)
    return b


def cbox(layer, x, y, w, h):
    return box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def label(layer, text, x, y):
    top.shapes(L[layer + "lab"]).insert(db.Text(text, db.Trans(g(x), g(y))))


# --- contacts and vias ---
def cols(y1, y2, size, pitch, margin):
    n = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    y0 = (y1 + y2) / 2 - (n - 1) * pitch / 2
    return [y0 + i * pitch for i in range(n)]


def strip(x, y1, y2, m1=True):
    """licon column on a diffusion strip, li over it, mcons and met1 over the li"""
    ys = cols(y1, y2, 0.17, 0.34, 0.06)
    for y in ys:
        cbox("licon", x, y, 0.17, 0.17)
    box("li", x - 0.085, ys[0] - 0.175, x + 0.085, ys[-1] + 0.175)
    if m1:
        for y in cols(ys[0] - 0.085, ys[-1] + 0.085, 0.17, 0.36, 0.0):
            cbox("mcon", x, y, 0.17, 0.17)
        box("m1", x - 0.13, min(ys[0] - 0.145, y1), x + 0.13, max(ys[-1] + 0.145, y2))


def pcont(x, y, m1=True):
    """poly contact: poly pad, licon, npc, li pad, and an mcon with its met1 pad"""
    cbox("poly", x, y, 0.33, 0.33)
    cbox("licon", x, y, 0.17, 0.17)
    NPC.insert(db.Box(g(x - 0.185), g(y - 0.185), g(x + 0.185), g(y + 0.185)))
    cbox("li", x, y, 0.33, 0.33)
    if m1:
        cbox("mcon", x, y, 0.17, 0.17)
        cbox("m1", x, y, 0.29, 0.29)


def via1(x, y):
    cbox("via", x, y, 0.15, 0.15)
    cbox("m1", x, y, 0.26, 0.32)
    cbox("m2", x, y, 0.32, 0.26)


def via2(x, y):
    cbox("via2", x, y, 0.2, 0.2)
    cbox("m2", x, y, 0.37, 0.3)
    cbox("m3", x, y, 0.4, 0.4)


def mcon(x, y, flat=False):
    cbox("mcon", x, y, 0.17, 0.17)
    cbox("li", x, y, 0.35 if flat else 0.17, 0.17 if flat else 0.35)
    cbox("m1", x, y, 0.26, 0.29)


# --- devices ---
SD = 0.29


def mos(kind, x0, y1, w, l, nets, m1=True, ext=(0.13, 0.13)):
    """one diffusion island, gates vertical; nets: the strips' nets left to right. Returns strip and gate x."""
    nf = len(nets) - 1
    x1 = x0 + (nf + 1) * SD + nf * l
    (NDIFF if kind == "n" else PDIFF).insert(db.Box(g(x0), g(y1), g(x1), g(y1 + w)))
    xs = [x0 + SD / 2 + i * (SD + l) for i in range(nf + 1)]
    gx = [x0 + SD + l / 2 + i * (SD + l) for i in range(nf)]
    for x in xs:
        strip(x, y1, y1 + w, m1)
    for x in gx:
        box("poly", x - l / 2, y1 - ext[0], x + l / 2, y1 + w + ext[1])
    return xs, gx, x1


def gate_bar(gx, l, y, pads, m1=True):
    """poly bar at y joining gates gx (whose poly must reach it) and running to pads at x in pads"""
    xs = list(gx) + list(pads)
    box("poly", min(xs) - l / 2, y - 0.1, max(xs) + l / 2, y + 0.1)
    for x in pads:
        pcont(x, y, m1)


def tap(kind, x1, y1, x2, y2, m1=False):
    """tap strip, horizontal or vertical, with licons and li; returns nothing"""
    (PTAP if kind == "p" else NTAP).insert(db.Box(g(x1), g(y1), g(x2), g(y2)))
    if x2 - x1 >= y2 - y1:
        yc = (y1 + y2) / 2
        for x in cols(x1, x2, 0.17, 0.51, 0.12):
            cbox("licon", x, yc, 0.17, 0.17)
        box("li", x1, yc - 0.085, x2, yc + 0.085)
    else:
        xc = (x1 + x2) / 2
        for y in cols(y1, y2, 0.17, 0.51, 0.12):
            cbox("licon", xc, y, 0.17, 0.17)
        box("li", xc - 0.085, y1, xc + 0.085, y2)


# --- wiring: horizontal met2 tracks in a channel, met1 drops, met3 trunks ---
class Channel:
    def __init__(self, ytop, order, pitch=0.5):
        self.y = {net: ytop - 0.25 - i * pitch for i, net in enumerate(order)}
        self.bottom = ytop - len(order) * pitch
        self.xs = {net: [] for net in order}

    def pin(self, net, x, yfrom):
        y = self.y[net]
        box("m1", x - 0.13, min(y, yfrom), x + 0.13, max(y, yfrom))
        via1(x, y)
        self.xs[net].append(x)

    def extend(self, net, x):
        self.xs[net].append(x)

    def trunk(self, net, x):
        via2(x, self.y[net])
        self.xs[net].append(x)

    def draw(self):
        for net, xs in self.xs.items():
            if xs:
                box("m2", min(xs) - 0.16, self.y[net] - 0.13, max(xs) + 0.16, self.y[net] + 0.13)


def trunk(x, y1, y2):
    box("m3", x - 0.2, y1, x + 0.2, y2)


def mirror(f):
    """draw f(s) for s = -1 (left) and +1 (right)"""
    for s in (-1, 1):
        f(s)


# ================= floor plan: axis x = 0, FN side left, FP side right =================
XFN, XVS, XVD = 3.3, 7.6, 8.3          # met3 trunks: FN/FP, VSSA, VDDA (mirrored)
XE = 22.5                              # half width of the trim array

# --- PMOS row: precharge, control, latch tail and PMOS (n-well) ---
YP = 17.2
c1 = Channel(16.55, ["CK", "CKB", "LT", "OUTP", "OUTN", "FP", "-", "FN"])   # FP, FN a track apart
WML = 1.0                              # Ml finger width, two fingers
xs, gx, _ = mos("p", -0.585, YP, WML, 0.15, ["VDDA", "LT", "VDDA"])      # Ml
gate_bar(gx, 0.15, YP - 0.35, [-0.935, 0.935])
for x in gx:
    box("poly", x - 0.075, YP - 0.35, x + 0.075, YP)
c1.pin("LT", 0, YP)
for x in (-0.935, 0.935):
    c1.pin("CKB", x, YP - 0.35)
for x in xs[::2]:
    box("m1", x - 0.13, YP + WML, x + 0.13, 20.8)


def pmos_side(s):
    # (x0 of the right-hand copy, width, strips left to right on the right, gate net, pad x)
    for x0, w, nets, gate, pad in ((1.285, 2, ["LT", "OUTN"], "OUTP", 2.365),     # Mlp2 / Mlp1
                                   (2.715, 2, ["FP", "VDDA"], "FN", 3.795),       # Mc1 / Mc2
                                   (4.145, 3, ["FP", "VDDA"], "CK", 5.225)):      # Mp2 / Mp1
        swap = {"OUTN": "OUTP", "OUTP": "OUTN", "FP": "FN", "FN": "FP"}
        if s < 0:
            nets = [swap.get(n, n) for n in nets][::-1]
            gate = swap.get(gate, gate)
            x0 = -x0 - 0.73
        xs, gx, _ = mos("p", x0, YP, w, 0.15, nets)
        gate_bar(gx, 0.15, YP - 0.35, [s * pad])
        box("poly", gx[0] - 0.075, YP - 0.35, gx[0] + 0.075, YP)
        c1.pin(gate, s * pad, YP - 0.35)
        for x, n in zip(xs, nets):
            if n == "VDDA":
                box("m1", x - 0.13, YP + w, x + 0.13, 20.8)
            else:
                c1.pin(n, x, YP)


mirror(pmos_side)
tap("n", -5.6, 20.6, 5.6, 21.0)
for x in cols(-5.6, 5.6, 0.17, 0.51, 0.2):
    cbox("mcon", x, 20.8, 0.17, 0.17)
box("m1", -XVD - 0.2, 20.65, XVD + 0.2, 20.95)
label("m1", "VDDA", 0, 20.8)

# --- latch NMOS: Mr1 and Mln1 share OUTP (left), Mr2 and Mln2 share OUTN (right) ---
YL = 11.3
c2 = Channel(10.9, ["VSSA", "CINP", "CINN"])


def latch_side(s):
    nets = ["VSSA", "OUTP", "VSSA"] if s < 0 else ["VSSA", "OUTN", "VSSA"]
    gates = ["FN", "OUTN"] if s < 0 else ["OUTP", "FP"]
    x0 = -1.82 if s < 0 else 0.65
    xs, gx, _ = mos("n", x0, YL, 1, 0.15, nets)
    pads = [-2.17, -0.3] if s < 0 else [0.3, 2.17]
    for x, p, n in zip(gx, pads, gates):
        box("poly", x - 0.075, YL + 1, x + 0.075, YL + 1.35)
        gate_bar([x], 0.15, YL + 1.35, [p])
        c1.pin(n, p, YL + 1.35)
    c1.pin(nets[1], xs[1], YL + 1)
    for x in (xs[0], xs[2]):
        c2.pin("VSSA", x, YL)


mirror(latch_side)

# --- input pair: ABBA at two fingers a group (A = M1, B = M2), dummies, guard ring ---
c3 = Channel(-0.8, ["FP", "SP", "FN", "SN"])


def pair_side(s):
    for x0, src, drn, gate, pad in ((0.295, "SP", "FP", "CINN", 2.12), (2.62, "SN", "FN", "CINP", 4.39)):
        if s < 0:
            x0 = -x0 - 1.27
        # strips on li alone: less FN/FP capacitance
        xs, gx, _ = mos("n", x0, 0, 8, 0.2, [src, drn, src], m1=False)
        for x in gx:
            box("poly", x - 0.1, 8, x + 0.1, 8.35)
        gate_bar(gx, 0.2, 8.35, [s * pad])
        c2.pin(gate, s * pad, 8.35)
        yd = cols(0, 8, 0.17, 0.34, 0.06)[0]
        for x, n in zip(xs, [src, drn, src]):
            mcon(x, yd)
            c3.pin(n, x, yd)
    dummy(s * 5.28, 0, 8, 0.2, s)


def dummy(xc, y1, w, l, s, up=True):
    """dummy finger: its own island, gate and both strips tied by li (to VSSA)"""
    x0 = xc - l / 2 - SD
    xs, gx, _ = mos("n", x0, y1, w, l, ["VSSA", "VSSA"], m1=False)
    yp = y1 + w + 0.35 if up else y1 - 0.35
    box("poly", xc - l / 2, min(yp, y1), xc + l / 2, max(yp, y1 + w))
    pcont(xc, yp, m1=False)
    box("li", xs[0] - 0.085, min(yp, y1 + w / 2), xs[1] + 0.085, max(yp, y1 + w / 2))
    return xs


mirror(pair_side)
# guard ring (p-tap) around the pair and its dummies
tap("p", -6.47, 8.9, 6.47, 9.3)
tap("p", -6.47, -0.7, 6.47, -0.3)
tap("p", -6.47, -0.3, -6.07, 8.9)
tap("p", 6.07, -0.3, 6.47, 8.9)
for s in (-1, 1):
    box("li", s * 6.185, -0.5, s * 6.355, 9.1)
for s in (-1, 1):
    box("li", s * 5.2, 8.2, s * 6.3, 8.5)                 # dummy to ring
    mcon(s * 6.27, 4.0)
    via1(s * 6.27, 4.0)
    box("m2", min(s * 6.27, s * XVS), 3.85, max(s * 6.27, s * XVS), 4.15)
    via2(s * XVS, 4.0)

# --- switches: T SN T SP T SP T SN T; FP gates the SN fingers (ends), FN the SP fingers (middle) ---
YS = -8.7
c4 = Channel(-9.4, ["TAIL", "CK"])
nets = ["TAIL", "SN", "TAIL", "SP", "TAIL", "SP", "TAIL", "SN", "TAIL"]
xs, gx, _ = mos("n", -1.905, YS, 6, 0.15, nets, m1=False)     # strips on li: less coupling
ysw = cols(YS, YS + 6, 0.17, 0.34, 0.06)
for x in gx[:2] + gx[6:]:
    box("poly", x - 0.075, YS + 6, x + 0.075, YS + 6.45)
for x in gx[2:6]:
    box("poly", x - 0.075, YS - 0.45, x + 0.075, YS)
gate_bar(gx[:2], 0.15, YS + 6.45, [-2.3])
gate_bar(gx[6:], 0.15, YS + 6.45, [2.3])
gate_bar(gx[2:6], 0.15, YS - 0.45, [-XFN])
for x in (-2.3, 2.3):
    c3.pin("FP", x, YS + 6.45)
via1(-XFN, YS - 0.45)
via2(-XFN, YS - 0.45)
for x, n in zip(xs, nets):
    if n == "TAIL":
        mcon(x, ysw[0])
        c4.pin("TAIL", x, ysw[0])
    else:
        mcon(x, ysw[-1])
        c3.pin(n, x, ysw[-1])
for s in (-1, 1):
    d = dummy(s * 3.77, YS, 6, 0.15, s)
    x = d[0] if s < 0 else d[1]
    mcon(x, YS + 3)
    box("m1", x - 0.13, -13.1, x + 0.13, YS + 3)

# --- tail: one finger, gate horizontal, drain (TAIL) above, source (VSSA) below ---
YT = -11.7
NDIFF.insert(db.Box(g(-1.25), g(YT - 0.88), g(1.25), g(YT)))
for yc, net in ((YT - 0.145, "TAIL"), (YT - 0.735, "VSSA")):
    xl = cols(-1.25, 1.25, 0.17, 0.34, 0.06)
    for x in xl:
        cbox("licon", x, yc, 0.17, 0.17)
    box("li", xl[0] - 0.175, yc - 0.085, xl[-1] + 0.175, yc + 0.085)
    xm = cols(xl[0] - 0.085, xl[-1] + 0.085, 0.17, 0.36, 0)
    for x in xm:
        cbox("mcon", x, yc, 0.17, 0.17)
    box("m1", xm[0] - 0.145, yc - 0.13, xm[-1] + 0.145, yc + 0.13)
for x in (-0.88, 0, 0.88):
    c4.pin("TAIL", x, YT - 0.145)
box("poly", -1.9, YT - 0.59, 1.9, YT - 0.29)
for s in (-1, 1):
    pcont(s * 1.9, YT - 0.44)
    c4.pin("CK", s * 1.9, YT - 0.44)
box("m1", -0.13, YT - 0.735, 0.13, -13.1)

# --- VSSA rail with substrate tap between the core and the trim array ---
tap("p", -XE, -13.3, XE, -12.9)
for x in cols(-XE, XE, 0.17, 0.51, 0.2):
    cbox("mcon", x, -13.1, 0.17, 0.17)
box("m1", -XE, -13.23, XE, -12.97)
label("m1", "VSSA", 0, -13.1)

# --- trunks ---
for s in (-1, 1):
    c1.trunk("FN" if s < 0 else "FP", s * XFN)
    c3.trunk("FN" if s < 0 else "FP", s * XFN)
# FN and FP tracks of equal length: mirror images
c3.extend("FP", -3.255)
for s in (-1, 1):
    c2.trunk("VSSA", s * XVS)
    stack_m1 = (s * XVS, -13.1)
    via1(*stack_m1)
    via2(*stack_m1)
    trunk(s * XVS, -13.1, 10.65)
    via1(s * XVD, 20.8)
    via2(s * XVD, 20.8)
c1.trunk("CK", 0)
c4.trunk("CK", 0)
trunk(0, c4.y["CK"], c1.y["CK"])
for ch in (c1, c2, c3, c4):
    ch.draw()
label("m2", "CKB", 0.935, c1.y["CKB"])
label("m2", "OUTP", -1.235, c1.y["OUTP"])
label("m2", "OUTN", 1.235, c1.y["OUTN"])
label("m2", "CINP", 0, c2.y["CINP"])
label("m2", "CINN", 0, c2.y["CINN"])
label("m3", "CK", 0, 0)

# ================= trim array: FN units left, FP units mirrored right =================
# two rows a side share the FN (FP) poly bar between them; dummies end each row
LU = 0.22                           # unit length, as in the schematic
YU, YLO = -14.67, -15.69            # bottoms of the upper and lower rows (0.42 um units)
YBAR = -14.97
XBAR = (XFN, 7.0, 11.8)             # bar contacts on a met2 strap: no met1 along the bar
SDY = {"U": -13.72, "L": -16.22}    # S/D li bars above and below the rows, clear of the gate ends
ROWS = {"U": ["d", 5, 0, "d"], "L": ["d", 1, 2, 3, 4, "d"]}
DRV = {0: (19.3, 1, 0.42, 0.84), 1: (2.6, 1, 0.42, 0.84), 2: (4.8, 1, 0.42, 0.84),
       3: (9.2, 1, 0.84, 1.68), 4: (15.5, 1, 1.68, 3.36), 5: (12.5, 2, 1.68, 3.36)}
YN, YPD, YPAD = -17.3, -19.78, -19.38   # driver NMOS top, PMOS top, gate pads between


def trim_side(s):
    node = "FN" if s < 0 else "FP"
    gates = []
    for row, segs in ROWS.items():
        y1 = YU if row == "U" else YLO
        up = row == "U"
        a = 0.8
        for seg in segs:
            n = 1 if seg == "d" else 2 ** seg
            length = (n + 1) * SD + n * LU
            x0 = a if s > 0 else -(a + length)
            if seg == "d":
                xc = x0 + length / 2
                dummy(xc, y1, 0.42, LU, s, up=up)
                yp = y1 + 0.42 + 0.35 if up else y1 - 0.35
                mcon(xc, yp)
                box("m1", xc - 0.13, yp, xc + 0.13, -13.1 if up else -16.7)
            else:
                ext = (0.3, 0.13) if up else (0.13, 0.3)
                xs, gx, _ = mos("n", x0, y1, 0.42, LU, ["SD"] * (n + 1), m1=False, ext=ext)
                gates += gx
                for x in xs:
                    box("li", x - 0.085, min(SDY[row], y1 + 0.21), x + 0.085, max(SDY[row], y1 + 0.21))
                box("li", xs[0] - 0.085, SDY[row] - 0.085, xs[-1] + 0.085, SDY[row] + 0.085)
            a += length + 0.4
    box("poly", min(gates) - 0.1, YBAR - 0.2, max(gates) + 0.1, YBAR + 0.2)
    xl = [s * x for x in XBAR]
    for x in xl:
        cbox("licon", x, YBAR, 0.17, 0.17)
        cbox("mcon", x, YBAR, 0.17, 0.17)
        NPC.insert(db.Box(g(x - 0.185), g(YBAR - 0.185), g(x + 0.185), g(YBAR + 0.185)))
    for x in xl:
        cbox("li", x, YBAR, 0.35, 0.17)
    for x in xl:
        cbox("m1", x, YBAR, 0.29, 0.29)
        via1(x, YBAR)
    via2(s * XFN, YBAR)
    box("m2", min(xl) - 0.16, YBAR - 0.13, max(xl) + 0.16, YBAR + 0.13)
    trunk(s * XFN, YBAR, c1.y[node])


def driver(s, bit):
    """inverter of bit's driver: left TRIM -> SDN (FN units), right SDN -> SDP (FP units)"""
    xd, nf, wn, wp = DRV[bit]
    xd *= s
    if nf == 1:
        xs = sorted([xd, xd + s * 0.44])
    else:
        xs = [xd - 0.44, xd, xd + 0.44]
    nets = ["D" if abs(x - xd) < 1e-6 else "S" for x in xs]
    x0 = xs[0] - 0.145
    for kind, ytop, w in (("n", YN, wn), ("p", YPD, wp)):
        mos(kind, x0, ytop - w, w, 0.15, nets)
    gx = [(a + b) / 2 for a, b in zip(xs, xs[1:])]
    for x in gx:
        box("poly", x - 0.075, YPD, x + 0.075, YN - wn)
    pad = xd + s * 0.75
    gate_bar(gx, 0.15, YPAD, [pad])
    for x, n in zip(xs, nets):
        if n == "S":
            box("m1", x - 0.13, YN, x + 0.13, -16.7)
            box("m1", x - 0.13, YPD - wp, x + 0.13, -23.7)
    box("m1", xd - 0.13, YPD, xd + 0.13, YN - wn)
    row = "U" if bit in (0, 5) else "L"
    via1(xd, YN - wn / 2)
    box("m2", xd - 0.13, YN - wn / 2, xd + 0.13, SDY[row])
    via1(xd, SDY[row])
    mcon(xd, SDY[row], flat=True)
    via1(pad, YPAD)
    ycross = -24.6 - 0.8 * bit
    if s < 0:
        via1(xd, YPD - wp / 2)
        box("m2", xd - 0.13, ycross, xd + 0.13, YPD - wp / 2)
        via2(xd, ycross)
        box("m2", pad - 0.13, -29.6, pad + 0.13, YPAD)
        label("m2", "TRIM%d" % bit, pad, -29.4)
        box("m3", xd - 0.2, ycross - 0.15, -xd + 0.75 + 0.2, ycross + 0.15)
    else:
        box("m2", pad - 0.13, ycross, pad + 0.13, YPAD)
        via2(pad, ycross)


for s in (-1, 1):
    trim_side(s)
    for bit in range(6):
        driver(s, bit)
tap("p", -XE, -16.9, XE, -16.5)
tap("n", -XE, -23.9, XE, -23.5)
for y in (-16.7, -23.7):
    for x in cols(-XE, XE, 0.17, 0.51, 0.2):
        cbox("mcon", x, y, 0.17, 0.17)
    box("m1", -XE, y - 0.13, XE, y + 0.13)
for s in (-1, 1):
    for x, y in ((XVS, -16.7), (XVD, -23.7)):
        via1(s * x, y)
        via2(s * x, y)
    trunk(s * XVS, -16.7, -13.1)
    trunk(s * XVD, -23.7, 20.8)

# ================= implants, wells, npc =================
def closed(r, d):
    return r.sized(g(d)).sized(-g(d))


nsdm = closed(NDIFF.sized(g(0.125)) + NTAP.sized(g(0.125)), 0.19)
psdm = closed(PDIFF.sized(g(0.125)) + PTAP.sized(g(0.125)), 0.19)
nwell = db.Region([db.Box(g(-5.78), g(17.02), g(5.78), g(21.18)), db.Box(g(-XE - 0.18), g(-24.08), g(XE + 0.18), g(-19.6))])
for name, r in (("diff", NDIFF + PDIFF), ("tap", PTAP + NTAP), ("nsdm", nsdm), ("psdm", psdm),
                ("nwell", nwell), ("npc", closed(NPC, 0.14))):
    top.shapes(L[name]).insert(r.merged())
ly.write(OUT)
