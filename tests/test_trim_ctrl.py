# ==============================================================================
# test_trim_ctrl.py : trim search and upset recovery in Icarus
# ==============================================================================

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    image = tmp_path_factory.mktemp("trim_ctrl") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/trim_ctrl.sv"),
                    str(ROOT / "tests/cases/trim_ctrl_tb.sv")], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.M))


def test_search_finds_every_code_and_survives_upsets(result):
    assert result.get("errors") == "0"


def test_search_within_budget(result):
    assert 30 <= int(result["trim_cycles"]) <= 40
