import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import copy_extracted  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "copy_extracted.py")
HEAD = "* aitset_por, extracted by Magic\n.subckt aitset_por VDD VSS RANGE RESET_N\n"
TAIL = ".ends aitset_por\n"
# the input pair, the comparator's VH input (other length) and the clamp's VH sense
VH_INPUT = "X7 xbod_xhold_x xbod_vh xbod_xhold_tail VSS sg13_lv_nmos ad=6.8e-13 w=2e-06 l=6u ng=1\n"
VR_INPUT = "X9 xbod_xhold_tail xbod_vr xbod_xhold_g VSS sg13_lv_nmos w=2u l=6u ng=1\n"
OTHERS = ("X3 xbod_p2 xbod_vh xbod_ct VSS sg13_lv_nmos w=2e-06 l=4u ng=1\n"
          "X4 xbod_vhn xbod_vh VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n"
          "X5 VDD xbod_xhold_g xbod_vh VDD sg13_lv_pmos w=0.15u l=4u ng=1\n"
          "Cw1 xbod_vr VSS 2.1e-14\n")


def netlist(*parts):
    return HEAD + "".join(parts) + TAIL


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_inputs_move_to_their_own_ports():
    edited = copy_extracted.split_inputs(netlist(VH_INPUT, OTHERS, VR_INPUT))
    subckt = next(line for line in edited.splitlines() if line.startswith(".subckt"))
    assert subckt.split()[2:] == ["VDD", "VSS", "RANGE", "RESET_N", "xbod_vh", "vhs", "xbod_vr", "vrs"]
    found = devices(edited)
    assert found["X7"][1:5] == ["xbod_xhold_x", "vhs", "xbod_xhold_tail", "VSS"]
    assert found["X9"][1:5] == ["xbod_xhold_tail", "vrs", "xbod_xhold_g", "VSS"]
    assert found["X3"][2] == found["X4"][2] == "xbod_vh"
    assert found["X7"][5:] == VH_INPUT.split()[5:]
    assert "extracted by Magic" in edited


@pytest.mark.parametrize("parts, message", [
    ((OTHERS, VR_INPUT), "0 sg13_lv_nmos w=2u l=6u with the gate on xbod_vh"),
    ((VH_INPUT, VH_INPUT.replace("X7", "X8"), OTHERS, VR_INPUT), "2 sg13_lv_nmos"),
    ((VH_INPUT, OTHERS.replace("xbod_vr", "xbod_vq"), VR_INPUT.replace("xbod_vr", "xbod_vq")), "no net xbod_vr"),
    ((VH_INPUT.replace("xbod_xhold_tail", "xbod_other"), OTHERS, VR_INPUT), "share no source or drain"),
])
def test_edit_fails_without_exactly_the_pair(parts, message):
    with pytest.raises(copy_extracted.NetlistError, match=message):
        copy_extracted.split_inputs(netlist(*parts))


def test_bench_prints_no_figure_without_the_device(tmp_path):
    path = tmp_path / "aitset_por.spice"
    path.write_text(netlist(OTHERS, VR_INPUT))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(path), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, SCRIPT, "copy_loop"], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "xbod_vh" in result.stderr
