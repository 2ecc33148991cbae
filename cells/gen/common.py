"""Shared netlist helpers that type out the regular parts of the trim arrays and the limiter"""

WP, LP = 80, 0.35   # switch PMOS
WN, LN = 16, 0.15   # switch NMOS
SEEN = set()


def mos(name, d, g, s, b, model, w, l, note=""):
    a = w * 0.29
    p = 2 * (w + 0.29)
    line = (f"XM{name} {d} {g} {s} {b} sky130_fd_pr__{model} W={w:g} L={l:g} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")
    if note and note not in SEEN:
        SEEN.add(note)
        return line + f" $ {note}"
    return line


def res(name, p, n, length, note=""):
    line = f"XR{name} {p} {n} VSS sky130_fd_pr__res_high_po W=0.69 L={length}"
    if note and note not in SEEN:
        SEEN.add(note)
        return line + f" $ {note}"
    return line


def tg(name, a, b, gn, gp, note="", widths=(WP, WN)):
    """Transmission gate; the PMOS well is tied to terminal a."""
    return [
        mos(f"{name}P", b, gp, a, a, "pfet_01v8_lvt", widths[0], LP,
            note or "carries the switch at ss -40 C 1.6 V, own well on its source"),
        mos(f"{name}N", b, gn, a, "VSS", "nfet_01v8_lvt", widths[1], LN,
            "helps below mid-rail" if not note else ""),
    ]


def inv(name, inp, out, note="static, minimum size"):
    return [
        mos(f"{name}P", out, inp, "VDD", "VDD", "pfet_01v8", 0.84, 0.15, note),
        mos(f"{name}N", out, inp, "VSS", "VSS", "nfet_01v8", 0.42, 0.15),
    ]


def nor2(name, a, b, out):
    mid = f"{name.lower()}_m"
    return [
        mos(f"{name}PA", mid, a, "VDD", "VDD", "pfet_01v8", 1.68, 0.15, "stacked pair, static"),
        mos(f"{name}PB", out, b, mid, "VDD", "pfet_01v8", 1.68, 0.15),
        mos(f"{name}NA", out, a, "VSS", "VSS", "nfet_01v8", 0.42, 0.15),
        mos(f"{name}NB", out, b, "VSS", "VSS", "nfet_01v8", 0.42, 0.15),
    ]


def chain(prefix, start, end, count, length, note="", node="n"):
    """count identical units in series from start to end."""
    lines = []
    prev = start
    for i in range(count):
        nxt = end if i == count - 1 else f"{node}{prefix.lower()}_{i + 1}"
        lines.append(res(f"{prefix}{i + 1}", prev, nxt, length, note if i == 0 else ""))
        prev = nxt
    return lines


def decoder():
    """One-hot select of T2 and the complements of every select line."""
    out = ["* invert T2 bits"]
    out += inv("I1", "T2_1", "t21b")
    out += inv("I0", "T2_0", "t20b")
    out.append("")
    out.append("* decode one-hot branch selects")
    out += nor2("D00", "T2_1", "T2_0", "s00")
    out += nor2("D01", "T2_1", "t20b", "s01")
    out += nor2("D10", "t21b", "T2_0", "s10")
    out += nor2("D11", "t21b", "t20b", "s11")
    out.append("")
    out.append("* complement each select")
    for k in ("00", "01", "10", "11"):
        out += inv(f"C{k}", f"s{k}", f"s{k}b")
    return out
