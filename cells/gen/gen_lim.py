"""Types out cells/lim.spice: super-source-follower degenerated pair, R_L switched by T2."""
import sys
from common import decoder, mos, SEEN

L = ["* Amplitude limiter, saturating negative conductance",
     "* typed out by cells/gen/gen_lim.py",
     ".subckt lim VDD VSS IB A VCM T2_1 T2_0",
     "* R_L piece length at T2 = 01, then the head and the followers' resistance as body length",
     ".param ll=102.47",
     ".param lh=1.116",
     ".param ls=13.84",
     ""]


def units(prefix, d, g, s, b, model, w, l, count, note):
    out = []
    for i in range(count):
        out.append(mos(f"{prefix}{i + 1}", d, g, s, b, model, w, l, note if i == 0 else ""))
    return out


L.append("* bias input, 18 units of 56 nA")
L += units("B", "IB", "IB", "VSS", "VSS", "nfet_01v8", 2, 4, 18, "56 nA unit, weak inversion, Vdsat near 0.1 V")
L.append("")
L.append("* tail sinks, 8 units each")
L += units("TA", "xa", "IB", "VSS", "VSS", "nfet_01v8", 2, 4, 8, "I_T 444 nA = I_0 333 nA + I_b 111 nA, knee near 160 mV")
L += units("TB", "xb", "IB", "VSS", "VSS", "nfet_01v8", 2, 4, 8, "")
L.append("")
L.append("* follower current sources, I_b 111 nA")
L += units("NP", "pb", "IB", "VSS", "VSS", "nfet_01v8", 2, 4, 2, "")
L.append(mos("PD", "pb", "pb", "VDD", "VDD", "pfet_01v8", 2, 8, "111 nA diode"))
L.append(mos("PA", "da", "pb", "VDD", "VDD", "pfet_01v8", 2, 8, "I_b = I_0 / 2, gm1 for the loop against a soft tail past the knee"))
L.append(mos("PB", "db", "pb", "VDD", "VDD", "pfet_01v8", 2, 8))
L.append("")
L.append("* input followers")
L.append("* each follower sits in its own deep n-well with body on source, so X tracks A at unity slope")
L.append(mos("1A", "da", "A", "xa", "xa", "nfet_01v8_lvt", 4, 2, "small, its gate-to-well capacitance loads X inside the loop"))
L.append(mos("1B", "db", "VCM", "xb", "xb", "nfet_01v8_lvt", 4, 2))
L.append("")
L.append("* feedback sources, 6 units each")
L += units("2A", "xa", "da", "VDD", "VDD", "pfet_01v8_lvt", 1, 3, 6,
           "carries I_0 + i_R, small gates keep the local loop fast at 50 kHz")
L += units("2B", "xb", "db", "VDD", "VDD", "pfet_01v8_lvt", 1, 3, 6, "")
L.append("")
L.append("* local loop compensation")
L.append("XCA da VDD sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.42 pF sets the local loop's dominant pole, phase margin 61 deg at every corner")
L.append("XCB db VDD sky130_fd_pr__cap_mim_m3_1 W=14 L=14")
L.append("")
L.append("* output copies at 1/6")
L.append(mos("5A", "A", "da", "VDD", "VDD", "pfet_01v8_lvt", 1, 3, "one unit, k = 1/6, sources k (I_0 + i_R) into A; G_L R2 near 14 %"))
L.append(mos("5B", "q", "db", "VDD", "VDD", "pfet_01v8_lvt", 1, 3))
L.append(mos("6", "q", "q", "VSS", "VSS", "nfet_01v8", 2, 4, "sinks k (I_0 - i_R) from A, mirror pole near 1.5 MHz"))
L.append(mos("7", "A", "q", "VSS", "VSS", "nfet_01v8", 2, 4))
L.append("")
L += decoder()
L.append("")

BR = [("00", 5, 1.25), ("01", 4, 1.0), ("10", 4, 0.854167), ("11", 3, 0.729167)]
for code, count, ratio in BR:
    length = "{ll}" if code == "01" else f"{{((8*(ll+lh)+ls)*{ratio:g}-ls)/{2 * count}-lh}}"
    L.append(f"* R_L branch {code}, {2 * count} pieces")
    prev = "xa"
    first = True
    for side in ("a", "b"):
        for i in range(count):
            if side == "a":
                nxt = f"y{code}a" if i == count - 1 else f"r{code}a_{i + 1}"
            else:
                nxt = "xb" if i == count - 1 else f"r{code}b_{i + 1}"
            note = ""
            if first:
                note = ("R_L plus the followers' 6.5 kOhm scales as R2's branches"
                        if code == "00" else "")
                first = False
            line = f"XR{code}{side}{i + 1} {prev} {nxt} VSS sky130_fd_pr__res_high_po W=0.69 L={length}"
            L.append(line + (f" $ {note}" if note else ""))
            prev = nxt
        if side == "a":
            L.append(mos(f"W{code}P", f"y{code}a", f"s{code}b", f"y{code}b", f"y{code}b", "pfet_01v8_lvt", 2, 0.35,
                         "select in the middle, R_L's ends stay symmetric"))
            L.append(mos(f"W{code}N", f"y{code}a", f"s{code}", f"y{code}b", "VSS", "nfet_01v8_lvt", 2, 0.15,
                         "carries it, the X nodes sit below mid-rail"))
            prev = f"y{code}b"
    L.append("")

L += ["* wire loads", "CwA A VSS 10f $ wire est.", "Cwxa xa VSS 5f $ wire est.", "Cwxb xb VSS 5f $ wire est.",
      "Cwda da VSS 5f $ wire est.", "Cwdb db VSS 5f $ wire est.", ""]
L.append(".ends lim")
open(sys.argv[1], "w").write("\n".join(L) + "\n")
