"""Chopper-mode noise of furrow_amp, estimated from a .noise run in each static phase."""

import argparse
import bisect
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import noise_breakdown  # noqa: E402

CHOP_FREQUENCY = 500e3

# We sum every odd harmonic up to K = 101. Above the white level's frequency the input spectrum is
# flat, so the terms past K are white and the remainder stands in for them exactly as long as
# K f_chop lies above the highest output frequency plus that frequency (50 MHz at 500 kHz).
HARMONICS = 101

# The white level is the lowest density of the chopped devices' share at or above 10 kHz. Their
# flicker noise falls away above the 1/f corner near 20 kHz, and above a few MHz the loop lifts
# the share again, so the minimum lies between the two. On the schematic it lies at 2.2 MHz at
# every corner, and the share moves by under 0.1% from 1.8 to 2.8 MHz. Above that frequency we
# take the share as white, since what is modulated is the devices' own noise and not the loop's
# shaping at those frequencies.
WHITE_FROM = 10e3

# A device is inside the choppers when a terminal is on a chopped node: stage 1's left or right, or
# a net that a cascode's channel joins to one of them. The output chopper's switches join left and
# right to g and n1, which lie outside.
STAGE1 = "furrow_stage1"
CORE = "furrow_core"
CHOPPED_NODES = ("left", "right")
FAR_NODES = ("g",)
CORE_FAR_NODES = ("n1",)

# An instance of a subcircuit that the netlist does not hold is a kit device, unless it is ours.
OWN_CELLS = "furrow_"

# Terminal counts of the primitives whose lines we can read
TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "f": 2, "h": 2,
             "e": 4, "g": 4, "j": 3, "m": 4}

TOKEN = re.compile(r"(?:[^\s{}']+|\{[^}]*\}|'[^']*')+")


class EstimateError(Exception):
    pass


# the estimate

def coefficient(k):
    return (2 / (k * math.pi)) ** 2


def modulated(frequency, density, chop_frequency, white, harmonics=HARMONICS):
    """Power density at frequency of a share of input density(f) after the square-wave chopper."""
    total = 0.0
    weight = 0.0
    for k in range(1, harmonics + 1, 2):
        total += coefficient(k) * (density(abs(frequency - k * chop_frequency))
                                   + density(frequency + k * chop_frequency))
        weight += 2 * coefficient(k)
    return total + (1 - weight) * white


def white_level(frequencies, densities, low=WHITE_FROM):
    """Frequency and value of the lowest density at or above low."""
    points = [(density, frequency) for frequency, density in zip(frequencies, densities)
              if frequency >= low]
    if not points:
        raise EstimateError(f"the noise run has no point at or above {low:g} Hz")
    density, frequency = min(points)
    return frequency, density


def interpolator(frequencies, densities, white_frequency, white):
    """Density between the points, log-log, and white from white_frequency up.

    Flicker and white noise are each a straight line in log-log, so this follows either exactly
    and bends only near the corner.
    """
    if len(frequencies) < 2 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise EstimateError("the noise run's frequencies do not rise")
    if any(not density > 0 for density in densities):
        raise EstimateError("a density of the noise run is not positive")
    logs = [math.log(frequency) for frequency in frequencies]
    values = [math.log(density) for density in densities]

    def density(frequency):
        if frequency >= white_frequency:
            return white
        if frequency < frequencies[0]:
            raise EstimateError(f"{frequency:g} Hz lies below the noise run's "
                                f"lowest point, {frequencies[0]:g} Hz")
        index = min(bisect.bisect_right(frequencies, frequency), len(frequencies) - 1)
        share = (math.log(frequency) - logs[index - 1]) / (logs[index] - logs[index - 1])
        return math.exp(values[index - 1] + share * (values[index] - values[index - 1]))

    return density


def chopper_mode(frequencies, chopped, rest, at, chop_frequency=CHOP_FREQUENCY):
    """Chopper-mode power density at each frequency in at, the chopped part and its white level.

    chopped and rest are the input-referred power densities of the devices inside and outside
    the choppers at the noise run's frequencies.
    """
    white_frequency, white = white_level(frequencies, chopped)
    if max(at) + white_frequency > (HARMONICS + 2) * chop_frequency:
        raise EstimateError(f"{HARMONICS} harmonics of {chop_frequency:g} Hz do not reach past "
                            f"{max(at):g} Hz and the white level's {white_frequency:g} Hz")
    density = interpolator(frequencies, chopped, white_frequency, white)
    rest_density = interpolator(frequencies, rest, math.inf, None)
    part = [modulated(frequency, density, chop_frequency, white) for frequency in at]
    total = [value + rest_density(frequency) for value, frequency in zip(part, at)]
    return total, part, white


# the split by nets

def logical_lines(text):
    """Lines with continuations joined, comments dropped, lower case, '=' closed up."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip().lower()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise EstimateError(f"continuation with nothing to continue: {line!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def nodes_and_name(tokens):
    """The nodes and the subcircuit name of an instance line, without its name and parameters."""
    words = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if len(words) < 2:
        raise EstimateError(f"instance {tokens[0]} has no nodes")
    return words[:-1], words[-1]


class Netlist:
    """Subcircuits and top-level elements of SPICE texts, enough to find each device's nets."""

    def __init__(self, texts):
        self.subcircuits = {}
        self.top = {}
        current = None
        for text in texts:
            for line in logical_lines(text):
                tokens = TOKEN.findall(line)
                keyword = tokens[0]
                if keyword == ".subckt":
                    if current is not None or len(tokens) < 2:
                        raise EstimateError(f"unreadable subcircuit line {line!r}")
                    name = tokens[1]
                    ports = [token for token in tokens[2:]
                             if "=" not in token and token != "params:"]
                    current = (name, ports, {})
                elif keyword.startswith(".ends"):
                    if current is None:
                        raise EstimateError(".ends with no subcircuit open")
                    self.subcircuits[current[0]] = (current[1], current[2])
                    current = None
                elif keyword.startswith("."):
                    continue
                else:
                    (current[2] if current else self.top)[keyword] = tokens
            if current is not None:
                raise EstimateError(f"subcircuit {current[0]} has no .ends")

    def terminals(self, device):
        """(subcircuit or None for the top, local net) for each terminal of a noise device.

        ngspice names a device inside subcircuits as its letter, then the instance path, then its
        own name (n.xa.x2.x1.xm3.nsg13_hv_nmos). An instance of a subcircuit that the netlist does
        not hold is a kit device, which holds the noise device itself one level down.
        """
        letter, dot, rest = device.lower().partition(".")
        path = rest.split(".") if dot and len(letter) == 1 else [device.lower()]
        scope = None
        elements = self.top
        levels = []
        for depth, name in enumerate(path):
            tokens = elements.get(name)
            if tokens is None:
                raise EstimateError(f"{device}: no element {name} in "
                                    f"{scope or 'the top level'}")
            remaining = len(path) - depth - 1
            if name.startswith("x"):
                nodes, subcircuit = nodes_and_name(tokens)
                if subcircuit in self.subcircuits and remaining:
                    ports, inner = self.subcircuits[subcircuit]
                    if len(ports) != len(nodes):
                        raise EstimateError(f"{device}: {name} has {len(nodes)} nodes and "
                                            f"{subcircuit} {len(ports)} ports")
                    levels.append((scope, dict(zip(ports, nodes))))
                    scope, elements = subcircuit, inner
                    continue
                if subcircuit in self.subcircuits:
                    raise EstimateError(f"{device}: names an instance of {subcircuit}, "
                                        f"not a device")
                if remaining != 1 or subcircuit.startswith(OWN_CELLS):
                    raise EstimateError(f"{device}: {name} is an instance of {subcircuit}, which "
                                        f"the netlist does not hold")
            else:
                count = TERMINALS.get(name[0])
                if count is None or remaining or len(tokens) < count + 1:
                    raise EstimateError(f"{device}: cannot read the terminals of {name}")
                nodes = tokens[1:1 + count]
            return [self.resolve(scope, node, levels) for node in nodes]
        raise EstimateError(f"{device}: names a subcircuit instance, not a device")

    def resolve(self, scope, node, levels):
        """Follow a net up through the ports to the subcircuit where it is internal."""
        for parent, ports in reversed(levels):
            if node not in ports:
                break
            scope, node = parent, ports[node]
        if node in ("0", "gnd"):
            return None, "0"
        return scope, node


def chopped_nets(stage1_instance):
    """Stage 1's left and right, and the nets beyond the output chopper, in its schematic and
    flattened into the extracted core."""
    def both(nodes):
        return ({(STAGE1, node) for node in nodes}
                | {(CORE, f"{stage1_instance}_{node}") for node in nodes})
    return both(CHOPPED_NODES), both(FAR_NODES) | {(CORE, node) for node in CORE_FAR_NODES}


def stage1_instance(core_schematic):
    """The name of furrow_stage1's instance in furrow_core's schematic text."""
    netlist = Netlist([core_schematic])
    if CORE not in netlist.subcircuits:
        raise EstimateError(f"the schematic holds no {CORE}")
    names = [name for name, tokens in netlist.subcircuits[CORE][1].items()
             if name.startswith("x") and nodes_and_name(tokens)[1] == STAGE1]
    if len(names) != 1:
        raise EstimateError(f"{CORE} holds {len(names)} instances of {STAGE1}")
    return names[0]


def chopped_node(net):
    """The chopped node that a net names, left or x1_left alike."""
    fits = [node for node in CHOPPED_NODES if net == node or net.endswith("_" + node)]
    return max(fits, key=len)


def split(devices, netlist, nets):
    """Devices inside the choppers and outside, by the nets on their terminals."""
    starts, far = nets
    terminals = {device: netlist.terminals(device) for device in devices}

    # A device with one end of its channel (a MOS's drain or source, a resistor's end) on left or
    # right carries the chopped node to its other end, unless that end lies beyond the output
    # chopper.
    chopped = set(starts)
    for on in terminals.values():
        ends = {on[0], on[2]} if len(on) == 4 else set(on[:2])
        if ends & starts:
            chopped |= ends - far

    inside = []
    outside = []
    reached = set()
    for device in devices:
        on_nets = chopped & set(terminals[device])
        reached |= {chopped_node(net) for _, net in on_nets & starts}
        (inside if on_nets else outside).append(device)

    # A chopped node that no device reaches means that its net was named otherwise.
    for node in CHOPPED_NODES:
        if node not in reached:
            raise EstimateError(f"no device is on stage 1's {node} node")
    return inside, outside


# the noise run

def shares(vectors, netlist, nets, tolerance=0.01):
    """Frequencies, total, and the input-referred power densities inside and outside the choppers.

    Each device's output noise is referred to the input by the run's own gain at each point.
    """
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise EstimateError(f"no {name} vector")
    devices = noise_breakdown.device_totals(vectors)
    if not devices:
        raise EstimateError("no device contributions; was the noise run given a summary interval?")
    inside, outside = split(devices, netlist, nets)

    frequencies = [abs(frequency) for frequency in vectors["frequency"]]
    total = [value ** 2 for value in vectors["inoise_spectrum"]]
    gains = [output ** 2 / value for output, value in zip(vectors["onoise_spectrum"], total)]
    chopped = [sum(devices[device][k] ** 2 for device in inside) / gain
               for k, gain in enumerate(gains)]
    rest = [sum(devices[device][k] ** 2 for device in outside) / gain
            for k, gain in enumerate(gains)]
    for frequency, whole, part, other in zip(frequencies, total, chopped, rest):
        if abs((part + other) / whole - 1) > tolerance:
            raise EstimateError(f"devices add up to {math.sqrt(part + other) * 1e9:.4g} nV/rtHz "
                                f"against the total {math.sqrt(whole) * 1e9:.4g} "
                                f"at {frequency:g} Hz")
    return frequencies, total, chopped, rest, inside, outside, gains


def at_point(frequencies, values, frequency):
    matches = [k for k, point in enumerate(frequencies) if abs(point / frequency - 1) < 1e-6]
    if not matches:
        raise EstimateError(f"the noise run has no point at {frequency:g} Hz")
    return values[matches[0]]


def estimate(raw, netlist_paths, core_schematic, at, chop_frequency=CHOP_FREQUENCY):
    """Chopper-mode and continuous input-referred densities at each frequency of at, in V/rtHz.

    at must be points of the noise run, where the continuous figure is read.
    """
    netlist = Netlist([Path(path).read_text() for path in netlist_paths])
    nets = chopped_nets(stage1_instance(Path(core_schematic).read_text()))
    frequencies, total, chopped, rest, inside, outside, gains = shares(
        noise_breakdown.read_raw(raw), netlist, nets)
    chopper, chopped_part, white = chopper_mode(frequencies, chopped, rest, at, chop_frequency)
    return {
        "frequencies": list(at),
        "chopper": [math.sqrt(value) for value in chopper],
        "continuous": [math.sqrt(at_point(frequencies, total, frequency)) for frequency in at],
        "gain": [math.sqrt(at_point(frequencies, gains, frequency)) for frequency in at],
        "chopped": [math.sqrt(value) for value in chopped_part],
        "white": math.sqrt(white),
        "inside": inside,
        "outside": outside,
    }


def both_phases(first, second):
    """The estimate over the two static phases, each held half of every chop period.

    The chopper-mode powers of the two phases are averaged. Continuous mode is the first phase,
    so its figures come from that one alone.
    """
    if first["frequencies"] != second["frequencies"]:
        raise EstimateError("the two phases' estimates are at different frequencies")
    result = dict(first)
    for key in ("chopper", "chopped"):
        result[key] = [math.sqrt((a * a + b * b) / 2) for a, b in zip(first[key], second[key])]
    result["gain_second"] = second["gain"]
    return result


# the long record

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RECORD_FREQUENCIES = [10 ** (n / 10) for n in range(-10, 71)]


PHASES = (1, 2)


def run_netlists(folder, phase):
    """The netlists that the bench's deck of a phase includes after the header, and the deck."""
    deck = Path(folder) / f"chop_noise_phase{phase}.sp"
    includes = [line.split(None, 1)[1].strip() for line in deck.read_text().splitlines()
                if line.lower().startswith(".include ")]
    if len(includes) != 3:
        raise EstimateError(f"{deck} has {len(includes)} includes, not the header, the netlist "
                            f"and the top level")
    return [Path(path) for path in includes[1:]] + [deck]


def record(runs, core_schematic):
    """The record's text from the bench's run folders, one a corner."""
    results = {}
    for corner in CORNERS:
        folder = Path(runs) / corner
        results[corner] = both_phases(*[
            estimate(folder / f"chop_noise_phase{phase}.raw", run_netlists(folder, phase),
                     core_schematic, RECORD_FREQUENCIES) for phase in PHASES])
    netlist = run_netlists(Path(runs) / CORNERS[0], PHASES[0])[0]
    source = ("its schematic" if f".subckt {STAGE1}" in netlist.read_text().lower()
              else "its extraction from the layout")
    lines = ["# Generated by make chop_noise (scripts/chop_noise.py on the chop_noise bench's runs)",
             f"# on furrow_core as {source}, from the netlists {netlist.name} in {runs}/CORNER.",
             "# Chopper mode is an estimate from .noise in each static phase, the powers of the two",
             "# averaged. In each, the share of the devices inside the choppers is modulated by a "
             f"{CHOP_FREQUENCY / 1e3:g} kHz square wave,",
             "# and the rest is added unchanged. Gain 10, noiseless 1 kohm source, 10 pF load.", "",
             "Input-referred density, nV/rtHz, chopper mode (estimate) / continuous mode",
             "frequency_hz " + " ".join(f"{corner:>17}" for corner in CORNERS)]
    for index, frequency in enumerate(RECORD_FREQUENCIES):
        cells = [f"{results[corner]['chopper'][index] * 1e9:8.4g} /"
                 f"{results[corner]['continuous'][index] * 1e9:8.4g}" for corner in CORNERS]
        lines.append(f"{frequency:12.3g} " + " ".join(cells))
    lines += ["", "White level of the chopped devices' share, nV/rtHz, and devices inside / outside"]
    lines.append("white_nv     " + " ".join(f"{results[corner]['white'] * 1e9:17.4g}"
                                           for corner in CORNERS))
    lines.append("devices      " + " ".join(
        f"{len(results[corner]['inside']):>8} /{len(results[corner]['outside']):>8}"
        for corner in CORNERS))
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the chop_noise bench's folder, with one folder a corner")
    parser.add_argument("--core", default=str(Path(__file__).resolve().parent.parent / "cells"
                                              / "furrow_core.spice"),
                        help="furrow_core's schematic, which names stage 1's instance")
    options = parser.parse_args(arguments)
    try:
        print(record(options.runs, options.core), end="")
    except (EstimateError, noise_breakdown.RawError, OSError) as error:
        print(f"chop_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
