#!/usr/bin/env python3
"""Join the parallel fingers of an extracted netlist into one device each, as the schematic writes them.

Magic writes every gate finger as its own transistor, so a 300-finger switch costs ngspice 300 model
evaluations a step. Fingers on the same four nets with the same model, length and finger width are one
device with nf fingers: widths, finger counts and junction areas and perimeters add. A finger drawn
with drain and source exchanged is turned round first, its areas and perimeters with it.
"""
import sys

from wiring_caps import logical, value as number

ADDED = ("w", "nf", "ad", "as", "pd", "ps")


def transistor(line):
    """(name, nodes, model, values) of a four-terminal field-effect transistor line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "XxMm" or "fet" not in fields[5].lower():
        return None
    values = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise ValueError(f"unparsed transistor line: {line}")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise ValueError(f"transistor with no {key}: {line}")
    return fields[0], fields[1:5], fields[5], values


def merge(text):
    lines, groups, order = logical(text), {}, []
    for index, line in enumerate(lines):
        found = transistor(line)
        if not found:
            continue
        name, (drain, gate, source, body), model, values = found
        if drain > source:
            drain, source = source, drain
            values = {**values, "ad": values.get("as"), "as": values.get("ad"), "pd": values.get("ps"), "ps": values.get("pd")}
            values = {key: value for key, value in values.items() if value is not None}
        fingers = number(values.get("nf", "1"))
        others = tuple(sorted((key, value) for key, value in values.items() if key not in ADDED))
        key = (model.lower(), drain, gate, source, body, round(number(values["w"]) / fingers, 12), others)
        if key not in groups:
            groups[key] = {"line": index, "name": name, "nodes": [drain, gate, source, body], "model": model,
                           "values": dict(others), "sums": {}}
            order.append(key)
        sums = groups[key]["sums"]
        for field in ADDED:
            if field in values or field == "nf":
                sums[field] = sums.get(field, 0.0) + number(values.get(field, "1"))
    merged, first = {}, {}
    for key in order:
        group = groups[key]
        values = {**group["values"], **{field: f"{total:.6g}" for field, total in group["sums"].items()}}
        first[group["line"]] = " ".join([group["name"], *group["nodes"], group["model"],
                                        *(f"{field}={value}" for field, value in values.items())])
    for index, line in enumerate(lines):
        if index in first:
            merged[index] = first[index]
        elif transistor(line) is None:
            merged[index] = line
    return "\n".join(merged[index] for index in sorted(merged)) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED_NETLIST MERGED_NETLIST", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        result = merge(text)
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in logical(text) if transistor(line))
    after = sum(1 for line in logical(result) if transistor(line))
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with its parallel fingers joined by layout/merge_fingers.py\n")
        handle.write(result)
    print(f"{argv[1]}: {before} transistors joined into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
