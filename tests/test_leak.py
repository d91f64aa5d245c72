# ==============================================================================
# test_leak.py : structure of the generated standby leakage deck
# ==============================================================================

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "spice"))

import make_leak  # noqa: E402
import make_rw  # noqa: E402


def read(name):
    path = ROOT / name
    if not path.is_file():
        pytest.fail(f"{name} is missing")
    return path.read_text()


def lumped_devices(text, pattern):
    """Total m of the lumped access devices whose instance names match."""
    found = re.findall(rf"^({pattern})\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_nmos\b.*?\bm=(\d+)", text, re.M)
    return found


# ------------------------------------------------------------------------------
# Cell count
# ------------------------------------------------------------------------------

def test_every_cell_counted_once():
    column = read("spice/column.sp")
    array = read("spice/array.sp")
    bodies = re.findall(r"^\.subckt (column\w*) .*?^\.ends", column, re.S | re.M)
    assert sorted(bodies) == ["column", "column_edge"]
    per_kind = {}
    for kind in ("column", "column_edge"):
        body = re.search(rf"^\.subckt {kind} .*?^\.ends", column, re.S | re.M).group(0)
        zero = sum(int(m) for *_, m in lumped_devices(body, r"xlump\d_bl"))
        one = sum(int(m) for *_, m in lumped_devices(body, r"xlump\d_blb"))
        assert zero == one
        per_kind[kind] = zero // 2
    kinds = re.findall(r"^xbit\d+ .* (column\w*)$", array, re.M)
    assert len(kinds) == make_rw.BITS
    bitline_lumped = sum(per_kind[kind] for kind in kinds)
    wordline_lumped = sum(int(m) for *_, m in lumped_devices(array, r"xlump_wl\d+")) // 4
    transistor = len(make_rw.transistor_cells())
    assert bitline_lumped == wordline_lumped == make_leak.CELLS - transistor


def test_lumped_reference_matches_the_array():
    """Each device of the reference has the bias of its lumped counterpart:
    drain at the supply, gate low, source low (stored 0) or at the supply."""
    column = read("spice/column.sp")
    array = read("spice/array.sp")
    biases = {(gate, source) for _, _, gate, source, _, _ in lumped_devices(column, r"xlump\d_blb?")}
    biases |= {("vss" if gate.startswith("wl") else gate, source)
               for _, _, gate, source, _, _ in lumped_devices(array, r"xlump_wl\d+")}
    assert biases == {("vss", "vss"), ("vss", "vdd")}
    reference = [line.split() for line in make_leak.lumped_reference()[1:]]
    assert len(reference) == 8
    counts = {}
    for _, drain, gate, source, body, *_ in reference:
        assert (drain, gate, body) == ("vlump", "0", "0")
        counts[source] = counts.get(source, 0) + 1
    assert counts == {"0": 2, "vlump": 6}


# ------------------------------------------------------------------------------
# Sequence and window
# ------------------------------------------------------------------------------

def rising_edges(deck):
    source = re.search(r"^vclk clk_s 0 pwl\((.*)\)$", deck, re.M)
    assert source, "no clock source"
    values = source.group(1).replace("{vdd}", "1").split()
    points = [(float(values[i].rstrip("n")), float(values[i + 1])) for i in range(0, len(values), 2)]
    return [time for (time, level), (_, before) in zip(points[1:], points) if level > before]


def test_clock_samples_ready_and_stops_before_the_window():
    deck = read("benches/leak.sp")
    edges = rising_edges(deck)
    assert 1 <= len(edges) <= 4
    window = re.search(r"meas tran i_macro avg i\(vdd\) from=([\d.]+)n to=([\d.]+)n", deck)
    assert window
    assert float(window.group(1)) >= make_leak.clock_stop_ns() + 20
    assert float(window.group(1)) > max(edges) + 20
    assert float(window.group(2)) > float(window.group(1))


def test_sequencer_sits_on_its_switch():
    deck = read("benches/leak.sp")
    assert re.search(r"^xpower half rst_n done_ctl rst_n_ctl done vdd_ctl vdd_sw vss ctl_power$", deck, re.M)
    control = re.search(r"^xcontrol (.*) trim_ctrl_gates$", deck, re.M)
    assert control and control.group(1).split()[-2:] == ["vdd_ctl", "vss"]
    assert control.group(1).split()[1] == "rst_n_ctl"
    assert control.group(1).split()[-3] == "done_ctl"


def test_every_storage_node_starts_at_a_rail_and_is_checked():
    deck = read("benches/leak.sp")
    initial = dict(re.findall(r"v\(([^)]+)\)=(\{vdd\}|0)", "\n".join(re.findall(r"^\.ic .*$", deck, re.M))))
    checked = set(re.findall(r'echo "mid-rail storage node (\S+)"', deck))
    cells = make_rw.transistor_cells()
    expected = {make_rw.array_cell(make_leak.PREFIX, *cell)[node] for cell in cells for node in "abcd"}
    expected |= {make_rw.trim_latch(make_leak.PREFIX, amp, bit)[node]
                 for amp in range(make_rw.BITS) for bit in range(make_rw.TRIM_BITS) for node in "abcd"}
    expected |= set(make_rw.ready_latch(make_leak.PREFIX).values())
    assert expected <= set(initial)
    assert set(initial) == checked
    values = [initial[make_rw.array_cell(make_leak.PREFIX, *cell)["a"]] for cell in cells]
    assert "0" in values and "{vdd}" in values


def test_figures_only_after_every_check():
    deck = read("benches/leak.sp")
    control = deck[deck.index(".control"):]
    assert control.index("if faults = 0") < control.index('echo "per_bit_na')
    for node in ("ready", "xdut.xdatapath.xtiming.xguard.ready_a", "xdut.xdatapath.xtiming.xguard.ready_c"):
        assert f"{node} is not high after the trim" in control
    for node in ("xdut.vdd_ctl", "xdut.done_ctl", "xdut.done", "xdut.fire", "xdut.tw4", "xdut.td7"):
        assert f"{node} is not low after the trim" in control


def test_every_timing_register_starts_as_a_trim_leaves_it():
    deck = read("benches/leak.sp")
    timing = read("spice/timing.sp")
    initial = dict(re.findall(r"v\(([^)]+)\)=(\{vdd\}|0)", "\n".join(re.findall(r"^\.ic .*$", deck, re.M))))
    registers = re.findall(r"^xreg_(\w+) .* timing_dff\b", timing, re.M)
    assert "rdy" in registers and len(registers) == len(make_rw.TIMING_REGISTERS) + 1
    prefix = f"{make_leak.PREFIX}.xtiming.xreg_"
    for name in registers:
        held = (initial.get(f"{prefix}{name}.master"), initial.get(f"{prefix}{name}.slave"))
        assert held == (("{vdd}", "0") if name == "rdy" else ("0", "{vdd}")), name


def checks(control):
    """(node, message, whether it counts a state fault) of every level check."""
    found = re.findall(r'^if v\(([^)]+)\)\[\d+\] [<>] 0\.\d \* vdd_level\n  echo "\S+ (is not \w+) after the trim"\n'
                       r'  let faults = faults \+ 1\n(  let state_faults = state_faults \+ 1\n)?end$', control, re.M)
    return {node: (message, bool(state)) for node, message, state in found}


def test_floating_outputs_alone_print_the_current_apart():
    deck = read("benches/leak.sp")
    control = deck[deck.index(".control"):]
    found = checks(control)
    outputs = {"xdut.done_ctl", "xdut.fire"} | {f"xdut.tw{bit}" for bit in range(make_rw.TRIM_BITS)} \
        | {f"xdut.td{bit}" for bit in range(make_rw.BITS)}
    assert {node for node, (_, state) in found.items() if not state} == outputs
    closed = {f"{make_leak.PREFIX}.twg{bit}" for bit in range(make_rw.TRIM_BITS)} | {f"{make_leak.PREFIX}.sae"}
    assert closed | {"xdut.vdd_ctl", "xdut.done"} <= {node for node, (_, state) in found.items() if state}
    assert all(found[node][0] == "is not low" for node in closed)
    assert control.count("let state_faults = state_faults + 1") == len(found) - len(outputs) \
        + control.count('echo "mid-rail storage node')
    apart = control.index("if ( faults > 0 ) & ( state_faults = 0 )")
    assert control.index('echo "floating_per_bit_na') > apart > control.index('echo "per_bit_na')
    assert 'echo "per_bit_na' not in control[apart:]
