# ------------------------------------------------------------------------------
# primitives.py          sky130 MOS devices, taps and rails in klayout.db
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import klayout.db as db

from amats.topology import KINDS as DEVICE_KINDS

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "polyres":    (66, 13),
    "licon":      (66, 44),
    "npc":        (95, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "lvtn":       (125, 44),
    "rpm":        (86, 20),
    "li1":        (67, 20),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "met1_label": (68, 5),
    "met1_pin":   (68, 16),
    "via":        (68, 44),
    "met2":       (69, 20),
    "met2_label": (69, 5),
    "met2_pin":   (69, 16),
    "via2":       (69, 44),
    "met3":       (70, 20),
}

KINDS = {kind: (entry["polarity"], kind.endswith("_lvt")) for kind, entry in DEVICE_KINDS.items()}

# ------------------------------------------------------------------------------
# Rules in nm
# ------------------------------------------------------------------------------

GRID            = 5
LICON           = 170
LICON_SPACE     = 170
LICON_DIFF      = 60     # licon.5c, one direction
LICON_GATE      = 55     # licon.11
LICON_POLY      = 50     # licon.8
LICON_POLY_END  = 80     # licon.8a
LICON_TAP_END   = 120    # licon.7
NPC_LICON       = 100
PC_DIFF         = 235    # licon.9 + psdm.5a, also holds licon.14
LI_END          = 90     # li.5 asks 80, and 90 keeps a lone contact's li over li.6
MCON            = 170
MCON_SPACE      = 190
M1_MCON         = 30
M1_MCON_END     = 60
VIA             = 150
M1_VIA          = 55
M1_VIA_END      = 85
M2_VIA          = 55
M2_VIA_END      = 85
M2_SPACE        = 140
POLY_ENDCAP     = 130
IMPLANT_DIFF    = 125
NWELL_DIFF      = 180
LVTN_DIFF       = 180
LATCHUP         = 14915  # LU.2 and LU.3 ask 15 um from a tap licon, and Magic reaches 14.915 um

SD_END          = LICON_GATE + LICON + LICON_DIFF     # diffusion beyond the last gate
SD_INNER        = 2 * LICON_GATE + LICON              # diffusion between two gates
CONTACT_PITCH   = MCON + MCON_SPACE                   # licon and mcon share it on bars
BAR             = 340                                 # height of a met1 bar
STUB            = VIA + 2 * M2_VIA                    # width of a met2 stub
VIA_REACH       = VIA // 2 + M1_VIA_END               # via centre to the end of its bar
MARGIN          = 400                                 # half the gap between two devices
OVERLAP         = 100                                 # met1 reaching into the rail

# ------------------------------------------------------------------------------
# Vertical plan of a device, diffusion from y = 0 to y = finger width
# ------------------------------------------------------------------------------
# The rail side is below the diffusion, the routing channel above it. A PMOS
# is placed mirrored, so its rail lies on top.

SOURCE_BAR_TOP  = -200
SOURCE_BAR_BOT  = SOURCE_BAR_TOP - BAR
RAIL_TOP        = SOURCE_BAR_BOT - 200
RAIL_BOT        = RAIL_TOP - 800
TAP_HEIGHT      = LICON + 2 * LICON_TAP_END
TAP_BOT         = (RAIL_TOP + RAIL_BOT - TAP_HEIGHT) // 2
TAP_LICON       = TAP_BOT + LICON_TAP_END
MAX_FINGER      = TAP_LICON + LICON + LATCHUP         # far edge of the diffusion in the tap's reach
DRAIN_BAR_GAP   = 200                                 # above the diffusion
GATE_BAR_GAP    = 160                                 # above the drain bar


def um(value):
    """A length in um as whole nm on the 5 nm grid."""
    nm = round(value * 1000)
    if nm % GRID:
        raise ValueError(f"{value} um is off the {GRID} nm grid")
    return nm


def snap(value):
    return int(value) // GRID * GRID


def cuts(low, high, size, space, end):
    """Starts of a centred row of cuts between low and high, each end at least end inside."""
    room = high - low - 2 * end
    if room < size:
        raise ValueError(f"no room for a {size} nm cut in {high - low} nm")
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    first = low + snap((high - low - span) / 2)
    return [first + n * (size + space) for n in range(count)]


class Canvas:
    """Rectangles on named layers of one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))

    def via(self, x, y):
        """A via1 centred at x, y, with its met1 and met2 pads."""
        half = VIA // 2
        self.rect("via", x - half, y - half, x + half, y + half)
        self.rect("met1", x - half - M1_VIA_END, y - half - M1_VIA, x + half + M1_VIA_END, y + half + M1_VIA)
        self.rect("met2", x - half - M2_VIA, y - half - M2_VIA_END, x + half + M2_VIA, y + half + M2_VIA_END)


# ------------------------------------------------------------------------------
# MOS device
# ------------------------------------------------------------------------------

@dataclass
class Mos:
    name: str
    kind: str
    cell: db.Cell
    width: int              # cell width, margins included
    top: int                # channel side of the gate bar
    bars: dict              # terminal: met1 bar, None for a terminal on the rail
    stub_ranges: dict       # terminal: (low, high) x of a via on its bar
    rail: db.Box
    finger_w: int
    length: int
    nf: int


def _sd_column(canvas, x, finger_w, metal=True):
    """Contacts of a column with licon starting at x: (low, high) y of its mcons, or of its top licon if bare."""
    rows = cuts(0, finger_w, LICON, LICON_SPACE, LICON_DIFF)
    for y in rows:
        canvas.rect("licon", x, y, x + LICON, y + LICON)
    canvas.rect("li1", x, rows[0] - LI_END, x + LICON, rows[-1] + LICON + LI_END)
    if not metal:
        return rows[-1], rows[-1] + LICON

    # mcons stay over the licons, so the met1 column ends inside the diffusion
    mcons = cuts(rows[0], rows[-1] + LICON, MCON, MCON_SPACE, 0)
    for y in mcons:
        canvas.rect("mcon", x, y, x + MCON, y + MCON)
    return mcons[0], mcons[-1] + MCON


def _column_met1(canvas, x, y0, y1):
    canvas.rect("met1", x - M1_MCON, y0, x + LICON + M1_MCON, y1)


def _end_dummy(canvas, gate, length, outer, inner, finger_w):
    """An end dummy with its gate and outer column on the net of the inner column, all on li.

    With gate, source and drain on one net the dummy is off at VGS = 0, and
    LVS drops it as a shorted device.
    """
    low, high = _sd_column(canvas, outer, finger_w, metal=False)
    canvas.rect("li1", min(outer, inner), low, max(outer, inner) + LICON, high)

    # poly head below the diffusion
    centre = snap(gate + length / 2)
    half = LICON // 2
    contact_top = -PC_DIFF
    contact_bot = contact_top - LICON
    head0, head1 = min(gate, centre - half - LICON_POLY), max(gate + length, centre + half + LICON_POLY)
    canvas.rect("poly", gate, contact_top + LICON_POLY_END, gate + length, finger_w + POLY_ENDCAP)
    canvas.rect("poly", head0, contact_bot - LICON_POLY_END, head1, contact_top + LICON_POLY_END)
    canvas.rect("licon", centre - half, contact_bot, centre + half, contact_top)
    canvas.rect("npc", centre - half - NPC_LICON, contact_bot - NPC_LICON,
                centre + half + NPC_LICON, contact_top + NPC_LICON)

    # li from the head across and up into the outer column
    canvas.rect("li1", min(outer, centre - half - LI_END), contact_bot,
                max(outer + LICON, centre + half + LI_END), contact_top)
    canvas.rect("li1", outer, contact_bot, outer + LICON, snap(finger_w / 2))


def mosfet(layout, name, kind, finger_w, length, nf, source_on_rail):
    """A device of nf fingers between two end dummies on one diffusion; lengths in nm.

    Every source column meets the source bar below the diffusion, or the rail
    when source_on_rail; every drain column meets the drain bar above it, and
    the gate bar lies above that on a poly strip joining all fingers. Each
    dummy's outer column shares the net of the column inside it, so the dummy
    has gate, source and drain on one net.
    """
    polarity, low_vt = KINDS[kind]
    if nf < 1:
        raise ValueError(f"{name}: nf must be at least 1")
    if finger_w > MAX_FINGER:
        raise ValueError(f"{name}: a finger of {finger_w} nm is over {MAX_FINGER} nm, "
                         f"so its far end lies out of the latch-up reach of the rail's tap")
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    diff_w = (nf + 2) * length + (nf + 1) * SD_INNER + 2 * SD_END
    width = 2 * MARGIN + diff_w
    x0, x1 = MARGIN, MARGIN + diff_w
    top_of_diff = finger_w
    canvas.rect("diff", x0, 0, x1, finger_w)

    # fingers from left to right: dummy, nf gates, dummy
    fingers = [x0 + SD_END + n * (length + SD_INNER) for n in range(nf + 2)]
    gates = fingers[1:-1]
    columns = [finger + length + LICON_GATE for finger in fingers[:-1]]
    outer = (x0 + LICON_DIFF, x1 - LICON_DIFF - LICON)

    # bars, the source bar spanning the device's own columns only
    drain_bar = db.Box(MARGIN, top_of_diff + DRAIN_BAR_GAP, width - MARGIN, top_of_diff + DRAIN_BAR_GAP + BAR)
    gate_bar = db.Box(MARGIN, drain_bar.top + GATE_BAR_GAP, width - MARGIN, drain_bar.top + GATE_BAR_GAP + BAR)
    if source_on_rail:
        source_bar = None
        canvas.rect("met1", MARGIN, RAIL_TOP - OVERLAP, width - MARGIN, SOURCE_BAR_TOP)
    else:
        source_bar = canvas.rect("met1", columns[0] - M1_MCON, SOURCE_BAR_BOT,
                                 columns[-1] + LICON + M1_MCON, SOURCE_BAR_TOP)
    canvas.rect("met1", drain_bar.left, drain_bar.bottom, drain_bar.right, drain_bar.top)
    canvas.rect("met1", gate_bar.left, gate_bar.bottom, gate_bar.right, gate_bar.top)

    # source and drain columns, sources at even positions
    for n, x in enumerate(columns):
        low, high = _sd_column(canvas, x, finger_w)
        if n % 2 == 0:
            bottom = SOURCE_BAR_BOT if source_bar is not None else SOURCE_BAR_TOP - OVERLAP
            _column_met1(canvas, x, bottom, high + M1_MCON_END)
        else:
            _column_met1(canvas, x, low - M1_MCON_END, drain_bar.top)

    # end dummies
    _end_dummy(canvas, fingers[0], length, outer[0], columns[0], finger_w)
    _end_dummy(canvas, fingers[-1], length, outer[1], columns[-1], finger_w)

    # gate fingers and the poly strip with its contacts
    contact_bot = gate_bar.center().y - LICON // 2
    strip_bot, strip_top = contact_bot - LICON_POLY, contact_bot + LICON + LICON_POLY
    for gate in gates:
        canvas.rect("poly", gate, -POLY_ENDCAP, gate + length, strip_top)
    strip0, strip1 = gates[0], gates[-1] + length
    shortest = LICON + 2 * LICON_POLY_END + 20
    if strip1 - strip0 < shortest:
        grow = -(-(shortest - (strip1 - strip0)) // (2 * GRID)) * GRID
        strip0, strip1 = strip0 - grow, strip1 + grow
    canvas.rect("poly", strip0, strip_bot, strip1, strip_top)
    contacts = cuts(strip0, strip1, LICON, CONTACT_PITCH - LICON, LICON_POLY_END)
    for x in contacts:
        canvas.rect("licon", x, contact_bot, x + LICON, contact_bot + LICON)
        canvas.rect("mcon", x, contact_bot, x + MCON, contact_bot + MCON)
    canvas.rect("li1", contacts[0] - LI_END, contact_bot, contacts[-1] + LICON + LI_END, contact_bot + LICON)
    canvas.rect("npc", contacts[0] - NPC_LICON, contact_bot - NPC_LICON,
                contacts[-1] + LICON + NPC_LICON, contact_bot + LICON + NPC_LICON)

    # implant, well, threshold
    canvas.rect("nsdm" if polarity == "n" else "psdm", MARGIN - IMPLANT_DIFF, -IMPLANT_DIFF,
                width - MARGIN + IMPLANT_DIFF, finger_w + IMPLANT_DIFF)
    if polarity == "p":
        canvas.rect("nwell", 0, RAIL_BOT, width, finger_w + NWELL_DIFF)
    if low_vt:
        canvas.rect("lvtn", MARGIN - LVTN_DIFF, -LVTN_DIFF, width - MARGIN + LVTN_DIFF, finger_w + LVTN_DIFF)

    rail = canvas.rect("met1", 0, RAIL_BOT, width, RAIL_TOP)
    bars = {"drain": drain_bar, "gate": gate_bar, "source": source_bar}
    ranges = {terminal: (bar.left + VIA_REACH, bar.right - VIA_REACH)
              for terminal, bar in bars.items() if bar is not None}
    return Mos(name, kind, cell, width, gate_bar.top, bars, ranges, rail, finger_w, length, nf)


# ------------------------------------------------------------------------------
# Taps and rails
# ------------------------------------------------------------------------------

def tap_strip(layout, name, polarity, length):
    """A rail over a tap strip, in the same y as the devices' rail.

    polarity "n" gives the p+ substrate tap of an NMOS row, "p" the n+ well
    tap of a PMOS row with its n-well.
    """
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    x0, x1 = MARGIN // 2, length - MARGIN // 2
    tap = canvas.rect("tap", x0, TAP_BOT, x1, TAP_BOT + TAP_HEIGHT)
    contact_bot = TAP_LICON
    contacts = cuts(x0, x1, LICON, LICON_SPACE, LICON_TAP_END)
    for x in contacts:
        canvas.rect("licon", x, contact_bot, x + LICON, contact_bot + LICON)
    li0, li1 = contacts[0] - LI_END, contacts[-1] + LICON + LI_END
    canvas.rect("li1", li0, contact_bot - LI_END, li1, contact_bot + LICON + LI_END)
    for x in cuts(li0, li1, MCON, MCON_SPACE, 0):
        canvas.rect("mcon", x, contact_bot, x + MCON, contact_bot + MCON)
    rail = canvas.rect("met1", 0, RAIL_BOT, length, RAIL_TOP)
    implant = "psdm" if polarity == "n" else "nsdm"
    canvas.rect(implant, tap.left - IMPLANT_DIFF, tap.bottom - IMPLANT_DIFF,
                tap.right + IMPLANT_DIFF, tap.top + IMPLANT_DIFF)
    if polarity == "p":
        canvas.rect("nwell", 0, tap.bottom - NWELL_DIFF, length, tap.top + NWELL_DIFF)
    return cell, rail
