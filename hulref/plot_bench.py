"""Static sweeps for the datasheet's curves, each written to a CSV file in the run folder."""

import argparse
import csv
import math
import sys

from hulref import trim
from hulref.run import TOP_LEVEL
from hulref.trim_bench import (
    DECK,
    TRIM_TEMP,
    TRIM_VDD,
    VREF_NODE,
    BenchError,
    TrimBench,
    run_session,
)

TEMP_FILE = "plot_temp.csv"
CODES_FILE = "plot_codes.csv"

TRIM_NODE = "xdut.vtrim"
CORE_EMITTER_NODE = "xdut.xcore.a"
CODES = range(trim.LOWEST_CODE, trim.HIGHEST_CODE + 1)


class PlotBench(TrimBench):
    """The trim bench's flow, keeping every temperature sweep it makes."""

    def __init__(self, session):
        super().__init__(session)
        self.sweeps = {}

    def static_sweep(self, vdd, code, range_sel):
        temps, values = super().static_sweep(vdd, code, range_sel)
        self.sweeps[vdd] = (temps, values)
        return temps, values

    def static_levels(self, vdd, code, range_sel, nodes, temp=TRIM_TEMP):
        """Mean of each node over the two static clock phases."""
        self.session.command(f"option temp={temp:g}")
        sums = dict.fromkeys(nodes, 0.0)
        for clock_high in (True, False):
            self.set_pins(vdd, clock_high, code, range_sel)
            self.session.command("op")
            self.check_core(temp, f"at code {code}, clk {'high' if clock_high else 'low'}")
            for node in nodes:
                sums[node] += float(self.vector(node)[0])
        return {node: total / 2 for node, total in sums.items()}

    def temperature(self, range_sel):
        figures = self.run(range_sel)
        supplies = sorted(self.sweeps)
        temps = self.sweeps[supplies[0]][0]
        header = ["temp_c"] + [f"vref_{vdd:.1f}v" for vdd in supplies]
        rows = [[temp] + [self.sweeps[vdd][1][index] for vdd in supplies] for index, temp in enumerate(temps)]
        return figures, header, rows

    def codes(self, range_sel):
        levels = [self.static_levels(TRIM_VDD, code, range_sel, (VREF_NODE, TRIM_NODE, CORE_EMITTER_NODE)) for code in CODES]
        vref = [level[VREF_NODE] for level in levels]

        # RPTAT follows the tap-to-a voltage, since the tap carries no current
        ptat = [level[TRIM_NODE] - level[CORE_EMITTER_NODE] for level in levels]
        figures = trim_figures(ptat, vref)
        header = ["code", "vref", "ptat"]
        rows = [[code, vref[index], ptat[index]] for index, code in enumerate(CODES)]
        return figures, header, rows


def trim_figures(ptat, vref):
    """Step and span of the tap voltage, as the codes bench states them, and the step in VREF."""
    if len(ptat) != len(CODES) or len(vref) != len(CODES):
        raise BenchError(f"expected {len(CODES)} codes, got {len(ptat)} and {len(vref)}")
    centre_code = trim.CENTRE_CODE
    centre = (ptat[centre_code - 1] + ptat[centre_code]) / 2
    if not centre > 0:
        raise BenchError(f"tap-to-a voltage at the centre is {centre} V")
    steps = [later - earlier for earlier, later in zip(ptat, ptat[1:])]
    vref_steps = [later - earlier for earlier, later in zip(vref, vref[1:])]
    return [
        ("step_max_pct", 100 * max(abs(step) for step in steps) / ptat[centre_code]),
        ("span_low_pct", 100 * (centre - ptat[0]) / centre),
        ("span_high_pct", 100 * (ptat[-1] - centre) / centre),
        ("vref_step_mv", 1e3 * (vref[-1] - vref[0]) / (len(vref) - 1)),
        ("vref_step_min_mv", 1e3 * min(vref_steps)),
        ("vref_step_max_mv", 1e3 * max(vref_steps)),
        ("vref_code0", vref[0]),
        ("vref_code16", vref[centre_code]),
        ("vref_code31", vref[-1]),
    ]


def write_table(path, header, rows):
    for row in rows:
        if len(row) != len(header) or not all(math.isfinite(float(value)) for value in row):
            raise BenchError(f"bad row {row} for {path.name}")
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        for row in rows:
            writer.writerow([format(value, ".9g") if isinstance(value, float) else value for value in row])


SWEEPS = {"temp": (PlotBench.temperature, TEMP_FILE), "codes": (PlotBench.codes, CODES_FILE)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulref.plot_bench")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--deck", default=str(DECK), help="deck with the sources and the top-level instance")
    parser.add_argument("--top", default=str(TOP_LEVEL), help="top-level netlist to include")
    args = parser.parse_args(argv)
    method, file_name = SWEEPS[args.sweep]

    def work(session, range_sel, folder):
        figures, header, rows = method(PlotBench(session), range_sel)
        write_table(folder / file_name, header, rows)
        return figures

    return run_session("hulref.plot_bench", args.deck, args.top, work)


if __name__ == "__main__":
    sys.exit(main())
