"""Output noise by block and by kind (flicker or thermal), from the integrated .noise contributions."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

from hulref.run import RunError, format_figure

PHASE_FILES = ("noise_high.txt", "noise_low.txt")
SPLIT_FILE = "noise_split.csv"
PREFIX = "onoise_total"

# Noise sources of each device kind, as ngspice names them
MOS_SOURCES = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
BJT_SOURCES = {"1overf", "ib", "ic", "rb", "rc", "re"}
RESISTOR_SOURCES = {"1overf", "thermal"}
FLICKER = "1overf"

# The devices between the input and the output chopper
CHOPPED = ("input pair", "folding sinks", "sink degeneration", "mirror", "mirror degeneration")

BLOCKS = {
    "xbias": "bias and pass device",
    "xstart": "start-up",
    "xtrim": "trim string and selector",
    "xbuf": "buffer",
    "xrange": "range divider",
    "xphase": "phase generator",
}

OTA_DEVICES = {
    "xms1": "folding sinks",
    "xms2": "folding sinks",
    "xmm1": "mirror",
    "xmm2": "mirror",
}


class Source:
    def __init__(self, path, kind, model, source, value):
        self.path = path
        self.kind = kind
        self.model = model
        self.source = source
        self.value = value


def parse_key(key):
    """A Source without its value for a leaf noise source, None for a device's own total."""
    rest = key[len(PREFIX):]
    if rest.startswith(".m."):
        tokens = rest[3:].split(".")
        if len(tokens) < 3 or tokens[-1] not in MOS_SOURCES:
            return None
        return Source(".".join(tokens[:-2]), "m", tokens[-2], tokens[-1], None)
    if rest.startswith("_q.") or rest.startswith("_r."):
        kind = rest[1]
        tokens = rest[3:].split(".")
        head, _, source = tokens[-1].rpartition("_")
        allowed = BJT_SOURCES if kind == "q" else RESISTOR_SOURCES
        if len(tokens) < 2 or not head or source not in allowed:
            return None
        return Source(".".join(tokens[:-1]), kind, head, source, None)
    if rest.startswith("_") and "." not in rest:
        head, _, source = rest[1:].rpartition("_")
        if not head or source not in RESISTOR_SOURCES | BJT_SOURCES:
            return None
        return Source(head, head[0], "", source, None)
    raise RunError(f"unexpected noise vector {key}")


def read_contributions(path):
    """Total output noise and the leaf sources of one phase's integrated noise, in V rms."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"noise file {path} was not written")
    total = None
    sources = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith(PREFIX):
            continue
        key, separator, text = line.partition(" = ")
        if not separator:
            raise RunError(f"{path} line {number}: no value")
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path} line {number}: '{text.strip()}' is not a number") from None
        key = key.strip()
        if key == PREFIX:
            total = value
            continue
        source = parse_key(key)
        if source is not None:
            source.value = value
            sources.append(source)
    if total is None or not math.isfinite(total) or total <= 0:
        raise RunError(f"{path} holds no usable {PREFIX}")
    if not sources:
        raise RunError(f"{path} holds no noise contributions")
    return total, sources


def group(source):
    tokens = source.path.split(".")
    if len(tokens) < 3 or tokens[0] != "xdut":
        return "bench sources"
    block, device = tokens[1], tokens[2]
    if block == "xcore":
        if source.kind == "q":
            return "core PNPs"
        if source.kind == "r":
            return "core resistors"
        return "input pair" if "pfet" in source.model else "input chopper"
    if block == "xota":
        if device in OTA_DEVICES:
            return OTA_DEVICES[device]
        if device.startswith("xrs"):
            return "sink degeneration"
        if device.startswith("xrm"):
            return "mirror degeneration"
        return "amplifier cascodes, tail, output chopper and filter"
    return BLOCKS.get(block, "other")


def split(phases):
    """Per-group flicker and thermal power averaged over the phases, with the count of unusable sources.

    The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, which ngspice prints as nan
    once it takes the root, so such sources are counted and left out of the groups.
    """
    table = {}
    for _, sources in phases:
        for source in sources:
            entry = table.setdefault(group(source), {"flicker": 0.0, "thermal": 0.0, "nan": 0})
            if not math.isfinite(source.value):
                entry["nan"] += 1
                continue
            kind = "flicker" if source.source == FLICKER else "thermal"
            entry[kind] += source.value**2 / len(phases)
    return table


def figures(phases, table):
    total_power = sum(total**2 for total, _ in phases) / len(phases)
    chopped_flicker = sum(table[name]["flicker"] for name in CHOPPED if name in table)
    chopped_thermal = sum(table[name]["thermal"] for name in CHOPPED if name in table)
    other_flicker = sum(entry["flicker"] for name, entry in table.items() if name not in CHOPPED)
    other_thermal = sum(entry["thermal"] for name, entry in table.items() if name not in CHOPPED)
    listed = chopped_flicker + chopped_thermal + other_flicker + other_thermal
    if chopped_flicker > total_power:
        raise RunError("the chopped flicker share exceeds the total")

    def uvrms(power):
        return 1e6 * math.sqrt(max(power, 0.0))

    return [
        ("total_uvrms", uvrms(total_power)),
        ("chopped_flicker_uvrms", uvrms(chopped_flicker)),
        ("chopped_thermal_uvrms", uvrms(chopped_thermal)),
        ("other_flicker_uvrms", uvrms(other_flicker)),
        ("other_thermal_uvrms", uvrms(other_thermal)),
        # what the nan sources take away from the total, as a positive rms figure
        ("negative_uvrms", uvrms(listed - total_power)),
        ("nan_sources", sum(entry["nan"] for entry in table.values())),
        ("after_chopping_uvrms", uvrms(total_power - chopped_flicker)),
    ]


def write_split(path, table):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["group", "chopped", "flicker_uvrms", "thermal_uvrms", "nan_sources"])
        order = sorted(table, key=lambda name: -(table[name]["flicker"] + table[name]["thermal"]))
        for name in order:
            entry = table[name]
            writer.writerow([
                name,
                int(name in CHOPPED),
                f"{1e6 * math.sqrt(entry['flicker']):.4g}",
                f"{1e6 * math.sqrt(entry['thermal']):.4g}",
                entry["nan"],
            ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulref.plot_noise")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise RunError("no run folder: give --folder or set SIGNOFF_DIR")
        phases = [read_contributions(Path(folder) / name) for name in PHASE_FILES]
        table = split(phases)
        results = figures(phases, table)
        write_split(Path(folder) / SPLIT_FILE, table)
    except (RunError, OSError) as error:
        print(f"hulref.plot_noise: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
