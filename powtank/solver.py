# ------------------------------------------------------------------
#  solver.py   class-E solver and drain capacitance scans
# ------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
from scipy import optimize

from powtank.circuit import Circuit, ClassEError, ConvergenceError, NoExactPoint, feed_resistance
from powtank.conditions import (REFINE_STEPS, branch, check_inputs, circuit_at, class_e_power,
                                class_e_state, describe, linear_class_e_drive,
                                model_class_e_drive, model_class_e_power, model_class_e_state,
                                nominal_capacitance)
from powtank.drain import DRAIN_MODELS, with_shunt
from powtank.piecewise import model_state, periodic_state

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
               (see _best_point; start, a SteadyState, seeds its search)
      nearest  (10b) and (11) with the least drain voltage at turn-on, for
               a drain model (see _nearest_point); where an exact point
               reaches the power, that is the point, and its kind says exact

    The exact root of (11) is taken on the part of the L1 range where the
    delivered power rises with L1. Above its maximum the loss of a finite-Q
    L1 dominates, and that second root is never used."""
    if point not in POINTS:
        raise ClassEError(f"point must be one of {', '.join(POINTS)}, got {point!r}")
    check_inputs(vdd=vdd, frequency=frequency, power=power, c=c, rs=rs, q=q)
    if not (isinstance(shunt, (int, float)) and math.isfinite(shunt) and shunt >= 0):
        raise ClassEError(f"shunt must be a capacitance of at least 0, got {shunt!r}")
    c = with_shunt(c, shunt)

    if point == "best":
        return replace(_best_point(vdd, frequency, power, c, rs, q, load, start, iterations),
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
            return replace(_nearest_point(vdd, frequency, power, c, rs, q, load, found),
                           kind="nearest")

    try:
        found = branch(vdd, frequency, c, rs, q, load)
    except ClassEError as error:
        raise NoExactPoint(f"{error}, so no exact class-E point exists (0 mW with (10a) and "
                           f"(10b) held)", 0.0) from None

    if power > found.p_high:
        raise NoExactPoint(
            f"{describe(c)} is too small for {power * 1e3:.3g} mW: an exact class-E point, "
            f"with (10a) and (10b) held, delivers at most {found.p_high * 1e3:.3g} mW at any "
            f"L1 (Rs = {rs:.3g} ohm)", found.p_high)
    if power < found.p_low:
        raise ClassEError(
            f"{describe(c)} is too large for {power * 1e3:.3g} mW: "
            f"no L1 gives less than {found.p_low * 1e3:.3g} mW "
            f"(smallest valid L1 {found.l1_low * 1e9:.3g} nH, Rs = {rs:.3g} ohm)")

    memory = {}

    def excess(x):
        circuit = circuit_at(vdd, frequency, c, rs, q, math.exp(x))
        return class_e_power(circuit, load, memory)[0] - power

    try:
        x = optimize.brentq(excess, math.log(found.l1_low), math.log(found.l1_high),
                            xtol=1e-12, maxiter=iterations)
    except (RuntimeError, ValueError) as error:
        raise ConvergenceError(f"L1 did not converge for {power * 1e3:.3g} mW, "
                               f"{describe(c)}: {error}") from None

    # brentq already holds (11) to its tolerance, and the law's class-E
    # state is found by Newton steps, so only the linear case is polished
    circuit = circuit_at(vdd, frequency, c, rs, q, math.exp(x))
    if not circuit.linear:
        return replace(model_class_e_state(circuit, memory.get("drive")), kind="exact")
    return replace(_polish_exact(class_e_state(circuit), power, q, load, iterations), kind="exact")


# (10a), (10b) and (11) in L1, Io and phi, from the bracketed solution
def _polish_exact(state, power, q, load, iterations):
    base = state.circuit
    scale = np.array([base.l1, state.io, 1.0])

    def residual(x):
        l1, io, phi = x * scale
        if l1 <= 0:
            return [1e3, 1e3, 1e3]
        circuit = circuit_at(base.vdd, base.frequency, base.c, base.rs, q, l1)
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
    circuit = circuit_at(base.vdd, base.frequency, base.c, base.rs, q, l1)
    return periodic_state(circuit, io, phi)


# ------------------------------------------------------------------
#  Nearest point where (10a) cannot hold
# ------------------------------------------------------------------

NEAREST_STEP    = 0.05    # turn-on voltage step, in VDD
NEAREST_STEPS   = 10      # so at most 0.5 VDD at turn-on
NEAREST_POINTS  = 12      # coarse L1 grid where no branch exists
NEAREST_Q_LOW   = 0.3     # q at the top and the bottom of that grid
NEAREST_Q_HIGH  = 4.0
NEAREST_L1_STEP = 0.1     # first parabola step, in the log of L1
NEAREST_L1_TOLERANCE = 0.01
NEAREST_PASSES  = 16
NEAREST_POWER_TOLERANCE = 1e-3


def _nearest_point(vdd, frequency, power, c, rs, q, load, found=None):
    """Periodic state that meets (10b) and (11) with the least drain
    voltage at turn-on, for a drain model whose exact class-E point
    delivers too little. At that voltage the highest power over L1 just
    reaches the target, so the highest power is followed up in voltage
    from the top of the branch, and the crossing is then closed in on."""
    memory = {}

    def delivered(x, v_turn_on):
        circuit = circuit_at(vdd, frequency, c, rs, q, math.exp(x))
        try:
            value, valid = model_class_e_power(circuit, load, memory, v_turn_on)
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
        resonant = 1 / ((2 * math.pi * frequency) ** 2 * nominal_capacitance(c, vdd))
        grid = np.linspace(math.log(resonant / NEAREST_Q_LOW ** 2),
                           math.log(resonant / NEAREST_Q_HIGH ** 2), NEAREST_POINTS)
        x = max(grid, key=lambda point: delivered(point, most))

    # the highest turn-on voltage first, so that a refusal costs little
    high_power, x = highest(x, most)
    if high_power < power:
        best = f"{found.p_high * 1e3:.3g} mW with (10a), and " if found else ""
        raise ClassEError(
            f"{describe(c)} is too small for {power * 1e3:.3g} mW: at most {best}no L1 "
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
        circuit = circuit_at(vdd, frequency, c, rs, q, math.exp(x))
        unknowns, start = model_class_e_drive(circuit, memory.get("drive"), v_turn_on)
    except (ValueError, RuntimeError, ClassEError) as error:
        raise ConvergenceError(f"the nearest class-E point did not converge for "
                               f"{power * 1e3:.3g} mW, {describe(c)}: {error}") from None
    sine, cosine = unknowns[:2]
    return model_state(circuit, math.hypot(sine, cosine), math.atan2(sine, cosine), start)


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


class _BestSearch:
    """State shared by the steps of _best_point: the circuit's inputs, the
    last periodic start, the highest power reached with the drain above
    0 V, and the points of the current simplex search."""

    def __init__(self, vdd, frequency, power, c, rs, q, load, iterations):
        self.vdd, self.frequency, self.power = vdd, frequency, power
        self.c, self.rs, self.q, self.load = c, rs, q, load
        self.iterations = iterations
        omega = 2 * math.pi * frequency
        self.nominal = nominal_capacitance(c, vdd)
        self.resonant = 1 / (omega ** 2 * self.nominal)
        self.start = None
        self.io = None
        self.reached = 0.0
        self.points = {}

    def delivered(self, circuit, io, phi):
        try:
            state = periodic_state(circuit, io, phi, self.start, light=True)
            value = port_power(state, self.load)
        except (ClassEError, np.linalg.LinAlgError, ValueError):
            return None
        if not (math.isfinite(value) and state.p_dc > 0):
            return None
        self.start = state.start
        if state.trough >= -1e-6 * self.vdd:
            self.reached = max(self.reached, value)
        return value, state

    def at_power(self, x, guess, slope=None, tolerance=ROOT_TOLERANCE):
        """Lower root in Io of the port power at x = (log L1 ratio, phase),
        and the slope of the power there, or None. Secant steps first, from
        the slope of a nearby point, then a bracket walk from the guess."""
        circuit = circuit_at(self.vdd, self.frequency, self.c, self.rs, self.q,
                             self.resonant * math.exp(x[0]))
        known = {}

        def excess(io):
            if io not in known:
                found = self.delivered(circuit, io, x[1])
                known[io] = ((-self.power, None) if found is None
                             else (found[0] - self.power, found[1]))
            return known[io][0]

        def accepted(io, rise):
            state = known[io][1]
            if rise > 0 and state is not None and state.trough >= -1e-6 * self.vdd:
                return state, rise
            return None

        found = self._secant_root(excess, accepted, guess, slope, tolerance)
        if found:
            return found
        return self._bracket_root(excess, accepted, guess, tolerance)

    def _secant_root(self, excess, accepted, guess, slope, tolerance):
        a, value_a = guess, excess(guess)
        b = a - value_a / slope if slope and slope > 0 else a * (1 + ROOT_SECANT)
        b = b if b > 0 else a * (1 + ROOT_SECANT)
        value_b = excess(b)
        for _ in range(ROOT_STEPS):
            if abs(value_b) <= tolerance * self.power or value_b == value_a:
                break
            step = value_b * (b - a) / (value_b - value_a)
            if not 0 < b - step:
                break
            a, value_a, b = b, value_b, b - step
            value_b = excess(b)
        if abs(value_b) <= tolerance * self.power and a != b:
            return accepted(b, (value_b - value_a) / (b - a))
        return None

    def _bracket_root(self, excess, accepted, guess, tolerance):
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
        if abs(excess(io)) > tolerance * self.power:
            return None
        low, high = bracket
        return accepted(io, (excess(high) - excess(low)) / (high - low))

    def loss(self, x):
        """Efficiency at the power, negated, 0 where there is no point."""
        key = (float(x[0]), float(x[1]))
        if key not in self.points:
            known = [k for k in self.points if self.points[k]]
            if known:
                nearest = self.points[min(known, key=lambda k: abs(k[0] - key[0])
                                          + abs(k[1] - key[1]))]
                self.points[key] = self.at_power(key, nearest[0].io, nearest[1])
            else:
                self.points[key] = self.at_power(key, self.io)
        found = self.points[key]
        return 0.0 if found is None else -port_power(found[0], self.load) / found[0].p_dc

    def simplex(self, x0, io, steps):
        """Nelder-Mead over the log L1 ratio and the phase from x0."""
        self.points.clear()
        self.io = io
        corners = [x0, x0 + [steps[0], 0.0], x0 + [0.0, steps[1]]]
        if all(self.loss(x) == 0.0 for x in corners):
            return None
        result = optimize.minimize(
            self.loss, x0, method="Nelder-Mead",
            options={"initial_simplex": corners, "xatol": BEST_L1_TOLERANCE,
                     "fatol": BEST_TOLERANCE, "maxiter": self.iterations,
                     "maxfev": 3 * self.iterations})
        found = self.points.get((float(result.x[0]), float(result.x[1])))
        if not result.success or found is None:
            return None
        found = self.at_power(result.x, found[0].io, found[1], BEST_POWER_TOLERANCE)
        if found is None:
            return None
        state = found[0]
        return periodic_state(state.circuit, state.io, state.phi, state.start)

    def seed(self, state):
        return np.array([math.log(state.circuit.l1 / self.resonant), state.phi]), state.io

    def cold_starts(self):
        """The exact point of the highest power first, then a drive that
        meets (10a) and (10b) with the constant-C stand-in at a few L1."""
        vdd, frequency, c, rs, q = self.vdd, self.frequency, self.c, self.rs, self.q
        try:
            top = branch(vdd, frequency, c, rs, q, self.load).l1_high
            yield self.seed(class_e_state(circuit_at(vdd, frequency, c, rs, q, top)))
        except (ClassEError, np.linalg.LinAlgError):
            pass
        for q_feed in BEST_STARTS:
            l1 = self.resonant / q_feed ** 2
            stand_in = Circuit(vdd, frequency, l1, self.nominal, rs,
                               feed_resistance(frequency, l1, q))
            try:
                sine, cosine = linear_class_e_drive(stand_in)
            except (ClassEError, np.linalg.LinAlgError):
                continue
            yield np.array([math.log(l1 / self.resonant), math.atan2(sine, cosine)]), math.hypot(
                sine, cosine)


def _best_point(vdd, frequency, power, c, rs, q, load, start=None, iterations=100):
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
    search = _BestSearch(vdd, frequency, power, c, rs, q, load, iterations)

    # The optimum is flat to 1e-5 in efficiency over about 1 % of L1, so a
    # wide simplex from nearly the same circuit lands anywhere in it, and
    # the sizing's passes would never settle on one drain peak.
    found = None
    if start is not None:
        shift = max(abs(start.circuit.rs / rs - 1),
                    abs(nominal_capacitance(start.circuit.c, vdd) / search.nominal - 1))
        found = search.simplex(*search.seed(start),
                               BEST_SAME if shift < BEST_SAME_SHIFT else BEST_NEAR)
    if found is None:
        for x0, io in search.cold_starts():
            found = search.simplex(x0, io, BEST_SIMPLEX)
            if found is not None:
                break

    if found is None and search.reached >= power:
        raise ConvergenceError(f"the best periodic point did not converge for "
                               f"{power * 1e3:.3g} mW, {describe(c)} (Rs = {rs:.3g} ohm)")
    if found is None:
        raise ClassEError(
            f"{describe(c)} is too small for {power * 1e3:.3g} mW: no periodic point of (8), "
            f"(9) and (11) reaches it, the search found at most {search.reached * 1e3:.3g} mW "
            f"with the drain above 0 V (Rs = {rs:.3g} ohm)")
    return found


# ------------------------------------------------------------------
#  Largest drain capacitance
# ------------------------------------------------------------------

def largest_c(vdd, frequency, power, rs, q=None, load=None, steps=40):
    """Largest drain capacitance for which the solver still finds an L1."""
    check_inputs(vdd=vdd, frequency=frequency, power=power, rs=rs, q=q)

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
    check_inputs(vdd=vdd, frequency=frequency, power=power, rs=rs, q=q)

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
