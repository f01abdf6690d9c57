import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hulref import post, run
from hulref.run import RunError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# en crosses half supply at 2.25 us and VREF steps from 5.0 to 5.5 us, so the one-period
# average of tests/cases/wake.txt enters the band just before 6.5 us
SETTLE_MS = (6.0 + 0.5 * (1 - 0.0012 / 0.3) - 2.25) * 1e-3


def wake_case():
    figures = run.parse_figures((CASES / "wake.log").read_text().splitlines())
    data = run.read_data(CASES / "wake.txt")
    return figures, data


def wake(figures, data):
    return dict(run.post_wake(figures, data))


def test_wake_known_answer():
    results = wake(*wake_case())
    assert results["settle_ms"] == pytest.approx(SETTLE_MS, rel=1e-9)
    assert results["vref_final"] == pytest.approx(1.2, rel=1e-12)
    assert results["settle_ppm"] == pytest.approx(0, abs=1e-6)


def test_wake_counts_from_the_last_rise():
    figures, data = wake_case()
    time, enable = data["time"], data["v(en)"]
    # en falls again at 3.0 us and crosses half supply once more at 3.75 us
    enable[(time > 2.9e-6) & (time < 3.6e-6)] = 0.0
    results = wake(figures, data)
    assert results["settle_ms"] == pytest.approx(SETTLE_MS - 1.5e-3, rel=1e-9)


def test_wake_still_moving_fails():
    figures, data = wake_case()
    data["v(vref)"] = np.where(data["time"] >= 30e-6, 1.2003, data["v(vref)"])
    with pytest.raises(RunError, match="still moving"):
        wake(figures, data)


def test_wake_stuck_low_fails():
    figures, data = wake_case()
    data["v(vref)"] = np.full_like(data["time"], 0.02)
    with pytest.raises(RunError, match="from 1.2 V"):
        wake(figures, data)


def test_wake_en_low_at_the_end_fails():
    figures, data = wake_case()
    data["v(en)"][-3:] = 0.0
    with pytest.raises(RunError, match="not high"):
        wake(figures, data)


def test_wake_en_never_rises_fails():
    figures, data = wake_case()
    data["v(en)"] = np.full_like(data["time"], 3.3)
    with pytest.raises(RunError, match="never rises"):
        wake(figures, data)


def test_wake_span_too_short_fails():
    figures, data = wake_case()
    keep = data["time"] <= 22e-6
    data = {name: values[keep] for name, values in data.items()}
    figures["sim_stop"] = 22e-6
    with pytest.raises(RunError, match="two final windows"):
        wake(figures, data)


def test_wake_stopped_early_fails():
    figures, data = wake_case()
    figures["sim_stop"] = 50e-6
    with pytest.raises(RunError, match="stopped"):
        wake(figures, data)


def test_wake_missing_figure_fails():
    figures, data = wake_case()
    del figures["vref_nominal"]
    with pytest.raises(RunError, match="vref_nominal"):
        wake(figures, data)


def test_wake_from_run_folder(tmp_path):
    shutil.copy(CASES / "wake.log", tmp_path / "run.log")
    shutil.copy(CASES / "wake.txt", tmp_path / "wake.txt")
    results = dict(post.post("wake", tmp_path))
    assert results["settle_ms"] == pytest.approx(SETTLE_MS, rel=1e-9)
    done = subprocess.run([sys.executable, "-m", "hulref.post", "wake", "--folder", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "settle_ms = " in done.stdout
    (tmp_path / "wake.txt").write_text(" time v(vref) v(en)\n")
    failed = subprocess.run([sys.executable, "-m", "hulref.post", "wake", "--folder", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert failed.returncode == 1
    assert "hulref.post:" in failed.stderr
