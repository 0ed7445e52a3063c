"""Draws iref_core: the loop, the start-up and the subtraction mirrors of the reference."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parents[1] / "spice"))
import arrays  # noqa: E402
from parts import DUMMY_GAP, SD_LENGTH, Canvas, Row, snap, tap_strip  # noqa: E402

M1_W, UNIT_L = arrays.M1_W, arrays.M1_L    # M1 and the shut-off
SUB_W, SUB_L = arrays.SUB_W, arrays.SUB_L  # fixed subtrahend
M2_W, M2_L = arrays.M2_W, arrays.M2_L
M2_UNITS = arrays.M2_UNITS
TAP_H = 0.29
TAP_BELOW = 0.45    # tap top to the diffusion of the row above it
TAP_ABOVE = 0.75    # diffusion top to the tap above, past the gate contacts

M1_ROWS_PER_SIDE = 4
SUB_ROWS_PER_SIDE = 4
SHUTOFF_ROWS_PER_SIDE = 3
LOAD_ROWS_PER_SIDE = 2


def spread(units, rows):
    """units over rows as evenly as possible, the larger rows at both ends."""
    counts = [units // rows] * rows
    for k in range(units % rows):
        counts[k // 2 if k % 2 == 0 else -(k // 2) - 1] += 1
    return counts


def half_array():
    """Rows from the bottom edge to the row below M2."""
    sides = 2
    assert arrays.M1_UNITS % (sides * M1_ROWS_PER_SIDE) == 0
    assert arrays.SHUTOFF_UNITS % (sides * SHUTOFF_ROWS_PER_SIDE) == 0
    assert arrays.SUB_FIXED_UNITS % sides == 0
    m1 = arrays.M1_UNITS // (sides * M1_ROWS_PER_SIDE)
    shutoff = arrays.SHUTOFF_UNITS // (sides * SHUTOFF_ROWS_PER_SIDE)
    assert arrays.SUB_LOAD_UNITS % (sides * LOAD_ROWS_PER_SIDE) == 0
    load = arrays.SUB_LOAD_UNITS // (sides * LOAD_ROWS_PER_SIDE)
    rows = [("load", load)] * LOAD_ROWS_PER_SIDE + [("shutoff", shutoff)] * SHUTOFF_ROWS_PER_SIDE
    for units in spread(arrays.SUB_FIXED_UNITS // sides, SUB_ROWS_PER_SIDE):
        rows += [("sub", units), ("m1", m1)]
    return rows


# rows from the bottom as (kind, units): M2 in the middle with an M1 row on either side, M1 and
# the subtrahend interleaved around it, the shut-off and then the damping load at both edges. The sequence reads the same
# from either end and every row is centred on one x, so M1, M2, the subtrahend and the shut-off
# share one centre.
ARRAY_ROWS = half_array() + [("m2", M2_UNITS)] + half_array()[::-1]
ROW_NETS = {          # width, length, drain, gate
    "m1": (M1_W, UNIT_L, "NGF", "NIN"),
    "sub": (SUB_W, SUB_L, "ds", "ngs"),
    "shutoff": (M1_W, UNIT_L, "SU", "NIN"),
    "m2": (M2_W, M2_L, "d2", "NGT"),
    "load": (arrays.SUB_LOAD_W, arrays.SUB_LOAD_L, "VSS", "ngs"),
}
TRUNKS = ["NIN", "NGF", "NGT", "d2", "SU", "ngs", "ds", "VSS"]
TRUNK_PITCH = 2.0
BUS_H = 0.14
M2_BUS_H = 0.37     # M2's vias come every 2.3 um, so its buses are as tall as the via pads


def row_nets(units, drain):
    """(gates, diffusions) of a row of units between two dummies, sources at both ends.

    With an odd count the last diffusion is a drain, so the right dummy is left out here; the
    caller draws it on a diffusion of its own.
    """
    sd = ["VSS"] + [drain if k % 2 else "VSS" for k in range(units + 1)]
    if units % 2:
        return ["VSS"] + ["x"] * units, sd
    return ["VSS"] + ["x"] * units + ["VSS"], sd + ["VSS"]


def row_span(kind, units):
    """Distances from the array's centre to the left and right ends of a row's diffusion.

    The active gates centre on the array's centre, whatever dummies stand beside them.
    """
    length = ROW_NETS[kind][1]
    pitch = length + SD_LENGTH
    gates, _ = row_nets(units, "x")
    left = SD_LENGTH + (1 + (units - 1) / 2) * pitch + length / 2
    right = len(gates) * pitch + SD_LENGTH - left
    if units % 2:
        right += DUMMY_GAP + pitch + SD_LENGTH
    return left, right


def draw_array(layout):
    """M1, M2, the fixed subtrahend and the shut-off in one array; pins on the top edge."""
    c = Canvas(layout, "iref_core_array")
    width = 2 * max(max(row_span(kind, units)) for kind, units in ARRAY_ROWS)
    margin = 1.5
    x_mid = margin + 1.0 + width / 2
    trunk_x = {net: snap(x_mid + (i - (len(TRUNKS) - 1) / 2) * TRUNK_PITCH) for i, net in enumerate(TRUNKS)}
    bus_x = (min(trunk_x.values()) - 1.0, max(trunk_x.values()) + 1.0)
    vias2 = {net: [] for net in TRUNKS}
    c.rows = []

    x_left = x_mid - width / 2 - 1.0
    x_right = x_mid + width / 2 + 1.0
    y = margin
    tap_strip(c, "p", x_left, y, x_right)
    taps = [y]
    for kind, units in ARRAY_ROWS:
        w, length, drain, gate = ROW_NETS[kind]
        gates, sd = row_nets(units, drain)
        gates = [gate if net == "x" else net for net in gates]
        lone_dummy = units % 2 == 1
        row_width = len(gates) * (length + SD_LENGTH) + SD_LENGTH
        x0 = snap(x_mid - row_span(kind, units)[0])
        y0 = y + TAP_H + TAP_BELOW
        rows = [Row(c, "n", x0, y0, w, length, gates, sd)]
        if lone_dummy:
            x_dummy = x0 + row_width + DUMMY_GAP
            rows.append(Row(c, "n", x_dummy, y0, w, length, ["VSS"], ["VSS", "VSS"]))
            c.box("nsdm", x0 + row_width, y0 - 0.125, x_dummy, y0 + w + 0.125)
        row = rows[0]
        c.rows.append((kind, row))
        y_tap = y0 + w + TAP_ABOVE

        for part in rows:
            # sources down to the tap below
            for sx, net in zip(part.sd_x, part.sd):
                if net == "VSS":
                    c.box("met1", sx - 0.115, y + TAP_H / 2, sx + 0.115, y0 + w)

            # dummy gates up to the tap above in local interconnect
            for gx, net in zip(part.gate_x, part.gates):
                if net == "VSS":
                    c.box("li", gx + length / 2 - 0.2, part.gate_li_y[0], gx + length / 2 + 0.2, y_tap + 0.2)

        # drains to a metal 2 bus across the middle of the diffusion
        bus_h = M2_BUS_H if kind == "m2" else BUS_H
        y_drain = snap(y0 + w / 2)
        for sx, net in zip(row.sd_x, sd):
            if net == drain:
                c.via1(sx, y_drain)
        c.box("met2", min(row.sd_x[0], bus_x[0]), y_drain - bus_h / 2, max(row.sd_x[-1], bus_x[1]), y_drain + bus_h / 2)
        vias2[drain].append(y_drain)

        # The row's gates are joined by their local interconnect strap. Only the gates under the
        # trunks reach metal 2, so no long gate bus runs beside the drain bus (NIN beside SU
        # coupled 0.1 pF into the injector gate with one).
        y_gate = snap((row.gate_li_y[0] + row.gate_li_y[1]) / 2)
        active = [gx for gx, net in zip(row.gate_x, gates) if net == gate]
        centre = min(active, key=lambda gx: abs(gx + length / 2 - x_mid))
        tapped = [gx for gx in active if bus_x[0] <= gx + length / 2 <= bus_x[1]] or [centre]
        for gx in tapped:
            xm = gx + length / 2
            c.li_to_met1(xm - 0.25, row.gate_li_y[0], xm + 0.25, row.gate_li_y[1])
            c.via1(xm, y_gate)
        c.box("met2", min(tapped[0], bus_x[0]), y_gate - bus_h / 2, max(tapped[-1] + length, bus_x[1]), y_gate + bus_h / 2)
        vias2[gate].append(y_gate)

        tap_strip(c, "p", x_left, y_tap, x_right)
        taps.append(y_tap)
        y = y_tap

    # VSS taps joined at both ends by metal 1 and through a metal 3 trunk
    for x in (x_left, x_right - 0.29):
        c.box("met1", x, taps[0], x + 0.29, taps[-1] + TAP_H)
    for yt in taps:
        c.via1(trunk_x["VSS"], yt + TAP_H / 2)
        vias2["VSS"].append(snap(yt + TAP_H / 2))

    top = y + TAP_H + 3.0
    pins = {}
    for net, x in trunk_x.items():
        ys = vias2[net]
        for yv in ys:
            c.via2(x, yv)
        c.box("met3", x - 0.15, min(ys) - 0.165, x + 0.15, top - 1.5)
        c.via2(x, top - 1.5)
        c.box("met2", x - 0.25, top - 1.75, x + 0.25, top)
        pins[net] = [db.DBox(x - 0.25, top - 0.5, x + 0.25, top)]

    c.box("hvi", x_left - 0.5, margin - 0.5, x_right + 0.5, y + TAP_H + 0.5)
    c.width, c.height = x_right + 1.5, top
    return c, pins


# Core: the blocks in a row under a routing channel, the PMOS block above it

CHANNEL_PITCH = 0.8
BLOCK_GAP = 2.0
PORTS = ["VDD", "VSS", "PG", "PC", "NGF", "NGT", "ND", "NGD", "NCAS", "PD", "RUN"]


def draw_core(layout, blocks):
    """blocks: ((canvas, pins) of the array, small NMOS, resistors, PMOS); returns the top canvas."""
    top = Canvas(layout, "iref_core")
    bottom_blocks, (pmos, pmos_pins) = blocks[:3], blocks[3]

    # bottom row, pin edges aligned on one line
    heights = [canvas.cell.dbbox().top for canvas, _ in bottom_blocks]
    channel_bottom = max(heights)
    x = 0.0
    up = []
    for (canvas, pins), height in zip(bottom_blocks, heights):
        box = canvas.cell.dbbox()
        dx, dy = x - box.left, channel_bottom - height
        top.place(canvas, dx, dy)
        for net, boxes in pins.items():
            for pin in boxes:
                up.append((net, pin.left + dx, pin.right + dx, channel_bottom))
        x = box.right + dx + BLOCK_GAP
    width = x - BLOCK_GAP

    # one metal 3 track a net; nets that reach the PMOS block run nearest to it
    down_nets = set(pmos_pins)
    nets = sorted({net for net, *_ in up} | down_nets, key=lambda n: (n in down_nets, n))
    track = {net: channel_bottom + 1.0 + i * CHANNEL_PITCH for i, net in enumerate(nets)}
    channel_top = channel_bottom + 2.0 + len(nets) * CHANNEL_PITCH

    # PMOS block over the middle of the row, moved step by step until no stub from above meets
    # one from below
    pbox = pmos.cell.dbbox()
    centred = (width - pbox.width()) / 2
    steps = sorted(range(-int(2 * centred), int(2 * centred) + 1), key=abs)
    for step in steps:
        dx = snap(centred + step * 0.5) - pbox.left
        down = [(net, b.left + dx, b.right + dx, channel_top) for net, boxes in pmos_pins.items() for b in boxes]
        if not any(n1 != n2 and a0 < b1 + 0.3 and b0 < a1 + 0.3 and track[n2] < track[n1] + 0.7
                   for n1, a0, a1, _ in up for n2, b0, b1, _ in down):
            break
    else:
        raise RuntimeError("no place for the PMOS block clears the channel")
    top.place(pmos, dx, channel_top - pbox.bottom)

    # stubs, vias and tracks
    for net, x0, x1, y_edge in up + down:
        xm, yt = (x0 + x1) / 2, track[net]
        if y_edge < yt:
            top.box("met2", x0, y_edge - 0.5, x1, yt + 0.2)
        else:
            top.box("met2", x0, yt - 0.2, x1, y_edge + 0.5)
        top.via2(xm, yt)
    for net in nets:
        xs = [(x0 + x1) / 2 for n, x0, x1, _ in up + down if n == net]
        # a port with a single stub (PD) still needs met3's minimum area
        x_end = max(max(xs) + 0.3, min(xs) + 0.6)
        top.box("met3", min(xs) - 0.3, track[net] - 0.15, x_end, track[net] + 0.15)
        if net in PORTS:
            top.label("met3", net, min(xs), track[net])
    return top


def main():
    import nmos_small
    import pmos
    import resistors

    layout = db.Layout()
    layout.dbu = 0.001
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/iref_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    blocks = [draw_array(layout), nmos_small.draw(layout), resistors.draw(layout), pmos.draw(layout)]
    top = draw_core(layout, blocks)
    layout.write(str(out))
    return top


if __name__ == "__main__":
    main()
