import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hulref import model, model_sweep, trim
from hulref.model import Fit, ModelError
from hulref.model_bench import BenchError, StaticDeck
from hulref.ngspice import NgspiceError, Session

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# A VBE-like law and a dVBE-like law with known coefficients
VBE_LAW = (1.1, -0.33, -0.13)
DVBE_LAW = (0.002, 0.056, 0.006)
FIT_TEMPS = (-40.0, 27.0, 85.0)


def synthetic_fit():
    return Fit(VBE_LAW, DVBE_LAW, 7.44, 0.0146, 1.5e-4, {0: 1.0001, 1: 1.9998}, {0: 50e-6, 1: 40e-6})


def law_value(coefficients, temp_c):
    x = (temp_c + 273.15) / 300.15
    return coefficients[0] + coefficients[1] * x + coefficients[2] * x * np.log(x)


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return figures


# Three-point law

@pytest.mark.parametrize("law", [VBE_LAW, DVBE_LAW])
def test_law_recovers_its_coefficients(law):
    values = [law_value(law, temp) for temp in FIT_TEMPS]
    coefficients = model.solve_law(FIT_TEMPS, values)
    assert coefficients == pytest.approx(law, rel=1e-9, abs=1e-12)


def test_law_between_and_beyond_its_points():
    coefficients = model.solve_law(FIT_TEMPS, [law_value(VBE_LAW, temp) for temp in FIT_TEMPS])
    for temp in (-55.0, -10.0, 0.0, 55.0, 125.0):
        assert model.evaluate_law(coefficients, temp) == pytest.approx(law_value(VBE_LAW, temp), abs=1e-12)
    # at 27 C, x = 1 and the curvature term vanishes
    assert model.evaluate_law(VBE_LAW, 27.0) == pytest.approx(1.1 - 0.33, abs=1e-12)
    assert model.evaluate_law(DVBE_LAW, 27.0) == pytest.approx(0.058, abs=1e-12)


def test_law_is_not_ptat():
    # dVBE/T rises with temperature when c0 > 0 and c2 > 0, as the kit's does
    per_kelvin = [model.evaluate_law(DVBE_LAW, temp) / (temp + 273.15) for temp in FIT_TEMPS]
    assert per_kelvin[0] < per_kelvin[1] < per_kelvin[2]


@pytest.mark.parametrize(
    "temps, values",
    [
        ((-40.0, 27.0), (0.9, 0.8)),
        ((-40.0, 27.0, 27.0), (0.9, 0.8, 0.8)),
        ((-40.0, 27.0, 85.0), (0.9, float("nan"), 0.7)),
        ((-40.0, "warm", 85.0), (0.9, 0.8, 0.7)),
        ((-40.0, 27.0, -273.15), (0.9, 0.8, 0.7)),
    ],
)
def test_law_bad_points_fail(temps, values):
    with pytest.raises(ModelError):
        model.solve_law(temps, values)


# Straight lines

def test_code_line():
    ratios = [7.44 + 0.0146 * (code - 16) for code in (0, 31)]
    assert model.code_line((0, 31), ratios) == pytest.approx((7.44, 0.0146), rel=1e-12)
    ratios = [7.44 + 0.0146 * (code - 16) for code in (0, 16, 31)]
    assert model.code_line((0, 16, 31), ratios) == pytest.approx((7.44, 0.0146), rel=1e-12)
    with pytest.raises(ModelError):
        model.code_line((16, 16), (7.44, 7.45))


def test_buffer_fit():
    gain, offset = 1.9998, -120e-6
    low, high = (gain * (level + offset) for level in (1.18, 1.22))
    assert model.buffer_fit(1.18, low, 1.22, high) == pytest.approx((gain, offset), rel=1e-9)
    with pytest.raises(ModelError):
        model.buffer_fit(1.18, 1.2, 1.22, 1.1)


def test_supply_slope():
    assert model.slope(3.0, 1.2000, 3.6, 1.2006) == pytest.approx(1e-3, rel=1e-9)
    assert model.slope(3.0, 1.2006, 3.6, 1.2000) == pytest.approx(-1e-3, rel=1e-9)
    with pytest.raises(ModelError):
        model.slope(3.3, 1.2, 3.3, 1.21)


# Comparison

@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_picks_the_largest(order):
    model_values = [1.2000, 1.2000, 1.2000][::order]
    transistor_values = [1.2005, 1.1970, 1.2010][::order]
    assert model.worst_difference(model_values, transistor_values) == pytest.approx(3.0e-3, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_per_range(order):
    rows = [
        (0, 1.2000, 1.2010),
        (1, 2.4000, 2.4020),
        (0, 1.2000, 1.1985),
        (1, 2.4000, 2.4035),
    ][::order]
    worst = model.worst_per_range(rows)
    assert worst[0] == pytest.approx(1.5e-3, abs=1e-12)
    assert worst[1] == pytest.approx(3.5e-3, abs=1e-12)


def test_worst_per_range_needs_both_ranges():
    with pytest.raises(ModelError):
        model.worst_per_range([(0, 1.2, 1.2)])
    with pytest.raises(ModelError):
        model.worst_difference([1.2, 1.2], [1.2])
    with pytest.raises(ModelError):
        model.worst_difference([1.2], [float("nan")])


def test_fit_equations():
    fit = synthetic_fit()
    vtrim = 0.77 + 7.44 * 0.058
    assert fit.vref_static(27.0, 3.3, 16, 0) == pytest.approx(1.0001 * (vtrim + 50e-6), abs=1e-12)
    assert fit.vref_static(27.0, 3.6, 31, 1) == pytest.approx(
        1.9998 * (0.77 + (7.44 + 15 * 0.0146) * 0.058 + 0.3 * 1.5e-4 + 40e-6), abs=1e-12
    )
    assert set(fit.parameters()) >= {"VBE1_C2_V", "DVBE_C0_V", "K_RANGE_2V4", "VOS_BUFFER_1V2_V", "K_VDD"}


# Icarus output

POINTS = [(-40.0, 3.0, 0, 0), (85.0, 3.6, 31, 1)]


def read_case(name):
    return (CASES / name).read_text().splitlines()


def test_parse_icarus():
    records = model.parse_icarus(read_case("model_icarus.txt"), POINTS)
    assert [record["code"] for record in records] == [0, 31]
    assert records[1]["vref_static"] == pytest.approx(2.428510083, abs=1e-12)
    assert records[0]["vref_pp"] == pytest.approx(54.634e-6, abs=1e-12)


@pytest.mark.parametrize("name", ["model_icarus_garbled.txt", "model_icarus_short.txt"])
def test_parse_icarus_bad_output_fails(name):
    with pytest.raises(ModelError):
        model.parse_icarus(read_case(name), POINTS)


def test_parse_icarus_other_points_fail():
    with pytest.raises(ModelError):
        model.parse_icarus(read_case("model_icarus.txt"), [(-40.0, 3.0, 0, 0), (85.0, 3.6, 30, 1)])
    with pytest.raises(ModelError):
        model.parse_icarus(read_case("model_icarus.txt"), POINTS[:1])
    with pytest.raises(ModelError):
        model.parse_icarus(read_case("model_icarus.txt") + ["VCD info: dumpfile opened"], POINTS)
    with pytest.raises(ModelError):
        model.parse_icarus([], [])


def test_icarus_runs_the_equations(tmp_path):
    fit = synthetic_fit()
    points = [(-40.0, 3.0, 0, 0), (27.0, 3.3, 16, 1), (85.0, 3.6, 31, 0)]
    records = model.run_icarus(fit, points, tmp_path)
    for record, point in zip(records, points):
        static = fit.vref_static(*point)
        assert record["vref_static"] == pytest.approx(static, abs=2e-9)
        # chopped mean: the residual of -0.15 mV at VTRIM through the buffer
        gain = fit.k_range[point[3]]
        assert record["vref"] - record["vref_static"] == pytest.approx(-0.15e-3 * gain, abs=5e-9)
        # triangle of 0.0046 % p-p, sampled a step short of its peaks
        assert record["vref_pp"] == pytest.approx(0.0046e-2 * static, rel=0.03)


def test_icarus_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelError, match="iverilog"):
        model.run_icarus(synthetic_fit(), POINTS, tmp_path)


# ngspice output

DIVIDER = ["* divider", "V1 in 0 dc 3.3", "R1 in mid 10k", "R2 mid 0 20k", "Bbad far 0 V = 1e6", ".end"]


def test_missing_or_garbled_vector_fails():
    session = Session()
    session.circuit(DIVIDER)
    deck = StaticDeck(session)
    assert deck.op(27.0, ("mid",))["mid"] == pytest.approx(2.2, rel=1e-9)
    with pytest.raises(NgspiceError):
        deck.op(27.0, ("mid", "xdut.xcore.a"))
    with pytest.raises(BenchError):
        deck.op(27.0, ("far",))


# The bench on a kit-free stand-in

def run_model_bench(tmp_path, header="model_header.spice", path=None):
    env = dict(os.environ)
    env.update({
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(CASES / header),
        "SIGNOFF_NETLIST": str(CASES / "model_cells.spice"),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": "3.3",
        "SIGNOFF_TEMP": "27",
    })
    if path is not None:
        env["PATH"] = path
    return subprocess.run(
        [sys.executable, "-m", "hulref.model_bench",
         "--top-deck", str(CASES / "model_top.sp"), "--buffer-deck", str(CASES / "model_buffer.sp"),
         "--top", str(CASES / "model_standin_top.spice")],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )


def test_model_bench_standin(tmp_path):
    result = run_model_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    # The stand-in's only term outside the model is 0.3 mV at VTRIM (-40 C, 3.0 and 3.6 V)
    assert figures["vref_diff_1v2_mv"] == pytest.approx(0.3 * 1.0001, abs=1e-6)
    assert figures["vref_diff_2v4_mv"] == pytest.approx(0.3 * 1.9998, abs=1e-6)
    assert figures["vref_diff_between_mv"] == pytest.approx(0.0, abs=1e-5)
    assert figures["vbe1_27c_v"] == pytest.approx(0.77, abs=1e-9)
    assert figures["dvbe_27c_mv"] == pytest.approx(58.0, abs=1e-6)
    assert figures["rptat_r3_code16"] == pytest.approx(7.44, abs=1e-7)
    assert figures["rptat_r3_step"] == pytest.approx(0.0146, abs=1e-8)
    assert figures["k_vdd"] == pytest.approx(1.5e-4, abs=1e-9)
    assert figures["k_range_1v2"] == pytest.approx(1.0001, abs=1e-9)
    assert figures["k_range_2v4"] == pytest.approx(1.9998, abs=1e-9)
    assert figures["vos_buffer_1v2_mv"] == pytest.approx(0.05, abs=1e-6)
    assert figures["vos_buffer_2v4_mv"] == pytest.approx(0.05, abs=1e-6)
    assert figures["core_ok"] == 1
    assert (tmp_path / "model_compare.csv").is_file()
    assert (tmp_path / "model_fit.json").is_file()


def test_model_bench_core_off(tmp_path):
    result = run_model_bench(tmp_path, header="model_header_weak.spice")
    assert result.returncode != 0
    assert result.stdout.splitlines() == ["core_ok = 0"]


def test_model_bench_without_icarus(tmp_path):
    python = Path(sys.executable)
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "python3").symlink_to(python)
    result = run_model_bench(tmp_path, path=str(bin_folder))
    assert result.returncode != 0
    assert "iverilog" in result.stderr


# Sweep records

def synthetic_records(fit):
    records = []
    for temp_c in (-40.0, 27.0, 85.0):
        for vdd in (3.0, 3.3, 3.6):
            for code in range(32):
                for range_sel in (0, 1):
                    static = fit.vref_static(temp_c, vdd, code, range_sel)
                    records.append({
                        "temp_c": temp_c, "vdd": vdd, "code": code, "range_sel": range_sel,
                        "vref_static": static, "vref": static, "vref_pp": 0.0,
                    })
    return records


def test_records_round_trip(tmp_path):
    records = synthetic_records(synthetic_fit())
    model.write_records(records, tmp_path / "records.csv")
    again = model.read_records(tmp_path / "records.csv")
    assert len(again) == len(records)
    assert again[5] == pytest.approx(records[5], rel=1e-9)
    text = (tmp_path / "records.csv").read_text().replace("\n27,3.3,16,0,", "\n27,3.3,16,zero,", 1)
    (tmp_path / "garbled.csv").write_text(text)
    with pytest.raises(ModelError):
        model.read_records(tmp_path / "garbled.csv")


def test_sweep_summary_uses_the_product_trim():
    fit = synthetic_fit()
    records = synthetic_records(fit)
    reading, code, clamped, rows = model_sweep.summarise(records)
    assert reading == pytest.approx(fit.vref_static(27.0, 3.3, 16, 0), abs=1e-12)
    assert (code, clamped) == trim.trim_code(reading)
    assert [row["range_sel"] for row in rows] == [0, 1]
    trimmed = [fit.vref_static(t, v, code, 0) for t in (-40.0, 27.0, 85.0) for v in (3.0, 3.3, 3.6)]
    assert rows[0]["trimmed_high"] == pytest.approx((max(trimmed) - 1.2) / 1.2 * 100, abs=1e-9)
    assert rows[0]["trimmed_low"] == pytest.approx((min(trimmed) - 1.2) / 1.2 * 100, abs=1e-9)


def test_sweep_corners_are_the_specification_corners():
    corners = model_sweep.check_corners()
    assert [corner["name"] for corner in corners] == ["tt", "slow_cold", "fast_hot"]
