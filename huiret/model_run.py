# ==============================================================================
# model_run.py : access of the real-number model in Icarus or Verilator
# ==============================================================================

import math
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/trim_ctrl.sv", ROOT / "model/huiret.sv", ROOT / "model/access_tb.sv"]

NAMES = ["VDD_V", "I_CELL_UA", "C_BL_FF", "T_WL_NS", "T_SAE_NS", "T_0_NS", "TAU_NS",
         "T_OUT_NS", "DAC_STEP_MV", "DAC_REACH_MV"]
SLICES = 8
FIGURES = ("access_ns", "errors")
TIMEOUT_S = 300


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def offsets(parameters):
    """The eight untrimmed offsets, from OFFSET_MV (a list) or OFFSET0_MV to
    OFFSET7_MV."""
    if "OFFSET_MV" in parameters:
        values = list(parameters["OFFSET_MV"])
        if len(values) != SLICES:
            raise ModelError(f"OFFSET_MV holds {len(values)} values, not {SLICES}")
        return values
    try:
        return [parameters[f"OFFSET{slice_index}_MV"] for slice_index in range(SLICES)]
    except KeyError as error:
        raise ModelError(f"no offset {error}") from None


def header(parameters):
    """model_params.svh: one localparam a parameter. Icarus takes no real
    array parameter, so the offsets are eight scalars."""
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError("missing parameters: " + ", ".join(missing))
    values = [(name, parameters[name]) for name in NAMES]
    values += [(f"OFFSET{index}_MV", value) for index, value in enumerate(offsets(parameters))]
    lines = []
    for name, value in values:
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
        lines.append(f"localparam real {name:<12} = {value!r};")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def parse(text):
    """access_ns and errors from the testbench's printout; any other line of
    the form 'name = value' is garbled."""
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        match = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", line.strip())
        if not match or match.group(1) not in FIGURES or match.group(1) in figures:
            raise ModelError(f"garbled line '{line}'")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ModelError(f"garbled line '{line}'") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError("no " + " or ".join(missing) + " in the output")
    return figures


# ------------------------------------------------------------------------------
# Simulators
# ------------------------------------------------------------------------------

def execute(command, folder, step, timeout=TIMEOUT_S):
    """Runs one step in folder with its log there; a failed step raises."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"{step} failed: {error}") from None
    (folder / f"{step}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{step} failed with exit {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def run(simulator, parameters, folder):
    """Compiles and runs access_tb around the model with these parameters in
    folder, and returns access_ns and errors as floats."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.svh").write_text(header(parameters))
    sources = [str(path) for path in SOURCES]

    if simulator == "icarus":
        image = folder / "access_tb.vvp"
        execute(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "access_tb", "-o", str(image)] + sources,
                folder, "compile")
        output = execute(["vvp", "-n", str(image)], folder, "run")
    elif simulator == "verilator":
        build = folder / "verilator"
        execute(["verilator", "--binary", "--timing", "-j", "1", "-I" + str(folder), "--top-module", "access_tb",
                 "--Mdir", str(build), "-o", "access_tb"] + sources, folder, "compile")
        output = execute([str(build / "access_tb")], folder, "run")
    else:
        raise ModelError(f"unknown simulator '{simulator}'")

    return parse(output)
