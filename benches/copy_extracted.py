#!/usr/bin/env python3
"""The detector's copy loop on the drawn macro: loop gain (copy_loop) or VR steps (copy_step).

The drawn macro ties the copy amplifier's VHS input to VH, so we write a copy
of the extracted netlist in which each input device of the amplifier has its
gate on a port of its own, found by model, size and nets. The macro is
powered up to the released long-range state first (copy_settle.sp), because
its operating point does not converge from scratch. The loop gain is then an
AC run with that state as node sets, and the steps a transient that goes on
from it.
"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extracted  # noqa: E402
import measure  # noqa: E402
import windowed  # noqa: E402

BENCHES = os.path.dirname(os.path.abspath(__file__))

# the amplifier's input pair, sg13_lv_nmos w=2u l=6u in aitset_bodhold
INPUT_MODEL = "sg13_lv_nmos"
INPUT_W = 2e-6
INPUT_L = 6e-6
# the net on each input's gate, and the new port that takes the gate
SPLITS = [("xbod_vh", "vhs"), ("xbod_vr", "vrs")]

# copy_settle.sp ends here, and copy_step_extracted.sp steps VR at these times
SETTLED = 6e-3
STEP_UP = 6.05e-3
STEP_DOWN = 6.45e-3
STEP_END = 7.15e-3
STEP = 0.02
# the final value of each step is read this long before the next edge
FINAL_LEAD = 1e-6

# the held gate's distance from VR in the released state
COPY_LIMIT = 5e-3
# the operating point's VH against the settled run's
SAME_STATE = 1e-3
STATE = {"vddm": "vddm", "range": "range", "reset_n": "reset_n", "xdut.good": "good", "xdut.clr": "clr",
         "xdut.xbod_trip": "trip", "vh": "vh", "vr": "vr"}

# ngspice's notes when the operating point needed help or fell back to a transient
OP_TROUBLE = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)


def split_inputs(text):
    """The netlist with each input device's gate moved from its net to a new port."""
    cell = extracted.Cell(text)
    cell.check_nets([net for net, _ in SPLITS], [port for _, port in SPLITS])

    # the input devices, by model, size and gate net
    found = {}
    for net, port in SPLITS:
        hits = [index for index, nodes in cell.transistors()
                if nodes[1] == net and cell.is_device(index, INPUT_MODEL, INPUT_W, INPUT_L)]
        if len(hits) != 1:
            raise extracted.NetlistError(f"{len(hits)} {INPUT_MODEL} w={extracted.microns(INPUT_W)} "
                               f"l={extracted.microns(INPUT_L)} with the gate on {net}, expected one")
        found[net] = hits[0]

    # the pair shares its tail
    terminals = dict(cell.transistors())
    diffusions = [{terminals[index][0], terminals[index][2]} for index in found.values()]
    if not diffusions[0] & diffusions[1]:
        raise extracted.NetlistError("the two input devices share no source or drain net")

    for net, port in SPLITS:
        cell.connect(found[net], 2, port)
    cell.add_ports(item for net, port in SPLITS for item in (net, port))
    return cell.text(f"* {extracted.CELL} with the copy amplifier's inputs on ports of their own, "
                     "written by benches/copy_extracted.py")


def check_state(levels, vdd, what):
    """Fails unless the macro is released in the long range with the detector good and VH on VR."""
    wrong = extracted.out_of_state(levels, vdd, ("vddm", "range", "reset_n", "xdut.good"),
                                   ("xdut.clr", "xdut.xbod_trip"))
    if abs(levels["vh"] - levels["vr"]) > COPY_LIMIT:
        wrong += ["vh", "vr"]
    if wrong:
        raise extracted.state_error(levels, wrong, what)


def settle(folder, vdd):
    """Powers the macro up to the settled state; returns the run's folder and its segments."""
    place, segments, wave = extracted.settle(folder, "copy_settle", SETTLED)
    end = wave["time"][-1]
    check_state(extracted.levels_at(wave, end, STATE), vdd, f"copy_settle at {end * 1e3:.6g} ms")
    return place, segments


def loop_gain(folder, segments, vdd):
    place = os.path.join(folder, "loop")
    os.makedirs(place, exist_ok=True)
    windowed.write_spiceinit(place)
    windowed.write_window(place, [])

    # the settled node voltages as node sets, VHS with VH
    held = extracted.settled_voltages(segments, SETTLED, os.path.join(place, "settled.ic"))
    if "v(vh)" not in held:
        raise measure.MeasureError("copy_settle: the saved state has no v(vh)")
    # the forced-point source is at 0 V here
    nodesets = [f".nodeset {node} = {level}" for node, level in held.items() if node != "v(force)"]
    nodesets.append(f".nodeset v(vhs) = {held['v(vh)']}")
    with open(os.path.join(place, "state.spice"), "w") as handle:
        handle.write("\n".join(["* copy_settle's node voltages at its end, as node sets"] + nodesets) + "\n")

    name = "copy_loop_extracted"
    deck = windowed.compose(os.path.join(BENCHES, name + ".sp"))
    _, _, seconds = windowed.run_ngspice(place, name, deck)
    print(f"{name}: pass 1 from the settled state, operating point and AC ({seconds:.0f} s of CPU)", file=sys.stderr)
    with open(os.path.join(place, name + ".log")) as log:
        trouble = [line.strip() for line in log if OP_TROUBLE.search(line)]
    if trouble:
        raise measure.MeasureError(f"{name}: the operating point did not converge from the settled state: "
                                   f"{trouble[0]} (see {name}.log)")
    printed = windowed.printed_figures(place, name)
    missing = [f"state_{label}" for label in STATE.values() if f"state_{label}" not in printed]
    if missing:
        raise measure.MeasureError(f"{name}: printed no {', '.join(missing)}")
    check_state({node: printed[f"state_{label}"] for node, label in STATE.items()}, vdd, f"{name} operating point")
    if abs(printed["state_vh"] - float(held["v(vh)"])) > SAME_STATE:
        raise measure.MeasureError(f"{name}: VH is {printed['state_vh']:.6g} V at the operating point and "
                                   f"{float(held['v(vh)']):.6g} V at the end of copy_settle")
    figures = {}
    for key in ("copy_error_mv", "crossover_hz", "pm_deg"):
        if key not in printed or not math.isfinite(printed[key]):
            raise measure.MeasureError(f"{name}: printed no {key}")
        figures[key] = printed[key]
    return figures


def steps(folder, settled, segments, vdd):
    place = os.path.join(folder, "step")
    os.makedirs(place, exist_ok=True)
    windowed.write_spiceinit(place)
    windowed.simulate(place, "copy_step_extracted", os.path.join(BENCHES, "copy_step_extracted.sp"),
                      start=(SETTLED + extracted.TIME_SLACK, segments, settled))
    wave = measure.read_wave(os.path.join(place, "wave.txt"))
    end = wave["time"][-1]
    if end < STEP_END - extracted.TIME_SLACK:
        raise measure.MeasureError(f"copy_step_extracted: ended at {end * 1e3:.6g} ms")
    check_state(extracted.levels_at(wave, STEP_UP, STATE), vdd, f"copy_step_extracted at {STEP_UP * 1e3:g} ms")
    time, vh, vr = wave["time"], wave["vh"], wave["vr"]

    vh_start = measure.value_at(time, vh, STEP_UP)
    vr_start = measure.value_at(time, vr, STEP_UP)
    vh_top = measure.extreme(time, vh, STEP_UP, STEP_DOWN)
    vh_up = measure.value_at(time, vh, STEP_DOWN - FINAL_LEAD)
    vh_low = measure.extreme(time, vh, STEP_DOWN, end, highest=False)
    vh_down = measure.value_at(time, vh, end - FINAL_LEAD)

    # a copy that did not follow both steps has no overshoot to judge
    for what, moved, wanted in (("rising", vh_up - vh_start, STEP), ("falling", vh_down - vh_start, 0.0)):
        if abs(moved - wanted) > 0.1 * STEP:
            raise measure.MeasureError(f"copy_step_extracted: VH moved {moved * 1e3:.4g} mV after the {what} "
                                       f"step, {wanted * 1e3:g} mV expected")
    for instant in (STEP_DOWN - FINAL_LEAD, end):
        check_state(extracted.levels_at(wave, instant, STATE), vdd, f"copy_step_extracted at {instant * 1e3:.6g} ms")
    return {"vh_start": vh_start, "vr_start": vr_start, "vh_top": vh_top, "vh_up": vh_up,
            "overshoot_mv": (vh_top - vh_up) * 1e3, "vh_low": vh_low, "vh_down": vh_down,
            "undershoot_mv": (vh_down - vh_low) * 1e3, "copy_error_mv": (vh_down - vr_start) * 1e3}


def main(argv):
    if len(argv) != 2 or argv[1] not in ("copy_loop", "copy_step"):
        print("usage: copy_extracted.py copy_loop|copy_step (in the run folder named by SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    bench = argv[1]

    def work(folder, vdd):
        settled, segments = settle(folder, vdd)
        if bench == "copy_loop":
            results = loop_gain(folder, segments, vdd)
        else:
            results = steps(folder, settled, segments, vdd)
        windowed.remove(raw for _, _, raw, _ in segments)
        return results

    return extracted.main(bench, split_inputs, "aitset_por_split.spice", work)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
