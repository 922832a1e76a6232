#!/usr/bin/env python3
"""Transient benches with forced time points around every switching event.

The kit's MOS model has no Newton limiting, and ngspice restarts a rejected
step from the diverged iterate, so a step that lands on a regenerative event
can end the run with "timestep too small". A corner every 0.25 us in a window
around each such event keeps the steps short there. We don't know in advance
where the events are at a given corner and seed, so we find them: a pass that
stops or shows a switching outside the windows gets a window there, and the
deck is run again from the start. Around a stop the window also gets a short
stretch with a four times finer grid, and a pass that stops inside a window
gets one four times finer again. The result is the
first pass that reaches its stop time with every switching of the watched
nodes well inside a window.

A deck names its watched nodes by writing switch.txt: the supply that they
are read against in its first column, then the outputs of its regenerative
stages. A comment line "* forced points from BEGIN to END" gives a window that
every pass of the deck gets, such as its supply ramp.
"""

import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

POINT_STEP = 0.25e-6
BEFORE = 20e-6
AFTER = 80e-6
MARGIN = 10e-6
# a stop marks its event exactly, so its window is shorter
BEFORE_STOP = 10e-6
AFTER_STOP = 30e-6
MAX_PASSES = 10

# a stop inside a window gets a finer grid from this long before it to this long after
REFINE_BEFORE = 5e-6
REFINE_AFTER = 15e-6
FINEST_STEP = 1e-9

# below this supply no node has a meaningful logic level
LOWEST_SUPPLY = 0.3

STOP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE)
WRITTEN = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE | re.MULTILINE)
# a deck may name a window that every pass needs, such as its supply ramp
DECLARED = re.compile(r"^\*\s*forced points from (\S+) to (\S+)\s*$", re.IGNORECASE | re.MULTILINE)
INCLUDE_IP = re.compile(r"^(\.include\s+)(ip/\S+)", re.IGNORECASE)


class Stopped(measure.MeasureError):
    pass


def compose(template, scale=1.0):
    """Deck text for this corner: header, cells, forced points, the template's circuit."""
    with open(template) as handle:
        lines = handle.read().splitlines()
    head = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            ".include window.spice"]
    body = []
    for line in lines[1:]:
        line = INCLUDE_IP.sub(lambda match: match.group(1) + os.path.join(ROOT, match.group(2)), line)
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


def write_window(folder, windows):
    points = forced_points(windows)
    pairs = ["0 0"] + [f"{t:.12g} {(index % 2) * 1e-3:g}" for index, t in enumerate(points, start=1)]
    lines = ["* forced time points, written by benches/windowed.py", "VFORCE force 0 PWL("]
    for first in range(0, len(pairs), 12):
        lines.append("+ " + " ".join(pairs[first:first + 12]))
    lines.append("+ )")
    lines.append("RFORCE force 0 1meg")
    with open(os.path.join(folder, "window.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_ngspice(folder, name, deck):
    """Runs one deck; returns the time where it stopped, or None when it ran through."""
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, name + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    stop = STOP.search(text)
    if stop:
        return float(stop.group(1))
    for line in text.splitlines():
        if line.startswith("Error") or "aborted" in line:
            raise measure.MeasureError(f"{name}: {line.strip()} (see {name}.log)")
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {result.returncode} on {name} (see {name}.log)")
    return None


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


def simulate(folder, name, template, scale=1.0, report=sys.stderr):
    """Runs the deck until a pass reaches its end with every switching inside a window."""
    deck = compose(template, scale)
    step = POINT_STEP * scale
    fixed = [(measure_time(begin), measure_time(end)) for begin, end in DECLARED.findall(deck)]
    windows = merge([(begin, end, step) for begin, end in fixed])
    for number in range(1, MAX_PASSES + 1):
        for stale in ["switch.txt"] + WRITTEN.findall(deck):
            if os.path.isfile(os.path.join(folder, stale)):
                os.remove(os.path.join(folder, stale))
        write_window(folder, windows)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        stopped = run_ngspice(folder, name, deck)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = f"{after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} s of CPU"
        switch_path = os.path.join(folder, "switch.txt")
        if stopped is None and not os.path.isfile(switch_path):
            raise measure.MeasureError(f"{name}: the deck wrote no switch.txt")
        events = switchings(measure.read_wave(switch_path)) if os.path.isfile(switch_path) else []
        missed = [(t, node) for t, node in events if not covered(t, windows)]
        if stopped is None and not missed:
            print(f"{name}: pass {number} ran through ({cpu}), {len(windows)} windows, "
                  f"{len(events)} switchings inside them", file=report)
            return number
        added = [(t - BEFORE, t + AFTER, step) for t, _ in missed]
        if stopped is not None:
            if covered(stopped, windows, 0.0):
                finer = finest_step(stopped, windows) / 4
                if finer < FINEST_STEP * scale:
                    raise Stopped(f"{name}: stopped at {stopped * 1e3:.6g} ms inside a window of "
                                  f"{finer * 4e9:.3g} ns forced points")
                added.append((stopped - REFINE_BEFORE * scale, stopped + REFINE_AFTER * scale, finer))
            else:
                # a stop outside the windows gets the finer grid at once as well
                added.append((stopped - BEFORE_STOP, stopped + AFTER_STOP, step))
                added.append((stopped - REFINE_BEFORE * scale, stopped + REFINE_AFTER * scale, step / 4))
        print(f"{name}: pass {number} " + (f"stopped at {stopped * 1e3:.6g} ms" if stopped is not None
                                          else "ran through") +
              f" ({cpu}), switchings outside the windows: {', '.join(f'{n} at {t * 1e3:.6g} ms' for t, n in missed)}",
              file=report)
        windows = merge(list(windows) + added)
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


# Benches that run more than one deck, each in a folder of its own
DECKS = {
    "ramp_slow_long": ["ramp_slow_long", "brownout_short"],
    "ramp_slow_short": ["ramp_slow_short", "brownout_short"],
}


def run_bench(bench, folder, scale=1.0):
    """Runs each deck of the bench in its own subfolder of folder."""
    for deck in DECKS.get(bench, [bench]):
        place = os.path.join(folder, deck)
        os.makedirs(place, exist_ok=True)
        write_spiceinit(place)
        simulate(place, deck, os.path.join(ROOT, "benches", deck + ".sp"), scale=scale)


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
