"""R3's simulated resistance, and what it means for frequency"""

import math

R3_CODES = 32
R3_DEFAULT = 0b01100


def r3_figures(ohms, default=R3_DEFAULT):
    """Reach below and above the default code and the largest step, in percent of frequency (f ~ 1/sqrt(R3))."""
    if len(ohms) != R3_CODES or min(ohms) <= 0:
        raise ValueError(f"R3 needs {R3_CODES} positive resistances, one a code")
    frequency = [1 / math.sqrt(value) for value in ohms]
    steps = [100 * (1 - frequency[code + 1] / frequency[code]) for code in range(R3_CODES - 1)]
    if min(steps) <= 0:
        raise ValueError(f"R3 is not monotonic: code {steps.index(min(steps))} to the next lowers it")
    return {
        "r3_down_pct": 100 * (1 - frequency[-1] / frequency[default]),
        "r3_up_pct": 100 * (frequency[0] / frequency[default] - 1),
        "r3_step_pct": max(steps),
    }
