"""The model bench: block simulations at the corner, then the figures the model gives"""

import sys

from . import arrays, spice


def main():
    try:
        folder, header, netlist = spice.signoff_files()
        print(f"model: R3 array at {arrays.R3_CODES} codes in {folder}")
        names = [f"r3_ohm_{code}" for code in range(arrays.R3_CODES)]
        values = spice.run(folder, "r3_codes", arrays.r3_deck(header, netlist), names)
        ohms = [values[name] for name in names]
        figures = arrays.r3_figures(ohms)
    except (spice.SimulationError, ValueError) as error:
        print(f"model: failed: {error}")
        return 1
    print(f"model: R3 from {ohms[0]:.1f} to {ohms[-1]:.1f} Ohm, default {ohms[arrays.R3_DEFAULT]:.1f} Ohm")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
