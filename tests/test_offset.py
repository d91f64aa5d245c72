# ==============================================================================
# test_offset.py : offset bisection against known comparators
# ==============================================================================

import pathlib

import pytest

from huiret import offset, spice

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2


def comparator_deck(output, ends=True, first=None):
    """Bisection deck around a behavioural comparator whose q is OUTPUT."""
    fire = lambda vdd, strict=True: offset.firing(vdd, storage=["q"], strict=strict)
    control = offset.bisection("offset", VDD, -0.08, 0.08, fire=fire, ends=ends, first=first)
    return ("* synthetic comparator\n"
            f"vbl  bl0  0 dc {VDD}\n"
            f"vblb blb0 0 dc {VDD}\n"
            f"vfire sae 0 pwl({offset.pulse(VDD, offset.LONG_FALL)})\n"
            f"bq   q    0 v = {output}\n"
            "rq   q    0 1k\n"
            ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def measure(tmp_path, output, ends=True, first=None):
    spice.run(comparator_deck(output, ends, first), "comparator", folder=tmp_path, expect=["offset_mv"])
    return offset.read((tmp_path / "comparator.log").read_text(), ["offset"])["offset"]


def firings(tmp_path):
    return (tmp_path / "comparator.log").read_text().count("Initial Transient Solution")


# ------------------------------------------------------------------------------
# Known offsets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("known_mv", [12.3, -27.6])
def test_bisection_finds_known_offset(tmp_path, known_mv):
    output = f"(v(bl0) - v(blb0)) > {known_mv / 1000} ? {VDD} : 0"
    assert measure(tmp_path, output) == pytest.approx(known_mv, abs=0.1)


def test_undecided_firing_ends_at_balance(tmp_path):
    # mid-rail after the window within 0.05 mV of a 12.3 mV offset, as a
    # metastable latch
    diff = "(v(bl0) - v(blb0))"
    decided = f"({diff} > 0.01235 ? {VDD} : ({diff} < 0.01225 ? 0 : {VDD / 2}))"
    output = f"time < 0.5n ? 0 : {decided}"
    assert measure(tmp_path, output) == pytest.approx(12.3, abs=0.1)


def test_dead_comparator_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not q = 1"):
        measure(tmp_path, "0")


def test_inverted_comparator_fails(tmp_path):
    output = f"(v(bl0) - v(blb0)) > 0.005 ? 0 : {VDD}"
    with pytest.raises(spice.SimulationError, match="not q = 0"):
        measure(tmp_path, output)


@pytest.mark.parametrize("known_mv", [12.3, -27.6])
def test_bisection_without_end_firings(tmp_path, known_mv):
    output = f"(v(bl0) - v(blb0)) > {known_mv / 1000} ? {VDD} : 0"
    assert measure(tmp_path, output, ends=False) == pytest.approx(known_mv, abs=0.1)
    assert comparator_deck(output, ends=False).count("\ntran ") < comparator_deck(output).count("\ntran ")


def test_dead_comparator_without_end_firings_ends_at_bracket(tmp_path):
    # the caller rejects this result; the trim bench tests do that
    assert measure(tmp_path, "0", ends=False) == pytest.approx(80.0, abs=0.1)


# ------------------------------------------------------------------------------
# Narrow bracket first
# ------------------------------------------------------------------------------

NARROW = (-0.0064, 0.0064)


@pytest.mark.parametrize("known_mv", [3.1, -5.9])
def test_narrow_bracket_finds_offset_inside(tmp_path, known_mv):
    output = f"(v(bl0) - v(blb0)) > {known_mv / 1000} ? {VDD} : 0"
    assert measure(tmp_path, output, ends=False, first=NARROW) == pytest.approx(known_mv, abs=0.1)
    # 12.8 mV down to 0.1 mV
    assert firings(tmp_path) == 7


@pytest.mark.parametrize("known_mv", [12.3, -6.35, 6.35, -27.6])
def test_narrow_bracket_goes_on_over_the_whole_bracket(tmp_path, known_mv):
    output = f"(v(bl0) - v(blb0)) > {known_mv / 1000} ? {VDD} : 0"
    assert measure(tmp_path, output, ends=False, first=NARROW) == pytest.approx(known_mv, abs=0.1)
    assert firings(tmp_path) > 7


def test_dead_comparator_with_narrow_bracket_ends_at_the_whole_bracket(tmp_path):
    assert measure(tmp_path, "0", ends=False, first=NARROW) == pytest.approx(80.0, abs=0.1)


def test_mid_rail_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="between 10% and 90%"):
        measure(tmp_path, f"{VDD / 2}")


# ------------------------------------------------------------------------------
# Reading the log
# ------------------------------------------------------------------------------

def test_read_known_values():
    text = "untrimmed_mv = -1.23047e+01\nfinal_mv = 1.46484e+00\n"
    assert offset.read(text, ["untrimmed", "final"]) == {"untrimmed": -12.3047, "final": 1.46484}


def test_read_missing_value():
    text = (CASES / "trim_good.log").read_text()
    with pytest.raises(offset.OffsetError, match="no offset printed for middle"):
        offset.read(text, ["middle"])


def test_read_garbled_value():
    text = (CASES / "trim_garbled.log").read_text()
    with pytest.raises(offset.OffsetError, match="garbled"):
        offset.read(text, ["final"])


def test_read_stale_vector():
    text = (CASES / "offset_stale.log").read_text()
    with pytest.raises(offset.OffsetError, match="not available"):
        offset.read(text, ["offset"])


def test_read_empty_output():
    with pytest.raises(offset.OffsetError, match="empty"):
        offset.read("", ["offset"])


# ------------------------------------------------------------------------------
# Firings that end once the latch has resolved
# ------------------------------------------------------------------------------

def latch_deck(known_mv, q=None):
    """Bisection deck around a behavioural latch whose lp or ln falls 0.3 ns
    after sae rises, with q following unless Q gives it."""
    decided = f"(v(bl0) - v(blb0)) > {known_mv / 1000}"
    after = "time > 0.5n"
    control = offset.bisection("offset", VDD, -0.08, 0.08)
    return ("* synthetic latch\n"
            f"vbl  bl0  0 dc {VDD}\n"
            f"vblb blb0 0 dc {VDD}\n"
            f"vfire sae 0 pwl({offset.pulse(VDD, offset.LONG_FALL)})\n"
            f"blp  xsl.lp 0 v = ({after} && {decided}) ? 0 : {VDD}\n"
            f"bln  xsl.ln 0 v = ({after} && !({decided})) ? 0 : {VDD}\n"
            f"bq   q      0 v = {q or f'({after} && {decided}) ? {VDD} : 0'}\n"
            f"bqb  xsl.qb 0 v = {VDD} - v(q)\n"
            "rlp  xsl.lp 0 1k\nrln  xsl.ln 0 1k\nrq   q 0 1k\nrqb  xsl.qb 0 1k\n"
            ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


@pytest.mark.parametrize("known_mv", [12.3, -27.6])
def test_resolved_firings_stop_early_and_find_offset(tmp_path, known_mv):
    spice.run(latch_deck(known_mv), "latch", folder=tmp_path, expect=["offset_mv"])
    log = (tmp_path / "latch.log").read_text()
    assert offset.read(log, ["offset"])["offset"] == pytest.approx(known_mv, abs=0.1)
    firings = log.count("Initial Transient Solution")
    assert log.count("condition met") == firings > 10


def test_firing_stops_are_disarmed_at_the_last_point():
    stops = [line for line in offset.firing(VDD) if line.startswith("stop")]
    last = f"when time < {offset.STOP - 0.001:.3f}n"
    assert len(stops) == 2 and all(line.endswith(last) for line in stops)
    assert not [line for line in offset.firing(VDD, storage=["q"]) if line.startswith("stop")]


def test_latch_resolved_with_q_mid_rail_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="q between 10% and 90%"):
        spice.run(latch_deck(12.3, q=f"{VDD / 2}"), "latch", folder=tmp_path, expect=["offset_mv"])
