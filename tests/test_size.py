# ------------------------------------------------------------------
#  test_size.py   width sweep, switch data and command line
# ------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

# powtank first, so that its BLAS thread setting precedes numpy
import powtank

import numpy as np
import pytest

from powtank import classe, ngspice, size, switch
from powtank.ngspice import NgspiceError, parse_value
from powtank.switch import SwitchData, SwitchError

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent
F0    = 2.44e9
VDD   = 1.2


# ------------------------------------------------------------------
#  Stepped C(V): charge average, not the point value
# ------------------------------------------------------------------

# 3 fF/um below the cascode turn-off at 1.26 V, 0.5 fF/um above
def stepped_table(width_um=1000.0, top=5.4, points=541):
    voltages = np.linspace(0.0, top, points)
    low, high = 3e-15 * width_um, 0.5e-15 * width_um
    charges = np.where(voltages < 1.26, low * voltages, low * 1.26 + high * (voltages - 1.26))
    return voltages, charges


def test_stepped_charge_average():
    voltages, charges = stepped_table()
    peak = 3.45 * VDD
    expected = (3e-12 * 1.26 + 0.5e-12 * (peak - 1.26)) / peak

    assert expected == pytest.approx(1.2609e-12, rel=1e-4)
    assert switch.charge_average(voltages, charges, peak) == pytest.approx(expected, rel=1e-3)
    assert switch.charge_average(voltages, charges, 1.0) == pytest.approx(3e-12, rel=1e-3)


def test_ramp_charge_with_leakage():
    voltages, charges = stepped_table()
    slope = 5.4 / 1e-6
    times = np.linspace(0, 2e-6, 4001)
    volts = np.where(times <= 1e-6, slope * times, slope * (2e-6 - times))
    capacitance = np.where(volts < 1.26, 3e-12, 0.5e-12)
    leakage = 2e-8 * volts
    currents = capacitance * np.gradient(volts, times) + leakage

    table = switch.charge_from_ramp(times, volts, currents)
    peak = 3.45 * VDD
    assert switch.charge_average(*table, peak) == pytest.approx(
        switch.charge_average(voltages, charges, peak), rel=2e-3)


@pytest.mark.parametrize("voltages, charges, peak, message", [
    ([0.0, 1.0, 2.0], [0.0, 1e-12], 1.5, "matching"),
    ([0.0, 2.0, 1.0], [0.0, 1e-12, 2e-12], 1.5, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1e-12, 2e-12], 2.5, "above the table"),
    ([0.0, 1.0, 2.0], [0.0, 1e-12, 2e-12], -1.0, "positive"),
])
def test_bad_charge_table(voltages, charges, peak, message):
    with pytest.raises(SwitchError, match=message):
        switch.charge_average(voltages, charges, peak)


def test_ramp_must_return():
    times = np.linspace(0, 1e-6, 100)
    with pytest.raises(SwitchError, match="come back down"):
        switch.charge_from_ramp(times, 5 * times / 1e-6, np.full(100, 1e-6))


# ------------------------------------------------------------------
#  Width scaling of the switch netlist
# ------------------------------------------------------------------

def test_scale_netlist():
    text = (CASES / "pa_switch_scaling.spice").read_text()
    assert switch.schematic_widths(text) == pytest.approx((550e-6, 1600e-6))

    scaled, width_hv = switch.scale_netlist(text, 275e-6)
    assert switch.schematic_widths(scaled) == pytest.approx((275e-6, 800e-6))
    assert width_hv == pytest.approx(800e-6)
    assert "ng=55" in scaled and "ng=10" in scaled and "m=16" in scaled
    assert "C=50f" in scaled and "C=25f" in scaled


def test_scale_netlist_needs_both_devices():
    with pytest.raises(SwitchError, match="sg13_hv_nmos"):
        switch.schematic_widths("XM1 mid gate vss vss sg13_lv_nmos w=550u l=0.13u ng=110\n")


# 4 x 90.9 um of sg13_hv over 2 x 125 um of sg13_lv, no m=
def test_scale_repeated_instances():
    text = (CASES / "pa_switch_repeated.spice").read_text()
    assert switch.schematic_widths(text) == pytest.approx((250e-6, 363.6e-6))

    scaled, width_hv = switch.scale_netlist(text, 500e-6)
    assert width_hv == pytest.approx(727.2e-6)
    assert switch.schematic_widths(scaled) == pytest.approx((500e-6, 727.2e-6))
    assert scaled.count("sg13_hv_nmos w=181.8u") == 4
    assert scaled.count("sg13_lv_nmos w=250u") == 2
    assert scaled.count("ng=36") == 4 and scaled.count("ng=50") == 2


def test_scale_to_a_ratio():
    text = (CASES / "pa_switch_repeated.spice").read_text()
    scaled, width_hv = switch.scale_netlist(text, 500e-6, ratio=1.66)
    assert width_hv == pytest.approx(830e-6)
    assert switch.schematic_widths(scaled) == pytest.approx((500e-6, 830e-6))

    # each hv line 207.5 um in 41 fingers, each lv line 250 um in 50
    assert scaled.count("sg13_hv_nmos w=207.5u l=0.45u ng=41") == 4
    assert scaled.count("sg13_lv_nmos w=250u l=0.13u ng=50") == 2

    # gate load with the lv factor 2, drain with the hv factor 2.2827, mid the mean
    hv = 830 / 363.6
    assert "XC1 gate vss cparasitic C=80f" in scaled
    assert f"XC3 drain vss cparasitic C={60 * hv:.6g}f" in scaled
    assert f"XC2 mid vss cparasitic C={80 * (2 + hv) / 2:.6g}f" in scaled

    # the other ratio of the same switch moves only the hv device
    other, other_hv = switch.scale_netlist(text, 500e-6, ratio=2.9)
    assert other_hv == pytest.approx(1450e-6)
    assert other.count("sg13_lv_nmos w=250u l=0.13u ng=50") == 2


# one instance per finger: the count stays, fingers and diffusions narrow
def test_scale_finger_instances():
    text = (CASES / "pa_switch_fingers.spice").read_text()
    assert switch.schematic_widths(text) == pytest.approx((5e-6, 10e-6))
    assert switch.scale_netlist(text, 5e-6)[0].split() == text.split()

    scaled, width_hv = switch.scale_netlist(text, 2.5e-6)
    assert width_hv == pytest.approx(5e-6)
    assert scaled.count("sg13_hv_nmos w=2.5u l=0.45u ng=1") == 2
    assert "XMH[0] drain cas mid vss sg13_hv_nmos w=2.5u l=0.45u ng=1 m=1 " \
           "ad=0.85p as=0.475p pd=5.34u ps=2.69u pre_layout=0" in scaled
    assert "XML[0] mid gate vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1 " \
           "ad=0.475p as=0.475p pd=2.69u ps=2.69u pre_layout=0" in scaled
    assert "XCW1 drain mid cparasitic C=10f" in scaled


# identical lines but for name and m become one, the widths stay
def test_merged_netlist():
    text = (CASES / "pa_switch_repeated.spice").read_text()
    merged = switch.merged_netlist(text)
    assert switch.schematic_widths(merged) == pytest.approx(switch.schematic_widths(text))
    assert "XM2 drain cas mid vss sg13_hv_nmos w=90.9u l=0.45u ng=18 m=4" in merged
    assert "XM1 mid gate vss vss sg13_lv_nmos w=125u l=0.13u ng=25 m=2" in merged
    assert merged.count("sg13_") == 2 and merged.count("cparasitic") == 3

    fingers = (CASES / "pa_switch_fingers.spice").read_text()
    assert switch.merged_netlist(fingers).count("m=1 ") == 3
    twice = fingers.replace("m=1 ad=1.7p as=0.95p pd=10.68u", "m=2 ad=0.95p as=0.95p pd=5.38u")
    assert "XMH[1] drain cas mid vss sg13_hv_nmos w=5u l=0.45u ng=1 m=3 " in \
           switch.merged_netlist(twice)


def test_scale_refuses_bad_ratio():
    text = (CASES / "pa_switch_repeated.spice").read_text()
    with pytest.raises(SwitchError, match="ratio"):
        switch.scale_netlist(text, 500e-6, ratio=-1.0)


def test_channel_netlist():
    text = (CASES / "pa_switch_repeated.spice").read_text()
    channel = switch.channel_netlist(text)
    assert channel.startswith(".subckt hv_channel drain cas mid vss\n")
    assert channel.count("sg13_hv_nmos") == 4 and "sg13_lv_nmos" not in channel


@pytest.mark.parametrize("change, message", [
    (("gate cas drain vss mid\n", "gate cas drain vss\n"), "must have the ports"),
    (("drain cas mid vss sg13_hv", "drain cas inner vss sg13_hv"), "not on its mid port"),
    ((".subckt pa_switch", ".subckt pa_cascode"), "no .subckt pa_switch"),
])
def test_channel_netlist_needs_the_mid_port(change, message):
    text = (CASES / "pa_switch_repeated.spice").read_text().replace(*change)
    with pytest.raises(SwitchError, match=message):
        switch.channel_netlist(text)


# ------------------------------------------------------------------
#  Cascode divider
# ------------------------------------------------------------------

def test_divider_chain():
    text = (CASES / "pa_cascode_bias_divider.spice").read_text()
    chain, below = switch.divider_chain(text)
    assert below == 4 and len(chain) == 5
    assert chain[0].startswith("XR1 vdd25 cas") and chain[-1].startswith("XR5 div3 vss")


@pytest.mark.parametrize("below, units", [(5, 6), (6, 7), (1, 2)])
def test_divider_netlist(below, units):
    text = (CASES / "pa_cascode_bias_divider.spice").read_text()
    rebuilt = switch.divider_netlist(text, below, units)
    chain, tap = switch.divider_chain(rebuilt)
    assert (tap, len(chain)) == (below, units)
    assert all(line.endswith("vss rppd w=2e-6 l=25.4e-6 m=1 b=0") for line in chain)
    assert "XC1 cas vss cap_cmim" in rebuilt and "XC2 cas vss cparasitic C=50f" in rebuilt
    assert rebuilt.count(" rppd ") == units


@pytest.mark.parametrize("text, message", [
    ("XR1 vdd25 cas vss rppd w=2e-6 l=25.4e-6\nXR2 cas vss vss rppd w=2e-6 l=20e-6\n",
     "must be equal"),
    ("XR1 vdd25 cas vss rppd w=2e-6 l=25.4e-6\nXR2 cas div1 vss rppd w=2e-6 l=25.4e-6\n",
     "one chain"),
    ("XR1 vdd25 div1 vss rppd w=2e-6 l=25.4e-6\nXR2 div1 vss vss rppd w=2e-6 l=25.4e-6\n",
     "the tap cas"),
    ("XC1 cas vss cap_cmim w=5e-6 l=5e-6\n", "no rppd"),
])
def test_bad_divider(text, message):
    with pytest.raises(SwitchError, match=message):
        switch.divider_chain(text)


def test_divider_needs_units_on_both_sides():
    text = (CASES / "pa_cascode_bias_divider.spice").read_text()
    with pytest.raises(SwitchError, match="above and below"):
        switch.divider_netlist(text, 6, 6)


# ------------------------------------------------------------------
#  Mid node on the fast drain edge
# ------------------------------------------------------------------

# The mid node follows the drain to 1.3 V, then rises 0.05 V per volt.
def edge_table(top=6.0, points=601):
    drain = np.linspace(0.0, top, points)
    return drain, np.where(drain < 1.3, drain, 1.3 + 0.05 * (drain - 1.3))


def test_rising_edge_and_mid_peak():
    drain, mid = edge_table()
    times = np.arange(drain.size + 40) * 0.5e-12
    volts = np.concatenate([np.zeros(20), drain, np.full(20, drain[-1])])
    follow = np.concatenate([np.zeros(20), mid, np.full(20, mid[-1] + 0.01)])
    rise, level = switch.rising_edge(times, volts, follow)
    assert rise[0] == 0.0 and rise[-1] == pytest.approx(6.0)
    assert np.all(np.diff(rise) > 0)

    data = fake_switch(4.47, 900.0)
    data = SwitchData(**{**data.__dict__, "edge_drain": tuple(rise), "edge_mid": tuple(level)})
    assert data.mid_peak(4.0) == pytest.approx(1.435, abs=1e-9)
    assert data.mid_peak(1.0) == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(SwitchError, match="outside the fast edge"):
        data.mid_peak(6.5)


def test_rising_edge_must_rise():
    times = np.arange(100) * 1e-12
    with pytest.raises(SwitchError, match="rise from 0 V"):
        switch.rising_edge(times, np.full(100, 3.0), np.full(100, 1.0))


# ------------------------------------------------------------------
#  Stress rows
# ------------------------------------------------------------------

@pytest.mark.parametrize("steady, packet, mid, met", [
    (4.0, (4.2, 4.1), 1.40, True),       # hv 2.8 V, lv 1.4 V
    (4.0, (4.1, 5.2), 1.45, False),      # hv 3.75 V from the second pulse
    (5.2, (4.1, 4.0), 1.45, False),      # the same from the steady peak
    (4.0, (4.2, 4.1), 1.55, False),      # lv over
    (4.0, (5.1, 4.1), 1.50, True),       # both on their limits
])
def test_stress_rows(steady, packet, mid, met):
    stress = size.Stress(1.32, steady, packet, mid)
    assert stress.drain == max(steady, *packet)
    assert stress.vds_hv == pytest.approx(stress.drain - mid)
    assert stress.vds_lv == mid
    assert stress.first == packet[0]
    assert stress.met is met


def test_rs_step():
    # half step without a slope, then the secant onto the fixed point of g(x) = 2 + 0.3 x
    assert size._rs_step(4.0, 3.2, None) == pytest.approx(3.6)
    root = 2 / 0.7
    first = size._rs_step(3.6, 2 + 0.3 * 3.6, (4.0, 2 + 0.3 * 4.0 - 4.0))
    assert first == pytest.approx(root, rel=1e-12)


# ------------------------------------------------------------------
#  Design point and one width, from a charge table
# ------------------------------------------------------------------

def fake_switch(rs, width_um):
    voltages, charges = stepped_table(width_um)
    drain, mid = edge_table()
    return SwitchData(width_lv=300e-6, width_hv=873e-6, rs=rs,
                      voltages=tuple(voltages), charges=tuple(charges),
                      edge_drain=tuple(drain), edge_mid=tuple(mid))


def test_design_point():
    point = size.design_point(VDD, F0, 12.6e-3, 1.337e-12, 4.47, q=10)
    losses = point.losses

    assert losses["port"] == pytest.approx(12.6e-3, rel=1e-6)
    assert sum(losses.values()) == pytest.approx(point.state.p_dc, rel=1e-6)
    assert point.network.r_l2 == pytest.approx(point.network.r_load / 2)
    assert point.network.impedance(F0) == pytest.approx(point.state.impedance, rel=1e-6)
    assert 0.25 < point.efficiency < 0.40
    assert point.port_h2 < point.drain_h2 - 25


def test_size_width_peak_is_consistent():
    result = size.size_width(fake_switch(4.47, 900.0), VDD, F0, 12.6e-3, q=10)
    assert result.solved, result.reason
    assert result.peak == pytest.approx(result.point.state.peak, abs=2e-3)
    assert result.cds == pytest.approx(result.data.cds(result.peak), rel=1e-9)
    assert result.c == pytest.approx(result.cds / 0.9)


def test_size_width_refuses_small_c():
    result = size.size_width(fake_switch(7.0, 600.0), VDD, F0, 12.6e-3, q=10)
    assert not result.solved
    assert "too small" in result.reason


def test_size_width_refuses_large_c():
    result = size.size_width(fake_switch(5.0, 4000.0), VDD, F0, 10e-3)
    assert not result.solved
    assert "exceeds the largest drain capacitance" in result.reason


MET = size.Stress(1.32, 4.0, (4.2, 4.1), 1.3)
OVER = size.Stress(1.32, 4.0, (5.2, 4.1), 1.3)


@pytest.fixture(scope="module")
def two_switches():
    first = size.size_width(fake_switch(4.47, 900.0), VDD, F0, 12.6e-3, q=10)
    second = size.size_width(fake_switch(3.5, 700.0), VDD, F0, 12.6e-3, q=10)
    refused = size.size_width(fake_switch(7.0, 600.0), VDD, F0, 12.6e-3, q=10)
    assert first.stress is not None and second.stress is not None
    assert first.point.efficiency != second.point.efficiency
    return first, second, refused


# the fake switches peak high, so their stress is set here
def test_choose_highest_efficiency(two_switches):
    first, second, refused = two_switches
    first.stress = second.stress = MET
    best = max((first, second), key=lambda r: r.point.efficiency)

    assert size.choose([refused, first, second]) is best
    assert size.choose([second, refused, first]) is best
    assert size.choose([refused]) is None


def test_choose_meets_the_stress_rows(two_switches):
    first, second, _ = two_switches
    better, worse = sorted((first, second), key=lambda r: -r.point.efficiency)
    better.stress, worse.stress = OVER, MET
    assert size.choose([better, worse]) is worse
    assert size.choose([worse, better]) is worse
    worse.stress = OVER
    assert size.choose([better, worse]) is None


def test_stress_figures_of_a_switch(two_switches):
    first = two_switches[0]
    stress = size.stress(first.point, first.data, 1.32)
    assert stress.vdd == 1.32
    assert stress.steady > 1.05 * first.point.state.peak
    assert stress.mid == pytest.approx(1.3 + 0.05 * (stress.drain - 1.3), rel=1e-9)
    assert len(first.packet) == classe.PACKET_PERIODS

    bare = SwitchData(**{**first.data.__dict__, "edge_drain": (), "edge_mid": ()})
    result = size.size_width(bare, VDD, F0, 12.6e-3, q=10)
    assert result.solved and not result.eligible
    assert "fast drain edge" in result.stress_reason


# ------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------

GOOD = ["--vdd", "1.2", "--f", "2.44e9", "--pout", "12.6m", "--q", "10",
        "--wmin", "200u", "--wmax", "900u", "--steps", "8", "--ratios", "2.9",
        "--cascode", "4/5", "--jobs", "1"]


def arguments(**changes):
    args = list(GOOD)
    for name, value in changes.items():
        flag = "--" + name
        index = args.index(flag)
        if value is None:
            del args[index:index + 2]
        else:
            args[index + 1] = value
    return args


@pytest.mark.parametrize("changes, message", [
    ({"pout": None}, "--pout"),
    ({"pout": "12.6x"}, "12.6x"),
    ({"vdd": "-1.2"}, "positive"),
    ({"q": "-10"}, "negative"),
    ({"steps": "0"}, "at least 1"),
    ({"steps": "2.5"}, "whole number"),
    ({"wmin": "1m"}, "WMIN"),
    ({"cascode": "5:6"}, "BELOW/UNITS"),
    ({"cascode": "6/6"}, "above and below"),
    ({"ratios": "-1.5"}, "positive"),
    ({"jobs": "3"}, "at most 2"),
])
def test_command_line_errors(changes, message, capsys):
    with pytest.raises(SystemExit) as stop:
        size.main(arguments(**changes))
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


def test_missing_netlist(tmp_path, capsys):
    with pytest.raises(SystemExit):
        size.main(GOOD + ["--switch-netlist", str(tmp_path / "none.spice")])
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("text, value", [
    ("12.6m", 12.6e-3), ("200u", 200e-6), ("2.44e9", 2.44e9), ("2.44G", 2.44e9),
    ("1meg", 1e6), ("10", 10.0), (".5n", 0.5e-9),
])
def test_parse_value(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["12.6x", "", "m", "1.2.3", "5 m", "1e"])
def test_parse_value_garbled(text):
    with pytest.raises(ValueError):
        parse_value(text)


def test_widths():
    assert size.widths(200e-6, 900e-6, 8) == pytest.approx([w * 1e-6 for w in range(200, 1000, 100)])
    assert size.widths(300e-6, 300e-6, 5) == [300e-6]
    with pytest.raises(ValueError):
        size.widths(200e-6, 300e-6, 1)


def fake_simulate(rs_per_um, capacitance_scale):
    def simulate(switch_netlist, bias_netlist, width, vdd, folder, corner, vdd25,
                 frequency, ratio=None, divider=None):
        data = fake_switch(rs_per_um / (width * 1e6), capacitance_scale * width * 1e6)
        return SwitchData(width, (ratio or 2.9) * width, data.rs, data.voltages, data.charges,
                          edge_drain=data.edge_drain, edge_mid=data.edge_mid)
    return simulate


def test_main_sweep(monkeypatch, capsys):
    monkeypatch.setattr(size.switch, "simulate", fake_simulate(1341.0, 3.0))
    case = str(CASES / "pa_switch_scaling.spice")
    code = size.main(arguments(pout="14.5m", wmin="200u", wmax="500u", steps="4")
                     + ["--switch-netlist", case, "--bias-netlist", case])
    output = capsys.readouterr()

    assert code == 0
    assert "width 200.0 um refused" in output.err
    assert output.out.count("chosen") == 1
    for label in ("Loss split", "drain H2", "port H2", "Lt", "Ct", "series", "kind of point",
                  "drain at turn-on", "drain slope at turn-on", "drain peak, first pulse",
                  "sg13_hv VDS", "sg13_lv VDS", "w Rs C total"):
        assert label in output.out
    assert "best periodic, (10a) and (10b) open" in output.out


def test_main_sweeps_ratio_and_level(monkeypatch, capsys):
    calls = []
    fake = fake_simulate(1341.0, 3.0)

    def simulate(*args, **keywords):
        calls.append((args[2], keywords["ratio"], keywords["divider"]))
        return fake(*args, **keywords)

    monkeypatch.setattr(size.switch, "simulate", simulate)
    case = str(CASES / "pa_switch_scaling.spice")
    code = size.main(arguments(wmin="400u", wmax="500u", steps="2")
                     + ["--ratios", "1.66", "2.4", "--cascode", "4/5", "5/6", "--jobs", "1",
                        "--switch-netlist", case, "--bias-netlist", case])
    output = capsys.readouterr()

    assert code in (0, 1)
    assert sorted(calls) == sorted((w, r, d) for w in (400e-6, 500e-6) for r in (1.66, 2.4)
                                   for d in ((4, 5), (5, 6)))
    table = [line for line in output.out.splitlines() if line.startswith(("  400.0", "  500.0",
                                                                          " 400.0", " 500.0"))]
    assert len(table) == 8
    assert sum("4/5" in line for line in table) == 4
    assert sum(" 2.40 " in line for line in table) == 4


def test_main_only_width_refused(monkeypatch, capsys):
    monkeypatch.setattr(size.switch, "simulate", fake_simulate(1341.0, 3.0))
    case = str(CASES / "pa_switch_scaling.spice")
    code = size.main(arguments(wmin="200u", wmax="200u")
                     + ["--switch-netlist", case, "--bias-netlist", case])
    output = capsys.readouterr()

    assert code == 1
    assert "too small" in output.err
    assert "every width was refused" in output.err


# ------------------------------------------------------------------
#  ngspice runner, with canned output
# ------------------------------------------------------------------

DECK = "title\n.control\nset num_threads=1\n.endc\n.end\n"


def canned(monkeypatch, stdout, code=0):
    def fake(*args, **kwargs):
        return subprocess.CompletedProcess(args, code, stdout, "")
    monkeypatch.setattr(ngspice.subprocess, "run", fake)


def test_runner_reads_figures(monkeypatch, tmp_path):
    canned(monkeypatch, "rs_ohm = 2.5\ncas_v = 2.0\n")
    assert ngspice.run(DECK, tmp_path, ["rs_ohm", "cas_v"]) == {"rs_ohm": 2.5, "cas_v": 2.0}


def test_figures_of_reads_echo_and_meas_lines():
    log = ("pout_dbm = 10.9\n"
           "vds_lv_v            =  1.483782e+00 at=  1.524926e-09\n"
           "ppa                 =  3.823633e-02 from=  2.149180e-08 to=  2.559020e-08\n"
           "Note: vds = 3 V seen\n")
    assert ngspice.figures_of(log) == {"pout_dbm": 10.9, "vds_lv_v": 1.483782, "ppa": 0.03823633}


def test_runner_returns_every_figure_when_none_named(monkeypatch, tmp_path):
    canned(monkeypatch, "note\nrs_ohm = 2.5\ncas_v = nan\n")
    with pytest.raises(NgspiceError, match="not a number: cas_v"):
        ngspice.run(DECK, tmp_path, None)
    canned(monkeypatch, "rs_ohm = 2.5\ncas_v = 2.0\n")
    assert ngspice.run(DECK, tmp_path, None) == {"rs_ohm": 2.5, "cas_v": 2.0}
    canned(monkeypatch, "nothing here\n")
    with pytest.raises(NgspiceError, match="printed no figure"):
        ngspice.run(DECK, tmp_path, None)


@pytest.mark.parametrize("stdout, code, message", [
    (" meas tran top_v max v(doff) failed!\ntop_v = 1.0\n", 0, "failed"),
    ("rs_ohm = 2.5\n", 0, "no value printed for cas_v"),
    ("rs_ohm = 2.5\ncas_v = 2\n", 1, "exit code 1"),
    ("doAnalyses: TRAN:  Timestep too small\nrs_ohm = 1\ncas_v = 2\n", 0, "Timestep"),
])
def test_runner_failures(monkeypatch, tmp_path, stdout, code, message):
    canned(monkeypatch, stdout, code)
    with pytest.raises(NgspiceError, match=message):
        ngspice.run(DECK, tmp_path, ["rs_ohm", "cas_v"])


def test_runner_needs_one_thread(tmp_path):
    with pytest.raises(NgspiceError, match="num_threads"):
        ngspice.run("title\n.end\n", tmp_path, [])


# ------------------------------------------------------------------
#  Switch extraction with ngspice (one run, about 1 s)
# ------------------------------------------------------------------

# a level of the divider and another ratio, from the same run folder layout
@pytest.mark.ngspice
def test_switch_ratio_and_level(tmp_path):
    netlists = ROOT / "build" / "netlist"
    data = switch.simulate(netlists / "pa_switch.spice", netlists / "pa_cascode_bias.spice",
                           300e-6, VDD, tmp_path, ratio=1.66, divider=(5, 6))
    assert data.width_hv == pytest.approx(498e-6)
    assert data.ratio == pytest.approx(1.66)
    assert data.cascode == pytest.approx(2.5 * 5 / 6, abs=0.01)
    assert "XR6 " in (tmp_path / "pa_cascode_bias.spice").read_text()


@pytest.mark.ngspice
def test_switch_extraction(tmp_path):
    netlists = ROOT / "build" / "netlist"
    data = switch.simulate(netlists / "pa_switch.spice", netlists / "pa_cascode_bias.spice",
                           300e-6, VDD, tmp_path)
    drawn_lv, drawn_hv = switch.schematic_widths((netlists / "pa_switch.spice").read_text())

    assert data.width_hv == pytest.approx(300e-6 * drawn_hv / drawn_lv)
    assert 1.0 < data.rs < 20.0
    below = data.cds(0.8)
    average = data.cds(3.45 * VDD)
    assert 0.3e-12 < average < 3e-12

    # the cascode turns off near 1.26 V, so the average over the swing is
    # well under the capacitance below the step
    assert average < 0.6 * below
    assert (tmp_path / "switch.log").is_file()

    # mid node on the fast edge: behind the drain below the knee, near it above
    assert data.edge_drain[0] == pytest.approx(0.0, abs=1e-6)
    assert data.edge_drain[-1] == pytest.approx(switch.EDGE_TOP * VDD, rel=1e-3)
    mid = data.mid_peak(3.45 * VDD)
    assert 1.0 < mid < 1.5
    assert data.mid_peak(0.5) < 0.5
    assert data.mid_peak(5.5) > mid
    assert data.cascode == pytest.approx(2.0, abs=0.01)

    # on-state sweep and sg13_hv channel for the cascode model
    lv, hv = data.split()
    assert lv + hv == pytest.approx(data.rs, rel=0.01)
    assert data.on_current[-1] > 5 * data.on_current[0]
    model = data.cascode_model(3.45 * VDD, 0.1e-12, lv / (lv + hv))
    assert model.knee == pytest.approx(1.29, abs=0.1)
    assert model.channel[0] > 10 * model.channel[-1]
