#!/usr/bin/env python3
"""Merges the parallel devices and capacitors of Magic's flat extracted netlist (usage: IN OUT)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "model"))
from spice_number import spice_number  # noqa: E402


class NetlistError(Exception):
    pass


def number(text):
    try:
        return spice_number(text)
    except ValueError as e:
        raise NetlistError(str(e)) from None


def logical_lines(text):
    """(line number, text) of each line with its + continuations joined."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError("line %d: continuation with nothing to continue" % number_)
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number_, line))
    return lines


def instance(tokens, where):
    """Nets, subcircuit and parameters of an X line; m is taken out."""
    nets, params = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or key.lower() in params:
                raise NetlistError("%s: bad parameter %r" % (where, token))
            params[key.lower()] = value
        elif params:
            raise NetlistError("%s: net %r after the parameters" % (where, token))
        else:
            nets.append(token)
    if len(nets) < 2:
        raise NetlistError("%s: an instance needs nets and a subcircuit" % where)
    count = params.pop("m", "1")
    try:
        count = int(count)
    except ValueError:
        raise NetlistError("%s: m=%s is not a whole number" % (where, count)) from None
    if count < 1:
        raise NetlistError("%s: m=%d" % (where, count))
    return tuple(nets[:-1]), nets[-1].lower(), params, count


def merge(text):
    """The merged netlist and (instances in, instances out)."""
    out = []
    groups = {}
    caps = {}
    subckt = None
    ended = False
    instances = 0

    for number_, line in logical_lines(text):
        where = "line %d" % number_
        tokens = line.split()
        head = tokens[0].lower()

        if head.startswith("*"):
            out.append(line)
            continue
        if ended:
            raise NetlistError("%s: %r after .ends" % (where, line))

        if head == ".subckt":
            if subckt is not None or len(tokens) < 2:
                raise NetlistError("%s: one .subckt with a name is expected" % where)
            subckt = tokens[1]
            out.append(line)
            continue
        if subckt is None:
            raise NetlistError("%s: %r before .subckt" % (where, line))
        if head == ".ends":
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != subckt):
                raise NetlistError("%s: .ends does not close %s" % (where, subckt))
            ended = True
            out.append(line)
            continue

        # sum capacitors between the same two nets, in either order
        if head.startswith("c"):
            if len(tokens) != 4:
                raise NetlistError("%s: a capacitor takes two nets and a value: %r" % (where, line))
            pair = frozenset(tokens[1:3]) if tokens[1] != tokens[2] else (tokens[1],)
            farads = number(tokens[3])
            if pair in caps:
                caps[pair][1] += farads
            else:
                caps[pair] = [len(out), farads, tokens[:3]]
                out.append(None)
            continue

        # Magic's ties of floating nodes pass as they are
        if head.startswith("r"):
            if len(tokens) != 4:
                raise NetlistError("%s: a resistor takes two nets and a value: %r" % (where, line))
            number(tokens[3])
            out.append(line)
            continue

        # one instance with m for identical devices on the same nets
        if head.startswith("x"):
            nets, cell, params, count = instance(tokens, where)
            key = (nets, cell, tuple(sorted(params.items())))
            instances += 1
            if key in groups:
                groups[key][1] += count
            else:
                groups[key] = [len(out), count, tokens]
                out.append(None)
            continue

        raise NetlistError("%s: not understood: %r" % (where, line))

    if subckt is None or not ended:
        raise NetlistError("no complete .subckt in the netlist")

    for index, farads, names in caps.values():
        out[index] = "%s %.9g" % (" ".join(names), farads)
    for index, count, tokens in groups.values():
        kept = [t for t in tokens if t.split("=")[0].lower() != "m"]
        out[index] = " ".join(kept) + " m=%d" % count
    return "\n".join(out) + "\n", (instances, len(groups))


def main(argv):
    if len(argv) != 3:
        print("usage: merge_extracted.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text = f.read()
        merged, (before, after) = merge(text)
    except (OSError, NetlistError) as e:
        print("merge_extracted: %s: %s" % (argv[1], e), file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(merged)
    print("merge_extracted: %d instances into %d" % (before, after))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
