#!/usr/bin/env python3
"""Folds the fingers that Magic extracts one by one into kit devices with m."""
import collections
import re
import sys

KEPT = {"w", "l", "ad", "as", "pd", "ps", "pre_layout"}
AREAS = ("ad", "as", "pd", "ps")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match[1]) * SUFFIX[match[2]]


def lumped(values):
    """A finger whose source and drain are one net has Magic's lump of that diffusion's whole
    area on its source, although every finger on the net, this one too, already carries its
    own share as its drain: the source takes the drain's share instead.

    The M1 strips show it: one end dummy on VSS carried 36.6 um2 and 296 um of source, which is
    the strip's whole VSS diffusion, while its 19 fingers carried 1.9 um2 each of it as well."""
    values["as"], values["ps"] = values["ad"], values["pd"]


def folded(lines):
    """Fingers with the same model, nets, width and length become one device with m = their
    count, and the mean of their diffusion areas and perimeters. The kit's model multiplies
    such a device exactly and its junctions are linear in area and perimeter, so the totals
    are kept; its mismatch sigma scales with 1/sqrt(m W L). Merging into ng fingers instead
    lost about 37 fF of the gate and overlap charge of M1 (38 fingers of 10 um), so it is not
    done. Drain and source are taken in one order, and a finger drawn the other way round has
    its areas swapped."""
    groups = collections.OrderedDict()
    others = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or not words[5].startswith("sg13_"):
            others.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if set(values) != KEPT:
            raise ValueError(f"unexpected parameters in: {line}")
        if drain == source:
            lumped(values)
        first, second = sorted((drain, source))
        if (drain, source) != (first, second):
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (first, gate, second, bulk, model, values["w"], values["l"], values["pre_layout"])
        sums = groups.setdefault(key, [0] + [0.0] * len(AREAS))
        sums[0] += 1
        for index, name in enumerate(AREAS, start=1):
            sums[index] += value(values[name])

    devices = []
    for number, ((drain, gate, source, bulk, model, w, l, pre_layout), (count, *sums)) in enumerate(groups.items()):
        areas = " ".join(f"{name}={total / count:.6g}" for name, total in zip(AREAS, sums))
        devices.append(f"XM{number} {drain} {gate} {source} {bulk} {model} w={w} l={l} {areas} "
                       f"pre_layout={pre_layout} m={count}")
    return others, devices


def main(source, target):
    text = open(source).read()
    start = re.search(r"(?im)^\.subckt lecbiquad_core\b.*$", text)
    end = re.search(r"(?im)^\.ends\b.*$", text[start.end():]) if start else None
    if not start or not end:
        raise SystemExit(f"{source}: no .subckt lecbiquad_core ... .ends")
    body = text[start.end():start.end() + end.start()].strip("\n").splitlines()
    others, devices = folded(body)
    with open(target, "w") as out:
        out.write("* lecbiquad_core, Magic's extraction with identical fingers folded by layout/merge_fingers.py\n")
        out.write(start[0] + "\n" + "\n".join(devices + others) + "\n.ends\n")
    print(f"{target}: {len(devices)} devices from {len(body) - len(others)} fingers")


if __name__ == "__main__":
    main(*sys.argv[1:])
