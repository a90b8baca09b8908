# The switch bench on resistor stand-ins with known answers, in place of the input chopper

import math
from pathlib import Path

import pytest

from test_benches import instance, run_bench

ROOT = Path(__file__).resolve().parent.parent
FIGURES = {"ch1_ohm", "noise_ratio"}


# on-resistance and noise of a resistor

@pytest.mark.parametrize("ohm", [47.0, 130.0])
def test_switch_resistor(tmp_path, ohm):
    figures = run_bench("switch", {"furrow_input_chopper": "switch_resistor.spice"},
                        {"switch_ohm": ohm, "switch_noisy": 1}, tmp_path)
    assert figures["ch1_ohm"] == pytest.approx(ohm, rel=0.005)
    assert figures["noise_ratio"] == pytest.approx(1, rel=0.01)


def test_switch_noiseless_resistor(tmp_path):
    figures = run_bench("switch", {"furrow_input_chopper": "switch_resistor.spice"},
                        {"switch_ohm": 82.0, "switch_noisy": 0}, tmp_path)
    assert figures["ch1_ohm"] == pytest.approx(82.0, rel=0.005)
    assert figures["noise_ratio"] == pytest.approx(0, abs=0.01)


def test_switch_half_noise(tmp_path):
    figures = run_bench("switch", {"furrow_input_chopper": "switch_shared.spice"},
                        {"switch_ohm": 82.0}, tmp_path)
    assert figures["ch1_ohm"] == pytest.approx(82.0, rel=0.005)
    assert figures["noise_ratio"] == pytest.approx(1 / math.sqrt(2), rel=0.01)


# missing and garbled cells

@pytest.mark.parametrize("cell", ["furrow_input_chopper", "furrow_clockgen"])
@pytest.mark.parametrize("broken", ["missing.spice", "garbled.spice"])
def test_switch_broken_cell_gives_no_figure(tmp_path, cell, broken):
    stand_ins = {"furrow_input_chopper": "switch_resistor.spice", cell: broken}
    figures = run_bench("switch", stand_ins, {"switch_ohm": 82.0, "switch_noisy": 1}, tmp_path)
    assert not FIGURES & set(figures)


# the bench's switch against the one in the stage

def test_switch_matches_stage():
    bench = instance(ROOT / "benches" / "switch.sp", "XCH1")
    stage = instance(ROOT / "cells" / "furrow_stage1.spice", "XCH1")
    assert bench[0] == "furrow_input_chopper"
    assert bench == stage
