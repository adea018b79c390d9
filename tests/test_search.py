# ------------------------------------------------------------------
#  test_search.py   switch and deck of the ideal-drive search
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
    assert switch.schematic_widths(scaled) == pytest.approx((650e-6, 650e-6 * 1.86))


def test_deck_instantiates_the_switch():
    text = search.deck(search.START, search.CORNERS[0], 1.0)
    assert ".include pa_switch.spice" in text
    assert "xswitch gate  cas  drain  0  mid  pa_switch" in text
    assert "sg13_hv_nmos" not in text


def test_search_counts_the_sg13_hv_instances(tmp_path):
    found = search.Search(tmp_path, CASES / "pa_switch_fingers.spice",
                          CASES / "pa_switch_fingers.spice", 0.8, 1)
    assert found.hv_instances == 2


# ------------------------------------------------------------------
#  Refusals
# ------------------------------------------------------------------

def test_main_needs_the_switch_netlist(tmp_path, capsys):
    missing = tmp_path / "pa_switch.spice"
    assert search.main(["--switch-netlist", str(missing), "--folder", str(tmp_path)]) == 2
    assert "not found" in capsys.readouterr().err


def test_main_refuses_a_switch_without_the_mid_port(tmp_path, capsys):
    netlist = tmp_path / "pa_switch.spice"
    text = (CASES / "pa_switch_fingers.spice").read_text()
    netlist.write_text(text.replace("gate cas drain vss mid\n", "gate cas drain vss\n", 1))
    assert search.main(["--switch-netlist", str(netlist), "--folder", str(tmp_path)]) == 2
    assert "ports" in capsys.readouterr().err
