"""Types out cells/r3_array.spice: a tapped coarse string on T2 above five binary segments on T3."""
import sys
from common import chain, decoder, inv, tg

L = ["* R3 frequency trim array",
     "* typed out by cells/gen/gen_r3.py",
     ".subckt r3_array A B T3_4 T3_3 T3_2 T3_1 T3_0 T2_1 T2_0 VDD VSS",
     "* unit length, set so that the default code T2 = 01, T3 = 01100 runs the macro at 50 kHz at tt",
     ".param lu=5.56",
     ""]

L += decoder()
L.append("")

# T2 scales R3 with R2: (48 + n), (36 + n), (29 + n), (23 + n) units at T2 = 00, 01, 10, 11, so R2 = R3 at n = 12.
# One tap switch conducts at a time and sits at the top of the fine segments, where little of X2's swing
# reaches its gate capacitance; the string below the chosen tap hangs from it unused.
TAPS = [("11", 23), ("10", 6), ("01", 7), ("00", 12)]
prev, taken = "A", 0
for code, count in TAPS:
    taken += count
    L.append(f"* coarse string to the T2 = {code} tap, {taken} units from X")
    L += chain(f"C{code}_", prev, f"t{code}", count, "{lu}",
               "Ru 3.3 kOhm, identical units so heads and TC scale with count")
    L.append("")
    prev = f"t{code}"
L.append("* one-hot tap select onto the fine segments")
for code, _ in TAPS:
    L += tg(f"T{code}", "n5", f"t{code}", f"s{code}", f"s{code}b",
            "same size as the fine switches, so six equal switches conduct at every code")
L.append("")

for k in (4, 3, 2, 1, 0):
    top, bot = f"n{k + 1}", ("B" if k == 0 else f"n{k}")
    bit, bitb = f"T3_{k}", f"t3{k}b"
    L.append(f"* segment {k}, {2 ** k} units")
    L += chain(f"S{k}_", top, f"m{k}", 2 ** k, "{lu}")
    L += tg(f"S{k}", bot, f"m{k}", bit, bitb)
    L += tg(f"B{k}", bot, top, bitb, bit, "bypass, same size so each code has five equal switches")
    L += inv(f"IT{k}", bit, bitb)
    L.append("")

L += ["* wire loads", "CwA A VSS 10f $ wire est.", "CwB B VSS 10f $ wire est.", ""]
L.append(".ends r3_array")
open(sys.argv[1], "w").write("\n".join(L) + "\n")
