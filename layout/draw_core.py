#!/usr/bin/env python3
"""gietally's analog leaves, drawn by written coordinates with klayout.db (sky130A).

    $PYTHON_EXE layout/draw_core.py [CELL ...]      writes build/gds/CELL.gds, every leaf by default

One function per leaf (draw_testmux, draw_oneshot, ...) places devices and wires them by coordinates. The drawing
functions below are shared by the leaves:
    mos         a transistor row: fingers on shared diffusion, S/D contacts, a gate contact head
    via         a contact/via stack between two of li, m1, m2, m3, m4
    tap         a substrate (ptap) or well (ntap) tap, contacted up to m1
    guard_ring  four taps around a box
    mim_cap     cap_mim_m3_1: capm on a met3 bottom plate, via3 to a met4 top plate
    mim_cap_strap  the same, its top plate contacted by one m4 strap (what Magic extracts is then the device)
    poly_res    res_high_po: p+ poly in RPM, slotted end contacts up to m1
    finish      bridges sub-minimum gaps in the implant, threshold and NPC layers
All coordinates are integers in nm (the database unit), on the kit's 5 nm grid. Device sizes are
given in um, as in the schematic.
"""
import os
import sys

import klayout.db as db

# ---- layers: $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp (GDS layer, datatype) ----
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
METALS = ["li", "m1", "m2", "m3", "m4"]

# ---- rules (nm). Names as in the kit's periphery rules; where Magic's full deck asks more, its figure ----
GRID = 5            # x.1b manufacturing grid
LICON = 170         # licon.1 contact size
LICON_SP = 170      # licon.2 contact spacing
DIFF_LICON = 60     # licon.5a/5c diffusion enclosure of a contact (0.04, and 0.06 in one direction: 0.06 kept)
LICON_GATE = 55     # licon.11 diffusion contact to gate
SD = LICON + 2 * DIFF_LICON   # one S/D region, 0.29: >= LICON + 2 x LICON_GATE, and poly.7's 0.25 past a gate
ENDCAP = 130        # poly.8 poly extension past diffusion
BAR_GAP = 190       # gate bar to diffusion: licon.14 poly contact to diff 0.19, with the head's 0.05 it meets
                    # Magic's 0.235 to p diffusion (licon.9 + psdm.5a)
POLY_LICON = 80     # licon.8a poly enclosure of a contact, one direction (licon.8: 0.05 the other)
POLY_LICON_MIN = 50
BAR = LICON + 2 * POLY_LICON_MIN      # gate bar height: 0.27
HEAD_OFF = 200      # head contact beyond the last S/D region: keeps the head's m1 0.17 from the strip's (m1.2)
HEAD_M1 = 80       # the head's m1 pad past its mcon: 0.26 x 0.33 meets m1.6's area (0.083) alone
NPC_ENC = 100       # npc enclosure of a poly contact (Magic's NPC rule)
LI_LICON = 80       # li.5 li enclosure of a contact, one direction
MCON = 170          # ct.1
MCON_SP = 190       # ct.2
M1_MCON = 30        # m1.4; m1.5: 0.06 on two adjacent sides
M1_MCON_END = 60
MIN_AREA = {"li": 56100, "m1": 83000, "m2": 67600, "m3": 240000, "m4": 240000}  # li.6, m1.6, m2.6, m3.6, m4.4a (nm2)
VIA1 = 150          # via.1a
VIA1_SP = 170       # via.2
M1_VIA1 = 55        # via.4a; via.5a: 0.085 on two adjacent sides
VIA_END = 85
M2_VIA1 = 55        # m2.4; m2.5: 0.085
VIA2 = 200          # via2.1a
VIA2_SP = 200       # via2.2
M2_VIA2 = 40        # via2.4; 0.085 on two adjacent sides (via2.5)
M3_VIA2 = 65        # m3.4
VIA3 = 200          # via3.1
VIA3_SP = 200       # via3.2
M3_VIA3 = 60        # via3.4; 0.09 on two adjacent sides (via3.5)
M4_VIA3 = 65        # m4.3
WIRE = 260          # m1/m2 wire that takes a via1 with its enclosure (via.1a + 2 x via.4a)
REACH = VIA1 // 2 + VIA_END   # a wire ends 0.16 past the centre of its last via1 (via.5a, m2.5)
IMP_ENC = 125       # nsd.5a/psd.5a implant enclosure of diffusion
IMP_MIN = 380       # nsdm/psdm.1-2 width and spacing
VT_ENC = 180        # lvtn.4b/hvtp.4 marker enclosure of a gate
VT_MIN = 380        # lvtn.1a/lvtn.2, hvtp.1/hvtp.2
NW_DIFF = 180       # difftap.8 nwell enclosure of p diffusion; difftap.10 of an n tap
TAP = 410           # a tap strip: a contact with licon.7's 0.12 tap enclosure on both sides
TAP_LICON = 120     # licon.7
CAPM_M3 = 140       # capm.3 met3 enclosure of capm
CAPM_VIA3 = 200     # capm.4 capm enclosure of via3 0.14 (Magic: 0.08 beyond via3's 0.06 surround); 0.2 kept
CAPM_M4 = 100       # the top plate's m4 inside capm's edge: m4.3's 0.065 around the outer via3
CAPM_MIN = 1000     # capm.1
RES_CONTACT = 2000  # licon.1c: a res_high_po contact slot is 0.19 x 2.0
RES_SLOT = 190      # licon.1b
RES_SLOT_SP = 350   # licon.2b
RES_POLY_SLOT = 80  # poly enclosure of the slot
RPM_POLY = 200      # rpm.3 rpm enclosure of the resistor's poly (Magic's generator: 0.2)
RPM_MIN = 1270      # rpm.1a
RES_NPC = 95        # npc enclosure of the resistor's poly (Magic's generator)


def nm(um):
    """um to nm on the 5 nm grid."""
    return int(round(um * 1000 / GRID)) * GRID


def snap(value):
    """nm down to the grid."""
    return value // GRID * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*LAYER[layer])).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(cell, metal, text, x, y):
    """A port: text on the metal's label layer, at a point on that metal's shape."""
    cell.shapes(cell.layout().layer(*LABEL[metal])).insert(db.Text(text, db.Trans(x, y)))


def wire(cell, layer, x0, y0, x1, y1, width=WIRE):
    """A straight wire of the given width between two points on one axis."""
    if x0 == x1:
        box(cell, layer, x0 - width // 2, y0, x0 + width // 2, y1)
    else:
        box(cell, layer, x0, y0 - width // 2, x1, y0 + width // 2)


def cut_array(cell, layer, x0, y0, x1, y1, size, space, border=0):
    """Square cuts of one size filling a box less border, centred, on the grid. Returns their count."""
    nx = max(0, (x1 - x0 - 2 * border - size) // (size + space) + 1)
    ny = max(0, (y1 - y0 - 2 * border - size) // (size + space) + 1)
    sx = x0 + snap((x1 - x0 - (nx * size + (nx - 1) * space)) // 2)
    sy = y0 + snap((y1 - y0 - (ny * size + (ny - 1) * space)) // 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, sx + i * (size + space), sy + j * (size + space),
                sx + i * (size + space) + size, sy + j * (size + space) + size)
    return nx * ny


# ---- contact/via stack ---------------------------------------------------------------------------------
# (cut layer, cut size, cut spacing, lower enclosure (all sides, one direction), upper enclosure (all, one))
CUTS = {
    ("li", "m1"): ("mcon", MCON, MCON_SP, (0, 0), (M1_MCON, M1_MCON_END)),
    ("m1", "m2"): ("via1", VIA1, VIA1_SP, (M1_VIA1, VIA_END), (M2_VIA1, VIA_END)),
    ("m2", "m3"): ("via2", VIA2, VIA2_SP, (M2_VIA2, VIA_END), (M3_VIA2, M3_VIA2)),
    ("m3", "m4"): ("via3", VIA3, VIA3_SP, (M3_VIA3, 90), (M4_VIA3, M4_VIA3)),
}


def via(cell, x, y, lo, hi, nx=1, ny=1):
    """A stack of cuts centred at (x, y) from metal lo up to metal hi (li, m1, m2, m3, m4), nx by ny cuts at
    each level, with every metal's pad enclosing its cuts by the rules (longer along x on even levels, along
    y on odd ones, so that a stack of pads alternates). Returns the top pad as (x0, y0, x1, y1)."""
    levels = METALS[METALS.index(lo):METALS.index(hi) + 1]
    pad = None
    for a, b in zip(levels, levels[1:]):
        layer, size, space, enc_lo, enc_hi = CUTS[(a, b)]
        wx, wy = nx * size + (nx - 1) * space, ny * size + (ny - 1) * space
        x0, y0 = x - snap(wx // 2), y - snap(wy // 2)
        for i in range(nx):
            for j in range(ny):
                box(cell, layer, x0 + i * (size + space), y0 + j * (size + space),
                    x0 + i * (size + space) + size, y0 + j * (size + space) + size)
        for metal, (side, end) in ((a, enc_lo), (b, enc_hi)):
            ex, ey = (end, side) if (METALS.index(metal) % 2 == 0) else (side, end)
            if metal == "li":
                ex, ey = 0, LI_LICON                        # li only covers mcon (ct.4)
            dx, dy = wx + 2 * ex, wy + 2 * ey
            if dx * dy < MIN_AREA[metal]:                   # a pad alone keeps its metal's minimum area
                if dx >= dy:
                    ex += -(-(MIN_AREA[metal] // dy - dx) // (2 * GRID)) * GRID
                else:
                    ey += -(-(MIN_AREA[metal] // dx - dy) // (2 * GRID)) * GRID
            pad = (x0 - ex, y0 - ey, x0 + wx + ex, y0 + wy + ey)
            box(cell, metal, *pad)
    return pad


# ---- transistor row -------------------------------------------------------------------------------------
class Device:
    """What a drawn device offers for wiring: sd, the S/D strip centres (x); y0, y1, the diffusion's y range;
    heads, the gate heads' centres {'left'|'right': (x, y)}; x0, x1, the footprint's x range (heads included);
    gates, each finger's left edge (x), and L."""

    def __init__(self, **values):
        self.__dict__.update(values)


def mos(cell, kind, x, y, w, l, nf=1, vt="", head="right", bar="top", li_only=(), head_li=False):
    """A transistor row: nf gate fingers of w x l um on one diffusion, lower left corner at (x, y) nm.

    kind 'n' (nfet_01v8) or 'p' (pfet_01v8, with its own n-well); vt '' , 'lvt' (lvtn marker, both kinds)
    or 'hvt' (hvtp marker, pfet). Every S/D region gets licons, an li strip, mcons and an m1 strip (WIRE wide)
    over the diffusion; the caller extends the strips to their nets. The fingers join in a poly bar on the
    'bar' side ('top' or 'bottom'), which runs out to a contact head beyond the diffusion: 'right', 'left',
    or 'split' (the left half of the fingers to a left head, the right half to a right head: two gate nets),
    or 'middle' (no head beyond the diffusion: one contact in the bar at the middle S/D strip's x, nf even,
    kept 0.24 from the diffusion by the bar's gap, so that the row can share its end strips with others).
    Each head is contacted up to an m1 pad. A light node can stay in li: the S/D strips listed in li_only
    (indices) get no mcons or m1, and with head_li the heads stop at their li pad. Returns a Device."""
    W, L = nm(w), nm(l)
    D = nf * L + (nf + 1) * SD
    sign = 1 if bar == "top" else -1
    edge = y + W if bar == "top" else y                      # the diffusion edge that faces the bar
    bar_y0, bar_y1 = sorted((edge + sign * BAR_GAP, edge + sign * (BAR_GAP + BAR)))
    hy0, hy1 = bar_y0 + POLY_LICON_MIN, bar_y1 - POLY_LICON_MIN  # head licon
    box(cell, "diff", x, y, x + D, y + W)
    box(cell, "nsdm" if kind == "n" else "psdm", x - IMP_ENC, y - IMP_ENC, x + D + IMP_ENC, y + W + IMP_ENC)
    if kind == "p":
        box(cell, "nwell", x - NW_DIFF - 20, y - NW_DIFF - 20, x + D + NW_DIFF + 20, y + W + NW_DIFF + 20)
    if vt:
        box(cell, {"lvt": "lvtn", "hvt": "hvtp"}[vt], x - VT_ENC, y - VT_ENC, x + D + VT_ENC, y + W + VT_ENC)
    gates = [x + SD + i * (L + SD) for i in range(nf)]
    for g in gates:
        far = y - ENDCAP if bar == "top" else y + W + ENDCAP
        box(cell, "poly", g, far, g + L, bar_y1 if bar == "top" else bar_y0)
    heads = {}
    groups = {"right": [("right", gates)], "left": [("left", gates)], "middle": [("middle", gates)],
              "split": [("left", gates[:nf // 2]), ("right", gates[nf // 2:])]}[head]
    for side, fingers in groups:
        if side == "middle":
            assert nf % 2 == 0, "a middle head sits under an S/D strip"
            lx0 = x + (nf // 2) * (L + SD) + SD // 2 - LICON // 2
            box(cell, "poly", fingers[0], bar_y0, fingers[-1] + L, bar_y1)
        elif side == "right":
            lx0 = x + D + HEAD_OFF
            box(cell, "poly", fingers[0], bar_y0, lx0 + LICON + POLY_LICON, bar_y1)
        else:
            lx0 = x - HEAD_OFF - LICON
            box(cell, "poly", lx0 - POLY_LICON, bar_y0, fingers[-1] + L, bar_y1)
        box(cell, "licon", lx0, hy0, lx0 + LICON, hy1)
        box(cell, "npc", lx0 - NPC_ENC, hy0 - NPC_ENC, lx0 + LICON + NPC_ENC, hy1 + NPC_ENC)
        box(cell, "li", lx0 - LI_LICON, hy0 - 20, lx0 + LICON + LI_LICON, hy1 + 20)
        cx = lx0 + LICON // 2
        if not head_li:
            box(cell, "mcon", lx0, hy0, lx0 + LICON, hy1)
            box(cell, "m1", cx - WIRE // 2, hy0 - HEAD_M1, cx + WIRE // 2, hy1 + HEAD_M1)
        heads[side] = (cx, (hy0 + hy1) // 2)
    sd = []
    for j in range(nf + 1):
        cx = x + j * (L + SD) + SD // 2
        n = (W - 2 * DIFF_LICON - LICON) // (LICON + LICON_SP) + 1
        span = n * LICON + (n - 1) * LICON_SP
        y0 = y + snap((W - span) // 2)
        for k in range(n):
            box(cell, "licon", cx - LICON // 2, y0 + k * (LICON + LICON_SP), cx + LICON // 2, y0 + k * (LICON + LICON_SP) + LICON)
        box(cell, "li", cx - LICON // 2, y - 20, cx + LICON // 2, y + W + 20)
        sd.append(cx)
        if j in li_only:
            continue
        n = (W - 2 * DIFF_LICON - MCON) // (MCON + MCON_SP) + 1
        span = n * MCON + (n - 1) * MCON_SP
        y0 = y + snap((W - span) // 2)
        for k in range(n):
            box(cell, "mcon", cx - MCON // 2, y0 + k * (MCON + MCON_SP), cx + MCON // 2, y0 + k * (MCON + MCON_SP) + MCON)
        box(cell, "m1", cx - WIRE // 2, y, cx + WIRE // 2, y + W)
    left = x - (HEAD_OFF + LICON + POLY_LICON if "left" in heads else 0)
    right = x + D + (HEAD_OFF + LICON + POLY_LICON if "right" in heads else 0)
    return Device(sd=sd, y0=y, y1=y + W, heads=heads, x0=left, x1=right, gates=gates, L=L)


# ---- taps and guard rings -----------------------------------------------------------------------------------
def tap(cell, kind, x0, y0, x1, y1, m1=True):
    """A tap: 'p' (ptap, psdm, ties the substrate) or 'n' (ntap, nsdm, in an n-well that encloses it by 0.18).
    Licons fill it at licon.7's 0.12 from every edge (so neither side is under 0.41 um), li covers it, and with
    m1 mcons and an m1 cover join it to a rail. Returns the m1 box."""
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "psdm" if kind == "p" else "nsdm", x0 - IMP_ENC, y0 - IMP_ENC, x1 + IMP_ENC, y1 + IMP_ENC)
    if kind == "n":
        box(cell, "nwell", x0 - NW_DIFF - 20, y0 - NW_DIFF - 20, x1 + NW_DIFF + 20, y1 + NW_DIFF + 20)
    cut_array(cell, "licon", x0, y0, x1, y1, LICON, LICON_SP, TAP_LICON)
    box(cell, "li", x0, y0, x1, y1)
    if not m1:
        return None
    cut_array(cell, "mcon", x0, y0, x1, y1, MCON, MCON_SP, M1_MCON_END)
    box(cell, "m1", x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def guard_ring(cell, kind, x0, y0, x1, y1, width=TAP):
    """Four taps of one kind around the box (x0, y0, x1, y1), its outer edge; the sides run full height and the
    top and bottom between them, so no two contacts meet at a corner. Returns the four m1 boxes."""
    return [tap(cell, kind, x0, y0, x0 + width, y1), tap(cell, kind, x1 - width, y0, x1, y1),
            tap(cell, kind, x0 + width, y0, x1 - width, y0 + width), tap(cell, kind, x0 + width, y1 - width, x1 - width, y1)]


# ---- MIM capacitor and poly resistor -------------------------------------------------------------------------
def mim_cap(cell, x, y, w, l):
    """cap_mim_m3_1 of w x l um (capm, x by y) with its lower left corner at (x, y): met3 bottom plate enclosing
    capm by capm.3, via3 array inside capm by capm.4, met4 top plate over it. Returns (top m4 box, bottom m3
    box); the bottom plate is reached from met3 outside capm (capm.11: unrelated met3 0.5 away at least)."""
    W, L = nm(w), nm(l)
    assert min(W, L) >= CAPM_MIN, "capm.1"
    box(cell, "capm", x, y, x + W, y + L)
    bottom = (x - CAPM_M3, y - CAPM_M3, x + W + CAPM_M3, y + L + CAPM_M3)
    box(cell, "m3", *bottom)
    cut_array(cell, "via3", x, y, x + W, y + L, VIA3, VIA3_SP, CAPM_VIA3)
    top = (x + CAPM_M4, y + CAPM_M4, x + W - CAPM_M4, y + L - CAPM_M4)
    box(cell, "m4", *top)
    return top, bottom


def mim_cap_strap(cell, x, y, w, l, side="right", at=None, cuts=0):
    """cap_mim_m3_1 as mim_cap draws it, but its top plate contacted along one side only: a column ('left' or
    'right') or a row ('bottom' or 'top') of via3 under one m4 strap, the rest of the capm electrode bare. Magic
    keeps capm on a plane of its own and extracts all m4 over the bottom plate as m4-m3 overlap (84 aF/um2 and
    70 aF/um of edge) on top of the MIM device, which in silicon the capm electrode, at the top plate's potential,
    shields: a full plate on a 19.65 um cap reads 37 fF more than its device, a strap the side's length about
    3 fF, a strap of four cuts 0.3 fF. With cuts, the line holds that many cuts centred at 'at' (nm along the
    side); without, it runs the side's length. The electrode spreads the current. Returns (strap m4 box, bottom
    m3 box)."""
    W, L = nm(w), nm(l)
    assert min(W, L) >= CAPM_MIN, "capm.1"
    box(cell, "capm", x, y, x + W, y + L)
    bottom = (x - CAPM_M3, y - CAPM_M3, x + W + CAPM_M3, y + L + CAPM_M3)
    box(cell, "m3", *bottom)
    e = 2 * CAPM_VIA3 + VIA3                                 # one line of cuts, capm.4 inside the capm's edge
    lo, hi = (y, y + L) if side in ("left", "right") else (x, x + W)
    if cuts:
        half = (cuts * VIA3 + (cuts - 1) * VIA3_SP) // 2 + CAPM_VIA3
        assert lo <= at - half and at + half <= hi, "the strap lies on the capm"
        lo, hi = at - half, at + half
    col = {"left": (x, lo, x + e, hi), "right": (x + W - e, lo, x + W, hi),
           "bottom": (lo, y, hi, y + e), "top": (lo, y + L - e, hi, y + L)}[side]
    cut_array(cell, "via3", *col, VIA3, VIA3_SP, CAPM_VIA3)
    d = CAPM_VIA3 - M4_VIA3                                  # the strap: m4.3 around the cuts
    inner = (col[0] + d, col[1] + d, col[2] - d, col[3] - d)
    box(cell, "m4", *inner)
    return inner, bottom


def poly_res(cell, x, y, w, l):
    """res_high_po of w x l um, vertical, lower left corner of its body at (x, y): p+ poly in RPM and NPC with
    the poly-resistor marker over the body, and at each end a 2 um contact region with 0.19 x 2.0 licon slots
    (licon.1b/1c), li and m1 over mcons. Returns (bottom m1 box, top m1 box), the two terminals."""
    W, L = nm(w), nm(l)
    end = RES_CONTACT + RES_POLY_SLOT                       # a contact region's poly beyond the body
    p0, p1 = y - end, y + L + end
    box(cell, "poly", x, p0, x + W, p1)
    box(cell, "polyres", x, y, x + W, y + L)
    rx = max(RPM_POLY, snap((RPM_MIN - W + GRID) // 2))     # rpm.1a: at least 1.27 wide
    box(cell, "rpm", x - rx, p0 - RPM_POLY, x + W + rx, p1 + RPM_POLY)
    box(cell, "psdm", x - rx, p0 - RPM_POLY, x + W + rx, p1 + RPM_POLY)
    box(cell, "npc", x - RES_NPC, p0 - RES_NPC, x + W + RES_NPC, p1 + RES_NPC)
    n = max(1, (W - 2 * RES_POLY_SLOT + RES_SLOT_SP) // (RES_SLOT + RES_SLOT_SP))
    sx = x + snap((W - (n * RES_SLOT + (n - 1) * RES_SLOT_SP)) // 2)
    terminals = []
    for c0 in (y - RES_CONTACT, y + L):                      # the slots touch the body's ends
        for i in range(n):
            box(cell, "licon", sx + i * (RES_SLOT + RES_SLOT_SP), c0, sx + i * (RES_SLOT + RES_SLOT_SP) + RES_SLOT, c0 + RES_CONTACT)
        box(cell, "li", x, c0 - RES_POLY_SLOT, x + W, c0 + RES_CONTACT + RES_POLY_SLOT)
        cx = x + W // 2
        k = cut_array(cell, "mcon", cx - MCON // 2, c0, cx + MCON // 2, c0 + RES_CONTACT, MCON, MCON_SP, 0)
        m1 = (cx - max(W // 2, WIRE // 2), c0 - 50, cx + max(W // 2, WIRE // 2), c0 + RES_CONTACT + 50)
        box(cell, "m1", *m1)
        terminals.append(m1)
    return tuple(terminals)


# ---- finishing -----------------------------------------------------------------------------------------------
def finish(cell):
    """Merge every layer (cuts drawn twice become one), and close gaps under the minimum spacing in the implant, threshold-marker and NPC
    layers (nsdm/psdm.1, lvtn.2, hvtp.2, npc.2) as a mask shop would; nsdm gives way to drawn psdm and the
    other way round, so that no closed gap puts both implants on one diffusion."""
    ly = cell.layout()
    region = {name: db.Region(cell.shapes(ly.layer(*LAYER[name]))) for name in LAYER}
    closed = {name: region[name].sized(half).sized(-half) for name, half in
              (("nsdm", IMP_MIN // 2), ("psdm", IMP_MIN // 2), ("lvtn", VT_MIN // 2), ("hvtp", VT_MIN // 2), ("npc", 135))}
    closed["nsdm"] -= region["psdm"]
    closed["psdm"] -= region["nsdm"]
    for name in LAYER:
        # cuts too: one drawn twice, where two rows share a strip or a head, becomes one square;
        # distinct cuts never touch (their spacing rules), so each stays as drawn
        merged = closed.get(name, region[name]).merged()
        shapes = cell.shapes(ly.layer(*LAYER[name]))
        shapes.clear()
        shapes.insert(merged)


# ---- gietally_testmux ---------------------------------------------------------------------------------------
def draw_testmux(layout):
    """The test mux: NMOS row over the VSS rail, PMOS row under the VDD rail, and between them a channel of
    m2 tracks. Left to right: the ATEST gate and the INT gate beside DET_IN, the two TEST inverters, the NAND,
    then the tapered DTEST driver at the far end from DET_IN. Within a column the NMOS and PMOS S/D strips
    and gate heads lie at one x, so a drain pair or a gate pair is one straight m1 line across the channel."""
    c = layout.create_cell("gietally_testmux")
    G = 350                                   # between device footprints (poly.2, m1.2, difftap.3 with margin)
    tap_y0, tap_y1 = 0, TAP                   # ptap under the VSS rail
    NT = tap_y1 + 300 + 2000                  # top of the NMOS diffusions (widest finger 2.0 um)
    T = [NT + 850 + 500 * k for k in range(4)]  # channel tracks, m2
    PB = NT + 3300                            # bottom of the PMOS diffusions
    PT = PB + 4000                            # widest PMOS finger 4.0 um
    ntap_y0, ntap_y1 = PT + 300, PT + 300 + TAP
    n = lambda x, w, l, nf=1, **k: mos(c, "n", x, NT - nm(w), w, l, nf, bar="top", **k)
    p = lambda x, w, l, nf=1, **k: mos(c, "p", x, PB, w, l, nf, bar="bottom", **k)
    up = lambda d, j, yt: wire(c, "m1", d.sd[j], d.y0, d.sd[j], yt + REACH)      # N strip up to a track
    down = lambda d, j, yt: wire(c, "m1", d.sd[j], yt - REACH, d.sd[j], d.y1)  # P strip down to a track
    line = lambda dn, dp, j: wire(c, "m1", dn.sd[j], dn.y0, dp.sd[j], dp.y1)    # N strip to P strip
    gate = lambda dn, dp, s: wire(c, "m1", dn.heads[s][0], dn.heads[s][1], dp.heads[s][0], dp.heads[s][1])  # head to head
    vss = lambda d, j: wire(c, "m1", d.sd[j], tap_y0, d.sd[j], d.y1)
    vdd = lambda d, j: wire(c, "m1", d.sd[j], d.y0, d.sd[j], ntap_y1)
    v1 = lambda x, y: via(c, x, y, "m1", "m2")
    track = lambda y, xs: wire(c, "m2", min(xs) - REACH, y, max(xs) + REACH, y)
    TESTI, TESTB, INT, DETIN = T                 # the tracks, from the NMOS side up; ATEST shares INT's height
    ATEST = INT

    # ATEST gate (2 fingers, 4/0.5 and 8/0.5): ATEST | DET_IN | ATEST; NMOS gate TESTI, PMOS gate TESTB
    x = 500
    ga_n, ga_p = n(x, 2.0, 0.5, 2), p(x, 4.0, 0.5, 2)
    for j in range(3):
        line(ga_n, ga_p, j)
    hx, hy = ga_n.heads["right"]
    wire(c, "m1", hx, hy, hx, TESTI + REACH)
    v1(hx, TESTI)
    hx, hy = ga_p.heads["right"]
    wire(c, "m1", hx, TESTB - REACH, hx, hy)
    v1(hx, TESTB)
    testi_xs, testb_xs = [ga_n.heads["right"][0]], [ga_p.heads["right"][0]]
    v1(ga_n.sd[0], ATEST), v1(ga_n.sd[2], ATEST)
    track(ATEST, [ga_n.sd[0], ga_n.sd[2]])
    x = ga_n.x1 + G

    # INT gate, lvt (2 fingers, 2/0.15 and 6/0.35): INT | DET_IN | INT, DET_IN strips aligned; NMOS gate TESTB
    # (head left), PMOS gate TESTI (head right)
    gi_p_x = x + (HEAD_OFF + LICON + POLY_LICON) - nm(0.2)
    gi_p = p(gi_p_x, 3.0, 0.35, 2, vt="lvt")
    gi_n = n(gi_p_x + nm(0.2), 1.0, 0.15, 2, vt="lvt", head="left")
    line(gi_n, gi_p, 1)
    track(DETIN, [ga_n.sd[1], gi_n.sd[1]])
    v1(ga_n.sd[1], DETIN), v1(gi_n.sd[1], DETIN)
    for j in (0, 2):
        up(gi_n, j, INT)
        down(gi_p, j, INT)
    v1(gi_n.sd[0], INT), v1(gi_n.sd[2], INT)   # the PMOS strips, 0.2 um aside, overlap these in m1 at the track
    track(INT, [gi_n.sd[0], gi_n.sd[2]])
    hx, hy = gi_n.heads["left"]
    wire(c, "m1", hx, hy, hx, TESTB + REACH)
    v1(hx, TESTB)
    testb_xs.append(hx)
    hx, hy = gi_p.heads["right"]
    wire(c, "m1", hx, TESTI - REACH, hx, hy)
    v1(hx, TESTI)
    testi_xs.append(hx)
    x = max(gi_p.x1, gi_n.x1) + G

    # TEST inverters: TESTB = not TEST, TESTI = not TESTB
    t1_n, t1_p = n(x, 0.42, 0.15), p(x, 0.84, 0.15)
    vss(t1_n, 0), vdd(t1_p, 0), line(t1_n, t1_p, 1), gate(t1_n, t1_p, "right")
    v1(t1_n.sd[1], TESTB)
    testb_xs.append(t1_n.sd[1])
    x = t1_n.x1 + G
    t2_n, t2_p = n(x, 0.42, 0.15), p(x, 0.84, 0.15)
    vss(t2_n, 0), vdd(t2_p, 0), line(t2_n, t2_p, 1), gate(t2_n, t2_p, "right")
    v1(t2_n.sd[1], TESTI), v1(t2_n.heads["right"][0], TESTB)
    testi_xs.append(t2_n.sd[1])
    testb_xs.append(t2_n.heads["right"][0])
    x = t2_n.x1 + G

    # NAND: NMOS VSS | TESTI | DX | DET_OUT | DN1; PMOS VDD | TESTI | DN1 | DET_OUT | VDD. TESTI's gate faces
    # the TEST inverters and DN1 leaves to the right, so no switching wire crosses or runs beside TESTI or TESTB
    # (they drive the large transmission-gate gates, which would pass a kick on to DET_IN)
    x += HEAD_OFF + LICON + POLY_LICON
    nd_n, nd_p = n(x, 0.42, 0.15, 2, head="split"), p(x, 0.42, 0.15, 2, head="split")
    vss(nd_n, 0), vdd(nd_p, 0), vdd(nd_p, 2)
    gate(nd_n, nd_p, "left"), gate(nd_n, nd_p, "right")
    v1(nd_n.heads["left"][0], TESTI)
    testi_xs.append(nd_n.heads["left"][0])
    up(nd_n, 2, TESTB), down(nd_p, 1, TESTB)                 # DN1 on TESTB's height, right of TESTB's end
    v1(nd_n.sd[2], TESTB), v1(nd_p.sd[1], TESTB)
    x = nd_n.x1 + G

    # driver: x1 (1.68/3.36), x4 (4 x 1.68 / 4 x 3.36), pin driver (4 x 2 / 4 x 4); gate heads on the left, so
    # each stage's drains reach the next gate by one m1 bar across the channel
    x += HEAD_OFF + LICON + POLY_LICON
    d3_n, d3_p = n(x, 1.68, 0.15, head="left"), p(x, 3.36, 0.15, head="left")
    vss(d3_n, 0), vdd(d3_p, 0), line(d3_n, d3_p, 1), gate(d3_n, d3_p, "left")
    v1(d3_n.heads["left"][0], TESTB)
    track(TESTB, [nd_p.sd[1], d3_n.heads["left"][0]])        # DN1, crossing only the DET_OUT line
    x = d3_n.x1 + G + HEAD_OFF + LICON + POLY_LICON
    d4_n, d4_p = n(x, 1.68, 0.15, 4, head="left"), p(x, 3.36, 0.15, 4, head="left")
    for j in (0, 2, 4):
        vss(d4_n, j), vdd(d4_p, j)
    line(d4_n, d4_p, 1), line(d4_n, d4_p, 3), gate(d4_n, d4_p, "left")
    mid = (NT + PB) // 2
    wire(c, "m1", d3_n.sd[1] - WIRE // 2, mid, d4_n.heads["left"][0] + WIRE // 2, mid)       # DN2
    x = d4_n.x1 + G + HEAD_OFF + LICON + POLY_LICON
    d5_n, d5_p = n(x, 2.0, 0.15, 4, head="left"), p(x, 4.0, 0.15, 4, head="left")
    for j in (0, 2, 4):
        vss(d5_n, j), vdd(d5_p, j)
    line(d5_n, d5_p, 1), line(d5_n, d5_p, 3), gate(d5_n, d5_p, "left")
    wire(c, "m1", d4_n.sd[1] - WIRE // 2, mid, d5_n.heads["left"][0] + WIRE // 2, mid)       # DN3
    wire(c, "m1", d5_n.sd[1] - WIRE // 2, mid, d5_n.sd[3] + WIRE // 2, mid)                  # DTEST
    width = d5_n.x1 + 500

    track(TESTI, testi_xs), track(TESTB, testb_xs)

    # rails: ptap and VSS below, ntap and VDD above, each the cell's full width
    tap(c, "p", 0, tap_y0, width, tap_y1)
    tap(c, "n", 0, ntap_y0, width, ntap_y1)
    box(c, "nwell", -NW_DIFF - 20, PB - 500, width + NW_DIFF + 20, ntap_y1 + NW_DIFF + 20)
    box(c, "nsdm", 0, tap_y1 + IMP_ENC, width, NT + IMP_ENC)          # NMOS row implant, abutting the ptap's
    box(c, "psdm", 0, PB - IMP_ENC, width, ntap_y0 - IMP_ENC)         # PMOS row implant, abutting the ntap's

    # ports, each on its metal
    label(c, "m1", "VSS", width // 2, (tap_y0 + tap_y1) // 2)
    label(c, "m1", "VDD", width // 2, (ntap_y0 + ntap_y1) // 2)
    label(c, "m1", "TEST", t1_n.heads["right"][0], (NT + PB) // 2)
    label(c, "m2", "INT", (gi_n.sd[0] + gi_n.sd[2]) // 2, INT)
    label(c, "m1", "DET_IN", gi_n.sd[1], (NT + PB) // 2)
    label(c, "m1", "ATEST", ga_n.sd[0], (NT + PB) // 2)
    label(c, "m1", "DET_OUT", nd_n.heads["right"][0], (NT + PB) // 2)
    label(c, "m1", "DTEST", (d5_n.sd[1] + d5_n.sd[3]) // 2, (NT + PB) // 2)
    label(c, "m1", "TESTB", t1_n.sd[1], (NT + PB) // 2)
    finish(c)
    return c


# ---- gietally_refsink ---------------------------------------------------------------------------------------
# The mirror array, bottom to top: one letter a 2/20 unit, named by its drain (A reference X0, S I_SINK XS,
# B I_B XB, O I_OS XO, K I_CMP ICMP), D a dummy (gate, source, drain on VSS), - an empty place. Every group but
# K has its centroid on O, and the I_SINK units are O's nearest neighbours; dropping a unit is a letter to '-'.
REFSINK_ARRAY = "D K A B A S S O S S A B A D"
REFSINK_DRAIN = {"A": "X0", "S": "XS", "B": "XB", "O": "XO", "K": "ICMP"}


def draw_refsink(layout):
    """The reference sink. Left to right: the bias resistor (four 25 um segments of res_high_po in a
    serpentine, on its own beside the substrate tap), the mirror array (one column of identical 2/20 units,
    one above the other, every unit the same way up and between two others at one pitch, so that an x gradient
    is common to all and a y gradient cancels in each group's centroid), the gate line B through the units' gate
    heads and one m1 track for each drain net, then the cascodes (XMC0 at the bottom, far from the logic; XMCB
    and XMCO; XMCS at the top), and over XMCS the steering pair and its make-before-break logic, so that S is
    XMCS's drain bar and one short m2 riser. A p-tap ring surrounds the cell, with tap columns either side of
    the array and a tap row between the cascode rows (LU.2). Unit drains reach their tracks by m2 jogs; the
    cascodes' sources and the two resistor ends reach theirs by m2 runs at heights clear of the jogs."""
    c = layout.create_cell("gietally_refsink")
    v1 = lambda x, y: via(c, x, y, "m1", "m2")
    m1v = lambda x, y0, y1: wire(c, "m1", x, y0, x, y1)
    m2h = lambda y, xs: wire(c, "m2", min(xs) - REACH, y, max(xs) + REACH, y)

    def cross(y, x_from, x_to):            # an m2 run between two m1 points at one height, a via at each end
        v1(x_from, y), v1(x_to, y), m2h(y, [x_from, x_to])

    # ---- floorplan (nm) ----
    WB, HB = 68310, 43400                  # the cell, p-tap ring included
    RX, RY, RL = 1500, 3000, 25            # resistor: first segment's body corner; segment length (um)
    PX = 6900                              # inner p-tap column between resistor and array
    AX, AY, PITCH = 7700, 1000, 3000       # array: units' diffusion left edge, the lowest unit, the pitch
    XC = AX + 24800                        # cascodes' diffusion left edge (their gate heads on the IREF line)
    YC = (1500, 14500, 24500)              # cascode rows: XMC0; XMCB and XMCO; XMCS (8 um fingers)
    XL = XC + 8000                         # the logic's left edge, over XMCS and well away from B and X0
    BX = AX + 20580 + HEAD_OFF + LICON // 2       # units' gate heads: the B line
    TX = {net: AX + 21900 + 500 * i for i, net in enumerate(("X0", "XS", "XB", "XO", "ICMP"))}
    IX = XC - HEAD_OFF - LICON // 2               # the IREF line, through the cascodes' gate heads
    track_ys = {net: [] for net in TX}
    jogs, runs = [], []                    # heights of the units' drain jogs, and of other m2 runs over the tracks

    # ---- p-tap ring (VSS), with taps kept 0.3 um apart at the corners and joined on m1 ----
    tap(c, "p", 0, 0, WB, TAP), tap(c, "p", 0, HB - TAP, WB, HB)
    for x in (0, WB - TAP):
        tap(c, "p", x, TAP + 300, x + TAP, HB - TAP - 300)
        box(c, "m1", x, 0, x + TAP, HB)
    for x in (PX, AX + 21200):             # inner columns, either side of the array (LU.2: 15 um to a tap)
        tap(c, "p", x, TAP + 300, x + TAP, HB - TAP - 300)
        box(c, "m1", x, 0, x + TAP, HB)
    tap(c, "p", XC + 200, YC[0] + 9800, WB - TAP - 300, YC[0] + 9800 + TAP)   # a row between the cascode rows
    box(c, "m1", XC + 200, YC[0] + 9800, WB - TAP, YC[0] + 9800 + TAP)

    # ---- mirror array: one column of units, drains on the right, gate heads right of them on the B line ----
    units = REFSINK_ARRAY.split()
    heads = []
    for k, u in enumerate(units):
        y = AY + k * PITCH
        if u == "-":
            continue
        d = mos(c, "n", AX, y, 2, 20, 1, head="right", bar="top")
        hx, hy = d.heads["right"]
        if u == "D":                       # dummy: drain and gate head to the ring on m1
            low = k < len(units) // 2
            box(c, "m1", d.sd[1] - WIRE // 2, 0 if low else y, hx + WIRE // 2, hy + 165 if low else HB)
            continue
        heads.append(hy)
        net = REFSINK_DRAIN[u]
        cross(y + 1000, d.sd[1], TX[net])  # the drain's jog to its track
        track_ys[net].append(y + 1000)
        jogs.append(y + 1000)
    box(c, "m1", PX, 0, AX + SD // 2 + WIRE // 2, HB)  # the sources' VSS bar over the inner tap column
    m1v(BX, min(heads) - 165, max(heads) + 165)        # B: every unit's gate head on one line

    # ---- cascodes: sources (even strips) down to a bar under the row, drains (odd) up over the gate bar ----
    def cascode(x, y, nf):
        d = mos(c, "n", x, y, 8, 4, nf, head="left", bar="top")
        for j, sx in enumerate(d.sd):
            m1v(sx, y - 600, y + 8000) if j % 2 == 0 else m1v(sx, y, y + 8960)
        box(c, "m1", d.sd[0] - WIRE // 2, y - 600, d.sd[-1] + WIRE // 2, y - 340)
        box(c, "m1", d.sd[1] - WIRE // 2, y + 8700, d.sd[-2] + WIRE // 2, y + 8960)
        return d
    mc0 = cascode(XC, YC[0], 8)                        # XMC0 64/4: B to X0
    mcb = cascode(XC, YC[1], 4)                        # XMCB 32/4: IB to XB
    mco = cascode(XC + 18500, YC[1], 2)                # XMCO 16/4: IOS to XO
    mcs = cascode(XC, YC[2], 8)                        # XMCS 64/4: S to XS
    for d, net, y in ((mc0, "X0", YC[0] + 5000), (mcb, "XB", YC[1] + 1000), (mco, "XO", YC[1] + 4000),
                      (mcs, "XS", YC[2] + 3000)):      # each source to its track, between the jogs' heights
        cross(y, d.sd[0], TX[net])
        track_ys[net].append(y)
        runs.append(y)
    for net, ys in track_ys.items():
        m1v(TX[net], min(ys) - 1000, max(ys) + 1000)
    cross(YC[0] + 8830, BX, mc0.sd[1])                 # XMC0's drain bar to B
    runs.append(YC[0] + 8830)
    hx, hy = mco.heads["left"]
    cross(hy, IX, hx)                                  # XMCO's gate to the IREF line
    m1v(IX, mc0.heads["left"][1] - 165, mcs.heads["left"][1] + 165)

    # ---- bias resistor: four segments joined on m1 (bottom 1-2, 3-4; top 2-3); IREF at 1's top, B at 4's ----
    segs = [poly_res(c, RX + 1270 * i, RY, 0.35, RL) for i in range(4)]
    for a, b, end in ((0, 1, 0), (2, 3, 0), (1, 2, 1)):
        box(c, "m1", segs[a][end][0], segs[a][end][1], segs[b][end][2], segs[a][end][3])
    rx = lambda i: (segs[i][1][0] + segs[i][1][2]) // 2
    cross(RY + nm(RL) + 400, rx(3), BX)                # B, between two jogs' heights
    cross(RY + nm(RL) + 1500, rx(0), IX)               # IREF, over the array to the cascode gates
    runs += [RY + nm(RL) + 400, RY + nm(RL) + 1500]
    gap = WIRE + 140                                   # m2.2 between two runs over the tracks
    assert all(abs(r - j) >= gap for r in runs for j in jogs), "an m2 run meets a drain jog"
    assert all(b - a >= gap for a, b in zip(sorted(runs), sorted(runs)[1:])), "two m2 runs meet"

    # ---- steering pair and make-before-break logic: NMOS row over a VSS rail, PMOS row under a VDD rail ----
    G = 350
    rail_y0 = YC[2] + 8960 + 340                      # VSS rail, clear of XMCS's drain bar (S)
    NT = rail_y0 + TAP + 300 + 1000                    # top of the NMOS diffusions (the switches, 1 um)
    LV = [NT + 850 + 500 * k for k in range(4)]        # channel tracks (m2): ONB and Q; P; ON; QD
    YZ = NT + 1600                                     # height of the NAND outputs' and the short links' m1
    PB = NT + 3300                                     # bottom of the PMOS diffusions
    ntap_y0 = PB + 420 + 300
    x = XL

    def column(w_n, l, nf, head, pmos=True):
        nonlocal x
        x += HEAD_OFF + LICON + POLY_LICON if head in ("left", "split") else 0
        dn = mos(c, "n", x, NT - nm(w_n), w_n, l, nf, head=head, bar="top")
        dp = mos(c, "p", x, PB, 0.42, l, nf, head=head, bar="bottom") if pmos else None
        x = dn.x1 + G
        return dn, dp

    def nand(dn, dp):                      # NMOS VSS | mid | out; PMOS VDD | out | VDD; out joined at YZ
        m1v(dn.sd[0], rail_y0, dn.y1)
        for j in (0, 2):
            m1v(dp.sd[j], dp.y0, ntap_y0 + TAP)
        m1v(dn.sd[2], dn.y0, YZ + WIRE // 2), m1v(dp.sd[1], YZ - WIRE // 2, dp.y1)
        wire(c, "m1", dp.sd[1] - WIRE // 2, YZ, dn.sd[2] + WIRE // 2, YZ)
        for s in ("left", "right"):
            m1v(dn.heads[s][0], dn.heads[s][1], dp.heads[s][1])
        return dn

    def inverter(dn, dp):
        m1v(dn.sd[0], rail_y0, dn.y1), m1v(dp.sd[0], dp.y0, ntap_y0 + TAP)
        m1v(dn.sd[1], dn.y0, dp.y1), m1v(dn.heads["left"][0], dn.heads["left"][1], dp.heads["left"][1])
        return dn

    na = nand(*column(0.42, 0.15, 2, "split"))         # ONB = NAND(PULSE_INT, TESTB): TESTB at VSS's side
    i0 = inverter(*column(0.42, 0.15, 1, "left"))      # ON = not ONB
    npn = nand(*column(0.42, 0.15, 2, "split"))        # P = NAND(ONB, QD): QD at VSS's side
    sw = column(1.0, 0.5, 2, "split", pmos=False)[0]   # XMSWI (IIN, P, S) | XMSWD (S, Q, VCM)
    pd1 = inverter(*column(0.42, 0.5, 1, "left"))      # PDB = not P
    pd2 = inverter(*column(0.42, 0.5, 1, "left"))      # PD = not PDB
    nq = nand(*column(0.42, 0.15, 2, "split"))         # Q = NAND(ON, PD): PD at VSS's side
    qd1 = inverter(*column(0.42, 0.5, 1, "left"))      # QDB = not Q
    qd2 = inverter(*column(0.42, 0.5, 1, "left"))      # QD = not QDB
    for a, b in ((pd1, pd2), (pd2, nq), (qd1, qd2)):   # PDB, PD, QDB: out line to the next gate line on m1
        wire(c, "m1", a.sd[1] - WIRE // 2, YZ, b.heads["left"][0] + WIRE // 2, YZ)
    m1v(sw.heads["left"][0], sw.heads["left"][1], LV[1] + REACH)     # P and Q up from the switches' heads
    m1v(sw.heads["right"][0], sw.heads["right"][1], LV[0] + REACH)
    for y, xs in ((LV[0], [na.sd[2], i0.heads["left"][0], npn.heads["right"][0]]),         # ONB
                  (LV[0], [sw.heads["right"][0], nq.sd[2], qd1.heads["left"][0]]),        # Q
                  (LV[1], [npn.sd[2], sw.heads["left"][0], pd1.heads["left"][0]]),        # P
                  (LV[2], [i0.sd[1], nq.heads["right"][0]]),                              # ON
                  (LV[3], [npn.heads["left"][0], qd2.sd[1]])):                            # QD
        m2h(y, xs)
        for xv in xs:
            v1(xv, y)
    v1(sw.sd[1], YC[2] + 8830), v1(sw.sd[1], NT - 500)  # S: XMCS's drain bar up to the switches' common source
    wire(c, "m2", sw.sd[1], YC[2] + 8830 - REACH, sw.sd[1], NT - 500 + REACH)
    lx0, lx1 = XL - 600, x + 400
    tap(c, "p", lx0, rail_y0, WB - TAP - 300, rail_y0 + TAP)
    box(c, "m1", WB - TAP - 300, rail_y0, WB - TAP, rail_y0 + TAP)
    tap(c, "n", lx0, ntap_y0, lx1, ntap_y0 + TAP)
    box(c, "nwell", lx0 - NW_DIFF - 20, PB - 500, lx1 + NW_DIFF + 20, ntap_y0 + TAP + NW_DIFF + 20)

    # ---- ports and the inner nets the bench reads, each on its metal ----
    label(c, "m1", "VSS", WB // 2, TAP // 2)
    label(c, "m1", "VDD", (lx0 + lx1) // 2, ntap_y0 + TAP // 2)
    label(c, "m1", "IREF", IX, YC[1])
    label(c, "m1", "IIN", sw.sd[0], NT - 500)
    label(c, "m1", "VCM", sw.sd[2], NT - 500)
    label(c, "m1", "PULSE_INT", na.heads["right"][0], YZ)
    label(c, "m1", "TESTB", na.heads["left"][0], YZ)
    label(c, "m1", "IOS", mco.sd[1], YC[1] + 8830)
    label(c, "m1", "IB", mcb.sd[1], YC[1] + 8830)
    label(c, "m1", "ICMP", TX["ICMP"], track_ys["ICMP"][0])
    for net in ("X0", "XS", "XB", "XO"):
        label(c, "m1", net, TX[net], track_ys[net][0])
    label(c, "m1", "S", mcs.sd[1], YC[2] + 8830)
    finish(c)
    return c


# ---- gietally_oneshot's trim array ---------------------------------------------------------------------------
# C_OS's 127 trim units, top row first: a digit is a unit of that bit (bit k has 2^k), D a spare site drawn as a
# dummy. Bits 6 and 5 fill whole rows mirrored about the middle, so both centroids sit at the block's centre;
# bit 4 takes the top row, bits 3..0 the bottom one, each bit one run. A ring of dummy units surrounds the block.
TRIM_ARRAY = (
    "4444444444444444",
    "6666666666666666",
    "6666666666666666",
    "5555555555555555",
    "5555555555555555",
    "6666666666666666",
    "6666666666666666",
    "02222D3333333311",
)
# The bottom row's runs leave down the gap left of this site, each between its own units or beside the ring or
# the spare, and 5 sites (9.2 um) or more apart: Magic couples facing edges up to 8 um apart, so the exits and
# switches under the array see none of each other (3 or 4 sites apart, 30-40 aF a pair)
TRIM_EXIT = {"0": 0, "2": 5, "3": 11, "1": 16}
# Every fF on a bk node that is not in proportion to its units moves the carries (step 2^k - 1 to 2^k): a wire
# over the plate adds to its bit's weight, one to VSS (and the switch's junction) takes from it. Bits 0..3 carry
# a dead-end m4 over the plate (nm, set on the extracted leaf) so that no carry exceeds the unit step by much;
# it runs right from the exit within the bit's own run, the rest to the left.
TRIM_BALANCE = {"0": 2015, "1": 2340, "2": 725, "3": 2775}
TRIM_SIDE = (-1, 1, -1, 1, -1, 1, -1, 1)        # each row's lane, bottom row first: below (-1) or above (+1); the
                                                # top row's faces the ring, not bit 6's lane (1.3 fF at 1.5 um)
# No two bits' wires face each other without the ramp between them. A capacitance between two bit nodes counts
# in each bit's weight alone but not in the pair's (with both on it holds no charge), so the sum of the bits'
# weights over-predicts every code with several bits on: 2.0 fF from bit 5 to bit 6 put the carries 0.06-0.08%
# of f off their prediction. The gaps between rows without a lane, where two bits' pads face at 1.5 um (about
# 55 aF a pair in Magic), hold an m4 line on the ramp; so do the gaps between the bottom row's runs, and a line
# between bit 5's right column and bit 6's spine. Where bit 5 faces bit 6 the line sits this much (nm) nearer
# bit 5's pads (0.3 um the least), which moves ramp capacitance from bit 6 to bit 5 (set on the extracted leaf:
# the carries 31/32 and 63/64 near a unit step)
TRIM_SHIELD_SHIFT = 300
TRIM_PITCH = 1840        # capm.2a's 0.84 between units leaves room for two m4 lanes between pad rows
TRIM_LANE = 615          # a lane's centre from its row's pads: 0.3 um clear of both pad rows (m4.2)
TRIM_MARGIN = 430        # plate past a dummy's capm: capm.5, the dummy's via3 and its m3 enclosure
PULL_DX = 6200           # a switch's drain to its pull-down's diffusion: the pull's drain next to the switch's head


def draw_trim(c, right, bottom, rail_y0):
    """The trim array, its bit switches and the TRIM pulls, drawn left of x = right (the plate's right edge),
    between the VSS rail (top at y = bottom) and the VDD rail (bottom at rail_y0).

    One m3 plate, the ramp, carries every unit and dummy. Each unit's top plate is a via3 pad with a stub to its
    row's m4 lane, which holds only that row's bit: every unit carries the same m4, and each bit leaves the plate
    once, to a via stack on its switch's drain. Bits 6, 5 and 4 leave on the left to a column of switches (bit
    6's two row pairs joined on the right by a spine in the ring's gap); the bottom row's runs leave downwards
    through the ring to switches under the array. Dummies tie their top plate to the plate outwards; the right
    column's ties form the ramp's strap. No two bits' wires face each other without a guard between them: m4
    lines on the ramp (via3 to the plate) in the row gaps that hold no lane, between the bottom row's runs and
    beside bit 5's right column, and VSS fences (m1 to m4) between the left switches; the bottom row's exits
    and switches sit 9.2 um apart, beyond Magic's 8 um coupling halo. Nothing but the array's own nets and
    those guards runs over the plate; at each switch the
    source strip (VSS) lies between the TRIM head and the bk drain, and the TRIM lines leave away from the array
    (TRIM3..0 down across the VSS rail, TRIM6..4 to the left edge). Each pull-down sits beside its switch;
    XMPU6 and the npd reference (XMPDR, XMNDR) at the top left, under the VDD rail. Returns the points the
    one-shot joins: x_ramp (the ramp strap), left (the cell's left edge), x_v (the VSS column), x_pf (the
    pull-ups' left edge) and icmp (the top of their gate line)."""
    P, M = TRIM_PITCH, TRIM_MARGIN
    rows = TRIM_ARRAY[::-1]                                  # bottom row first
    NC, NR = len(rows[0]), len(rows)
    assert all(len(r) == NC for r in rows) and len(TRIM_SIDE) == NR
    assert all(sum(r.count(str(k)) for r in rows) == 2 ** k for k in range(7)), "bit k has 2^k units"
    for k in "65":                                           # common centroid: the bit's mean site is the centre
        sites = [(i, j) for j, r in enumerate(rows) for i, ch in enumerate(r) if ch == k]
        assert 2 * sum(i for i, _ in sites) == (NC - 1) * len(sites), f"bit {k}: x centroid"
        assert 2 * sum(j for _, j in sites) == (NR - 1) * len(sites), f"bit {k}: y centroid"
    AX = right - M - 500 - NC * P                            # centre of site (0, 0)
    PX0 = AX - P - 500 - M                                   # the plate's left edge
    y_d = bottom + 740                                       # bottom switch row: diffusion, gate bar under it
    y_stack = y_d + 210                                      # bk stacks at the drains' middle
    DROP = 1200 + 365                                        # a stack's m3 pad (0.73 x 0.33) off the plate
    PY0 = y_stack + DROP                                     # the plate's bottom edge
    AY = PY0 + M + 500 + P
    PY1 = AY + NR * P + 500 + M
    cx = lambda i: AX + i * P
    cy = lambda j: AY + j * P

    def m4(x0, y0, x1, y1):
        box(c, "m4", x0, y0, x1, y1)

    def v3(x, y, pad=False):                                 # with pad, m4.3's 0.065 around it (a 0.3 line)
        box(c, "via3", x - VIA3 // 2, y - VIA3 // 2, x + VIA3 // 2, y + VIA3 // 2)
        if pad:
            m4(x - 165, y - 165, x + 165, y + 165)

    def site(i, j):                                          # capm, its via3 and pad
        box(c, "capm", cx(i) - 500, cy(j) - 500, cx(i) + 500, cy(j) + 500)
        v3(cx(i), cy(j))
        m4(cx(i) - 165, cy(j) - 165, cx(i) + 165, cy(j) + 165)

    def dummy(i, j, dx, dy):                                 # top plate to the plate, via3 0.14 off its capm
        site(i, j)
        d = 500 + 140 + VIA3 // 2
        x, y = cx(i) + dx * d, cy(j) + dy * d
        v3(x, y)
        e = VIA3 // 2 + M4_VIA3
        m4(min(cx(i) - 165, x - e), min(cy(j) - 165, y - e), max(cx(i) + 165, x + e), max(cy(j) + 165, y + e))
        return x

    box(c, "m3", PX0, PY0, right, PY1)                       # the plate: the ramp
    for j in range(-1, NR + 1):                              # the ring, its ties outwards
        dummy(-1, j, -1, 0)
        x_ramp = dummy(NC, j, 1, 0)
    for i in range(NC):
        dummy(i, -1, 0, -1), dummy(i, NR, 0, 1)
    m4(x_ramp - 165, cy(-1) - 165, x_ramp + 165, cy(NR) + 165)   # the ramp's strap over the right margin

    # units: pad and stub to the row's lane; runs (bit, row, first site, last site)
    lane_y = lambda j: cy(j) + TRIM_SIDE[j] * TRIM_LANE
    lane = lambda j, x0, x1: m4(x0, lane_y(j) - 150, x1, lane_y(j) + 150)
    runs = []
    for j, r in enumerate(rows):
        for i, ch in enumerate(r):
            if ch == "D":
                dummy(i, j, 0, -TRIM_SIDE[j])                # the spare, tied on the side away from its lane
                continue
            site(i, j)
            m4(cx(i) - 165, min(cy(j) - 165, lane_y(j) - 150), cx(i) + 165, max(cy(j) + 165, lane_y(j) + 150))
            if runs and runs[-1][:2] == (ch, j) and runs[-1][3] == i - 1:
                runs[-1] = (ch, j, runs[-1][2], i)
            else:
                runs.append((ch, j, i, i))
    assert [(b, j) for b, j, i0, i1 in runs if j] == [(rows[j][0], j) for j in range(1, NR)], "rows 1 up: one bit a row"
    assert "".join(rows[j][0] for j in range(1, NR)) == "6655664", "the routing below follows this row order"
    assert all(TRIM_SIDE[j] == 1 and TRIM_SIDE[j + 1] == -1 for j in (1, 3, 5)), "row pairs face in one gap"

    # lanes of rows 1 up: bits 6 and 5 pair-joined at the left (one exit each), bit 6's pairs by the spine. The
    # spine keeps 1.2 um off bit 5's right column, room for the ramp's line between them (0.3 + 0.3 + 0.3)
    x_lj = cx(0) - P // 2                                    # the gap beside the ring's left column
    x_sh = cx(NC - 1) + 165 + 300 + 150                      # the ramp's line beside bit 5's right column
    x_sp = x_sh + 600                                        # bit 6's spine, 0.31 um from the ring's pads
    assert x_sp + 150 + 300 <= cx(NC) - 165, "m4.2 to the ring's right column"
    x_stack = PX0 - DROP + 365 - 165                         # left switches' drains: m3 pads 1.43 um off the
                                                             # ring's capm (Magic's capm.11 1.34, capm.2b_a 1.2 + 0.14)
    exits = {}
    for j in range(1, NR):
        b = rows[j][0]
        x0 = x_lj - 150 if j <= 4 else (PX0 - 600 if j == NR - 1 else cx(0) - 165)
        lane(j, x0, x_sp + 150 if b == "6" else cx(NC - 1) + 165)
    for j in (1, 3):
        yc = (lane_y(j) + lane_y(j + 1)) // 2
        m4(x_lj - 150, lane_y(j) - 150, x_lj + 150, lane_y(j + 1) + 150)
        m4(x_stack, yc - 150, x_lj, yc + 150)
        exits[rows[j][0]] = (x_stack, yc)
    y4 = cy(NR - 1) - TRIM_LANE                              # bit 4 leaves over the top row's gap, its switch
    m4(PX0 - 600, min(y4, lane_y(NR - 1)) - 150, PX0 - 300, max(y4, lane_y(NR - 1)) + 150)   # a row lower
    m4(x_stack, y4 - 150, PX0 - 300, y4 + 150)
    exits["4"] = (x_stack, y4)
    m4(x_sp - 150, lane_y(1) - 150, x_sp + 150, lane_y(6) + 150)    # bit 6's spine

    # the ramp's lines: in each gap between rows that holds no lane (pads of two bits face there), from a via3
    # at the ring's left column to the ramp's strap, or to the line beside bit 5 where the spine crosses the gap
    gap_y = lambda j: (cy(j) + cy(j + 1)) // 2               # between rows j and j + 1: 0.42 um off both capm
    shield_gaps = [j for j in range(NR - 1) if TRIM_SIDE[j] == -1 and TRIM_SIDE[j + 1] == 1]
    assert [j for j in shield_gaps if lane_y(1) < gap_y(j) < lane_y(6)] == [2, 4], "bit 5's rows between them"
    assert P // 2 - 165 - 150 - TRIM_SHIELD_SHIFT >= 300, "m4.2 to bit 5's pads"
    shift = {j: TRIM_SHIELD_SHIFT * (1 if rows[j + 1][0] == "5" else -1)       # towards bit 5's row
             for j in shield_gaps if "5" in rows[j][0] + rows[j + 1][0]}
    line_y = lambda j: gap_y(j) + shift.get(j, 0)
    for j in shield_gaps:
        crossed = lane_y(1) < gap_y(j) < lane_y(6)
        xv = x_lj if j in shift else cx(-1)                  # its via3 0.32 um off the capm in x
        m4(xv - 150, line_y(j) - 150, (x_sh + 150) if crossed else x_ramp, line_y(j) + 150)
        v3(xv, line_y(j), pad=True)
    m4(x_sh - 150, line_y(2) - 150, x_sh + 150, line_y(4) + 150)     # beside bit 5's right column
    # and between the bottom row's runs (the spare's too), down to a via3 in the ring's row
    gaps = sorted(TRIM_EXIT.values())
    assert all(b - a >= 5 for a, b in zip(gaps, gaps[1:])), "the bottom row's exits 9.2 um apart"
    bounds = [i for i in range(1, NC) if rows[0][i] != rows[0][i - 1] and i not in gaps]
    for i in bounds:
        xg = cx(i) - P // 2
        m4(xg - 150, cy(-1) - 150, xg + 150, gap_y(0))
        v3(xg, cy(-1), pad=True)

    for b, j, i0, i1 in runs:                                # the bottom row: each run down a gap of the ring
        if j:
            continue
        g = TRIM_EXIT[b]
        assert i0 <= g <= i1 + 1, f"bit {b} leaves beside its own run"
        beside = {("R" + rows[0] + "R")[g], ("R" + rows[0] + "R")[g + 1]}   # the sites left and right of the gap
        assert beside <= {b, "D", "R"}, f"bit {b}'s exit: no other bit beside it"
        assert g not in bounds, f"bit {b}'s exit clear of the ramp's lines"
        xe = cx(g) - P // 2
        lane(0, min(xe - 150, cx(i0) - 165), max(xe + 150, cx(i1) + 165))
        m4(xe - 150, y_stack, xe + 150, lane_y(0))
        yb = cy(-1) + P - TRIM_LANE - 600                    # the gap's free lane, under the run's
        x_end = min([cx(i) - P // 2 for i in bounds if cx(i) - P // 2 > xe] + [cx(NC) - P // 2]) - 150 - 300
        x_beg = max([cx(i) - P // 2 + 150 + 300 for i in bounds if cx(i) - P // 2 < xe] + [PX0 + 300])
        right = max(0, min(TRIM_BALANCE[b], x_end - xe - 150))
        left = TRIM_BALANCE[b] - right
        assert xe - 150 - left >= x_beg, f"bit {b}'s balance fits its run"
        m4(xe - 150 - left, yb - 150, xe + 150 + right, yb + 150)
        exits[b] = (xe, y_stack)
    assert sorted(exits) == list("0123456")

    # ---- bit switches (0.42/0.5) and pull-downs (0.42/4): pull | switch head, source, drain on the exit ----
    def pair(b, y0, pull=True):
        xe, ye = exits[b]
        via(c, xe, ye, "m1", "m4")
        sw = mos(c, "n", xe - SD - nm(0.5) - SD // 2, y0, 0.42, 0.5, head="left", bar="bottom")
        xp = xe - PULL_DX
        pd = mos(c, "n", xp, y0, 0.42, 4.0, head="left", bar="bottom") if pull else None
        hx, hy = sw.heads["left"]
        xd = xp + nm(4.0) + SD + SD // 2                     # the pull's drain strip, or where it would be
        box(c, "m1", xd - WIRE // 2, hy - WIRE // 2, hx + WIRE // 2, hy + WIRE // 2)   # TRIM: pull to gate
        return sw, pd, xd, hy

    y_npd = bottom // 2                                      # npd under the bottom row, m3 over the rail
    x_np = exits["6"][0] - PULL_DX - HEAD_OFF - LICON // 2   # npd's m3 line through the left pulls' heads
    x_t6 = x_np - 1100                                       # TRIM6, down from its pull-up (m3 pads are 0.73 wide)
    x_v = x_t6 - 900                                         # VSS column (p-tap)
    left = x_v - IMP_ENC
    def fence(xs, ys, yf):
        """A VSS line in m1 to m4 between two of the left switches and their exits, from the switch's source strip
        (extended up to it) to the plate's edge: their stacks and exits faced each other across 3.7 um (68 aF from
        bit 5 to bit 6). It runs in a gap between the ring's ties, nearer bit 6's or bit 4's exit than bit 5's
        (bits 6 and 4 take the VSS, bit 5 came out light); its m4 on over the ring's column to 0.3 um from the
        ramp's line at x_lj, its m3 capm.11's 1.34 um from the ring's capm."""
        box(c, "m1", xs - WIRE // 2, ys, xs + WIRE // 2, yf)
        via(c, xs, yf, "m1", "m2"), via(c, xs, yf, "m2", "m4")
        for metal, x1 in (("m1", PX0 - 300), ("m2", PX0 - 300), ("m3", PX0 - 910), ("m4", x_lj - 465)):
            wire(c, metal, xs, yf, x1, yf, 300)

    heads = []
    for b in "0123":                                         # sources onto the rail, TRIM3..0 down in m2
        sw, pd, xd, hy = pair(b, y_d)
        for d in (sw, pd):
            box(c, "m1", d.sd[0] - WIRE // 2, bottom - 100, d.sd[0] + WIRE // 2, d.y1)
        box(c, "m1", xd - WIRE // 2, hy, xd + WIRE // 2, pd.y1)
        hx = sw.heads["left"][0]
        via(c, hx, hy, "m1", "m2")
        box(c, "m2", hx - WIRE // 2, 0, hx + WIRE // 2, hy)
        label(c, "m2", f"TRIM{b}", hx, 150)
        px, py = pd.heads["left"]
        via(c, px, py, "m1", "m2"), via(c, px, y_npd, "m2", "m3")     # m3 pads clear of the bk stacks
        box(c, "m2", px - WIRE // 2, y_npd, px + WIRE // 2, py)
        heads.append(px)
    box(c, "m3", x_np - 150, y_npd - 150, max(heads) + 150, y_npd + 150)
    for b in "654":                                          # sources to the VSS column in m2, TRIM out left in m2
        xe, ye = exits[b]
        sw, pd, xd, hy = pair(b, ye - 210, pull=(b != "6"))
        box(c, "m1", xd - WIRE // 2, hy, xd + WIRE // 2, ye + 730)
        via(c, xd, ye + 600, "m1", "m2")
        box(c, "m2", left, ye + 600 - WIRE // 2, xd, ye + 600 + WIRE // 2)
        label(c, "m2", f"TRIM{b}", left + 100, ye + 600)
        for x in [sw.sd[0], x_v + TAP // 2] + ([pd.sd[0]] if pd else []):
            via(c, x, ye, "m1", "m2")
        box(c, "m2", x_v + TAP // 2, ye - WIRE // 2, sw.sd[0], ye + WIRE // 2)
        if pd:
            assert pd.heads["left"][0] == x_np
            via(c, x_np, pd.heads["left"][1], "m1", "m3")
        else:
            via(c, x_t6, ye + 600, "m2", "m3")
            y_t6 = ye + 600
        if b != "4":                                         # a VSS fence over this switch, below the next one's
            fence(sw.sd[0], ye, cy(2) + 465 + 150 if b == "6" else cy(NR - 2) - 465 - 150)

    # ---- top left: XMPU6 over XMPDR (0.42/4, gates ICMP, heads right) in the rail's n-well, XMNDR under them ----
    xp = exits["6"][0] - PULL_DX
    pu = mos(c, "p", xp, rail_y0 - 800, 0.42, 4.0, head="right", bar="bottom")     # XMPU6: TRIM6 | VDD
    pr = mos(c, "p", xp, rail_y0 - 2050, 0.42, 4.0, head="right", bar="bottom")    # XMPDR: npd | VDD
    nr = mos(c, "n", xp, rail_y0 - 3300, 0.42, 4.0, head="left", bar="bottom")     # XMNDR: npd | VSS, diode
    box(c, "nwell", xp - NW_DIFF - 20, pr.y0 - NW_DIFF - 20, xp + nm(4.0) + 2 * SD + NW_DIFF + 20, rail_y0)
    box(c, "m1", pr.sd[1] - WIRE // 2, pr.y0, pr.sd[1] + WIRE // 2, rail_y0 + TAP)  # VDD up to the rail
    hx, hy = nr.heads["left"]
    assert hx == x_np
    box(c, "m1", hx - WIRE // 2, hy - WIRE // 2, nr.sd[0] + WIRE // 2, hy + WIRE // 2)
    box(c, "m1", nr.sd[0] - WIRE // 2, hy - WIRE // 2, nr.sd[0] + WIRE // 2, pr.y1)  # npd: diode, up to XMPDR
    via(c, x_np, hy, "m1", "m3")
    box(c, "m3", x_np - 150, y_npd, x_np + 150, hy)         # npd down to the pulls
    ys = nr.y0 + 210                                         # XMNDR's source to the VSS column
    via(c, nr.sd[1], ys, "m1", "m2"), via(c, x_v + TAP // 2, ys, "m1", "m2")
    box(c, "m2", x_v + TAP // 2, ys - WIRE // 2, nr.sd[1], ys + WIRE // 2)
    tap(c, "p", x_v, bottom + 300, x_v + TAP, ys - 300)
    box(c, "m1", x_v, 0, x_v + TAP, ys + 200)
    yt = pu.y0 + 210                                         # TRIM6: XMPU6's drain, left, down to its line
    via(c, pu.sd[0], yt, "m1", "m2"), via(c, x_t6, yt, "m2", "m3")
    box(c, "m2", x_t6, yt - WIRE // 2, pu.sd[0], yt + WIRE // 2)
    box(c, "m3", x_t6 - 150, y_t6, x_t6 + 150, yt)
    ix = pu.heads["right"][0]
    assert ix == pr.heads["right"][0] and ix + 165 + 1200 <= PX0, "the ICMP stacks 1.2 um off the plate"
    via(c, ix, pu.heads["right"][1], "m1", "m3"), via(c, ix, pr.heads["right"][1], "m1", "m3")
    y_icmp = rail_y0 + 560                                  # ICMP in m2 over the VDD rail, 2.7 um off the plate
    box(c, "m3", ix - 150, pr.heads["right"][1], ix + 150, y_icmp)
    via(c, ix, y_icmp, "m2", "m3")
    return dict(x_ramp=x_ramp, left=left, x_v=x_v, x_pf=xp, icmp=(ix, y_icmp))


# ---- gietally_oneshot ---------------------------------------------------------------------------------------
def draw_oneshot(layout):
    """The one-shot. At the far left the trim array, its switches and pulls (draw_trim), its plate (the ramp)
    strapped to C_OS's top plate at C_OS's left edge. C_OS next, full height, its top plate's tab landing on the
    ramp node. Right of it, in
    one n-well under two VDD rails, a band of bias rows: the I_CMP block (diode XMCD1-2 and tail XMT1-4, 4/4
    fingers, T T C over C T T) and the I_OS mirror (diode XMOD1-8 and ramp copy XMPR1-8, 5/8 fingers) as a
    cross-coupled quad, each row one diffusion dummy | four A | head | four B | dummy, the second row B | A, the
    head under the shared middle strip. Under the band a strip like the test mux's: NMOS row over the VSS rail, a channel of
    m2 tracks, PMOS row under the middle VDD rail. Left to right: the ramp switches beside C_OS, the lvt input
    pair (B A | A B on one axis, the ramp's head shared in the middle), cascodes and mirror load, the gain stage,
    then the logic (comparator buffer, latch, ramp control, off-timer with C_OFF over it, set gate, TRIG buffer,
    PULSE_INT chain) and the PULSE driver at the far end. Bias lanes: I_OS and the ramp copy's drain (rs) in m2
    above the top rail, I_CMP in m3 in the band's middle; no wire but a device's own crosses a mirror gate."""
    c = layout.create_cell("gietally_oneshot")
    # C_BASE, C_OS's fixed part: one pair of numbers (um), as XCOS in the schematic; the trim array adds code x one
    # unit. Its right and lower edges stay in place, so a smaller C_BASE shrinks towards the ramp's tab.
    COS_W = COS_L = 16.9
    COFF_W = COFF_L = 7.165   # C_OFF, the off-timer's, as XCOFF in the schematic (about 105 fF)
    G = 350                   # between device footprints (poly.2, m1.2, difftap.3 with margin)

    # ---- heights (nm) ----
    tap_y0, tap_y1 = 0, TAP                     # ptap and VSS rail
    NT = tap_y1 + 300 + 1680                    # top of the NMOS diffusions (widest finger 1.68)
    T = [NT + 850 + 500 * k for k in range(6)]  # channel tracks, m2
    CTL, COFFT, VCMT, RAMPT = T[:4]             # the comparator's inputs a track away from ctl
    QT, QBT, SBT = T[3:]                        # the latch's, right of the comparator
    PB = NT + 4200                              # bottom of the PMOS diffusions
    PT = PB + 4000                              # widest PMOS finger 4.0
    mr_y0, mr_y1 = PT + 300, PT + 300 + TAP     # middle VDD rail (ntap)
    U2 = mr_y1 + 300                            # band, lower row (mirror W = 5, gate bar on top)
    U1 = U2 + 5000 + 1600                       # band, upper row (gate bar below): the heads face each other; the
                                                # gap keeps rs's m2 at MB 0.18 from I_OS's via at the upper head
    tr_y0, tr_y1 = U1 + 5000 + 300, U1 + 5000 + 300 + TAP   # top VDD rail
    MB = (U2 + 5000 + U1) // 2                  # middle of the band: the I_CMP lane (m3), the rs crossing (m2)
    LANE_IOS, LANE_RS = (tr_y0 + tr_y1) // 2, tr_y1 + 295    # m2 lanes over and above the top rail
    Y_MID = NT + 2100                           # m1 links between neighbouring columns
    Y_JOG = NT + 800                            # m1 jogs of outputs whose N and P strips differ in x
    TAILY = PT - 300                            # m3 join of the pair's tail strips

    def n(x, w, l, nf=1, **k):                  # NMOS row, top-aligned at NT
        return mos(c, "n", x, NT - nm(w), w, l, nf, **k)

    def p(x, w, l, nf=1, **k):                  # PMOS row, bottom-aligned at PB, gate bar below
        return mos(c, "p", x, PB, w, l, nf, bar="bottom", **k)

    def vl(layer, x, y0, y1, w=WIRE):           # vertical wire, ends exactly at y0 and y1
        box(c, layer, x - w // 2, min(y0, y1), x + w // 2, max(y0, y1))

    def hl(layer, y, x0, x1, w=WIRE):           # horizontal wire, ends covering verticals of width w
        box(c, layer, min(x0, x1) - w // 2, y - w // 2, max(x0, x1) + w // 2, y + w // 2)

    def v1(x, y):
        via(c, x, y, "m1", "m2")

    def vss(d, j):
        vl("m1", d.sd[j], tap_y0, d.y1)

    def vdd(d, j):                              # strip row's PMOS up to the middle rail
        vl("m1", d.sd[j], d.y0, mr_y1)

    def gate(dn, dp, side):                     # N head to P head, one x
        assert dn.heads[side][0] == dp.heads[side][0]
        vl("m1", dn.heads[side][0], dn.heads[side][1], dp.heads[side][1])

    def out(dn, dp, jn, jp):                    # N strip to P strip, straight or by a jog at Y_JOG
        if dn.sd[jn] == dp.sd[jp]:
            vl("m1", dn.sd[jn], dn.y0, dp.y1)
        else:
            vl("m1", dn.sd[jn], dn.y0, Y_JOG + WIRE // 2)
            hl("m1", Y_JOG, dn.sd[jn], dp.sd[jp])
            vl("m1", dp.sd[jp], Y_JOG - WIRE // 2, dp.y1)
        return dp.sd[jp]

    def link(x0, x1):                           # output line to the next column's gate line
        hl("m1", Y_MID, x0, x1)

    def inv(x, wn, wp, ln=0.15, lp=0.15, nf=1, head="left"):
        dn, dp = n(x, wn, ln, nf, head=head), p(x, wp, lp, nf, head=head)
        for j in range(0, nf + 1, 2):
            vss(dn, j), vdd(dp, j)
        outs = [out(dn, dp, j, j) for j in range(1, nf + 1, 2)]
        if nf > 1:
            link(outs[0], outs[-1])
        gate(dn, dp, head)
        return dn, dp, outs[0]

    def plate_to_vss(bot):                     # a MIM's bottom plate, its full width, down onto the VSS rail: no m3
        box(c, "m3", bot[0], tap_y0, bot[2], bot[1])   # edge of its own within capm.11's 1.34 um of the capm
        for k in range((bot[2] - bot[0] - 1000) // 1500 + 1):
            via(c, bot[0] + 500 + k * 1500, (tap_y0 + tap_y1) // 2, "m1", "m3")

    def after(*devs, head=True):                # x of the next column
        return max(d.x1 for d in devs) + G + (HEAD_OFF + LICON + POLY_LICON if head else 0)

    # ---- C_OS: right edge XC1, bottom edge YC0 ----
    XC1, YC0 = 20150, 1125
    cos_top, cos_bot = mim_cap_strap(c, XC1 - nm(COS_W), YC0, COS_W, COS_L, "right", RAMPT, 4)  # strap at the tab
    plate_to_vss(cos_bot)
    trim = draw_trim(c, XC1 - 19000, tap_y1, tr_y0)              # the array's plate 2.1 um off C_BASE at 16.9

    # ---- ramp switches: XMPS over XMNS (ramp strips in line), XMND sharing XMNS's head, XMPC (lvt) over XMND ----
    xr = 21800                     # the ramp strip's m3 island keeps capm.11's 1.34 um from C_OS
    mns = n(xr, 1.0, 0.15, head="right")                       # XMNS reset switch: ramp | VSS
    mnd = n(xr + 730 + 570, 0.42, 0.15, head="left")           # XMND idle dump: VSS | rc
    mps = p(xr, 0.42, 0.15, head="right")                      # XMPS starving switch: ramp | rc
    mpc = p(mnd.sd[1] - SD // 2, 1.0, 0.5, vt="lvt", head="right")   # XMPC cascode: rc | rs, gate IOS
    assert mns.heads["right"] == mnd.heads["left"] and mps.heads["right"][0] == mns.heads["right"][0]
    vl("m1", mns.sd[0], mns.y0, mps.y1)                        # ramp
    vss(mns, 1), vss(mnd, 0)
    gate(mns, mps, "right")                                     # ctl
    vl("m1", mnd.sd[1], mnd.y0, mpc.y1)                        # rc, XMND to XMPC
    vl("m1", mps.sd[1], mps.y0, PB + 850)                      # rc, XMPS over its own diffusion to XMPC
    hl("m1", PB + 720, mps.sd[1], mpc.sd[0])
    ramp_x = mns.sd[0]
    stack = via(c, ramp_x, RAMPT, "m1", "m4")                  # C_OS's top plate lands on the ramp strip
    hl("m4", RAMPT, cos_top[0], stack[2], 300)
    # the trim array's plate joins C_OS's top plate at its left edge, a strap like the tab's: an m4 line over
    # C_OS would add 3 fF of ramp to VSS (its bottom plate)
    xl, e = XC1 - nm(COS_W), 2 * CAPM_VIA3 + VIA3
    half = (4 * VIA3 + 3 * VIA3_SP) // 2 + CAPM_VIA3
    cut_array(c, "via3", xl, RAMPT - half, xl + e, RAMPT + half, VIA3, VIA3_SP, CAPM_VIA3)
    d = CAPM_VIA3 - M4_VIA3
    box(c, "m4", xl + d, RAMPT - half + d, xl + e - d, RAMPT + half - d)
    hl("m4", RAMPT, trim["x_ramp"], xl + d, 300)
    v1(mns.heads["right"][0], CTL)

    # ---- input pair, lvt: B A | A B, the ramp's head shared in the middle, VCM's at the ends ----
    xa = xr + 4000
    pa = p(xa, 2.0, 2.0, 2, vt="lvt", head="split")            # x2 | B | tail | A | x1
    pb = p(pa.sd[-1] + SD // 2 + 2 * HEAD_OFF + LICON, 2.0, 2.0, 2, vt="lvt", head="split")  # x1 | A | tail | B | x2
    assert pa.heads["right"] == pb.heads["left"]
    rx = pa.heads["right"][0]
    vl("m1", rx, RAMPT, pa.heads["right"][1]), v1(rx, RAMPT)
    hl("m2", RAMPT, ramp_x, rx)                                 # ramp: switches to the pair
    for hx, hy in (pa.heads["left"], pb.heads["right"]):        # VCM
        vl("m1", hx, VCMT, hy), v1(hx, VCMT)
    hl("m2", VCMT, pa.heads["left"][0], pb.heads["right"][0])
    y_x1, y_x2 = PB + 2400, PB + 3400
    vl("m1", pa.sd[2], pa.y1, y_x1 + WIRE // 2), vl("m1", pb.sd[0], pb.y1, y_x1 + WIRE // 2)
    hl("m1", y_x1, pa.sd[2], pb.sd[0])                          # x1 bridge over the ramp's head
    for x in (pa.sd[0], pb.sd[2]):                              # x2
        vl("m1", x, pa.y1, y_x2), v1(x, y_x2)
    for x in (pa.sd[1], pb.sd[1]):                              # tail, up in m3
        via(c, x, PB + 1000, "m1", "m3")
        vl("m3", x, PB + 1000, TAILY + 150, 300)

    # ---- cascodes (gates on VSS), mirror load (gate bar below, head shared), gain stage, its load ----
    xn1 = xa + 10000
    mn1 = mos(c, "n", xn1, NT - 1000, 1.0, 2.0, 1, head="right", bar="bottom")      # XMN1: VSS | d1
    mn2 = mos(c, "n", xn1 + 2580 + 570, NT - 1000, 0.9, 2.0, 1, head="left", bar="bottom")  # XMN2: VSS | d2
    assert mn1.heads["right"] == mn2.heads["left"]
    mcs = n(mn2.x1 + 2 * HEAD_OFF + LICON, 1.0, 0.5, vt="lvt", head="left")    # XMCS: VSS | co, gate d2
    # the cascodes and the gain stage's load sit low, just above ctl's track (the only one under them), in a step
    # of the n-well: d1, d2 and co cross half the channel
    PBC = NT + 1400
    pc = lambda x, w, l, **k: mos(c, "p", x, PBC, w, l, 1, bar="bottom", **k)
    mc1 = pc(mn1.sd[1] - 785, 0.42, 0.35, vt="lvt", head="left")   # XMC1: x1 | d1, its d1 over XMN1's
    mc2 = pc(mn2.sd[1] - 785, 0.42, 0.35, vt="lvt", head="left")   # XMC2: x2 | d2, its d2 over XMN2's
    mcl = pc(mcs.sd[1] - SD // 2, 1.0, 4.0, head="left")            # XMCL: co | VDD, gate ICMP
    box(c, "nwell", mc1.x0 - 400, PBC - 600, mcl.x1 + NW_DIFF + 20, PB)
    assert mc1.sd[1] == mn1.sd[1] and mc2.sd[1] == mn2.sd[1] and mcl.sd[0] == mcs.sd[1]
    vl("m1", mn1.sd[1], mn1.heads["right"][1] - WIRE // 2, mc1.y1)   # d1
    hl("m1", mn1.heads["right"][1], mn1.sd[1], mn1.heads["right"][0])  # XMN1's drain to the shared gate head
    vl("m1", mn2.sd[1], mn2.y0, mc2.y1)                             # d2
    hl("m1", mcs.heads["left"][1], mn2.sd[1], mcs.heads["left"][0])   # d2 to the gain stage's gate
    vss(mn1, 0), vss(mn2, 0), vss(mcs, 0)
    for d in (mc1, mc2):                                             # cascode gates straight down to VSS
        vl("m1", d.heads["left"][0], tap_y0, d.heads["left"][1])
    vl("m1", mcs.sd[1], mcs.y0, mcl.y1)                              # co
    vdd(mcl, 1)
    v1(mc1.sd[0], PBC + 210), vl("m2", mc1.sd[0], PBC + 210, y_x1), hl("m2", y_x1, rx, mc1.sd[0])    # x1
    v1(rx, y_x1)
    v1(mc2.sd[0], PBC + 210), vl("m2", mc2.sd[0], PBC + 210, y_x2), hl("m2", y_x2, pa.sd[0], mc2.sd[0])  # x2

    # ---- logic ----
    x = after(mcl, mcs)
    cb1n, cb1p = n(x, 0.42, 0.5, head="left"), p(x, 0.84, 0.15, head="left")   # co -> cmp
    vss(cb1n, 0), vdd(cb1p, 0), gate(cb1n, cb1p, "left")
    cmp_x = out(cb1n, cb1p, 1, 1)
    hl("m1", NT + 560, mcl.sd[0], cb1n.heads["left"][0])                    # co, below ctl's track
    cb2n, cb2p, rb_x = inv(after(cb1n, cb1p), 0.42, 0.84)                     # cmp -> rb
    link(cmp_x, cb2n.heads["left"][0])
    x = after(cb2n, cb2p)                                                  # latch, qb side: qb | rb | nLB | q | VSS
    lbn, lbp = n(x, 0.84, 0.15, 2, head="split"), p(x, 0.84, 0.15, 2, head="split")
    vss(lbn, 2), vdd(lbp, 0), vdd(lbp, 2), gate(lbn, lbp, "left"), gate(lbn, lbp, "right")
    qb_x = out(lbn, lbp, 0, 1)
    link(rb_x, lbn.heads["left"][0])
    x = after(lbn, lbp)                                                         # latch, q side: VSS | qb | nLQ | sb | q
    lqn, lqp = n(x, 0.84, 0.15, 2, head="split"), p(x, 0.84, 0.15, 2, head="split")
    vss(lqn, 0), vdd(lqp, 0), vdd(lqp, 2), gate(lqn, lqp, "left"), gate(lqn, lqp, "right")
    q_x = out(lqn, lqp, 2, 1)
    ctn, ctp, ctl_x = inv(after(lqn, lqp), 0.84, 1.68)                         # q -> ctl
    qdn, qdp, qd_x = inv(after(ctn, ctp), 0.42, 0.84)                          # ctl -> qd
    link(ctl_x, qdn.heads["left"][0])
    v1(ctl_x, CTL), hl("m2", CTL, mns.heads["right"][0], ctl_x)                # ctl back to the ramp switches

    # off-timer: XMPF (4/4, I_CMP / 2), then XMPFS over XMNFS (coff strips in line) on XMPF's rf strip, then the
    # trip inverter: coff is the output line of one column and the gate line of the next, C_OFF's tab lands on it
    xpf = after(qdn, qdp)
    mpf = p(xpf, 4.0, 4.0, head="left")                                        # VDD | rf, gate ICMP
    x = mpf.sd[1] + SD // 2 + 700                                              # XMPFS's head 0.33 from XMPF
    fsn, fsp = n(x, 0.42, 0.15, head="left"), p(x, 0.42, 0.15, head="left")   # VSS | coff, rf | coff
    vss(fsn, 0), vdd(mpf, 0), gate(fsn, fsp, "left")
    coff_x = out(fsn, fsp, 1, 1)
    link(qd_x, fsn.heads["left"][0])
    hl("m1", PB + 210, mpf.sd[1], fsp.sd[0])                                   # rf, a short strap
    coff_stack = via(c, coff_x, COFFT, "m1", "m4")
    rd1n, rd1p = n(after(fsn, fsp), 0.42, 1.0, head="left"), p(after(fsn, fsp), 0.42, 14.0, head="left")  # coff -> rdyb
    vss(rd1n, 0), vdd(rd1p, 0), gate(rd1n, rd1p, "left")
    rdyb_x = out(rd1n, rd1p, 1, 1)
    link(coff_x, rd1n.heads["left"][0])
    # C_OFF over the trip inverter's long pfet: bottom plate to VSS, its strap at coff's tab
    coff_x0 = coff_stack[2] + 1340 + 400
    coff_top, coff_bot = mim_cap_strap(c, coff_x0, 1700, COFF_W, COFF_L, "left", COFFT, 4)
    plate_to_vss(coff_bot)
    hl("m4", COFFT, coff_stack[0], coff_top[2], 300)
    rd2n, rd2p, rdy_x = inv(after(rd1n, rd1p), 0.42, 0.84)                    # rdyb -> rdy
    link(rdyb_x, rd2n.heads["left"][0])
    x = after(rd2n, rd2p)                                                      # set: VSS | rdy | nSN | tn | sb
    snn, snp = n(x, 0.84, 0.15, 2, head="split"), p(x, 0.84, 0.15, 2, head="split")
    vss(snn, 0), vdd(snp, 0), vdd(snp, 2), gate(snn, snp, "left"), gate(snn, snp, "right")
    sb_x = out(snn, snp, 2, 1)
    link(rdy_x, snn.heads["left"][0])
    tin, tip, tn_x = inv(after(snn, snp, head=False), 0.42, 0.84, head="right")   # TRIG -> tn, head to the right
    link(tn_x, snn.heads["right"][0])
    pi1n, pi1p, pib_x = inv(after(tin, tip), 0.42, 0.84)                       # q -> pib
    pi2n, pi2p, pint_x = inv(after(pi1n, pi1p), 0.84, 1.68)                    # pib -> PULSE_INT
    link(pib_x, pi2n.heads["left"][0])
    po1n, po1p, po1_x = inv(after(pi2n, pi2p) + 1000, 0.42, 0.84)              # qb -> po1
    po2n, po2p, po2_x = inv(after(po1n, po1p), 1.68, 3.36)                     # po1 -> po2
    link(po1_x, po2n.heads["left"][0])
    po3n, po3p, pulse_x = inv(after(po2n, po2p), 1.68, 3.36, nf=4)             # po2 -> PULSE, 4 fingers
    link(po2_x, po3n.heads["left"][0])

    # tracks: q, qb, sb
    for hx in (lbn.heads["right"][0], ctn.heads["left"][0], pi1n.heads["left"][0]):
        v1(hx, QT)
    v1(q_x, QT)
    hl("m2", QT, lbn.heads["right"][0], pi1n.heads["left"][0])
    for hx in (qb_x, lqn.heads["left"][0], po1n.heads["left"][0]):
        v1(hx, QBT)
    hl("m2", QBT, qb_x, po1n.heads["left"][0])
    v1(lqn.heads["right"][0], SBT), v1(sb_x, SBT)
    hl("m2", SBT, lqn.heads["right"][0], sb_x)
    strip_x1 = max(po3n.x1, po3p.x1)

    # ---- band: the I_CMP block, 3 fingers of 4/4 a row; T T C over C T T (diode XMCD1-2 C, tail XMT1-4 T) ----
    xi = xr + 3800
    it = mos(c, "p", xi, U1, 4.0, 4.0, 3, head="left", bar="bottom")    # VDD | T | tail | T | VDD | C | icmp
    ib = mos(c, "p", xi, U2, 4.0, 4.0, 3, head="left", bar="top")       # icmp | C | VDD | T | tail | T | VDD
    vl("m1", it.heads["left"][0], ib.heads["left"][1], it.heads["left"][1])     # ICMP gates
    vl("m1", ib.sd[0], ib.y1, ib.heads["left"][1] + WIRE // 2)
    hl("m1", ib.heads["left"][1], ib.heads["left"][0], ib.sd[0])              # diode: drain to gate
    for j in (0, 2):
        vl("m1", it.sd[j], it.y0, tr_y1)
    for j in (1, 3):
        vl("m1", ib.sd[j], mr_y0, ib.y1)
    vl("m1", it.sd[1], MB - WIRE // 2, it.y0), vl("m1", ib.sd[2], ib.y1, MB + WIRE // 2)
    hl("m1", MB, it.sd[1], ib.sd[2])                                          # tail, the two rows
    via(c, ib.sd[2], U2 + 1000, "m1", "m3")                                    # tail, down to the pair in m3
    vl("m3", ib.sd[2], TAILY - 150, U2 + 1000, 300)
    hl("m3", TAILY, pa.sd[1], ib.sd[2], 300)

    # ---- band: the I_OS mirror, XMOD (A) and XMPR (B), eight 5/8 fingers each, a 5/8 dummy at each row's end ----
    # One diffusion a row, dummy | four A | four B | dummy, the second row B | A: every finger has a gate on both
    # sides, source and drain alternate (VDD | drain | VDD ...), and the A-B boundary is a shared VDD strip, under
    # which the row's one I_OS head sits in the bar (A and B share their gate); the rows are mirror images about
    # the head, so A and B see the same four positions and share one centroid.
    MP = nm(8.0) + SD                                               # finger pitch
    def mrow(x, y, bar):
        d0 = mos(c, "p", x, y, 5.0, 8.0, 1, head="left", bar=bar)              # dummy: VDD | VDD, gate VDD
        m = mos(c, "p", x + MP, y, 5.0, 8.0, 8, head="middle", bar=bar)        # VDD | first | d | first | VDD ...
        d1 = mos(c, "p", x + 9 * MP, y, 5.0, 8.0, 1, head="right", bar=bar)   # dummy
        assert d0.sd[1] == m.sd[0] and m.sd[8] == d1.sd[0]
        return d0, m, d1
    xm = it.x1 + 1000 + HEAD_OFF + LICON + POLY_LICON
    u1 = mrow(xm, U1, "bottom")      # dummy | XMOD x4 | head | XMPR x4 | dummy
    u2 = mrow(xm, U2, "top")         # dummy | XMPR x4 | head | XMOD x4 | dummy
    vdd_strips = lambda r: [r[0].sd[0]] + r[1].sd[0::2] + [r[2].sd[1]]
    for x in vdd_strips(u1):
        vl("m1", x, U1, tr_y1)
    for x in vdd_strips(u2):
        vl("m1", x, mr_y0, U2 + 5000)
    for side, a, b, sa, sb in (("left", u1[0], u2[0], 0, 0), ("right", u1[2], u2[2], 1, 1)):   # dummies to VDD
        vl("m1", a.heads[side][0], b.heads[side][1], a.heads[side][1])
        vl("m1", a.sd[sa], a.heads[side][1] - WIRE // 2, a.y0), hl("m1", a.heads[side][1], a.heads[side][0], a.sd[sa])
        vl("m1", b.sd[sb], b.y1, b.heads[side][1] + WIRE // 2), hl("m1", b.heads[side][1], b.heads[side][0], b.sd[sb])
    xg, u1_hy = u1[1].heads["middle"]
    u2_hy = u2[1].heads["middle"][1]
    # I_OS: the two heads joined in m1 between the rows; XMOD's drains by short m1 jumpers along the bar (upper row
    # left of the head, lower row right of it), under the VDD strips' ends; out in m2 up the middle VDD strip
    vl("m1", xg, u2_hy, u1_hy)
    xa_u, xa_l = u1[1].sd[1:4:2], u2[1].sd[5:8:2]                   # XMOD drains, upper and lower row
    for x in xa_u:
        vl("m1", x, u1_hy - WIRE // 2, U1)
    hl("m1", u1_hy, xa_u[0], xg)
    for x in xa_l:
        vl("m1", x, U2 + 5000, u2_hy + WIRE // 2)
    hl("m1", u2_hy, xg, xa_l[-1])
    v1(xg, u1_hy), vl("m2", xg, u1_hy, LANE_IOS)
    # rs: XMPR's drains, the lower row's up and the upper row's down in m2 to one m2 run between the rows (it
    # crosses I_OS's m1 link and nothing else), then up the upper row's first XMPR drain to its lane
    xb_u, xb_l = u1[1].sd[5:8:2], u2[1].sd[1:4:2]
    for x in xb_l:
        v1(x, U2 + 4700), vl("m2", x, U2 + 4700, MB)
    for x in xb_u:
        v1(x, U1 + 300), vl("m2", x, MB, U1 + 300)
    hl("m2", MB, xb_l[0], xb_u[-1])
    vl("m2", xb_u[0], MB, LANE_RS)
    # lanes to the ramp's cascode: I_OS to its gate, rs to its source
    hl("m2", LANE_IOS, mpc.heads["right"][0], xg)
    vl("m2", mpc.heads["right"][0], mpc.heads["right"][1], LANE_IOS), v1(*mpc.heads["right"])
    hl("m2", LANE_RS, mpc.sd[1], xb_u[0])
    vl("m2", mpc.sd[1], PB + 500, LANE_RS), v1(mpc.sd[1], PB + 500)
    band_x1 = max(u1[2].x1, u2[2].x1)
    # I_CMP lane, m3 in the band's middle: both diode strips, down to XMCL's gate and to XMPF's (that one over
    # the mirror's lower dummy, then above the strip's PMOS row); no lane wire crosses a matched gate
    via(c, ib.sd[0], U2 + 2000, "m1", "m3"), vl("m3", ib.sd[0], U2 + 2000, MB, 300)
    via(c, it.sd[3], U1 + 2000, "m1", "m3"), vl("m3", it.sd[3], MB, U1 + 2000, 300)
    x_drop = u2[0].sd[1] - 800
    hl("m3", MB, ib.sd[0], x_drop, 300)
    # and on to the trim pull-ups: up the band's empty left end, then in m2 over the top rail, 2.7 um off the plate
    ix, iy = trim["icmp"]
    x_up = xr
    hl("m3", MB, x_up, ib.sd[0], 300), vl("m3", x_up, MB, iy, 300), via(c, x_up, iy, "m2", "m3")
    hl("m2", iy, ix, x_up)
    assert u2[0].x0 < mcl.heads["left"][0] < x_drop
    hx, hy = mcl.heads["left"]                                  # XMCL's head sits on ctl's track: lift the stack
    vl("m1", hx, hy, PBC + 660), vl("m3", hx, PBC + 500, MB, 300)
    via(c, hx, PBC + 500, "m1", "m3")
    yf = PB + 3600
    vl("m3", x_drop, yf, MB, 300), hl("m3", yf, x_drop, mpf.heads["left"][0], 300)
    vl("m3", mpf.heads["left"][0], mpf.heads["left"][1], yf, 300)
    via(c, mpf.heads["left"][0], mpf.heads["left"][1], "m1", "m3")

    # ---- rails, wells ----
    x1 = max(band_x1, strip_x1) + 500
    tap(c, "p", trim["x_v"], tap_y0, x1, tap_y1)
    nw0 = xr - 400
    tap(c, "n", nw0, mr_y0, x1, mr_y1)
    tap(c, "n", trim["x_pf"], tr_y0, x1, tr_y1)                  # the top rail on to the trim pull-ups
    box(c, "nwell", trim["x_pf"] - NW_DIFF - 20, tr_y0 - 300, nw0, tr_y1 + NW_DIFF + 20)   # nwell.1 over the rail
    box(c, "nwell", nw0 - NW_DIFF - 20, PB - 600, x1 + NW_DIFF + 20, tr_y1 + NW_DIFF + 20)

    # ---- ports, each on its metal ----
    label(c, "m1", "VSS", x1 // 2, (tap_y0 + tap_y1) // 2)
    label(c, "m1", "VDD", x1 // 2, (tr_y0 + tr_y1) // 2)
    label(c, "m1", "TRIG", tin.heads["right"][0], Y_MID)
    label(c, "m2", "VCM", (pa.heads["left"][0] + pb.heads["right"][0]) // 2, VCMT)
    label(c, "m2", "IOS", (mpc.heads["right"][0] + xg) // 2, LANE_IOS)
    label(c, "m1", "ICMP", it.heads["left"][0], MB)
    label(c, "m1", "PULSE_INT", pint_x, Y_MID)
    label(c, "m1", "PULSE", (po3n.sd[1] + po3n.sd[3]) // 2, Y_MID)

    finish(c)
    c.transform(db.Trans(-trim["left"], 0))                       # the cell's left edge to x = 0
    return c


# ---- gietally_detector --------------------------------------------------------------------------------------
def draw_detector(layout):
    """The detector. Node A, where every fF costs about 12 ns at slow, is one straight li line at XA (no mcon, no
    m1) through the three drains that make it: MN1 (NMOS row, over the VSS rail), MP1 (first PMOS row) and MP3A
    (hvt, second PMOS row), each row's long device reaching left from A, and MN2/MP2's shared gate head, li only,
    beside it. The NMOS row and the first PMOS row share one gate-bar line, so that IN (MN1 and MP1 side by side)
    and each gate pair of a column is one poly bar. Above, the long lvt feedback pair MP3B and MP3C side by side
    over MN1, the stack's P3A and P3B joined by short m1 risers at the rows' ends; MP3B's row is 1.12 um above
    MP3A's (lvtn to hvtp), and one poly fill joins MP3A's gate bar and MP3B's. Right of
    A, in columns: MN2/MP2 (A to B), MN4/MP4 (B to C), MN5/MP5 (C to OUT). B rises from MN2/MP2's drains, with
    MP2's VDD line between it and A, to a poly contact on the feedback bar, which passes over A's end in poly.
    The VDD rail (ntap) runs on top, the VSS rail (ptap) at the bottom."""
    c = layout.create_cell("gietally_detector")

    def vl(layer, x, y0, y1, w=WIRE):           # vertical wire, ends exactly at y0 and y1
        box(c, layer, x - w // 2, min(y0, y1), x + w // 2, max(y0, y1))

    def hl(layer, y, x0, x1, w=WIRE):           # horizontal wire, ends covering verticals of width w
        box(c, layer, min(x0, x1) - w // 2, y - w // 2, max(x0, x1) + w // 2, y + w // 2)

    PAD = LICON + 2 * HEAD_M1                   # a head's m1 pad height (0.33)

    # ---- heights (nm) ----
    tap_y0, tap_y1 = 0, TAP                     # ptap and VSS rail
    NY = tap_y1 + 300                           # NMOS row (all 0.42 wide), gate bars on top
    NT = NY + 420
    PB = NT + 650                               # first PMOS row, gate bars below: NT + 0.19..0.46 is also
    YB = NT + BAR_GAP + BAR // 2                # PB - 0.46..0.19, one bar line for both rows
    R3 = PB + 420 + 750                         # MP3A: its hvt gate 0.74 from MP1's lvt gate (Magic's lvtn.9)
    R4 = R3 + 420 + 1120                        # MP3B (lvt), gate bar below: its lvtn 0.76 from MP3A's hvtp (lvtn.9)
    BAR34 = R3 + 420 + BAR_GAP + BAR // 2       # MP3A's gate bar (on top), B's contact
    R5 = R4 + 420 + 800                         # MP3C, gate bar below, 0.21 from MP3B's end caps (poly.2)
    BAR45 = R5 - BAR_GAP - BAR // 2
    ntap_y0 = R5 + 420 + 400
    ntap_y1 = ntap_y0 + TAP

    # ---- node A: the three drains on one x; every long device reaches left from it ----
    XA = 13700
    s = lambda l: XA - SD // 2 - nm(l) - SD      # a one-finger row whose right strip lies on XA
    mn1 = mos(c, "n", s(10.5), NY, 0.42, 10.5, vt="lvt", head="left", bar="top", li_only=(1,))     # XMN1: VSS | A
    mp1 = mos(c, "p", s(2.95), PB, 0.42, 2.95, vt="lvt", head="left", bar="bottom", li_only=(1,))  # XMP1: VDD | A
    mp3a = mos(c, "p", s(1.2), R3, 0.42, 1.2, vt="hvt", head="left", bar="top", li_only=(1,))      # XMP3A: P3A | A
    assert mn1.sd[1] == mp1.sd[1] == mp3a.sd[1] == XA
    L3 = 19                                     # XMP3B and XMP3C, lvt
    x3 = mp3a.sd[0] - SD // 2 - nm(L3) - SD
    mp3b = mos(c, "p", x3, R4, 0.42, L3, vt="lvt", head="right", bar="bottom")    # XMP3B: P3B | P3A, over MP3A's P3A
    mp3c = mos(c, "p", x3, R5, 0.42, L3, vt="lvt", head="right", bar="bottom")    # XMP3C: P3B | VDD
    assert mp3b.sd[1] == mp3a.sd[0]
    box(c, "poly", mp3a.x0, BAR34 - BAR // 2, mp3b.x1, mp3b.heads["right"][1] + BAR // 2)  # the two bars as one
    vl("li", XA, NY - 20, R3 + 440, LICON)      # A in li: 0.67 fF extracted, against 0.91 fF as an m1 line

    # ---- columns right of A: MN2/MP2 (lvt n), MN4/MP4 (lvt p), MN5/MP5; heads left, one bar line ----
    x2 = XA + 520                   # MN2/MP2's head: 0.215 of poly.2 from the IN bar's end, 0.24 from MP1's diffusion
    mn2 = mos(c, "n", x2, NY, 0.42, 0.15, vt="lvt", head="left", bar="top", head_li=True)    # XMN2: VSS | B
    mp2 = mos(c, "p", x2, PB, 0.42, 0.15, head="left", bar="bottom", head_li=True)           # XMP2: VDD | B
    # MN4/MP4's head: 0.45 of poly.2 from MN2's gate, so that MN2's lvtn (below the bar line) and MP4's (above it)
    # keep lvtn.2's 0.38 corner to corner
    x4 = mn2.gates[0] + mn2.L + 450 + POLY_LICON + LICON + HEAD_OFF
    mn4 = mos(c, "n", x4, NY, 0.42, 2.0, head="left", bar="top")                      # XMN4: VSS | C
    mp4 = mos(c, "p", x4, PB, 1.68, 0.5, vt="lvt", head="left", bar="bottom")         # XMP4: VDD | C
    x5 = mn4.gates[0] + mn4.L + 210 + POLY_LICON + LICON + HEAD_OFF                   # poly.2 from MN4's gate
    mn5 = mos(c, "n", x5, NY, 0.42, 0.15, head="left", bar="top")                     # XMN5: VSS | OUT
    mp5 = mos(c, "p", x5, PB, 0.84, 0.15, head="left", bar="bottom")                  # XMP5: VDD | OUT
    for dn, dp in ((mn2, mp2), (mn4, mp4), (mn5, mp5)):
        assert dn.heads["left"] == dp.heads["left"]
    box(c, "li", XA, YB - LICON // 2 - 20, mn2.heads["left"][0], YB + LICON // 2 + 20)  # A's line to the head's li
    assert mn1.heads["left"][1] == mp1.heads["left"][1] == YB

    # ---- B: MN2/MP2's drains, up to a poly contact on the feedback bar (poly under MP2's VDD line, over A's end,
    # no metal near A); MN4/MP4's head; MP3C's head ----
    xb = mn2.sd[1]
    vl("m1", xb, NY, BAR34)
    hl("m1", YB, xb, mn4.heads["left"][0], PAD)
    hb0, hb1 = BAR34 - LICON // 2, BAR34 + LICON // 2
    box(c, "poly", XA - SD // 2, BAR34 - BAR // 2, xb + LICON // 2 + POLY_LICON, BAR34 + BAR // 2)
    box(c, "licon", xb - LICON // 2, hb0, xb + LICON // 2, hb1)
    box(c, "npc", xb - LICON // 2 - NPC_ENC, hb0 - NPC_ENC, xb + LICON // 2 + NPC_ENC, hb1 + NPC_ENC)
    box(c, "li", xb - LICON // 2 - LI_LICON, hb0 - 20, xb + LICON // 2 + LI_LICON, hb1 + 20)
    box(c, "mcon", xb - LICON // 2, hb0, xb + LICON // 2, hb1)
    box(c, "m1", xb - WIRE // 2, hb0 - HEAD_M1, xb + WIRE // 2, hb1 + HEAD_M1)
    hx = mp3b.heads["right"][0]
    assert hx == mp3c.heads["right"][0]
    vl("m1", hx, mp3b.heads["right"][1], BAR45)                 # the shared bar (MP3A, MP3B) to MP3C's bar

    # ---- the stack's inner nodes, C, OUT ----
    vl("m1", mp3a.sd[0], R3, R4 + 420)                          # P3A
    vl("m1", mp3b.sd[0], R4, R5 + 420)                          # P3B
    vl("m1", mp4.sd[1], YB, PB), vl("m1", mn4.sd[1], NT, YB)  # C
    hl("m1", YB, mp4.sd[1], mn5.heads["left"][0], PAD)
    vl("m1", mn5.sd[1], NY, PB + 840)                           # OUT

    # ---- rails, well ----
    x0, x1 = x3 - 400, mp5.x1 + 400
    for d in (mn1, mn2, mn4, mn5):
        vl("m1", d.sd[0], tap_y0, NY)
    for x, y in ((mp1.sd[0], PB + 420), (mp2.sd[0], PB + 420), (mp4.sd[0], PB + 840), (mp5.sd[0], PB + 840),
                 (mp3c.sd[1], R5 + 420)):
        vl("m1", x, y, ntap_y1)
    tap(c, "p", x0, tap_y0, x1, tap_y1)
    tap(c, "n", x0, ntap_y0, x1, ntap_y1)
    box(c, "nwell", x0 - NW_DIFF - 20, PB - NW_DIFF - 20, x1 + NW_DIFF + 20, ntap_y1 + NW_DIFF + 20)

    # ---- ports and the inner nodes the benches probe, on their metal (A on li, its only layer) ----
    label(c, "m1", "VSS", (x0 + x1) // 2, (tap_y0 + tap_y1) // 2)
    label(c, "m1", "VDD", (x0 + x1) // 2, (ntap_y0 + ntap_y1) // 2)
    label(c, "m1", "IN", *mn1.heads["left"])
    label(c, "m1", "OUT", mn5.sd[1], YB)
    label(c, "li", "A", XA, (NT + PB) // 2)
    label(c, "m1", "B", xb, (PB + 420 + R3) // 2)
    label(c, "m1", "C", mn4.sd[1], (NY + NT) // 2)

    finish(c)
    return c


LEAVES = {"gietally_testmux": draw_testmux, "gietally_refsink": draw_refsink, "gietally_oneshot": draw_oneshot,
          "gietally_detector": draw_detector}


def main(names):
    out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds")
    os.makedirs(out, exist_ok=True)
    for name in names or LEAVES:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = LEAVES[name](layout)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        layout.write(os.path.join(out, f"{name}.gds"), options)
        bbox = cell.dbbox()
        print(f"{name}: {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
