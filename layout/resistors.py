"""The core's res_high_po resistors as one block, cell iref_core_res, with every pin on its top edge.

Columns from the left: the cascode-bias resistor xrn, one serpentine of the start-up bias and the
VB2 divider (both opened in power-down by switches in the NMOS block), then the peaking array with its two dummies. The damping resistor stands on the
peaking array's NGF end and the DAC gate filter stands above the array's left half. A p-tap ring on VSS
surrounds the field.
"""

import klayout.db as db

from parts import (MCON_PITCH, RES_END, SDM_ENCLOSURE, Canvas, Resistor, snap,
                   tap_strip)

# ring and field
EDGE = 1.15           # block edge to the tap ring, so the ring's select layer stays 1.0 inside
TAP_WIDTH = 0.29
TAP_GAP = 0.5         # resistor poly to tap, rule 0.48
STRIP_GAP = 0.3       # poly to poly between strips, rule 0.21; rpm and npc cover the whole field
GROUP_GAP = 1.0
RPM_ENCLOSURE = 0.2

# pins and wires
PIN_WIDTH = 0.5
PIN_DEPTH = 1.0
PIN_PITCH = 2.2
RISER_WIDTH = 0.3
LINK_WIDTH = 0.25
JOIN_HEIGHT = 0.6

# 727 um has no equal split on the 5 nm grid that fits the height: ten strips of 66.1 um and one of 66.0 um
CASCODE_LENGTHS = [66.1] * 10 + [66.0]

# start-up bias 4 x 540 um, each device in equal strips, on the same strip width as the divider
CHAIN_W = 0.35
STARTUP_LENGTHS = [540.0 / 9] * (4 * 9)

# VB2 divider from VDD down, 3 x 193 um and 5 x 270 um, each segment in equal strips. Strips of
# unequal length can only be joined at the top, where they are aligned, so the 193 um group
# holds an even number of strips.
DIVIDER_SEGMENTS = [[193.0 / 4] * 4] * 3 + [[270.0 / 5] * 5] * 5
DIVIDER_ABOVE_VB2 = 3       # segments between VDD and VB2

PEAKING_LENGTH = 15.0
PEAKING_SEGMENTS = 8
DAMPING_LENGTH = 45.0

# DAC gate filter, 270 um in strips as tall as the damping resistor, so it fits above the
# peaking array; the five extra heads add about 2 % to the one-strip device's resistance
FILTER_LENGTHS = [270.0 / 6] * 6
FILTER_W = 0.35

FIELD_HEIGHT = max(CASCODE_LENGTHS) + 2 * RES_END


def strip_height(length):
    return length + 2 * RES_END


def side_tap(canvas, x0, y0, y1, contact_y0, contact_y1):
    """A vertical substrate tap; contacts only between contact_y0 and contact_y1."""
    x1 = x0 + TAP_WIDTH
    canvas.box("tap", x0, y0, x1, y1)
    canvas.box("li", x0 + 0.06, y0, x1 - 0.06, y1)
    canvas.contacts("licon", x0 + 0.06, contact_y0, x1 - 0.06, contact_y1)
    canvas.contacts("mcon", x0 + 0.06, contact_y0, x1 - 0.06, contact_y1, pitch=MCON_PITCH)
    canvas.box("met1", x0, y0, x1, y1)


def end(strip, index):
    """The centre of a strip's bottom (0) or top (1) pad, on the grid."""
    x, y = strip.ends[index]
    return snap(x), snap(y)


def join(canvas, a, b, index):
    """A metal 1 bar between the same end (0 bottom, 1 top) of two neighbouring strips."""
    (xa, y), (xb, _) = end(a, index), end(b, index)
    canvas.box("met1", xa - 0.1, y - JOIN_HEIGHT / 2, xb + 0.1, y + JOIN_HEIGHT / 2)
    return snap((xa + xb) / 2), y


def serpentine(canvas, strips, entry):
    """Join strips in order, entering the first at end `entry`; returns the joints and the exit end."""
    joints = []
    index = 1 - entry
    for a, b in zip(strips, strips[1:]):
        joints.append(join(canvas, a, b, index))
        index = 1 - index
    return joints, index


def link(canvas, x, y0, y1):
    """A vertical metal 1 link."""
    canvas.box("met1", x - LINK_WIDTH / 2, y0, x + LINK_WIDTH / 2, y1)


def draw(layout):
    canvas = Canvas(layout, "iref_core_res")
    pins = {}

    field_x0 = EDGE + TAP_WIDTH + TAP_GAP
    field_y0 = EDGE + TAP_WIDTH + TAP_GAP
    field_top = field_y0 + FIELD_HEIGHT
    height = field_top + TAP_GAP + TAP_WIDTH + EDGE
    tap_bottom_y = EDGE + TAP_WIDTH / 2
    tap_top_y = field_top + TAP_GAP + TAP_WIDTH / 2

    def column(x, w, length, foot=None):
        if foot is None:
            foot = field_top - strip_height(length)
        return Resistor(canvas, x, foot, w, length)

    def to_tap(strip, index):
        x, y = end(strip, index)
        link(canvas, x, y, tap_top_y if index else tap_bottom_y)

    def row(x, w, lengths):
        pitch = w + STRIP_GAP
        return [column(x + i * pitch, w, length) for i, length in enumerate(lengths)]

    def riser(net, via, pin_x=None):
        """A via onto metal 2, a jog to pin_x if given, and a wire up to the net's pin."""
        via_x, via_y = via
        pin_x = via_x if pin_x is None else snap(pin_x)
        canvas.via1(via_x, via_y)
        if pin_x != via_x:
            canvas.box("met2", via_x, via_y - RISER_WIDTH / 2, pin_x, via_y + RISER_WIDTH / 2)
        canvas.box("met2", pin_x - RISER_WIDTH / 2, via_y - RISER_WIDTH / 2, pin_x + RISER_WIDTH / 2,
                   height - PIN_DEPTH)
        pin = db.DBox(snap(pin_x - PIN_WIDTH / 2), snap(height - PIN_DEPTH), snap(pin_x + PIN_WIDTH / 2),
                      snap(height))
        canvas.box("met2", pin.left, pin.bottom, pin.right, pin.top)
        pins[net] = [pin]

    # cascode bias: rn at the top of the first strip, VSS at the other end
    cascode = row(field_x0, 1.0, CASCODE_LENGTHS)
    _, index = serpentine(canvas, cascode, 1)
    riser("rn", end(cascode[0], 1))
    to_tap(cascode[-1], index)
    x = cascode[-1].x + 1.0 + GROUP_GAP

    # start-up bias and VB2 divider: s4, VDD and VB2 at the top; the divider's foot v8 goes up
    # beside the chain to its power-down switch in the NMOS block
    divider = [length for segment in DIVIDER_SEGMENTS for length in segment]
    chain = row(x, CHAIN_W, STARTUP_LENGTHS + divider)
    joints, index = serpentine(canvas, chain, 1)
    riser("s4", end(chain[0], 1))
    riser("VDD", joints[len(STARTUP_LENGTHS) - 1])
    above_vb2 = sum(len(segment) for segment in DIVIDER_SEGMENTS[:DIVIDER_ABOVE_VB2])
    riser("VB2", joints[len(STARTUP_LENGTHS) + above_vb2 - 1])
    foot = end(chain[-1], index)
    riser("v8", foot, foot[0] - PIN_PITCH)
    vss_x = chain[-1].x + CHAIN_W + GROUP_GAP / 2
    x = chain[-1].x + CHAIN_W + GROUP_GAP

    # peaking array on the floor of the field, a dummy on each side
    pitch = 1.0 + STRIP_GAP
    array = [column(x + i * pitch, 1.0, PEAKING_LENGTH, foot=field_y0) for i in range(PEAKING_SEGMENTS + 2)]
    segments = array[1:-1]
    joints, _ = serpentine(canvas, segments, 1)
    centre = [end(strip, 0)[0] for strip in array]
    pin_x = [centre[1] + k * PIN_PITCH for k in range(6)]
    riser("NIN", end(segments[0], 1))
    riser("NGT", joints[5], pin_x[3])

    # dummies: foot to the tap, head to the foot on metal 2
    for dummy in (array[0], array[-1]):
        (xb, yb), (xt, yt) = end(dummy, 0), end(dummy, 1)
        to_tap(dummy, 0)
        canvas.via1(xb, yb)
        canvas.via1(xt, yt)
        canvas.box("met2", xb - RISER_WIDTH / 2, yb, xb + RISER_WIDTH / 2, yt)

    # damping stands on the last segment's head; NGF leaves between them, past the right dummy
    damping = column(centre[PEAKING_SEGMENTS] - 0.35 / 2, 0.35, DAMPING_LENGTH)
    ngf_y = end(segments[-1], 1)[1]
    damping_foot_y = end(damping, 0)[1]
    link(canvas, centre[PEAKING_SEGMENTS], ngf_y, damping_foot_y)
    riser("NGF", (centre[PEAKING_SEGMENTS], snap((ngf_y + damping_foot_y) / 2)), pin_x[5])
    riser("ngs", end(damping, 1), pin_x[4])

    # DAC gate filter between the NIN and NGT risers, ND and NGD both at its top
    span = len(FILTER_LENGTHS) * (FILTER_W + STRIP_GAP) - STRIP_GAP
    filter_x = snap((pin_x[1] + pin_x[2] - span) / 2)
    strips = row(filter_x, FILTER_W, FILTER_LENGTHS)
    _, index = serpentine(canvas, strips, 1)
    assert index == 1
    riser("ND", end(strips[0], 1), pin_x[1])
    riser("NGD", end(strips[-1], 1), pin_x[2])

    # tap ring, VSS pin between the divider and the peaking array
    right = array[-1].x + 1.0 + TAP_GAP
    width = right + TAP_WIDTH + EDGE
    tap_strip(canvas, "p", EDGE, EDGE, width - EDGE)
    tap_strip(canvas, "p", EDGE, height - EDGE - TAP_WIDTH, width - EDGE)
    # side contacts stop short of the corners, where the top and bottom strips have theirs
    for x0 in (EDGE, right):
        side_tap(canvas, x0, EDGE, height - EDGE, EDGE + TAP_WIDTH + 0.2, height - EDGE - TAP_WIDTH - 0.2)
    riser("VSS", (snap(vss_x), snap(tap_top_y)))

    # implants over the whole ring and field
    canvas.box("psdm", EDGE - SDM_ENCLOSURE, EDGE - SDM_ENCLOSURE, width - EDGE + SDM_ENCLOSURE,
               height - EDGE + SDM_ENCLOSURE)
    inner = field_x0 - RPM_ENCLOSURE
    canvas.box("rpm", inner, inner, width - inner, height - inner)
    canvas.box("npc", inner, inner, width - inner, height - inner)
    canvas.box("boundary", 0, 0, width, height)
    return canvas, pins
