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
import measure  # noqa: E402
import windowed  # noqa: E402

BENCHES = os.path.dirname(os.path.abspath(__file__))

# the amplifier's input pair, sg13_lv_nmos w=2u l=6u in aitset_bodhold
CELL = "aitset_por"
PORTS = ["vdd", "vss", "range", "reset_n"]
INPUT_MODEL = "sg13_lv_nmos"
INPUT_W = 2e-6
INPUT_L = 6e-6
SIZE_TOLERANCE = 0.01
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
# A resumed run's times are off by a few picoseconds either way, as the
# runner writes the moved times to twelve digits.
TIME_SLACK = 1e-9

# the released long-range state: logic levels as shares of the supply, and
# the held gate's distance from VR
HIGH = 0.9
LOW = 0.1
COPY_LIMIT = 5e-3
# the operating point's VH against the settled run's
SAME_STATE = 1e-3
STATE = {"vddm": "vddm", "range": "range", "reset_n": "reset_n", "xdut.good": "good", "xdut.clr": "clr",
         "xdut.xbod_trip": "trip", "vh": "vh", "vr": "vr"}

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)$")
# ngspice's notes when the operating point needed help or fell back to a transient
OP_TROUBLE = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)


class NetlistError(measure.MeasureError):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"can't read the value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_input(words):
    """Whether an instance line is one of the amplifier's input devices by model and size."""
    nodes = [word for word in words[1:] if "=" not in word]
    params = {key.lower(): item for key, item in (word.split("=", 1) for word in words[1:] if "=" in word)}
    if len(nodes) != 5 or nodes[-1].lower() != INPUT_MODEL:
        return False
    if value(params.get("m", "1")) != 1.0:
        return False
    width, length = value(params.get("w", "0")), value(params.get("l", "0"))
    return abs(width / INPUT_W - 1) < SIZE_TOLERANCE and abs(length / INPUT_L - 1) < SIZE_TOLERANCE


def split_inputs(text):
    """The netlist with each input device's gate moved from its net to a new port."""
    lines = joined_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise NetlistError(f"expected one subcircuit {CELL}, found {len(starts)}")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"{CELL} has no .ends")
    ports = lines[start].split()[2:]
    if [port.lower() for port in ports] != PORTS:
        raise NetlistError(f"{CELL} has the ports {' '.join(ports)}, expected {' '.join(PORTS).upper()}")

    # every net of the cell
    nets = set(port.lower() for port in ports)
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "Xx":
            nets.update(word.lower() for word in words[1:-1] if "=" not in word)
        else:
            nets.update(word.lower() for word in words[1:3])
    for net, port in SPLITS:
        if net not in nets:
            raise NetlistError(f"{CELL} has no net {net}")
        if port in nets:
            raise NetlistError(f"{CELL} already has a net {port}")

    # the input devices, by model, size and gate net
    found = {}
    for net, port in SPLITS:
        hits = [index for index in range(start + 1, end)
                if lines[index][:1] in ("X", "x") and is_input(lines[index].split())
                and lines[index].split()[2].lower() == net]
        if len(hits) != 1:
            raise NetlistError(f"{len(hits)} {INPUT_MODEL} w={INPUT_W * 1e6:g}u l={INPUT_L * 1e6:g}u "
                               f"with the gate on {net}, expected one")
        found[net] = hits[0]

    # the pair shares its tail
    diffusions = [{word.lower() for word in (lines[index].split()[1], lines[index].split()[3])}
                  for index in found.values()]
    if not diffusions[0] & diffusions[1]:
        raise NetlistError("the two input devices share no source or drain net")

    for net, port in SPLITS:
        words = lines[found[net]].split()
        words[2] = port
        lines[found[net]] = " ".join(words)
    lines[start] = " ".join(lines[start].split() + [item for net, port in SPLITS for item in (net, port)])
    head = f"* {CELL} with the copy amplifier's inputs on ports of their own, written by benches/copy_extracted.py"
    return "\n".join([head] + lines) + "\n"


def levels_at(wave, instant):
    time = wave["time"]
    return {name: measure.value_at(time, measure.signal(wave, name), instant) for name in STATE}


def check_state(levels, vdd, what):
    """Fails unless the macro is released in the long range with the detector good and VH on VR."""
    wrong = [name for name in ("vddm", "range", "reset_n", "xdut.good") if levels[name] < HIGH * vdd]
    wrong += [name for name in ("xdut.clr", "xdut.xbod_trip") if levels[name] > LOW * vdd]
    if abs(levels["vh"] - levels["vr"]) > COPY_LIMIT:
        wrong += ["vh", "vr"]
    if wrong:
        shown = ", ".join(f"{name} {levels[name]:.4g} V" for name in wrong)
        raise measure.MeasureError(f"{what}: not in the released long-range state: {shown}")


def settle(folder, vdd):
    """Powers the macro up to the settled state; returns the run's folder and its segments."""
    place = os.path.join(folder, "settle")
    os.makedirs(place, exist_ok=True)
    windowed.write_spiceinit(place)
    segments = windowed.simulate(place, "copy_settle", os.path.join(BENCHES, "copy_settle.sp"), keep=True)
    wave = measure.read_wave(os.path.join(place, "wave.txt"))
    end = wave["time"][-1]
    if end < SETTLED - TIME_SLACK:
        raise measure.MeasureError(f"copy_settle: ended at {end * 1e3:.6g} ms")
    check_state(levels_at(wave, end), vdd, f"copy_settle at {end * 1e3:.6g} ms")
    return place, segments


def loop_gain(folder, segments, vdd):
    place = os.path.join(folder, "loop")
    os.makedirs(place, exist_ok=True)
    windowed.write_spiceinit(place)
    windowed.write_window(place, [])

    # the settled node voltages as node sets, VHS with VH
    state = os.path.join(place, "settled.ic")
    if windowed.resume_point(segments, SETTLED + TIME_SLACK, state) is None:
        raise measure.MeasureError("copy_settle: no time point saved to start from")
    with open(state) as handle:
        lines = [line for line in handle.read().splitlines() if line.startswith(".ic ")]
    held = {line.split()[1].lower(): line.split()[3] for line in lines}
    if "v(vh)" not in held:
        raise measure.MeasureError("copy_settle: the saved state has no v(vh)")
    # the forced-point source is at 0 V here
    nodesets = [".nodeset" + line[3:] for line in lines if line.split()[1].lower() != "v(force)"]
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
                      start=(SETTLED + TIME_SLACK, segments, settled))
    wave = measure.read_wave(os.path.join(place, "wave.txt"))
    end = wave["time"][-1]
    if end < STEP_END - TIME_SLACK:
        raise measure.MeasureError(f"copy_step_extracted: ended at {end * 1e3:.6g} ms")
    check_state(levels_at(wave, STEP_UP), vdd, f"copy_step_extracted at {STEP_UP * 1e3:g} ms")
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
        check_state(levels_at(wave, instant), vdd, f"copy_step_extracted at {instant * 1e3:.6g} ms")
    return {"vh_start": vh_start, "vr_start": vr_start, "vh_top": vh_top, "vh_up": vh_up,
            "overshoot_mv": (vh_top - vh_up) * 1e3, "vh_low": vh_low, "vh_down": vh_down,
            "undershoot_mv": (vh_down - vh_low) * 1e3, "copy_error_mv": (vh_down - vr_start) * 1e3}


def main(argv):
    if len(argv) != 2 or argv[1] not in ("copy_loop", "copy_step"):
        print("usage: copy_extracted.py copy_loop|copy_step (in the run folder named by SIGNOFF_DIR)",
              file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            split = split_inputs(handle.read())
        netlist = os.path.join(folder, "aitset_por_split.spice")
        with open(netlist, "w") as handle:
            handle.write(split)
        # every deck of this bench takes the edited copy
        os.environ["SIGNOFF_NETLIST"] = netlist

        settled, segments = settle(folder, vdd)
        if bench == "copy_loop":
            results = loop_gain(folder, segments, vdd)
        else:
            results = steps(folder, settled, segments, vdd)
        windowed.remove(raw for _, _, raw, _ in segments)
    except KeyError as error:
        print(f"copy_extracted.py: {bench}: {error} is not set", file=sys.stderr)
        return 1
    except (measure.MeasureError, OSError) as error:
        print(f"copy_extracted.py: {bench}: {error}", file=sys.stderr)
        return 1
    for name, number in results.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
