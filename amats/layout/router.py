# ------------------------------------------------------------------------------
# router.py              channel tracks, met2 stubs and met3 risers
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from amats.errors import AmatsError
from amats.layout.primitives import GRID, M2_SPACE, M2_VIA_END, STUB, VIA, VIA_REACH

TRACK       = 300
TRACK_PITCH = 480
STUB_PITCH  = STUB + M2_SPACE
TRACK_MIN   = 1000

VIA2        = 200
M2_VIA2     = 40
M2_VIA2_END = 85
M3_VIA2     = 65
M3_VIA2_END = 85
M3_SPACE    = 300
PAD_W       = VIA2 + 2 * M2_VIA2                      # met2 under a via2, also holds a via1
PAD_H       = VIA2 + 2 * M2_VIA2_END
RISER       = VIA2 + 2 * M3_VIA2                      # width of a met3 riser
RISER_PITCH = RISER + M3_SPACE
RISER_CLEAR = (PAD_W + STUB) // 2 + M2_SPACE          # riser to stub, centre to centre


class RoutingError(AmatsError):
    pass


@dataclass
class Stub:
    net: str
    low: int                # lowest x of its via
    high: int               # highest x of its via
    preferred: int
    bar_y: int              # via centre on the device's bar
    track_y: int = 0
    x: int = 0

    def span(self):
        reach = VIA // 2 + M2_VIA_END
        return min(self.bar_y, self.track_y) - reach, max(self.bar_y, self.track_y) + reach


@dataclass
class Riser:
    net: str
    tracks: list            # via1 and via2 stack onto a track, at these y
    rails: list             # via2 onto a rail's met2 strap, at these y
    joins: list             # met3 onto a rail's met3 strap, at these y
    low: int
    high: int
    preferred: int
    x: int = 0

    def span(self):
        ends = self.tracks + self.rails + self.joins
        reach = VIA2 // 2 + M3_VIA2_END
        return min(ends) - reach, max(ends) + reach

    def pads(self):
        return [(y - PAD_H // 2, y + PAD_H // 2) for y in self.tracks]


def _near(first, second):
    return first[0] < second[1] + M2_SPACE and second[0] < first[1] + M2_SPACE


def track_order(reached):
    """Nets from the bottom of the channel up, from (net, reached from the upper row) pairs.

    Nets that are reached mostly from the upper row go on top.
    """
    counts = {}
    for net, upper in reached:
        below, above = counts.get(net, (0, 0))
        counts[net] = (below + (not upper), above + upper)
    return sorted(counts, key=lambda net: (counts[net][1] / sum(counts[net]), net))


def place_tracks(stubs, order, bottom):
    """Give every stub its track's via y; returns {net: track centre y}."""
    centres = {net: bottom + TRACK // 2 + n * TRACK_PITCH for n, net in enumerate(order)}
    for stub in stubs:
        stub.track_y = centres[stub.net]
    return centres


def _free_x(item, blocked, what):
    """The x nearest the item's preferred one inside its range and outside every blocked span."""
    candidates = {item.preferred, item.low, item.high} | {edge for pair in blocked for edge in pair}
    free = [x for x in candidates if item.low <= x <= item.high and not any(a < x < b for a, b in blocked)]
    if not free:
        raise RoutingError(f"no room for a {what} of {item.net} between x {item.low} and {item.high} nm")
    return min(free, key=lambda x: (abs(x - item.preferred), x))


def allocate(stubs):
    """Choose each stub's x inside its range, clear of every stub whose y span comes near its own."""
    placed = []
    for stub in sorted(stubs, key=lambda one: (one.high - one.low, one.preferred)):
        span = stub.span()
        blocked = [(other.x - STUB_PITCH, other.x + STUB_PITCH) for other in placed if _near(other.span(), span)]
        stub.x = _free_x(stub, blocked, "stub")
        placed.append(stub)


def allocate_risers(risers, stubs):
    """Choose each riser's x, clear of the stubs at its track pads and of every riser beside it."""
    placed = []
    for riser in sorted(risers, key=lambda one: (one.preferred, one.net)):
        span = riser.span()
        blocked = [(stub.x - RISER_CLEAR, stub.x + RISER_CLEAR)
                   for stub in stubs for pad in riser.pads() if _near(stub.span(), pad)]
        blocked += [(other.x - RISER_PITCH, other.x + RISER_PITCH)
                    for other in placed if _near_met3(other.span(), span)]
        riser.x = _free_x(riser, blocked, "riser")
        placed.append(riser)


def _near_met3(first, second):
    return first[0] < second[1] + M3_SPACE and second[0] < first[1] + M3_SPACE


def draw_riser(canvas, riser):
    """The met3 riser, a via2 at every landing and a via1 under those on tracks."""
    low, high = riser.span()
    x = riser.x
    canvas.rect("met3", x - RISER // 2, low, x + RISER // 2, high)
    for y in riser.tracks + riser.rails:
        canvas.rect("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
        canvas.rect("met2", x - PAD_W // 2, y - PAD_H // 2, x + PAD_W // 2, y + PAD_H // 2)
    for y in riser.tracks:
        canvas.via(x, y)


def draw(canvas, stubs, centres, landings=None):
    """Tracks on met1, stubs on met2, a via at each end of a stub. Returns {net: track box}.

    landings gives the x of the risers that meet a net's track, {net: [x]}.
    """
    tracks = {}
    landings = landings or {}
    for net, y in centres.items():
        xs = [stub.x for stub in stubs if stub.net == net] + landings.get(net, [])
        low, high = min(xs) - VIA_REACH, max(xs) + VIA_REACH
        if high - low < TRACK_MIN:
            middle = (low + high) // 2 // GRID * GRID
            low, high = middle - TRACK_MIN // 2, middle + TRACK_MIN // 2
        tracks[net] = canvas.rect("met1", low, y - TRACK // 2, high, y + TRACK // 2)
    for stub in stubs:
        y0, y1 = stub.span()
        canvas.rect("met2", stub.x - STUB // 2, y0, stub.x + STUB // 2, y1)
        canvas.via(stub.x, stub.bar_y)
        canvas.via(stub.x, stub.track_y)
    return tracks
