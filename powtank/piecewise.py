# ------------------------------------------------------------------
#  piecewise.py   drain model periods traced region by region
# ------------------------------------------------------------------
#
# A drain model (ChargeLaw or Cascode) gives a linear system for each
# region, and the regions are bands of its guard, the lowest of the
# state voltages it names. The system is linear inside each region, and
# the band edges are found as roots of the closed-form solution there.

import bisect
import functools
import itertools
import math
from collections import namedtuple

import numpy as np
from scipy import optimize
from scipy.linalg import expm

from powtank.circuit import (COSINE, I_FEED, OFF_SAMPLES, SINE, V_DRAIN, Circuit, ClassEError,
                             drain_peak, fourier_integral, guard_level, half_period_system,
                             half_periods, linear_loaded_state, linear_periodic_state,
                             off_samples, output_drive, periodic_map, square_integral,
                             start_region, state_from_harmonics)

CROSSINGS_MOST  = 40      # edge crossings per half period
PEAK_GUESS      = 3.5     # drain peak in VDD, for the constant-C first guess
GUESS_SHIFT     = 0.02    # C step between first guesses, in the log
MODES_CONDITION = 1e6     # eigenvector condition above which expm is used
PACKET_PERIODS  = 8

Segment = namedtuple("Segment", "start length on table state")


class _Region:
    """System of one region, its dissipation form, the powers of the
    sample step and, where well conditioned, its eigenmodes."""

    def __init__(self, a, form, step):
        self.a = a
        self.form = form
        values, vectors = np.linalg.eig(a)
        self.modes = None
        if np.linalg.cond(vectors) < MODES_CONDITION:
            self.modes = (values, vectors, np.linalg.inv(vectors))

        if self.modes is None:
            single = expm(a * step)
            powers = [np.eye(len(a))]
            for _ in range(OFF_SAMPLES):
                powers.append(single @ powers[-1])
            self.powers = np.array(powers)
        else:
            growth = np.exp(np.outer(np.arange(OFF_SAMPLES + 1) * step, values))
            self.powers = np.einsum("ij,nj,jk->nik", vectors, growth, self.modes[2]).real

    def advance(self, time, z):
        if self.modes is None:
            return expm(self.a * time) @ z
        values, vectors, inverse = self.modes
        return (vectors @ (np.exp(values * time) * (inverse @ z))).real

    def level(self, z, rows):
        """The lowest of the state rows from state z, as a function of time."""
        rows = list(rows)
        if self.modes is None:
            return lambda time: (expm(self.a * time) @ z)[rows].min()
        values, vectors, inverse = self.modes
        weights = vectors[rows] * (inverse @ z)
        return lambda time: (weights @ np.exp(values * time)).real.min()

    def levels(self, count, z, rows):
        return (self.powers[1:count + 1][:, list(rows)] @ z).min(axis=1)


# Every region, off and on, keyed (on, region). A region is a tuple with
# the band of each guard of the model.
@functools.lru_cache(maxsize=256)
def _region_tables(circuit):
    model = circuit.c
    step = circuit.period / 2 / OFF_SAMPLES
    tables = {}
    for on in (False, True):
        bands = [range(len(edges) + 1) for _, edges in model.guards(on)]
        for region in itertools.product(*bands):
            tables[on, region] = _Region(model.system(circuit, on, region),
                                         model.dissipation(circuit, on, region), step)
    return tables


# ------------------------------------------------------------------
#  Half periods, one segment per region
# ------------------------------------------------------------------

def _edge_crossing(table, z, rows, edge, inside, low, high, period):
    level = table.level(z, rows)

    def offset(s):
        return level(s) - edge

    # A segment that starts on the edge it just crossed is searched from
    # its first point inside, or brentq would return the start itself.
    if inside * offset(low) <= 0:
        for m in range(1, 48):
            probe = low + (high - low) * 0.5 ** m
            if inside * offset(probe) > 0:
                low = probe
                break
        else:
            return low
    return optimize.brentq(offset, low, high, xtol=1e-12 * period, maxiter=200)


def trace_half(circuit, z, start, on):
    """Segments of one half period from state z at time start, and the
    state at its end. Each edge crossing starts a new segment."""
    model = circuit.c
    guards = model.guards(on)
    tables = _region_tables(circuit)
    half = circuit.period / 2
    step = half / OFF_SAMPLES
    region = start_region(circuit, z, on)
    sliding = None
    segments, elapsed = [], 0.0

    for _ in range(CROSSINGS_MOST + 1):
        table = sliding[0] if sliding else tables[on, region]
        left = half - elapsed
        count = min(int(left / step * (1 + 1e-12)), OFF_SAMPLES)
        end = table.advance(left, z)
        times = np.append(step * np.arange(1, count + 1), left)

        # earliest crossing over all guards, or the end of a slide
        found = None
        if sliding:
            for weights, target in sliding[1]:
                tau = _slide_exit(table, z, weights, times, count, end, circuit.period)
                if tau is not None and (found is None or tau < found[0]):
                    found = (tau, target)
        else:
            for index, (rows, edges) in enumerate(guards):
                band = region[index]
                low = edges[band - 1] if band > 0 else -math.inf
                high = edges[band] if band < len(edges) else math.inf
                levels = np.append(table.levels(count, z, rows), guard_level(end, rows))
                outside = np.flatnonzero((levels > high) | (levels < low))
                if outside.size == 0:
                    continue
                n = outside[0]
                edge = high if levels[n] > high else low
                inside = 1.0 if edge == low else -1.0
                earlier = times[n - 1] if n > 0 else 0.0
                tau = _edge_crossing(table, z, rows, edge, inside, earlier, times[n],
                                     circuit.period)
                if found is None or tau < found[0]:
                    moved = list(region)
                    moved[index] += 1 if edge == high else -1
                    found = (tau, tuple(moved), index, rows, edge)

        if found is None:
            segments.append(Segment(start + elapsed, left, on, table, z))
            return segments, end

        tau = found[0]
        crossing = table.advance(tau, z)
        segments.append(Segment(start + elapsed, tau, on, table, z))
        elapsed += tau
        if sliding:
            region, sliding = found[1], None
        else:
            _, moved, index, rows, edge = found
            lowest = min(rows, key=lambda row: crossing[row])
            crossing[lowest] = edge
            sliding = model.sliding(circuit, on, region, moved, index, lowest, crossing)
            if sliding:
                sliding = _sliding_region(circuit, on, region, moved, sliding)
            else:
                region = moved
        z = crossing

    raise ClassEError(f"more than {CROSSINGS_MOST} band crossings in one half period "
                      f"(L1 = {circuit.l1 * 1e9:.4g} nH, C {circuit.c})")


# sliding regions, built once for each circuit and edge
@functools.lru_cache(maxsize=1024)
def sliding_regions(circuit):
    return {}


def _sliding_region(circuit, on, region, moved, sliding):
    known = sliding_regions(circuit)
    key = (on, region, moved)
    if key not in known:
        a, form, exits = sliding
        known[key] = (_Region(a, form, circuit.period / 2 / OFF_SAMPLES), exits)
    return known[key]


# first time that weights . z falls to zero, from positive
def _slide_exit(table, z, weights, times, count, end, period):
    values = np.append(table.powers[1:count + 1] @ z @ weights, end @ weights)
    below = np.flatnonzero(values <= 0)
    if below.size == 0:
        return None
    n = below[0]
    earlier = times[n - 1] if n > 0 else 0.0

    def value(s):
        return table.advance(s, z) @ weights

    if value(earlier) <= 0:
        return earlier
    return optimize.brentq(value, earlier, times[n], xtol=1e-12 * period, maxiter=200)


def trace_period(circuit, start):
    off, turn_on = trace_half(circuit, start, 0.0, on=False)
    on, end = trace_half(circuit, turn_on, circuit.period / 2, on=True)
    return off, turn_on, on, end


# ------------------------------------------------------------------
#  Steady state of a drain model
# ------------------------------------------------------------------

def model_harmonic(circuit, segments, k):
    total = np.zeros(circuit.c.size, dtype=complex)
    for segment in segments:
        integral = (fourier_integral(segment.table.a, segment.length, k, circuit.omega)
                    @ segment.state)
        total += np.exp(-1j * k * circuit.omega * segment.start) * integral
    return total / circuit.period


def _model_square(circuit, segment):
    a = segment.table.a
    size = len(a)
    outer = np.outer(segment.state, segment.state).ravel()
    return (square_integral(a, segment.length) @ outer).reshape(size, size)


# drain samples of the segments, one a step, with the end of each
def model_samples(circuit, segments):
    step = circuit.period / 2 / OFF_SAMPLES
    samples = []
    for index, segment in enumerate(segments):
        table = segment.table
        count = min(int(segment.length / step), OFF_SAMPLES)
        volts = table.powers[:count + 1, V_DRAIN] @ segment.state
        samples += [(float(v), index, n * step) for n, v in enumerate(volts)]
        end = table.advance(segment.length, segment.state)[V_DRAIN]
        samples.append((float(end), index, segment.length))
    return samples


def _model_peak(circuit, segments, samples):
    value, index, offset = max(samples)
    segment = segments[index]
    table = segment.table
    step = circuit.period / 2 / OFF_SAMPLES
    low, high = max(0.0, offset - step), min(segment.length, offset + step)
    if high <= low:
        return value
    result = optimize.minimize_scalar(
        lambda t: -table.advance(t, segment.state)[V_DRAIN], bounds=(low, high),
        method="bounded", options={"xatol": step * 1e-6, "maxiter": 60})
    return max(value, -float(result.fun))


def model_state(circuit, io, phi, start, light=False):
    """Steady state from a periodic start. A light state, for searches,
    holds only the powers at DC and at f0, the trough and the sampled peak,
    with the losses and the second harmonic left as NaN."""
    off, turn_on, on, _ = trace_period(circuit, start)
    segments = off + on
    samples = model_samples(circuit, off)

    mean = model_harmonic(circuit, segments, 0).real
    first = 2j * model_harmonic(circuit, segments, 1)
    if light:
        return state_from_harmonics(circuit, io, phi, start, turn_on, mean, first,
                                    np.full(len(first), complex(math.nan)), math.nan, math.nan,
                                    peak   = max(sample[0] for sample in samples),
                                    trough = min(sample[0] for sample in samples))
    second = 2j * model_harmonic(circuit, segments, 2)

    feed_square, dissipated = 0.0, 0.0
    for segment in segments:
        square = _model_square(circuit, segment)
        feed_square += square[I_FEED, I_FEED]
        dissipated += np.sum(segment.table.form * square)

    return state_from_harmonics(circuit, io, phi, start, turn_on, mean, first, second,
                                p_switch = float(dissipated) / circuit.period,
                                p_feed   = circuit.r1 * float(feed_square) / circuit.period,
                                peak     = _model_peak(circuit, off, samples),
                                trough   = min(sample[0] for sample in samples))


# ------------------------------------------------------------------
#  Conditions (8), (9) and (15) by Newton steps
# ------------------------------------------------------------------

# constant-C stand-ins for first guesses, the charge average first
def stand_ins(circuit):
    model = circuit.c
    average = model.average(PEAK_GUESS * circuit.vdd)
    highest, lowest = model.extremes
    values = [average, highest, math.sqrt(highest * lowest)]
    values += [average * math.exp(GUESS_SHIFT * n) for n in (-8, 8, -16, 16)]
    return [Circuit(circuit.vdd, circuit.frequency, circuit.l1, c, circuit.rs, circuit.r1)
            for c in values]


def current_scale(circuit):
    return circuit.omega * circuit.c.average(PEAK_GUESS * circuit.vdd) * circuit.vdd


def _scales(circuit, rows):
    current = current_scale(circuit)
    return np.array([current if row in (I_FEED, SINE, COSINE) else circuit.vdd for row in rows])


def _model_periodic(circuit, io, phi, guess=None, light=False):
    model = circuit.c
    drive = output_drive(circuit, io, phi)
    free = list(model.free)
    scale = _scales(circuit, free)

    def whole(x):
        z = model.extend(np.concatenate([[0.0, 0.0], drive]))
        z[free] = x * scale
        return z

    def residual(x):
        z = whole(x)
        return (trace_period(circuit, z)[3][free] - z[free]) / scale

    def guesses():
        if guess is not None:
            yield np.asarray(guess, dtype=float)[free] / scale
        for stand_in in stand_ins(circuit):
            try:
                yield model.extend(periodic_map(stand_in) @ drive)[free] / scale
            except ClassEError:
                continue

    for first in guesses():
        try:
            result = optimize.root(residual, first, method="hybr")
        except ClassEError:
            continue
        if result.success and max(abs(result.fun)) < 1e-10:
            return model_state(circuit, io, phi, whole(result.x), light)
    raise ClassEError(f"no periodic state found for L1 = {circuit.l1 * 1e9:.4g} nH, "
                      f"C {circuit.c}")


def _model_loaded(circuit, impedance):
    model = circuit.c
    unknown = list(model.free) + [SINE, COSINE]
    scale = _scales(circuit, unknown)

    def whole(x):
        z = model.extend(np.array([0.0, 0.0, 0.0, 0.0, circuit.vdd]))
        z[unknown] = x * scale
        return z

    def residual(x):
        z = whole(x)
        off, _, on, end = trace_period(circuit, z)
        first = 2j * model_harmonic(circuit, off + on, 1)
        error = (first[V_DRAIN] - impedance * first[SINE]) / circuit.vdd
        periodic = (end[list(model.free)] - z[list(model.free)]) / scale[:len(model.free)]
        return list(periodic) + [error.real, error.imag]

    for stand_in in stand_ins(circuit):
        try:
            guess = model.extend(loaded_state(stand_in, impedance).start)[unknown] / scale
        except (ClassEError, np.linalg.LinAlgError):
            continue
        result = optimize.root(residual, guess, method="hybr")
        if result.success and max(abs(v) for v in result.fun) < 1e-10:
            start = whole(result.x)
            return model_state(circuit, math.hypot(start[SINE], start[COSINE]),
                               math.atan2(start[SINE], start[COSINE]), start)
    raise ClassEError(f"no loaded periodic state found for L1 = {circuit.l1 * 1e9:.4g} nH, "
                      f"C {circuit.c}, Z = {impedance:.4g}")


# ------------------------------------------------------------------
#  Steady state of either drain
# ------------------------------------------------------------------

def periodic_state(circuit, io, phi, guess=None, light=False):
    """Periodic steady state of the drain for a given output current.
    guess, a start state, is the first guess of a drain model's Newton
    solve, and light asks a drain model for a light state (model_state)."""
    if not circuit.linear:
        return _model_periodic(circuit, io, phi, guess, light)
    return linear_periodic_state(circuit, io, phi)


def loaded_state(circuit, impedance):
    """Periodic steady state with the branch current set by the branch
    impedance at the fundamental (no class-E conditions)."""
    if not impedance.real > 0:
        raise ClassEError(f"the branch impedance needs a positive real part, got {impedance}")
    if not circuit.linear:
        return _model_loaded(circuit, impedance)
    return linear_loaded_state(circuit, impedance)


def _model_waveform(state, points):
    circuit = state.circuit
    off, _, on, _ = trace_period(circuit, state.start)
    segments = off + on
    count = max(points, 4)
    times = np.arange(count) * circuit.period / count
    starts = [segment.start for segment in segments]

    values = []
    for t in times:
        segment = segments[max(bisect.bisect_right(starts, t) - 1, 0)]
        values.append(segment.table.advance(t - segment.start, segment.state))
    return times, np.array(values)


def waveform(state, points=200):
    """Drain voltage and feed current over one period, from t = 0."""
    circuit = state.circuit
    if not circuit.linear:
        times, values = _model_waveform(state, points)
        return times, values[:, I_FEED], values[:, V_DRAIN]
    halves = half_periods(circuit)
    half = circuit.period / 2
    count = max(points // 2, 2)

    times, values = [], []
    for offset, matrix, first in ((0.0, halves["a_off"], state.start),
                                  (half, halves["a_on"], state.turn_on)):
        step = expm(matrix * half / count)
        z = first
        for n in range(count):
            times.append(offset + n * half / count)
            values.append(z)
            z = step @ z

    values = np.array(values)
    return np.array(times), values[:, I_FEED], values[:, V_DRAIN]


def packet_peaks(state, periods=PACKET_PERIODS):
    """Drain peak of each off half from the start of a packet.

    Before the packet the switch has been off, so the drain rests at VDD
    with no current in L1 (and a cascode's mid node at VDD or its knee).
    The first on half starts at t = T/2. The model has no state for the
    output branch, so the branch carries its steady current from the first
    period on, and only L1 starts from rest."""
    circuit = state.circuit
    z = np.array(state.turn_on[:5], dtype=float)
    z[I_FEED], z[V_DRAIN] = 0.0, circuit.vdd
    peaks = []
    if circuit.linear:
        halves = half_periods(circuit)
        for _ in range(periods):
            start = halves["on"] @ z
            peaks.append(drain_peak(circuit, start, off_samples(circuit, start)[:, V_DRAIN]))
            z = halves["off"] @ start
        return peaks

    z = circuit.c.extend(z)
    for _ in range(periods):
        start = trace_half(circuit, z, circuit.period / 2, on=True)[1]
        off, z = trace_half(circuit, start, 0.0, on=False)
        peaks.append(_model_peak(circuit, off, model_samples(circuit, off)))
    return peaks


def on_current(state, points=400):
    """Current that the network drives into the switch over the on half,
    i_L1 - i_o, sampled evenly. The channels carry it once the drain
    capacitance has emptied at turn-on."""
    circuit = state.circuit
    count = max(points, 4)
    times = circuit.period / 2 * (1 + np.arange(count) / count)
    if circuit.linear:
        a = half_period_system(circuit, on=True)
        states = np.array([expm(a * (t - circuit.period / 2)) @ state.turn_on for t in times])
    else:
        on = trace_half(circuit, state.turn_on, circuit.period / 2, on=True)[0]
        starts = [segment.start for segment in on]
        states = []
        for t in times:
            segment = on[max(bisect.bisect_right(starts, t) - 1, 0)]
            states.append(segment.table.advance(t - segment.start, segment.state))
        states = np.array(states)
    return states[:, I_FEED] - states[:, SINE]
