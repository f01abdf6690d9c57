import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hulref import post
from hulref.run import RunError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 5e-6


def write_chop_run(folder, level=1.2005, high=1.2015, low=1.1985):
    t = np.linspace(0, 200e-6, 40001)
    square = np.where((t % PERIOD) < PERIOD / 2, 1.0, -1.0)
    rows = "\n".join(f"{a:.10e} {b:.10e}" for a, b in zip(t, level + 0.001 * square))
    (folder / "chop.txt").write_text(" time v(vref)\n" + rows + "\n")
    (folder / "run.log").write_text(
        "Circuit: hulref chop\n"
        f"static_high = {high:.10e}\nstatic_low = {low:.10e}\n"
        f"chop_period = {PERIOD:.10e}\nchop_periods = 5\nchop_stop = 2.0000000000e-04\n"
    )


def test_chop_from_run_folder(tmp_path):
    write_chop_run(tmp_path)
    results = dict(post.post("chop", tmp_path))
    assert results["offset_mv"] == pytest.approx(0.5, abs=1e-3)
    assert results["offset_unchopped_mv"] == pytest.approx(1.5, rel=1e-6)


def test_chop_sign_from_run_folder(tmp_path):
    write_chop_run(tmp_path, level=1.1995, high=1.1985, low=1.2015)
    results = dict(post.post("chop", tmp_path))
    assert results["offset_mv"] == pytest.approx(-0.5, abs=1e-3)
    assert results["offset_unchopped_mv"] == pytest.approx(-1.5, rel=1e-6)


def test_missing_log_fails(tmp_path):
    write_chop_run(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(RunError, match="run log"):
        post.post("chop", tmp_path)


def test_missing_data_fails(tmp_path):
    write_chop_run(tmp_path)
    (tmp_path / "chop.txt").unlink()
    with pytest.raises(RunError):
        post.post("chop", tmp_path)


def test_garbled_log_fails(tmp_path):
    write_chop_run(tmp_path)
    with open(tmp_path / "run.log", "a") as log:
        log.write("static_low = 1.19x\n")
    with pytest.raises(RunError):
        post.post("chop", tmp_path)


def test_cli_exit_codes(tmp_path):
    write_chop_run(tmp_path)
    ok = subprocess.run([sys.executable, "-m", "hulref.post", "chop", "--folder", str(tmp_path)],
                        cwd=ROOT, capture_output=True, text=True)
    assert ok.returncode == 0
    assert "offset_mv = " in ok.stdout
    bad = subprocess.run([sys.executable, "-m", "hulref.post", "chop", "--folder", str(tmp_path / "none")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "hulref.post:" in bad.stderr


CASES = ROOT / "tests" / "cases"


def copy_startup_run(folder, name):
    (folder / "run.log").write_text((CASES / f"{name}.log").read_text())
    (folder / "startup.txt").write_text((CASES / f"{name}.txt").read_text())


def test_startup_too_slow_for_its_span_fails(tmp_path):
    # VREF rises with a 60 us time constant and is still 0.7 % low at the end
    copy_startup_run(tmp_path, "startup_slow")
    with pytest.raises(RunError, match="still moving"):
        post.post("startup", tmp_path)


def test_startup_too_slow_prints_no_figure(tmp_path):
    copy_startup_run(tmp_path, "startup_slow")
    result = subprocess.run([sys.executable, "-m", "hulref.post", "startup", "--folder", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "still moving" in result.stderr
