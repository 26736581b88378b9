# ------------------------------------------------------------------------------
# test_layout_ota.py     placement, routing and rail drop of the ota_fc block
# ------------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

from amats.layout import ota_fc, rails, router
from amats.layout import primitives as prim
from amats.cli import main
from amats.sizing import read_sizing
from amats.topology import DEVICES, OTA_FC, PINS, RESISTORS, connection

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "tests" / "cases" / "sizing_v1_provisional.toml"
EDGES = ROOT / "tests" / "cases" / "sizing_range_edges.toml"


@pytest.fixture(scope="module", params=[SIZING, EDGES], ids=["v1", "edges"])
def block(request):
    """(sizes, layout, top); the layout is kept, since a cell dies with it."""
    sizes = read_sizing(request.param)
    layout, top = ota_fc.build(sizes)
    return sizes, layout, top


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*prim.LAYERS[name])))


def instances(layout, top):
    return {layout.cell(inst.cell_index).name: inst for inst in top.each_inst()}


def labels(layout, top):
    """(layer name, text, point) of every text in the block, subcells included."""
    names = {layout.layer(*spec): name for name, spec in prim.LAYERS.items()}
    found = []
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text.trans.disp
                found.append((names.get(index, str(layout.get_info(index))), shape.text.string, point))
            shapes.next()
    return found


# ------------------------------------------------------------------------------
# Devices and pins
# ------------------------------------------------------------------------------

def test_every_device_placed_once(block):
    sizes, layout, top = block
    placed = [layout.cell(inst.cell_index).name for inst in top.each_inst()]
    devices = [name for name in placed if not name.startswith(f"{ota_fc.TOP}_tap")]
    assert sorted(devices) == sorted(f"{ota_fc.TOP}_{device.name}" for device in DEVICES)


def test_gates_and_resistor_bodies(block):
    sizes, layout, top = block
    gates = region(layout, top, "poly") & region(layout, top, "diff")
    assert gates.count() == sum(sizes[device.name].nf + 2 for device in OTA_FC)
    for resistor in RESISTORS:
        size = sizes[resistor.name]
        cell = layout.cell(f"{ota_fc.TOP}_{resistor.name}")
        markers = [polygon.bbox() for polygon in region(layout, cell, "polyres").each()]
        assert len(markers) == size.bodies
        assert all(max(box.width(), box.height()) == prim.um(size.body_l) for box in markers)


def test_five_pin_labels(block):
    sizes, layout, top = block
    found = labels(layout, top)
    assert sorted(text for _, text, _ in found) == sorted(PINS)
    own = [shape.text.string for shape in top.shapes(layout.layer(*prim.LAYERS["met1_label"])).each() if shape.is_text()]
    assert sorted(own) == sorted(PINS)
    pins, metal = region(layout, top, "met1_pin"), region(layout, top, "met1")
    for layer, text, point in found:
        spot = db.Region(db.Box(point, point).enlarged(1))
        assert layer == "met1_label", text
        assert not (pins & spot).is_empty() and not (metal & spot).is_empty(), text


def test_supply_pins_at_pair_axes(block):
    sizes, layout, top = block
    placed = instances(layout, top)
    points = {text: point for _, text, point in labels(layout, top)}
    m4, m5 = (placed[f"{ota_fc.TOP}_{name}"].bbox() for name in ("M4", "M5"))
    m10, m11 = (placed[f"{ota_fc.TOP}_{name}"].bbox() for name in ("M10", "M11"))
    assert points["VDD"].x == prim.snap(m4.center().x) == prim.snap(m5.center().x)
    assert points["VSS"].x == max(m10.left, m11.left)


def test_matched_pairs_side_by_side(block):
    sizes, layout, top = block
    placed = instances(layout, top)
    for first, second in ota_fc.PAIRS:
        one, other = (placed[f"{ota_fc.TOP}_{name}"].bbox() for name in (first, second))
        if one.bottom == other.bottom:
            left, right = sorted((one, other), key=lambda box: box.left)
            assert left.right == right.left, (first, second)
        else:
            assert (one.left, one.right) == (other.left, other.right), (first, second)
            assert (one & other).height() == prim.RAIL_TOP - prim.RAIL_BOT, (first, second)


def test_supply_rails_joined(block):
    sizes, layout, top = block
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    chain = [l2n.make_layer(layout.layer(*prim.LAYERS[name]), name)
             for name in ("met1", "via", "met2", "via2", "met3")]
    for layer in chain:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    points = {text: point for _, text, point in labels(layout, top)}
    vdd = l2n.probe_net(chain[0], points["VDD"]).cluster_id
    vss = l2n.probe_net(chain[0], points["VSS"]).cluster_id
    taps = [inst.bbox() for name, inst in instances(layout, top).items() if name.startswith(f"{ota_fc.TOP}_tap")]
    # row 0 has the VSS rail; the PMOS rows above share a VDD rail in pairs
    rails = 1 + len(ota_fc.ROWS) // 2
    assert len(taps) == rails
    nets = [l2n.probe_net(chain[0], db.Point(box.center().x, (box.bottom + box.top) // 2)).cluster_id for box in taps]
    assert sorted(nets) == sorted([vss] + [vdd] * (rails - 1)) and vdd != vss


def beyond_taps(layout, cell):
    """Diffusion out of the latch-up reach of every tap licon of the other implant."""
    licons = region(layout, cell, "licon") & region(layout, cell, "tap")
    diff = region(layout, cell, "diff")
    missed = db.Region()
    for own, other in (("nsdm", "psdm"), ("psdm", "nsdm")):
        reach = (licons & region(layout, cell, other)).sized(prim.LATCHUP)
        missed += (diff & region(layout, cell, own)) - reach
    return missed


def test_diffusion_within_tap_reach(block):
    sizes, layout, top = block
    assert not region(layout, top, "diff").is_empty()
    assert beyond_taps(layout, top).is_empty()


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def rows_with(change):
    rows = [list(row) for row in ota_fc.ROWS]
    change(rows)
    return tuple(tuple(row) for row in rows)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[5].remove("MB5"), "leave out"),
    (lambda rows: rows[0].append("M3"), "more than once"),
    (lambda rows: rows[4].append("M12"), "lacks"),
    (lambda rows: rows[0].insert(0, rows[0].pop(rows[0].index("M2"))), "apart"),
    (lambda rows: rows[3].append(rows[0].pop(rows[0].index("RS"))), "substrate"),
    (lambda rows: rows[4].append(rows[0].pop(rows[0].index("MB7"))), "does not belong"),
    (lambda rows: rows.insert(1, ["MB7"]) or rows[0].remove("MB7"), "share a rail"),
])
def test_rows_follow_topology(block, change, message):
    sizes, _, _ = block
    with pytest.raises(ota_fc.LayoutError, match=message):
        ota_fc.build(sizes, rows_with(change))


# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------

def riser(net, low_y, high_y, preferred=5000):
    return router.Riser(net, [low_y, high_y], [], [], 0, 20000, preferred)


def test_risers_beside_each_other_keep_apart():
    first, second = riser("a", 0, 9000), riser("b", 4000, 12000)
    router.allocate_risers([first, second], [])
    assert abs(first.x - second.x) >= router.RISER_PITCH


def test_risers_one_above_the_other_share_x():
    first, second = riser("a", 0, 4000), riser("b", 8000, 12000)
    router.allocate_risers([first, second], [])
    assert first.x == second.x == 5000


@pytest.mark.parametrize("stub_x", [4800, 5200])
def test_riser_clears_a_stub_at_its_pad(stub_x):
    stub = router.Stub("c", 0, 20000, stub_x, 0, track_y=2000, x=stub_x)
    one = riser("a", 1000, 9000)
    router.allocate_risers([one], [stub])
    assert abs(one.x - stub_x) >= router.RISER_CLEAR


def test_riser_without_room_fails():
    stubs = [router.Stub("c", 0, 1000, x, 0, track_y=2000, x=x) for x in (0, 400, 800)]
    with pytest.raises(router.RoutingError):
        router.allocate_risers([router.Riser("a", [1000, 9000], [], [], 0, 800, 400)], stubs)


def test_riser_vias():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("dut")
    one = router.Riser("a", [1000, 9000], [15000], [20000], 0, 20000, 5000, x=5000)
    router.draw_riser(prim.Canvas(layout, cell), one)
    assert region(layout, cell, "via2").count() == 3
    assert region(layout, cell, "via").count() == 2
    met3 = region(layout, cell, "met3").bbox()
    assert met3.bottom == 1000 - router.VIA2 // 2 - router.M3_VIA2_END
    assert met3.top == 20000 + router.VIA2 // 2 + router.M3_VIA2_END
    assert met3.width() == router.RISER and met3.center().x == 5000


# ------------------------------------------------------------------------------
# Rail drop
# ------------------------------------------------------------------------------

NETLIST = """* test
.subckt ota_fc VDD VSS INP INN OUT
X0 f1__a_1t1 vbp__a_2t1 VDD__l0t1 VDD__l0t2 sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28
+ as=0.7 ps=5.28 w=5 l=2
X1 VDD__l0t3 vbp__a_2t2 f1__a_1t2 VDD__l0t2 sky130_fd_pr__pfet_01v8 w=5 l=2
X2 f2__a_3t1 vbp VDD__l0t4 VDD__l0t2 sky130_fd_pr__pfet_01v8 w=5 l=2
X3 VDD__l0t5 VDD__l0t5 VDD__l0t5 VDD__l0t2 sky130_fd_pr__pfet_01v8 w=5 l=2
X4 rs VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
R0 VDD__l0t1 VDD__l0t3 0.5
.ends ota_fc
"""


class Size:
    finger_w, l = 5.0, 2.0

    def __init__(self, nf):
        self.nf = nf


def test_fingers_in_either_order():
    fingers = rails.read_fingers(NETLIST)
    assert [finger.name for finger in fingers] == ["X0", "X1", "X2", "X3"]
    assert rails.fingers_of(fingers, connection("M4"), Size(2)) == [("X0", "VDD__l0t1"), ("X1", "VDD__l0t3")]
    assert rails.fingers_of(fingers, connection("M5"), Size(1)) == [("X2", "VDD__l0t4")]
    assert rails.subckt_pins(NETLIST) == ["VDD", "VSS", "INP", "INN", "OUT"]


@pytest.mark.parametrize("nf", [1, 3])
def test_finger_count_must_agree(nf):
    with pytest.raises(rails.RailError):
        rails.fingers_of(rails.read_fingers(NETLIST), connection("M4"), Size(nf))


@pytest.mark.parametrize("text", [
    NETLIST.replace(".subckt ota_fc VDD VSS INP INN OUT\n", ""),
    NETLIST.replace("w=5 l=2\nX2", "w=five l=2\nX2"),
    "* nothing\n.subckt ota_fc VDD VSS INP INN OUT\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(rails.RailError):
        rails.subckt_pins(text)
        rails.read_fingers(text)


def drop(referred_uv, name="M4"):
    return rails.Drop(name, name + "b", 1.0 + referred_uv * 1e-6, 1.0, 1.0)


@pytest.mark.parametrize("referred, over", [(99.9, False), (100.1, True), (-99.9, False), (-100.1, True)])
def test_limit(referred, over):
    assert (rails.over_limit([drop(referred)]) is not None) == over


@pytest.mark.parametrize("values", [(-30.0, 20.0), (20.0, -30.0), (30.0, -20.0), (-20.0, 30.0)])
def test_worst_pair_in_both_orders(values):
    results = [drop(value, f"M{n}") for n, value in enumerate(values)]
    assert abs(rails.worst(results).referred_uv) == pytest.approx(30.0)


def test_missing_netlist_fails(tmp_path):
    assert main(["rails", str(tmp_path / "none.spice"), str(SIZING)]) == 1


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def sizing_text(**changes):
    """A small valid sizing of every device, with changes {device: {key: value}}."""
    lines = []
    for device in DEVICES:
        default = {"kind": device.kind, "l": 10.0} if device in RESISTORS else \
            {"kind": device.kind, "w": 2.0, "l": 0.5, "nf": 2}
        entry = default | changes.get(device.name, {})
        if entry.get("drop"):
            continue
        lines.append(f"[device.{device.name}]")
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def test_missing_sizing_fails(tmp_path):
    out = tmp_path / "ota_fc.gds"
    assert main(["layout", str(tmp_path / "none.toml"), str(out)]) != 0
    assert not out.exists()


@pytest.mark.parametrize("text", [
    "[device.M1\nkind = ",
    sizing_text(M7={"drop": True}),
    sizing_text(RS={"drop": True}),
    sizing_text(M3={"nf": 0}),
    sizing_text(M4={"l": 0.1234}),
    sizing_text(M6={"kind": "pfet_01v8"}),
    sizing_text(MB1={"w": "wide"}),
    sizing_text(RS={"l": 0.5}),
])
def test_garbled_sizing_fails(tmp_path, text):
    sizing, out = tmp_path / "sizing.toml", tmp_path / "ota_fc.gds"
    sizing.write_text(text)
    assert main(["layout", str(sizing), str(out)]) != 0
    assert not out.exists()


@pytest.mark.parametrize("changes", [{}, {"RS": {"l": 20.0, "bodies": 2}}, {"RS": {"l": 30.0, "bodies": 3}}])
def test_small_sizing_draws(tmp_path, changes):
    sizing, out = tmp_path / "sizing.toml", tmp_path / "ota_fc.gds"
    sizing.write_text(sizing_text(**changes))
    assert main(["layout", str(sizing), str(out)]) == 0
    assert out.stat().st_size > 0


@pytest.mark.parametrize("widest, past", [("w = 13.860", "w = 13.865"), ("w = 27.720", "w = 27.730")])
def test_finger_past_tap_reach_fails(tmp_path, widest, past):
    sizing, out = tmp_path / "sizing.toml", tmp_path / "ota_fc.gds"
    text = EDGES.read_text()
    assert widest in text
    sizing.write_text(text.replace(widest, past))
    assert main(["layout", str(sizing), str(out)]) != 0
    assert not out.exists()


def test_provisional_sizing_draws(tmp_path):
    out = tmp_path / "ota_fc.gds"
    assert main(["layout", str(SIZING), str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    assert layout.cell(ota_fc.TOP) is not None
