#!/usr/bin/env python3
"""Smaller netlist for the macro benches from Magic's extraction of aitset_por.

    python3 scripts/reduce_extracted.py EXTRACTED REDUCED

Parallel transistors of one length become one multi-finger device (ng), as in
the schematic, and transistors with every terminal on one net (dummies) are
dropped. Runs of rhigh segments joined only to each other are merged, at most
GROUP segments to a resistor, and the wiring capacitance of the nodes inside a
run moves to the run's two ends, shared by their resistance. Every other line
passes unchanged, and a line that is not understood stops the script.
"""

import re
import sys

GROUP = 10
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)$")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"can't read the value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse(text):
    """Header lines, the subcircuit line, its elements and the .ends line."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected one subcircuit")
    elements = []
    for line in lines[starts[0] + 1:ends[0]]:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0][0] in "Xx":
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            elements.append(("X", words[0], nodes[:-1], nodes[-1], params))
        elif words[0][0] in "Cc" and len(words) == 4:
            elements.append(("C", words[0], words[1:3], None, {"value": value(words[3])}))
        elif words[0][0] in "Rr" and len(words) == 4:
            elements.append(("R", words[0], words[1:3], None, {"value": value(words[3])}))
        else:
            raise NetlistError(f"can't read the line: {line}")
    return lines[:starts[0]], lines[starts[0]], elements, lines[ends[0]]


def merge_fingers(elements):
    kept, groups = [], {}
    for element in elements:
        kind, name, nodes, model, params = element
        if kind != "X" or model not in MOS:
            kept.append(element)
            continue
        if len(set(nodes)) == 1:
            continue
        drain, gate, source, body = nodes
        key = (tuple(sorted((drain, source))), gate, body, model, params["l"])
        if key in groups:
            group = groups[key]
            group[4]["ng"] += int(params.get("ng", "1"))
            for word in ("w", "ad", "as", "pd", "ps"):
                group[4][word] += value(params[word])
        else:
            merged = {word: value(params[word]) for word in ("w", "ad", "as", "pd", "ps")}
            merged["ng"] = int(params.get("ng", "1"))
            merged["l"] = params["l"]
            groups[key] = ("X", name, nodes, model, merged)
            kept.append(groups[key])
    return kept


def merge_resistors(elements, ports):
    """Joins runs of rhigh segments through nodes that touch only two of them."""
    touches = {}
    for index, (kind, _, nodes, model, _) in enumerate(elements):
        if kind != "C":
            for position, node in enumerate(nodes):
                touches.setdefault(node, []).append((index, position, model))
    segments = {index for index, element in enumerate(elements)
                if element[0] == "X" and element[3] == "rhigh"}

    def inner(node):
        found = touches.get(node, [])
        return (node not in ports and len(found) == 2
                and all(index in segments and position < 2 for index, position, _ in found))

    used, runs = set(), []
    for start in sorted(segments):
        if start in used:
            continue
        # walk to one end of the run, then collect it in order
        index, came = start, None
        while True:
            ends = [node for node in elements[index][2][:2] if node != came and inner(node)]
            if not ends:
                break
            node = ends[0]
            index = next(other for other, _, _ in touches[node] if other != index)
            came = node
            if index == start:
                raise NetlistError("a ring of rhigh segments")
        run, nodes, came = [], [], None
        end = [node for node in elements[index][2][:2] if not inner(node)]
        came = end[0] if end else elements[index][2][0]
        nodes.append(came)
        while True:
            run.append(index)
            used.add(index)
            a, b = elements[index][2][:2]
            node = b if a == came else a
            nodes.append(node)
            if not inner(node):
                break
            index = next(other for other, _, _ in touches[node] if other != index)
            came = node
        runs.append((run, nodes))

    moved = {}
    replaced = {}
    for run, nodes in runs:
        for first in range(0, len(run), GROUP):
            part = run[first:first + GROUP]
            head, tail = nodes[first], nodes[first + len(part)]
            lengths = [value(elements[index][4]["l"]) for index in part]
            total = sum(lengths)
            reached = 0.0
            for k, index in enumerate(part[:-1]):
                reached += lengths[k]
                # a node's wiring goes to the two ends, more to the nearer one
                moved[nodes[first + k + 1]] = ((head, 1.0 - reached / total), (tail, reached / total))
            params = dict(elements[part[0]][4])
            params["l"] = f"{total * 1e6:.6g}u"
            replaced[part[0]] = ("X", elements[part[0]][1], [head, tail] + elements[part[0]][2][2:],
                                 "rhigh", params)
            for index in part[1:]:
                replaced[index] = None

    result = []
    capacitance = {}
    for index, element in enumerate(elements):
        if index in replaced:
            if replaced[index] is not None:
                result.append(replaced[index])
            continue
        if element[0] == "C":
            a, b = element[2]
            for ends_a in moved.get(a, ((a, 1.0),)):
                for ends_b in moved.get(b, ((b, 1.0),)):
                    pair = tuple(sorted((ends_a[0], ends_b[0])))
                    if pair[0] != pair[1]:
                        capacitance[pair] = capacitance.get(pair, 0.0) + element[4]["value"] * ends_a[1] * ends_b[1]
            continue
        result.append(element)
    for count, (pair, farads) in enumerate(sorted(capacitance.items())):
        result.append(("C", f"Cw{count}", list(pair), None, {"value": farads}))
    return result


def write(header, subckt, elements, ends):
    lines = list(header)
    lines[0:0] = ["* written by scripts/reduce_extracted.py from Magic's extraction"]
    lines.append(subckt)
    for kind, name, nodes, model, params in elements:
        if kind in "CR":
            lines.append(f"{name} {nodes[0]} {nodes[1]} {params['value']:.6g}")
            continue
        words = [name] + nodes + [model]
        for key, item in params.items():
            words.append(f"{key}={item:.6g}" if isinstance(item, float) else f"{key}={item}")
        lines.append(" ".join(words))
    lines.append(ends)
    return "\n".join(lines) + "\n"


def reduce(text):
    header, subckt, elements, ends = parse(text)
    ports = set(subckt.split()[2:])
    elements = merge_fingers(elements)
    elements = merge_resistors(elements, ports)
    return write(header, subckt, elements, ends)


def main(argv):
    if len(argv) != 3:
        print("usage: reduce_extracted.py EXTRACTED REDUCED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        reduced = reduce(text)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(reduced)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
