# The chopper-mode noise estimate: known spectra, the split by nets, the bench on a stand-in

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import chop_noise  # noqa: E402
import noise_breakdown  # noqa: E402

# the bench's own module, whose name the estimate's module already takes
_spec = importlib.util.spec_from_file_location("chop_noise_bench", ROOT / "benches" / "chop_noise.py")
chop_noise_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(chop_noise_bench)

BOLTZMANN = 1.380649e-23
ROOM = 300.15
CHOP = 500e3
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def direct_sum(frequency, density, below=lambda f, h: abs(f - h), above=lambda f, h: f + h,
               terms=200001):
    """The chopped density from the odd harmonics h up to terms, with no remainder."""
    total = 0.0
    for k in range(1, terms + 1, 2):
        weight = (2 / (k * math.pi)) ** 2
        harmonic = k * CHOP
        total += weight * (density(below(frequency, harmonic)) + density(above(frequency, harmonic)))
    return total


# white input

@pytest.mark.parametrize("frequency", [0.1, 10, 1e3, 499e3, 1.2e6, 1e7])
def test_white_comes_back(frequency):
    white = 7.4 ** 2
    result = chop_noise.modulated(frequency, lambda x: white, CHOP, white)
    assert result == pytest.approx(white, rel=0.01, abs=0)

    # The white remainder past the last harmonic makes it exact, and it is 0.4% at K = 101.
    assert result == pytest.approx(white, rel=1e-9, abs=0)

    # The C3 reading, k = 1, 3, 5 and |f - k f_chop| alone, weighs white noise by about one half.
    reading = sum((2 / (k * math.pi)) ** 2 for k in (1, 3, 5)) * white
    assert abs(reading / result - 1) > 0.01


def test_white_comes_back_from_points():
    frequencies = [10 ** (n / 20) for n in range(-20, 141)]
    chopped = [5.8 ** 2] * len(frequencies)
    rest = [3.7 ** 2] * len(frequencies)
    total, part, white = chop_noise.chopper_mode(frequencies, chopped, rest, [10, 1e3, 1e5])
    assert total == pytest.approx([5.8 ** 2 + 3.7 ** 2] * 3, rel=0.01, abs=0)
    assert part == pytest.approx([5.8 ** 2] * 3, rel=0.01, abs=0)
    assert white == pytest.approx(5.8 ** 2, rel=1e-9, abs=0)


# 1/f input

# densities in nV^2/Hz
FLICKER = 1e7
TOLERANCE = 1e-3


def flicker(frequency):
    return FLICKER / frequency


@pytest.mark.parametrize("frequency", [10, 1e3, 300e3, 1.2e6])
def test_flicker_known_answer(frequency):
    result = chop_noise.modulated(frequency, flicker, CHOP, 0.0)
    assert result == pytest.approx(direct_sum(frequency, flicker), rel=TOLERANCE, abs=0)


@pytest.mark.parametrize("frequency", [300e3, 1.2e6])
@pytest.mark.parametrize("mistake", ["doubled", "halved", "f + h for f - h", "f - h for f + h"])
def test_flicker_catches_mistakes(frequency, mistake):
    result = chop_noise.modulated(frequency, flicker, CHOP, 0.0)
    right = direct_sum(frequency, flicker)
    wrong = {
        "doubled": lambda: 2 * right,
        "halved": lambda: right / 2,
        "f + h for f - h": lambda: direct_sum(frequency, flicker, below=lambda f, h: f + h),
        "f - h for f + h": lambda: direct_sum(frequency, flicker, above=lambda f, h: abs(f - h)),
    }[mistake]()
    assert abs(wrong / result - 1) > TOLERANCE


def test_flicker_from_points():
    # log-log interpolation is exact on a power law, and the white level is the top point's
    frequencies = [10 ** (n / 5) for n in range(-5, 36)]
    top = frequencies[-1]
    chopped = [FLICKER / f for f in frequencies]
    rest = [1.0] * len(frequencies)
    at = [10, 1e3, 300e3, 1.2e6]
    total, part, white = chop_noise.chopper_mode(frequencies, chopped, rest, at)

    def capped(x):
        return FLICKER / min(x, top)

    assert white == pytest.approx(FLICKER / top, rel=1e-9, abs=0)
    for frequency, value, whole in zip(at, part, total):
        assert value == pytest.approx(direct_sum(frequency, capped), rel=TOLERANCE, abs=0)
        assert whole == pytest.approx(value + 1.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("densities, expected", [
    ([9.0, 1.0, 4.0, 3.0, 2.0, 5.0], (1e5, 2.0)),
    ([9.0, 1.0, 2.0, 5.0, 4.0, 3.0], (1e4, 2.0)),
])
def test_white_level_lowest_above_10k(densities, expected):
    frequencies = [1e3, 3e3, 1e4, 3e4, 1e5, 3e5]
    assert chop_noise.white_level(frequencies, densities) == expected


def test_interpolation_refuses_below_the_run():
    density = chop_noise.interpolator([1.0, 10.0, 100.0], [3.0, 2.0, 1.0], 100.0, 1.0)
    assert density(math.sqrt(10)) == pytest.approx(math.sqrt(6), rel=1e-9)
    with pytest.raises(chop_noise.EstimateError):
        density(0.5)
    with pytest.raises(chop_noise.EstimateError):
        density(0.0)


def test_too_few_harmonics_refused():
    frequencies = [10 ** (n / 5) for n in range(0, 41)]
    values = [50.0] * len(frequencies)
    with pytest.raises(chop_noise.EstimateError):
        chop_noise.chopper_mode(frequencies, values, values, [1e8])


# split by nets

def kit_device(path, kind):
    leaf = {"nmos": "nsg13_hv_nmos", "pmos": "nsg13_hv_pmos", "rppd": "nr1"}[kind]
    return f"n.{path}.{leaf}"


HIERARCHICAL_INSIDE = [kit_device(f"xa.x2.x1.{name}", kind) for name, kind in [
    ("xm1", "pmos"), ("xm2", "pmos"), ("xm3", "nmos"), ("xm4", "nmos"),
    ("xm1c", "pmos"), ("xm2c", "pmos"), ("xm3c", "nmos"), ("xm4c", "nmos"),
    ("xch2.xs1a", "nmos"), ("xch2.xs1b", "nmos"), ("xch2.xs2a", "nmos"), ("xch2.xs2b", "nmos")]]
HIERARCHICAL_OUTSIDE = [kit_device(f"xa.x2.{name}", kind) for name, kind in [
    ("x1.xm5", "pmos"), ("x1.xch1.xs1a", "nmos"), ("x1.xch1.xs1b", "nmos"),
    ("x1.xch1.xs2a", "nmos"), ("x1.xch1.xs2b", "nmos"), ("xm6", "nmos"), ("xrz", "rppd")]]
HIERARCHICAL_OUTSIDE += ["r.xa.rf", "r.xa.rg", "rclk"]

FLAT_INSIDE = [kit_device(f"xa.x2.x{k}", "pmos" if k in (3, 12, 16, 18) else "nmos")
               for k in (1, 3, 5, 7, 9, 11, 12, 14, 16, 17, 18, 19)]
FLAT_OUTSIDE = [kit_device(f"xa.x2.x{k}", kind) for k, kind in [
    (0, "nmos"), (2, "nmos"), (4, "pmos"), (6, "nmos"), (8, "rppd"), (10, "nmos"),
    (13, "nmos"), (15, "pmos")]]
FLAT_OUTSIDE += ["r.xa.rf", "r.xa.rg", "rclk"]


@pytest.mark.parametrize("case, inside, outside", [
    ("chop_noise_hierarchical.spice", HIERARCHICAL_INSIDE, HIERARCHICAL_OUTSIDE),
    ("chop_noise_flat.spice", FLAT_INSIDE, FLAT_OUTSIDE),
])
def test_split_by_nets(case, inside, outside):
    netlist = chop_noise.Netlist([(CASES / case).read_text()])
    devices = sorted(inside + outside)
    found_inside, found_outside = chop_noise.split(devices, netlist, chop_noise.chopped_nets("x1"))
    assert sorted(found_inside) == sorted(inside)
    assert sorted(found_outside) == sorted(outside)


@pytest.mark.parametrize("node", chop_noise.CHOPPED_NODES)
def test_split_refuses_an_unreached_node(node):
    # Renaming one chopped node's net leaves no device on it.
    text = (CASES / "chop_noise_hierarchical.spice").read_text()
    text = re.sub(rf"(?<=\s){node}(?=\s)", f"{node}_renamed", text)
    netlist = chop_noise.Netlist([text])
    devices = sorted(HIERARCHICAL_INSIDE + HIERARCHICAL_OUTSIDE)
    with pytest.raises(chop_noise.EstimateError, match=f"{node} node"):
        chop_noise.split(devices, netlist, chop_noise.chopped_nets("x1"))


def test_split_mirror_outside_the_chopper():
    # With the mirror's cascodes on g and n1, the mirror no longer reaches left or right.
    text = (CASES / "chop_noise_hierarchical.spice").read_text()
    text = text.replace("XM3C left vcn", "XM3C g vcn").replace("XM4C right vcn", "XM4C n1 vcn")
    netlist = chop_noise.Netlist([text])
    mirror = [kit_device(f"xa.x2.x1.{name}", "nmos") for name in ("xm3", "xm4", "xm3c", "xm4c")]
    devices = sorted(HIERARCHICAL_INSIDE + HIERARCHICAL_OUTSIDE)
    found_inside, found_outside = chop_noise.split(devices, netlist, chop_noise.chopped_nets("x1"))
    assert sorted(found_inside) == sorted(set(HIERARCHICAL_INSIDE) - set(mirror))
    assert sorted(found_outside) == sorted(HIERARCHICAL_OUTSIDE + mirror)


def test_stage1_instance_from_the_schematic():
    text = (CASES / "chop_noise_hierarchical.spice").read_text()
    assert chop_noise.stage1_instance(text) == "x1"
    with pytest.raises(chop_noise.EstimateError):
        chop_noise.stage1_instance((CASES / "chop_noise_flat.spice").read_text())


def test_terminals_follow_ports_up():
    netlist = chop_noise.Netlist([(CASES / "chop_noise_hierarchical.spice").read_text()])
    assert netlist.terminals(kit_device("xa.x2.x1.xch2.xs1b", "nmos")) == [
        ("furrow_stage1", "right"), ("furrow_amp", "p1"), ("furrow_core", "n1"), (None, "0")]
    assert netlist.terminals("rclk") == [(None, "clock_source"), (None, "clk")]


@pytest.mark.parametrize("device", [
    "n.xa.x2.x1.xm9.nsg13_hv_nmos",
    "n.xa.x2.x1.xm1.nsg13_hv_pmos.extra",
    "n.xa.x2.x1.xch2",
    "q.xa.q1",
    "r.xa.rf.inner",
])
def test_unreadable_device_refused(device):
    netlist = chop_noise.Netlist([(CASES / "chop_noise_hierarchical.spice").read_text()])
    with pytest.raises(chop_noise.EstimateError):
        netlist.terminals(device)


def test_missing_subcircuit_refused():
    text = (CASES / "chop_noise_hierarchical.spice").read_text()
    start = text.index(".subckt furrow_stage1")
    end = text.index(".ends furrow_stage1") + len(".ends furrow_stage1")
    netlist = chop_noise.Netlist([text[:start] + text[end:]])
    with pytest.raises(chop_noise.EstimateError):
        netlist.terminals(kit_device("xa.x2.x1.xm1", "pmos"))


def test_garbled_netlist_refused():
    with pytest.raises(chop_noise.EstimateError):
        chop_noise.Netlist([(CASES / "garbled.spice").read_text()])


@pytest.mark.parametrize("inside", [[], HIERARCHICAL_INSIDE[:1], HIERARCHICAL_INSIDE[1:2]])
def test_chopped_node_with_no_device_refused(inside):
    netlist = chop_noise.Netlist([(CASES / "chop_noise_hierarchical.spice").read_text()])
    with pytest.raises(chop_noise.EstimateError):
        chop_noise.split(inside + HIERARCHICAL_OUTSIDE, netlist, chop_noise.chopped_nets("x1"))


# the bench on a stand-in amplifier

def run_bench(folder, inside, outside, netlist=None):
    """benches/chop_noise.py as signoff runs it, on the stand-in cells, with its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* stand-in header\n.temp 27\n.param vdd=3.3 chop_inside={inside} "
                      f"chop_outside={outside}\n")
    if netlist is None:
        netlist = folder / "cells.spice"
        netlist.write_text("".join((CASES / name).read_text() for name in (
            "bias_resistor.spice", "clockgen_logic.spice", "chop_noise_core.spice",
            "feedback_resistor.spice", "cparasitic.spice")))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, "benches/chop_noise.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chop_noise") / "tt"
    status, figures = run_bench(folder, 2e3, 500)
    assert status == 0
    return folder, figures


def nv(resistance):
    return math.sqrt(4 * BOLTZMANN * ROOM * resistance) * 1e9


@pytest.mark.parametrize("inside, outside", [(2e3, 500), (500, 2e3)])
def test_bench_white_stand_in(tmp_path, inside, outside):
    status, figures = run_bench(tmp_path / "tt", inside, outside)
    assert status == 0
    whole = nv(inside + outside + 900)
    for name in ("vn_10", "vn_1k", "vn_10_continuous", "vn_1k_continuous"):
        assert figures[name] == pytest.approx(whole, rel=0.01), name
    assert figures["vn_1k_chopped"] == pytest.approx(nv(inside), rel=0.01)
    assert figures["chopped_white"] == pytest.approx(nv(inside), rel=0.01)
    assert figures["chopped_share_1k_pct"] == pytest.approx(
        inside / (inside + outside + 900) * 100, rel=0.01)
    assert figures["devices_inside"] == 6
    assert figures["devices_outside"] == 5


@pytest.mark.parametrize("broken", ["missing.spice", "garbled.spice"])
def test_bench_broken_netlist_fails(tmp_path, broken):
    status, figures = run_bench(tmp_path / "tt", 2e3, 500, netlist=CASES / broken)
    assert status != 0
    assert "vn_1k" not in figures


STEPS = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
         "Note: Starting true gmin stepping", "Warning: True gmin stepping failed",
         "Note: Starting source stepping"]


@pytest.mark.parametrize("lines, passes", [
    (STEPS + ["Note: Source stepping completed"], True),
    (STEPS + ["Warning: source stepping failed", "Note: Transient op started",
              "Note: Transient op finished successfully"], True),
    (STEPS + ["Warning: source stepping failed"], False),
    (STEPS + ["Note: Source stepping completed", "Error: no such vector inoise_spectrum"], False),
    (STEPS + ["Note: Source stepping completed", "NOISE operating point failed -"], False),
])
def test_bench_stepping_towards_the_operating_point(lines, passes):
    log = "\n".join(lines) + "\n"
    if passes:
        chop_noise_bench.check_stepping(log)
    else:
        with pytest.raises(chop_noise_bench.bench.BenchError):
            chop_noise_bench.check_stepping(log)


@pytest.mark.parametrize("phase, levels, passes", [
    (1, {"supply": 3.0, "out_level": 1.004, "p1_level": 3.0, "p2_level": 0.0}, True),
    (1, {"supply": 3.0, "out_level": 1.004, "p1_level": 1.5, "p2_level": 0.0}, False),
    (1, {"supply": 3.0, "out_level": 1.004, "p1_level": 3.0, "p2_level": 1.5}, False),
    (1, {"supply": 3.0, "out_level": 2.9, "p1_level": 3.0, "p2_level": 0.0}, False),
    (1, {"supply": 3.0, "out_level": 0.1, "p1_level": 3.0, "p2_level": 0.0}, False),
    (2, {"supply": 3.0, "out_level": 1.004, "p1_level": 0.0, "p2_level": 3.0}, True),
    (2, {"supply": 3.0, "out_level": 1.004, "p1_level": 3.0, "p2_level": 0.0}, False),
    (2, {"supply": 3.0, "out_level": 0.1, "p1_level": 0.0, "p2_level": 3.0}, False),
])
def test_bench_operating_point_levels(phase, levels, passes):
    if passes:
        chop_noise_bench.check_levels(levels, phase)
    else:
        with pytest.raises(chop_noise_bench.bench.BenchError):
            chop_noise_bench.check_levels(levels, phase)


@pytest.mark.parametrize("first, second", [(3e-9, 7e-9), (7e-9, 3e-9)])
def test_both_phases_average_power(first, second):
    def estimate(value):
        return {"frequencies": [10, 1e3], "chopper": [value, 2 * value], "chopped": [value, value],
                "continuous": [value, value], "gain": [10, 10]}
    result = chop_noise.both_phases(estimate(first), estimate(second))
    rms = math.sqrt((first ** 2 + second ** 2) / 2)
    assert result["chopper"] == pytest.approx([rms, 2 * rms], rel=1e-9)
    assert result["chopped"] == pytest.approx([rms, rms], rel=1e-9)
    assert result["continuous"] == [first, first]


def test_both_phases_refuses_other_frequencies():
    first = {"frequencies": [10, 1e3], "chopper": [1, 1], "chopped": [1, 1], "gain": [10, 10]}
    with pytest.raises(chop_noise.EstimateError):
        chop_noise.both_phases(first, dict(first, frequencies=[10, 2e3]))


@pytest.mark.parametrize("damage", ["none", "missing", "truncated", "no summary"])
def test_estimate_refuses_damaged_raw(stand_in_run, tmp_path, damage):
    folder, _ = stand_in_run
    raw = tmp_path / "chop_noise_phase1.raw"
    text = (folder / "chop_noise_phase1.raw").read_text()
    if damage == "none":
        raw.write_text(text)
    elif damage == "truncated":
        raw.write_text("\n".join(text.splitlines()[:-7]) + "\n")
    elif damage == "no summary":
        vectors = noise_breakdown.read_raw(folder / "chop_noise_phase1.raw")
        kept = ["frequency", "inoise_spectrum", "onoise_spectrum"]
        lines = ["Title: no summary", "Plotname: Noise Spectral Density Curves", "Flags: real",
                 f"No. Variables: {len(kept)}", f"No. Points: {len(vectors['frequency'])}",
                 "Variables:"]
        lines += [f"\t{k}\t{name}\tunknown" for k, name in enumerate(kept)]
        lines.append("Values:")
        for point in range(len(vectors["frequency"])):
            lines.append(f" {point}\t{vectors[kept[0]][point]}")
            lines += [f"\t{vectors[name][point]}" for name in kept[1:]]
        raw.write_text("\n".join(lines) + "\n")
        assert noise_breakdown.read_raw(raw)["frequency"]
    netlists = [folder / "cells.spice", folder / "furrow_amp_top.spice", folder / "chop_noise_phase1.sp"]
    core = CASES / "chop_noise_hierarchical.spice"
    if damage == "none":
        assert chop_noise.estimate(raw, netlists, core, [10, 1e3])["inside"]
        return
    with pytest.raises((OSError, noise_breakdown.RawError, chop_noise.EstimateError)):
        chop_noise.estimate(raw, netlists, core, [10, 1e3])


# the record

def test_record_from_runs(stand_in_run, tmp_path):
    folder, figures = stand_in_run
    for corner in chop_noise.CORNERS:
        shutil.copytree(folder, tmp_path / corner)
    text = chop_noise.record(tmp_path, CASES / "chop_noise_hierarchical.spice")
    assert text.startswith("# Generated by make chop_noise")
    assert "Chopper mode is an" in text and "estimate from .noise" in text
    rows = [line.split() for line in text.splitlines() if re.match(r"^\s+1e\+03\s", line)]
    assert len(rows) == 1
    values = [float(value) for value in rows[0][1:] if value != "/"]
    expected = figures["vn_1k"]
    assert values == pytest.approx([expected] * 10, rel=2e-3)


def test_record_needs_every_corner(stand_in_run, tmp_path):
    folder, _ = stand_in_run
    shutil.copytree(folder, tmp_path / "tt")
    assert chop_noise.main([str(tmp_path), "--core",
                            str(CASES / "chop_noise_hierarchical.spice")]) == 1
