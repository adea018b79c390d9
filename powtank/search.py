# ------------------------------------------------------------------
#  search.py   transistor search of the stage and its drive
# ------------------------------------------------------------------
#
# An analysis of the design, on which no row is judged. Each point is the
# whole IP on schematics: pa_buffer and the trimmed pa_predriver from a
# 0 dBm sine, pa_driver_final scaled by the point's drive factor, the
# pa_switch netlist scaled as make size scales it (with its strap loads),
# pa_cascode_bias at the point's tap and the Q = 10 network. en rises
# 1 ns into the run through the predriver's soft start, so the stress
# peaks include the first pulses of a packet, and the drive chain's
# power is read from the same run.

import argparse
import csv
import math
import re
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

# bounds a point must hold to count
DE_LEAST      = 30.5   # %, worst corner, half a point over the row
POUT_TT_DBM   = 10.3
POUT_SS_DBM   = 8.3
VDS_HV_MOST   = 3.6    # V, from the first pulse on
VDS_LV_MOST   = 1.5
PDC_TT_MOST   = 60.0   # mW
PENALTY       = 20.0   # % of efficiency per unit of violation
# points this close to the best worst-corner drain efficiency are ranked
# by their worst-corner overall efficiency
DE_WINDOW     = 0.3

# divider taps that a row of equal rppd units can give
TAPS = ((4, 5), (5, 6), (6, 7), (7, 8))


@dataclass(frozen=True)
class Corner:
    name:   str
    model:  ngspice.Corner
    vdd:    float
    vdd25:  float
    judged: bool = True   # False where a run gives only stress peaks


CORNERS = (
    Corner("tt",          ngspice.Corner("mos_tt", "res_typ", "cap_typ", 27.0),  1.20, 2.5),
    Corner("ss_hot",      ngspice.Corner("mos_ss", "res_wcs", "cap_wcs", 85.0),  1.08, 2.4),
    Corner("ss_cold",     ngspice.Corner("mos_ss", "res_wcs", "cap_wcs", -20.0), 1.08, 2.4),
    Corner("ff_cold",     ngspice.Corner("mos_ff", "res_bcs", "cap_bcs", -20.0), 1.32, 2.6),
    Corner("ff_hot",      ngspice.Corner("mos_ff", "res_bcs", "cap_bcs", 85.0),  1.32, 2.6),
    Corner("ff_cold_2v4", ngspice.Corner("mos_ff", "res_bcs", "cap_bcs", -20.0), 1.32, 2.4, False),
    Corner("ff_hot_2v4",  ngspice.Corner("mos_ff", "res_bcs", "cap_bcs", 85.0),  1.32, 2.4, False),
)
JUDGED = tuple(c for c in CORNERS if c.judged)


@dataclass(frozen=True)
class Point:
    width_lv:  float   # um
    ratio:     float   # sg13_hv over sg13_lv width
    l1:        float   # nH
    shunt:     float   # fF, 0 for none
    r_load:    float   # ohm
    reactance: float   # ohm, branch X at f0
    tap:       int     # index into TAPS
    drive:     float   # pa_driver_final widths over the schematic's

    @property
    def level(self):
        above_tap, units = TAPS[self.tap]
        return above_tap / units


# step of each coordinate and its bounds
STEPS = {
    "width_lv":  (50.0,  400.0, 900.0),
    "ratio":     (0.2,   1.2,   3.0),
    "l1":        (0.3,   1.0,   6.0),
    "shunt":     (40.0,  0.0,   400.0),
    "r_load":    (3.0,   20.0,  46.0),
    "reactance": (4.0,   -20.0, 40.0),
    "tap":       (1,     0,     len(TAPS) - 1),
    "drive":     (0.1,   0.6,   1.2),
}
# the drawn switch (600 um under 1237 um) and the network retune of the
# third design review: R_L 40 ohm, X -2 ohm, L1 2.525 nH, no shunt
START = Point(600.0, 1237.0 / 600.0, 2.525, 0.0, 40.0, -2.0, 0, 1.0)


# ------------------------------------------------------------------
#  Netlists of a point
# ------------------------------------------------------------------

def cmim_side(capacitance):
    """Side of a square cap_cmim, um, for a capacitance in F."""
    if not capacitance > 0:
        raise ValueError(f"a cap_cmim needs a positive value, got {capacitance}")
    a, b = CMIM_AREA, 4 * CMIM_EDGE
    return (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)


def elements(point):
    """Network values for a point: L2 at a loaded Q of 5, C2 from the
    branch reactance and the match's series arm, and the trap."""
    return network.for_load(point.r_load, point.reactance, FREQUENCY, Q)


def switch_netlist(point, text):
    """The pa_switch netlist scaled to the point's widths, with its repeated
    instances merged as make size merges them."""
    scaled, _ = switch.scale_netlist(text, point.width_lv * 1e-6, point.ratio)
    return switch.merged_netlist(scaled)


DRIVER_LINE = re.compile(r"^(x\S+\s.*?\s(?:sg13_lv_nmos|sg13_lv_pmos)\s)(.*)$", re.IGNORECASE)


def driver_netlist(text, factor):
    """pa_driver_final with every device's finger count scaled by factor
    (rounded, at least one) and its width kept per finger."""
    if not factor > 0:
        raise switch.SwitchError(f"the driver scale must be positive, got {factor}")
    lines, found = [], 0
    for line in text.splitlines():
        match = DRIVER_LINE.match(line.strip())
        if match:
            rest = match.group(2)
            width = ngspice.parse_value(re.search(r"\bw=(\S+)", rest).group(1))
            fingers = int(re.search(r"\bng=(\d+)", rest).group(1))
            scaled = max(1, round(fingers * factor))
            rest = re.sub(r"\bw=\S+", f"w={width * scaled / fingers * 1e6:.6g}u", rest)
            rest = re.sub(r"\bng=\d+", f"ng={scaled}", rest)
            line = match.group(1) + rest
            found += 1
        lines.append(line)
    if not found:
        raise switch.SwitchError("the pa_driver_final netlist has no sg13_lv device")
    return "\n".join(lines) + "\n"


def driver_widths(text):
    """Total device width of pa_driver_final, um."""
    return sum(ngspice.parse_value(re.search(r"\bw=(\S+)", m.group(2)).group(1)) * 1e6
               for m in map(DRIVER_LINE.match, (l.strip() for l in text.splitlines())) if m)


DECK = """stage with its drive chain, one search point

{libs}
.include pa_buffer.spice
.include pa_predriver.spice
.include pa_driver_final.spice
.include pa_cascode_bias.spice
.include pa_switch.spice

.param vdd={vdd} vdd25={vdd25} f0={f0}

* supplies through the chip's routing, metered at the pins
vpa    vpa_src   0        {{vdd}}
lpa    vpa_src   vpa_l    1n
rpa    vpa_l     vdd_pa   0.1
vdrv   vdrv_src  0        {{vdd}}
ldrv   vdrv_src  vdrv_l   1n
rdrv   vdrv_l    vdd_drv  0.1
v25    v25_src   0        {{vdd25}}
l25    v25_src   v25_l    1n
r25    v25_l     vdd25    0.1

* the drawn core's vdd_drv decoupling and the network's vdd_pa decoupling
{decoupling}

* 0 dBm from 50 ohm, en through a gate-driver resistance
vrf    src      0  sin(0 0.6325 {{f0}})
rsrc   src      rf_in  50
ven    en_src   0  pulse(0 {{vdd}} 1n 50p 50p 1 2)
ren    en_src   en  200
vpd    pd       0  0

xbuffer rf_in  buf   pd   vdd_drv  0  pa_buffer
xpre   buf    pre   en   pd  vdd_drv  0  pa_predriver
xdrv   pre    gate  vdd_drv  0  pa_driver_final
xswitch gate  cas   drain  0  mid  pa_switch
xbias  vdd25  cas   0  pa_cascode_bias

l1     vdd_pa  feed    {l1:.5g}n
r1     feed    drain   {r1:.5g}
{shunt}
l2     drain   s1      {l2:.5g}n
r2     s1      s2      {r2:.5g}
xc2    s2      {c2_end:<7} cap_cmim w={c2:.4g}u l={c2:.4g}u
{match}
lt     {trap}  t1      {lt:.5g}n
rt     t1      t2      {rt:.5g}
xct    t2      0       cap_cmim w={ct:.4g}u l={ct:.4g}u
rload  rf_out  0       50

* the divider's own level; switching takes a few mV off it, which the
* 300-cycle recovery of the decoupling does not restore within the run
.ic v(cas)={vcas}
.options method=gear reltol=1e-4

.control
set num_threads=1
let tper = 1/{f0}
let t1   = 1n + 27*tper
let t2   = t1 + 10*tper
save v(rf_out) v(drain) v(mid) v(gate) i(vpa) i(vdrv) i(v25) v(vdd_pa) v(vdd_drv) v(vdd25)
option trtol=14
tran 1p $&t2 0 3p
let wt = 2*pi*{f0}*time
let c1 = v(rf_out)*cos(wt)
let s1 = v(rf_out)*sin(wt)
meas tran ic1 integ c1 from=$&t1 to=$&t2
meas tran is1 integ s1 from=$&t1 to=$&t2
let v1 = 2*sqrt(ic1^2 + is1^2)/(t2 - t1)
let pout = v1^2/100
let pout_dbm = 10*log10(pout/1e-3)
let ppa_t  = -v(vdd_pa)*i(vpa)
let pdrv_t = -v(vdd_drv)*i(vdrv)
let p25_t  = -v(vdd25)*i(v25)
meas tran ppa avg ppa_t from=$&t1 to=$&t2
meas tran pdrv avg pdrv_t from=$&t1 to=$&t2
meas tran p25 avg p25_t from=$&t1 to=$&t2
let de_pct  = 100*pout/ppa
let eta_pct = 100*pout/(ppa + pdrv + p25)
let pdc_mw  = 1e3*(ppa + pdrv + p25)
let pdrv_mw = 1e3*pdrv
let vds_hv = v(drain) - v(mid)
meas tran vds_hv_v max vds_hv from=0 to=$&t2
meas tran vds_lv_v max v(mid) from=0 to=$&t2
meas tran rise_a when v(gate)={low} rise=1 td=$&t1
meas tran rise_b when v(gate)={high} rise=1 td=$&rise_a
meas tran fall_a when v(gate)={high} fall=1 td=$&t1
meas tran fall_b when v(gate)={low} fall=1 td=$&fall_a
let rise_ps = 1e12*(rise_b - rise_a)
let fall_ps = 1e12*(fall_b - fall_a)
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "eta_pct = $&eta_pct"
echo "pdc_mw = $&pdc_mw"
echo "pdrv_mw = $&pdrv_mw"
echo "vds_hv_v = $&vds_hv_v"
echo "vds_lv_v = $&vds_lv_v"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
.endc
.end
"""

FIGURES = ["pout_dbm", "de_pct", "eta_pct", "pdc_mw", "pdrv_mw", "vds_hv_v", "vds_lv_v",
           "rise_ps", "fall_ps"]


# Decoupling instances by name: xdecap in pa_core, CD, CS and RS in
# pa_network. Both cells name their ground vss.
DECOUPLING = re.compile(r"^x(?:decap\d+|cd\[\d+\]|cs\[\d+\]|rs)\s", re.IGNORECASE)


def decoupling_lines(core_text, network_text):
    """The rails' decoupling instances of pa_core and pa_network, with
    the ground renamed to the deck's."""
    lines = []
    for cell, text in (("pa_core", core_text), ("pa_network", network_text)):
        found = [line.strip() for line in text.splitlines() if DECOUPLING.match(line.strip())]
        if not found:
            raise switch.SwitchError(f"the {cell} netlist has no decoupling instance")
        lines += [re.sub(r"(?<=\s)vss(?=\s)", "0", line) for line in found]
    return "\n".join(lines)


def deck(point, corner, decoupling):
    tail = elements(point)

    def loss(inductance):
        return network.series_loss(FREQUENCY, inductance, Q)

    c2_end, match = "rf_out", "* match's series arm in C2"
    if tail.lm:
        c2_end, match = "n2", (f"lm     n2      m1      {tail.lm * 1e9:.5g}n\n"
                               f"rm     m1      rf_out  {loss(tail.lm):.5g}")
    shunt = "* no drain shunt"
    if point.shunt > 0:
        side = cmim_side(point.shunt * 1e-15)
        shunt = f"xcsh   drain   0       cap_cmim w={side:.4g}u l={side:.4g}u"
    return DECK.format(
        libs=corner.model.lib_lines(), decoupling=decoupling, vdd=corner.vdd, vdd25=corner.vdd25, f0=FREQUENCY,
        l1=point.l1, r1=loss(point.l1 * 1e-9), shunt=shunt,
        l2=tail.l2 * 1e9, r2=loss(tail.l2), c2=cmim_side(tail.c2),
        c2_end=c2_end, match=match, lt=tail.lt * 1e9, rt=loss(tail.lt),
        ct=cmim_side(tail.ct), trap="rf_out" if tail.trap_at_port else "n2",
        vcas=corner.vdd25 * point.level, low=0.1 * corner.vdd, high=0.9 * corner.vdd)


# ------------------------------------------------------------------
#  Evaluation
# ------------------------------------------------------------------

def worst(figures, name):
    return min(figures[c.name][name] for c in JUDGED)


def shortfall(figures):
    """Sum of every bound's violation, each in its own unit."""
    tt, ss = figures["tt"], figures["ss_hot"]
    peak_hv = max(f["vds_hv_v"] for f in figures.values())
    peak_lv = max(f["vds_lv_v"] for f in figures.values())
    return (max(0.0, POUT_TT_DBM - tt["pout_dbm"]) + max(0.0, POUT_SS_DBM - ss["pout_dbm"])
            + max(0.0, peak_hv - VDS_HV_MOST) + max(0.0, peak_lv - VDS_LV_MOST)
            + max(0.0, tt["pdc_mw"] - PDC_TT_MOST) + max(0.0, DE_LEAST - worst(figures, "de_pct")))


def score(figures):
    """Worst-corner drain efficiency, less a penalty for every bound missed."""
    short = shortfall(figures)
    return worst(figures, "de_pct") - PENALTY * short, short == 0


def choose(rows):
    """The valid point of best worst-corner drain efficiency, or among those
    within DE_WINDOW of it the one of best worst-corner overall efficiency.
    None where no point holds every bound."""
    valid = [row for row in rows if row[4]]
    if not valid:
        return None
    best = max(worst(row[2], "de_pct") for row in valid)
    near = [row for row in valid if worst(row[2], "de_pct") >= best - DE_WINDOW]
    return max(near, key=lambda row: worst(row[2], "eta_pct"))


class Search:
    def __init__(self, folder, netlists, workers):
        self.folder = Path(folder)
        self.texts = {name: Path(path).read_text() for name, path in netlists.items()}
        switch.schematic_widths(self.texts["pa_switch"])
        switch.channel_netlist(self.texts["pa_switch"])
        switch.divider_chain(self.texts["pa_cascode_bias"])
        driver_netlist(self.texts["pa_driver_final"], 1.0)
        self.decoupling = decoupling_lines(self.texts["pa_core"], self.texts["pa_network"])
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.known = {}
        self.rows = []

    def _netlists(self, point):
        above, units = TAPS[point.tap]
        return {
            "pa_buffer": self.texts["pa_buffer"],
            "pa_predriver": self.texts["pa_predriver"],
            "pa_driver_final": driver_netlist(self.texts["pa_driver_final"], point.drive),
            "pa_cascode_bias": switch.divider_netlist(self.texts["pa_cascode_bias"], above, units),
            "pa_switch": switch_netlist(point, self.texts["pa_switch"]),
        }

    def _run(self, index, point, corner, files):
        folder = self.folder / f"p{index:04d}_{corner.name}"
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in files.items():
            (folder / f"{name}.spice").write_text(text)
        return ngspice.run(deck(point, corner, self.decoupling), folder, FIGURES,
                           name="point.sp")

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
            files = self._netlists(point)
            jobs[point] = (index, [self.pool.submit(self._run, index, point, c, files)
                                   for c in CORNERS])
        for point, (index, futures) in jobs.items():
            figures = {}
            try:
                for corner, future in zip(CORNERS, futures):
                    figures[corner.name] = future.result()
            except ngspice.NgspiceError as error:
                print(f"  point {index}: {error}", file=sys.stderr)
                self.known[point] = (-math.inf, False, None)
                continue
            value, valid = score(figures)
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
            else:
                value = round(value, 6)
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
            best, best_value = candidates[index], values[index][0]
            print(f"  {len(search.rows):4d} points  {best_value:6.2f}  {best}", flush=True)
        else:
            steps = {name: (s if name == "tap" else s / 2) for name, s in steps.items()}
            shrinks += 1
    return best


# ------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------

POINT_COLUMNS = ["index", "width_lv_um", "width_hv_um", "l1_nh", "shunt_ff", "r_load_ohm",
                 "reactance_ohm", "cas_tap", "drive", "driver_um"]
CORNER_FIGURES = {c.name: (FIGURES if c.judged else ["vds_hv_v", "vds_lv_v"]) for c in CORNERS}
COLUMNS = POINT_COLUMNS + [f"{c.name}_{f}" for c in CORNERS for f in CORNER_FIGURES[c.name]] \
    + ["worst_de_pct", "worst_eta_pct", "score", "valid"]

HEADER = """\
# generated by python3 -m powtank.search (make search): transistor search of
# the stage, an analysis on which no row is judged. Drive: pa_buffer and the
# trimmed pa_predriver from a 0 dBm 50 ohm sine, with pa_driver_final scaled
# by the drive column, all schematic; its power is read from each run.
# Packet start: en rises at 1 ns through 200 ohm with the predriver's soft
# start, peaks are taken from t = 0, and the other figures over cycles 28
# to 37. Schematic switch with its strap loads, scaled; repeated instances
# merged (no mismatch). The cascode gate starts at its divider's level.
"""


def write_csv(path, rows, driver_text):
    with open(path, "w", newline="") as handle:
        handle.write(HEADER)
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for index, point, figures, value, valid in sorted(rows, key=lambda r: r[0]):
            above, units = TAPS[point.tap]
            driver = driver_widths(driver_netlist(driver_text, point.drive))
            writer.writerow([index, f"{point.width_lv:.1f}", f"{point.width_lv * point.ratio:.1f}",
                             f"{point.l1:.3f}", f"{point.shunt:.0f}", f"{point.r_load:.2f}",
                             f"{point.reactance:.2f}", f"{above}/{units}", f"{point.drive:.3f}",
                             f"{driver:.0f}"]
                            + [f"{figures[c.name][f]:.4g}" for c in CORNERS
                               for f in CORNER_FIGURES[c.name]]
                            + [f"{worst(figures, 'de_pct'):.3f}", f"{worst(figures, 'eta_pct'):.3f}",
                               f"{value:.3f}", int(valid)])


NETLISTS = ("pa_buffer", "pa_predriver", "pa_driver_final", "pa_cascode_bias", "pa_switch",
            "pa_core", "pa_network")


def parser():
    parse = argparse.ArgumentParser(prog="python3 -m powtank.search",
                                    description="Transistor search of the stage and its drive.")
    parse.add_argument("--runs", type=int, default=300, help="most points evaluated")
    parse.add_argument("--shrinks", type=int, default=3, help="most step halvings")
    parse.add_argument("--workers", type=int, default=7, help="ngspice runs at once")
    parse.add_argument("--netlists", type=Path, default=ROOT / "build" / "netlist",
                       help="folder of the leaf netlists")
    parse.add_argument("--folder", type=Path, default=ROOT / "build" / "search")
    parse.add_argument("--csv", type=Path, default=ROOT / "doc" / "search.csv")
    return parse


def main(argv=None):
    args = parser().parse_args(argv)
    if args.runs < 1 or args.workers < 1:
        print("error: --runs and --workers must be at least 1", file=sys.stderr)
        return 2
    netlists = {name: args.netlists / f"{name}.spice" for name in NETLISTS}
    for path in netlists.values():
        if not path.is_file():
            print(f"error: {path} not found, run make netlists first", file=sys.stderr)
            return 2
    try:
        search = Search(args.folder, netlists, args.workers)
    except switch.SwitchError as error:
        print(f"error: {args.netlists}: {error}", file=sys.stderr)
        return 2
    print(f"search from {START}, at most {args.runs} points of {len(CORNERS)} runs", flush=True)
    pattern_search(search, START, args.runs, args.shrinks)
    write_csv(args.csv, search.rows, search.texts["pa_driver_final"])
    chosen = choose(search.rows)
    if chosen is None:
        print(f"NO POINT of {len(search.rows)} holds every bound; {args.csv} lists them all")
        return 1
    index, point, figures, _, _ = chosen
    print(f"chosen after {len(search.rows)} points: point {index}, {point}")
    print(f"  worst drain efficiency {worst(figures, 'de_pct'):.2f} %, "
          f"worst overall efficiency {worst(figures, 'eta_pct'):.2f} %")
    for corner in CORNERS:
        print(f"  {corner.name:12s} " + "  ".join(f"{f} {figures[corner.name][f]:.4g}"
                                                  for f in CORNER_FIGURES[corner.name]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
