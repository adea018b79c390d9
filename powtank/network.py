# ------------------------------------------------------------------
#  network.py   output branch, L-match and 2f trap
# ------------------------------------------------------------------
#
# From the drain: series L2 and C2 to node n2, an L-match from R_L at
# n2 to the 50 ohm port, and a series L-C trap to ground resonant at
# 2 f0. At f0 the trap is a capacitor of reactance -3 w0 Lt, so it is
# the shunt element of the L-match, placed at the high-resistance end.
# With R_L below 50 ohm that end is the port, so the match's series arm
# lies in series with L2 and C2. C2 then takes the arm's reactance, and
# the arm's inductor and its loss drop out.
# Every inductor carries a series loss of w0 L / Q at all frequencies.
# The 55 milliohm series resistance of each cap_cmim is left out.

import math
from dataclasses import dataclass, replace

from scipy import optimize

PORT     = 50.0
Q_LOADED = 5.0


class NetworkError(ValueError):
    pass


def series_loss(frequency, inductance, q):
    if not q:
        return 0.0
    return 2 * math.pi * frequency * inductance / q


# a lossless trap is a short at 2 f0
def _parallel(first, second):
    if first == 0 or second == 0:
        return 0j
    return 1 / (1 / first + 1 / second)


def _current(voltage, impedance, fallback):
    return fallback if impedance == 0 else voltage / impedance


@dataclass(frozen=True)
class Network:
    frequency:    float          # design f0
    r_load:       float          # R_L, the match's lossless input resistance
    q:            float | None   # inductor Q, None for lossless inductors
    l2:           float
    c2:           float
    lm:           float          # 0 where C2 carries the match's series arm
    lt:           float
    ct:           float
    trap_at_port: bool           # True when R_L < 50 ohm

    # series loss of each inductor
    @property
    def r_l2(self):
        return series_loss(self.frequency, self.l2, self.q)

    @property
    def r_lm(self):
        return series_loss(self.frequency, self.lm, self.q)

    @property
    def r_lt(self):
        return series_loss(self.frequency, self.lt, self.q)

    def _trap(self, omega):
        return self.r_lt + 1j * (omega * self.lt - 1 / (omega * self.ct))

    def _series(self, omega):
        return self.r_l2 + 1j * (omega * self.l2 - 1 / (omega * self.c2))

    def solve(self, frequency, v_drain=1.0):
        """Phasors of the network for a drain voltage v_drain at frequency."""
        omega = 2 * math.pi * frequency
        trap = self._trap(omega)
        match = self.r_lm + 1j * omega * self.lm

        if self.trap_at_port:
            out_node = _parallel(trap, PORT)
            n2 = match + out_node
            branch = v_drain / (self._series(omega) + n2)
            v_port = branch * out_node
            i_match = branch
        else:
            after = match + PORT
            n2 = _parallel(trap, after)
            branch = v_drain / (self._series(omega) + n2)
            i_match = branch * n2 / after
            v_port = i_match * PORT
        v_n2 = branch * n2

        return {
            "impedance": v_drain / branch,
            "match_input": n2,
            "branch": branch,
            "match": i_match,
            "trap": _current(v_port if self.trap_at_port else v_n2, trap, branch),
            "port": v_port,
        }

    def impedance(self, frequency):
        """Branch impedance seen from the drain."""
        return self.solve(frequency)["impedance"]

    def transfer(self, frequency):
        """Port voltage over drain voltage."""
        return self.solve(frequency)["port"]

    def losses(self, v_drain):
        """Power lost in each part at f0 for the drain fundamental v_drain."""
        phasors = self.solve(self.frequency, v_drain)
        return {
            "l2":    0.5 * abs(phasors["branch"]) ** 2 * self.r_l2,
            "match": 0.5 * abs(phasors["match"]) ** 2 * self.r_lm,
            "trap":  0.5 * abs(phasors["trap"]) ** 2 * self.r_lt,
            "port":  0.5 * abs(phasors["port"]) ** 2 / PORT,
        }

    def port_h2(self, v1, v2):
        """Second harmonic at the port in dBc, from the drain phasors at f0 and 2 f0."""
        first = abs(v1 * self.transfer(self.frequency))
        second = abs(v2 * self.transfer(2 * self.frequency))
        if second == 0:
            return -math.inf
        return 20 * math.log10(second / first)


# ------------------------------------------------------------------
#  Design
# ------------------------------------------------------------------

def match_elements(r_load, frequency):
    """Lossless L-match from 50 ohm to r_load, with the trap as its shunt C.

    Returns (lm, lt, ct, trap_at_port)."""
    if not r_load > 0:
        raise NetworkError(f"R_L must be positive, got {r_load}")
    if abs(r_load - PORT) < 1e-9 * PORT:
        raise NetworkError(f"R_L = {r_load:.3f} ohm needs no match, and the trap cannot be its shunt")

    omega = 2 * math.pi * frequency
    low, high = sorted((r_load, PORT))
    ratio = math.sqrt(high / low - 1)
    lm = ratio * low / omega
    susceptance = ratio / high

    # series L-C at 2 f0 looks like -3 w0 Lt at f0
    lt = 1 / (3 * omega * susceptance)
    ct = 1 / (4 * omega ** 2 * lt)
    return lm, lt, ct, r_load < PORT


def branch_network(r_load, frequency, q=None, q_loaded=Q_LOADED, arm_in_c2=True):
    """Network for R_L with L2 at the loaded Q and C2 still to be set
    (1 F, which leaves the match's input as it is). With the trap at the
    port and arm_in_c2, the match's series arm is left to C2 (lm = 0)."""
    lm, lt, ct, at_port = match_elements(r_load, frequency)
    omega = 2 * math.pi * frequency
    return Network(frequency, r_load, q, q_loaded * r_load / omega, 1.0,
                   0.0 if at_port and arm_in_c2 else lm, lt, ct, at_port)


def _load_resistance(r_branch, frequency, q, q_loaded, arm_in_c2):
    def excess(r_load):
        if abs(r_load - PORT) < 1e-8 * PORT:
            r_load = PORT + math.copysign(1e-8 * PORT, r_load - PORT)
        network = branch_network(r_load, frequency, q, q_loaded, arm_in_c2=arm_in_c2)
        return network.r_l2 + network.solve(frequency)["match_input"].real - r_branch

    if not q:
        return r_branch
    low, high = 1e-3 * r_branch, r_branch
    if excess(low) > 0 or excess(high) < 0:
        raise NetworkError(f"no R_L gives a branch resistance of {r_branch:.3f} ohm")
    return optimize.brentq(excess, low, high, xtol=1e-12, maxiter=200)


def _c2_reactance(network, x_branch):
    """Reactance that C2 must cancel for a branch reactance x_branch."""
    omega = 2 * math.pi * network.frequency
    return omega * network.l2 + network.solve(network.frequency)["match_input"].imag - x_branch


def arm_kept(network):
    """True where the trap sits at the port but the match's series arm
    keeps its own inductor, because C2 could not carry it."""
    return network.trap_at_port and network.lm > 0


@dataclass(frozen=True)
class PortLoad:
    """Fraction of the branch power that reaches the port, as a function
    of the branch resistance, for the class-E solver."""
    frequency: float
    q:         float | None
    q_loaded:  float = Q_LOADED

    def __call__(self, r_branch):
        if not self.q:
            return 1.0
        network = design(r_branch, 0.0, self.frequency, self.q, self.q_loaded)
        phasors = network.solve(self.frequency, network.impedance(self.frequency))
        return 0.5 * abs(phasors["port"]) ** 2 / PORT / (0.5 * r_branch)


def design(r_branch, x_branch, frequency, q=None, q_loaded=Q_LOADED):
    """Network for a branch impedance r_branch + j x_branch at f0.

    With q set, L2 and the match add their losses to R_L, so R_L is
    found such that R_L2 + Re(Z_match) = r_branch. The reactance that
    the match leaves at f0, its whole series arm where the trap sits at
    the port, is taken out of C2. Where C2 would then be negative (R_L of
    a few ohms, or X near w L2), the arm keeps its own inductor, which
    arm_kept() reports."""
    if not r_branch > 0:
        raise NetworkError(f"the branch resistance must be positive, got {r_branch}")
    if q is not None and not q > 0:
        raise NetworkError(f"the inductor Q must be positive, got {q}")
    return _with_c2((branch_network(_load_resistance(r_branch, frequency, q, q_loaded, arm),
                                    frequency, q, q_loaded, arm_in_c2=arm)
                     for arm in (True, False)), x_branch)


def for_load(r_load, x_branch, frequency, q=None, q_loaded=Q_LOADED):
    """Network for R_L itself and a branch reactance x_branch at f0, C2
    taking the match's series arm as design() does."""
    return _with_c2((branch_network(r_load, frequency, q, q_loaded, arm_in_c2=arm)
                     for arm in (True, False)), x_branch)


# the first of the networks, arm in C2 and then arm kept, whose C2 is positive
def _with_c2(networks, x_branch):
    for network in networks:
        reactance = _c2_reactance(network, x_branch)
        if reactance > 0 or not network.trap_at_port:
            break
    if not reactance > 0:
        raise NetworkError(f"C2 would need a negative value: X = {x_branch:.2f} ohm exceeds "
                           f"the series reactance of {reactance + x_branch:.2f} ohm")
    return replace(network, c2=1 / (2 * math.pi * network.frequency * reactance))
