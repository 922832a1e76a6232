import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import copy_extracted  # noqa: E402
import extracted  # noqa: E402
import leakage_extracted  # noqa: E402
import measure  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "copy_extracted.py")
LEAKAGE_SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "leakage_extracted.py")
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
    with pytest.raises(extracted.NetlistError, match=message):
        copy_extracted.split_inputs(netlist(*parts))


def test_bench_prints_no_figure_without_the_device(tmp_path):
    path = tmp_path / "aitset_por.spice"
    path.write_text(netlist(OTHERS, VR_INPUT))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(path), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, SCRIPT, "copy_loop"], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "xbod_vh" in result.stderr


# the output unit's top device, the switch and the follower on TNODE, and a
# stage-3 diode device with the same gate
UNIT = "X423 tnode xdiv_ng3 xdiv_xs3_a1 VSS sg13_lv_nmos ad=1.02e-13 w=3e-07 l=0.13u pre_layout=0 ng=1\n"
ON_TNODE = ("X332 tnode clrn VDD VDD sg13_lv_pmos w=1.5e-07 l=90u ng=1\n"
            "X411 xschmitt_follow tnode VDD VSS sg13_lv_nmos w=1.5e-07 l=0.13u ng=1\n"
            "X3 xdiv_xd30_a7 xdiv_ng3 xdiv_xd30_a8 VSS sg13_lv_nmos w=3e-07 l=0.13u ng=1\n"
            "X38 VDD tnode cap_cmim l=33.6u w=33.6u\n")
SHORT_UNIT = "X0 tnode xdiv_ng3 xdiv_xd31_a1 VSS sg13_lv_nmos w=2.7e-06 l=0.13u ng=9\n"


def test_output_unit_drain_moves_to_its_own_port():
    edited = leakage_extracted.split_charge(netlist(ON_TNODE, UNIT))
    subckt = next(line for line in edited.splitlines() if line.startswith(".subckt"))
    assert subckt.split()[2:] == ["VDD", "VSS", "RANGE", "RESET_N", "tnode", "ich"]
    found = devices(edited)
    assert found["X423"][1:5] == ["ich", "xdiv_ng3", "xdiv_xs3_a1", "VSS"]
    assert found["X423"][5:] == UNIT.split()[5:]
    assert found["X332"][1] == found["X411"][2] == "tnode"
    assert found["X3"][1:4] == ["xdiv_xd30_a7", "xdiv_ng3", "xdiv_xd30_a8"]


def test_output_unit_is_found_with_its_drain_on_either_side():
    flipped = "X423 xdiv_xs3_a1 xdiv_ng3 tnode VSS sg13_lv_nmos w=0.3u l=0.13u ng=1\n"
    found = devices(leakage_extracted.split_charge(netlist(ON_TNODE, flipped)))
    assert found["X423"][1:4] == ["xdiv_xs3_a1", "xdiv_ng3", "ich"]


@pytest.mark.parametrize("parts, message", [
    ((ON_TNODE,), "0 sg13_lv_nmos w=0.3u l=0.13u with the gate on xdiv_ng3 and a source or drain on tnode"),
    ((ON_TNODE, UNIT, UNIT.replace("X423", "X424")), "2 sg13_lv_nmos w=0.3u l=0.13u"),
    ((ON_TNODE, UNIT.replace("w=3e-07", "w=6e-07")), "0 sg13_lv_nmos"),
    ((ON_TNODE, UNIT.replace("xdiv_xs3_a1", "tnode")), "0 sg13_lv_nmos"),
    ((ON_TNODE, UNIT, SHORT_UNIT), "tnode also faces X0"),
    ((ON_TNODE.replace("tnode", "xtimer_tnode"), UNIT.replace("tnode", "xtimer_tnode")), "no net tnode"),
    ((ON_TNODE, UNIT, "X9 ich xdiv_ng3 VSS VSS sg13_lv_nmos w=3e-07 l=0.13u ng=1\n"), "already has a net ich"),
])
def test_edit_fails_without_exactly_one_output_unit(parts, message):
    with pytest.raises(extracted.NetlistError, match=message):
        leakage_extracted.split_charge(netlist(*parts))


def test_leakage_prints_no_figure_without_the_output_unit(tmp_path):
    path = tmp_path / "aitset_por.spice"
    path.write_text(netlist(ON_TNODE))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(path), SIGNOFF_VDD="1.32")
    result = subprocess.run([sys.executable, LEAKAGE_SCRIPT], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "0 sg13_lv_nmos w=0.3u l=0.13u" in result.stderr
    assert not (tmp_path / "settle").exists()


def stepped_wave(vdd=1.32, clrn_low_at=None, stuck=False):
    """The forced run's waveform: TNODE on its steps, the rest in the released state."""
    time = [6e-3 + index * 0.5e-6 for index in range(3201)]
    step = [max(0, min(70, int((t - 6.2e-3) // 20e-6) + 1)) if t >= 6.2e-3 else 0 for t in time]
    wave = {"time": time, "tnode": [vdd if stuck else (1 - 0.01 * k) * vdd for k in step],
            "inode": [-1e-14 * k for k in step], "icharge": [2e-10] * len(time)}
    for name in ("vddm", "range", "reset_n", "xdut.good", "xdut.clrn"):
        wave[name] = [vdd] * len(time)
    for name in ("xdut.clr", "xdut.xbod_trip"):
        wave[name] = [0.0] * len(time)
    if clrn_low_at is not None:
        wave["xdut.clrn"] = [0.0 if t >= clrn_low_at else vdd for t in time]
    return wave


def test_leakage_reads_every_step():
    rows = leakage_extracted.readings(stepped_wave(), 1.32)
    assert len(rows) == 71
    assert rows[0][0] == pytest.approx(1.32) and rows[-1][0] == pytest.approx(0.396)
    found = leakage_extracted.figures(rows, 1.32)
    assert found["node_pa"] == pytest.approx(0.7)
    assert found["node_share"] == pytest.approx(0.3)
    assert found["charge_pa"] == pytest.approx(200)


@pytest.mark.parametrize("options, message", [
    ({"clrn_low_at": 7e-3}, "not in the released long-range state: xdut.clrn"),
    ({"stuck": True}, "TNODE is 1.32 V"),
])
def test_leakage_fails_off_its_state_or_steps(options, message):
    with pytest.raises(measure.MeasureError, match=message):
        leakage_extracted.readings(stepped_wave(**options), 1.32)
