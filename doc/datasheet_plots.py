# Draws the datasheet's plots into doc/; run by `make datasheet_plots`
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import chop_noise  # noqa: E402
from noise_breakdown import RawError, read_raw  # noqa: E402

CONFIG = "signoff/furrow_amp.toml"
THREE_CORNERS = ["tt", "ss_hot", "ff_cold"]
LINE_STYLES = {"tt": "-", "ss_hot": "--", "ff_cold": "-."}
FIVE_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


class PlotError(Exception):
    pass


def run(bench, corner, at=()):
    """Run one bench at one corner and return the folder of its runs."""
    # No plot uses mismatch, so --samples 0 leaves out the sample runs.
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    for setting in at:
        command += ["--at", setting]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise PlotError(f"signoff sim {bench} at {corner} failed")
    return ROOT / "build/signoff" / f"furrow_amp.sim.{bench}" / "spec" / bench


def read(path, names):
    """The named vectors of a raw file, each finite and longer than one point."""
    vectors = read_raw(path)
    curves = {}
    for name in names:
        values = numpy.array(vectors.get(name, []))
        if len(values) < 2 or not numpy.all(numpy.isfinite(values)):
            raise PlotError(f"{path}: no usable {name} vector")
        curves[name] = values
    return curves


def simulate(bench, corner, raw, names, at=()):
    """Run one bench at one corner and return the named vectors of the raw file it wrote."""
    folder = corner + "".join("_" + setting.replace("=", "_") for setting in at)
    # Each signoff sim empties its folder first, so the file is read before the next run.
    return read(run(bench, corner, at) / folder / raw, names)


def save(figure, axes, name):
    for each in axes:
        each.grid(True, which="both", color="0.9", linewidth=0.6)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=100)
    plt.close(figure)


def noise_spectrum():
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in THREE_CORNERS:
        curves = simulate("noise", corner, "noise_spectrum.raw", ["frequency", "inoise_spectrum"])
        axes.loglog(curves["frequency"], curves["inoise_spectrum"] * 1e9, LINE_STYLES[corner],
                    label=corner)
    axes.set_xlim(1, 1e7)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/√Hz)")
    axes.legend(title="gain 10")
    save(figure, [axes], "noise_spectrum.png")


def chopper_noise():
    """Both modes at gain 10, chopper mode an estimate from .noise in each static phase."""
    command = ["signoff", "sim", CONFIG, "chop_noise", "--corner", ",".join(THREE_CORNERS)]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise PlotError("signoff sim chop_noise failed")
    runs = ROOT / "build/signoff/furrow_amp.sim.chop_noise/spec/chop_noise"
    frequencies = numpy.array(chop_noise.RECORD_FREQUENCIES)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in THREE_CORNERS:
        result = chop_noise.both_phases(*[
            chop_noise.estimate(runs / corner / f"chop_noise_phase{phase}.raw",
                                chop_noise.run_netlists(runs / corner, phase),
                                ROOT / "cells/furrow_core.spice", chop_noise.RECORD_FREQUENCIES)
            for phase in chop_noise.PHASES])
        color = axes.loglog(frequencies, numpy.array(result["continuous"]) * 1e9,
                            LINE_STYLES[corner], label=f"{corner}, continuous")[0].get_color()
        axes.loglog(frequencies, numpy.array(result["chopper"]) * 1e9, LINE_STYLES[corner],
                    color=color, alpha=0.5, linewidth=2.5, label=f"{corner}, chopper (estimate)")
    axes.set_xlim(0.1, 1e7)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/√Hz)")
    axes.legend(title="gain 10, 500 kHz clock", fontsize="small", title_fontsize="small")
    save(figure, [axes], "chopper_noise.png")


def open_loop():
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.5))
    for corner in THREE_CORNERS:
        curves = simulate("open_loop", corner, "open_loop.raw", ["frequency", "gain", "phase_deg"],
                          at=["vcm=1.0"])
        frequency = curves["frequency"].real
        gain_axes.semilogx(frequency, curves["gain"].real, LINE_STYLES[corner], label=corner)
        phase_axes.semilogx(frequency, curves["phase_deg"].real, LINE_STYLES[corner])
    gain_axes.set_ylabel("Gain (dB)")
    gain_axes.set_yticks(range(-40, 81, 40))
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_yticks(range(-270, 1, 90))
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.legend(title="vcm = 1.0 V", loc="lower left", fontsize="small",
                     title_fontsize="small")
    save(figure, [gain_axes, phase_axes], "open_loop.png")


def closed_loop():
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in FIVE_CORNERS:
        curves = simulate("closed_loop", corner, "closed_loop.raw", ["frequency", "v(out)"])
        frequency = curves["frequency"].real
        shown = (frequency >= 1e3) & (frequency <= 1e8)
        gain_db = 20 * numpy.log10(abs(curves["v(out)"][shown]))
        axes.semilogx(frequency[shown], gain_db, label=corner)
    axes.set_xlim(1e3, 1e8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Closed-loop gain (dB)")
    axes.legend(title="gain 10")
    save(figure, [axes], "closed_loop.png")


def startup():
    figure, axes = plt.subplots(figsize=(6, 3.5))
    currents = [("i(vbias)", "bias"), ("i(vstage1)", "stage 1"), ("i(vstage2)", "stage 2")]
    curves = simulate("startup", "tt", "startup.raw", ["time"] + [name for name, _ in currents])
    time_us = curves["time"] * 1e6
    axes.axvspan(0, 1, color="0.93", label="supply ramp")
    for name, label in currents:
        axes.semilogy(time_us, abs(curves[name]) * 1e6, label=label)
    axes.set_xlim(0, 5)
    axes.set_ylim(0.1, 3000)
    axes.set_xlabel("Time from the start of the supply ramp (us)")
    axes.set_ylabel("Supply current (uA)")
    axes.legend(title="tt", loc="lower right")
    save(figure, [axes], "startup.png")


def wakeup():
    """en held low for 10 us and rising at 11 us, in both modes at tt."""
    figure, (output_axes, current_axes) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    currents = [("i(vbias)", "bias"), ("i(vstage1)", "stage 1"), ("i(vstage2)", "stage 2")]
    names = ["time", "v(out)"] + [name for name, _ in currents]
    # The startup bench runs its wake-up cases beside the ramps, in folders named by their settings.
    runs = run("startup", "tt")
    for chop, label in [(0, "continuous"), (1, "chopper, 500 kHz")]:
        curves = read(runs / f"tt_chop_{chop}_wake_1" / "startup.raw", names)
        time_us = curves["time"] * 1e6 - 11
        output_axes.plot(time_us, curves["v(out)"], label=label)
        if chop == 0:
            for name, current in currents:
                current_axes.semilogy(time_us, numpy.maximum(abs(curves[name]) * 1e6, 1e-4),
                                      label=current)
    output_axes.set_xlim(-1, 4)
    output_axes.set_ylabel("Output (V)")
    output_axes.legend(title="tt, ideal output 2.0 V", loc="lower right", fontsize="small",
                       title_fontsize="small")
    current_axes.set_ylim(1e-3, 3000)
    current_axes.set_xlabel("Time from en rising (us)")
    current_axes.set_ylabel("Supply current (uA)")
    current_axes.legend(title="continuous", loc="lower right", fontsize="small",
                        title_fontsize="small")
    save(figure, [output_axes, current_axes], "wakeup.png")


def main():
    try:
        noise_spectrum()
        chopper_noise()
        open_loop()
        closed_loop()
        startup()
        wakeup()
    except (PlotError, RawError, chop_noise.EstimateError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
