# ==============================================================================
# test_guard_post.py : guard bench figures on known waveforms
# ==============================================================================

import numpy as np
import pytest

from huiret import guard_post
from huiret.rw_post import BenchError

VDD = 1.2
CODES = [0b10110, 0b01001]


def meta():
    latches = [{node: f"v(s{amp}.l{bit}.{node})" for node in "abcd"} for amp in range(2) for bit in range(5)]
    return {"codes": CODES, "bits": 5, "ready_ns": 20.0, "stop_ns": 80.0, "checks_ns": [48.0, 80.0],
            "sense": "v(sae)", "sampled": "v(ready)",
            "ready": {node: f"v(r.{node})" for node in "abcd"}, "latches": latches}


def waves(flip=None, pulses=(), ready=1, drop=None, restore=None):
    """Every latch holding its code; flip = (slice, bit) changes one at 50 ns,
    or at 30 ns with restore = time (ns) at which it takes its code back;
    pulses are sense-enable rises at the given times (ns); drop is a time (ns)
    at which the sampled ready falls for one period."""
    time = np.linspace(0, 80e-9, 8001)
    found = {"time": time}

    def hold(name, value, change=None, back=None):
        for node in "abcd":
            level = np.full_like(time, VDD if (node in "ac") == bool(value) else 0.0)
            if change is not None:
                span = (time >= change) & (time < (back if back is not None else 1.0))
                level[span] = VDD - level[span]
            found[f"v({name}.{node})"] = level

    change = 50e-9 if restore is None else 30e-9
    back = None if restore is None else restore * 1e-9
    for amp, code in enumerate(CODES):
        for bit in range(5):
            hold(f"s{amp}.l{bit}", (code >> bit) & 1, *((change, back) if flip == (amp, bit) else (None, None)))
    hold("r", ready)
    sense = np.zeros_like(time)
    for start in pulses:
        sense[(time >= start * 1e-9) & (time < (start + 1) * 1e-9)] = VDD
    found["v(sae)"] = sense
    sampled = np.where(time > 15e-9, VDD, 0.0)
    if drop is not None:
        sampled[(time >= drop * 1e-9) & (time < (drop + 10) * 1e-9)] = 0.0
    found["v(ready)"] = sampled
    return found


def test_clean_guard_counts_nothing():
    assert guard_post.figures(waves(), meta(), VDD)["changes"] == 0


def test_changed_latch_and_sense_rises_count():
    found = guard_post.figures(waves(flip=(1, 3), pulses=(10.0, 30.0, 60.0)), meta(), VDD)
    assert found["trim_changed"] == 1
    assert found["sense_rises"] == 2
    assert found["changes"] == 3


def test_sampled_ready_drop_counts():
    found = guard_post.figures(waves(drop=45.0), meta(), VDD)
    assert found["ready_drops"] == 1 and found["changes"] == 1


def test_latch_written_back_counts_at_its_check():
    found = guard_post.figures(waves(flip=(0, 2), restore=60.0), meta(), VDD)
    assert found["trim_changed"] == 1 and found["changes"] == 1
    assert guard_post.figures(waves(flip=(0, 2), restore=47.0), meta(), VDD)["changes"] == 0


def test_missing_or_misplaced_checks_fail():
    for checks in ([], [10.0, 80.0], [48.0, 90.0]):
        bad = meta()
        bad["checks_ns"] = checks
        with pytest.raises(BenchError):
            guard_post.figures(waves(), bad, VDD)
    bad = meta()
    del bad["checks_ns"]
    with pytest.raises((BenchError, KeyError)):
        guard_post.figures(waves(), bad, VDD)


def test_ready_never_set_fails():
    with pytest.raises(BenchError):
        guard_post.figures(waves(ready=0), meta(), VDD)


def test_short_or_missing_waveform_fails():
    found = waves()
    short = {name: values[:4000] for name, values in found.items()}
    with pytest.raises(BenchError):
        guard_post.figures(short, meta(), VDD)
    del found["v(s1.l2.c)"]
    with pytest.raises(BenchError):
        guard_post.figures(found, meta(), VDD)
