# ------------------------------------------------------------------
#  switch.py   switch Rs and drain charge from ngspice
# ------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from powtank import classe, ngspice
from powtank.ngspice import TYPICAL, parse_value

RS_DRAIN     = 0.02    # V, on-state drain bias for Rs
RAMP_TIME    = 1e-6    # s per leg of the drain ramp
RAMP_STEP    = 1e-9
RAMP_TOP     = 4.5     # ramp top in units of VDD
TABLE_POINTS = 400
STEP_LEAST   = 1.5     # C(0 V) over C(peak) below which the table is one region
ON_TOP       = 1.2     # V, top of the on-state drain sweep
ON_STEP      = 0.005
CHANNEL_VDS  = 0.01    # V across the sg13_hv channel for its conductance
CHANNEL_STEP = 0.01
BANDS        = (0.5, 0.75, 0.9)   # band edges of the sg13_hv channel, in the knee
EDGE_TOP     = 5.0     # fast drain edge top in units of VDD
EDGE_RATE    = 14.0    # its rise in VDD per period, 3.5 VDD in a quarter period
EDGE_HOLD    = 50e-12  # s at 0 V before the edge and at the top after it
EDGE_STEP    = 0.5e-12

MOS_LINE = re.compile(r"^(x\S+)(\s.*?)\s(sg13_lv_nmos|sg13_hv_nmos)\s(.*)$", re.IGNORECASE)
CAP_LINE = re.compile(r"^(x\S+)(\s.*?)\scparasitic\s(.*)$", re.IGNORECASE)
RPPD_LINE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+(.*)$", re.IGNORECASE)
SWITCH_PORTS = ("gate", "cas", "drain", "vss", "mid")
DIFFUSIONS   = (("ad", "p", 1e12), ("as", "p", 1e12), ("pd", "u", 1e6), ("ps", "u", 1e6))


class SwitchError(RuntimeError):
    pass


@dataclass(frozen=True)
class SwitchData:
    """Switch figures at one width. The on-state sweep (drain voltage,
    current and mid node) and the sg13_hv channel table (source voltage
    and conductance) are empty where only the charge table is known."""
    width_lv:  float
    width_hv:  float
    rs:        float
    voltages:  tuple = field(repr=False)
    charges:   tuple = field(repr=False)
    corner:    ngspice.Corner = TYPICAL
    cascode:   float = math.nan   # cascode gate at the operating point, V
    on_drain:  tuple = field(default=(), repr=False)
    on_current: tuple = field(default=(), repr=False)
    on_mid:    tuple = field(default=(), repr=False)
    channel_source: tuple = field(default=(), repr=False)
    channel_conductance: tuple = field(default=(), repr=False)
    edge_drain: tuple = field(default=(), repr=False)
    edge_mid:   tuple = field(default=(), repr=False)

    @property
    def ratio(self):
        return self.width_hv / self.width_lv

    def cds(self, peak):
        return charge_average(self.voltages, self.charges, peak)

    def law(self, peak):
        return charge_law(self.voltages, self.charges, peak)

    @property
    def has_cascode(self):
        return bool(self.on_drain) and bool(self.channel_source)

    def mid_peak(self, drain):
        """Mid node when the drain has risen to drain on the fast edge of the
        off-state switch. It follows the drain up to the knee, where the
        sg13_hv channel cuts off (cascode gate less its threshold with body
        effect), and then rises by the charge that the drain couples through
        the sg13_hv drain-source capacitance."""
        volts = np.asarray(self.edge_drain, dtype=float)
        mid = np.asarray(self.edge_mid, dtype=float)
        if volts.size < 2 or volts.shape != mid.shape or np.any(np.diff(volts) <= 0):
            raise SwitchError("the fast drain edge needs rising drain and matching mid-node "
                              "columns")
        if not volts[0] <= drain <= volts[-1]:
            raise SwitchError(f"a drain of {drain:.3f} V lies outside the fast edge, "
                              f"{volts[0]:.3f} to {volts[-1]:.3f} V")
        return float(np.interp(drain, volts, mid))

    def split(self):
        """sg13_lv and sg13_hv on-state R at the lowest point of the sweep."""
        drain, current, mid = _on_table(self)
        return mid[0] / current[0], (drain[0] - mid[0]) / current[0]

    def on_resistances(self, samples):
        """Loss-equivalent sg13_lv and sg13_hv on-state R for the on-state
        current samples, from the on-state sweep."""
        drain, current, mid = _on_table(self)
        return _equivalent(samples, current, mid), _equivalent(samples, current, drain - mid)

    def cascode_model(self, peak, shunt, lv_share):
        """Cascode drain model: the two-region law of the table, the
        shunt on the drain, and the sg13_hv channel banded below the knee."""
        law = self.law(peak)
        if not law.knees:
            raise SwitchError("the charge table has no knee, so the cascode model does not apply")
        low, high = law.capacitances
        knee = law.knees[0]
        source = np.asarray(self.channel_source, dtype=float)
        conductance = np.asarray(self.channel_conductance, dtype=float)
        if source.size < 2 or source[-1] < knee or source[0] > 0:
            raise SwitchError(f"the sg13_hv channel table must span 0 V to the knee at "
                              f"{knee:.3f} V")
        edges = (0.0,) + tuple(f * knee for f in BANDS) + (knee,)
        channel = []
        for start, end in zip(edges, edges[1:]):
            grid = np.linspace(start, end, 41)
            channel.append(float(np.mean(np.interp(grid, source, conductance))))
        return classe.Cascode(high + shunt, low - high, knee, edges[1:-1], tuple(channel),
                              lv_share)


# ------------------------------------------------------------------
#  On-state sweep
# ------------------------------------------------------------------

def _on_table(data):
    drain = np.asarray(data.on_drain, dtype=float)
    current = np.asarray(data.on_current, dtype=float)
    mid = np.asarray(data.on_mid, dtype=float)
    if drain.size < 2 or not drain.shape == current.shape == mid.shape:
        raise SwitchError("the on-state sweep needs matching drain, current and mid-node columns")
    if np.any(np.diff(current) <= 0) or current[0] <= 0:
        raise SwitchError("the on-state current must be positive and rise with the drain voltage")
    return drain, current, mid


# voltage from the table at each current, odd in the current
def _equivalent(samples, current, volts):
    samples = np.asarray(samples, dtype=float)
    size = np.abs(samples)
    if size.max() > current[-1]:
        raise SwitchError(f"the on-state current reaches {size.max() * 1e3:.1f} mA, above the "
                          f"{current[-1] * 1e3:.1f} mA that the switch carries at "
                          f"{ON_TOP:g} V")
    table_current = np.concatenate([[0.0], current])
    table_volts = np.concatenate([[0.0], volts])
    drop = np.sign(samples) * np.interp(size, table_current, table_volts)
    return float(np.sum(drop * samples) / np.sum(samples * samples))


# ------------------------------------------------------------------
#  Drain charge from a slow triangular ramp
# ------------------------------------------------------------------

def charge_from_ramp(times, volts, currents, points=TABLE_POINTS):
    """Charge-voltage table from a drain ramp up and back down.

    The ramp is used instead of small-signal C(V) because it integrates
    the cascode's turn-off step exactly. Leakage flows the same way on
    both legs while the charge reverses, so half the sum of the charge
    taken on the way up and returned on the way down is the stored charge."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if not (times.shape == volts.shape == currents.shape) or times.size < 8:
        raise SwitchError("the ramp needs matching time, voltage and current samples")

    top = int(np.argmax(volts))
    if top in (0, volts.size - 1) or volts[0] > 1e-3 * volts[top]:
        raise SwitchError("the drain ramp must rise from 0 V and come back down")

    moved = np.concatenate([[0.0], np.cumsum(0.5 * (currents[1:] + currents[:-1]) * np.diff(times))])
    up_volts, up_charge = volts[:top + 1], moved[:top + 1]
    down_volts, down_charge = volts[top:][::-1], (moved[top] - moved[top:])[::-1]

    grid = np.linspace(0.0, volts[top], points)
    up = np.interp(grid, *_increasing(up_volts, up_charge))
    down = np.interp(grid, *_increasing(down_volts, down_charge))

    # the returned charge is counted from the top, so take it from 0 V up
    stored = 0.5 * (up + (down[0] - down))
    return grid, stored - stored[0]


def _increasing(volts, charges):
    order = np.argsort(volts, kind="stable")
    volts, charges = volts[order], charges[order]
    keep = np.concatenate([[True], np.diff(volts) > 0])
    return volts[keep], charges[keep]


def _checked(voltages, charges, peak):
    try:
        voltages = np.asarray(voltages, dtype=float)
        charges = np.asarray(charges, dtype=float)
    except (TypeError, ValueError):
        raise SwitchError("the charge table needs matching voltage and charge columns "
                          "of numbers") from None
    if voltages.ndim != 1 or voltages.shape != charges.shape or voltages.size < 2:
        raise SwitchError("the charge table needs matching voltage and charge columns")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(charges))):
        raise SwitchError("the charge table holds values that are not finite numbers")
    if np.any(np.diff(voltages) <= 0):
        raise SwitchError("the charge table voltages must rise")
    if not peak > 0:
        raise SwitchError(f"the drain peak must be positive, got {peak}")
    if voltages[0] > 0:
        raise SwitchError(f"the charge table starts at {voltages[0]:.3f} V, above 0 V")
    if peak > voltages[-1] * (1 + 1e-9):
        raise SwitchError(f"the drain peak {peak:.3f} V is above the table, which ends at "
                          f"{voltages[-1]:.3f} V")
    return voltages, charges


def charge_average(voltages, charges, peak):
    """Drain charge moved between 0 V and the peak, over that swing."""
    voltages, charges = _checked(voltages, charges, peak)
    moved = np.interp(peak, voltages, charges) - np.interp(0.0, voltages, charges)
    return moved / peak


def charge_law(voltages, charges, peak):
    """Two-region drain charge law from the table, exact in charge at 0 V,
    at the knee and at the peak.

    The knee is where the incremental C falls through the geometric mean
    of its values at 0 V and at the peak. A table whose C changes less
    than STEP_LEAST times over the swing gives one region."""
    voltages, charges = _checked(voltages, charges, peak)
    if np.any(np.diff(charges) <= 0):
        raise SwitchError("the charge table must rise with voltage (a positive capacitance)")

    def charge(v):
        return float(np.interp(v, voltages, charges))

    slopes = np.diff(charges) / np.diff(voltages)
    middles = 0.5 * (voltages[1:] + voltages[:-1])
    inside = middles < peak
    first, last = slopes[0], slopes[inside][-1] if inside.any() else slopes[0]
    average = (charge(peak) - charge(0.0)) / peak
    if first < STEP_LEAST * last:
        return classe.ChargeLaw.constant(average)

    level = math.sqrt(first * last)
    below = np.flatnonzero(inside & (slopes < level))
    n = below[0]
    if n == 0:
        return classe.ChargeLaw.constant(average)
    fraction = (slopes[n - 1] - level) / (slopes[n - 1] - slopes[n])
    knee = middles[n - 1] + fraction * (middles[n] - middles[n - 1])
    if not 0 < knee < peak:
        return classe.ChargeLaw.constant(average)

    low = (charge(knee) - charge(0.0)) / knee
    high = (charge(peak) - charge(knee)) / (peak - knee)
    return classe.ChargeLaw((knee,), (low, high))


# ------------------------------------------------------------------
#  Width-scaled copy of the switch cell
# ------------------------------------------------------------------

def _parameter(text, name):
    match = re.search(rf"(?:^|\s){name}\s*=\s*(\S+)", text, re.IGNORECASE)
    return None if match is None else match.group(1)


def _replace(text, name, value):
    return re.sub(rf"((?:^|\s){name}\s*=\s*)\S+", lambda m: m.group(1) + value, text,
                  count=1, flags=re.IGNORECASE)


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def schematic_widths(text):
    """Total sg13_lv and sg13_hv widths of the pa_switch netlist."""
    widths = {"sg13_lv_nmos": 0.0, "sg13_hv_nmos": 0.0}
    for line in _joined(text):
        match = MOS_LINE.match(line.strip())
        if match:
            model = match.group(3).lower()
            width = parse_value(_parameter(match.group(4), "w"))
            copies = _parameter(match.group(4), "m")
            widths[model] += width * (parse_value(copies) if copies else 1)
    if not all(widths.values()):
        raise SwitchError("the pa_switch netlist needs both an sg13_lv_nmos and an sg13_hv_nmos")
    return widths["sg13_lv_nmos"], widths["sg13_hv_nmos"]


def scale_netlist(text, width_lv, ratio=None):
    """pa_switch with every device width, finger count and wire load scaled
    so that the sg13_lv width is width_lv and the sg13_hv width ratio times
    that (the drawn ratio where ratio is None). Every device line is scaled
    alone, so repeated instances keep their count. Diffusion areas and
    perimeters, where a line gives them, scale with its width. A wire load
    scales with the devices on its net (the mean where both kinds meet, as
    on the mid node), because the straps run the length of the arrays."""
    drawn_lv, drawn_hv = schematic_widths(text)
    width_hv = drawn_hv * width_lv / drawn_lv if ratio is None else ratio * width_lv
    if not width_hv > 0:
        raise SwitchError(f"the sg13_hv to sg13_lv width ratio must be positive, got {ratio}")
    factors = {"sg13_lv_nmos": width_lv / drawn_lv, "sg13_hv_nmos": width_hv / drawn_hv}

    lines = _joined(text)
    touching = {}
    for line in lines:
        mos = MOS_LINE.match(line.strip())
        if mos:
            for net in mos.group(2).split()[:3]:
                touching.setdefault(net.lower(), set()).add(mos.group(3).lower())

    scaled = []
    for line in lines:
        mos = MOS_LINE.match(line.strip())
        cap = CAP_LINE.match(line.strip())
        if mos:
            factor = factors[mos.group(3).lower()]
            rest = mos.group(4)
            rest = _replace(rest, "w", f"{parse_value(_parameter(rest, 'w')) * factor * 1e6:.6g}u")
            fingers = _parameter(rest, "ng")
            if fingers:
                rest = _replace(rest, "ng", str(max(1, round(float(fingers) * factor))))
            for name, unit, scale in DIFFUSIONS:
                value = _parameter(rest, name)
                if value:
                    rest = _replace(rest, name, f"{parse_value(value) * factor * scale:.6g}{unit}")
            line = f"{mos.group(1)}{mos.group(2)} {mos.group(3)} {rest}"
        elif cap:
            net = cap.group(2).split()[0].lower()
            kinds = touching.get(net, set()) or {"sg13_lv_nmos"}
            factor = sum(factors[kind] for kind in kinds) / len(kinds)
            rest = cap.group(3)
            value = _parameter(rest, "c")
            if value:
                rest = _replace(rest, "c", f"{parse_value(value) * factor * 1e15:.6g}f")
            line = f"{cap.group(1)}{cap.group(2)} cparasitic {rest}"
        scaled.append(line)
    return "\n".join(scaled) + "\n", width_hv


def merged_netlist(text):
    """The netlist with each set of device lines that differ only in their
    names and m written once, under its first name, with m the sum.

    The sizing and search decks draw no mismatch, where m copies equal
    repeated instances, and ngspice solves them about 50 times faster.
    Rs and the charge table of the 252-finger switch at 300 um agreed
    within 2 ppm, and the search's start point within 0.02 points of
    drain efficiency."""
    rows, sets = [], {}
    for line in _joined(text):
        mos = MOS_LINE.match(line.strip())
        if not mos:
            rows.append(line)
            continue
        rest = mos.group(4)
        copies = _parameter(rest, "m")
        count = parse_value(copies) if copies else 1.0
        shared = re.sub(r"(?:^|\s)m\s*=\s*\S+", "", rest, flags=re.IGNORECASE)
        key = (tuple(mos.group(2).lower().split()), mos.group(3).lower(),
               tuple(shared.lower().split()))
        if key in sets:
            sets[key][1] += count
            continue
        sets[key] = [len(rows), count]
        rows.append(mos)

    merged = list(rows)
    for index, count in sets.values():
        mos = rows[index]
        rest = mos.group(4)
        rest = _replace(rest, "m", f"{count:g}") if _parameter(rest, "m") else f"{rest} m={count:g}"
        merged[index] = f"{mos.group(1)}{mos.group(2)} {mos.group(3)} {rest}"
    return "\n".join(merged) + "\n"


# ------------------------------------------------------------------
#  Cascode divider at another tap
# ------------------------------------------------------------------

def divider_chain(text, top="vdd25", tap="cas", bottom="vss"):
    """rppd lines of pa_cascode_bias in order from top to bottom, and the
    number of units below the tap. The units must be equal and in one
    chain."""
    units = []
    for line in _joined(text):
        match = RPPD_LINE.match(line.strip())
        if match:
            units.append((match, line.strip()))
    if not units:
        raise SwitchError("pa_cascode_bias has no rppd divider")
    values = {match.group(5).lower() for match, _ in units}
    if len(values) != 1:
        raise SwitchError("the divider's rppd units must be equal, found "
                          + "; ".join(sorted(values)))

    chain, net, below = [], top.lower(), None
    left = list(units)
    while net != bottom.lower():
        step = [unit for unit in left
                if net in (unit[0].group(2).lower(), unit[0].group(3).lower())]
        if len(step) != 1:
            raise SwitchError(f"the divider does not run as one chain of rppd units from "
                              f"{top} to {bottom} (at net {net})")
        match, line = step[0]
        left.remove(step[0])
        chain.append(line)
        ends = (match.group(2).lower(), match.group(3).lower())
        net = ends[1] if ends[0] == net else ends[0]
        if net == tap.lower():
            below = len(units) - len(chain)
    if left or below is None:
        raise SwitchError(f"the divider chain from {top} to {bottom} must hold every rppd "
                          f"unit and the tap {tap}")
    return chain, below


def divider_netlist(text, below, units, top="vdd25", tap="cas", bottom="vss"):
    """pa_cascode_bias with its divider rebuilt as units equal rppd units,
    below of them under the tap, so the tap sits at below / units of the
    rail. Every other line is kept."""
    if not 0 < below < units:
        raise SwitchError(f"the tap needs units above and below it, got {below}/{units}")
    chain, _ = divider_chain(text, top, tap, bottom)
    match = RPPD_LINE.match(chain[0])
    body, parameters = match.group(4), match.group(5)

    nets = [top] + [f"div{n}" for n in range(1, units)] + [bottom]
    nets[units - below] = tap
    rows = [f"XR{n + 1} {nets[n]} {nets[n + 1]} {body} rppd {parameters}" for n in range(units)]

    lines, placed = [], False
    for line in _joined(text):
        if RPPD_LINE.match(line.strip()):
            if not placed:
                lines += rows
                placed = True
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
#  Rs and charge table at one width
# ------------------------------------------------------------------

DECK = """pa_switch Rs and drain charge at one width

* ------------------------------------------------------------------
*  switch.sp   on-state Rs and off-state drain charge
* ------------------------------------------------------------------

{libs}
.include pa_switch.spice
.include pa_cascode_bias.spice
.include hv_channel.spice

.param vdd={vdd} vdd25={vdd25} vtop={vtop} tramp={tramp} vedge={vedge}

vcas25  vdd25  0  {{vdd25}}

* on state, drain held low
vgon    gon    0  {{vdd}}
vdon    don    0  {rs_drain}
xswon   gon    cason   don   0  mon    pa_switch
xbion   vdd25  cason   0        pa_cascode_bias

* off state, slow drain ramp up and back down
vdoff   doff   0  pwl(0 0 {{tramp}} {{vtop}} {{2*tramp}} 0)
xswoff  0      casoff  doff  0  moff   pa_switch
xbioff  vdd25  casoff  0        pa_cascode_bias

* off state, fast drain edge for the mid node
vdedge  dedge  0  pwl(0 0 {edge_hold} 0 {edge_end} {{vedge}} {edge_stop} {{vedge}})
xswedge 0      casedge dedge 0  medge  pa_switch
xbiedge vdd25  casedge 0        pa_cascode_bias

* sg13_hv channel alone, source swept with a small drop across it
vsch    sch    0  0
vdch    dch    sch  {channel_vds}
xhvch   dch    casch  sch  0    hv_channel
xbich   vdd25  casch  0         pa_cascode_bias

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(doff) i(vdoff) i(vdon) v(cason) v(mon) i(vdch) v(dedge) v(medge)
op
let rs_ohm = {rs_drain} / (-i(vdon))
let cas_v = v(cason)
echo "rs_ohm = $&rs_ohm"
echo "cas_v = $&cas_v"
dc vdon {on_step} {on_top} {on_step}
let on_i = -i(vdon)
wrdata on.txt on_i v(mon)
dc vsch 0 {channel_top} {channel_step}
let channel_g = -i(vdch) / {channel_vds}
wrdata channel.txt channel_g
tran {step} {stop} 0 {step}
wrdata ramp.txt v(doff) i(vdoff)
meas tran top_v max v(doff)
echo "top_v = $&top_v"
tran {edge_step} {edge_stop} 0 {edge_step}
wrdata edge.txt v(dedge) v(medge)
meas tran edge_v max v(dedge)
echo "edge_v = $&edge_v"
.endc
.end
"""


def channel_netlist(text):
    """The sg13_hv devices of the pa_switch netlist alone, as the subcircuit
    hv_channel with ports drain, gate, source and bulk. Their sources must
    be on the mid port."""
    nets, lines = None, []
    for line in _joined(text):
        match = MOS_LINE.match(line.strip())
        if match and match.group(3).lower() == "sg13_hv_nmos":
            terminals = tuple(match.group(2).split())
            if len(terminals) != 4 or (nets is not None and terminals != nets):
                raise SwitchError("every sg13_hv_nmos of pa_switch must join the same four nets")
            nets = terminals
            lines.append(line.strip())
    if nets is None:
        raise SwitchError("the pa_switch netlist needs an sg13_hv_nmos")
    ports = _ports(text)
    if ports != SWITCH_PORTS:
        raise SwitchError(f".subckt pa_switch must have the ports {' '.join(SWITCH_PORTS)}, "
                          f"got {' '.join(ports)}")
    if nets[2].lower() != "mid":
        raise SwitchError(f"the sg13_hv sources of pa_switch are on {nets[2]}, not on its mid port")
    body = "\n".join(lines)
    return f".subckt hv_channel {' '.join(nets)}\n{body}\n.ends\n"


def _ports(text):
    for line in _joined(text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 \
                and words[1].lower() == "pa_switch":
            return tuple(word.lower() for word in words[2:] if "=" not in word)
    raise SwitchError("the netlist has no .subckt pa_switch")


def simulate(switch_netlist, bias_netlist, width_lv, vdd, folder,
             corner=TYPICAL, vdd25=2.5, frequency=2.44e9, ratio=None, divider=None):
    """Rs, the drain charge table, the on-state sweep, the sg13_hv channel
    table and the mid node on a fast drain edge of pa_switch scaled to
    width_lv, with an sg13_hv width of ratio times that (the drawn ratio
    where None). divider, a pair (units below the tap, units), rebuilds the
    cascode divider; None keeps the drawn one."""
    switch_text = Path(switch_netlist).read_text()
    bias_text = Path(bias_netlist).read_text()
    if not re.search(r"^\.subckt\s+pa_cascode_bias\b", bias_text, re.IGNORECASE | re.MULTILINE):
        raise SwitchError(f"{bias_netlist} has no .subckt pa_cascode_bias")
    if divider is not None:
        bias_text = divider_netlist(bias_text, *divider)
    scaled, width_hv = scale_netlist(switch_text, width_lv, ratio)
    channel = merged_netlist(channel_netlist(scaled))

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pa_switch.spice").write_text(merged_netlist(scaled))
    (folder / "pa_cascode_bias.spice").write_text(bias_text)
    (folder / "hv_channel.spice").write_text(channel)

    vtop = RAMP_TOP * vdd
    vedge = EDGE_TOP * vdd
    edge_end = EDGE_HOLD + EDGE_TOP / (EDGE_RATE * frequency)
    deck = DECK.format(libs=corner.lib_lines(), vdd=vdd, vdd25=vdd25, vtop=vtop,
                       tramp=RAMP_TIME, rs_drain=RS_DRAIN, step=RAMP_STEP,
                       stop=2 * RAMP_TIME, on_step=ON_STEP, on_top=ON_TOP,
                       channel_vds=CHANNEL_VDS, channel_top=vdd25 - 1.0,
                       channel_step=CHANNEL_STEP, vedge=vedge, edge_hold=EDGE_HOLD,
                       edge_end=edge_end, edge_stop=edge_end + EDGE_HOLD,
                       edge_step=EDGE_STEP)
    figures = ngspice.run(deck, folder, ["rs_ohm", "cas_v", "top_v", "edge_v"],
                          name="switch.sp")
    if not figures["rs_ohm"] > 0:
        raise SwitchError(f"{folder}: on-state Rs is not positive ({figures['rs_ohm']})")
    if abs(figures["top_v"] - vtop) > 1e-3 * vtop:
        raise SwitchError(f"{folder}: the drain ramp peaked at {figures['top_v']} V, not {vtop} V")
    if abs(figures["edge_v"] - vedge) > 1e-3 * vedge:
        raise SwitchError(f"{folder}: the fast drain edge peaked at {figures['edge_v']} V, "
                          f"not {vedge} V")

    data = np.loadtxt(folder / "ramp.txt")
    if data.ndim != 2 or data.shape[1] < 4:
        raise SwitchError(f"{folder / 'ramp.txt'}: expected time, v(doff), time, i(vdoff)")

    # i(vdoff) flows out of the drain into the source
    voltages, charges = charge_from_ramp(data[:, 0], data[:, 1], -data[:, 3])

    on = np.loadtxt(folder / "on.txt")
    channel_table = np.loadtxt(folder / "channel.txt")
    edge = np.loadtxt(folder / "edge.txt")
    if on.ndim != 2 or on.shape[1] < 4 or channel_table.ndim != 2 or channel_table.shape[1] < 2:
        raise SwitchError(f"{folder}: the on-state or channel sweep is missing its columns")
    if edge.ndim != 2 or edge.shape[1] < 4:
        raise SwitchError(f"{folder / 'edge.txt'}: expected time, v(dedge), time, mid node")
    edge_drain, edge_mid = rising_edge(edge[:, 0], edge[:, 1], edge[:, 3])
    return SwitchData(width_lv=width_lv, width_hv=width_hv, rs=figures["rs_ohm"],
                      voltages=tuple(voltages), charges=tuple(charges), corner=corner,
                      cascode=figures["cas_v"], on_drain=tuple(on[:, 0]),
                      on_current=tuple(on[:, 1]), on_mid=tuple(on[:, 3]),
                      channel_source=tuple(channel_table[:, 0]),
                      channel_conductance=tuple(channel_table[:, 1]),
                      edge_drain=tuple(edge_drain), edge_mid=tuple(edge_mid))


def rising_edge(times, drain, mid):
    """Drain and mid node over the rise of the fast edge, with the drain
    strictly rising, from its last sample at 0 V to its first at the top."""
    drain = np.asarray(drain, dtype=float)
    mid = np.asarray(mid, dtype=float)
    if drain.size < 8 or drain.shape != mid.shape:
        raise SwitchError("the fast edge needs matching drain and mid-node samples")
    top = drain.max()
    first = int(np.flatnonzero(drain >= top * (1 - 1e-6))[0])
    last = int(np.flatnonzero(drain[:first + 1] <= top * 1e-6)[-1]) if np.any(
        drain[:first + 1] <= top * 1e-6) else -1
    if last < 0 or first - last < 8:
        raise SwitchError("the fast edge must rise from 0 V to its top over several samples")
    rise, follow = drain[last:first + 1], mid[last:first + 1]
    keep = np.concatenate([[True], np.diff(rise) > 0])
    return rise[keep], follow[keep]
