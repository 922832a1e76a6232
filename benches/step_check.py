#!/usr/bin/env python3
"""The long-range power-up at its largest step and at half of it.

Both runs get their forced time points the same way (the grid halves too), and
the difference of the two durations says whether the step is fine enough.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import windowed  # noqa: E402

BENCH = "power_up_long"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    durations = {}
    for label, scale in (("full", 1.0), ("half", 0.5)):
        place = os.path.join(folder, label)
        os.makedirs(place, exist_ok=True)
        windowed.run_bench(BENCH, place, scale)
        durations[label] = measure.figures(BENCH, place, vdd)["duration_ms"]
    print(f"duration_ms = {durations['full']:.6g}")
    print(f"half_step_duration_ms = {durations['half']:.6g}")
    print(f"step_diff_pct = {100 * abs(durations['full'] - durations['half']) / durations['half']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"step_check: {error}", file=sys.stderr)
        sys.exit(1)
