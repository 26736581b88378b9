# ------------------------------------------------------------------------------
# test_layout_primitives.py   device generators and the layout entry point
# ------------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db
import pytest

from amats.cli import main
from amats.layout import primitives as prim
from amats.sizing import read_sizing
from amats.topology import OTA_FC

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "ota_fc" / "sizing.toml"
KINDS = sorted(prim.KINDS)


def draw(kind, finger_w=1000, length=500, nf=4, source_on_rail=False):
    """(layout, Mos); the caller keeps the layout, since a cell dies with it."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, prim.mosfet(layout, "dut", kind, finger_w, length, nf, source_on_rail)


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*prim.LAYERS[name])))


def gates(cell):
    return region(cell, "poly") & region(cell, "diff")


def diffusions(cell):
    """The device's own diffusion first, then the dummies'."""
    return sorted(region(cell, "diff").merged().each(), key=lambda polygon: -polygon.area())


class Nets:
    """Connectivity from diffusion and poly up to met1, without devices."""

    def __init__(self, cell):
        layout = cell.layout()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layers = {name: self.l2n.make_layer(layout.layer(*prim.LAYERS[name]), name)
                  for name in ("diff", "poly", "licon", "li1", "mcon", "met1")}
        layers["sd"] = layers["diff"] - layers["poly"]
        self.l2n.register(layers["sd"], "sd")
        for name in ("sd", "poly", "licon", "li1", "mcon", "met1"):
            self.l2n.connect(layers[name])
        for lower, upper in (("sd", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1")):
            self.l2n.connect(layers[lower], layers[upper])
        self.l2n.extract_netlist()
        self.layers = layers

    def at(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        assert net is not None, f"nothing on {layer} at {point}"
        return net.cluster_id


def terminals(cell, polygon):
    """(gate centres, source and drain centres) inside one diffusion polygon."""
    inside = db.Region(polygon)
    channel = gates(cell) & inside
    pieces = inside - region(cell, "poly")
    return [box.center() for box in map(db.Polygon.bbox, channel.each())], \
           [box.center() for box in map(db.Polygon.bbox, pieces.each())]


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("nf", [1, 2, 5, 12])
def test_finger_count(kind, nf):
    layout, mos = draw(kind, nf=nf)
    own, *dummies = diffusions(mos.cell)
    assert gates(mos.cell).count() == nf + 2
    assert (gates(mos.cell) & db.Region(own)).count() == nf
    assert len(dummies) == 2


@pytest.mark.parametrize("finger_w, length", [(420, 150), (6000, 4000), (1330, 350)])
def test_finger_size(finger_w, length):
    layout, mos = draw("nfet_01v8", finger_w, length, nf=3)
    for polygon in gates(mos.cell).each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (length, finger_w)


@pytest.mark.parametrize("length", [150, 275, 355, 1005])
def test_on_grid(length):
    layout, mos = draw("pfet_01v8_lvt", 755, length, nf=3)
    for index in layout.layer_indexes():
        for shape in mos.cell.shapes(index).each():
            box = shape.bbox()
            assert all(value % prim.GRID == 0 for value in (box.left, box.bottom, box.right, box.top)), shape


def test_off_grid_size_fails():
    with pytest.raises(ValueError):
        prim.um(0.4225)


# ------------------------------------------------------------------------------
# Dummies and bars
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("source_on_rail", [False, True])
def test_end_dummies_on_rail(kind, source_on_rail):
    layout, mos = draw(kind, nf=3, source_on_rail=source_on_rail)
    nets = Nets(mos.cell)
    rail = nets.at("met1", mos.rail.center())
    own, *dummies = diffusions(mos.cell)
    left, right = sorted(dummies, key=lambda polygon: polygon.bbox().left)
    assert right.bbox().left > own.bbox().right and left.bbox().right < own.bbox().left
    for dummy in dummies:
        channel, pieces = terminals(mos.cell, dummy)
        assert len(channel) == 1 and len(pieces) == 2
        assert nets.at("poly", channel[0]) == rail
        assert all(nets.at("sd", point) == rail for point in pieces)


@pytest.mark.parametrize("source_on_rail", [False, True])
def test_terminal_bars(source_on_rail):
    layout, mos = draw("nfet_01v8", nf=4, source_on_rail=source_on_rail)
    nets = Nets(mos.cell)
    rail = nets.at("met1", mos.rail.center())
    own = diffusions(mos.cell)[0]
    channel, pieces = terminals(mos.cell, own)
    pieces.sort(key=lambda point: point.x)
    gate = nets.at("met1", mos.bars["gate"].center())
    drain = nets.at("met1", mos.bars["drain"].center())
    source = rail if source_on_rail else nets.at("met1", mos.bars["source"].center())
    assert len({rail, gate, drain, source}) == 3 + (not source_on_rail)
    assert all(nets.at("poly", point) == gate for point in channel)
    assert [nets.at("sd", point) for point in pieces] == [source, drain, source, drain, source]
    assert (mos.bars["source"] is None) == source_on_rail


# ------------------------------------------------------------------------------
# Implants, wells and threshold
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", KINDS)
def test_lvtn_only_on_lvt(kind):
    layout, mos = draw(kind, length=500)
    lvtn = region(mos.cell, "lvtn")
    if kind == "pfet_01v8_lvt":
        assert (gates(mos.cell).sized(prim.LVTN_DIFF) - lvtn).is_empty()
    else:
        assert lvtn.is_empty()


@pytest.mark.parametrize("kind", KINDS)
def test_well_and_implant(kind):
    layout, mos = draw(kind)
    diff, nwell = region(mos.cell, "diff"), region(mos.cell, "nwell")
    own, other = ("psdm", "nsdm") if kind.startswith("pfet") else ("nsdm", "psdm")
    assert (diff.sized(prim.IMPLANT_DIFF) - region(mos.cell, own)).is_empty()
    assert (diff & region(mos.cell, other)).is_empty()
    if kind.startswith("pfet"):
        assert (diff.sized(prim.NWELL_DIFF) - nwell).is_empty()
    else:
        assert nwell.is_empty()


@pytest.mark.parametrize("polarity, implant", [("n", "psdm"), ("p", "nsdm")])
def test_tap_strip(polarity, implant):
    layout = db.Layout()
    layout.dbu = 0.001
    cell, rail = prim.tap_strip(layout, "tap", polarity, 20000)
    tap = region(cell, "tap")
    assert not tap.is_empty() and (tap - rail).is_empty()
    assert (tap.sized(prim.IMPLANT_DIFF) - region(cell, implant)).is_empty()
    assert region(cell, "licon").count() > 10
    if polarity == "p":
        assert (tap.sized(prim.NWELL_DIFF) - region(cell, "nwell")).is_empty()
    else:
        assert region(cell, "nwell").is_empty()


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def test_missing_sizing_fails(tmp_path):
    out = tmp_path / "ota_fc.gds"
    assert main(["layout", str(tmp_path / "none.toml"), str(out)]) != 0
    assert not out.exists()


def sizing_text(**changes):
    """A small valid sizing of every device, with changes {device: {key: value}}."""
    lines = []
    for device in OTA_FC:
        entry = {"kind": device.kind, "w": 2.0, "l": 0.5, "nf": 2} | changes.get(device.name, {})
        if entry.get("drop"):
            continue
        lines.append(f"[device.{device.name}]")
        lines += [f"{key} = {value!r}".replace("'", '"') for key, value in entry.items()]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text", [
    "[device.M1\nkind = ",
    sizing_text(M7={"drop": True}),
    sizing_text(M3={"nf": 0}),
    sizing_text(M4={"l": 0.1234}),
    sizing_text(M6={"kind": "pfet_01v8"}),
    sizing_text(MB1={"w": "wide"}),
])
def test_garbled_sizing_fails(tmp_path, text):
    sizing, out = tmp_path / "sizing.toml", tmp_path / "ota_fc.gds"
    sizing.write_text(text)
    assert main(["layout", str(sizing), str(out)]) != 0
    assert not out.exists()


def test_small_sizing_draws(tmp_path):
    sizing, out = tmp_path / "sizing.toml", tmp_path / "ota_fc.gds"
    sizing.write_text(sizing_text())
    assert main(["layout", str(sizing), str(out)]) == 0
    assert out.stat().st_size > 0


def test_whole_layout(tmp_path):
    out = tmp_path / "ota_fc.gds"
    assert main(["layout", str(SIZING), str(out)]) == 0
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("ota_fc")
    labels = {text.string for text in db.Texts(top.shapes(layout.layer(*prim.LAYERS["met1_label"]))).each()}
    assert labels == {"VDD", "VSS", "INP", "INN", "OUT", "IBIAS"}
    assert gates(top).count() == sum(size.nf + 2 for size in read_sizing(SIZING).values())
