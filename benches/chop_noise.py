# Chopper-mode noise, an estimate from .noise in each static phase (scripts/chop_noise.py)

import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import bench  # noqa: E402
import chop_noise  # noqa: E402
import extraction  # noqa: E402
import noise_breakdown  # noqa: E402

# furrow_amp at gain 10 as in benches/noise.sp, held in one static phase
DECK = """\
* furrow_amp noise in static phase {phase}, for the chopper-mode estimate
.include {header}
.include {netlist}
.include {top}

* supply, input and reference
VDD vdd 0 {{vdd}}
VIN in 0 dc 1.0 ac 1
VREF ref 0 1.0

* The source resistor is kept noiseless, as the specification counts it.
RS in inp 1k noisy=0

* chop and clk both low hold phase 1, which is also continuous mode, and both high phase 2, with
* the amplifier on
VCLK clock_source 0 {level}
VCHOP chop_source 0 {level}
RCLK clock_source clk 1k noisy=0
RCHOP chop_source chop 1k noisy=0
VEN enable_source 0 {{vdd}}
REN enable_source en 1k noisy=0

* amplifier with its load
XA vdd 0 inp ref out clk chop en furrow_amp
CL out 0 10p

.option method=gear reltol=1e-4
.control
set num_threads=1
* operating point, checked by the bench
op
let supply = v(vdd)
let out_level = v(out)
let p1_level = v(xa.p1)
let p2_level = v(xa.p2)
echo "supply = $&supply"
echo "out_level = $&out_level"
echo "p1_level = $&p1_level"
echo "p2_level = $&p2_level"

* Twenty points a decade land on 10 Hz and 1 kHz, and the last argument keeps each device's share.
noise v(out) VIN dec 20 0.1 1e7 1
setplot noise1
set filetype=ascii
write chop_noise_phase{phase}.raw all
.endc
.end
"""

FIGURES = [10, 1e3]
GAIN = 10

# ngspice reports each failed step on its way to an operating point, gmin stepping, source
# stepping and at last a transient. We accept those once a later step has completed, and judge the
# operating point by its levels and by the closed-loop gain instead.
STEPPING_FAILED = re.compile(r"^warning: (dynamic gmin|true gmin|gmin|source) stepping failed$")
STEPPING_COMPLETED = re.compile(r"^note: ((dynamic gmin|true gmin|gmin|source) stepping completed"
                                r"|transient op finished successfully)$")
LEVELS = ["supply", "out_level", "p1_level", "p2_level"]


# The levels of chop and clk that hold each static phase
PHASE_LEVELS = {1: "0", 2: "{vdd}"}


def run_noise(folder, name, text):
    """bench.run_deck, with failed steps towards the operating point allowed as above."""
    try:
        return bench.run_deck(folder, name, text)
    except bench.BenchError as error:
        if "stepping failed" not in str(error):
            raise
    log = (folder / f"{name}.log").read_text()
    check_stepping(log)
    return log


def check_stepping(log):
    """Failed steps towards the operating point pass once a later one completes; nothing else."""
    lines = [line.strip().lower() for line in log.splitlines()]
    failed = [k for k, line in enumerate(lines) if STEPPING_FAILED.match(line)]
    completed = [k for k, line in enumerate(lines) if STEPPING_COMPLETED.match(line)]
    if failed and (not completed or max(completed) < max(failed)):
        raise bench.BenchError("chop_noise: no step reached an operating point")
    for k, line in enumerate(lines):
        if k not in failed and (line.startswith("error") or " failed" in line
                                or "no such vector" in line):
            raise bench.BenchError(f"chop_noise: {line}")


def check_levels(levels, phase):
    """The phase asked for and the output at ref, or the operating point is wrong."""
    supply = levels["supply"]
    high, low = ("p1_level", "p2_level") if phase == 1 else ("p2_level", "p1_level")
    if levels[high] < 0.9 * supply or levels[low] > 0.1 * supply:
        raise bench.BenchError(f"p1 at {levels['p1_level']:.3g} V and p2 at "
                               f"{levels['p2_level']:.3g} V, not static phase {phase}")
    if abs(levels["out_level"] - 1.0) > 0.05:
        raise bench.BenchError(f"the output sits at {levels['out_level']:.4g} V, not at ref")


def measure(folder, header, netlist):
    """The estimate and the continuous figures at 10 Hz and 1 kHz, in nV/rtHz."""
    kit_init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit_init, folder / ".spiceinit")
    top = folder / "furrow_amp_top.spice"
    top.write_text(bench.transistor_top())
    estimates = []
    for phase in chop_noise.PHASES:
        name = f"chop_noise_phase{phase}"
        log = run_noise(folder, name, DECK.format(header=header, netlist=netlist, top=top,
                                                  phase=phase, level=PHASE_LEVELS[phase]))
        check_levels(extraction.read_figures(log, LEVELS), phase)
        estimate = chop_noise.estimate(folder / f"{name}.raw", [netlist, top, folder / f"{name}.sp"],
                                       ROOT / "cells" / "furrow_core.spice", FIGURES)
        for frequency, gain in zip(FIGURES, estimate["gain"]):
            if abs(gain / GAIN - 1) > 0.05:
                raise bench.BenchError(f"the gain is {gain:.4g} at {frequency:g} Hz in phase {phase}, "
                                       f"not {GAIN}; the operating point is wrong")
        estimates.append(estimate)
    result = chop_noise.both_phases(*estimates)
    chopper = [value * 1e9 for value in result["chopper"]]
    continuous = [value * 1e9 for value in result["continuous"]]
    chopped = [value * 1e9 for value in result["chopped"]]
    return {
        "vn_10": chopper[0],
        "vn_1k": chopper[1],
        "vn_10_continuous": continuous[0],
        "vn_1k_continuous": continuous[1],
        "vn_1k_chopped": chopped[1],
        "chopped_share_1k_pct": (chopped[1] / chopper[1]) ** 2 * 100,
        "chopped_white": result["white"] * 1e9,
        "gain_1k": result["gain"][1],
        "devices_inside": len(result["inside"]),
        "devices_outside": len(result["outside"]),
    }


if __name__ == "__main__":
    sys.exit(bench.command_bench(measure, "chop_noise bench",
                                 (bench.BenchError, chop_noise.EstimateError, extraction.ExtractionError,
                                  noise_breakdown.RawError, KeyError, OSError)))
