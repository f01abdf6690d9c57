"""Device area of each leaf netlist, and the whole IP's area from the drawn leaves and an estimate of the rest."""

import argparse
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
CELLS = REPO / "cells"

# drawn leaves, width and height in um as signoff measures them from the layout
DRAWN = {
    "hulref_core": (160.21, 70.56),
    "hulref_ota": (196.92, 249.68),
    "hulref_buffer": (120.28, 103.30),
    "hulref_range": (215.43, 33.56),
    "hulref_trim": (223.34, 46.31),
    "hulref_bias": (128.26, 249.78),
    "hulref_startup": (129.31, 16.30),
    "hulref_phase": (105.30, 68.60),
}

# The kit's fixed pnp_05v5_W0p68L0p68 cell is 3.98 um square, so it counts whole
PNP_SIDE_UM = 3.98

MOS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
PNP = "sky130_fd_pr__pnp_05v5_w0p68l0p68"
KINDS = ("mos", "resistor", "capacitor", "pnp")

PARAMETER = re.compile(r"^([a-z]+)=([0-9.eE+-]+)$")


class AreaError(Exception):
    pass


def logical_lines(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise AreaError("continuation line before any device")
            lines[-1] += " " + line.lstrip()[1:]
            continue
        lines.append(line.strip())
    return lines


def device_area(fields):
    """(kind, um2) of one X line of a kit device, or None for an instance of our own cells."""
    model = None
    parameters = {}
    for field in fields[1:]:
        match = PARAMETER.match(field.lower())
        if match:
            parameters[match.group(1)] = float(match.group(2))
        elif "=" in field:
            raise AreaError(f"cannot read parameter '{field}' of {fields[0]}")
        else:
            model = field.lower()
    if model is None:
        raise AreaError(f"{fields[0]} names no model")
    if model.startswith("hulref"):
        return None
    if model == PNP:
        return "pnp", PNP_SIDE_UM**2
    if model in MOS or model in (RESISTOR, CAPACITOR):
        missing = [name for name in ("w", "l") if name not in parameters]
        if missing:
            raise AreaError(f"{fields[0]} ({model}) has no {' or '.join(missing)}")
        area = parameters["w"] * parameters["l"]
        if not area > 0:
            raise AreaError(f"{fields[0]} has an area of {area}")
        kind = "mos" if model in MOS else "resistor" if model == RESISTOR else "capacitor"
        return kind, area
    raise AreaError(f"{fields[0]}: unknown model {model}")


def netlist_areas(text):
    """Summed device area of each kind in one netlist."""
    totals = dict.fromkeys(KINDS, 0.0)
    devices = 0
    for line in logical_lines(text):
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        found = device_area(fields)
        if found is not None:
            kind, area = found
            totals[kind] += area
            devices += 1
    return totals, devices


def cell_areas(folder=CELLS):
    """Areas of every leaf in cells/, by cell name."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        totals, devices = netlist_areas(path.read_text())
        if devices:
            cells[path.stem] = totals
    return cells


def estimate(cells, drawn=None):
    """Wiring and spacing factor of the drawn leaves, and the whole IP's area with it.

    A drawn leaf counts with its own area; an undrawn one with its device area times the factor.
    """
    drawn = {name: width * height for name, (width, height) in DRAWN.items()} if drawn is None else drawn
    missing = sorted(set(drawn) - set(cells))
    if missing:
        raise AreaError(f"no netlist for the drawn {', '.join(missing)}")
    if not drawn:
        raise AreaError("no drawn leaf to take the factor from")
    factor = sum(drawn.values()) / sum(sum(cells[name].values()) for name in drawn)
    devices = sum(sum(totals.values()) for totals in cells.values())
    total = sum(drawn[name] if name in drawn else sum(totals.values()) * factor for name, totals in cells.items())
    return factor, devices, total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulref.area")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the leaf netlists")
    args = parser.parse_args(argv)
    try:
        cells = cell_areas(args.cells)
    except (AreaError, OSError) as error:
        print(f"hulref.area: {error}", file=sys.stderr)
        return 1
    factor, devices, total = estimate(cells)

    print(f"{'cell':<16}" + "".join(f"{kind:>11}" for kind in KINDS) + f"{'sum':>11}  um2")
    for name, totals in cells.items():
        print(f"{name:<16}" + "".join(f"{totals[kind]:11.0f}" for kind in KINDS) + f"{sum(totals.values()):11.0f}")
    print(f"{'all':<16}" + "".join(f"{sum(t[kind] for t in cells.values()):11.0f}" for kind in KINDS) + f"{devices:11.0f}")
    print()
    for name, (width, height) in DRAWN.items():
        print(f"{name}_drawn_um2 = {width * height:.0f}")
    print(f"drawn_um2 = {sum(width * height for width, height in DRAWN.values()):.0f}")
    print(f"factor = {factor:.3f}")
    print(f"devices_um2 = {devices:.0f}")
    print(f"estimate_um2 = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
