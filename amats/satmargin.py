# ------------------------------------------------------------------------------
# satmargin.py           smallest saturation margin of an op run
# ------------------------------------------------------------------------------
# Runs after the op bench as its post script, in the project's root, with
# SIGNOFF_DIR naming the run folder. It reads the netlist that the run
# simulated (cells.spice) and the device table that `show` printed into
# run.log, and prints the smallest |VDS| - |VDSAT| over the devices of the
# signal and bias paths in mV, with the device that holds it. The start-up
# and the dummies (drain, gate and source on one net) are left out. Devices
# are found by their terminal nets, because the extracted netlist renumbers
# them. Only the standard library is used, because the sign-off runs it with
# the plain python3.
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from amats.topology import OTA_FC, START_UP_NETS

FIGURE = "sat_margin_mv"
MOS = re.compile(r"sky130_fd_pr__([np]fet\w*)$", re.IGNORECASE)
SHOWN = re.compile(r"^m\.xdut\.(x[^.\s]+)\.", re.IGNORECASE)


class MarginError(RuntimeError):
    pass


@dataclass(frozen=True)
class Terminals:
    kind: str
    drain: str
    gate: str
    source: str


def base_net(net):
    """The schematic net of a piece; with rc extraction a net's pieces are NET__N."""
    return net.split("__")[0]


def cell_cards(text, cell):
    """Whether the netlist defines the cell, and (line number, fields) of each card inside it."""
    cards, inside, found = [], False, False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            cards.append((number, fields))
    return found, cards


def read_netlist(text, cell="ota_fc"):
    """Instance name (lower case) to the terminals of every MOS device of the cell."""
    devices = {}
    for number, fields in cell_cards(text, cell)[1]:
        keyword = fields[0].lower()
        if not keyword.startswith("x"):
            continue
        model = next((field for field in fields[1:] if "=" not in field and MOS.search(field)), None)
        if model is None:
            continue
        nodes = fields[1:fields.index(model)]
        if len(nodes) != 4:
            raise MarginError(f"netlist line {number}: {fields[0]} has {len(nodes)} nodes, expected 4")
        devices[keyword] = Terminals(MOS.search(model)[1].lower(), *(base_net(node) for node in nodes[:3]))
    if not devices:
        raise MarginError(f"the netlist holds no MOS device in subcircuit {cell}")
    return devices


def read_show(text):
    """Instance name (lower case) to (vds, vdsat) from the tables that `show m : vds vdsat` prints."""
    table, names = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = []
            for field in fields[1:]:
                match = SHOWN.match(field)
                if not match:
                    raise MarginError(f"cannot read the device name {field!r} in the show table")
                names.append(match[1].lower())
            for name in names:
                table.setdefault(name, {})
            continue
        if names and fields[0] in ("vds", "vdsat"):
            values = fields[1:]
            if len(values) != len(names):
                raise MarginError(f"show table row {fields[0]} has {len(values)} values for {len(names)} devices")
            for name, value in zip(names, values):
                try:
                    table[name][fields[0]] = float(value)
                except ValueError as error:
                    raise MarginError(f"show table row {fields[0]}: {value!r} is not a number") from error
    if not table:
        raise MarginError("the run printed no show table")
    for name, entry in table.items():
        if set(entry) != {"vds", "vdsat"}:
            raise MarginError(f"the show table lacks {sorted({'vds', 'vdsat'} - set(entry))} of {name}")
    return table


def schematic_name(terminals):
    """The topology's device with these terminals, drain and source in either order."""
    for device in OTA_FC:
        same_gate = device.gate == terminals.gate and device.kind == terminals.kind
        if same_gate and {device.drain, device.source} == {terminals.drain, terminals.source}:
            return device.name
    return None


def judged(terminals):
    """False for the start-up and for dummies, whose drain, gate and source share one net."""
    if {terminals.drain, terminals.gate, terminals.source} & set(START_UP_NETS):
        return False
    return len({terminals.drain, terminals.gate, terminals.source}) > 1


def smallest_margin(netlist_text, show_text):
    """(margin in V, instance, terminals) of the device with the least margin."""
    devices = read_netlist(netlist_text)
    table = read_show(show_text)
    missing = sorted(set(devices) - set(table))
    if missing:
        raise MarginError(f"the show table lacks {len(missing)} devices of the netlist, such as {missing[0]}")
    unknown = sorted(set(table) - set(devices))
    if unknown:
        raise MarginError(f"the show table holds {len(unknown)} devices that are not MOS devices of the cell, "
                          f"such as {unknown[0]}")
    margins = [(abs(table[name]["vds"]) - abs(table[name]["vdsat"]), name, terminals)
               for name, terminals in devices.items() if judged(terminals)]
    if not margins:
        raise MarginError("no device of the signal and bias paths was found")
    return min(margins, key=lambda entry: (entry[0], entry[1]))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sat_margin: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        netlist = (Path(folder) / "cells.spice").read_text()
        log = (Path(folder) / "run.log").read_text()
        margin, instance, terminals = smallest_margin(netlist, log)
    except (OSError, MarginError) as error:
        print(f"sat_margin: {error}", file=sys.stderr)
        return 1
    name = schematic_name(terminals)
    if name:
        terminals = next(device for device in OTA_FC if device.name == name)
    print(f"{FIGURE} = {margin * 1e3:.2f}")
    print(f"sat_margin_device {name or instance} "
          f"(drain {terminals.drain}, gate {terminals.gate}, source {terminals.source})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
