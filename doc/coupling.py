#!/usr/bin/env python3
# ============================================================================
# coupling.py   wiring capacitance of the core's RF nets, extracted
# ============================================================================
# Usage: python3 doc/coupling.py NETLIST [NETLIST ...]
# Each netlist (build/extracted/cicada_core.spice from signoff extract) makes
# one column in fF. Only the C elements that Magic writes for the wiring are
# counted, so junctions and overlaps inside the devices stay in the models.

import sys

NETS = ("gate", "casc", "out")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def value_of(text):
    text = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if text.endswith(suffix):
            try:
                return float(text[:-len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    return float(text)


def capacitors(path):
    """Capacitance between each pair of nets, in fF, keyed by a sorted pair."""
    pairs = {}
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            fields = line.split()
            if not fields or fields[0][0] not in "cC":
                continue
            if len(fields) < 4:
                raise ValueError(f"{path}:{number}: capacitor without a value")
            first, second = fields[1].lower(), fields[2].lower()
            if first == second:
                continue
            try:
                farad = value_of(fields[3])
            except ValueError:
                raise ValueError(f"{path}:{number}: value {fields[3]!r} is not a number") from None
            pair = tuple(sorted((first, second)))
            pairs[pair] = pairs.get(pair, 0.0) + farad * 1e15
    if not pairs:
        raise ValueError(f"{path}: no capacitors")
    return pairs


def table(columns):
    """Rows (net, other, values) for the RF nets, each with its total last.
    A pair of RF nets is listed once, under the first of them."""
    rows = []
    for position, net in enumerate(NETS):
        coupled = {other for pairs in columns for pair in pairs if net in pair
                   for other in pair if other != net}
        plain = sorted(coupled - set(NETS))
        later = [other for other in NETS[position + 1:] if other in coupled]
        for other in plain + later:
            pair = tuple(sorted((net, other)))
            rows.append((net, other, [pairs.get(pair, 0.0) for pairs in columns]))
        totals = [sum(value for pair, value in pairs.items() if net in pair) for pairs in columns]
        rows.append((net, "total", totals))
    return rows


def main(arguments):
    if not arguments:
        sys.exit("usage: coupling.py NETLIST [NETLIST ...]")
    try:
        columns = [capacitors(path) for path in arguments]
    except (OSError, ValueError) as error:
        sys.exit(f"coupling.py: {error}")

    print(f"{'net':<6}{'to':<8}" + "".join(f"{index + 1:>10}" for index in range(len(columns))))
    for net, other, values in table(columns):
        print(f"{net:<6}{other:<8}" + "".join(f"{value:>10.1f}" for value in values))
    for index, path in enumerate(arguments):
        print(f"column {index + 1}: {path}")


if __name__ == "__main__":
    main(sys.argv[1:])
