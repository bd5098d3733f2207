import re
import sys
from pathlib import Path

PAIRS = {"echo": ("echo_p", "echo_n"), "gate": ("gp", "gn"), "out": ("out_p", "out_n"), "quad_source": ("qa", "qb")}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([afpnum]?)", text, re.IGNORECASE)
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def statements(text):
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*", "", line).rstrip()
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def net_totals(text, cell):
    """Every capacitor element on each net of cell, to ground and coupling alike, in farads.

    A file with no .subckt is read whole. The kit's MIM devices are X lines and are not counted.
    """
    lines = statements(text)
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if heads:
        if not any(len(words) > 1 and words[1] == cell for words in heads):
            raise NetlistError(f"the netlist has no .subckt {cell}")
        inside = False
        body = []
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                inside = words[1] == cell
            elif words[0].lower() == ".ends":
                inside = False
            elif inside:
                body.append(words)
    else:
        body = [line.split() for line in lines]

    totals = {}
    count = 0
    for words in body:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise NetlistError(f"unparsed capacitor: {' '.join(words)}")
        value = farads(words[3])
        if value < 0:
            raise NetlistError(f"negative capacitor: {' '.join(words)}")
        for net in {words[1], words[2]}:
            totals[net] = totals.get(net, 0.0) + value
        count += 1
    if not count:
        raise NetlistError(f"no capacitor in {cell}")
    return totals


def mismatch_pct(first, second):
    return 100 * abs(first - second) / ((first + second) / 2)


def pair_figures(totals, pairs=PAIRS):
    missing = [net for pair in pairs.values() for net in pair if net not in totals]
    if missing:
        raise NetlistError(f"no capacitance on {' '.join(missing)}; is the net labelled in the layout?")
    figures = {}
    for name, (positive, negative) in pairs.items():
        figures[f"{positive}_ff"] = totals[positive] * 1e15
        figures[f"{negative}_ff"] = totals[negative] * 1e15
        figures[f"{name}_mismatch_pct"] = mismatch_pct(totals[positive], totals[negative])
    figures["worst_mismatch_pct"] = max(figures[f"{name}_mismatch_pct"] for name in pairs)
    return figures


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m measure.pair_caps NETLIST CELL")
    try:
        figures = pair_figures(net_totals(Path(arguments[0]).read_text(), arguments[1]))
    except (OSError, NetlistError) as error:
        raise SystemExit(f"{arguments[0]}: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
