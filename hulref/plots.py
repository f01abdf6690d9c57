"""Datasheet curves, drawn from the run folders of `signoff run sweeps/plots.toml`."""

import argparse
import csv
import sys
from pathlib import Path

from hulref.post import post
from hulref.run import REPO, RunError, parse_number, read_data

RUNS = REPO / "build" / "signoff" / "plots" / "spec"
DOC = REPO / "doc"

CORNERS = ("tt", "slow_cold", "fast_hot")
SUPPLIES = ("3.0", "3.3", "3.6")
RAMPS = (1e-5, 1e-3)
NOMINAL_1V2 = 1.2
ERROR_LIMIT_PCT = 1.0
RIPPLE_PERIODS = 4

# Small PNGs: 6.4 x 4 in at 100 dpi
SIZE = (6.4, 4.0)
DPI = 100


def run_folder(root, bench, corner, **at):
    """The run folder of one bench at one corner, named as signoff names it."""
    name = corner + "".join(f"_{key}_{at[key]!r}" for key in sorted(at))
    folder = Path(root) / bench / name
    if not folder.is_dir():
        raise RunError(f"no run folder {folder}: run `signoff run sweeps/plots.toml` first")
    return folder


def read_table(path):
    """A CSV file written by hulref.plot_bench, as a dict of float columns."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"data file {path} was not written")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if len(rows) < 2:
        raise RunError(f"{path} holds no data rows")
    header = rows[0]
    columns = {name: [] for name in header}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise RunError(f"{path} line {number}: {len(row)} columns, expected {len(header)}")
        for name, text in zip(header, row):
            try:
                columns[name].append(parse_number(text))
            except RunError as error:
                raise RunError(f"{path} line {number}: {error}") from None
    return columns


def column(table, name, path=""):
    if name not in table:
        raise RunError(f"{path} has no column {name}")
    return table[name]


def figure_value(results, name):
    for key, value in results:
        if key == name:
            return value
    raise RunError(f"post-processing gave no {name}")


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    size = Path(path).stat().st_size
    print(f"{path}: {size / 1024:.0f} kB")


# Curves

def plot_temperature(root, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    colours = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
    styles = {"3.0": ":", "3.3": "-", "3.6": "--"}
    for corner in CORNERS:
        source = run_folder(root, "plot_temp", corner, range_sel=0) / "plot_temp.csv"
        table = read_table(source)
        temps = column(table, "temp_c", source)
        for supply in SUPPLIES:
            values = column(table, f"vref_{supply}v", source)
            axes.plot(temps, values, styles[supply], color=colours[corner], label=f"{corner}, {supply} V")
    for sign in (-1, 1):
        axes.axhline(NOMINAL_1V2 * (1 + sign * ERROR_LIMIT_PCT / 100), color="grey", linewidth=0.8, linestyle="-.")
    axes.text(-38, NOMINAL_1V2 * (1 + ERROR_LIMIT_PCT / 100) - 0.0012, "limit +1 %", color="grey", fontsize=8)
    axes.text(-38, NOMINAL_1V2 * (1 - ERROR_LIMIT_PCT / 100) + 0.0005, "limit -1 %", color="grey", fontsize=8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.set_title("Trimmed VREF, 1.2 V range, static phases averaged", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    save(figure, path)


def plot_codes(root, path):
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=SIZE)
    for range_sel, axes in enumerate(panels):
        source = run_folder(root, "plot_codes", "tt", range_sel=range_sel) / "plot_codes.csv"
        table = read_table(source)
        codes, vref = column(table, "code", source), column(table, "vref", source)
        axes.plot(codes, vref, "o-", markersize=3, linewidth=0.8)
        axes.axhline(NOMINAL_1V2 * (1 + range_sel), color="grey", linewidth=0.8, linestyle="-.")
        axes.set_xlabel("trim code")
        axes.set_ylabel("VREF (V)")
        axes.set_title(f"{NOMINAL_1V2 * (1 + range_sel):.1f} V range", fontsize=10)
        axes.set_xticks(range(0, 32, 4))
        axes.grid(True, linewidth=0.3)
    figure.suptitle("VREF against trim code, tt, 27 C, 3.3 V", fontsize=10)
    save(figure, path)


def plot_startup(root, path):
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for ramp, axes in zip(RAMPS, panels):
        folder = run_folder(root, "plot_startup", "tt", ramp=ramp, range_sel=0)
        data = read_data(folder / "startup.txt")
        settle_ms = figure_value(post("startup", folder), "settle_ms")
        time_ms = data["time"] * 1e3
        axes.plot(time_ms, data["v(vdd)"], color="tab:grey", label="vdd")
        axes.plot(time_ms, data["v(vref)"], color="tab:blue", label="vref")
        axes.plot(time_ms, data["v(xdut.xstart.kick)"], color="tab:orange", linewidth=0.8, label="start-up kick")
        crossing_ms = ramp * 3.0 / 3.3 * 1e3
        axes.axvline(crossing_ms, color="black", linewidth=0.6, linestyle=":")
        axes.axvline(crossing_ms + settle_ms, color="tab:blue", linewidth=0.6, linestyle="--")
        axes.set_xlim(0, crossing_ms + max(0.4, 2 * settle_ms))
        axes.set_xlabel("time (ms)")
        ramp_text = f"{ramp * 1e3:g} ms" if ramp >= 1e-3 else f"{ramp * 1e6:g} us"
        axes.set_title(f"{ramp_text} ramp, settled {settle_ms:.3f} ms after 3.0 V", fontsize=9)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("V")
    panels[0].legend(fontsize=7, loc="center right")
    figure.suptitle("Start-up, tt, 1.2 V range, 100 pF", fontsize=10)
    save(figure, path)


def plot_ripple(root, path):
    plt = pyplot()
    folder = run_folder(root, "plot_ripple", "tt", range_sel=1)
    data = read_data(folder / "chop.txt")
    results = post("chop", folder)
    average = figure_value(results, "vref_avg")
    ripple_pct = figure_value(results, "ripple_pct")
    period = 5e-6
    time = data["time"]
    keep = time >= time[-1] - RIPPLE_PERIODS * period
    time_us = (time[keep] - time[-1]) * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time_us, (data["v(vref)"][keep] - average) * 1e3, linewidth=0.8)
    upper.set_ylabel("VREF - average (mV)")
    upper.set_title(
        f"Ripple, tt, 2.4 V range, 100 pF: {ripple_pct * average * 10:.3f} mV p-p ({ripple_pct:.4f} %), "
        f"average {average:.4f} V",
        fontsize=9,
    )
    upper.grid(True, linewidth=0.3)
    lower.plot(time_us, data["v(clk)"][keep], color="tab:grey", linewidth=0.8)
    lower.set_ylabel("clk (V)")
    lower.set_xlabel("time before the end of the run (us)")
    lower.grid(True, linewidth=0.3)
    save(figure, path)


PLOTS = {
    "hulref_vref_temperature.png": plot_temperature,
    "hulref_vref_codes.png": plot_codes,
    "hulref_startup.png": plot_startup,
    "hulref_ripple.png": plot_ripple,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulref.plots")
    parser.add_argument("--runs", default=str(RUNS), help="spec folder of the plots run")
    parser.add_argument("--out", default=str(DOC), help="folder for the PNGs")
    args = parser.parse_args(argv)
    try:
        for name, draw in PLOTS.items():
            draw(args.runs, Path(args.out) / name)
    except (RunError, OSError, KeyError) as error:
        print(f"hulref.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
