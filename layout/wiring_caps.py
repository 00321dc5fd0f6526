#!/usr/bin/env python3
import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?:(meg|[afpnumkg])[a-z]*)?$")


def value(text):
    found = NUMBER.match(text.lower())
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def logical(text):
    """The netlist's logical lines, continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def lines(path):
    """The netlist's logical lines with blanks and comments dropped."""
    with open(path) as handle:
        return [line.strip() for line in logical(handle.read()) if line.strip() and not line.lstrip().startswith("*")]


def net_caps(path):
    """Wiring capacitance on each net in farads: every capacitor element counts once on each of its two nets."""
    totals = {}
    for line in lines(path):
        if not line[0] in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"capacitor line with no value: {line}")
        first, second = fields[1].lower(), fields[2].lower()
        farads = value(fields[3].split("=")[-1])
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def main(argv):
    if len(argv) < 3:
        print("usage: wiring_caps.py EXTRACTED_NETLIST NET [NET ...]", file=sys.stderr)
        return 2
    try:
        totals = net_caps(argv[1])
    except (OSError, ValueError) as error:
        print(f"wiring_caps: {error}", file=sys.stderr)
        return 1
    status = 0
    for net in argv[2:]:
        if net.lower() not in totals:
            print(f"wiring_caps: no capacitor on net {net}", file=sys.stderr)
            status = 1
            continue
        print(f"{net}_wiring_ff = {totals[net.lower()] * 1e15:.2f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
