import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import windowed  # noqa: E402

# A stand-in for ngspice: it stops at EVENT unless window.spice forces a point
# within 0.5 us of it, and writes switch.txt with a switching at EVENT and at
# SECOND. MODE changes what it does.
FAKE = r'''#!{python}
import os, sys
mode = os.environ.get("FAKE_MODE", "normal")
event, second = 15e-3, 2e-3
tokens = [t for line in open("window.spice") if line.startswith("+ ") for t in line[2:].split() if t != ")"]
points = [float(t) for t in tokens[0::2]]
near = any(abs(t - event) < 0.5e-6 for t in points)
fine = any(abs(t - event - {fine}) < 1e-12 for t in points)
finer = any(abs(t - event - {fine} / 4) < 2e-12 for t in points)
with open("calls.txt", "a") as calls:
    calls.write("x\n")
if mode == "error":
    print("Error: unknown subckt: x1")
    sys.exit(0)
stop = 45e-3
if (mode == "always_stops" or not near or mode == "needs_fine" and not fine
        or mode == "needs_finer" and not finer):
    stop = event
    print(f"doAnalyses: TRAN:  Timestep too small; time = {{event}}, timestep = 1e-17: trouble")
if mode != "no_switch":
    with open("switch.txt", "w") as out:
        out.write("time v(vddm) v(sout)\n")
        for t in [0.0, 1e-3, second - 1e-6, second + 1e-6, event - 1e-6, event + 1e-6, stop]:
            if t <= stop:
                high = second < t < event
                out.write(f"{{t:.9e}} 1.2 {{1.2 if high else 0.0:.3f}}\n")
'''


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE.format(python=sys.executable, fine=windowed.POINT_STEP / 4))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ip/aitset_por.spice\n.control\ntran 10u 45m 0 10u\n"
                    "wrdata switch.txt v(vddm) v(sout)\n.endc\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    return run, deck


def forced_points(run):
    """The corner times that the last pass's window.spice forced."""
    lines = (run / "window.spice").read_text().splitlines()
    tokens = [t for line in lines if line.startswith("+ ") for t in line[2:].split() if t != ")"]
    return [float(t) for t in tokens[0::2]]


def test_simulate_places_windows_until_it_runs_through(fake_ngspice):
    run, deck = fake_ngspice
    report = open(os.devnull, "w")
    passes = windowed.simulate(str(run), "deck", str(deck), report=report)
    # pass 1 stops at 15 ms and shows the switching at 2 ms; pass 2 has both windows
    assert passes == 2
    points = forced_points(run)
    assert any(abs(t - 15e-3) < 1e-9 for t in points)
    assert any(abs(t - 2e-3) < 1e-9 for t in points)
    assert not any(5e-3 < t < 14e-3 for t in points)


def test_simulate_refines_a_window_where_it_stops(fake_ngspice, monkeypatch):
    run, deck = fake_ngspice
    monkeypatch.setenv("FAKE_MODE", "needs_fine")
    passes = windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"))
    # pass 1 stops at 15 ms, pass 2 has four times finer points around it
    assert passes == 2
    points = forced_points(run)
    fine = windowed.POINT_STEP / 4
    assert any(abs(t - (15e-3 + fine)) < 1e-12 for t in points)
    assert not any(abs(t - (14.98e-3 + fine)) < 1e-12 for t in points)


def test_simulate_refines_again_inside_a_window(fake_ngspice, monkeypatch):
    run, deck = fake_ngspice
    monkeypatch.setenv("FAKE_MODE", "needs_finer")
    passes = windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"))
    # pass 2 stops inside its fine stretch, pass 3 has points sixteen times finer
    assert passes == 3


def test_declared_window_is_in_every_pass(fake_ngspice):
    run, deck = fake_ngspice
    deck.write_text(deck.read_text().replace(".control", "* forced points from 20u to 130u\n.control"))
    windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"))
    points = forced_points(run)
    assert any(abs(t - 20e-6) < 1e-12 for t in points)
    assert any(abs(t - 130e-6) < 1e-12 for t in points)
    assert not any(140e-6 < t < 1.9e-3 for t in points)


def test_simulate_fails_when_windows_do_not_help(fake_ngspice, monkeypatch):
    run, deck = fake_ngspice
    monkeypatch.setenv("FAKE_MODE", "always_stops")
    with pytest.raises(windowed.Stopped, match="inside a window"):
        windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"))


def test_simulate_fails_on_an_ngspice_error(fake_ngspice, monkeypatch):
    run, deck = fake_ngspice
    monkeypatch.setenv("FAKE_MODE", "error")
    with pytest.raises(measure.MeasureError, match="unknown subckt"):
        windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"))


def test_simulate_fails_without_switch_file(fake_ngspice, monkeypatch):
    run, deck = fake_ngspice
    monkeypatch.setenv("FAKE_MODE", "no_switch")
    with pytest.raises(measure.MeasureError, match="switch.txt"):
        windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"))


def test_forced_points_on_the_grid():
    points = windowed.forced_points([(1.0e-6, 1.3e-6, 0.1e-6)])
    assert points == pytest.approx([1.0e-6, 1.1e-6, 1.2e-6, 1.3e-6])


def test_forced_points_add_a_finer_grid():
    points = windowed.forced_points([(1.0e-6, 1.2e-6, 0.1e-6), (1.1e-6, 1.15e-6, 0.025e-6)])
    assert points == pytest.approx([1.0e-6, 1.1e-6, 1.125e-6, 1.15e-6, 1.2e-6])


@pytest.mark.parametrize("order", [1, -1])
def test_merge_joins_overlaps_in_either_order(order):
    windows = [(1.0, 3.0, 0.1), (2.0, 4.0, 0.1), (6.0, 7.0, 0.1), (2.5, 2.6, 0.025)][::order]
    assert windowed.merge(windows) == [(1.0, 4.0, 0.1), (2.5, 2.6, 0.025), (6.0, 7.0, 0.1)]


def test_covered_keeps_a_margin():
    windows = [(100e-6, 200e-6, 0.1e-6)]
    assert windowed.covered(150e-6, windows)
    assert not windowed.covered(105e-6, windows)
    assert not windowed.covered(195e-6, windows)
    assert windowed.covered(105e-6, windows, 0.0)


def test_switchings_finds_both_edges_and_skips_low_supply():
    wave = {"time": [0.0, 1.0, 2.0, 3.0, 4.0, 5.0],
            "vddm": [0.1, 0.2, 1.2, 1.2, 1.2, 1.2],
            "a": [0.1, 0.0, 0.0, 1.0, 1.0, 0.2],
            "b": [0.0, 0.2, 1.2, 1.2, 1.2, 1.2]}
    assert windowed.switchings(wave) == [(3.0, "a"), (5.0, "a")]


def test_switchings_needs_a_watched_node():
    with pytest.raises(measure.MeasureError):
        windowed.switchings({"time": [0.0], "vddm": [1.2]})


def test_compose_scales_the_steps_and_places_the_includes(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ip/aitset_por.spice\n.control\ntran 10u 42m 0 10u\n.endc\n.end\n")
    lines = windowed.compose(str(deck), 0.5).splitlines()
    assert lines[:4] == ["title", ".include /h.spice", ".include /n.spice", ".include window.spice"]
    assert lines[4] == ".include " + os.path.join(windowed.ROOT, "ip/aitset_por.spice")
    assert lines[6] == "tran 5e-06 42m 0 5e-06"


def test_measure_time_reads_suffixes():
    assert windowed.measure_time("10u") == pytest.approx(10e-6)
    assert windowed.measure_time("2.5m") == pytest.approx(2.5e-3)
    assert windowed.measure_time("3e-9") == pytest.approx(3e-9)


def test_printed_figures_need_at_least_one(tmp_path):
    (tmp_path / "b.log").write_text("Circuit: x\nfilter_us = 3.5\nnot a figure\n")
    assert windowed.printed_figures(str(tmp_path), "b") == {"filter_us": 3.5}
    (tmp_path / "c.log").write_text("Circuit: x\n")
    with pytest.raises(measure.MeasureError):
        windowed.printed_figures(str(tmp_path), "c")
