#!/usr/bin/env python3
"""Figures of the macro benches, taken from the waveforms that each deck writes."""

import math
import os
import sys

# Times that start at 1.08 V are taken from the ideal source, never the macro pin.
START_LEVEL = 1.08

# A source that ends at exactly 1.08 V (the slow corner) still counts as reaching it.
REACH_TOLERANCE = 1e-6


class MeasureError(Exception):
    pass


def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no waveform was written")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines for a waveform")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def signal(wave, name):
    if name not in wave:
        raise MeasureError(f"the waveform has no signal {name}")
    return wave[name]


def _interpolate(t0, v0, t1, v1, level):
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def crossing(time, values, level, rising, start=0.0, what="signal"):
    """First time after start where values pass level in the given direction."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            found = _interpolate(time[index - 1], before, time[index], after, level)
            if found >= start:
                return found
    edge = "rise" if rising else "fall"
    raise MeasureError(f"{what} does not {edge} through {level:.4g} after {start:.6g} s")


def reaches(time, values, level, start=0.0, what="source"):
    """First time after start where a rising source reaches level, ending exactly on it included."""
    for index in range(len(time)):
        if time[index] < start:
            continue
        if values[index] >= level - REACH_TOLERANCE:
            if index == 0 or values[index - 1] >= level or time[index - 1] < start:
                return time[index]
            return min(time[index], _interpolate(time[index - 1], values[index - 1],
                                                 time[index], values[index], level))
    raise MeasureError(f"{what} never reaches {level:.4g} V after {start:.6g} s")


def falls_below(time, values, level, start=0.0, what="source"):
    """First time after start where values drop below level."""
    for index in range(len(time)):
        if time[index] < start:
            continue
        if values[index] < level:
            if index == 0 or time[index - 1] < start:
                return time[index]
            return _interpolate(time[index - 1], values[index - 1], time[index], values[index], level)
    raise MeasureError(f"{what} never falls below {level:.4g} V after {start:.6g} s")


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    for index in range(1, len(time)):
        if time[index] >= instant:
            t0, t1 = time[index - 1], time[index]
            if t1 == t0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (instant - t0) / (t1 - t0)
    return values[-1]


def average(time, values, begin, end):
    """Time average over [begin, end], trapezoidal."""
    if end <= begin:
        raise MeasureError("an average needs a window of positive length")
    if begin < time[0] or end > time[-1]:
        raise MeasureError(f"the window {begin:.6g} to {end:.6g} s is not inside the run")
    points = [(begin, value_at(time, values, begin))]
    points += [(t, v) for t, v in zip(time, values) if begin < t < end]
    points.append((end, value_at(time, values, end)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - begin)


def extreme(time, values, begin, end, highest=True):
    """Largest (or smallest) value over [begin, end], the window's ends included."""
    if end < begin:
        raise MeasureError("a window must not end before it begins")
    inside = [v for t, v in zip(time, values) if begin <= t <= end]
    inside += [value_at(time, values, begin), value_at(time, values, end)]
    return max(inside) if highest else min(inside)


def ratio(numerator, denominator):
    return [n / d if d > 0 else 0.0 for n, d in zip(numerator, denominator)]


# Bench figures. Each takes the waves of one run and the corner's supply, and
# returns figures in the units of the limits file.


def last_crossing(time, values, level, rising, end, what="signal"):
    """Last time before end where values pass level in the given direction."""
    found = None
    for index in range(1, len(time)):
        if time[index] > end:
            break
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            found = _interpolate(time[index - 1], before, time[index], after, level)
    if found is None:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"{what} does not {edge} through {level:.4g} before {end:.6g} s")
    return found


def release_time(wave, vdd, start):
    """RESET_N rising through half of the corner's supply, first time after start."""
    return crossing(signal(wave, "time"), signal(wave, "reset_n"), 0.5 * vdd, True, start, "RESET_N")


def settled_share(time, values, instant, reference, what):
    """values at instant over their value at reference, by default the end of the run."""
    settled = values[-1] if reference is None else value_at(time, values, reference)
    if settled <= 0:
        raise MeasureError(f"{what} at its reference time")
    return value_at(time, values, instant) / settled


def generator_ratio(wave, instant, reference=None):
    """Generator current (the drop across its resistor) at instant over its value at reference."""
    drop = [supply - gate for supply, gate in zip(signal(wave, "vddm"), signal(wave, "nb"))]
    return settled_share(signal(wave, "time"), drop, instant, reference, "the generator carries no current")


def reference_ratio(wave, instant, reference=None):
    """The detector's reference VR at instant over its value at reference.

    VR sits near 0.65 V once its bias runs and sinks towards VSS while the bias is starved."""
    return settled_share(signal(wave, "time"), signal(wave, "vr"), instant, reference,
                         "the detector's reference reads no voltage")


def power_up(waves, vdd, long_range=True):
    """Duration from the source passing 1.08 V, RESET_N over the ramp, and the qualification."""
    wave = waves["wave"]
    time, source, supply = signal(wave, "time"), signal(wave, "vsrc"), signal(wave, "vddm")
    start = reaches(time, source, START_LEVEL)
    ramp_end = reaches(time, source, max(source) - REACH_TOLERANCE)
    released = release_time(wave, vdd, 0.0)
    fired = last_crossing(time, ratio(signal(wave, "fired"), supply), 0.5, True, released,
                          "the trigger output over VDD")
    figures = {
        "duration_ms": (released - start) * 1e3,
        "low_pct": 100 * extreme(time, signal(wave, "reset_n"), 0.0, ramp_end) / vdd,
        "qual_us": (released - fired) * 1e6,
    }
    if long_range:
        figures["start_ratio"] = generator_ratio(wave, ramp_end + 1e-3)
        figures["ref_start_ratio"] = reference_ratio(wave, ramp_end + 1e-3)
    return figures


def rising_threshold(wave):
    """Supply where TRIP falls again after the supply was lowered to its bottom and raised slowly."""
    time, supply = signal(wave, "time"), signal(wave, "vddm")
    top = supply.index(max(supply))
    bottom = min(range(top, len(time)), key=lambda index: supply[index])
    released = crossing(time, ratio(signal(wave, "trip"), supply), 0.5, False, time[bottom], "TRIP over VDD")
    return value_at(time, supply, released)


def ramp_slow(waves, vdd, long_range=True):
    """RESET_N on the slow ramp, held until the supply passes the rising threshold that the same macro
    shows after its release and a fall."""
    wave = waves["wave"]
    time, source, reset = signal(wave, "time"), signal(wave, "vsrc"), signal(wave, "reset_n")
    top = reaches(time, source, max(source) - REACH_TOLERANCE)
    fall = falls_below(time, source, max(source) - 1e-3, top)
    released_before(wave, fall)
    threshold = rising_threshold(wave)
    window_end = reaches(time, source, threshold)
    figures = {
        "rise_v": threshold,
        "low_pct": 100 * extreme(time, reset, 0.0, window_end) / vdd,
    }
    if long_range:
        start = reaches(time, source, START_LEVEL)
        figures["after_ms"] = (release_time(wave, vdd, 0.0) - start) * 1e3
        figures["start_ratio"] = generator_ratio(wave, top + 1e-3, fall)
        figures["ref_start_ratio"] = reference_ratio(wave, top + 1e-3, fall)
    return figures


def released_before(wave, instant):
    """Fails unless RESET_N sits above 90% of the supply just before instant."""
    time, supply = signal(wave, "time"), signal(wave, "vddm")
    share = value_at(time, signal(wave, "reset_n"), instant) / value_at(time, supply, instant)
    if share < 0.9:
        raise MeasureError(f"RESET_N is at {100 * share:.1f}% of VDD before the disturbance, not released")


def settled_before(wave, instant):
    """Fails unless the detector reads good and its clear has ended just before instant."""
    time, supply = signal(wave, "time"), signal(wave, "vddm")
    rail = value_at(time, supply, instant)
    good = value_at(time, signal(wave, "good"), instant) / rail
    clear = value_at(time, signal(wave, "clr"), instant) / rail
    if good < 0.9 or clear > 0.1:
        raise MeasureError(f"GOOD at {100 * good:.1f}% and CLR at {100 * clear:.1f}% of VDD "
                           "before the fall: the detector has not settled")


def brownout(waves, vdd, rising=True):
    """The detector's thresholds: TRIP through half of VDD on the 1 V/ms fall, and on the rise."""
    wave = waves["wave"]
    time, source, supply = signal(wave, "time"), signal(wave, "vsrc"), signal(wave, "vddm")
    top = reaches(time, source, max(source) - REACH_TOLERANCE)
    fall = falls_below(time, source, max(source) - 1e-3, top)
    settled_before(wave, fall)
    trip_rise = crossing(time, ratio(signal(wave, "trip"), supply), 0.5, True, fall, "TRIP over VDD")
    hold = signal(wave, "vh")
    falling_v = value_at(time, supply, trip_rise)
    figures = {
        "threshold_v": falling_v,
        "hold_droop_mv": 1e3 * (value_at(time, hold, fall) - value_at(time, hold, trip_rise)),
    }
    if rising:
        figures["rise_v"] = rising_threshold(wave)
        figures["hysteresis_mv"] = 1e3 * (figures["rise_v"] - falling_v)
    return figures


def hold(waves, vdd, span=50e-3):
    """Drift of the held gate from 5 ms after the release to span after it."""
    wave = waves["wave"]
    time, held = signal(wave, "time"), signal(wave, "vh")
    released = release_time(wave, vdd, 0.0)
    early, late = value_at(time, held, released + 5e-3), value_at(time, held, released + span)
    return {"vh_drift_mv": 1e3 * abs(late - early), "vh_v": late}


def hold_long(waves, vdd):
    """The held gate's drift over 1 s, and the detector's state at the end of the run."""
    figures = hold(waves, vdd, span=1.0)
    wave = waves["wave"]
    time, supply = signal(wave, "time"), signal(wave, "vddm")
    for name in ("reset_n", "good", "trip"):
        share = value_at(time, signal(wave, name), time[-1]) / supply[-1]
        figures[f"{name}_end_pct"] = 100 * share
    return figures


# the lowest brown-out threshold that the limits allow
LOWEST_THRESHOLD = 0.75


def ramp_release(waves, vdd):
    """Supply at the release on a slow ramp, the release's time after the source passes 1.08 V, and the
    highest RESET_N until the source passes the lowest allowed threshold."""
    wave = waves["wave"]
    time, source, supply = signal(wave, "time"), signal(wave, "vsrc"), signal(wave, "vddm")
    released = release_time(wave, vdd, 0.0)
    start = reaches(time, source, START_LEVEL)
    window_end = reaches(time, source, LOWEST_THRESHOLD)
    return {
        "release_v": value_at(time, supply, released),
        "duration_ms": (released - start) * 1e3,
        "low_pct": 100 * extreme(time, signal(wave, "reset_n"), 0.0, window_end) / vdd,
    }


def disturbance(wave):
    """When the source leaves its top with the macro released, and when it is back at 1.08 V."""
    time, source = signal(wave, "time"), signal(wave, "vsrc")
    top = reaches(time, source, max(source) - REACH_TOLERANCE)
    begin = falls_below(time, source, max(source) - 1e-3, top)
    released_before(wave, begin)
    bottom = min(value for t, value in zip(time, source) if t >= begin)
    return begin, reaches(time, source, START_LEVEL, falls_below(time, source, bottom + 1e-3, begin))


def dip(waves, vdd):
    """RESET_N's fall after the dip's start, and the duration after the supply recovers."""
    wave = waves["wave"]
    time, supply = signal(wave, "time"), signal(wave, "vddm")
    begin, recovered = disturbance(wave)
    reset_share = ratio(signal(wave, "reset_n"), supply)
    asserted = crossing(time, reset_share, 0.1, False, begin, "RESET_N over VDD")
    trip = crossing(time, ratio(signal(wave, "trip"), supply), 0.5, True, begin, "TRIP over VDD")
    clear_end = crossing(time, ratio(signal(wave, "clr"), supply), 0.5, False, recovered, "CLR over VDD")
    gap = value_at(time, supply, clear_end) - value_at(time, signal(wave, "tnode"), clear_end)
    again = release_time(wave, vdd, asserted)
    return {
        "assert_us": (asserted - begin) * 1e6,
        "trip_us": (trip - begin) * 1e6,
        "clear_us": (clear_end - recovered) * 1e6,
        "clear_gap_mv": 1e3 * gap,
        "duration_ms": (again - recovered) * 1e3,
    }


SAG_BOTTOM = 0.70
LOW_SPAN = 10e-3


def sag(waves, vdd):
    """Supply where TRIP rises on the slow sag, and RESET_N over the last 10 ms at the bottom."""
    wave = waves["wave"]
    time, source, supply = signal(wave, "time"), signal(wave, "vsrc"), signal(wave, "vddm")
    top = reaches(time, source, max(source) - REACH_TOLERANCE)
    fall = falls_below(time, source, max(source) - 1e-3, top)
    released_before(wave, fall)
    bottom = falls_below(time, source, SAG_BOTTOM + 1e-3, fall)
    if time[-1] - bottom < LOW_SPAN:
        raise MeasureError(f"the run ends {1e3 * (time[-1] - bottom):.3g} ms after the sag's bottom, "
                           f"{1e3 * LOW_SPAN:g} ms needed")
    trip = ratio(signal(wave, "trip"), supply)
    if value_at(time, trip, fall) >= 0.5:
        raise MeasureError("TRIP is high before the sag")

    # A detector that never trips reads as the bottom of the sag, so that the row fails.
    try:
        threshold = value_at(time, supply, crossing(time, trip, 0.5, True, fall, "TRIP over VDD"))
    except MeasureError:
        threshold = SAG_BOTTOM
    share = ratio(signal(wave, "reset_n"), supply)
    return {
        "threshold_v": threshold,
        "low_pct": 100 * extreme(time, share, time[-1] - LOW_SPAN, time[-1]),
    }


def collapse(waves, vdd):
    """Duration from the supply's return after a deep collapse to RESET_N's release."""
    wave = waves["wave"]
    time, supply = signal(wave, "time"), signal(wave, "vddm")
    begin, recovered = disturbance(wave)

    # RESET_N only follows the supply down during the collapse, so the reset
    # is judged after the recovery. A RESET_N that stays above half of VDD from
    # there on means the macro was never reset, and that reads as a duration
    # of 0, which fails the row.
    share = ratio(signal(wave, "reset_n"), supply)
    low = next((t for t, value in zip(time, share) if t >= recovered and value < 0.5), None)
    if low is None:
        return {"duration_ms": 0.0}
    again = crossing(time, share, 0.5, True, low, "RESET_N over VDD")
    return {"duration_ms": (again - recovered) * 1e3}


IQ_SPAN = 2e-3


def iq(waves, vdd):
    """Supply current averaged over the run's last 2 ms, which must follow the release."""
    wave = waves["wave"]
    time = signal(wave, "time")
    begin = time[-1] - IQ_SPAN
    released_before(wave, begin)
    current = signal(wave, "isup")
    return {"iq_na": 1e9 * average(time, current, begin, time[-1])}


def leakage(waves, vdd):
    wave = waves["sweep"]
    return {"node_pa": 1e12 * max(abs(value) for value in signal(wave, "ileak"))}


def ripple(waves, vdd):
    wave = waves["wave"]
    time, source, supply = signal(wave, "time"), signal(wave, "vsrc"), signal(wave, "vddm")
    top = reaches(time, source, max(source) - REACH_TOLERANCE)
    # the ripple begins where the macro's supply first leaves the source by 20 mV
    begin = next((t for t, s, v in zip(time, source, supply) if t > top and abs(v - s) > 20e-3), None)
    if begin is None:
        raise MeasureError("the supply shows no ripple")
    released_before(wave, begin)
    share = ratio(signal(wave, "reset_n"), supply)
    return {"min_pct": 100 * extreme(time, share, begin, time[-1], highest=False)}


BENCHES = {
    "power_up_long": (power_up, {"wave": "power_up_long/wave"}, {"long_range": True}),
    "power_up_short": (power_up, {"wave": "power_up_short/wave"}, {"long_range": False}),
    "ramp_slow_long": (ramp_slow, {"wave": "ramp_slow_long/wave"}, {"long_range": True}),
    "ramp_slow_short": (ramp_slow, {"wave": "ramp_slow_short/wave"}, {"long_range": False}),
    "brownout": (brownout, {"wave": "brownout/wave"}, {"rising": False}),
    "brownout_short": (brownout, {"wave": "brownout_short/wave"}, {}),
    "hold": (hold, {"wave": "hold/wave"}, {}),
    "hold_1s": (hold_long, {"wave": "hold_1s/wave"}, {}),
    "ramp_100ms": (ramp_release, {"wave": "ramp_100ms/wave"}, {}),
    "dip_long": (dip, {"wave": "dip_long/wave"}, {}),
    "dip_short": (dip, {"wave": "dip_short/wave"}, {}),
    "sag": (sag, {"wave": "sag/wave"}, {}),
    "collapse": (collapse, {"wave": "collapse/wave"}, {}),
    "iq": (iq, {"wave": "iq/wave"}, {}),
    "leakage": (leakage, {"sweep": "sweep"}, {}),
    "ripple": (ripple, {"wave": "ripple/wave"}, {}),
}


def figures(bench, folder, vdd):
    if bench not in BENCHES:
        raise MeasureError(f"no bench named {bench}")
    function, files, options = BENCHES[bench]
    waves = {name: read_wave(os.path.join(folder, path + ".txt")) for name, path in files.items()}
    return function(waves, vdd, **options)


def main(argv):
    if len(argv) != 2:
        print("usage: measure.py BENCH (in a run folder named by SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        results = figures(argv[1], folder, vdd)
    except KeyError:
        print("measure.py: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"measure.py: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
