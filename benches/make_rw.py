#!/usr/bin/env python3
# ==============================================================================
# make_rw.py : types out the rw bench deck and its read schedule
# ==============================================================================
"""Writes benches/rw.sp and benches/rw_schedule.json. Run from the project root."""

import json
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "spice"))

from generate import ruled  # noqa: E402

PERIOD_NS = 10.0
RESET_RELEASE_NS = 25.0
EDGE_NS = 0.1
STEP_PS = 20
RELTOL = "1e-3"

# The sequencer raises done on the 42nd edge after the reset release (440 ns),
# the ready latch is sampled on the falling edge at 445 ns, and the first
# access the macro may take is on the edge at 450 ns.
FIRST_ACCESS_NS = 450.0

ROWS = 16
BITS = 8
TRIM_BITS = 5
CRITICAL_ROW = ROWS - 1

# The supply current is taken over the read and the write of the two words
# of the critical row, where every bit is a transistor cell. On the other
# rows seven amplifiers read lumped cells with no split, sit at balance and
# draw about 0.6 mA each while the sense enable is high.
IDD_WORDS = 2

# A read of the critical row's second word opens the second pass, so that
# every dout enters the supply window at the value that a steady alternation
# of the two words leaves, and each read in the window toggles all eight
# outputs. Without it the first read toggled only the outputs that the
# trim's last firing had left at the other value.
LEAD_IN = (CRITICAL_ROW, 1)

# After the pattern, word 0 is read six more times while a split is held on
# column 0 of every bit, and a bisection on the bench side moves each split
# toward the point where that amplifier's read balances. The split is set by
# sources through about 100 ohm of rsil while the precharge is on and is
# released with it, so the bitlines float through each read as they do in
# every read. The first read is at no split and the first move 4 mV, so the
# search spans 7.75 mV either side and ends within 0.25 mV.
OFFSET_READS = 6
OFFSET_FIRST_MV = 4.0

# The bisection's charge pulses: 1 ns long, 1 ns after the falling edge that
# follows each read, into 1 pF, scaled so that 1 V on the pulse source is 1 uA.
SEARCH_AFTER_NS = 6.0
SEARCH_PULSE_NS = 1.0
SEARCH_FARAD = 1e-12
SEARCH_AMPERE = 1e-6

# Hostile trim codes at power-up: the mid code's neighbour 01111 in slices 0
# to 3, and codes of an earlier trim far from the mid code in slices 4 to 7.
START_CODES = [0b01111] * 4 + [0b10111, 0b01000, 0b11011, 0b00100]

DATAPATH = (["clk", "rst_n", "en", "we"] + [f"a{bit}" for bit in range(5)] + [f"d{bit}" for bit in range(BITS)]
            + [f"dout{bit}" for bit in range(BITS)] + [f"q{bit}" for bit in range(BITS)]
            + [f"tw{bit}" for bit in range(TRIM_BITS)] + [f"td{bit}" for bit in range(BITS)]
            + ["fire", "done", "ready", "half", "vdd", "0"])


# ------------------------------------------------------------------------------
# Storage nodes
# ------------------------------------------------------------------------------

def trim_latch(prefix, amp, bit):
    """Nodes a to d of trim latch `bit` of slice `amp`; a and c are nets of the store."""
    store = f"{prefix}.xarray.xbit{amp}"
    return {"a": f"{store}.t{bit}", "b": f"{store}.xstore.xlatch{bit}.b",
            "c": f"{store}.xstore.c{bit}", "d": f"{store}.xstore.xlatch{bit}.d"}


def ready_latch(prefix=""):
    """Nodes a to d of the ready latch; with no prefix the timing block is top level."""
    timing = f"{prefix}.xtiming" if prefix else "xtiming"
    return {"a": f"{timing}.xguard.ready_a", "b": f"{timing}.xguard.xready.b",
            "c": f"{timing}.xguard.ready_c", "d": f"{timing}.xguard.xready.d"}


# The timing block's access and data registers; the ready sampler is xreg_rdy.
TIMING_REGISTERS = ["we", "a0", "a1", "a2", "a3", "a4"] + [f"d{bit}" for bit in range(BITS)] + ["acc"]


def trimmed_registers(prefix=""):
    """Initial levels of the timing block's registers as a trim leaves them:
    every access and data register holding 0 (master low, slave high) and the
    ready sampler holding 1. With the clock still, their holding loops give
    the operating point no state to find; with no prefix the timing block is
    top level."""
    timing = f"{prefix}.xtiming" if prefix else "xtiming"
    levels = {}
    for name in TIMING_REGISTERS:
        levels.update({f"{timing}.xreg_{name}.master": "0", f"{timing}.xreg_{name}.slave": "{vdd}"})
    levels.update({f"{timing}.xreg_rdy.master": "{vdd}", f"{timing}.xreg_rdy.slave": "0"})
    return levels


def array_cell(prefix, bit, side, row):
    column = f"{prefix}.xarray.xbit{bit}"
    return {"a": f"{column}.s{side}_{row}_a", "b": f"{column}.xcell{side}_{row}.b",
            "c": f"{column}.s{side}_{row}_c", "d": f"{column}.xcell{side}_{row}.d"}


def latch_levels(nodes, value):
    """Initial levels of a DICE cell holding value (a = c = value)."""
    return {nodes[node]: ("{vdd}" if (node in "ac") == bool(value) else "0") for node in "abcd"}


def ic_lines(levels, per_line=6, card=".ic"):
    items = [f"v({node})={level}" for node, level in levels.items()]
    return [f"{card} " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line)]


# ------------------------------------------------------------------------------
# Access schedule
# ------------------------------------------------------------------------------

def words():
    """Words held in transistor cells: the two words of the critical row,
    then the rest of the critical column (bit 7 of every odd word)."""
    return [(CRITICAL_ROW, 0), (CRITICAL_ROW, 1)] + [(row, 1) for row in range(ROWS - 1)]


def transistor_cells():
    """(bit, column of the pair, row) of every transistor cell: the critical
    row in both columns of each bit, and the critical column's 16 rows."""
    return [(bit, 0, CRITICAL_ROW) for bit in range(BITS)] + [(bit, 1, CRITICAL_ROW) for bit in range(BITS - 1)] \
        + [(BITS - 1, 1, row) for row in range(ROWS)]


def held_bits(row, column_select):
    return list(range(BITS)) if row == CRITICAL_ROW else [BITS - 1]


def checkerboard(row, column_select, inverse):
    bit = (row + column_select + (1 if inverse else 0)) % 2
    return (1 << BITS) - 1 if bit else 0


def schedule():
    """Writes the checkerboard, reads the lead-in word, then reads each word
    and writes its inverse, then reads the inverse back."""
    accesses = []
    for row, select in words():
        accesses.append(("write", row, select, checkerboard(row, select, False)))
    accesses.append(("read", *LEAD_IN, checkerboard(*LEAD_IN, False)))
    for row, select in words():
        accesses.append(("read", row, select, checkerboard(row, select, False)))
        accesses.append(("write", row, select, checkerboard(row, select, True)))
    for row, select in words():
        accesses.append(("read", row, select, checkerboard(row, select, True)))
    return accesses


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def offset_search(prefix, edges, start_ns, stop_ns):
    """Bench lines that hold a split on column 0 of every bit during the
    offset reads and move it after each read by half the previous move, down
    if that amplifier's dout was 1 and up if it was 0."""
    pulses = [(0.0, 0.0)]
    for index, edge in enumerate(edges[:-1]):
        step = OFFSET_FIRST_MV * 1e-3 / 2 ** index
        amplitude = step * SEARCH_FARAD / ((SEARCH_PULSE_NS + EDGE_NS) * 1e-9) / SEARCH_AMPERE
        start = edge + SEARCH_AFTER_NS
        pulses += [(start, 0.0), (start + EDGE_NS, amplitude), (start + EDGE_NS + SEARCH_PULSE_NS, amplitude),
                   (start + 2 * EDGE_NS + SEARCH_PULSE_NS, 0.0)]
    lines = [
        *ruled("Held splits for the offset reads"),
        "* Each amplifier's split is the charge on its own capacitor. A current",
        "* pulse after each read, after dout has settled and before the next read,",
        "* adds or takes half the charge of the pulse before. The sources reach",
        "* the bitlines only while the search runs and the precharge is on.",
        "vstep step 0 pwl(" + " ".join(f"{time:.3f}n {level:.6g}" for time, level in pulses) + ")",
        pwl([(start_ns, 1), (stop_ns, 0)], "search"),
        "xdrive_search search_s search vdrv 0 drive",
        ".model hold sw vt={vdd/2} vh={vdd/10} ron=1 roff=1e12",
    ]
    for amp in range(BITS):
        column = f"{prefix}.xarray.xbit{amp}"
        lines += [
            "",
            f"bsplit{amp} 0 split{amp} i = {SEARCH_AMPERE:g}*v(step)*(1 - 2*v(dout{amp})/{{vdd}})",
            f"csplit{amp} split{amp} 0 {SEARCH_FARAD:g}",
            f"rsplit{amp} split{amp} 0 1e15",
            f"bbl{amp}  bl_src{amp}  0 v = {{vdd}} + min(0, v(split{amp}))",
            f"bblb{amp} blb_src{amp} 0 v = {{vdd}} - max(0, v(split{amp}))",
            f"xrbl{amp}  bl_src{amp}  bl_r{amp}  0 rsil w=0.5u l=7u",
            f"xrblb{amp} blb_src{amp} blb_r{amp} 0 rsil w=0.5u l=7u",
            f"son_bl{amp}  bl_r{amp}  bl_s{amp}  search 0 hold",
            f"son_blb{amp} blb_r{amp} blb_s{amp} search 0 hold",
            f"spre_bl{amp}  bl_s{amp}  {column}.bl0  vdd {prefix}.pre_n hold",
            f"spre_blb{amp} blb_s{amp} {column}.blb0 vdd {prefix}.pre_n hold",
        ]
    return lines


def pwl(levels, name):
    """levels: list of (time of change in ns, logic value); starts at 0."""
    value = 1 if levels and levels[0][0] == 0.0 and levels[0][1] else 0
    points = ["0 {vdd}" if value else "0 0"]
    for time, new in levels:
        if new == value:
            continue
        points.append(f"{time:.3f}n {'{vdd}' if value else '0'}")
        points.append(f"{time + EDGE_NS:.3f}n {'{vdd}' if new else '0'}")
        value = new
    return f"v{name} {name}_s 0 pwl({' '.join(points)})"


def deck():
    accesses = schedule()
    stop = FIRST_ACCESS_NS + PERIOD_NS * len(accesses)
    edges = []
    time = PERIOD_NS
    while time <= stop + PERIOD_NS * OFFSET_READS:
        edges.append(time)
        time += PERIOD_NS

    clock = []
    for edge in edges:
        clock += [(edge - EDGE_NS / 2, 1), (edge + PERIOD_NS / 2 - EDGE_NS / 2, 0)]

    # en and we stay high from power-up, so every edge before ready is an
    # attempted write of the first word that the macro must ignore
    signals = {"en": [(0.0, 1)], "we": [(0.0, 1)]}
    address = {f"a{bit}": [] for bit in range(5)}
    data = {f"d{bit}": [] for bit in range(BITS)}
    reads = []
    for index, (kind, row, select, value) in enumerate(accesses):
        edge = FIRST_ACCESS_NS + PERIOD_NS * index
        # Inputs move on the clock's falling ramp, so that both share their
        # breakpoints and the solver takes one set of short steps, not two.
        change = edge - PERIOD_NS / 2 - EDGE_NS / 2 if index else 0.0
        word = row * 2 + select
        signals["we"].append((change, 1 if kind == "write" else 0))
        for bit in range(5):
            address[f"a{bit}"].append((change, (word >> bit) & 1))
        if kind == "write":
            for bit in range(BITS):
                data[f"d{bit}"].append((change, (value >> bit) & 1))
        else:
            reads.append({"edge_ns": edge, "row": row, "select": select, "value": value,
                          "bits": held_bits(row, select)})

    # offset reads of word 0
    offset_edges = [stop + PERIOD_NS * index for index in range(OFFSET_READS)]
    change = stop - PERIOD_NS / 2 - EDGE_NS / 2
    for bit in range(5):
        address[f"a{bit}"].append((change, 0))
    end = offset_edges[-1] + PERIOD_NS

    lines = [
        "* huiret read and write bench",
        "* Generated by benches/make_rw.py; edit the generator, not this file.",
        "",
        ".include $ROOT/benches/lib/drive.sp",
        ".include $ROOT/spice/trim_ctrl_cosim.sp",
        ".include $ROOT/spice/column.sp",
        ".include $ROOT/spice/array.sp",
        ".include $ROOT/spice/datapath.sp",
        ".include $ROOT/spice/huiret.sp",
        *ruled("Supplies"),
        "* The bench drivers have their own supply, so i(vdd) is the macro's alone.",
        "vdd  vdd  0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        *ruled("Inputs, each through a driver from a PWL source with 100 ps edges"),
        pwl(clock, "clk"),
        pwl([(RESET_RELEASE_NS, 1)], "rst_n"),
        pwl(signals["en"], "en"),
        pwl(signals["we"], "we"),
    ]
    lines += [pwl(levels, name) for name, levels in address.items()]
    lines += [pwl(levels, name) for name, levels in data.items()]
    inputs = ["clk", "rst_n", "en", "we"] + list(address) + list(data)
    lines.append("")
    for name in inputs:
        lines.append(f"xdrive_{name} {name}_s {name} vdrv 0 drive")
    outputs = [f"dout{bit}" for bit in range(BITS)]
    lines += [
        *ruled("Macro and loads"),
        "xdut " + " ".join(inputs + outputs + ["ready", "vdd", "0"]) + " huiret",
        "",
        "* 20 fF of wire and the next stage's input on every output",
    ]
    for name in outputs + ["ready"]:
        lines += [f"cload_{name} {name} 0 20f", f"xnext_{name} {name} {name}_next vdrv 0 drive"]

    prefix = "xdut.xdatapath"
    lines += offset_search(prefix, offset_edges, stop - PERIOD_NS / 2 + 1.0, offset_edges[-1] + PERIOD_NS / 2 + 1.0)
    cells = transistor_cells()
    window = FIRST_ACCESS_NS + PERIOD_NS * len(words()) - PERIOD_NS / 2
    nodes = [array_cell(prefix, bit, side, row)[node] for bit, side, row in cells for node in "abcd"]
    nodes += [f"xdut.q{bit}" for bit in range(BITS)]
    saved = ["clk", "rst_n", "ready"] + outputs + [f"{prefix}.wl{row}" for row in range(ROWS)] + [
        f"{prefix}.sae", f"{prefix}.xarray.xbit{BITS - 1}.bl1", f"{prefix}.xarray.xbit{BITS - 1}.blb1",
        f"{prefix}.pre_n"] + [f"{prefix}.xarray.xbit{bit}.{line}" for bit in range(BITS) for line in ("bl0", "blb0")] \
        + [f"split{amp}" for amp in range(BITS)]
    codes = [trim_latch(prefix, amp, bit)[node] for amp in range(BITS) for bit in range(TRIM_BITS) for node in "abcd"]
    start = {}
    for amp, code in enumerate(START_CODES):
        for bit in range(TRIM_BITS):
            start.update(latch_levels(trim_latch(prefix, amp, bit), (code >> bit) & 1))
    start.update(latch_levels(ready_latch(prefix), 1))
    for bit, side, row in cells:
        start.update(latch_levels(array_cell(prefix, bit, side, row), 1 - (row + side) % 2))
    for bit in range(BITS):
        start.update({f"xdut.q{bit}": "0", f"{prefix}.xarray.xbit{bit}.xsense.qb": "{vdd}"})

    lines += [
        *ruled("Run"),
        "* Every DICE node starts at a rail, from a hostile state: the trim latches",
        "* hold codes far from their trimmed ones, the ready latch is set and every",
        "* transistor cell holds the inverse of its first write. The supply is up",
        "* from the start because no initial condition outlives a ramp from 0 V.",
    ] + ic_lines(start) + [
        "",
        ".save " + " ".join(f"v({name})" for name in saved + codes + nodes) + " i(vdd)",
        "",
        f".option reltol={RELTOL}",
        "",
        ".control",
        "* The step limit would otherwise default to the print step. At 2 ns it",
        "* binds only between the edges, where 1 ns gave the same figures with 1.5%",
        "* more time points.",
        f"tran {STEP_PS}p {end:.1f}n 0 2n",
        "",
        "* storage nodes when the first read opens its window, and the trim codes",
        "* at the end, read off a uniform time grid",
        "linearize",
        "echo \"window_ns " + f"{window:.1f}" + "\" > rw_nodes.txt",
    ]
    sample = round(window * 1000 / STEP_PS)
    for node in nodes:
        lines += [f"let level = v({node})[{sample}]", f"echo \"{node} $&level\" >> rw_nodes.txt"]
    lines += ["echo \"end\" > rw_codes.txt"]
    for node in codes:
        lines += [f"let level = v({node})[length(time)-1]", f"echo \"{node} $&level\" >> rw_codes.txt"]
    lines += [
        "",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata rw_waves.txt " + " ".join(f"v({name})" for name in saved) + " i(vdd)",
        ".endc",
        "",
        ".end",
    ]
    (HERE / "rw.sp").write_text("\n".join(lines) + "\n")

    meta = {"period_ns": PERIOD_NS, "reset_release_ns": RESET_RELEASE_NS, "first_access_ns": FIRST_ACCESS_NS,
            "window_ns": window, "bits": BITS, "reads": reads,
            "idd_from_ns": FIRST_ACCESS_NS + PERIOD_NS * (len(words()) + 1),
            "idd_to_ns": FIRST_ACCESS_NS + PERIOD_NS * (len(words()) + 1 + 2 * IDD_WORDS),
            "critical": {"row": CRITICAL_ROW, "select": 1, "bit": BITS - 1},
            "offset": {"edges_ns": offset_edges, "sample_after_ns": PERIOD_NS / 2,
                       "release": f"v({prefix}.pre_n)",
                       "bitlines": [[f"v({prefix}.xarray.xbit{bit}.{line})" for line in ("bl0", "blb0")]
                                    for bit in range(BITS)],
                       "meant": [f"v(split{amp})" for amp in range(BITS)]},
            "latches": [[trim_latch(prefix, amp, bit) for bit in range(TRIM_BITS)] for amp in range(BITS)]}
    (HERE / "rw_schedule.json").write_text(json.dumps(meta, indent=1) + "\n")


if __name__ == "__main__":
    deck()
