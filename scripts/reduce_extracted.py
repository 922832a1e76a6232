#!/usr/bin/env python3
"""Smaller netlist for the macro benches from Magic's extraction of aitset_por.

    python3 scripts/reduce_extracted.py EXTRACTED REDUCED

Parallel fingers of one width and length become one multi-finger device (ng),
as in the schematic, and transistors with every terminal on one net (dummies)
are dropped.

Segments of rhigh in series through a node that nothing else touches are
joined into pieces of at most PIECE_UM (or one segment, where a segment is
longer), cut at the junctions nearest to equal shares, and a dropped junction's capacitance is split between the two
ends of its piece in proportion to its place along it. The floating nets that
Magic gives each segment's body stay as they are.

Every other line passes unchanged, and a line that is not understood stops
the script.
"""

import re
import sys

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)$")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PIECE_UM = 1000.0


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
    """Parallel fingers into one device; a finger turned the other way adds its
    source area to the device's drain. Any other parameter must agree."""
    kept, groups = [], {}
    for element in elements:
        kind, name, nodes, model, params = element
        if kind != "X" or model not in MOS:
            kept.append(element)
            continue
        if len(set(nodes)) == 1:
            continue
        drain, gate, source, body = nodes
        others = tuple(sorted((key, item) for key, item in params.items()
                              if key not in ("ad", "as", "pd", "ps", "ng")))
        key = (tuple(sorted((drain, source))), gate, body, model, others)
        turned = key in groups and groups[key][2][0] != drain
        if key in groups:
            group = groups[key][4]
            group["ng"] += int(params.get("ng", "1"))
            group["w"] += value(params["w"])
            for area, other in (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")):
                group[other if turned else area] += value(params[area])
        else:
            merged = dict(params)
            for word in ("w", "ad", "as", "pd", "ps"):
                merged[word] = value(params[word])
            merged["ng"] = int(params.get("ng", "1"))
            groups[key] = ("X", name, nodes, model, merged)
            kept.append(groups[key])
    return kept


def rhigh_key(params):
    return tuple(sorted((key, item) for key, item in params.items() if key != "l"))


def join_segments(elements, ports):
    """Series rhigh segments into pieces; the dropped junctions' capacitance to the piece ends."""
    segments = [element for element in elements if element[0] == "X" and element[3] == "rhigh"]
    touches = {}
    for kind, name, nodes, model, params in elements:
        if kind in "XR":
            for node in nodes:
                touches.setdefault(node, []).append(name)
    by_name = {element[1]: element for element in segments}
    junctions = {}
    for node, names in touches.items():
        if node in ports or len(names) != 2 or not all(name in by_name for name in names):
            continue
        first, second = (by_name[name] for name in names)
        if node in first[2][:2] and node in second[2][:2] and first[2][2] == second[2][2] \
                and rhigh_key(first[4]) == rhigh_key(second[4]):
            junctions[node] = names

    # walk each chain from an end that is not a junction
    share = {}
    replaced = set()
    pieces = []
    for start_segment in segments:
        ends = [node for node in start_segment[2][:2] if node not in junctions]
        if start_segment[1] in replaced or not ends:
            continue
        chain, nodes, node = [], [ends[0]], ends[0]
        segment = start_segment
        while True:
            chain.append(segment)
            replaced.add(segment[1])
            node = segment[2][1] if segment[2][0] == node else segment[2][0]
            nodes.append(node)
            if node not in junctions:
                break
            following = [name for name in junctions[node] if name not in replaced]
            if not following:
                break
            segment = by_name[following[0]]
        lengths = [value(segment[4]["l"]) * 1e6 for segment in chain]
        place = [sum(lengths[:index]) for index in range(len(nodes))]
        total = place[-1]
        # more pieces until each is within PIECE_UM, or is one segment
        count = max(1, int(-(-total // PIECE_UM)))
        while count < len(chain):
            cuts = sorted({min(range(1, len(nodes) - 1), key=lambda index: abs(place[index] - total * part / count))
                           for part in range(1, count)} if len(nodes) > 2 else set())
            bounds = [0] + cuts + [len(nodes) - 1]
            if all(place[high] - place[low] <= PIECE_UM or high - low == 1 for low, high in zip(bounds, bounds[1:])):
                break
            count += 1
        else:
            bounds = list(range(len(nodes)))
        for low, high in zip(bounds, bounds[1:]):
            first = chain[low]
            params = dict(first[4])
            params["l"] = f"{place[high] - place[low]:.6g}u"
            pieces.append(("X", first[1], [nodes[low], nodes[high], first[2][2]], "rhigh", params))
            for index in range(low + 1, high):
                fraction = (place[index] - place[low]) / (place[high] - place[low])
                share[nodes[index]] = [(nodes[low], 1.0 - fraction), (nodes[high], fraction)]
    missing = [element[1] for element in segments if element[1] not in replaced]
    if missing:
        raise NetlistError(f"rhigh segments in a loop of junctions: {missing[0]}")

    kept, moved = [], {}
    for element in elements:
        kind, name, nodes, model, params = element
        if kind == "X" and model == "rhigh":
            continue
        if kind == "C" and any(node in share for node in nodes):
            for one, one_weight in share.get(nodes[0], [(nodes[0], 1.0)]):
                for two, two_weight in share.get(nodes[1], [(nodes[1], 1.0)]):
                    if one != two:
                        pair = tuple(sorted((one, two)))
                        moved[pair] = moved.get(pair, 0.0) + params["value"] * one_weight * two_weight
            continue
        if any(node in share for node in nodes):
            raise NetlistError(f"{name} has a terminal on a joined junction")
        kept.append(element)
    kept += pieces
    kept += [("C", f"Cjoin{index}", list(pair), None, {"value": moved[pair]})
             for index, pair in enumerate(sorted(moved))]
    return kept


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
    elements = merge_fingers(elements)
    elements = join_segments(elements, set(subckt.split()[2:]))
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
