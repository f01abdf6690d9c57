import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hulref import run
from hulref.ngspice import SETTINGS, is_error_line
from hulref.run import RunError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PERIOD = 10e-6


def write_data(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


EDGE = 1e-4 * PERIOD


def square(t, period=PERIOD):
    half = np.floor(t / (period / 2) + 1e-7).astype(int)
    return np.where(half % 2 == 0, 1.0, -1.0)


def grid(stop, points_per_period=400):
    # Samples just before every edge and none on the edges but the edges themselves
    step = PERIOD / points_per_period
    base = np.arange(0.5, round(stop / step)) * step
    edges = np.arange(0, stop + PERIOD / 4, PERIOD / 2)
    edges = edges[edges <= stop * (1 + 1e-12)]
    times = np.concatenate((base, edges, edges[1:] - EDGE))
    return np.sort(times)


def write_spiceinit(folder):
    Path(folder, ".spiceinit").write_text("\n".join(SETTINGS) + "\n")


def run_ngspice(folder):
    """Run run.sp in folder as signoff runs a deck, failing on any ngspice error."""
    log_path = Path(folder) / run.RUN_LOG
    with open(log_path, "w") as log_file:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
        )
    lines = log_path.read_text(errors="replace").splitlines()
    errors = [line.strip() for line in lines if is_error_line(line)]
    if errors:
        raise RunError(f"ngspice reported errors (see {log_path}): " + " | ".join(errors[:5]))
    if result.returncode != 0:
        raise RunError(f"ngspice exited with status {result.returncode} (see {log_path})")


# Composition

def test_compose_order(tmp_path):
    text = run.compose(CASES / "chop_rc.sp", CASES / "header.spice", CASES / "rc_cells.spice",
                       CASES / "rc_top.spice")
    lines = text.splitlines()
    assert lines[0] == "* chopped RC stand-in"
    assert lines[1:6] == (CASES / "header.spice").read_text().splitlines()
    assert lines[6] == f".include {CASES / 'rc_cells.spice'}"
    assert lines[7] == f".include {CASES / 'rc_top.spice'}"
    assert lines[8] == "Vdd vdd 0 {vdd}"
    assert lines[-1] == ".end"
    assert text.count(".include") == 2


def test_compose_default_top_is_the_cell():
    text = run.compose(CASES / "chop_rc.sp", CASES / "header.spice", CASES / "rc_cells.spice")
    assert f".include {ROOT / 'cells' / 'hulref.spice'}" in text


def test_compose_missing_inputs(tmp_path):
    with pytest.raises(RunError):
        run.compose(tmp_path / "none.sp", CASES / "header.spice", CASES / "rc_cells.spice")
    with pytest.raises(RunError):
        run.compose(CASES / "chop_rc.sp", tmp_path / "none.spice", CASES / "rc_cells.spice")
    with pytest.raises(RunError):
        run.compose(CASES / "chop_rc.sp", CASES / "header.spice", tmp_path / "none.spice")
    empty = tmp_path / "empty.sp"
    empty.write_text("")
    with pytest.raises(RunError):
        run.compose(empty, CASES / "header.spice", CASES / "rc_cells.spice")


def test_spiceinit(tmp_path):
    write_spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines == [
        "set ngbehavior=hsa", "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
    ]


# Parsing

def test_parse_figures():
    figures = run.parse_figures((CASES / "figures.log").read_text().splitlines())
    assert figures == {
        "chop_period": 1e-5,
        "chop_start": 2e-4,
        "static_high": 1.2034,
        "static_low": -1.5e-3,
    }


def test_parse_garbled_figure_fails():
    with pytest.raises(RunError, match="static_high"):
        run.parse_figures((CASES / "figures_garbled.log").read_text().splitlines())
    with pytest.raises(RunError):
        run.parse_figures(["x = nan"])


def test_parse_duplicate_figures():
    assert run.parse_figures(["a = 0.496659", "a = 4.966590123e-01"]) == {"a": 0.496659}
    with pytest.raises(RunError):
        run.parse_figures(["a = 1.2", "a = 1.3"])


def test_read_data():
    data = run.read_data(CASES / "data.txt")
    assert list(data) == ["time", "v(vref)", "v(vdd)"]
    assert np.allclose(data["time"], [0, 1e-6, 2e-6])
    assert np.allclose(data["v(vref)"], [0, 0.6, 1.2])
    assert np.allclose(data["v(vdd)"], [0, 1.65, 3.3])


@pytest.mark.parametrize("name", ["data_garbled.txt", "data_short_row.txt", "data_header_only.txt", "none.txt"])
def test_read_bad_data_fails(name):
    with pytest.raises(RunError):
        run.read_data(CASES / name)


def test_column_lookup():
    data = {"time": np.zeros(2), "vdd#branch": np.ones(2)}
    assert run.column(data, "i(vdd)") is data["vdd#branch"]
    assert run.column(data, "TIME") is data["time"]
    with pytest.raises(RunError):
        run.column(data, "v(vref)")


# Chop

def chop_figures(high, low, stop=200e-6, periods=5):
    return {"chop_period": PERIOD, "chop_periods": periods, "chop_stop": stop,
            "static_high": high, "static_low": low}


def chop_case(level, ripple, high, low, drift=0.0):
    t = grid(200e-6)
    data = {"time": t, "v(vref)": level + drift * (t - t[-1]) + ripple / 2 * square(t)}
    return dict(run.post_chop(chop_figures(high, low), data))


def test_chop_known_answer():
    results = chop_case(1.2005, 0.002, 1.2015, 1.1985)
    assert results["offset_mv"] == pytest.approx(0.5, abs=1e-4)
    assert results["offset_unchopped_mv"] == pytest.approx(1.5, rel=1e-9)
    assert results["ripple_pct"] == pytest.approx(0.002 / 1.2005 * 100, rel=1e-6)
    assert results["vref_avg"] == pytest.approx(1.2005, abs=1e-7)
    assert results["settle_ppm"] == pytest.approx(0.0, abs=0.05)


def test_chop_signs():
    results = chop_case(1.1995, 0.002, 1.1985, 1.2015)
    assert results["offset_mv"] == pytest.approx(-0.5, abs=1e-4)
    assert results["offset_unchopped_mv"] == pytest.approx(-1.5, rel=1e-9)


def test_chop_figure_from_last_window():
    # A ramp of 0.1 V/s: the last 50 us average sits 2.5 uV below the end value
    results = chop_case(1.2, 0.0, 1.2, 1.2, drift=0.1)
    assert results["vref_avg"] == pytest.approx(1.2 - 2.5e-6, abs=2e-8)
    assert results["settle_ppm"] == pytest.approx(5e-6 / 1.2 * 1e6, rel=1e-3)


@pytest.mark.parametrize("drift", [0.25, -0.25])
def test_chop_unsettled_fails(drift):
    # 12.5 uV between the windows is about 10 ppm of 1.2 V
    with pytest.raises(RunError, match="still moving"):
        chop_case(1.2, 0.0, 1.2, 1.2, drift=drift)


def test_chop_missing_figure():
    t = grid(50e-6)
    data = {"time": t, "v(vref)": np.full_like(t, 1.2)}
    figures = chop_figures(1.2, 1.2, stop=50e-6)
    del figures["static_low"]
    with pytest.raises(RunError, match="static_low"):
        run.post_chop(figures, data)


def test_chop_stopped_early():
    t = grid(150e-6)
    data = {"time": t, "v(vref)": np.full_like(t, 1.2)}
    with pytest.raises(RunError, match="stopped"):
        run.post_chop(chop_figures(1.2, 1.2), data)


def test_chop_window_too_short():
    t = grid(50e-6)
    data = {"time": t, "v(vref)": np.full_like(t, 1.2)}
    with pytest.raises(RunError):
        run.post_chop(chop_figures(1.2, 1.2, stop=50e-6, periods=3), data)


# Startup

RAMP = 1e-4
VDD = 3.3
RAMP_CROSS = 3.0 / VDD * RAMP
STOP = 2e-3
TAU = 50e-6


def startup_case(vref_of_time, vdd_final=VDD):
    t = grid(STOP, points_per_period=100)
    vdd = np.minimum(t / RAMP, 1.0) * vdd_final
    data = {"time": t, "v(vref)": vref_of_time(t), "v(vdd)": vdd}
    figures = {
        "ramp_cross": RAMP_CROSS, "vdd_set": VDD, "vref_nominal": 1.2, "chop_period": PERIOD, "sim_stop": STOP,
    }
    return dict(run.post_startup(figures, data))


def rising(t):
    after = (t - RAMP_CROSS).clip(0)
    return 1.2 * (1 - np.exp(-after / TAU)) + 0.002 * np.sin(2 * np.pi * t / PERIOD)


def test_startup_known_answer():
    results = startup_case(rising)
    settle = TAU * math.log(TAU / PERIOD * (math.exp(PERIOD / TAU) - 1) / 0.001)
    assert results["settle_ms"] == pytest.approx(settle * 1e3, rel=5e-3)
    assert results["vref_final"] == pytest.approx(1.2, abs=1e-6)
    assert results["drift_ppm"] < 1


def test_startup_stuck_low_fails():
    with pytest.raises(RunError, match="stuck"):
        startup_case(lambda t: np.full_like(t, 0.3))


def test_startup_still_drifting_fails():
    with pytest.raises(RunError, match="still moving"):
        startup_case(lambda t: 1.1 + 50 * t)


def test_startup_slow_drift_near_the_band_fails():
    # 0.02 % between the last two windows, twice what they may differ by
    with pytest.raises(RunError, match="still moving"):
        startup_case(lambda t: rising(t) + 1.2 * 0.0002 / 100e-6 * t)


def step_up(flat_from):
    # 0.1 V below its final level until one period before flat_from
    return lambda t: 1.2 - 0.1 * ((flat_from - t) / PERIOD).clip(0, 1)


def test_startup_settling_into_the_last_windows_fails():
    # Flat before the last two windows, so they agree exactly, but the
    # one-period average enters the band only after they begin
    flat_from = STOP - 2 * 10 * PERIOD - 0.5 * PERIOD
    with pytest.raises(RunError, match="not within 0.1%"):
        startup_case(step_up(flat_from))


def test_startup_settling_just_before_the_last_windows_passes():
    flat_from = STOP - 2 * 10 * PERIOD - 1.5 * PERIOD
    results = startup_case(step_up(flat_from))
    assert results["vref_final"] == pytest.approx(1.2, abs=1e-9)
    assert (RAMP_CROSS + results["settle_ms"] * 1e-3) < STOP - 20 * PERIOD


def test_startup_supply_never_reached():
    with pytest.raises(RunError, match="never reached"):
        startup_case(rising, vdd_final=3.2)


# Supply current

def iq_case(current):
    t = grid(100e-6)
    data = {"time": t, "i(vdd)": current(t)}
    return dict(run.post_iq({"chop_period": PERIOD, "iq_start": 20e-6}, data))


def test_iq_known_answer():
    results = iq_case(lambda t: -(87e-6 + 30e-6 * square(t)))
    assert results["idd_ua"] == pytest.approx(87.0, rel=1e-6)


def test_iq_wrong_sign_fails():
    with pytest.raises(RunError):
        iq_case(lambda t: np.full_like(t, 87e-6))


# Whole runs with ngspice, then the post-processing as signoff calls it

def run_bench(tmp_path, deck, post, folder_env=True):
    text = run.compose(CASES / deck, CASES / "header.spice", CASES / "rc_cells.spice", CASES / "rc_top.spice")
    (tmp_path / "run.sp").write_text(text)
    write_spiceinit(tmp_path)
    run_ngspice(tmp_path)
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder_env:
        env["SIGNOFF_DIR"] = str(tmp_path)
    return subprocess.run(
        [sys.executable, "-m", "hulref.post", post], cwd=ROOT, env=env, capture_output=True, text=True,
    )


def figures_of(stdout):
    return run.parse_figures(stdout.splitlines())


def test_ngspice_chop(tmp_path):
    result = run_bench(tmp_path, "chop_rc.sp", "chop")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["offset_unchopped_mv"] == pytest.approx(500.0)
    # RC of 10 us on a 50 % square of 10 us: ripple is tanh(T / 4 tau)
    assert figures["ripple_pct"] == pytest.approx(math.tanh(0.25) / 0.5 * 100, rel=1e-3)
    assert figures["vref_avg"] == pytest.approx(0.5, abs=1e-5)


def test_ngspice_iq(tmp_path):
    result = run_bench(tmp_path, "iq_rc.sp", "iq")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["idd_ua"] == pytest.approx(3.3 / 33e3 * 1e6, rel=1e-6)


def test_ngspice_no_data_fails(tmp_path):
    result = run_bench(tmp_path, "chop_nodata.sp", "chop")
    assert result.returncode != 0
    assert "chop.txt" in result.stderr
    assert result.stdout == ""


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(RunError, match="nosuchnode"):
        run_bench(tmp_path, "chop_error.sp", "chop")


def test_missing_run_folder_fails(tmp_path):
    result = run_bench(tmp_path, "chop_rc.sp", "chop", folder_env=False)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_unknown_post_fails(tmp_path):
    result = run_bench(tmp_path, "chop_rc.sp", "psrr")
    assert result.returncode != 0


# Trim bench on a kit-free stand-in

def standin_vref(code, temp, vdd, range_sel, ptat16=0.4264):
    # Mean of the two clock phases of tests/cases/trim_top.spice
    vtrim = 0.777 + (1 + 0.001968 * (code - 16)) * ptat16 - 2e-6 * (temp - 27) ** 2 + 1e-3 * (vdd - 3.3)
    return vtrim * (1 + range_sel)


def run_trim_bench(tmp_path, header, range_sel):
    env = dict(os.environ)
    env.update({
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(CASES / header),
        "SIGNOFF_NETLIST": str(CASES / "trim_cells.spice"),
        "SIGNOFF_RANGE_SEL": str(range_sel),
        "SIGNOFF_CORNER": "slow_cold",
        "SIGNOFF_VDD": "3.0",
        "SIGNOFF_TEMP": "-40",
    })
    return subprocess.run(
        [sys.executable, "-m", "hulref.trim_bench", "--deck", str(CASES / "trim_standin.sp"),
         "--top", str(CASES / "trim_top.spice")],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )


def expected_trim(code, range_sel, ptat16=0.4264):
    temps = np.append(np.arange(-40, 81, 10), 85)
    every = [standin_vref(code, t, vdd, range_sel, ptat16) for vdd in (3.0, 3.3, 3.6) for t in temps]
    nominal = 1.2 * (1 + range_sel)
    at_tc = np.array([standin_vref(code, t, 3.3, range_sel, ptat16) for t in temps])
    return {
        "error_pct": max(abs(v - nominal) for v in every) / nominal * 100,
        "tc_ppm": (at_tc.max() - at_tc.min()) / (at_tc.mean() * 125) * 1e6,
        "vref_27c": standin_vref(code, 27, 3.3, range_sel, ptat16),
    }


@pytest.mark.parametrize("range_sel", [0, 1])
def test_trim_bench_standin(tmp_path, range_sel):
    result = run_trim_bench(tmp_path, "trim_header_ok.spice", range_sel)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    expected = expected_trim(12, range_sel)
    assert figures["code"] == 12
    assert figures["clamped"] == 0
    assert figures["core_ok"] == 1
    # The two clock phases are 1.2044 V and 1.2024 V
    assert figures["vref_code16"] == pytest.approx(1.2034, abs=1e-7)
    assert figures["vref_27c"] == pytest.approx(expected["vref_27c"], abs=1e-7)
    assert figures["error_pct"] == pytest.approx(expected["error_pct"], rel=1e-5)
    assert figures["tc_ppm"] == pytest.approx(expected["tc_ppm"], rel=1e-5)
    assert figures["error_pct"] == pytest.approx(0.7696, abs=1e-3)
    # en of tests/cases/trim_cells.spice peaks at -40 C, 3.6 V, clk high
    assert figures["kick_max_v"] == pytest.approx(0.1 + 0.067 + 0.01 + 0.006, abs=1e-6)
    assert (tmp_path / "run.sp").is_file()
    assert (tmp_path / "run.log").is_file()


def test_trim_bench_clamped(tmp_path):
    result = run_trim_bench(tmp_path, "trim_header_clamp.spice", 0)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["code"] == 31
    assert figures["clamped"] == 1
    assert figures["vref_code16"] == pytest.approx(1.18, abs=1e-7)
    expected = expected_trim(31, 0, ptat16=0.403)
    assert figures["error_pct"] == pytest.approx(expected["error_pct"], rel=1e-5)


def test_trim_bench_core_off_at_27c(tmp_path):
    result = run_trim_bench(tmp_path, "trim_header_weak.spice", 0)
    assert result.returncode != 0
    assert result.stdout.splitlines() == ["core_ok = 0"]


def test_trim_bench_core_off_when_hot(tmp_path):
    # A flat 30 mV passes at 27 C but not above 37 C, where the limit is PTAT
    result = run_trim_bench(tmp_path, "trim_header_flat.spice", 0)
    assert result.returncode != 0
    assert result.stdout.splitlines() == ["core_ok = 0"]
    assert "40 C" in result.stderr


@pytest.mark.parametrize("range_sel", ["", "2", "x"])
def test_trim_bench_bad_range(tmp_path, range_sel):
    result = run_trim_bench(tmp_path, "trim_header_ok.spice", range_sel)
    assert result.returncode != 0
    assert result.stdout == ""


def test_trim_bench_missing_deck(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_RANGE_SEL="0",
               SIGNOFF_HEADER=str(CASES / "trim_header_ok.spice"), SIGNOFF_NETLIST=str(CASES / "trim_cells.spice"))
    result = subprocess.run(
        [sys.executable, "-m", "hulref.trim_bench", "--deck", str(tmp_path / "none.sp"),
         "--top", str(CASES / "trim_top.spice")],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert result.stdout == ""
