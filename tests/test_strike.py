# ==============================================================================
# test_strike.py : strike current, upset judging and threshold search
# ==============================================================================

import pathlib
import shutil

import numpy as np
import pytest

from huiret import snm, spice, strike, strike_bench

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2
WINDOWS = (strike_bench.FIRST - strike_bench.AHEAD, strike_bench.SECOND - strike_bench.AHEAD)


# ------------------------------------------------------------------------------
# Strike current
# ------------------------------------------------------------------------------

def test_peak_carries_the_charge():
    amplitude = strike.peak(10e-15, 20e-12, 200e-12)
    assert amplitude == pytest.approx(55.556e-6, rel=1e-4)

    time = np.linspace(0.0, 3e-9, 300001)
    current = amplitude * (np.exp(-time / 200e-12) - np.exp(-time / 20e-12))
    charge = np.sum((current[1:] + current[:-1]) / 2 * np.diff(time))
    assert charge == pytest.approx(10e-15, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(200e-12, 20e-12), (20e-12, 20e-12), (0.0, 200e-12)])
def test_peak_rejects_bad_time_constants(rise, fall):
    with pytest.raises(strike.StrikeError, match="fall > rise > 0"):
        strike.peak(10e-15, rise, fall)


def test_source_points_the_current_at_the_upset():
    rising = strike_bench.source("ib", "x1.b", 0, 10e-15, 1e-9)
    falling = strike_bench.source("ia", "x1.a", 1, 10e-15, 6e-9)
    assert rising.split()[1:3] == ["0", "x1.b"]
    assert falling.split()[1:3] == ["x1.a", "0"]
    assert "5.555556e-05" in rising


# ------------------------------------------------------------------------------
# Node levels
# ------------------------------------------------------------------------------

def test_level_interpolates():
    assert strike.level([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 1.5) == pytest.approx(0.5)


@pytest.mark.parametrize("times, wave, at, message", [
    ([0.0, 1.0], [0.0, 1.0], 2.0, "outside"),
    ([0.0, 1.0], [0.0, np.nan], 0.5, "not finite"),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 1.0], 0.5, "not increasing"),
    ([0.0], [0.0], 0.0, "2 points"),
])
def test_level_rejects_bad_waves(times, wave, at, message):
    with pytest.raises(strike.StrikeError, match=message):
        strike.level(times, wave, at)


def test_mid_rail_guard():
    levels = {"a": 1.2, "b": 0.0, "c": 0.6, "d": 0.11}
    assert strike.mid_rail(levels, VDD) == ["c"]
    assert strike.mid_rail({"a": 0.13, "b": 1.07}, VDD) == ["a", "b"]
    assert strike.mid_rail({"a": 1.09, "b": 0.11}, VDD) == []


def test_kept_needs_every_node_at_its_rail():
    stored = strike_bench.pattern(1)
    assert strike.kept({"a": 1.2, "b": 0.0, "c": 1.2, "d": 0.0}, stored, VDD)
    assert not strike.kept({"a": 0.0, "b": 1.2, "c": 0.0, "d": 1.2}, stored, VDD)
    assert not strike.kept({"a": 1.2, "b": 0.0, "c": 0.7, "d": 0.0}, stored, VDD)
    assert strike.kept({"a": 0.0, "b": 1.2, "c": 0.0, "d": 1.2}, strike_bench.pattern(0), VDD)
    with pytest.raises(strike.StrikeError, match="node d"):
        strike.kept({"a": 1.2, "b": 0.0, "c": 1.2}, stored, VDD)


# ------------------------------------------------------------------------------
# Threshold search
# ------------------------------------------------------------------------------

def test_search_finds_a_known_threshold():
    calls = []

    def trial(charges):
        calls.append(charges.copy())
        return charges >= 7.3

    found = strike.search(trial, 0.0, 100.0, 0.05)
    assert found[0] == pytest.approx(7.3, abs=0.05)
    assert found[0] >= 7.3
    assert len(calls) == 2 + int(np.ceil(np.log2(100.0 / 0.05)))


@pytest.mark.parametrize("thresholds", [(3.0, 9.0), (9.0, 3.0)])
def test_search_keeps_each_threshold_apart(thresholds):
    limit = np.array(thresholds)
    found = strike.search(lambda charges: charges >= limit, [0.0, 0.0], [100.0, 100.0], 0.01)
    assert found == pytest.approx(limit, abs=0.01)
    assert found.min() == pytest.approx(3.0, abs=0.01)


def test_search_needs_a_bracket():
    with pytest.raises(strike.StrikeError, match="high end"):
        strike.search(lambda charges: charges >= 200.0, 0.0, 100.0, 0.1)
    with pytest.raises(strike.StrikeError, match="low end"):
        strike.search(lambda charges: charges >= -1.0, 0.0, 100.0, 0.1)
    with pytest.raises(strike.StrikeError, match="low < high"):
        strike.search(lambda charges: charges >= 1.0, 5.0, 5.0, 0.1)


def test_search_rejects_a_bad_trial():
    with pytest.raises(strike.StrikeError, match="one bool each"):
        strike.search(lambda charges: charges, 0.0, 100.0, 0.1)


# ------------------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------------------

def table(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "strike.txt")
    return strike_bench.read(tmp_path, ["x1"])


def test_held_cell_is_kept(tmp_path):
    assert strike_bench.judge(table(tmp_path, "strike_held.txt"), "x1", 1, VDD, WINDOWS, strike_bench.END)


def test_flipped_cell_is_lost(tmp_path):
    assert not strike_bench.judge(table(tmp_path, "strike_flipped.txt"), "x1", 1, VDD, WINDOWS, strike_bench.END)


def test_mid_rail_cell_stops_the_bench(tmp_path):
    with pytest.raises(spice.SimulationError, match="between the rails at 0.99 ns"):
        strike_bench.judge(table(tmp_path, "strike_mid_rail.txt"), "x1", 1, VDD, WINDOWS, strike_bench.END)


def test_garbled_table_fails(tmp_path):
    with pytest.raises(snm.CurveError, match="row 5 has"):
        table(tmp_path, "strike_garbled.txt")


def test_truncated_table_fails(tmp_path):
    with pytest.raises(strike.StrikeError, match="outside"):
        strike_bench.judge(table(tmp_path, "strike_truncated.txt"), "x1", 1, VDD, WINDOWS, strike_bench.END)
