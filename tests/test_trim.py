import subprocess
import sys
from pathlib import Path

import pytest

from hulref import trim

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize(
    "reading, code",
    [
        (1.2000, 16),
        (1.2004, 16),
        (1.1996, 16),
        (1.2034, 12),
        (1.1966, 20),
        (1.1875, 31),
        (1.2131, 1),
        (1.2137, 0),
    ],
)
def test_codes(reading, code):
    assert trim.trim_code(reading) == (code, False)


def test_high_reading_gives_lower_code():
    high, _ = trim.trim_code(1.2020)
    low, _ = trim.trim_code(1.1980)
    assert high < 16 < low
    assert (high, low) == (14, 18)


def test_step_is_a_share_of_vref_minus_vbe():
    # One code at a reading of 1.2 V moves VREF by about 0.85 mV
    volts_per_code = trim.STEP * (1.2 - trim.VBE1)
    assert volts_per_code == pytest.approx(0.8482e-3, rel=1e-3)
    assert trim.trim_code(1.2 + 2 * volts_per_code) == (14, False)
    assert trim.trim_code(1.2 - 2 * volts_per_code) == (18, False)


def test_clamps():
    assert trim.trim_code(1.1870) == (31, True)
    assert trim.trim_code(1.18) == (31, True)
    assert trim.trim_code(1.2145) == (0, True)
    assert trim.trim_code(1.22) == (0, True)


@pytest.mark.parametrize("reading", [None, "", "abc", "1.2V", float("nan"), float("inf"), 0.0, 0.89, 1.51, -1.2])
def test_bad_readings_raise(reading):
    with pytest.raises(ValueError):
        trim.trim_code(reading)


def run_cli(*args):
    return subprocess.run(
        [sys.executable, "-m", "hulref.trim", *args], cwd=ROOT, capture_output=True, text=True
    )


def test_cli_prints_code():
    result = run_cli("1.2034")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["code = 12", "clamped = 0"]


def test_cli_clamped():
    result = run_cli("1.18")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["code = 31", "clamped = 1"]


@pytest.mark.parametrize("args", [(), ("abc",), ("1.2.3",), ("nan",), ("2.0",), ("1.2", "1.3")])
def test_cli_rejects_bad_arguments(args):
    result = run_cli(*args)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip()
