import argparse
import pathlib

import gdstk

# DEVICE SIZES (um)
STARVER_P_W, STARVER_P_L, STARVER_P_NF = 10.0, 0.5, 6
SWITCH_P_W, SWITCH_P_L, SWITCH_P_NF = 4.0, 0.15, 2
SWITCH_N_W, SWITCH_N_L, SWITCH_N_NF = 2.0, 0.15, 1
STARVER_N_W, STARVER_N_L, STARVER_N_NF = 3.0, 1.0, 6
V2I_W, V2I_L, V2I_NF = 10.0, 1.0, 2
TAP_DUMMY_P_W, TAP_DUMMY_P_L = 6.7, 0.15  # the detector's input buffer, first inverter
TAP_DUMMY_N_W, TAP_DUMMY_N_L = 3.0, 0.35
FLOOR_P_W, FLOOR_P_L = 2.0, 1.0
FLOOR_N_W, FLOOR_N_L = 4.0, 1.0

# RESISTORS (res_high_po, squares of RES_W)
RES_W = 1.0
RES_SEGMENT_L = 60.0
DEGENERATION_SQUARES = 60
FLOOR_GATE_SQUARES = 300
FLOOR_SOURCE_SQUARES = 240

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)

# RULES USED FOR PLACEMENT
GRID = 0.005
SD = 0.29           # contacted source/drain region
GAP = 0.4           # diffusion to diffusion
ENDCAP = 0.13
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
IMPLANT = 0.125
STRAP = 0.29        # met1 strap width
TRACK = 0.3         # met2 track width
PAD = 0.32          # met1/met2 pad around a via

# ROWS (y of diffusion edges, pads and straps)
PTAP_Y = (0.0, 0.41)
VSS_RAIL_Y = (-0.3, 0.5)
VBN_Y = 0.885                     # bottom pads and vbn bus
N_TOP = VBN_Y + 0.425 + STARVER_N_W
P_BOTTOM = N_TOP + 1.09
TAP_Y = (N_TOP + P_BOTTOM) / 2 - 0.005  # middle pads and tap lines
VBP_Y = P_BOTTOM + STARVER_P_W + 0.425
NTAP_Y = (P_BOTTOM + STARVER_P_W + 0.9, P_BOTTOM + STARVER_P_W + 1.31)
VDD_RAIL_Y = (NTAP_Y[0] - 0.15, NTAP_Y[1] + 0.29)
NWELL_Y = (N_TOP + 0.39, NTAP_Y[1] + 0.29)
SN_Y = N_TOP - 0.75 * SWITCH_N_W
OUT_N_Y = N_TOP - 0.25 * SWITCH_N_W
OUT_P_Y = P_BOTTOM + 0.25 * SWITCH_P_W
SP_Y = P_BOTTOM + 0.75 * SWITCH_P_W
FLOOR_NG_Y = P_BOTTOM + 0.5 * FLOOR_P_W
FLOOR_VSS_Y = P_BOTTOM + FLOOR_P_W + 0.3
VBN_PAD_Y = FLOOR_VSS_Y + 0.7

# BIAS ROW BELOW THE VSS RAIL
RES_PITCH = 2.0
RES_TOP = -2.0
V2I_TOP = -3.0
NVS_Y = -2.5
VBP_LOW_Y = V2I_TOP - 0.5 * min(V2I_W / V2I_NF, FLOOR_N_W)
NFS_PAD_Y = V2I_TOP - 0.2 * FLOOR_N_W


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cut(self, layer, x, y, size=CUT):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.rect(MET1_PIN, x - 0.07, y - 0.07, x + 0.07, y + 0.07)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))

    # CONTACT STACKS
    def mcon(self, x, y):
        self.cut(MCON, x, y)

    def via(self, x, y):
        self.cut(VIA, x, y, 0.15)
        self.rect(MET1, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        self.rect(MET2, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def strap(self, x0, x1, y):
        self.rect(MET1, x0 - STRAP / 2, y - STRAP / 2, x1 + STRAP / 2, y + STRAP / 2)

    def track(self, x, y0, y1):
        self.rect(MET2, x - TRACK / 2, y0, x + TRACK / 2, y1)

    def gate_pad(self, x, y, mcon=True):
        """Poly contact on a gate or bar, with its li pad and npc."""
        self.rect(POLY, x - 0.165, y - 0.175, x + 0.165, y + 0.175)
        self.cut(LICON, x, y)
        self.rect(LI, x - CUT / 2, y - 0.175, x + CUT / 2, y + 0.175)
        self.rect(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        if mcon:
            self.mcon(x, y)

    def li_column(self, x, y0, y1):
        self.rect(LI, x - CUT / 2, y0, x + CUT / 2, y1)

    # MOSFET STRIP
    def strip(self, x0, y0, w, l, nets):
        """One diffusion with len(nets) - 1 gates. Returns region and gate centres."""
        gates = len(nets) - 1
        pitch = l + SD
        self.rect(DIFF, x0, y0, x0 + gates * pitch + SD, y0 + w)
        regions = [snap(x0 + SD / 2 + i * pitch) for i in range(gates + 1)]
        centres = [snap(x0 + SD + l / 2 + i * pitch) for i in range(gates)]
        count = int((w - 0.13 - CUT) / LICON_PITCH + 1e-6) + 1
        span = (count - 1) * LICON_PITCH + CUT
        first = snap(y0 + (w - span) / 2)
        for x in regions:
            for i in range(count):
                self.cut(LICON, x, first + CUT / 2 + i * LICON_PITCH)
            self.li_column(x, first - 0.08, first + span + 0.08)
        return Strip(x0, y0, w, l, nets, regions, centres, first - 0.08, first + span + 0.08)

    def finger(self, strip, index, y0, y1):
        x = strip.gates[index]
        self.rect(POLY, x - strip.l / 2, y0, x + strip.l / 2, y1)

    def tap_row(self, x0, x1, y0, y1):
        self.rect(TAP, x0, y0, x1, y1)
        self.rect(LI, x0, y0, x1, y1)
        y = (y0 + y1) / 2
        count = int((x1 - x0 - 0.24 - CUT) / LICON_PITCH) + 1
        start = (x0 + x1) / 2 - (count - 1) * LICON_PITCH / 2
        for i in range(count):
            self.cut(LICON, start + i * LICON_PITCH, y)
        count = int((x1 - x0 - 0.2 - CUT) / MCON_PITCH) + 1
        start = (x0 + x1) / 2 - (count - 1) * MCON_PITCH / 2
        for i in range(count):
            self.mcon(start + i * MCON_PITCH, y)


class Strip:
    def __init__(self, x0, y0, w, l, nets, regions, gates, li_bottom, li_top):
        self.x0, self.y0, self.w, self.l = x0, y0, w, l
        self.nets, self.regions, self.gates = nets, regions, gates
        self.li_bottom, self.li_top = li_bottom, li_top
        self.x1 = x0 + len(gates) * (l + SD) + SD
        self.y1 = y0 + w

    def columns(self, net):
        return [x for x, n in zip(self.regions, self.nets) if n == net]


def alternate(count, outer, inner):
    return [outer if i % 2 == 0 else inner for i in range(count + 1)]


def strip_width(fingers, l):
    return fingers * (l + SD) + SD


def starver_nets(fingers, rail, node):
    """Rail-tied end dummies around fingers that start and end on the rail."""
    return [rail] + alternate(fingers, rail, node) + [rail]


# STARVER STRIPS
def starver_p(d, x0, node):
    nets = starver_nets(STARVER_P_NF, "VDD", node)
    s = d.strip(x0, P_BOTTOM, STARVER_P_W, STARVER_P_L, nets)
    top = VBP_Y + 0.175
    for i in range(len(s.gates)):
        d.finger(s, i, P_BOTTOM - ENDCAP, top)
    first, last = s.gates[1], s.gates[-2]
    d.rect(POLY, first - s.l / 2, VBP_Y - 0.175, last + s.l / 2, top)
    for x in s.gates[1:-1]:
        d.gate_pad(x, VBP_Y)
    for index, column in ((0, s.regions[0]), (-1, s.regions[-1])):
        d.gate_pad(s.gates[index], VBP_Y, mcon=False)
        d.rect(LI, min(column, s.gates[index]) - CUT / 2, VBP_Y - 0.175,
               max(column, s.gates[index]) + CUT / 2, VBP_Y + 0.175)
    for x in s.columns("VDD"):
        d.li_column(x, s.li_top - 0.1, NTAP_Y[0] + 0.05)
    return s


def starver_n(d, x0, node, bus_net="vbn"):
    nets = starver_nets(STARVER_N_NF, "VSS", node)
    s = d.strip(x0, N_TOP - STARVER_N_W, STARVER_N_W, STARVER_N_L, nets)
    bottom = VBN_Y - 0.175
    for i in range(len(s.gates)):
        d.finger(s, i, bottom, N_TOP + ENDCAP)
    first, last = s.gates[1], s.gates[-2]
    d.rect(POLY, first - s.l / 2, bottom, last + s.l / 2, VBN_Y + 0.175)
    for x in s.gates[1:-1]:
        d.gate_pad(x, VBN_Y)
    for index, column in ((0, s.regions[0]), (-1, s.regions[-1])):
        d.gate_pad(s.gates[index], VBN_Y, mcon=False)
        d.rect(LI, min(column, s.gates[index]) - CUT / 2, VBN_Y - 0.175,
               max(column, s.gates[index]) + CUT / 2, VBN_Y + 0.175)
    for x in s.columns("VSS"):
        d.li_column(x, PTAP_Y[1] - 0.05, s.li_bottom + 0.1)
    return s


# MIRROR FINGERS IN THE STARVER ROWS
def mirror_p(d, x0, drain):
    """One starver finger from drain to VDD, then a rail-tied dummy."""
    nets = [drain, "VDD", "VDD"]
    s = d.strip(x0, P_BOTTOM, STARVER_P_W, STARVER_P_L, nets)
    top = VBP_Y + 0.175
    for i in range(2):
        d.finger(s, i, P_BOTTOM - ENDCAP, top)
    d.gate_pad(s.gates[0], VBP_Y)
    d.gate_pad(s.gates[1], VBP_Y, mcon=False)
    d.rect(LI, s.gates[1] - CUT / 2, VBP_Y - 0.175, s.regions[2] + CUT / 2, VBP_Y + 0.175)
    for x in s.columns("VDD"):
        d.li_column(x, s.li_top - 0.1, NTAP_Y[0] + 0.05)
    return s


def mirror_n(d, x0, drain):
    nets = [drain, "VSS", "VSS"]
    s = d.strip(x0, N_TOP - STARVER_N_W, STARVER_N_W, STARVER_N_L, nets)
    bottom = VBN_Y - 0.175
    for i in range(2):
        d.finger(s, i, bottom, N_TOP + ENDCAP)
    d.gate_pad(s.gates[0], VBN_Y)
    d.gate_pad(s.gates[1], VBN_Y, mcon=False)
    d.rect(LI, s.gates[1] - CUT / 2, VBN_Y - 0.175, s.regions[2] + CUT / 2, VBN_Y + 0.175)
    for x in s.columns("VSS"):
        d.li_column(x, PTAP_Y[1] - 0.05, s.li_bottom + 0.1)
    return s


# ONE STAGE
def stage_widths():
    sn = strip_width(STARVER_N_NF + 2, STARVER_N_L)
    sp = strip_width(STARVER_P_NF + 2, STARVER_P_L)
    mp = strip_width(SWITCH_P_NF, SWITCH_P_L)
    mn = strip_width(SWITCH_N_NF, SWITCH_N_L)
    dummy = strip_width(1, max(TAP_DUMMY_P_L, TAP_DUMMY_N_L))
    switch_x = max(sn, sp) + GAP
    spine_x = switch_x + max(mp, mn) + 0.3
    dummy_x = spine_x + 0.5
    return sn, sp, switch_x, spine_x, dummy_x, snap(dummy_x + dummy + GAP)


def stage(d, x0, out, tap_dummy):
    """S0 to S9: starvers, switches, and the tap's dummy inverter input."""
    sn_width, sp_width, switch_x, spine_x, dummy_x, _ = stage_widths()
    sp = starver_p(d, x0 + switch_x - GAP - sp_width, "sp")
    sn = starver_n(d, x0 + switch_x - GAP - sn_width, "sn")

    # switches, both gates joined by one bar in the middle channel
    mp = d.strip(x0 + switch_x, P_BOTTOM, SWITCH_P_W, SWITCH_P_L, alternate(SWITCH_P_NF, "out", "sp"))
    mn_nets = alternate(SWITCH_N_NF, "sn", "out") if SWITCH_N_NF % 2 else alternate(SWITCH_N_NF, "out", "sn")
    mn = d.strip(x0 + switch_x, N_TOP - SWITCH_N_W, SWITCH_N_W, SWITCH_N_L, mn_nets)
    bar = (N_TOP + 0.25, P_BOTTOM - 0.25)
    for i in range(len(mp.gates)):
        d.finger(mp, i, bar[0], mp.y1 + ENDCAP)
    for i in range(len(mn.gates)):
        d.finger(mn, i, mn.y0 - ENDCAP, bar[1])
    gates = mp.gates + mn.gates
    pad_x = snap((min(gates) + max(gates)) / 2)
    d.rect(POLY, min(min(gates) - SWITCH_P_L / 2, pad_x - 0.165), bar[0],
           max(max(gates) + SWITCH_P_L / 2, pad_x + 0.165), bar[1])
    d.gate_pad(pad_x, TAP_Y)

    # sp and sn straps
    sp_columns = sp.columns("sp") + mp.columns("sp")
    for x in sp_columns:
        d.mcon(x, SP_Y)
    d.strap(min(sp_columns), max(sp_columns), SP_Y)
    sn_columns = sn.columns("sn") + mn.columns("sn")
    for x in sn_columns:
        d.mcon(x, SN_Y)
    d.strap(min(sn_columns), max(sn_columns), SN_Y)

    # output spine from both switches to the tap line
    spine = x0 + spine_x
    for strip, y in ((mp, OUT_P_Y), (mn, OUT_N_Y)):
        columns = strip.columns("out")
        for x in columns:
            d.mcon(x, y)
        d.strap(min(columns), spine, y)
    d.rect(MET1, spine - STRAP / 2, OUT_N_Y - STRAP / 2, spine + STRAP / 2, OUT_P_Y + STRAP / 2)

    tap_end = spine
    if tap_dummy:
        # gate-only load: each drain goes to its own rail. The shorter gate
        # sits inside the longer one's width, right-aligned.
        l = max(TAP_DUMMY_P_L, TAP_DUMMY_N_L)
        dp = d.strip(x0 + dummy_x + l - TAP_DUMMY_P_L, P_BOTTOM, TAP_DUMMY_P_W, TAP_DUMMY_P_L, ["VDD", "VDD"])
        dn = d.strip(x0 + dummy_x + l - TAP_DUMMY_N_L, N_TOP - TAP_DUMMY_N_W, TAP_DUMMY_N_W, TAP_DUMMY_N_L, ["VSS", "VSS"])
        middle = TAP_Y + 0.175
        d.finger(dn, 0, dn.y0 - ENDCAP, middle)
        d.finger(dp, 0, TAP_Y - 0.175, dp.y1 + ENDCAP)
        pad = dn.gates[0] - max(0.0, 0.36 - (SD + l) / 2)
        d.gate_pad(pad, TAP_Y)
        for x in dp.regions:
            d.li_column(x, dp.li_top - 0.1, NTAP_Y[0] + 0.05)
        for x in dn.regions:
            d.li_column(x, PTAP_Y[1] - 0.05, dn.li_bottom + 0.1)
        tap_end = pad
    d.strap(spine, tap_end, TAP_Y)
    if out.startswith("tap"):
        d.label(out, spine + 0.4, TAP_Y)
    return pad_x, spine


def end_dummies(d, x0):
    p = d.strip(x0, P_BOTTOM, STARVER_P_W, STARVER_P_L, ["VDD", "VDD"])
    d.finger(p, 0, P_BOTTOM - ENDCAP, VBP_Y + 0.175)
    d.gate_pad(p.gates[0], VBP_Y, mcon=False)
    d.rect(LI, p.regions[0] - CUT / 2, VBP_Y - 0.175, p.gates[0] + CUT / 2, VBP_Y + 0.175)
    for x in p.regions:
        d.li_column(x, p.li_top - 0.1, NTAP_Y[0] + 0.05)
    n = d.strip(x0, N_TOP - STARVER_N_W, STARVER_N_W, STARVER_N_L, ["VSS", "VSS"])
    d.finger(n, 0, VBN_Y - 0.175, N_TOP + ENDCAP)
    d.gate_pad(n.gates[0], VBN_Y, mcon=False)
    d.rect(LI, n.regions[0] - CUT / 2, VBN_Y - 0.175, n.gates[0] + CUT / 2, VBN_Y + 0.175)
    for x in n.regions:
        d.li_column(x, PTAP_Y[1] - 0.05, n.li_bottom + 0.1)
    return max(p.x1, n.x1)


# RESISTOR SEGMENT
def resistor(d, x0, y):
    """One straight res_high_po segment along x, RES_SEGMENT_L long between its heads."""
    head = 2.08
    x1 = x0 + 2 * head + RES_SEGMENT_L
    d.rect(POLY, x0, y - RES_W / 2, x1, y + RES_W / 2)
    d.rect(POLYRES, x0 + head, y - RES_W / 2, x1 - head, y + RES_W / 2)
    slots = max(1, int((RES_W - 0.33) / 0.36 + 0.5))
    offsets = [(i - (slots - 1) / 2) * 0.36 for i in range(slots)]
    heads = []
    for hx0, hx1, inner in ((x0, x0 + head, x0 + head), (x1 - head, x1, x1 - head)):
        licon_x = (inner - 2.0, inner) if inner == x0 + head else (inner, inner + 2.0)
        for offset in offsets:
            d.rect(LICON, licon_x[0], y + offset - 0.095, licon_x[1], y + offset + 0.095)
            for i in range(5):
                d.mcon(licon_x[0] + 1.0 + (i - 2) * MCON_PITCH, y + offset)
        li_x = (x0, inner + 0.08) if inner == x0 + head else (inner - 0.08, x1)
        d.rect(LI, li_x[0], y - RES_W / 2, li_x[1], y + RES_W / 2)
        d.rect(MET1, hx0 + 0.025, y - RES_W / 2 + 0.03, hx1 - 0.025, y + RES_W / 2 - 0.03)
        heads.append((hx0 + hx1) / 2)
    return heads


def resistor_block(d, x0, count):
    ys = [RES_TOP - RES_W / 2 - i * RES_PITCH for i in range(count)]
    heads = None
    for y in ys:
        heads = resistor(d, x0, y)
    x1 = x0 + 2 * 2.08 + RES_SEGMENT_L
    top, bottom = ys[0] + RES_W / 2, ys[-1] - RES_W / 2
    d.rect(RPM, x0 - 0.2, bottom - 0.29, x1 + 0.2, top + 0.29)
    d.rect(PSDM, x0 - 0.11, bottom - 0.11, x1 + 0.11, top + 0.11)
    d.rect(NPC, x0 - 0.095, bottom - 0.095, x1 + 0.095, top + 0.095)
    return ys, heads


def segments(squares):
    count = squares * RES_W / RES_SEGMENT_L
    if abs(count - round(count)) > 1e-6:
        raise SystemExit(f"{squares} squares is not a whole number of {RES_SEGMENT_L} um segments")
    return int(round(count))


def build(name):
    d = Drawing(name)
    _, _, _, _, _, pitch = stage_widths()
    left = 1.5

    # STAGES
    stage_x = [left + i * pitch for i in range(10)]
    outputs = [f"tap{i}" for i in range(9)] + ["s9"]
    pads, spines = [], []
    for i, x in enumerate(stage_x):
        pad, spine = stage(d, x, outputs[i], tap_dummy=i not in (0, 8))
        pads.append(pad)
        spines.append(spine)
    for i in range(9):
        d.strap(spines[i], pads[i + 1], TAP_Y)
    d.strap(0.0, pads[0], TAP_Y)
    d.label("clkin", 0.3, TAP_Y)
    right = end_dummies(d, stage_x[-1] + pitch)

    # MIRROR COLUMN RIGHT OF THE END DUMMIES
    # Every met2 track into the bias row comes down here, clear of the tap
    # lines. The floor resistor's VDD track runs between ng and vbp.
    tracks = [snap(right + 0.6 + i * 0.7) for i in range(5)]
    t_ng, t_vdd, t_vbp, t_vbn, t_vss = tracks

    # floor pfet: gate and drain on VSS, source on ng
    pg = d.strip(t_vss + 0.6, P_BOTTOM, FLOOR_P_W, FLOOR_P_L, ["ng", "VSS"])
    d.finger(pg, 0, TAP_Y - 0.175, pg.y1 + ENDCAP)
    d.gate_pad(pg.gates[0], TAP_Y, mcon=False)
    d.li_column(pg.regions[1], TAP_Y - 0.175, FLOOR_VSS_Y + 0.17)
    d.rect(LI, pg.gates[0] - CUT / 2, TAP_Y - 0.175, pg.regions[1] + CUT / 2, TAP_Y + 0.175)

    pm = mirror_p(d, pg.x1 + GAP, "vbn")
    pd = mirror_p(d, pm.x1 + GAP, "vbp")
    nd = mirror_n(d, pd.x0, "vbn")
    d.li_column(pd.regions[0], pd.li_top - 0.1, VBP_Y + 0.175)
    d.mcon(pd.regions[0], VBP_Y)
    d.li_column(nd.regions[0], VBN_Y - 0.175, nd.li_bottom + 0.1)
    d.mcon(nd.regions[0], VBN_Y)

    d.mcon(pg.regions[1], FLOOR_VSS_Y)
    d.strap(t_vss, pg.regions[1], FLOOR_VSS_Y)
    d.via(t_vss, FLOOR_VSS_Y)
    d.via(t_vss, 0.1)
    d.track(t_vss, 0.1 - PAD / 2, FLOOR_VSS_Y + PAD / 2)
    d.mcon(pg.regions[0], FLOOR_NG_Y)
    d.strap(t_ng, pg.regions[0], FLOOR_NG_Y)
    d.via(t_ng, FLOOR_NG_Y)
    d.mcon(pm.regions[0], VBN_PAD_Y)
    d.strap(t_vbn, pm.regions[0], VBN_PAD_Y)
    d.via(t_vbn, VBN_PAD_Y)
    d.via(t_vbn, VBN_Y)
    d.track(t_vbn, VBN_Y - PAD / 2, VBN_PAD_Y + PAD / 2)
    d.via(t_vbp, VBP_Y)

    # V-TO-I AND FLOOR NFET ROW, END DUMMIES ON BOTH SIDES
    # It starts under the vbn and VSS tracks, which end at the VSS rail.
    x = t_vbp + 1.0
    row = []
    for nets, w, l in ((["VSS", "VSS"], V2I_W / V2I_NF, V2I_L),
                       (alternate(V2I_NF, "nvs", "vbp"), V2I_W / V2I_NF, V2I_L),
                       (["vbp", "nfs"], FLOOR_N_W, FLOOR_N_L),
                       (["VSS", "VSS"], V2I_W / V2I_NF, V2I_L)):
        s = d.strip(x, V2I_TOP - w, w, l, nets)
        row.append(s)
        x = s.x1 + GAP
    dummy_l, vi, fl, dummy_r = row
    d.rect(NSDM, dummy_l.x0 - IMPLANT, min(s.y0 for s in row) - IMPLANT, dummy_r.x1 + IMPLANT, V2I_TOP + IMPLANT)

    # RAILS, TAPS, WELL, IMPLANTS
    width = max(pd.x1, nd.x1, dummy_r.x1) + 1.5
    d.tap_row(0.6, width - 0.3, *PTAP_Y)
    d.tap_row(0.6, width - 0.3, *NTAP_Y)
    d.rect(MET1, 0.6, VSS_RAIL_Y[0], width - 0.3, VSS_RAIL_Y[1])
    d.rect(MET1, 0.6, VDD_RAIL_Y[0], width - 0.3, VDD_RAIL_Y[1])
    d.rect(MET1, 0.6, VBP_Y - STRAP / 2, width - 0.3, VBP_Y + STRAP / 2)
    d.rect(MET1, 0.6, VBN_Y - STRAP / 2, width - 0.3, VBN_Y + STRAP / 2)
    d.label("VSS", width - 1.0, 0.1)
    d.label("VDD", width - 1.0, (VDD_RAIL_Y[0] + VDD_RAIL_Y[1]) / 2)
    d.label("vbp", width - 1.0, VBP_Y)
    d.label("vbn", width - 1.0, VBN_Y)
    d.rect(NWELL, 0.2, NWELL_Y[0], width + 0.1, NWELL_Y[1])
    d.rect(PSDM, 0.475, P_BOTTOM - IMPLANT, width - 0.175, P_BOTTOM + STARVER_P_W + IMPLANT)
    d.rect(NSDM, 0.475, NTAP_Y[0] - IMPLANT, width - 0.175, NTAP_Y[1] + IMPLANT)
    d.rect(NSDM, 0.475, N_TOP - STARVER_N_W - IMPLANT, width - 0.175, N_TOP + IMPLANT)
    d.rect(PSDM, 0.475, PTAP_Y[0] - IMPLANT, width - 0.175, PTAP_Y[1] + IMPLANT)

    # RESISTORS
    degeneration = segments(DEGENERATION_SQUARES)
    floor_gate = segments(FLOOR_GATE_SQUARES)
    floor_source = segments(FLOOR_SOURCE_SQUARES)
    count = degeneration + floor_gate + floor_source
    block_x = tracks[0] - 1.0 - (2 * 2.08 + RES_SEGMENT_L)  # right edge 1 um short of the tracks
    ys, (head_l, head_r) = resistor_block(d, block_x, count)

    def chain(first, length):
        """Series segments joined at alternate ends; returns the free ends."""
        rows = list(range(first, first + length))
        for i in range(length - 1):
            x = head_r if i % 2 else head_l
            d.rect(MET1, x - 1.015, ys[rows[i + 1]], x + 1.015, ys[rows[i]])
        end_x = head_l if length % 2 else head_r
        return (head_r, ys[rows[0]]), (end_x, ys[rows[-1]])

    deg_top, deg_end = chain(0, degeneration)
    ng_end, vdd_end = chain(degeneration, floor_gate)
    nfs_end, vss_end = chain(degeneration + floor_gate, floor_source)

    bottom_tap = (ys[-1] - RES_W / 2 - 1.5, ys[-1] - RES_W / 2 - 1.09)
    d.tap_row(0.6, width - 0.3, *bottom_tap)
    d.rect(MET1, 0.6, bottom_tap[0] - 0.3, width - 0.3, bottom_tap[1] + 0.3)
    d.rect(PSDM, 0.475, bottom_tap[0] - IMPLANT, width - 0.175, bottom_tap[1] + IMPLANT)
    d.rect(MET1, 0.6, bottom_tap[0] - 0.3, 0.9, VSS_RAIL_Y[1])

    # VSS ends: the first segment's left head goes up to the rail, the last one's right head down
    for x, y in (deg_end, vss_end):
        if (x, y) == (head_l, ys[0]):
            d.rect(MET1, x - 1.015, y, x + 1.015, VSS_RAIL_Y[0] + 0.3)
        elif (x, y) == (head_r, ys[-1]):
            d.rect(MET1, x - 1.015, bottom_tap[1], x + 1.015, y)
        else:
            raise SystemExit("a resistor's VSS end lands on an inner head; change its segment count")

    # VDD end: along the gap below its segment to the first track
    if vdd_end[0] != head_l:
        raise SystemExit("the floor gate resistor's VDD end moved to a right head; reroute it")
    gap_y = vdd_end[1] - RES_PITCH / 2
    d.rect(MET1, head_l - STRAP / 2, gap_y - STRAP / 2, head_l + STRAP / 2, vdd_end[1])
    d.strap(head_l, t_vdd, gap_y)
    d.via(t_vdd, gap_y)
    d.via(t_vdd, (VDD_RAIL_Y[0] + VDD_RAIL_Y[1]) / 2)
    d.track(t_vdd, gap_y - PAD / 2, (VDD_RAIL_Y[0] + VDD_RAIL_Y[1]) / 2 + PAD / 2)

    for s in (dummy_l, dummy_r):
        y = s.y0 - 0.425
        d.finger(s, 0, y - 0.175, s.y1 + ENDCAP)
        d.gate_pad(s.gates[0], y, mcon=False)
        d.rect(LI, s.regions[0] - CUT / 2, y - 0.175, s.gates[0] + CUT / 2, y + 0.175)
        d.li_column(s.regions[0], y - 0.175, s.li_bottom + 0.1)
        for column in s.regions:
            d.li_column(column, s.li_top - 0.1, PTAP_Y[0] + 0.05)
    vctrl_y = vi.y0 - 0.425
    for i in range(len(vi.gates)):
        d.finger(vi, i, vctrl_y - 0.175, vi.y1 + ENDCAP)
    d.rect(POLY, vi.gates[0] - V2I_L / 2, vctrl_y - 0.175, vi.gates[-1] + V2I_L / 2, vctrl_y + 0.175)
    for gx in vi.gates:
        d.gate_pad(gx, vctrl_y)
    d.rect(MET1, vi.gates[0] - STRAP / 2, vctrl_y - STRAP / 2, width - 0.3, vctrl_y + STRAP / 2)
    d.label("vctrl", width - 1.0, vctrl_y)

    # the floor gate contact sits below the vctrl strap, so both can cross the row
    ng_y = min(vi.y0, fl.y0) - 1.125
    d.finger(fl, 0, ng_y - 0.175, fl.y1 + ENDCAP)
    d.gate_pad(fl.gates[0], ng_y)
    d.strap(t_ng, fl.gates[0], ng_y)
    d.via(t_ng, ng_y)
    d.via(t_ng, ng_end[1])
    d.track(t_ng, ng_y - PAD / 2, FLOOR_NG_Y + PAD / 2)
    d.strap(ng_end[0], t_ng, ng_end[1])

    for column in vi.columns("nvs"):
        d.li_column(column, vi.li_top - 0.1, NVS_Y + 0.17)
        d.mcon(column, NVS_Y)
    d.strap(deg_top[0], max(vi.columns("nvs")), NVS_Y)
    vbp_columns = vi.columns("vbp") + fl.columns("vbp")
    for column in vbp_columns:
        d.mcon(column, VBP_LOW_Y)
    d.strap(t_vbp, max(vbp_columns), VBP_LOW_Y)
    d.via(t_vbp, VBP_LOW_Y)
    d.track(t_vbp, VBP_LOW_Y - PAD / 2, VBP_Y + PAD / 2)

    nfs_x = fl.columns("nfs")[0]
    d.mcon(nfs_x, NFS_PAD_Y)
    d.via(nfs_x, NFS_PAD_Y)
    d.via(nfs_x, nfs_end[1])
    d.track(nfs_x, nfs_end[1] - PAD / 2, NFS_PAD_Y + PAD / 2)
    d.strap(nfs_end[0], nfs_x, nfs_end[1])
    return d.cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/dll_vcdl.gds")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(build("dll_vcdl"))
    path = pathlib.Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    main()
