import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")


def write_wave(folder, name, columns):
    names = list(columns)
    with open(os.path.join(folder, name + ".txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def power_up_wave(vdd, release, steps=4000, stop=20e-3):
    """Ramp from 10 us to 110 us, RESET_N steps up at release."""
    time = [stop * index / steps for index in range(steps + 1)]
    time = sorted(set(time + [10e-6, 110e-6] + ([release, release + 1e-9] if release < stop else [])))
    source = [0.0 if t < 10e-6 else min(vdd, vdd * (t - 10e-6) / 100e-6) for t in time]
    reset = [vdd if t > release else 0.0 for t in time]
    gate = [0.35 * min(1.0, s / 0.5) for s in source]
    return {"time": time, "v(vsrc)": source, "v(vddm)": source, "v(reset_n)": reset, "nb": gate}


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
    write_wave(str(tmp_path), "wave", wave)
    with pytest.raises(measure.MeasureError, match="reset_n"):
        measure.figures("power_up_long", str(tmp_path), 1.2)


# edges and levels


def test_crossing_rising_and_falling_are_told_apart():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert measure.crossing(time, values, 0.25, True) == pytest.approx(0.25)
    assert measure.crossing(time, values, 0.25, False) == pytest.approx(2.75)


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
def test_power_up_duration(tmp_path, vdd):
    write_wave(str(tmp_path), "wave", power_up_wave(vdd, 13e-3))
    result = measure.figures("power_up_long", str(tmp_path), vdd)
    start = 10e-6 + 100e-6 * min(1.0, 1.08 / vdd)
    assert result["duration_ms"] == pytest.approx((13e-3 - start) * 1e3, rel=1e-4)
    assert result["start_ratio"] == pytest.approx(1.0)


def test_power_up_without_release_fails(tmp_path):
    write_wave(str(tmp_path), "wave", power_up_wave(1.2, 30e-3))
    with pytest.raises(measure.MeasureError, match="RESET_N"):
        measure.figures("power_up_short", str(tmp_path), 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_leakage_picks_largest_magnitude(tmp_path, order):
    currents = [1e-12, -4e-12, 2.5e-12][::order]
    write_wave(str(tmp_path), "sweep", {"v-sweep": [0.3, 0.6, 1.0], "tnode": [0.4, 0.7, 1.2],
                                        "ileak": currents})
    assert measure.figures("leakage", str(tmp_path), 1.2)["node_pa"] == pytest.approx(4.0)


def brownout_wave(vdd, falling, rising):
    """Released at 2 ms, falls at 1 V/ms from 55 ms, then rises at 0.1 V/ms."""
    time, source, reset, trip, hold = [], [], [], [], []
    steps = 20000
    bottom_at = 55e-3 + (vdd - 0.5) * 1e-3
    for index in range(steps + 1):
        t = 64e-3 * index / steps
        if t < 110e-6:
            v = vdd * t / 110e-6
        elif t < 55e-3:
            v = vdd
        elif t < bottom_at:
            v = vdd - (t - 55e-3) * 1e3
        elif t < bottom_at + 0.5e-3:
            v = 0.5
        else:
            v = min(vdd, 0.5 + (t - bottom_at - 0.5e-3) * 100)
        fallen = 55e-3 < t < bottom_at + 1e-3 or (t >= bottom_at and v < rising)
        tripped = v < falling if t < bottom_at else v < rising
        time.append(t)
        source.append(v)
        reset.append(0.0 if t < 2e-3 or (t > 55e-3 and (v < falling or fallen and tripped)) else v)
        trip.append(v if (t < 1e-3 or t > 55e-3 and tripped) else 0.0)
        hold.append(0.40 - (0.01 if t > 55e-3 else 0.0) * min(1.0, (t - 55e-3) * 1e3 if t > 55e-3 else 0))
    return {"time": time, "v(vsrc)": source, "v(vddm)": source, "v(reset_n)": reset,
            "trip": trip, "vh": hold}


def test_brownout_thresholds(tmp_path):
    write_wave(str(tmp_path), "wave", brownout_wave(1.2, 0.88, 0.91))
    result = measure.figures("brownout", str(tmp_path), 1.2)
    assert result["threshold_v"] == pytest.approx(0.88, abs=2e-3)
    assert result["rise_v"] == pytest.approx(0.91, abs=2e-3)
    assert result["hysteresis_mv"] == pytest.approx(30, abs=3)


def test_brownout_needs_50_ms_released(tmp_path):
    wave = brownout_wave(1.2, 0.88, 0.91)
    wave["v(reset_n)"] = [0.0 if t < 10e-3 else r for t, r in zip(wave["time"], wave["v(reset_n)"])]
    write_wave(str(tmp_path), "wave", wave)
    with pytest.raises(measure.MeasureError, match="50 ms"):
        measure.figures("brownout", str(tmp_path), 1.2)


def dip_wave(vdd, start, assert_after, release_after):
    """Released at 2 ms; a 20 us dip to 0.6 V with 10 ns edges at start."""
    edges = [start, start + 10e-9, start + 20.01e-6, start + 20.02e-6]
    time = sorted(set([i * 1e-6 for i in range(0, 80000, 5)] + edges
                      + [start + assert_after - 1e-9, start + assert_after, start + 3e-6 - 1e-9, start + 3e-6]))
    recover = edges[2] + 10e-9 * (1.08 - 0.6) / (vdd - 0.6)
    time = sorted(set(time + [recover + release_after - 1e-9, recover + release_after]))
    source, reset, clear, node, trip = [], [], [], [], []
    for t in time:
        if t < start:
            v = vdd
        elif t < edges[1]:
            v = vdd - (vdd - 0.6) * (t - start) / 10e-9
        elif t < edges[2]:
            v = 0.6
        elif t < edges[3]:
            v = 0.6 + (vdd - 0.6) * (t - edges[2]) / 10e-9
        else:
            v = vdd
        source.append(v)
        low = start + assert_after <= t < recover + release_after
        reset.append(0.0 if t < 2e-3 or low else v)
        clear.append(v if start + 5e-6 <= t < recover + 300e-6 else 0.0)
        node.append(v - 0.005 if t >= start else 0.0)
        trip.append(v if start + 3e-6 <= t < recover + 1e-6 else 0.0)
    return {"time": time, "v(vsrc)": source, "v(vddm)": source, "v(reset_n)": reset,
            "tnode": node, "clr": clear, "trip": trip}, recover


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_dip_figures(tmp_path, vdd):
    wave, recover = dip_wave(vdd, 42e-3, 6e-6, 1.5e-3)
    write_wave(str(tmp_path), "wave", wave)
    result = measure.figures("dip_short", str(tmp_path), vdd)
    assert result["assert_us"] == pytest.approx(6.0, abs=0.01)
    assert result["trip_us"] == pytest.approx(3.0, abs=0.01)
    assert result["clear_gap_mv"] == pytest.approx(5.0, abs=0.1)
    assert result["duration_ms"] == pytest.approx(1.5, rel=1e-3)


def test_ramp_slow_window_ends_at_rising_threshold(tmp_path):
    steps = 12000
    time = [60e-3 * index / steps for index in range(steps + 1)]
    source = [min(1.2, 1.2 * t / 10e-3) for t in time]
    # RESET_N leaks up to 0.2 V once the supply passes 0.95 V, after the 0.9 V threshold
    reset = [0.2 if 0.95 <= s and t < 25e-3 else (s if t >= 25e-3 else 0.01) for t, s in zip(time, source)]
    threshold_supply = [1.2 if t < 2e-3 else max(0.7, 1.2 - (t - 2e-3) * 1e3) if t < 2.7e-3
                        else min(1.2, 0.7 + (t - 2.7e-3) * 100) for t in time]
    threshold_trip = [s if 2.3e-3 < t and s < 0.9 else 0.0 for t, s in zip(time, threshold_supply)]
    write_wave(str(tmp_path), "wave", {"time": time, "v(vsrc)": source, "v(vddm)": source,
                                        "v(reset_n)": reset, "nb": [0.3 * s for s in source],
                                        "v(vddt)": threshold_supply, "tript": threshold_trip})
    result = measure.figures("ramp_slow_long", str(tmp_path), 1.2)
    assert result["rise_v"] == pytest.approx(0.9, abs=2e-3)
    assert result["low_pct"] == pytest.approx(100 * 0.01 / 1.2, rel=1e-3)
    assert result["after_ms"] == pytest.approx(25 - 9, abs=0.01)


def test_command_line_reports_missing_supply(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_VDD", None)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "iq"],
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0


def test_command_line_prints_figures(tmp_path):
    write_wave(str(tmp_path), "wave", power_up_wave(1.2, 13e-3))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "power_up_short"],
                         env=environment, capture_output=True, text=True)
    assert run.returncode == 0
    name, value = run.stdout.split("=")
    assert name.strip() == "duration_ms"
    assert float(value) == pytest.approx(13 - 0.1, rel=1e-3)
