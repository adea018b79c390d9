# ------------------------------------------------------------------
#  ngspice.py   batch ngspice runs with the SG13G2 corners
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path


class NgspiceError(RuntimeError):
    pass


PDK = "ihp-sg13g2"

# Lines that ngspice prints for a broken run. A failed meas keeps its old
# value, so every figure must also be printed by the deck itself.
FAILURE = re.compile(r"error|failed|timestep too small|singular matrix|"
                     r"no convergence|could not find|unknown subckt", re.IGNORECASE)
# 'name = value' from echo or print, and from meas with its at= or from= to=
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)"
                    r"(?:\s+(?:at|from|to)=\s*[-+0-9.eE]+)*\s*$")


@dataclass(frozen=True)
class Corner:
    mos:         str   = "mos_tt"
    res:         str   = "res_typ"
    cap:         str   = "cap_typ"
    temperature: float = 27.0

    def lib_lines(self):
        return "\n".join([
            f".lib cornerMOSlv.lib {self.mos}",
            f".lib cornerMOShv.lib {self.mos}",
            f".lib cornerRES.lib {self.res}",
            f".lib cornerCAP.lib {self.cap}",
            f".temp {self.temperature:g}",
        ])


TYPICAL = Corner()

SUFFIX = {"t": 12, "g": 9, "meg": 6, "k": 3, "": 0,
          "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
VALUE = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf]?)\s*$",
                   re.IGNORECASE)


def parse_value(text):
    """A plain number or one with a SPICE suffix (12.6m, 200u, 2.44g)."""
    match = VALUE.match(str(text))
    if not match:
        raise ValueError(f"not a number with an optional SPICE suffix: {text!r}")
    exponent = SUFFIX[match.group(2).lower()]
    if exponent < 0:
        return float(match.group(1)) / 10 ** -exponent
    return float(match.group(1)) * 10 ** exponent


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def environment():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK
    env["OMP_NUM_THREADS"] = "1"
    return env


def figures_of(text):
    """Every 'name = value' line of an ngspice log; a later line wins."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck, folder, figures, name="deck.sp"):
    """Run one deck in batch mode and return the named figures, or every
    figure that it printed when figures is None.

    The deck must print each figure as 'name = value' and must set
    num_threads=1 in its control block."""
    if "num_threads=1" not in deck.replace(" ", ""):
        raise NgspiceError(f"{name}: the deck does not set num_threads=1")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = pdk_root() / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise NgspiceError(f"no ngspice init file of the kit at {spiceinit}")
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / name).write_text(deck)

    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment(),
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on the PATH") from None

    log = result.stdout + result.stderr
    (folder / (Path(name).stem + ".log")).write_text(log)

    problems = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit code {result.returncode}"
        raise NgspiceError(f"ngspice failed in {folder / name}: {detail}")

    found = figures_of(result.stdout)
    if figures is None:
        if not found:
            raise NgspiceError(f"{folder / name}: the deck printed no figure")
        figures = list(found)
    missing = [figure for figure in figures if figure not in found]
    if missing:
        raise NgspiceError(f"{folder / name}: no value printed for {', '.join(missing)}")
    bad = [figure for figure in figures if found[figure] != found[figure]]
    if bad:
        raise NgspiceError(f"{folder / name}: not a number: {', '.join(bad)}")
    return {figure: found[figure] for figure in figures}
