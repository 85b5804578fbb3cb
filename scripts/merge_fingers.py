#!/usr/bin/env python3
"""Parallel finger merge for an extracted netlist"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """Join continuation lines and drop blank ones."""
    lines = []
    for raw in text.split("\n"):
        line = raw.rstrip()
        if not line.strip():
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    tokens = line.split()
    if len(tokens) < 6 or tokens[5] not in MOS_MODELS:
        raise NetlistError(f"unknown device: {line}")
    name, drain, gate, source, bulk, model = tokens[:6]
    params = OrderedDict()
    for item in tokens[6:]:
        key, separator, value = item.partition("=")
        if not separator or not value:
            raise NetlistError(f"garbled parameter {item!r} in: {line}")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{name} has no {key}")
    return name, drain, gate, source, bulk, model, params


def merge(text):
    """Return (merged netlist, devices read, devices written)."""
    header, devices, others = [], OrderedDict(), []
    inside = False
    count = 0
    for line in logical_lines(text):
        lowered = line.lower()
        if line.startswith("*"):
            (others if inside else header).append(line)
        elif lowered.startswith(".subckt"):
            if inside:
                raise NetlistError("nested .subckt")
            inside = True
            header.append(line)
        elif lowered.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            inside = False
            ending = line
        elif not inside:
            raise NetlistError(f"statement outside the subcircuit: {line}")
        elif line[0] in "xX":
            name, drain, gate, source, bulk, model, params = parse_device(line)
            count += 1

            # orient every finger the same way, so that its drain and source values follow it
            swapped = drain > source
            if swapped:
                drain, source = source, drain
            if number(params.get("m", "1")) != 1:
                raise NetlistError(f"{name} has a multiplier already")
            width, length, fingers = number(params["w"]), number(params["l"]), int(number(params.get("ng", "1")))
            areas = [number(params.get(name, "0")) for name in ("ad", "as", "pd", "ps")]
            if swapped:
                areas = [areas[1], areas[0], areas[3], areas[2]]
            extra = tuple((key, value) for key, value in params.items() if key not in SIZES + ("l", "ng", "m"))

            # merge only fingers of equal junctions: the model's junction capacitance is not linear in them
            key = (model, drain, gate, source, bulk, round(width * 1e12), round(length * 1e12), fingers,
                   tuple(f"{area:.6e}" for area in areas), extra)
            entry = devices.setdefault(key, {"copies": 0, "width": width, "length": length, "fingers": fingers,
                                             **dict(zip(("ad", "as", "pd", "ps"), areas))})
            entry["copies"] += 1
        elif line[0] in "cC":
            tokens = line.split()
            if len(tokens) != 4:
                raise NetlistError(f"garbled capacitor: {line}")
            number(tokens[3])
            others.append(line)
        else:
            raise NetlistError(f"unexpected statement: {line}")
    if inside or not devices:
        raise NetlistError("no complete subcircuit with devices")

    # write one device a group as copies of its finger, which keeps each finger's width effects
    out = list(header)
    for index, (key, entry) in enumerate(devices.items()):
        model, drain, gate, source, bulk, *_, extra = key
        copies = entry["copies"]
        fields = [f"X{index}", drain, gate, source, bulk, model, f"w={entry['width'] * 1e6:.6g}u",
                  f"l={entry['length'] * 1e6:.6g}u", f"ng={entry['fingers']}", f"m={copies}"]
        fields += [f"{name}={entry[name]:.9g}" for name in ("ad", "as", "pd", "ps")]
        fields += [f"{name}={value}" for name, value in extra]
        out.append(" ".join(fields))
    out += others
    out.append(ending)
    return "\n".join(out) + "\n", count, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="extracted netlist, one device a finger")
    parser.add_argument("target", help="netlist to write, one device a group of parallel fingers")
    args = parser.parse_args(argv)
    try:
        text = Path(args.source).read_text()
        merged, read, written = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}")
        return 1
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    Path(args.target).write_text(merged)
    print(f"merge_fingers: {read} fingers of {args.source} merged into {written} devices in {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
