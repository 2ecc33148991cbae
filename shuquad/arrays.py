"""The trim arrays' simulated resistance, and what it means for frequency"""

import math

R3_CODES = 32
R3_DEFAULT = 0b01100


def r3_deck(header, netlist, step=0.05, t2code=0b01):
    """One R3 array a code at one coarse setting, A held step above VCM, B on VCM."""
    lines = ["* r3 array at every code", f'.include "{header}"', f'.include "{netlist}"',
             "Vdd vdd 0 {vdd}", "Vcm vcm 0 {0.6*vdd}"]
    for code in range(R3_CODES):
        bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(4, -1, -1))
        bits += " " + " ".join("vdd" if t2code >> bit & 1 else "0" for bit in (1, 0))
        lines += [f"Va{code} a{code} 0 {{0.6*vdd+{step}}}", f"Xr3_{code} a{code} vcm {bits} vdd 0 r3_array"]
    lines += [".control", "op"]
    lines += [f"let r3_ohm_{code} = -{step}/i(va{code})" for code in range(R3_CODES)]
    lines += [f"print r3_ohm_{code}" for code in range(R3_CODES)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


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
