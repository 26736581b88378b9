# ------------------------------------------------------------------------------
# resistor.py            sky130 high-resistance poly resistor in klayout.db
# ------------------------------------------------------------------------------
from dataclasses import dataclass

import klayout.db as db

from amats.layout.primitives import GRID, LICON_POLY_END, M1_MCON, M1_MCON_END, MCON, MCON_SPACE, Canvas, cuts

# ------------------------------------------------------------------------------
# Rules in nm
# ------------------------------------------------------------------------------

WIDTHS          = {350: "0p35", 690: "0p69", 1410: "1p41", 2850: "2p85", 5730: "5p73"}
MIN_LENGTH      = 510                         # Magic cuts 80 from each end and asks 350 (P+ poly.1a)
HEAD_LICON      = 2000                        # licon.1c, the one licon length allowed on a head
HEAD_LICON_W    = 190                         # licon.1b
HEAD_LICON_GAP  = 520                         # licon.2b asks 350, and the kit draws 520
HEAD            = HEAD_LICON + LICON_POLY_END # poly beyond the body
BODY_SPACE      = 480                         # poly.9
LI_LICON        = 80                          # li.5
RPM_POLY        = 200                         # rpm.3
RPM_MIN         = 1270                        # rpm.1a
PSDM_POLY       = 110                         # rpm.4
NPC_POLY        = 95                          # rpm.5


@dataclass
class Resistor:
    name: str
    model: str
    cell: db.Cell
    width: int              # of one body
    length: int             # of one body, the poly.res marker
    bodies: int
    ends: tuple             # met1 pads of the two terminals, the first body's bottom one first
    outline: db.Box         # rpm, which encloses everything else


def model_name(width):
    if width not in WIDTHS:
        raise ValueError(f"a res_high_po body is {', '.join(map(str, WIDTHS))} nm wide, not {width}")
    return f"sky130_fd_pr__res_high_po_{WIDTHS[width]}"


def _head(canvas, x, width, y):
    """Contacts of one head whose licons start at y; returns its met1 pad."""
    columns = cuts(x, x + width, HEAD_LICON_W, HEAD_LICON_GAP, LICON_POLY_END)
    for column in columns:
        canvas.rect("licon", column, y, column + HEAD_LICON_W, y + HEAD_LICON)
    canvas.rect("li1", columns[0] - LI_LICON, y - LI_LICON,
                columns[-1] + HEAD_LICON_W + LI_LICON, y + HEAD_LICON + LI_LICON)

    inset = (HEAD_LICON_W - MCON) // 2
    rows = cuts(y, y + HEAD_LICON, MCON, MCON_SPACE, 0)
    for column in columns:
        for row in rows:
            canvas.rect("mcon", column + inset, row, column + inset + MCON, row + MCON)
    return canvas.rect("met1", columns[0] + inset - M1_MCON_END, rows[0] - M1_MCON,
                       columns[-1] + inset + MCON + M1_MCON_END, rows[-1] + MCON + M1_MCON)


def res_high_po(layout, name, width, length, bodies=1):
    """A res_high_po of one or more equal straight bodies in series; lengths in nm.

    The bodies stand side by side from the origin, joined on met1 at alternate
    ends, and the cell starts at the origin, the lower left corner of rpm.
    """
    model = model_name(width)
    if length % GRID or length < MIN_LENGTH:
        raise ValueError(f"{name}: a body length of {length} nm is under {MIN_LENGTH} nm or off the {GRID} nm grid")
    if not isinstance(bodies, int) or bodies < 1:
        raise ValueError(f"{name}: bodies must be a whole number of at least 1, not {bodies!r}")
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    pitch = width + BODY_SPACE
    span = (bodies - 1) * pitch + width
    side = max(RPM_POLY, -(-(RPM_MIN - span) // (2 * GRID)) * GRID)
    x0, y0 = side, RPM_POLY
    x1, y1 = x0 + span, y0 + 2 * HEAD + length

    # bodies and heads
    bottoms, tops = [], []
    for n in range(bodies):
        x = x0 + n * pitch
        canvas.rect("poly", x, y0, x + width, y1)
        canvas.rect("polyres", x, y0 + HEAD, x + width, y1 - HEAD)
        bottoms.append(_head(canvas, x, width, y0 + LICON_POLY_END))
        tops.append(_head(canvas, x, width, y1 - HEAD))

    # series joints, the first at the top
    for n in range(bodies - 1):
        pads = tops if n % 2 == 0 else bottoms
        canvas.rect("met1", pads[n].left, pads[n].bottom, pads[n + 1].right, pads[n + 1].top)
    last = tops[-1] if bodies % 2 else bottoms[-1]

    # implants and markers
    canvas.rect("psdm", x0 - PSDM_POLY, y0 - PSDM_POLY, x1 + PSDM_POLY, y1 + PSDM_POLY)
    canvas.rect("npc", x0 - NPC_POLY, y0 - NPC_POLY, x1 + NPC_POLY, y1 + NPC_POLY)
    outline = canvas.rect("rpm", 0, 0, x1 + side, y1 + RPM_POLY)
    return Resistor(name, model, cell, width, length, bodies, (bottoms[0], last), outline)
