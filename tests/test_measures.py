# ------------------------------------------------------------------
#  test_measures.py   known answers of the bench measures
# ------------------------------------------------------------------

import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from powtank import ngspice

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------
#  Running a deck, whole or with a change
# ------------------------------------------------------------------

# Every change must find its text, so that a case cannot silently test
# the unchanged deck.
def changed_deck(name, changes=()):
    deck = (CASES / name).read_text()
    for old, new in changes:
        assert old in deck, f"{name} has no {old!r}"
        deck = deck.replace(old, new)
    return deck


def known(name, tmp_path, monkeypatch, figures, changes=()):
    monkeypatch.setenv("ROOT", str(ROOT))
    return ngspice.run(changed_deck(name, changes), tmp_path, figures, name=name)


def refused(name, tmp_path, changes):
    (tmp_path / name).write_text(changed_deck(name, changes))
    env = dict(os.environ, ROOT=str(ROOT), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


# A refused input must stop the run with the measure's own error line,
# before any figure of that measure is printed.
def assert_refused(name, tmp_path, changes, message, figure):
    code, log = refused(name, tmp_path, changes)
    assert code != 0, log
    assert message in log, log
    assert f"{figure} =" not in log, log


# ------------------------------------------------------------------
#  Fourier power and H2
# ------------------------------------------------------------------

def test_fourier_known(tmp_path, monkeypatch):
    found = known("measure_fourier.sp", tmp_path, monkeypatch,
                  ["pout_a_dbm", "h2_a_dbc", "pout_b_dbm", "h2_b_dbc"])

    assert found["pout_a_dbm"] == pytest.approx(10.0, abs=0.01)
    assert found["h2_a_dbc"] == pytest.approx(-20.0, abs=0.02)
    assert found["pout_b_dbm"] == pytest.approx(10 * math.log10(0.5**2 / (2 * 25) / 1e-3), abs=0.01)
    assert found["h2_b_dbc"] == pytest.approx(20 * math.log10(15.81e-3 / 0.5), abs=0.02)


@pytest.mark.parametrize("changes, message", [
    ([('"v(port_a)"', '"v(port_c)"')], "Error: fourier: no vector v(port_c)"),
    ([("set fourier_to        = t2", 'set fourier_to        = "t2 + tper"')], "outside the run"),
    ([("set fourier_to        = t2", 'set fourier_to        = "t2 - tper/2"')],
     "not a whole number"),
    ([("set fourier_load      = 50\n", "")], "frequency and load must be positive"),
])
def test_fourier_refused(tmp_path, changes, message):
    assert_refused("measure_fourier.sp", tmp_path, changes, message, "pout_a_dbm")


# ------------------------------------------------------------------
#  Rail powers and efficiencies
# ------------------------------------------------------------------

def test_supply_known(tmp_path, monkeypatch):
    found = known("measure_supply.sp", tmp_path, monkeypatch,
                  ["ppa_w", "pdrv_w", "p25_w", "de_pct", "eta_pct", "pdc_mw"])

    assert found["ppa_w"] == pytest.approx(12e-3, rel=1e-3)
    assert found["pdrv_w"] == pytest.approx(6e-3, rel=1e-3)
    assert found["p25_w"] == pytest.approx(1e-3, rel=1e-3)
    assert found["de_pct"] == pytest.approx(50.0, rel=1e-3)
    assert found["eta_pct"] == pytest.approx(600 / 19, rel=1e-3)
    assert found["pdc_mw"] == pytest.approx(19.0, rel=1e-3)


@pytest.mark.parametrize("changes, message", [
    ([("i25    vdd25    0  dc 0.4m", "i25    0  vdd25    dc 0.4m")],
     "Error: supply: rail p25 delivers no power"),
    ([('"i(v25)"', '"i(v26)"')], "Error: supply: no vector"),
    ([('"i(vdrv)" "i(v25)" )', '"i(vdrv)" )')], "3 names, 3 voltages and 2 currents"),
    ([("set supply_to       = t2", 'set supply_to       = "t2 + 1e-9"')], "outside the run"),
    ([("set supply_output   = pout", "set supply_output   = pnone")], "no output power"),
])
def test_supply_refused(tmp_path, changes, message):
    assert_refused("measure_supply.sp", tmp_path, changes, message, "de_pct")


# ------------------------------------------------------------------
#  Gate edges and duty, slower pulse first and last
# ------------------------------------------------------------------

def test_edges_known(tmp_path, monkeypatch):
    names = [f"{which}_{figure}" for which in ("first", "last")
             for figure in ("rise_ps", "fall_ps", "duty_pct")]
    found = known("measure_edges.sp", tmp_path, monkeypatch, names)
    duty = 100 * (8 * 206.25 + 212.5) / (9 * 400)

    for which in ("first", "last"):
        assert found[f"{which}_rise_ps"] == pytest.approx(40.0, abs=0.2)
        assert found[f"{which}_fall_ps"] == pytest.approx(60.0, abs=0.2)
        assert found[f"{which}_duty_pct"] == pytest.approx(duty, abs=0.05)


@pytest.mark.parametrize("changes, message", [
    ([("set edges_pulses = 9", "set edges_pulses = 11")], "Error: edges: only 10 of 11 pulses"),
    ([('"v(gate_first)"', '"v(gate_none)"')], "Error: edges: no vector v(gate_none)"),
    ([('"v(vdd)[0]"', '"2*v(vdd)[0]"')], "only 0 of 9 pulses"),
    ([("set edges_from   = t1", "set edges_from   = 4n")], "only 0 of 9 pulses"),
])
def test_edges_refused(tmp_path, changes, message):
    assert_refused("measure_edges.sp", tmp_path, changes, message, "first_rise_ps")


# ------------------------------------------------------------------
#  Settling, and the worst of two in both orders
# ------------------------------------------------------------------

def test_settle_known(tmp_path, monkeypatch):
    found = known("measure_settle.sp", tmp_path, monkeypatch,
                  ["fast_ns", "slow_ns", "worst_fast_first_ns", "worst_slow_first_ns", "flat_ns"])
    fast = 20 * math.log(100)
    slow = 50 * math.log(100)

    assert found["fast_ns"] == pytest.approx(fast, abs=0.3)
    assert found["slow_ns"] == pytest.approx(slow, abs=0.5)
    assert found["worst_fast_first_ns"] == pytest.approx(slow, abs=0.5)
    assert found["worst_slow_first_ns"] == pytest.approx(slow, abs=0.5)
    assert found["flat_ns"] == 0


@pytest.mark.parametrize("changes, message", [
    ([('set settle_vector = "v(fast)"', 'set settle_vector = "v(ramp)"')],
     "Error: settle: v(ramp) leaves the band"),
    ([('set settle_vector = "v(fast)"', 'set settle_vector = "v(ring)"')],
     "Error: settle: v(ring) leaves the band"),
    ([('set settle_vector = "v(fast)"', 'set settle_vector = "v(none)"')],
     "Error: settle: no vector v(none)"),
    ([("set settle_hold = 50e-9", "set settle_hold = 2e-6")], "shorter than the hold"),
    ([("set settle_to   = tend", 'set settle_to   = "tend + 100e-9"')], "outside the run"),
])
def test_settle_refused(tmp_path, changes, message):
    assert_refused("measure_settle.sp", tmp_path, changes, message, "fast_ns")


# ------------------------------------------------------------------
#  Return ratio and phase margin
# ------------------------------------------------------------------

# the deck's return ratio, in closed form
def loop_margin(gm, rf=10e3, c1=1e-12, r2=1e3, c2=2e-12):
    gf, g2 = 1 / rf, 1 / r2

    def ratio(frequency):
        s = 2j * math.pi * frequency
        return gm * gf / (s * c1 * (g2 + s * c2) + gf * (s * c1 + g2 + s * c2))

    low, high = 1e5, 1e11
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(ratio(middle)) > 1 else (low, middle)
    return 20 * math.log10(abs(ratio(0))), low / 1e6, 180 + np.degrees(np.angle(ratio(low)))


@pytest.mark.parametrize("gm", ["10m", "20m"])
def test_margin_known(tmp_path, monkeypatch, gm):
    changes = [("n1   0   10m", f"n1   0   {gm}")]
    found = known("measure_margin.sp", tmp_path, monkeypatch,
                  ["dc_gain_db", "unity_mhz", "phase_margin_deg"], changes)
    gain_db, unity_mhz, margin_deg = loop_margin(ngspice.parse_value(gm))

    assert margin_deg == pytest.approx(51.43 if gm == "10m" else 36.83, abs=0.01)
    assert found["dc_gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert found["unity_mhz"] == pytest.approx(unity_mhz, rel=5e-3)
    assert found["phase_margin_deg"] == pytest.approx(margin_deg, abs=0.3)


@pytest.mark.parametrize("changes, message", [
    ([("gfwd   n2   0", "gfwd   0    n2")], "Error: margin: return ratio at the lowest frequency"),
    ([("n1   0   10m", "n1   0   0.5m")], "Error: margin: loop gain at the lowest frequency"),
    ([("100k 100g", "100k 10meg")], "Error: margin: loop gain at the highest frequency"),
    ([("set margin_z22 = z22", "set margin_z22 = z33")], "Error: margin: no vector"),
])
def test_margin_refused(tmp_path, changes, message):
    assert_refused("measure_margin.sp", tmp_path, changes, message, "phase_margin_deg")


# ------------------------------------------------------------------
#  Peaks in both orders, and peak to peak
# ------------------------------------------------------------------

def test_peak_known(tmp_path, monkeypatch):
    found = known("measure_peak.sp", tmp_path, monkeypatch,
                  ["max_first_v", "max_last_v", "pp_first_v", "pp_last_v"])

    assert found["max_first_v"] == pytest.approx(1.5, abs=1e-6)
    assert found["max_last_v"] == pytest.approx(1.5, abs=1e-6)
    assert found["pp_first_v"] == pytest.approx(1.7, abs=1e-6)
    assert found["pp_last_v"] == pytest.approx(1.7, abs=1e-6)


@pytest.mark.parametrize("changes, message", [
    ([("let tstop  = 5e-9", "let tstop  = 9e-9")], "Error: peak: window"),
    ([("let tstart = 0.5e-9", "let tstart = 10e-9"), ("let tstop  = 5e-9", "let tstop  = 12e-9")],
     "Error: peak: window"),
    ([("let tstart = 0.5e-9", "let tstart = 6e-9")], "Error: peak: window"),
    ([('"v(high_first)"', '"v(high_none)"')], "Error: peak: no vector v(high_none)"),
    ([("set peak_kind = max", "set peak_kind = min")], "Error: peak: kind min is neither max nor pp"),
])
def test_peak_refused(tmp_path, changes, message):
    assert_refused("measure_peak.sp", tmp_path, changes, message, "max_first_v")


# ------------------------------------------------------------------
#  Bias average and drift, rising and falling
# ------------------------------------------------------------------

def test_bias_known(tmp_path, monkeypatch):
    found = known("measure_bias.sp", tmp_path, monkeypatch,
                  ["up_avg_v", "up_drift_mv", "down_avg_v", "down_drift_mv"])

    assert found["up_avg_v"] == pytest.approx(1.001, abs=2e-5)
    assert found["down_avg_v"] == pytest.approx(0.999, abs=2e-5)
    assert found["up_drift_mv"] == pytest.approx(1.0, abs=0.01)
    assert found["down_drift_mv"] == pytest.approx(-1.0, abs=0.01)


@pytest.mark.parametrize("changes, message", [
    ([('"v(up)"', '"v(none)"')], "Error: bias: no vector v(none)"),
    ([("let tstop  = 11e-9", "let tstop  = 13e-9")], "Error: bias: window"),
])
def test_bias_refused(tmp_path, changes, message):
    assert_refused("measure_bias.sp", tmp_path, changes, message, "up_avg_v")


# ------------------------------------------------------------------
#  Band dwell, longer stay first and last, open window ends
# ------------------------------------------------------------------

def test_dwell_known(tmp_path, monkeypatch):
    names = ["long_first_ps", "long_last_ps", "start_in_ps", "end_in_ps", "inside_ps",
             "below_ps", "above_ps", "worst_short_first_ps", "worst_long_first_ps"]
    found = known("measure_dwell.sp", tmp_path, monkeypatch, names)

    assert found["long_first_ps"] == pytest.approx(310.0, abs=0.5)
    assert found["long_last_ps"] == pytest.approx(310.0, abs=0.5)
    assert found["start_in_ps"] == pytest.approx(405.0, abs=0.5)
    assert found["end_in_ps"] == pytest.approx(395.0, abs=0.5)
    assert found["inside_ps"] == pytest.approx(5000.0, abs=0.5)
    assert found["below_ps"] == 0
    assert found["above_ps"] == 0
    assert found["worst_short_first_ps"] == pytest.approx(405.0, abs=0.5)
    assert found["worst_long_first_ps"] == pytest.approx(405.0, abs=0.5)


@pytest.mark.parametrize("changes, message", [
    ([('"v(long_first)"', '"v(none)"')], "Error: dwell: no vector v(none)"),
    ([("let tstop  = 6e-9", "let tstop  = 9e-9")], "Error: dwell: window"),
    ([("let tstart = 1e-9", "let tstart = 10e-9"), ("let tstop  = 6e-9", "let tstop  = 12e-9")],
     "Error: dwell: window"),
    ([("let tstart = 1e-9", "let tstart = 7e-9")], "Error: dwell: window"),
    ([("set dwell_low  = 0.3", "set dwell_low  = 0.8"), ("set dwell_high = 0.8", "set dwell_high = 0.3")],
     "Error: dwell: low level 0.8 is not below high level 0.3"),
    ([("set dwell_high = 0.8", "set dwell_high = 0.3")], "is not below high level"),
    ([("set dwell_low  = 0.3\n", "")], "Error: dwell: low and high levels must both be set"),
    ([("set dwell_high = 0.8", 'set dwell_high = "0.8*"')], "is not below high level -1E+30"),
])
def test_dwell_refused(tmp_path, changes, message):
    assert_refused("measure_dwell.sp", tmp_path, changes, message, "long_first_ps")


# ------------------------------------------------------------------
#  Last rising crossing, earlier and later train in both orders
# ------------------------------------------------------------------

def test_last_known(tmp_path, monkeypatch):
    found = known("measure_last.sp", tmp_path, monkeypatch,
                  ["early_ns", "late_ns", "worst_early_first_ns", "worst_late_first_ns"])

    assert found["early_ns"] == pytest.approx(2.01, abs=1e-3)
    assert found["late_ns"] == pytest.approx(2.81, abs=1e-3)
    assert found["worst_early_first_ns"] == pytest.approx(2.81, abs=1e-3)
    assert found["worst_late_first_ns"] == pytest.approx(2.81, abs=1e-3)


# The late train, measured second, keeps the first call's answer of
# 3.81 ns in ngspice when its own meas fails, so a window with only a
# fall must still be refused.
LATE_THEN_EARLY = 'set last_vector = "v(late)"\nsource $ROOT/benches/measure/last.sp\nset last_vector = "v(early)"'


@pytest.mark.parametrize("changes, message, figure", [
    ([('"v(early)"', '"v(none)"')], "Error: last: no vector v(none)", "early_ns"),
    ([("let tstop  = 5e-9", "let tstop  = 9e-9")], "Error: last: window", "early_ns"),
    ([("let tstart = 1e-9", "let tstart = 6e-9")], "Error: last: window", "early_ns"),
    ([("let tref   = 1e-9", "let tref   = 9e-9")], "Error: last: reference", "early_ns"),
    ([("set last_level     = 0.6\n", "")], "Error: last: no level set", "early_ns"),
    ([("set last_hold      = 1e-9", "set last_hold      = -1e-9")],
     "Error: last: hold must not be negative", "early_ns"),
    ([("set last_hold      = 1e-9", "set last_hold      = 1.5e-9")],
     "Error: last: v(late) still crosses", "late_ns"),
    ([('set last_from   = tstart\nset last_to     = tstop\nset last_vector = "v(late)"',
       'set last_from   = 4.2e-9\nset last_to     = 5.5e-9\nset last_vector = "v(late)"')],
     "Error: last: v(late) does not cross", "late_ns"),
    ([(LATE_THEN_EARLY, LATE_THEN_EARLY.replace('set last_vector = "v(early)"',
                                                'set last_from = 3.2e-9\nset last_vector = "v(early)"'))],
     "Error: last: no rising crossing", "worst_late_first_ns"),
])
def test_last_refused(tmp_path, changes, message, figure):
    assert_refused("measure_last.sp", tmp_path, changes, message, figure)
