#!/usr/bin/env python3
"""Write a copy of a SPICE subcircuit with chosen nets opened at chosen instances.

Each cut NET@INST renames NET to NET_cut on the line of instance INST only and adds NET_cut,
and NET where it is not a port already, to the end of the subcircuit's ports, so that a bench can close the loop through a
stability probe. The copy is written to build/ by the Makefile and never committed.
"""
import argparse
import re
import sys


def read_logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def cut(text, subckt, new_name, cuts):
    lines = read_logical_lines(text)
    out = []
    inside = False
    found_header = False
    done = set()
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = True
            found_header = True
            extra = []
            for net, _ in cuts:
                # a net that is a port already keeps its place
                if net not in words[2:]:
                    extra.append(net)
                extra.append(net + "_cut")
            out.append(" ".join([".subckt", new_name] + words[2:] + extra))
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
            out.append(".ends " + new_name)
            continue
        if inside and words and not words[0].startswith("*"):
            for net, inst in cuts:
                if words[0] == inst:
                    # nodes only: the last word is the subcircuit name
                    nodes = words[1:-1]
                    if net not in nodes:
                        raise SystemExit(f"cut_net: {inst} has no node {net}")
                    nodes = [n + "_cut" if n == net else n for n in nodes]
                    words = [words[0]] + nodes + [words[-1]]
                    done.add((net, inst))
            line = " ".join(words)
        out.append(line)
    if not found_header:
        raise SystemExit(f"cut_net: no .subckt {subckt}")
    missing = [f"{n}@{i}" for n, i in cuts if (n, i) not in done]
    if missing:
        raise SystemExit("cut_net: instance not found for " + ", ".join(missing))
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--subckt", default="kardix_core")
    parser.add_argument("--name", required=True)
    parser.add_argument("--cut", action="append", required=True, metavar="NET@INST")
    args = parser.parse_args(argv)
    cuts = []
    for item in args.cut:
        if not re.fullmatch(r"[\w.]+@[\w.]+", item):
            raise SystemExit(f"cut_net: bad cut {item!r}, expected NET@INST")
        cuts.append(tuple(item.split("@")))
    with open(args.netlist) as handle:
        text = handle.read()
    sys.stdout.write(f"* written by tools/cut_net.py from {args.netlist}; do not edit\n")
    sys.stdout.write(cut(text, args.subckt, args.name, cuts))


if __name__ == "__main__":
    main()
