# ==============================================================================
# test_snm.py : butterfly squares and the snm bench's pairing
# ==============================================================================

import pathlib

import numpy as np
import pytest

from huiret import snm, snm_bench

CASES = pathlib.Path(__file__).parent / "cases"
SWEEP = np.linspace(0.0, 1.0, 1001)
GAIN = 4.0


def inverter(x, shift=0.0, gain=GAIN):
    """Piecewise-linear inverter on a 1 V supply, trip point at 0.5 + shift."""
    return np.clip(0.5 - gain * (x - 0.5 - shift), 0.0, 1.0)


def expected(shift, gain=GAIN):
    """Lobes of a butterfly whose forward curve trips shift above the backward one.

    With h = 0.5 / gain, the upper lobe is 0.5 - h + shift / (gain + 1) and
    the lower one 0.5 - h - shift gain / (gain + 1), for 0 <= shift < h.
    """
    half = 0.5 / gain
    return 0.5 - half + shift / (gain + 1), 0.5 - half - shift * gain / (gain + 1)


# ------------------------------------------------------------------------------
# Known squares
# ------------------------------------------------------------------------------

def test_ideal_pair_has_half_supply_square():
    step = inverter(SWEEP, gain=1e4)
    upper, lower = snm.lobes((SWEEP, step), (SWEEP, step))
    assert upper == pytest.approx(0.5, abs=2e-3)
    assert lower == pytest.approx(0.5, abs=2e-3)


def test_finite_gain_pair():
    curve = inverter(SWEEP)
    assert snm.lobes((SWEEP, curve), (SWEEP, curve)) == pytest.approx((0.375, 0.375), abs=1e-6)


def test_shifted_forward_curve():
    lobes = snm.lobes((SWEEP, inverter(SWEEP, 0.1)), (SWEEP, inverter(SWEEP)))
    assert lobes == pytest.approx(expected(0.1), abs=1e-6)
    assert lobes == pytest.approx((0.395, 0.295), abs=1e-6)


def test_shifted_backward_curve_mirrors_the_lobes():
    lobes = snm.lobes((SWEEP, inverter(SWEEP)), (SWEEP, inverter(SWEEP, 0.1)))
    assert lobes == pytest.approx(expected(0.1)[::-1], abs=1e-6)


def test_unequal_lobes_pick_the_smaller_in_both_orders():
    forward = snm.snm((SWEEP, inverter(SWEEP, 0.1)), (SWEEP, inverter(SWEEP)))
    backward = snm.snm((SWEEP, inverter(SWEEP)), (SWEEP, inverter(SWEEP, 0.1)))
    assert forward == pytest.approx(0.295, abs=1e-6)
    assert backward == pytest.approx(0.295, abs=1e-6)


def test_lost_lobe_gives_zero():
    upper, lower = snm.lobes((SWEEP, inverter(SWEEP, 0.7)), (SWEEP, inverter(SWEEP)))
    assert lower == 0.0
    assert upper > 0.4


def test_square_scales_with_supply():
    curve = 1.2 * inverter(SWEEP)
    sweep = 1.2 * SWEEP
    assert snm.snm((sweep, curve), (sweep, curve)) == pytest.approx(0.45, abs=1e-6)


# ------------------------------------------------------------------------------
# Bad curves
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("forward, message", [
    ((SWEEP, inverter(SWEEP)[:-1]), "one length"),
    ((SWEEP[:4], inverter(SWEEP[:4])), "at least 5"),
    ((SWEEP, np.where(SWEEP > 0.5, np.nan, 1.0)), "not finite"),
    ((SWEEP[::-1], inverter(SWEEP[::-1])), "not strictly increasing"),
    ((SWEEP, SWEEP * 1.5), "not an inverting"),
])
def test_bad_curve_fails(forward, message):
    with pytest.raises(snm.CurveError, match=message):
        snm.lobes(forward, (SWEEP, inverter(SWEEP)))


def test_curves_that_do_not_overlap_fail():
    far = (SWEEP + 5.0, inverter(SWEEP))
    with pytest.raises(snm.CurveError, match="overlap"):
        snm.lobes(far, (SWEEP, inverter(SWEEP)))


# ------------------------------------------------------------------------------
# Sweep tables
# ------------------------------------------------------------------------------

COLUMNS = ["v-sweep", "v(x1.b)", "v(x1.d)"]


def test_table_reads_named_columns():
    table = snm.load_table(CASES / "snm_sweep.txt", COLUMNS)
    assert table["v-sweep"].tolist() == pytest.approx([0.0, 0.3, 0.6, 0.9, 1.2])
    assert table["v(x1.b)"][2] == pytest.approx(0.1510991)


@pytest.mark.parametrize("name, message", [
    ("snm_garbled.txt", "row 4 is not numbers"),
    ("snm_short.txt", "at least 5"),
    ("snm_no_column.txt", r"column v\(x1.d\) missing"),
    ("snm_ragged.txt", "row 4 has 2 values for 3 columns"),
    ("snm_absent.txt", "missing"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(snm.CurveError, match=message):
        snm.load_table(CASES / name, COLUMNS)


# ------------------------------------------------------------------------------
# Node pairs of the bench
# ------------------------------------------------------------------------------

def cell_curves(shift_node=None, shift=0.0):
    """Sweeps x (a and c driven) and y (b and d driven) of an ideal cell."""
    outputs = {}
    for node in "abcd":
        outputs[node] = inverter(SWEEP, shift if node == shift_node else 0.0)
    return {"x": (SWEEP, {"b": outputs["b"], "d": outputs["d"]}),
            "y": (SWEEP, {"a": outputs["a"], "c": outputs["c"]})}


def test_pairs_use_the_right_halves():
    # A shifted c changes only the pairs b-c (c driven from b) and c-d
    # (c driving d), with the lobes the other way round.
    result = snm_bench.margins(cell_curves("c", 0.1))
    wide, narrow = expected(0.1)
    assert result["ab"] == pytest.approx((0.375, 0.375), abs=1e-6)
    assert result["da"] == pytest.approx((0.375, 0.375), abs=1e-6)
    assert result["bc"] == pytest.approx((wide, narrow), abs=1e-6)
    assert result["cd"] == pytest.approx((narrow, wide), abs=1e-6)


def test_every_node_reaches_the_worst():
    for node in "abcd":
        result = snm_bench.margins(cell_curves(node, 0.1))
        assert snm_bench.worst(result) == pytest.approx(0.295, abs=1e-6)


def test_worst_over_pairs_in_both_orders():
    assert snm_bench.worst({"ab": (0.3, 0.4), "bc": (0.25, 0.5)}) == 0.25
    assert snm_bench.worst({"ab": (0.25, 0.5), "bc": (0.3, 0.4)}) == 0.25
    assert snm_bench.worst({"ab": (0.4, 0.2), "bc": (0.3, 0.3)}) == 0.2


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(snm.CurveError, match="missing"):
        snm_bench.curves(tmp_path, "hold")
