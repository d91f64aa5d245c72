# ==============================================================================
# test_trim_bench.py : trim figures from known logs
# ==============================================================================

import pathlib

import pytest

from huiret import offset, trim_bench

CASES = pathlib.Path(__file__).parent / "cases"


def figures(name):
    return trim_bench.figures((CASES / name).read_text())


# ------------------------------------------------------------------------------
# Known logs, offset of either sign
# ------------------------------------------------------------------------------

def test_negative_offset():
    found = figures("trim_good.log")
    assert found["untrimmed_mv"] == pytest.approx(12.3047)
    assert found["offset_mv"] == pytest.approx(1.46484)
    # 44.92 - (-12.30) = 57.23 of reach, less 12.30
    assert found["range_margin_mv"] == pytest.approx(44.9219)
    assert found["code"] == 19


def test_positive_offset():
    found = figures("trim_positive.log")
    assert found["untrimmed_mv"] == pytest.approx(12.0117)
    assert found["offset_mv"] == pytest.approx(0.976562)
    # 12.01 - (-40.04) = 52.05 of reach, less 12.01
    assert found["range_margin_mv"] == pytest.approx(40.0391)
    assert found["code"] == 13


def test_short_reach_is_negative():
    text = "untrimmed_mv = 30.0\ncode = 31\nfinal_mv = 6.0\nend_mv = 6.0\n"
    assert trim_bench.figures(text)["range_margin_mv"] == pytest.approx(-6.0)


# ------------------------------------------------------------------------------
# Missing or garbled logs
# ------------------------------------------------------------------------------

def test_missing_code():
    with pytest.raises(trim_bench.TrimError, match="no code"):
        figures("trim_no_code.log")


def test_code_out_of_range():
    text = "untrimmed_mv = 1.0\ncode = 32\nfinal_mv = 1.0\nend_mv = 40.0\n"
    with pytest.raises(trim_bench.TrimError, match="not a 5-bit code"):
        trim_bench.figures(text)


def test_garbled_offset():
    with pytest.raises(offset.OffsetError, match="garbled"):
        figures("trim_garbled.log")


def test_missing_end_offset():
    text = "untrimmed_mv = 1.0\ncode = 16\nfinal_mv = 1.0\n"
    with pytest.raises(offset.OffsetError, match="no offset printed for end"):
        trim_bench.figures(text)

