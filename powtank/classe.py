# ------------------------------------------------------------------
#  classe.py   class-E drain waveform and sizing solver
# ------------------------------------------------------------------
#
# Model and equations from "Improved Design Technique of a Microwave
# Class-E Power Amplifier with Finite Switching-on Resistance",
# section II. The switch is off from 0 to T/2 and on from T/2 to T.
# The output branch draws i_o = Io sin(w t + phi).
#
# The on state keeps the drain capacitance, which the paper drops
# from its equation (5), so that v_d stays continuous at both edges.
#
# The state [i_L1, v_d] is carried with [Io sin, Io cos, VDD] in one
# linear system, and every waveform, mean and Fourier integral comes
# from matrix exponentials of that system, so nothing is time-stepped.
#
# The drain may instead follow a piecewise-linear drain model: a charge
# law in v_d (ChargeLaw), or the cascode with its mid node behind the
# sg13_hv channel (Cascode). The system is then linear inside each
# region, and the region edges are found as roots of the closed-form
# solution.

import bisect
import functools
import itertools
import math
from collections import namedtuple
from dataclasses import dataclass, replace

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

BRANCH_STEPS    = 16      # L1 grid points per decade
Q_FEED_LOW      = 0.01    # q = 1 / (w sqrt(L1 C)) at the top of the grid
Q_FEED_HIGH     = 5.0     # and at the bottom
Q_MODEL_LOW     = 0.1     # top of the grid for a drain model, each point a Newton solve
OFF_SAMPLES     = 64      # drain samples per half period
REFINE_STEPS    = 40      # bisection steps at the branch end
CROSSINGS_MOST  = 40      # edge crossings per half period
PEAK_GUESS      = 3.5     # drain peak in VDD, for the constant-C first guess
GUESS_SHIFT     = 0.02    # C step between first guesses, in the log

# nearest point where (10a) cannot hold
NEAREST_STEP    = 0.05    # turn-on voltage step, in VDD
NEAREST_STEPS   = 10      # so at most 0.5 VDD at turn-on
NEAREST_POINTS  = 12      # coarse L1 grid where no branch exists
NEAREST_Q_LOW   = 0.3     # q at the top and the bottom of that grid
NEAREST_Q_HIGH  = 4.0
NEAREST_L1_STEP = 0.1     # first parabola step, in the log of L1
NEAREST_L1_TOLERANCE = 0.01
NEAREST_PASSES  = 16
NEAREST_POWER_TOLERANCE = 1e-3


@dataclass(frozen=True)
class ChargeLaw:
    """Drain charge piecewise linear in v_d. capacitances[k] holds between
    knees[k - 1] and knees[k], and the end regions run on without limit.

    As every drain model, it names its free states, the guards that set
    its regions (the lowest of some state voltages, and the edges between
    bands of it), and the system and dissipation form of each region."""
    knees:        tuple
    capacitances: tuple

    size   = 5
    free   = (I_FEED, V_DRAIN)

    def __post_init__(self):
        knees = tuple(float(v) for v in self.knees)
        capacitances = tuple(float(c) for c in self.capacitances)
        if len(capacitances) != len(knees) + 1:
            raise ClassEError(f"a charge law with {len(knees)} knees needs {len(knees) + 1} "
                              f"capacitances, got {len(capacitances)}")
        if not all(math.isfinite(c) and c > 0 for c in capacitances):
            raise ClassEError(f"every region capacitance must be positive, got {capacitances}")
        if not all(math.isfinite(v) for v in knees) or any(
                b <= a for a, b in zip(knees, knees[1:])):
            raise ClassEError(f"the knees must be finite and rising, got {knees}")
        object.__setattr__(self, "knees", knees)
        object.__setattr__(self, "capacitances", capacitances)

    @classmethod
    def constant(cls, capacitance):
        return cls((), (capacitance,))

    def region(self, voltage):
        return bisect.bisect_right(self.knees, voltage)

    def charge(self, voltage):
        """Charge taken from 0 V to voltage."""
        if voltage < 0:
            return -self._between(voltage, 0.0)
        return self._between(0.0, voltage)

    def _between(self, start, end):
        total = 0.0
        for region, c in enumerate(self.capacitances):
            low = self.knees[region - 1] if region > 0 else -math.inf
            high = self.knees[region] if region < len(self.knees) else math.inf
            low, high = max(low, start), min(high, end)
            if high > low:
                total += c * (high - low)
        return total

    def average(self, peak):
        return self.charge(peak) / peak

    def plus(self, capacitance):
        return ChargeLaw(self.knees, tuple(c + capacitance for c in self.capacitances))

    def scaled(self, factor):
        return ChargeLaw(self.knees, tuple(c * factor for c in self.capacitances))

    @property
    def extremes(self):
        return self.capacitances[0], self.capacitances[-1]

    def guards(self, on):
        return (((V_DRAIN,), self.knees),)

    def system(self, circuit, on, region):
        return _system(circuit, on, self.capacitances[region[0]])

    def dissipation(self, circuit, on, region):
        form = np.zeros((5, 5))
        if on:
            form[V_DRAIN, V_DRAIN] = 1 / circuit.rs
        return form

    def sliding(self, circuit, on, region, moved, index, row, z):
        # C does not change the drain's direction, so a law never holds it on a knee
        return None

    def extend(self, z):
        return np.asarray(z, dtype=float)

    def __str__(self):
        parts = "/".join(f"{c * 1e15:.0f}" for c in self.capacitances)
        knees = ", ".join(f"{v:.3f}" for v in self.knees)
        return f"{parts} fF (knees at {knees} V)"


# feed inductor and output sinusoid rows of the six-state drain model
def _feed_and_drive(circuit):
    a = np.zeros((6, 6))
    a[I_FEED, I_FEED]  = -circuit.r1 / circuit.l1
    a[I_FEED, V_DRAIN] = -1 / circuit.l1
    a[I_FEED, SUPPLY]  = 1 / circuit.l1
    a[SINE, COSINE]    = circuit.omega
    a[COSINE, SINE]    = -circuit.omega
    return a


@dataclass(frozen=True)
class Cascode:
    """Drain model of the cascode switch.

    The drain node holds C_d (drain), the node between the devices C_m
    (mid), and the sg13_hv channel joins the two with a conductance set
    per band of the lower of the two voltages (the channel's source). The
    channel cuts off where both reach the knee. Slowly driven, this is the
    two-region law with C_d + C_m below the knee and C_d above. With the
    switch on, the sg13_lv channel takes the share lv_share of Rs from the
    mid node to ground, and the sg13_hv channel the rest."""
    drain:    float
    mid:      float
    knee:     float
    bands:    tuple          # band edges below the knee, V
    channel:  tuple          # off-state sg13_hv conductance of each band, S
    lv_share: float = 0.5

    size   = 6
    free   = (I_FEED, V_DRAIN, V_MID)

    def __post_init__(self):
        bands = tuple(float(v) for v in self.bands)
        channel = tuple(float(g) for g in self.channel)
        object.__setattr__(self, "bands", bands)
        object.__setattr__(self, "channel", channel)
        if not all(math.isfinite(c) and c > 0 for c in (self.drain, self.mid, self.knee)):
            raise ClassEError(f"the cascode needs positive C_d, C_m and knee, got "
                              f"{self.drain}, {self.mid} and {self.knee}")
        if any(b <= a for a, b in zip(bands, bands[1:])) or any(
                not 0 < v < self.knee for v in bands):
            raise ClassEError(f"the band edges must rise between 0 V and the knee, got {bands}")
        if len(channel) != len(bands) + 1 or not all(math.isfinite(g) and g > 0
                                                     for g in channel):
            raise ClassEError(f"{len(bands) + 1} positive channel conductances are needed, "
                              f"got {channel}")
        if not 0 < self.lv_share < 1:
            raise ClassEError(f"the sg13_lv share of Rs must lie between 0 and 1, "
                              f"got {self.lv_share}")

    def average(self, peak):
        return (self.drain * peak + self.mid * min(peak, self.knee)) / peak

    def law(self):
        """The two-region law that the cascode follows when slowly driven."""
        return ChargeLaw((self.knee,), (self.drain + self.mid, self.drain))

    def scaled(self, factor):
        return Cascode(self.drain * factor, self.mid * factor, self.knee, self.bands,
                       tuple(g * factor for g in self.channel), self.lv_share)

    @property
    def extremes(self):
        return self.drain + self.mid, self.drain

    def guards(self, on):
        return (((V_DRAIN, V_MID), (self.knee,) if on else self.bands + (self.knee,)),)

    def _conductances(self, circuit, on, region):
        band = region[0]
        if on:
            hv = 1 / (circuit.rs * (1 - self.lv_share)) if band == 0 else 0.0
            return hv, 1 / (circuit.rs * self.lv_share)
        return (self.channel[band] if band < len(self.channel) else 0.0), 0.0

    def sliding(self, circuit, on, region, moved, index, row, z):
        """System that holds the drain on a band edge, or None.

        A drain below the mid node is the channel's source, and a band
        edge on it can turn the drain back from either side, because the
        lower band conducts more. The drain then stays on the edge and
        the channel carries just the current that holds it there, as long
        as that current lies between the two bands' own."""
        if on or row != V_DRAIN:
            return None
        rate = (self.system(circuit, on, moved) @ z)[V_DRAIN]
        if (rate >= 0) if moved[0] > region[0] else (rate <= 0):
            return None

        lower, upper = sorted((region[0], moved[0]))
        lower_g = self.channel[lower]
        upper_g = self.channel[upper] if upper < len(self.channel) else 0.0

        a = _feed_and_drive(circuit)
        a[V_MID, I_FEED]   = 1 / self.mid
        a[V_MID, SINE]     = -1 / self.mid

        # net drain current u and channel drop w: the channel passes -u over w
        net = np.zeros(6)
        net[I_FEED], net[SINE] = 1.0, -1.0
        drop = np.zeros(6)
        drop[V_MID], drop[V_DRAIN] = 1.0, -1.0
        form = -0.5 * (np.outer(net, drop) + np.outer(drop, net))
        exits = [(net + lower_g * drop, (lower,)), (-(net + upper_g * drop), (upper,))]
        return a, form, exits

    def system(self, circuit, on, region):
        hv, lv = self._conductances(circuit, on, region)
        a = _feed_and_drive(circuit)
        a[V_DRAIN, I_FEED]  = 1 / self.drain
        a[V_DRAIN, SINE]    = -1 / self.drain
        a[V_DRAIN, V_DRAIN] = -hv / self.drain
        a[V_DRAIN, V_MID]   = hv / self.drain
        a[V_MID, V_DRAIN]   = hv / self.mid
        a[V_MID, V_MID]     = -(hv + lv) / self.mid
        return a

    def dissipation(self, circuit, on, region):
        hv, lv = self._conductances(circuit, on, region)
        form = np.zeros((6, 6))
        form[V_DRAIN, V_DRAIN] = hv
        form[V_DRAIN, V_MID] = form[V_MID, V_DRAIN] = -hv
        form[V_MID, V_MID] = hv + lv
        return form

    def extend(self, z):
        z = np.asarray(z, dtype=float)
        return np.append(z, min(z[V_DRAIN], self.knee))

    def __str__(self):
        return (f"{(self.drain + self.mid) * 1e15:.0f}/{self.drain * 1e15:.0f} fF "
                f"(knee at {self.knee:.3f} V, C_m {self.mid * 1e15:.0f} fF behind the sg13_hv "
                f"channel)")


DRAIN_MODELS = (ChargeLaw, Cascode)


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
        if isinstance(self.c, ChargeLaw) and not self.c.knees:
            object.__setattr__(self, "c", self.c.capacitances[0])

    @property
    def omega(self):
        return 2 * math.pi * self.frequency

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def linear(self):
        return not isinstance(self.c, DRAIN_MODELS)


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
        return _off_slope(self.circuit, self.turn_on)

    @property
    def balance_error(self):
        losses = self.p_branch + self.p_switch + self.p_feed
        return (self.p_dc - losses) / self.p_dc


def feed_resistance(frequency, inductance, q):
    if not q:
        return 0.0
    return 2 * math.pi * frequency * inductance / q


# ------------------------------------------------------------------
#  Linear system of each half period
# ------------------------------------------------------------------

def _system(circuit, on, capacitance=None):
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
def _fourier_integral(a, half, k, omega):
    n = a.shape[0]
    block = np.zeros((2 * n, 2 * n), dtype=complex)
    block[:n, :n] = a - 1j * k * omega * np.eye(n)
    block[:n, n:] = np.eye(n)
    return expm(block * half)[:n, n:]


# integral of z z^T over one half, acting on vec(z0 z0^T)
def _square_integral(a, half):
    n = a.shape[0]
    kron = np.kron(a, np.eye(n)) + np.kron(np.eye(n), a)
    m = n * n
    block = np.zeros((2 * m, 2 * m))
    block[:m, :m] = kron
    block[:m, m:] = np.eye(m)
    return expm(block * half)[:m, m:]


@functools.lru_cache(maxsize=512)
def _halves(circuit):
    half = circuit.period / 2
    a_off = _system(circuit, on=False)
    a_on = _system(circuit, on=True)
    step = expm(a_off * half / OFF_SAMPLES)

    return {
        "a_off":  a_off,
        "a_on":   a_on,
        "off":    expm(a_off * half),
        "on":     expm(a_on * half),
        "step":   step,
        "fourier": {
            k: (_fourier_integral(a_off, half, k, circuit.omega),
                _fourier_integral(a_on, half, k, circuit.omega))
            for k in (0, 1, 2)
        },
    }


@functools.lru_cache(maxsize=64)
def _squares(circuit):
    half = circuit.period / 2
    return (_square_integral(_system(circuit, on=False), half),
            _square_integral(_system(circuit, on=True), half))


# start state as a 5 x 3 map of [Io sin phi, Io cos phi, VDD]
def _periodic_map(circuit):
    halves = _halves(circuit)
    period = halves["on"] @ halves["off"]

    lhs = np.eye(2) - period[:2, :2]
    if np.linalg.cond(lhs) > 1e14:
        raise ClassEError(f"no periodic state for L1 = {circuit.l1:.4g} H, C = {circuit.c:.4g} F "
                          "(the feed resonance has no damping)")

    feed = np.linalg.solve(lhs, period[:2, 2:])
    return np.vstack([feed, np.eye(3)])


def _drive(circuit, io, phi):
    return np.array([io * math.sin(phi), io * math.cos(phi), circuit.vdd])


# complex Fourier integrals (1/T) int z exp(-j k w t) dt
def _harmonic(circuit, start, turn_on, k):
    off, on = _halves(circuit)["fourier"][k]
    return (off @ start + (-1) ** k * (on @ turn_on)) / circuit.period


# ------------------------------------------------------------------
#  Periodic steady state for a given circuit and output current
# ------------------------------------------------------------------

def _off_samples(circuit, start):
    step = _halves(circuit)["step"]
    samples = [start]
    for _ in range(OFF_SAMPLES):
        samples.append(step @ samples[-1])
    return np.array(samples)


def _peak(circuit, start, samples):
    a_off = _halves(circuit)["a_off"]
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


def periodic_state(circuit, io, phi, guess=None, light=False):
    """Periodic steady state of the drain for a given output current.
    guess, a start state, is the first guess of a drain model's Newton
    solve, and light asks a drain model for a light state (_model_state)."""
    if not circuit.linear:
        return _model_periodic(circuit, io, phi, guess, light)
    start = _periodic_map(circuit) @ _drive(circuit, io, phi)
    return _state(circuit, io, phi, start)


def _state(circuit, io, phi, start):
    turn_on = _halves(circuit)["off"] @ start

    mean = _harmonic(circuit, start, turn_on, 0).real
    first = 2j * _harmonic(circuit, start, turn_on, 1)
    second = 2j * _harmonic(circuit, start, turn_on, 2)

    square_off, square_on = _squares(circuit)
    on_square = (square_on @ np.outer(turn_on, turn_on).ravel()).reshape(5, 5) / circuit.period
    off_square = (square_off @ np.outer(start, start).ravel()).reshape(5, 5) / circuit.period
    feed_square = on_square[I_FEED, I_FEED] + off_square[I_FEED, I_FEED]
    samples = _off_samples(circuit, start)[:, V_DRAIN]

    return _steady_state(circuit, io, phi, start, turn_on, mean, first, second,
                         p_switch = float(on_square[V_DRAIN, V_DRAIN]) / circuit.rs,
                         p_feed   = circuit.r1 * float(feed_square),
                         peak     = _peak(circuit, start, samples),
                         trough   = float(samples.min()))


def _steady_state(circuit, io, phi, start, turn_on, mean, first, second, p_switch, p_feed, peak,
                  trough):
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


def loaded_state(circuit, impedance):
    """Periodic steady state with the branch current set by the branch
    impedance at the fundamental (no class-E conditions)."""
    if not impedance.real > 0:
        raise ClassEError(f"the branch impedance needs a positive real part, got {impedance}")
    if not circuit.linear:
        return _model_loaded(circuit, impedance)

    periodic = _periodic_map(circuit)
    first = _harmonic_map(circuit, periodic, 1)

    # drain fundamental minus Z times the branch phasor, both linear in the drive
    phasor = np.array([1j, 1.0, 0.0])
    rows = 2j * first[V_DRAIN] - impedance * phasor
    lhs = np.array([[rows[0].real, rows[1].real], [rows[0].imag, rows[1].imag]])
    rhs = -np.array([rows[2].real, rows[2].imag]) * circuit.vdd
    sine, cosine = np.linalg.solve(lhs, rhs)

    io = math.hypot(sine, cosine)
    phi = math.atan2(sine, cosine)
    return periodic_state(circuit, io, phi)


def _harmonic_map(circuit, periodic, k):
    off_half = _halves(circuit)["off"]
    off, on = _halves(circuit)["fourier"][k]
    return (off @ periodic + (-1) ** k * (on @ off_half @ periodic)) / circuit.period


def waveform(state, points=200):
    """Drain voltage and feed current over one period, from t = 0."""
    circuit = state.circuit
    if not circuit.linear:
        times, values = _model_waveform(state, points)
        return times, values[:, I_FEED], values[:, V_DRAIN]
    halves = _halves(circuit)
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


# ------------------------------------------------------------------
#  Piecewise-linear drain models
# ------------------------------------------------------------------
#
# A drain model (ChargeLaw or Cascode) gives a linear system for each
# region, and the regions are bands of its guard, the lowest of the
# state voltages it names. Crossings of the band edges are roots of the
# closed-form solution inside the region.

Segment = namedtuple("Segment", "start length on table state")
MODES_CONDITION = 1e6     # eigenvector condition above which expm is used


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
def _regions(circuit):
    model = circuit.c
    step = circuit.period / 2 / OFF_SAMPLES
    tables = {}
    for on in (False, True):
        bands = [range(len(edges) + 1) for _, edges in model.guards(on)]
        for region in itertools.product(*bands):
            tables[on, region] = _Region(model.system(circuit, on, region),
                                         model.dissipation(circuit, on, region), step)
    return tables


def _level(z, rows):
    return min(z[row] for row in rows)


# a guard that sits on an edge belongs to the band it is moving into
def _start_region(circuit, z, on):
    model = circuit.c
    guards = model.guards(on)
    region = [bisect.bisect_right(edges, _level(z, rows)) for rows, edges in guards]
    for index, (rows, edges) in enumerate(guards):
        level = _level(z, rows)
        band = region[index]
        if band > 0 and level == edges[band - 1]:
            rates = model.system(circuit, on, tuple(region)) @ z
            if min(rates[row] for row in rows if z[row] == level) < 0:
                region[index] -= 1
    return tuple(region)


def _off_slope(circuit, z):
    return (circuit.c.system(circuit, False, _start_region(circuit, z, False)) @ z)[V_DRAIN]


def _crossing(table, z, rows, edge, inside, low, high, period):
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


def _trace(circuit, z, start, on):
    """Segments of one half period from state z at time start, and the
    state at its end. Each edge crossing starts a new segment."""
    model = circuit.c
    guards = model.guards(on)
    tables = _regions(circuit)
    half = circuit.period / 2
    step = half / OFF_SAMPLES
    region = _start_region(circuit, z, on)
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
                tau = _exit(table, z, weights, times, count, end, circuit.period)
                if tau is not None and (found is None or tau < found[0]):
                    found = (tau, target)
        else:
            for index, (rows, edges) in enumerate(guards):
                band = region[index]
                low = edges[band - 1] if band > 0 else -math.inf
                high = edges[band] if band < len(edges) else math.inf
                levels = np.append(table.levels(count, z, rows), _level(end, rows))
                outside = np.flatnonzero((levels > high) | (levels < low))
                if outside.size == 0:
                    continue
                n = outside[0]
                edge = high if levels[n] > high else low
                inside = 1.0 if edge == low else -1.0
                earlier = times[n - 1] if n > 0 else 0.0
                tau = _crossing(table, z, rows, edge, inside, earlier, times[n], circuit.period)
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
                sliding = _slide(circuit, on, region, moved, sliding)
            else:
                region = moved
        z = crossing

    raise ClassEError(f"more than {CROSSINGS_MOST} band crossings in one half period "
                      f"(L1 = {circuit.l1 * 1e9:.4g} nH, C {circuit.c})")


# sliding regions, built once for each circuit and edge
@functools.lru_cache(maxsize=1024)
def _slides(circuit):
    return {}


def _slide(circuit, on, region, moved, sliding):
    known = _slides(circuit)
    key = (on, region, moved)
    if key not in known:
        a, form, exits = sliding
        known[key] = (_Region(a, form, circuit.period / 2 / OFF_SAMPLES), exits)
    return known[key]


# first time that weights . z falls to zero, from positive
def _exit(table, z, weights, times, count, end, period):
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


def _period(circuit, start):
    off, turn_on = _trace(circuit, start, 0.0, on=False)
    on, end = _trace(circuit, turn_on, circuit.period / 2, on=True)
    return off, turn_on, on, end


def _model_harmonic(circuit, segments, k):
    total = np.zeros(circuit.c.size, dtype=complex)
    for segment in segments:
        integral = (_fourier_integral(segment.table.a, segment.length, k, circuit.omega)
                    @ segment.state)
        total += np.exp(-1j * k * circuit.omega * segment.start) * integral
    return total / circuit.period


def _model_square(circuit, segment):
    a = segment.table.a
    size = len(a)
    outer = np.outer(segment.state, segment.state).ravel()
    return (_square_integral(a, segment.length) @ outer).reshape(size, size)


# drain samples of the segments, one a step, with the end of each
def _model_samples(circuit, segments):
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


def _model_state(circuit, io, phi, start, light=False):
    """Steady state from a periodic start. A light state, for searches,
    holds only the powers at DC and at f0, the trough and the sampled peak,
    with the losses and the second harmonic left as NaN."""
    off, turn_on, on, _ = _period(circuit, start)
    segments = off + on
    samples = _model_samples(circuit, off)

    mean = _model_harmonic(circuit, segments, 0).real
    first = 2j * _model_harmonic(circuit, segments, 1)
    if light:
        return _steady_state(circuit, io, phi, start, turn_on, mean, first,
                             np.full(len(first), complex(math.nan)), math.nan, math.nan,
                             peak   = max(sample[0] for sample in samples),
                             trough = min(sample[0] for sample in samples))
    second = 2j * _model_harmonic(circuit, segments, 2)

    feed_square, dissipated = 0.0, 0.0
    for segment in segments:
        square = _model_square(circuit, segment)
        feed_square += square[I_FEED, I_FEED]
        dissipated += np.sum(segment.table.form * square)

    return _steady_state(circuit, io, phi, start, turn_on, mean, first, second,
                         p_switch = float(dissipated) / circuit.period,
                         p_feed   = circuit.r1 * float(feed_square) / circuit.period,
                         peak     = _model_peak(circuit, off, samples),
                         trough   = min(sample[0] for sample in samples))


# constant-C stand-ins for first guesses, the charge average first
def _stand_ins(circuit):
    model = circuit.c
    average = model.average(PEAK_GUESS * circuit.vdd)
    highest, lowest = model.extremes
    values = [average, highest, math.sqrt(highest * lowest)]
    values += [average * math.exp(GUESS_SHIFT * n) for n in (-8, 8, -16, 16)]
    return [Circuit(circuit.vdd, circuit.frequency, circuit.l1, c, circuit.rs, circuit.r1)
            for c in values]


def _current_scale(circuit):
    return circuit.omega * circuit.c.average(PEAK_GUESS * circuit.vdd) * circuit.vdd


def _scales(circuit, rows):
    current = _current_scale(circuit)
    return np.array([current if row in (I_FEED, SINE, COSINE) else circuit.vdd for row in rows])


def _model_periodic(circuit, io, phi, guess=None, light=False):
    model = circuit.c
    drive = _drive(circuit, io, phi)
    free = list(model.free)
    scale = _scales(circuit, free)

    def whole(x):
        z = model.extend(np.concatenate([[0.0, 0.0], drive]))
        z[free] = x * scale
        return z

    def residual(x):
        z = whole(x)
        return (_period(circuit, z)[3][free] - z[free]) / scale

    def guesses():
        if guess is not None:
            yield np.asarray(guess, dtype=float)[free] / scale
        for stand_in in _stand_ins(circuit):
            try:
                yield model.extend(_periodic_map(stand_in) @ drive)[free] / scale
            except ClassEError:
                continue

    for first in guesses():
        try:
            result = optimize.root(residual, first, method="hybr")
        except ClassEError:
            continue
        if result.success and max(abs(result.fun)) < 1e-10:
            return _model_state(circuit, io, phi, whole(result.x), light)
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
        off, _, on, end = _period(circuit, z)
        first = 2j * _model_harmonic(circuit, off + on, 1)
        error = (first[V_DRAIN] - impedance * first[SINE]) / circuit.vdd
        periodic = (end[list(model.free)] - z[list(model.free)]) / scale[:len(model.free)]
        return list(periodic) + [error.real, error.imag]

    for stand_in in _stand_ins(circuit):
        try:
            guess = model.extend(loaded_state(stand_in, impedance).start)[unknown] / scale
        except (ClassEError, np.linalg.LinAlgError):
            continue
        result = optimize.root(residual, guess, method="hybr")
        if result.success and max(abs(v) for v in result.fun) < 1e-10:
            start = whole(result.x)
            return _model_state(circuit, math.hypot(start[SINE], start[COSINE]),
                                math.atan2(start[SINE], start[COSINE]), start)
    raise ClassEError(f"no loaded periodic state found for L1 = {circuit.l1 * 1e9:.4g} nH, "
                      f"C {circuit.c}, Z = {impedance:.4g}")


def _model_waveform(state, points):
    circuit = state.circuit
    off, _, on, _ = _period(circuit, state.start)
    segments = off + on
    count = max(points, 4)
    times = np.arange(count) * circuit.period / count
    starts = [segment.start for segment in segments]

    values = []
    for t in times:
        segment = segments[max(bisect.bisect_right(starts, t) - 1, 0)]
        values.append(segment.table.advance(t - segment.start, segment.state))
    return times, np.array(values)


PACKET_PERIODS = 8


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
        halves = _halves(circuit)
        for _ in range(periods):
            start = halves["on"] @ z
            peaks.append(_peak(circuit, start, _off_samples(circuit, start)[:, V_DRAIN]))
            z = halves["off"] @ start
        return peaks

    z = circuit.c.extend(z)
    for _ in range(periods):
        start = _trace(circuit, z, circuit.period / 2, on=True)[1]
        off, z = _trace(circuit, start, 0.0, on=False)
        peaks.append(_model_peak(circuit, off, _model_samples(circuit, off)))
    return peaks


def on_current(state, points=400):
    """Current that the network drives into the switch over the on half,
    i_L1 - i_o, sampled evenly. The channels carry it once the drain
    capacitance has emptied at turn-on."""
    circuit = state.circuit
    count = max(points, 4)
    times = circuit.period / 2 * (1 + np.arange(count) / count)
    if circuit.linear:
        a = _system(circuit, on=True)
        states = np.array([expm(a * (t - circuit.period / 2)) @ state.turn_on for t in times])
    else:
        on = _trace(circuit, state.turn_on, circuit.period / 2, on=True)[0]
        starts = [segment.start for segment in on]
        states = []
        for t in times:
            segment = on[max(bisect.bisect_right(starts, t) - 1, 0)]
            states.append(segment.table.advance(t - segment.start, segment.state))
        states = np.array(states)
    return states[:, I_FEED] - states[:, SINE]


# drive (Io sin phi, Io cos phi) that meets (10a) and (10b) with constant C
def _linear_drive(circuit):
    periodic = _periodic_map(circuit)
    turn_on = _halves(circuit)["off"] @ periodic
    rows = np.array([turn_on[V_DRAIN], turn_on[I_FEED] - turn_on[SINE]])
    return np.linalg.solve(rows[:, :2], -rows[:, 2] * circuit.vdd)


# (10a) fixes v_d at turn-on and (10b) the feed current, so the unknowns
# are the drive and any further state of the model (the cascode mid node)
def _model_drive(circuit, guess=None, v_turn_on=0.0):
    model = circuit.c
    half = circuit.period / 2
    current = _current_scale(circuit)
    others = [row for row in model.free if row not in (I_FEED, V_DRAIN)]
    scale = np.array([current, current] + [circuit.vdd] * len(others))

    def turn_on(x):
        values = x * scale
        z = model.extend(np.array([0.0, v_turn_on, -values[0], -values[1], circuit.vdd]))
        z[others] = values[2:]
        a = model.system(circuit, False, _start_region(circuit, z, False))
        z[I_FEED] = -(a[V_DRAIN] @ z - a[V_DRAIN, I_FEED] * z[I_FEED]) / a[V_DRAIN, I_FEED]
        return z

    def residual(x):
        z = turn_on(x)
        end = _trace(circuit, z, half, on=True)[1]
        back = _trace(circuit, end, 0.0, on=False)[1]
        return (back[list(model.free)] - z[list(model.free)]) / np.array(
            [current] + [circuit.vdd] * (len(model.free) - 1))

    def guesses():
        if guess is not None:
            yield np.asarray(guess) / scale
        for stand_in in _stand_ins(circuit):
            try:
                drive = _linear_drive(stand_in)
            except (ClassEError, np.linalg.LinAlgError):
                continue
            yield np.concatenate([drive, [0.0] * len(others)]) / scale

    for first in guesses():
        try:
            result = optimize.root(residual, first, method="hybr")
        except ClassEError:
            continue
        if result.success and max(abs(v) for v in result.fun) < 1e-10:
            start = _trace(circuit, turn_on(result.x), half, on=True)[1]
            return result.x * scale, start
    raise ClassEError(f"(10a) and (10b) have no solution at L1 = {circuit.l1 * 1e9:.4g} nH "
                      f"with C {circuit.c}")


def _model_class_e(circuit, guess=None):
    unknowns, start = _model_drive(circuit, guess)
    sine, cosine = unknowns[:2]
    return _model_state(circuit, math.hypot(sine, cosine), math.atan2(sine, cosine), start)


# ------------------------------------------------------------------
#  Class-E conditions (10a) and (10b)
# ------------------------------------------------------------------

def class_e_state(circuit):
    """Periodic state that meets (10a) and (10b) for the given L1.

    Both conditions are linear in Io sin(phi) and Io cos(phi) once L1
    is fixed, so they are solved directly. With a charge law they are
    solved by Newton steps from a constant-C first guess."""
    if not circuit.linear:
        return _model_class_e(circuit)
    periodic = _periodic_map(circuit)
    turn_on = _halves(circuit)["off"] @ periodic

    rows = np.array([turn_on[V_DRAIN], turn_on[I_FEED] - turn_on[SINE]])
    try:
        sine, cosine = np.linalg.solve(rows[:, :2], -rows[:, 2] * circuit.vdd)
    except np.linalg.LinAlgError:
        raise ClassEError(f"(10a) and (10b) are singular at L1 = {circuit.l1:.4g} H") from None

    io = math.hypot(sine, cosine)
    phi = math.atan2(sine, cosine)
    start = periodic @ np.array([sine, cosine, circuit.vdd])
    return _state(circuit, io, phi, start)


# cheap figures for the branch scan: delivered power and waveform valid
def _scan_point(circuit, load=None, memory=None):
    if not circuit.linear:
        return _model_scan_point(circuit, load, memory)
    periodic = _periodic_map(circuit)
    halves = _halves(circuit)
    turn_on = halves["off"] @ periodic

    rows = np.array([turn_on[V_DRAIN], turn_on[I_FEED] - turn_on[SINE]])
    sine, cosine = np.linalg.solve(rows[:, :2], -rows[:, 2] * circuit.vdd)
    start = periodic @ np.array([sine, cosine, circuit.vdd])
    end = halves["off"] @ start

    power, resistance, loaded = _scan_power(2j * _harmonic(circuit, start, end, 1), load)
    if not loaded:
        return power, False

    # The drain must stay positive while the switch is off, and approach
    # zero from above at turn-on, or the switch's body diode would conduct.
    curvature = ((circuit.vdd - end[V_DRAIN] - circuit.r1 * end[I_FEED]) / circuit.l1
                 - circuit.omega * end[COSINE]) / circuit.c
    lowest = _off_samples(circuit, start)[:, V_DRAIN].min()
    return power, _scan_valid(circuit, power, resistance, curvature, lowest)


# memory carries the last solved drive along the scan as the next guess
def _model_scan_point(circuit, load=None, memory=None, v_turn_on=0.0):
    memory = {} if memory is None else memory
    drive, start = _model_drive(circuit, memory.get("drive"), v_turn_on)
    memory["drive"] = drive

    off, end, on, _ = _period(circuit, start)
    power, resistance, loaded = _scan_power(2j * _model_harmonic(circuit, off + on, 1), load)
    if not loaded:
        return power, False

    # the curvature rule only applies where the drain reaches zero
    system = circuit.c.system(circuit, False, _start_region(circuit, end, False))
    curvature = (system @ (system @ end))[V_DRAIN] if v_turn_on == 0 else 0.0
    lowest = min(sample[0] for sample in _model_samples(circuit, off))
    return power, _scan_valid(circuit, power, resistance, curvature, lowest)


# branch power from the first harmonic, times the port share of the load
def _scan_power(first, load):
    v1, i1 = complex(first[V_DRAIN]), complex(first[SINE])
    power = 0.5 * (v1 * i1.conjugate()).real
    resistance = (v1 / i1).real if i1 != 0 else -1.0
    if load is not None and resistance > 0:
        try:
            power *= load(resistance)
        except ValueError:
            return power, resistance, False
    return power, resistance, True


def _scan_valid(circuit, power, resistance, curvature, lowest):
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


def _circuit(vdd, frequency, c, rs, q, l1):
    return Circuit(vdd, frequency, l1, c, rs, feed_resistance(frequency, l1, q))


# a law stands in by its charge average over a typical swing
def _nominal(c, vdd):
    return c.average(PEAK_GUESS * vdd) if isinstance(c, DRAIN_MODELS) else c


def _describe(c):
    if isinstance(c, DRAIN_MODELS):
        return f"C {c}"
    return f"C = {c * 1e15:.1f} fF"


def _check_inputs(**values):
    for name, value in values.items():
        if value is None or isinstance(value, DRAIN_MODELS):
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ClassEError(f"{name} must be a positive number, got {value!r}")


@functools.lru_cache(maxsize=256)
def branch(vdd, frequency, c, rs, q=None, load=None):
    """Scan L1 from a near-infinite feed downward and return the rising part
    of the delivered power."""
    _check_inputs(vdd=vdd, frequency=frequency, c=c, rs=rs, q=q)
    omega = 2 * math.pi * frequency
    nominal = _nominal(c, vdd)
    resonant = 1 / (omega ** 2 * nominal)
    top = resonant / (Q_MODEL_LOW if isinstance(c, DRAIN_MODELS) else Q_FEED_LOW) ** 2
    bottom = resonant / Q_FEED_HIGH ** 2

    count = int(math.ceil(math.log10(top / bottom) * BRANCH_STEPS)) + 1
    grid = np.geomspace(top, bottom, count)

    memory = {}

    def point(l1):
        try:
            return _scan_point(_circuit(vdd, frequency, c, rs, q, l1), load, memory)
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
            f"{_describe(c)} is too large for Rs = {rs:.3g} ohm: no L1 gives a valid "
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


POINTS = ("exact", "best", "nearest")


def solve(vdd, frequency, power, c, rs, q=None, load=None, iterations=100, point="exact",
          shunt=0.0, start=None):
    """Class-E solution for L1, Io and phi at a given delivered power.

    load(r_branch) is the fraction of the branch power that reaches the
    output, 1 when omitted. shunt is a linear capacitance added to the
    drain, so that the total drain C can exceed the switch's own.

    point names the kind of solution, and no other kind is ever returned:
      exact    (8) to (11), refused where (10a) and (10b) cannot hold at
               the power
      best     the periodic solution of (8), (9) and (11) with the highest
               drain efficiency at the power, (10a) and (10b) left open
               (see _best; start, a SteadyState, seeds its search)
      nearest  (10b) and (11) with the least drain voltage at turn-on, for
               a drain model (see _nearest); where an exact point reaches
               the power, that is the point, and its kind says exact

    The exact root of (11) is taken on the part of the L1 range where the
    delivered power rises with L1. Above its maximum the loss of a finite-Q
    L1 dominates, and that second root is never used."""
    if point not in POINTS:
        raise ClassEError(f"point must be one of {', '.join(POINTS)}, got {point!r}")
    _check_inputs(vdd=vdd, frequency=frequency, power=power, c=c, rs=rs, q=q)
    if not (isinstance(shunt, (int, float)) and math.isfinite(shunt) and shunt >= 0):
        raise ClassEError(f"shunt must be a capacitance of at least 0, got {shunt!r}")
    c = with_shunt(c, shunt)

    if point == "best":
        return replace(_best(vdd, frequency, power, c, rs, q, load, start, iterations),
                       kind="best")
    if point == "nearest":
        if not isinstance(c, DRAIN_MODELS):
            raise ClassEError("the nearest point needs a drain model (ChargeLaw or Cascode)")
        found = None
        try:
            found = branch(vdd, frequency, c, rs, q, load)
        except ClassEError:
            pass
        if found is None or power > found.p_high:
            return replace(_nearest(vdd, frequency, power, c, rs, q, load, found),
                           kind="nearest")

    try:
        found = branch(vdd, frequency, c, rs, q, load)
    except ClassEError as error:
        raise NoExactPoint(f"{error}, so no exact class-E point exists (0 mW with (10a) and "
                           f"(10b) held)", 0.0) from None

    if power > found.p_high:
        raise NoExactPoint(
            f"{_describe(c)} is too small for {power * 1e3:.3g} mW: an exact class-E point, "
            f"with (10a) and (10b) held, delivers at most {found.p_high * 1e3:.3g} mW at any "
            f"L1 (Rs = {rs:.3g} ohm)", found.p_high)
    if power < found.p_low:
        raise ClassEError(
            f"{_describe(c)} is too large for {power * 1e3:.3g} mW: "
            f"no L1 gives less than {found.p_low * 1e3:.3g} mW "
            f"(smallest valid L1 {found.l1_low * 1e9:.3g} nH, Rs = {rs:.3g} ohm)")

    memory = {}

    def excess(x):
        circuit = _circuit(vdd, frequency, c, rs, q, math.exp(x))
        return _scan_point(circuit, load, memory)[0] - power

    try:
        x = optimize.brentq(excess, math.log(found.l1_low), math.log(found.l1_high),
                            xtol=1e-12, maxiter=iterations)
    except (RuntimeError, ValueError) as error:
        raise ConvergenceError(f"L1 did not converge for {power * 1e3:.3g} mW, "
                               f"{_describe(c)}: {error}") from None

    # brentq already holds (11) to its tolerance, and the law's class-E
    # state is found by Newton steps, so only the linear case is polished
    circuit = _circuit(vdd, frequency, c, rs, q, math.exp(x))
    if not circuit.linear:
        return replace(_model_class_e(circuit, memory.get("drive")), kind="exact")
    return replace(_polish(class_e_state(circuit), power, q, load, iterations), kind="exact")


def with_shunt(c, shunt):
    """Drain C with a linear shunt added: a capacitance, a ChargeLaw with the
    shunt in every region, or a Cascode with it on the drain node."""
    if not shunt:
        return c
    if isinstance(c, Cascode):
        return replace(c, drain=c.drain + shunt)
    if isinstance(c, ChargeLaw):
        return c.plus(shunt)
    return c + shunt


# ------------------------------------------------------------------
#  Nearest point where (10a) cannot hold
# ------------------------------------------------------------------

def _nearest(vdd, frequency, power, c, rs, q, load, found=None):
    """Periodic state that meets (10b) and (11) with the least drain
    voltage at turn-on, for a drain model whose exact class-E point
    delivers too little. At that voltage the highest power over L1 just
    reaches the target, so the highest power is followed up in voltage
    from the top of the branch, and the crossing is then closed in on."""
    memory = {}

    def delivered(x, v_turn_on):
        circuit = _circuit(vdd, frequency, c, rs, q, math.exp(x))
        try:
            value, valid = _model_scan_point(circuit, load, memory, v_turn_on)
        except (ClassEError, np.linalg.LinAlgError):
            return 0.0
        return value if valid else 0.0

    # highest power near x, by parabolas through three points
    def highest(x, v_turn_on):
        known = {}

        def at(point):
            if point not in known:
                known[point] = delivered(point, v_turn_on)
            return known[point]

        step = NEAREST_L1_STEP
        for _ in range(REFINE_STEPS):
            values = [at(x + k * step) for k in (-1, 0, 1)]
            if values[1] >= max(values[0], values[2]):
                if step <= NEAREST_L1_TOLERANCE:
                    return values[1], x
                curve = values[0] - 2 * values[1] + values[2]
                shift = 0.5 * step * (values[0] - values[2]) / curve if curve < 0 else 0.0
                x, step = x + shift, step / 4
            else:
                x += step if values[2] > values[0] else -step
        return at(x), x

    # start from the top of the branch, or the best of a coarse grid
    most = NEAREST_STEPS * NEAREST_STEP * vdd
    if found is not None:
        x = math.log(found.l1_high)
    else:
        resonant = 1 / ((2 * math.pi * frequency) ** 2 * _nominal(c, vdd))
        grid = np.linspace(math.log(resonant / NEAREST_Q_LOW ** 2),
                           math.log(resonant / NEAREST_Q_HIGH ** 2), NEAREST_POINTS)
        x = max(grid, key=lambda point: delivered(point, most))

    # the highest turn-on voltage first, so that a refusal costs little
    high_power, x = highest(x, most)
    if high_power < power:
        best = f"{found.p_high * 1e3:.3g} mW with (10a), and " if found else ""
        raise ClassEError(
            f"{_describe(c)} is too small for {power * 1e3:.3g} mW: at most {best}no L1 "
            f"reaches it with up to {most:.2f} V on the drain at turn-on (Rs = {rs:.3g} ohm)")

    # false position (Illinois) on the highest power against the voltage
    lower, upper = 0.0, most
    low_power = found.p_high if found is not None else 0.0
    side = 0
    for _ in range(NEAREST_PASSES):
        v_turn_on = lower + (upper - lower) * (power - low_power) / (high_power - low_power)
        value, x = highest(x, v_turn_on)
        if abs(value - power) < NEAREST_POWER_TOLERANCE * power:
            break
        if value < power:
            lower, low_power = v_turn_on, value
            if side < 0:
                high_power = power + 0.5 * (high_power - power)
            side = -1
        else:
            upper, high_power = v_turn_on, value
            if side > 0:
                low_power = power - 0.5 * (power - low_power)
            side = 1

    # The power exactly, by the voltage at that L1. A failed Newton solve
    # counts as no power, so the bracket is kept narrow to step over none.
    def excess(v):
        return delivered(x, v) - power

    width = NEAREST_STEP * vdd / 8
    for _ in range(6):
        lower, upper = max(0.0, v_turn_on - width), v_turn_on + width
        if excess(lower) < 0 <= excess(upper):
            break
        width *= 2
    try:
        v_turn_on = optimize.brentq(excess, lower, upper, xtol=1e-12, maxiter=REFINE_STEPS * 2)
        circuit = _circuit(vdd, frequency, c, rs, q, math.exp(x))
        unknowns, start = _model_drive(circuit, memory.get("drive"), v_turn_on)
    except (ValueError, RuntimeError, ClassEError) as error:
        raise ConvergenceError(f"the nearest class-E point did not converge for "
                               f"{power * 1e3:.3g} mW, {_describe(c)}: {error}") from None
    sine, cosine = unknowns[:2]
    return _model_state(circuit, math.hypot(sine, cosine), math.atan2(sine, cosine), start)


# ------------------------------------------------------------------
#  Best periodic point where (10a) and (10b) are left open
# ------------------------------------------------------------------

BEST_STARTS     = (0.7, 1.0, 1.4)   # q of the cold starts
BEST_SIMPLEX    = (0.15, 0.15)      # first simplex of a cold start, log L1 and phase
BEST_NEAR       = (0.03, 0.03)      # and of a start from a nearby point
BEST_SAME       = (0.005, 0.005)    # and from nearly the same circuit
BEST_SAME_SHIFT = 0.01              # Rs and charge-average C within this of the start's
BEST_L1_TOLERANCE = 2e-3            # in the log of L1, and the phase in rad
BEST_TOLERANCE  = 1e-5              # drain efficiency
BEST_POWER_TOLERANCE = 1e-9
ROOT_STEP       = 1.2               # Io step while bracketing the power
ROOT_SECANT     = 0.01              # first secant step without a nearby slope
ROOT_TOLERANCE  = 1e-7              # port power inside the search
ROOT_STEPS      = 30


def port_power(state, load=None):
    """Branch power times the share of it that load passes to the port."""
    if load is None or not state.r_branch > 0:
        return state.p_branch
    return state.p_branch * load(state.r_branch)


def _best(vdd, frequency, power, c, rs, q, load, start=None, iterations=100):
    """Periodic state of (8), (9) and (11) with the highest drain efficiency
    (port power over DC power) at the given port power.

    At each L1 and phase the output current Io is set for the power, at
    the lower of its two roots, where the power still rises with Io. The
    efficiency is then maximised over L1 and the phase by Nelder-Mead,
    because the banded sg13_hv channel puts kinks into it that defeat a
    gradient search. A point whose drain falls below 0 V in the off half
    counts as no solution, because the switch's body diode would clamp it
    there. A start that gives no point at the power, or a search that
    fails, is followed by the next start."""
    omega = 2 * math.pi * frequency
    nominal = _nominal(c, vdd)
    resonant = 1 / (omega ** 2 * nominal)
    memory, reached = {}, [0.0]

    def delivered(circuit, io, phi):
        try:
            state = periodic_state(circuit, io, phi, memory.get("start"), light=True)
            value = port_power(state, load)
        except (ClassEError, np.linalg.LinAlgError, ValueError):
            return None
        if not (math.isfinite(value) and state.p_dc > 0):
            return None
        memory["start"] = state.start
        if state.trough >= -1e-6 * vdd:
            reached[0] = max(reached[0], value)
        return value, state

    # Lower root in Io of the port power, and the slope of the power there,
    # or None. Secant steps first, from the slope of a nearby point, then
    # a bracket walk from the guess.
    def at_power(x, guess, slope=None, tolerance=ROOT_TOLERANCE):
        circuit = _circuit(vdd, frequency, c, rs, q, resonant * math.exp(x[0]))
        known = {}

        def excess(io):
            if io not in known:
                found = delivered(circuit, io, x[1])
                known[io] = (-power, None) if found is None else (found[0] - power, found[1])
            return known[io][0]

        def accepted(io, rise):
            state = known[io][1]
            if rise > 0 and state is not None and state.trough >= -1e-6 * vdd:
                return state, rise
            return None

        a, value_a = guess, excess(guess)
        b = a - value_a / slope if slope and slope > 0 else a * (1 + ROOT_SECANT)
        b = b if b > 0 else a * (1 + ROOT_SECANT)
        value_b = excess(b)
        for _ in range(ROOT_STEPS):
            if abs(value_b) <= tolerance * power or value_b == value_a:
                break
            step = value_b * (b - a) / (value_b - value_a)
            if not 0 < b - step:
                break
            a, value_a, b = b, value_b, b - step
            value_b = excess(b)
        if abs(value_b) <= tolerance * power and a != b:
            found = accepted(b, (value_b - value_a) / (b - a))
            if found:
                return found

        io, value = guess, excess(guess)
        bracket = None
        for _ in range(ROOT_STEPS):
            if value >= 0:
                lower = io / ROOT_STEP
                if excess(lower) < 0:
                    bracket = (lower, io)
                    break
                io, value = lower, excess(lower)
            else:
                upper = io * ROOT_STEP
                if excess(upper) >= 0:
                    bracket = (io, upper)
                    break
                if excess(upper) < value:
                    return None
                io, value = upper, excess(upper)
        if bracket is None:
            return None
        try:
            io = optimize.brentq(excess, *bracket, xtol=1e-15, rtol=tolerance / 10, maxiter=100)
        except (ValueError, RuntimeError):
            return None
        if abs(excess(io)) > tolerance * power:
            return None
        low, high = bracket
        return accepted(io, (excess(high) - excess(low)) / (high - low))

    # efficiency at the power, 0 where there is no point
    points = {}

    def loss(x):
        key = (float(x[0]), float(x[1]))
        if key not in points:
            known = [k for k in points if points[k]]
            if known:
                nearest = points[min(known, key=lambda k: abs(k[0] - key[0]) + abs(k[1] - key[1]))]
                points[key] = at_power(key, nearest[0].io, nearest[1])
            else:
                points[key] = at_power(key, memory["io"])
        found = points[key]
        return 0.0 if found is None else -port_power(found[0], load) / found[0].p_dc

    def search(x0, io, steps):
        points.clear()
        memory["io"] = io
        simplex = [x0, x0 + [steps[0], 0.0], x0 + [0.0, steps[1]]]
        if all(loss(x) == 0.0 for x in simplex):
            return None
        result = optimize.minimize(
            loss, x0, method="Nelder-Mead",
            options={"initial_simplex": simplex, "xatol": BEST_L1_TOLERANCE,
                     "fatol": BEST_TOLERANCE, "maxiter": iterations,
                     "maxfev": 3 * iterations})
        found = points.get((float(result.x[0]), float(result.x[1])))
        if not result.success or found is None:
            return None
        found = at_power(result.x, found[0].io, found[1], BEST_POWER_TOLERANCE)
        if found is None:
            return None
        state = found[0]
        return periodic_state(state.circuit, state.io, state.phi, state.start)

    def seed(state):
        return np.array([math.log(state.circuit.l1 / resonant), state.phi]), state.io

    # the exact point of the highest power first, then a drive that meets
    # (10a) and (10b) with the constant-C stand-in at a few L1
    def cold():
        try:
            top = branch(vdd, frequency, c, rs, q, load).l1_high
            yield seed(class_e_state(_circuit(vdd, frequency, c, rs, q, top)))
        except (ClassEError, np.linalg.LinAlgError):
            pass
        for q_feed in BEST_STARTS:
            l1 = resonant / q_feed ** 2
            stand_in = Circuit(vdd, frequency, l1, nominal, rs, feed_resistance(frequency, l1, q))
            try:
                sine, cosine = _linear_drive(stand_in)
            except (ClassEError, np.linalg.LinAlgError):
                continue
            yield np.array([math.log(l1 / resonant), math.atan2(sine, cosine)]), math.hypot(
                sine, cosine)

    # The optimum is flat to 1e-5 in efficiency over about 1 % of L1, so a
    # wide simplex from nearly the same circuit lands anywhere in it, and
    # the sizing's passes would never settle on one drain peak.
    found = None
    if start is not None:
        shift = max(abs(start.circuit.rs / rs - 1),
                    abs(_nominal(start.circuit.c, vdd) / nominal - 1))
        found = search(*seed(start), BEST_SAME if shift < BEST_SAME_SHIFT else BEST_NEAR)
    if found is None:
        for x0, io in cold():
            found = search(x0, io, BEST_SIMPLEX)
            if found is not None:
                break

    if found is None and reached[0] >= power:
        raise ConvergenceError(f"the best periodic point did not converge for "
                               f"{power * 1e3:.3g} mW, {_describe(c)} (Rs = {rs:.3g} ohm)")
    if found is None:
        raise ClassEError(
            f"{_describe(c)} is too small for {power * 1e3:.3g} mW: no periodic point of (8), "
            f"(9) and (11) reaches it, the search found at most {reached[0] * 1e3:.3g} mW "
            f"with the drain above 0 V (Rs = {rs:.3g} ohm)")
    return found


# (10a), (10b) and (11) in L1, Io and phi, from the bracketed solution
def _polish(state, power, q, load, iterations):
    base = state.circuit
    scale = np.array([base.l1, state.io, 1.0])

    def residual(x):
        l1, io, phi = x * scale
        if l1 <= 0:
            return [1e3, 1e3, 1e3]
        circuit = _circuit(base.vdd, base.frequency, base.c, base.rs, q, l1)
        trial = periodic_state(circuit, io, phi)
        fraction = 1.0 if load is None else load(trial.r_branch)
        return [trial.v_turn_on / base.vdd,
                trial.slope_turn_on * base.period / base.vdd,
                (trial.p_dc - trial.p_switch - trial.p_feed) * fraction / power - 1]

    start = np.array([1.0, 1.0, state.phi])
    result = optimize.root(residual, start, method="hybr", options={"maxfev": iterations})
    if not result.success or max(abs(v) for v in result.fun) > 1e-8:
        raise ConvergenceError(f"class-E conditions did not converge near L1 = "
                               f"{base.l1 * 1e9:.4g} nH: {result.message}")

    l1, io, phi = result.x * scale
    circuit = _circuit(base.vdd, base.frequency, base.c, base.rs, q, l1)
    return periodic_state(circuit, io, phi)


def largest_c(vdd, frequency, power, rs, q=None, load=None, steps=40):
    """Largest drain capacitance for which the solver still finds an L1."""
    _check_inputs(vdd=vdd, frequency=frequency, power=power, rs=rs, q=q)

    def solver(c):
        return solve(vdd, frequency, power, c, rs, q, load)

    def solvable(c):
        try:
            solver(c)
            return True
        except ClassEError:
            return False

    # the ideal infinite-feed capacitance is a lower bound of the range
    low = power / (math.pi * 2 * math.pi * frequency * vdd ** 2)
    for _ in range(steps):
        if solvable(low):
            break
        low *= 1.5
    else:
        raise ClassEError(f"no drain capacitance solves {power * 1e3:.3g} mW with Rs = {rs:.3g} ohm")

    high = 2 * low
    for _ in range(steps):
        if not solvable(high):
            break
        low, high = high, 2 * high
    else:
        raise ClassEError("no upper limit of the drain capacitance found")

    return _geometric_bisection(solvable, low, high, steps)


# geometric bisection: solvable(low) holds and solvable(high) does not
def _geometric_bisection(solvable, low, high, steps, tolerance=0.0):
    for _ in range(steps):
        if high / low < 1 + tolerance:
            break
        middle = math.sqrt(low * high)
        if solvable(middle):
            low = middle
        else:
            high = middle
    return low


def largest_scale(vdd, frequency, power, rs, shape, q=None, load=None, steps=40, tolerance=0.05):
    """Largest factor below 1 on the charge law shape, which itself is too
    large, for which the solver still finds an exact class-E point, to
    within tolerance."""
    _check_inputs(vdd=vdd, frequency=frequency, power=power, rs=rs, q=q)

    # an exact point exists where the branch spans the power
    def solvable(factor):
        try:
            found = branch(vdd, frequency, shape.scaled(factor), rs, q, load)
        except ClassEError:
            return False
        return found.p_low <= power <= found.p_high

    low, high = 0.5, 1.0
    for _ in range(steps):
        if solvable(low):
            break
        low, high = low / 2, low
    else:
        raise ClassEError(f"no scale of C {shape} solves {power * 1e3:.3g} mW "
                          f"with Rs = {rs:.3g} ohm")

    return _geometric_bisection(solvable, low, high, steps, tolerance)
