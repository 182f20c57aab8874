#!/usr/bin/env python3
"""Merge the parallel fingers of a Magic extraction into one multi-finger device each, for simulation."""

import argparse
import pathlib
import re
import sys

FIELD = re.compile(r"^(ad|pd|as|ps|w|l)=([0-9.eE+-]+)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    """An extracted netlist that is not in the expected form."""


def parse_device(line):
    """Name, drain, gate, source, bulk, model and sizes of one MOSFET line of an extraction."""
    words = line.split()
    if len(words) < 6 or "fet" not in words[5]:
        return None
    sizes = {}
    for word in words[6:]:
        match = FIELD.match(word)
        if not match:
            raise NetlistError(f"unread field {word!r} in: {line}")
        try:
            sizes[match.group(1).lower()] = float(match.group(2)) * SCALE[match.group(3) and match.group(3).lower()]
        except ValueError:
            raise NetlistError(f"unread number {word!r} in: {line}") from None
    missing = {"ad", "pd", "as", "ps", "w", "l"} - sizes.keys()
    if missing:
        raise NetlistError(f"no {', '.join(sorted(missing))} in: {line}")
    name, drain, gate, source, bulk, model = words[:6]
    return name, drain, gate, source, bulk, model, sizes


def merge(text):
    """The netlist with fingers of one model, width and length between the same nets as one device.

    Drain and source may be exchanged between fingers; each side keeps the junction of the net it
    sits on, so every area and perimeter is kept."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = {}
    order = []
    out = []
    for line in lines:
        device = parse_device(line) if line[:1] in "xX" else None
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, sizes = device
        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, sizes["w"], sizes["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "first": [0.0, 0.0], "second": [0.0, 0.0]}
            order.append((key, len(out)))
            out.append(None)
        group = groups[key]
        group["count"] += 1
        forward = drain == first
        group["first"][0] += sizes["ad" if forward else "as"]
        group["first"][1] += sizes["pd" if forward else "ps"]
        group["second"][0] += sizes["as" if forward else "ad"]
        group["second"][1] += sizes["ps" if forward else "pd"]
    for key, index in order:
        model, gate, bulk, first, second, width, length = key
        group = groups[key]
        count = group["count"]
        out[index] = (f"{group['name']} {first} {gate} {second} {bulk} {model} ad={group['first'][0]:.6g} "
                      f"pd={group['first'][1]:.6g} as={group['second'][0]:.6g} ps={group['second'][1]:.6g} "
                      f"w={width * count:.6g} l={length:.6g} nf={count}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("merged", type=pathlib.Path)
    args = parser.parse_args(argv)
    if not args.extracted.is_file():
        print(f"fingers: {args.extracted}: no such netlist", file=sys.stderr)
        return 1
    try:
        text = merge(args.extracted.read_text())
    except NetlistError as error:
        print(f"fingers: {args.extracted}: {error}", file=sys.stderr)
        return 1
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
