"""Benches inside the drawn macro: an edited copy of its extracted netlist, and its settled power-up."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import windowed  # noqa: E402

CELL = "aitset_por"
PORTS = ["vdd", "vss", "range", "reset_n"]
SIZE_TOLERANCE = 0.01

# the released long-range state, as shares of the supply
HIGH = 0.9
LOW = 0.1
# A resumed run's times are off by a few picoseconds either way, as the
# runner writes the moved times to twelve digits.
TIME_SLACK = 1e-9

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)$")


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


def microns(length):
    return f"{length * 1e6:g}u"


class Cell:
    """The macro's subcircuit in a flat netlist, edited line by line.

    A bench moves an inner net onto a port, or one device's terminal onto a
    port of its own, and finds that device by model, size and nets. Any
    other count fails before anything is simulated.
    """

    def __init__(self, text):
        self.lines = joined_lines(text)
        starts = [index for index, line in enumerate(self.lines)
                  if line.lower().split()[:2] == [".subckt", CELL]]
        if len(starts) != 1:
            raise NetlistError(f"expected one subcircuit {CELL}, found {len(starts)}")
        self.start = starts[0]
        self.end = next((index for index in range(self.start + 1, len(self.lines))
                         if self.lines[index].lower().startswith(".ends")), None)
        if self.end is None:
            raise NetlistError(f"{CELL} has no .ends")
        ports = self.lines[self.start].split()[2:]
        if [port.lower() for port in ports] != PORTS:
            raise NetlistError(f"{CELL} has the ports {' '.join(ports)}, expected {' '.join(PORTS).upper()}")

        self.nets = set(port.lower() for port in ports)
        for line in self.lines[self.start + 1:self.end]:
            words = line.split()
            if not words or words[0][0] in "*.":
                continue
            if words[0][0] in "Xx":
                self.nets.update(word.lower() for word in words[1:-1] if "=" not in word)
            else:
                self.nets.update(word.lower() for word in words[1:3])

    def check_nets(self, present, new):
        """Fails unless every net in present is there and none of the new ports is."""
        for net in present:
            if net not in self.nets:
                raise NetlistError(f"{CELL} has no net {net}")
        for port in new:
            if port in self.nets:
                raise NetlistError(f"{CELL} already has a net {port}")

    def transistors(self):
        """Line index and lower-case terminals (drain, gate, source, bulk) of every four-terminal instance."""
        found = []
        for index in range(self.start + 1, self.end):
            words = self.lines[index].split()
            if words and words[0][0] in "Xx":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                if len(nodes) == 5:
                    found.append((index, nodes[:4]))
        return found

    def is_device(self, index, model, width, length):
        """Whether the instance on this line is one device of the model and size."""
        words = self.lines[index].split()
        nodes = [word for word in words[1:] if "=" not in word]
        params = {key.lower(): item for key, item in (word.split("=", 1) for word in words[1:] if "=" in word)}
        if len(nodes) != 5 or nodes[-1].lower() != model:
            return False
        if value(params.get("m", "1")) != 1.0:
            return False
        found_width, found_length = value(params.get("w", "0")), value(params.get("l", "0"))
        return (abs(found_width / width - 1) < SIZE_TOLERANCE
                and abs(found_length / length - 1) < SIZE_TOLERANCE)

    def instance(self, index):
        return self.lines[index].split()[0]

    def connect(self, index, position, port):
        """Moves one terminal (1 drain, 2 gate, 3 source) of the instance on this line to port."""
        words = self.lines[index].split()
        words[position] = port
        self.lines[index] = " ".join(words)

    def add_ports(self, names):
        self.lines[self.start] = " ".join(self.lines[self.start].split() + list(names))

    def text(self, head):
        return "\n".join([head] + self.lines) + "\n"


def levels_at(wave, instant, names):
    time = wave["time"]
    return {name: measure.value_at(time, measure.signal(wave, name), instant) for name in names}


def out_of_state(levels, vdd, high, low):
    """The nodes of high below HIGH of the supply, and those of low above LOW of it."""
    return ([name for name in high if levels[name] < HIGH * vdd]
            + [name for name in low if levels[name] > LOW * vdd])


def state_error(levels, wrong, what):
    shown = ", ".join(f"{name} {levels[name]:.4g} V" for name in wrong)
    return measure.MeasureError(f"{what}: not in the released long-range state: {shown}")


def settle(folder, name, end):
    """Powers the macro up with benches/NAME.sp; returns the run's folder, its segments and its waveform.

    The macro's operating point does not converge from scratch, so every
    bench inside it starts from such a run.
    """
    place = os.path.join(folder, "settle")
    os.makedirs(place, exist_ok=True)
    windowed.write_spiceinit(place)
    segments = windowed.simulate(place, name, os.path.join(windowed.ROOT, "benches", name + ".sp"), keep=True)
    wave = measure.read_wave(os.path.join(place, "wave.txt"))
    if wave["time"][-1] < end - TIME_SLACK:
        raise measure.MeasureError(f"{name}: ended at {wave['time'][-1] * 1e3:.6g} ms")
    return place, segments, wave


def settled_voltages(segments, instant, path):
    """The node voltages of the last saved time point at or before instant, by lower-case name."""
    if windowed.resume_point(segments, instant + TIME_SLACK, path) is None:
        raise measure.MeasureError("the settling run saved no time point to start from")
    with open(path) as handle:
        lines = [line.split() for line in handle.read().splitlines() if line.startswith(".ic ")]
    return {words[1].lower(): words[3] for words in lines}


def main(bench, edit, netlist_name, work):
    """Edits signoff's netlist for the bench, runs work(folder, vdd) on the copy and prints its figures."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            edited = edit(handle.read())
        netlist = os.path.join(folder, netlist_name)
        with open(netlist, "w") as handle:
            handle.write(edited)
        # every deck of this bench takes the edited copy
        os.environ["SIGNOFF_NETLIST"] = netlist
        results = work(folder, vdd)
    except KeyError as error:
        print(f"{os.path.basename(sys.argv[0])}: {bench}: {error} is not set", file=sys.stderr)
        return 1
    except (measure.MeasureError, OSError) as error:
        print(f"{os.path.basename(sys.argv[0])}: {bench}: {error}", file=sys.stderr)
        return 1
    for name, number in results.items():
        print(f"{name} = {number:.6g}")
    return 0
