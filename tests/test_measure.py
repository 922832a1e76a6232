import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")


def write_wave(folder, name, columns):
    path = os.path.join(folder, name + ".txt")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def power_up_wave(vdd, release, steps=4000, stop=20e-3, qualification=30e-6, bump=0.0):
    """Ramp from 10 us to 110 us, the trigger fires, RESET_N steps up at release.

    bump lifts RESET_N by that many volts at 60 us, in the middle of the ramp.
    """
    fired_at = release - qualification
    marks = [10e-6, 60e-6, 61e-6, 110e-6, fired_at, fired_at + 1e-9]
    time = [stop * index / steps for index in range(steps + 1)]
    time = sorted(set(time + marks + ([release, release + 1e-9] if release < stop else [])))
    source = [0.0 if t < 10e-6 else min(vdd, vdd * (t - 10e-6) / 100e-6) for t in time]
    reset = [vdd if t > release else (bump if 60e-6 <= t <= 61e-6 else 0.0) for t in time]
    fired = [vdd if t > fired_at else 0.0 for t in time]
    gate = [0.35 * min(1.0, s / 0.5) for s in source]
    # the detector's reference settles 2 ms into the run
    reference = [0.65 * min(1.0, t / 2e-3) for t in time]
    return {"time": time, "v(vsrc)": source, "v(vddm)": source, "v(reset_n)": reset, "nb": gate,
            "vr": reference, "fired": fired}


# readers


def test_missing_wave_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.figures("power_up_long", str(tmp_path), 1.2)


def test_garbled_wave_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wave(os.path.join(CASES, "garbled_wave.txt"))


def test_short_row_fails():
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_wave(os.path.join(CASES, "short_row_wave.txt"))


def test_missing_signal_fails(tmp_path):
    wave = power_up_wave(1.2, 13e-3)
    del wave["v(reset_n)"]
    write_wave(str(tmp_path), "power_up_long/wave", wave)
    with pytest.raises(measure.MeasureError, match="reset_n"):
        measure.figures("power_up_long", str(tmp_path), 1.2)


# edges and levels


def test_crossing_rising_and_falling_are_told_apart():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert measure.crossing(time, values, 0.25, True) == pytest.approx(0.25)
    assert measure.crossing(time, values, 0.25, False) == pytest.approx(2.75)


def test_last_crossing_takes_the_last_one_before_the_end():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 1.0]
    assert measure.last_crossing(time, values, 0.5, True, 4.0) == pytest.approx(2.5)
    assert measure.last_crossing(time, values, 0.5, False, 4.0) == pytest.approx(3.5)
    with pytest.raises(measure.MeasureError):
        measure.last_crossing(time, values, 0.5, True, 0.4)


def test_crossing_not_found_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0.0, 1.0], [0.0, 0.4], 0.5, True)


def test_reaches_ramp_ending_exactly_at_start_level():
    time = [0.0, 10e-6, 110e-6, 200e-6]
    source = [0.0, 0.0, 1.08, 1.08]
    assert measure.reaches(time, source, 1.08) == pytest.approx(110e-6)


def test_reaches_ramp_to_high_supply():
    time = [0.0, 10e-6, 110e-6, 200e-6]
    source = [0.0, 0.0, 1.32, 1.32]
    assert measure.reaches(time, source, 1.08) == pytest.approx(10e-6 + 100e-6 * 1.08 / 1.32)


def test_reaches_never_fails():
    with pytest.raises(measure.MeasureError):
        measure.reaches([0.0, 1.0], [0.0, 1.0], 1.08)


def test_average_of_known_signal():
    time = [0.0, 1.0, 2.0]
    assert measure.average(time, [0.0, 2.0, 2.0], 0.0, 2.0) == pytest.approx(1.5)
    assert measure.average(time, [0.0, 2.0, 2.0], 0.5, 1.5) == pytest.approx(1.75)


@pytest.mark.parametrize("values", [[0.2, 0.9, 0.5], [0.5, 0.9, 0.2]])
def test_extreme_in_both_orders(values):
    time = [0.0, 1.0, 2.0]
    assert measure.extreme(time, values, 0.0, 2.0) == pytest.approx(0.9)
    assert measure.extreme(time, values, 0.0, 2.0, highest=False) == pytest.approx(0.2)


# bench figures


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_power_up_figures(tmp_path, vdd):
    write_wave(str(tmp_path), "power_up_long/wave", power_up_wave(vdd, 13e-3, bump=0.06))
    result = measure.figures("power_up_long", str(tmp_path), vdd)
    start = 10e-6 + 100e-6 * min(1.0, 1.08 / vdd)
    assert result["duration_ms"] == pytest.approx((13e-3 - start) * 1e3, rel=1e-4)
    assert result["start_ratio"] == pytest.approx(1.0)
    # 1 ms after the ramp's end at 110 us, against its settled value
    assert result["ref_start_ratio"] == pytest.approx(1.11 / 2.0, rel=1e-3)
    assert result["low_pct"] == pytest.approx(100 * 0.06 / vdd, rel=1e-3)
    assert result["qual_us"] == pytest.approx(30.0, abs=0.01)


def test_power_up_qualification_takes_the_last_firing(tmp_path):
    wave = power_up_wave(1.2, 13e-3, qualification=40e-6)
    # an early pulse of the trigger output during the ramp does not count
    wave["fired"] = [1.2 if 80e-6 < t < 100e-6 else f for t, f in zip(wave["time"], wave["fired"])]
    write_wave(str(tmp_path), "power_up_short/wave", wave)
    assert measure.figures("power_up_short", str(tmp_path), 1.2)["qual_us"] == pytest.approx(40.0, abs=0.01)


def test_power_up_without_reference_fails(tmp_path):
    wave = power_up_wave(1.2, 13e-3)
    wave["vr"] = [0.0 for _ in wave["time"]]
    write_wave(str(tmp_path), "power_up_long/wave", wave)
    with pytest.raises(measure.MeasureError):
        measure.figures("power_up_long", str(tmp_path), 1.2)


def test_power_up_without_release_fails(tmp_path):
    write_wave(str(tmp_path), "power_up_short/wave", power_up_wave(1.2, 30e-3))
    with pytest.raises(measure.MeasureError, match="RESET_N"):
        measure.figures("power_up_short", str(tmp_path), 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_leakage_picks_largest_magnitude(tmp_path, order):
    currents = [1e-12, -4e-12, 2.5e-12][::order]
    write_wave(str(tmp_path), "sweep", {"v-sweep": [0.3, 0.6, 1.0], "tnode": [0.4, 0.7, 1.2],
                                        "ileak": currents})
    assert measure.figures("leakage", str(tmp_path), 1.2)["node_pa"] == pytest.approx(4.0)


def brownout_wave(vdd, falling, rising, settled=True):
    """100 us ramp, falls at 1 V/ms from 1 ms to 0.5 V, rises at 1 V/ms from 0.1 ms later.

    Unless settled, the clear is still on when the fall begins.
    """
    time, source, trip, hold, clear, good = [], [], [], [], [], []
    steps = 20000
    bottom_at = 1e-3 + (vdd - 0.5) * 1e-3
    for index in range(steps + 1):
        t = 3e-3 * index / steps
        if t < 10e-6:
            v = 0.0
        elif t < 110e-6:
            v = vdd * (t - 10e-6) / 100e-6
        elif t < 1e-3:
            v = vdd
        elif t < bottom_at:
            v = vdd - (t - 1e-3) * 1e3
        elif t < bottom_at + 0.1e-3:
            v = 0.5
        else:
            v = min(vdd, 0.5 + (t - bottom_at - 0.1e-3) * 1e3)
        tripped = v < falling if t < bottom_at else v < rising
        clearing = t < (1.5e-3 if not settled else 0.4e-3) or tripped
        time.append(t)
        source.append(v)
        trip.append(v if tripped else 0.0)
        clear.append(v if clearing else 0.0)
        good.append(0.0 if clearing else v)
        hold.append(0.40 - 0.01 * min(1.0, max(0.0, (t - 1e-3) * 1e3)))
    return {"time": time, "v(vsrc)": source, "v(vddm)": source, "trip": trip, "vh": hold,
            "clr": clear, "good": good}


def test_brownout_thresholds(tmp_path):
    write_wave(str(tmp_path), "brownout_short/wave", brownout_wave(1.2, 0.88, 0.91))
    result = measure.figures("brownout_short", str(tmp_path), 1.2)
    assert result["threshold_v"] == pytest.approx(0.88, abs=2e-3)
    assert result["rise_v"] == pytest.approx(0.91, abs=2e-3)
    assert result["hysteresis_mv"] == pytest.approx(30, abs=3)
    assert result["hold_droop_mv"] == pytest.approx(3.2, abs=0.2)


def test_brownout_long_range_has_the_falling_threshold_alone(tmp_path):
    write_wave(str(tmp_path), "brownout/wave", brownout_wave(1.2, 0.88, 0.91))
    result = measure.figures("brownout", str(tmp_path), 1.2)
    assert result["threshold_v"] == pytest.approx(0.88, abs=2e-3)
    assert "rise_v" not in result


def test_brownout_needs_the_settled_detector(tmp_path):
    write_wave(str(tmp_path), "brownout_short/wave", brownout_wave(1.2, 0.88, 0.91, settled=False))
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.figures("brownout_short", str(tmp_path), 1.2)


def dip_source(t, vdd, bottom, edges):
    """The source at t for a dip to bottom whose edges (10 ns each) start and end at edges."""
    if t < edges[0]:
        return vdd
    if t < edges[1]:
        return vdd - (vdd - bottom) * (t - edges[0]) / 10e-9
    if t < edges[2]:
        return bottom
    if t < edges[3]:
        return bottom + (vdd - bottom) * (t - edges[2]) / 10e-9
    return vdd


def dip_wave(vdd, start, assert_after, release_after):
    """Released from the start; a 20 us dip to 0.6 V with 10 ns edges at start."""
    edges = [start, start + 10e-9, start + 20.01e-6, start + 20.02e-6]
    time = sorted(set([i * 1e-6 for i in range(0, 8000, 2)] + edges
                      + [start + assert_after - 1e-9, start + assert_after, start + 3e-6 - 1e-9, start + 3e-6]))
    recover = edges[2] + 10e-9 * (1.08 - 0.6) / (vdd - 0.6)
    time = sorted(set(time + [recover + release_after - 1e-9, recover + release_after,
                              recover + 250e-6 - 1e-9, recover + 250e-6]))
    source, reset, clear, node, trip = [], [], [], [], []
    for t in time:
        v = dip_source(t, vdd, 0.6, edges)
        source.append(v)
        low = start + assert_after <= t < recover + release_after
        reset.append(0.0 if low else v)
        clear.append(v if start + 5e-6 <= t < recover + 250e-6 else 0.0)
        node.append(v - 0.005 if t >= start else 0.0)
        trip.append(v if start + 3e-6 <= t < recover + 1e-6 else 0.0)
    return {"time": time, "v(vsrc)": source, "v(vddm)": source, "v(reset_n)": reset,
            "tnode": node, "clr": clear, "trip": trip}, recover


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_dip_figures(tmp_path, vdd):
    wave, recover = dip_wave(vdd, 1e-3, 6e-6, 1.5e-3)
    write_wave(str(tmp_path), "dip_short/wave", wave)
    result = measure.figures("dip_short", str(tmp_path), vdd)
    assert result["assert_us"] == pytest.approx(6.0, abs=0.01)
    assert result["trip_us"] == pytest.approx(3.0, abs=0.01)
    assert result["clear_us"] == pytest.approx(250.0, abs=0.1)
    assert result["clear_gap_mv"] == pytest.approx(5.0, abs=0.1)
    assert result["duration_ms"] == pytest.approx(1.5, rel=1e-3)


def test_dip_needs_the_released_state(tmp_path):
    wave, _ = dip_wave(1.2, 1e-3, 6e-6, 1.5e-3)
    wave["v(reset_n)"] = [0.0 if t < 1.5e-3 else r for t, r in zip(wave["time"], wave["v(reset_n)"])]
    write_wave(str(tmp_path), "dip_long/wave", wave)
    with pytest.raises(measure.MeasureError, match="not released"):
        measure.figures("dip_long", str(tmp_path), 1.2)


def slow_ramp_wave(release, first_rise=0.85, rise=0.9, fall=0.88):
    """10 ms ramp, released at release, falls at 1 V/ms from 52.1 ms to 0.5 V, rises at 5 V/ms 0.1 ms later.

    TRIP reads the supply low below first_rise on the ramp, below fall on the fall and below rise on the
    way up, and RESET_N leaks up to 0.2 V once the supply passes 0.95 V on the ramp.
    """
    steps = 60000
    wave = {"time": [], "v(vsrc)": [], "v(vddm)": [], "v(reset_n)": [], "nb": [], "vr": [], "trip": []}
    for index in range(steps + 1):
        t = 54e-3 * index / steps
        if t < 52.1e-3:
            v = min(1.2, 1.2 * t / 10e-3)
            low = v < first_rise
        elif t < 52.8e-3:
            v = 1.2 - (t - 52.1e-3) * 1e3
            low = v < fall
        else:
            v = min(1.2, 0.5 + max(0.0, t - 52.9e-3) * 5e3)
            low = v < rise
        if t < release:
            reset = 0.2 if v >= 0.95 else 0.01
        else:
            reset = 0.0 if t >= 52.1e-3 and v < 1.1 else v
        for name, value in (("time", t), ("v(vsrc)", v), ("v(vddm)", v), ("v(reset_n)", reset),
                            ("nb", 0.3 * v if t < 52.8e-3 else 0.6 * v),
                            ("vr", min(0.65, 0.65 * t / 20e-3) if t < 52.8e-3 else 0.3), ("trip", v if low else 0.0)):
            wave[name].append(value)
    return wave


def test_ramp_slow_window_ends_at_rising_threshold_after_the_fall(tmp_path):
    write_wave(str(tmp_path), "ramp_slow_long/wave", slow_ramp_wave(25e-3))
    result = measure.figures("ramp_slow_long", str(tmp_path), 1.2)
    # the threshold comes from the rise after the fall, not from the ramp's own crossing at 0.85 V
    assert result["rise_v"] == pytest.approx(0.9, abs=2e-3)
    assert result["low_pct"] == pytest.approx(100 * 0.01 / 1.2, rel=1e-3)
    assert result["after_ms"] == pytest.approx(25 - 9, abs=0.01)
    # the generator against its current just before the fall, not after the rise
    assert result["start_ratio"] == pytest.approx(1.0, abs=1e-3)
    # the reference 1 ms after the ramp's end at 10 ms, against its value before the fall
    assert result["ref_start_ratio"] == pytest.approx(11 / 20, rel=1e-3)


def test_ramp_slow_needs_the_release_before_the_fall(tmp_path):
    write_wave(str(tmp_path), "ramp_slow_long/wave", slow_ramp_wave(53.5e-3))
    with pytest.raises(measure.MeasureError, match="not released"):
        measure.figures("ramp_slow_long", str(tmp_path), 1.2)


def test_ramp_slow_needs_its_fall(tmp_path):
    wave = power_up_wave(1.2, 13e-3)
    write_wave(str(tmp_path), "ramp_slow_short/wave", wave)
    with pytest.raises(measure.MeasureError):
        measure.figures("ramp_slow_short", str(tmp_path), 1.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_hold_drift(tmp_path, sign):
    wave = power_up_wave(1.2, 3e-3, steps=12000, stop=60e-3)
    wave["vh"] = [0.4 + sign * 0.1 * max(0.0, t - 3e-3) for t in wave["time"]]
    write_wave(str(tmp_path), "hold/wave", wave)
    result = measure.figures("hold", str(tmp_path), 1.2)
    assert result["vh_drift_mv"] == pytest.approx(4.5, rel=1e-3)


def test_hold_needs_50_ms_after_release(tmp_path):
    wave = power_up_wave(1.2, 13e-3, stop=40e-3)
    wave["vh"] = [0.4 for _ in wave["time"]]
    write_wave(str(tmp_path), "hold/wave", wave)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.figures("hold", str(tmp_path), 1.2)


def hold_1s_wave(vdd, release=3e-3, stop=1.02):
    wave = power_up_wave(vdd, release, steps=10200, stop=stop)
    wave["vh"] = [0.4 + 2e-3 * max(0.0, t - release) for t in wave["time"]]
    wave["good"] = [vdd if t > 1e-3 else 0.0 for t in wave["time"]]
    wave["trip"] = [0.0 for _ in wave["time"]]
    return wave


def test_hold_1s_drift_and_end_state(tmp_path):
    write_wave(str(tmp_path), "hold_1s/wave", hold_1s_wave(1.08))
    result = measure.figures("hold_1s", str(tmp_path), 1.08)
    assert result["vh_drift_mv"] == pytest.approx(2.0 * 0.995, rel=1e-3)
    assert result["reset_n_end_pct"] == pytest.approx(100.0)
    assert result["good_end_pct"] == pytest.approx(100.0)
    assert result["trip_end_pct"] == pytest.approx(0.0)


def test_hold_1s_needs_1_s_after_release(tmp_path):
    write_wave(str(tmp_path), "hold_1s/wave", hold_1s_wave(1.2, stop=0.9))
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.figures("hold_1s", str(tmp_path), 1.2)


def test_hold_1s_needs_the_detector(tmp_path):
    wave = hold_1s_wave(1.2)
    del wave["good"]
    write_wave(str(tmp_path), "hold_1s/wave", wave)
    with pytest.raises(measure.MeasureError, match="good"):
        measure.figures("hold_1s", str(tmp_path), 1.2)


def ramp_wave(vdd, release, steps=14000, stop=140e-3, glitch=None):
    """0 V to vdd from 10 us to 100.01 ms; RESET_N follows the supply from release, and over glitch (begin, end)."""
    marks = [release, release + 1e-9] if release < stop else []
    time = sorted(set([stop * index / steps for index in range(steps + 1)] + marks))
    source = [0.0 if t < 10e-6 else min(vdd, vdd * (t - 10e-6) / 100e-3) for t in time]
    begin, end = glitch or (float("inf"), float("inf"))
    reset = [s if t > release or begin <= t <= end else 0.0 for t, s in zip(time, source)]
    return {"time": time, "v(vsrc)": source, "v(vddm)": source, "v(reset_n)": reset}


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_ramp_100ms_release_after_the_ramp(tmp_path, vdd):
    write_wave(str(tmp_path), "ramp_100ms/wave", ramp_wave(vdd, 110e-3))
    result = measure.figures("ramp_100ms", str(tmp_path), vdd)
    assert result["release_v"] == pytest.approx(vdd, rel=1e-6)
    assert result["duration_ms"] == pytest.approx(110 - (0.01 + 100 * 1.08 / vdd), rel=1e-4)
    assert result["low_pct"] == pytest.approx(0.0)


def test_ramp_100ms_low_takes_a_glitch_below_the_lowest_threshold(tmp_path):
    write_wave(str(tmp_path), "ramp_100ms/wave", ramp_wave(1.08, 110e-3, glitch=(34e-3, 48e-3)))
    result = measure.figures("ramp_100ms", str(tmp_path), 1.08)
    assert result["low_pct"] == pytest.approx(100 * (48e-3 - 10e-6) / 100e-3, rel=1e-3)
    assert result["release_v"] == pytest.approx(1.08, rel=1e-6)


def test_ramp_100ms_release_below_1_08_v(tmp_path):
    write_wave(str(tmp_path), "ramp_100ms/wave", ramp_wave(1.32, 70e-3))
    result = measure.figures("ramp_100ms", str(tmp_path), 1.32)
    assert result["release_v"] == pytest.approx(1.32 * (70e-3 - 10e-6) / 100e-3, rel=1e-4)
    assert result["duration_ms"] == pytest.approx(70 - (0.01 + 100 * 1.08 / 1.32), rel=1e-4)
    assert result["duration_ms"] < 0


def test_ramp_100ms_without_release_fails(tmp_path):
    write_wave(str(tmp_path), "ramp_100ms/wave", ramp_wave(1.2, 200e-3))
    with pytest.raises(measure.MeasureError, match="RESET_N"):
        measure.figures("ramp_100ms", str(tmp_path), 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_ripple_takes_the_lowest_share(tmp_path, order):
    supply = [1.2, 1.2] + [1.1, 0.7, 1.2, 0.72][::order]
    reset = [1.2, 1.2] + [1.05, 0.6, 1.2, 0.70][::order]
    time = [i * 1e-6 for i in range(6)]
    write_wave(str(tmp_path), "ripple/wave", {"time": time, "v(vsrc)": [1.2] * 6, "v(vddm)": supply,
                                              "v(reset_n)": reset})
    assert measure.figures("ripple", str(tmp_path), 1.2)["min_pct"] == pytest.approx(100 * 0.6 / 0.7)


def test_ripple_needs_the_released_state(tmp_path):
    write_wave(str(tmp_path), "ripple/wave", {"time": [0.0, 1e-6, 2e-6], "v(vsrc)": [1.2] * 3,
                                              "v(vddm)": [1.2, 1.2, 1.1], "v(reset_n)": [0.1, 0.1, 0.1]})
    with pytest.raises(measure.MeasureError, match="not released"):
        measure.figures("ripple", str(tmp_path), 1.2)


def test_ripple_needs_its_ripple(tmp_path):
    write_wave(str(tmp_path), "ripple/wave", {"time": [0.0, 1e-6, 2e-6], "v(vsrc)": [1.2] * 3,
                                              "v(vddm)": [1.2] * 3, "v(reset_n)": [1.2] * 3})
    with pytest.raises(measure.MeasureError, match="no ripple"):
        measure.figures("ripple", str(tmp_path), 1.2)


def test_command_line_reports_missing_supply(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_VDD", None)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "iq"],
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0


def test_command_line_prints_figures(tmp_path):
    write_wave(str(tmp_path), "sweep", {"v-sweep": [0.3, 1.0], "tnode": [0.4, 1.2], "ileak": [1e-12, -3e-12]})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "leakage"],
                         env=environment, capture_output=True, text=True)
    assert run.returncode == 0
    name, value = run.stdout.split("=")
    assert name.strip() == "node_pa"
    assert float(value) == pytest.approx(3.0, rel=1e-3)


def iq_wave(release, stop=6.5e-3):
    time = [i * 10e-6 for i in range(int(stop / 10e-6) + 1)]
    current = [1e-6 if t < 1e-3 else 120e-9 for t in time]
    reset = [1.2 if t > release else 0.0 for t in time]
    return {"time": time, "v(vsrc)": [1.2] * len(time), "v(vddm)": [1.2] * len(time),
            "v(reset_n)": reset, "isup": current}


def test_iq_averages_the_last_2_ms(tmp_path):
    write_wave(str(tmp_path), "iq/wave", iq_wave(2e-3))
    assert measure.figures("iq", str(tmp_path), 1.2)["iq_na"] == pytest.approx(120, rel=1e-3)


def test_iq_needs_the_release(tmp_path):
    write_wave(str(tmp_path), "iq/wave", iq_wave(5e-3))
    with pytest.raises(measure.MeasureError, match="not released"):
        measure.figures("iq", str(tmp_path), 1.2)


def sag_wave(vdd, trip_at=None, reset_high=False, hold=20e-3):
    """Released from the start, falls at 0.05 V/ms from 4 ms to 0.70 V and holds there.

    TRIP rises once the supply drops below trip_at (never when None), and
    RESET_N follows the supply until then. With reset_high it follows the
    supply throughout.
    """
    bottom_at = 4e-3 + (vdd - 0.7) * 20e-3
    stop = bottom_at + hold
    time = [index * 10e-6 for index in range(int(round(stop / 10e-6)) + 1)]
    source, trip, reset = [], [], []
    for t in time:
        v = vdd if t < 4e-3 else max(0.7, vdd - (t - 4e-3) * 50)
        tripped = trip_at is not None and t >= 4e-3 and v < trip_at
        source.append(v)
        trip.append(v if tripped else 0.0)
        reset.append(v if reset_high or not tripped else 0.01)
    # the macro's supply sits 5 mV under the source
    return {"time": time, "v(vsrc)": source, "v(vddm)": [v - 5e-3 for v in source], "v(reset_n)": reset,
            "trip": trip}


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_sag_threshold_and_low(tmp_path, vdd):
    write_wave(str(tmp_path), "sag/wave", sag_wave(vdd, trip_at=0.8))
    result = measure.figures("sag", str(tmp_path), vdd)
    # the macro's supply, not the source
    assert result["threshold_v"] == pytest.approx(0.795, abs=1e-3)
    assert result["low_pct"] == pytest.approx(100 * 0.01 / 0.695, rel=1e-3)


def test_sag_never_tripped_reads_the_bottom(tmp_path):
    write_wave(str(tmp_path), "sag/wave", sag_wave(1.32, reset_high=True))
    result = measure.figures("sag", str(tmp_path), 1.32)
    assert result["threshold_v"] == 0.70
    assert result["low_pct"] == pytest.approx(100 * 0.7 / 0.695, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_sag_low_takes_the_highest_share(tmp_path, order):
    wave = sag_wave(1.2, trip_at=0.9)
    end = wave["time"][-1]
    pulses = [(end - 8e-3, 0.05), (end - 3e-3, 0.2)][::order]
    wave["v(reset_n)"] = [next((height for at, height in pulses if at <= t < at + 50e-6), r)
                          for t, r in zip(wave["time"], wave["v(reset_n)"])]
    write_wave(str(tmp_path), "sag/wave", wave)
    assert measure.figures("sag", str(tmp_path), 1.2)["low_pct"] == pytest.approx(100 * 0.2 / 0.695, rel=1e-3)


def test_sag_low_ignores_the_trip_before_the_last_10_ms(tmp_path):
    # RESET_N high until 12 ms before the end, when TRIP rises late in the hold
    wave = sag_wave(1.2, trip_at=0.9)
    end = wave["time"][-1]
    wave["v(reset_n)"] = [v if t < end - 12e-3 else 0.01 for t, v in zip(wave["time"], wave["v(vddm)"])]
    write_wave(str(tmp_path), "sag/wave", wave)
    assert measure.figures("sag", str(tmp_path), 1.2)["low_pct"] == pytest.approx(100 * 0.01 / 0.695, rel=1e-3)


def test_sag_needs_10_ms_at_the_bottom(tmp_path):
    write_wave(str(tmp_path), "sag/wave", sag_wave(1.2, trip_at=0.8, hold=8e-3))
    with pytest.raises(measure.MeasureError, match="after the sag's bottom"):
        measure.figures("sag", str(tmp_path), 1.2)


def test_sag_needs_the_released_state(tmp_path):
    wave = sag_wave(1.2, trip_at=0.8)
    wave["v(reset_n)"] = [0.0 for _ in wave["time"]]
    write_wave(str(tmp_path), "sag/wave", wave)
    with pytest.raises(measure.MeasureError, match="not released"):
        measure.figures("sag", str(tmp_path), 1.2)


def test_sag_needs_trip(tmp_path):
    wave = sag_wave(1.2, trip_at=0.8)
    del wave["trip"]
    write_wave(str(tmp_path), "sag/wave", wave)
    with pytest.raises(measure.MeasureError, match="trip"):
        measure.figures("sag", str(tmp_path), 1.2)


@pytest.mark.parametrize("bench", ["sag", "ramp_100ms"])
def test_garbled_bench_wave_fails(tmp_path, bench):
    os.makedirs(tmp_path / bench)
    shutil.copyfile(os.path.join(CASES, "garbled_wave.txt"), tmp_path / bench / "wave.txt")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.figures(bench, str(tmp_path), 1.2)


def collapse_wave(vdd, low_after=None, release_after=None, start=1e-3):
    """Released from the start; 20 us at 0.3 V with 10 ns edges at start.

    RESET_N follows the supply, except that it is low from low_after to
    release_after (to the end when None), both counted from the source's
    return to 1.08 V.
    """
    edges = [start, start + 10e-9, start + 20.01e-6, start + 20.02e-6]
    recover = edges[2] + 10e-9 * (1.08 - 0.3) / (vdd - 0.3)
    marks = list(edges) + [recover]
    for after in (low_after, release_after):
        if after is not None:
            marks += [recover + after - 1e-9, recover + after]
    time = sorted(set([index * 2e-6 for index in range(2500)] + marks))
    source, reset = [], []
    for t in time:
        v = dip_source(t, vdd, 0.3, edges)
        source.append(v)
        low = low_after is not None and recover + low_after <= t and (
            release_after is None or t < recover + release_after)
        reset.append(0.0 if low else v)
    return {"time": time, "v(vsrc)": source, "v(vddm)": source, "v(reset_n)": reset,
            "tnode": source, "clr": [0.0] * len(time), "trip": [0.0] * len(time)}


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_collapse_duration_from_the_return(tmp_path, vdd):
    write_wave(str(tmp_path), "collapse/wave", collapse_wave(vdd, 2e-6, 1.5e-3))
    assert measure.figures("collapse", str(tmp_path), vdd)["duration_ms"] == pytest.approx(1.5, rel=1e-3)


def test_collapse_short_redo_is_reported(tmp_path):
    # RESET_N low for 80 us after the return, then up: a short figure, not 0
    write_wave(str(tmp_path), "collapse/wave", collapse_wave(1.08, 1e-6, 80e-6))
    assert measure.figures("collapse", str(tmp_path), 1.08)["duration_ms"] == pytest.approx(0.08, rel=1e-3)


def test_collapse_never_reset_reads_zero(tmp_path):
    # RESET_N follows the supply down and up again
    write_wave(str(tmp_path), "collapse/wave", collapse_wave(1.2))
    assert measure.figures("collapse", str(tmp_path), 1.2)["duration_ms"] == 0.0


def test_collapse_without_release_fails(tmp_path):
    write_wave(str(tmp_path), "collapse/wave", collapse_wave(1.2, 1e-6))
    with pytest.raises(measure.MeasureError, match="RESET_N"):
        measure.figures("collapse", str(tmp_path), 1.2)


def test_collapse_needs_the_released_state(tmp_path):
    wave = collapse_wave(1.2, 1e-6, 1.5e-3)
    wave["v(reset_n)"] = [0.0 if t < 1.5e-3 else r for t, r in zip(wave["time"], wave["v(reset_n)"])]
    write_wave(str(tmp_path), "collapse/wave", wave)
    with pytest.raises(measure.MeasureError, match="not released"):
        measure.figures("collapse", str(tmp_path), 1.2)


def test_collapse_missing_wave_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform"):
        measure.figures("collapse", str(tmp_path), 1.2)
