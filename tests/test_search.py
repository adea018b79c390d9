# ------------------------------------------------------------------
#  test_search.py   netlists, deck and choice of the search
# ------------------------------------------------------------------

from dataclasses import replace
from pathlib import Path

# powtank first, so that its BLAS thread setting precedes numpy
import powtank

import pytest

from powtank import search, switch

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------
#  Switch of a point
# ------------------------------------------------------------------

# the case holds 5 um of sg13_lv under 10 um of sg13_hv
def test_point_switch_is_the_scaled_netlist():
    text = (CASES / "pa_switch_fingers.spice").read_text()
    point = replace(search.START, width_lv=10.0, ratio=3.0)
    scaled = search.switch_netlist(point, text)
    assert scaled == switch.merged_netlist(switch.scale_netlist(text, 10e-6, 3.0)[0])
    assert switch.schematic_widths(scaled) == pytest.approx((10e-6, 30e-6))


def test_point_switch_merges_repeated_instances():
    text = (CASES / "pa_switch_repeated.spice").read_text()
    scaled = search.switch_netlist(search.START, text)
    assert scaled.count("sg13_hv_nmos") == 1 and "m=4" in scaled
    assert switch.schematic_widths(scaled) == pytest.approx((600e-6, 1237e-6))


# ------------------------------------------------------------------
#  Rails of a point
# ------------------------------------------------------------------

CORE = """.subckt pa_core in drain vdd_drv vdd25 vss
xdriver  in     gate   vdd_drv  vss         pa_driver_final
xdecap1  vss    vdd_drv                     cap_cmim  w=75u l=75u
xdecap2  vss    vdd_drv                     cap_cmim  w=75u l=75u
.ends pa_core
"""
NETWORK = """.subckt pa_network drain vdd_pa rf_out vss
L1 vdd_pa feed {l_feed} m=1
XCD[1] vdd_pa vss cap_cmim w=75e-6 l=75e-6 m=1
XCS[1] vdd_pa damp cap_cmim w=75e-6 l=75e-6 m=1
XRS damp vss vss rppd w=80e-6 l=0.5e-6 m=1 b=0
XCT trap2 vss cap_cmim w=16.17e-6 l=16.17e-6 m=1
.ends
"""
RAILS = search.decoupling_lines(CORE, NETWORK)


def test_decoupling_lines_take_both_rails():
    assert RAILS.splitlines() == [
        "xdecap1  0    vdd_drv                     cap_cmim  w=75u l=75u",
        "xdecap2  0    vdd_drv                     cap_cmim  w=75u l=75u",
        "XCD[1] vdd_pa 0 cap_cmim w=75e-6 l=75e-6 m=1",
        "XCS[1] vdd_pa damp cap_cmim w=75e-6 l=75e-6 m=1",
        "XRS damp 0 0 rppd w=80e-6 l=0.5e-6 m=1 b=0"]


@pytest.mark.parametrize("core, network", [
    (CORE.replace("xdecap", "* xdecap"), NETWORK),
    (CORE, NETWORK.replace("XC", "* XC").replace("XRS", "* XRS")),
])
def test_decoupling_lines_must_be_found(core, network):
    with pytest.raises(switch.SwitchError, match="no decoupling"):
        search.decoupling_lines(core, network)


def test_deck_feeds_the_rails_through_the_routing():
    text = search.deck(search.START, search.CORNERS[0], RAILS)
    assert RAILS in text
    assert "lpa    vpa_src   vpa_l    1n" in text
    assert "let ppa_t  = -v(vdd_pa)*i(vpa)" in text


def test_deck_holds_the_chain_and_the_switch():
    text = search.deck(search.START, search.CORNERS[0], RAILS)
    assert ".include pa_switch.spice" in text
    assert "xswitch gate  cas   drain  0  mid  pa_switch" in text
    assert "xdrv   pre    gate  vdd_drv  0  pa_driver_final" in text
    assert "sg13_hv_nmos" not in text


def test_deck_draws_the_shunt_only_where_asked():
    assert "xcsh" not in search.deck(replace(search.START, shunt=0.0), search.CORNERS[0], RAILS)
    assert "xcsh" in search.deck(replace(search.START, shunt=120.0), search.CORNERS[0], RAILS)


def test_deck_puts_the_cascode_gate_at_the_tap():
    corner = search.CORNERS[1]
    text = search.deck(replace(search.START, tap=1), corner, RAILS)
    assert f".ic v(cas)={corner.vdd25 * 5 / 6}" in text


# ------------------------------------------------------------------
#  Driver of a point
# ------------------------------------------------------------------

def test_driver_scales_fingers_and_keeps_their_width():
    text = (CASES / "pa_driver_final_stages.spice").read_text()
    scaled = search.driver_netlist(text, 0.6)
    assert "w=30u l=0.13u ng=6" in scaled
    assert "w=10u l=0.13u ng=2" in scaled
    assert "w=60u l=0.13u ng=12" in scaled
    # one finger stays one finger
    assert "w=3u l=0.13u ng=1" in scaled
    assert search.driver_widths(scaled) == pytest.approx(103.0)
    assert search.driver_widths(text) == pytest.approx(173.0)


def test_driver_refuses_a_bad_scale_or_netlist():
    text = (CASES / "pa_driver_final_stages.spice").read_text()
    with pytest.raises(switch.SwitchError):
        search.driver_netlist(text, 0.0)
    with pytest.raises(switch.SwitchError):
        search.driver_netlist(".subckt pa_driver_final in out vdd_drv vss\n.ends\n", 1.0)


# ------------------------------------------------------------------
#  Choice of the point
# ------------------------------------------------------------------

def _row(index, de, eta, valid=True):
    figures = {c.name: {"de_pct": de + (2.0 if c.name == "tt" else 0.0),
                        "eta_pct": eta + (2.0 if c.name == "tt" else 0.0)}
               for c in search.JUDGED}
    return (index, search.START, figures, 0.0, valid)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_best_overall_efficiency_near_the_best_drain(order):
    rows = [_row(0, 31.0, 19.0), _row(1, 30.8, 20.0), _row(2, 30.6, 21.0)][::order]
    assert search.choose(rows)[0] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_best_drain_where_none_is_near(order):
    rows = [_row(0, 31.0, 19.0), _row(1, 30.6, 21.0)][::order]
    assert search.choose(rows)[0] == 0


def test_choice_skips_invalid_points_and_may_find_none():
    rows = [_row(0, 33.0, 25.0, valid=False), _row(1, 30.9, 19.0)]
    assert search.choose(rows)[0] == 1
    assert search.choose(rows[:1]) is None


def test_shortfall_counts_a_missed_bound():
    figures = {c.name: {"pout_dbm": 11.0, "de_pct": 31.0, "eta_pct": 20.0, "pdc_mw": 50.0,
                        "vds_hv_v": 2.5, "vds_lv_v": 1.4} for c in search.CORNERS}
    assert search.shortfall(figures) == 0.0
    figures["ff_cold_2v4"]["vds_hv_v"] = 3.7
    assert search.shortfall(figures) == pytest.approx(0.1)
    figures["ss_hot"]["de_pct"] = 30.0
    assert search.shortfall(figures) == pytest.approx(0.6)


# ------------------------------------------------------------------
#  Refusals
# ------------------------------------------------------------------

def _netlists(folder):
    sources = {"pa_switch": CASES / "pa_switch_fingers.spice",
               "pa_cascode_bias": CASES / "pa_cascode_bias_divider.spice",
               "pa_driver_final": CASES / "pa_driver_final_stages.spice",
               "pa_buffer": CASES / "pa_driver_final_stages.spice",
               "pa_predriver": CASES / "pa_driver_final_stages.spice"}
    for name, source in sources.items():
        (folder / f"{name}.spice").write_text(source.read_text())
    (folder / "pa_core.spice").write_text(CORE)
    (folder / "pa_network.spice").write_text(NETWORK)


def test_main_needs_every_netlist(tmp_path, capsys):
    _netlists(tmp_path)
    (tmp_path / "pa_predriver.spice").unlink()
    assert search.main(["--netlists", str(tmp_path), "--folder", str(tmp_path)]) == 2
    assert "pa_predriver.spice not found" in capsys.readouterr().err


def test_main_refuses_a_switch_without_the_mid_port(tmp_path, capsys):
    _netlists(tmp_path)
    netlist = tmp_path / "pa_switch.spice"
    text = netlist.read_text()
    netlist.write_text(text.replace("gate cas drain vss mid\n", "gate cas drain vss\n", 1))
    assert search.main(["--netlists", str(tmp_path), "--folder", str(tmp_path)]) == 2
    assert "ports" in capsys.readouterr().err


def test_main_refuses_a_driver_without_devices(tmp_path, capsys):
    _netlists(tmp_path)
    (tmp_path / "pa_driver_final.spice").write_text(
        ".subckt pa_driver_final in out vdd_drv vss\n.ends\n")
    assert search.main(["--netlists", str(tmp_path), "--folder", str(tmp_path)]) == 2
    assert "no sg13_lv device" in capsys.readouterr().err


def test_main_refuses_a_core_without_decoupling(tmp_path, capsys):
    _netlists(tmp_path)
    (tmp_path / "pa_core.spice").write_text(CORE.replace("xdecap", "* xdecap"))
    assert search.main(["--netlists", str(tmp_path), "--folder", str(tmp_path)]) == 2
    assert "no decoupling" in capsys.readouterr().err
