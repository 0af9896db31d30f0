"""Reduce the core's extracted netlist for simulation.

Reads the netlist that Magic extracts (build/extracted/core.spice) and writes
one that simulates several times faster with the same devices and the same
capacitance on every net:

* parallel fingers of one device become one instance with m, and
* coupling capacitors under a threshold go to vss at both ends, so each net
  keeps its whole capacitance but loses the Miller effect of small couplings.

Couplings at or above the threshold stay as they are.

    python3 layout/reduce.py build/extracted/core.spice build/extracted/core_reduced.spice
"""

import argparse
import collections
import re

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    return float(match.group(1)) * SCALE[match.group(2)[:1].lower()]


def joined(path):
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def reduce(lines, keep, ground):
    head, tail = [], []
    devices = collections.OrderedDict()
    to_ground = collections.Counter()
    couplings = []
    body = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            head.append(line)
            body = True
            continue
        if words[0].lower() == ".ends":
            tail.append(line)
            body = False
            continue
        if not body:
            head.append(line)
            continue
        if words[0][0] in "Cc" and len(words) >= 4:
            a, b, c = words[1], words[2], value(words[3])
            if a == ground:
                to_ground[b] += c
            elif b == ground:
                to_ground[a] += c
            elif c < keep:
                to_ground[a] += c
                to_ground[b] += c
            else:
                couplings.append((a, b, c))
            continue
        if words[0][0] in "Xx":
            nets = [w for w in words[1:] if "=" not in w]
            params = [w for w in words[1:] if "=" in w]
            model = nets[-1]
            if len(nets) == 5 and "m=" not in line:
                d, g, s, b = nets[:4]
                key = (model, min(d, s), max(d, s), g, b, tuple(sorted(params)))
                if key in devices:
                    devices[key][1] += 1
                else:
                    devices[key] = [words, 1]
                continue
        devices[("line", len(devices))] = [words, None]
    out = list(head)
    for words, count in devices.values():
        text = " ".join(words)
        if count and count > 1:
            text += f" m={count}"
        out.append(text)
    for k, (a, b, c) in enumerate(couplings):
        out.append(f"Cc{k} {a} {b} {c * 1e15:.5g}f")
    for k, (net, c) in enumerate(sorted(to_ground.items())):
        if net != ground:
            out.append(f"Cg{k} {net} {ground} {c * 1e15:.5g}f")
    out += tail
    return out, len(couplings), len(to_ground)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--keep", type=float, default=1e-15,
                        help="couplings at or above this (F) stay couplings")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args()
    out, kept, nets = reduce(joined(args.source), args.keep, args.ground)
    with open(args.target, "w") as handle:
        handle.write("* reduced by layout/reduce.py from " + args.source + "\n")
        handle.write("\n".join(out) + "\n")
    print(f"{args.target}: {kept} couplings kept, {nets} nets with a capacitor to {args.ground}")


if __name__ == "__main__":
    main()
