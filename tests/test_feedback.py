# The feedback bench on ideal resistor networks with known totals and ratios, in place of the network

import pytest

from test_benches import run_bench

FIGURES = {"total_kohm", "ratio"}


@pytest.mark.parametrize("stand_in, rf, rg", [("feedback_resistor.spice", 9.0, 1.0),
                                              ("feedback_unequal.spice", 7.2, 1.6)])
@pytest.mark.parametrize("vdd", [3.0, 3.3, 3.6])
def test_feedback_total_and_ratio(tmp_path, stand_in, rf, rg, vdd):
    figures = run_bench("feedback", {"furrow_feedback": stand_in}, {"vdd": vdd}, tmp_path)
    # 0.1 % catches a factor of 2 in either resistor, and a swap of R_f and R_g turns the ratio upside down.
    assert figures["total_kohm"] == pytest.approx(rf + rg, rel=1e-3)
    assert figures["ratio"] == pytest.approx(rf / rg, rel=1e-3)


@pytest.mark.parametrize("broken", ["missing.spice", "garbled.spice"])
def test_broken_network_gives_no_figure(tmp_path, broken):
    figures = run_bench("feedback", {"furrow_feedback": broken}, {"vdd": 3.3}, tmp_path)
    assert not FIGURES & set(figures)
