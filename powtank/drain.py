# ------------------------------------------------------------------
#  drain.py   piecewise-linear drain models of the switch
# ------------------------------------------------------------------
#
# The drain may follow a charge law in v_d (ChargeLaw), or the cascode
# with its mid node behind the sg13_hv channel (Cascode), in place of a
# constant capacitance. Each is linear inside the regions of its state.

import bisect
import math
from dataclasses import dataclass, replace

import numpy as np

from powtank.circuit import (COSINE, I_FEED, SINE, SUPPLY, V_DRAIN, V_MID, ClassEError,
                             DrainModel, half_period_system)


@dataclass(frozen=True)
class ChargeLaw(DrainModel):
    """Drain charge piecewise linear in v_d. capacitances[k] holds between
    knees[k - 1] and knees[k], and the end regions run on without limit."""
    knees:        tuple
    capacitances: tuple

    size   = 5
    free   = (I_FEED, V_DRAIN)

    def __post_init__(self):
        knees = tuple(float(v) for v in self.knees)
        capacitances = tuple(float(c) for c in self.capacitances)
        if len(capacitances) != len(knees) + 1:
            raise ClassEError(f"a charge law with {len(knees)} knees needs {len(knees) + 1} "
                              f"capacitances, got {len(capacitances)}")
        if not all(math.isfinite(c) and c > 0 for c in capacitances):
            raise ClassEError(f"every region capacitance must be positive, got {capacitances}")
        if not all(math.isfinite(v) for v in knees) or any(
                b <= a for a, b in zip(knees, knees[1:])):
            raise ClassEError(f"the knees must be finite and rising, got {knees}")
        object.__setattr__(self, "knees", knees)
        object.__setattr__(self, "capacitances", capacitances)

    @classmethod
    def constant(cls, capacitance):
        return cls((), (capacitance,))

    def reduced(self):
        return self if self.knees else self.capacitances[0]

    def region(self, voltage):
        return bisect.bisect_right(self.knees, voltage)

    def charge(self, voltage):
        """Charge taken from 0 V to voltage."""
        if voltage < 0:
            return -self._between(voltage, 0.0)
        return self._between(0.0, voltage)

    def _between(self, start, end):
        total = 0.0
        for region, c in enumerate(self.capacitances):
            low = self.knees[region - 1] if region > 0 else -math.inf
            high = self.knees[region] if region < len(self.knees) else math.inf
            low, high = max(low, start), min(high, end)
            if high > low:
                total += c * (high - low)
        return total

    def average(self, peak):
        return self.charge(peak) / peak

    def plus(self, capacitance):
        return ChargeLaw(self.knees, tuple(c + capacitance for c in self.capacitances))

    def scaled(self, factor):
        return ChargeLaw(self.knees, tuple(c * factor for c in self.capacitances))

    @property
    def extremes(self):
        return self.capacitances[0], self.capacitances[-1]

    def guards(self, on):
        return (((V_DRAIN,), self.knees),)

    def system(self, circuit, on, region):
        return half_period_system(circuit, on, self.capacitances[region[0]])

    def dissipation(self, circuit, on, region):
        form = np.zeros((5, 5))
        if on:
            form[V_DRAIN, V_DRAIN] = 1 / circuit.rs
        return form

    def sliding(self, circuit, on, region, moved, index, row, z):
        # C does not change the drain's direction, so a law never holds it on a knee
        return None

    def extend(self, z):
        return np.asarray(z, dtype=float)

    def __str__(self):
        parts = "/".join(f"{c * 1e15:.0f}" for c in self.capacitances)
        knees = ", ".join(f"{v:.3f}" for v in self.knees)
        return f"{parts} fF (knees at {knees} V)"


# feed inductor and output sinusoid rows of the six-state drain model
def _feed_and_drive(circuit):
    a = np.zeros((6, 6))
    a[I_FEED, I_FEED]  = -circuit.r1 / circuit.l1
    a[I_FEED, V_DRAIN] = -1 / circuit.l1
    a[I_FEED, SUPPLY]  = 1 / circuit.l1
    a[SINE, COSINE]    = circuit.omega
    a[COSINE, SINE]    = -circuit.omega
    return a


@dataclass(frozen=True)
class Cascode(DrainModel):
    """Drain model of the cascode switch.

    The drain node holds C_d (drain), the node between the devices C_m
    (mid), and the sg13_hv channel joins the two with a conductance set
    per band of the lower of the two voltages (the channel's source). The
    channel cuts off where both reach the knee. Slowly driven, this is the
    two-region law with C_d + C_m below the knee and C_d above. With the
    switch on, the sg13_lv channel takes the share lv_share of Rs from the
    mid node to ground, and the sg13_hv channel the rest."""
    drain:    float
    mid:      float
    knee:     float
    bands:    tuple          # band edges below the knee, V
    channel:  tuple          # off-state sg13_hv conductance of each band, S
    lv_share: float = 0.5

    size   = 6
    free   = (I_FEED, V_DRAIN, V_MID)

    def __post_init__(self):
        bands = tuple(float(v) for v in self.bands)
        channel = tuple(float(g) for g in self.channel)
        object.__setattr__(self, "bands", bands)
        object.__setattr__(self, "channel", channel)
        if not all(math.isfinite(c) and c > 0 for c in (self.drain, self.mid, self.knee)):
            raise ClassEError(f"the cascode needs positive C_d, C_m and knee, got "
                              f"{self.drain}, {self.mid} and {self.knee}")
        if any(b <= a for a, b in zip(bands, bands[1:])) or any(
                not 0 < v < self.knee for v in bands):
            raise ClassEError(f"the band edges must rise between 0 V and the knee, got {bands}")
        if len(channel) != len(bands) + 1 or not all(math.isfinite(g) and g > 0
                                                     for g in channel):
            raise ClassEError(f"{len(bands) + 1} positive channel conductances are needed, "
                              f"got {channel}")
        if not 0 < self.lv_share < 1:
            raise ClassEError(f"the sg13_lv share of Rs must lie between 0 and 1, "
                              f"got {self.lv_share}")

    def average(self, peak):
        return (self.drain * peak + self.mid * min(peak, self.knee)) / peak

    def law(self):
        """The two-region law that the cascode follows when slowly driven."""
        return ChargeLaw((self.knee,), (self.drain + self.mid, self.drain))

    def scaled(self, factor):
        return Cascode(self.drain * factor, self.mid * factor, self.knee, self.bands,
                       tuple(g * factor for g in self.channel), self.lv_share)

    @property
    def extremes(self):
        return self.drain + self.mid, self.drain

    def guards(self, on):
        return (((V_DRAIN, V_MID), (self.knee,) if on else self.bands + (self.knee,)),)

    def _conductances(self, circuit, on, region):
        band = region[0]
        if on:
            hv = 1 / (circuit.rs * (1 - self.lv_share)) if band == 0 else 0.0
            return hv, 1 / (circuit.rs * self.lv_share)
        return (self.channel[band] if band < len(self.channel) else 0.0), 0.0

    def sliding(self, circuit, on, region, moved, index, row, z):
        """System that holds the drain on a band edge, or None.

        A drain below the mid node is the channel's source, and a band
        edge on it can turn the drain back from either side, because the
        lower band conducts more. The drain then stays on the edge and
        the channel carries just the current that holds it there, as long
        as that current lies between the two bands' own."""
        if on or row != V_DRAIN:
            return None
        rate = (self.system(circuit, on, moved) @ z)[V_DRAIN]
        if (rate >= 0) if moved[0] > region[0] else (rate <= 0):
            return None

        lower, upper = sorted((region[0], moved[0]))
        lower_g = self.channel[lower]
        upper_g = self.channel[upper] if upper < len(self.channel) else 0.0

        a = _feed_and_drive(circuit)
        a[V_MID, I_FEED]   = 1 / self.mid
        a[V_MID, SINE]     = -1 / self.mid

        # net drain current u and channel drop w: the channel passes -u over w
        net = np.zeros(6)
        net[I_FEED], net[SINE] = 1.0, -1.0
        drop = np.zeros(6)
        drop[V_MID], drop[V_DRAIN] = 1.0, -1.0
        form = -0.5 * (np.outer(net, drop) + np.outer(drop, net))
        exits = [(net + lower_g * drop, (lower,)), (-(net + upper_g * drop), (upper,))]
        return a, form, exits

    def system(self, circuit, on, region):
        hv, lv = self._conductances(circuit, on, region)
        a = _feed_and_drive(circuit)
        a[V_DRAIN, I_FEED]  = 1 / self.drain
        a[V_DRAIN, SINE]    = -1 / self.drain
        a[V_DRAIN, V_DRAIN] = -hv / self.drain
        a[V_DRAIN, V_MID]   = hv / self.drain
        a[V_MID, V_DRAIN]   = hv / self.mid
        a[V_MID, V_MID]     = -(hv + lv) / self.mid
        return a

    def dissipation(self, circuit, on, region):
        hv, lv = self._conductances(circuit, on, region)
        form = np.zeros((6, 6))
        form[V_DRAIN, V_DRAIN] = hv
        form[V_DRAIN, V_MID] = form[V_MID, V_DRAIN] = -hv
        form[V_MID, V_MID] = hv + lv
        return form

    def extend(self, z):
        z = np.asarray(z, dtype=float)
        return np.append(z, min(z[V_DRAIN], self.knee))

    def __str__(self):
        return (f"{(self.drain + self.mid) * 1e15:.0f}/{self.drain * 1e15:.0f} fF "
                f"(knee at {self.knee:.3f} V, C_m {self.mid * 1e15:.0f} fF behind the sg13_hv "
                f"channel)")


DRAIN_MODELS = (ChargeLaw, Cascode)


def with_shunt(c, shunt):
    """Drain C with a linear shunt added: a capacitance, a ChargeLaw with the
    shunt in every region, or a Cascode with it on the drain node."""
    if not shunt:
        return c
    if isinstance(c, Cascode):
        return replace(c, drain=c.drain + shunt)
    if isinstance(c, ChargeLaw):
        return c.plus(shunt)
    return c + shunt
