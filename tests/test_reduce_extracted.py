import os
import re
import statistics
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import reduce_extracted  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "reduce_extracted.py")
HEAD = "* top, extracted by Magic\n.subckt top A B VSS VDD\n"
TAIL = ".ends top\n"


def elements(text):
    _, _, found, _ = reduce_extracted.parse(reduce_extracted.reduce(HEAD + text + TAIL))
    return found


def capacitance(found):
    total = {}
    for kind, _, nodes, _, params in found:
        if kind == "C":
            pair = tuple(sorted(nodes))
            total[pair] = total.get(pair, 0.0) + params["value"]
    return total


def test_parallel_fingers_become_one_device():
    found = elements(
        "X0 A g VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=27f ps=0.48u w=0.3u l=0.13u\n"
        "X1 VSS g A VSS sg13_lv_nmos ad=27f pd=0.48u as=27f ps=0.48u w=0.3u l=0.13u\n"
        "X2 A g VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=27f ps=0.48u w=0.3u l=0.5u\n")
    devices = [item for item in found if item[0] == "X"]
    assert len(devices) == 2
    merged = devices[0][4]
    assert merged["ng"] == "2"
    assert reduce_extracted.value(merged["w"]) == pytest.approx(0.6e-6)
    assert reduce_extracted.value(merged["ad"]) == pytest.approx(54e-15)
    assert devices[1][4]["l"] == "0.5u"


def test_dummies_are_dropped():
    found = elements("X0 VSS VSS VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=27f ps=0.48u w=0.3u l=0.13u\n"
                     "X1 A g VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=27f ps=0.48u w=0.3u l=0.13u\n")
    assert [item[1] for item in found if item[0] == "X"] == ["X1"]


def test_other_parameters_survive():
    found = elements("X0 A g VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=27f ps=0.48u w=0.3u l=0.13u pre_layout=0\n"
                     "X1 A g VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=27f ps=0.48u w=0.3u l=0.13u pre_layout=0\n")
    assert found[0][4]["pre_layout"] == "0"
    assert found[0][4]["ng"] == "2"


def test_turned_finger_adds_to_the_right_side():
    found = elements("X0 A g VSS VSS sg13_lv_nmos ad=10f pd=1u as=30f ps=3u w=0.3u l=0.13u\n"
                     "X1 VSS g A VSS sg13_lv_nmos ad=30f pd=3u as=10f ps=1u w=0.3u l=0.13u\n")
    merged = found[0][4]
    assert found[0][2][0] == "A"
    assert reduce_extracted.value(merged["ad"]) == pytest.approx(20e-15)
    assert reduce_extracted.value(merged["as"]) == pytest.approx(60e-15)
    assert reduce_extracted.value(merged["pd"]) == pytest.approx(2e-6)
    assert reduce_extracted.value(merged["ps"]) == pytest.approx(6e-6)


def test_fingers_that_differ_stay_apart():
    found = elements("X0 A g VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=27f ps=0.48u w=0.3u l=0.13u\n"
                     "X1 A g VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=27f ps=0.48u w=0.6u l=0.13u\n"
                     "X2 A g VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=27f ps=0.48u w=0.3u l=0.13u pre_layout=1\n")
    assert len([item for item in found if item[0] == "X"]) == 3


def test_capacitors_between_kept_nets_pass_unchanged():
    found = elements("X0 A g VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=27f ps=0.48u w=0.3u l=0.13u\n"
                     "C0 A g 4f\n"
                     "R0 A B 1e4\n")
    assert [item[1] for item in found] == ["X0", "C0", "R0"]
    assert found[1][4]["value"] == pytest.approx(4e-15)


def test_floating_bodies_stay():
    found = elements("X0 A B VSS rhigh l=10u w=0.5u b=0\n"
                     "R0 body 0 1e15\n"
                     "C0 body VSS 4f\n"
                     "C1 body A 1f\n")
    assert [item[1] for item in found] == ["R0", "C0", "C1", "X0"]


def test_series_segments_join_and_keep_their_taps():
    found = elements("X0 A n1 VSS rhigh l=100u w=0.5u b=0\n"
                     "X1 n1 n2 VSS rhigh l=300u w=0.5u b=0\n"
                     "X2 n2 B VSS rhigh l=50u w=0.5u b=0\n"
                     "X3 B n3 VSS rhigh l=10u w=0.5u b=0\n"
                     "X4 n3 VSS VSS rhigh l=10u w=0.5u b=0\n"
                     "X5 B g VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=27f ps=0.48u w=0.3u l=0.13u\n"
                     "C0 n1 VSS 4f\n"
                     "C1 n2 g 8f\n")
    pieces = sorted((item[2][:2], item[4]["l"]) for item in found if item[0] == "X" and item[3] == "rhigh")
    assert pieces == [(["A", "B"], "450u"), (["B", "VSS"], "20u")]
    total = capacitance(found)
    # n1 is 100 of 450 um along A to B, n2 400
    assert total[("A", "VSS")] == pytest.approx(4e-15 * 350 / 450)
    assert total[("B", "VSS")] == pytest.approx(4e-15 * 100 / 450)
    assert total[("A", "g")] == pytest.approx(8e-15 * 50 / 450)
    assert total[("B", "g")] == pytest.approx(8e-15 * 400 / 450)


def test_long_chains_are_cut_into_pieces():
    text = "".join(f"X{index} n{index} n{index + 1} VSS rhigh l=95u w=0.5u b=0\n" for index in range(30))
    text = text.replace("n0 ", "A ", 1).replace("n30 ", "B ", 1)
    found = elements(text)
    pieces = [item for item in found if item[0] == "X"]
    lengths = [reduce_extracted.value(item[4]["l"]) * 1e6 for item in pieces]
    assert len(pieces) == 3
    assert sum(lengths) == pytest.approx(2850)
    assert max(lengths) <= reduce_extracted.PIECE_UM


def test_no_piece_runs_past_the_limit():
    text = "".join(f"X{index} n{index} n{index + 1} VSS rhigh l=95u w=0.5u b=0\n" for index in range(21))
    text = text.replace("n0 ", "A ", 1).replace("n21 ", "B ", 1)
    lengths = [reduce_extracted.value(item[4]["l"]) * 1e6 for item in elements(text) if item[0] == "X"]
    assert sum(lengths) == pytest.approx(1995)
    assert max(lengths) <= reduce_extracted.PIECE_UM


def test_a_long_segment_stands_alone():
    found = elements("X0 A n1 VSS rhigh l=100u w=0.5u b=0\n"
                     "X1 n1 n2 VSS rhigh l=1800u w=0.5u b=0\n"
                     "X2 n2 B VSS rhigh l=100u w=0.5u b=0\n")
    assert sorted(item[4]["l"] for item in found if item[0] == "X") == ["100u", "100u", "1800u"]


def test_segments_of_different_width_stay_apart():
    found = elements("X0 A n1 VSS rhigh l=100u w=0.5u b=0\n"
                     "X1 n1 B VSS rhigh l=100u w=1u b=0\n")
    assert len([item for item in found if item[0] == "X"]) == 2


def test_unknown_line_fails(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(HEAD + "L1 A B 2n\n" + TAIL)
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "can't read the line" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1


def test_two_subcircuits_fail():
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce(HEAD + TAIL + HEAD + TAIL)


def test_joined_rhigh_keeps_the_mismatch_of_its_segments(tmp_path):
    # The kit's rhigh mismatch must scale with area for a joined piece to
    # stand for its segments: one 950 um piece against ten 95 um segments in
    # series, 200 draws of each in one run of the kit's mismatch model.
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    lines = ["joined rhigh against its segments",
             f".lib {kit}/models/cornerRES.lib res_typ_mismatch", ".option seed=7"]
    for index in range(200):
        lines += [f"Ip{index} 0 p{index} 1n", f"Xp{index} p{index} 0 0 rhigh w=0.5u l=950u",
                  f"Is{index} 0 s{index}_0 1n"]
        lines += [f"Xs{index}_{k} s{index}_{k} {'0' if k == 9 else f's{index}_{k + 1}'} 0 rhigh w=0.5u l=95u"
                  for k in range(10)]
    lines += [".control", f"pre_osdi {kit}/osdi/r3_cmc.osdi", "op",
              "print " + " ".join(f"v(p{index})" for index in range(200)) + " > pieces.txt",
              "print " + " ".join(f"v(s{index}_0)" for index in range(200)) + " > segments.txt",
              ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0

    def spread(name):
        values = [float(item) for item in re.findall(r"= ([-+0-9.eE]+)", (tmp_path / name).read_text())]
        assert len(values) == 200
        return statistics.stdev(values) / statistics.mean(values)

    pieces, segments = spread("pieces.txt"), spread("segments.txt")
    # 200 draws give each sigma to about 5%
    assert pieces == pytest.approx(segments, rel=0.2)
    assert 0.001 < pieces < 0.01
