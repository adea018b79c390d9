# ------------------------------------------------------------------
#  test_model.py   class-E model of the fixed stage
# ------------------------------------------------------------------

import math
import tempfile
from dataclasses import replace

# powtank first, so that its BLAS thread setting precedes numpy
import powtank

import numpy as np
import pytest

from powtank import classe, model, network, ngspice, size
from powtank.classe import Cascode, ClassEError
from powtank.model import ModelError

VDD   = 1.2
F0    = 2.44e9
OMEGA = 2 * math.pi * F0
AREA  = 1.5e-3     # F/m2, the test's own cap_cmim law


def area_capacitance(w, l):
    return AREA * w * l


def side(capacitance):
    return math.sqrt(capacitance / AREA)


def network_netlist(l1, shunt, tail, q=None):
    """A pa_network netlist in the form that xschem writes, with each
    capacitor a square cap_cmim of the test's law. With q unset the
    inductors carry no series R. Where tail.lm is 0, C2 reaches rf_out."""
    trap_node = "rf_out" if tail.trap_at_port else "n2"
    c2_end = "n2" if tail.lm else "rf_out"
    match = [("M", "n2", "rf_out", "l_match")] if tail.lm else []
    inductors = [("1", "vdd_pa", "drain", "l_feed"), ("2", "drain", "series", "l_series"),
                 *match, ("T", trap_node, "trap", "l_trap")]
    lines = [".subckt pa_network drain vdd_pa rf_out vss",
             "*.PININFO drain:B vdd_pa:B rf_out:O vss:B"]
    for name, first, second, parameter in inductors:
        if q is None:
            lines.append(f"L{name} {first} {second} {{{parameter}}} m=1")
        else:
            lines.append(f"L{name} {first} inner{name} {{{parameter}}} m=1")
            lines.append(f"RL{name} inner{name} {second} {{omega_design*{parameter}/q_inductor}} m=1")
    for name, first, second, value in (("CSH", "drain", "vss", shunt), ("C2", "series", c2_end, tail.c2),
                                       ("CT", "trap", "vss", tail.ct)):
        lines.append(f"X{name} {first} {second} cap_cmim w={side(value):.12g} l={side(value):.12g} m=1")
    lines += [
        f".param l_feed       = {l1:.12g}",
        f".param l_series     = {tail.l2:.12g}",
        f".param l_match      = {tail.lm:.12g}" if tail.lm else "* match's series arm in C2",
        f".param l_trap       = {tail.lt:.12g}",
        f".param q_inductor   = {q or 1}",
        ".param omega_design = '2*3.14159265358979*2.44e9'",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def elements_of(text):
    return model.read_elements(text, tempfile.mkdtemp(prefix="network_"))


def values_of(text):
    return model.network_values(elements_of(text), area_capacitance)


# ------------------------------------------------------------------
#  Network netlist
# ------------------------------------------------------------------

# the drawn network, trap at rf_out, R_L 29 ohm and X -2 ohm
@pytest.fixture(scope="module")
def drawn():
    tail = network.design(45.84, -1.99, F0, 10)
    return tail, network_netlist(2.525e-9, 75e-15, tail, q=10)


def test_read_network(drawn):
    tail, text = drawn
    values = values_of(text)
    assert values.l1 == pytest.approx(2.525e-9, rel=1e-12)
    assert values.r1 == pytest.approx(OMEGA * 2.525e-9 / 10, rel=1e-9)
    assert values.shunt == pytest.approx(75e-15, rel=1e-9)
    assert values.q == pytest.approx(10, rel=1e-9)
    assert values.network.trap_at_port is tail.trap_at_port is True
    for name in ("l2", "c2", "lm", "lt", "ct"):
        assert getattr(values.network, name) == pytest.approx(getattr(tail, name), rel=1e-9)
    assert values.network.r_load == pytest.approx(tail.r_load, rel=1e-9)
    assert model.output_condition(values) == pytest.approx(45.84 - 1.99j, rel=1e-8)


# a match inductor of its own between C2 and the port reads as before
def test_read_network_with_match_inductor(drawn):
    tail, _ = drawn
    lm = network.match_elements(tail.r_load, F0)[0]
    arm = OMEGA * lm
    held = replace(tail, lm=lm, c2=1 / (OMEGA * (1 / (OMEGA * tail.c2) + arm)))
    values = values_of(network_netlist(2.525e-9, 75e-15, held, q=10))
    assert values.network.lm == pytest.approx(lm, rel=1e-9)
    assert values.network.r_load == pytest.approx(tail.r_load, rel=1e-9)
    assert model.output_condition(values) == pytest.approx(held.impedance(F0), rel=1e-8)
    assert held.impedance(F0).imag == pytest.approx(tail.impedance(F0).imag, rel=1e-9)
    assert held.impedance(F0).real == pytest.approx(tail.impedance(F0).real + held.r_lm,
                                                    rel=1e-3)


def test_two_matches(drawn):
    tail, text = drawn
    assert tail.lm == 0
    second = "LM rf_out n3 1n m=1\nRM n3 port 1 m=1\n.ends"
    with pytest.raises(ModelError, match="two matches|fit no part"):
        values_of(edited(text, ".ends", second))


def test_read_network_with_trap_at_n2():
    tail = network.design(90.0, 20.0, F0, 10)
    assert not tail.trap_at_port
    values = values_of(network_netlist(5e-9, 0.1e-12, tail, q=10))
    assert not values.network.trap_at_port
    assert model.output_condition(values) == pytest.approx(90 + 20j, rel=1e-8)


def test_read_lossless_network():
    tail = network.design(83.0, 95.7, F0)
    values = values_of(network_netlist(1e-6, 0.15e-12, tail))
    assert values.q is None and values.r1 == 0.0
    assert model.output_condition(values) == pytest.approx(83.0 + 95.7j, rel=1e-8)


def test_unit_sizes(drawn):
    _, text = drawn
    units = model.cap_cmim_units(elements_of(text))
    assert len(units) == 3
    assert all(w == l for w, l in units)


def test_no_drain_shunt(drawn):
    _, text = drawn
    lines = [line for line in text.splitlines() if not line.startswith("XCSH")]
    assert values_of("\n".join(lines)).shunt == 0.0


# vdd_pa decoupling and its damping leave the stage's network as it was
DECOUPLING = ("XCD[1] vdd_pa vss cap_cmim w=75e-6 l=75e-6 m=1\n"
              "XCD[2] vdd_pa vss cap_cmim w=75e-6 l=75e-6 m=1\n"
              "XCS[1] vdd_pa damp cap_cmim w=75e-6 l=75e-6 m=1\n"
              "XCS[2] vdd_pa damp cap_cmim w=75e-6 l=75e-6 m=1\n"
              "XRS damp vss vss rppd w=60e-6 l=0.5e-6 m=1\n")


def test_rail_decoupling_is_set_aside(drawn):
    _, text = drawn
    decoupled = text.replace(".ends", DECOUPLING + ".ends")
    assert decoupled != text
    assert values_of(decoupled) == values_of(text)


@pytest.mark.parametrize("change, message", [
    (("XRS damp vss vss", "XRS damp drain vss"), "meets"),
    (("XRS damp vss vss", "XRS damp open vss"), "leads nowhere"),
    (("XRS damp vss vss", "XRS damp vss vss rppd w=60e-6 l=0.5e-6 m=1\nXRD drain vss vss"),
     "outside the rail decoupling"),
])
def test_rail_decoupling_bad(drawn, change, message):
    _, text = drawn
    decoupled = text.replace(".ends", DECOUPLING + ".ends")
    with pytest.raises(ModelError, match=message):
        values_of(edited(decoupled, *change))


def test_rail_decoupling_must_be_capacitors(drawn):
    _, text = drawn
    lines = "LD vdd_pa dd 1n m=1\nXCD dd vss cap_cmim w=75e-6 l=75e-6 m=1\n"
    with pytest.raises(ModelError, match="fit no part"):
        values_of(text.replace(".ends", lines + ".ends"))


def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("change, message", [
    (("XCT trap vss", "* XCT trap vss"), "fit no part|lacks|two matches"),
    (("LT rf_out", "* LT rf_out"), "lacks its trap|fit no part"),
    (("L2 drain inner2 {l_series}", "L2 drain inner2 -1n"), "positive values"),
    (("L2 drain inner2 {l_series} m=1", "L2 drain inner2 {l_series} m=1 x"), "garbled"),
    (("XCSH drain vss cap_cmim w=", "XCSH drain vss cap_cmim v="), "without w and l"),
    (("XCSH drain vss cap_cmim", "XCSH drain vss cap_mystery"), "not an inductor"),
    (("{omega_design*l_trap/q_inductor}", "{omega_design*l_trap/q_inductor/2}"), "Q differ"),
    (("XC2 series rf_out", "XC2 series n2"), "lacks its match"),
    ((".subckt pa_network drain vdd_pa rf_out vss", ".subckt pa_network drain vdd_pa out vss"),
     "must have the ports"),
    ((".subckt pa_network", ".subckt pa_other"), "no .subckt pa_network"),
    ((".ends", ""), "has no .ends"),
    (("XCSH drain vss cap_cmim w=", "XCSH drain vss cap_cmim w={2*"), "plain numbers"),
])
def test_bad_network(drawn, change, message):
    _, text = drawn
    with pytest.raises(ModelError, match=message):
        values_of(edited(text, *change))


# values that ngspice cannot read stop the reading
@pytest.mark.parametrize("change", [
    ("L2 drain inner2 {l_series}", "L2 drain inner2 {l_series*}"),
    ("L2 drain inner2 {l_series}", "L2 drain inner2 {l_serial}"),
    (".param l_trap ", ".param l_trap = \n* "),
])
def test_values_that_ngspice_refuses(drawn, change):
    _, text = drawn
    with pytest.raises(ngspice.NgspiceError):
        values_of(edited(text, *change))


def test_values_follow_their_parameters(drawn):
    _, text = drawn
    doubled = edited(text, ".param l_feed       = ", ".param l_feed       = 2*")
    assert values_of(doubled).l1 == pytest.approx(2 * values_of(text).l1, rel=1e-12)


def test_missing_series_resistor(drawn):
    _, text = drawn
    lines = [line for line in text.splitlines() if not line.startswith("RL2 ")]
    text = "\n".join(lines).replace("L2 drain inner2", "L2 drain series")
    with pytest.raises(ModelError, match="some inductors carry a series R"):
        values_of(text)


def test_capacitance_must_be_positive(drawn):
    _, text = drawn
    with pytest.raises(ModelError, match="no positive capacitance"):
        model.network_values(elements_of(text), lambda w, l: float("nan"))


# ------------------------------------------------------------------
#  Known answers: the design point and the ideal class-E relations
# ------------------------------------------------------------------

# The sizing's exact point with a linear C, fed back with 25 % of its C
# as the drain shunt: the model must return the sizing's own figures.
def test_design_point_linear():
    point = size.design_point(VDD, F0, 12.6e-3, 1.337e-12, 4.47, q=10)
    values = values_of(network_netlist(point.state.circuit.l1, 0.25 * 1.337e-12, point.network,
                                       q=10))
    found = model.fixed_stage(values, 0.75 * 1.337e-12, 4.47, VDD)

    assert found.pout == pytest.approx(12.6e-3, rel=1e-6)
    assert found.efficiency == pytest.approx(point.efficiency, rel=1e-6)
    assert found.state.p_dc == pytest.approx(point.state.p_dc, rel=1e-6)
    assert found.h2_dbc == pytest.approx(point.port_h2, abs=1e-4)
    assert abs(found.state.v_turn_on) < 1e-6 * VDD
    assert found.losses["port"] == pytest.approx(found.pout)
    assert sum(found.losses.values()) == pytest.approx(found.state.p_dc, rel=1e-6)


# cascode of about 300 um at an exact point, R_L above 50 ohm so the trap sits at n2
def cascode(drain=0.57e-12):
    return Cascode(drain=drain, mid=2.1e-12, knee=1.29, bands=(0.64, 0.97, 1.16),
                   channel=(1 / 3.2, 1 / 7.0, 1 / 30.0, 1 / 340.0), lv_share=0.47)


def test_design_point_cascode():
    point = size.design_point(VDD, F0, 5e-3, cascode(), 6.1, q=10)
    assert point.kind == "exact" and not point.network.trap_at_port
    values = values_of(network_netlist(point.state.circuit.l1, 0.2e-12, point.network, q=10))
    found = model.fixed_stage(values, cascode(0.37e-12), 6.1, VDD)

    assert found.pout == pytest.approx(5e-3, rel=1e-6)
    assert found.efficiency == pytest.approx(point.efficiency, rel=1e-6)
    assert found.state.peak == pytest.approx(point.state.peak, rel=1e-6)
    assert abs(found.state.v_turn_on) < 1e-5 * VDD
    assert len(found.packet) == classe.PACKET_PERIODS


# a switch whose on-state R rises with current, so that Rs is iterated too
def table_switch():
    voltages = np.linspace(0.0, 7.5, 751)
    low, high = 3e-15 * 300, 0.5e-15 * 300
    charges = np.where(voltages < 1.26, low * voltages, low * 1.26 + high * (voltages - 1.26))
    drain = np.linspace(0.005, 1.2, 240)
    current = drain / 5.0 * (1 - 0.15 * drain)
    mid = 2.0 / 5.0 * drain
    source = np.linspace(0, 1.5, 151)
    edge = np.linspace(0.0, 8.0, 801)
    return size.switch.SwitchData(
        width_lv=300e-6, width_hv=873e-6, rs=5.0, voltages=tuple(voltages),
        charges=tuple(charges), on_drain=tuple(drain), on_current=tuple(current),
        on_mid=tuple(mid), channel_source=tuple(source),
        channel_conductance=tuple(0.3 * np.exp(-4 * source)), edge_drain=tuple(edge),
        edge_mid=tuple(np.where(edge < 1.3, edge, 1.3 + 0.05 * (edge - 1.3))))


@pytest.fixture(scope="module")
def sized():
    data = table_switch()
    result = size.size_width(data, VDD, F0, 3e-3, q=10)
    assert result.solved and result.point.kind == "exact", result.reason
    values = values_of(network_netlist(result.point.state.circuit.l1, result.shunt,
                                       result.point.network, q=10))
    return data, result, values


# The sizing's point of one switch, its law and Rs taken at its own peak
# and current: the model's passes must settle on the same point.
def test_design_point_of_the_sizing(sized):
    data, result, values = sized
    found = model.corner_stage(data, values, VDD)
    point = result.point

    assert found.pout == pytest.approx(3e-3, rel=2e-3)
    assert found.efficiency == pytest.approx(point.efficiency, rel=2e-3)
    assert found.state.peak == pytest.approx(point.state.peak, abs=5e-3)
    assert found.state.circuit.rs == pytest.approx(point.state.circuit.rs, rel=5e-3)
    assert abs(found.state.v_turn_on) < 0.01 * VDD
    assert found.mid == pytest.approx(data.mid_peak(found.drain_peak), rel=1e-12)
    assert found.vds_hv == pytest.approx(found.drain_peak - found.mid)
    assert 1 < found.passes <= model.PASSES


# Rs near zero, L1 near infinite, Q unset and C1 = P / (pi w VDD^2): the
# load R = 0.577 VDD^2 / P with X = 1.1525 R must deliver P at 100 %.
IDEAL_POWER = 10e-3


@pytest.fixture(scope="module")
def ideal():
    c1 = IDEAL_POWER / (math.pi * OMEGA * VDD ** 2)
    r = 0.5768 * VDD ** 2 / IDEAL_POWER
    tail = network.design(r, 1.1525 * r, F0)
    values = values_of(network_netlist(20e-6, 0.4 * c1, tail))
    return c1, r, values


def test_ideal_class_e(ideal):
    c1, r, values = ideal
    assert c1 == pytest.approx(144.3e-15, rel=1e-3)
    assert r == pytest.approx(83.06, rel=1e-3)
    found = model.fixed_stage(values, 0.6 * c1, 1e-3, VDD)

    assert found.pout == pytest.approx(IDEAL_POWER, rel=2e-3)
    assert found.efficiency > 0.9995
    assert abs(found.state.v_turn_on) < 0.005 * VDD
    assert found.state.peak == pytest.approx(3.562 * VDD, rel=5e-3)


# the same circuit with Q = 10 inductors must not keep the ideal figures
def test_ideal_with_q_differs(ideal):
    c1, r, values = ideal
    tail = replace(values.network, q=10)
    lossy = replace(values, r1=network.series_loss(F0, values.l1, 10), network=tail)
    found = model.fixed_stage(lossy, 0.6 * c1, 1e-3, VDD)
    assert found.pout < 0.9 * IDEAL_POWER
    assert found.efficiency < 0.9


# A harder switch-on (a heavier branch R) leaves the drain high at turn-on,
# and its loss must sit inside the balance, not beside it.
def test_turn_on_loss_inside_the_balance(ideal):
    c1, r, values = ideal
    tail = network.design(1.5 * r, 1.1525 * r, F0)
    heavier = replace(values, network=tail)
    found = model.fixed_stage(heavier, 0.6 * c1, 0.5, VDD)
    assert found.state.v_turn_on > 0.1 * VDD
    assert abs(found.state.balance_error) < 1e-8
    assert found.losses["switch"] > 0.5 * c1 * found.state.v_turn_on ** 2 * F0


# ------------------------------------------------------------------
#  Non-convergence and failed inputs
# ------------------------------------------------------------------

def test_passes_that_do_not_settle(sized, monkeypatch):
    data, _, values = sized
    monkeypatch.setattr(model, "PASSES", 1)
    with pytest.raises(classe.ConvergenceError, match="still moved after 1 passes"):
        model.corner_stage(data, values, VDD)


def test_bad_switch_tables(sized):
    data, _, values = sized
    broken = replace(data, on_current=())
    with pytest.raises(size.switch.SwitchError, match="on-state sweep"):
        model.corner_stage(broken, values, VDD)


# charge table only: the stage follows the law with Rs at 20 mV, and says so
def test_switch_without_cascode_tables(sized):
    data, _, values = sized
    bare = replace(data, on_drain=(), on_current=(), on_mid=(), channel_source=(),
                   channel_conductance=())
    found = model.corner_stage(bare, values, VDD)
    assert "no on-state sweep or sg13_hv channel table" in found.note
    assert found.state.circuit.rs == 5.0
    assert isinstance(found.state.circuit.c, classe.ChargeLaw)


def test_main_needs_its_inputs(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_VDD25"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        model.main([])
    assert stop.value.code != 0
    assert "--header is not given" in capsys.readouterr().err


def test_main_fails_with_the_simulation(tmp_path, monkeypatch, capsys, drawn):
    _, text = drawn
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(text)

    def failed(*arguments, **keywords):
        raise ngspice.NgspiceError("ngspice failed in core_on.sp: timestep too small")

    monkeypatch.setattr(model, "core_data", failed)
    code = model.main(["--header", str(header), "--netlist", str(netlist), "--folder",
                       str(tmp_path), "--vdd", "1.2", "--vdd25", "2.5"])
    assert code == 1
    output = capsys.readouterr()
    assert "timestep too small" in output.err
    assert "pout_dbm" not in output.out


# ------------------------------------------------------------------
#  Drawn core and the whole-IP deck
# ------------------------------------------------------------------

CORE = """* pa_core, extracted
.subckt pa_core in drain vdd_drv vdd25 vss
X0 drain cas mid vss sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=4.91u l=0.45u
X1 mid cas drain vss sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=4.91u l=0.45u
X2 mid gate vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X3 vss gate mid vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X4 gate in vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=2u l=0.13u
X5 cas vss cap_cmim l=57.68u w=57.68u
Cw0 cas drain 9.7e-14
.ends
"""


def test_hv_channel_turns_devices_round():
    channel, count = model.hv_channel(CORE)
    assert count == 2
    lines = channel.splitlines()
    assert lines[0] == ".subckt hv_channel d g s b"
    assert lines[1] == "X0 d g s b sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=4.91u l=0.45u"
    assert lines[2] == "X1 d g s b sg13_hv_nmos as=1p ps=5u ad=2p pd=10u w=4.91u l=0.45u"
    assert model.core_widths(CORE) == pytest.approx((10e-6, 9.82e-6))


def test_hv_channel_needs_devices():
    with pytest.raises(ModelError, match="no sg13_hv_nmos"):
        model.hv_channel(CORE.replace("sg13_hv_nmos", "sg13_lv_nmos"))
    with pytest.raises(ModelError, match="one gate and bulk"):
        model.hv_channel(CORE.replace("X1 mid cas", "X1 mid gate"))


SCHEMATIC_CORE = """* pa_core, schematic
.subckt pa_core in drain vdd_drv vdd25 vss
xdriver in gate vdd_drv vss pa_driver_final
xswitch gate cas drain vss mid pa_switch
.ends pa_core
.subckt pa_driver_final in out vdd_drv vss
XM1 inner in vss vss sg13_lv_nmos w=2u l=0.13u
XM2 out inner vss vss sg13_lv_nmos w=3u l=0.13u
.ends pa_driver_final
.subckt pa_switch gate cas drain vss mid
XM01 drain cas mid vss sg13_hv_nmos w=9.82u l=0.45u ng=2 m=1
XM02 mid gate vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
.ends pa_switch
"""


def test_flat_body_expands_the_schematic_core():
    body = model.flat_body(SCHEMATIC_CORE, "pa_core")
    assert body == [
        "XM1_xdriver inner_xdriver in vss vss sg13_lv_nmos w=2u l=0.13u",
        "XM2_xdriver gate inner_xdriver vss vss sg13_lv_nmos w=3u l=0.13u",
        "XM01_xswitch drain cas mid vss sg13_hv_nmos w=9.82u l=0.45u ng=2 m=1",
        "XM02_xswitch mid gate vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1",
    ]
    channel, count = model.hv_channel(SCHEMATIC_CORE)
    assert count == 1
    assert "XM01_xswitch d g s b sg13_hv_nmos" in channel
    assert model.core_widths(SCHEMATIC_CORE) == pytest.approx((10e-6, 9.82e-6))


def test_flat_body_keeps_the_extracted_core():
    assert model.flat_body(CORE, "pa_core") == model.subcircuit(CORE, "pa_core")[1]


@pytest.mark.parametrize("change, message", [
    (("xswitch gate cas drain vss mid pa_switch", "xswitch gate cas drain vss pa_switch"),
     "gives 4 nodes to pa_switch, which has 5 ports"),
    (("xswitch gate cas drain vss mid pa_switch", "xswitch gate cas drain vss mid pa_switch m=2"),
     "with parameters cannot be expanded"),
    (("XM02 mid gate", "xloop gate cas drain vss mid pa_switch\nXM02 mid gate"),
     "instantiates itself"),
    ((".subckt pa_switch gate cas drain vss mid\n", ".subckt pa_switch gate cas drain vss mid\n.param k=1\n"),
     "control line"),
])
def test_flat_body_bad_hierarchy(change, message):
    with pytest.raises(ModelError, match=message):
        model.flat_body(SCHEMATIC_CORE.replace(*change), "pa_core")


def test_transistor_deck():
    deck = model.transistor_deck("/runs/header.spice", "/runs/cells.spice", 1.08, 2.4)
    assert ".include ../spice/powtank_pa.spice" not in deck
    assert ".include pa_core.spice" not in deck
    assert ".include /runs/header.spice\n.include /runs/cells.spice\n" in deck
    assert ".subckt powtank_pa" in deck and "num_threads=1" in deck
    assert deck.rstrip().endswith(".param vdd=1.08 vdd25=2.4\n.end")
    assert deck.index(".param vdd=1.2 vdd25=2.5") < deck.index(".param vdd=1.08 vdd25=2.4")


LOG = """
vds_lv_v            =  1.296440e+00 at=  1.266159e-09
vds_hv_v            =  2.771524e+00 at=  1.592546e-09
pout_dbm = 10.909
"""


def test_stress_maxima_are_read_from_meas_lines():
    found = ngspice.figures_of(LOG)
    assert found["vds_lv_v"] == 1.29644
    assert found["vds_hv_v"] == 2.771524
    assert "vds_v" not in found


def test_transistor_deck_fills_in_the_root(tmp_path):
    deck = model.transistor_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.08, 2.4)
    assert "$ROOT" not in deck
    assert f"source {model.ROOT}/benches/measure/fourier.sp" in deck
    assert deck.rstrip().endswith(".param vdd=1.08 vdd25=2.4\n.end")


# ------------------------------------------------------------------
#  Model of the sizing's point at the locked corners
# ------------------------------------------------------------------

def test_locked_corners():
    corners = {locked.name: locked for locked in size.locked_corners()}
    assert set(corners) == {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"}
    slow = corners["ss_hot"]
    assert slow.corner == ngspice.Corner("mos_ss", "res_wcs", "cap_wcs", 85.0)
    assert (slow.vdd, slow.vdd25) == (1.08, 2.4)
    assert corners["tt"].corner == ngspice.TYPICAL


def test_locked_corners_need_their_rails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(ValueError, match="corner tt lacks"):
        size.locked_corners(path)
    path.write_text('kind = "models"\n')
    with pytest.raises(ValueError, match="lists no corner"):
        size.locked_corners(path)
    with pytest.raises(ValueError, match="could not be read"):
        size.locked_corners(tmp_path / "none.toml")


def test_corner_stages(sized, tmp_path, monkeypatch):
    data, result, _ = sized
    simulated = []

    def simulate(switch_netlist, bias_netlist, width, vdd, folder, corner, vdd25, **keywords):
        simulated.append((width, vdd, vdd25, corner.mos, keywords["ratio"]))
        return data

    # cap_cmim 10 % up at wcs and down at bcs, exactly
    def capacitances(units, libraries, folder, frequency=F0):
        factor = 1.1 if "cap_wcs" in libraries else 0.9 if "cap_bcs" in libraries else 1.0
        return {unit: factor * AREA * unit[0] * unit[1] for unit in units}

    monkeypatch.setattr(size.switch, "simulate", simulate)
    monkeypatch.setattr(model, "cap_cmim_values", capacitances)
    settings = size.Settings(VDD, F0, 3e-3, 10, 0.1, 2.5, ngspice.TYPICAL, tmp_path, tmp_path,
                             tmp_path)
    corners = size.locked_corners()
    found = size.corner_stages(result, settings, corners)

    assert [locked.name for locked, _ in found] == [locked.name for locked in corners]
    assert not [outcome for _, outcome in found if isinstance(outcome, str)]
    assert simulated[1] == (300e-6, 1.08, 2.4, "mos_ss", pytest.approx(873 / 300))
    typical = dict(found)[corners[0]]
    assert typical.pout == pytest.approx(3e-3, rel=2e-3)
    slow = dict(found)[corners[1]]
    assert slow.values.network.c2 == pytest.approx(1.1 * result.point.network.c2, rel=1e-9)
    assert slow.values.shunt == pytest.approx(1.1 * result.shunt, rel=1e-9)
    assert slow.state.circuit.vdd == 1.08

    text = size.corner_table(found)
    powers = [outcome.pout_dbm for _, outcome in found]
    assert f"spread on the model: {max(powers) - min(powers):.2f} dB" in text
    assert max(powers) - min(powers) > 1.0


def test_corner_table_with_a_failure(sized):
    _, result, values = sized
    locked = size.locked_corners()
    found = [(locked[0], model.corner_stage(sized[0], values, VDD)),
             (locked[1], "the drain peak or Rs still moved after 20 passes")]
    text = size.corner_table(found)
    assert "failed: the drain peak" in text
    assert "spread on the model: not known" in text
