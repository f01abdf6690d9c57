"""Tables of the model sweep (make model-sweep) for doc/model_sweep.rst and doc/model_sweep.csv."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

from hulref import measure, model, trim
from hulref.model import ModelError
from hulref.run import REPO, RunError, parse_figures

RUNS = REPO / "build" / "signoff" / "model_sweep" / "spec" / "model"
SWEEP_CONFIG = REPO / "sweeps" / "model_sweep.toml"
LIMITS = REPO / "signoff" / "hulref.limits.toml"
TABLE = REPO / "doc" / "model_sweep.rst"
RECORD = REPO / "doc" / "model_sweep.csv"

COMMAND = "make model-sweep"
NOMINAL = {0: 1.2, 1: 2.4}
TC_SUPPLY = 3.3

CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")

FIT_FIGURES = (
    ("vbe1_27c_v", "VBE1 at 27 C", "V", 1, 5),
    ("dvbe_27c_mv", "dVBE at 27 C", "mV", 1, 4),
    ("rptat_r3_code16", "RPTAT / R3 at code 16", "", 1, 5),
    ("rptat_r3_step", "RPTAT / R3 step per code", "", 1, 4),
    ("k_vdd", "k_vdd", "mV/V", 1e3, 3),
    ("k_range_1v2", "k_range, 1.2 V range", "", 1, 6),
    ("k_range_2v4", "k_range, 2.4 V range", "", 1, 6),
    ("vos_buffer_1v2_mv", "Vos_buffer, 1.2 V range", "mV", 1, 3),
    ("vos_buffer_2v4_mv", "Vos_buffer, 2.4 V range", "mV", 1, 3),
    ("vref_diff_1v2_mv", "model against transistors, 1.2 V range", "mV", 1, 3),
    ("vref_diff_2v4_mv", "model against transistors, 2.4 V range", "mV", 1, 3),
    ("vref_diff_between_mv", "the same at -10 and 55 C, 3.3 V, code 16", "mV", 1, 3),
)


def corners_of(path):
    with open(path, "rb") as file:
        corners = tomllib.load(file).get("corner", [])
    return [{key: corner.get(key) for key in CORNER_KEYS} for corner in corners]


def check_corners(sweep_config=SWEEP_CONFIG, limits=LIMITS):
    swept, specified = corners_of(sweep_config), corners_of(limits)
    if swept != specified:
        raise ModelError(f"the corners of {sweep_config} differ from those of {limits}")
    return specified


def error_pct(value, range_sel):
    return (value - NOMINAL[range_sel]) / NOMINAL[range_sel] * 100


def summarise(records):
    """Trim code and, for each range, the spread at code 16 and at the trimmed code."""
    def value(temp_c, vdd, code, range_sel):
        for record in records:
            if (record["temp_c"], record["vdd"], record["code"], record["range_sel"]) == (temp_c, vdd, code, range_sel):
                return record["vref"]
        raise ModelError(f"the sweep has no point at {temp_c} C, {vdd} V, code {code}, range_sel {range_sel}")

    reading = value(27.0, 3.3, trim.CENTRE_CODE, 0)
    code, clamped = trim.trim_code(reading)
    rows = []
    for range_sel in model.RANGES:
        untrimmed = [r for r in records if r["code"] == trim.CENTRE_CODE and r["range_sel"] == range_sel]
        trimmed = [r for r in records if r["code"] == code and r["range_sel"] == range_sel]
        at_tc = [r for r in trimmed if r["vdd"] == TC_SUPPLY]
        rows.append({
            "range_sel": range_sel,
            "untrimmed_low": min(error_pct(r["vref"], range_sel) for r in untrimmed),
            "untrimmed_high": max(error_pct(r["vref"], range_sel) for r in untrimmed),
            "trimmed_low": min(error_pct(r["vref"], range_sel) for r in trimmed),
            "trimmed_high": max(error_pct(r["vref"], range_sel) for r in trimmed),
            "tc_ppm": measure.box_tc_ppm([r["temp_c"] for r in at_tc], [r["vref"] for r in at_tc]),
        })
    return reading, code, clamped, rows


def comparison(path):
    """Rows of a model bench's model_compare.csv as (temp_c, vdd, code, range_sel, transistors, diff_mv)."""
    try:
        lines = Path(path).read_text().splitlines()
        rows = []
        for line in lines[1:]:
            fields = line.split(",")
            rows.append((float(fields[0]), float(fields[1]), int(fields[2]), int(fields[3]),
                         float(fields[5]), float(fields[6])))
    except (OSError, ValueError, IndexError) as error:
        raise ModelError(f"cannot read the comparison {path}: {error}") from None
    if not rows:
        raise ModelError(f"the comparison {path} is empty")
    return rows


def worst_point(rows):
    """Temperature, supply, code and range of the largest |model - transistors|."""
    return max(rows, key=lambda row: abs(row[5]))[:4]


def supply_slope(rows, temp_c):
    """The transistors' VREF slope with supply at code 16 in the 1.2 V range, in mV/V."""
    chosen = {vdd: value for t, vdd, code, range_sel, value, _ in rows
              if t == temp_c and code == trim.CENTRE_CODE and range_sel == 0}
    low, high = min(chosen), max(chosen)
    return (chosen[high] - chosen[low]) / (high - low) * 1e3


def record_lines(corner, records, code):
    lines = []
    for record in records:
        if record["code"] == trim.CENTRE_CODE:
            trimmed = [
                r for r in records
                if (r["temp_c"], r["vdd"], r["code"], r["range_sel"])
                == (record["temp_c"], record["vdd"], code, record["range_sel"])
            ][0]
            lines.append(
                f"{corner},{record['range_sel']},{record['vdd']:g},{record['temp_c']:g},"
                f"{record['vref']:.7f},{code},{trimmed['vref']:.7f}"
            )
    return lines


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write(runs, table_path, record_path):
    corners = check_corners()
    summaries, fits, worst_points, slopes, csv_lines = {}, {}, {}, {}, ["corner,range_sel,vdd_v,temp_c,vref_code16_v,code,vref_trimmed_v"]
    for corner in corners:
        name = corner["name"]
        folder = Path(runs) / name
        records = model.read_records(folder / "model_sweep.csv")
        log = folder / "command.log"
        try:
            figures = parse_figures(log.read_text().splitlines())
            parameters = json.loads((folder / "model_fit.json").read_text())
        except (OSError, ValueError, RunError) as error:
            raise ModelError(f"cannot read the fit of {name}: {error}") from None
        missing = [key for key, *_ in FIT_FIGURES if key not in figures]
        if missing:
            raise ModelError(f"{log} lacks {', '.join(missing)}")
        summaries[name] = summarise(records)
        compared = comparison(folder / "model_compare.csv")
        worst_points[name] = worst_point(compared)
        slopes[name] = (supply_slope(compared, 27.0), supply_slope(compared, 85.0))
        fits[name] = (figures, parameters)
        csv_lines += record_lines(name, records, summaries[name][1])
        count = len(records)

    lines = [
        "Model sweep",
        "===========",
        "",
        "The real-number model (model/hulref.sv) is fitted at each corner of the specification by the",
        "model bench, from static-phase simulations of the whole circuit and of the buffer with its",
        "range divider. The same run then drives the fitted model in Icarus over every trim code,",
        "-40 to 85 C in 5 C steps and at 27 C, 3.0, 3.3 and 3.6 V and both ranges, which is",
        f"{count} points a corner. Icarus takes about three seconds for them, where the transistors",
        f"would need {2 * count} operating points.",
        "",
        "Every figure below is the model's chopped VREF, the mean of the two static phases plus the",
        "chopped residual, as a tester would read it. Untrimmed is code 16. Trimmed is the code that",
        "hulref.trim gives for the model's reading at 27 C, 3.3 V, code 16 in the 1.2 V range, and",
        "that code serves both ranges, as in the product. Spread is the lowest and highest error",
        "against 1.2 V or 2.4 V over temperature and supply, and the coefficient is the box method's",
        "at 3.3 V.",
        "",
        f"The tables and doc/model_sweep.csv were written by ``{COMMAND}``, which runs",
        "``signoff run sweeps/model_sweep.toml`` and then ``python3 -m hulref.model_sweep``. The",
        "transistor side is the extracted hulref_core (capacitance only) with the other leaves as",
        "schematics, without mismatch. The CSV holds code 16 and the trimmed code at every corner,",
        "range, supply and temperature. The records of every code stay in each run's folder under",
        "build/signoff/model_sweep.",
        "",
        "Spread after trim",
        "-----------------",
        "",
    ]
    header = ["corner", "range", "reading", "code", "untrimmed", "trimmed", "TC trimmed"]
    rows = []
    for corner in corners:
        reading, code, clamped, summary = summaries[corner["name"]]
        for row in summary:
            rows.append([
                corner["name"],
                f"{NOMINAL[row['range_sel']]:.1f} V",
                f"{reading:.5f} V",
                f"{code}{' (clamped)' if clamped else ''}",
                f"{row['untrimmed_low']:+.3f} to {row['untrimmed_high']:+.3f} %",
                f"{row['trimmed_low']:+.3f} to {row['trimmed_high']:+.3f} %",
                f"{row['tc_ppm']:.1f} ppm/C",
            ])
    lines += list_table(header, rows, [14, 10, 14, 10, 20, 20, 12])
    lines += [
        "",
        "Fitted parameters",
        "-----------------",
        "",
        "The model bench prints these at each corner. VBE1 and dVBE follow",
        "V(T) = c0 + c1 x + c2 x ln(x) with x = T / 300.15 K through -40, 27 and 85 C, and each run",
        "folder's model_fit.json holds the coefficients. The last three lines compare the model with",
        "the whole circuit, static phases averaged, at -40, 27 and 85 C, 3.0 and 3.6 V, codes 0, 16",
        "and 31. Their limits are 2 mV in the 1.2 V range and 4 mV in the 2.4 V range.",
        "",
    ]
    header = ["figure"] + [corner["name"] for corner in corners]
    rows = []
    for key, label, unit, scale, digits in FIT_FIGURES:
        cells = [f"{fits[corner['name']][0][key] * scale:.{digits}g}" for corner in corners]
        rows.append([f"{label}{f' ({unit})' if unit else ''}"] + cells)
    cells = []
    for corner in corners:
        temp_c, vdd, code, range_sel = worst_points[corner["name"]]
        cells.append(f"{temp_c:g} C, {vdd:.1f} V, code {code}, {NOMINAL[range_sel]:.1f} V")
    rows.append(["largest difference at"] + cells)
    lines += list_table(header, rows, [46] + [18] * len(corners))

    hot_low = {(temp_c, vdd) for temp_c, vdd, _, _ in worst_points.values()}
    if hot_low == {(85.0, 3.0)}:
        at_27 = [slope[0] for slope in slopes.values()]
        at_85 = [slope[1] for slope in slopes.values()]
        lines += [
            "",
            "At every corner the largest difference is at 85 C and 3.0 V. The circuit's VREF moves with",
            f"the supply by {min(at_85):.2g} to {max(at_85):.2g} mV/V at 85 C (code 16, 1.2 V range), against",
            f"{min(at_27):.2g} to {max(at_27):.2g} mV/V at 27 C, where k_vdd is fitted, and the model keeps",
            "one k_vdd at every temperature.",
        ]

    Path(table_path).write_text("\n".join(lines) + "\n")
    Path(record_path).write_text("\n".join(csv_lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulref.model_sweep")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the model bench's runs, one a corner")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--record", default=str(RECORD))
    args = parser.parse_args(argv)
    try:
        write(args.runs, args.table, args.record)
    except (ModelError, ValueError) as error:
        print(f"hulref.model_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
