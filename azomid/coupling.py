import re
import sys
from collections import defaultdict
from pathlib import Path

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted" / "bsamp.spice"
CHAIN = ("VI", "N1", "N2", "VO", "VB1", "VOUT")
SUPPLIES = ("VSS", "VDD", "VX")
CORE = "XCORE_"     # the core's inner nets in the flat netlist of bsamp
NUMBER = re.compile(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnum])?[a-z]*")
SCALE = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}


def farads(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(f"not a value: {text}")
    return float(match[1]) * SCALE[match[2]]


def base(node):
    return "VSS" if node == "0" else node.split("__")[0].upper()   # ground is the substrate, VSS


def pair(first, second):
    return tuple(sorted((first, second)))


def totals(path):
    pairs = defaultdict(float)
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line[:1] not in ("c", "C"):
            continue
        fields = line.split()
        try:
            first, second, value = base(fields[1]), base(fields[2]), farads(fields[3])
        except (IndexError, ValueError) as error:
            raise SystemExit(f"{path}:{number}: no capacitor in '{line}' ({error})")
        if first != second:
            pairs[pair(first, second)] += value * 1e15
    return pairs


def named(pairs, net):
    """NET as the netlist spells it: bare in bsamp_core's own netlist and for a port of bsamp, else under XCORE_."""
    seen = {name for nets in pairs for name in nets}
    for name in (net, CORE + net):
        if name in seen:
            return name
    raise SystemExit(f"{net}: no capacitor on this net in the extracted netlist")


def net_total(pairs, net):
    """Wiring capacitance of NET in fF, to every other net."""
    name = named(pairs, net)
    return sum(value for nets, value in pairs.items() if name in nets)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else EXTRACTED
    if not Path(path).is_file():
        raise SystemExit(f"{path}: no extracted netlist")
    pairs = totals(path)
    supplies = [named(pairs, supply) for supply in SUPPLIES]

    print("# CHAIN")
    for first, second in zip(CHAIN, CHAIN[1:]):
        print(f"{first}-{second} {pairs.get(pair(named(pairs, first), named(pairs, second)), 0.0):.2f}")

    print("# NETS, fF in all, to signal nets and to each supply")
    for net in CHAIN:
        name = named(pairs, net)
        signal = sum(value for nets, value in pairs.items() if name in nets and not set(nets) & set(supplies))
        each = " ".join(f"{supply} {pairs.get(pair(name, spelt), 0.0):.2f}" for supply, spelt in zip(SUPPLIES, supplies))
        print(f"{net} total {net_total(pairs, net):.2f} signal {signal:.2f} {each}")

    print("# PAIRS")
    for (first, second), value in sorted(pairs.items(), key=lambda item: -item[1]):
        print(f"{first}-{second} {value:.2f}")


if __name__ == "__main__":
    main()
