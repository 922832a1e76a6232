#!/usr/bin/env python3
"""The long-range power-up at its largest step and at half of it.

Both runs get their forced time points the same way (the grid halves too), and
the difference of the two durations says whether the step is fine enough.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import windowed  # noqa: E402

BENCH = "power_up_long"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    scales = {"full": 1.0, "half": 0.5}
    for label in scales:
        os.makedirs(os.path.join(folder, label), exist_ok=True)
    # the two runs side by side, one ngspice process each
    with ThreadPoolExecutor(len(scales)) as pool:
        runs = [pool.submit(windowed.run_bench, BENCH, os.path.join(folder, label), scale)
                for label, scale in scales.items()]
        for run in runs:
            run.result()
    durations = {label: measure.figures(BENCH, os.path.join(folder, label), vdd)["duration_ms"]
                 for label in scales}
    print(f"duration_ms = {durations['full']:.6g}")
    print(f"half_step_duration_ms = {durations['half']:.6g}")
    print(f"step_diff_pct = {100 * abs(durations['full'] - durations['half']) / durations['half']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"step_check: {error}", file=sys.stderr)
        sys.exit(1)
