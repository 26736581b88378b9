# ------------------------------------------------------------------------------
# ota_fc.py              placement and routing of the folded-cascode OTA
# ------------------------------------------------------------------------------
from pathlib import Path

import klayout.db as db

from amats.errors import AmatsError
from amats.layout import primitives as prim
from amats.layout import router
from amats.sizing import read_sizing
from amats.topology import OTA_FC, PINS

TOP = "ota_fc"

# Matched pairs sit side by side, and the bias devices take the left end.
NMOS_ROW    = ("MB7", "MB4", "MB2", "MB1", "M3", "M1", "M2", "M8", "M9", "M10", "M11")
PMOS_ROW    = ("MB6", "MB3", "MB5", "M6", "M7", "M4", "M5")
RAILS       = {"n": "VSS", "p": "VDD"}
CHANNEL_GAP = 200
PREFERRED   = {"gate": 0.25, "source": 0.5, "drain": 0.75}    # stub place along its bar


class LayoutError(AmatsError):
    pass


def _devices(layout, sizes, names, polarity):
    devices = []
    for name in names:
        connection = next(one for one in OTA_FC if one.name == name)
        size = sizes[name]
        if prim.KINDS[size.kind][0] != polarity:
            raise LayoutError(f"{name} is a {size.kind}, which does not belong in the {polarity}MOS row")
        rail = RAILS[polarity]
        if rail in (connection.drain, connection.gate):
            raise LayoutError(f"{name}: only a source may sit on the {rail} rail")
        finger_w = prim.um(size.finger_w)
        mos = prim.mosfet(layout, f"{TOP}_{name}", size.kind, finger_w, prim.um(size.l), size.nf,
                          source_on_rail=connection.source == rail)
        devices.append((connection, mos))
    return devices


def _row_positions(devices, total):
    width = sum(mos.width for _, mos in devices)
    x = (total - width) // 2 // prim.GRID * prim.GRID
    positions = []
    for _, mos in devices:
        positions.append(x)
        x += mos.width
    return positions


def _stubs(devices, positions, trans_of):
    stubs = []
    for (connection, mos), x in zip(devices, positions):
        trans = trans_of(x)
        for terminal, bar in mos.bars.items():
            if bar is None:
                continue
            low, high = mos.stub_ranges[terminal]
            preferred = low + round((high - low) * PREFERRED[terminal] / prim.GRID) * prim.GRID
            stubs.append(router.Stub(getattr(connection, terminal), x + low, x + high, x + preferred,
                                     (trans * bar).center().y))
    return stubs


def _nets(devices):
    return [getattr(connection, terminal)
            for connection, mos in devices for terminal, bar in mos.bars.items() if bar is not None]


def _pin(canvas, net, box):
    canvas.rect("met1_pin", box.left, box.bottom, box.right, box.top)
    centre = box.center()
    canvas.label("met1_label", net, prim.snap(centre.x), prim.snap(centre.y))


def build(sizes):
    """The whole ota_fc in a new layout: (layout, top cell)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    canvas = prim.Canvas(layout, top)

    # devices and rows
    nmos = _devices(layout, sizes, NMOS_ROW, "n")
    pmos = _devices(layout, sizes, PMOS_ROW, "p")
    placed = {one.name for one, _ in nmos + pmos}
    if placed != {one.name for one in OTA_FC}:
        raise LayoutError(f"the rows leave out {sorted({one.name for one in OTA_FC} - placed)}")
    total = max(sum(mos.width for _, mos in row) for row in (nmos, pmos))
    nmos_x = _row_positions(nmos, total)
    pmos_x = _row_positions(pmos, total)

    # channel, bottom up: the NMOS row, its tracks, the PMOS row mirrored on top
    nmos_top = max(mos.top for _, mos in nmos)
    pmos_top = max(mos.top for _, mos in pmos)
    lower = _stubs(nmos, nmos_x, lambda x: db.Trans(x, 0))
    reached = [(stub.net, False) for stub in lower] + [(net, True) for net in _nets(pmos)]
    order = router.track_order(reached)
    channel_bottom = nmos_top + CHANNEL_GAP
    channel_top = channel_bottom + (len(order) - 1) * router.TRACK_PITCH + router.TRACK + CHANNEL_GAP
    pmos_y = channel_top + pmos_top

    def pmos_trans(x):
        return db.Trans(db.Trans.M0, x, pmos_y)

    upper = _stubs(pmos, pmos_x, pmos_trans)
    stubs = lower + upper
    centres = router.place_tracks(stubs, order, channel_bottom)
    router.allocate(stubs)

    # instances, taps and the n-well
    for (_, mos), x in zip(nmos, nmos_x):
        top.insert(db.CellInstArray(mos.cell.cell_index(), db.Trans(x, 0)))
    for (_, mos), x in zip(pmos, pmos_x):
        top.insert(db.CellInstArray(mos.cell.cell_index(), pmos_trans(x)))
    substrate_tap, vss_rail = prim.tap_strip(layout, f"{TOP}_ptap", "n", total)
    well_tap, vdd_rail = prim.tap_strip(layout, f"{TOP}_ntap", "p", total)
    top.insert(db.CellInstArray(substrate_tap.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(well_tap.cell_index(), pmos_trans(0)))
    widest = max(mos.finger_w for _, mos in pmos)
    well = pmos_trans(0) * db.Box(0, prim.RAIL_BOT, total, widest + prim.NWELL_DIFF)
    canvas.rect("nwell", well.left, well.bottom, well.right, well.top)

    # routing and pins
    tracks = router.draw(canvas, stubs, centres)
    rails = {"VSS": vss_rail, "VDD": pmos_trans(0) * vdd_rail}
    for net in PINS:
        box = rails[net] if net in rails else tracks.get(net)
        if box is None:
            raise LayoutError(f"the pin {net} reaches no track or rail")
        _pin(canvas, net, box)
    return layout, top


def write_layout(sizing_path, gds_path):
    sizes = read_sizing(sizing_path)
    try:
        layout, top = build(sizes)
    except (LayoutError, router.RoutingError, ValueError) as error:
        raise LayoutError(f"{sizing_path}: {error}") from error
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    return layout, top
