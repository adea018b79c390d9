# ------------------------------------------------------------------
#  search.py   ideal-drive transistor search of the stage
# ------------------------------------------------------------------
#
# An analysis of the topology, on which no row is judged: the pa_switch
# netlist scaled to a given size as make size scales it, pa_cascode_bias
# and the Q = 10 network, switched by a pulse source with 20 ps edges
# (10 to 90 %) in place of the driver.
# Each point runs at tt, at ss_hot and at ff_cold with vdd25 at 2.4 V,
# and the search keeps the point with the highest drain efficiency at
# ss_hot among those that hold the power, stress and total DC power
# bounds below.

import argparse
import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from powtank import ngspice, network, switch

ROOT = Path(__file__).resolve().parent.parent

FREQUENCY = 2.44e9
Q         = 10.0

# cap_cmim per area and per edge, typical
CMIM_AREA   = 1.5e-15  # F/um2
CMIM_EDGE   = 40e-18   # F/um

# bounds a point must hold to count (ideal drive, so with margin)
POUT_TT_DBM   = 10.6
POUT_SS_DBM   = 8.4
VDS_HV_MOST   = 3.45   # V, at ff_cold and 2.4 V
VDS_LV_MOST   = 1.45   # V, at ff_cold and 2.4 V; 2.6 V added 15 mV on the first cut
PENALTY       = 20.0   # % of efficiency per unit of violation

# Total DC power at tt with the real drive chain, which the ideal drive
# leaves out: the chain scales with the switch gate, 17.8 mW at 600 um
# (pa bench at tt, schematic core with the drawn fingers and strap loads),
# and the divider takes 0.75 mW.
PDC_TT_MOST     = 58.0   # mW, 2 mW under the row
DRIVE_PER_WIDTH = 17.8 / 600   # mW/um of sg13_lv at tt
DIVIDER_POWER   = 0.75   # mW

# divider taps that a row of equal rppd units can give
TAPS = ((4, 5), (5, 6), (6, 7), (7, 8))


@dataclass(frozen=True)
class Corner:
    name:  str
    model: ngspice.Corner
    vdd:   float
    vdd25: float


CORNERS = (
    Corner("tt",      ngspice.Corner("mos_tt", "res_typ", "cap_typ", 27.0),  1.20, 2.5),
    Corner("ss_hot",  ngspice.Corner("mos_ss", "res_wcs", "cap_wcs", 85.0),  1.08, 2.4),
    Corner("ff_cold", ngspice.Corner("mos_ff", "res_bcs", "cap_bcs", -20.0), 1.32, 2.4),
)


@dataclass(frozen=True)
class Point:
    width_lv:  float   # um
    ratio:     float   # sg13_hv over sg13_lv width
    l1:        float   # nH
    shunt:     float   # fF
    r_load:    float   # ohm
    reactance: float   # ohm, branch X at f0
    tap:       int     # index into TAPS

    @property
    def level(self):
        above_tap, units = TAPS[self.tap]
        return above_tap / units


# step of each coordinate and its bounds
STEPS = {
    "width_lv":  (50.0,  250.0, 900.0),
    "ratio":     (0.2,   1.0,   3.0),
    "l1":        (0.3,   0.8,   8.0),
    "shunt":     (80.0,  0.0,   2000.0),
    "r_load":    (4.0,   8.0,   45.0),
    "reactance": (4.0,   -20.0, 80.0),
    "tap":       (1,     0,     len(TAPS) - 1),
}
# best point of a first pass of 205 points from 500 um under 830 um,
# L1 2.9 nH, 370 fF, R_L 36 ohm, X 30 ohm and the 5/6 tap
START = Point(650.0, 1.86, 2.6, 370.0, 28.0, 2.0, 0)


# ------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------

def cmim_side(capacitance):
    """Side of a square cap_cmim, um, for a capacitance in F."""
    if not capacitance > 0:
        raise ValueError(f"a cap_cmim needs a positive value, got {capacitance}")
    a, b = CMIM_AREA, 4 * CMIM_EDGE
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


def elements(point):
    """Network values for a point: L2 at a loaded Q of 5, C2 from the
    branch reactance, the L-match and the trap."""
    omega = 2 * math.pi * FREQUENCY
    lm, lt, ct, at_port = network.match_elements(point.r_load, FREQUENCY)
    tail = network.Network(FREQUENCY, point.r_load, Q, network.Q_LOADED * point.r_load / omega,
                           1.0, lm, lt, ct, at_port)
    match_x = tail.solve(FREQUENCY)["match_input"].imag
    series_x = omega * tail.l2 + match_x - point.reactance
    if not series_x > 0:
        raise ValueError(f"X = {point.reactance} ohm needs a negative C2")
    return replace(tail, c2=1 / (omega * series_x))


def switch_netlist(point, text):
    """The pa_switch netlist scaled to the point's widths, with its repeated
    instances merged as make size merges them."""
    scaled, _ = switch.scale_netlist(text, point.width_lv * 1e-6, point.ratio)
    return switch.merged_netlist(scaled)


DECK = """stage with an ideal gate drive, one search point

{libs}
.include pa_cascode_bias.spice
.include pa_switch.spice

.param vdd={vdd} vdd25={vdd25} tper={tper}

vpa    vdd_pa  0  {{vdd}}
v25    vdd25   0  {{vdd25}}

* 25 ps ramps give 20 ps from 10 to 90 %
vgate  gsrc    0  pulse(0 {{vdd}} 1n 25p 25p {{tper/2 - 25p}} {{tper}})
rgate  gsrc    gate  1

xswitch gate  cas  drain  0  mid  pa_switch
xbias  vdd25  cas  0  pa_cascode_bias

l1     vdd_pa  feed    {l1:.5g}n
r1     feed    drain   {r1:.5g}
xcsh   drain   0       cap_cmim w={csh:.4g}u l={csh:.4g}u
l2     drain   s1      {l2:.5g}n
r2     s1      s2      {r2:.5g}
xc2    s2      n2      cap_cmim w={c2:.4g}u l={c2:.4g}u
lm     n2      m1      {lm:.5g}n
rm     m1      rf_out  {rm:.5g}
lt     {trap}  t1      {lt:.5g}n
rt     t1      t2      {rt:.5g}
xct    t2      0       cap_cmim w={ct:.4g}u l={ct:.4g}u
rload  rf_out  0       50

.ic v(cas)={vcas}
.options method=gear reltol=1e-4

.control
set num_threads=1
let tper = {tper}
let t1   = 1n + 50*tper
let t2   = t1 + 10*tper
save v(rf_out) v(drain) v(mid) i(vpa)
tran 1p $&t2 0 2p
let wt = 2*pi*{f0}*time
let c1 = v(rf_out)*cos(wt)
let s1 = v(rf_out)*sin(wt)
meas tran ic1 integ c1 from=$&t1 to=$&t2
meas tran is1 integ s1 from=$&t1 to=$&t2
let v1 = 2*sqrt(ic1^2 + is1^2)/(t2 - t1)
let pout_dbm = 10*log10(v1^2/100/1e-3)
let ppa_t = -{vdd}*i(vpa)
meas tran ppa avg ppa_t from=$&t1 to=$&t2
let de_pct = 100*v1^2/100/ppa
let vds_hv = v(drain) - v(mid)
meas tran vds_hv_v max vds_hv from=0 to=$&t2
meas tran vds_lv_v max v(mid) from=0 to=$&t2
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "vds_hv_v = $&vds_hv_v"
echo "vds_lv_v = $&vds_lv_v"
.endc
.end
"""

FIGURES = ["pout_dbm", "de_pct", "vds_hv_v", "vds_lv_v"]


def deck(point, corner, bias_level):
    tail = elements(point)

    def loss(inductance):
        return network.series_loss(FREQUENCY, inductance, Q)

    l1 = point.l1 * 1e-9
    return DECK.format(
        libs=corner.model.lib_lines(), vdd=corner.vdd, vdd25=corner.vdd25 * bias_level,
        tper=1 / FREQUENCY, f0=FREQUENCY,
        l1=point.l1, r1=loss(l1), csh=cmim_side(point.shunt * 1e-15) if point.shunt > 1 else 7.0,
        l2=tail.l2 * 1e9, r2=loss(tail.l2), c2=cmim_side(tail.c2),
        lm=tail.lm * 1e9, rm=loss(tail.lm), lt=tail.lt * 1e9, rt=loss(tail.lt),
        ct=cmim_side(tail.ct), trap="rf_out" if tail.trap_at_port else "n2",
        vcas=corner.vdd25 * point.level)


# ------------------------------------------------------------------
#  Evaluation
# ------------------------------------------------------------------

def bias_scale(point, divider_ratio):
    """vdd25 scale that puts the divider of pa_cascode_bias at the tap."""
    return point.level / divider_ratio


def total_power(point, tt):
    """Estimated total DC power at tt, mW, with the real drive chain."""
    stage = 10 ** (tt["pout_dbm"] / 10) / (tt["de_pct"] / 100)
    return stage + DRIVE_PER_WIDTH * point.width_lv + DIVIDER_POWER


def score(point, figures):
    """Drain efficiency at ss_hot, less a penalty for every bound missed."""
    tt, ss, ff = (figures[c.name] for c in CORNERS)
    short = (max(0.0, POUT_TT_DBM - tt["pout_dbm"]) + max(0.0, POUT_SS_DBM - ss["pout_dbm"])
             + max(0.0, ff["vds_hv_v"] - VDS_HV_MOST) + max(0.0, ff["vds_lv_v"] - VDS_LV_MOST)
             + max(0.0, total_power(point, tt) - PDC_TT_MOST))
    return ss["de_pct"] - PENALTY * short, short == 0


class Search:
    def __init__(self, folder, bias_netlist, switch_netlist, divider_ratio, workers):
        self.folder = Path(folder)
        self.bias_text = Path(bias_netlist).read_text()
        self.switch_text = Path(switch_netlist).read_text()
        switch.schematic_widths(self.switch_text)
        channel = switch.channel_netlist(self.switch_text)
        self.hv_instances = sum(1 for line in channel.splitlines() if line.lower().startswith("x"))
        self.divider_ratio = divider_ratio
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.known = {}
        self.rows = []

    def _run(self, index, point, corner):
        folder = self.folder / f"p{index:04d}_{corner.name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "pa_cascode_bias.spice").write_text(self.bias_text)
        (folder / "pa_switch.spice").write_text(switch_netlist(point, self.switch_text))
        text = deck(point, corner, bias_scale(point, self.divider_ratio))
        return ngspice.run(text, folder, FIGURES, name="point.sp")

    def evaluate(self, points):
        fresh = [p for p in dict.fromkeys(points) if p not in self.known]
        jobs = {}
        for point in fresh:
            index = len(self.rows) + len(jobs)
            try:
                elements(point)
            except (ValueError, network.NetworkError):
                self.known[point] = (-math.inf, False, None)
                continue
            jobs[point] = (index, [self.pool.submit(self._run, index, point, c) for c in CORNERS])
        for point, (index, futures) in jobs.items():
            figures = {}
            try:
                for corner, future in zip(CORNERS, futures):
                    figures[corner.name] = future.result()
            except ngspice.NgspiceError as error:
                print(f"  point {index}: {error}", file=sys.stderr)
                self.known[point] = (-math.inf, False, None)
                continue
            value, valid = score(point, figures)
            self.known[point] = (value, valid, figures)
            self.rows.append((index, point, figures, value, valid))
        return [self.known[p] for p in points]


def neighbours(point, steps):
    out = []
    for name, step in steps.items():
        low, high = STEPS[name][1:]
        for sign in (-1, 1):
            value = getattr(point, name) + sign * step
            if name == "tap":
                value = int(value)
            if low <= value <= high:
                out.append(replace(point, **{name: value}))
    return out


def pattern_search(search, start, runs, shrink_limit):
    """Coordinate pattern search: every neighbour at once, move to the
    best, halve every continuous step when none improves."""
    steps = {name: bounds[0] for name, bounds in STEPS.items()}
    best = start
    best_value = search.evaluate([best])[0][0]
    shrinks = 0
    while len(search.rows) < runs and shrinks < shrink_limit:
        candidates = neighbours(best, steps)
        values = search.evaluate(candidates)
        index = max(range(len(candidates)), key=lambda k: values[k][0])
        if values[index][0] > best_value:
            # one more step in the same direction
            best, best_value = candidates[index], values[index][0]
            print(f"  {len(search.rows):4d} runs  {best_value:6.2f}  {best}")
        else:
            steps = {name: (s if name == "tap" else s / 2) for name, s in steps.items()}
            shrinks += 1
    return best


# ------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------

COLUMNS = ["index", "width_lv_um", "width_hv_um", "hv_instances", "l1_nh", "shunt_ff",
           "r_load_ohm", "reactance_ohm", "cas_tap"] + [
           f"{c.name}_{f}" for c in CORNERS for f in FIGURES] + ["score", "valid"]


def write_csv(path, rows, hv_instances):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by python3 -m powtank.search (make search): ideal-drive\n"
                     "# transistor search of the stage, an analysis on which no row is judged\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for index, point, figures, value, valid in sorted(rows, key=lambda r: r[0]):
            above, units = TAPS[point.tap]
            writer.writerow([index, f"{point.width_lv:.1f}", f"{point.width_lv * point.ratio:.1f}",
                             hv_instances, f"{point.l1:.3f}", f"{point.shunt:.0f}",
                             f"{point.r_load:.2f}", f"{point.reactance:.2f}", f"{above}/{units}"]
                            + [f"{figures[c.name][f]:.4g}" for c in CORNERS for f in FIGURES]
                            + [f"{value:.3f}", int(valid)])


def parser():
    parse = argparse.ArgumentParser(prog="python3 -m powtank.search",
                                    description="Ideal-drive transistor search of the stage.")
    parse.add_argument("--runs", type=int, default=160, help="most points evaluated")
    parse.add_argument("--shrinks", type=int, default=4, help="most step halvings")
    parse.add_argument("--workers", type=int, default=3, help="ngspice runs at once")
    parse.add_argument("--bias-netlist", type=Path,
                       default=ROOT / "build" / "netlist" / "pa_cascode_bias.spice")
    parse.add_argument("--switch-netlist", type=Path,
                       default=ROOT / "build" / "netlist" / "pa_switch.spice")
    parse.add_argument("--divider", type=float, default=0.8,
                       help="tap ratio of the pa_cascode_bias netlist")
    parse.add_argument("--folder", type=Path, default=ROOT / "build" / "search")
    parse.add_argument("--csv", type=Path, default=ROOT / "doc" / "search.csv")
    return parse


def main(argv=None):
    args = parser().parse_args(argv)
    if args.runs < 1 or args.workers < 1:
        print("error: --runs and --workers must be at least 1", file=sys.stderr)
        return 2
    for netlist in (args.bias_netlist, args.switch_netlist):
        if not netlist.is_file():
            print(f"error: {netlist} not found, run make netlists first", file=sys.stderr)
            return 2
    try:
        search = Search(args.folder, args.bias_netlist, args.switch_netlist, args.divider,
                        args.workers)
    except switch.SwitchError as error:
        print(f"error: {args.switch_netlist}: {error}", file=sys.stderr)
        return 2
    print(f"ideal-drive search from {START}, at most {args.runs} points")
    best = pattern_search(search, START, args.runs, args.shrinks)
    write_csv(args.csv, search.rows, search.hv_instances)
    value, valid, figures = search.known[best]
    print(f"best after {len(search.rows)} points: {best}")
    print("  " + ("holds every bound" if valid else "MISSES a bound (score has a penalty)"))
    for corner in CORNERS:
        print(f"  {corner.name:8s} " + "  ".join(f"{f} {figures[corner.name][f]:.4g}"
                                               for f in FIGURES))
    return 0 if valid else 1


if __name__ == "__main__":
    sys.exit(main())
