# ==============================================================================
# test_rw_post.py : figures of the read and write bench on known waveforms
# ==============================================================================

import numpy as np
import pytest

from huiret import rw_post

VDD = 1.2
PERIOD = 10.0


def ramp(time, start, stop, low, high):
    """A straight edge from low to high between start and stop (seconds)."""
    return low + (high - low) * np.clip((time - start) / (stop - start), 0.0, 1.0)


def waves(dout_edges, value_before=0, value_after=1):
    time = np.linspace(0, 60e-9, 60001)
    clock = np.zeros_like(time)
    for edge in (10e-9, 20e-9, 30e-9, 40e-9, 50e-9):
        clock = np.maximum(clock, ramp(time, edge - 50e-12, edge + 50e-12, 0, VDD)
                           * (time < edge + 5e-9 - 50e-12))
    found = {"time": time, "v(clk)": clock}
    for bit in range(8):
        edge = dout_edges.get(bit)
        level = np.full_like(time, VDD * value_before)
        if edge is not None:
            level = ramp(time, edge - 50e-12, edge + 50e-12, VDD * value_before, VDD * value_after)
        found[f"v(dout{bit})"] = level
    return found


# ------------------------------------------------------------------------------
# Crossings and sampling
# ------------------------------------------------------------------------------

def test_crossing_interpolates_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    rising = np.array([0.0, 0.0, 1.0, 1.0])
    assert rw_post.crossing(time, rising, 0.25, 0.0) == pytest.approx(1.25)
    assert rw_post.crossing(time, 1 - rising, 0.25, 0.0) == pytest.approx(1.75)
    assert rw_post.crossing(time, rising, 2.0, 0.0) is None


def test_value_outside_run_fails():
    with pytest.raises(rw_post.BenchError):
        rw_post.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


# ------------------------------------------------------------------------------
# Errors and access time
# ------------------------------------------------------------------------------

def test_read_errors_counts_wrong_and_unread_bits():
    signals = waves({7: 21.5e-9})
    reads = [{"edge_ns": 10.0, "value": 0x00, "bits": [7]},       # reads 0, right
             {"edge_ns": 20.0, "value": 0x80, "bits": [7]},       # reads 1, right
             {"edge_ns": 30.0, "value": 0xFF, "bits": [0, 7]},    # bit 0 wrong
             {"edge_ns": 80.0, "value": 0x80, "bits": [7]}]       # never read
    assert rw_post.read_errors(signals, reads, VDD, PERIOD) == 2


def test_access_time_takes_the_worst_changed_bit():
    reads = [{"edge_ns": 10.0, "value": 0x00, "bits": [6, 7]},
             {"edge_ns": 20.0, "value": 0xC0, "bits": [6, 7]}]
    fast_then_slow = waves({6: 21.2e-9, 7: 22.0e-9})
    slow_then_fast = waves({6: 22.0e-9, 7: 21.2e-9})
    assert rw_post.access_time(fast_then_slow, reads, VDD, PERIOD) == pytest.approx(2.0, abs=0.01)
    assert rw_post.access_time(slow_then_fast, reads, VDD, PERIOD) == pytest.approx(2.0, abs=0.01)


def test_access_time_needs_a_changed_bit():
    reads = [{"edge_ns": 10.0, "value": 0x00, "bits": [7]}, {"edge_ns": 20.0, "value": 0x00, "bits": [7]}]
    with pytest.raises(rw_post.BenchError):
        rw_post.access_time(waves({}), reads, VDD, PERIOD)


# ------------------------------------------------------------------------------
# Current, guard, codes and files
# ------------------------------------------------------------------------------

def test_supply_current_sign_and_scale():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -100e-6, -300e-6)
    found = rw_post.supply_current({"time": time, "i(vdd)": current}, 0.0, 10.0)
    assert found == pytest.approx(200.0, rel=0.01)


def test_mid_rail_guard():
    nodes = {"x.a": 0.02, "x.b": 1.19, "x.c": 0.6, "x.d": 0.13}
    assert rw_post.mid_rail(nodes, VDD) == ["x.c", "x.d"]


def latches(amps=8, bits=5):
    return [[{node: f"s{amp}.l{bit}.{node}" for node in "abcd"} for bit in range(bits)] for amp in range(amps)]


def holding(codes):
    """Levels of every trim latch holding the given codes."""
    levels = {}
    for amp, code in enumerate(codes):
        for bit in range(5):
            value = (code >> bit) & 1
            for node in "abcd":
                levels[f"s{amp}.l{bit}.{node}"] = VDD if (node in "ac") == bool(value) else 0.0
    return levels


MEANT = [16, 1, 30, 7, 12, 19, 25, 2]


def test_stored_codes_lsb_first():
    stored, unclean = rw_post.stored_codes(holding(MEANT), latches(), VDD)
    assert stored == MEANT and unclean == 0
    levels = holding(MEANT)
    del levels["s3.l2.c"]
    with pytest.raises(rw_post.BenchError):
        rw_post.stored_codes(levels, latches(), VDD)


def test_trim_errors_clean_case():
    stored, unclean = rw_post.stored_codes(holding(MEANT), latches(), VDD)
    assert rw_post.trim_errors(stored, MEANT, unclean) == 0


def test_trim_errors_one_wrong_latch():
    held = list(MEANT)
    held[2] ^= 0b00100
    stored, unclean = rw_post.stored_codes(holding(held), latches(), VDD)
    assert rw_post.trim_errors(stored, MEANT, unclean) == 1
    assert rw_post.trim_errors(MEANT, stored, unclean) == 1


def test_trim_errors_pinned_code():
    meant = list(MEANT)
    meant[5] = 31
    stored, unclean = rw_post.stored_codes(holding(meant), latches(), VDD)
    assert rw_post.trim_errors(stored, meant, unclean) == 1
    meant[6] = 0
    stored, unclean = rw_post.stored_codes(holding(meant), latches(), VDD)
    assert rw_post.trim_errors(stored, meant, unclean) == 2


def test_trim_errors_unclean_and_unknown():
    levels = holding(MEANT)
    levels["s4.l1.b"] = VDD / 2
    levels["s6.l3.a"] = 0.0 if levels["s6.l3.a"] else VDD
    stored, unclean = rw_post.stored_codes(levels, latches(), VDD)
    assert unclean == 2
    meant = list(MEANT)
    meant[0] = None
    assert rw_post.trim_errors(stored, meant, unclean) == 2 + 1 + 5


def test_meant_codes_file(tmp_path):
    path = tmp_path / "trim_codes.txt"
    path.write_text("".join(f"slice {amp} code {code}\n" for amp, code in enumerate(MEANT)) + "done_cycle 42\n")
    assert rw_post.meant_codes(path) == MEANT
    path.write_text(path.read_text().replace("code 12", "code x"))
    assert rw_post.meant_codes(path)[4] is None
    path.write_text("slice 0 code 16\ndone_cycle 42\n")
    with pytest.raises(rw_post.BenchError):
        rw_post.meant_codes(path)
    path.write_text(path.read_text() + "slice 1 code sixteen\n")
    with pytest.raises(rw_post.BenchError):
        rw_post.meant_codes(path)
    with pytest.raises(rw_post.BenchError):
        rw_post.meant_codes(tmp_path / "missing.txt")


def test_garbled_files_fail(tmp_path):
    points = tmp_path / "points.txt"
    points.write_text("header\nxdut.q0 nan-ish\n")
    with pytest.raises(rw_post.BenchError):
        rw_post.read_points(points)
    with pytest.raises(rw_post.BenchError):
        rw_post.read_points(tmp_path / "missing.txt")
    table = tmp_path / "waves.txt"
    table.write_text("time v(clk)\n0 0\n1e-9 oops\n")
    with pytest.raises(rw_post.BenchError):
        rw_post.read_waves(table)


# ------------------------------------------------------------------------------
# Offset after the trim
# ------------------------------------------------------------------------------

def bisection(threshold_mv, reads=6, first_mv=4.0):
    """(read, dout, split) of a search on one amplifier whose read changes
    at threshold_mv, moving as the rw bench's charge pulses do."""
    split, found = 0.0, []
    for read in range(reads):
        dout = int(split > threshold_mv)
        found.append((read, dout, split))
        split += first_mv / 2 ** read * (-1 if dout else 1)
    return found


def search(thresholds, scale=1.0):
    decisions, splits = {}, {}
    for amp, threshold in enumerate(thresholds):
        for read, dout, split in bisection(threshold):
            decisions[(read, amp)] = dout
            splits[(read, amp)] = scale * split
    return decisions, splits


def test_offset_known_thresholds():
    found = rw_post.thresholds(*search([1.1, -3.3]))
    assert found[0] == pytest.approx(1.125, abs=0.13)
    assert found[1] == pytest.approx(-3.375, abs=0.13)


def test_offset_follows_the_held_split():
    plain = rw_post.thresholds(*search([4.0]))[0]
    assert rw_post.thresholds(*search([4.0], 0.5))[0] == pytest.approx(plain / 2)


def test_offset_worst_magnitude_in_both_orders():
    for order in ([6.2, -1.0], [-1.0, 6.2], [1.0, -6.2]):
        found = rw_post.thresholds(*search(order))
        assert max(abs(value) for value in found.values()) == pytest.approx(6.2, abs=0.13)


def test_offset_beyond_the_search_fails():
    for threshold in (9.0, -9.0):
        with pytest.raises(rw_post.BenchError, match="beyond the search"):
            rw_post.thresholds(*search([threshold]))


def test_offset_out_of_order_decisions_fail():
    decisions = {(0, 0): 1, (1, 0): 0}
    splits = {(0, 0): 0.0, (1, 0): 2.0}
    with pytest.raises(rw_post.BenchError, match="read 0 at"):
        rw_post.thresholds(decisions, splits)


OFFSET = {"edges_ns": [10.0], "sample_after_ns": 5.0, "release": "v(pre_n)",
          "bitlines": [["v(bl)", "v(blb)"]], "meant": ["v(split)"]}


def offset_waves(held_mv, meant_mv, dout_level, vdd=VDD, release=True):
    """One offset read at 10 ns with held_mv on the bitlines: the precharge
    released at 10.5 ns, when the bitlines jump apart by 5 mV as the read
    starts, and dout at dout_level from 12 ns."""
    time = np.linspace(0, 20e-9, 2001)
    return {"time": time,
            "v(pre_n)": ramp(time, 10.4e-9, 10.6e-9, 0, vdd if release else 0),
            "v(bl)": np.full_like(time, vdd),
            "v(blb)": vdd - held_mv * 1e-3 - ramp(time, 10.45e-9, 10.55e-9, 0, 5e-3),
            "v(split)": np.full_like(time, meant_mv * 1e-3),
            "v(dout0)": ramp(time, 11.9e-9, 12.1e-9, 0, dout_level)}


def test_held_split_read_at_release_and_checked():
    decisions, splits = rw_post.held_splits(offset_waves(0.9, 1.0, VDD), OFFSET, VDD)
    assert splits[(0, 0)] == pytest.approx(0.9, abs=1e-3)
    assert decisions[(0, 0)] == 1
    assert rw_post.held_splits(offset_waves(-0.9, -1.0, 0.0), OFFSET, VDD)[0][(0, 0)] == 0
    with pytest.raises(rw_post.BenchError, match="meant"):
        rw_post.held_splits(offset_waves(0.2, 1.0, VDD), OFFSET, VDD)
    with pytest.raises(rw_post.BenchError, match="meant"):
        rw_post.held_splits(offset_waves(-0.9, 1.0, VDD), OFFSET, VDD)
    with pytest.raises(rw_post.BenchError, match="between 10% and 90%"):
        rw_post.held_splits(offset_waves(0.9, 1.0, VDD / 2), OFFSET, VDD)
    with pytest.raises(rw_post.BenchError, match="not released"):
        rw_post.held_splits(offset_waves(0.9, 1.0, VDD, release=False), OFFSET, VDD)
