#!/usr/bin/env python3
"""Merge the transistor fingers of a Magic extraction into the schematic's devices, with nf.

Every capacitor and every other device is kept as Magic wrote it.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path


class MergeError(Exception):
    pass


def number(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([unpfm]?)", text.lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def transistors(text):
    """(name, drain, gate, source, body, model, parameters) of every MOS line of a netlist."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xXmM" and re.search(r"_[np]fet_", words[5]):
            found.append((words[0], *words[1:6], parameters(words[6:])))
    return found


def merged(extracted, schematic):
    wanted = {(gate, body, frozenset((drain, source)), model.lower()): (name, drain, source, values)
              for name, drain, gate, source, body, model, values in transistors(schematic)}
    groups = defaultdict(list)
    for name, drain, gate, source, body, model, values in transistors(extracted):
        groups[gate, body, frozenset((drain, source)), model.lower()].append((drain, source, values))

    lines = []
    for key, fingers in groups.items():
        if key not in wanted:
            raise MergeError(f"fingers on gate {key[0]} between {' and '.join(sorted(key[2]))} have no device in the schematic")
        name, drain, source, target = wanted[key]
        total = defaultdict(float)
        for finger_drain, _, values in fingers:
            # a finger drawn the other way round gives its drain junction to the schematic's source
            swap = finger_drain != drain
            for part in ("ad", "as", "pd", "ps"):
                other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[part] if swap else part
                total[part] += number(values[other])
            total["w"] += number(values["w"])
        lengths = {values["l"] for _, _, values in fingers}
        if len(lengths) != 1:
            raise MergeError(f"the fingers of {name} differ in length: {', '.join(sorted(lengths))}")
        gate, body, _, model = key
        lines.append(f"{name} {drain} {gate} {source} {body} {model} L={lengths.pop()} W={total['w']:.6g} nf={len(fingers)} "
                     + " ".join(f"{part}={total[part]:.6g}" for part in ("ad", "as", "pd", "ps")))

    kept = [line for line in extracted.split("\n") if not (line.split() and line.split()[0] in
                                                            {finger for finger, *_ in transistors(extracted)})]
    start = next(i for i, line in enumerate(kept) if line.lower().startswith(".subckt"))
    return "\n".join(kept[:start + 1] + lines + kept[start + 1:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("extracted", help="Magic's netlist of the cell, as signoff extract writes it")
    parser.add_argument("schematic", help="the cell's schematic netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        text = merged(Path(args.extracted).read_text(), Path(args.schematic).read_text())
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text.replace(", extracted by Magic", ", extracted by Magic, fingers merged", 1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
