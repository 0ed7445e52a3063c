"""The core's small NMOS devices on SKY130 (nfet_g5v0d10v5, body VSS), as the cell iref_core_nmos.

The M7 units fill a stack of rows along the bottom, and M2's cascodes, the bias devices, the
power-down switches, the subtraction cascodes and the start-up pair stand in one band above. Every
external net comes out on metal 2 at the top edge. M2 itself sits in the middle of the
common-centroid array.

M7 is drawn as rows of at most two units, each row between two dummies: one row of fifteen L=20
units would run 345 um, four times the width of everything else.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

from parts import DUMMY_GAP, HVI_ENCLOSURE, SD_LENGTH, Canvas, Row, snap, tap_strip

sys.path.insert(1, str(Path(__file__).resolve().parents[1] / "spice"))
import arrays  # noqa: E402

CELL = "iref_core_nmos"

KEEP_OUT = 1.0            # layers other than the pins stay this far inside the outline
ROW_GAP = 1.15            # diffusion to diffusion between rows; keeps their hvntm 0.7 apart
BUS_DROP = 0.5            # metal 1 bus below a row, joining its source or drain strips
RISER = 0.3
PIN_WIDTH = 0.5
PIN_HEIGHT = 1.2          # reaches below the keep-out to meet its riser
TRACK = 0.3
TRACK_PITCH = 0.8

M7_W, M7_L = arrays.DAC_W, arrays.DAC_L
M7_ROW_PITCH = 2.0
M7_TAP_TO_DIFF = 0.69     # tap height and the 0.40 tap gap


def m7_row_units(units=arrays.M7_UNITS):
    """Units of each M7 row from the bottom: rows of two with the single units in the middle.

    An odd count of two-unit rows gets two more single rows, so the stack reads the same from
    either end.
    """
    pairs, singles = divmod(units, 2)
    if singles and pairs % 2:
        pairs, singles = pairs - 1, singles + 2
    return [2] * (pairs // 2) + [1] * singles + [2] * (pairs - pairs // 2)


M7_ROWS = m7_row_units()

STACK_X = 2.3             # leaves room on the left for the VSS bar joining the taps
STACK_TAP_Y = 1.5
BAND_TAP_Y = STACK_TAP_Y + len(M7_ROWS) * M7_ROW_PITCH + 1.0
BAND_Y = BAND_TAP_Y + 1.3  # lowest diffusion of the band, leaving room for the buses


def _drop_to(canvas, row, index, y):
    """Metal 1 of a source or drain strip carried down to y."""
    x = row.sd_x[index]
    canvas.box("met1", x - 0.115, y, x + 0.115, row.y0)


def _bus(canvas, row, indices, other=None, other_indices=()):
    """Strips joined by a metal 1 bus below their rows."""
    points = [(row, i) for i in indices] + [(other, i) for i in other_indices]
    y = min(r.y0 for r, _ in points) - BUS_DROP
    for r, i in points:
        _drop_to(canvas, r, i, y)
    xs = [r.sd_x[i] for r, i in points]
    canvas.box("met1", min(xs) - 0.115, y, max(xs) + 0.115, y + 0.23)


def _strip_to_gate(canvas, row, index, gate):
    """Local interconnect from a strip up into a gate contact row: a diode or a tied dummy."""
    x = row.sd_x[index]
    ly0, ly1 = row.gate_li_y
    gx = row.gate_x[gate]
    canvas.box("li", x - 0.085, row.y0 + row.w - 0.1, x + 0.085, ly1)
    canvas.box("li", min(x - 0.085, gx), ly0, max(x + 0.085, gx + row.l), ly1)


def _bridge(canvas, first, last):
    """Gate contact rows of neighbouring rows joined in local interconnect; their tops must align."""
    ly0, ly1 = first.gate_li_y
    assert abs(ly0 - last.gate_li_y[0]) < 1e-6
    canvas.box("li", first.gate_x[0], ly0, last.gate_x[-1] + last.l, ly1)


def _gate_pad(canvas, row, x):
    """Gate contact row to metal 1 and metal 2 at x; returns the via's centre."""
    ly0, ly1 = row.gate_li_y
    canvas.li_to_met1(x - 0.3, ly0, x + 0.3, ly1)
    y = (ly0 + ly1) / 2
    canvas.via1(x, y)
    return x, y


def _strip_via(canvas, row, index, y):
    x = row.sd_x[index]
    canvas.via1(x, y)
    return x, y


def _met2_run(canvas, x0, y0, x1, y1):
    half = RISER / 2
    canvas.box("met2", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def _track(canvas, y, xa, xb):
    """A metal 1 run in the top channel between two risers of one net."""
    canvas.box("met1", min(xa, xb) - 0.13, y - TRACK / 2, max(xa, xb) + 0.13, y + TRACK / 2)
    canvas.via1(xa, y)
    canvas.via1(xb, y)


def _m7_stack(canvas):
    """M7 rows between two dummies, each over its own VSS tap.

    Returns the unit rows, the x of the n7 riser and the stack's right edge.

    A single unit is centred under the two-unit rows' middle drain, so every row's unit centre
    lies on one x. Its drain reaches the n7 riser on a metal 1 jog across its gate, and its right
    dummy stands on a diffusion of its own.
    """
    pair_gates = ["VSS", "ND", "ND", "VSS"]
    pair_sd = ["VSS", "VSS", "n7", "VSS", "VSS"]
    pitch = M7_L + SD_LENGTH
    n7_x = STACK_X + SD_LENGTH / 2 + 2 * pitch
    stack_right = STACK_X + len(pair_gates) * pitch + SD_LENGTH
    rows = []
    for k, units in enumerate(M7_ROWS):
        tap_y = STACK_TAP_Y + k * M7_ROW_PITCH
        y0 = tap_y + M7_TAP_TO_DIFF
        tap_strip(canvas, "p", STACK_X - 0.9, tap_y, stack_right)
        if units == 2:
            row = Row(canvas, "n", STACK_X, y0, M7_W, M7_L, pair_gates, pair_sd)
            parts = [row]
            canvas.via1(n7_x, y0 + 0.25)
        else:
            x0 = snap(n7_x - M7_L / 2 - SD_LENGTH - pitch)
            row = Row(canvas, "n", x0, y0, M7_W, M7_L, ["VSS", "ND"], ["VSS", "VSS", "n7"])
            x_dummy = x0 + row.width + DUMMY_GAP
            dummy = Row(canvas, "n", x_dummy, y0, M7_W, M7_L, ["VSS"], ["VSS", "VSS"])
            canvas.box("nsdm", x0 + row.width, y0 - 0.125, x_dummy, y0 + M7_W + 0.125)
            parts = [row, dummy]
            drain_x = row.sd_x[2]
            canvas.box("met1", n7_x - 0.13, y0 + 0.135, drain_x + 0.115, y0 + 0.365)
            canvas.via1(n7_x, y0 + 0.25)
        for part in parts:
            for i, net in enumerate(part.sd):
                if net == "VSS":
                    _drop_to(canvas, part, i, tap_y)
            _strip_to_gate(canvas, part, 0, 0)
        if units == 2:
            _strip_to_gate(canvas, row, len(pair_sd) - 1, len(pair_gates) - 1)
        rows.append(row)
    return rows, n7_x, stack_right


def draw(layout):
    c = Canvas(layout, CELL)
    risers = {}       # net: list of (x, y from), each running up to the channel or the pin
    pin_x = {}

    # M7 stack
    stack, n7_x, stack_right = _m7_stack(c)
    # VSS bar from the stack's taps to the band tap
    c.box("met1", STACK_X - 0.9, STACK_TAP_Y, STACK_X - 0.6, BAND_TAP_Y + 0.29)

    # band rows, left to right
    # M2's cascode pair as one stack on a shared c2 diffusion, clear of the VSS riser by a pin pitch
    mc2 = Row(c, "n", STACK_X + 1.2, BAND_Y, 4, 1, ["VB1", "VB2"], ["d2", "c2", "PG"])
    # nb3 stands 0.2 um further out so that its VB1 pad keeps a pin pitch from VB2's
    nb3 = Row(c, "n", mc2.x0 + mc2.width + ROW_GAP + 0.2, BAND_Y, 4, 1, ["VB1"], ["VB1", "NGF"])
    ngf_x = nb3.x0 + nb3.width + 0.6

    # the cascode source n7 lands straight above the stack's n7 strips; tops align for one gate run
    cascode_top = BAND_Y + 12.8
    m7c_x = n7_x - (SD_LENGTH / 2 + 1 + SD_LENGTH)
    msc_x = m7c_x - ROW_GAP - (1 + 2 * SD_LENGTH)
    assert msc_x - (nb3.x0 + nb3.width) >= ROW_GAP - 1e-6
    msc_w = arrays.cascode_width(arrays.SUB_FIXED_UNITS * arrays.SUB_UNIT_UA)
    msc = Row(c, "n", msc_x, cascode_top - msc_w, msc_w, 1, ["NCAS"], ["ds", "ND"])
    m7c = Row(c, "n", m7c_x, cascode_top - 12.8, 12.8, 1, ["NCAS"], ["ND", "n7"])
    nn = Row(c, "n", m7c.x0 + m7c.width + ROW_GAP, cascode_top - 12.16, 12.16, 1, ["NCAS"], ["NCAS", "rn"])

    m7_gate_x = nn.x0 + nn.width + 2.0
    nb1 = Row(c, "n", m7_gate_x + 1.5, BAND_Y, 4, 4, ["b1"], ["VSS", "b1"])
    nb2 = Row(c, "n", nb1.x0 + nb1.width + ROW_GAP, BAND_Y, 4, 4, ["b1"], ["VSS", "b2"])
    nb2c = Row(c, "n", nb2.x0 + nb2.width + ROW_GAP, BAND_Y, 4, 1, ["VB2"], ["b2", "PC"])
    ms1 = Row(c, "n", nb2c.x0 + nb2c.width + ROW_GAP, BAND_Y, 2, 4, ["SU"], ["VSS", "SU"])
    ms2 = Row(c, "n", ms1.x0 + ms1.width + ROW_GAP, BAND_Y + 0.5, 1.5, 4, ["SU"], ["VSS", "PG"])
    assert ms2.x0 + ms2.width <= stack_right

    # power-down switches between nb3 and the cascodes; the strip order keeps the risers of
    # v8, RUN, s4, PD and NIN at least a pin pitch apart
    mvsw = Row(c, "n", ngf_x + 2.0, BAND_Y, 1, 1, ["RUN"], ["v8", "VSS"])
    mssw = Row(c, "n", mvsw.x0 + mvsw.width + ROW_GAP, BAND_Y, 1, 1, ["RUN"], ["SU", "s4"])
    mpd = Row(c, "n", mssw.x0 + mssw.width + ROW_GAP, BAND_Y, 1, 2, ["PD", "PD"], ["SU", "VSS", "NIN"])
    mpdngd = Row(c, "n", mpd.x0 + mpd.width + ROW_GAP, BAND_Y, 1, 2, ["PD"], ["VSS", "NGD"])
    # NIN clamp onto NGF, right of the switches
    mcl = Row(c, "n", mpdngd.x0 + mpdngd.width + ROW_GAP, BAND_Y, arrays.CLAMP_W, arrays.CLAMP_L,
              ["NIN"], ["NIN", "NGF"])
    assert mcl.x0 + mcl.width <= msc.x0 - ROW_GAP

    tap_strip(c, "p", STACK_X - 0.9, BAND_TAP_Y, stack_right)

    # VSS: sources and dummies down to the band tap
    for row in (nb1, nb2, ms1, ms2, mvsw, mpd, mpdngd):
        for i, net in enumerate(row.sd):
            if net == "VSS":
                _drop_to(c, row, i, BAND_TAP_Y)
    # on the VSS bar at the left edge, clear of the cascode row's metal 2
    risers["VSS"] = [(STACK_X - 0.7, BAND_TAP_Y + 0.145)]
    c.via1(*risers["VSS"][0])

    # d2 out to M2 in the array, PG to the start-up injector
    risers["d2"] = [_strip_via(c, mc2, 0, BAND_Y + 2.0)]
    risers["PG"] = [_strip_via(c, mc2, 2, BAND_Y + 3.2)]

    # gates of the cascode pair; the VB2 pad sits right of the gate's centre to keep a pin
    # pitch from d2
    gate_centre = [gx + mc2.l / 2 for gx in mc2.gate_x]
    risers["VB1"] = [_gate_pad(c, mc2, gate_centre[0])]
    risers["VB2"] = [_gate_pad(c, mc2, gate_centre[1] + 0.1)]

    # nb3: diode to VB1; the NGF source steps right on metal 2 to a pin pitch from the VB1 pad
    _strip_to_gate(c, nb3, 0, 0)
    risers["VB1"].append(_gate_pad(c, nb3, nb3.sd_x[0]))
    ngf = _strip_via(c, nb3, 1, BAND_Y + 0.5)
    _met2_run(c, *ngf, ngf_x, ngf[1])
    risers["NGF"] = [(ngf_x, ngf[1])]

    # cascodes msc, m7c and the NCAS diode nn
    _bridge(c, msc, nn)
    _strip_to_gate(c, nn, 0, 0)
    _bus(c, msc, (1,), m7c, (0,))
    risers["ds"] = [_strip_via(c, msc, 0, cascode_top - 2.0)]
    risers["ND"] = [_strip_via(c, m7c, 0, cascode_top - 2.0)]
    risers["rn"] = [_strip_via(c, nn, 1, cascode_top - 2.0)]
    risers["NCAS"] = [_gate_pad(c, msc, (m7c.x0 + m7c.width + nn.x0) / 2)]

    # n7: stack drains up to the cascode source
    n7_top = m7c.y0 + 1.2
    _strip_via(c, m7c, 1, n7_top)
    _met2_run(c, n7_x, stack[0].y0 + 0.25, n7_x, n7_top)

    # M7's gates up the gap beside nn to ND, M7 being a diode at its cascode's drain
    for row in stack:
        nd_left, nd_right = row.gate_span("ND")
        assert nd_left + 0.35 <= m7_gate_x <= nd_right - 0.35
        _gate_pad(c, row, m7_gate_x)
    risers["ND"].append((m7_gate_x, stack[0].gate_li_y[0]))

    # matched pair nb1, nb2 and the cascode nb2c
    _bridge(c, nb1, nb2)
    _strip_to_gate(c, nb1, 1, 0)
    _bus(c, nb2, (1,), nb2c, (0,))
    risers["b1"] = [_gate_pad(c, nb1, (nb1.x0 + nb1.width + nb2.x0) / 2)]
    risers["VB2"].append(_gate_pad(c, nb2c, nb2c.gate_x[0] + nb2c.l / 2))
    risers["PC"] = [_strip_via(c, nb2c, 1, BAND_Y + 3.0)]

    # start-up pair ms1, ms2
    _bridge(c, ms1, ms2)
    _strip_to_gate(c, ms1, 1, 0)
    risers["SU"] = [_gate_pad(c, ms1, ms1.gate_x[0] + ms1.l / 2)]
    risers["PG"].append(_strip_via(c, ms2, 1, ms2.y0 + 0.75))

    # power-down switches: RUN and PD gates each bridged, SU joined under s4
    _bridge(c, mvsw, mssw)
    _bridge(c, mpd, mpdngd)
    _bus(c, mssw, (0,), mpd, (0,))
    risers["v8"] = [_strip_via(c, mvsw, 0, BAND_Y + 0.5)]
    risers["RUN"] = [_gate_pad(c, mvsw, (mvsw.x0 + mvsw.width + mssw.x0) / 2)]
    risers["s4"] = [_strip_via(c, mssw, 1, BAND_Y + 0.5)]
    risers["SU"].append(_strip_via(c, mpd, 0, BAND_Y + 0.5))
    risers["PD"] = [_gate_pad(c, mpd, mpd.gate_x[0] + mpd.l / 2)]
    risers["NIN"] = [_strip_via(c, mpd, 2, BAND_Y + 0.5)]

    # clamp: a diode, its NIN strip joined to mpd's on metal 1 above the switches' gate rows, its
    # NGF strip up to NGF's track
    _strip_to_gate(c, mcl, 0, 0)
    y_link = BAND_Y + 2.2
    x_nin = mpd.sd_x[2]
    c.box("met1", x_nin - 0.115, mpd.y0 + mpd.w - 0.2, x_nin + 0.115, y_link + 0.115)
    c.box("met1", x_nin - 0.115, y_link - 0.115, mcl.sd_x[0] + 0.115, y_link + 0.115)
    c.box("met1", mcl.sd_x[0] - 0.115, mcl.y0 + mcl.w - 0.2, mcl.sd_x[0] + 0.115, y_link + 0.115)
    risers["NGF"].append(_strip_via(c, mcl, 1, BAND_Y + 0.5))
    risers["NGD"] = [_strip_via(c, mpdngd, 1, BAND_Y + 0.5)]

    # top channel: nets with two risers meet on a metal 1 track; one riser goes on to the pin
    band_top = max(r.top for r in (mc2, nb3, msc, m7c, nn))
    first_track = band_top + 0.75
    pin_riser = {"VB1": 1, "VB2": 0, "PG": 1, "SU": 0, "ND": 0, "NGF": 0}
    tracked = ("VB1", "VB2", "PG", "SU", "ND", "NGF")
    track_y = {}
    for k, net in enumerate(tracked):
        track_y[net] = first_track + k * TRACK_PITCH
        _track(c, track_y[net], risers[net][0][0], risers[net][1][0])
    via1_pad_half = 0.16
    height = first_track + (len(tracked) - 1) * TRACK_PITCH + via1_pad_half + KEEP_OUT
    height = math.ceil(height * 10 - 1e-6) / 10
    width = math.ceil((stack_right + HVI_ENCLOSURE + KEEP_OUT) * 10 - 1e-6) / 10

    pins = {}
    for net, points in risers.items():
        chosen = pin_riser.get(net, 0)
        for k, (x, y) in enumerate(points):
            if k == chosen:
                _met2_run(c, x, y, x, height - RISER / 2)
            else:
                _met2_run(c, x, y, x, track_y[net])
        x = points[chosen][0]
        pin = db.DBox(snap(x - PIN_WIDTH / 2), snap(height - PIN_HEIGHT), snap(x + PIN_WIDTH / 2), snap(height))
        c.box("met2", pin.left, pin.bottom, pin.right, pin.top)
        pins[net] = [pin]
        pin_x[net] = x

    # thick oxide over every device and tap
    c.box("hvi", KEEP_OUT, KEEP_OUT, width - KEEP_OUT, height - KEEP_OUT)
    c.box("boundary", 0, 0, width, height)

    order = sorted(pin_x.items(), key=lambda item: item[1])
    for (_, xa), (_, xb) in zip(order, order[1:]):
        assert xb - xa - PIN_WIDTH >= 1.5, order
    return c, pins
