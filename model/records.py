# Long records on the filled model at each corner, run by `make model_records`

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import extraction  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/furrow_amp.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MODEL_RUNS = ROOT / "build" / "signoff" / "furrow_amp.sim.model" / "spec" / "model"
RECORDS = ROOT / "build" / "records"

# The transistor run of the distortion record takes minutes, so it is made at tt alone.
DISTORTION_TRANSISTOR_CORNERS = ["tt"]

AMPLIFIER = """\
.include {header}
.include {netlist}
.include {top}
VDD vdd 0 {{vdd}}
VREF ref 0 1.0
{mode_pins}
XA vdd 0 inp ref out clk chop en furrow_amp
CL out 0 10p
"""

# Spot densities a decade apart, then the totals over 0.1 Hz to 1 MHz
NOISE_DECK = """\
* furrow_amp noise record at gain 10
{amplifier}
VIN in 0 dc 1.0 ac 1
RS in inp 1k noisy=0

.control
set num_threads=1
noise v(out) VIN dec 1 0.1 1e7
setplot noise1
let points = length(frequency)
let k = 0
while k < points
  let spot_frequency = frequency[k]
  let spot_density = inoise_spectrum[k]
  echo "spot $&spot_frequency $&spot_density"
  let k = k + 1
end
noise v(out) VIN dec 20 0.1 1e6
setplot noise4
let input_total = inoise_total
let output_total = onoise_total
echo "input_total = $&input_total"
echo "output_total = $&output_total"
.endc
.end
"""

# Five periods of a 1 kHz sine that moves the ideal output from 0.4 V to 2.6 V; fourier reads
# the last one.
DISTORTION_DECK = """\
* furrow_amp distortion record at gain 10
{amplifier}
VIN in 0 dc 1.05 sin(1.05 0.11 1k)
RS in inp 1k

.option reltol=1e-6
.control
set num_threads=1
set fourgridsize=4096
tran 0.1u 5m 0 0.1u
fourier 1k v(out)
.endc
.end
"""

SPOT = re.compile(r"^spot\s+(\S+)\s+(\S+)\s*$")
THD = re.compile(r"THD:\s*(\S+)\s*%")
HARMONIC = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_spots(log):
    """Frequency and density of each `spot` line, in rising frequency."""
    spots = []
    for line in log.splitlines():
        match = SPOT.match(line)
        if match:
            try:
                spots.append((float(match.group(1)), float(match.group(2))))
            except ValueError:
                raise extraction.ExtractionError(f"unreadable spot line {line!r}") from None
    if len(spots) < 2:
        raise extraction.ExtractionError("no noise spectrum printed")
    if any(later[0] <= earlier[0] for earlier, later in zip(spots, spots[1:])):
        raise extraction.ExtractionError("the noise spectrum's frequencies do not rise")
    return spots


def read_fourier(log, fundamental):
    """THD in percent and the second and third harmonics in percent of the fundamental."""
    thd = THD.findall(log)
    if len(thd) != 1:
        raise extraction.ExtractionError(f"expected one fourier analysis, found {len(thd)}")
    try:
        thd = float(thd[0])
    except ValueError:
        raise extraction.ExtractionError(f"unreadable THD {thd[0]!r}") from None
    harmonics = {}
    for line in log.splitlines():
        match = HARMONIC.match(line)
        if match:
            try:
                harmonics[int(match.group(1))] = (float(match.group(2)), float(match.group(5)))
            except ValueError:
                raise extraction.ExtractionError(f"unreadable harmonic line {line!r}") from None
    for number in (1, 2, 3):
        if number not in harmonics:
            raise extraction.ExtractionError(f"harmonic {number} is not printed")
        if abs(harmonics[number][0] / (number * fundamental) - 1) > 1e-6:
            raise extraction.ExtractionError(f"harmonic {number} is not at {number * fundamental:g} Hz")
    return {"thd_pct": thd, "h2_pct": harmonics[2][1] * 100, "h3_pct": harmonics[3][1] * 100}


def decks(corner, kind):
    """Folder and amplifier text for one corner's record on the model or on the transistors."""
    run = MODEL_RUNS / corner
    folder = RECORDS / corner / kind
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run / ".spiceinit", folder / ".spiceinit")
    top = run / ("furrow_amp_model_top.spice" if kind == "model" else "furrow_amp_transistors.spice")
    return folder, AMPLIFIER.format(header=run / "header.spice", netlist=run / "cells.spice", top=top,
                                    mode_pins=bench.MODE_PINS)


def noise_record(corner, kind):
    folder, amplifier = decks(corner, kind)
    log = bench.run_deck(folder, "noise_record", NOISE_DECK.format(amplifier=amplifier))
    totals = extraction.read_figures(log, ["input_total", "output_total"])
    return read_spots(log), totals


def distortion_record(corner, kind):
    folder, amplifier = decks(corner, kind)
    # Five periods at 0.1 us steps on the extracted core take about ten minutes, so this deck gets
    # an hour where the model bench's decks get ten minutes.
    log = bench.run_deck(folder, "distortion_record", DISTORTION_DECK.format(amplifier=amplifier),
                         timeout=3600)
    return read_fourier(log, 1e3)


def fill_models():
    """The model bench at every corner, which leaves each corner's model card in its run folder."""
    if subprocess.run(["signoff", "sim", CONFIG, "model"], cwd=ROOT).returncode:
        raise bench.BenchError("signoff sim of the model bench failed")


def noise_table():
    lines = ["# Generated by make model_records (model/records.py): input-referred noise at gain 10 with a",
             "# noiseless 1 kohm source, on the Verilog-A model filled by the model bench at each corner",
             "# and on the transistors, every block extracted from its layout, in continuous mode.",
             "# The model's input noise is white plus 1/f, fitted at 1 kHz and 100 kHz; the feedback",
             "# network's noise is its own in both.", ""]
    spots = {}
    totals = {}
    for corner in CORNERS:
        for kind in ("model", "transistors"):
            spots[corner, kind], totals[corner, kind] = noise_record(corner, kind)
    frequencies = [frequency for frequency, _ in spots[CORNERS[0], "model"]]
    lines.append("Input-referred density, nV/rtHz, model / transistors")
    lines.append("frequency_hz " + " ".join(f"{corner:>17}" for corner in CORNERS))
    for index, frequency in enumerate(frequencies):
        cells = []
        for corner in CORNERS:
            model = spots[corner, "model"][index][1] * 1e9
            transistors = spots[corner, "transistors"][index][1] * 1e9
            cells.append(f"{model:8.4g} /{transistors:8.4g}")
        lines.append(f"{frequency:12.3g} " + " ".join(cells))
    lines += ["", "Integrated over 0.1 Hz to 1 MHz, uV rms, model / transistors"]
    for name, label in (("input_total", "input-referred"), ("output_total", "at the output")):
        cells = [f"{totals[corner, 'model'][name] * 1e6:8.4g} /{totals[corner, 'transistors'][name] * 1e6:8.4g}"
                 for corner in CORNERS]
        lines.append(f"{label:>15} " + " ".join(cells))
    return "\n".join(lines) + "\n"


def distortion_table():
    lines = ["# Generated by make model_records (model/records.py): a 1 kHz sine at gain 10 that moves",
             "# the output from 0.4 V to 2.6 V (2.2 V peak to peak), five periods with the last one read",
             "# by ngspice's fourier, 1 kohm source and 10 pF load. The model's only nonlinearities are",
             "# its tanh current limits and its output clamps, so its figure holds the feedback network's",
             "# own nonlinearity and the stages' limits, and leaves out the change of gm and ro with the",
             "# output level; the transistor runs show what that leaves out.", "",
             "corner  source       thd_pct    h2_pct     h3_pct"]
    for corner in CORNERS:
        kinds = ["model"] + (["transistors"] if corner in DISTORTION_TRANSISTOR_CORNERS else [])
        for kind in kinds:
            figures = distortion_record(corner, kind)
            lines.append(f"{corner:7} {kind:11} {figures['thd_pct']:10.4g} {figures['h2_pct']:10.4g} "
                         f"{figures['h3_pct']:10.4g}")
    return "\n".join(lines) + "\n"


def zero_table():
    """gm6 R_z from the model bench at each corner, against a resistor fixed at its tt value."""
    figures = {}
    for corner in CORNERS:
        log = (MODEL_RUNS / corner / "command.log").read_text()
        figures[corner] = extraction.read_figures(log, ["gm6_ms", "rz_ohm", "cc_pf"])
    fixed = figures["tt"]["rz_ohm"]
    lines = ["# Generated by make model_records (model/records.py) from the model bench's figures: gm6 and",
             "# the compensation branch alone (R_z, C_c, with vbp held), on every block extracted from its",
             f"# layout. The fixed resistor is R_z's value at tt, {fixed:.1f} ohm, held at every corner.",
             "# The zero lies at gm6 / (2 pi C_c (gm6 R - 1)), in the left half plane while gm6 R > 1.", "",
             "corner   gm6_ms  rz_ohm  gm6_rz  zero_mhz  gm6_rfixed  zero_fixed_mhz"]
    for corner in CORNERS:
        gm6 = figures[corner]["gm6_ms"] * 1e-3
        rz = figures[corner]["rz_ohm"]
        cc = figures[corner]["cc_pf"] * 1e-12

        def zero_mhz(resistance):
            return gm6 / (2 * math.pi * cc * (gm6 * resistance - 1)) / 1e6

        lines.append(f"{corner:8} {gm6 * 1e3:6.3f} {rz:7.1f} {gm6 * rz:7.3f} {zero_mhz(rz):9.1f} "
                     f"{gm6 * fixed:11.3f} {zero_mhz(fixed):15.1f}")
    return "\n".join(lines) + "\n"


def main():
    try:
        fill_models()
        (ROOT / "results" / "zero_tracking.txt").write_text(zero_table())
        (ROOT / "results" / "model_noise.txt").write_text(noise_table())
        (ROOT / "results" / "model_distortion.txt").write_text(distortion_table())
    except (bench.BenchError, extraction.ExtractionError, OSError) as problem:
        print(f"model records: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
