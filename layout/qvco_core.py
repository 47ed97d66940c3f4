#!/usr/bin/env python3
# ==============================================================================
# qvco_core.py  Ring and replica bias layout in klayout.db
# ==============================================================================
# Coordinates are integers in nm. Run from anywhere: the GDS goes to
# build/gds/qvco_core.gds beside the script's project.

import os

import klayout.db as db

# ------------------------------------------------------------------------------
# Device sizes, as in the schematics (w and l in um)
# ------------------------------------------------------------------------------
#                 w      l     nf
LOAD       = (10.0,  0.15,  2)   # qvco_delay_cell XMDN XMBN XMDP XMBP, qvco_bias_diode XMD
PAIR       = ( 4.0,  0.15,  2)   # qvco_delay_cell XMINP XMINN, qvco_replica XMIN XMOFF
TAIL       = ( 8.0,  0.25,  2)   # qvco_delay_cell XMTAIL, qvco_replica XMTAIL
KICK       = ( 1.0,  0.15,  1)   # qvco_delay_cell XMKP XMKN, qvco_replica XMKO XMKV
OTA_TAIL   = (30.0,  0.15,  6)   # qvco_ota XPT
OTA_PAIR   = (80.0,  0.15, 16)   # qvco_ota XP1 XP2
OTA_MIRROR = ( 8.0,  0.5,   2)   # qvco_ota XN1 XN2
DECAP      = (10.0,  4.0,   2)   # qvco_bias_diode XCD1 XCD2
MIM        = (14.0, 14.0)        # qvco_bias XCBN1 XCBN2
TAIL_CAP   = ( 5.0,  5.0)        # qvco_ring XCT02 XCT13 (tail0-tail2, tail1-tail3)


def finger(size):
    """Finger width and gate length in nm."""
    return round(size[0] * 1000 / size[2]), round(size[1] * 1000)


# ------------------------------------------------------------------------------
# Layers and rules (nm)
# ------------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44),
    "m1.label": (68, 5), "m1.pin": (68, 16), "m2.label": (69, 5), "m2.pin": (69, 16),
    "m3.label": (70, 5), "m3.pin": (70, 16), "m4.label": (71, 5), "m4.pin": (71, 16),
}
SD      = 290    # source or drain column, licon 0.06 from the gate each side
ENDCAP  = 130
CUT     = 170    # licon and mcon
LI_STEP = 340
M1_STEP = 360
GAP     = 200    # diffusion edge to a gate strap
LINE    = 140    # met1 lines of the ring nodes, narrow between their pads
STRAP   = 270
TAP     = 470

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("qvco_core")
LAYER = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, side):
    box(layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def port(metal, name, x1, y1, x2, y2):
    """A pin box with its text, on metal already drawn there."""
    box(metal + ".pin", x1, y1, x2, y2)
    top.shapes(LAYER[metal + ".label"]).insert(db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2)))


def cuts(layer, x, y1, y2, step):
    """A column of contacts centred in y1..y2; returns the span they take."""
    count = (y2 - y1 - CUT) // step + 1
    span = CUT + (count - 1) * step
    start = y1 + (y2 - y1 - span) // 2
    for i in range(count):
        box(layer, x - CUT // 2, start + i * step, x + CUT // 2, start + i * step + CUT)
    return start, start + span


def diff_column(x, y1, y2):
    """licons down a source or drain, li over them; returns the li extent."""
    low, high = cuts("licon", x, y1 + 60, y2 - 60, LI_STEP)
    box("li", x - 85, low - 80, x + 85, high + 80)
    return low - 80, high + 80


def metal_column(x, y1, y2):
    """mcons on an li column, met1 over them."""
    low, high = cuts("mcon", x, y1, y2, M1_STEP)
    box("m1", x - 115, low - 60, x + 115, high + 60)
    return low - 60, high + 60


def mcon(x, y, up=True):
    """One mcon on li at (x, y), with a met1 pad long in y."""
    box("mcon", x - 85, y - 85, x + 85, y + 85)
    if up:
        box("m1", x - 115, y - 145, x + 115, y + 145)


def poly_contact(x, y, li_along="x"):
    """A licon on poly at (x, y) with its pad, npc and li."""
    box("licon", x - 85, y - 85, x + 85, y + 85)
    box("poly", x - 165, y - 135, x + 165, y + 135)
    box("npc", x - 185, y - 185, x + 185, y + 185)
    if li_along == "x":
        box("li", x - 165, y - 85, x + 165, y + 85)
    else:
        box("li", x - 85, y - 165, x + 85, y + 165)


def via1(x, y, m1_along="y"):
    box("via", x - 75, y - 75, x + 75, y + 75)
    if m1_along == "y":
        box("m1", x - 130, y - 160, x + 130, y + 160)
    else:
        box("m1", x - 160, y - 130, x + 160, y + 130)
    box("m2", x - 160, y - 130, x + 160, y + 130)


def via2(x, y, m3=True):
    box("via2", x - 100, y - 100, x + 100, y + 100)
    box("m2", x - 185, y - 140, x + 185, y + 140)
    if m3:
        box("m3", x - 245, y - 245, x + 245, y + 245)


def via3(x, y, m4=True):
    box("via3", x - 100, y - 100, x + 100, y + 100)
    box("m3", x - 190, y - 160, x + 190, y + 160)
    if m4:
        box("m4", x - 245, y - 245, x + 245, y + 245)


def strip(x0, y0, width, length, gates, kind=None):
    """A diffusion strip of gates at a common pitch; returns column and gate x.
    With no kind the implant is left to the caller."""
    pitch = SD + length
    x1 = x0 + (gates + 1) * SD + gates * length
    box("diff", x0, y0, x1, y0 + width)
    if kind:
        box("psdm" if kind == "p" else "nsdm", x0 - 125, y0 - 125, x1 + 125, y0 + width + 125)
    columns = [x0 + SD // 2 + i * pitch for i in range(gates + 1)]
    edges = [x0 + SD + i * pitch for i in range(gates)]
    for edge in edges:
        box("poly", edge, y0 - ENDCAP, edge + length, y0 + width + ENDCAP)
    return columns, edges


def tap_strip(kind, x1, x2, y):
    """A tap strip with li and a met1 rail over it."""
    box("tap", x1, y, x2, y + TAP)
    box("nsdm" if kind == "n" else "psdm", x1 - 125, y - 125, x2 + 125, y + TAP + 125)
    box("li", x1, y + 70, x2, y + TAP - 70)
    box("m1", x1, y + 90, x2, y + TAP - 90)
    for x in range(x1 + 220, x2 - 200, 440):
        square("licon", x, y + TAP // 2, CUT)
        square("mcon", x, y + TAP // 2, CUT)


# ------------------------------------------------------------------------------
# Ring row geometry
# ------------------------------------------------------------------------------
LOAD_F, LOAD_L = finger(LOAD)
PAIR_F, PAIR_L = finger(PAIR)
TAIL_F, TAIL_L = finger(TAIL)
KICK_F, KICK_L = finger(KICK)
assert LOAD[2] == PAIR[2] == TAIL[2] == 2 and KICK[2] == 1

STEP  = SD + LOAD_L          # PMOS column pitch
PITCH = 8 * STEP             # one delay cell: eight load fingers
MID   = PITCH // 2

# rows, bottom up
Y_TAIL    = TAP + 190 + 50 + CUT + 50 + GAP          # tail strap contact 0.24 from the tap
TAIL_TOP  = Y_TAIL + TAIL_F
# The kick devices sit beside the top of the tail while the tail leaves them
# 0.27 um of diffusion spacing, else in a band above it. That band drops a
# further 0.45 um where their gate pads would sit over the tail's top corner.
KICK_X    = 175                                      # kick strip from the cell edge
KICK_GAP  = MID - (3 * SD + 2 * TAIL_L) // 2 - (KICK_X + 2 * SD + KICK_L)
KICK_BESIDE = KICK_GAP >= 270
KICK_PAD_CLEAR = KICK_GAP + SD // 2 + 60 >= 240
Y_KICK    = TAIL_TOP - KICK_F if KICK_BESIDE else TAIL_TOP + (270 if KICK_PAD_CLEAR else 720)
KICK_TOP  = max(TAIL_TOP, Y_KICK + KICK_F)
Y_IN      = KICK_TOP + (540 if KICK_BESIDE else 560)  # room for the tail bar in li
IN_TOP    = Y_IN + PAIR_F
Y_STRAP   = IN_TOP + GAP                             # input gate straps
TRACK_GAP = 200                                      # track to shield, edge to edge
TRACKS    = 13
Y_TRACK0  = Y_STRAP + STRAP + 100
TRACK_Y   = [Y_TRACK0 + i * (140 + TRACK_GAP) for i in range(TRACKS)]
Y_PMOS    = TRACK_Y[-1] + 450
PMOS_TOP  = Y_PMOS + LOAD_F
Y_NTAP    = PMOS_TOP + 800


def track_y(index):
    return TRACK_Y[index]


# Link channel: every node's track lies between two vss shields, so no node
# couples to its complement there. Every node's track is the same length, so
# the crossed link carries no more wire than a straight one.
SLOT = {"vss": 0, "o0p": 1, "o2p": 1, "o0n": 3, "o2n": 3, "o1p": 5, "o1n": 7, "o3p": 9, "o3n": 11}
SHIELDS = tuple(range(0, TRACKS, 2))
SLOT_TOP = max(SLOT.values())
Y_BAR     = Y_IN - 355                               # tail node, li under the input strip
Y_PAD_IN  = Y_STRAP + STRAP // 2
Y_PAD_BOT = Y_PMOS - GAP - STRAP // 2               # diode gate contacts
Y_PAD_TOP = PMOS_TOP + GAP + STRAP // 2             # Vbp gate contacts
Y_PAD_TL  = Y_TAIL - GAP - STRAP // 2               # tail gate contacts
Y_PAD_K   = Y_KICK - 355                            # kick gate contacts
Y_KICK_M1 = Y_KICK + 840                            # kick drain to the output line
V_TOP     = TRACK_Y[SLOT_TOP] + 160                 # gate lines end at the top track's via
V_REP     = TRACK_Y[-1] + 200                       # replica's vdd bar, clear of that track


# ------------------------------------------------------------------------------
# Delay cell
# ------------------------------------------------------------------------------
# role is "ring", "replica" or "dummy". The replica is a whole delay cell: its
# outn half is the replica half-cell, its outp load pair holds the tuning diode
# (diode place) and a shorted dummy, MOFF's drain and the spare kick device sit
# on vdd. A dummy cell has every device shorted to its rail.
def delay_cell(x0, role, slots=None):
    slots = slots or {}
    col = [x0 + j * STEP for j in range(9)]
    gate = [x0 + j * STEP + SD // 2 for j in range(8)]
    ring, dummy, replica = role == "ring", role == "dummy", role == "replica"

    # loads: DN DN BN BN BP BP DP DP, diode pairs strapped below, Vbp pairs above;
    # the two halves mirror about the cell centre, so outn and outp load alike
    y_strap_bot, y_strap_top = Y_PMOS - GAP - STRAP, PMOS_TOP + GAP
    for j in range(8):
        below = j in (0, 1, 6, 7)
        box("poly", gate[j], y_strap_bot if below else Y_PMOS - ENDCAP,
            gate[j] + LOAD_L, PMOS_TOP + ENDCAP if below else y_strap_top + STRAP)
    for first, below in ((0, True), (2, False), (4, False), (6, True)):
        y = y_strap_bot if below else y_strap_top
        box("poly", gate[first], y, gate[first + 1] + LOAD_L, y + STRAP)
    for j in (1, 7):
        poly_contact(col[j], Y_PAD_BOT)
    for j in (3, 5):
        poly_contact(col[j], Y_PAD_TOP)

    spans = {j: diff_column(col[j], Y_PMOS, PMOS_TOP) for j in range(8)}
    for j in (0, 2, 4, 6):
        box("li", col[j] - 85, spans[j][1] - 100, col[j] + 85, Y_NTAP + 70)
    pad_bot_low, pad_bot_high = Y_PAD_BOT - 85, Y_PAD_BOT + 85
    if dummy:
        for j in (1, 3, 5, 7):
            box("li", col[j] - 85, spans[j][1] - 100, col[j] + 85, Y_NTAP + 70)
        for j in (1, 7):
            box("li", col[j] - 85, pad_bot_low, col[j] + 85, spans[j][0] + 100)
    else:
        # outn: diode drain, its gate contact and the Vbp device drain on one li bar
        box("li", col[1] - 85, pad_bot_low, col[1] + 85, spans[1][0] + 100)
        box("li", col[3] - 85, pad_bot_low, col[3] + 85, spans[3][0] + 100)
        box("li", col[1] - 165, pad_bot_low, col[3] + 85, pad_bot_high)
        mcon(col[3], Y_PAD_BOT, up=False)
        box("li", col[7] - 85, pad_bot_low, col[7] + 85, spans[7][0] + 100)
        box("li", col[5] - 85, pad_bot_low, col[5] + 85, spans[5][0] + 100)
        mcon(col[5], Y_PAD_BOT, up=False)
        mcon(col[3], Y_PAD_TOP, up=False)
        if ring:
            box("li", col[5] - 85, pad_bot_low, col[7] + 165, pad_bot_high)
            mcon(col[5], Y_PAD_TOP, up=False)
        else:
            # replica: BP shorted to vdd, tuning diode drain up to the Vbp line
            box("li", col[5] - 85, spans[5][1] - 100, col[5] + 85, Y_NTAP + 70)
            box("li", col[7] - 85, spans[7][1] - 100, col[7] + 85, Y_PAD_TOP + 85)
            mcon(col[7], Y_PAD_TOP, up=False)

    # tail
    tail_x0 = x0 + MID - (3 * SD + 2 * TAIL_L) // 2
    tail_col, tail_gate = strip(tail_x0, Y_TAIL, TAIL_F, TAIL_L, 2)
    for edge in tail_gate:
        box("poly", edge, Y_PAD_TL - STRAP // 2, edge + TAIL_L, Y_TAIL)
    box("poly", tail_gate[0], Y_PAD_TL - STRAP // 2, tail_gate[1] + TAIL_L, Y_PAD_TL + STRAP // 2)
    poly_contact(tail_col[1], Y_PAD_TL)
    tail_span = {j: diff_column(tail_col[j], Y_TAIL, TAIL_TOP) for j in range(3)}
    for j in (0, 2):
        box("li", tail_col[j] - 85, TAP - 100, tail_col[j] + 85, tail_span[j][0] + 100)
    box("li", tail_col[1] - 85, tail_span[1][1] - 100, tail_col[1] + 85, Y_BAR + 100)
    if dummy:
        box("li", tail_col[1] - 85, TAP - 100, tail_col[1] + 85, tail_span[1][0] + 100)
    else:
        mcon(tail_col[1], Y_PAD_TL)

    # kick devices, drains on outn and outp
    kicks = []
    for x_left, drain in ((x0 + KICK_X, 1), (x0 + PITCH - KICK_X - (2 * SD + KICK_L), 0)):
        kick_col, kick_gate = strip(x_left, Y_KICK, KICK_F, KICK_L, 1)
        source = kick_col[1 - drain]
        pad_x = kick_col[drain] + (-60 if drain == 1 else 60)
        box("poly", kick_gate[0], Y_PAD_K, kick_gate[0] + KICK_L, Y_KICK)
        poly_contact(pad_x, Y_PAD_K, li_along="y")
        kick_span = {j: diff_column(kick_col[j], Y_KICK, Y_KICK + KICK_F) for j in range(2)}
        box("li", source - 85, TAP - 100, source + 85, kick_span[1 - drain][0] + 100)
        kicks.append((kick_col[drain], pad_x, source))
        if dummy:
            box("li", kick_col[drain] - 85, Y_PAD_K, kick_col[drain] + 85, kick_span[drain][0] + 100)
    # every kick gate but cell 0's outn one is tied to its source
    for index, (drain_x, pad_x, source) in enumerate(kicks):
        if index == 0 and slots.get("kick"):
            mcon(pad_x, Y_PAD_K)
        else:
            box("li", min(source, pad_x), Y_PAD_K - 85, max(source, pad_x), Y_PAD_K + 85)
        box("mcon", drain_x - 85, Y_KICK_M1 - 85, drain_x + 85, Y_KICK_M1 + 85)

    # input pair, tail node on an li bar below it; XMINP on the left two
    # fingers and XMINN on the right two, mirrored about the cell centre
    in_x0 = x0 + MID - (5 * SD + 4 * PAIR_L) // 2
    in_col, in_gate = strip(in_x0, Y_IN, PAIR_F, PAIR_L, 4)
    in_span = {j: diff_column(in_col[j], Y_IN, IN_TOP) for j in range(5)}
    box("li", in_col[0] - 85, Y_BAR, in_col[4] + 85, Y_BAR + CUT)
    for j in (0, 2, 4) if not dummy else range(5):
        box("li", in_col[j] - 85, Y_BAR, in_col[j] + 85, in_span[j][0] + 100)
    for edge in in_gate:
        box("poly", edge, IN_TOP, edge + PAIR_L, Y_STRAP + STRAP)
    # gate contacts one step outward, so the gate lines keep clear of the
    # output lines beside them
    gate_x = (in_col[0] - STEP, in_col[4] + STEP)
    for pair, x, source in (((0, 1), gate_x[0], 0), ((2, 3), gate_x[1], 4)):
        box("poly", min(x - 165, in_gate[pair[0]]), Y_STRAP,
            max(x + 165, in_gate[pair[1]] + PAIR_L), Y_STRAP + STRAP)
        poly_contact(x, Y_PAD_IN)
        mcon(x, Y_PAD_IN)
        if dummy:
            xs = in_col[source]
            box("li", xs - 85, in_span[source][1] - 100, xs + 85, Y_PAD_IN + 85)
            box("li", min(x, xs) - 85, Y_PAD_IN - 85, max(x, xs) + 85, Y_PAD_IN + 85)

    # output lines: input drain, kick drain, load bar. A dummy draws the same
    # lines on vss, so the end cells have a ring cell's neighbours.
    for j, (drain_x, _, _) in ((1, kicks[0]), (3, kicks[1])):
        x = in_col[j]
        low, high = metal_column(x, *in_span[j])
        top_y = V_TOP if dummy else Y_PAD_BOT + 145
        box("m1", x - LINE // 2, Y_KICK_M1 - 115, x + LINE // 2, top_y)
        if not dummy:
            load_x = col[3] if j == 1 else col[5]
            box("m1", min(x, load_x) - 115, Y_PAD_BOT - 145, max(x, load_x) + 115, Y_PAD_BOT + 145)
        box("m1", min(drain_x, x) - 145, Y_KICK_M1 - 115, max(drain_x, x) + 145, Y_KICK_M1 + 115)

    # gate lines from the input straps, every one up to the top track
    # whatever its own, so each node carries the same gate line; the
    # replica's held-on input reaches vdd at a load source
    for x in gate_x:
        box("m1", x - LINE // 2, Y_PAD_IN - 145, x + LINE // 2, V_REP if replica else V_TOP)
    if replica:
        box("m1", gate_x[0] - 115, V_REP - 230, col[2] + 115, V_REP)
        box("m1", col[2] - 115, V_REP - 230, col[2] + 115, Y_PMOS + 290 + 145)
        mcon(col[2], Y_PMOS + 290)

    # vias onto the link channel
    for x, name in ((in_col[1], "outn"), (in_col[3], "outp"), (gate_x[0], "inp"), (gate_x[1], "inn")):
        if name in slots:
            via1(x, track_y(SLOT[slots[name]]))
    return {"col": col, "in_col": in_col, "tail_col": tail_col, "gate_x": gate_x}


# ------------------------------------------------------------------------------
# Ring row: dummy, C0, C1, replica, C3, C2, dummy
# ------------------------------------------------------------------------------
# The replica sits in the middle, so the ring cells' centroid is its own. The
# link from C3 into C0 is crossed: o3n drives C0's inp. C2 is drawn with its
# halves named the other way round (o2p on the left), which shortens the
# longest link by 0.9 um. The dummies give C0 and C2 a cell on each side,
# as C1, the replica and C3 have.
DUMMY = {"inp": "vss", "inn": "vss"}
ROW = [
    ("dummy",   DUMMY),
    ("ring",    {"outp": "o0p", "outn": "o0n", "inp": "o3n", "inn": "o3p", "kick": True}),
    ("ring",    {"outp": "o1p", "outn": "o1n", "inp": "o0p", "inn": "o0n"}),
    ("replica", {"inn": "vss"}),
    ("ring",    {"outp": "o3p", "outn": "o3n", "inp": "o2p", "inn": "o2n"}),
    ("ring",    {"outp": "o2n", "outn": "o2p", "inp": "o1n", "inn": "o1p"}),
    ("dummy",   DUMMY),
]
X_LEFT  = -PITCH
X_RIGHT = X_LEFT + len(ROW) * PITCH
X_REP   = X_LEFT + 3 * PITCH
CENTRE  = X_REP + MID

cells = [delay_cell(X_LEFT + i * PITCH, role, slots) for i, (role, slots) in enumerate(ROW)]

# A vss line at every cell edge, halfway between the neighbours' gate lines,
# so every gate line faces a rail on its outer side. Left facing each other,
# C0's inn (o3p) and C1's inp (o0p) lines, 135 deg apart, and C3's inn (o2n)
# and C2's inp (o1n) lines, 45 deg apart, load the cells unequally, and the
# phases alternate by about 0.2 deg.
for i in range(1, len(ROW)):
    x = X_LEFT + i * PITCH
    box("m1", x - LINE // 2, Y_PAD_IN - 145, x + LINE // 2, V_TOP)
    via1(x, track_y(SHIELDS[1]))

# channel extents: every node's track as long as the longest link; the left
# edge lines and the Vbp drop keep clear of the shields' end
reach = {}
for (role, slots), cell in zip(ROW, cells):
    for name, x in (("outn", cell["in_col"][1]), ("outp", cell["in_col"][3]),
                    ("inp", cell["gate_x"][0]), ("inn", cell["gate_x"][1])):
        node = slots.get(name)
        if node and node != "vss":
            reach.setdefault(node, []).append(x)
length = max(max(xs) - min(xs) for xs in reach.values()) + 320
extent = {}
for node, xs in reach.items():
    middle = (min(xs) + max(xs)) // 2
    if node[:2] == "o0":
        extent[node] = (CENTRE - 150 - length, CENTRE - 150)
    elif node[:2] == "o2":
        extent[node] = (CENTRE + 150, CENTRE + 150 + length)
    else:
        extent[node] = (middle - length // 2, middle + length // 2)
    assert extent[node][0] <= min(xs) - 160 and max(xs) + 160 <= extent[node][1], node
shield_left = min(a for a, b in extent.values()) - 1000
shield_right = max(b for a, b in extent.values())
# the MIMs' vss drop keeps left of the OTA pair's well tap and d1 route
PAIR_SPAN = (2 * OTA_PAIR[2] + 3) * SD + (2 * OTA_PAIR[2] + 2) * round(OTA_PAIR[1] * 1000)
X_VSS_DROP = min(CENTRE - round(MIM[0] * 1000) // 2 - 800, CENTRE - PAIR_SPAN // 2 - 2370)
EDGE_L = min(X_LEFT - SD // 2 - 1200, shield_left - 900, X_VSS_DROP - 1500)

# continuous load strip, its last column and the rails
box("diff", X_LEFT - SD // 2, Y_PMOS, X_RIGHT + SD // 2, PMOS_TOP)
box("psdm", X_LEFT - SD // 2 - 125, Y_PMOS - 125, X_RIGHT + SD // 2 + 125, PMOS_TOP + 125)
low, high = diff_column(X_RIGHT, Y_PMOS, PMOS_TOP)
box("li", X_RIGHT - 85, high - 100, X_RIGHT + 85, Y_NTAP + 70)
box("nwell", X_LEFT - SD // 2 - 400, Y_PMOS - 600, X_RIGHT + SD // 2 + 400, Y_NTAP + TAP + 200)
tap_strip("n", X_LEFT - SD // 2, X_RIGHT + SD // 2, Y_NTAP)
tap_strip("p", X_LEFT - SD // 2, X_RIGHT + SD // 2, 0)
box("nsdm", X_LEFT - SD // 2, Y_TAIL - 125, X_RIGHT + SD // 2, IN_TOP + 125)
port("m1", "vdd", X_LEFT, Y_NTAP + 90, X_LEFT + 400, Y_NTAP + TAP - 90)
port("m1", "vss", X_LEFT, 90, X_LEFT + 400, TAP - 90)

# Vbp line over the load straps
box("m1", EDGE_L, Y_PAD_TOP - 115, X_RIGHT + SD // 2, Y_PAD_TOP + 115)
port("m1", "vbp", EDGE_L, Y_PAD_TOP - 115, EDGE_L + 400, Y_PAD_TOP + 115)

# ring tail gate line, bridged in met2 over the replica, whose tail takes vbn
box("m1", EDGE_L, Y_PAD_TL - 115, CENTRE - 700, Y_PAD_TL + 115)
box("m1", CENTRE + 700, Y_PAD_TL - 115, X_LEFT + 6 * PITCH, Y_PAD_TL + 115)
port("m1", "vbn_ring", EDGE_L, Y_PAD_TL - 115, EDGE_L + 400, Y_PAD_TL + 115)
y_bridge = Y_TAIL + 600
for x in (CENTRE - 900, CENTRE + 900):
    via1(x, Y_PAD_TL)
    box("m2", x - 100, Y_PAD_TL, x + 100, y_bridge + 100)
box("m2", CENTRE - 1000, y_bridge - 100, CENTRE + 1000, y_bridge + 100)
via1(CENTRE, Y_PAD_TL)
box("m2", CENTRE - 140, Y_PAD_TL - 700, CENTRE + 140, Y_PAD_TL)
port("m2", "vbn", CENTRE - 140, Y_PAD_TL - 700, CENTRE + 140, Y_PAD_TL - 300)

# kick into cell 0's outn kick device
box("m1", EDGE_L, Y_PAD_K - 115, X_LEFT + PITCH + 800, Y_PAD_K + 115)
port("m1", "kick", EDGE_L, Y_PAD_K - 115, EDGE_L + 400, Y_PAD_K + 115)

# replica output on its outn line
x = cells[3]["in_col"][1]
port("m1", "vrep", x - 115, Y_STRAP + 600, x + 115, Y_STRAP + 1000)

# ------------------------------------------------------------------------------
# Link channel
# ------------------------------------------------------------------------------
# Every node's track is as long as the longest link, so the crossed link
# carries no more wire than a straight one. o0 and o2 share their rows, end
# to end about the replica.
for node in extent:
    y = track_y(SLOT[node])
    box("m2", extent[node][0], y - 70, extent[node][1], y + 70)
    port("m2", node, extent[node][0], y - 70, extent[node][0] + 400, y + 70)
for index in SHIELDS:
    y = track_y(index)
    box("m2", shield_left, y - 70, shield_right, y + 70)
    via2(shield_left + 185, y, m3=False)
box("m3", shield_left + 15, TAP // 2 + 400, shield_left + 355, track_y(SHIELDS[-1]) + 250)
via2(shield_left + 185, TAP // 2 + 600, m3=False)
box("m2", shield_left + 45, TAP // 2, shield_left + 325, TAP // 2 + 600)
via1(shield_left + 185, TAP // 2, m1_along="x")
box("m1", shield_left + 25, 90, X_LEFT, TAP - 90)

# ------------------------------------------------------------------------------
# Tail capacitors under the row: XCT13 above XCT02, both on the row's centre
# ------------------------------------------------------------------------------
# Both pairs of cells sit symmetric about the replica, so each capacitor on
# the centre line gives its two tail nodes mirrored wires: the top plate's
# met4 strap runs left, the bottom plate's met3 reaches right.
CAP_W, CAP_L = round(TAIL_CAP[0] * 1000), round(TAIL_CAP[1] * 1000)
Y_TAIL_NODE = Y_TAIL + 500                          # tail node contact on its li
y_ct = {"13": -1500 - CAP_L}
y_ct["02"] = y_ct["13"] - 2000 - CAP_L
BIAS_TOP = y_ct["02"] - 2000
x_ct = CENTRE - CAP_W // 2
x_island = x_ct - 1340 - 245                         # top-plate islands 1.34 um from capm

tail_x = {name: cells[i]["tail_col"][1] for name, i in (("0", 1), ("1", 2), ("3", 4), ("2", 5))}
for name, x in tail_x.items():
    mcon(x, Y_TAIL_NODE)
    via1(x, Y_TAIL_NODE)
for pair, upper, lower in (("13", "1", "3"), ("02", "0", "2")):
    y = y_ct[pair]
    y_mid = y + CAP_L // 2
    box("capm", x_ct, y, x_ct + CAP_W, y + CAP_L)

    # bottom plate, reaching right to its tail's drop
    x_bottom = tail_x[lower]
    box("m3", x_ct - 500, y - 500, max(x_ct + CAP_W + 500, x_bottom + 245), y + CAP_L + 500)
    box("m2", x_bottom - 140, y_mid, x_bottom + 140, Y_TAIL_NODE)
    via2(x_bottom, y_mid)

    # top plate: a met4 strap over the middle, left to an island on its tail's drop
    x_top = min(tail_x[upper], x_island)
    for i in range(500, CAP_W - 400, 1000):
        for dy in (-250, 250):
            square("via3", x_ct + i, y_mid + dy, 200)
    box("m4", x_top - 245, y_mid - 500, x_ct + CAP_W - 250, y_mid + 500)
    via3(x_top, y_mid)
    via2(x_top, y_mid)
    box("m2", x_top - 140, y_mid - 140, tail_x[upper] + 140, y_mid + 140)
    box("m2", tail_x[upper] - 140, y_mid, tail_x[upper] + 140, Y_TAIL_NODE)


# ------------------------------------------------------------------------------
# Bias block below: OTA mirror, OTA input pair, OTA tail and Vbp decoupling
# ------------------------------------------------------------------------------
MIR_F, MIR_L   = finger(OTA_MIRROR)
OPAIR_F, OPAIR_L = finger(OTA_PAIR)
OTAIL_F, OTAIL_L = finger(OTA_TAIL)
DECAP_F, DECAP_L = finger(DECAP)
UNITS = OTA_PAIR[2]                       # two-finger units of the pair, both devices together
assert UNITS % 4 == 0 and OTA_MIRROR[2] == 2 and DECAP[2] == 2 and OTA_TAIL[2] % 2 == 0

Y_MIR    = BIAS_TOP - 500 - MIR_F         # mirror diffusion, under the tail capacitors
Y_OPAIR  = Y_MIR - 1340 - OPAIR_F - 470 - 200
Y_WELL2  = Y_OPAIR - 470 - 400 - 1270     # top of the vdd well under the pair
Y_DECAP  = Y_WELL2 - 200 - STRAP - GAP - max(DECAP_F, OTAIL_F)
Y_VDD2   = Y_DECAP - GAP - TAP - 130
X_VBP    = EDGE_L + 200                   # Vbp drop at the left edge
X_VDD    = X_RIGHT + SD // 2 + 700        # vdd drop at the right edge


def gate_strap(edges, length, y):
    box("poly", edges[0], y, edges[-1] + length, y + STRAP)


# mirror: DA gA S gB DB gB S gA DA, d1-tied dummies at both ends, all gates at d1
width = 7 * SD + 6 * MIR_L
mirror_col, mirror_gate = strip(CENTRE - width // 2, Y_MIR, MIR_F, MIR_L, 6, "n")
y_pad = Y_MIR - GAP - STRAP // 2
for edge in mirror_gate:
    box("poly", edge, y_pad - STRAP // 2, edge + MIR_L, Y_MIR)
gate_strap(mirror_gate, MIR_L, y_pad - STRAP // 2)
mirror_span = {j: diff_column(mirror_col[j], Y_MIR, Y_MIR + MIR_F) for j in range(7)}
for j in (0, 1, 5, 6):
    poly_contact(mirror_col[j], y_pad)
    box("li", mirror_col[j] - 85, y_pad, mirror_col[j] + 85, mirror_span[j][0] + 100)
box("li", mirror_col[0] - 165, y_pad - 85, mirror_col[6] + 165, y_pad + 85)
for j in (2, 4):
    box("li", mirror_col[j] - 85, mirror_span[j][1] - 100, mirror_col[j] + 85, Y_MIR + MIR_F + 370)

# mirror sources to their own p-tap, tied to the MIMs' vss drop
y_mtap = Y_MIR + MIR_F + 300
tap_strip("p", mirror_col[0] - 145, mirror_col[-1] + 145, y_mtap)
box("m1", X_VSS_DROP - 160, y_mtap + 90, mirror_col[0] - 145, y_mtap + TAP - 90)
via1(X_VSS_DROP, y_mtap + TAP // 2, m1_along="x")
mcon(mirror_col[3], Y_MIR + MIR_F // 2)
via1(mirror_col[3], Y_MIR + MIR_F // 2)
mcon(mirror_col[0] + 440, y_pad)
via1(mirror_col[0] + 440, y_pad, m1_along="x")
Y_D1 = y_pad

# input pair: units A B B A ... (A: XP1, sense gate, d1 drain; B: XP2, Vbp gate,
# vbn drain) in one strip, common centroid, dummy gates at both ends tied to cs
gates = 2 * UNITS + 2
width = (gates + 1) * SD + gates * OPAIR_L
x_pair = CENTRE - width // 2
pair_col, pair_gate = strip(x_pair, Y_OPAIR, OPAIR_F, OPAIR_L, gates, "p")
y_top, y_bot = Y_OPAIR + OPAIR_F + GAP + STRAP // 2, Y_OPAIR - GAP - STRAP // 2
pair_span = {j: diff_column(pair_col[j], Y_OPAIR, Y_OPAIR + OPAIR_F) for j in range(gates + 1)}
y_bus = {"vbn": Y_OPAIR + OPAIR_F * 4 // 5, "d1": Y_OPAIR + OPAIR_F // 2, "cs": Y_OPAIR + OPAIR_F // 5}
kinds = ["A", "B", "B", "A"] * (UNITS // 4)
for unit, kind in enumerate(kinds):
    first, drain = 1 + 2 * unit, pair_col[2 + 2 * unit]
    y = y_top if kind == "A" else y_bot
    for edge in pair_gate[first:first + 2]:
        box("poly", edge, min(y, Y_OPAIR), edge + OPAIR_L, max(y, Y_OPAIR + OPAIR_F))
    gate_strap(pair_gate[first:first + 2], OPAIR_L, y - STRAP // 2)
    poly_contact(drain, y)
    mcon(drain, y, up=False)
    mcon(drain, y_bus["d1" if kind == "A" else "vbn"])
    via1(drain, y_bus["d1" if kind == "A" else "vbn"])
for j in range(1, gates + 1, 2):
    mcon(pair_col[j], y_bus["cs"])
    via1(pair_col[j], y_bus["cs"])
for edge, x in ((pair_gate[0], pair_col[0]), (pair_gate[-1], pair_col[-1])):
    box("poly", edge, Y_OPAIR + OPAIR_F, edge + OPAIR_L, y_top + 135)
    poly_contact(x, y_top)
    box("li", x - 85, pair_span[0][1] - 100, x + 85, y_top)
    mcon(x, y_bus["cs"])
    via1(x, y_bus["cs"])
box("m1", pair_col[2] - 145, y_top - 115, pair_col[-3] + 145, y_top + 115)
port("m1", "sense", pair_col[2] - 115, y_top - 115, pair_col[2] + 285, y_top + 115)
box("m1", X_VBP - 130, y_bot - 115, pair_col[-3] + 145, y_bot + 115)
via1(X_VBP, y_bot, m1_along="x")

# cs well taps at both ends of the pair, the well tied to the common source
tap_x = (x_pair - 300 - TAP, x_pair + width + 300)
for x in tap_x:
    box("tap", x, Y_OPAIR, x + TAP, Y_OPAIR + OPAIR_F)
    box("nsdm", x - 125, Y_OPAIR - 125, x + TAP + 125, Y_OPAIR + OPAIR_F + 125)
    metal_column(x + TAP // 2, *diff_column(x + TAP // 2, Y_OPAIR, Y_OPAIR + OPAIR_F))
    via1(x + TAP // 2, y_bus["cs"])
box("nwell", tap_x[0] - 400, Y_OPAIR - 470 - 400, tap_x[1] + TAP + 400, Y_OPAIR + OPAIR_F + 470 + 400)
for name in ("vbn", "d1", "cs"):
    y = y_bus[name]
    box("m2", tap_x[0] - 300 if name == "d1" else tap_x[0], y - 150, tap_x[1] + TAP, y + 150)

# vbn from the replica's tail line through the mirror drain to the pair
box("m2", CENTRE - 140, y_bus["vbn"], CENTRE + 140, Y_PAD_TL - 560)

# d1 from the pair round its left tap to the mirror's gate contacts
x_d1 = tap_x[0] - 300
box("m2", x_d1 - 140, y_bus["d1"], x_d1 + 140, Y_D1 + 130)
box("m2", x_d1 - 140, Y_D1 - 130, mirror_col[0] + 440, Y_D1 + 130)

# OTA tail and Vbp decoupling: XCD1, XPT, XCD2 on the vdd well, gates strapped
# above to a Vbp line
width_tail = (OTA_TAIL[2] + 1) * SD + OTA_TAIL[2] * OTAIL_L
width_cap = 3 * SD + 2 * DECAP_L
x_tail = CENTRE - width_tail // 2
y_vbp2 = Y_DECAP + max(DECAP_F, OTAIL_F) + GAP + STRAP // 2
ota_col, ota_gate = strip(x_tail, Y_DECAP, OTAIL_F, OTAIL_L, OTA_TAIL[2])
for edge in ota_gate:
    box("poly", edge, Y_DECAP + OTAIL_F, edge + OTAIL_L, y_vbp2 + STRAP // 2)
gate_strap(ota_gate, OTAIL_L, y_vbp2 - STRAP // 2)
ota_span = {j: diff_column(ota_col[j], Y_DECAP, Y_DECAP + OTAIL_F) for j in range(len(ota_col))}
for j in range(0, len(ota_col), 2):
    box("li", ota_col[j] - 85, Y_VDD2 + 70, ota_col[j] + 85, ota_span[j][0] + 100)
for j in range(1, len(ota_col), 2):
    mcon(ota_col[j], Y_DECAP + OTAIL_F // 2)
    via1(ota_col[j], Y_DECAP + OTAIL_F // 2)
    poly_contact(ota_col[j], y_vbp2)
    mcon(ota_col[j], y_vbp2, up=False)
box("m2", ota_col[1] - 160, Y_DECAP + OTAIL_F // 2 - 150, ota_col[-2] + 160, Y_DECAP + OTAIL_F // 2 + 150)
box("m2", CENTRE - 140, Y_DECAP + OTAIL_F // 2, CENTRE + 140, y_bus["cs"])
for x0 in (x_tail - 400 - width_cap, x_tail + width_tail + 400):
    cap_col, cap_gate = strip(x0, Y_DECAP, DECAP_F, DECAP_L, 2)
    for edge in cap_gate:
        box("poly", edge, Y_DECAP + DECAP_F, edge + DECAP_L, y_vbp2 + STRAP // 2)
        poly_contact(edge + DECAP_L // 2, y_vbp2)
        mcon(edge + DECAP_L // 2, y_vbp2, up=False)
    for x in cap_col:
        low, high = diff_column(x, Y_DECAP, Y_DECAP + DECAP_F)
        box("li", x - 85, Y_VDD2 + 70, x + 85, low + 100)
x_caps = (x_tail - 400 - width_cap, x_tail + width_tail + 400 + width_cap)
box("psdm", x_caps[0] - 125, Y_DECAP - 125, x_caps[1] + 125, Y_DECAP + max(DECAP_F, OTAIL_F) + 125)
box("m1", X_VBP - 130, y_vbp2 - 115, x_caps[1], y_vbp2 + 115)
via1(X_VBP, y_vbp2, m1_along="x")
box("nwell", x_caps[0] - 400, Y_VDD2 - 200, X_VDD + 400, Y_WELL2)
tap_strip("n", x_caps[0], X_VDD + 200, Y_VDD2)

# Vbp drop from the row's Vbp line, vdd drop to the lower tap
via1(X_VBP, Y_PAD_TOP, m1_along="x")
box("m2", X_VBP - 140, y_vbp2, X_VBP + 140, Y_PAD_TOP)
box("m1", X_RIGHT, Y_NTAP + 90, X_VDD + 200, Y_NTAP + TAP - 90)
via1(X_VDD, Y_NTAP + TAP // 2, m1_along="x")
via1(X_VDD, Y_VDD2 + TAP // 2, m1_along="x")
box("m2", X_VDD - 140, Y_VDD2 + TAP // 2, X_VDD + 140, Y_NTAP + TAP // 2)

# ------------------------------------------------------------------------------
# Vbn decoupling: two MIMs stacked under the bias block, plates of met3 at vss
# ------------------------------------------------------------------------------
MIM_W, MIM_L = round(MIM[0] * 1000), round(MIM[1] * 1000)
y_cap = [BIAS_TOP - 2800 - MIM_L, BIAS_TOP - 2800 - 2 * MIM_L - 840]
x_cap = CENTRE - MIM_W // 2
# The top plates are contacted by one met4 strap down the middle. Magic counts
# met4 over the bottom plate as met4-to-met3 coupling even where capm lies
# between them at the top plate's own potential, so a full met4 plate would
# add about 70 fF to vbn that the silicon does not have.
for y in y_cap:
    box("capm", x_cap, y, x_cap + MIM_W, y + MIM_L)
    for j in range(1000, MIM_L - 500, 1000):
        for dx in (-250, 250):
            square("via3", CENTRE + dx, y + j, 200)
box("m3", x_cap - 1300, y_cap[1] - 500, x_cap + MIM_W + 500, y_cap[0] + MIM_L + 500)
box("m4", CENTRE - 500, y_cap[1] + 500, CENTRE + 500, y_cap[0] + MIM_L - 500)

# top plates to vbn above the upper MIM, at least 1.34 um from it
y_island = y_cap[0] + MIM_L + 1700
via2(CENTRE, y_island)
via3(CENTRE, y_island)
box("m4", CENTRE - 500, y_cap[0] + MIM_L - 600, CENTRE + 500, y_island + 245)

# bottom plates to vss at the left margin
for y in range(y_cap[1], y_cap[0] + MIM_L, 2000):
    via2(X_VSS_DROP, y, m3=False)
box("m3", X_VSS_DROP - 500, y_cap[1] - 500, x_cap, y_cap[0] + MIM_L + 500)
box("m2", X_VSS_DROP - 140, y_cap[1], X_VSS_DROP + 140, TAP // 2)
via1(X_VSS_DROP, TAP // 2, m1_along="x")
box("m1", X_VSS_DROP - 160, 90, X_LEFT, TAP - 90)

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds", "qvco_core.gds")
os.makedirs(os.path.dirname(path), exist_ok=True)
layout.write(path)
