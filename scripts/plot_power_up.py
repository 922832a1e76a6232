#!/usr/bin/env python3
"""Plot VDD, TNODE and RESET_N of a power_up_long run (make sim)."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def main(wave_path, png_path):
    wave = measure.read_wave(wave_path)
    time_ms = [t * 1e3 for t in wave["time"]]
    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.plot(time_ms, wave["vddm"], label="VDD")
    axes.plot(time_ms, wave["tnode"], label="TNODE")
    axes.plot(time_ms, wave["reset_n"], label="RESET_N")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Long-range power-up, 100 us ramp, schematic at tt")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="right")
    figure.tight_layout()
    figure.savefig(png_path)
    vdd = max(wave["vsrc"])
    for name, value in measure.power_up({"wave": wave}, vdd).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
