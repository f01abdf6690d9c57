"""Model bench: fit the real-number model from static block simulations, then compare it with the transistors."""

import argparse
import itertools
import json
import sys
from pathlib import Path

from hulref import model
from hulref.model import Fit, ModelError
from hulref.ngspice import NgspiceError, Session
from hulref.run import REPO, TOP_LEVEL, RunError, compose, format_figure
from hulref.trim_bench import (
    CORE_BASE_NODE,
    CORE_EMITTER_NODE,
    ENABLE_SOURCE,
    RANGE_SOURCE,
    SUPPLY_SOURCE,
    VREF_NODE,
    BenchError,
    CoreOff,
    TrimBench,
    core_threshold,
    environment,
)
from hulref.trim_bench import DECK as TOP_DECK

BUFFER_DECK = REPO / "benches" / "model_buffer.sp"

# Nodes and sources of the decks beyond the trim bench's
VTRIM_NODE = "xdut.vtrim"
EMITTER_NODE = "xdut.xcore.a"
BIAS_NODE = "xdut.vbp"
BUFFER_INPUT_SOURCE = "vtrim"
BUFFER_BIAS_SOURCE = "vbias"

# Fit points
FIT_TEMPS = (-40.0, 27.0, 85.0)
FIT_TEMP = 27.0
FIT_VDD = 3.3
FIT_CODES = (0, 31)
FIT_SUPPLIES = (3.0, 3.6)
# Ideal VTRIM levels around the trim span for the buffer's gain and offset
BUFFER_LEVELS = (1.18, 1.22)

# Comparison points
COMPARE_TEMPS = (-40.0, 27.0, 85.0)
COMPARE_SUPPLIES = (3.0, 3.6)
COMPARE_CODES = (0, 16, 31)
# Between the law's own points, printed beside the rows
BETWEEN_TEMPS = (-10.0, 55.0)

# Long sweep (make model-sweep), 5 C steps and the trim temperature
SWEEP_TEMPS = tuple(sorted({float(temp) for temp in range(-40, 86, 5)} | {FIT_TEMP}))
SWEEP_SUPPLIES = (3.0, 3.3, 3.6)
SWEEP_CODES = tuple(range(32))


def comparison_points():
    return list(itertools.product(COMPARE_TEMPS, COMPARE_SUPPLIES, COMPARE_CODES, model.RANGES))


def between_points():
    return [(temp, FIT_VDD, model.CENTRE_CODE, 0) for temp in BETWEEN_TEMPS]


def sweep_points():
    return list(itertools.product(SWEEP_TEMPS, SWEEP_SUPPLIES, SWEEP_CODES, model.RANGES))


class StaticDeck:
    """One loaded circuit whose static operating points are read in both clock phases."""

    def __init__(self, session):
        self.session = session
        self.ops = 0

    def alter(self, source, value):
        self.session.command(f"alter {source} dc={value:.6g}")

    def op(self, temp, nodes):
        self.session.command(f"option temp={temp:g}")
        self.session.command("op")
        self.ops += 1
        values = {}
        for node in nodes:
            vector = self.session.vector(node).real
            if len(vector) != 1 or not abs(vector[0]) < 1e3:
                raise BenchError(f"op at {temp:g} C gives {node} = {vector}")
            values[node] = float(vector[0])
        self.session.command("destroy all")
        return values


class TopDeck(StaticDeck):
    """The whole circuit, with the mean of the two static clock phases at each point."""

    NODES = (VREF_NODE, VTRIM_NODE, EMITTER_NODE, CORE_BASE_NODE, CORE_EMITTER_NODE, BIAS_NODE)

    def __init__(self, session):
        super().__init__(session)
        self.pins = TrimBench(session)
        self.points = {}

    def static(self, temp, vdd, code, range_sel):
        key = (temp, vdd, code, range_sel)
        if key not in self.points:
            phases = []
            for clock_high in (True, False):
                self.pins.set_pins(vdd, clock_high, code, range_sel)
                values = self.op(temp, self.NODES)
                drop = values[CORE_BASE_NODE] - values[CORE_EMITTER_NODE]
                if drop < core_threshold(temp):
                    raise CoreOff(
                        f"core current too low at {temp:g} C, {vdd:g} V, code {code}, range_sel {range_sel}, "
                        f"clk {'high' if clock_high else 'low'}: v(b) - v(e2) = {drop:.4g} V, "
                        f"needs {core_threshold(temp):.4g} V"
                    )
                phases.append(values)
            mean = {node: (phases[0][node] + phases[1][node]) / 2 for node in self.NODES}
            self.points[key] = {
                "vref": mean[VREF_NODE],
                "vtrim": mean[VTRIM_NODE],
                "vbe1": mean[EMITTER_NODE],
                "dvbe": mean[CORE_BASE_NODE] - mean[CORE_EMITTER_NODE],
                "bias": vdd - mean[BIAS_NODE],
            }
        return self.points[key]

    def ratio(self, temp, vdd, code):
        point = self.static(temp, vdd, code, 0)
        return (point["vtrim"] - point["vbe1"]) / point["dvbe"]


class BufferDeck(StaticDeck):
    """hulref_buffer and hulref_range alone, from an ideal VTRIM and bias."""

    def static(self, temp, vdd, bias, vtrim, range_sel):
        self.alter(SUPPLY_SOURCE, vdd)
        self.alter(BUFFER_BIAS_SOURCE, bias)
        self.alter(BUFFER_INPUT_SOURCE, vtrim)
        self.alter(RANGE_SOURCE, vdd if range_sel else 0.0)
        self.alter(ENABLE_SOURCE, vdd)
        return self.op(temp, (VREF_NODE,))[VREF_NODE]


def fit_core(top):
    at_code16 = [top.static(temp, FIT_VDD, model.CENTRE_CODE, 0) for temp in FIT_TEMPS]
    vbe1 = model.solve_law(FIT_TEMPS, [point["vbe1"] for point in at_code16])
    dvbe = model.solve_law(FIT_TEMPS, [point["dvbe"] for point in at_code16])
    ratio16, step = model.code_line(FIT_CODES, [top.ratio(FIT_TEMP, FIT_VDD, code) for code in FIT_CODES])
    low, high = (top.static(FIT_TEMP, vdd, model.CENTRE_CODE, 0)["vtrim"] for vdd in FIT_SUPPLIES)
    k_vdd = model.slope(FIT_SUPPLIES[0], low, FIT_SUPPLIES[1], high)
    return vbe1, dvbe, ratio16, step, k_vdd


def fit_buffer(buffer, bias):
    gains, offsets = {}, {}
    for range_sel in model.RANGES:
        low, high = (buffer.static(FIT_TEMP, FIT_VDD, bias, level, range_sel) for level in BUFFER_LEVELS)
        gains[range_sel], offsets[range_sel] = model.buffer_fit(BUFFER_LEVELS[0], low, BUFFER_LEVELS[1], high)
    return gains, offsets


def write_comparison(points, rows, path):
    lines = ["temp_c,vdd_v,code,range_sel,vref_model_v,vref_transistors_v,diff_mv"]
    for (temp, vdd, code, _), (range_sel, model_value, transistor_value) in zip(points, rows):
        lines.append(
            f"{temp:g},{vdd:g},{code},{range_sel},{model_value:.9f},{transistor_value:.9f},"
            f"{(model_value - transistor_value) * 1e3:.4f}"
        )
    Path(path).write_text("\n".join(lines) + "\n")


def run(folder, header, netlist, sweep=False, top_deck=TOP_DECK, buffer_deck=BUFFER_DECK, top_level=TOP_LEVEL):
    session = Session()
    try:
        text = compose(top_deck, header, netlist, top_level)
        (folder / "model_top.sp").write_text(text)
        session.circuit(text.splitlines())
        top = TopDeck(session)
        vbe1, dvbe, ratio16, step, k_vdd = fit_core(top)
        transistors = {point: top.static(*point)["vref"] for point in comparison_points() + between_points()}
        # the buffer deck's bias, vdd - vbp, as the whole circuit sets it
        bias = top.static(FIT_TEMP, FIT_VDD, model.CENTRE_CODE, 0)["bias"]

        text = compose(buffer_deck, header, netlist, top_level)
        (folder / "model_buffer.sp").write_text(text)
        session.circuit(text.splitlines())
        buffer = BufferDeck(session)
        gains, offsets = fit_buffer(buffer, bias)
    finally:
        (folder / "run.log").write_text("\n".join(session.output) + "\n")

    # model against transistors, static, residual left out of both
    fit = Fit(vbe1, dvbe, ratio16, step, k_vdd, gains, offsets)
    (folder / "model_fit.json").write_text(json.dumps(fit.parameters(), indent=2) + "\n")

    points = comparison_points()
    records = model.run_icarus(fit, points + between_points(), folder)
    rows = [(record["range_sel"], record["vref_static"], transistors[point]) for record, point in zip(records, points)]
    worst = model.worst_per_range(rows)
    between = model.worst_difference(
        [record["vref_static"] for record in records[len(points):]],
        [transistors[point] for point in between_points()],
    )
    write_comparison(points, rows, folder / "model_compare.csv")

    if sweep:
        records = model.run_icarus(fit, sweep_points(), folder, name="model_sweep")
        model.write_records(records, folder / "model_sweep.csv")

    figures = [(f"vref_diff_{model.RANGE_NAMES[r]}_mv", worst[r] * 1e3) for r in model.RANGES]
    figures.append(("vref_diff_between_mv", between * 1e3))
    figures += fit.figures()
    figures += [("ops", top.ops + buffer.ops), ("core_ok", 1)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulref.model_bench")
    parser.add_argument("--sweep", action="store_true", help="also run the model over the long sweep's grid")
    parser.add_argument("--top-deck", default=str(TOP_DECK), help="deck of the whole circuit")
    parser.add_argument("--buffer-deck", default=str(BUFFER_DECK), help="deck of the buffer and range divider")
    parser.add_argument("--top", default=str(TOP_LEVEL), help="top-level netlist to include")
    args = parser.parse_args(argv)

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        figures = run(
            folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), args.sweep,
            Path(args.top_deck), Path(args.buffer_deck), Path(args.top),
        )
    except CoreOff as error:
        print("core_ok = 0")
        print(f"hulref.model_bench: {error}, the run is void", file=sys.stderr)
        return 1
    except (BenchError, ModelError, RunError, NgspiceError, ValueError, OSError) as error:
        print(f"hulref.model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
