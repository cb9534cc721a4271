import argparse
import sys
from collections import defaultdict
from pathlib import Path

# Mirrored nets of the flat extracted comparator, n side first. qd is the dummy inverter that
# mirrors the COMP buffer; it maps onto COMP but is not a pair of its own, because COMP leaves
# the cell.
PAIRS = [
    ("INP", "INN"),
    ("pren", "prep"),
    ("xpre_midn", "xpre_midp"),
    ("xlatch_xn", "xlatch_xp"),
    ("xlatch_outn", "xlatch_outp"),
    ("xlatch_setp", "xlatch_setn"),
    ("xlatch_qb", "xlatch_q"),
    ("xlatch_sqb", "xlatch_sq"),
]
MAPPED_ONLY = [("COMP", "xlatch_qd")]
# Magic names a net that has no label by its position (net_33_44_0_61). Such nets are floating
# pieces of metal or poly, and each side's own piece would never match the other's by name.
UNNAMED = "net_"
FLOATING = "floating"
FEMTO = 1e-15
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(Exception):
    pass


def value(text):
    text = text.lower()
    scale = 1.0
    if text[-1:] in SUFFIXES:
        scale = SUFFIXES[text[-1]]
        text = text[:-1]
    return float(text) * scale


def read_caps(path):
    """Capacitance between every two nets of a flat extracted netlist, as {frozenset: F}."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no extracted netlist")
    caps = defaultdict(float)
    subckt = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            subckt = True
        if not fields[0][0] in "cC":
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            farads = value(fields[3])
        except ValueError:
            raise NetlistError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not farads >= 0:
            raise NetlistError(f"{path}:{number}: capacitor of {fields[3]}")
        nets = [FLOATING if net.startswith(UNNAMED) else net for net in fields[1:3]]
        if nets[0] != nets[1]:
            caps[frozenset(nets)] += farads
    if not subckt or not caps:
        raise NetlistError(f"{path}: no subcircuit with capacitors")
    return dict(caps)


def pair_table(caps, pairs=PAIRS, mapped_only=MAPPED_ONLY):
    """Rows (n net, p net, other net as seen from n, C n side, C p side) in fF, a pair's total last."""
    mirror = {}
    for a, b in list(pairs) + list(mapped_only):
        mirror[a], mirror[b] = b, a
    neighbours = defaultdict(dict)
    for nets, farads in caps.items():
        a, b = sorted(nets)
        neighbours[a][b] = farads
        neighbours[b][a] = farads
    rows = []
    for a, b in pairs:
        for net in (a, b):
            if net not in neighbours:
                raise NetlistError(f"net {net} is not in the extracted netlist")
        others = set(neighbours[a]) | {mirror.get(net, net) for net in neighbours[b]}
        for other in sorted(others - {a, b}):
            rows.append((a, b, other, neighbours[a].get(other, 0.0) / FEMTO,
                         neighbours[b].get(mirror.get(other, other), 0.0) / FEMTO))
        rows.append((a, b, b, neighbours[a].get(b, 0.0) / FEMTO, neighbours[a].get(b, 0.0) / FEMTO))
        rows.append((a, b, "total", sum(neighbours[a].values()) / FEMTO, sum(neighbours[b].values()) / FEMTO))
    return rows


def worst(rows, total=False):
    """The coupling row (or with total, the total row) of the largest difference between the sides."""
    chosen = [row for row in rows if (row[2] == "total") == total]
    return max(chosen, key=lambda row: abs(row[3] - row[4]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="capacitance of the comparator's mirrored nets")
    parser.add_argument("netlist")
    parser.add_argument("--floor", type=float, default=0.05,
                        help="leave out couplings below this on both sides (fF)")
    args = parser.parse_args(argv)
    try:
        rows = pair_table(read_caps(args.netlist))
    except NetlistError as error:
        print(f"mirror_caps: {error}", file=sys.stderr)
        return 1
    print("| n side | p side | to | n side fF | p side fF | difference fF |")
    print("|---|---|---|---|---|---|")
    for a, b, other, ca, cb in rows:
        if other != "total" and max(ca, cb) < args.floor:
            continue
        print(f"| {a} | {b} | {other} | {ca:.2f} | {cb:.2f} | {ca - cb:+.2f} |")
    a, b, other, ca, cb = worst(rows)
    print(f"worst coupling {a}/{b} to {other}: {ca:.2f} against {cb:.2f} fF, difference {abs(ca - cb):.2f} fF")
    a, b, other, ca, cb = worst(rows, total=True)
    print(f"worst total {a}/{b}: {ca:.2f} against {cb:.2f} fF, difference {abs(ca - cb):.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
