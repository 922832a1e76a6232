#!/usr/bin/env python3
"""Supply dips during a long-range timing must never release RESET_N early.

We first time an undisturbed power-up, then repeat it with one dip placed at a
share of that duration. A dip that trips the detector must be followed by the
whole duration again. One that does not trip it must leave the release where it
was. Runs one ngspice process at a time in the run folder that signoff gives.
"""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# width (s), bottom (V), share of the undisturbed duration
CASES = {
    "dip3_60": (3e-6, 0.6, 0.6),
    "dip3_90": (3e-6, 0.6, 0.9),
    "dip20_60": (20e-6, 0.6, 0.6),
    "dip20_90": (20e-6, 0.6, 0.9),
    "dip04_90": (0.4e-6, 0.7, 0.9),
}
TRIPPING = ["dip20_60", "dip20_90"]
EDGE = 10e-9

DECK = """Aitset long-range power-up with one supply dip
.include {header}
.include {netlist}
.include {root}/ip/aitset_por.spice

VSRC vsrc 0 PWL({pwl})
RSUP vsrc vddm 1
RRNG vsrc range 1k
XDUT vddm 0 range reset_n aitset_por
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f

.control
save vsrc vddm reset_n
tran 10u {stop} 0 10u
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {name}.txt v(vsrc) v(vddm) v(reset_n)
.endc
.end
"""


def spiceinit(folder):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {kit}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, name, vdd, stop, dip=None):
    points = [(0, 0), (10e-6, 0), (110e-6, vdd)]
    if dip:
        start, width, bottom = dip
        points += [(start, vdd), (start + EDGE, bottom), (start + EDGE + width, bottom),
                   (start + 2 * EDGE + width, vdd)]
    pwl = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, pwl=pwl, vdd=vdd, stop=f"{stop:.6g}", name=name)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {name}, see {name}.log")
    with open(os.path.join(folder, name + ".log")) as log:
        for line in log:
            if line.startswith("Error") or "simulation(s) aborted" in line:
                raise measure.MeasureError(f"{name}: {line.strip()}")
    return measure.read_wave(os.path.join(folder, name + ".txt"))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    spiceinit(folder)

    base = run(folder, "base", vdd, 45e-3)
    time, source = base["time"], base["vsrc"]
    start = measure.reaches(time, source, measure.START_LEVEL)
    released = measure.release_time(base, vdd, 0.0)
    duration = released - start
    print(f"base_ms = {duration * 1e3:.6g}")

    early = []
    redo = []
    for name, (width, bottom, share) in CASES.items():
        dip_start = start + share * duration
        wave = run(folder, name, vdd, dip_start + 45e-3, (dip_start, width, bottom))
        after = measure.release_time(wave, vdd, dip_start)
        # a release that was already under way before the dip counts as early
        before = measure.extreme(wave["time"], wave["reset_n"], 0.0, dip_start)
        if before > 0.5 * vdd:
            raise measure.MeasureError(f"{name}: RESET_N was released before the dip")
        recovered = dip_start + 2 * EDGE + width
        early.append(released - after)
        print(f"{name}_release_ms = {(after - start) * 1e3:.6g}")
        if name in TRIPPING:
            redo.append(after - recovered)

    # zero unless some dip let RESET_N go before the undisturbed release
    print(f"early_ms = {max(0.0, max(early)) * 1e3:.6g}")
    print(f"redo_ms = {min(redo) * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"dip_timing: {error}", file=sys.stderr)
        sys.exit(1)
