#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device with a multiplier.

    merge_parallel.py EXTRACTED.spice MERGED.spice

The extraction of a drawn cell lists every finger of an array as a device of its own (linamp's output stage alone
is 200 fingers). A simulation evaluates each of them at every iteration, although the fingers of one array sit on
the same four nets with the same sizes. This writes the same circuit with each such group as one device and
m = the group's count, which the simulator evaluates once and multiplies, as the schematic's m does. The device
also gets mult = the count, as in the schematic: the kit's models divide each mismatch sigma by sqrt(l*w*mult), so
a group drawn once with mult = 1 would carry the mismatch of a single finger, where its fingers drawn one by one
average theirs out.

Only devices that are the same in every respect are merged: the same model, the same nets and the same values of
every parameter, the drain and source diffusion areas and perimeters included. A MOS device whose drain and source
are swapped (with their diffusion figures) is the same device. An end finger, with a larger outer diffusion, stays
in a group of its own. Capacitors, nets and everything else pass through unchanged, in their order, and the
merged devices take the place of the first of their group. A line this script does not read (a continuation, a
device with a multiplier already, a parameter without a value) stops it with an error rather than passing through
a netlist it may have changed.
"""

import re
import sys

# Devices of the kit that are MOS transistors: drain, gate, source, body, then the model.
MOS = re.compile(r"sky130_fd_pr__[np]fet_")


def parse_device(line):
    """Split an X line into its name, nets, model and ordered parameters."""
    fields = line.split()
    params = [f for f in fields[1:] if "=" in f]
    words = [f for f in fields[1:] if "=" not in f]
    if fields[len(words) + 1:] != params:
        raise ValueError(f"parameters before nets: {line}")
    if not words:
        raise ValueError(f"no model: {line}")
    values = {}
    for p in params:
        key, _, value = p.partition("=")
        if not value or key.lower() in values:
            raise ValueError(f"unread parameter {p!r}: {line}")
        values[key.lower()] = value
    if "m" in values or "mult" in values:
        raise ValueError(f"device with a multiplier already: {line}")
    return fields[0], words[:-1], words[-1], values


def canonical(nets, model, values):
    """The key under which two devices are the same device, and the nets and values to print for it."""
    nets = list(nets)
    values = dict(values)
    if MOS.match(model):
        if len(nets) != 4:
            raise ValueError(f"MOS device {model} with {len(nets)} nets")
        drain = (nets[0], values.get("ad"), values.get("pd"))
        source = (nets[2], values.get("as"), values.get("ps"))
        if source < drain:
            nets[0], nets[2] = nets[2], nets[0]
            for a, b in (("ad", "as"), ("pd", "ps")):
                if a in values or b in values:
                    values[a], values[b] = values.get(b), values.get(a)
    key = (model, tuple(nets), tuple(sorted(values.items())))
    return key, nets, values


def merge(lines):
    """Return the netlist's lines with parallel devices merged, and the counts before and after."""
    out = []
    groups = {}
    before = 0
    for line in lines:
        text = line.rstrip("\n")
        if text.startswith("+"):
            raise ValueError(f"continuation line not read: {text}")
        if not text[:1] in ("X", "x"):
            out.append(text)
            continue
        before += 1
        name, nets, model, values = parse_device(text)
        key, nets, values = canonical(nets, model, values)
        if key in groups:
            groups[key][1] += 1
            continue
        groups[key] = [len(out), 1, name, nets, model, values]
        out.append(None)
    for index, count, name, nets, model, values in groups.values():
        params = " ".join(f"{k}={v}" for k, v in values.items())
        multiplier = f" m={count} mult={count}" if count > 1 else ""
        out[index] = f"{name} {' '.join(nets)} {model} {params}{multiplier}"
    return out, before, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        lines = f.readlines()
    try:
        out, before, after = merge(lines)
    except ValueError as err:
        print(f"merge_parallel: {argv[1]}: {err}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge_parallel: {argv[1]}: no devices", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(f"* merged from {argv[1]} by scripts/merge_parallel.py: {before} devices as {after}\n")
        f.write("\n".join(out) + "\n")
    print(f"merge_parallel: {before} devices of {argv[1]} as {after} in {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
