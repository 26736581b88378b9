# ------------------------------------------------------------------------------
# spice.py               ngspice runs of benches and operating points
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from amats.errors import AmatsError
from amats.files import read_toml
from amats.topology import OTA_FC

MODEL_FILE  = "sky130A/libs.tech/combined/sky130.lib.spice"
RESCAP      = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
RUN_TIMEOUT = 300
VALUE = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@:()]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# ngspice reads these from .spiceinit before the netlist is parsed. The kit
# models need the hsa compatibility mode, and one thread keeps parallel runs
# from competing for cores.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(AmatsError):
    pass


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / MODEL_FILE
    if not path.is_file():
        raise SimulationError(f"{path}: no such model file")
    return path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vcm: float
    res: str = "nom"


TT = Corner("tt", "tt", 1.80, 27, 0.95)


def corners_from_limits(path):
    data = read_toml(path, SimulationError, "limits")
    try:
        corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                          float(entry["params"]["vcm"]), entry.get("res", "nom"))
                   for entry in data["corner"]]
    except (KeyError, TypeError, ValueError) as error:
        raise SimulationError(f"{path}: a corner lacks {error}") from error
    for corner in corners:
        if corner.res not in RESCAP:
            raise SimulationError(f"{path}: corner {corner.name} has res {corner.res!r}")
    if not corners:
        raise SimulationError(f"{path}: no corners")
    return corners


def run_ngspice(text, timeout=RUN_TIMEOUT, read=None):
    """Run one deck in its own folder; give the log, or the file named by read."""
    with tempfile.TemporaryDirectory(prefix="amats-ngspice-") as folder:
        run = Path(folder)
        (run / ".spiceinit").write_text(SPICEINIT)
        (run / "deck.sp").write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True,
                                    text=True, timeout=timeout, env=os.environ | {"OMP_NUM_THREADS": "1"})
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SimulationError(f"ngspice did not run: {error}") from error
        output = result.stdout + result.stderr
        problems = [line.strip() for line in output.splitlines()
                    if re.search(r"(?i)^\s*(error|fatal)|could not find|singular matrix|no such vector|failed|aborted", line)]
        if result.returncode != 0 or problems:
            detail = "; ".join(problems[:5]) or output.strip()[-500:]
            raise SimulationError(f"ngspice failed (exit {result.returncode}): {detail}")
        if read is None:
            return output
        if not (run / read).is_file():
            raise SimulationError(f"ngspice wrote no {read}")
        return (run / read).read_text()


def printed_values(output):
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def corner_header(corner, seed=None):
    # The same model files as the sign-off's corner, so that res and cap follow
    # the corner's own res key and not the process section's nominal values.
    # A seed (1 or more) switches the kit's mismatch on and draws one sample.
    folder = model_library().parent
    # The kit moves res and cap together, so the cap files follow the res key.
    rescap = RESCAP[corner.res]
    files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.res}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise SimulationError(f"mismatch seed {seed!r} is not a whole number of 1 or more")
    switches = [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1"]
    draw = [] if seed is None else [f".option seed={seed}"]
    return "\n".join([*switches, *[f".include {folder / name}" for name in files], *draw, f".temp {corner.temp}"])


def corner_params(corner):
    return f".param vdd={corner.vdd} vcm={corner.vcm}"


def bench_text(deck_path, corner, netlist_path, seed=None, params=None):
    # As in the sign-off, the deck's own models and cells are dropped and the
    # corner's parameters follow the deck's defaults, so that they win.
    lines = Path(deck_path).read_text().splitlines()
    body = [line for line in lines[1:]
            if not re.match(r"(?i)^\s*\.(lib|include|end)\b", line)]
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([lines[0], corner_header(corner, seed), ".option klu", f".include {Path(netlist_path).resolve()}",
                      *body, corner_params(corner), *extra, ".end", ""])


def run_bench(deck_path, corner=TT, netlist_path="cells/ota_fc.spice", seed=None, params=None):
    return printed_values(run_ngspice(bench_text(deck_path, corner, netlist_path, seed, params)))


# ------------------------------------------------------------------------------
# Operating point of every device
# ------------------------------------------------------------------------------

OP_DECK    = Path(__file__).resolve().parent.parent / "benches" / "op.sp"
QUANTITIES = ("id", "gm", "gds", "vgs", "vds", "vdsat", "vth")
NODES      = ("out", "xdut.tail", "xdut.f1", "xdut.f2", "xdut.mir", "xdut.vbp", "xdut.vcp",
              "xdut.vcn", "xdut.s8", "xdut.s9", "xdut.vbn", "xdut.vgn", "xdut.vgp", "xdut.rs", "xdut.st")


def device_vector(connection, quantity):
    model = f"msky130_fd_pr__{connection.kind}"
    return f"@m.xdut.x{connection.name.lower()}.{model}[{quantity}]"


def operating_point(corner=TT, netlist_path="cells/ota_fc.spice"):
    """Every device of ota_fc in the op bench; currents and conductances include m."""
    prints = [f"print v({node})" for node in NODES] + [
        f"print {device_vector(device, quantity)}" for device in OTA_FC for quantity in QUANTITIES]
    text = bench_text(OP_DECK, corner, netlist_path)
    endc = text.index("\n.endc")
    text = text[:endc] + "\n" + "\n".join(prints) + text[endc:]
    values = printed_values(run_ngspice(text))
    devices = {}
    for device in OTA_FC:
        entry = {}
        for quantity in QUANTITIES:
            key = device_vector(device, quantity).lower()
            if key not in values:
                raise SimulationError(f"no {quantity} for {device.name} in the operating point")
            entry[quantity] = values[key]
        devices[device.name] = entry
    if "idd_ua" not in values:
        raise SimulationError("the op bench printed no idd_ua")
    nodes = {key[2:-1]: value for key, value in values.items() if key.startswith("v(")}
    return devices, nodes, values["idd_ua"]
