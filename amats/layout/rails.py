# ------------------------------------------------------------------------------
# rails.py               supply drop between matched halves, rc netlist
# ------------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from amats.errors import AmatsError
from amats.sizing import read_sizing
from amats.spice import TT, corner_header, corner_params, printed_values, run_ngspice
from amats.topology import PINS, connection

PAIRS     = (("M4", "M5"), ("M10", "M11"), ("M1", "M2"))
REFERENCE = "M1"
LIMIT_UV  = 100.0
HOOKUP    = {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": "out", "OUT": "out"}    # unity-gain buffer


class RailError(AmatsError):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    w: float
    l: float


@dataclass(frozen=True)
class Drop:
    first: str
    second: str
    first_v: float
    second_v: float
    gm_ratio: float

    @property
    def delta_uv(self):
        return (self.first_v - self.second_v) * 1e6

    @property
    def referred_uv(self):
        return self.delta_uv * self.gm_ratio


def net_of(node):
    """Net of a node piece; Magic's rc extraction names pieces NET__N."""
    return node.split("__", 1)[0]


def _lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_pins(text):
    for line in _lines(text):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            return fields[2:]
    raise RailError("the netlist has no .subckt line")


def read_fingers(text):
    """Every MOS instance of an extracted netlist."""
    fingers = []
    for line in _lines(text):
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or "fet_" not in fields[5]:
            continue
        params = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        try:
            w, l = float(params["w"]), float(params["l"])
        except (KeyError, ValueError) as error:
            raise RailError(f"{fields[0]}: no readable w and l") from error
        fingers.append(Finger(fields[0], fields[5], fields[1], fields[2], fields[3], w, l))
    if not fingers:
        raise RailError("the netlist holds no transistors")
    return fingers


def fingers_of(fingers, device, size):
    """The fingers of one schematic device, each as (instance, source node)."""
    found = []
    for finger in fingers:
        if finger.model != f"sky130_fd_pr__{device.kind}" or net_of(finger.gate) != device.gate:
            continue
        if abs(finger.w - size.finger_w) > 1e-3 or abs(finger.l - size.l) > 1e-3:
            continue
        ends = {net_of(finger.drain): finger.drain, net_of(finger.source): finger.source}
        if set(ends) == {device.drain, device.source}:
            found.append((finger.name, ends[device.source]))
    if len(found) != size.nf:
        raise RailError(f"{device.name}: {len(found)} fingers in the netlist, the sizing has {size.nf}")
    return found


def bench_text(netlist_path, pins, probes):
    nodes = " ".join(HOOKUP[pin] for pin in pins)
    prints = [f"print v(xdut.{node})" for node in sorted({node for _, node, _ in probes})]
    prints += [f"print @m.xdut.{name}.m{model}[gm]" for name, _, model in probes]
    return "\n".join([
        "* ota_fc rail drop, unity-gain buffer at tt",
        corner_header(TT),
        corner_params(TT),
        f".include {Path(netlist_path).resolve()}",
        f"Xdut {nodes} ota_fc",
        "Vdd   vdd 0 {vdd}",
        "Vin   inp 0 {vcm}",
        "Cload out 0 2p",
        ".control",
        "op",
        *prints,
        ".endc",
        ".end",
        "",
    ])


def drops(netlist_path, sizing_path):
    text = Path(netlist_path).read_text()
    pins = subckt_pins(text)
    if sorted(pins) != sorted(PINS):
        raise RailError(f"the netlist's pins are {pins}, not {list(PINS)}")
    fingers = read_fingers(text)
    models = {finger.name: finger.model for finger in fingers}
    sizes = read_sizing(sizing_path)
    names = sorted({name for pair in PAIRS for name in pair} | {REFERENCE})
    found = {name: fingers_of(fingers, connection(name), sizes[name]) for name in names}
    probes = [(instance.lower(), node.lower(), models[instance]) for name in names for instance, node in found[name]]
    values = printed_values(run_ngspice(bench_text(netlist_path, pins, probes)))

    def read(key):
        if key not in values:
            raise RailError(f"ngspice printed no {key}")
        return values[key]

    def mean_source(name):
        return sum(read(f"v(xdut.{node.lower()})") for _, node in found[name]) / len(found[name])

    def gm(name):
        return sum(abs(read(f"@m.xdut.{instance.lower()}.m{models[instance]}[gm]")) for instance, _ in found[name])

    return [Drop(first, second, mean_source(first), mean_source(second), gm(second) / gm(REFERENCE))
            for first, second in PAIRS]


def worst(results):
    return max(results, key=lambda drop: abs(drop.referred_uv))


def over_limit(results):
    """The worst pair when it reaches the limit, else None."""
    drop = worst(results)
    return drop if abs(drop.referred_uv) >= LIMIT_UV else None


def report(results):
    lines = [f"{'pair':10} {'first V':>10} {'second V':>10} {'dV uV':>9} {'gm/gm1':>7} {'input uV':>9}"]
    for drop in results:
        lines.append(f"{drop.first + '/' + drop.second:10} {drop.first_v:10.6f} {drop.second_v:10.6f} "
                     f"{drop.delta_uv:9.2f} {drop.gm_ratio:7.3f} {drop.referred_uv:9.2f}")
    return "\n".join(lines)


def check(netlist, sizing):
    """Print the drops of every matched pair; a pair at or over the limit raises."""
    results = drops(netlist, sizing)
    print(report(results))
    over = over_limit(results)
    if over is not None:
        raise RailError(f"{netlist}: {over.first}/{over.second}: {abs(over.referred_uv):.2f} uV at the input, "
                        f"limit {LIMIT_UV:.0f} uV")
