# ==============================================================================
# test_model.py : read access of the real-number model against its equations
# ==============================================================================

import math
import shutil

import pytest

from huiret import model_run
from huiret.model_run import ModelError
from test_trim_ctrl import expected_code

BITS = 5
MID = 1 << (BITS - 1)
FLOOR_V = 1.0e-6

PARAMETERS = {
    "VDD_V": 1.08,
    "I_CELL_UA": 18.0,
    "C_BL_FF": 80.0,
    "T_WL_NS": 0.95,
    "T_SAE_NS": 1.55,
    "T_0_NS": 0.16,
    "TAU_NS": 0.045,
    "T_OUT_NS": 0.25,
    "DAC_STEP_MV": 2.9,
    "DAC_REACH_MV": 44.0,
    "OFFSET_MV": [-12.4, 7.7, 0.3, -3.1, 15.2, -30.5, 22.0, -0.6],
}


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def shift_mv(parameters, code, half):
    unit = 2 * parameters["DAC_REACH_MV"] / 31
    step = parameters["DAC_STEP_MV"]
    value = unit * (code & 15) + (step + 15 * unit if code & 16 else 0.0) - (15 * unit + step / 2)
    return value - (unit / 2 if half else 0.0)


def trimmed_code(parameters, offset):
    code = MID
    for k in reversed(range(BITS)):
        if offset + shift_mv(parameters, code, True) > 0:
            code &= ~(1 << k)
        if k:
            code |= 1 << (k - 1)
    return code


def access_ns(parameters):
    """Worst clk-to-dout time over every amplifier reading a 1 and a 0."""
    split = 1000 * parameters["I_CELL_UA"] * max(0.0, parameters["T_SAE_NS"] - parameters["T_WL_NS"]) \
        / parameters["C_BL_FF"]
    worst = 0.0
    for offset in parameters["OFFSET_MV"]:
        residual = offset + shift_mv(parameters, trimmed_code(parameters, offset), False)
        for sign in (1, -1):
            magnitude = max(abs(residual + sign * split) / 1000, FLOOR_V)
            resolve = parameters["T_0_NS"] + parameters["TAU_NS"] * math.log(parameters["VDD_V"] / 2 / magnitude)
            worst = max(worst, parameters["T_SAE_NS"] + resolve + parameters["T_OUT_NS"])
    return worst


def changed(name, factor):
    parameters = dict(PARAMETERS)
    parameters[name] *= factor
    return parameters


def require(simulator):
    tools = {"icarus": ("iverilog", "vvp"), "verilator": ("verilator",)}[simulator]
    for tool in tools:
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


# ------------------------------------------------------------------------------
# Access
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [-47.0, -15.5, -3.0, -0.2, 0.0, 0.4, 8.0, 29.9, 47.0])
def test_search_matches_sequencer_reference(offset):
    # with the mid-code step equal to a unit the DAC is the reference's
    ideal = dict(PARAMETERS, DAC_STEP_MV=2 * PARAMETERS["DAC_REACH_MV"] / 31)
    unit = ideal["DAC_STEP_MV"]
    assert trimmed_code(ideal, offset) == expected_code(offset / unit)


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_access_follows_equation(tmp_path, simulator):
    require(simulator)
    figures = model_run.run(simulator, PARAMETERS, tmp_path)
    assert "Warning" not in (tmp_path / "compile.log").read_text()
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(access_ns(PARAMETERS), abs=1e-3)


def test_scalar_offsets_match_list(tmp_path):
    require("icarus")
    parameters = {name: value for name, value in PARAMETERS.items() if name != "OFFSET_MV"}
    parameters.update({f"OFFSET{index}_MV": value for index, value in enumerate(PARAMETERS["OFFSET_MV"])})
    assert model_run.run("icarus", parameters, tmp_path) == model_run.run("icarus", PARAMETERS, tmp_path / "list")


@pytest.mark.parametrize("name, faster", [("I_CELL_UA", True), ("C_BL_FF", False)])
def test_access_direction(tmp_path, name, faster):
    require("icarus")
    base = model_run.run("icarus", PARAMETERS, tmp_path / "base")["access_ns"]
    moved = model_run.run("icarus", changed(name, 2.0), tmp_path / "moved")["access_ns"]
    assert (moved < base) == faster
    assert moved == pytest.approx(access_ns(changed(name, 2.0)), abs=1e-3)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_failed_compile_raises(tmp_path, monkeypatch):
    require("icarus")
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (;\nendmodule\n")
    monkeypatch.setattr(model_run, "SOURCES", model_run.SOURCES + [broken])
    with pytest.raises(ModelError, match="compile failed"):
        model_run.run("icarus", PARAMETERS, tmp_path / "run")


def test_missing_parameter_raises(tmp_path):
    parameters = dict(PARAMETERS)
    del parameters["TAU_NS"]
    with pytest.raises(ModelError, match="TAU_NS"):
        model_run.run("icarus", parameters, tmp_path)


def test_unknown_simulator_raises(tmp_path):
    with pytest.raises(ModelError):
        model_run.run("xcelium", PARAMETERS, tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "error: no ready\n",
    "access_ns = 1.234567\n",
    "access_ns = 1.2O\nerrors = 0\n",
    "access_ns = 1.234567\nerrors = 0\nerrors = 0\n",
    "access_ns = 1.234567\nerrors = 0\nsplit_mv = 12\n",
])
def test_garbled_output_raises(text):
    with pytest.raises(ModelError):
        model_run.parse(text)


def test_good_output_parses():
    text = "access_ns = 1.234567\nerrors = 0\naccess_tb.sv:110: $finish called at 580000000 (1fs)\n"
    assert model_run.parse(text) == {"access_ns": 1.234567, "errors": 0.0}
