"""Post-processing of the characterisation benches (clock stop, load step, restart)."""

import sys

import numpy as np

from hulref import measure
from hulref import post as posts
from hulref.run import RunError, _measured, column, need

TOLERANCE = 0.001
AVERAGE_PERIODS = 10
RESTART_FROM_V = 3.0


def _check_stop(time, stop):
    if time[-1] < stop * (1 - 1e-9):
        raise RunError(f"the transient stopped at {time[-1]} s, before {stop} s")


def last_exit(time, error, band, start):
    """Time from start until |error| stays within band, interpolated.

    Returns None when the last sample is outside the band, and 0.0 when no
    sample after start is outside it.
    """
    after = time >= start
    times, values = time[after], np.abs(error[after])
    if len(times) < 2:
        raise RunError(f"fewer than two samples after {start} s")
    outside = np.nonzero(values > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return None
    before, after_value = values[last], values[last + 1]
    fraction = (before - band) / (before - after_value)
    instant = times[last] + fraction * (times[last + 1] - times[last])
    return float(instant - start)


def periodic_reference(time, value, period, start):
    """The period of value just before start, repeated over every later sample.

    Subtracting it from the waveform removes the chopper ripple, so what is left
    is the response to whatever happened at start.
    """
    begin = start - period
    if begin < time[0]:
        raise RunError(f"no whole period before {start} s")
    phase = np.mod(time - begin, period)
    return np.interp(begin + phase, time, value)


# Clock stop

def post_clockstop(figures, data):
    period, stop, sim_stop, nominal = need(
        figures, "chop_period", "clock_stop", "sim_stop", "vref_nominal"
    )
    time, vref = column(data, "time"), column(data, "v(vref)")
    _check_stop(time, sim_stop)

    # chopped average over the whole periods before the stop, held value at the end
    last_edge = np.floor(stop / period + 1e-9) * period
    chopped = _measured(
        measure.chopped_average, time, vref, period, last_edge - AVERAGE_PERIODS * period,
        periods=AVERAGE_PERIODS,
    )
    held = float(vref[-1])
    settle = last_exit(time, vref - held, TOLERANCE * abs(held), stop)

    # held value 50 us before the end, to show that the run was long enough
    earlier = float(np.interp(time[-1] - 50e-6, time, vref))
    if settle is None:
        settle = sim_stop - stop
    return [
        ("vref_chopped", chopped),
        ("vref_held", held),
        ("step_mv", (held - chopped) * 1e3),
        ("settle_us", settle * 1e6),
        ("held_error_pct", (held / nominal - 1) * 100),
        ("held_drift_ppm", (held - earlier) / held * 1e6),
    ]


# Load step

def post_loadstep(figures, data):
    period, step_on, step_off, sim_stop = need(
        figures, "chop_period", "step_on", "step_off", "sim_stop"
    )
    time, vref = column(data, "time"), column(data, "v(vref)")
    _check_stop(time, sim_stop)

    # both edges against the unloaded chopper period before the step
    reference = periodic_reference(time, vref, period, step_on)
    error = vref - reference
    level = _measured(measure.chopped_average, time, vref, period, step_on - period, periods=1)
    band = TOLERANCE * abs(level)

    results = []
    for name, start, end in (("on", step_on, step_off), ("off", step_off, sim_stop)):
        inside = (time >= start) & (time <= end)
        peak = error[inside][np.argmax(np.abs(error[inside]))]
        span = (time <= end)
        settle = last_exit(time[span], error[span], band, start)
        if settle is None:
            settle = end - start
        results += [(f"peak_{name}_mv", float(peak) * 1e3), (f"settle_{name}_us", settle * 1e6)]

    # steady shift under load over the last period before the load goes off
    loaded = (time >= step_off - period) & (time < step_off)
    shift = float(np.mean(error[loaded]))
    results.append(("load_shift_uv", shift * 1e6))
    return results


# Restart after a supply dip

def post_restart(figures, data):
    period, dip_start, rise_start, edge, vdd_set, dip_level, sim_stop = need(
        figures, "chop_period", "dip_start", "rise_start", "dip_edge", "vdd_set", "dip_level",
        "sim_stop",
    )
    time, vref, vdd = column(data, "time"), column(data, "v(vref)"), column(data, "v(vdd)")
    _check_stop(time, sim_stop)
    if vdd[-1] < 0.999 * vdd_set:
        raise RunError(f"the supply ends at {vdd[-1]} V, short of {vdd_set} V")

    before = _measured(
        measure.chopped_average, time, vref, period, dip_start - AVERAGE_PERIODS * period,
        periods=AVERAGE_PERIODS,
    )
    final = _measured(
        measure.chopped_average, time, vref, period, time[-1] - AVERAGE_PERIODS * period,
        periods=AVERAGE_PERIODS,
    )
    back = rise_start + edge * (min(RESTART_FROM_V, vdd_set) - dip_level) / (vdd_set - dip_level)
    lowest = float(vref[(time >= dip_start) & (time <= back)].min())
    recovery = _measured(measure.settling_time, time, vref, before, TOLERANCE, back, period)

    # a part that does not come back reports the whole span after the dip
    stuck = 0
    if recovery is None:
        recovery, stuck = sim_stop - back, 1
    return [
        ("vref_before", before),
        ("vref_lowest", lowest),
        ("recovery_us", recovery * 1e6),
        ("stuck", stuck),
        ("final_shift_ppm", (final - before) / before * 1e6),
    ]


POSTS = {
    "clockstop": ("clockstop.txt", post_clockstop),
    "loadstep": ("loadstep.txt", post_loadstep),
    "restart": ("restart.txt", post_restart),
}


def post(kind, folder):
    return posts.post(kind, folder, POSTS)


def main(argv=None):
    return posts.main(argv, POSTS, "hulref.characterise")


if __name__ == "__main__":
    sys.exit(main())
