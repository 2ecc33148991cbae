"""Types out cells/r2_array.spice and cells/r1_array.spice (one-hot coarse branches)."""
import sys
from common import chain, decoder, inv, res, tg, SEEN

# Branch switches sit at the VCM end, where they add 1 to 3 % to R2 and R1 in equal measure. Wide gates there
# put their junctions behind every off branch, which loaded X1 with about 2.6 pF at 50 kHz.
SMALL = (8, 2)
# R3 scales with R2 on T2 (cells/gen/gen_r3.py), so R2 = R3 at T3 = 01100 on every branch
BRANCHES = [("00", 60), ("01", 48), ("10", 41), ("11", 35)]
# R1 main part as a share of its branch, in whole units and one piece; margin pieces are 0.007 N, twice and
# four times that. Conveyor 1's copies lead I_X by about omega Cc R2, so the long branch (00) leaves less excess
# and the short one (11) more: R1 sits nearer R2 on the long branch, so the default T1 holds near 3 % on each.
R1_SHARE = {"00": 0.873, "01": 0.860, "10": 0.853, "11": 0.847}
R1_MAIN = {"00": (52, 0.38), "01": (41, 0.28), "10": (34, 0.973), "11": (29, 0.645)}


def piece(x):
    """Length of one resistor worth x units, heads counted."""
    return f"{{{x:g}*lu{'+' if x >= 1 else '-'}{abs(x - 1):g}*lh}}"


def header(name, ports, title):
    return [f"* {title}",
            "* typed out by cells/gen/gen_r21.py",
            f".subckt {name} {ports}",
            "* unit length, and the head expressed as body length",
            ".param lu=5.90",
            ".param lh=1.116",
            ""]


def r2():
    SEEN.clear()
    L = header("r2_array", "A B T2_1 T2_0 VDD VSS", "R2 coarse range array")
    L += decoder()
    L.append("")
    for code, n in BRANCHES:
        L.append(f"* branch {code}, {n} units")
        L += chain(f"{code}_", "A", f"d{code}_1", n, "{lu}",
                   "Ru, same unit as R3")
        for j in (1, 2, 3):
            L += tg(f"D{code}{j}", f"d{code}_{j + 1}", f"d{code}_{j}", "VDD", "VSS",
                    "always on, stands for an R1 margin switch so Ron cancels in delta", widths=SMALL)
        L += tg(f"S{code}", "B", f"d{code}_4", f"s{code}", f"s{code}b", widths=SMALL)
        L.append("")
    L += ["* wire loads", "CwA A VSS 15f $ wire est.", "CwB B VSS 15f $ wire est.", ""]
    L.append(".ends r2_array")
    return L


def r1():
    SEEN.clear()
    L = header("r1_array", "A B T2_1 T2_0 T1_2 T1_1 T1_0 VDD VSS", "R1 start margin array")
    L += decoder()
    L.append("")
    for code, n in BRANCHES:
        units, frac = R1_MAIN[code]
        assert abs(units + frac - R1_SHARE[code] * n) < 1e-6
        L.append(f"* branch {code}, {R1_SHARE[code]:g} x {n} units")
        L += chain(f"{code}_", "A", f"p{code}", units, "{lu}", "Ru, same unit as R2")
        L.append(res(f"{code}_F", f"p{code}", f"d{code}_1", piece(frac),
                     "remainder as one piece"))
        for j in (0, 1, 2):
            x = round(0.007 * n * 2 ** j, 4)
            top, bot = f"d{code}_{j + 1}", f"d{code}_{j + 2}"
            mid = f"m{code}_{j}"
            bit, bitb = f"T1_{j}", f"t1{j}b_{code}"
            L.append(f"* branch {code} margin bit {j}, {x:g} units")
            if abs(x - round(x)) < 1e-9:
                L += chain(f"{code}_M{j}_", top, mid, int(round(x)), "{lu}")
            else:
                L.append(res(f"{code}_M{j}", top, mid, piece(x),
                             "0.007 N per LSB so delta per code holds on every T2"))
            L += tg(f"M{code}{j}", bot, mid, bit, bitb, widths=SMALL)
            L += tg(f"B{code}{j}", bot, top, bitb, bit, "bypass, same size as the series switch", widths=SMALL)
            L += inv(f"I{code}{j}", bit, bitb)
        L.append(f"* branch {code} select")
        L += tg(f"S{code}", "B", f"d{code}_4", f"s{code}", f"s{code}b", widths=SMALL)
        L.append("")
    L += ["* wire loads", "CwA A VSS 15f $ wire est.", "CwB B VSS 15f $ wire est.", ""]
    L.append(".ends r1_array")
    return L


open(f"{sys.argv[1]}/r2_array.spice", "w").write("\n".join(r2()) + "\n")
open(f"{sys.argv[1]}/r1_array.spice", "w").write("\n".join(r1()) + "\n")
