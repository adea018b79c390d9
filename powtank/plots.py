# ------------------------------------------------------------------
#  plots.py   datasheet plots of the PA
# ------------------------------------------------------------------

import argparse
import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from powtank import crossings, ngspice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/powtank.toml"
DOC = ROOT / "doc"

WAVES = ("v(xpa.drain)", "v(xpa.xcore.mid)", "v(xpa.xcore.gate)", "v(xpa.xcore.cas)")
WAVE_LABELS = ("drain", "mid node", "switch gate", "cascode gate")
WAVE_PERIODS = 3
PACKET_PERIODS = 30
PACKET_CORNERS = ("ff_cold", "ss_hot")
FREQUENCY = 2.44e9


class PlotError(RuntimeError):
    pass


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


# ------------------------------------------------------------------
#  Waveforms of the pa bench
# ------------------------------------------------------------------

def with_waves(deck, name):
    """The deck with the waveforms written after its measured pass. The
    last .endc is the one of the control block."""
    ends = [m.start() for m in re.finditer(r"^\.endc\b", deck, re.IGNORECASE | re.MULTILINE)]
    if not ends:
        raise PlotError("the pa deck has no .endc")
    line = f"wrdata {name} {' '.join(WAVES)}\n"
    return deck[:ends[-1]] + line + deck[ends[-1]:]


def read_waves(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(WAVES):
        raise PlotError(f"{path}: expected {2 * len(WAVES)} columns of time and value")
    return data[:, 0], data[:, 1::2]


def enable_time(deck):
    match = re.search(r"^let\s+ten\s*=\s*(\S+)", deck, re.MULTILINE)
    if not match:
        raise PlotError("the pa deck sets no enable time (let ten)")
    return float(match.group(1))


# one pa run a corner, shared by the plots of one call
_runs = {}


def wave_run(corner, build):
    if corner in _runs:
        return _runs[corner]
    source = crossings.sim_decks(["pa"], build / corner, corner, workers=3)["pa"]
    folder = build / f"waves_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    deck = with_waves((folder / "run.sp").read_text(), "waves.txt")
    figures = ngspice.run(deck, folder, ["pout_dbm", "de_pct"], name="waves.sp")
    time, values = read_waves(folder / "waves.txt")
    _runs[corner] = (time, values, figures, enable_time(deck))
    return _runs[corner]


def waves(corner, build, target):
    time, values, figures, _ = wave_run(corner, build)

    span = WAVE_PERIODS / FREQUENCY
    keep = time >= time[-1] - span
    plt = _pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for column, label in zip(values.T, WAVE_LABELS):
        axis.plot(1e12 * (time[keep] - time[keep][0]), column[keep], label=label, linewidth=1.2)
    axis.set_xlabel("time, ps")
    axis.set_ylabel("voltage, V")
    axis.set_title(f"pa bench at {corner}, extracted core: {figures['pout_dbm']:.2f} dBm, "
                   f"{figures['de_pct']:.1f} % drain efficiency", fontsize=9)
    axis.grid(alpha=0.3)

    # legend in a band above the drain peaks, clear of the traces
    axis.set_ylim(top=1.3 * float(values[keep].max()))
    axis.legend(fontsize=8, loc="upper center", ncol=len(WAVE_LABELS))
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return figures


def ramp_periods(time, gate, start, level):
    """The period after en rises in which the first switch-gate pulse
    comes, and the first in which the gate is high for at least 45 % of
    the period, counted from 0."""
    first = full = None
    for period in range(PACKET_PERIODS):
        inside = (time >= start + period / FREQUENCY) & (time < start + (period + 1) / FREQUENCY)
        if inside.sum() < 2:
            raise PlotError(f"the pa run ends inside period {period} after en rises")
        high = np.trapezoid((gate[inside] > level).astype(float), time[inside]) * FREQUENCY
        if first is None and high > 0:
            first = period
        if full is None and high >= 0.45:
            full = period
    if first is None or full is None:
        raise PlotError(f"the switch gate does not reach 45 % duty within {PACKET_PERIODS} periods")
    return first, full


# first periods after en rises, fast and slow corner
def packet(build, target):
    plt = _pyplot()
    figure, axes = plt.subplots(len(PACKET_CORNERS), 1, figsize=(7.2, 5.4), dpi=100,
                                sharex=True)
    for axis, corner in zip(axes, PACKET_CORNERS):
        time, values, _, start = wave_run(corner, build)
        keep = (time >= start) & (time <= start + PACKET_PERIODS / FREQUENCY)
        if keep.sum() < 2:
            raise PlotError(f"the pa run at {corner} ends before {PACKET_PERIODS} periods")
        periods = FREQUENCY * (time[keep] - start)
        for column, label in zip(values.T[:3], WAVE_LABELS[:3]):
            axis.plot(periods, column[keep], label=label, linewidth=0.8)
        level = 0.5 * float(values[keep, 2].max())
        first, full = ramp_periods(time, values[:, 2], start, level)
        print(f"{corner}: first switch-gate pulse in period {first} after en rises, "
              f"45 % duty from period {full}")
        axis.set_ylabel(f"{corner}, V")
        axis.set_ylim(top=1.25 * float(values[keep, :3].max()))
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, loc="upper left", ncol=3)
    axes[-1].set_xlabel("carrier periods after en rises")
    figure.suptitle("Packet start, pa bench, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


# ------------------------------------------------------------------
#  Model against supply and temperature
# ------------------------------------------------------------------

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
SWEEPS = {"corners": ["--corner", ",".join(CORNERS)],
          "supply":  ["--corner", "tt", "--at", "vdd=1.08,1.14,1.26,1.32"],
          "temperature": ["--corner", "tt", "--at", "temp=-20,0,55,85"]}
JOBS = {"corners": 3, "supply": 3, "temperature": 2}
MODEL_FIGURES = ("pout_dbm", "de_pct", "transistor_pout_dbm", "transistor_de_pct",
                 "pout_error_db")
RECORD = DOC / "model_sweep.csv"


def _setting(header, pattern, what):
    match = re.search(pattern, header, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise PlotError(f"the run's header gives no {what}")
    return match.group(1)


def model_runs(build):
    """The model bench at the locked corners and along supply and
    temperature at tt; each run also gives the transistor figures."""
    import concurrent.futures

    def sweep(name):
        out = build / f"model_{name}"
        subprocess.run(["signoff", "sim", CONFIG, "model", "--samples", "0", "-j",
                        str(JOBS[name]), "--out", str(out), *SWEEPS[name]], cwd=ROOT,
                       stdout=subprocess.DEVNULL)
        return name, out

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SWEEPS)) as pool:
        done = list(pool.map(sweep, SWEEPS))

    rows = []
    for name, out in done:
        folders = sorted((out / "spec" / "model").glob("*/"))
        if not folders:
            raise PlotError(f"{out}: the model bench left no run")
        for folder in folders:
            header = (folder / "header.spice").read_text()
            found = ngspice.figures_of((folder / "command.log").read_text())
            missing = [figure for figure in MODEL_FIGURES if figure not in found]
            if missing:
                raise PlotError(f"{folder}: no {', '.join(missing)}")
            rows.append({"sweep": name, "run": folder.name,
                         "process": _setting(header, r"cornerMOSlv\.lib\s+mos_(\w+)", "process"),
                         "vdd": float(_setting(header, r"^\.param\s+vdd\s*=\s*(\S+)", "vdd")),
                         "temp": float(_setting(header, r"^\.temp\s+(\S+)", "temperature")),
                         **{figure: found[figure] for figure in MODEL_FIGURES}})
    expected = len(CORNERS) + 8
    if len(rows) != expected:
        raise PlotError(f"{len(rows)} model runs found, not {expected}")
    return rows


def write_record(rows, path):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by python3 -m powtank.plots model (make plots): model bench runs "
                     "on the extracted core; model_* from the model, transistor_* from the "
                     "whole-IP transient of the same run\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def read_record(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise PlotError(f"{path}: no rows")
    for row in rows:
        for key in ("vdd", "temp", *MODEL_FIGURES):
            row[key] = float(row[key])
    return rows


def model_plot(rows, target):
    plt = _pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 5.4), dpi=100, sharex="col")
    tt = [row for row in rows if row["process"] == "tt"]
    corners = [row for row in rows if row["sweep"] == "corners"]
    for column, (key, label, fixed) in enumerate((("vdd", "supply, V", "temp"),
                                                   ("temp", "temperature, C", "vdd"))):
        base = next(row[fixed] for row in corners if row["run"] == "tt")
        line = sorted((row for row in tt if row[fixed] == base), key=lambda row: row[key])
        x = [row[key] for row in line]
        for row_index, (figure_model, figure_transistor, unit) in enumerate(
                (("pout_dbm", "transistor_pout_dbm", "output power, dBm"),
                 ("de_pct", "transistor_de_pct", "drain efficiency, %"))):
            axis = axes[row_index][column]
            axis.plot(x, [row[figure_model] for row in line], "-", color="C0",
                      label="model, tt")
            axis.plot(x, [row[figure_transistor] for row in line], "o", color="C0",
                      fillstyle="none", label="transistors, tt")
            for index, row in enumerate(corners):
                if row["run"] == "tt":
                    continue
                axis.plot(row[key], row[figure_transistor], "s", color=f"C{index + 1}",
                          label=f"transistors, {row['run']}")
                axis.plot(row[key], row[figure_model], "x", color=f"C{index + 1}")
            axis.set_ylabel(unit)
            axis.grid(alpha=0.3)
        axes[1][column].set_xlabel(label)
    axes[0][0].legend(fontsize=7, loc="lower right")
    figure.suptitle("Model (lines, crosses) and extracted-core transistors (points)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main(argv=None):
    parse = argparse.ArgumentParser(prog="python3 -m powtank.plots",
                                    description="Datasheet plots of the PA.")
    parse.add_argument("plots", nargs="+", choices=("waves", "packet", "model"))
    parse.add_argument("--record", action="store_true",
                       help="draw the model plot from the committed record, running nothing")
    parse.add_argument("--corner", default="tt")
    parse.add_argument("--folder", type=Path, default=ROOT / "build" / "plots")
    args = parse.parse_args(argv)

    args.folder.mkdir(parents=True, exist_ok=True)
    if "waves" in args.plots:
        target = DOC / f"waves_{args.corner}.png"
        figures = waves(args.corner, args.folder, target)
        print(f"{target.relative_to(ROOT)}: pa bench at {args.corner}, extracted core, "
              f"{figures['pout_dbm']:.2f} dBm, {figures['de_pct']:.1f} %")
    if "packet" in args.plots:
        target = DOC / "packet_start.png"
        packet(args.folder, target)
        print(f"{target.relative_to(ROOT)}: pa bench at {' and '.join(PACKET_CORNERS)}, "
              f"extracted core, first {PACKET_PERIODS} periods")
    if "model" in args.plots:
        rows = read_record(RECORD) if args.record else model_runs(args.folder)
        if not args.record:
            write_record(rows, RECORD)
        target = DOC / "model_curves.png"
        model_plot(rows, target)
        worst = max(rows, key=lambda row: row["pout_error_db"])
        print(f"{target.relative_to(ROOT)}: {len(rows)} model bench runs, largest output-power "
              f"error {worst['pout_error_db']:.2f} dB at {worst['run']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
