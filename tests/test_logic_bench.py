# ==============================================================================
# test_logic_bench.py : logic and reset benches and their planted fault
# ==============================================================================

import pathlib
import shutil
import subprocess

import pytest

from huiret import logic_bench
from huiret.logic_bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests/faults/inverted_decision.patch"


def copy_tree(folder):
    for name in ("rtl", "model"):
        shutil.copytree(ROOT / name, folder / name)
    return folder


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def test_logic_bench_passes(tmp_path):
    figures, _ = logic_bench.simulate("logic", tmp_path)
    assert figures == {"errors": 0, "trim_cycles": 42}


def test_reset_bench_passes(tmp_path):
    figures, _ = logic_bench.simulate("reset", tmp_path)
    assert figures == {"unknown_outputs": 0}


def test_inverted_decision_is_caught(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree, check=True, capture_output=True)
    figures, _ = logic_bench.simulate("logic", tmp_path, root=tree)
    assert figures["errors"] > 0


@pytest.mark.parametrize("register", ["step      <= TRIAL_DATA;", "fire      <= 1'b0;", "done      <= 1'b0;"])
def test_register_without_reset_is_caught(tmp_path, register):
    tree = copy_tree(tmp_path / "tree")
    source = tree / "rtl/trim_ctrl.sv"
    text = source.read_text()
    assert text.count(register) == 1
    source.write_text(text.replace(register, ""))
    figures, _ = logic_bench.simulate("reset", tmp_path, root=tree)
    assert figures["unknown_outputs"] > 0


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "errors = 0\n",
    "errors = 0\ntrim_cycles = 4x\n",
    "errors = 0\nerrors = 1\ntrim_cycles = 42\n",
])
def test_garbled_output_raises(text):
    with pytest.raises(BenchError):
        logic_bench.parse(text, ("errors", "trim_cycles"))
