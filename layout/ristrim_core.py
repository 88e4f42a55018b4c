import sys
import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ristrim_core.gds"

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("ristrim_core")
L = {name: ly.layer(n, d) for name, (n, d) in {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "lvtn": (125, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "lilab": (67, 5), "m1lab": (68, 5), "m2lab": (69, 5), "m3lab": (70, 5)}.items()}
NDIFF, PDIFF, PTAP, NTAP = db.Region(), db.Region(), db.Region(), db.Region()
NPC, NWELL, LVTN = db.Region(), db.Region(), db.Region()


def g(v):
    return int(round(v * 200)) * 5


def box(layer, x1, y1, x2, y2):
    b = db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2)))
    top.shapes(L[layer]).insert(b)
    return b


def cbox(layer, x, y, w, h):
    return box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def rbox(region, x1, y1, x2, y2):
    region.insert(db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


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


def pcont(x, y, m1=True, w=0.33):
    """poly contact: poly pad, licon, npc, li pad, and an mcon with its met1 pad"""
    cbox("poly", x, y, w, 0.33)
    cbox("licon", x, y, 0.17, 0.17)
    NPC.insert(db.Box(g(x - 0.185), g(y - 0.185), g(x + 0.185), g(y + 0.185)))
    cbox("li", x, y, 0.17, 0.33)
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
    """tap strip, horizontal or vertical, with licons and li (and mcons with a met1 rail)"""
    (PTAP if kind == "p" else NTAP).insert(db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    if x2 - x1 >= y2 - y1:
        yc = (y1 + y2) / 2
        for x in cols(x1, x2, 0.17, 0.51, 0.12):
            cbox("licon", x, yc, 0.17, 0.17)
        box("li", x1, yc - 0.085, x2, yc + 0.085)
        if m1:
            for x in cols(x1, x2, 0.17, 0.51, 0.2):
                cbox("mcon", x, yc, 0.17, 0.17)
            box("m1", x1, yc - 0.13, x2, yc + 0.13)
    else:
        xc = (x1 + x2) / 2
        for y in cols(y1, y2, 0.17, 0.51, 0.12):
            cbox("licon", xc, y, 0.17, 0.17)
        box("li", xc - 0.085, y1, xc + 0.085, y2)
        if m1:
            for y in cols(y1, y2, 0.17, 0.51, 0.2):
                cbox("mcon", xc, y, 0.17, 0.17)
            box("m1", xc - 0.13, y1, xc + 0.13, y2)


# --- wiring: horizontal met2 tracks in a channel, met1 drops, met3 verticals ---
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
# The pair and its switches in the middle; the trim units beside the pair (FN left, FP right),
# their gate poly contacted in one row level with the FN/FP track under the pair; FN and FP rise
# beside the pair's guard ring to the latch and the PMOS row; drivers outside the units.
XLANE = 6.95                           # FN/FP met3 rise beside the guard ring
XRING = 6.27                           # met1 (VSSA) down the guard ring's sides

# --- row 1, above the pair: what FN and FP touch ---
# Mp (precharge) and Mc (control) in one n-well, Mc at the centre where their crosswise gates
# cross; the latch's reset devices Mr outside it; the FN and FP tracks just under the row.
YR1 = 12.7                             # row 1 (parameter)
WMC, WMP, WMR = 2, 3, 5                # Mc, Mp, Mr widths, as in the schematic
LMC = 0.35                             # Mc length (lvt)
c2 = Channel(10.4, ["CINN", "CINP"])   # the pair's gates; CINP lower: FN-CINP near FP-CINN
cF = Channel(YR1 - 0.65, ["FP", "FN"])  # FN and FP under row 1
YVDD = YR1 + max(WMP + 1.35, WMR + 0.6)  # VDDA rail over row 1, clear of Mr
cK = Channel(YVDD - 0.25, ["CK"])      # the precharge gates

SWAP = {"OUTN": "OUTP", "OUTP": "OUTN", "FP": "FN", "FN": "FP"}


def dev(s, x0, y, w, nets, gate, kind="p", l=0.15):
    """one finger; (x0, nets, gate) as drawn on the right (s = +1), mirrored with FN/FP and
    OUTP/OUTN swapped on the left. FN/FP strips on li alone, an mcon at their lower end.
    Returns the strips' x, the gate's x and the nets."""
    if s < 0:
        nets = [SWAP.get(n, n) for n in nets][::-1]
        gate = SWAP.get(gate, gate)
        x0 = -x0 - 0.58 - l
    xs, gx, _ = mos(kind, x0, y, w, l, nets, m1=False)
    for x, n in zip(xs, nets):
        if n in ("FN", "FP"):
            ym = cols(y, y + w, 0.17, 0.34, 0.06)[0]
            mcon(x, ym)
            box("m1", x - 0.13, y, x + 0.13, ym)
        else:
            strip(x, y, y + w)
    return xs, gx[0], nets, gate


def row1_side(s):
    # Mc: [D | g | VDDA], D to the centre; its gate to a pad beyond its VDDA strip
    xs, gxc, nets, gate = dev(s, 0.15, YR1, WMC, ["FP", "VDDA"], "FN", l=LMC)
    rbox(LVTN, s * 0.15 - s * 0.18, YR1 - 0.18, s * (0.73 + LMC + 0.18), YR1 + WMC + 0.18)
    pad = s * 1.2
    gate_bar([gxc], 0.15, YR1 - 0.35, [pad])
    box("poly", gxc - LMC / 2, YR1 - 0.35, gxc + LMC / 2, YR1)
    cF.pin(gate, pad, YR1 - 0.35)
    for x, n in zip(xs, nets):
        if n == "VDDA":
            box("m1", x - 0.13, YR1 + WMC, x + 0.13, YVDD)
        else:
            cF.pin(n, x, YR1)
    # Mp: [D | g | VDDA], gate to CK over the row
    xs, gxp, nets, gate = dev(s, 1.55, YR1, WMP, ["FP", "VDDA"], "CK")
    pad = xs[0] if s > 0 else xs[1]
    gate_bar([gxp], 0.15, YR1 + WMP + 0.35, [pad])
    box("poly", gxp - 0.075, YR1 + WMP, gxp + 0.075, YR1 + WMP + 0.35)
    cK.pin("CK", pad, YR1 + WMP + 0.35)
    for x, n in zip(xs, nets):
        if n == "VDDA":
            box("m1", x - 0.13, YR1 + WMP, x + 0.13, YVDD)
        else:
            cF.pin(n, x, YR1)
    # Mr: NMOS [OUT | g | VSSA] outside the n-well, gate FN (left) / FP (right)
    xs, gxr, nets, gate = dev(s, 2.8, YR1, WMR, ["OUTN", "VSSA"], "FP", kind="n")
    rbox(LVTN, s * 2.62, YR1 - 0.18, s * 3.71, YR1 + WMR + 0.18)
    gate_bar([gxr], 0.15, YR1 - 0.35, [gxr])
    box("poly", gxr - 0.075, YR1 - 0.35, gxr + 0.075, YR1)
    cF.pin(gate, gxr, YR1 - 0.35)
    for x, n in zip(xs, nets):
        if n == "VSSA":
            box("m1", x - 0.13, YR1 + 0.35, s * XRING, YR1 + 0.65)
        else:
            via1(x, YR1 + WMR / 2)
            box("m2", x - 0.13, YR1 + WMR / 2, x + 0.13, cL.y[n])
            cL.extend(n, x)


# --- the latch: Ml and Mlp (row 2, same n-well, over the VDDA rail), Mln on top (row 3) ---
# free room beside rows 2 and 3, |x| 3 to 6 um, for more latch devices
YR2 = YVDD + 0.5                       # row 2 (parameter)
WML, WMLP, WMLN = 0.75, 2, 1            # Ml finger, Mlp, Mln widths, as in the schematic
YCL = YR2 + WMLP + 2.4                 # top of the latch's channel
cL = Channel(YCL, ["CKB", "LT", "OUTP", "OUTN"])   # between rows 2 and 3
YR3 = YCL + 0.4                        # row 3 (parameter)
YVSS_TOP = YR3 + WMLN + 0.5            # VSSA rail over row 3


def latch_side(s):
    xs, gx, nets, gate = dev(s, 1.285, YR2, WMLP, ["LT", "OUTN"], "OUTP")          # Mlp
    pad = s * 2.5
    gate_bar([gx], 0.15, YR2 + WMLP + 0.35, [pad])
    box("poly", gx - 0.075, YR2 + WMLP, gx + 0.075, YR2 + WMLP + 0.35)
    cL.pin(gate, pad, YR2 + WMLP + 0.35)
    for x, n in zip(xs, nets):
        cL.pin(n, x, YR2 + WMLP)
    xs, gx, nets, gate = dev(s, 1.725, YR3, WMLN, ["OUTN", "VSSA"], "OUTP", kind="n")   # Mln: drain over Mlp's
    gate_bar([gx], 0.15, YR3 - 0.35, [s * 2.6])
    box("poly", gx - 0.075, YR3 - 0.35, gx + 0.075, YR3)
    cL.pin(gate, pad, YR3 - 0.35)
    for x, n in zip(xs, nets):
        if n == "VSSA":
            box("m1", x - 0.13, YR3 + WMLN, x + 0.13, YVSS_TOP)
        else:
            cL.pin(n, x, YR3)


xs, gx, _ = mos("p", -0.585, YR2, WML, 0.15, ["VDDA", "LT", "VDDA"])      # Ml, two fingers
gate_bar(gx, 0.15, YR2 + WML + 0.35, [-0.935, 0.935])
for x in gx:
    box("poly", x - 0.075, YR2 + WML, x + 0.075, YR2 + WML + 0.35)
for x in (-0.935, 0.935):
    cL.pin("CKB", x, YR2 + WML + 0.35)
cL.pin("LT", 0, YR2 + WML)
for x in xs[::2]:
    box("m1", x - 0.13, YVDD, x + 0.13, YR2)
mirror(row1_side)
mirror(latch_side)
rbox(NWELL, -2.46, YR1 - 0.18, 2.46, YR2 + WMLP + 0.18)
tap("n", -2.2, YVDD - 0.2, 2.2, YVDD + 0.2, m1=True)
tap("p", -2.2, YVSS_TOP - 0.2, 2.2, YVSS_TOP + 0.2, m1=True)
label("m1", "VDDA", 0, YVDD)
label("m2", "CKB", 0.935, cL.y["CKB"])
label("m2", "OUTP", -1.49, cL.y["OUTP"])
label("m2", "OUTN", 1.49, cL.y["OUTN"])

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
# guard ring (p-tap) around the pair and its dummies; met1 down its sides to the VSSA rail
tap("p", -6.47, 8.9, 6.47, 9.3)
tap("p", -6.47, -0.7, 6.47, -0.3)
tap("p", -6.47, -0.3, -6.07, 8.9)
tap("p", 6.07, -0.3, 6.47, 8.9)
for s in (-1, 1):
    box("li", s * 6.185, -0.5, s * 6.355, 9.1)
    box("li", s * 5.2, 8.2, s * 6.3, 8.5)                 # dummy to ring
    for y in cols(-0.5, 9.1, 0.17, 0.68, 0.2):
        cbox("mcon", s * XRING, y, 0.17, 0.17)

# --- switches: T SN T SP T SP T SN T; FP gates the SN fingers (ends), FN the SP fingers (middle) ---
# all gate bars on top, under the FN/FP tracks: FP at the ends, FN in the middle
WSW = 4                                # switch finger width, as in the schematic
YS = -2.7 - WSW
YSB = YS + WSW + 0.4                         # the switches' gate bars
c4 = Channel(-9.4, ["TAIL", "CK"])
nets = ["TAIL", "SN", "TAIL", "SP", "TAIL", "SP", "TAIL", "SN", "TAIL"]
xs, gx, _ = mos("n", -1.905, YS, WSW, 0.15, nets, m1=False)     # strips on li: less coupling
ysw = cols(YS, YS + WSW, 0.17, 0.34, 0.06)
for x in gx:
    box("poly", x - 0.075, YS + WSW, x + 0.075, YSB)
gate_bar(gx[:2], 0.15, YSB, [-2.3])
gate_bar(gx[6:], 0.15, YSB, [2.3])
gate_bar(gx[2:6], 0.15, YSB, [0])
for x in (-2.3, 2.3):
    c3.pin("FP", x, YSB)
c3.pin("FN", 0, YSB)
for x, n in zip(xs, nets):
    if n == "TAIL":
        mcon(x, ysw[0])
        c4.pin("TAIL", x, ysw[0])
    else:
        mcon(x, ysw[-1])
        c3.pin(n, x, ysw[-1])
for s in (-1, 1):
    d = dummy(s * 3.77, YS, WSW, 0.15, s)
    x = d[0] if s < 0 else d[1]
    mcon(x, YS + WSW / 2)
    box("m1", x - 0.13, -13.1, x + 0.13, YS + WSW / 2)

# --- tail: one finger, gate horizontal, drain (TAIL) above, source (VSSA) below ---
YT = -11.7
WT = 6.5                               # tail width, as in the schematic
NDIFF.insert(db.Box(g(-WT / 2), g(YT - 0.88), g(WT / 2), g(YT)))
for yc, net in ((YT - 0.145, "TAIL"), (YT - 0.735, "VSSA")):
    xl = cols(-WT / 2, WT / 2, 0.17, 0.34, 0.06)
    for x in xl:
        cbox("licon", x, yc, 0.17, 0.17)
    box("li", xl[0] - 0.175, yc - 0.085, xl[-1] + 0.175, yc + 0.085)
    xm = cols(xl[0] - 0.085, xl[-1] + 0.085, 0.17, 0.36, 0)
    for x in xm:
        cbox("mcon", x, yc, 0.17, 0.17)
    box("m1", xm[0] - 0.145, yc - 0.13, xm[-1] + 0.145, yc + 0.13)
for x in (-1.76, -0.88, 0, 0.88, 1.76):
    c4.pin("TAIL", x, YT - 0.145)
XTP = max(WT / 2 + 0.65, 4.45)        # gate pads clear of the switch dummies' VSSA drops
box("poly", -XTP, YT - 0.59, XTP, YT - 0.29)
for s in (-1, 1):
    pcont(s * XTP, YT - 0.44)
    c4.pin("CK", s * XTP, YT - 0.44)
box("m1", -0.13, YT - 0.735, 0.13, -13.1)
YVSS = -13.1                           # VSSA rail under the core

# --- FN/FP: the track under the pair, the rise to the tracks under row 1; VSSA ---
for s in (-1, 1):
    node = "FN" if s < 0 else "FP"
    c3.trunk(node, s * XLANE)
    cF.trunk(node, s * XLANE)
    trunk(s * XLANE, -2.05, cF.y[node])
    box("m1", s * XRING - 0.13, YVSS, s * XRING + 0.13, YR1 + 0.65)     # ring side to the rails
    via1(s * XRING, YR1 + 0.5)
    via2(s * XRING, YR1 + 0.5)
    trunk(s * XRING, YR1 + 0.5, YVSS_TOP)
    via2(s * XRING, YVSS_TOP)
    via1(s * XRING, YVSS_TOP)
box("m1", -XRING, YVSS_TOP - 0.13, XRING, YVSS_TOP + 0.13)
box("m1", -XRING - 0.2, YVDD - 0.13, XRING + 0.2, YVDD + 0.13)
# FN and FP tracks of equal length under the pair: mirror images
c3.extend("FP", -3.255)
cK.trunk("CK", 0)
c4.trunk("CK", 0)
trunk(0, c4.y["CK"], cK.y["CK"])
label("m2", "CINP", 0, c2.y["CINP"])
label("m2", "CINN", 0, c2.y["CINN"])
label("m3", "CK", 0, 0)

# ================= trim array: FN units left, FP units mirrored right =================
# Units stacked in columns: each column's gate is one poly line shared by the units above and
# below the contact row, each unit its own diffusion island (its own device). A row's S/D strips
# join on an li bar in the gap beside the row (away from the contact row). A row is a bit, or
# (the outermost rows) one bit an island. Dummy units at both ends of every row.
LU, WU = 0.20, 0.42                    # unit length and width, as in the schematic
GAPY = 0.30                            # island gap along a column: room for a row's S/D bar
PY = WU + GAPY                         # row pitch
GAPX = 0.27                            # island gap along a row
YC = c3.y["FN"]                        # contact row, level with the FN track
DC = 0.30                              # contact row to the nearest islands
ISL = [2, 1, 1]                        # unit islands of a row, inner to outer
UA0 = XLANE + 0.5                      # inner edge of the array (inner dummy)
# rows upwards from the contact row, then downwards; a name is a bit's S/D net, a tuple one an island
ROWS_UP = ["m5", "m5", "m5", "m5", "m4", "m4", "m4", "m4", "m2", ("m1", "m0", "f0")]
ROWS_DN = ["m5", "m5", "m5", "m5", "m3", "m3", "f4", "f4", "f3", ("f2", "f1", None)]


def isl_w(n):
    return (n + 1) * SD + n * LU


def row_y(side, r):
    """bottom and top of row r above (side +1) or below (side -1) the contact row"""
    if side > 0:
        y1 = YC + DC + r * PY
    else:
        y1 = YC - DC - r * PY - WU
    return y1, y1 + WU


ISLANDS = []                           # (u0, n, dummy)
_u = UA0
for _n, _d in [(1, True)] + [(n, False) for n in ISL] + [(1, True)]:
    ISLANDS.append((_u, _n, _d))
    _u += isl_w(_n) + GAPX
UA1 = _u - GAPX                        # outer edge of the array
YTOP = row_y(1, len(ROWS_UP) - 1)[1]
YBOT = row_y(-1, len(ROWS_DN) - 1)[0]
YDUM = 4.0                             # the inner dummies' li to the guard ring


def strips_of(u0, n):
    return [u0 + SD / 2 + i * (SD + LU) for i in range(n + 1)]


def gates_of(u0, n):
    return [u0 + SD + LU / 2 + i * (SD + LU) for i in range(n)]


def trim_array(s):
    """the units, dummies, contact row and S/D bars of one side; returns each net's taps:
    {net: [(u, y, kind)]}, kind 'bar' (an li bar's end, reached on met1/met2 at y) or 'up'/'dn'"""
    taps = {}
    rows = [(1, r, n) for r, n in enumerate(ROWS_UP)] + [(-1, r, n) for r, n in enumerate(ROWS_DN)]
    col_span = {}
    # two neighbouring rows of one bit share the bar in the gap between them
    pair = {}
    for side, names in ((1, ROWS_UP), (-1, ROWS_DN)):
        r = 0
        while r < len(names):
            if isinstance(names[r], str) and r + 1 < len(names) and names[r + 1] == names[r]:
                pair[(side, r)], pair[(side, r + 1)] = "A", "B"
                r += 2
            else:
                pair[(side, r)] = "S"
                r += 1
    for side, r, row in rows:
        y1, y2 = row_y(side, r)
        p = pair[(side, r)]
        if p == "S":
            ybar = (y2, y2 + 0.17) if side > 0 else (y1 - 0.17, y1)
        else:
            g0 = row_y(side, r if p == "A" else r - 1)
            yg = g0[1] + GAPY / 2 if side > 0 else g0[0] - GAPY / 2
            ybar = (yg - 0.085, yg + 0.085)
        units = [i for i in ISLANDS if not i[2]]
        nets = list(row) if isinstance(row, tuple) else [row] * len(units)
        segs = []
        for (u0, n, _), net in zip(units, nets):
            if net is None:
                continue
            rbox(NDIFF, s * u0, y1, s * (u0 + isl_w(n)), y2)
            for u in gates_of(u0, n):
                lo, hi = col_span.get(u, (YC, YC))
                col_span[u] = (min(lo, y1), max(hi, y2))
            st = strips_of(u0, n)
            for u in st:
                cbox("licon", s * u, (y1 + y2) / 2, 0.17, 0.17)
                box("li", s * u - 0.085, min(y1 + 0.045, ybar[0]), s * u + 0.085, max(y2 - 0.045, ybar[1]))
            segs.append((net, st[0], st[-1]))
        if isinstance(row, str):
            segs = [(row, segs[0][1], segs[-1][2])]
        if p == "B":
            continue
        for net, ua, ub in segs:
            if s > 0 and net == "f0":
                ub = strips_of(*ISLANDS[-1][:2])[0]           # always on: S/D to the dummy's VSSA
                box("li", s * (ua - 0.085), ybar[0], s * (ub + 0.085), ybar[1])
                continue
            box("li", s * (ua - 0.085), ybar[0], s * (ub + 0.085), ybar[1])
            yb = (ybar[0] + ybar[1]) / 2
            if isinstance(row, str):
                taps.setdefault(net, []).append((ub, yb, "bar"))
            else:
                taps.setdefault(net, []).append(((ua + ub) / 2, yb, "up" if side > 0 else "dn"))
    # unit gate columns: one poly line each, contacted in the contact row
    for u, (lo, hi) in col_span.items():
        box("poly", s * u - LU / 2, lo - 0.13, s * u + LU / 2, hi + 0.13)
        pcont(s * u, YC, m1=True, w=0.27)
    ucon = sorted(col_span)
    for ua, ub in zip(ucon, ucon[1:]):
        if ub - ua - 0.27 < 0.21:                           # pads too close: joined
            box("poly", s * ua, YC - 0.165, s * ub, YC + 0.165)
    box("m1", s * XLANE, YC - 0.145, s * (ucon[-1] + 0.115), YC + 0.145)
    via1(s * XLANE, YC)
    via2(s * XLANE, YC)
    # dummies: a poly line and li strips to VSSA along the column, a unit-sized island a row
    for u0, n, d in ISLANDS:
        if not d:
            continue
        gu = gates_of(u0, 1)[0]
        st = strips_of(u0, 1)
        for side, r, row in rows:
            y1, y2 = row_y(side, r)
            rbox(NDIFF, s * u0, y1, s * (u0 + isl_w(1)), y2)
            for u in st:
                cbox("licon", s * u, (y1 + y2) / 2, 0.17, 0.17)
        yt, yb = YTOP + 0.45, YBOT - 0.45
        box("poly", s * gu - LU / 2, yb, s * gu + LU / 2, yt)
        for y in (yt, yb):
            pcont(s * gu, y, m1=False, w=0.27)
            box("li", s * (st[0] - 0.085), y - 0.165, s * (st[1] + 0.085), y + 0.165)
        for u in st:
            box("li", s * u - 0.085, yb, s * u + 0.085, yt)
    # dummies to VSSA: the inner one to the guard ring, the outer one to the p-tap beyond it
    u_in = strips_of(*ISLANDS[0][:2])[0]
    box("li", s * XRING, YDUM - 0.085, s * u_in, YDUM + 0.085)
    u_out = strips_of(*ISLANDS[-1][:2])[1]
    for y in (YTOP + 0.45, YBOT - 0.45):
        box("li", s * u_out, y - 0.085, s * (UPT + 0.2), y + 0.085)
    return taps


# ================= trim drivers beside the units, and their wiring =================
# Outwards from the units: the p-tap (VSSA), met3 lanes joining each bit's rows and its driver,
# then the drivers, NMOS | gate pads | PMOS (n-well), gates horizontal, and the n-tap (VDDA).
# FN side: TRIM (pin) -> SDN (FN units); FP side: SDN -> SDP (FP units), SDN crossing the core on
# met2 over the top or under the bottom, met3 down the driver columns.
# (wn, wp, fingers) as in the schematic: NMOS 0.42 um a four units, PMOS twice
DRV = {"m5": (3.36, 6.72, 2), "m4": (1.68, 3.36, 1), "m3": (0.84, 1.68, 1), "m2": (0.42, 0.84, 1),
       "m1": (0.42, 0.84, 1), "m0": (0.42, 0.84, 1), "f4": (0.84, 1.68, 1), "f3": (0.42, 0.84, 1),
       "f2": (0.42, 0.84, 1), "f1": (0.42, 0.84, 1), "f0": (0.42, 0.84, 1)}
# each driver's input pin (FN side)
PIN = {"m5": "TRIM5", "m4": "TRIM4", "m3": "TRIM3", "m2": "TRIM2", "m1": "TRIM1", "m0": "TRIM0",
       "f4": "FTRIM4", "f3": "FTRIM3", "f2": "FTRIM2", "f1": "FTRIM1", "f0": "FTRIM0"}
UPT = UA1 + 0.35                       # p-tap stripe (VSSA rail)
NLANE = 3                              # met3 lanes
ULANE = [UPT + 0.85 + k * 0.7 for k in range(NLANE)]
UG0 = ULANE[-1] + 0.5 + 1.68           # NMOS ends here (the widest finger 1.68 um)
UG1 = UG0 + 0.8                        # PMOS starts here; the gate pads between
UNT = UG1 + 3.36 + 0.3                 # n-tap stripe (VDDA rail)
UX = [UG0 - 1.55, UG0 - 0.85, UG1 + 0.3, UG1 + 1.0, UG1 + 1.7, UG1 + 2.4]   # met3 of the crossings
DSP = 0.3                              # between drivers


def drv_h(net):
    return 0.73 if DRV[net][2] == 1 else 1.17


def place(items):
    """drivers stacked without overlap, each as near its rows as may be: {net: bottom y}"""
    def offs(c):
        o, out = 0.0, []
        for n, _ in c:
            out.append(o)
            o += drv_h(n) + DSP
        return out, o - DSP

    def bottom(c):
        return sum(w - drv_h(n) / 2 - f for (n, w), f in zip(c, offs(c)[0])) / len(c)

    clusters = []
    for it in sorted(items, key=lambda t: t[1]):
        clusters.append([it])
        while len(clusters) > 1 and bottom(clusters[-2]) + offs(clusters[-2])[1] + DSP > bottom(clusters[-1]):
            clusters[-2:] = [clusters[-2] + clusters[-1]]
    pos = {}
    for c in clusters:
        for (n, _), f in zip(c, offs(c)[0]):
            pos[n] = bottom(c) + f
    return pos


def driver(s, net, y0):
    """one inverter; returns (output y, pad y)"""
    wn, wp, nf = DRV[net]
    wn, wp = wn / nf, wp / nf
    ys = [y0 + 0.145 + k * 0.22 for k in range(2 * nf + 1)]       # S, G, D (, G, S) from the bottom
    rbox(NDIFF, s * (UG0 - wn), y0, s * UG0, ys[-1] + 0.145)
    rbox(PDIFF, s * UG1, y0, s * (UG1 + wp), ys[-1] + 0.145)
    for k, y in enumerate(ys):
        if k % 2 == 1:
            box("poly", s * (UG0 - wn - 0.13), y - 0.075, s * (UG1 + wp + 0.13), y + 0.075)
            continue
        for ua, ub in ((UG0 - wn, UG0), (UG1, UG1 + wp)):
            us = cols(ua, ub, 0.17, 0.34, 0.06)
            for u in us:
                cbox("licon", s * u, y, 0.17, 0.17)
            if k == 2:                                              # D: li and mcons
                box("li", s * (us[0] - 0.165), y - 0.085, s * (us[-1] + 0.165), y + 0.085)
                um = cols(us[0] - 0.085, us[-1] + 0.085, 0.17, 0.36, 0)
                for u in um:
                    cbox("mcon", s * u, y, 0.17, 0.17)
            elif ua < UG0:                                          # NMOS S: li to the p-tap
                box("li", s * (UPT + 0.2), y - 0.085, s * (us[-1] + 0.165), y + 0.085)
            else:                                                   # PMOS S: li to the n-tap
                box("li", s * (us[0] - 0.165), y - 0.085, s * (UNT + 0.2), y + 0.085)
    yd = ys[2]
    upad = UG0 + 0.4
    if nf == 2:
        box("poly", s * upad - 0.075, ys[1], s * upad + 0.075, ys[3])
    ypad = y0 + 0.16
    pcont(s * upad, ypad)
    return yd, ypad, upad


def trim_side(s, pos=None):
    """one side's units, drivers and lanes; the driver positions are the FN side's on both"""
    taps = trim_array(s)
    nets = [n for n in DRV if n in taps]
    # mixed rows: each island's bar up (or down) to a level of its own beyond the array
    lvl = {}
    for net in nets:
        for u, y, kind in taps[net]:
            if kind != "bar":
                k = len([1 for v in lvl.values() if (v > YC) == (kind == "up")])
                yl = YTOP + 0.75 + 0.5 * k if kind == "up" else YBOT - 0.75 - 0.5 * k
                lvl[net] = yl
                mcon(s * u, y, flat=True)
                box("m1", s * u - 0.13, min(y, yl), s * u + 0.13, max(y, yl))
                via1(s * u, yl)
    if pos is None:
        want = []
        for n in nets:
            ys = [y for _, y, k in taps[n] if k == "bar"] or [lvl[n]]
            want.append((n, sum(ys) / len(ys)))
        pos = place(want)
        up = sorted([n for n in pos if n != "f0" and pos[n] > YC], key=lambda n: -pos[n])
        dn = sorted([n for n in pos if n != "f0" and pos[n] <= YC], key=lambda n: pos[n])
        XTRACK.update({n: ("up", k) for k, n in enumerate(up)})
        XTRACK.update({n: ("dn", k) for k, n in enumerate(dn)})
    out, spans = {}, {}
    for n in nets:
        out[n] = driver(s, n, pos[n])
        ys = [y for _, y, k in taps[n] if k == "bar"] + ([lvl[n]] if n in lvl else []) + [out[n][0]]
        spans[n] = (min(ys), max(ys))
    # lanes: handed out so that the spans on one lane do not meet
    lane = {}
    for n in sorted(nets, key=lambda m: spans[m][0]):
        for k in range(NLANE):
            if all(spans[m][1] + 0.7 < spans[n][0] or spans[n][1] + 0.7 < spans[m][0]
                   for m in lane if lane[m] == k):
                lane[n] = k
                break
        else:
            raise SystemExit("trim lanes: no free lane for " + n)
    for n in nets:
        ul = ULANE[lane[n]]
        yd, ypad, upad = out[n]
        yv = [yd]
        for u, y, kind in taps[n]:
            if kind == "bar":                                      # bar end: met1, via1, met2 stub
                mcon(s * u, y, flat=True)
                via1(s * u, y)
                box("m2", s * u, y - 0.13, s * ul, y + 0.13)
                yv.append(y)
        if n in lvl:
            box("m2", s * min(u for u, _, _ in taps[n]), lvl[n] - 0.13, s * ul, lvl[n] + 0.13)
            yv.append(lvl[n])
        # one via2 where met2 stubs lie close together, the stubs joined on met2 at the lane
        yv.sort()
        grp = [[yv[0]]]
        for y in yv[1:]:
            (grp[-1].append if y - grp[-1][-1] < 0.5 else lambda v: grp.append([v]))(y)
        for gr in grp:
            box("m2", s * ul - 0.13, gr[0] - 0.13, s * ul + 0.13, gr[-1] + 0.13)
            via2(s * ul, (gr[0] + gr[-1]) / 2)
        lo, hi = spans[n]
        if hi - lo < 0.6:
            lo, hi = (lo + hi) / 2 - 0.3, (lo + hi) / 2 + 0.3
        trunk(s * ul, lo, hi)
        # the output: met1 from the lane across the NMOS and the pads to the PMOS's drain
        ux = UX[XTRACK[n][1]] if (n in XTRACK and s < 0) else UG1
        box("m1", s * (ul - 0.13), yd - 0.115, s * max(UG1 + DRV[n][1] / DRV[n][2] - 0.06, ux + 0.13), yd + 0.115)
        via1(s * ul, yd)
        if s < 0:
            label("m1", PIN[n], s * upad, ypad)
    return pos, out


# SDN crossings: met3 along the driver column on each side, met2 over the top or under the bottom
XTRACK = {}
POS, OUT_N = trim_side(-1)
_, OUT_P = trim_side(1, POS)
YT0, YB0 = YVSS_TOP + 0.8, YVSS - 0.8
for n, (where, k) in XTRACK.items():
    ux = UX[k]
    ych = YT0 + 0.5 * k if where == "up" else YB0 - 0.5 * k
    ydn, ydp, upadp = OUT_N[n][0], OUT_P[n][1], OUT_P[n][2]
    via1(-ux, ydn)
    via2(-ux, ydn)
    trunk(-ux, min(ydn, ych), max(ydn, ych))
    via2(-ux, ych)
    box("m2", -ux, ych - 0.13, ux, ych + 0.13)
    via2(ux, ych)
    trunk(ux, min(ydp, ych), max(ydp, ych))
    via2(ux, ydp)
    via1(upadp, ydp)
    box("m2", min(upadp, ux), ydp - 0.13, max(upadp, ux), ydp + 0.13)

# drivers' supplies: the p-tap (VSSA) inside, the n-tap (VDDA) outside, each a met1 rail
YD0 = min(POS.values()) - 0.3
YD1 = max(POS[n] + drv_h(n) for n in POS) + 0.3
for s in (-1, 1):
    tap("p", s * UPT, min(YD0, YBOT - 0.6), s * (UPT + 0.4), max(YD1, YTOP + 0.6), m1=True)
    box("m1", s * UPT, YVSS, s * (UPT + 0.4), YD0)
    tap("n", s * UNT, YD0, s * (UNT + 0.4), YD1, m1=True)
    box("m1", s * UNT, YD1, s * (UNT + 0.4), YVDD + 0.13)
    rbox(NWELL, s * (UG0 + 0.34), YD0 - 0.18, s * (UNT + 0.58), YD1 + 0.18)
box("m1", -(UNT + 0.4), YVDD - 0.13, UNT + 0.4, YVDD + 0.13)
tap("p", -(UPT + 0.4), YVSS - 0.2, UPT + 0.4, YVSS + 0.2, m1=True)
label("m1", "VSSA", 0, YVSS)

# ================= implants, wells, npc =================
def closed(r, d):
    return r.sized(g(d)).sized(-g(d))


nsdm = closed(NDIFF.sized(g(0.125)) + NTAP.sized(g(0.125)), 0.19)
psdm = closed(PDIFF.sized(g(0.125)) + PTAP.sized(g(0.125)), 0.19)
for name, r in (("diff", NDIFF + PDIFF), ("tap", PTAP + NTAP), ("nsdm", nsdm), ("psdm", psdm),
                ("nwell", NWELL), ("lvtn", LVTN), ("npc", closed(NPC, 0.14))):
    top.shapes(L[name]).insert(r.merged())
for ch in (cF, cK, cL, c2, c3, c4):
    ch.draw()
ly.write(OUT)
