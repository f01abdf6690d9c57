import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hulref import characterise
from hulref.run import RunError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 5e-6


def ripple(t, amplitude=0.5e-3):
    return amplitude * np.where((t % PERIOD) < PERIOD / 2, 1.0, -1.0)


def write_run(folder, name, columns, figures):
    names = " ".join(columns)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values()))
    (folder / name).write_text(f" {names}\n{rows}\n")
    lines = [f"{key} = {value:.10e}" for key, value in figures.items()]
    (folder / "run.log").write_text("Circuit: hulref\n" + "\n".join(lines) + "\n")


# Clock stop

def write_clockstop(folder, step=0.01, tau=35e-6, sim_after=300e-6):
    stop = 251.25e-6
    t = np.linspace(0, stop + sim_after, 60001)
    chopped = 1.2 + ripple(t)
    held = 1.2 + step * (1 - np.exp(-np.clip(t - stop, 0, None) / tau))
    vref = np.where(t < stop, chopped, held)
    write_run(folder, "clockstop.txt", {"time": t, "v(vref)": vref},
              {"chop_period": PERIOD, "clock_stop": stop, "sim_stop": t[-1], "vref_nominal": 1.2})
    return stop, tau


def test_clockstop_step_and_settling(tmp_path):
    _, tau = write_clockstop(tmp_path)
    results = dict(characterise.post("clockstop", tmp_path))
    assert results["vref_chopped"] == pytest.approx(1.2, abs=1e-6)
    assert results["step_mv"] == pytest.approx(10.0, rel=1e-3)
    final = 1.2 + 0.01
    expected = tau * np.log(0.01 / (1e-3 * final))
    assert results["settle_us"] == pytest.approx(expected * 1e6, rel=0.01)
    assert results["held_error_pct"] == pytest.approx(100 * 0.01 / 1.2, rel=1e-3)


def test_clockstop_small_step_settles_at_once(tmp_path):
    write_clockstop(tmp_path, step=0.5e-3)
    results = dict(characterise.post("clockstop", tmp_path))
    assert results["settle_us"] == 0


def test_clockstop_short_run_fails(tmp_path):
    write_clockstop(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("sim_stop = ", "sim_stop = 1"))
    with pytest.raises(RunError, match="stopped"):
        characterise.post("clockstop", tmp_path)


# Load step

def write_loadstep(folder, peak=0.02, tau=0.5e-6):
    on, off = 151.25e-6, 201.25e-6
    t = np.linspace(0, off + 50e-6, 50001)
    response = -peak * np.exp(-np.clip(t - on, 0, None) / tau) * (t >= on)
    response += peak * np.exp(-np.clip(t - off, 0, None) / tau) * (t >= off)
    vref = 1.2 + ripple(t) + response
    write_run(folder, "loadstep.txt", {"time": t, "v(vref)": vref},
              {"chop_period": PERIOD, "step_on": on, "step_off": off, "sim_stop": t[-1]})
    return tau


def test_loadstep_removes_ripple(tmp_path):
    tau = write_loadstep(tmp_path)
    results = dict(characterise.post("loadstep", tmp_path))
    assert results["peak_on_mv"] == pytest.approx(-20.0, rel=0.01)
    assert results["peak_off_mv"] == pytest.approx(20.0, rel=0.01)
    expected = tau * np.log(0.02 / 1.2e-3) * 1e6
    assert results["settle_on_us"] == pytest.approx(expected, rel=0.02)
    assert results["settle_off_us"] == pytest.approx(expected, rel=0.02)
    assert abs(results["load_shift_uv"]) < 1


def test_periodic_reference_needs_a_period():
    t = np.linspace(0, 4e-6, 101)
    with pytest.raises(RunError):
        characterise.periodic_reference(t, t, PERIOD, 3e-6)


# Restart

def write_restart(folder, recovered=True):
    dip, edge, hold, level, vdd_set = 150e-6, 2e-6, 10e-6, 1.5, 3.3
    rise = dip + edge + hold
    t = np.linspace(0, rise + edge + 600e-6, 80001)
    vdd = np.interp(t, [0, dip, dip + edge, rise, rise + edge, t[-1]],
                    [vdd_set, vdd_set, level, level, vdd_set, vdd_set])
    back = rise + edge
    if recovered:
        after = 1.2 - 0.5 * np.exp(-np.clip(t - back, 0, None) / 30e-6)
    else:
        after = np.full_like(t, 0.3)
    vref = np.where(t < dip + edge, 1.2, np.where(t < back, 0.7, after)) + ripple(t)
    write_run(folder, "restart.txt", {"time": t, "v(vref)": vref, "v(vdd)": vdd},
              {"chop_period": PERIOD, "vdd_set": vdd_set, "dip_start": dip, "dip_edge": edge,
               "dip_level": level, "rise_start": rise, "sim_stop": t[-1]})
    return back


def test_restart_recovers(tmp_path):
    write_restart(tmp_path)
    results = dict(characterise.post("restart", tmp_path))
    assert results["stuck"] == 0
    assert results["vref_before"] == pytest.approx(1.2, abs=1e-6)
    assert 100 < results["recovery_us"] < 200
    assert abs(results["final_shift_ppm"]) < 1


def test_restart_stuck_reports_span(tmp_path):
    back = write_restart(tmp_path, recovered=False)
    results = dict(characterise.post("restart", tmp_path))
    assert results["stuck"] == 1
    # timed from the supply crossing 3.0 V, 1.5 V into a 1.8 V edge
    start = back - 2e-6 * (3.3 - 3.0) / 1.8
    assert results["recovery_us"] == pytest.approx((back + 600e-6 - start) * 1e6, rel=1e-3)


def test_cli_exit_codes(tmp_path):
    write_clockstop(tmp_path)
    ok = subprocess.run([sys.executable, "-m", "hulref.characterise", "clockstop", "--folder", str(tmp_path)],
                        cwd=ROOT, capture_output=True, text=True)
    assert ok.returncode == 0
    assert "step_mv = " in ok.stdout
    bad = subprocess.run([sys.executable, "-m", "hulref.characterise", "restart", "--folder", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "hulref.characterise:" in bad.stderr
