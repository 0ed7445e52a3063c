"""Draws iref_core_pmos: the core's PMOS mirror and minuend copies in one n-well with an n-tap ring on VDD.

Each unit is a vertical stack on one diffusion strip, from the bottom: drain, PC gate (L 4),
p node, PG gate (L 8), VDD. The gates run across the strips as two poly lines, so every
cascode sits directly below its own mirror unit. Drains leave downwards in metal 2 to metal 1
buses below the well; the pins are on the bottom edge. The power-down pull-up on PG stands past
the right dummy, inside the same ring.
"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from parts import Canvas, Row, CONTACT, MCON_PITCH, SDM_ENCLOSURE, snap  # noqa: E402

UNIT_W = 10.0
MIRROR_L = 8.0
CASCODE_L = 4.0
SD = 0.29               # diffusion of one contact row
GAP = 1.2               # diffusion to diffusion between units, room for a poly contact column
SIDE = 1.6              # outer unit to the ring, past the dummy's poly contacts
RING_GAP = 0.40         # diffusion to the ring's tap
TAP = 0.29
WELL_ENCLOSURE = 0.33   # HV n-well past the n-tap, as the kit's generator draws it
MARGIN = 1.0            # everything but the pins this far inside the block
POLY_CONTACTED = 0.85   # poly past the diffusion where a gap contact sits
POLY_OPEN = 0.30        # poly past the diffusion where it ends without a contact
WIRE = 0.5              # metal 2 drops and the buses below the well
BUS_PITCH = 1.0
PIN_H = 1.0

MPB2_W = 0.5
MPB2_L = 8.0
PULLUP_W = 0.42
PULLUP_L = 20.0

# the mirror row in its matching order: name, p node, drain; mpb1 has no cascode
UNITS = [
    ("dummy_left", "VDD", "VDD"),
    ("mpn_a", "pn", "NCAS"),
    ("mm_000", "pm000", "ND"),
    ("mp2_000", "p2", "NIN"),
    ("mm_001", "pm001", "ND"),
    ("mp2_001", "p2", "NIN"),
    ("mpb3", "pb3", "VB1"),
    ("mp1", "p1", "PG"),
    ("mpb1", "b1", None),
    ("mp2_002", "p2", "NIN"),
    ("mm_002", "pm002", "ND"),
    ("mp2_003", "p2", "NIN"),
    ("mm_003", "pm003", "ND"),
    ("mpn_b", "pn", "NCAS"),
    ("dummy_right", "VDD", "VDD"),
]
CENTRE = 7              # mp1
SHORT = 8               # mpb1: no PC gate across it

# metal 1 buses below the well, from the bottom
BUSES = ["NCAS", "ND", "NIN", "PG"]
# p nodes shared by several units, joined by metal 2 over the PG gates
JOINED = ["p2", "pn"]


def row_contacts(c, x0, x1, y):
    """Contact row over a diffusion region of height SD: li, licon, mcon and metal 1."""
    c.box("li", x0 + 0.04, y + 0.06, x1 - 0.04, y + 0.23)
    c.contacts("licon", x0 + 0.12, y + 0.06, x1 - 0.12, y + 0.23)
    c.contacts("mcon", x0 + 0.12, y + 0.06, x1 - 0.12, y + 0.23, pitch=MCON_PITCH)
    c.box("met1", x0 + 0.06, y + 0.03, x1 - 0.06, y + 0.26)


def gate_contact(c, x, y0, y1, met1=True):
    """A column of poly contacts centred on x over the poly from y0 to y1."""
    half = CONTACT / 2
    c.box("npc", x - 0.185, y0 - 0.05, x + 0.185, y1 + 0.05)
    c.contacts("licon", x - half, y0 + 0.08, x + half, y1 - 0.08)
    c.box("li", x - half, y0, x + half, y1)
    if met1:
        c.contacts("mcon", x - half, y0 + 0.08, x + half, y1 - 0.08, pitch=MCON_PITCH)
        c.box("met1", x - 0.115, y0 + 0.02, x + 0.115, y1 - 0.02)


def ring(c, x0, y0, x1, y1):
    """An n-tap ring with its outer edge on the box, li and metal 1 all round."""
    sides = [(x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1),
             (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)]
    for bx0, by0, bx1, by1 in sides:
        c.box("tap", bx0, by0, bx1, by1)
        c.box("nsdm", bx0 - SDM_ENCLOSURE, by0 - SDM_ENCLOSURE, bx1 + SDM_ENCLOSURE, by1 + SDM_ENCLOSURE)
        c.box("li", bx0 + 0.06, by0 + 0.06, bx1 - 0.06, by1 - 0.06)
        c.box("met1", bx0, by0, bx1, by1)

    # the sides' contacts stop short of the corners, so no two arrays meet there
    for y in (y0, y1 - TAP):
        for layer, pitch in (("licon", 0.34), ("mcon", MCON_PITCH)):
            c.contacts(layer, x0 + 0.12, y + 0.06, x1 - 0.12, y + 0.23, pitch=pitch)
    for x in (x0, x1 - TAP):
        for layer, pitch in (("licon", 0.34), ("mcon", MCON_PITCH)):
            c.contacts(layer, x + 0.06, y0 + TAP + 0.3, x + 0.23, y1 - TAP - 0.3, pitch=pitch)


def draw(layout):
    """The block with its lower-left at the origin; returns the canvas and the metal 2 pins by net."""
    c = Canvas(layout, "iref_core_pmos")
    n = len(UNITS)

    # frame
    well_x0 = MARGIN
    tap_x0 = well_x0 + WELL_ENCLOSURE
    unit_x = [tap_x0 + TAP + SIDE + i * (UNIT_W + GAP) for i in range(n)]
    pullup_x = unit_x[-1] + UNIT_W + SIDE
    tap_x1 = pullup_x + PULLUP_L + 2 * SD + RING_GAP + TAP
    well_x1 = tap_x1 + WELL_ENCLOSURE
    width = well_x1 + MARGIN

    bus_y = {net: MARGIN + 0.2 + i * BUS_PITCH for i, net in enumerate(BUSES)}
    well_y0 = bus_y[BUSES[-1]] + WIRE + 0.5
    tap_y0 = well_y0 + WELL_ENCLOSURE
    y_drain = tap_y0 + TAP + RING_GAP
    y_cascode = y_drain + SD
    y_p = y_cascode + CASCODE_L
    y_mirror = y_p + SD
    y_vdd = y_mirror + MIRROR_L
    tap_y1 = y_vdd + SD + RING_GAP + TAP
    well_y1 = tap_y1 + WELL_ENCLOSURE
    height = well_y1 + MARGIN

    centre_x = [x + UNIT_W / 2 for x in unit_x]
    gap_x = [x + UNIT_W + GAP / 2 for x in unit_x[:-1]]

    # well, marker and ring
    c.box("nwell", well_x0, well_y0, well_x1, well_y1)
    c.box("hvi", well_x0, well_y0, well_x1, well_y1)
    ring(c, tap_x0, tap_y0, tap_x1, tap_y1)

    # unit diffusions and contact rows
    for i, x in enumerate(unit_x):
        bottom = y_p if i == SHORT else y_drain
        c.box("diff", x, bottom, x + UNIT_W, y_vdd + SD)
        c.box("psdm", x - SDM_ENCLOSURE, bottom - SDM_ENCLOSURE, x + UNIT_W + SDM_ENCLOSURE,
              y_vdd + SD + SDM_ENCLOSURE)
        rows = [y_p, y_vdd] if i == SHORT else [y_drain, y_p, y_vdd]
        for y in rows:
            row_contacts(c, x, x + UNIT_W, y)

        # VDD row up to the ring
        c.box("met1", x + 0.06, y_vdd + 0.03, x + UNIT_W - 0.06, tap_y1 - TAP / 2)

    # gate lines: PG across units 1 to 13, PC broken at mpb1, the dummies' own
    first, last = unit_x[1], unit_x[-2] + UNIT_W
    c.box("poly", first - POLY_OPEN, y_mirror, last + POLY_OPEN, y_vdd)
    c.box("poly", first - POLY_OPEN, y_cascode, unit_x[SHORT - 1] + UNIT_W + POLY_CONTACTED, y_p)
    c.box("poly", unit_x[SHORT + 1] - POLY_CONTACTED, y_cascode, last + POLY_OPEN, y_p)
    for x, outer, inner in ((unit_x[0], -POLY_CONTACTED, UNIT_W + POLY_OPEN),
                            (unit_x[-1], UNIT_W + POLY_CONTACTED, -POLY_OPEN)):
        for y0, y1 in ((y_cascode, y_p), (y_mirror, y_vdd)):
            c.box("poly", x + outer, y0, x + inner, y1)

    # gate contacts in the gaps, joined by a metal 1 strap over each gate line
    pg_span = (y_mirror + 0.2, y_vdd - 0.2)
    pc_span = (y_cascode + 0.2, y_p - 0.2)
    for k, gx in enumerate(gap_x):
        if 1 <= k < n - 2:
            gate_contact(c, gx, *pg_span)
            gate_contact(c, gx, *pc_span)
    pg_strap = (y_p + 4.0, y_p + 5.0)
    # high in the PC line so that it passes over mpb2
    pc_strap = (y_drain + 2.9, y_drain + 3.7)
    c.box("met1", gap_x[1] - 0.115, pc_strap[0], gap_x[-2] + 0.115, pc_strap[1])

    # PG pull-up above the PG strap, which runs on past the right dummy to its drain
    pullup = Row(c, "p", pullup_x, pg_strap[1] + 0.5, PULLUP_W, PULLUP_L, ["RUN"], ["PG", "VDD"])
    pg_x, vdd_x = pullup.sd_x
    c.box("met1", gap_x[1] - 0.115, pg_strap[0], pg_x + 0.115, pg_strap[1])
    c.box("met1", pg_x - 0.115, pg_strap[0], pg_x + 0.115, pullup.y0)
    c.box("met1", vdd_x - 0.115, pullup.y0, vdd_x + 0.115, tap_y1 - TAP / 2)
    run_x = pullup.gate_x[0] + PULLUP_L / 2
    run_y = sum(pullup.gate_li_y) / 2
    c.li_to_met1(run_x - 0.3, pullup.gate_li_y[0], run_x + 0.3, pullup.gate_li_y[1])

    # dummies: gates, p node and drain to VDD through an li column beside the outer edge
    left, right = unit_x[0], unit_x[-1] + UNIT_W
    for cx, edge in ((left - GAP / 2, left + 1.0), (right + GAP / 2, right - 1.0)):
        gate_contact(c, cx, *pg_span, met1=False)
        gate_contact(c, cx, *pc_span, met1=False)
        c.box("li", cx - 0.085, y_drain + 0.06, cx + 0.085, y_vdd + 0.23)
        for y in (y_drain, y_p, y_vdd):
            c.box("li", cx, y + 0.06, edge, y + 0.23)

    # mpb2 in the room below mpb1, between its b1 row and the ring
    x8 = unit_x[SHORT]
    y_mpb2 = y_drain + 0.5
    mpb2 = Row(c, "p", x8 + (UNIT_W - (MPB2_L + 2 * SD)) / 2, y_mpb2, MPB2_W, MPB2_L, ["PC"], ["VDD", "PC"])
    gx = mpb2.gate_x[0]
    c.contacts("mcon", gx + 1.5, mpb2.gate_li_y[0], gx + 2.5, mpb2.gate_li_y[1], pitch=MCON_PITCH)
    c.box("met1", gx + 1.47, mpb2.gate_li_y[0] - 0.03, gx + 2.53, pc_strap[1])
    c.box("met1", mpb2.sd_x[1] - 0.115, y_mpb2, mpb2.sd_x[1] + 0.115, pc_strap[1])
    c.box("met1", mpb2.sd_x[0] - 0.115, tap_y0 + TAP / 2, mpb2.sd_x[0] + 0.115, y_mpb2)

    # shared p nodes: metal 2 buses over the PG gates
    joined_y = {net: y_p + 1.0 + 0.8 * i for i, net in enumerate(JOINED)}
    for net, yb in joined_y.items():
        xs = [cx for cx, (_, p, _) in zip(centre_x, UNITS) if p == net]
        for cx in xs:
            c.via1(cx, y_p + SD / 2)
            c.box("met2", cx - 0.2, y_p, cx + 0.2, yb + 0.4)
        c.box("met2", min(xs) - 0.2, yb, max(xs) + 0.2, yb + 0.4)

    # metal 2 drops to the buses and pins below the well
    pin_x = {
        "VDD": gap_x[2], "NCAS": gap_x[3], "ND": gap_x[4], "NIN": gap_x[5],
        "VB1": centre_x[6], "PG": centre_x[CENTRE], "b1": centre_x[SHORT], "PC": gap_x[SHORT],
        "RUN": run_x,
    }
    bus_x = {net: {pin_x[net]} for net in BUSES}

    def drop(x, y_top, y_bottom):
        c.via1(x, y_top)
        c.box("met2", x - WIRE / 2, y_bottom, x + WIRE / 2, y_top + 0.16)

    for cx, (_, _, drain) in zip(centre_x[1:-1], UNITS[1:-1]):
        if drain is None:
            continue
        if drain in BUSES and cx != pin_x[drain]:
            bus_x[drain].add(cx)
            drop(cx, y_drain + SD / 2, bus_y[drain])
        else:
            drop(cx, y_drain + SD / 2, 0)
    drop(pin_x["b1"], y_p + SD / 2, 0)
    drop(pin_x["PC"], sum(pc_strap) / 2, 0)
    drop(pin_x["VDD"], tap_y0 + TAP / 2, 0)
    drop(pin_x["RUN"], run_y, 0)

    # PG gate line down beside mp1, under the p2 bus
    pg_via = y_p + 0.6
    c.box("met1", gap_x[CENTRE] - 0.115, pg_via - 0.16, gap_x[CENTRE] + 0.115, pg_span[1] - 0.02)
    drop(gap_x[CENTRE], pg_via, bus_y["PG"])
    bus_x["PG"].add(gap_x[CENTRE])

    for net, xs in bus_x.items():
        y = bus_y[net]
        c.box("met1", min(xs) - WIRE / 2, y, max(xs) + WIRE / 2, y + WIRE)
        for x in xs:
            c.via1(x, y + WIRE / 2)
        c.box("met2", pin_x[net] - WIRE / 2, 0, pin_x[net] + WIRE / 2, y + WIRE)

    pins = {}
    for net, x in pin_x.items():
        pins[net] = [db.DBox(snap(x - WIRE / 2), 0, snap(x + WIRE / 2), PIN_H)]

    c.width, c.height = snap(width), snap(height)
    return c, pins
