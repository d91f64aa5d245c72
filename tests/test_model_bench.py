# ==============================================================================
# test_model_bench.py : measures of the model bench on known signals
# ==============================================================================

import math

import numpy as np
import pytest

from huiret import model_bench

VDD = 1.2


def ramp(time, start, stop, low, high):
    return low + (high - low) * np.clip((time - start) / (stop - start), 0.0, 1.0)


# ------------------------------------------------------------------------------
# Read current and capacitance
# ------------------------------------------------------------------------------

def test_mean_current_over_the_window():
    level = np.linspace(VDD, VDD - 0.25, 51)
    drawn = 100e-6 - 200e-6 * (VDD - level)
    assert model_bench.mean_current(level, -drawn, VDD) == pytest.approx(80.0, rel=1e-3)


def test_mean_current_keeps_the_sign():
    level = np.linspace(VDD, VDD - 0.25, 51)
    with pytest.raises(model_bench.BenchError):
        model_bench.mean_current(level, np.full_like(level, 50e-6), VDD)


def test_mean_current_needs_the_whole_window():
    level = np.linspace(VDD, VDD - 0.1, 21)
    with pytest.raises(model_bench.BenchError):
        model_bench.mean_current(level, np.full_like(level, -50e-6), VDD)
    with pytest.raises(model_bench.BenchError):
        model_bench.mean_current(level, np.full(5, -50e-6), VDD)


def test_capacitance_from_the_reactive_current():
    current = 2 * math.pi * 1e8 * 80e-15
    assert model_bench.capacitance(-current, 1e8) == pytest.approx(80.0, rel=1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.capacitance(0.0, 1e8)


def test_slower_side_is_the_smaller_current_over_capacitance():
    assert model_bench.slower_side({"bl": (106.0, 80.0), "blb": (106.0, 86.0)}) == "blb"
    assert model_bench.slower_side({"bl": (90.0, 80.0), "blb": (106.0, 86.0)}) == "bl"


# ------------------------------------------------------------------------------
# Resolve fit
# ------------------------------------------------------------------------------

def test_resolve_fit_recovers_t0_and_tau():
    splits = np.array([0.01, 0.02, 0.04, 0.08, 0.16, 0.3])
    times = 0.3 + 0.05 * np.log(VDD / 2 / splits)
    zero, tau, residual = model_bench.resolve_fit(-splits, times, VDD)
    assert zero == pytest.approx(0.3, abs=1e-9)
    assert tau == pytest.approx(0.05, abs=1e-9)
    assert residual < 1e-9


def test_resolve_fit_rejects_a_short_or_inverted_sweep():
    with pytest.raises(model_bench.BenchError):
        model_bench.resolve_fit([0.1, 0.2, 0.3], [0.4, 0.35, 0.33], VDD)
    with pytest.raises(model_bench.BenchError):
        model_bench.resolve_fit([0.01, 0.3], [0.5, 0.3], VDD)
    splits = np.array([0.01, 0.03, 0.1, 0.3])
    with pytest.raises(model_bench.BenchError):
        model_bench.resolve_fit(splits, 0.3 - 0.05 * np.log(VDD / 2 / splits), VDD)


def test_slower_decision_picks_the_rising_path():
    splits = [size * sign for size in (0.01, 0.03, 0.1, 0.3) for sign in (1, -1)]
    resolve = [0.3 + 0.05 * math.log(VDD / 2 / abs(split)) + (0.1 if split > 0 else 0.0) for split in splits]
    output = [0.16 if split > 0 else 0.18 for split in splits]
    rising, paths = model_bench.slower_decision(splits, resolve, output, 0.0, VDD)
    assert rising
    assert paths[True][0] == pytest.approx(0.4, abs=1e-9)
    assert paths[False][0] == pytest.approx(0.3, abs=1e-9)
    assert paths[True][3] == pytest.approx(0.16)


# ------------------------------------------------------------------------------
# DAC and trim
# ------------------------------------------------------------------------------

def test_dac_figures_in_the_model_convention():
    step, reach, untrimmed = model_bench.dac_figures({0: -40.0, 15: -1.0, 16: 2.0, 31: 45.0})
    assert step == pytest.approx(3.0)
    assert reach == pytest.approx(42.5)
    assert untrimmed == pytest.approx(0.5)


def test_dac_figures_reject_a_falling_dac_or_a_missing_code():
    step, reach, _ = model_bench.dac_figures({0: 40.0, 15: 2.0, 16: -1.0, 31: -45.0})
    assert step == pytest.approx(-3.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_dac(step, reach)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_dac(3.0, -42.5)
    with pytest.raises(model_bench.BenchError):
        model_bench.dac_figures({0: -40.0, 15: -1.0, 31: 45.0})


def test_dac_shift_is_centred_between_15_and_16():
    step, reach = 3.5, 46.5
    unit = 2 * reach / 31
    assert model_bench.dac_shift(15, step, reach) == pytest.approx(-step / 2)
    assert model_bench.dac_shift(16, step, reach) == pytest.approx(step / 2)
    assert model_bench.dac_shift(17, step, reach) - model_bench.dac_shift(16, step, reach) == pytest.approx(unit)
    half_span = (model_bench.dac_shift(31, step, reach) - model_bench.dac_shift(0, step, reach)) / 2
    assert half_span == pytest.approx(15 * unit + step / 2)


def test_trim_code_rounds_to_the_nearest_code():
    step, reach = 3.0, 46.5
    assert model_bench.trim_code(-10.0, step, reach) == 19
    assert model_bench.trim_code(10.0, step, reach) == 12
    assert model_bench.trim_code(1.0, step, reach) == 15
    for untrimmed in np.linspace(-40, 40, 161):
        code = model_bench.trim_code(untrimmed, step, reach)
        assert abs(untrimmed + model_bench.dac_shift(code, step, reach)) <= step / 2 + 1e-9


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def firing_waves(resolve_ns, output_ns, firings=2, late=None):
    time = np.linspace(0, firings * model_bench.FIRING_NS * 1e-9, 20001)
    sense = np.zeros_like(time)
    q = np.zeros_like(time)
    dout = np.zeros_like(time)
    level = 0
    for index in range(firings):
        start = (index * model_bench.FIRING_NS + 1.0) * 1e-9
        sense = np.maximum(sense, ramp(time, start - 50e-12, start + 50e-12, 0, VDD) * (time < start + 2e-9))
        if index == late:
            continue
        new = 1 - level
        decided = start + resolve_ns * 1e-9
        q = np.where(time >= decided - 20e-12, ramp(time, decided - 20e-12, decided + 20e-12,
                                                     VDD * level, VDD * new), q)
        out = decided + output_ns * 1e-9
        dout = np.where(time >= out - 20e-12, ramp(time, out - 20e-12, out + 20e-12, VDD * level, VDD * new), dout)
        level = new
    return {"time": time, "v(sae)": sense, "v(q)": q, "v(dout)": dout}


def test_firing_times_from_sense_enable_and_q():
    resolve, output = model_bench.firing_times(firing_waves(0.4, 0.15), VDD, 2)
    assert resolve == pytest.approx([0.4, 0.4], abs=2e-3)
    assert output == pytest.approx([0.15, 0.15], abs=2e-3)


def test_firing_times_fail_when_q_stays():
    with pytest.raises(model_bench.BenchError):
        model_bench.firing_times(firing_waves(0.4, 0.15, late=1), VDD, 2)


def test_access_delays_from_the_clock_edge():
    time = np.linspace(25e-9, 40e-9, 15001)
    clock = ramp(time, 29.95e-9, 30.05e-9, 0, VDD)
    line = ramp(time, 30.55e-9, 30.65e-9, 0, VDD)
    delays = model_bench.access_delays({"time": time, "v(clk)": clock, "v(wl15)": line}, VDD, 30.0, ["wl15"])
    assert delays["wl15"] == pytest.approx(0.6, abs=2e-3)


def test_access_delays_reject_a_line_already_high():
    time = np.linspace(25e-9, 40e-9, 15001)
    clock = ramp(time, 29.95e-9, 30.05e-9, 0, VDD)
    waves = {"time": time, "v(clk)": clock, "v(sae)": np.full_like(time, VDD)}
    with pytest.raises(model_bench.BenchError):
        model_bench.access_delays(waves, VDD, 30.0, ["sae"])


# ------------------------------------------------------------------------------
# Netlist values and the error
# ------------------------------------------------------------------------------

def test_extracted_cap_sums_the_node_inside_its_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a sae\nC0 sae 0 5f\n.ends other\n"
                       ".subckt sense_slice sae tail vdd\nCw1 sae tail 1.5e-15\nCw2 vdd sae 2.5f\n"
                       "Cw3 tail vdd 9f\n.ends sense_slice\n")
    assert model_bench.extracted_cap(netlist, "sense_slice", "sae") == pytest.approx(4.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.extracted_cap(netlist, "sense_slice", "q")


def test_spice_number_reads_suffixes_and_rejects_garbage():
    assert model_bench.spice_number("11.71f") == pytest.approx(11.71e-15)
    assert model_bench.spice_number("2.5e-15") == pytest.approx(2.5e-15)
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("11.7x")


def test_error_pct():
    assert model_bench.error_pct(1.32, 1.2) == pytest.approx(10.0)
    assert model_bench.error_pct(1.08, 1.2) == pytest.approx(10.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(1.0, 0.0)
