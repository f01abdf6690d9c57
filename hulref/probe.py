"""Names a transistor of a cell by its terminals, for probes that must also work on an extracted cell."""

import argparse
import re
import sys
from pathlib import Path


class ProbeError(RuntimeError):
    pass


def _cards(text):
    """The netlist's lines in lower case, continuations joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        line = re.sub(r"\s(;|\$\s).*", "", line).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ProbeError("the netlist begins with a continuation line")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def cell_cards(text, cell):
    """The cards between .subckt CELL and its .ends."""
    cards, inside = _cards(text), None
    for index, card in enumerate(cards):
        words = card.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            inside = index + 1
        elif words[0] == ".ends" and inside is not None:
            return cards[inside:index]
    if inside is None:
        raise ProbeError(f"no subcircuit {cell} in the netlist")
    raise ProbeError(f"the subcircuit {cell} has no .ends")


def transistors(cards):
    """(name, drain, gate, source, bulk, model) of every MOS instance of a kit model."""
    found = []
    for card in cards:
        words = [word for word in card.split() if "=" not in word]
        if card[0] == "x" and len(words) == 6 and "fet" in words[5]:
            found.append(tuple(words))
    return found


def find(text, cell, drain, gate, source):
    """The instance name of the one transistor in CELL with these terminals, and its model."""
    terminals = (drain.lower(), gate.lower(), source.lower())
    matches = [(name, model) for name, d, g, s, _, model in transistors(cell_cards(text, cell)) if (d, g, s) == terminals]
    if len(matches) != 1:
        count = "no" if not matches else str(len(matches))
        raise ProbeError(f"{count} transistors in {cell} with drain on {drain}, gate on {gate} and source on {source}")
    return matches[0]


def vector(text, cell, instance, drain, gate, source, quantity):
    """ngspice's name for a quantity of that transistor, inside the kit model's subcircuit."""
    if not re.fullmatch(r"[a-z]\w*", quantity):
        raise ProbeError(f"'{quantity}' is not a device quantity")
    name, model = find(text, cell, drain, gate, source)
    return f"@m.{instance.lower()}.{name}.m{model}[{quantity}]"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulref.probe")
    parser.add_argument("netlist", help="the run folder's cells.spice")
    parser.add_argument("cell")
    parser.add_argument("instance", help="the cell's instance path in the deck, such as xdut.xbuf")
    parser.add_argument("--drain", required=True)
    parser.add_argument("--gate", required=True)
    parser.add_argument("--source", required=True)
    parser.add_argument("--quantity", required=True, help="id, ibd and so on")
    args = parser.parse_args(argv)
    # ngspice shows our stderr in the run log, where "Error:" voids the run.
    try:
        path = Path(args.netlist)
        if not path.is_file():
            raise ProbeError(f"netlist {path} does not exist")
        name = vector(path.read_text(errors="replace"), args.cell, args.instance,
                      args.drain, args.gate, args.source, args.quantity)
    except ProbeError as error:
        print(f"Error: hulref.probe: {error}", file=sys.stderr)
        return 1
    print(name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
