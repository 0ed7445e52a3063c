"""Drawn parts of the core on SKY130: g5v0d10v5 finger rows, res_high_po strips, taps and vias."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "rpm": (86, 20), "boundary": (235, 4),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

# contact and spacing values as the kit's device generators draw them for 5 V devices
CONTACT = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
SD_LENGTH = 0.29          # diffusion between two gates, one contact column
GATE_CONTACT_GAP = 0.25   # diffusion edge to the poly contact row
POLY_END = 0.50           # poly past the diffusion on the contacted side
POLY_CAP = 0.33           # poly past the diffusion on the open side
TAP_GAP = 0.40            # diffusion to tap
SDM_ENCLOSURE = 0.125
HVNTM_ENCLOSURE = 0.185
HVI_ENCLOSURE = 0.19
NWELL_ENCLOSURE = 0.34
M1_WIDTH = 0.23
RES_END = 2.08            # poly beyond the resistor body at each end
RES_PITCH_GAP = 1.2       # poly to poly between neighbouring strips
DUMMY_GAP = 0.36          # a dummy on a diffusion of its own, its implants merged with the row's


def snap(value):
    return round(value * 200) / 200


class Canvas:
    """A cell with its layers, drawn in micrometres."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.DText(text, snap(x), snap(y)))

    def place(self, other, x, y, mirror_x=False):
        trans = db.DCplxTrans(1, 180 if mirror_x else 0, mirror_x, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(other.cell.cell_index(), trans))

    def contacts(self, layer, x0, y0, x1, y1, size=CONTACT, pitch=CONTACT_PITCH):
        """An array of square cuts centred in the box."""
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        # the first cut is put on the grid and the rest step from it, so the pitch stays exact
        cx = snap((x0 + x1) / 2 - (nx - 1) * pitch / 2)
        cy = snap((y0 + y1) / 2 - (ny - 1) * pitch / 2)
        for i in range(nx):
            for j in range(ny):
                x = cx + i * pitch
                y = cy + j * pitch
                self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        """One via between metal 1 and metal 2 centred at (x, y)."""
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        """One via between metal 2 and metal 3 centred at (x, y)."""
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def li_to_met1(self, x0, y0, x1, y1):
        """Local interconnect and metal 1 over the box, joined by contacts."""
        self.box("li", x0, y0, x1, y1)
        self.box("met1", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        self.contacts("mcon", x0, y0, x1, y1, pitch=MCON_PITCH)


class Row:
    """A row of gates of one width and length over one diffusion strip.

    gates holds a net for each finger, sd a net for each diffusion region (one more than gates).
    The gate contacts run along the top, joined by local interconnect where neighbouring gates
    share a net. Each diffusion region gets a contact column and a metal 1 strip.
    """

    def __init__(self, canvas, kind, x0, y0, w, l, gates, sd):
        assert len(sd) == len(gates) + 1
        self.canvas, self.kind, self.x0, self.y0, self.w, self.l = canvas, kind, x0, y0, w, l
        self.gates, self.sd = gates, sd
        self.pitch = l + SD_LENGTH
        self.width = len(gates) * self.pitch + SD_LENGTH
        self.sd_x = [x0 + SD_LENGTH / 2 + i * self.pitch for i in range(len(sd))]
        self.gate_x = [x0 + SD_LENGTH + i * self.pitch for i in range(len(gates))]
        self.gate_li_y = (y0 + w + GATE_CONTACT_GAP, y0 + w + GATE_CONTACT_GAP + CONTACT)
        self.top = y0 + w + POLY_END
        self.bottom = y0 - POLY_CAP
        self._draw()

    def _draw(self):
        c, x0, y0, w, l = self.canvas, self.x0, self.y0, self.w, self.l
        x1 = x0 + self.width
        c.box("diff", x0, y0, x1, y0 + w)
        sdm = "nsdm" if self.kind == "n" else "psdm"
        c.box(sdm, x0 - SDM_ENCLOSURE, y0 - SDM_ENCLOSURE, x1 + SDM_ENCLOSURE, y0 + w + SDM_ENCLOSURE)
        if self.kind == "n":
            c.box("hvntm", x0 - HVNTM_ENCLOSURE, y0 - HVNTM_ENCLOSURE, x1 + HVNTM_ENCLOSURE,
                  y0 + w + HVNTM_ENCLOSURE)

        ly0, ly1 = self.gate_li_y
        for gx in self.gate_x:
            c.box("poly", gx, y0 - POLY_CAP, gx + l, y0 + w + POLY_END)
            c.box("npc", gx, ly0 - 0.1, gx + l, ly1 + 0.1)
            c.contacts("licon", gx + 0.08, ly0, gx + l - 0.08, ly1)

        # gate straps: one local interconnect run for each group of neighbouring gates on one net
        start = 0
        for i in range(1, len(self.gates) + 1):
            if i == len(self.gates) or self.gates[i] != self.gates[start]:
                c.box("li", self.gate_x[start], ly0, self.gate_x[i - 1] + l, ly1)
                start = i

        for sx in self.sd_x:
            # 0.02 past the diffusion keeps the end contacts 0.08 inside at any width
            c.box("li", sx - 0.085, y0 - 0.02, sx + 0.085, y0 + w + 0.02)
            c.contacts("licon", sx - 0.085, y0 + 0.06, sx + 0.085, y0 + w - 0.06)
            c.contacts("mcon", sx - 0.085, y0 + 0.06, sx + 0.085, y0 + w - 0.06, pitch=MCON_PITCH)
            c.box("met1", sx - M1_WIDTH / 2, y0, sx + M1_WIDTH / 2, y0 + w)

    def gate_span(self, net):
        """x extent of the gates on a net, for a strap from above."""
        xs = [gx for gx, g in zip(self.gate_x, self.gates) if g == net]
        return min(xs), max(xs) + self.l


def tap_strip(canvas, kind, x0, y0, x1, height=0.29, met1=True):
    """A substrate (kind 'p') or n-well (kind 'n') tap with its contacts and metal 1."""
    sdm = "psdm" if kind == "p" else "nsdm"
    canvas.box("tap", x0, y0, x1, y0 + height)
    canvas.box(sdm, x0 - SDM_ENCLOSURE, y0 - SDM_ENCLOSURE, x1 + SDM_ENCLOSURE, y0 + height + SDM_ENCLOSURE)
    canvas.box("li", x0, y0 + (height - CONTACT) / 2, x1, y0 + (height + CONTACT) / 2)
    # 0.12 at the ends: a tap must overlap its end contacts by that much in one direction
    canvas.contacts("licon", x0 + 0.12, y0 + (height - CONTACT) / 2, x1 - 0.12, y0 + (height + CONTACT) / 2)
    if met1:
        canvas.contacts("mcon", x0 + 0.06, y0 + (height - CONTACT) / 2, x1 - 0.06, y0 + (height + CONTACT) / 2,
                        pitch=MCON_PITCH)
        canvas.box("met1", x0, y0 + height / 2 - 0.145, x1, y0 + height / 2 + 0.145)


class Resistor:
    """One vertical res_high_po strip of width w and body length l, its foot at (x, y).

    Ends are the kit's slot contacts under local interconnect and metal 1; end points are
    returned as metal 1 boxes (bottom, top).
    """

    def __init__(self, canvas, x, y, w, l):
        self.x, self.y, self.w, self.l = x, y, w, l
        c = canvas
        y0, y1 = y, y + l + 2 * RES_END
        self.top = y1
        body0, body1 = y + RES_END, y + RES_END + l
        c.box("poly", x, y0, x + w, y1)
        c.box("polyres", x, body0, x + w, body1)
        c.box("npc", x - 0.095, y0 - 0.095, x + w + 0.095, y1 + 0.095)
        half = max(0.635, w / 2 + 0.2)
        c.box("rpm", x + w / 2 - half, y0 - 0.2, x + w / 2 + half, y1 + 0.2)
        c.box("psdm", x + w / 2 - half, y0 - 0.2, x + w / 2 + half, y1 + 0.2)
        self.ends = []
        for e0, e1 in ((y0, body0), (body1, y1)):
            c.box("li", x, e0, x + w, e1 + 0.08) if e0 == y0 else c.box("li", x, e0 - 0.08, x + w, e1)
            slots = max(1, int((w - 0.19 - 0.16) / 0.51) + 1)
            sx = x + w / 2 - (slots - 1) * 0.51 / 2
            for k in range(slots):
                cx = sx + k * 0.51
                if e0 == y0:
                    c.box("licon", cx - 0.095, body0 - 2.0, cx + 0.095, body0)
                else:
                    c.box("licon", cx - 0.095, body1, cx + 0.095, body1 + 2.0)
            m0, m1 = (y0 + 0.03, body0 - 0.055) if e0 == y0 else (body1 + 0.055, y1 - 0.03)
            c.box("met1", x + w / 2 - max(0.125, w / 2 - 0.05), m0, x + w / 2 + max(0.125, w / 2 - 0.05), m1)
            c.contacts("mcon", x + w / 2 - 0.085, m0 + 0.035, x + w / 2 + 0.085, m1 - 0.035, pitch=MCON_PITCH)
            self.ends.append((x + w / 2, (m0 + m1) / 2))
