#!/usr/bin/env python3
"""Results of make sweeps as reStructuredText, from the logs of its signoff sim runs.

    sweep_results.py build/sweeps                 the page Sweep results, every run
    sweep_results.py build/sweeps_extracted RUN…  the page of the named runs only
    sweep_results.py --netlist BENCH              what the bench simulates: schematic or extracted

sweeps.sh writes the first to doc/sweep_results.rst and the second, for its
part "extracted", to doc/sweep_results_extracted.rst.
"""

import csv
import os
import re
import statistics
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cpu_table  # noqa: E402

CONFIG = "sweeps/crossings.toml"
RUNS = ["divider_block", "timer_block", "copy_loop", "copy_step", "leakage", "brownout", "brownout_short", "sag",
        "collapse", "power_up_long", "power_up_short", "ramp_slow_long", "ramp_slow_short", "hold", "dip_long",
        "dip_short", "dip_timing", "iq", "ripple", "dip_edge", "hold_1s", "ramp_100ms", "power_up_long_mismatch"]

# The sweeps' own benches have no rows. Their figures are held to the rows
# of the CI benches that they stretch.
# A glitch of RESET_N around a dip is held to the 10% of VDD that RESET_N may
# reach while the supply sags (sag_low).
BORROWED = {"hold_1s.vh_drift_mv": "hold_drift", "ramp_100ms.duration_ms": "ramp_release_long",
            "dip_edge.early_ms": "dip_timing_early", "dip_edge.peak_pct": "sag_low"}

LINE = re.compile(r"^(\w+) (\S+(?: \w+=\S+)*)( mismatch)?: (.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# one value, or the range of values printed over a run's readings, with the
# sigma when the range is over mismatch samples
FIGURE = re.compile(rf"^(\w+)=({NUMBER})(?:\.\.({NUMBER})(?:\(sigma ({NUMBER})\))?)?$")


def read_tables(path, key, seen=None):
    """The entries of one array of tables ([[bench]], [[cell]]) of a configuration and its includes."""
    seen = seen or set()
    if path in seen:
        return []
    seen.add(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = []
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += read_tables(included, key, seen)
    return found + data.get(key, [])


def read_config(path):
    """Rows of a configuration and of every file that it includes."""
    return read_tables(path, "spec")


def netlist(config, bench):
    """'extracted' when the bench takes a cell whose extracted netlist the configuration names, else 'schematic'."""
    benches = [entry for entry in read_tables(config, "bench") if entry.get("name") == bench]
    if not benches:
        raise SystemExit(f"sweep_results.py: no bench {bench} in {config}")
    cells = benches[0].get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    extracted = {entry["name"] for entry in read_tables(config, "cell") if entry.get("extracted")}
    return "extracted" if cells and all(cell in extracted for cell in cells) else "schematic"


def limits(rows):
    """Rows by the figure that they hold, the borrowed ones included."""
    found = {}
    by_name = {row["name"]: row for row in rows}
    for row in rows:
        found.setdefault(row["figure"], []).append(row)
    for figure, name in BORROWED.items():
        found.setdefault(figure, []).append(dict(by_name[name], borrowed=True))
    return found


def parse_figures(text):
    """name: (least, greatest, sigma) of a summary line, or None when the line reports a fault."""
    figures = {}
    for word in text.split(", "):
        match = FIGURE.match(word.strip())
        if not match:
            return None
        least = float(match.group(2))
        greatest = float(match.group(3)) if match.group(3) else least
        figures[match.group(1)] = (least, greatest, float(match.group(4)) if match.group(4) else None)
    return figures or None


def judge(row, least, greatest):
    if "min" in row and least < row["min"] or "max" in row and greatest > row["max"]:
        return False
    return True


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def read_run(folder, name):
    """The run's command, commit, CPU time and its summary lines by (corner, mismatch)."""
    base = os.path.join(folder, name)
    if not os.path.isfile(base + ".time"):
        return None
    run = {"name": name, "lines": {}, "faults": []}
    for part in ("command", "commit"):
        with open(f"{base}.{part}") as handle:
            run[part] = handle.read().strip()
    # what the run simulated, recorded by sweeps.sh when it ran
    run["netlist"] = "netlist not recorded"
    if os.path.isfile(f"{base}.netlist"):
        with open(f"{base}.netlist") as handle:
            run["netlist"] = handle.read().strip() or run["netlist"]
    with open(base + ".time") as handle:
        words = handle.read().split()
    if len(words) < 3:
        return None
    # /usr/bin/time's last line holds wall, user and system seconds
    run["wall"], run["cpu"] = float(words[-3]), float(words[-2]) + float(words[-1])
    with open(base + ".log") as handle:
        for line in handle:
            match = LINE.match(line.rstrip("\n"))
            if match and match.group(1) in run["command"].split()[3:4]:
                figures = parse_figures(match.group(4))
                key = (match.group(2), bool(match.group(3)))
                run["lines"][key] = figures
                if figures is None:
                    run["faults"].append(f"{match.group(2)}{' mismatch' * bool(match.group(3))}: {match.group(4)}")
    command = run["command"].split()
    run["bench"] = command[3]
    run["corners"] = command[command.index("--corner") + 1].split(",")
    run["samples"] = int(command[command.index("--samples") + 1])
    try:
        run["pass_cpu"] = cpu_table.collect(base)
    except SystemExit:
        run["pass_cpu"] = {}
    return run


def sample_values(folder, name, figure_rows):
    """Each sample's value of the rows that have samples, by corner."""
    path = os.path.join(folder, name, "spec", "values.csv")
    names = {row["name"] for rows in figure_rows.values() for row in rows if row.get("samples")}
    found = {}
    if not os.path.isfile(path):
        return found
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            match = re.match(r"(\w+?)[_ ]sample[_ ]\d+", entry["where"])
            if entry["row"] in names and match:
                found.setdefault((entry["row"], match.group(1)), []).append(float(entry["value"]))
    return found


def table(header, rows):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def write_run(run, rows, folder, out):
    bench = run["bench"]
    out += heading(f"``{run['name']}``", "-")
    out.append(f"Commit {run['commit'][:7]}, {run['netlist']}: ``{run['command']}``. "
               f"{run['wall']:.0f} s of wall time, {run['cpu']:.0f} s of CPU.\n")
    mismatch = run["samples"] > 0
    keys = [(corner, flag) for corner in run["corners"] for flag in ([False, True] if mismatch else [False])]
    # points of a row's own temperatures, printed as "corner temp=0"
    keys += [key for key in run["lines"] if key not in keys]
    names = []
    for key in keys:
        for figure in (run["lines"].get(key) or {}):
            if figure not in names:
                names.append(figure)
    missing = []
    body = []
    for corner, flag in keys:
        label = corner + (", mismatch" if flag else "")
        figures = run["lines"].get((corner, flag))
        cpu = run["pass_cpu"].get((bench, label)) or run["pass_cpu"].get((bench, re.sub(r"[^\w.,+-]", "_", label)))
        cpu_text = f"{cpu[2]}" if cpu else ""
        if not figures:
            missing.append(label)
            body.append([label] + ["no figures" for _ in names] + [cpu_text])
            continue
        cells = []
        for figure in names:
            if figure not in figures:
                cells.append("none")
                continue
            least, greatest, sigma = figures[figure]
            text = f"{least:.5g}" if least == greatest else f"{least:.5g} to {greatest:.5g}"
            if sigma is not None:
                text += f" (sigma {sigma:.3g})"
            misses = [row["name"] for row in rows.get(f"{bench}.{figure}", [])
                      if not row.get("stretch") and (not row.get("corners") or row.get("borrowed"))
                      and not judge(row, least, greatest)]
            cells.append(text + (f" **miss: {', '.join(misses)}**" if misses else ""))
        body.append([label] + cells + [cpu_text])
    out += table(["Corner"] + [f"``{name}``" for name in names] + ["CPU (s)"], body)
    held = sorted({(row["name"], figure, limit_text(row), tuple(row.get("corners", [])), bool(row.get("borrowed")))
                   for figure in names for row in rows.get(f"{bench}.{figure}", []) if not row.get("stretch")})
    if held:
        out.append("Rows: " + "; ".join(
            f"``{name}`` (``{figure}``, {limit}" + (f", stated at {', '.join(corners)}" if corners else "")
            + (", borrowed" if borrowed else "") + ")" for name, figure, limit, corners, borrowed in held) + ".\n")
    for (row, corner), values in sorted(sample_values(folder, run["name"], rows).items()):
        out.append(f"``{row}`` at {corner}: {len(values)} samples, {min(values):.5g} to {max(values):.5g}, "
                   f"mean {statistics.mean(values):.5g}, sigma {statistics.stdev(values):.3g}.\n")
    for fault in run["faults"]:
        out.append(f"Failed: {fault}\n")
    return missing


def main(argv):
    if len(argv) == 3 and argv[1] == "--netlist":
        print(netlist(CONFIG, argv[2]))
        return 0
    if len(argv) < 2 or argv[1].startswith("-") or any(name not in RUNS for name in argv[2:]):
        print("usage: sweep_results.py BUILD_FOLDER [RUN ...] | --netlist BENCH", file=sys.stderr)
        return 2
    folder = argv[1]
    names = argv[2:] or RUNS
    rows = limits(read_config(CONFIG))
    if names == RUNS:
        out = [".. Generated by scripts/sweep_results.py from the runs of make sweeps in",
               "   build/sweeps. Do not edit: bash scripts/sweeps.sh table writes it again.", ""]
        out += heading("Sweep results", "=")
        out.append("The figures of every run of ``make sweeps``, one section a run, as the logs of its ``signoff sim`` "
                   "runs give them. A value that a row misses is marked, and a row stated at some corners only is "
                   "shown at the others without being judged. The page Crossings says what the runs are and what "
                   "they show.\n")
    else:
        out = [".. Generated by scripts/sweep_results.py from the runs of make sweeps' part extracted in",
               f"   {folder}. Do not edit: bash scripts/sweeps.sh extracted writes it again.", ""]
        out += heading("Sweep results on the extracted macro", "=")
        out.append("The figures of the runs of ``make sweeps`` that the part ``extracted`` repeats on the drawn "
                   "macro's extracted netlist, one section a run, as on the page Sweep results. The page Crossings "
                   "says what they show.\n")
    lacking = []
    total = 0.0
    for name in names:
        run = read_run(folder, name)
        if run is None:
            lacking.append(f"{name}: not run")
            continue
        total += run["cpu"]
        lacking += [f"{name} at {label}: no figures" for label in write_run(run, rows, folder, out)]
    out.append(f"All runs: {total:.0f} s of CPU.\n")
    if lacking:
        out.append("Runs without figures: " + "; ".join(lacking) + ".\n")
    print("\n".join(out))
    return 1 if lacking else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
