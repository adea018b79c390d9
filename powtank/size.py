# ------------------------------------------------------------------
#  size.py   switch sweep and class-E design point
# ------------------------------------------------------------------

import argparse
import math
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from powtank import classe, model, network, ngspice, switch
from powtank.ngspice import parse_value

SHUNT_SHARE  = 0.10    # least share of the linear cap_cmim in the drain C
PEAK_START   = 3.45    # first drain peak guess, in VDD
PEAK_PASSES  = 12
PEAK_TOLERANCE = 1e-3  # V
RS_TOLERANCE = 2e-3
L1_LEAST     = 0.5e-9
JOBS_MOST    = 2       # ngspice runs at once
SPREAD_MOST  = 3.5     # output-power spread over the locked corners, dB
SPREAD_TRIES = 5       # points tried in order of drain efficiency

# stress rows of the specification
STRESS_VDD   = 1.32    # V, top of the drain rail
VDS_LV_MOST  = 1.5     # V, sg13_lv
VDS_HV_MOST  = 3.6     # V, sg13_hv

KINDS = {"exact": "exact", "best": "best periodic, (10a) and (10b) open"}

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "powtank.limits.toml"
CAP_AREA = 1.5e-3      # F/m2 of cap_cmim at typical, for the side of a square unit


@dataclass(frozen=True)
class DesignPoint:
    pout:    float
    q:       float | None
    state:   classe.SteadyState
    network: network.Network

    @property
    def kind(self):
        return self.state.kind

    @property
    def losses(self):
        tail = self.network.losses(self.state.v1)
        return {
            "switch": self.state.p_switch,
            "L1":     self.state.p_feed,
            "L2":     tail["l2"],
            "match":  tail["match"],
            "trap":   tail["trap"],
            "port":   tail["port"],
        }

    @property
    def efficiency(self):
        return self.losses["port"] / self.state.p_dc

    @property
    def drain_h2(self):
        return 20 * math.log10(self.state.h2)

    @property
    def port_h2(self):
        return self.network.port_h2(self.state.v1, self.state.v2)


def design_point(vdd, frequency, pout, c, rs, q=None, point="exact", start=None):
    """Class-E solution of the named kind and its output network for POUT
    at the 50 ohm port."""
    q = q or None
    load = network.PortLoad(frequency, q)
    state = classe.solve(vdd, frequency, pout, c, rs, q, load=load, point=point, start=start)
    tail = network.design(state.r_branch, state.x_branch, frequency, q)

    delivered = tail.losses(state.v1)["port"]
    if abs(delivered - pout) > 1e-6 * pout:
        raise classe.ClassEError(f"the network delivers {delivered * 1e3:.4g} mW, "
                                 f"not {pout * 1e3:.4g} mW")
    return DesignPoint(pout, q, state, tail)


def exact_or_best(vdd, frequency, pout, c, rs, q=None, start=None, point="exact"):
    """The exact point, or where (10a) and (10b) cannot hold at the power or
    their solution does not converge, the best periodic point, asked for by
    name. point="best" asks for the best point at once. Returns the point
    and the reason that the exact point was refused ('' where it was taken
    or not asked for).

    A charge law whose C is too large for any class-E waveform is refused,
    as the specification asks for a Cds beyond what any L1 allows. The
    cascode has no such waveform at most widths, because of the charge
    behind the sg13_hv channel, and takes the best point there too."""
    if point == "exact":
        try:
            return design_point(vdd, frequency, pout, c, rs, q), ""
        except (classe.NoExactPoint, classe.ConvergenceError) as error:
            # a charge law without a class-E waveform is refused as too large
            if getattr(error, "most", None) == 0 and not isinstance(c, classe.Cascode):
                raise
            return design_point(vdd, frequency, pout, c, rs, q, "best", start), str(error)
    return design_point(vdd, frequency, pout, c, rs, q, point, start), ""


# ------------------------------------------------------------------
#  Stress at the top of the drain rail
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Stress:
    """Drain peaks of the fixed design at one drain rail, steady and over
    the first periods of a packet, and the mid node at the highest."""
    vdd:     float
    steady:  float
    packet:  tuple
    mid:     float

    @property
    def first(self):
        return self.packet[0]

    @property
    def drain(self):
        return max(self.steady, *self.packet)

    @property
    def vds_lv(self):
        return self.mid

    @property
    def vds_hv(self):
        return self.drain - self.mid

    @property
    def met(self):
        return self.vds_lv <= VDS_LV_MOST and self.vds_hv <= VDS_HV_MOST


def stress(point, data, vdd):
    """The design's network and switch held fixed with the drain rail at
    vdd: the loaded periodic state, the packet start from rest, and the
    mid node read from the switch's fast drain edge at the highest peak."""
    circuit = replace(point.state.circuit, vdd=vdd)
    state = classe.loaded_state(circuit, point.state.impedance)
    packet = tuple(classe.packet_peaks(state))
    drain = max(state.peak, *packet)
    return Stress(vdd, state.peak, packet, data.mid_peak(drain))


# ------------------------------------------------------------------
#  One switch
# ------------------------------------------------------------------

@dataclass
class WidthResult:
    data:   switch.SwitchData
    cds:    float                      # charge average of the switch, 0 V to peak
    c:      float                      # charge average with the shunt
    peak:   float
    point:  DesignPoint | None = None
    reason: str = ""
    law:    classe.ChargeLaw | None = None   # the switch's own regions
    rs:     float = math.nan                 # Rs in the solution
    resistances: tuple | None = None         # sg13_lv and sg13_hv R for the next pass
    exact_reason: str = ""                   # why the exact point was refused
    level:  tuple | None = None              # divider units below the tap, units
    packet: tuple = ()                       # drain peaks of a packet at the design rail
    stress: Stress | None = None             # at STRESS_VDD
    stress_reason: str = ""
    note:   str = ""                         # a drain model other than the cascode's

    @property
    def shunt(self):
        return self.c - self.cds

    @property
    def solved(self):
        return self.point is not None

    @property
    def eligible(self):
        return (self.solved and self.point.state.circuit.l1 >= L1_LEAST
                and self.stress is not None and self.stress.met)

    def product(self, frequency):
        """w Rs C_total, with Rs of the solution and the charge-average C."""
        rs = self.rs if math.isfinite(self.rs) else self.data.rs
        return 2 * math.pi * frequency * rs * self.c


def size_width(data, vdd, frequency, pout, q=None, peak=None, share=SHUNT_SHARE,
               resistances=None, start=None, stress_vdd=STRESS_VDD):
    """Design point of one switch.

    The drain follows the two-region law of the switch's charge table,
    taken over the swing of its own peak, with the shunt (share of the
    charge-average total) added to both regions. Where the switch data
    hold the on-state sweep and the sg13_hv channel table, the charge
    below the knee sits behind the sg13_hv channel (classe.Cascode), and
    Rs is the loss-equivalent R of each device at the model's own on-state
    current. The peak and Rs are iterated together, Rs with half steps
    because a higher Rs asks for more current and so a higher Rs again.
    start, a SteadyState, seeds the search of a best periodic point.

    The exact point is asked for until a pass refuses it, and the best
    periodic point from then on. An exact point that holds only at a law
    taken over another peak than its own is therefore never taken, and the
    passes cannot swing between the two kinds."""
    peak = peak or PEAK_START * vdd
    cascode = data.has_cascode
    if cascode:
        lv, hv = resistances or data.split()
    result, asked, exact_reason, last, note = None, "exact", "", None, ""
    for _ in range(PEAK_PASSES):
        try:
            cds = data.cds(peak)
            law = data.law(peak)
        except switch.SwitchError as error:
            if result is None:
                raise
            result.reason = str(error)
            result.point = None
            return result
        c = cds / (1 - share)
        note = ""
        if cascode and law.knees:
            rs = lv + hv
            model = data.cascode_model(peak, c - cds, lv / rs)
        else:
            rs, model = data.rs, law.plus(c - cds)
            if cascode:
                note = (f"the charge table has no knee up to {peak:.3f} V, so the drain "
                        f"follows one linear C and not the cascode model")
        try:
            point, refused = exact_or_best(vdd, frequency, pout, model, rs, q, start, asked)
            if refused:
                asked, exact_reason = "best", refused
            if cascode and law.knees:
                new_lv, new_hv = data.on_resistances(classe.on_current(point.state))
        except (classe.ClassEError, network.NetworkError, switch.SwitchError) as error:
            reason = _reason(error, vdd, frequency, pout, model, c, rs, q)
            return WidthResult(data, cds, c, peak, reason=reason, law=law, rs=rs)
        result = WidthResult(data, cds, c, peak, point, law=law, rs=rs,
                             exact_reason=exact_reason, note=note)
        start = point.state

        settled = abs(point.state.peak - peak) < PEAK_TOLERANCE
        peak = point.state.peak
        if cascode and law.knees:
            settled = settled and max(abs(new_lv / lv - 1), abs(new_hv / hv - 1)) < RS_TOLERANCE
            steps = [_rs_step(lv, new_lv, last[0] if last else None),
                     _rs_step(hv, new_hv, last[1] if last else None)]
            last = ((lv, new_lv - lv), (hv, new_hv - hv))
            lv, hv = steps
            result.resistances = (lv, hv)
        if settled:
            return _stressed(result, stress_vdd)

    result.reason = f"drain peak or Rs still moving after {PEAK_PASSES} passes"
    result.point = None
    return result


# Next Rs of one device. A secant step on the change that the solution asks
# for, where the last pass gives a slope that the fixed point can follow, and
# a half step otherwise.
def _rs_step(value, asked, last):
    change = asked - value
    if last is not None and value != last[0]:
        slope = (change - last[1]) / (value - last[0])
        if -5.0 < slope < -0.2:
            return value - change / slope
    return value + 0.5 * change


# packet peaks at the design rail, and the stress rows where the fast edge is known
def _stressed(result, stress_vdd):
    result.packet = tuple(classe.packet_peaks(result.point.state))
    try:
        result.stress = stress(result.point, result.data, stress_vdd)
    except (classe.ClassEError, switch.SwitchError) as error:
        result.stress_reason = f"no stress figures at {stress_vdd:g} V: {error}"
    return result


# peak, on-state R and state of a solved switch, as the start of another width
def _start(result, width):
    scale = result.data.width_lv / width
    resistances = None
    if result.resistances:
        resistances = tuple(r * scale for r in result.resistances)
    return result.point.state.peak, resistances, result.point.state


def _reason(error, vdd, frequency, pout, total, c, rs, q):
    text = str(error)
    if "too large" not in text or isinstance(total, classe.Cascode):
        return text
    load = network.PortLoad(frequency, q or None)
    if isinstance(total, classe.ChargeLaw) and total.knees:
        limit = c * classe.largest_scale(vdd, frequency, pout, rs, total, q or None, load=load)
    else:
        limit = classe.largest_c(vdd, frequency, pout, rs, q or None, load=load)
    return (f"C = {c * 1e15:.0f} fF exceeds the largest drain capacitance that any L1 "
            f"solves, {limit * 1e15:.0f} fF ({text})")


def widths(low, high, steps):
    if steps < 1:
        raise ValueError(f"STEPS must be at least 1, got {steps}")
    if math.isclose(low, high, rel_tol=1e-9):
        return [low]
    if steps == 1:
        raise ValueError("STEPS = 1 needs WMIN = WMAX")
    return [float(w) for w in np.linspace(low, high, steps)]


def choose(results):
    """Highest drain efficiency among the switches that solve with L1 of at
    least 0.5 nH and meet both stress rows. With finite-Q inductors the
    feed, L2 and match losses grow faster with width than the switch loss
    falls, so the widest switch is seldom the best, and a narrower one also
    loads the driver less."""
    eligible = [r for r in results if r.eligible]
    if not eligible:
        return None
    return max(eligible, key=lambda r: r.point.efficiency)


# ------------------------------------------------------------------
#  Sweep of one ratio and cascode level over width
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Series:
    ratio:  float | None        # sg13_hv over sg13_lv width, None for the drawn ratio
    level:  tuple | None        # divider units below the tap and units, None as drawn
    widths: tuple = field(default=())

    @property
    def name(self):
        ratio = "drawn" if self.ratio is None else f"{self.ratio:g}"
        level = "drawn" if self.level is None else f"{self.level[0]}-{self.level[1]}"
        return f"r{ratio}_c{level}"


@dataclass(frozen=True)
class Settings:
    vdd:      float
    frequency: float
    pout:     float
    q:        float | None
    share:    float
    vdd25:    float
    corner:   ngspice.Corner
    switch_netlist: Path
    bias_netlist:   Path
    runs:     Path
    stress_vdd: float = STRESS_VDD


def sweep_series(series, settings):
    """Every width of one ratio and level, the widest first and each started
    from the nearest solved one. A width refused without such a start is
    tried again from its nearest solved neighbour once there is one,
    because a lower peak raises the charge-average Cds. Returns the
    results by rising width, or raises on a failed ngspice run."""
    results, started = {}, set()
    for width in sorted(series.widths, reverse=True):
        folder = settings.runs / series.name / f"w{width * 1e6:.1f}u"
        data = switch.simulate(settings.switch_netlist, settings.bias_netlist, width,
                               settings.vdd, folder, settings.corner, settings.vdd25,
                               frequency=settings.frequency, ratio=series.ratio,
                               divider=series.level)
        peak, resistances, start = _nearest_start(results, width)
        if start is not None:
            started.add(width)
        results[width] = size_width(data, settings.vdd, settings.frequency, settings.pout,
                                    settings.q, peak, settings.share, resistances, start,
                                    settings.stress_vdd)

    for width, result in results.items():
        if result.solved or width in started:
            continue
        peak, resistances, start = _nearest_start(results, width)
        if start is not None:
            retry = size_width(result.data, settings.vdd, settings.frequency, settings.pout,
                               settings.q, peak, settings.share, resistances, start,
                               settings.stress_vdd)
            if retry.solved:
                results[width] = retry

    ordered = [results[width] for width in sorted(results)]
    for result in ordered:
        result.level = series.level
    return ordered


def _nearest_start(results, width):
    solved = [r for r in results.values() if r.solved]
    if not solved:
        return None, None, None
    nearest = min(solved, key=lambda r: abs(r.data.width_lv - width))
    return _start(nearest, width)


def _timed(series, settings):
    began = time.monotonic()
    return sweep_series(series, settings), time.monotonic() - began


# ------------------------------------------------------------------
#  Model of the chosen point at the locked corners
# ------------------------------------------------------------------

@dataclass(frozen=True)
class LockedCorner:
    name:   str
    corner: ngspice.Corner
    vdd:    float
    vdd25:  float


def locked_corners(path=LIMITS):
    """The corners of the locked limits, with their drain and cascode rails."""
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: the locked corners could not be read: {error}") from None
    if not entries:
        raise ValueError(f"{path} lists no corner")
    corners = []
    for entry in entries:
        try:
            corner = ngspice.Corner(mos=f"mos_{entry['process']}",
                                    res=f"res_{entry.get('res', 'typ')}",
                                    cap=f"cap_{entry.get('cap', 'typ')}",
                                    temperature=float(entry["temp"]))
            corners.append(LockedCorner(entry["name"], corner, float(entry["vdd"]),
                                        float(entry["params"]["vdd25"])))
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: corner {entry.get('name', '?')} lacks or garbles "
                             f"{error}") from None
    return corners


def corner_network(result, factors):
    """The chosen point's network with each cap_cmim moved by its corner
    factor (shunt, C2 and Ct in that order)."""
    point = result.point
    shunt, c2, ct = factors
    tail = replace(point.network, c2=point.network.c2 * c2, ct=point.network.ct * ct)
    circuit = point.state.circuit
    return model.NetworkValues(circuit.l1, circuit.r1, result.shunt * shunt, tail)


def _square(capacitance):
    side = math.sqrt(capacitance / CAP_AREA)
    return side, side


def corner_stages(result, settings, corners):
    """The model of the chosen point at each corner: the switch simulated
    at the corner's process, rails and temperature, and each cap_cmim of
    the network (a square unit) scaled by its value at the corner over
    its value at typical. Returns (name, prediction or error text) pairs."""
    parts = (result.shunt, result.point.network.c2, result.point.network.ct)
    units = [_square(c) for c in parts if c > 0]
    typical = model.cap_cmim_values(units, ngspice.TYPICAL.lib_lines(),
                                    settings.runs / "corners" / "typical")

    def factors(moved):
        return [moved[_square(c)] / typical[_square(c)] if c > 0 else 1.0 for c in parts]

    found = []
    for locked in corners:
        folder = settings.runs / "corners" / locked.name
        try:
            data = switch.simulate(settings.switch_netlist, settings.bias_netlist,
                                   result.data.width_lv, locked.vdd, folder, locked.corner,
                                   locked.vdd25, frequency=settings.frequency,
                                   ratio=result.data.ratio, divider=result.level)
            moved = model.cap_cmim_values(units, locked.corner.lib_lines(), folder)
            values = corner_network(result, factors(moved))
            found.append((locked, model.corner_stage(data, values, locked.vdd,
                                                     settings.frequency)))
        except (classe.ClassEError, switch.SwitchError, model.ModelError) as error:
            found.append((locked, str(error)))
    return found


def corner_table(found):
    lines = [f"{'corner':<8} {'VDD':>5} {'vdd25':>5} {'temp':>5} {'Rs':>6} {'v on':>5} "
             f"{'peak':>5} {'eff':>5} {'Pout':>6}",
             f"{'':<8} {'V':>5} {'V':>5} {'C':>5} {'ohm':>6} {'V':>5} {'V':>5} {'%':>5} "
             f"{'dBm':>6}"]
    for locked, outcome in found:
        head = (f"{locked.name:<8} {locked.vdd:5.2f} {locked.vdd25:5.2f} "
                f"{locked.corner.temperature:5.0f}")
        if isinstance(outcome, str):
            lines.append(f"{head}  failed: {outcome}")
            continue
        state = outcome.state
        lines.append(f"{head} {state.circuit.rs:6.3f} {state.v_turn_on:5.2f} "
                     f"{state.peak:5.2f} {outcome.efficiency * 100:5.1f} {outcome.pout_dbm:6.2f}")
        if outcome.note:
            lines.append(f"{'':<8}  note: {outcome.note}")
    powers = [outcome.pout_dbm for _, outcome in found if not isinstance(outcome, str)]
    if len(powers) == len(found):
        lines.append(f"output-power spread on the model: {max(powers) - min(powers):.2f} dB "
                     f"(greatest less least)")
    else:
        lines.append("output-power spread on the model: not known, a corner failed")
    return "\n".join(lines)


# ------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------

def _status(result, chosen):
    if not result.solved:
        return "refused"
    if result.point.state.circuit.l1 < L1_LEAST:
        return f"L1 < {L1_LEAST * 1e9:.1f} nH"
    if result.stress is None:
        return "no stress figures"
    if not result.stress.met:
        over = []
        if result.stress.vds_lv > VDS_LV_MOST:
            over.append("lv")
        if result.stress.vds_hv > VDS_HV_MOST:
            over.append("hv")
        return "stress " + " ".join(over)
    return "chosen" if result is chosen else "ok"


def _regions(law):
    """C below and above the first knee, and the knee, as text columns."""
    if law is None or not law.knees:
        value = "-" if law is None else f"{law.capacitances[0] * 1e15:.0f}"
        return value, value, "-"
    return (f"{law.capacitances[0] * 1e15:.0f}", f"{law.capacitances[1] * 1e15:.0f}",
            f"{law.knees[0]:.3f}")


def _level(result):
    if result.level is None:
        return f"{result.data.cascode:.3f}" if math.isfinite(result.data.cascode) else "-"
    return f"{result.level[0]}/{result.level[1]}"


def table(results, chosen, q, frequency, stress_vdd=STRESS_VDD):
    port = "port" if q else "branch"
    top = f"@{stress_vdd:g}V"
    lines = [
        f"{'W lv':>6} {'W hv':>7} {'ratio':>5} {'cas':>5} {'Rs':>6} {'Cds':>6} {'C low':>6} "
        f"{'C high':>6} {'knee':>5} {'C tot':>6} {'wRsC':>5} {'L1':>6} {'R_L':>6} {'kind':>5} "
        f"{'v on':>5} {'slope':>6} {'eff':>5} {'peak':>5} {'first':>5} {'lv' + top:>8} "
        f"{'hv' + top:>8}  status",
        f"{'um':>6} {'um':>7} {'':>5} {'':>5} {'ohm':>6} {'fF':>6} {'fF':>6} "
        f"{'fF':>6} {'V':>5} {'fF':>6} {'':>5} {'nH':>6} {'ohm':>6} {'':>5} "
        f"{'V':>5} {'V/ns':>6} {'%' + port[0]:>5} {'V':>5} {'V':>5} {'V':>8} {'V':>8}",
    ]
    for r in results:
        low, high, knee = _regions(r.law)
        rs = r.rs if math.isfinite(r.rs) else r.data.rs
        head = (f"{r.data.width_lv * 1e6:6.1f} {r.data.width_hv * 1e6:7.1f} "
                f"{r.data.ratio:5.2f} {_level(r):>5} {rs:6.3f} {r.cds * 1e15:6.0f} "
                f"{low:>6} {high:>6} {knee:>5} {r.c * 1e15:6.0f} {r.product(frequency):5.3f}")
        if not r.solved:
            lines.append(f"{head} {'-':>6} {'-':>6} {'-':>5} {'-':>5} {'-':>6} "
                         f"{'-':>5} {'-':>5} {'-':>5} {'-':>8} {'-':>8}  refused")
            continue
        state = r.point.state
        first = f"{r.packet[0]:5.2f}" if r.packet else "-"
        if r.stress is not None:
            lv, hv = f"{r.stress.vds_lv:8.3f}", f"{r.stress.vds_hv:8.3f}"
        else:
            lv = hv = f"{'-':>8}"
        lines.append(
            f"{head} {state.circuit.l1 * 1e9:6.3f} "
            f"{r.point.network.r_load:6.2f} {r.point.kind:>5} {state.v_turn_on:5.2f} "
            f"{state.slope_turn_on * 1e-9:6.2f} {r.point.efficiency * 100:5.1f} "
            f"{state.peak:5.2f} {first:>5} {lv} {hv}  {_status(r, chosen)}")
    return "\n".join(lines)


def _row(name, value, unit=""):
    return f"  {name:<26} {value:>12} {unit}".rstrip()


def report(result, vdd):
    point = result.point
    state = point.state
    circuit = state.circuit
    tail = point.network
    losses = point.losses
    data = result.data
    f0 = tail.frequency

    lines = [
        f"Design point at W lv = {data.width_lv * 1e6:.1f} um, W hv = {data.width_hv * 1e6:.1f} um",
        _row("sg13_hv / sg13_lv width", f"{data.ratio:.3f}"),
        _row("cascode gate", f"{data.cascode:.3f}",
             "V" + (f"  (divider {result.level[0]}/{result.level[1]} of vdd25)"
                    if result.level else "")),
        _row("kind of point", KINDS.get(point.kind, point.kind)),
        _row("Rs at 20 mV", f"{data.rs:.3f}", "ohm"),
    ]
    if isinstance(circuit.c, classe.Cascode):
        share = circuit.c.lv_share
        lines += [
            _row("Rs at the drain current", f"{circuit.rs:.3f}",
                 f"ohm  (sg13_lv {circuit.rs * share:.3f}, sg13_hv {circuit.rs * (1 - share):.3f})"),
        ]
    lines += [
        _row("Cds (charge average)", f"{result.cds * 1e15:.0f}",
             f"fF over 0 to {result.peak:.3f} V"),
    ]
    low, high, knee = _regions(result.law)
    if result.law is not None and result.law.knees:
        lines += [
            _row("Cds below the knee", low, "fF"),
            _row("Cds above the knee", high, f"fF to {result.peak:.3f} V"),
            _row("knee", knee, "V"),
        ]
    if isinstance(circuit.c, classe.Cascode):
        bands = ", ".join(f"{1 / g:.1f}" for g in circuit.c.channel)
        lines += [
            _row("sg13_hv channel off", bands, "ohm, bands up to the knee"),
        ]
    lines += [
        _row("C total", f"{result.c * 1e15:.0f}", "fF (charge average, with Csh)"),
        _row("w Rs C total", f"{result.product(f0):.3f}"),
        _row("L1", f"{circuit.l1 * 1e9:.3f}", "nH"),
        _row("R_L", f"{tail.r_load:.2f}", "ohm"),
        _row("branch R + jX", f"{state.r_branch:.2f} {state.x_branch:+.2f}j", "ohm"),
        _row("Io", f"{state.io * 1e3:.2f}", "mA"),
        _row("phi", f"{math.degrees(state.phi):.1f}", "deg"),
        _row("DC current", f"{state.idc * 1e3:.2f}", "mA"),
        _row("DC power", f"{state.p_dc * 1e3:.2f}", "mW"),
        _row("port power", f"{losses['port'] * 1e3:.2f}", "mW"),
        _row("drain efficiency", f"{point.efficiency * 100:.1f}",
             "% (power at the 50 ohm port)" if point.q else "%"),
        _row("drain at turn-on", f"{state.v_turn_on:.3f}", "V"),
        _row("drain slope at turn-on", f"{state.slope_turn_on * 1e-9:.3f}", "V/ns"),
        _row("drain peak, steady", f"{state.peak:.3f}", f"V ({state.peak / vdd:.2f} VDD)"),
    ]
    if result.packet:
        lines += [
            _row("drain peak, first pulse", f"{result.packet[0]:.3f}",
                 f"V ({result.packet[0] / state.peak:.3f} of steady)"),
            _row("drain peak, packet", f"{max(result.packet):.3f}",
                 f"V (highest of the first {len(result.packet)} pulses)"),
        ]
    if result.stress is not None:
        s = result.stress
        lines += [
            _row(f"at {s.vdd:g} V: drain peak", f"{s.steady:.3f}",
                 f"V steady, {s.first:.3f} V first pulse, {s.drain:.3f} V highest"),
            _row(f"at {s.vdd:g} V: mid node", f"{s.mid:.3f}", "V at the highest drain peak"),
            _row(f"at {s.vdd:g} V: sg13_lv VDS", f"{s.vds_lv:.3f}", f"V (at most {VDS_LV_MOST:g})"),
            _row(f"at {s.vdd:g} V: sg13_hv VDS", f"{s.vds_hv:.3f}", f"V (at most {VDS_HV_MOST:g})"),
        ]
    lines += [
        _row("drain H2", f"{point.drain_h2:.1f}", "dBc"),
        _row("port H2", f"{point.port_h2:.1f}", "dBc"),
    ]
    if result.exact_reason:
        lines += ["", "No exact point: " + result.exact_reason]
    if result.note:
        lines += ["", "Drain model: " + result.note]
    lines += ["", "Loss split"]
    for name, value in losses.items():
        lines.append(_row(name, f"{value * 1e3:.2f}", f"mW  {value / state.p_dc * 100:5.1f} %"))
    lines.append(_row("sum", f"{sum(losses.values()) * 1e3:.2f}",
                      f"mW  against {state.p_dc * 1e3:.2f} mW DC"))

    lines += [
        "",
        "Network (trap at " + ("rf_out" if tail.trap_at_port else "n2") + ")",
        _row("L1", f"{circuit.l1 * 1e9:.3f}", f"nH  series {circuit.r1:.3f} ohm"),
        _row("Csh (cap_cmim)", f"{(result.c - result.cds) * 1e15:.0f}", "fF"),
        _row("L2", f"{tail.l2 * 1e9:.3f}", f"nH  series {tail.r_l2:.3f} ohm"),
        _row("C2", f"{tail.c2 * 1e15:.0f}", "fF"),
        _row("Lm", f"{tail.lm * 1e9:.3f}", _arm(tail)),
        _row("Lt", f"{tail.lt * 1e9:.3f}", f"nH  series {tail.r_lt:.3f} ohm"),
        _row("Ct", f"{tail.ct * 1e15:.0f}", f"fF  (trap at {2 * f0 / 1e9:.2f} GHz)"),
    ]
    return "\n".join(lines)


def _arm(tail):
    if tail.trap_at_port and not tail.lm:
        return "nH  the match's series arm is in C2"
    if network.arm_kept(tail):
        return (f"nH  series {tail.r_lm:.3f} ohm, the match's series arm in its own inductor, "
                f"because C2 cannot carry it")
    return f"nH  series {tail.r_lm:.3f} ohm"


def notes(settings):
    share = settings.share
    return "\n".join([
        "Rs is taken at the solution's own on-state current. Cds is the charge average from 0 V "
        "to the drain peak",
        f"({PEAK_START:g} VDD where refused), C low, C high and the knee the switch's own "
        f"two-region law, and C tot is",
        f"Cds / {1 - share:g}, the rest being Csh on both regions. The solver holds the charge "
        f"below the knee behind the",
        "sg13_hv channel. kind 'exact' meets (10a) and (10b); 'best' is the best periodic point, "
        "with (10a) and (10b) open,",
        "taken where no exact point reaches the power. v on and slope are the drain voltage and "
        "slope left at turn-on.",
        "peak is the steady drain peak and first the first pulse of a packet (L1 from rest, the "
        "branch at its steady",
        f"current). The stress columns hold the same network at {settings.stress_vdd:g} V: "
        f"lv is the mid node, read from a fast",
        "drain edge of the off-state switch in ngspice at the highest steady or packet peak, and "
        "hv that peak less the",
        "mid node. The switch data are at the corner above, so the fast corners of the stress "
        "rows are not covered here.",
    ])


# ------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------

def _positive(text):
    try:
        value = parse_value(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"must be positive, got {text!r}")
    return value


def _not_negative(text):
    try:
        value = parse_value(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if value < 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"must not be negative, got {text!r}")
    return value


def _share(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not 0 <= value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 0 and below 1, got {text!r}")
    return value


def _count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, got {text!r}")
    return value


def _jobs(text):
    value = _count(text)
    if value > JOBS_MOST:
        raise argparse.ArgumentTypeError(f"at most {JOBS_MOST} ngspice runs at once, "
                                         f"got {text!r}")
    return value


def _tap(text):
    """Divider tap as units below it over units, for example 5/6."""
    try:
        below, units = (int(part) for part in text.split("/"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"a tap is written BELOW/UNITS, for example 5/6, "
                                         f"got {text!r}") from None
    if not 0 < below < units:
        raise argparse.ArgumentTypeError(f"the tap needs units above and below it, got {text!r}")
    return below, units


def parser():
    parse = argparse.ArgumentParser(
        prog="python3 -m powtank.size",
        description="Sweep the switch width, width ratio and cascode level, and size the "
                    "class-E stage and its network.")
    parse.add_argument("--vdd", type=_positive, required=True, help="drain rail, V")
    parse.add_argument("--f", type=_positive, required=True, help="carrier, Hz")
    parse.add_argument("--pout", type=_positive, required=True,
                       help="output power, W (at the 50 ohm port when --q is set)")
    parse.add_argument("--q", type=_not_negative, default=0.0,
                       help="inductor Q, 0 or omitted for lossless inductors")
    parse.add_argument("--wmin", type=_positive, required=True, help="least sg13_lv width, m")
    parse.add_argument("--wmax", type=_positive, required=True, help="largest sg13_lv width, m")
    parse.add_argument("--steps", type=_count, default=8, help="widths in the sweep")
    parse.add_argument("--ratios", type=_positive, nargs="+",
                       help="sg13_hv to sg13_lv width ratios (the drawn ratio if omitted)")
    parse.add_argument("--cascode", type=_tap, nargs="+",
                       help="cascode divider taps as BELOW/UNITS of vdd25 (the drawn divider "
                            "if omitted)")
    parse.add_argument("--shunt-share", type=_share, default=SHUNT_SHARE,
                       help="share of the linear cap_cmim shunt in the charge-average drain C")
    parse.add_argument("--vdd25", type=_positive, default=2.5, help="cascode divider rail, V")
    parse.add_argument("--stress-vdd", type=_positive, default=STRESS_VDD,
                       help="drain rail at which the stress rows are judged, V")
    parse.add_argument("--temp", type=float, default=27.0, help="temperature, C")
    parse.add_argument("--jobs", type=_jobs, default=JOBS_MOST,
                       help=f"switches simulated and solved at once, at most {JOBS_MOST}")
    parse.add_argument("--switch-netlist", type=Path,
                       default=ROOT / "build" / "netlist" / "pa_switch.spice")
    parse.add_argument("--bias-netlist", type=Path,
                       default=ROOT / "build" / "netlist" / "pa_cascode_bias.spice")
    parse.add_argument("--runs", type=Path, default=ROOT / "build" / "size",
                       help="folder of the ngspice runs")
    return parse


def main(argv=None):
    parse = parser()
    args = parse.parse_args(argv)
    if args.wmin > args.wmax:
        parse.error(f"WMIN ({args.wmin:g}) is larger than WMAX ({args.wmax:g})")
    for path in (args.switch_netlist, args.bias_netlist):
        if not path.is_file():
            parse.error(f"netlist {path} not found, run make netlists first")
    try:
        sweep = tuple(widths(args.wmin, args.wmax, args.steps))
    except ValueError as error:
        parse.error(str(error))
    q = args.q or None
    corner = ngspice.Corner(temperature=args.temp)
    settings = Settings(args.vdd, args.f, args.pout, q, args.shunt_share, args.vdd25, corner,
                        args.switch_netlist, args.bias_netlist, args.runs, args.stress_vdd)
    series = [Series(ratio, level, sweep)
              for ratio in (args.ratios or [None]) for level in (args.cascode or [None])]

    print(f"powtank sizing: VDD {args.vdd:g} V, f {args.f / 1e9:g} GHz, "
          f"POUT {args.pout * 1e3:g} mW " + (f"at the 50 ohm port, Q {q:g}" if q else
                                             "into the branch, lossless inductors"))
    print(f"switch data: ngspice {corner.mos} {corner.temperature:g} C, vdd25 {args.vdd25:g} V, "
          f"schematic {args.switch_netlist.name} with {args.bias_netlist.name}, runs in "
          f"{args.runs}")
    print(f"sweep: {len(sweep)} widths x {len(args.ratios or [None])} ratios x "
          f"{len(args.cascode or [None])} cascode levels, {args.jobs} at once")
    print()

    results = []
    try:
        if args.jobs == 1:
            outcomes = (_timed(one, settings) for one in series)
            for one, (found, seconds) in zip(series, outcomes):
                results += _progress(one, found, seconds)
        else:
            with ProcessPoolExecutor(max_workers=args.jobs) as pool:
                outcomes = pool.map(_timed, series, [settings] * len(series))
                for one, (found, seconds) in zip(series, outcomes):
                    results += _progress(one, found, seconds)
    except (ngspice.NgspiceError, switch.SwitchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print()

    for result in results:
        where = (f"width {result.data.width_lv * 1e6:.1f} um",
                 f"(ratio {result.data.ratio:.2f}, cascode {_level(result)})")
        if not result.solved:
            print(f"{where[0]} refused {where[1]}: {result.reason}", file=sys.stderr)
        elif result.stress_reason:
            print(f"{where[0]} {where[1]}: {result.stress_reason}", file=sys.stderr)
        if result.solved and result.note:
            print(f"{where[0]} {where[1]}: {result.note}", file=sys.stderr)

    chosen = choose(results)
    print(table(results, chosen, q, args.f, args.stress_vdd))
    print(notes(settings))
    print()

    if chosen is None:
        solved = [r for r in results if r.solved]
        if not solved:
            print("error: every width was refused", file=sys.stderr)
        elif not any(r.point.state.circuit.l1 >= L1_LEAST for r in solved):
            print(f"error: no width solves with L1 of at least {L1_LEAST * 1e9:.1f} nH",
                  file=sys.stderr)
        else:
            print(f"error: no point meets both stress rows at {args.stress_vdd:g} V "
                  f"(sg13_lv at most {VDS_LV_MOST:g} V, sg13_hv at most {VDS_HV_MOST:g} V)",
                  file=sys.stderr)
        return 1

    print(f"Chosen: the highest drain efficiency with L1 of at least {L1_LEAST * 1e9:.1f} nH "
          f"that meets both stress rows.")
    if chosen.point.kind != "exact":
        print("No exact class-E point reaches the power at that switch, so the best "
              "periodic point was taken, with (10a) and (10b) open.")
    print()
    print(report(chosen, args.vdd))
    print()

    # model of the chosen point at the locked corners
    try:
        corners = locked_corners()
    except ValueError as error:
        print(f"error: the locked corners could not be read: {error}", file=sys.stderr)
        return 1
    ranked = sorted((r for r in results if r.eligible), key=lambda r: -r.point.efficiency)
    for rank, candidate in enumerate(ranked[:SPREAD_TRIES]):
        try:
            found = corner_stages(candidate, settings, corners)
        except (ngspice.NgspiceError, switch.SwitchError) as error:
            print(f"error: the model at the locked corners did not run: {error}",
                  file=sys.stderr)
            return 1
        if candidate is not chosen:
            print(f"Next point by drain efficiency: {candidate.data.width_lv * 1e6:.0f} um "
                  f"under {candidate.data.width_hv * 1e6:.0f} um")
            print(report(candidate, args.vdd))
            print()
        print("Model of the design point at the locked corners (port power, switch from ngspice "
              "runs of the schematic switch at each corner, network caps at the corner)")
        print(corner_table(found))
        if any(isinstance(outcome, str) for _, outcome in found):
            print("error: the model failed at a corner", file=sys.stderr)
            return 1
        powers = [outcome.pout_dbm for _, outcome in found]
        spread = max(powers) - min(powers)
        if spread <= SPREAD_MOST:
            print(f"Design point: {candidate.data.width_lv * 1e6:.0f} um under "
                  f"{candidate.data.width_hv * 1e6:.0f} um, spread {spread:.2f} dB, within "
                  f"{SPREAD_MOST:g} dB" + ("" if rank == 0 else
                                            f", the point ranked {rank + 1} by efficiency"))
            return 0
        print(f"spread {spread:.2f} dB is over {SPREAD_MOST:g} dB, so the next point is tried")
        print()
    print(f"error: none of the {min(len(ranked), SPREAD_TRIES)} most efficient points keeps the "
          f"output-power spread within {SPREAD_MOST:g} dB", file=sys.stderr)
    return 1


def _progress(series, found, seconds):
    solved = [r for r in found if r.solved]
    best = max((r.point.efficiency for r in solved), default=math.nan)
    ratio = "drawn" if series.ratio is None else f"{series.ratio:g}"
    level = "drawn" if series.level is None else f"{series.level[0]}/{series.level[1]}"
    print(f"ratio {ratio:>5}, cascode {level:>5}: {len(solved)} of {len(found)} widths solved, "
          f"best {best * 100:.1f} %, {seconds:.0f} s", flush=True)
    return found


if __name__ == "__main__":
    sys.exit(main())
