#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# compact.py    merge fingers and drop dummies of an extraction
# ------------------------------------------------------------------------------
"""Writes the divider's extracted netlist in the form the benches simulate.

Magic writes every finger of a MOSFET as its own instance and keeps the
dummies, whose drain, gate and source sit on one rail. Both cost simulation
time and change nothing: the dummies carry no current and the fingers are in
parallel. Fingers with the same model, length, width, gate and bulk, between
the same two nets, become one instance with nf fingers and the summed width
and junctions. Capacitors, resistors and every other line pass unchanged.

usage: compact.py EXTRACTED OUTPUT
"""

import re
import sys

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


def parameters(words):
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        if not value:
            raise ValueError(f"parameter without a value: {word}")
        values[key.lower()] = value
    return values


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    found = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text.strip())
    if not found:
        raise ValueError(f"not a number: {text}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def compact(lines):
    kept, groups, order = [], {}, []
    dropped = merged = 0
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or not MOSFET.match(words[5]):
            kept.append(("line", line))
            continue
        name, drain, gate, source, bulk, model = words[:6]
        values = parameters(words[6:])
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in values:
                raise ValueError(f"{name} has no {key}")
        if drain == gate == source:
            dropped += 1
            continue
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "nf": 0,
                           "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            kept.append(("group", key))
        else:
            merged += 1
        group = groups[key]
        flipped = drain != group["drain"]
        fingers = int(values.get("nf", "1"))
        group["nf"] += fingers
        group["w"] += number(values["w"])
        group["ad"] += number(values["as" if flipped else "ad"])
        group["as"] += number(values["ad" if flipped else "as"])
        group["pd"] += number(values["ps" if flipped else "pd"])
        group["ps"] += number(values["pd" if flipped else "ps"])

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        model, gate, bulk, _, length, _ = item
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                   f"w={group['w']:.4g} l={length} nf={group['nf']} "
                   f"ad={group['ad']:.5g} as={group['as']:.5g} "
                   f"pd={group['pd']:.5g} ps={group['ps']:.5g}\n")
    return out, dropped, merged


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = arguments
    with open(source) as extracted:
        lines = extracted.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"compact.py: no subcircuit in {source}", file=sys.stderr)
        return 1
    try:
        out, dropped, merged = compact(lines)
    except ValueError as error:
        print(f"compact.py: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as netlist:
        netlist.writelines(out)
    print(f"compact.py: {dropped} dummies dropped, {merged} fingers merged into their devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
