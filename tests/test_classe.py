# ------------------------------------------------------------------
#  test_classe.py   known answers of the class-E solver
# ------------------------------------------------------------------

import math

# powtank first, so that its BLAS thread setting precedes numpy
import powtank

import numpy as np
import pytest
from scipy import integrate, optimize

from powtank import classe
from powtank.classe import Circuit, ClassEError

VDD   = 1.2
F0    = 2.44e9
OMEGA = 2 * math.pi * F0
POUT  = 10e-3


def ideal_shunt(power=POUT, vdd=VDD):
    return power / (math.pi * OMEGA * vdd ** 2)


# ------------------------------------------------------------------
#  Infinite feed, zero Rs: Bluetooth reference, section 2, (1) to (3)
# ------------------------------------------------------------------

# L1 = 100 uH puts q = 1 / (w sqrt(L1 C)) near 0.017.
def ideal_state():
    def excess(c):
        return classe.class_e_state(Circuit(VDD, F0, 1e-4, c, 1e-4)).p_branch - POUT

    c = optimize.brentq(excess, 50e-15, 500e-15, xtol=1e-22)
    return classe.class_e_state(Circuit(VDD, F0, 1e-4, c, 1e-4))


def test_ideal_shunt_and_load():
    state = ideal_state()
    assert state.circuit.c == pytest.approx(ideal_shunt(), rel=0.01)
    assert state.circuit.c == pytest.approx(144e-15, rel=0.01)
    assert state.r_branch == pytest.approx(0.577 * VDD ** 2 / POUT, rel=0.01)
    assert state.r_branch == pytest.approx(83.0, rel=0.01)


def test_ideal_waveform():
    state = ideal_state()
    assert state.x_branch / state.r_branch == pytest.approx(1.1525, rel=0.01)
    assert state.h2 == pytest.approx(0.517, rel=0.01)
    assert state.peak / VDD == pytest.approx(3.562, rel=0.01)
    assert state.efficiency == pytest.approx(1.0, abs=1e-4)
    assert abs(state.v_turn_on) < 1e-9 * VDD


# ------------------------------------------------------------------
#  Exact integration against a time-stepped reference
# ------------------------------------------------------------------

def test_periodic_state_matches_ode():
    circuit = Circuit(VDD, F0, 2e-9, 1e-12, 3.0, classe.feed_resistance(F0, 2e-9, 10))
    state = classe.periodic_state(circuit, 0.03, 0.4)
    half = circuit.period / 2

    def derivative(on):
        def rates(t, x):
            current, voltage = x
            output = state.io * math.sin(OMEGA * t + state.phi)
            switch = voltage / circuit.rs if on else 0.0
            return [(VDD - voltage - circuit.r1 * current) / circuit.l1,
                    (current - output - switch) / circuit.c]
        return rates

    start = state.start[:2]
    middle = integrate.solve_ivp(derivative(False), (0, half), start, method="Radau",
                                 rtol=1e-10, atol=1e-13).y[:, -1]
    end = integrate.solve_ivp(derivative(True), (half, 2 * half), middle, method="Radau",
                              rtol=1e-10, atol=1e-13).y[:, -1]

    assert middle == pytest.approx(state.turn_on[:2], rel=1e-6, abs=1e-9)
    assert end == pytest.approx(start, rel=1e-6, abs=1e-9)


def test_power_balance():
    circuit = Circuit(VDD, F0, 2e-9, 1e-12, 3.0, classe.feed_resistance(F0, 2e-9, 10))
    state = classe.periodic_state(circuit, 0.03, 0.4)
    assert abs(state.balance_error) < 1e-9

    times, current, voltage = classe.waveform(state, 4000)
    on = times >= circuit.period / 2
    assert np.mean(current) == pytest.approx(state.idc, rel=1e-3)
    assert np.mean(np.where(on, voltage ** 2, 0)) / circuit.rs == pytest.approx(state.p_switch,
                                                                              rel=1e-2)


# ------------------------------------------------------------------
#  Width trend at Rs x Cds = 1 ps, 10 mW, lossless inductors
# ------------------------------------------------------------------

# The sweep starts at 180 fF because no L1 reaches 10 mW below about
# 175 fF: the infinite-feed shunt is 144 fF, and Rs lowers the power.
TREND = [180e-15, 250e-15, 350e-15, 500e-15, 700e-15, 1000e-15]


# solutions at Rs x Cds = 1 ps, with efficiency rising and L1 falling
def rising_trend(capacitances, shunt=0.0):
    states = [classe.solve(VDD, F0, POUT, c, 1e-12 / c, shunt=shunt) for c in capacitances]
    efficiency = [s.efficiency for s in states]
    inductance = [s.circuit.l1 for s in states]

    assert all(b > a for a, b in zip(efficiency, efficiency[1:]))
    assert all(b < a for a, b in zip(inductance, inductance[1:]))
    return states, efficiency, inductance


def test_width_trend():
    states, efficiency, inductance = rising_trend(TREND)
    assert efficiency[0] == pytest.approx(0.898, abs=0.005)
    assert inductance[-1] == pytest.approx(0.944e-9, rel=0.02)

    for state in states:
        assert state.p_branch == pytest.approx(POUT, rel=1e-8)
        assert abs(state.v_turn_on) < 1e-8 * VDD
        assert abs(state.slope_turn_on) * state.circuit.period < 1e-8 * VDD
        assert abs(state.balance_error) < 1e-8


# The specification's trend over 40 to 180 fF, with a fixed shunt so that
# the total drain C can exceed Cds. With Rs x Cds at 1 ps, Cds of 40 fF has
# Rs of 25 ohm, and no exact point then gives more than 6.1 mW at any shunt
# up to 0.8 pF (5.99 mW with 300 fF), so the case stays a listed miss. The
# same trend from 80 fF holds.
SPECIFIED_TREND = [40e-15, 80e-15, 120e-15, 180e-15]
TREND_SHUNT     = 300e-15


@pytest.mark.xfail(strict=True, raises=ClassEError,
                   reason="listed miss: at Cds 40 fF the 1 ps product sets Rs to 25 ohm, and "
                          "no exact point gives more than 5.99 mW with the 300 fF shunt "
                          "(6.1 mW at any shunt up to 0.8 pF)")
def test_width_trend_specified_range():
    rising_trend(SPECIFIED_TREND, TREND_SHUNT)


def test_width_trend_with_shunt():
    states, efficiency, inductance = rising_trend(SPECIFIED_TREND[1:], TREND_SHUNT)
    assert efficiency == pytest.approx([0.7137, 0.8434, 0.9044], abs=0.002)
    assert inductance[-1] == pytest.approx(2.646e-9, rel=0.01)
    for state, cds in zip(states, SPECIFIED_TREND[1:]):
        assert state.circuit.c == pytest.approx(cds + TREND_SHUNT, rel=1e-12)
        assert abs(state.v_turn_on) < 1e-8 * VDD

    with pytest.raises(classe.NoExactPoint, match="at most 5.99 mW"):
        classe.solve(VDD, F0, POUT, 40e-15, 25.0, shunt=TREND_SHUNT)


def test_shunt_is_added_to_the_drain():
    alone = classe.solve(VDD, F0, POUT, 400e-15, 2.0)
    shunted = classe.solve(VDD, F0, POUT, 250e-15, 2.0, shunt=150e-15)
    assert shunted.circuit.l1 == pytest.approx(alone.circuit.l1, rel=1e-9)

    law = classe.ChargeLaw((1.3,), (2e-12, 0.5e-12))
    assert classe.with_shunt(law, 0.1e-12).capacitances == pytest.approx((2.1e-12, 0.6e-12))
    model = classe.Cascode(0.57e-12, 2.1e-12, 1.29, (0.64,), (0.3, 0.01))
    assert classe.with_shunt(model, 0.1e-12).drain == pytest.approx(0.67e-12)
    assert classe.with_shunt(model, 0.1e-12).mid == model.mid
    with pytest.raises(ClassEError, match="shunt"):
        classe.solve(VDD, F0, POUT, 250e-15, 2.0, shunt=-1e-15)


def test_small_width_fails():
    with pytest.raises(ClassEError, match="too small for 10 mW"):
        classe.solve(VDD, F0, POUT, 40e-15, 25.0)


def test_largest_shunt():
    rs = 1e-12 / 180e-15
    limit = classe.largest_c(VDD, F0, POUT, rs)
    assert 1e-12 < limit < 10e-12
    classe.solve(VDD, F0, POUT, 0.98 * limit, rs)
    with pytest.raises(ClassEError, match="too large"):
        classe.solve(VDD, F0, POUT, 1.05 * limit, rs)


# ------------------------------------------------------------------
#  Exact refusal and the best periodic point
# ------------------------------------------------------------------

def test_exact_refusal_names_the_most_power():
    most = classe.branch(VDD, F0, 300e-15, 3.0, 10).p_high
    assert 5e-3 < most < 20e-3
    with pytest.raises(classe.NoExactPoint) as refusal:
        classe.solve(VDD, F0, 1.2 * most, 300e-15, 3.0, q=10)
    assert refusal.value.most == pytest.approx(most, rel=1e-12)
    assert f"at most {most * 1e3:.3g} mW" in str(refusal.value)


# An exact point is one of the periodic points, so the best is never below it.
def test_best_not_below_exact():
    exact = classe.solve(VDD, F0, 20e-3, 1e-12, 2.0, q=10)
    best = classe.solve(VDD, F0, 20e-3, 1e-12, 2.0, q=10, point="best")
    assert exact.kind == "exact" and best.kind == "best"
    assert best.p_branch == pytest.approx(20e-3, rel=1e-8)
    assert abs(best.balance_error) < 1e-9
    assert best.efficiency >= exact.efficiency - 1e-9
    assert best.efficiency < 1.0


# ------------------------------------------------------------------
#  Finite-Q inductors move the solution off the closed form
# ------------------------------------------------------------------

def test_finite_q_differs():
    c = 2 * ideal_shunt()
    lossless = classe.solve(VDD, F0, POUT, c, 1e-4)
    lossy = classe.solve(VDD, F0, POUT, c, 1e-4, q=10)

    # margin: at least 15 points of efficiency and 50 % of L1
    assert lossless.efficiency == pytest.approx(1.0, abs=1e-3)
    assert lossy.efficiency < 0.85
    assert lossy.circuit.l1 > 1.5 * lossless.circuit.l1
    assert 0.15 < lossy.p_feed / lossy.p_dc < 0.30
    assert lossy.circuit.r1 == pytest.approx(OMEGA * lossy.circuit.l1 / 10)

    # the closed-form shunt has no solution once L1 has a Q of 10
    with pytest.raises(ClassEError, match="too small"):
        classe.solve(VDD, F0, POUT, ideal_shunt(), 1e-4, q=10)


# ------------------------------------------------------------------
#  Fixed circuit, load-driven steady state (model path)
# ------------------------------------------------------------------

def test_loaded_state_reproduces_design():
    design = classe.solve(VDD, F0, 20e-3, 1e-12, 2.0, q=10)
    again = classe.loaded_state(design.circuit, design.impedance)
    assert again.io == pytest.approx(design.io, rel=1e-8)
    assert again.phi == pytest.approx(design.phi, abs=1e-8)
    assert abs(again.v_turn_on) < 1e-7 * VDD


def test_loaded_state_hard_switching():
    design = classe.solve(VDD, F0, 20e-3, 1e-12, 2.0, q=10)
    heavier = classe.loaded_state(design.circuit, 1.3 * design.impedance)
    assert abs(heavier.v_turn_on) > 0.01 * VDD
    assert heavier.p_branch < design.p_branch
    assert abs(heavier.balance_error) < 1e-8


# ------------------------------------------------------------------
#  Bad inputs and non-convergence
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [
    ("vdd", -1.2), ("frequency", 0.0), ("power", -1e-3), ("c", float("nan")), ("rs", 0.0),
])
def test_bad_inputs(name, value):
    arguments = dict(vdd=VDD, frequency=F0, power=POUT, c=300e-15, rs=1.0)
    arguments[name] = value
    with pytest.raises(ClassEError, match=name):
        classe.solve(**arguments)


def test_impossible_power():
    with pytest.raises(ClassEError, match="too small for 1e\\+03 mW"):
        classe.solve(VDD, F0, 1.0, 300e-15, 1.0)


def test_non_convergence():
    with pytest.raises(ClassEError, match="did not converge"):
        classe.solve(VDD, F0, POUT, 300e-15, 1.0, iterations=2)


def test_best_non_convergence():
    with pytest.raises(ClassEError, match="did not converge"):
        classe.solve(VDD, F0, 20e-3, 1e-12, 2.0, q=10, point="best", iterations=2)


def test_bad_load_impedance():
    circuit = Circuit(VDD, F0, 2e-9, 1e-12, 2.0)
    with pytest.raises(ClassEError, match="positive real part"):
        classe.loaded_state(circuit, -5 + 3j)
