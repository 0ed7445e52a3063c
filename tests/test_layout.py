import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import iref_core  # noqa: E402
import nmos_small  # noqa: E402
import pmos  # noqa: E402
import resistors  # noqa: E402


@pytest.fixture(scope="module")
def array_rows():
    layout = db.Layout()
    layout.dbu = 0.001
    canvas, _ = iref_core.draw_array(layout)
    return canvas.rows


@pytest.fixture(scope="module")
def core():
    layout = db.Layout()
    layout.dbu = 0.001
    blocks = [iref_core.draw_array(layout), nmos_small.draw(layout), resistors.draw(layout), pmos.draw(layout)]
    return layout, iref_core.draw_core(layout, blocks)


def schematic_ports():
    lines = (ROOT / "spice" / "iref_core.spice").read_text().splitlines()
    return next(line for line in lines if line.startswith(".subckt")).split()[2:]


def centroids(rows):
    """{kind: (x, y)} of the active gates as drawn, one weight a finger."""
    sums = {}
    for kind, row in rows:
        gate = iref_core.ROW_NETS[kind][3]
        for gx, net in zip(row.gate_x, row.gates):
            if net == gate:
                x, y, n = sums.get(kind, (0.0, 0.0, 0))
                sums[kind] = (x + gx + row.l / 2, y + row.y0 + row.w / 2, n + 1)
    return {kind: (x / n, y / n) for kind, (x, y, n) in sums.items()}


def test_rows_read_the_same_from_either_end():
    assert iref_core.ARRAY_ROWS == iref_core.ARRAY_ROWS[::-1]


def test_m1_m2_subtrahend_and_shutoff_share_one_centre_as_drawn(array_rows):
    centre = centroids(array_rows)
    assert set(centre) == {"m1", "m2", "sub", "shutoff", "load"}
    for kind in ("m2", "sub", "shutoff", "load"):
        assert centre[kind][0] == pytest.approx(centre["m1"][0], abs=0.01), kind
        assert centre[kind][1] == pytest.approx(centre["m1"][1], abs=0.01), kind


def schematic_units(block, prefix):
    """(drain, gate, w, l) of each unit device whose instance name starts with prefix."""
    units = []
    for line in (ROOT / "spice" / f"{block}.spice").read_text().splitlines():
        if line.startswith(f"x{prefix}"):
            fields = line.split()
            size = dict(field.split("=") for field in fields[6:])
            units.append((fields[1], fields[2], float(size["w"]), float(size["l"])))
    return units


ARRAY_UNITS = {"m1": ("iref_loop", "m1_"), "m2": ("iref_loop", "m2_"), "sub": ("iref_subtract", "ms_"),
               "shutoff": ("iref_startup", "ms3_"), "load": ("iref_subtract", "msl_")}


@pytest.mark.parametrize("kind", sorted(ARRAY_UNITS))
def test_array_draws_every_schematic_unit(array_rows, kind):
    units = schematic_units(*ARRAY_UNITS[kind])
    assert len(set(units)) == 1, kind
    drain, gate, w, length = units[0]
    assert iref_core.ROW_NETS[kind] == (pytest.approx(w), pytest.approx(length), drain, gate)
    drawn = sum(row.gates.count(gate) for row_kind, row in array_rows if row_kind == kind)
    assert drawn == len(units)


def test_subtrahend_rows_are_spread_evenly():
    counts = [units for kind, units in iref_core.ARRAY_ROWS if kind == "sub"]
    assert max(counts) - min(counts) <= 1
    assert iref_core.spread(130, 4) == [33, 32, 32, 33]
    assert iref_core.spread(9, 4) == [3, 2, 2, 2]
    assert iref_core.spread(10, 4) == [3, 2, 2, 3]


def test_m7_stack_draws_every_schematic_unit_and_reads_the_same_from_either_end():
    units = schematic_units("iref_subtract", "m7_")
    assert set(units) == {("n7", "ND", nmos_small.M7_W, nmos_small.M7_L)}
    assert sum(nmos_small.M7_ROWS) == len(units)
    assert nmos_small.M7_ROWS == nmos_small.M7_ROWS[::-1]
    for count in (13, 14, 15, 16, 17):
        rows = nmos_small.m7_row_units(count)
        assert sum(rows) == count and rows == rows[::-1] and set(rows) <= {1, 2}, count


def test_m7_units_centre_on_one_x():
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = nmos_small.Canvas(layout, "m7_only")
    rows, n7_x, _ = nmos_small._m7_stack(canvas)
    assert sum(row.gates.count("ND") for row in rows) == len(schematic_units("iref_subtract", "m7_"))
    for row in rows:
        left, right = row.gate_span("ND")
        assert (left + right) / 2 == pytest.approx(n7_x, abs=0.01)


def test_m2_row_lies_between_two_m1_rows():
    kinds = [kind for kind, _ in iref_core.ARRAY_ROWS]
    middle = kinds.index("m2")
    assert kinds.count("m2") == 1 and middle == len(kinds) // 2
    assert kinds[middle - 1] == kinds[middle + 1] == "m1"


def test_pmos_mirror_copies_centre_on_the_diode_unit():
    names = [name for name, _, _ in pmos.UNITS]
    assert names[pmos.CENTRE] == "mp1"
    assert names[0].startswith("dummy") and names[-1].startswith("dummy")
    for prefix in ("mp2_", "mm_", "mpn_"):
        places = [k for k, name in enumerate(names) if name.startswith(prefix)]
        assert sum(places) / len(places) == pmos.CENTRE, prefix


def test_core_ports_are_the_schematic_ports():
    assert sorted(iref_core.PORTS) == sorted(schematic_ports())


def test_every_port_is_labelled_once_on_the_channel(core):
    layout, top = core
    texts = top.cell.shapes(top.index["met3.label"]).each()
    labels = sorted(shape.text.string for shape in texts)
    assert labels == sorted(schematic_ports())


def test_dac_gate_filter_strips_add_up_to_the_schematic_resistor():
    # LVS did not report the filter's length when it changed, so the drawn length is checked here
    lines = (ROOT / "spice" / "iref_subtract.spice").read_text().splitlines()
    fields = next(line for line in lines if line.startswith("xrgd ")).split()
    size = dict(field.split("=") for field in fields[5:])
    assert fields[1:3] == ["ND", "NGD"]
    assert resistors.FILTER_W == pytest.approx(float(size["w"]))
    assert sum(resistors.FILTER_LENGTHS) == pytest.approx(float(size["l"]))


def test_divider_strips_add_up_to_each_schematic_segment():
    lines = (ROOT / "spice" / "iref_loop.spice").read_text().splitlines()
    segments = [line.split() for line in lines if line.startswith("xrv")]
    assert [fields[0] for fields in segments] == [f"xrv{k}" for k in range(1, 9)]
    assert segments[resistors.DIVIDER_ABOVE_VB2 - 1][2] == "VB2"
    assert len(resistors.DIVIDER_SEGMENTS) == len(segments)
    for fields, strips in zip(segments, resistors.DIVIDER_SEGMENTS):
        size = dict(field.split("=") for field in fields[5:])
        assert resistors.CHAIN_W == pytest.approx(float(size["w"])), fields[0]
        assert sum(strips) == pytest.approx(float(size["l"])), fields[0]
