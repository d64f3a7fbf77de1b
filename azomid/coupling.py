import re
import sys
from collections import defaultdict
from pathlib import Path

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "signoff" / "bsamp" / "netlists" / "bsamp_core.spice"
CHAIN = ("VI", "N1", "N2", "VO", "VB1", "VOUT")
SUPPLIES = ("VSS", "VDD", "VX")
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


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else EXTRACTED
    if not Path(path).is_file():
        raise SystemExit(f"{path}: no extracted netlist")
    pairs = totals(path)

    print("# CHAIN")
    for first, second in zip(CHAIN, CHAIN[1:]):
        print(f"{first}-{second} {pairs.get(pair(first, second), 0.0):.2f}")

    print("# NETS, fF in all, to signal nets and to each supply")
    for net in CHAIN:
        total = sum(value for nets, value in pairs.items() if net in nets)
        signal = sum(value for nets, value in pairs.items() if net in nets and not set(nets) & set(SUPPLIES))
        supplies = " ".join(f"{supply} {pairs.get(pair(net, supply), 0.0):.2f}" for supply in SUPPLIES)
        print(f"{net} total {total:.2f} signal {signal:.2f} {supplies}")

    print("# PAIRS")
    for (first, second), value in sorted(pairs.items(), key=lambda item: -item[1]):
        print(f"{first}-{second} {value:.2f}")


if __name__ == "__main__":
    main()
