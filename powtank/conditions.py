# ------------------------------------------------------------------
#  conditions.py   class-E conditions (10) and power conservation (11)
# ------------------------------------------------------------------

import functools
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from powtank.circuit import (COSINE, I_FEED, SINE, V_DRAIN, Circuit, ClassEError,
                             feed_resistance, half_periods, harmonic, linear_state,
                             off_samples, periodic_map, start_region)
from powtank.drain import DRAIN_MODELS
from powtank.piecewise import (PEAK_GUESS, current_scale, model_harmonic, model_samples,
                               model_state, stand_ins, trace_half, trace_period)

BRANCH_STEPS    = 16      # L1 grid points per decade
Q_FEED_LOW      = 0.01    # q = 1 / (w sqrt(L1 C)) at the top of the grid
Q_FEED_HIGH     = 5.0     # and at the bottom
Q_MODEL_LOW     = 0.1     # top of the grid for a drain model, each point a Newton solve
REFINE_STEPS    = 40      # bisection steps at the branch end


# ------------------------------------------------------------------
#  Class-E conditions (10a) and (10b)
# ------------------------------------------------------------------

# drive (Io sin phi, Io cos phi) that meets (10a) and (10b) with constant C
def linear_class_e_drive(circuit):
    periodic = periodic_map(circuit)
    turn_on = half_periods(circuit)["off"] @ periodic
    rows = np.array([turn_on[V_DRAIN], turn_on[I_FEED] - turn_on[SINE]])
    return np.linalg.solve(rows[:, :2], -rows[:, 2] * circuit.vdd)


# (10a) fixes v_d at turn-on and (10b) the feed current, so the unknowns
# are the drive and any further state of the model (the cascode mid node)
def model_class_e_drive(circuit, guess=None, v_turn_on=0.0):
    model = circuit.c
    half = circuit.period / 2
    current = current_scale(circuit)
    others = [row for row in model.free if row not in (I_FEED, V_DRAIN)]
    scale = np.array([current, current] + [circuit.vdd] * len(others))

    def turn_on(x):
        values = x * scale
        z = model.extend(np.array([0.0, v_turn_on, -values[0], -values[1], circuit.vdd]))
        z[others] = values[2:]
        a = model.system(circuit, False, start_region(circuit, z, False))
        z[I_FEED] = -(a[V_DRAIN] @ z - a[V_DRAIN, I_FEED] * z[I_FEED]) / a[V_DRAIN, I_FEED]
        return z

    def residual(x):
        z = turn_on(x)
        end = trace_half(circuit, z, half, on=True)[1]
        back = trace_half(circuit, end, 0.0, on=False)[1]
        return (back[list(model.free)] - z[list(model.free)]) / np.array(
            [current] + [circuit.vdd] * (len(model.free) - 1))

    def guesses():
        if guess is not None:
            yield np.asarray(guess) / scale
        for stand_in in stand_ins(circuit):
            try:
                drive = linear_class_e_drive(stand_in)
            except (ClassEError, np.linalg.LinAlgError):
                continue
            yield np.concatenate([drive, [0.0] * len(others)]) / scale

    for first in guesses():
        try:
            result = optimize.root(residual, first, method="hybr")
        except ClassEError:
            continue
        if result.success and max(abs(v) for v in result.fun) < 1e-10:
            start = trace_half(circuit, turn_on(result.x), half, on=True)[1]
            return result.x * scale, start
    raise ClassEError(f"(10a) and (10b) have no solution at L1 = {circuit.l1 * 1e9:.4g} nH "
                      f"with C {circuit.c}")


def model_class_e_state(circuit, guess=None):
    unknowns, start = model_class_e_drive(circuit, guess)
    sine, cosine = unknowns[:2]
    return model_state(circuit, math.hypot(sine, cosine), math.atan2(sine, cosine), start)


def class_e_state(circuit):
    """Periodic state that meets (10a) and (10b) for the given L1.

    Both conditions are linear in Io sin(phi) and Io cos(phi) once L1
    is fixed, so they are solved directly. With a charge law they are
    solved by Newton steps from a constant-C first guess."""
    if not circuit.linear:
        return model_class_e_state(circuit)
    periodic = periodic_map(circuit)
    turn_on = half_periods(circuit)["off"] @ periodic

    rows = np.array([turn_on[V_DRAIN], turn_on[I_FEED] - turn_on[SINE]])
    try:
        sine, cosine = np.linalg.solve(rows[:, :2], -rows[:, 2] * circuit.vdd)
    except np.linalg.LinAlgError:
        raise ClassEError(f"(10a) and (10b) are singular at L1 = {circuit.l1:.4g} H") from None

    io = math.hypot(sine, cosine)
    phi = math.atan2(sine, cosine)
    start = periodic @ np.array([sine, cosine, circuit.vdd])
    return linear_state(circuit, io, phi, start)


# ------------------------------------------------------------------
#  Delivered power of a class-E point
# ------------------------------------------------------------------

# cheap figures for the branch scan: delivered power and waveform valid
def class_e_power(circuit, load=None, memory=None):
    if not circuit.linear:
        return model_class_e_power(circuit, load, memory)
    periodic = periodic_map(circuit)
    halves = half_periods(circuit)
    turn_on = halves["off"] @ periodic

    rows = np.array([turn_on[V_DRAIN], turn_on[I_FEED] - turn_on[SINE]])
    sine, cosine = np.linalg.solve(rows[:, :2], -rows[:, 2] * circuit.vdd)
    start = periodic @ np.array([sine, cosine, circuit.vdd])
    end = halves["off"] @ start

    power, resistance, loaded = _branch_power(2j * harmonic(circuit, start, end, 1), load)
    if not loaded:
        return power, False

    # The drain must stay positive while the switch is off, and approach
    # zero from above at turn-on, or the switch's body diode would conduct.
    curvature = ((circuit.vdd - end[V_DRAIN] - circuit.r1 * end[I_FEED]) / circuit.l1
                 - circuit.omega * end[COSINE]) / circuit.c
    lowest = off_samples(circuit, start)[:, V_DRAIN].min()
    return power, _valid_waveform(circuit, power, resistance, curvature, lowest)


# memory carries the last solved drive along the scan as the next guess
def model_class_e_power(circuit, load=None, memory=None, v_turn_on=0.0):
    memory = {} if memory is None else memory
    drive, start = model_class_e_drive(circuit, memory.get("drive"), v_turn_on)
    memory["drive"] = drive

    off, end, on, _ = trace_period(circuit, start)
    power, resistance, loaded = _branch_power(2j * model_harmonic(circuit, off + on, 1), load)
    if not loaded:
        return power, False

    # the curvature rule only applies where the drain reaches zero
    system = circuit.c.system(circuit, False, start_region(circuit, end, False))
    curvature = (system @ (system @ end))[V_DRAIN] if v_turn_on == 0 else 0.0
    lowest = min(sample[0] for sample in model_samples(circuit, off))
    return power, _valid_waveform(circuit, power, resistance, curvature, lowest)


# branch power from the first harmonic, times the port share of the load
def _branch_power(first, load):
    v1, i1 = complex(first[V_DRAIN]), complex(first[SINE])
    power = 0.5 * (v1 * i1.conjugate()).real
    resistance = (v1 / i1).real if i1 != 0 else -1.0
    if load is not None and resistance > 0:
        try:
            power *= load(resistance)
        except ValueError:
            return power, resistance, False
    return power, resistance, True


def _valid_waveform(circuit, power, resistance, curvature, lowest):
    return (power > 0 and resistance > 0 and curvature >= 0
            and lowest >= -1e-6 * circuit.vdd and math.isfinite(power))


# ------------------------------------------------------------------
#  Power conservation (11) along the branch of L1
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Branch:
    """The L1 range whose class-E solution is valid and whose branch power
    rises with L1. Power runs from p_low at l1_low to p_high at l1_high."""
    l1_low:  float
    l1_high: float
    p_low:   float
    p_high:  float


def circuit_at(vdd, frequency, c, rs, q, l1):
    return Circuit(vdd, frequency, l1, c, rs, feed_resistance(frequency, l1, q))


# a law stands in by its charge average over a typical swing
def nominal_capacitance(c, vdd):
    return c.average(PEAK_GUESS * vdd) if isinstance(c, DRAIN_MODELS) else c


def describe(c):
    if isinstance(c, DRAIN_MODELS):
        return f"C {c}"
    return f"C = {c * 1e15:.1f} fF"


def check_inputs(**values):
    for name, value in values.items():
        if value is None or isinstance(value, DRAIN_MODELS):
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ClassEError(f"{name} must be a positive number, got {value!r}")


@functools.lru_cache(maxsize=256)
def branch(vdd, frequency, c, rs, q=None, load=None):
    """Scan L1 from a near-infinite feed downward and return the rising part
    of the delivered power."""
    check_inputs(vdd=vdd, frequency=frequency, c=c, rs=rs, q=q)
    omega = 2 * math.pi * frequency
    nominal = nominal_capacitance(c, vdd)
    resonant = 1 / (omega ** 2 * nominal)
    top = resonant / (Q_MODEL_LOW if isinstance(c, DRAIN_MODELS) else Q_FEED_LOW) ** 2
    bottom = resonant / Q_FEED_HIGH ** 2

    count = int(math.ceil(math.log10(top / bottom) * BRANCH_STEPS)) + 1
    grid = np.geomspace(top, bottom, count)

    memory = {}

    def point(l1):
        try:
            return class_e_power(circuit_at(vdd, frequency, c, rs, q, l1), load, memory)
        except (ClassEError, np.linalg.LinAlgError):
            return float("nan"), False

    powers, last = [], None
    for n, l1 in enumerate(grid):
        power, valid = point(l1)
        if not valid:
            break
        powers.append(power)
        last = n

    if last is None:
        raise ClassEError(
            f"{describe(c)} is too large for Rs = {rs:.3g} ohm: no L1 gives a valid "
            f"class-E waveform (w Rs C = {omega * rs * nominal:.3f})")

    # Highest power, walking down from the top. The drain models take the
    # highest of all, because their Newton steps leave noise on the
    # near-zero powers at the top of the grid.
    top_index = 0
    while top_index < last and powers[top_index + 1] > powers[top_index]:
        top_index += 1
    if isinstance(c, DRAIN_MODELS):
        top_index = int(np.argmax(powers))

    # the rising part ends at the first minimum or the last valid point
    end_index = top_index
    while end_index < last and powers[end_index + 1] < powers[end_index]:
        end_index += 1

    def power_of(l1):
        return point(l1)[0]

    # refine the top
    if 0 < top_index < len(grid) - 1:
        result = optimize.minimize_scalar(
            lambda x: -power_of(math.exp(x)),
            bounds=(math.log(grid[top_index + 1]), math.log(grid[top_index - 1])),
            method="bounded", options={"xatol": 1e-6, "maxiter": REFINE_STEPS})
        l1_high, p_high = math.exp(result.x), -result.fun
    else:
        l1_high, p_high = grid[top_index], powers[top_index]

    # refine the bottom: a minimum of power or the edge of validity
    if end_index == last and last + 1 < len(grid):
        good, bad = math.log(grid[last]), math.log(grid[last + 1])
        for _ in range(REFINE_STEPS):
            middle = 0.5 * (good + bad)
            if point(math.exp(middle))[1]:
                good = middle
            else:
                bad = middle
        l1_low = math.exp(good)
        p_low = power_of(l1_low)
    elif end_index < last:
        result = optimize.minimize_scalar(
            lambda x: power_of(math.exp(x)),
            bounds=(math.log(grid[end_index + 1]), math.log(grid[end_index - 1])),
            method="bounded", options={"xatol": 1e-6, "maxiter": REFINE_STEPS})
        l1_low, p_low = math.exp(result.x), result.fun
    else:
        l1_low, p_low = grid[end_index], powers[end_index]

    return Branch(l1_low, l1_high, p_low, p_high)
