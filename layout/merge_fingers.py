"""Merge the parallel fingers and unit capacitors of an extracted netlist into one instance each,
named after the schematic's device on the same nets, and keep every extracted capacitor."""

import argparse
import re
from collections import OrderedDict

AREA_KEYS = ("ad", "as", "pd", "ps")


def split_instance(line):
    """Return the name, nets, model and parameters of a kit device line, or None for any other line."""
    words = line.split("$", 1)[0].split()
    if not words or not words[0].upper().startswith("X"):
        return None
    model_index = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
    if model_index is None:
        return None
    parameters = OrderedDict(word.split("=", 1) for word in words[model_index + 1:])
    return words[0], words[1:model_index], words[model_index], parameters


def device_key(nets, model):
    """Nets and model of a device, with drain and source in a fixed order for a MOS."""
    if "fet" in model:
        drain, gate, source, body = nets
        return (min(drain, source), gate, max(drain, source), body, model)
    return (*nets, model)


def schematic_names(lines):
    names = {}
    for line in lines:
        parts = split_instance(line)
        if parts:
            name, nets, model, _ = parts
            names[device_key(nets, model)] = name
    return names


def merge(lines, names=None):
    """Return the netlist with devices of equal model, size and nets as one instance with m and the
    kit's mismatch multiplier."""
    names = names or {}
    groups = OrderedDict()
    others = []
    for line in lines:
        parts = split_instance(line)
        if parts is None:
            others.append(line)
            continue
        _, nets, model, parameters = parts
        if {"m", "mult", "mf"} & set(parameters):
            raise ValueError(f"already multiplied: {line.strip()}")
        if "fet" in model and nets[0] > nets[2]:
            nets = [nets[2], nets[1], nets[0], nets[3]]
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        key = (tuple(nets), model, parameters["w"], parameters["l"])
        group = groups.setdefault(key, {"count": 0, "sums": OrderedDict()})
        group["count"] += 1
        for name in AREA_KEYS:
            if name in parameters:
                group["sums"][name] = group["sums"].get(name, 0.0) + float(parameters[name])

    merged = []
    used = set()
    for index, ((nets, model, width, length), group) in enumerate(groups.items()):
        count = group["count"]
        name = names.get(device_key(nets, model), f"XD{index}")
        if name in used:
            name = f"{name}_{index}"
        used.add(name)
        areas = "".join(f" {key}={total / count:.6g}" for key, total in group["sums"].items())
        # The kit's ngspice MIM model scales its mismatch with mf, its combined models with mult.
        multipliers = f" mult={count} mf={count}" if "cap_mim" in model else f" mult={count}"
        merged.append(f"{name} {' '.join(nets)} {model} w={width} l={length}{areas} m={count}{multipliers}\n")

    ends = next(index for index, line in enumerate(others) if re.match(r"\s*\.ends", line, re.IGNORECASE))
    return others[:ends] + merged + others[ends:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("merged")
    args = parser.parse_args()
    with open(args.extracted) as source:
        lines = source.readlines()
    if not any(line.lstrip().lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{args.extracted}: no subcircuit")
    with open(args.schematic) as source:
        names = schematic_names(source.readlines())
    with open(args.merged, "w") as target:
        target.write(f"* merged from {args.extracted} by layout/merge_fingers.py\n")
        target.writelines(merge(lines, names))


if __name__ == "__main__":
    main()
