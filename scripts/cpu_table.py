#!/usr/bin/env python3
"""CPU time of each macro bench at each corner, from a signoff run's command logs.

Usage: cpu_table.py RUN_FOLDER (for example build/signoff/aitset)

benches/windowed.py writes the CPU time of every ngspice pass into the
command log of its run; this sums them over the passes and the runs of each
bench and corner, the mismatch samples of a corner in one row, and prints a
reStructuredText table for the benches page. Deck benches print no CPU time and are left out.
"""

import os
import re
import sys

PASS = re.compile(r": pass \d+ .*?\((\d+) s of CPU\)")
SAMPLE = re.compile(r"^(\w+?)_sample_\d+$")


def collect(folder):
    table = {}
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"cpu_table.py: {spec} is missing")
    for root, _, files in os.walk(spec):
        if "command.log" not in files:
            continue
        parts = os.path.relpath(root, spec).split(os.sep)
        if len(parts) < 2:
            continue
        with open(os.path.join(root, "command.log")) as log:
            seconds = [int(match.group(1)) for match in PASS.finditer(log.read())]
        if not seconds:
            continue
        # the mismatch samples of a corner (tt_sample_7) make one row
        corner = SAMPLE.sub(r"\1, mismatch", parts[1])
        runs, passes, cpu = table.get((parts[0], corner), (0, 0, 0))
        table[(parts[0], corner)] = (runs + 1, passes + len(seconds), cpu + sum(seconds))
    if not table:
        raise SystemExit(f"cpu_table.py: no command log under {spec} reports CPU time")
    return table


def main(argv):
    if len(argv) != 2:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    table = collect(argv[1])
    print(".. list-table::")
    print("   :header-rows: 1\n")
    print("   * - Bench\n     - Corner\n     - Runs\n     - Passes\n     - CPU (s)")
    for (bench, corner), (runs, passes, cpu) in sorted(table.items()):
        print(f"   * - ``{bench}``\n     - {corner}\n     - {runs}\n     - {passes}\n     - {cpu}")
    total = sum(cpu for _, _, cpu in table.values())
    print(f"\nTotal: {total} s of CPU over {sum(runs for runs, _, _ in table.values())} runs.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
