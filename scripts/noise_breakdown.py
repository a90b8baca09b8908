"""Input-referred noise of each device, from an ngspice ASCII raw file of a .noise run."""

import argparse
import math
import sys
from pathlib import Path

PREFIX = "onoise_"


class RawError(Exception):
    pass


def read_raw(path):
    """Return {vector name: list of values} from an ASCII raw file with one real or complex plot."""
    lines = Path(path).read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise RawError(f"{path}: no Variables section")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count")
    flags = header.get("Flags")
    if flags not in ("real", "complex"):
        raise RawError(f"{path}: neither a real nor a complex plot")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 4 or fields[1] != str(len(names)):
            raise RawError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[2])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise RawError(f"{path}: no Values section after {count} variables")

    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]) if flags == "real" else complex_value(fields[-1]))
        except ValueError:
            raise RawError(f"{path}: unreadable value line {line!r}")
        if len(fields) == 2 and fields[0] != str((len(numbers) - 1) // count):
            raise RawError(f"{path}: point {fields[0]} out of order")
    if len(numbers) != count * points:
        raise RawError(f"{path}: {len(numbers)} values, expected {count} x {points}")
    return {name: numbers[k::count] for k, name in enumerate(names)}


def complex_value(text):
    real, imaginary = text.split(",")
    return complex(float(real), float(imaginary))


def device_totals(vectors):
    """The per-device output noise vectors, leaving out each device's own components."""
    devices = {name for name in vectors if name.startswith(PREFIX) and name != "onoise_spectrum"}
    return {name[len(PREFIX):]: vectors[name] for name in sorted(devices)
            if not any(name[:k] in devices for k, letter in enumerate(name) if letter == "_")}


def breakdown(vectors, frequencies, tolerance=0.01):
    """Return (totals, rows): input-referred nV/rtHz at each frequency, per device, largest first."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise RawError(f"no {name} vector")
    columns = []
    for frequency in frequencies:
        matches = [k for k, f in enumerate(vectors["frequency"])
                   if abs(f / frequency - 1) < 1e-6]
        if not matches:
            raise RawError(f"no point at {frequency:g} Hz")
        columns.append(matches[0])

    devices = device_totals(vectors)
    if not devices:
        raise RawError("no device contributions; was the noise run given a summary interval?")

    totals = [vectors["inoise_spectrum"][k] * 1e9 for k in columns]
    gains = [vectors["onoise_spectrum"][k] / vectors["inoise_spectrum"][k] for k in columns]
    rows = [(device, [values[k] / gain * 1e9 for k, gain in zip(columns, gains)])
            for device, values in devices.items()]
    rows.sort(key=lambda row: -row[1][0])

    for position, total in enumerate(totals):
        summed = math.sqrt(sum(row[1][position] ** 2 for row in rows))
        if abs(summed / total - 1) > tolerance:
            raise RawError(f"devices add up to {summed:.4g} nV/rtHz against the total "
                           f"{total:.4g} at {frequencies[position]:g} Hz")
    return totals, rows


def device_label(name):
    """Drop the element letter that ngspice puts in front of a flattened name (n.xa.x2.x1.xm4...)."""
    letter, dot, path = name.partition(".")
    return path if dot and len(letter) == 1 else name


def format_table(totals, rows, frequencies, minimum_share=0.001):
    labels = [f"{frequency / 1e3:g} kHz" for frequency in frequencies]
    header = "device".ljust(36) + "".join(f"{label + ' nV/rtHz':>18}{'share':>8}" for label in labels)
    lines = [header]
    rest = [0.0] * len(frequencies)
    left_out = 0
    for device, values in rows:
        shares = [(value / total) ** 2 for value, total in zip(values, totals)]
        if max(shares) < minimum_share:
            rest = [r + v ** 2 for r, v in zip(rest, values)]
            left_out += 1
            continue
        lines.append(device_label(device).ljust(36) + "".join(
            f"{value:18.3f}{share * 100:7.1f}%" for value, share in zip(values, shares)))
    if left_out:
        lines.append(f"{left_out} others".ljust(36) + "".join(
            f"{math.sqrt(r):18.3f}{r / total ** 2 * 100:7.1f}%" for r, total in zip(rest, totals)))
    lines.append("total".ljust(36) + "".join(f"{total:18.3f}{100:7.1f}%" for total in totals))
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="ASCII raw file written from the noise1 plot")
    parser.add_argument("--at", type=float, nargs="+", default=[1e3, 1e5], help="frequencies in Hz")
    options = parser.parse_args(arguments)
    try:
        totals, rows = breakdown(read_raw(options.raw), options.at)
    except (RawError, OSError) as error:
        print(f"noise_breakdown: {error}", file=sys.stderr)
        return 1
    print(format_table(totals, rows, options.at))
    return 0


if __name__ == "__main__":
    sys.exit(main())
