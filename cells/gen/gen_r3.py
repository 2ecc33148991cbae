"""Types out cells/r3_array.spice: 36 fixed units and five binary changeover segments."""
import sys
from common import chain, inv, tg

L = ["* R3 frequency trim array",
     "* typed out by cells/gen/gen_r3.py",
     ".subckt r3_array A B T3_4 T3_3 T3_2 T3_1 T3_0 VDD VSS",
     "* unit length, set so that the default code 01100 runs the macro at 50 kHz at tt",
     ".param lu=5.56",
     ""]

L.append("* fixed 36 units")
L += chain("F", "A", "n5", 36, "{lu}", "Ru 3.3 kOhm, identical units so heads and TC scale with count")
L.append("")

for k in (4, 3, 2, 1, 0):
    top, bot = f"n{k + 1}", ("B" if k == 0 else f"n{k}")
    bit, bitb = f"T3_{k}", f"t3{k}b"
    L.append(f"* segment {k}, {2 ** k} units")
    L += chain(f"S{k}_", top, f"m{k}", 2 ** k, "{lu}")
    L += tg(f"S{k}", bot, f"m{k}", bit, bitb)
    L += tg(f"B{k}", bot, top, bitb, bit, "bypass, same size so each code has five equal switches")
    L += inv(f"I{k}", bit, bitb)
    L.append("")

L += ["* wire loads", "CwA A VSS 10f $ wire est.", "CwB B VSS 10f $ wire est.", ""]
L.append(".ends r3_array")
open(sys.argv[1], "w").write("\n".join(L) + "\n")
