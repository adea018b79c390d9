# ------------------------------------------------------------------
#  test_network.py   output branch, L-match and trap
# ------------------------------------------------------------------

import math

# powtank first, so that its BLAS thread setting precedes numpy
import powtank

import pytest

from powtank import network
from powtank.network import Network, NetworkError

F0    = 2.44e9
OMEGA = 2 * math.pi * F0


# ------------------------------------------------------------------
#  L-match with the trap as its shunt element
# ------------------------------------------------------------------

@pytest.mark.parametrize("r_load, at_port", [(20.0, True), (120.0, False)])
def test_match_elements(r_load, at_port):
    lm, lt, ct, trap_at_port = network.match_elements(r_load, F0)
    low, high = sorted((r_load, 50.0))
    ratio = math.sqrt(high / low - 1)

    assert trap_at_port is at_port
    assert OMEGA * lm == pytest.approx(ratio * low, rel=1e-12)
    assert 1 / (2 * math.pi * math.sqrt(lt * ct)) == pytest.approx(2 * F0, rel=1e-12)
    trap = OMEGA * lt - 1 / (OMEGA * ct)
    assert trap == pytest.approx(-3 * OMEGA * lt, rel=1e-12)
    assert trap == pytest.approx(-high / ratio, rel=1e-12)


# Below 50 ohm C2 takes the match's series arm, so n2 is the port and
# the match leaves the arm's reactance, negative, at n2.
@pytest.mark.parametrize("r_load", [20.0, 120.0])
def test_lossless_match_input(r_load):
    tail = network.design(r_load, 0.4 * r_load, F0)
    arm = OMEGA * network.match_elements(r_load, F0)[0]
    left = -arm if tail.trap_at_port else 0.0

    assert tail.r_load == r_load
    assert tail.lm == (0.0 if tail.trap_at_port else pytest.approx(arm / OMEGA, rel=1e-12))
    assert tail.solve(F0)["match_input"] == pytest.approx(complex(r_load, left), abs=1e-9)
    assert tail.impedance(F0) == pytest.approx(complex(r_load, 0.4 * r_load), abs=1e-9)
    assert tail.l2 == pytest.approx(5 * r_load / OMEGA, rel=1e-12)
    assert 1 / (OMEGA * tail.c2) == pytest.approx(5 * r_load + left - 0.4 * r_load, rel=1e-12)


# ------------------------------------------------------------------
#  Lossy network, Q = 10
# ------------------------------------------------------------------

@pytest.mark.parametrize("r_branch, x_branch", [(51.3, -5.07), (180.0, 60.0), (6.0, -15.0)])
def test_lossy_design(r_branch, x_branch):
    tail = network.design(r_branch, x_branch, F0, q=10)

    assert tail.r_l2 == pytest.approx(tail.r_load / 2, rel=1e-12)
    assert tail.r_lm == pytest.approx(OMEGA * tail.lm / 10, rel=1e-12)
    assert tail.impedance(F0) == pytest.approx(complex(r_branch, x_branch), abs=1e-6)
    assert tail.r_l2 + tail.solve(F0)["match_input"].real == pytest.approx(r_branch, rel=1e-9)

    # every watt into the branch is lost or delivered
    v_drain = 1.5 * tail.impedance(F0) / abs(tail.impedance(F0))
    losses = tail.losses(v_drain)
    branch = 0.5 * abs(v_drain) ** 2 * (1 / tail.impedance(F0)).real
    assert sum(losses.values()) == pytest.approx(branch, rel=1e-9)
    assert network.PortLoad(F0, 10)(r_branch) == pytest.approx(losses["port"] / branch, rel=1e-9)
    assert 0.4 < losses["port"] / branch < 0.8


# With the trap at the port, C2 carries the match's series arm and its
# loss is saved, unless C2 would be negative.
def test_arm_in_c2():
    tail = network.design(51.3, -5.07, F0, q=10)
    arm = network.match_elements(tail.r_load, F0)[0]
    assert tail.trap_at_port and tail.lm == 0 and not network.arm_kept(tail)

    own = network.Network(**{**tail.__dict__, "lm": arm,
                             "c2": 1 / (OMEGA * (1 / (OMEGA * tail.c2) + OMEGA * arm))})
    assert own.impedance(F0).imag == pytest.approx(tail.impedance(F0).imag, rel=1e-9)
    assert own.impedance(F0).real == pytest.approx(tail.impedance(F0).real + own.r_lm, rel=1e-3)


def test_arm_kept_where_c2_cannot_carry_it():
    tail = network.design(1.5, 0.0, F0, q=10)
    assert network.arm_kept(tail) and tail.c2 > 0
    assert tail.impedance(F0) == pytest.approx(complex(1.5, 0.0), abs=1e-6)
    with pytest.raises(NetworkError, match="negative"):
        network.design(1.5, 200.0, F0, q=10)


@pytest.mark.parametrize("r_load, x_branch", [(43.0, 4.0), (120.0, 60.0), (1.2, 0.0)])
def test_for_load(r_load, x_branch):
    tail = network.for_load(r_load, x_branch, F0)
    assert tail.r_load == r_load
    assert tail.impedance(F0) == pytest.approx(complex(r_load, x_branch), abs=1e-9)
    assert network.arm_kept(tail) is (r_load == 1.2)


def test_lossless_load_fraction():
    assert network.PortLoad(F0, None)(33.0) == 1.0


# ------------------------------------------------------------------
#  Port H2 from the ideal class-E drain spectrum
# ------------------------------------------------------------------

# R_L = 20 ohm, X = 1.1525 R_L, Q = 10, reactances at f0 in ohms:
#   w L2 = 100, 1/(w C2) = 76.95, w Lm = 24.4949, w Lt = 13.6083, 1/(w Ct) = 54.4331
#   series loss 10 (L2), 2.44949 (Lm), 1.36083 (Lt)
# At 2 f0 the trap is 1.36083 ohm, so with 50 ohm beside it the port node
# is 1.32478 ohm, fed through 12.4495 + j210.515 ohm: |H(2 f0)| = 0.0062796.
# At f0 the port node is 20.171 - j23.710 ohm behind 12.4495 + j47.545 ohm:
# |H(f0)| = 0.77052. Port H2 = 20 log10(0.517 x 0.0062796 / 0.77052) = -47.51 dBc.
def hand_network():
    return Network(frequency=F0, r_load=20.0, q=10.0,
                   l2=100 / OMEGA, c2=1 / (OMEGA * 76.95), lm=24.4949 / OMEGA,
                   lt=13.6083 / OMEGA, ct=1 / (OMEGA * 54.4331), trap_at_port=True)


def hand_transfer(scale):
    series = 10 + 1j * (100 * scale - 76.95 / scale)
    match = 2.44949 + 1j * 24.4949 * scale
    trap = 1.36083 + 1j * (13.6083 * scale - 54.4331 / scale)
    node = trap * 50 / (trap + 50)
    return node / (series + match + node)


def test_port_h2_hand():
    tail = hand_network()
    expected = 20 * math.log10(0.517 * abs(hand_transfer(2)) / abs(hand_transfer(1)))

    assert expected == pytest.approx(-47.51, abs=0.01)
    assert abs(tail.transfer(2 * F0)) == pytest.approx(0.0062796, rel=1e-4)
    assert abs(tail.transfer(F0)) == pytest.approx(0.77052, rel=1e-4)
    assert tail.port_h2(1.0, 0.517) == pytest.approx(expected, abs=0.01)


def test_port_h2_trap_gain():
    tail = hand_network()
    bare = Network(**{**tail.__dict__, "lt": 1e-3, "ct": 1e-18})
    assert tail.port_h2(1.0, 0.517) < bare.port_h2(1.0, 0.517) - 20


def test_lossless_trap_shorts_h2():
    tail = network.design(20.0, 23.05, F0)
    assert tail.port_h2(1.0, 0.517) < -200


# ------------------------------------------------------------------
#  Bad inputs
# ------------------------------------------------------------------

@pytest.mark.parametrize("r_branch, q", [(-5.0, 10), (0.0, None), (30.0, -2.0)])
def test_bad_design_inputs(r_branch, q):
    with pytest.raises(NetworkError):
        network.design(r_branch, 0.0, F0, q)


def test_negative_c2():
    with pytest.raises(NetworkError, match="C2"):
        network.design(20.0, 200.0, F0)


def test_no_match_at_50_ohm():
    with pytest.raises(NetworkError, match="needs no match"):
        network.match_elements(50.0, F0)
