#!/usr/bin/env python3
"""Supply dips during the timing must never release RESET_N early.

We first time an undisturbed power-up, then repeat it with one dip placed at a
share of that duration. A dip that trips the detector must be followed by the
whole duration again. One that does not trip it must leave the release where it
was. The undisturbed run comes first, then the cases side by side, each in a
folder of its own: the five of CI, or with the argument "edge" the four short
dips around the detector's response time that make sweeps runs. Each case
starts from the undisturbed run's node voltages at its last time point at
least LEAD before the dip.

The timing runs in the short range. A dip reaches the trigger through TNODE,
which hangs from VDD on the timing capacitor and follows the dip whatever the
range, and at 60% and 90% of the timing TNODE sits the same distance from the
trigger's threshold in both ranges. The short range's timing is a tenth as
long, so the rows hold it to a tenth of the long range's margins.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
import windowed  # noqa: E402

# width (s), bottom (V), share of the undisturbed duration
CASES = {
    "dip3_60": (3e-6, 0.6, 0.6),
    "dip3_90": (3e-6, 0.6, 0.9),
    "dip20_60": (20e-6, 0.6, 0.6),
    "dip20_90": (20e-6, 0.6, 0.9),
    "dip04_90": (0.4e-6, 0.7, 0.9),
}
TRIPPING = ["dip20_60", "dip20_90"]
# "python3 benches/dip_timing.py edge", which only make sweeps runs: dips to
# 0.6 V around the detector's response time (1.6 to 7.4 us in dip_short), so
# that at each corner some end just before the detector trips and RESET_N
# must stay low through the supply's 10 ns recovery edge
EDGE_CASES = {
    "dip05_90": (0.5e-6, 0.6, 0.9),
    "dip1_90": (1e-6, 0.6, 0.9),
    "dip2_90": (2e-6, 0.6, 0.9),
    "dip1_60": (1e-6, 0.6, 0.6),
}
# RESET_N's highest share of VDD is read from the dip's start until this long
# after the supply is back
GLITCH_WINDOW = 50e-6
EDGE = 10e-9
# the end of every run: the redo after a dip at 90% of the slow timing ends near 5.5 ms
STOP = 10e-3
# a case starts from the undisturbed run's state at least this long before its dip
LEAD = 20e-6

DECK = """Aitset short-range power-up with one supply dip
VSRC vsrc 0 PWL({pwl})
* forced points from 20u to 130u
RSUP vsrc vddm 1
RRNG range 0 1k
.include ip/aitset_por.spice
XDUT vddm 0 range reset_n aitset_por
XLOAD load_out reset_n vsrc 0 sg13g2_buf_4
CWIRE reset_n 0 200f
.csparam released={{0.9*vdd}}

.control
save vsrc vddm reset_n xdut.clr xdut.good xdut.xbod.trip xdut.xschmitt.sout xdut.xschmitt.lq
stop when time > {after} when v(reset_n) > $&released
tran 10u {stop} 0 10u
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(vsrc) v(vddm) v(reset_n)
wrdata switch.txt v(vddm) v(reset_n) v(xdut.xbod.trip) v(xdut.xschmitt.sout) v(xdut.xschmitt.lq)
.endc
.end
"""


def run(folder, name, vdd, dip=None, saved=None):
    points = [(0, 0), (10e-6, 0), (110e-6, vdd)]
    after = 0.0
    if dip:
        start, width, bottom = dip
        points += [(start, vdd), (start + EDGE, bottom), (start + EDGE + width, bottom),
                   (start + 2 * EDGE + width, vdd)]
        after = start + 2 * EDGE + width
    pwl = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
    place = os.path.join(folder, name)
    os.makedirs(place, exist_ok=True)
    template = os.path.join(place, "template.sp")
    with open(template, "w") as handle:
        handle.write(DECK.format(pwl=pwl, stop=f"{STOP:.6g}", after=f"{after:.9g}"))
    windowed.write_spiceinit(place)
    segments = windowed.simulate(place, name, template, start=saved, keep=dip is None)
    return measure.read_wave(os.path.join(place, "wave.txt")), segments


def main(argv):
    if argv[1:] not in ([], ["edge"]):
        raise measure.MeasureError(f"no case set named {' '.join(argv[1:])} (edge, or none)")
    cases, tripping = (EDGE_CASES, []) if argv[1:] == ["edge"] else (CASES, TRIPPING)
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    base, segments = run(folder, "base", vdd)
    time, source = base["time"], base["vsrc"]
    start = measure.reaches(time, source, measure.START_LEVEL)
    released = measure.release_time(base, vdd, 0.0)
    duration = released - start
    print(f"base_ms = {duration * 1e3:.6g}")

    # the cases side by side, each one ngspice process on one thread, each
    # from the undisturbed run's last time point at least LEAD before its dip
    starts = {name: start + share * duration for name, (_, _, share) in cases.items()}
    base_folder = os.path.join(folder, "base")
    with ThreadPoolExecutor(len(cases)) as pool:
        futures = {name: pool.submit(run, folder, name, vdd, (starts[name], width, bottom),
                                     (starts[name] - LEAD, segments, base_folder))
                   for name, (width, bottom, _) in cases.items()}
        results = {name: future.result() for name, future in futures.items()}
    windowed.remove(raw for _, _, raw, _ in segments)
    early = []
    redo = []
    peaks = []
    for name, (width, bottom, share) in cases.items():
        dip_start = starts[name]
        wave, _ = results[name]
        after = measure.release_time(wave, vdd, dip_start)
        # a release that was already under way before the dip counts as early
        before = measure.extreme(wave["time"], wave["reset_n"], 0.0, dip_start)
        if before > 0.5 * vdd:
            raise measure.MeasureError(f"{name}: RESET_N was released before the dip")
        recovered = dip_start + 2 * EDGE + width
        early.append(released - after)
        print(f"{name}_release_ms = {(after - start) * 1e3:.6g}")
        share_of_supply = measure.ratio(wave["reset_n"], wave["vddm"])
        peaks.append(measure.extreme(wave["time"], share_of_supply, dip_start, recovered + GLITCH_WINDOW))
        print(f"{name}_peak_pct = {100 * peaks[-1]:.6g}")
        if name in tripping:
            redo.append(after - recovered)

    # zero unless some dip let RESET_N go before the undisturbed release
    print(f"early_ms = {max(0.0, max(early)) * 1e3:.6g}")
    # RESET_N's highest share of VDD around any dip
    print(f"peak_pct = {100 * max(peaks):.6g}")
    if redo:
        print(f"redo_ms = {min(redo) * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (measure.MeasureError, KeyError) as error:
        print(f"dip_timing: {error}", file=sys.stderr)
        sys.exit(1)
