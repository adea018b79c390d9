# ------------------------------------------------------------------
#  test_drain.py   piecewise-linear drain models of the solver
# ------------------------------------------------------------------

import math

# powtank first, so that its BLAS thread setting precedes numpy
import powtank

import numpy as np
import pytest
from scipy import integrate, optimize

from powtank import classe, network, switch
from powtank.classe import Cascode, ChargeLaw, Circuit, ClassEError
from powtank.switch import SwitchData, SwitchError

VDD   = 1.2
F0    = 2.44e9
OMEGA = 2 * math.pi * F0
T     = 1 / F0


def feed(l1):
    return classe.feed_resistance(F0, l1, 10)


# 3 fF/um below 1.26 V, 0.5 fF/um above, as the sizing tests
def stepped_table(width_um=1000.0, top=5.4, points=541):
    voltages = np.linspace(0.0, top, points)
    low, high = 3e-15 * width_um, 0.5e-15 * width_um
    charges = np.where(voltages < 1.26, low * voltages, low * 1.26 + high * (voltages - 1.26))
    return voltages, charges


# cascode of about 300 um: C_m behind a channel of 2.9 to 340 ohm
def cascode(lv_share=0.47):
    return Cascode(drain=0.57e-12, mid=2.1e-12, knee=1.29, bands=(0.64, 0.97, 1.16),
                   channel=(1 / 3.2, 1 / 7.0, 1 / 30.0, 1 / 340.0), lv_share=lv_share)


# ------------------------------------------------------------------
#  Equal regions reduce to the constant-C solution
# ------------------------------------------------------------------

C_EQUAL = 1e-12
EQUAL   = ChargeLaw((1.3,), (C_EQUAL, C_EQUAL))


def test_equal_regions_periodic_state():
    constant = classe.periodic_state(Circuit(VDD, F0, 2e-9, C_EQUAL, 3.0, feed(2e-9)), 0.03, 0.4)
    law = classe.periodic_state(Circuit(VDD, F0, 2e-9, EQUAL, 3.0, feed(2e-9)), 0.03, 0.4)

    assert law.start == pytest.approx(constant.start, rel=1e-9, abs=1e-12)
    assert law.turn_on == pytest.approx(constant.turn_on, rel=1e-9, abs=1e-12)
    for name in ("p_dc", "p_branch", "p_switch", "p_feed", "peak"):
        assert getattr(law, name) == pytest.approx(getattr(constant, name), rel=1e-9)
    assert law.v1 == pytest.approx(constant.v1, rel=1e-9)
    assert law.v2 == pytest.approx(constant.v2, rel=1e-9)


def test_equal_regions_solution():
    constant = classe.solve(VDD, F0, 10e-3, C_EQUAL, 3.0, q=10)
    law = classe.solve(VDD, F0, 10e-3, EQUAL, 3.0, q=10)

    assert law.circuit.l1 == pytest.approx(constant.circuit.l1, rel=1e-9)
    assert law.io == pytest.approx(constant.io, rel=1e-9)
    assert law.phi == pytest.approx(constant.phi, abs=1e-9)
    assert law.efficiency == pytest.approx(constant.efficiency, rel=1e-9)
    assert abs(law.v_turn_on) < 1e-9 * VDD


def test_one_region_law_is_the_constant_path():
    circuit = Circuit(VDD, F0, 2e-9, ChargeLaw.constant(C_EQUAL), 3.0)
    assert circuit.linear
    assert circuit.c == C_EQUAL


# ------------------------------------------------------------------
#  Two-region law from a stepped C(V) table
# ------------------------------------------------------------------

def test_stepped_table_law():
    voltages, charges = stepped_table()
    peak = 3.45 * VDD
    law = switch.charge_law(voltages, charges, peak)

    assert law.knees[0] == pytest.approx(1.26, abs=0.01)
    assert law.capacitances[0] == pytest.approx(3e-12, rel=5e-3)
    assert law.capacitances[1] == pytest.approx(0.5e-12, rel=5e-3)

    # charge at the knee and at the peak as in the table
    knee = law.knees[0]
    assert law.charge(knee) == pytest.approx(np.interp(knee, voltages, charges), rel=1e-9)
    assert law.charge(peak) == pytest.approx(np.interp(peak, voltages, charges), rel=1e-9)
    assert law.average(peak) == pytest.approx(switch.charge_average(voltages, charges, peak),
                                              rel=1e-9)


def test_smooth_table_is_one_region():
    voltages = np.linspace(0.0, 5.0, 201)
    charges = 1e-12 * voltages * (1 - 0.01 * voltages)
    law = switch.charge_law(voltages, charges, 4.0)
    assert not law.knees
    assert law.capacitances[0] == pytest.approx(switch.charge_average(voltages, charges, 4.0))


# ------------------------------------------------------------------
#  Knee crossings
# ------------------------------------------------------------------

# off-state reference with the knee as an event, region by region
def reference_crossings(state, law):
    circuit = state.circuit
    times, start, t = [], state.start[:2], 0.0
    region = law.region(start[1])
    while t < T / 2:
        c = law.capacitances[region]

        def rates(time, x):
            output = state.io * math.sin(OMEGA * time + state.phi)
            return [(VDD - x[1] - circuit.r1 * x[0]) / circuit.l1, (x[0] - output) / c]

        def knee(time, x):
            return x[1] - law.knees[0]

        knee.terminal = True
        solution = integrate.solve_ivp(rates, (t, T / 2), start, method="DOP853", events=knee,
                                       rtol=1e-12, atol=1e-15, max_step=T / 4000)
        if not solution.t_events[0].size or solution.t_events[0][0] >= T / 2:
            break
        t = solution.t_events[0][0]
        times.append(t)
        start = solution.y_events[0][0]
        region = 1 - region
    return times


def test_knee_crossed_twice():
    law = ChargeLaw((1.3,), (2e-12, 0.5e-12))
    circuit = Circuit(VDD, F0, 2e-9, law, 3.0, feed(2e-9))
    state = classe.class_e_state(circuit)
    segments, _ = classe._trace(circuit, state.start, 0.0, on=False)
    crossings = [segment.start for segment in segments[1:]]

    expected = reference_crossings(state, law)
    assert len(crossings) == len(expected) == 2
    assert crossings == pytest.approx(expected, abs=1e-6 * T)
    assert state.peak > 1.3


def test_law_power_balance():
    law = ChargeLaw((1.3,), (2e-12, 0.5e-12))
    state = classe.periodic_state(Circuit(VDD, F0, 2e-9, law, 3.0, feed(2e-9)), 0.03, 0.4)
    assert abs(state.balance_error) < 1e-9

    times, current, voltage = classe.waveform(state, 4000)
    assert np.mean(current) == pytest.approx(state.idc, rel=1e-3)
    assert voltage.max() == pytest.approx(state.peak, rel=1e-3)


def test_law_loaded_state_reproduces_design():
    law = ChargeLaw((1.3,), (2e-12, 0.6e-12))
    design = classe.solve(VDD, F0, 10e-3, law, 3.0, q=10)
    again = classe.loaded_state(design.circuit, design.impedance)
    assert again.io == pytest.approx(design.io, rel=1e-7)
    assert again.phi == pytest.approx(design.phi, abs=1e-7)
    assert abs(again.v_turn_on) < 1e-6 * VDD


# ------------------------------------------------------------------
#  Kinds of point where (10a) and (10b) cannot hold
# ------------------------------------------------------------------

# 900 um of the stepped table with a 10 % shunt, 14 mW at the port
NO_EXACT_POWER = 14e-3
NO_EXACT_RS    = 4.47


def no_exact_law():
    voltages, charges = stepped_table(900.0)
    cds = switch.charge_average(voltages, charges, 4.5)
    return switch.charge_law(voltages, charges, 4.5).plus(cds / 9)


def port_load():
    return network.PortLoad(F0, 10)


def test_refused_by_default():
    law, load = no_exact_law(), port_load()
    most = classe.branch(VDD, F0, law, NO_EXACT_RS, 10, load).p_high
    assert 0.5 * NO_EXACT_POWER < most < NO_EXACT_POWER

    with pytest.raises(classe.NoExactPoint, match="too small") as refusal:
        classe.solve(VDD, F0, NO_EXACT_POWER, law, NO_EXACT_RS, q=10, load=load)
    assert refusal.value.most == pytest.approx(most, rel=1e-12)
    assert f"at most {most * 1e3:.3g} mW" in str(refusal.value)
    with pytest.raises(classe.NoExactPoint):
        classe.solve(VDD, F0, NO_EXACT_POWER, law, NO_EXACT_RS, q=10, load=load, point="exact")


def test_nearest_point():
    law, load = no_exact_law(), port_load()
    state = classe.solve(VDD, F0, NO_EXACT_POWER, law, NO_EXACT_RS, q=10, load=load,
                         point="nearest")
    assert state.kind == "nearest"
    assert 0.01 * VDD < state.v_turn_on < 0.5 * VDD
    assert abs(state.slope_turn_on) * T < 1e-8 * VDD
    assert state.p_branch * load(state.r_branch) == pytest.approx(NO_EXACT_POWER, rel=1e-8)


@pytest.fixture(scope="module")
def best_and_nearest():
    law, load = no_exact_law(), port_load()
    best = classe.solve(VDD, F0, NO_EXACT_POWER, law, NO_EXACT_RS, q=10, load=load, point="best")
    nearest = classe.solve(VDD, F0, NO_EXACT_POWER, law, NO_EXACT_RS, q=10, load=load,
                           point="nearest")
    return best, nearest, load


def test_best_point_conditions(best_and_nearest):
    state, _, load = best_and_nearest
    circuit = state.circuit
    assert state.kind == "best"

    # (8) one period from the start comes back to it, (9) the off half ends at turn-on
    off, turn_on, on, end = classe._period(circuit, state.start)
    assert end[:2] == pytest.approx(state.start[:2], rel=1e-8, abs=1e-10)
    assert turn_on[:2] == pytest.approx(state.turn_on[:2], rel=1e-8, abs=1e-10)

    # (11) at the port, and the DC power split without rest
    assert classe.port_power(state, load) == pytest.approx(NO_EXACT_POWER, rel=1e-8)
    assert abs(state.balance_error) < 1e-9
    assert circuit.r1 == pytest.approx(OMEGA * circuit.l1 / 10, rel=1e-12)

    # (10a) and (10b) open, the drain never below 0 V while off
    assert state.v_turn_on > 0.01 * VDD
    assert state.trough >= -1e-6 * VDD


def test_best_point_efficiency(best_and_nearest):
    state, nearest, load = best_and_nearest
    efficiency = classe.port_power(state, load) / state.p_dc

    # the network's own loss split gives the same port power
    tail = network.design(state.r_branch, state.x_branch, F0, 10)
    assert tail.losses(state.v1)["port"] / state.p_dc == pytest.approx(efficiency, rel=1e-6)

    # mean feed current from the waveform
    times, current, _ = classe.waveform(state, 4000)
    assert VDD * np.mean(current) == pytest.approx(state.p_dc, rel=2e-3)

    nearest_efficiency = classe.port_power(nearest, load) / nearest.p_dc
    assert efficiency >= nearest_efficiency
    assert 0.15 < efficiency < 0.45


# L1 and the phase moved off the best point, Io set again for the power
def test_best_point_is_a_maximum(best_and_nearest):
    state, _, load = best_and_nearest
    efficiency = classe.port_power(state, load) / state.p_dc
    lowered = []
    for factor, turn in ((0.97, 0.0), (1.03, 0.0), (1.0, -0.03), (1.0, 0.03)):
        circuit = classe._circuit(VDD, F0, state.circuit.c, NO_EXACT_RS, 10,
                                  factor * state.circuit.l1)
        phi = state.phi + turn

        def excess(io):
            trial = classe.periodic_state(circuit, io, phi, state.start)
            return classe.port_power(trial, load) - NO_EXACT_POWER

        io = optimize.brentq(excess, 0.9 * state.io, 1.1 * state.io, xtol=1e-12)
        trial = classe.periodic_state(circuit, io, phi, state.start)
        if trial.trough >= 0:
            lowered.append(classe.port_power(trial, load) / trial.p_dc)
    assert lowered
    assert all(value < efficiency + 1e-7 for value in lowered)


def test_best_point_from_a_start(best_and_nearest):
    state, _, load = best_and_nearest
    again = classe.solve(VDD, F0, NO_EXACT_POWER, state.circuit.c, NO_EXACT_RS, q=10, load=load,
                         point="best", start=state)
    assert again.circuit.l1 == pytest.approx(state.circuit.l1, rel=1e-3)
    assert again.p_dc == pytest.approx(state.p_dc, rel=1e-6)


# the cascode of about 300 um at 8 mW, where an exact point gives at most 5.9 mW
@pytest.fixture(scope="module")
def cascode_points():
    load = port_load()
    arguments = dict(vdd=VDD, frequency=F0, power=8e-3, c=cascode(), rs=6.1, q=10, load=load)
    with pytest.raises(classe.NoExactPoint) as refusal:
        classe.solve(**arguments)
    return (classe.solve(**arguments, point="best"), classe.solve(**arguments, point="nearest"),
            refusal.value.most, load)


def test_cascode_best_point(cascode_points):
    best, nearest, most, load = cascode_points
    assert 5e-3 < most < 7e-3
    assert classe.port_power(best, load) == pytest.approx(8e-3, rel=1e-8)
    assert abs(best.balance_error) < 1e-9
    assert best.v_turn_on > 0.1 * VDD
    assert best.trough >= -1e-6 * VDD

    efficiency = classe.port_power(best, load) / best.p_dc
    assert efficiency >= classe.port_power(nearest, load) / nearest.p_dc
    assert 0.2 < efficiency < 0.4


def test_best_point_out_of_reach():
    law, load = no_exact_law(), port_load()
    with pytest.raises(ClassEError, match="no periodic point"):
        classe.solve(VDD, F0, 25e-3, law, NO_EXACT_RS, q=10, load=load, point="best")


def test_unknown_kind():
    with pytest.raises(ClassEError, match="point must be one of"):
        classe.solve(VDD, F0, 10e-3, 1e-12, 3.0, point="closest")


# ------------------------------------------------------------------
#  Packet start
# ------------------------------------------------------------------

# each half period of the linear circuit by a time-stepped reference
def reference_packet(state, periods):
    circuit = state.circuit
    c = circuit.c
    z = [0.0, VDD]
    peaks = []
    for period in range(periods):
        for on in (True, False):
            begin = period * T + (T / 2 if on else T)

            def rates(time, x, on=on):
                output = state.io * math.sin(OMEGA * time + state.phi)
                switch_current = x[1] / circuit.rs if on else 0.0
                return [(VDD - x[1] - circuit.r1 * x[0]) / circuit.l1,
                        (x[0] - output - switch_current) / c]

            solution = integrate.solve_ivp(rates, (begin, begin + T / 2), z, method="Radau",
                                           rtol=1e-10, atol=1e-13, max_step=T / 400)
            z = solution.y[:, -1]
            if not on:
                peaks.append(solution.y[1].max())
    return peaks


# class-E point at q = 1 / (w sqrt(L1 C)) = 1.44, 1 pF, Rs 0.5 ohm
def test_packet_peaks_linear():
    l1 = 1 / (OMEGA ** 2 * 1e-12 * 1.44 ** 2)
    state = classe.class_e_state(Circuit(VDD, F0, l1, 1e-12, 0.5, feed(l1)))
    peaks = classe.packet_peaks(state, 3)
    assert peaks == pytest.approx(reference_packet(state, 3), rel=1e-3)

    # L1 from rest lifts the first peak, and the packet settles on the steady one
    assert 1.05 * state.peak < peaks[0] < 1.25 * state.peak
    assert classe.packet_peaks(state, 40)[-1] == pytest.approx(state.peak, rel=1e-3)


def test_packet_peaks_equal_regions():
    constant = classe.loaded_state(Circuit(VDD, F0, 2e-9, C_EQUAL, 3.0, feed(2e-9)), 40 + 10j)
    law = classe.loaded_state(Circuit(VDD, F0, 2e-9, EQUAL, 3.0, feed(2e-9)), 40 + 10j)
    assert classe.packet_peaks(law, 3) == pytest.approx(classe.packet_peaks(constant, 3),
                                                        rel=1e-6)


# ------------------------------------------------------------------
#  Cascode model
# ------------------------------------------------------------------

# With the sg13_hv channel near a short in both states, C_m joins the drain.
def test_cascode_follows_its_law_when_fast():
    fast = Cascode(0.57e-12, 2.1e-12, 1.29, (0.64,), (1e3, 1e3), 1 - 1e-6)
    law = fast.law()
    slow = classe.periodic_state(Circuit(VDD, F0, 2e-9, law, 3.0, feed(2e-9)), 0.05, 0.3)
    quick = classe.periodic_state(Circuit(VDD, F0, 2e-9, fast, 3.0, feed(2e-9)), 0.05, 0.3)

    assert quick.p_dc == pytest.approx(slow.p_dc, rel=1e-4)
    assert quick.peak == pytest.approx(slow.peak, rel=1e-3)
    assert quick.v1 == pytest.approx(slow.v1, rel=1e-3)


def test_cascode_power_balance_and_sliding():
    circuit = Circuit(VDD, F0, 1.43e-9, cascode(), 6.1, feed(1.43e-9))
    state = classe.loaded_state(circuit, 51.3 - 5.05j)
    assert abs(state.balance_error) < 1e-9
    assert state.peak > 3.0

    # the drain falls through the bands below the mid node and rests on an edge
    assert classe._slides(circuit)
    lowest = classe.waveform(state, 2000)[2].min()
    assert lowest > 0


def test_cascode_validation():
    with pytest.raises(ClassEError, match="band edges"):
        Cascode(0.5e-12, 2e-12, 1.2, (0.8, 0.6), (1.0, 0.5, 0.1))
    with pytest.raises(ClassEError, match="conductances"):
        Cascode(0.5e-12, 2e-12, 1.2, (0.6,), (1.0,))
    with pytest.raises(ClassEError, match="share"):
        Cascode(0.5e-12, 2e-12, 1.2, (0.6,), (1.0, 0.5), lv_share=1.2)


# ------------------------------------------------------------------
#  Switch tables for the cascode
# ------------------------------------------------------------------

def linear_switch(**changes):
    voltages, charges = stepped_table(300.0)
    drain = np.linspace(0.01, 1.2, 120)
    current = drain / 5.0
    fields = dict(width_lv=300e-6, width_hv=873e-6, rs=5.0, voltages=tuple(voltages),
                  charges=tuple(charges), on_drain=tuple(drain), on_current=tuple(current),
                  on_mid=tuple(2.0 * current), channel_source=tuple(np.linspace(0, 1.5, 151)),
                  channel_conductance=tuple(0.3 * np.exp(-4 * np.linspace(0, 1.5, 151))))
    fields.update(changes)
    return SwitchData(**fields)


def test_on_resistances():
    data = linear_switch()
    assert data.split() == pytest.approx((2.0, 3.0))
    samples = 0.2 * np.sin(np.linspace(0, math.pi, 50))
    assert data.on_resistances(samples) == pytest.approx((2.0, 3.0), rel=1e-9)
    with pytest.raises(SwitchError, match="above the 240.0 mA"):
        data.on_resistances([0.1, 0.3])


def test_cascode_from_tables():
    data = linear_switch()
    peak = 4.0
    model = data.cascode_model(peak, 50e-15, 0.4)
    law = data.law(peak)
    assert model.law().capacitances == pytest.approx(law.plus(50e-15).capacitances)
    assert model.knee == law.knees[0]
    assert len(model.channel) == len(switch.BANDS) + 1
    assert all(a > b for a, b in zip(model.channel, model.channel[1:]))


@pytest.mark.parametrize("voltages, charges, message", [
    ((), (), "matching"),
    ([0.0, 1.0, "x"], [0.0, 1e-12, 2e-12], "numbers"),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 2e-12], "finite"),
    ([0.0, 1.0, 2.0], [0.0, 2e-12, 1e-12], "must rise with voltage"),
    ([0.5, 1.0, 2.0], [0.0, 1e-12, 2e-12], "above 0 V"),
])
def test_bad_charge_law_table(voltages, charges, message):
    with pytest.raises(SwitchError, match=message):
        switch.charge_law(voltages, charges, 1.5)


@pytest.mark.parametrize("changes, call, message", [
    ({"on_current": ()}, "split", "on-state sweep"),
    ({"on_current": tuple(np.linspace(0.2, 0.0, 120))}, "split", "rise"),
    ({"channel_source": tuple(np.linspace(0, 1.0, 101)),
      "channel_conductance": tuple(np.ones(101))}, "model", "span 0 V to the knee"),
])
def test_bad_cascode_tables(changes, call, message):
    data = linear_switch(**changes)
    with pytest.raises(SwitchError, match=message):
        if call == "split":
            data.split()
        else:
            data.cascode_model(4.0, 50e-15, 0.4)


def test_charge_table_only_has_no_cascode():
    voltages, charges = stepped_table()
    data = SwitchData(300e-6, 873e-6, 4.47, tuple(voltages), tuple(charges))
    assert not data.has_cascode
