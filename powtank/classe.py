# ------------------------------------------------------------------
#  classe.py   class-E solver names in one module
# ------------------------------------------------------------------
#
# The solver is split by the steps of "Improved Design Technique of a
# Microwave Class-E Power Amplifier with Finite Switching-on Resistance",
# section II. The sizing, the search and the model import its names from
# here.

# circuit, state and the closed-form half periods, (1) to (9)
from powtank.circuit import (COSINE, I_FEED, OFF_SAMPLES, SINE, SUPPLY, V_DRAIN, V_MID,
                             Circuit, ClassEError, ConvergenceError, NoExactPoint, SteadyState,
                             feed_resistance)

# drain models
from powtank.drain import DRAIN_MODELS, Cascode, ChargeLaw, with_shunt

# periods of a drain model, and the steady and loaded (15) states
from powtank.piecewise import (CROSSINGS_MOST, GUESS_SHIFT, MODES_CONDITION, PACKET_PERIODS,
                               PEAK_GUESS, Segment, loaded_state, on_current, packet_peaks,
                               periodic_state, waveform)

# class-E conditions (10) and the branch of (11)
from powtank.conditions import (BRANCH_STEPS, Q_FEED_HIGH, Q_FEED_LOW, Q_MODEL_LOW, REFINE_STEPS,
                                Branch, branch, class_e_state)

# solver and scans
from powtank.solver import (BEST_L1_TOLERANCE, BEST_NEAR, BEST_POWER_TOLERANCE, BEST_SAME,
                            BEST_SAME_SHIFT, BEST_SIMPLEX, BEST_STARTS, BEST_TOLERANCE,
                            NEAREST_L1_STEP, NEAREST_L1_TOLERANCE, NEAREST_PASSES,
                            NEAREST_POINTS, NEAREST_POWER_TOLERANCE, NEAREST_Q_HIGH,
                            NEAREST_Q_LOW, NEAREST_STEP, NEAREST_STEPS, POINTS, ROOT_SECANT,
                            ROOT_STEP, ROOT_STEPS, ROOT_TOLERANCE, largest_c, largest_scale,
                            port_power, solve)

# earlier private names that the tests still reach
from powtank.conditions import circuit_at as _circuit
from powtank.piecewise import sliding_regions as _slides
from powtank.piecewise import trace_half as _trace
from powtank.piecewise import trace_period as _period

__all__ = [
    "BEST_L1_TOLERANCE", "BEST_NEAR", "BEST_POWER_TOLERANCE", "BEST_SAME", "BEST_SAME_SHIFT",
    "BEST_SIMPLEX", "BEST_STARTS", "BEST_TOLERANCE", "BRANCH_STEPS", "Branch", "COSINE",
    "CROSSINGS_MOST", "Cascode", "ChargeLaw", "Circuit", "ClassEError", "ConvergenceError",
    "DRAIN_MODELS", "GUESS_SHIFT", "I_FEED", "MODES_CONDITION", "NEAREST_L1_STEP",
    "NEAREST_L1_TOLERANCE", "NEAREST_PASSES", "NEAREST_POINTS", "NEAREST_POWER_TOLERANCE",
    "NEAREST_Q_HIGH", "NEAREST_Q_LOW", "NEAREST_STEP", "NEAREST_STEPS", "NoExactPoint",
    "OFF_SAMPLES", "PACKET_PERIODS", "PEAK_GUESS", "POINTS", "Q_FEED_HIGH", "Q_FEED_LOW",
    "Q_MODEL_LOW", "REFINE_STEPS", "ROOT_SECANT", "ROOT_STEP", "ROOT_STEPS", "ROOT_TOLERANCE",
    "SINE", "SUPPLY", "Segment", "SteadyState", "V_DRAIN", "V_MID", "branch", "class_e_state",
    "feed_resistance", "largest_c", "largest_scale", "loaded_state", "on_current",
    "packet_peaks", "periodic_state", "port_power", "solve", "waveform", "with_shunt",
]
