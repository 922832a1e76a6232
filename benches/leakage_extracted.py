#!/usr/bin/env python3
"""Leakage into TNODE on the drawn macro, with the output unit's charge current on a port of its own."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extracted  # noqa: E402
import measure  # noqa: E402
import windowed  # noqa: E402

# the output unit's top device, sg13_lv_nmos w=0.3u l=0.13u in aitset_n3
UNIT_MODEL = "sg13_lv_nmos"
UNIT_W = 0.3e-6
UNIT_L = 0.13e-6
UNIT_GATE = "xdiv_ng3"
TNODE = "tnode"
CHARGE = "ich"

# leakage_settle.sp ends here; leakage_extracted.sp steps TNODE from
# STEP_START, each step read READ_LEAD before the next edge
SETTLED = 6e-3
STEP_START = 6.2e-3
STEP_TIME = 20e-6
STEPS = 70
STEP_SHARE = 0.01
READ_LEAD = 1e-6
# TNODE against the step's value, to catch a forcing that does not reach it
FORCE_TOLERANCE = 1e-3

STATE = ("vddm", "range", "reset_n", "xdut.good", "xdut.clrn", "xdut.clr", "xdut.xbod_trip")
HIGH = ("vddm", "range", "reset_n", "xdut.good", "xdut.clrn")
LOW = ("xdut.clr", "xdut.xbod_trip")


def split_charge(text):
    """The netlist with TNODE on a port and the output unit's drain on the port ICH."""
    cell = extracted.Cell(text)
    cell.check_nets([TNODE, UNIT_GATE], [CHARGE])

    # In the long range TNODE sees one output unit: any other device between
    # the stage-3 gate and TNODE is a wiring fault.
    facing = [(index, nodes) for index, nodes in cell.transistors()
              if nodes[1] == UNIT_GATE and TNODE in (nodes[0], nodes[2])]
    units = [(index, nodes) for index, nodes in facing
             if cell.is_device(index, UNIT_MODEL, UNIT_W, UNIT_L) and [nodes[0], nodes[2]].count(TNODE) == 1]
    size = f"{UNIT_MODEL} w={extracted.microns(UNIT_W)} l={extracted.microns(UNIT_L)}"
    if len(units) != 1:
        raise extracted.NetlistError(f"{len(units)} {size} with the gate on {UNIT_GATE} and a source or drain "
                                     f"on {TNODE}, expected one")
    others = [cell.instance(index) for index, _ in facing if index != units[0][0]]
    if others:
        raise extracted.NetlistError(f"{TNODE} also faces {', '.join(others)} with the gate on {UNIT_GATE}, "
                                     "expected the output unit alone")

    index, nodes = units[0]
    cell.connect(index, 1 if nodes[0] == TNODE else 3, CHARGE)
    cell.add_ports([TNODE, CHARGE])
    return cell.text(f"* {extracted.CELL} with TNODE on a port and the stage-3 output unit's drain on ICH, "
                     "written by benches/leakage_extracted.py")


def check_state(levels, vdd, what):
    wrong = extracted.out_of_state(levels, vdd, HIGH, LOW)
    if wrong:
        raise extracted.state_error(levels, wrong, what)


def readings(wave, vdd):
    """TNODE, the leakage into it and the output unit's current at each reading, TNODE falling."""
    time = wave["time"]
    rows = []
    for step in range(STEPS + 1):
        instant = STEP_START + step * STEP_TIME - READ_LEAD
        check_state(extracted.levels_at(wave, instant, STATE), vdd,
                    f"leakage_extracted at {instant * 1e3:.6g} ms")
        node = measure.value_at(time, measure.signal(wave, "tnode"), instant)
        wanted = (1 - step * STEP_SHARE) * vdd
        if abs(node - wanted) > FORCE_TOLERANCE:
            raise measure.MeasureError(f"leakage_extracted: TNODE is {node:.6g} V at {instant * 1e3:.6g} ms, "
                                       f"{wanted:.6g} V expected")
        rows.append((node, measure.value_at(time, measure.signal(wave, "inode"), instant),
                     measure.value_at(time, measure.signal(wave, "icharge"), instant)))
    return rows


def leakage(folder, vdd):
    settled, segments, wave = extracted.settle(folder, "leakage_settle", SETTLED)
    end = wave["time"][-1]
    check_state(extracted.levels_at(wave, end, STATE), vdd, f"leakage_settle at {end * 1e3:.6g} ms")

    # the forcing starts where TNODE settled, at full precision
    place = os.path.join(folder, "force")
    os.makedirs(place, exist_ok=True)
    held = extracted.settled_voltages(segments, SETTLED, os.path.join(place, "settled.ic"))
    if f"v({TNODE})" not in held:
        raise measure.MeasureError(f"leakage_settle: the saved state has no v({TNODE})")
    with open(os.path.join(place, "settled.spice"), "w") as handle:
        handle.write(f".param tnode_settled = {held[f'v({TNODE})']}\n")

    windowed.write_spiceinit(place)
    windowed.simulate(place, "leakage_extracted", os.path.join(windowed.ROOT, "benches", "leakage_extracted.sp"),
                      start=(SETTLED + extracted.TIME_SLACK, segments, settled))
    windowed.remove(raw for _, _, raw, _ in segments)
    rows = readings(measure.read_wave(os.path.join(place, "wave.txt")), vdd)
    with open(os.path.join(place, "sweep.txt"), "w") as handle:
        handle.write(" tnode ileak icharge\n")
        handle.writelines(f" {node:.7e} {leak:.7e} {charge:.7e}\n" for node, leak, charge in reversed(rows))

    return figures(rows, vdd)


def figures(rows, vdd):
    """The largest leakage, TNODE there as a share of the supply, and the charge current at VDD."""
    node, leak, _ = max(rows, key=lambda row: abs(row[1]))
    return {"node_pa": 1e12 * abs(leak), "node_share": node / vdd, "charge_pa": 1e12 * rows[0][2]}


def main(argv):
    if len(argv) != 1:
        print("usage: leakage_extracted.py (in the run folder named by SIGNOFF_DIR)", file=sys.stderr)
        return 2
    return extracted.main("leakage", split_charge, "aitset_por_tnode.spice", leakage)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
