# ------------------------------------------------------------------
#  crossings.py   benches at the crossings of the ranges
# ------------------------------------------------------------------
#
# Outside CI and sign-off. Each bench is first run at tt by
# `signoff sim`, and its deck is then rerun by ngspice with the model
# corner, temperature and rails of each crossing below. Only those
# header lines differ from the deck that signoff wrote.

import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from powtank import ngspice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/powtank.toml"
BENCHES = ("pa", "settled", "release", "idle", "stability", "startup")


@dataclass(frozen=True)
class Crossing:
    name:  str
    about: str
    mos:   str
    res:   str
    cap:   str
    temp:  float
    vdd:   float
    vdd25: float


CROSSINGS = (
    Crossing("tt", "typical, rerun beside the crossings",
             "mos_tt", "res_typ", "cap_typ", 27, 1.2, 2.5),
    Crossing("ss_cold_1v32", "slow and cold at the top of both rails",
             "mos_ss", "res_wcs", "cap_wcs", -20, 1.32, 2.6),
    Crossing("ff_hot_1v08", "fast and hot at the bottom of both rails",
             "mos_ff", "res_bcs", "cap_bcs", 85, 1.08, 2.4),
    Crossing("ff_wcs_cold", "fast transistors, wcs passives, cold, top rails",
             "mos_ff", "res_wcs", "cap_wcs", -20, 1.32, 2.6),
    Crossing("ss_bcs_hot", "slow transistors, bcs passives, hot, bottom rails",
             "mos_ss", "res_bcs", "cap_bcs", 85, 1.08, 2.4),
)

HEADER = {
    "mos": re.compile(r"^(\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)\S+", re.IGNORECASE),
    "res": re.compile(r"^(\.lib\s+\S*cornerRES\.lib\s+)\S+", re.IGNORECASE),
    "cap": re.compile(r"^(\.lib\s+\S*cornerCAP\.lib\s+)\S+", re.IGNORECASE),
    "temp": re.compile(r"^(\.temp\s+)\S+", re.IGNORECASE),
}

# the rails, wherever a .param line sets them
PARAM_LINE = re.compile(r"^\.param\s", re.IGNORECASE)
RAIL = {
    "vdd": re.compile(r"(?<![\w.])(vdd\s*=\s*)[^\s]+", re.IGNORECASE),
    "vdd25": re.compile(r"(?<![\w.])(vdd25\s*=\s*)[^\s]+", re.IGNORECASE),
}


class CrossingError(RuntimeError):
    pass


def rewrite(deck, crossing):
    """The tt deck with the corner lines and rails of a crossing; every one
    must be found, so that no setting keeps its tt value unseen."""
    values = {"mos": crossing.mos, "res": crossing.res, "cap": crossing.cap,
              "temp": f"{crossing.temp:g}", "vdd": f"{crossing.vdd:g}",
              "vdd25": f"{crossing.vdd25:g}"}
    found = dict.fromkeys(values, 0)
    lines = []
    for line in deck.splitlines():
        for key, pattern in HEADER.items():
            if pattern.match(line):
                line = pattern.sub(lambda m: m.group(1) + values[key], line)
                found[key] += 1
                break
        if PARAM_LINE.match(line):
            for key, pattern in RAIL.items():
                line, count = pattern.subn(lambda m: m.group(1) + values[key], line)
                found[key] += count
        lines.append(line)
    missing = [key for key, count in found.items() if count == 0]
    if missing:
        raise CrossingError(f"the tt deck has no line for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def sim_decks(benches, out, corner="tt", workers=4, reuse=False):
    """Each bench's deck at one corner, written by one signoff sim run. Its
    exit status is not read, because a row missed there also gives 1.
    Every deck is rerun by the caller, where any ngspice failure stops."""
    if not reuse:
        subprocess.run(["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples",
                        "0", "-j", str(workers), "--out", str(out)], cwd=ROOT,
                       stdout=subprocess.DEVNULL)
    folders = {}
    for bench in benches:
        folder = out / "spec" / bench / corner
        if not (folder / "run.sp").is_file():
            # A bench whose rows all run at set vdd25 values has no deck at
            # the bare corner. The crossing sets vdd25 itself, so the first
            # of those decks serves, and the choice is printed.
            variants = sorted((out / "spec" / bench).glob(f"{corner}_vdd25_*/run.sp"))
            if not variants:
                raise CrossingError(f"signoff sim left no deck at {folder / 'run.sp'}")
            folder = variants[0].parent
            print(f"{bench}: no deck at {corner} itself; taking {folder.name}, "
                  f"whose vdd25 each crossing sets")
        folders[bench] = folder
    return folders


def run(bench, source, crossing, root):
    folder = root / f"{bench}_{crossing.name}"
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    text = rewrite((folder / "run.sp").read_text(), crossing)
    return bench, crossing, ngspice.run(text, folder, None, name="crossing.sp")


def logged(bench, crossing, root):
    log = root / f"{bench}_{crossing.name}" / "crossing.log"
    if not log.is_file():
        raise CrossingError(f"no log of the last run at {log}")
    found = ngspice.figures_of(log.read_text())
    if not found:
        raise CrossingError(f"{log}: no figure")
    return bench, crossing, found


def main(argv=None):
    parse = argparse.ArgumentParser(prog="python3 -m powtank.crossings",
                                    description="Benches at the crossings of the ranges.")
    parse.add_argument("--benches", nargs="+", default=list(BENCHES), choices=BENCHES)
    parse.add_argument("--workers", type=int, default=4)
    parse.add_argument("--folder", type=Path, default=ROOT / "build" / "crossings")
    parse.add_argument("--csv", type=Path, default=ROOT / "doc" / "crossings.csv")
    parse.add_argument("--reuse", action="store_true",
                       help="take the tt decks that the last run left in the folder")
    parse.add_argument("--tabulate", action="store_true",
                       help="write the CSV again from the logs of the last run, running nothing")
    args = parse.parse_args(argv)

    if args.tabulate:
        results = [logged(bench, crossing, args.folder)
                   for bench in args.benches for crossing in CROSSINGS]
    else:
        sources = sim_decks(args.benches, args.folder / "tt", workers=args.workers,
                            reuse=args.reuse)
        args.folder.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            jobs = [pool.submit(run, bench, sources[bench], crossing, args.folder)
                    for bench in args.benches for crossing in CROSSINGS]
            results = [job.result() for job in jobs]

    with open(args.csv, "w", newline="") as handle:
        handle.write("# generated by python3 -m powtank.crossings (make crossings), "
                     "extracted core, schematic buffer, predriver and network, outside CI\n")
        writer = csv.writer(handle)
        writer.writerow(["bench", "crossing", "process", "res", "cap", "temp_c", "vdd", "vdd25",
                         "figure", "value"])
        for bench, crossing, found in results:
            for name, value in found.items():
                writer.writerow([bench, crossing.name, crossing.mos, crossing.res, crossing.cap,
                                 f"{crossing.temp:g}", f"{crossing.vdd:g}",
                                 f"{crossing.vdd25:g}", name, f"{value:.5g}"])
    for bench, crossing, found in results:
        print(f"{bench:10s} {crossing.name:13s} " +
              "  ".join(f"{k} {v:.4g}" for k, v in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
