# ------------------------------------------------------------------------------
# area.py                gate area of a schematic netlist
# ------------------------------------------------------------------------------
# Runs as the area bench's command, in the project's root, with the plain
# python3 of the sign-off, so only the standard library is used. The netlist
# is the one that signoff names in SIGNOFF_NETLIST, the schematic or the
# extracted layout. A dummy of the layout has drain, gate and source on one
# net and is left out, as LVS leaves it out. The resistor has no gate, and
# the extracted R and C elements are wiring.
import os
import re
import sys
from pathlib import Path

from amats.satmargin import base_net, cell_cards

FIGURE = "wl_um2"
MOS    = re.compile(r"^sky130_fd_pr__[np]fet\w*$", re.IGNORECASE)
SIZE   = re.compile(r"^(w|l|m|mult)=([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)$", re.IGNORECASE)
SMALLEST_UM = 0.1


class AreaError(RuntimeError):
    pass


def gate_area(text, cell="ota_fc"):
    """Sum of W * L * m over the MOS devices of the cell, in um2, their count and the dummies'."""
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            raise AreaError(f"line {number}: continuation lines are not read")

    found, cards = cell_cards(text, cell)
    if not found:
        raise AreaError(f"no .subckt {cell}")

    total, count, dummies = 0.0, 0, 0
    for number, fields in cards:
        keyword = fields[0].lower()
        if keyword[0] in "rc":
            continue
        if not keyword.startswith("x"):
            raise AreaError(f"line {number}: {fields[0]} is not a kit device")
        models = [field for field in fields[1:] if "=" not in field and field.lower().startswith("sky130_fd_pr__")]
        if len(models) != 1:
            raise AreaError(f"line {number}: {fields[0]} names no kit device")
        if not MOS.match(models[0]):
            continue
        if fields.index(models[0]) != 5:
            raise AreaError(f"line {number}: {fields[0]} does not have four terminals")
        drain, gate, source = (base_net(net) for net in fields[1:4])
        if drain == gate == source:
            dummies += 1
            continue

        sizes = {}
        for field in fields[fields.index(models[0]) + 1:]:
            match = SIZE.match(field)
            if match:
                sizes[match[1].lower()] = float(match[2])
            elif not re.match(r"^\w+=\S+$", field):
                raise AreaError(f"line {number}: {field!r} is not a parameter")
        if "w" not in sizes or "l" not in sizes:
            raise AreaError(f"line {number}: {fields[0]} lacks W or L")
        if min(sizes["w"], sizes["l"]) < SMALLEST_UM:
            raise AreaError(f"line {number}: {fields[0]} has W or L under {SMALLEST_UM} um, not in um")

        # The kit's schematics write both m and mult; either alone counts
        counts = {sizes[key] for key in ("m", "mult") if key in sizes}
        if len(counts) > 1:
            raise AreaError(f"line {number}: {fields[0]} has m and mult apart")
        multiplier = counts.pop() if counts else 1.0
        if multiplier != int(multiplier) or multiplier < 1:
            raise AreaError(f"line {number}: {fields[0]} has a multiplier of {multiplier:g}")
        total += sizes["w"] * sizes["l"] * multiplier
        count += 1
    if count == 0:
        raise AreaError(f"subcircuit {cell} holds no transistor")
    return total, count, dummies


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m amats.area [NETLIST], default $SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("area: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        total, count, dummies = gate_area(Path(path).read_text())
    except (OSError, AreaError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"devices = {count}")
    print(f"dummies = {dummies}")
    print(f"{FIGURE} = {total:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
