import os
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


def test_resistor_run_merges_and_keeps_its_capacitance():
    found = elements("X0 A n1 VSS rhigh l=10u w=0.5u b=0\n"
                     "X1 n1 n2 VSS rhigh l=20u w=0.5u b=0\n"
                     "X2 n2 B VSS rhigh l=10u w=0.5u b=0\n"
                     "C0 n1 VSS 4f\n"
                     "C1 n2 VDD 4f\n")
    resistors = [item for item in found if item[0] == "X"]
    assert len(resistors) == 1
    assert sorted(resistors[0][2][:2]) == ["A", "B"]
    assert resistors[0][4]["l"] == "40u"
    total = capacitance(found)
    # n1 lies a quarter of the way from A, n2 three quarters
    assert total[("A", "VSS")] == pytest.approx(3e-15)
    assert total[("B", "VSS")] == pytest.approx(1e-15)
    assert total[("A", "VDD")] == pytest.approx(1e-15)
    assert total[("B", "VDD")] == pytest.approx(3e-15)


def test_long_run_is_cut_into_groups():
    count = reduce_extracted.GROUP + 3
    names = ["A"] + [f"n{k}" for k in range(1, count)] + ["B"]
    text = "".join(f"X{k} {names[k]} {names[k + 1]} VSS rhigh l=10u w=0.5u b=0\n" for k in range(count))
    resistors = [item for item in elements(text) if item[0] == "X"]
    assert sorted(item[4]["l"] for item in resistors) == sorted([f"{10 * reduce_extracted.GROUP:g}u", "30u"])


def test_a_tap_stays_a_node():
    found = elements("X0 A t VSS rhigh l=10u w=0.5u b=0\n"
                     "X1 t B VSS rhigh l=10u w=0.5u b=0\n"
                     "X2 VSS t VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=27f ps=0.48u w=0.3u l=0.13u\n")
    assert len([item for item in found if item[0] == "X" and item[3] == "rhigh"]) == 2


def test_ports_stay_nodes():
    found = elements("X0 A VDD VSS rhigh l=10u w=0.5u b=0\n"
                     "X1 VDD B VSS rhigh l=10u w=0.5u b=0\n")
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
