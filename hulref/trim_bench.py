"""Trim bench: read VREF at code 16, trim, then sweep supply and temperature."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from hulref import measure, trim
from hulref.ngspice import NgspiceError, Session
from hulref.run import REPO, TOP_LEVEL, RunError, compose, format_figure

DECK = REPO / "benches" / "trim.sp"

# Nodes and sources of the deck
VREF_NODE = "vref"
CORE_BASE_NODE = "xdut.xcore.b"
CORE_EMITTER_NODE = "xdut.xcore.e2"
START_KICK_NODE = "xdut.xstart.kick"
SUPPLY_SOURCE = "vdd"
CLOCK_SOURCE = "vclk"
RANGE_SOURCE = "vrange"
ENABLE_SOURCE = "ven"
DIVIDER_SOURCE = "vclkdiv"
TRIM_SOURCES = ("vtrim0", "vtrim1", "vtrim2", "vtrim3", "vtrim4")

TRIM_VDD = 3.3
TRIM_TEMP = 27.0
SUPPLIES = (3.0, 3.3, 3.6)
TC_SUPPLY = 3.3
# 10 C steps, with the hot end of the range as a point of its own
TEMP_START, TEMP_STOP, TEMP_STEP = -40, 80, 10
TEMP_HOT = 85.0
SWEEP_TEMPS = tuple(float(temp) for temp in range(TEMP_START, TEMP_STOP + 1, TEMP_STEP)) + (TEMP_HOT,)

NOMINAL_1V2 = 1.2

# Newton never converges on the whole circuit at static pins, even from a
# neighbouring solution, so every point ends in gmin stepping from zero. We skip
# the direct try, and take each temperature as its own op because a dc sweep
# spends another 50 iterations on its predictor before the same stepping.
GMIN_ONLY = "option noopiter"

# The core is running when the resistor from b to e2 carries at least half
# its design PTAT voltage (0.058 V at 300.15 K)
CORE_DV = 0.058
CORE_SHARE = 0.5
CORE_REFERENCE_K = 300.15


class BenchError(Exception):
    pass


class CoreOff(BenchError):
    pass


def core_threshold(temp):
    return CORE_SHARE * CORE_DV * (temp + 273.15) / CORE_REFERENCE_K


class TrimBench:
    def __init__(self, session):
        self.session = session
        self.kick_max = -math.inf
        self.session.command(GMIN_ONLY)

    def alter(self, source, value):
        self.session.command(f"alter {source} dc={value:.6g}")

    def set_pins(self, vdd, clock_high, code, range_sel):
        if not 0 <= code < 2 ** len(TRIM_SOURCES):
            raise BenchError(f"code {code} out of range")
        self.alter(SUPPLY_SOURCE, vdd)
        self.alter(CLOCK_SOURCE, vdd if clock_high else 0.0)
        for bit, source in enumerate(TRIM_SOURCES):
            self.alter(source, vdd if code >> bit & 1 else 0.0)
        self.alter(RANGE_SOURCE, vdd if range_sel else 0.0)
        self.alter(ENABLE_SOURCE, vdd)
        self.alter(DIVIDER_SOURCE, 0.0)

    def check_core(self, temps, where):
        drop = self.session.vector(CORE_BASE_NODE) - self.session.vector(CORE_EMITTER_NODE)
        temps = np.broadcast_to(np.asarray(temps, dtype=float), drop.shape)
        low = drop < core_threshold(temps)
        if np.any(low):
            index = int(np.argmax(low))
            raise CoreOff(
                f"core current too low {where} at {temps[index]:g} C: "
                f"v(b) - v(e2) = {drop[index]:.4g} V, needs {core_threshold(temps[index]):.4g} V"
            )

    def vector(self, name):
        values = self.session.vector(name).real
        if not np.all(np.isfinite(values)):
            raise BenchError(f"non-finite value in {name}")
        return values

    def static_op(self, vdd, code, range_sel, temp=TRIM_TEMP):
        """Mean VREF of the two static clock phases from two op points."""
        self.session.command(f"option temp={temp:g}")
        phases = []
        for clock_high in (True, False):
            self.set_pins(vdd, clock_high, code, range_sel)
            self.session.command("op")
            self.check_core(temp, f"in op, clk {'high' if clock_high else 'low'}")
            phases.append(float(self.vector(VREF_NODE)[0]))
        return sum(phases) / 2

    def static_sweep(self, vdd, code, range_sel):
        """Mean VREF of the two static clock phases over temperature."""
        temps = np.array(SWEEP_TEMPS)
        phases = []
        for clock_high in (True, False):
            where = f"at {vdd:g} V, clk {'high' if clock_high else 'low'}"
            self.set_pins(vdd, clock_high, code, range_sel)
            values = []
            for temp in temps:
                self.session.command(f"option temp={temp:g}")
                self.session.command("op")
                self.check_core(temp, where)
                values.append(float(self.vector(VREF_NODE)[0]))
                self.kick_max = max(self.kick_max, float(self.vector(START_KICK_NODE)[0]))
            phases.append(np.array(values))
        return temps, (phases[0] + phases[1]) / 2

    def run(self, range_sel):
        vref16 = self.static_op(TRIM_VDD, trim.CENTRE_CODE, 0)
        try:
            code, clamped = trim.trim_code(vref16)
        except ValueError as error:
            raise BenchError(f"trim: {error}") from None

        nominal = NOMINAL_1V2 * (1 + range_sel)
        every_value = []
        tc_ppm = None
        for vdd in SUPPLIES:
            temps, values = self.static_sweep(vdd, code, range_sel)
            every_value.extend(values)
            if math.isclose(vdd, TC_SUPPLY):
                tc_ppm = measure.box_tc_ppm(temps, values)
        vref_27c = self.static_op(TC_SUPPLY, code, range_sel)

        return [
            ("error_pct", measure.worst_abs_error_pct(every_value, nominal)),
            ("tc_ppm", tc_ppm),
            ("code", code),
            ("clamped", int(clamped)),
            ("vref_code16", vref16),
            ("vref_27c", vref_27c),
            ("kick_max_v", self.kick_max),
            ("core_ok", 1),
        ]


def range_setting():
    text = os.environ.get("SIGNOFF_RANGE_SEL")
    if text is None:
        raise BenchError("environment variable SIGNOFF_RANGE_SEL is not set")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_RANGE_SEL is '{text}', expected 0 or 1") from None
    if value not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_RANGE_SEL is '{text}', expected 0 or 1")
    return int(value)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"environment variable {name} is not set")
    return value


def run_session(prog, deck, top, work):
    """Compose the deck in $SIGNOFF_DIR, start ngspice on it and print the figures of work."""
    session = None
    folder = None
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        range_sel = range_setting()
        text = compose(deck, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), top)
        (folder / "run.sp").write_text(text)
        session = Session()
        session.circuit(text.splitlines())
        results = work(session, range_sel, folder)
    except CoreOff as error:
        print("core_ok = 0")
        print(f"{prog}: {error}, the run is void", file=sys.stderr)
        return 1
    except (BenchError, RunError, NgspiceError, ValueError, OSError) as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    finally:
        if session is not None and folder is not None and folder.is_dir():
            (folder / "run.log").write_text("\n".join(session.output) + "\n")

    for name, value in results:
        print(format_figure(name, value))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulref.trim_bench")
    parser.add_argument("--deck", default=str(DECK), help="deck with the sources and the top-level instance")
    parser.add_argument("--top", default=str(TOP_LEVEL), help="top-level netlist to include")
    args = parser.parse_args(argv)
    return run_session(
        "hulref.trim_bench", args.deck, args.top,
        lambda session, range_sel, folder: TrimBench(session).run(range_sel),
    )


if __name__ == "__main__":
    sys.exit(main())
