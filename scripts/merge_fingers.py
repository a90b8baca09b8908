"""Magic's extracted netlist with the parallel fingers of each MOS device merged into one instance."""

import argparse
import re
import sys
from pathlib import Path

# Only the kit's MOS devices are merged. Resistors, capacitors and wiring pass through unchanged.
MOS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"unreadable number {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """(name, nodes, model, parameters) of a MOS instance line, or None for any other line."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "Xx":
        return None
    words = [token for token in tokens[1:] if "=" not in token]
    if not words or not MOS.match(words[-1]):
        return None
    if len(words) != 5:
        raise MergeError(f"a MOS device without four terminals: {line!r}")
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"a MOS device without {key}: {line!r}")
    return tokens[0], words[:4], words[4], parameters


def merge(text):
    """The netlist with each group of parallel fingers as one device, and (fingers, devices) counted."""
    output = []
    groups = {}
    fingers = 0
    devices = 0
    inside = False

    def flush():
        nonlocal devices
        output.extend(merged_line(group) for group in groups.values())
        devices += len(groups)
        groups.clear()

    for line in logical_lines(text):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise MergeError("a .subckt inside another")
            inside = True
        elif lowered.startswith(".ends"):
            if not inside:
                raise MergeError(".ends without .subckt")
            flush()
            inside = False
        found = device(line)
        if found is None:
            output.append(line)
            continue
        if not inside:
            raise MergeError(f"a device outside any .subckt: {line!r}")
        name, (drain, gate, source, bulk), model, parameters = found
        count = int(value(parameters.get("ng", "1")))
        width = value(parameters["w"]) / count
        # Fingers are parallel when they share model, gate, bulk, length, finger width and the other
        # parameters, and their drain and source in either order. The source and drain areas of a
        # finger that is turned round change sides with it.
        others = tuple(sorted((key, text) for key, text in parameters.items()
                              if key not in ("w", "ng", "m") + AREAS))
        if value(parameters.get("m", "1")) != 1:
            raise MergeError(f"a device with a multiplier: {line!r}")
        key = (model, tuple(sorted((drain, source))), gate, bulk, round(width * 1e12), others)
        areas = {area: value(parameters.get(area, "0")) for area in AREAS}
        group = groups.setdefault(key, {"name": name, "nodes": [drain, gate, source, bulk],
                                        "model": model, "width": width, "count": 0,
                                        "others": others, "areas": dict.fromkeys(AREAS, 0.0)})
        if drain != group["nodes"][0]:
            areas["ad"], areas["as"] = areas["as"], areas["ad"]
            areas["pd"], areas["ps"] = areas["ps"], areas["pd"]
        group["count"] += count
        for area in AREAS:
            group["areas"][area] += areas[area]
        fingers += 1
    if inside:
        raise MergeError("a .subckt without .ends")
    if not any(line.strip().lower().startswith(".subckt") for line in output):
        raise MergeError("no .subckt found")
    return "\n".join(output) + "\n", fingers, devices


def merged_line(group):
    """One finger with the fingers' mean areas, repeated by m.

    We repeat the finger with m rather than draw one device of ng fingers, because the model then
    treats every finger as Magic extracted it, with its own gate edges on both sides, and gives the
    same result. As ng fingers PSP shares the diffusions between them and read the phase margin at
    ff_cold 0.8 deg higher. The kit's mismatch scales with m, w and l alike.
    """
    count = group["count"]
    parameters = [f"w={group['width']:.6g}", f"m={count}"]
    parameters += [f"{area}={group['areas'][area] / count:.6g}" for area in AREAS]
    parameters += [f"{key}={text}" for key, text in group["others"]]
    return " ".join([group["name"], *group["nodes"], group["model"], *parameters])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, help="netlist written by signoff extract")
    parser.add_argument("merged", type=Path, help="netlist to write")
    options = parser.parse_args(arguments)
    try:
        text, fingers, devices = merge(options.extracted.read_text())
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {options.extracted}: {error}", file=sys.stderr)
        return 1
    options.merged.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* Generated by scripts/merge_fingers.py from {options.extracted}: "
              f"{fingers} MOS fingers merged into {devices} devices\n")
    options.merged.write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
