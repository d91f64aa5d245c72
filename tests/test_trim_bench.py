# ==============================================================================
# test_trim_bench.py : trim figures, write schedule and store checks
# ==============================================================================

import pathlib

import numpy as np
import pytest

from huiret import offset, trim_bench

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2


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


@pytest.mark.parametrize("untrimmed, final, end, label", [
    (79.5, 1.0, 40.0, "untrimmed"), (-79.5, 1.0, 40.0, "untrimmed"),
    (1.0, 79.95, 40.0, "final"), (1.0, -79.95, 40.0, "final"),
    (1.0, 1.0, 199.75, "end"), (1.0, 1.0, -199.75, "end"),
])
def test_offset_at_bracket_end_fails(untrimmed, final, end, label):
    text = f"untrimmed_mv = {untrimmed}\ncode = 16\nfinal_mv = {final}\nend_mv = {end}\n"
    with pytest.raises(trim_bench.TrimError, match=f"{label} .* end of its bracket"):
        trim_bench.figures(text)


def test_offset_inside_bracket_passes():
    text = "untrimmed_mv = 1.0\ncode = 16\nfinal_mv = 79.8\nend_mv = -199.4\n"
    assert trim_bench.figures(text)["offset_mv"] == pytest.approx(79.8)


def test_missing_end_offset():
    text = "untrimmed_mv = 1.0\ncode = 16\nfinal_mv = 1.0\n"
    with pytest.raises(offset.OffsetError, match="no offset printed for end"):
        trim_bench.figures(text)


# ------------------------------------------------------------------------------
# Search decisions and the write schedule
# ------------------------------------------------------------------------------

KEEPS = "keep4 = 1.0\nkeep3 = 0.000000e+00\nkeep2 = 1\nkeep1 = 1.0\nkeep0 = 0\n"


def test_decisions_known():
    assert trim_bench.decisions(KEEPS) == {4: 1, 3: 0, 2: 1, 1: 1, 0: 0}


def test_decision_missing():
    with pytest.raises(trim_bench.TrimError, match="bit 2"):
        trim_bench.decisions(KEEPS.replace("keep2 = 1\n", ""))


def test_decision_garbled():
    with pytest.raises(trim_bench.TrimError, match="garbled"):
        trim_bench.decisions(KEEPS.replace("keep2 = 1", "keep2 = 1.0.0"))


def test_decision_not_binary():
    with pytest.raises(trim_bench.TrimError, match="not 0 or 1"):
        trim_bench.decisions(KEEPS.replace("keep2 = 1", "keep2 = 0.5"))


def test_schedule_known():
    # 10110: bit 3 and bit 0 cleared after their trials
    writes = trim_bench.schedule({4: 1, 3: 0, 2: 1, 1: 1, 0: 0}, 1)
    assert writes == [
        ((0, 1, 2, 3), 0, None), ((4,), 1, 16),
        ((4,), 1, 16), ((3,), 1, 24),
        ((3,), 0, 16), ((2,), 1, 20),
        ((2,), 1, 20), ((1,), 1, 22),
        ((1,), 1, 22), ((0,), 1, 23),
        ((0,), 0, 22),
        ((0, 1, 2, 3, 4), 1, 31),
    ]


def test_schedule_to_code_zero():
    writes = trim_bench.schedule({bit: 0 for bit in range(5)}, 0)
    assert writes[-2] == ((0,), 0, 0)
    assert writes[-1] == ((0, 1, 2, 3, 4), 0, 0)


def test_td_moves_only_between_write_pulses():
    writes = trim_bench.schedule({4: 1, 3: 0, 2: 1, 1: 1, 0: 0}, 1)
    td, tw = trim_bench.waveforms(VDD, writes)
    changes = [time for (time, level), (_, before) in zip(td[1:], td[:-1]) if level != before]
    for bit, points in tw.items():
        highs = [(start, end) for (start, level), (end, _) in zip(points[:-1], points[1:]) if level > 0]
        for time in changes:
            assert not any(start - 0.1 <= time <= end + 0.1 for start, end in highs), (bit, time)


# ------------------------------------------------------------------------------
# Latches and start codes
# ------------------------------------------------------------------------------

def test_latch_levels_known():
    levels = trim_bench.latch_levels(0b10010)
    assert levels["t1"] == 1 and levels["xst.c1"] == 1
    assert levels["xst.xlatch1.b"] == 0 and levels["xst.xlatch1.d"] == 0
    assert levels["t0"] == 0 and levels["xst.xlatch0.b"] == 1
    assert [levels[f"t{bit}"] for bit in range(5)] == [0, 1, 0, 0, 1]


def test_start_codes_alternate():
    assert trim_bench.start_code("3") == 0b01111
    assert trim_bench.start_code("4") == 0b10011
    assert trim_bench.start_code("") == 0b01111


# ------------------------------------------------------------------------------
# Store run checks on made-up waveforms
# ------------------------------------------------------------------------------

def store_signals(writes, start, delays=None, stuck=None, late_line=False, ready_left=False, half=1):
    """Waveforms of the store run as check_store expects them.

    Written nodes move DELAYS[slot] ns (default 0.3) after their write line
    rises; STUCK names a (slot, bit) whose write is lost.
    """
    times = np.arange(0.0, trim_bench.RESET_END + len(writes) * trim_bench.SLOT + 0.5, 0.01) * 1e-9
    signals = {}
    code = start
    states = []
    for slot, (rows, value, _) in enumerate(writes):
        rise = trim_bench.RESET_END + slot * trim_bench.SLOT + trim_bench.TW_RISE
        new = code
        for bit in rows:
            if stuck != (slot, bit):
                new = (new & ~(1 << bit)) | (value << bit)
        states.append((rise + (delays or {}).get(slot, 0.3), new))
        code = new
    for bit in range(5):
        wave = ((start >> bit) & 1) * np.ones_like(times)
        for moment, after in states:
            wave = np.where(times >= moment * 1e-9, (after >> bit) & 1, wave)
        for node, inverted in zip(trim_bench.latch_nodes(bit), (0, 1, 0, 1)):
            signals[node] = (times, VDD * (wave if not inverted else 1 - wave))
    for bit in range(5):
        line = np.zeros_like(times)
        for slot, (rows, _, _) in enumerate(writes):
            if bit in rows:
                rise = (trim_bench.RESET_END + slot * trim_bench.SLOT + trim_bench.TW_RISE) * 1e-9
                fall = rise + (trim_bench.TW_HIGH + (1.5 if late_line and slot == 2 else 0.0)) * 1e-9
                line = np.where((times >= rise) & (times < fall), VDD, line)
        signals[f"twg{bit}"] = (times, line)
    for index, node in enumerate(trim_bench.READY):
        value = (index % 2) if not ready_left else 1 - (index % 2)
        signals[node] = (times, VDD * value * np.ones_like(times))
    for node, want in trim_bench.TRIM_MODE.items():
        signals[node] = (times, VDD * (half if node == "half_t" else want) * np.ones_like(times))
    signals["td"] = (times, np.zeros_like(times))
    signals["q_load"] = (times, np.zeros_like(times))
    signals["xslice.qb"] = (times, VDD * np.ones_like(times))
    return signals


WRITES = trim_bench.schedule({4: 1, 3: 0, 2: 1, 1: 1, 0: 0}, 1)


def test_store_passes_and_times_the_writes():
    signals = store_signals(WRITES, 0b01111)
    assert trim_bench.check_store(signals, VDD, WRITES) == pytest.approx(0.3, abs=0.02)


@pytest.mark.parametrize("slow", [3, 9])
def test_store_longest_write_either_order(slow):
    # slots 3 and 9 both flip a latch from the start code 01111
    signals = store_signals(WRITES, 0b01111, delays={slow: 0.8, 12 - slow: 0.5})
    assert trim_bench.check_store(signals, VDD, WRITES) == pytest.approx(0.8, abs=0.02)


def test_store_lost_write_fails():
    signals = store_signals(WRITES, 0b01111, stuck=(0, 2))
    with pytest.raises(trim_bench.TrimError, match="did not take the write of 0 in slot 0"):
        trim_bench.check_store(signals, VDD, WRITES)


def test_store_mid_rail_node_fails():
    signals = store_signals(WRITES, 0b01111)
    times, values = signals["xst.c3"]
    signals["xst.c3"] = (times, np.where(times > 40e-9, VDD / 2, values))
    with pytest.raises(trim_bench.TrimError, match="latch 3 has a node between 10% and 90%"):
        trim_bench.check_store(signals, VDD, WRITES)


def test_store_line_high_when_td_moves_fails():
    signals = store_signals(WRITES, 0b01111, late_line=True)
    with pytest.raises(trim_bench.TrimError, match="still high when td moves in slot 3"):
        trim_bench.check_store(signals, VDD, WRITES)


def test_store_ready_left_set_fails():
    with pytest.raises(trim_bench.TrimError, match="ready latch set"):
        trim_bench.check_store(store_signals(WRITES, 0b01111, ready_left=True), VDD, WRITES)


def test_store_half_step_off_fails():
    with pytest.raises(trim_bench.TrimError, match="half_t is not in trim mode"):
        trim_bench.check_store(store_signals(WRITES, 0b01111, half=0), VDD, WRITES)


def test_store_data_missing_fails(tmp_path):
    with pytest.raises(trim_bench.TrimError, match="unreadable"):
        trim_bench.load(tmp_path / "store.txt", ["t0"])


def test_store_data_garbled_fails(tmp_path):
    path = tmp_path / "store.txt"
    path.write_text("0 1.2 0 0\n1e-9 1.2 1e-9 garbled\n")
    with pytest.raises(trim_bench.TrimError, match="unreadable"):
        trim_bench.load(path, ["t0", "t1"])


def test_store_data_short_fails(tmp_path):
    path = tmp_path / "store.txt"
    path.write_text("0 1.2 0 0\n1e-9 1.2 1e-9 0\n")
    with pytest.raises(trim_bench.TrimError, match="4 columns for 3 signals"):
        trim_bench.load(path, ["t0", "t1", "t2"])


# ------------------------------------------------------------------------------
# Store run netlist
# ------------------------------------------------------------------------------

def test_td_has_corners_only_where_it_changes():
    writes = trim_bench.schedule({4: 1, 3: 0, 2: 1, 1: 1, 0: 0}, 1)
    td, _ = trim_bench.waveforms(VDD, writes)
    # td levels 0, 1, 1, 1, 0, 1, 1, 1, 1, 1, 0, 1 from 0: five changes of two corners
    assert len(td) == 1 + 2 * 5
    starts = [time for time, _ in td[1::2]]
    slots = [round((time - trim_bench.RESET_END - trim_bench.TD_AT) / trim_bench.SLOT) for time in starts]
    assert slots == [1, 4, 5, 10, 11]
    assert [level for _, level in td[2::2]] == [VDD, 0.0, VDD, 0.0, VDD]


def test_slice_output_latch_starts_at_a_rail(monkeypatch):
    monkeypatch.setattr(trim_bench.offset, "root", lambda: pathlib.Path("/project"))
    text = trim_bench.store_netlist(VDD, 0b01111, trim_bench.schedule({bit: 1 for bit in range(5)}, 1))
    assert ".ic v(q_load)=0 v(xslice.qb)=1.2" in text
    # precharge on, column 0 selected, column 1 off, sense enable low
    assert "xslice    vdd vdd vdd vdd vss vss vdd vss t0" in text


def test_store_slice_output_balanced_fails():
    signals = store_signals(WRITES, 0b01111)
    times, _ = signals["q_load"]
    signals["q_load"] = (times, 0.497 * np.ones_like(times))
    with pytest.raises(trim_bench.TrimError, match="q_load is between 10% and 90%"):
        trim_bench.check_store(signals, VDD, WRITES)
