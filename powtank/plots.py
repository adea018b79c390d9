# ------------------------------------------------------------------
#  plots.py   datasheet plots of the PA
# ------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from powtank import ngspice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/powtank.toml"
DOC = ROOT / "doc"

WAVES = ("v(xpa.drain)", "v(xpa.xcore.xswitch_mid)", "v(xpa.xcore.gate)", "v(xpa.xcore.cas)")
WAVE_LABELS = ("drain", "mid node", "switch gate", "cascode gate")
WAVE_PERIODS = 3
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

def pa_deck(corner, out):
    """The pa deck that signoff writes at one corner, with the extracted core.
    Its exit status is not read, because a row missed at that corner also
    gives 1. The deck is rerun below, where any ngspice failure stops."""
    subprocess.run(["signoff", "sim", CONFIG, "pa", "--corner", corner, "--samples", "0",
                    "--out", str(out)], cwd=ROOT, stdout=subprocess.DEVNULL)
    folder = out / "spec" / "pa" / corner
    if not (folder / "run.sp").is_file():
        raise PlotError(f"signoff sim left no deck at {folder / 'run.sp'}")
    return folder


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


def waves(corner, build, target):
    source = pa_deck(corner, build / corner)
    folder = build / f"waves_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    deck = with_waves((folder / "run.sp").read_text(), "waves.txt")
    figures = ngspice.run(deck, folder, ["pout_dbm", "de_pct"], name="waves.sp")
    time, values = read_waves(folder / "waves.txt")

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
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    return figures


def main(argv=None):
    parse = argparse.ArgumentParser(prog="python3 -m powtank.plots",
                                    description="Datasheet plots of the PA.")
    parse.add_argument("plots", nargs="+", choices=("waves",))
    parse.add_argument("--corner", default="tt")
    parse.add_argument("--folder", type=Path, default=ROOT / "build" / "plots")
    args = parse.parse_args(argv)

    args.folder.mkdir(parents=True, exist_ok=True)
    if "waves" in args.plots:
        target = DOC / f"waves_{args.corner}.png"
        figures = waves(args.corner, args.folder, target)
        print(f"{target.relative_to(ROOT)}: pa bench at {args.corner}, extracted core, "
              f"{figures['pout_dbm']:.2f} dBm, {figures['de_pct']:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
