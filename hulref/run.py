"""Deck composition and post-processing shared by the benches."""

import math
import re
from pathlib import Path

import numpy as np

from hulref import measure

REPO = Path(__file__).resolve().parents[1]
TOP_LEVEL = REPO / "cells" / "hulref.spice"

RUN_LOG = "run.log"

SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Printed twice (echo and print) a figure may differ in the last digits
DUPLICATE_TOLERANCE = 1e-5

# The last two chop windows must agree within this share of VREF
CHOP_SETTLE_PPM = 8.0

# VREF must be in its 0.1 % band before the last two windows of 10 periods,
# and those two must agree within a tenth of the band
STARTUP_FINAL_PERIODS = 10
STARTUP_TOLERANCE = 0.001
STARTUP_WINDOWS_AGREE = 0.1
STARTUP_FINAL_WINDOW = 0.05
SUPPLY_REACHED = 0.999


class RunError(Exception):
    pass


# Deck composition

def compose(deck_path, header_path, netlist_path, top_path=TOP_LEVEL):
    """Text of run.sp: title, header, both includes, then the rest of the deck."""
    deck_lines = _read(deck_path, "deck").splitlines()
    if not deck_lines:
        raise RunError(f"deck {deck_path} is empty")
    header = _read(header_path, "header")
    for path, what in ((netlist_path, "netlist"), (top_path, "top level")):
        if not Path(path).is_file():
            raise RunError(f"{what} {path} does not exist")

    lines = [deck_lines[0]]
    lines += header.splitlines()
    lines.append(f".include {Path(netlist_path).resolve()}")
    lines += [f".include {path}" for path in missing_leaves(netlist_path, top_path)]
    lines.append(f".include {Path(top_path).resolve()}")
    lines += deck_lines[1:]
    return "\n".join(lines) + "\n"


def subcircuits(text):
    return {match.lower() for match in SUBCKT_LINE.findall(text)}


def missing_leaves(netlist_path, top_path):
    """Schematics of the leaves that the top level uses and the given netlist does not define.

    signoff's netlist for a command bench holds only the bench's own cell, so the other
    leaves come from cells/ beside the top level.
    """
    defined = subcircuits(_read(netlist_path, "netlist"))
    top_text = _read(top_path, "top level")
    defined |= subcircuits(top_text)
    used = []
    for line in top_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            name = fields[-1].lower()
            if name not in defined and name not in used:
                used.append(name)
    paths = []
    for name in used:
        path = Path(top_path).resolve().parent / f"{name}.spice"
        if not path.is_file():
            raise RunError(f"no netlist defines {name}, and {path} does not exist")
        paths.append(path)
    return paths


def _read(path, what):
    if path is None:
        raise RunError(f"no {what} given")
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read {what} {path}: {error}") from error


# Parsing

def parse_number(text):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"'{text}' is not finite")
    return value


def parse_figures(lines):
    """The name = value lines of a log as a dict of floats."""
    figures = {}
    for number, line in enumerate(lines, 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = parse_number(text)
        except RunError as error:
            raise RunError(f"line {number}: {name}: {error}") from None
        if name in figures:
            previous = figures[name]
            if abs(value - previous) > DUPLICATE_TOLERANCE * max(abs(value), abs(previous)):
                raise RunError(f"line {number}: {name} printed twice, {previous} and {value}")
            continue
        figures[name] = value
    return figures


def read_data(path):
    """A wrdata file (wr_singlescale, wr_vecnames) as a dict of column arrays."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"data file {path} was not written")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise RunError(f"data file {path} holds no data rows")
    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise RunError(f"data file {path} repeats a vector name")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise RunError(f"{path} line {number}: {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([parse_number(field) for field in fields])
        except RunError as error:
            raise RunError(f"{path} line {number}: {error}") from None
    table = np.array(rows, dtype=float)
    return {name: table[:, index] for index, name in enumerate(names)}


def column(data, name):
    name = name.lower()
    if name in data:
        return data[name]
    # A branch current can be written as i(x) or x#branch
    match = re.fullmatch(r"i\((.+)\)", name)
    alias = f"{match.group(1)}#branch" if match else None
    if alias in data:
        return data[alias]
    raise RunError(f"data file has no column {name} (it has {', '.join(data)})")


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError("the deck did not print " + ", ".join(missing))
    return [figures[name] for name in names]


def _measured(function, *args, **kwargs):
    try:
        return function(*args, **kwargs)
    except ValueError as error:
        raise RunError(f"{function.__name__}: {error}") from None


# Post-processing

def last_two_windows(time, values, period, periods):
    """Chopped averages of the last window of whole periods and of the window before it."""
    span = periods * period
    start = time[-1] - span
    last = _measured(measure.chopped_average, time, values, period, start, periods=periods)
    before = _measured(measure.chopped_average, time, values, period, start - span, periods=periods)
    return last, before, start


def post_chop(figures, data):
    period, periods, stop, high, low = need(
        figures, "chop_period", "chop_periods", "chop_stop", "static_high", "static_low"
    )
    time, vref = column(data, "time"), column(data, "v(vref)")
    if time[-1] < stop * (1 - 1e-9):
        raise RunError(f"the transient stopped at {time[-1]} s, before {stop} s")

    # figure from the last window, settling judged against the one before
    average, previous, last_start = last_two_windows(time, vref, period, periods)
    ripple = _measured(measure.ripple_pp, time, vref, period, last_start, periods=periods)
    if average <= 0:
        raise RunError(f"chopped VREF average is {average} V")
    settle_ppm = (average - previous) / average * 1e6
    if abs(settle_ppm) > CHOP_SETTLE_PPM:
        raise RunError(
            f"VREF still moving: the last two windows of {periods:g} periods differ by "
            f"{settle_ppm:.3g} ppm, more than {CHOP_SETTLE_PPM:g} ppm"
        )
    return [
        ("offset_mv", (average - (high + low) / 2) * 1e3),
        ("offset_unchopped_mv", (high - low) / 2 * 1e3),
        ("ripple_pct", ripple / average * 100),
        ("vref_avg", average),
        ("settle_ppm", settle_ppm),
    ]


def post_startup(figures, data):
    ramp_cross, vdd_set, nominal, period, stop = need(
        figures, "ramp_cross", "vdd_set", "vref_nominal", "chop_period", "sim_stop"
    )
    time, vref, vdd = column(data, "time"), column(data, "v(vref)"), column(data, "v(vdd)")
    if time[-1] < stop * (1 - 1e-9):
        raise RunError(f"the transient stopped at {time[-1]} s, before {stop} s")
    if vdd[-1] < SUPPLY_REACHED * vdd_set:
        raise RunError(f"the supply ends at {vdd[-1]} V and never reached {vdd_set} V")

    # The span is short, so a start that has not settled fails the run instead of
    # printing a figure that the limit might pass.
    final, previous, final_start = last_two_windows(time, vref, period, STARTUP_FINAL_PERIODS)
    if abs(final - nominal) > STARTUP_FINAL_WINDOW * abs(nominal):
        raise RunError(
            f"VREF ends at {final:.6g} V, more than {STARTUP_FINAL_WINDOW:.0%} from {nominal:g} V: "
            "the start-up is stuck"
        )
    drift = abs(final - previous) / abs(final)
    if drift > STARTUP_WINDOWS_AGREE * STARTUP_TOLERANCE:
        raise RunError(
            f"VREF still moving at {time[-1] * 1e3:.4g} ms: the last two windows of "
            f"{STARTUP_FINAL_PERIODS} periods differ by {drift:.3%}, more than "
            f"{STARTUP_WINDOWS_AGREE * STARTUP_TOLERANCE:.3%}"
        )
    settle = _measured(measure.settling_time, time, vref, final, STARTUP_TOLERANCE, ramp_cross, period)
    settled_by = final_start - STARTUP_FINAL_PERIODS * period
    if settle is None or ramp_cross + settle > settled_by:
        raise RunError(
            f"VREF not within {STARTUP_TOLERANCE:.1%} of its final {final:.6g} V by "
            f"{settled_by * 1e3:.4g} ms, the start of the last two windows"
        )
    return [("settle_ms", settle * 1e3), ("vref_final", final), ("drift_ppm", drift * 1e6)]


def last_rise(time, level, threshold):
    """Time of the last upward crossing of threshold, interpolated, or None."""
    above = level >= threshold
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rises) == 0:
        return None
    index = rises[-1]
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def post_wake(figures, data):
    vdd_set, nominal, period, stop = need(
        figures, "vdd_set", "vref_nominal", "chop_period", "sim_stop"
    )
    time, vref, enable = column(data, "time"), column(data, "v(vref)"), column(data, "v(en)")
    if time[-1] < stop * (1 - 1e-9):
        raise RunError(f"the transient stopped at {time[-1]} s, before {stop} s")
    if enable[-1] < SUPPLY_REACHED * vdd_set:
        raise RunError(f"en ends at {enable[-1]} V, not high")
    rise = last_rise(time, enable, vdd_set / 2)
    if rise is None:
        raise RunError("en never rises")

    # The span is short, so the last two windows must agree before the last one counts as final
    if time[-1] - 2 * STARTUP_FINAL_PERIODS * period < rise:
        raise RunError("the span after the last en rise holds less than two final windows")
    final, previous, _ = last_two_windows(time, vref, period, STARTUP_FINAL_PERIODS)
    if abs(final - nominal) > STARTUP_FINAL_WINDOW * abs(nominal):
        raise RunError(f"VREF ends at {final} V, more than {STARTUP_FINAL_WINDOW:.0%} from {nominal} V")
    settle_ppm = (final - previous) / final * 1e6
    allowed_ppm = STARTUP_WINDOWS_AGREE * STARTUP_TOLERANCE * 1e6
    if abs(settle_ppm) > allowed_ppm:
        raise RunError(
            f"VREF still moving at the end of the span: the last two windows differ by "
            f"{settle_ppm:.3g} ppm, more than {allowed_ppm:g} ppm"
        )
    settle = _measured(measure.settling_time, time, vref, final, STARTUP_TOLERANCE, rise, period)
    if settle is None:
        raise RunError("VREF is outside 0.1 % of its final average at the end of the span")
    return [("settle_ms", settle * 1e3), ("vref_final", final), ("settle_ppm", settle_ppm)]


def post_iq(figures, data):
    period, start = need(figures, "chop_period", "iq_start")
    time, current = column(data, "time"), column(data, "i(vdd)")
    # ngspice gives the current into the + terminal of the supply
    supply = -current
    average = _measured(measure.chopped_average, time, supply, period, start)
    if average <= 0:
        raise RunError(f"mean supply current is {average} A, not a current drawn from vdd")
    return [("idd_ua", average * 1e6)]


POSTS = {
    "chop": ("chop.txt", post_chop),
    "startup": ("startup.txt", post_startup),
    "iq": ("iq.txt", post_iq),
    "wake": ("wake.txt", post_wake),
}


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.9g}"
