# ------------------------------------------------------------------------------
# ota_fc.py              placement and routing of the folded-cascode OTA
# ------------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from amats.errors import AmatsError
from amats.layout import primitives as prim
from amats.layout import router
from amats.layout.resistor import res_high_po
from amats.sizing import read_sizing
from amats.topology import DEVICES, PINS, Resistor

TOP = "ota_fc"

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Rows from the bottom up. Rows 0 and 1 face the first channel, 2 and 3 the
# second and rows 4 and 5 the third; rows 1 and 2 share a VDD rail, as do
# rows 3 and 4. M4 and M5 stand back to back across their rail, finger over
# finger, and so do the PMOS cascodes M6 and M7, so each pair sees the same
# rail voltage at every finger.

ROWS = (
    ("MB7", "MB1", "MB2", "MB4", "MR1", "MR2", "RS", "MST4", "MST1", "M10", "M11", "M3", "M1", "M2", "M8", "M9"),
    ("M4",),
    ("M5",),
    ("M6",),
    ("M7",),
    ("MB0", "MB6", "MB5", "MRP1", "MRP2", "MB3", "MST2", "MST3"),
)
PAIRS = (("M1", "M2"), ("M4", "M5"), ("M6", "M7"), ("M8", "M9"), ("M10", "M11"), ("MRP1", "MRP2"), ("MR1", "MR2"))
FEEDS = {"VSS": ("M10", "M11"), "VDD": ("M4", "M5")}    # each supply pin sits at the axis of a pair

RAILS       = {"n": "VSS", "p": "VDD"}
CHANNEL_GAP = 200
PREFERRED   = {"gate": 0.25, "source": 0.5, "drain": 0.75}    # stub place along its bar
PAIR_SOURCE = 1.0                                             # a side-by-side pair's source stubs meet at the axis
PIN_W       = 1000
STRAP_STEP  = 1500                                            # via pitch along a rail strap
VIA_SPACE   = 170
VIA2_SPACE  = 200
OUTER_STRAP = 1600                                            # met2 and met3 of an outer rail, beyond the rail
EDGE_GAP    = 600
EDGE_STRAP  = 2000                                            # vertical strap joining rails of one supply


class LayoutError(AmatsError):
    pass


@dataclass
class Part:
    name: str
    cell: db.Cell
    width: int
    top: int                # channel side of everything drawn
    bars: dict              # terminal: met1 bar, None on the rail
    stub_ranges: dict
    nets: dict              # terminal: net
    polarity: str
    well: int               # n-well edge above y = 0, 0 for none


@dataclass
class Placed:
    part: Part
    row: int
    x: int
    mirrored: bool = False
    trans: db.Trans = field(default_factory=db.Trans)


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def _mos_part(layout, connection, size, polarity):
    if prim.KINDS[size.kind][0] != polarity:
        raise LayoutError(f"{connection.name} is a {size.kind}, which does not belong in the {polarity}MOS row")
    rail = RAILS[polarity]
    if rail in (connection.drain, connection.gate):
        raise LayoutError(f"{connection.name}: only a source may sit on the {rail} rail")
    mos = prim.mosfet(layout, f"{TOP}_{connection.name}", size.kind, prim.um(size.finger_w), prim.um(size.l),
                      size.nf, source_on_rail=connection.source == rail)
    nets = {"drain": connection.drain, "gate": connection.gate, "source": connection.source}
    well = mos.finger_w + prim.NWELL_DIFF if polarity == "p" else 0
    return Part(connection.name, mos.cell, mos.width, mos.top, mos.bars, mos.stub_ranges, nets, polarity, well)


def _resistor_part(layout, resistor, size, polarity):
    """The resistor turned a quarter, bodies along the row, its first body's free end tied to the rail."""
    rail = RAILS[polarity]
    if polarity != "n" or resistor.body != rail:
        raise LayoutError(f"{resistor.name} lies on the substrate, so it belongs in an NMOS row with its body on {rail}")
    body = res_high_po(layout, f"{TOP}_{resistor.name}_body", prim.um(size.w), prim.um(size.body_l), size.bodies)
    cell = layout.create_cell(f"{TOP}_{resistor.name}")
    canvas = prim.Canvas(layout, cell)
    length = body.outline.height()
    width = length + 2 * prim.MARGIN
    turn = db.Trans(db.Trans.R90, prim.MARGIN + length, 0)
    cell.insert(db.CellInstArray(body.cell.cell_index(), turn))
    first, last = (turn * end for end in body.ends)

    # ends, the lower one to the rail when a terminal is on it
    ends = {"minus": first, "plus": last} if resistor.minus == rail else {"plus": first, "minus": last}
    nets = {"plus": resistor.plus, "minus": resistor.minus}
    bars, ranges = {}, {}
    for terminal, pad in ends.items():
        if nets[terminal] == rail:
            canvas.rect("met1", pad.left, prim.RAIL_TOP - prim.OVERLAP, pad.right, pad.top)
            bars[terminal] = None
            continue
        bars[terminal] = pad
        ranges[terminal] = (pad.left + prim.VIA_REACH, pad.right - prim.VIA_REACH)
        if ranges[terminal][0] > ranges[terminal][1]:
            raise LayoutError(f"{resistor.name}: the {terminal} head is too short for a via")
    canvas.rect("met1", 0, prim.RAIL_BOT, width, prim.RAIL_TOP)
    top = body.outline.width()
    return Part(resistor.name, cell, width, top, bars, ranges, nets, polarity, 0)


def _parts(layout, sizes, rows):
    names = [name for row in rows for name in row]
    known = {device.name: device for device in DEVICES}
    unknown = sorted(set(names) - set(known))
    if unknown:
        raise LayoutError(f"the rows name devices that the topology lacks: {unknown}")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise LayoutError(f"the rows place {twice} more than once")
    missing = sorted(set(known) - set(names))
    if missing:
        raise LayoutError(f"the rows leave out {missing}")

    parts = []
    for index, row in enumerate(rows):
        if not row:
            raise LayoutError(f"row {index} is empty")
        polarities = {"n" if isinstance(known[name], Resistor) else prim.KINDS[sizes[name].kind][0] for name in row}
        polarity = "n" if polarities == {"n"} else "p"
        placed = []
        for name in row:
            device = known[name]
            if isinstance(device, Resistor):
                placed.append(_resistor_part(layout, device, sizes[name], polarity))
            else:
                placed.append(_mos_part(layout, device, sizes[name], polarity))
        parts.append(placed)
    for lower in range(1, len(rows) - 1, 2):
        if parts[lower][0].polarity != parts[lower + 1][0].polarity:
            raise LayoutError(f"rows {lower} and {lower + 1} share a rail but not a polarity")
    return parts


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def _place(parts):
    """Every part with its row and x, rows centred on the widest."""
    total = max(sum(part.width for part in row) for row in parts)
    placed = {}
    for index, row in enumerate(parts):
        x = (total - sum(part.width for part in row)) // 2 // prim.GRID * prim.GRID
        for part in row:
            placed[part.name] = Placed(part, index, x)
            x += part.width
    return placed, total


def _pair_kind(placed, first, second):
    """'row' for neighbours in one row, 'stack' for parts back to back across a rail."""
    one, other = placed[first], placed[second]
    if one.row == other.row:
        left, right = sorted((one, other), key=lambda item: item.x)
        if left.x + left.part.width == right.x:
            return "row"
    low, high = sorted((one.row, other.row))
    if high == low + 1 and low % 2 == 1 and one.x == other.x and one.part.width == other.part.width:
        return "stack"
    raise LayoutError(f"{first} and {second} are a matched pair, but the rows keep them apart")


def _mirror_pairs(placed):
    for first, second in PAIRS:
        if _pair_kind(placed, first, second) == "row":
            right = max(placed[first], placed[second], key=lambda item: item.x)
            right.mirrored = True


def _row_trans(row, base):
    """Trans of a row from its x and y; odd rows are mirrored so that their rail lies on top."""
    if row % 2:
        return lambda x: db.Trans(db.Trans.M0, x, base)
    return lambda x: db.Trans(x, base)


def _part_trans(item, row_trans):
    trans = row_trans(item.x)
    if item.mirrored:
        trans = trans * db.Trans(db.Trans.M90, item.part.width, 0)
    return trans


def _stubs(items, pair_members):
    stubs = []
    for item in items:
        part = item.part
        for terminal, bar in part.bars.items():
            if bar is None:
                continue
            low, high = part.stub_ranges[terminal]
            share = PREFERRED.get(terminal, 0.5)
            if terminal == "source" and part.name in pair_members:
                share = PAIR_SOURCE
            preferred = low + round((high - low) * share / prim.GRID) * prim.GRID
            xs = sorted((item.trans * db.Point(x, 0)).x for x in (low, high))
            stubs.append(router.Stub(part.nets[terminal], xs[0], xs[1], (item.trans * db.Point(preferred, 0)).x,
                                     (item.trans * bar).center().y))
    return stubs


def _nets(items):
    return [item.part.nets[terminal] for item in items for terminal, bar in item.part.bars.items() if bar is not None]


# ------------------------------------------------------------------------------
# Rails and pins
# ------------------------------------------------------------------------------

@dataclass
class Rail:
    net: str
    polarity: str
    box: db.Box             # the met1 rail over the row's width
    trans: db.Trans         # of the row that draws its tap strip
    outer: bool


def _vias(canvas, layer, size, space, box, end):
    rows = prim.cuts(box.bottom, box.top, size, space, end)
    columns = prim.cuts(box.left, box.right, size, STRAP_STEP - size, end)
    for x in columns:
        for y in rows:
            canvas.rect(layer, x, y, x + size, y + size)


def _draw_rails(layout, top, canvas, rails, total):
    """Tap strips, met2 straps over every rail, met3 on the outer ones, and edge straps joining one supply."""
    for index, rail in enumerate(rails):
        strip, _ = prim.tap_strip(layout, f"{TOP}_tap{index}", rail.polarity, total)
        top.insert(db.CellInstArray(strip.cell_index(), rail.trans))

    for net in sorted({rail.net for rail in rails}):
        own = [rail for rail in rails if rail.net == net]
        left, right = 0, total
        if len(own) > 1:
            low = min(rail.box.bottom for rail in own)
            high = max(rail.box.top for rail in own)
            between = [rail for rail in rails if rail.net != net and low < rail.box.center().y < high]
            if between:
                raise LayoutError(f"a {between[0].net} rail lies between the {net} rails")
            left, right = -EDGE_GAP - EDGE_STRAP, total + EDGE_GAP + EDGE_STRAP
            for x in (left, total + EDGE_GAP):
                for layer in ("met1", "met2"):
                    canvas.rect(layer, x, low, x + EDGE_STRAP, high)
        for rail in own:
            box = db.Box(left, rail.box.bottom, right, rail.box.top)
            canvas.rect("met1", box.left, box.bottom, box.right, box.top)
            canvas.rect("met2", box.left, box.bottom, box.right, box.top)
            _vias(canvas, "via", prim.VIA, VIA_SPACE, box, prim.M1_VIA_END)
            if rail.outer:
                grown = rail.trans * db.Box(0, prim.RAIL_BOT - OUTER_STRAP, total, prim.RAIL_TOP)
                canvas.rect("met2", grown.left, grown.bottom, grown.right, grown.top)
                canvas.rect("met3", grown.left, grown.bottom, grown.right, grown.top)
                _vias(canvas, "via2", router.VIA2, VIA2_SPACE, grown, router.M2_VIA2_END)


def _pin(canvas, net, box):
    canvas.rect("met1_pin", box.left, box.bottom, box.right, box.top)
    centre = box.center()
    canvas.label("met1_label", net, prim.snap(centre.x), prim.snap(centre.y))


def _feed(placed, frames, rails, net):
    """Pin box of a supply on its rail, at the axis of the pair that FEEDS names."""
    first, second = (placed[name] for name in FEEDS[net])
    if first.row == second.row:
        axis = max(first.x, second.x)
    else:
        axis = prim.snap(first.x + first.part.width / 2)
    centre = frames[first.row](0) * db.Point(0, (prim.RAIL_BOT + prim.RAIL_TOP) // 2)
    found = [rail for rail in rails if rail.net == net and rail.box.bottom <= centre.y <= rail.box.top]
    if not found:
        raise LayoutError(f"{FEEDS[net][0]} has no {net} rail")
    box = found[0].box
    return db.Box(axis - PIN_W // 2, box.bottom, axis + PIN_W // 2, box.top)


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

@dataclass
class Channel:
    stubs: list
    centres: dict           # net: track centre y


def _bands(parts, by_row, total, pair_members):
    """Row frames, rails and channels, bottom up: a row, its channel, the mirrored row above."""
    frames, rails, channels = {}, [], []
    polarity = parts[0][0].polarity
    base = 0
    rails.append(Rail(RAILS[polarity], polarity, db.Box(0, prim.RAIL_BOT, total, prim.RAIL_TOP), db.Trans(), True))
    for lower in range(0, len(by_row), 2):
        upper = lower + 1 if lower + 1 < len(by_row) else None
        frames[lower] = _row_trans(lower, base)
        for item in by_row[lower]:
            item.trans = _part_trans(item, frames[lower])
        stubs = _stubs(by_row[lower], pair_members)
        reached = [(stub.net, False) for stub in stubs]
        if upper is not None:
            reached += [(net, True) for net in _nets(by_row[upper])]
        order = router.track_order(reached)
        bottom = base + max(item.part.top for item in by_row[lower]) + CHANNEL_GAP
        if upper is not None:
            channel_top = bottom + (len(order) - 1) * router.TRACK_PITCH + router.TRACK + CHANNEL_GAP
            upper_base = channel_top + max(item.part.top for item in by_row[upper])
            frames[upper] = _row_trans(upper, upper_base)
            for item in by_row[upper]:
                item.trans = _part_trans(item, frames[upper])
            stubs += _stubs(by_row[upper], pair_members)
            polarity = parts[upper][0].polarity
            rail_box = frames[upper](0) * db.Box(0, prim.RAIL_BOT, total, prim.RAIL_TOP)
            rails.append(Rail(RAILS[polarity], polarity, rail_box, frames[upper](0), upper == len(by_row) - 1))
            base = upper_base - prim.RAIL_TOP - prim.RAIL_BOT
        centres = router.place_tracks(stubs, order, bottom)
        router.allocate(stubs)
        channels.append(Channel(stubs, centres))
    return frames, rails, channels


def _risers(channels, rails, total):
    """A met3 riser for every net on more than one channel, or on a channel and its supply rail."""
    stubs = [stub for channel in channels for stub in channel.stubs]
    risers = []
    for net in sorted({net for channel in channels for net in channel.centres}):
        tracks = [channel.centres[net] for channel in channels if net in channel.centres]
        landings, joins = [], []
        if net in RAILS.values():
            own = [rail for rail in rails if rail.net == net]
            if not own:
                raise LayoutError(f"{net} reaches a channel but has no rail")
            nearest = min(own, key=lambda rail: min(abs(rail.box.center().y - track) for track in tracks))
            (joins if nearest.outer else landings).append(nearest.box.center().y)
        if len(tracks) + len(landings) + len(joins) < 2:
            continue
        xs = [stub.x for stub in stubs if stub.net == net]
        preferred = prim.snap(sum(xs) / len(xs))
        risers.append(router.Riser(net, tracks, landings, joins, router.RISER, total - router.RISER, preferred))
    router.allocate_risers(risers, stubs)
    return risers


def _wells(canvas, by_row, frames, total):
    for index, row in enumerate(by_row):
        if row[0].part.polarity == "p":
            well = frames[index](0) * db.Box(0, prim.RAIL_BOT, total, max(item.part.well for item in row))
            canvas.rect("nwell", well.left, well.bottom, well.right, well.top)


def build(sizes, rows=ROWS):
    """The whole ota_fc in a new layout: (layout, top cell)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    canvas = prim.Canvas(layout, top)

    # parts, rows and pairs
    parts = _parts(layout, sizes, rows)
    placed, total = _place(parts)
    _mirror_pairs(placed)
    pair_members = {name for pair in PAIRS if _pair_kind(placed, *pair) == "row" for name in pair}
    by_row = [[placed[part.name] for part in row] for row in parts]

    # bands, channels and risers
    frames, rails, channels = _bands(parts, by_row, total, pair_members)
    risers = _risers(channels, rails, total)

    # instances, rails and wells
    for item in placed.values():
        top.insert(db.CellInstArray(item.part.cell.cell_index(), item.trans))
    _draw_rails(layout, top, canvas, rails, total)
    _wells(canvas, by_row, frames, total)

    # routing and pins
    tracks = {}
    for channel in channels:
        landings = {}
        for riser in risers:
            if riser.net in channel.centres:
                landings.setdefault(riser.net, []).append(riser.x)
        for net, box in router.draw(canvas, channel.stubs, channel.centres, landings).items():
            tracks.setdefault(net, box)
    for riser in risers:
        router.draw_riser(canvas, riser)
    for net in PINS:
        box = _feed(placed, frames, rails, net) if net in FEEDS else tracks.get(net)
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
