# ------------------------------------------------------------------------------
# router.py              channel tracks and met2 stubs between two rows
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from amats.errors import AmatsError
from amats.layout.primitives import GRID, M2_SPACE, M2_VIA_END, STUB, VIA, VIA_REACH

TRACK       = 300
TRACK_PITCH = 480
STUB_PITCH  = STUB + M2_SPACE
TRACK_MIN   = 1000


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


def allocate(stubs):
    """Choose each stub's x inside its range, clear of every stub whose y span comes near its own."""
    placed = []
    for stub in sorted(stubs, key=lambda one: (one.high - one.low, one.preferred)):
        span = stub.span()
        blocked = [(other.x - STUB_PITCH, other.x + STUB_PITCH) for other in placed if _near(other.span(), span)]
        candidates = {stub.preferred, stub.low, stub.high} | {edge for pair in blocked for edge in pair}
        free = [x for x in candidates if stub.low <= x <= stub.high and not any(a < x < b for a, b in blocked)]
        if not free:
            raise RoutingError(f"no room for a stub of {stub.net} between x {stub.low} and {stub.high} nm")
        stub.x = min(free, key=lambda x: (abs(x - stub.preferred), x))
        placed.append(stub)


def draw(canvas, stubs, centres):
    """Tracks on met1, stubs on met2, a via at each end of a stub. Returns {net: track box}."""
    tracks = {}
    for net, y in centres.items():
        xs = [stub.x for stub in stubs if stub.net == net]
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
