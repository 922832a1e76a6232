import inspect
import io
import os
import stat
import struct
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import windowed  # noqa: E402

def write_raw_file(path, names, rows):
    """An ngspice binary raw file of one real plot."""
    head = ["Title: fake", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
            f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)] + ["Binary:", ""]
    with open(path, "wb") as out:
        out.write("\n".join(head).encode())
        for row in rows:
            out.write(struct.pack(f"{len(row)}d", *row))


# A stand-in for ngspice: it stops at EVENT unless window.spice forces a point
# within 0.5 us of it, and writes switch.txt with a switching at EVENT and at
# SECOND. A deck of one run writes a raw file with a row every millisecond,
# and a resumed run (with .ic lines) starts from the time that their heading
# names. MODE changes what it does; in mode flip it never stops, and the release
# latch in its raw file flips at EVENT without its set until the grid there is fine.
FAKE = r"""#!{python}
import os, re, struct, sys
mode = os.environ.get("FAKE_MODE", "normal")
event, second = float(os.environ.get("FAKE_EVENT", "15e-3")), 2e-3


{raw_writer}

def write_raw(path, times, flip_at=None):
    # with flip_at, the release latch's LQ goes high there while SETN stays high
    names = ["time", "v(a)", "v(x.m#gp)"]
    if flip_at is not None:
        names += ["v(vddm)", "v(xdut.xschmitt.lq)", "v(xdut.xschmitt.setn)", "v(xdut.xschmitt.clearn)",
                  "v(xdut.xschmitt.qual)", "v(xdut.clr)"]
    rows = [[t, 1.0 + t, 0.5] + ([1.2, 1.2 if t >= flip_at else 0.0, 1.2, 1.2, 0.0, 0.0] if flip_at is not None
                                 else []) for t in times]
    write_raw_file(path, names, rows)


text = open(sys.argv[-1]).read()
written = re.search(r"^write (\S+)$", text, re.M)
if "tran 1p 2p" in text:
    write_raw(written.group(1), [0.0, 1e-12])
    sys.exit(0)
state = re.search(r"^\* node voltages at (\S+) s", text, re.M)
begin = float(state.group(1)) if state else 0.0
# the run ends where its tran line says, in its own time
length = re.findall(r"^tran \S+ (\S+)", text, re.M)[-1]
end = begin + float(length[:-1]) * 1e-3 if length.endswith("m") else begin + float(length)
tokens = [t for line in open("window.spice") if line.startswith("+ ") for t in line[2:].split() if t != ")"]
points = [float(t) + begin for t in tokens[0::2]]
near = any(abs(t - event) < 0.5e-6 for t in points)
fine = any(abs(t - event - {fine}) < 1e-12 for t in points)
finer = any(abs(t - event - {fine} / 4) < 2e-12 for t in points)
with open("calls.txt", "a") as calls:
    calls.write(f"{{begin:.9g}}\n")
with open("solvers.txt", "a") as solvers:
    solvers.write("klu\n" if ".option klu" in text else "sparse\n")
if mode == "error":
    print("Error: unknown subckt: x1")
    sys.exit(0)
stop = end
if begin < event < end and mode != "flip" and (mode == "always_stops" or not near or mode == "needs_fine" and not fine
                                             or mode == "needs_finer" and not finer):
    stop = event
# what this run writes is in its own time, which starts at zero
if stop < end:
    print(f"doAnalyses: TRAN:  Timestep too small; time = {{stop - begin}}, timestep = 1e-17: trouble")
    print("tran simulation(s) aborted")
    print("Error: incomplete or empty netlist")
if written and mode != "no_raw":
    count = int(round((stop - begin) / 1e-3))
    # in mode flip the latch flips at the event, in the run's own time, until a fine grid is there
    flip_at = event - begin if mode == "flip" and begin < event < stop and not fine else None
    flip_at = flip_at if mode != "flip" or flip_at is not None else float("inf")
    write_raw(written.group(1), [n * 1e-3 for n in range(count + 1)] + [stop - begin], flip_at)
if mode != "no_switch":
    with open("switch.txt", "w") as out:
        out.write("time v(vddm) v(sout)\n")
        for t in [0.0, 1e-3, second - 1e-6, second + 1e-6, event - 1e-6, event + 1e-6, stop]:
            if begin <= t <= stop:
                high = second < t < event
                out.write(f"{{t - begin:.9e}} 1.2 {{1.2 if high else 0.0:.3f}}\n")
"""


# m touches only the kit's resistors, n also a capacitor, and a is a port
CELLS = """* cells
.subckt cellr a b
XR1 a m b rhigh w=0.5u l=320u
XR2 m n b rhigh
+ w=0.5u l=320u
C1 n b 1f
XR3 n b b rppd w=1u l=1u
.ends cellr
"""


@pytest.fixture(autouse=True)
def cells(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    return path


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE.format(python=sys.executable, fine=windowed.POINT_STEP / 4,
                                  raw_writer=inspect.getsource(write_raw_file)))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ip/aitset_por.spice\n.control\nsave vddm sout\ntran 10u 45m 0 10u\n"
                    "wrdata switch.txt v(vddm) v(sout)\n.endc\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    return run, deck


def forced_points(run):
    """The corner times that the last pass's window.spice forced, in the time of the whole run."""
    lines = (run / "window.spice").read_text().splitlines()
    tokens = [t for line in lines if line.startswith("+ ") for t in line[2:].split() if t != ")"]
    return [float(t) + starts(run)[-1] for t in tokens[0::2]]


def starts(run):
    """Where each ngspice run began."""
    return [float(line) for line in (run / "calls.txt").read_text().split()]


def switch_times(run):
    return [float(line.split()[0]) for line in (run / "switch.txt").read_text().splitlines()[1:]]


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


def test_a_pass_resumes_from_the_last_state_before_its_first_new_window(fake_ngspice):
    run, deck = fake_ngspice
    windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"))
    # the new windows begin 20 us before the switching at 2 ms
    assert starts(run) == pytest.approx([0.0, 1e-3])
    # the joined switch.txt has the first pass's rows before 1 ms and the second's after
    assert switch_times(run) == pytest.approx([0.0, 1e-3, 2e-3 - 1e-6, 2e-3 + 1e-6, 15e-3 - 1e-6,
                                               15e-3 + 1e-6, 45e-3])
    # no saved state is left behind
    assert not list(run.glob("p*_*"))


def test_a_pass_keeps_its_raw_files_when_asked(fake_ngspice):
    run, deck = fake_ngspice
    segments = windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"), keep=True)
    # the first pass from zero up to the resumption at 1 ms, the second from there
    assert [value for begin, end, _, _ in segments for value in (begin, end)] == pytest.approx(
        [0.0, 2.001e-3 - windowed.BEFORE, 1e-3, float("inf")])
    assert all(os.path.isfile(raw) for _, _, raw, _ in segments)


def test_a_run_can_start_from_another_runs_state(fake_ngspice, tmp_path):
    run, deck = fake_ngspice
    segments = windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"), keep=True)
    other = tmp_path / "other"
    other.mkdir()
    windowed.simulate(str(other), "deck", str(deck), report=open(os.devnull, "w"),
                      start=(20.5e-3, segments, str(run)))
    # with the first run's windows, its switchings before 20 ms need no pass of their own
    assert starts(other) == pytest.approx([20e-3])
    # the rows before 20 ms come from the first run
    assert switch_times(other)[:4] == pytest.approx([0.0, 1e-3, 2e-3 - 1e-6, 2e-3 + 1e-6])
    # the second pass of the first run started at 1 ms, and its own time is in its raw file
    assert (other / "start.ic").read_text().splitlines()[1:] == [".ic v(a) = 1.019"]


def test_a_later_pass_may_start_from_the_other_runs_state(fake_ngspice, tmp_path, monkeypatch):
    run, deck = fake_ngspice
    monkeypatch.setenv("FAKE_EVENT", "40e-3")
    segments = windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"), keep=True)
    other = tmp_path / "other"
    other.mkdir()
    # this run stops 5 us after the state that it starts from: its new window begins before it
    monkeypatch.setenv("FAKE_EVENT", "12.005e-3")
    windowed.simulate(str(other), "deck", str(deck), report=open(os.devnull, "w"),
                      start=(12e-3, segments, str(run)))
    assert starts(other) == pytest.approx([12e-3, 11e-3])


def test_a_deck_of_several_runs_starts_every_pass_from_zero(fake_ngspice):
    run, deck = fake_ngspice
    deck.write_text(deck.read_text().replace("tran 10u 45m 0 10u", "tran 10u 1m 0 10u\ntran 10u 45m 0 10u"))
    assert windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w")) == 2
    assert starts(run) == [0.0, 0.0]


def test_simulate_refines_a_window_where_it_stops_again(fake_ngspice, monkeypatch):
    run, deck = fake_ngspice
    monkeypatch.setenv("FAKE_MODE", "needs_fine")
    passes = windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"))
    # pass 1 stops at 15 ms, pass 2 inside its window there, pass 3 has four times finer points
    assert passes == 3
    points = forced_points(run)
    fine = windowed.POINT_STEP / 4
    assert any(abs(t - (15e-3 + fine)) < 1e-12 for t in points)
    assert not any(abs(t - (14.98e-3 + fine)) < 1e-12 for t in points)
    # and starts from the last time point before that stretch
    assert starts(run)[2] == pytest.approx(14e-3)


def test_simulate_refines_again_inside_a_finer_window(fake_ngspice, monkeypatch):
    run, deck = fake_ngspice
    monkeypatch.setenv("FAKE_MODE", "needs_finer")
    passes = windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"))
    # pass 3 stops inside its fine stretch, pass 4 has points sixteen times finer
    assert passes == 4
    stretches = {step: end - begin for begin, end, step in windowed.read_windows(str(run))}
    fine = windowed.POINT_STEP / 4
    assert stretches[fine] == pytest.approx(windowed.REFINE_BEFORE + windowed.REFINE_AFTER)
    assert stretches[fine / 4] == pytest.approx(stretches[fine] / 4)
    # the passes that refine a stop solve with Sparse, the others with KLU
    assert (run / "solvers.txt").read_text().split() == ["klu", "klu", "sparse", "sparse"]


def test_a_settling_time_ends_the_passes_until_they_are_clean(fake_ngspice):
    run, deck = fake_ngspice
    deck.write_text(deck.read_text().replace(".control", "* settled by 10m\n.control"))
    windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"))
    # to 10 ms twice (the second with the window at 2 ms), then on from 10 ms,
    # and from 14 ms once the stop at 15 ms has its window
    assert starts(run) == pytest.approx([0.0, 1e-3, 10e-3, 14e-3])
    assert switch_times(run)[-1] == pytest.approx(45e-3)


def test_declared_window_is_in_every_pass(fake_ngspice):
    run, deck = fake_ngspice
    deck.write_text(deck.read_text().replace(".control", "* forced points from 20u to 130u\n.control"))
    windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"))
    windows = windowed.read_windows(str(run))
    assert windows[0] == pytest.approx((20e-6, 130e-6, windowed.POINT_STEP))
    assert not any(140e-6 < begin < 1.9e-3 for begin, _, _ in windows)


@pytest.mark.parametrize("mode, error, message", [
    ("always_stops", windowed.Stopped, "inside a window"),
    ("error", measure.MeasureError, "unknown subckt"),
    ("no_switch", measure.MeasureError, "switch.txt"),
    ("no_raw", measure.MeasureError, "raw"),
])
def test_simulate_fails(fake_ngspice, monkeypatch, mode, error, message):
    # windows that never help, an ngspice error, and a run that writes no switch.txt or no raw file
    run, deck = fake_ngspice
    monkeypatch.setenv("FAKE_MODE", mode)
    with pytest.raises(error, match=message):
        windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"))


def test_write_state_takes_the_last_point_before_the_instant(fake_ngspice, tmp_path):
    run, deck = fake_ngspice
    segments = windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"), keep=True)
    _, _, raw, offset = segments[-1]
    names, rows = windowed.read_raw(raw)
    assert names == ["time", "v(a)", "v(x.m#gp)"]
    moment = windowed.write_state(raw, offset, 3.5e-3, str(tmp_path / "s.ic"))
    assert moment == pytest.approx(3e-3)
    # the devices' inner nodes stay out
    assert (tmp_path / "s.ic").read_text().splitlines()[1:] == [".ic v(a) = 1.002"]


def test_read_raw_fails_on_a_cut_file(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(b"No. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\tt\n\t1\tv(a)\tv\nBinary:\n" + bytes(8))
    with pytest.raises(measure.MeasureError, match="cut short"):
        windowed.read_raw(str(path))


def test_split_deck_needs_one_tran_line():
    with pytest.raises(measure.MeasureError, match="tran"):
        windowed.split_deck("t\n.control\nop\n.endc\n.end\n")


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
    assert not windowed.covered(103e-6, windows)
    assert not windowed.covered(197e-6, windows)
    assert windowed.covered(103e-6, windows, 0.0)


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
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt aitset_n1 d g s b\n.ends aitset_n1\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ip/aitset_por.spice\n.control\ntran 10u 42m 0 10u\n.endc\n.end\n")
    lines = windowed.compose(str(deck), 0.5).splitlines()
    assert lines[:4] == ["title", ".include /h.spice", f".include {netlist}", ".include window.spice"]
    assert lines[4] == ".include " + os.path.join(windowed.ROOT, "ip/aitset_por.spice")
    assert lines[6] == "tran 5e-06 42m 0 5e-06"


EXTRACTED = "* aitset_por, extracted by Magic\n.subckt aitset_por VDD VSS RANGE RESET_N\n.ends aitset_por\n"


def test_compose_takes_an_extracted_macro_from_the_netlist(monkeypatch, tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(EXTRACTED)
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ip/aitset_por.spice\nXDUT vddm 0 range reset_n aitset_por\n"
                    ".control\nsave xdut.xschmitt.lq xdut.clr\ntran 10u 42m 0 10u\n"
                    "wrdata a.txt v(xdut.xbod.trip) v(reset_n)\n.endc\n.end\n")
    text = windowed.compose(str(deck))
    assert "aitset_por.spice" not in text
    assert "save xdut.xschmitt_lq xdut.clr" in text
    assert "v(xdut.xbod_trip) v(reset_n)" in text


def test_compose_keeps_inner_paths_of_a_schematic_macro(monkeypatch, tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(".subckt aitset_schmitt a b\n.ends aitset_schmitt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ip/aitset_por.spice\n.control\nsave xdut.xschmitt.lq\n"
                    "tran 10u 42m 0 10u\n.endc\n.end\n")
    text = windowed.compose(str(deck))
    assert "ip/aitset_por.spice" in text
    assert "save xdut.xschmitt.lq" in text


def test_flat_names_join_the_inner_path():
    assert windowed.flat_names("v(xdut.xbod.xhold.vh)") == "v(xdut.xbod_xhold_vh)"
    assert windowed.flat_names("v(xdut.clr) v(reset_n)") == "v(xdut.clr) v(reset_n)"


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


def test_shifted_moves_sources_stops_and_the_end(tmp_path):
    deck = ("title\n.include window.spice\n"
            "VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd})\nLSUP sup vddm 2n\nVRNG rng 0 PWL(0 0 {(tfall)*2} 1)\n"
            "XC vddm 0 cellr\n"
            "VRIP vsrc rip SIN(0 60m 100meg 3.5m 0 0)\n"
            "VDIP rip dip PULSE(0 {vdd-0.7} 3.5m 10n 10n 100n 1u)\n"
            ".csparam bottom={tbottom}\n.csparam top={ttop + 0.5m}\n.csparam low={0.1*vdd}\n.csparam fall={tfall}\n"
            ".control\nsave vsrc\nstop when time > $&bottom when v(trip) < $&low\n"
            "stop when time > 4.1m when v(reset_n) > 1\ntran 10u $&top 0 10u\n"
            "let late = v(trip) * (time gt $&fall)\nwrdata wave.txt v(vsrc)\n.endc\n.end\n")
    state = tmp_path / "p1.ic"
    state.write_text("* node voltages at 0.001 s\n.ic v(vsrc) = 1.2\n.ic v(vddm) = 1.19\n.ic v(sup) = 1.19\n"
                     ".ic v(xc.m) = 0.6\n.ic v(xc.n) = 0.3\n")
    text = windowed.shifted(deck, 1e-3, str(state))
    # free: the inductor's second node, vsrc between two sources, and m between two resistors
    assert ".include window.spice\n* node voltages at 0.001 s\n.ic v(sup) = 1.19\n.ic v(xc.n) = 0.3\n" in text
    assert "VSRC vsrc 0 PWL(0 0 10u 0 110u {vdd}) td=-0.001" in text
    assert "VRNG rng 0 PWL(0 0 {(tfall)*2} 1) td=-0.001" in text
    assert "SIN(0 60m 100meg 0.0025 0 0)" in text
    assert "PULSE(0 {vdd-0.7} 0.0025 10n 10n 100n 1u)" in text
    assert ".csparam bottom={(tbottom) - 0.001}" in text
    assert ".csparam top={(ttop + 0.5m) - 0.001}" in text
    assert ".csparam low={0.1*vdd}" in text
    assert ".csparam fall={(tfall) - 0.001}" in text
    assert "stop when time > 0.0031 when v(reset_n) > 1" in text
    assert "tran 10u $&top 0 10u" in text


def test_chargeless_nodes_follow_the_hierarchy(cells, tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt top p\nX1 p q cellr\nX2 q 0 cellr\nCQ q 0 1f\n.ends top\n")
    # s sits between two voltage sources, vdd also on a resistor and the cells
    circuit = f"t\n.include {top}\nXDUT vdd top\nXA vdd 0 cellr\nVA vdd s 1\nVB s 0 0\nRS vdd 0 1k\n.end\n"
    # the top's own subcircuit is read only from the project's ip folder
    assert windowed.chargeless_nodes(circuit) == {"v(xa.m)", "v(s)"}
    (cells).write_text(CELLS + top.read_text())
    assert windowed.chargeless_nodes(circuit) == {"v(xa.m)", "v(s)", "v(xdut.x1.m)", "v(xdut.x2.m)"}


def test_shifted_fails_on_a_source_that_it_cannot_move(tmp_path):
    state = tmp_path / "p1.ic"
    state.write_text("* node voltages at 0.001 s\n")
    # a PWL over two lines is not moved; a comment's PWL( counts for nothing
    deck = ("t\n.include window.spice\nVSRC vsrc 0 PWL(0 0\n+ 1m 1)\n"
            "* a comment on PWL(0 0)\n.control\ntran 10u 42m 0 10u\n.endc\n.end\n")
    with pytest.raises(measure.MeasureError, match="0 of the deck's 1 timed sources"):
        windowed.shifted(deck, 1e-3, str(state))


def test_shifted_moves_a_literal_end(tmp_path):
    state = tmp_path / "p1.ic"
    state.write_text("* node voltages at 0.002 s\n")
    deck = "t\n.include window.spice\n.control\ntran 10u 42m 0 10u\n.endc\n.end\n"
    assert "tran 10u 0.04 0 10u" in windowed.shifted(deck, 2e-3, str(state))


def test_move_time_adds_the_offset(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 1.0e-3 0.5\n 2.0e-3 0.6\n")
    windowed.move_time(str(path), 1e-3)
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    assert [float(row[0]) for row in rows] == pytest.approx([2e-3, 3e-3])
    assert [row[1] for row in rows] == ["0.5", "0.6"]


def write_latch_raw(path, rows):
    """A raw file of the release latch's nodes: rows of (time, supply, LQ, SETN, CLEARN), with QUAL
    and CLR at ground unless a row gives them after CLEARN."""
    keys = ("supply", "output", "set", "clear", "qual", "clr")
    write_raw_file(path, ["time"] + [windowed.LATCH[key] for key in keys],
                   [tuple(row) + (0.0, 0.0)[len(row) - 5:] for row in rows])


def test_a_latch_flip_without_its_set_is_found(tmp_path):
    path = str(tmp_path / "flip.raw")
    write_latch_raw(path, [(0.0, 1.08, 0.0, 1.08, 1.08), (1e-6, 1.08, 0.0, 1.08, 1.08), (2e-6, 1.08, 0.9, 1.08, 1.08)])
    assert windowed.unforced_flip(path, 1e-3) == pytest.approx(1e-3 + 2e-6)


def test_a_latch_fall_without_its_clear_is_found(tmp_path):
    path = str(tmp_path / "fall.raw")
    write_latch_raw(path, [(0.0, 1.2, 1.2, 0.0, 1.2), (1e-6, 1.2, 0.1, 1.2, 1.2)])
    assert windowed.unforced_flip(path, 0.0) == pytest.approx(1e-6)


def test_a_set_or_a_clear_flips_the_latch(tmp_path):
    path = str(tmp_path / "set.raw")
    write_latch_raw(path, [(0.0, 1.2, 0.0, 1.2, 1.2), (1e-6, 1.2, 0.0, 0.1, 1.2), (2e-6, 1.2, 1.2, 0.0, 1.2),
                           (3e-6, 1.2, 1.2, 1.2, 0.0), (4e-6, 1.2, 0.0, 1.2, 0.0)])
    assert windowed.unforced_flip(path, 0.0) is None


def test_a_flip_just_ahead_of_a_real_set_passes(tmp_path):
    # at fast the latch flipped 73 ns before the set with QUAL at 0.26 V and SETN still at the supply
    path = str(tmp_path / "ahead.raw")
    write_latch_raw(path, [(0.0, 1.32, 0.0, 1.32, 1.32, 0.26, 0.0), (1e-9, 1.32, 1.3, 1.32, 1.32, 0.29, 0.0)])
    assert windowed.unforced_flip(path, 0.0) is None


def test_a_fall_while_the_clear_is_rising_passes(tmp_path):
    path = str(tmp_path / "clearing.raw")
    write_latch_raw(path, [(0.0, 1.2, 1.2, 1.2, 1.2, 0.0, 0.3), (1e-9, 1.2, 0.1, 1.2, 1.2, 0.0, 0.4)])
    assert windowed.unforced_flip(path, 0.0) is None


def test_a_set_part_of_the_way_down_flips_the_latch(tmp_path):
    # a real set at fast: LQ passed half of the supply with SETN at 0.56 V of 1.32 V
    path = str(tmp_path / "part.raw")
    write_latch_raw(path, [(0.0, 1.32, 0.0, 1.32, 1.32), (1e-9, 1.32, 0.43, 0.58, 1.32), (2e-9, 1.32, 0.71, 1.1, 1.32)])
    assert windowed.unforced_flip(path, 0.0) is None


def test_a_latch_at_a_collapsed_supply_is_not_judged(tmp_path):
    path = str(tmp_path / "low.raw")
    write_latch_raw(path, [(0.0, 0.3, 0.0, 0.3, 0.3), (1e-6, 0.3, 0.3, 0.3, 0.3)])
    assert windowed.unforced_flip(path, 0.0) is None


def test_a_raw_file_without_the_latch_has_nothing_to_judge(fake_ngspice):
    run, deck = fake_ngspice
    segments = windowed.simulate(str(run), "deck", str(deck), report=open(os.devnull, "w"), keep=True)
    assert windowed.unforced_flip(segments[-1][2], 0.0) is None


def test_a_pass_whose_latch_flips_without_its_set_is_run_again(fake_ngspice, monkeypatch):
    run, deck = fake_ngspice
    monkeypatch.setenv("FAKE_MODE", "flip")
    report = io.StringIO()
    passes = windowed.simulate(str(run), "deck", str(deck), report=report)
    # the flip is a stop: a window, then a finer grid, then a pass without it
    assert passes == 3
    assert report.getvalue().count("flipped the release latch without its input at 15 ms") == 2
    assert any(abs(t - 15e-3 - windowed.POINT_STEP / 4) < 1e-12 for t in forced_points(run))
