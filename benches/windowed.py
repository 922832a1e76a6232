#!/usr/bin/env python3
"""Transient benches with forced time points around every switching event.

The kit's MOS model has no Newton limiting, and ngspice restarts a rejected
step from the diverged iterate, so a step that lands on a regenerative event
can end the run with "timestep too small". A corner every 0.25 us in a window
around each such event keeps the steps short there. We don't know in advance
where the events are at a given corner and seed, so we find them: a pass that
stops or shows a switching outside the windows gets a window there, and the
deck is run again. A pass that stops inside a window gets a short stretch
with a four times finer grid there. The result is the first pass that
reaches its stop time with every switching of the watched nodes well inside
a window. A pass whose release latch flips while its set or clear path is
idle counts as stopped where it flipped: no current drives such a flip, so
the run went on from a diverged iterate.

A deck names its watched nodes by writing switch.txt: the supply that they
are read against in its first column, then the outputs of its regenerative
stages. A comment line "* forced points from BEGIN to END" gives a window that
every pass of the deck gets, such as its supply ramp. A comment line
"* settled by TIME" has the passes end at TIME until one runs through with
every switching inside a window; the rest of the run then starts from there,
so that an event found late in the power-up does not repeat a costly stretch
after it.

A pass does not start again from zero. The first pass saves every vector at
every time point to a raw file, and the later ones its circuit nodes. The next pass
starts from the last time point before its first new window: the deck moved
that much earlier in time, its operating point held at those voltages (.ic,
written at full precision). Its waveforms are joined to the earlier pass's at
that instant. Nothing before that instant changes; after it, the restart
starts its integration afresh, as at a breakpoint.
(ngspice's snsave and snload set the devices up at 27 C whatever the corner's
temperature, and wrnodev writes six digits, which upsets the restarted run.)

Passes solve with KLU, because at a stop Sparse 1.3 spends about 10 s of CPU
factoring the diverged matrices. KLU stopped on some supply edges at every
grid where Sparse went through, so a pass that refines a stop uses Sparse.
"""

import array
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

POINT_STEP = 0.25e-6
BEFORE = 20e-6
AFTER = 80e-6
MARGIN = 5e-6
# a stop marks its event exactly, so its window is shorter
BEFORE_STOP = 5e-6
AFTER_STOP = 25e-6
# collapse at tt took 14 passes before the latch check, and with its first
# form ran out of 16 in a CI run
MAX_PASSES = 24

# A stop inside a window gets a four times finer grid from this long before it
# to this long after. A stop inside that grid gets one finer again over a
# quarter of the stretch, and so on.
REFINE_BEFORE = 2e-6
REFINE_AFTER = 12e-6
FINEST_STEP = 1e-9

# below this supply no node has a meaningful logic level
LOWEST_SUPPLY = 0.3

STOP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE)
TRAN_LINE = re.compile(r"^\s*tran\s", re.IGNORECASE | re.MULTILINE)
WRITTEN = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE | re.MULTILINE)
# a deck may name a window that every pass needs, such as its supply ramp
DECLARED = re.compile(r"^\*\s*forced points from (\S+) to (\S+)\s*$", re.IGNORECASE | re.MULTILINE)
SETTLED = re.compile(r"^\*\s*settled by (\S+)\s*$", re.IGNORECASE | re.MULTILINE)
CONTROL = re.compile(r"^\.control\s*$(.*?)^\.endc\s*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)
INDUCTOR = re.compile(r"^\s*L\S*\s+\S+\s+(\S+)\s", re.IGNORECASE | re.MULTILINE)
INCLUDE_WINDOW = re.compile(r"^\.include window\.spice$", re.MULTILINE)
# a source's arguments: words and {expressions}, which may hold parentheses
PWL_SOURCE = re.compile(r"^(\s*[VvIi]\S*\s+\S+\s+\S+\s+PWL\s*\((?:[^(){}\n]|\{[^{}\n]*\})*\))(.*)$", re.MULTILINE)
SIN_SOURCE = re.compile(r"(^\s*[VvIi]\S*\s+\S+\s+\S+\s+SIN\s*\()([^)\n]*)\)", re.MULTILINE | re.IGNORECASE)
PULSE_SOURCE = re.compile(r"(^\s*[VvIi]\S*\s+\S+\s+\S+\s+PULSE\s*\()([^)\n]*)\)", re.MULTILINE | re.IGNORECASE)
TIMED_PARAM = re.compile(r"time\s*(?:>|gt)\s*\$&(\w+)", re.IGNORECASE)
TIMED_LITERAL = re.compile(r"(time\s*>\s*)([0-9.]+(?:[eE][-+]?[0-9]+)?[a-zA-Z]*)", re.IGNORECASE)
INCLUDE_IP = re.compile(r"^(\.include\s+)(ip/\S+)", re.IGNORECASE)


# The release latch's node LQ rises only through the PMOS that SETN drives and
# falls only once CLEARN has turned its PMOS on. Where it flips while its set
# path is idle, no current drives the flip: the run went on from a diverged
# Newton iterate (see the module's docstring), and the pass counts as stopped
# there. The set path is idle while SETN stays within LATCH_OFF of the supply
# and QUAL within LATCH_OFF of ground, and the clear path while CLEARN stays
# near the supply and CLR near ground. A flip a few tens of nanoseconds ahead
# of a real set, with QUAL already rising, passes: it moves the release by as
# much, and refining it cost a pass or two at every release. It is judged
# where the supply is at least the lowest dip of the benches, since a latch
# at a collapsed supply may hold either state.
LATCH = {"supply": "v(vddm)", "output": "v(xdut.xschmitt.lq)", "set": "v(xdut.xschmitt.setn)",
         "qual": "v(xdut.xschmitt.qual)", "clear": "v(xdut.xschmitt.clearn)", "clr": "v(xdut.clr)"}
LATCH_SUPPLY = 0.6
LATCH_OFF = 0.1


class Stopped(measure.MeasureError):
    pass


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
# an inner node of the macro, v(xdut.xschmitt.lq) or xdut.xschmitt.lq in a save line
INNER = re.compile(r"\b(xdut)((?:\.[A-Za-z0-9_]+){2,})", re.IGNORECASE)


def netlist_cells():
    """The subcircuits that signoff's netlist defines, and whether it holds an extracted (flat) macro."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()
    names = {name.lower() for name in SUBCKT.findall(text)}
    return names, "aitset_por" in names and "extracted by" in text.lower()


def flat_names(text):
    """Inner node paths as they are in an extracted macro: xdut.xschmitt.lq is xdut.xschmitt_lq."""
    return INNER.sub(lambda match: match.group(1) + "." + match.group(2)[1:].replace(".", "_"), text)


def compose(template, scale=1.0):
    """Deck text for this corner: header, cells, forced points, the template's circuit."""
    with open(template) as handle:
        lines = handle.read().splitlines()
    head = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            ".include window.spice"]
    defined, flat = netlist_cells()
    body = []
    for line in lines[1:]:
        # signoff's netlist carries the macro once it is drawn
        included = INCLUDE_IP.match(line)
        if included:
            with open(os.path.join(ROOT, included.group(2))) as handle:
                if {name.lower() for name in SUBCKT.findall(handle.read())} <= defined:
                    continue
        line = INCLUDE_IP.sub(lambda match: match.group(1) + os.path.join(ROOT, match.group(2)), line)
        if flat:
            line = flat_names(line)
        if scale != 1.0:
            match = TRAN.match(line)
            if match:
                step = f"{measure_time(match.group(2)) * scale:.6g}"
                largest = f"{measure_time(match.group(4)) * scale:.6g}"
                line = match.group(1) + step + match.group(3) + largest + match.group(5)
        body.append(line)
    return "\n".join(head + body) + "\n"


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def measure_time(text):
    text = text.lower().rstrip("s")
    if text and text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def merge(windows):
    """Joins overlapping windows of the same grid step."""
    merged = []
    for begin, end, step in sorted(windows, key=lambda window: (window[2], window[0])):
        if merged and merged[-1][2] == step and begin <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end), step)
        else:
            merged.append((max(0.0, begin), end, step))
    return sorted(merged)


def forced_points(windows):
    """Corner times on each window's grid, the finer grids added to the coarser ones."""
    points = set()
    for begin, end, step in windows:
        first, last = round(begin / step), round(end / step)
        points.update(round(tick * step, 15) for tick in range(max(first, 1), last + 1))
    return sorted(points)


def finest_step(instant, windows):
    return min(step for begin, end, step in windows if begin <= instant <= end)


def write_window(folder, windows, offset=0.0):
    """The forced points as a dummy PWL source, moved offset earlier for a resumed run."""
    points = [t - offset for t in forced_points(windows) if t > offset * (1 + 1e-12)]
    pairs = ["0 0"] + [f"{t:.12g} {(index % 2) * 1e-3:g}" for index, t in enumerate(points, start=1)]
    lines = ["* forced time points, written by benches/windowed.py", "VFORCE force 0 PWL("]
    for first in range(0, len(pairs), 12):
        lines.append("+ " + " ".join(pairs[first:first + 12]))
    lines.append("+ )")
    lines.append("RFORCE force 0 1meg")
    with open(os.path.join(folder, "window.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def split_deck(deck):
    """The deck's circuit, and its control lines before the tran line, the tran line, and after it."""
    match = CONTROL.search(deck)
    if not match:
        raise measure.MeasureError("the deck has no .control section")
    lines = [line for line in match.group(1).splitlines() if line.strip()]
    runs = [index for index, line in enumerate(lines) if TRAN.match(line)]
    if len(runs) != 1:
        raise measure.MeasureError("the deck's .control section needs exactly one tran line")
    circuit = deck[:match.start()] + deck[match.end():]
    return circuit, lines[:runs[0]], lines[runs[0]], lines[runs[0] + 1:]


def read_raw(path):
    """Names and rows of an ngspice binary raw file of one real plot."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = b"Binary:\n"
    if marker not in data:
        raise measure.MeasureError(f"{path} is not a binary raw file")
    start = data.index(marker) + len(marker)
    head = data[:start].decode(errors="replace").splitlines()
    count = int(next(line for line in head if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in head if line.startswith("No. Points:")).split(":")[1])
    first = head.index("Variables:") + 1
    names = [head[first + index].split("\t")[2] for index in range(count)]
    values = array.array("d")
    values.frombytes(data[start:start + 8 * count * points])
    if len(values) != count * points:
        raise measure.MeasureError(f"{path} is cut short")
    rows = [values[index * count:(index + 1) * count] for index in range(points)]
    return names, rows


def unforced_flip(raw, offset):
    """The first instant where the release latch flips with its set or clear path idle, or None.

    A raw file without the latch's nodes has nothing to judge."""
    names, rows = read_raw(raw)
    names = [name.lower() for name in names]
    latch = {key: name.lower() for key, name in LATCH.items()}
    if not all(name in names for name in latch.values()):
        latch = {key: flat_names(name) for key, name in latch.items()}
    if not all(name in names for name in latch.values()):
        return None
    at = {key: names.index(name) for key, name in latch.items()}
    for before, after in zip(rows, rows[1:]):
        # each node's lowest and highest value over the step
        low = {key: min(before[index], after[index]) for key, index in at.items()}
        high = {key: max(before[index], after[index]) for key, index in at.items()}
        rail = low["supply"]
        if rail < LATCH_SUPPLY:
            continue
        half = 0.5 * rail
        rose = before[at["output"]] < half <= after[at["output"]]
        fell = before[at["output"]] >= half > after[at["output"]]
        # an idle path: its active-low input at the supply and the node that drives it at ground
        set_idle = low["set"] >= rail - LATCH_OFF and high["qual"] <= LATCH_OFF
        clear_idle = low["clear"] >= rail - LATCH_OFF and high["clr"] <= LATCH_OFF
        if rose and set_idle or fell and clear_idle:
            return after[0] + offset
    return None


def circuit_nodes(raw):
    """The names of the circuit nodes (not the devices' inner ones) in a raw file of every vector."""
    names, _ = read_raw(raw)
    nodes = [name[2:-1] for name in names if name.startswith("v(") and "#" not in name]
    if not nodes:
        raise measure.MeasureError(f"{raw} holds no circuit nodes")
    return nodes


def write_state(raw, offset, instant, path):
    """Writes the node voltages of the last time point at or before instant as .ic lines.

    Returns that time point."""
    names, rows = read_raw(raw)
    usable = [row for row in rows if row[0] + offset <= instant]
    if not usable:
        raise measure.MeasureError(f"{raw} has no time point before {instant:.9g} s")
    row = usable[-1]
    with open(path, "w") as handle:
        handle.write(f"* node voltages at {row[0] + offset!r} s, written by benches/windowed.py\n")
        for name, value in zip(names[1:], row[1:]):
            if name.startswith("v(") and "#" not in name:
                handle.write(f".ic {name} = {value!r}\n")
    return row[0] + offset


def run_ngspice(folder, name, deck, label="p1", resume=None, nodes=None, klu=False):
    """Runs one deck, from zero or from a saved state (its time and .ic file), with KLU or Sparse.

    A deck of one run saves every node in nodes (every vector when nodes is
    None) and writes them to label.raw.
    Returns the time where the run stopped (None when it ran through), the raw
    file (None for a deck of several runs), and its CPU time in seconds.
    """
    log_path = os.path.join(folder, name + ".log")
    offset = 0.0
    raw = None
    if len(TRAN_LINE.findall(deck)) == 1:
        if resume is not None:
            offset = resume[0]
            deck = shifted(deck, offset, resume[1])
        circuit, setup, tran, post = split_deck(deck)
        if nodes is None:
            saves = ["save all"]
        else:
            saves = [f"save {' '.join(nodes[first:first + 40])}" for first in range(0, len(nodes), 40)]
        raw = os.path.join(folder, label + ".raw")
        lines = setup + saves + [tran, f"write {label}.raw"] + post
        deck = circuit.replace("\n.end", "\n.control\n" + "\n".join(lines) + "\n.endc\n.end", 1)
    if klu:
        deck = deck.replace("\n", "\n.option klu\n", 1)
    # a deck of several runs, such as a block bench, runs whole and saves no state
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck)
    with open(log_path, "w") as log:
        child = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
        # this child's own CPU time: other threads of this process may run ngspice too
        _, status, usage = os.wait4(child.pid, 0)
    with open(log_path) as log:
        text = log.read()
    stop = STOP.search(text)
    # after a stop ngspice also reports that no simulation ran; anything else is an error
    for line in text.splitlines():
        if not stop and (line.startswith("Error") or "aborted" in line):
            raise measure.MeasureError(f"{name}: {line.strip()} (see {name}.log)")
    code = os.waitstatus_to_exitcode(status)
    if not stop and code != 0:
        raise measure.MeasureError(f"ngspice exited with {code} on {name} (see {name}.log)")
    if raw is not None and not os.path.isfile(raw):
        raise measure.MeasureError(f"{name}: the run wrote no {label}.raw (see {name}.log)")
    if offset:
        for wanted in WRITTEN.findall(deck):
            move_time(os.path.join(folder, wanted), offset)
    return (float(stop.group(1)) + offset if stop else None), raw, usage.ru_utime + usage.ru_stime


# A node that touches only voltage sources and the kit's resistors holds no
# charge, and KLU cannot hold it at a voltage.
CHARGELESS = {"v", "rhigh", "rppd", "rsil"}
INCLUDED = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)
TERMINALS = {"e": 4, "g": 4}


def read_cells(text, cells):
    """Adds each subcircuit of text to cells, name: (ports, [(element, nodes, model)]), the first of a name
    winning, and the elements outside any subcircuit to the cell named ""."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells.setdefault("", ([], []))
    current = ""
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = None if words[1] in cells else words[1]
            if current:
                cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = ""
        elif current is None or words[0].startswith(".") or len(words) < 3:
            continue
        elif words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            cells[current][1].append((words[0], plain[:-1], plain[-1]))
        else:
            count = TERMINALS.get(words[0][0], 2)
            cells[current][1].append((words[0], words[1:1 + count], words[0][0]))


def chargeless_nodes(circuit):
    """The nodes of the deck, at every level, that touch nothing but voltage sources and the kit's resistors."""
    cells = {}
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        read_cells(handle.read(), cells)
    for path in INCLUDED.findall(circuit):
        if path.startswith(os.path.join(ROOT, "ip")):
            with open(path) as handle:
                read_cells(handle.read(), cells)
    cells[""] = ([], [])
    read_cells(circuit, cells)
    found = set()

    def walk(cell, prefix):
        ports, elements = cells[cell]
        touching = {}
        for _, nodes, model in elements:
            for node in nodes:
                touching.setdefault(node, set()).add(model)
        found.update(f"v({prefix}{node})" for node, kinds in touching.items()
                     if node not in ports and node != "0" and kinds <= CHARGELESS)
        for name, _, model in elements:
            if model in cells and model:
                walk(model, f"{prefix}{name}.")

    walk("", "")
    return found


def shifted(deck, offset, state):
    """The deck moved offset earlier in time, starting from the node voltages in state.

    Its sources, the times in its stop conditions and its end all move; the
    initial operating point holds every node at the saved voltage.
    """
    # An inductor's current is a state that .ic cannot give: with both of its
    # nodes held, the operating point drives the difference of two saved
    # voltages through it. One node is left free, so that the inductor starts
    # with the current of the held circuit.
    control_section = CONTROL.search(deck)
    circuit = deck[:control_section.start()] if control_section else deck
    free = {f"v({node.lower()})" for node in INDUCTOR.findall(circuit)}
    free |= chargeless_nodes(circuit)
    with open(state) as handle:
        held = [line for line in handle.read().splitlines()
                if not (line.startswith(".ic ") and line.split()[1].lower() in free)]
    text = INCLUDE_WINDOW.sub(lambda match: match.group(0) + "\n" + "\n".join(held), deck, count=1)
    text, moved = PWL_SOURCE.subn(lambda match: f"{match.group(1)} td={-offset:.12g}{match.group(2)}", text)
    text, count = SIN_SOURCE.subn(lambda match: match.group(1) + move_arguments(match.group(2), 3, offset) + ")",
                                  text)
    moved += count
    text, count = PULSE_SOURCE.subn(lambda match: match.group(1) + move_arguments(match.group(2), 2, offset) + ")",
                                    text)
    moved += count
    # every timed source must have moved, or the restart would replay its start
    timed = sum(len(re.findall(r"\b(?:PWL|SIN|PULSE)\s*\(", line, re.IGNORECASE))
                for line in circuit.splitlines() if not line.lstrip().startswith("*"))
    if moved != timed:
        raise measure.MeasureError(f"{moved} of the deck's {timed} timed sources could be moved to a resumed run")
    match = CONTROL.search(text)
    lines = match.group(1).split("\n")
    times = set()
    for index, line in enumerate(lines):
        times.update(TIMED_PARAM.findall(line))
        lines[index] = TIMED_LITERAL.sub(lambda hit: f"{hit.group(1)}{measure_time(hit.group(2)) - offset:.12g}",
                                         line)
        run = TRAN.match(line)
        if run:
            stop = run.group(3).split()[0]
            if stop.startswith("$&"):
                times.add(stop[2:])
            else:
                lines[index] = with_end(line, f"{measure_time(stop) - offset:.12g}")
    text = text[:match.start(1)] + "\n".join(lines) + text[match.end(1):]
    for name in times:
        text, count = re.subn(rf"^(\.csparam\s+{name}\s*=\s*)\{{(.*)\}}\s*$",
                              lambda hit: f"{hit.group(1)}{{({hit.group(2)}) - {offset:.12g}}}", text,
                              flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise measure.MeasureError(f"cannot move the time {name} to a resumed run")
    return text


def move_arguments(arguments, position, offset):
    """A source's arguments with the delay at position moved offset earlier."""
    words = arguments.split()
    while len(words) <= position:
        words.append("0")
    delay = words[position]
    if delay.startswith("{"):
        words[position] = f"{{({delay[1:-1]}) - {offset:.12g}}}"
    else:
        words[position] = f"{measure_time(delay) - offset:.12g}"
    return " ".join(words)


def move_time(path, offset):
    """Adds offset to the time column of a file that wrdata wrote."""
    if not os.path.isfile(path):
        return
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    moved = lines[:1]
    for line in lines[1:]:
        first, rest = line.split(None, 1) if " " in line.strip() else (line.strip(), "")
        moved.append(f" {float(first) + offset:.15e}  {rest}")
    with open(path, "w") as handle:
        handle.write("\n".join(moved) + "\n")


def join_waves(folder, names, instant):
    """Puts the earlier pass's rows before instant in front of each file that the resumed run wrote."""
    for wanted in names:
        path = os.path.join(folder, wanted)
        earlier = path + ".earlier"
        if not os.path.isfile(path) or not os.path.isfile(earlier):
            continue
        with open(earlier) as handle:
            head = [line for line in handle.read().splitlines() if line.strip()]
        with open(path) as handle:
            tail = [line for line in handle.read().splitlines() if line.strip()]
        if len(tail) < 2 or head[0].split() != tail[0].split():
            raise measure.MeasureError(f"{wanted}: the resumed run wrote no rows or other columns")
        first = float(tail[1].split()[0])
        kept = [line for line in head[1:] if float(line.split()[0]) < first * (1 - 1e-12)]
        with open(path, "w") as handle:
            handle.write("\n".join([tail[0]] + kept + tail[1:]) + "\n")


def switchings(wave):
    """Times where a watched node crosses half of the supply in the first column."""
    names = list(wave)
    if len(names) < 3:
        raise measure.MeasureError("switch.txt needs the time, the supply and at least one watched node")
    time, rail = wave[names[0]], wave[names[1]]
    found = []
    for name in names[2:]:
        values = measure.signal(wave, name)
        previous = None
        for index, t in enumerate(time):
            if rail[index] < LOWEST_SUPPLY:
                previous = None
                continue
            high = values[index] > 0.5 * rail[index]
            if previous is not None and high != previous:
                found.append((t, name))
            previous = high
    return sorted(found)


def covered(instant, windows, margin=MARGIN):
    return any(begin + margin <= instant <= end - margin for begin, end, _ in windows)


def write_windows(folder, windows):
    with open(os.path.join(folder, "windows.txt"), "w") as handle:
        handle.writelines(f"{begin:.12g} {end:.12g} {step:.6g}\n" for begin, end, step in windows)


def read_windows(folder):
    with open(os.path.join(folder, "windows.txt")) as handle:
        return [tuple(float(word) for word in line.split()) for line in handle if line.strip()]


def remove(paths):
    for path in paths:
        if os.path.isfile(path):
            os.remove(path)


def with_end(line, stop):
    """A tran line with its stop time replaced."""
    run = TRAN.match(line)
    begin = run.group(3).split()[1]
    return f"{run.group(1)}{run.group(2)} {stop} {begin} {run.group(4)}{run.group(5)}"


def settled_part(deck, settle):
    """The deck with its run ending at the settling time."""
    return "\n".join(with_end(line, f"{settle:.12g}") if TRAN.match(line) else line for line in deck.split("\n"))


def resume_point(segments, instant, path):
    """Writes the state at the last saved time point at or before instant; returns (time, path).

    segments are (begin, end, raw file, offset) of the trajectory so far; None
    when instant comes before any saved time point after zero.
    """
    usable = [segment for segment in segments if segment[0] < instant]
    if not usable:
        return None
    begin, end, raw, offset = max(usable)
    moment = write_state(raw, offset, min(instant, end), path)
    return None if moment <= 0.0 else (moment, path)


def simulate(folder, name, template, scale=1.0, report=sys.stderr, start=None, keep=False):
    """Runs the deck until a pass reaches its end with every switching inside a window.

    start is (instant, segments, folder) of an earlier run of the same circuit
    whose sources agree with this deck's up to instant: the first pass starts
    from that run's last time point before instant, after its waveforms and
    with its windows. Returns the final trajectory's segments (begin, end, raw
    file, offset) with their raw files when keep is set, and otherwise the
    number of passes, with the raw files removed.
    """
    deck = compose(template, scale)
    step = POINT_STEP * scale
    windows = merge([(measure_time(begin), measure_time(end), step) for begin, end in DECLARED.findall(deck)])
    written = sorted(set(["switch.txt"] + WRITTEN.findall(deck)))
    write_window(folder, windows)
    # the first pass saves every vector, and the later ones only its circuit nodes
    nodes = None
    klu = True
    # a deck may run its quiet start to a settling time first, so that a late
    # find there does not repeat the costly part that follows
    found = SETTLED.search(deck)
    settle = measure_time(found.group(1)) if found else None
    current = settled_part(deck, settle) if settle else deck
    segments = []
    resume = None
    if start is not None:
        instant, earlier_segments, earlier = start
        # the earlier run's waveforms before instant came with its windows
        windows = merge(windows + [window for window in read_windows(earlier) if window[0] < instant])
        resume = resume_point(earlier_segments, instant, os.path.join(folder, "start.ic"))
        if resume is None:
            raise measure.MeasureError(f"{name}: nothing saved before {instant * 1e3:.6g} ms to start from")
        for wanted in written:
            shutil.copyfile(os.path.join(earlier, wanted), os.path.join(folder, wanted + ".earlier"))
    for number in range(1, MAX_PASSES + 1):
        for wanted in written:
            path = os.path.join(folder, wanted)
            if resume is not None and number > 1 and os.path.isfile(path):
                os.replace(path, path + ".earlier")
            elif os.path.isfile(path):
                os.remove(path)
        write_window(folder, windows, resume[0] if resume else 0.0)
        stopped, raw, seconds = run_ngspice(folder, name, current, f"p{number}", resume, nodes, klu)
        if raw is not None and nodes is None:
            nodes = circuit_nodes(raw)
        flipped = unforced_flip(raw, resume[0] if resume else 0.0) if raw is not None else None
        if flipped is not None and (stopped is None or flipped < stopped):
            stopped = flipped
        else:
            flipped = None
        cpu = f"{seconds:.0f} s of CPU"
        begin = resume[0] if resume else 0.0
        if raw is not None:
            segments.append((begin, float("inf"), raw, begin))
        if resume is not None:
            join_waves(folder, written, begin)
            remove(os.path.join(folder, wanted + ".earlier") for wanted in written)
        switch_path = os.path.join(folder, "switch.txt")
        if stopped is None and not os.path.isfile(switch_path):
            raise measure.MeasureError(f"{name}: the deck wrote no switch.txt")
        events = switchings(measure.read_wave(switch_path)) if os.path.isfile(switch_path) else []
        missed = [(t, node) for t, node in events if not covered(t, windows)]
        begun = (f"from {begin * 1e3:.6g} ms" if resume else "from zero") + ("" if klu else " with Sparse")
        if stopped is None and not missed and current is not deck:
            # the part before the settling time is done: the rest of the deck
            # starts from its last time point
            print(f"{name}: pass {number} {begun} ran through to {settle * 1e3:.6g} ms ({cpu}), "
                  f"{len(windows)} windows, {len(events)} switchings inside them", file=report)
            current = deck
            segments = [(begin, min(end, settle), raw, offset) for begin, end, raw, offset in segments]
            resume = resume_point(segments, settle, os.path.join(folder, f"p{number}.ic"))
            klu = True
            continue
        if stopped is None and not missed:
            print(f"{name}: pass {number} {begun} ran through ({cpu}), {len(windows)} windows, "
                  f"{len(events)} switchings inside them", file=report)
            write_windows(folder, windows)
            if keep:
                return segments
            remove(raw for _, _, raw, _ in segments)
            return number
        added = [(t - BEFORE, t + AFTER, step) for t, _ in missed]
        klu = True
        if stopped is not None:
            if covered(stopped, windows, 0.0):
                # the refining pass solves with Sparse
                klu = False
                finer = finest_step(stopped, windows) / 4
                if finer < FINEST_STEP * scale:
                    what = "flipped the release latch without its input" if flipped is not None else "stopped"
                    raise Stopped(f"{name}: {what} at {stopped * 1e3:.6g} ms inside a window of "
                                  f"{finer * 4e9:.3g} ns forced points")
                stretch = finer / (step / 4)
                added.append((stopped - REFINE_BEFORE * scale * stretch, stopped + REFINE_AFTER * scale * stretch,
                              finer))
            else:
                added.append((stopped - BEFORE_STOP, stopped + AFTER_STOP, step))
        if flipped is not None:
            ending = f"flipped the release latch without its input at {stopped * 1e3:.6g} ms"
        elif stopped is not None:
            ending = f"stopped at {stopped * 1e3:.6g} ms"
        else:
            ending = "ran through"
        print(f"{name}: pass {number} {begun} {ending}" +
              f" ({cpu}), switchings outside the windows: {', '.join(f'{n} at {t * 1e3:.6g} ms' for t, n in missed)}",
              file=report)
        windows = merge(list(windows) + added)
        # the next pass starts from the last time point before its first new window
        first = min(begin for begin, _, _ in added)
        kept = [(begin, min(end, first), raw, offset) for begin, end, raw, offset in segments if begin < first]
        remove(raw for begin, _, raw, _ in segments if begin >= first)
        segments = kept
        resume = resume_point(segments, first, os.path.join(folder, f"p{number}.ic"))
        if resume is None and start is not None:
            resume = resume_point(start[1], min(first, start[0]), os.path.join(folder, f"p{number}.ic"))
        if resume is None:
            # from zero again: the earlier waveforms go entirely
            remove(raw for _, _, raw, _ in segments)
            segments = []
    raise Stopped(f"{name}: no pass ran through with every switching inside a window in {MAX_PASSES} passes")


def write_spiceinit(folder):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit}/{model}.osdi" for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def printed_figures(folder, name):
    """The figures that the deck itself printed in its last pass."""
    with open(os.path.join(folder, name + ".log")) as log:
        found = [FIGURE.match(line) for line in log]
    figures = {match.group(1): float(match.group(2)) for match in found if match}
    if not figures:
        raise measure.MeasureError(f"{name}: the deck printed no figures")
    return figures


def run_bench(bench, folder, scale=1.0):
    """Runs the bench's deck in a subfolder of folder named after it."""
    place = os.path.join(folder, bench)
    os.makedirs(place, exist_ok=True)
    write_spiceinit(place)
    simulate(place, bench, os.path.join(ROOT, "benches", bench + ".sp"), scale=scale)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: windowed.py BENCH [STEP_SCALE] (in the run folder named by SIGNOFF_DIR)", file=sys.stderr)
        return 2
    bench = argv[1]
    scale = float(argv[2]) if len(argv) == 3 else 1.0
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        run_bench(bench, folder, scale)
        if bench in measure.BENCHES:
            results = measure.figures(bench, folder, vdd)
        else:
            results = printed_figures(os.path.join(folder, bench), bench)
    except KeyError as error:
        print(f"windowed.py: {bench}: {error} is not set", file=sys.stderr)
        return 1
    except measure.MeasureError as error:
        print(f"windowed.py: {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
