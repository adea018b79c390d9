# ------------------------------------------------------------------
#  circuit.py   class-E circuit and its closed-form half periods
# ------------------------------------------------------------------
#
# Model and equations from "Improved Design Technique of a Microwave
# Class-E Power Amplifier with Finite Switching-on Resistance",
# section II. The switch is off from 0 to T/2 and on from T/2 to T.
# The output branch draws i_o = Io sin(w t + phi), equation (1).
#
# The on state keeps the drain capacitance, which the paper drops
# from its equation (5), so that v_d stays continuous at both edges.
#
# The state [i_L1, v_d] is carried with [Io sin, Io cos, VDD] in one
# linear system, and every waveform, mean and Fourier integral comes
# from matrix exponentials of that system, so nothing is time-stepped.

import bisect
import functools
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize
from scipy.linalg import expm


class ClassEError(ValueError):
    pass


class ConvergenceError(ClassEError):
    pass


class NoExactPoint(ClassEError):
    """(10a) and (10b) cannot hold at the power. most is the highest power
    that an exact point delivers."""

    def __init__(self, message, most):
        super().__init__(message)
        self.most = most


# state index, the mid node of the cascode model last
I_FEED, V_DRAIN, SINE, COSINE, SUPPLY, V_MID = range(6)

OFF_SAMPLES = 64          # drain samples per half period


class DrainModel:
    """Drain that is linear only inside regions of its state.

    A model names its state size and its free states, the guards that
    set its regions (the lowest of some state voltages, and the edges
    between bands of it), the system and dissipation form of each region,
    and any system that holds the drain on an edge (sliding)."""

    def reduced(self):
        """The model, or the capacitance that stands for it exactly."""
        return self


@dataclass(frozen=True)
class Circuit:
    """c is a capacitance, a ChargeLaw or a Cascode. A law of one region
    is kept as its capacitance, so that the closed linear path is used."""
    vdd:       float
    frequency: float
    l1:        float
    c:         object
    rs:        float
    r1:        float = 0.0

    def __post_init__(self):
        if isinstance(self.c, DrainModel):
            object.__setattr__(self, "c", self.c.reduced())

    @property
    def omega(self):
        return 2 * math.pi * self.frequency

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def linear(self):
        return not isinstance(self.c, DrainModel)


@dataclass(frozen=True)
class SteadyState:
    circuit:   Circuit
    io:        float
    phi:       float
    start:     np.ndarray     # state at t = 0, switch turning off
    turn_on:   np.ndarray     # state at t = T/2, switch turning on
    idc:       float
    p_dc:      float
    p_branch:  float
    p_switch:  float
    p_feed:    float
    v1:        complex        # sine phasors, x(t) = Im(X exp(j k w t))
    v2:        complex
    i1:        complex
    peak:      float
    trough:    float = math.nan   # lowest drain voltage of the off half
    kind:      str = "periodic"   # exact, best or nearest where solve() made it

    @property
    def impedance(self):
        return self.v1 / self.i1

    @property
    def r_branch(self):
        return self.impedance.real

    @property
    def x_branch(self):
        return self.impedance.imag

    @property
    def efficiency(self):
        return self.p_branch / self.p_dc

    @property
    def h2(self):
        return abs(self.v2) / abs(self.v1)

    @property
    def v_turn_on(self):
        return self.turn_on[V_DRAIN]

    @property
    def slope_turn_on(self):
        if self.circuit.linear:
            return (self.turn_on[I_FEED] - self.turn_on[SINE]) / self.circuit.c
        return off_slope(self.circuit, self.turn_on)

    @property
    def balance_error(self):
        losses = self.p_branch + self.p_switch + self.p_feed
        return (self.p_dc - losses) / self.p_dc


def feed_resistance(frequency, inductance, q):
    if not q:
        return 0.0
    return 2 * math.pi * frequency * inductance / q


# ------------------------------------------------------------------
#  State equations (1) to (5) of each half period
# ------------------------------------------------------------------

def half_period_system(circuit, on, capacitance=None):
    a = np.zeros((5, 5))
    conductance = 1 / circuit.rs if on else 0.0
    c = circuit.c if capacitance is None else capacitance

    a[I_FEED, I_FEED]   = -circuit.r1 / circuit.l1
    a[I_FEED, V_DRAIN]  = -1 / circuit.l1
    a[I_FEED, SUPPLY]   = 1 / circuit.l1
    a[V_DRAIN, I_FEED]  = 1 / c
    a[V_DRAIN, V_DRAIN] = -conductance / c
    a[V_DRAIN, SINE]    = -1 / c
    a[SINE, COSINE]     = circuit.omega
    a[COSINE, SINE]     = -circuit.omega
    return a


# integral of exp((A - j k w) t) over one half, by the augmented exponential
def fourier_integral(a, half, k, omega):
    n = a.shape[0]
    block = np.zeros((2 * n, 2 * n), dtype=complex)
    block[:n, :n] = a - 1j * k * omega * np.eye(n)
    block[:n, n:] = np.eye(n)
    return expm(block * half)[:n, n:]


# integral of z z^T over one half, acting on vec(z0 z0^T)
def square_integral(a, half):
    n = a.shape[0]
    kron = np.kron(a, np.eye(n)) + np.kron(np.eye(n), a)
    m = n * n
    block = np.zeros((2 * m, 2 * m))
    block[:m, :m] = kron
    block[:m, m:] = np.eye(m)
    return expm(block * half)[:m, m:]


@functools.lru_cache(maxsize=512)
def half_periods(circuit):
    half = circuit.period / 2
    a_off = half_period_system(circuit, on=False)
    a_on = half_period_system(circuit, on=True)
    step = expm(a_off * half / OFF_SAMPLES)

    return {
        "a_off":  a_off,
        "a_on":   a_on,
        "off":    expm(a_off * half),
        "on":     expm(a_on * half),
        "step":   step,
        "fourier": {
            k: (fourier_integral(a_off, half, k, circuit.omega),
                fourier_integral(a_on, half, k, circuit.omega))
            for k in (0, 1, 2)
        },
    }


@functools.lru_cache(maxsize=64)
def _square_integrals(circuit):
    half = circuit.period / 2
    return (square_integral(half_period_system(circuit, on=False), half),
            square_integral(half_period_system(circuit, on=True), half))


# ------------------------------------------------------------------
#  Periodic condition (8) and boundary condition (9)
# ------------------------------------------------------------------

# start state as a 5 x 3 map of [Io sin phi, Io cos phi, VDD]
def periodic_map(circuit):
    halves = half_periods(circuit)
    period = halves["on"] @ halves["off"]

    lhs = np.eye(2) - period[:2, :2]
    if np.linalg.cond(lhs) > 1e14:
        raise ClassEError(f"no periodic state for L1 = {circuit.l1:.4g} H, C = {circuit.c:.4g} F "
                          "(the feed resonance has no damping)")

    feed = np.linalg.solve(lhs, period[:2, 2:])
    return np.vstack([feed, np.eye(3)])


def output_drive(circuit, io, phi):
    return np.array([io * math.sin(phi), io * math.cos(phi), circuit.vdd])


# complex Fourier integrals (1/T) int z exp(-j k w t) dt
def harmonic(circuit, start, turn_on, k):
    off, on = half_periods(circuit)["fourier"][k]
    return (off @ start + (-1) ** k * (on @ turn_on)) / circuit.period


# ------------------------------------------------------------------
#  Steady state and its powers
# ------------------------------------------------------------------

def off_samples(circuit, start):
    step = half_periods(circuit)["step"]
    samples = [start]
    for _ in range(OFF_SAMPLES):
        samples.append(step @ samples[-1])
    return np.array(samples)


def drain_peak(circuit, start, samples):
    a_off = half_periods(circuit)["a_off"]
    half = circuit.period / 2
    index = int(np.argmax(samples))
    if index in (0, OFF_SAMPLES):
        return float(samples[index])

    width = half / OFF_SAMPLES
    result = optimize.minimize_scalar(
        lambda t: -(expm(a_off * t) @ start)[V_DRAIN],
        bounds=((index - 1) * width, (index + 1) * width), method="bounded",
        options={"xatol": width * 1e-6, "maxiter": 60})
    return max(float(samples[index]), -float(result.fun))


def linear_periodic_state(circuit, io, phi):
    start = periodic_map(circuit) @ output_drive(circuit, io, phi)
    return linear_state(circuit, io, phi, start)


def linear_state(circuit, io, phi, start):
    turn_on = half_periods(circuit)["off"] @ start

    mean = harmonic(circuit, start, turn_on, 0).real
    first = 2j * harmonic(circuit, start, turn_on, 1)
    second = 2j * harmonic(circuit, start, turn_on, 2)

    square_off, square_on = _square_integrals(circuit)
    on_square = (square_on @ np.outer(turn_on, turn_on).ravel()).reshape(5, 5) / circuit.period
    off_square = (square_off @ np.outer(start, start).ravel()).reshape(5, 5) / circuit.period
    feed_square = on_square[I_FEED, I_FEED] + off_square[I_FEED, I_FEED]
    samples = off_samples(circuit, start)[:, V_DRAIN]

    return state_from_harmonics(circuit, io, phi, start, turn_on, mean, first, second,
                                p_switch = float(on_square[V_DRAIN, V_DRAIN]) / circuit.rs,
                                p_feed   = circuit.r1 * float(feed_square),
                                peak     = drain_peak(circuit, start, samples),
                                trough   = float(samples.min()))


def state_from_harmonics(circuit, io, phi, start, turn_on, mean, first, second, p_switch,
                         p_feed, peak, trough):
    v1 = complex(first[V_DRAIN])
    i1 = complex(first[SINE])
    return SteadyState(
        circuit  = circuit,
        io       = io,
        phi      = phi,
        start    = start,
        turn_on  = turn_on,
        idc      = float(mean[I_FEED]),
        p_dc     = circuit.vdd * float(mean[I_FEED]),
        p_branch = 0.5 * (v1 * i1.conjugate()).real,
        p_switch = p_switch,
        p_feed   = p_feed,
        v1       = v1,
        v2       = complex(second[V_DRAIN]),
        i1       = i1,
        peak     = peak,
        trough   = trough,
    )


# ------------------------------------------------------------------
#  Loaded state (15)
# ------------------------------------------------------------------

def linear_loaded_state(circuit, impedance):
    periodic = periodic_map(circuit)
    first = _harmonic_map(circuit, periodic, 1)

    # drain fundamental minus Z times the branch phasor, both linear in the drive
    phasor = np.array([1j, 1.0, 0.0])
    rows = 2j * first[V_DRAIN] - impedance * phasor
    lhs = np.array([[rows[0].real, rows[1].real], [rows[0].imag, rows[1].imag]])
    rhs = -np.array([rows[2].real, rows[2].imag]) * circuit.vdd
    sine, cosine = np.linalg.solve(lhs, rhs)

    io = math.hypot(sine, cosine)
    phi = math.atan2(sine, cosine)
    return linear_periodic_state(circuit, io, phi)


def _harmonic_map(circuit, periodic, k):
    off_half = half_periods(circuit)["off"]
    off, on = half_periods(circuit)["fourier"][k]
    return (off @ periodic + (-1) ** k * (on @ off_half @ periodic)) / circuit.period


# ------------------------------------------------------------------
#  Region of a drain model state
# ------------------------------------------------------------------

def guard_level(z, rows):
    return min(z[row] for row in rows)


# a guard that sits on an edge belongs to the band it is moving into
def start_region(circuit, z, on):
    model = circuit.c
    guards = model.guards(on)
    region = [bisect.bisect_right(edges, guard_level(z, rows)) for rows, edges in guards]
    for index, (rows, edges) in enumerate(guards):
        level = guard_level(z, rows)
        band = region[index]
        if band > 0 and level == edges[band - 1]:
            rates = model.system(circuit, on, tuple(region)) @ z
            if min(rates[row] for row in rows if z[row] == level) < 0:
                region[index] -= 1
    return tuple(region)


def off_slope(circuit, z):
    return (circuit.c.system(circuit, False, start_region(circuit, z, False)) @ z)[V_DRAIN]
