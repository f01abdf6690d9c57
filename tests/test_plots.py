import math
import subprocess
import sys
from pathlib import Path

import pytest

from hulref import plot_bench, plot_noise, plots
from hulref.plot_bench import BenchError
from hulref.run import RunError

ROOT = Path(__file__).resolve().parents[1]


# Code sweep figures

def linear_sweep(step, centre=0.44, vref_step=0.85e-3):
    ptat = [centre + (code - 15.5) * step for code in range(32)]
    vref = [1.2 + (code - 16) * vref_step for code in range(32)]
    return ptat, vref


def test_trim_figures_of_a_linear_tap():
    ptat, vref = linear_sweep(0.001)
    figures = dict(plot_bench.trim_figures(ptat, vref))
    assert figures["step_max_pct"] == pytest.approx(100 * 0.001 / (0.44 + 0.0005))
    assert figures["span_low_pct"] == pytest.approx(100 * 15.5 * 0.001 / 0.44)
    assert figures["span_high_pct"] == pytest.approx(100 * 15.5 * 0.001 / 0.44)
    assert figures["vref_step_mv"] == pytest.approx(0.85)
    assert figures["vref_code16"] == pytest.approx(1.2)


def test_trim_figures_take_the_largest_step_in_either_direction():
    ptat, vref = linear_sweep(0.001)
    ptat[20] += 0.0004
    figures = dict(plot_bench.trim_figures(ptat, vref))
    assert figures["step_max_pct"] == pytest.approx(100 * 0.0014 / ptat[16])
    ptat, vref = linear_sweep(0.001)
    ptat[20] -= 0.0004
    figures = dict(plot_bench.trim_figures(ptat, vref))
    assert figures["step_max_pct"] == pytest.approx(100 * 0.0014 / ptat[16])
    vref[5] += 0.0002
    figures = dict(plot_bench.trim_figures(ptat, vref))
    assert figures["vref_step_max_mv"] == pytest.approx(1.05)
    assert figures["vref_step_min_mv"] == pytest.approx(0.65)


def test_trim_figures_refuse_a_short_sweep():
    ptat, vref = linear_sweep(0.001)
    with pytest.raises(BenchError):
        plot_bench.trim_figures(ptat[:31], vref[:31])


def test_write_table_refuses_a_bad_row(tmp_path):
    with pytest.raises(BenchError):
        plot_bench.write_table(tmp_path / "t.csv", ["a", "b"], [[1.0, float("nan")]])
    with pytest.raises(BenchError):
        plot_bench.write_table(tmp_path / "t.csv", ["a", "b"], [[1.0]])


# Tables and run folders

def test_table_round_trip(tmp_path):
    path = tmp_path / "t.csv"
    plot_bench.write_table(path, ["code", "vref"], [[0, 1.1869], [1, 1.18775]])
    table = plots.read_table(path)
    assert table == {"code": [0.0, 1.0], "vref": [1.1869, 1.18775]}


@pytest.mark.parametrize(
    "text",
    ["code,vref\n", "code,vref\n0,1.2,3\n", "code,vref\n0,abc\n", "code,vref\n0,nan\n", ""],
)
def test_bad_tables_fail(tmp_path, text):
    path = tmp_path / "t.csv"
    path.write_text(text)
    with pytest.raises(RunError):
        plots.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RunError):
        plots.read_table(tmp_path / "absent.csv")


def test_run_folder_names(tmp_path):
    for name in ("tt_ramp_1e-05_range_sel_0", "tt_ramp_0.001_range_sel_0", "slow_cold_range_sel_0"):
        (tmp_path / "bench" / name).mkdir(parents=True)
    assert plots.run_folder(tmp_path, "bench", "tt", range_sel=0, ramp=1e-5).name == "tt_ramp_1e-05_range_sel_0"
    assert plots.run_folder(tmp_path, "bench", "tt", ramp=1e-3, range_sel=0).name == "tt_ramp_0.001_range_sel_0"
    assert plots.run_folder(tmp_path, "bench", "slow_cold", range_sel=0).name == "slow_cold_range_sel_0"
    with pytest.raises(RunError):
        plots.run_folder(tmp_path, "bench", "fast_hot", range_sel=0)


def test_figure_value():
    assert plots.figure_value([("a", 1.0), ("b", 2.0)], "b") == 2.0
    with pytest.raises(RunError):
        plots.figure_value([("a", 1.0)], "b")


def test_plots_leave_matplotlib_unloaded():
    code = "import sys, hulref.plots; print('matplotlib' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert result.stdout.strip() == "False"


# Noise split

NOISE = """\
onoise_total = {total:.10e}
onoise_total.m.xdut.xcore.x22.msky130_fd_pr__pfet_g5v0d10v5 = 5.0e-05
onoise_total.m.xdut.xcore.x22.msky130_fd_pr__pfet_g5v0d10v5.1overf = 3.0e-05
onoise_total.m.xdut.xcore.x22.msky130_fd_pr__pfet_g5v0d10v5.id = 4.0e-05
onoise_total.m.xdut.xota.xms1.msky130_fd_pr__nfet_g5v0d10v5.1overf = 1.2e-05
onoise_total.m.xdut.xbuf.xmin1a.msky130_fd_pr__pfet_g5v0d10v5.1overf = 2.0e-05
onoise_total_r.xdut.xcore.x0.x0.rbody = 1.0e-05
onoise_total_r.xdut.xcore.x0.x0.rbody_thermal = 1.0e-05
onoise_total_r.xdut.xcore.x0.x0.rbody_1overf = 0.0
onoise_total_q.xdut.xcore.x5.qsky130_fd_pr__pnp_05v5_w0p68l0p68_ic = 5.0e-06
onoise_total.m.xdut.xphase.xmbbn.msky130_fd_pr__nfet_g5v0d10v5.id = -nan
onoise_total_rclk_thermal = 1.0e-30
inoise_total = 1.0
"""


def noise_total(*parts):
    return math.sqrt(sum(part**2 for part in parts))


def write_noise(folder, total):
    for name in plot_noise.PHASE_FILES:
        (folder / name).write_text(NOISE.format(total=total))


def test_noise_split_known_answer(tmp_path):
    total = noise_total(3e-5, 4e-5, 1.2e-5, 2e-5, 1e-5, 5e-6)
    write_noise(tmp_path, total)
    phases = [plot_noise.read_contributions(tmp_path / name) for name in plot_noise.PHASE_FILES]
    table = plot_noise.split(phases)
    figures = dict(plot_noise.figures(phases, table))
    assert figures["total_uvrms"] == pytest.approx(1e6 * total)
    assert figures["chopped_flicker_uvrms"] == pytest.approx(1e6 * noise_total(3e-5, 1.2e-5))
    assert figures["chopped_thermal_uvrms"] == pytest.approx(40.0)
    assert figures["other_flicker_uvrms"] == pytest.approx(20.0)
    assert figures["other_thermal_uvrms"] == pytest.approx(1e6 * noise_total(1e-5, 5e-6), rel=1e-6)
    assert figures["after_chopping_uvrms"] == pytest.approx(1e6 * noise_total(4e-5, 2e-5, 1e-5, 5e-6))
    assert figures["nan_sources"] == 2
    assert figures["negative_uvrms"] == pytest.approx(0.0, abs=1e-3)
    assert table["input pair"]["flicker"] == pytest.approx(9e-10)
    assert table["core resistors"]["thermal"] == pytest.approx(1e-10)
    assert table["core PNPs"]["thermal"] == pytest.approx(2.5e-11)
    assert table["buffer"]["flicker"] == pytest.approx(4e-10)
    assert table["folding sinks"]["flicker"] == pytest.approx(1.44e-10)


def test_noise_negative_sources_show_as_a_shortfall(tmp_path):
    listed = noise_total(3e-5, 4e-5, 1.2e-5, 2e-5, 1e-5, 5e-6)
    total = math.sqrt(listed**2 - (1e-5) ** 2)
    write_noise(tmp_path, total)
    phases = [plot_noise.read_contributions(tmp_path / name) for name in plot_noise.PHASE_FILES]
    figures = dict(plot_noise.figures(phases, plot_noise.split(phases)))
    assert figures["negative_uvrms"] == pytest.approx(10.0)


def test_noise_phases_average_in_power(tmp_path):
    low = noise_total(3e-5, 4e-5, 1.2e-5, 2e-5, 1e-5, 5e-6)
    (tmp_path / "noise_high.txt").write_text(NOISE.format(total=2 * low).replace("= 3.0e-05", "= 6.0e-05"))
    (tmp_path / "noise_low.txt").write_text(NOISE.format(total=low))
    phases = [plot_noise.read_contributions(tmp_path / name) for name in plot_noise.PHASE_FILES]
    figures = dict(plot_noise.figures(phases, plot_noise.split(phases)))
    assert figures["total_uvrms"] == pytest.approx(1e6 * low * math.sqrt(2.5))
    assert figures["chopped_flicker_uvrms"] == pytest.approx(1e6 * math.sqrt((36e-10 + 9e-10) / 2 + 1.44e-10))


@pytest.mark.parametrize(
    "text",
    [
        "",
        "onoise_total = abc\n",
        "onoise_total = 1e-5\n",
        "onoise_total = 1e-5\nonoise_total.m.xdut.xcore.x22.msky130_fd_pr__pfet_g5v0d10v5.id 4e-5\n",
        "onoise_total = 1e-5\nonoise_total.strange = 1e-6\n",
        "onoise_total = nan\nonoise_total_r.xdut.xcore.x0.rbody_thermal = 1e-6\n",
    ],
)
def test_bad_noise_files_fail(tmp_path, text):
    path = tmp_path / "noise_high.txt"
    path.write_text(text)
    with pytest.raises(RunError):
        plot_noise.read_contributions(path)


def test_missing_noise_file_fails(tmp_path):
    (tmp_path / "noise_high.txt").write_text(NOISE.format(total=1e-4))
    result = plot_noise.main(["--folder", str(tmp_path)])
    assert result == 1
