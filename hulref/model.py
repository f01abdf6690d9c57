"""Fit of the real-number model (model/hulref.sv) and its runs in Icarus."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hulref.run import REPO

MODEL = REPO / "model" / "hulref.sv"
TESTBENCH = REPO / "model" / "hulref_tb.sv"
INSTANCE = "hulref_tb.dut"

# V(T) = c0 + c1 x + c2 x ln(x), x = T / REFERENCE_K
REFERENCE_K = 300.15
ZERO_C_K = 273.15

CENTRE_CODE = 16
VDD_NOMINAL = 3.3
RANGES = (0, 1)
RANGE_NAMES = {0: "1v2", 1: "2v4"}

# Python and Icarus evaluate the same equations, so they must agree to rounding
AGREEMENT_V = 1e-8

POINT_LINE = re.compile(
    r"^point temp_c=(?P<temp_c>\S+) vdd_v=(?P<vdd>\S+) code=(?P<code>\d+) range_sel=(?P<range_sel>[01])"
    r" vref_static_v=(?P<vref_static>\S+) vref_v=(?P<vref>\S+) vref_pp_v=(?P<vref_pp>\S+)$"
)
COUNT_LINE = re.compile(r"^points = (\d+)$")


class ModelError(Exception):
    pass


# Three-point law

def law_terms(temp_c):
    x = (float(temp_c) + ZERO_C_K) / REFERENCE_K
    if not x > 0:
        raise ModelError(f"temperature {temp_c} C is at or below absolute zero")
    return np.array([1.0, x, x * math.log(x)])


def solve_law(temps_c, values):
    """Coefficients (c0, c1, c2) of the law through three (temperature, value) points."""
    temps = [_finite(temp, "temperature") for temp in temps_c]
    values = [_finite(value, "value") for value in values]
    if len(temps) != 3 or len(values) != 3:
        raise ModelError(f"the law needs exactly three points, got {len(temps)} and {len(values)}")
    if len(set(temps)) != 3:
        raise ModelError(f"the law needs three distinct temperatures, got {temps}")
    matrix = np.array([law_terms(temp) for temp in temps])
    return tuple(float(c) for c in np.linalg.solve(matrix, np.array(values)))


def evaluate_law(coefficients, temp_c):
    return float(np.dot(law_terms(temp_c), coefficients))


# Straight lines

def code_line(codes, ratios):
    """RPTAT / R3 as (value at the centre code, step per code), least squares over the codes."""
    codes = [_finite(code, "code") for code in codes]
    ratios = [_finite(ratio, "ratio") for ratio in ratios]
    if len(codes) != len(ratios) or len(set(codes)) < 2:
        raise ModelError(f"the code line needs two distinct codes, got {codes}")
    step, value = np.polyfit(np.array(codes) - CENTRE_CODE, ratios, 1)
    return float(value), float(step)


def slope(x_low, y_low, x_high, y_high):
    x_low, y_low, x_high, y_high = (_finite(v, "point") for v in (x_low, y_low, x_high, y_high))
    if x_high == x_low:
        raise ModelError(f"two points at the same abscissa {x_low}")
    return (y_high - y_low) / (x_high - x_low)


def buffer_fit(vtrim_low, vref_low, vtrim_high, vref_high):
    """Gain and input offset of VREF = k (VTRIM + Vos) through two points."""
    gain = slope(vtrim_low, vref_low, vtrim_high, vref_high)
    if gain <= 0:
        raise ModelError(f"buffer gain {gain} is not positive")
    return gain, vref_low / gain - vtrim_low


# Comparison

def worst_difference(model_values, transistor_values):
    """Largest |model - transistors| over paired values."""
    model_values = np.asarray(model_values, dtype=float)
    transistor_values = np.asarray(transistor_values, dtype=float)
    if model_values.shape != transistor_values.shape or model_values.size == 0:
        raise ModelError(
            f"cannot pair {model_values.size} model values with {transistor_values.size} transistor values"
        )
    if not (np.all(np.isfinite(model_values)) and np.all(np.isfinite(transistor_values))):
        raise ModelError("non-finite value in the comparison")
    return float(np.max(np.abs(model_values - transistor_values)))


def worst_per_range(rows):
    """Largest |model - transistors| for each range from (range_sel, model, transistors) rows."""
    worst = {}
    for range_sel in RANGES:
        pairs = [(model, transistors) for chosen, model, transistors in rows if chosen == range_sel]
        if not pairs:
            raise ModelError(f"no point in range_sel = {range_sel}")
        model_values, transistor_values = zip(*pairs)
        worst[range_sel] = worst_difference(model_values, transistor_values)
    return worst


# The fitted model

@dataclass
class Fit:
    vbe1: tuple
    dvbe: tuple
    rptat_r3_code16: float
    rptat_r3_step: float
    k_vdd: float
    k_range: dict
    vos_buffer: dict

    def rptat_r3(self, code):
        return self.rptat_r3_code16 + self.rptat_r3_step * (code - CENTRE_CODE)

    def vtrim(self, temp_c, vdd, code):
        return (
            evaluate_law(self.vbe1, temp_c)
            + self.rptat_r3(code) * evaluate_law(self.dvbe, temp_c)
            + self.k_vdd * (vdd - VDD_NOMINAL)
        )

    def vref_static(self, temp_c, vdd, code, range_sel):
        return self.k_range[range_sel] * (self.vtrim(temp_c, vdd, code) + self.vos_buffer[range_sel])

    def parameters(self):
        """The model's parameters by their names in model/hulref.sv."""
        values = {}
        for name, coefficients in (("VBE1", self.vbe1), ("DVBE", self.dvbe)):
            for index, value in enumerate(coefficients):
                values[f"{name}_C{index}_V"] = value
        values["RPTAT_R3_CODE16"] = self.rptat_r3_code16
        values["RPTAT_R3_STEP"] = self.rptat_r3_step
        values["K_VDD"] = self.k_vdd
        for range_sel, label in RANGE_NAMES.items():
            values[f"K_RANGE_{label.upper()}"] = self.k_range[range_sel]
            values[f"VOS_BUFFER_{label.upper()}_V"] = self.vos_buffer[range_sel]
        return values

    def figures(self):
        """The fit as bench figures, in the units of their names."""
        figures = [
            ("vbe1_27c_v", evaluate_law(self.vbe1, 27.0)),
            ("dvbe_27c_mv", evaluate_law(self.dvbe, 27.0) * 1e3),
            ("rptat_r3_code16", self.rptat_r3_code16),
            ("rptat_r3_step", self.rptat_r3_step),
            ("k_vdd", self.k_vdd),
        ]
        for range_sel, label in RANGE_NAMES.items():
            figures.append((f"k_range_{label}", self.k_range[range_sel]))
        for range_sel, label in RANGE_NAMES.items():
            figures.append((f"vos_buffer_{label}_mv", self.vos_buffer[range_sel] * 1e3))
        return figures


def write_parameters(fit, path):
    """A root module whose defparams set the model instance of the testbench to the fit."""
    lines = ["// written by hulref.model from the model bench's fit", "module hulref_fit;"]
    for name, value in fit.parameters().items():
        lines.append(f"    defparam {INSTANCE}.{name} = {value!r};")
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")


def write_points(points, path):
    lines = [f"{temp_c:g} {vdd:g} {code:d} {range_sel:d}" for temp_c, vdd, code, range_sel in points]
    Path(path).write_text("\n".join(lines) + "\n")


RECORD_FIELDS = ("temp_c", "vdd", "code", "range_sel", "vref_static", "vref", "vref_pp")


def write_records(records, path):
    lines = [",".join(RECORD_FIELDS)]
    for record in records:
        lines.append(",".join(f"{record[field]:.10g}" for field in RECORD_FIELDS))
    Path(path).write_text("\n".join(lines) + "\n")


def read_records(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    if not lines or tuple(lines[0].split(",")) != RECORD_FIELDS:
        raise ModelError(f"{path} does not begin with the header {','.join(RECORD_FIELDS)}")
    records = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(RECORD_FIELDS):
            raise ModelError(f"{path} line {number}: {len(fields)} fields, expected {len(RECORD_FIELDS)}")
        record = {name: _finite(text, f"{path} line {number}: {name}") for name, text in zip(RECORD_FIELDS, fields)}
        record["code"] = int(record["code"])
        record["range_sel"] = int(record["range_sel"])
        records.append(record)
    if not records:
        raise ModelError(f"{path} holds no records")
    return records


# Icarus

def parse_icarus(lines, points):
    """Records of the testbench's output, which must hold the given points in order."""
    records = []
    count = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        if count is not None:
            raise ModelError(f"Icarus line {number} follows the point count: '{text}'")
        match = COUNT_LINE.match(text)
        if match:
            count = int(match.group(1))
            continue
        match = POINT_LINE.match(text)
        if not match:
            raise ModelError(f"Icarus line {number} not understood: '{text}'")
        try:
            record = {
                "temp_c": float(match["temp_c"]),
                "vdd": float(match["vdd"]),
                "code": int(match["code"]),
                "range_sel": int(match["range_sel"]),
                "vref_static": float(match["vref_static"]),
                "vref": float(match["vref"]),
                "vref_pp": float(match["vref_pp"]),
            }
        except ValueError:
            raise ModelError(f"Icarus line {number} holds a value that is not a number: '{text}'") from None
        if not all(math.isfinite(value) for value in record.values()):
            raise ModelError(f"Icarus line {number} holds a value that is not finite: '{text}'")
        records.append(record)

    if count is None:
        raise ModelError("the Icarus output ends without its point count")
    if count != len(records) or count != len(points):
        raise ModelError(f"Icarus printed {len(records)} points and counted {count}, for {len(points)} asked")
    for number, (record, point) in enumerate(zip(records, points), 1):
        temp_c, vdd, code, range_sel = point
        if (
            abs(record["temp_c"] - temp_c) > 1e-3
            or abs(record["vdd"] - vdd) > 1e-4
            or record["code"] != code
            or record["range_sel"] != range_sel
        ):
            raise ModelError(f"Icarus point {number} is {record}, expected {point}")
    return records


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not installed")
    return path


def run_icarus(fit, points, folder, name="model"):
    """The model at each (temp_c, vdd, code, range_sel) point, as parsed records."""
    folder = Path(folder)
    parameters = folder / f"{name}_fit.sv"
    point_file = folder / f"{name}_points.txt"
    program = folder / f"{name}.vvp"
    write_parameters(fit, parameters)
    write_points(points, point_file)

    compile_command = [tool("iverilog"), "-g2012", "-o", str(program), str(MODEL), str(TESTBENCH), str(parameters)]
    run_command = [tool("vvp"), "-n", str(program), f"+points={point_file}"]
    log = []
    try:
        for command in (compile_command, run_command):
            done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
            log += [" ".join(command), done.stdout, done.stderr]
            if done.returncode != 0 or done.stderr.strip():
                raise ModelError(
                    f"{Path(command[0]).name} failed (exit {done.returncode}): "
                    + (done.stderr.strip() or done.stdout.strip()[-500:])
                )
    finally:
        (folder / f"{name}.log").write_text("\n".join(log))

    records = parse_icarus(done.stdout.splitlines(), points)
    for record in records:
        expected = fit.vref_static(record["temp_c"], record["vdd"], record["code"], record["range_sel"])
        if abs(record["vref_static"] - expected) > AGREEMENT_V:
            raise ModelError(
                f"Icarus gives {record['vref_static']} V at {record}, the fit's equations {expected} V"
            )
    return records


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{what} {value!r} is not finite")
    return value
