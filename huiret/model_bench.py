# ==============================================================================
# model_bench.py : model parameters from block runs, model against transistors
# ==============================================================================

import math
import pathlib
import re
import sys
import tempfile

import numpy as np

from . import model_run, offset, rw_post, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import make_rw  # noqa: E402

# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

ROWS       = 16
BITS       = 8
TRIM_BITS  = 5
PERIOD_NS  = 10.0
EDGE_NS    = 0.1
WORD       = 31             # row 15, addr[0] = 1: the critical cell is row 15, column 15
ROW        = WORD >> 1
DOUT_LOAD  = "20f"

# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

# The read current is averaged over the first 200 mV of the bitline's fall,
# the range in which the split at the sense enable lies (174 mV on the slower
# bitline in the critical read at tt), so the model's straight line holds
# there.
SPLIT_WINDOW = 0.2          # V
SWEEP_STEP   = 0.005        # V
AC_HZ        = 1e8

# Offset brackets (V) and resolutions: the codes either side of the mid code,
# and the two end codes.
MID_SPAN       = 0.05
MID_FIRST      = 0.0128
MID_RESOLUTION = 1e-4
END_SPAN       = 0.15
END_FIRST      = 0.08
END_RESOLUTION = 2e-4

# Resolve run: one firing every 5 ns with the split alternating in sign, so
# that q toggles at every firing.
SPLITS_MV      = [10, 20, 40, 80, 160, 300]
FIRING_NS      = 5.0
FIRE_AT_NS     = 1.0
FIRE_HIGH_NS   = 2.0
SPLIT_AT_NS    = 4.0
HOLD_BEFORE_NS = 0.3

# Timing run: the ready sampler takes the set ready latch on the falling edge
# at 15 ns, word 31 is written on the edge at 20 ns and read on the edge at
# 30 ns, as in the critical read, and the read is measured.
TIMING_ACCESSES = [(20.0, 1), (30.0, 0)]
TIMING_READ_NS  = 30.0

# Critical read: reset until 4 ns, done sets the ready latch, the sampler
# takes it on the falling edge at 15 ns, then write 8'h55, read, write 8'hAA,
# read. With reset high from the start, the operating point of the unreset
# registers failed every stepping and the transient operating point took
# several minutes.
RESET_RELEASE_NS = 4.0
DONE_NS          = (5.0, 8.0)
ACCESSES         = [(20.0, "write", 0x55), (30.0, "read", 0x55), (40.0, "write", 0xAA), (50.0, "read", 0xAA)]
DOUT_START       = 0xAA
CRITICAL_STOP_NS = 60.0
CRITICAL_STEP_PS = 20
CRITICAL_MAX_NS  = 0.5

# The critical read keeps the corner's reltol of 1e-4. At the 1e-3 of rw the
# word line and the sense enable came 20 ps and 28 ps late and the access
# 33 ps late, against the block runs at 1e-4.

# Other slices on the sense enable: the tail NMOS and four reset PMOS of each,
# with the wiring that the extraction puts on the slice's sae.
OTHER_SLICES = 7
TAIL         = "w=9u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u"
RESET        = "w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u"
ACCESS       = "w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u"

TIMING_INPUTS = (["clk", "rst_n", "en", "we"] + [f"a{bit}" for bit in range(5)] + [f"d{bit}" for bit in range(BITS)]
                 + [f"tw{bit}" for bit in range(TRIM_BITS)] + ["fire", "done"])
TIMING_OUTPUTS = (["ra1", "ra2", "ra3", "ra4", "wle", "pre_n", "sel0_n", "sel1_n", "wen0", "wen1", "sae"]
                  + [f"twg{bit}" for bit in range(TRIM_BITS)] + ["half", "ready"] + [f"dr{bit}" for bit in range(BITS)])
CONTROLLER = [f"tw{bit}" for bit in range(TRIM_BITS)] + [f"td{bit}" for bit in range(BITS)] + ["fire", "done"]

DATAPATH = "xdp"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def mean_current(bitline, current, vdd, window=SPLIT_WINDOW):
    """Mean read current (uA) over bitline levels from vdd down to vdd - window.

    current is the current into the bitline's holding source, negative while
    the cell pulls the bitline down.
    """
    bitline = np.asarray(bitline, dtype=float)
    current = np.asarray(current, dtype=float)
    if bitline.size < 2 or bitline.size != current.size:
        raise BenchError("read current sweep is empty or ragged")
    inside = (bitline <= vdd + 1e-6) & (bitline >= vdd - window - 1e-6)
    if np.count_nonzero(inside) < 2 or np.ptp(bitline[inside]) < 0.9 * window:
        raise BenchError(f"read current sweep does not span {window * 1e3:.0f} mV below the supply")
    order = np.argsort(bitline[inside])
    level, drawn = bitline[inside][order], -current[inside][order]
    integrate = getattr(np, "trapezoid", None) or np.trapz
    mean = float(integrate(drawn, level) / (level[-1] - level[0])) * 1e6
    if not mean > 0:
        raise BenchError(f"the cell pushes no current out of its bitline ({mean:.3g} uA)")
    return mean


def capacitance(imaginary_current, frequency):
    """Capacitance (fF) from the imaginary part of an AC current at 1 V."""
    value = abs(imaginary_current) / (2 * math.pi * frequency) * 1e15
    if not value > 0:
        raise BenchError("no bitline capacitance")
    return value


def resolve_fit(splits, times, vdd):
    """Least-squares t_0 and tau (ns) of t = t_0 + tau ln(vdd / 2 / |split|).

    splits in V (measured from the balance point), times in ns; returns
    (t_0, tau, worst residual).
    """
    splits = np.abs(np.asarray(splits, dtype=float))
    times = np.asarray(times, dtype=float)
    if splits.size < 3 or splits.size != times.size:
        raise BenchError("too few resolve times for a fit")
    if np.any(splits <= 0) or np.max(splits) / np.min(splits) < 10:
        raise BenchError("the resolve splits do not span a decade")
    log = np.log(vdd / 2 / splits)
    tau, zero = np.polyfit(log, times, 1)
    residual = times - (zero + tau * log)
    if not tau > 0:
        raise BenchError(f"resolve time does not fall with the split (tau {tau:.3g} ns)")
    return float(zero), float(tau), float(np.max(np.abs(residual)))


def dac_figures(offsets):
    """Step, reach and untrimmed offset (mV) from the offsets at codes 0, 15,
    16 and 31, in the model's convention: offset(code) is what adds to the
    split, so q = 1 where split + offset(code) > 0."""
    try:
        low, below, above, high = (offsets[code] for code in (0, 15, 16, 31))
    except KeyError as error:
        raise BenchError(f"no offset at code {error.args[0]}") from None
    step = above - below
    reach = (high - low) / 2
    return step, reach, above - step / 2


def check_dac(step, reach):
    """The model's DAC rises with the code at its mid step and over its span."""
    if not step > 0 or not reach > 0:
        raise BenchError(f"the DAC does not rise with the code (step {step:.3g} mV, reach {reach:.3g} mV)")


def dac_shift(code, step, reach):
    """Offset shift (mV) of the model's DAC at code, centred between 15 and 16."""
    unit = 2 * reach / 31
    weight = sum(unit * (1 << bit) for bit in range(4) if (code >> bit) & 1)
    if (code >> 4) & 1:
        weight += step + 15 * unit
    return weight - 15 * unit - step / 2


def trim_code(untrimmed, step, reach):
    """The sequencer's search on the model's DAC, the half step on.

    The half-step element loads lp with one unit, half a least step, so it
    lowers the offset by unit / 2 while the search runs. A decision q = 1
    says the code is too high and clears the trial bit.
    """
    half = reach / 31
    code = 0
    for bit in range(TRIM_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if not untrimmed + dac_shift(trial, step, reach) - half > 0:
            code = trial
    return code


def error_pct(model, transistors):
    if not transistors > 0:
        raise BenchError(f"transistor access of {transistors} ns")
    return 100 * abs(model - transistors) / transistors


def extracted_cap(netlist, cell, node):
    """Sum of the extracted capacitors on node inside subcircuit cell (fF)."""
    inside, total, found = False, 0.0, False
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4 and node in words[1:3]:
            total += spice_number(words[3])
            found = True
    if not found:
        raise BenchError(f"no extracted capacitor on {node} in {cell}")
    return total * 1e15


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise BenchError(f"unreadable value {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def generated_value(path, subckt, element):
    """Value field of element inside subckt of a generated deck."""
    inside = False
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] == subckt
        elif inside and words and words[0] == element:
            return words[3]
    raise BenchError(f"{element} not found in {subckt} of {path}")


def firing_times(waves, vdd, firings):
    """Per firing: sae rise to q at half supply, and q to dout at half supply (ns)."""
    time = waves["time"]
    resolve, output = [], []
    for index in range(firings):
        start = index * FIRING_NS * 1e-9
        sense = rw_post.crossing(time, waves["v(sae)"], vdd / 2, start, start + FIRING_NS * 1e-9)
        if sense is None:
            raise BenchError(f"no sense enable in firing {index}")
        decided = rw_post.crossing(time, waves["v(q)"], vdd / 2, sense, start + FIRING_NS * 1e-9)
        if decided is None:
            raise BenchError(f"q did not change in firing {index}")
        out = rw_post.crossing(time, waves["v(dout)"], vdd / 2, decided, start + FIRING_NS * 1e-9)
        if out is None:
            raise BenchError(f"dout did not follow q in firing {index}")
        resolve.append((decided - sense) * 1e9)
        output.append((out - decided) * 1e9)
    return resolve, output


def access_delays(waves, vdd, edge_ns, nodes):
    """clk rise at half supply to each node's first rise through half supply (ns)."""
    time = waves["time"]
    edge = edge_ns * 1e-9
    clock = rw_post.crossing(time, waves["v(clk)"], vdd / 2, edge - 0.5e-9, edge + 1e-9)
    if clock is None:
        raise BenchError(f"no clock edge near {edge_ns} ns")
    delays = {}
    for name in nodes:
        signal = waves[f"v({name})"]
        if rw_post.value_at(time, signal, clock) > vdd / 2:
            raise BenchError(f"{name} already high at the clock edge of {edge_ns} ns")
        crossed = rw_post.crossing(time, signal, vdd / 2, clock, edge + PERIOD_NS * 1e-9)
        if crossed is None:
            raise BenchError(f"{name} did not rise after the clock edge of {edge_ns} ns")
        delays[name] = (crossed - clock) * 1e9
    return delays


# ------------------------------------------------------------------------------
# Shared deck pieces
# ------------------------------------------------------------------------------

def bench_head(title):
    return f"* {title}\n" + spice.header() + f".include {ROOT / 'benches/lib/drive.sp'}\n"


def code_levels(vdd, code):
    return {f"t{bit}": vdd * ((code >> bit) & 1) for bit in range(TRIM_BITS)}


def sense_loads(node, wiring_ff):
    """The sense-enable inputs of the slices that a run does not hold."""
    return [
        f"xload_tail 0 {node} 0 0 sg13_lv_nmos {TAIL} m={OTHER_SLICES}",
        f"xload_reset vdd {node} vdd vdd sg13_lv_pmos {RESET} m={4 * OTHER_SLICES}",
        f"cload_wire {node} 0 {OTHER_SLICES * wiring_ff:.2f}f",
    ]


# ------------------------------------------------------------------------------
# Column: read current and bitline capacitance
# ------------------------------------------------------------------------------

def column_cells(bitline, bitline_bar, gates, values):
    """The 16 cells of column 15 on a bitline pair and their wire.

    gates and values give each row's word line and stored value; returns
    the instance lines and the .ic or .nodeset levels of the cells.
    """
    wire = generated_value(ROOT / "spice/column.sp", "column_edge", "cwire1_bl")
    lines, levels = [], {}
    for row in range(ROWS):
        lines.append(f"xcell{row} {bitline} {bitline_bar} {gates[row]} s{row}_a s{row}_c vdd vss bitcell")
        levels.update(make_rw.latch_levels(cell_nodes(f"s{row}", f"xcell{row}"), values[row]))
    lines += [f"cwire_bl  {bitline} vss {wire}", f"cwire_blb {bitline_bar} vss {wire}"]
    return lines, levels


def checkerboard(row):
    return 1 - (row + 1) % 2


def column_deck(vdd):
    """Column 15 as the macro holds it: 16 cells, their wire, the precharge,
    mux and sense input of its slice, and its write driver.

    The bitlines are held by vbl and vblb. Row 15 stores 0 and pulls bl,
    row 14 stores 1 and pulls blb. A DC sweep of each bitline with its row's
    word line high gives each side's read current. With every word line low
    and the precharge off, an AC run of each bitline at the middle of the
    window gives the capacitance that the current charges.
    """
    gates = ["vss"] * (ROWS - 2) + ["wl14", "wl15"]
    values = [checkerboard(row) for row in range(ROWS - 2)] + [1, 0]
    cells, levels = column_cells("bl", "blb", gates, values)
    middle = vdd - SPLIT_WINDOW / 2
    sweep = f"{vdd} {vdd - SPLIT_WINDOW - 0.02:.4f} {-SWEEP_STEP}"
    lines = [
        ".option rshunt=1e12",
        f"vdd   vdd  0 {vdd}",
        "vss   vss  0 0",
        f"vbl   bl   0 dc {vdd} ac 1",
        f"vblb  blb  0 dc {vdd} ac 0",
        f"vidle idle 0 dc {vdd}",
        f"vwl15 wl15 0 dc {vdd}",
        "vwl14 wl14 0 dc 0",
        "",
        *cells,
        "",
        "* read state of the slice: precharge off, column 15 selected, sense enable low",
        "xsense idle idle bl blb vdd vdd vss vss vss vss vss vss vss vss q vdd vss sense_slice",
        "xwrite vss vss vss idle idle bl blb vdd vss write_driver",
        f"cq q vss {DOUT_LOAD}",
        *make_rw.ic_lines(levels, card=".nodeset"),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vbl {sweep}",
        "wrdata column_bl.txt i(vbl)",
        "alter vwl15 dc = 0",
        f"alter vwl14 dc = {vdd}",
        f"dc vblb {sweep}",
        "wrdata column_blb.txt i(vblb)",
        "alter vwl14 dc = 0",
        f"alter vbl dc = {middle:.4f}",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "let bl_imag = imag(i(vbl))",
        "let bl_real = real(i(vbl))",
        "echo \"bl_imag = $&bl_imag\"",
        "echo \"bl_real = $&bl_real\"",
        f"alter vbl dc = {vdd}",
        f"alter vblb dc = {middle:.4f}",
        "alter vbl acmag = 0",
        "alter vblb acmag = 1",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "let blb_imag = imag(i(vblb))",
        "let blb_real = real(i(vblb))",
        "echo \"blb_imag = $&blb_imag\"",
        "echo \"blb_real = $&blb_real\"",
        ".endc",
        ".end",
    ]
    return bench_head("column 15: read current and bitline capacitance") + "\n".join(lines) + "\n"


def measure_column(vdd, folder):
    """Read current (uA) and capacitance (fF) of each bitline of column 15."""
    sides = ("bl", "blb")
    values = spice.run(column_deck(vdd), "column", folder,
                       expect=[f"{side}_{part}" for side in sides for part in ("imag", "real")])
    found = {}
    for side in sides:
        waves = rw_post.read_waves(folder / f"column_{side}.txt")
        scale = next(iter(waves))
        if abs(values[f"{side}_real"]) > 0.05 * abs(values[f"{side}_imag"]):
            raise BenchError(f"the {side} admittance is not mainly capacitive at the probe frequency")
        found[side] = (mean_current(waves[scale], waves[f"i(v{side})"], vdd),
                       capacitance(values[f"{side}_imag"], AC_HZ))
    return found


def slower_side(found):
    """The bitline whose split grows slower, which sets the access."""
    return min(found, key=lambda side: found[side][0] / found[side][1])


# ------------------------------------------------------------------------------
# Timing path: word line and sense enable
# ------------------------------------------------------------------------------

def timing_deck(vdd, sense_wiring_ff):
    """Timing block, row decoder and the 16 word-line drivers reading word 31.

    Word line 15 carries the 16 cells of row 15 and its wire, the other word
    lines the lumped load of the array. The sense enable drives one slice and
    the sense-enable inputs of seven more. The node is one net, so its far
    slice sees the same edge.
    """
    wire = generated_value(ROOT / "spice/array.sp", "array", "cwire_wl15")
    lump = re.search(r"m=(\d+)", (ROOT / "spice/array.sp").read_text().split("xlump_wl0", 1)[1].splitlines()[0])
    if lump is None:
        raise BenchError("no lumped word-line load in spice/array.sp")
    levels = {"en": [], "we": []}
    address = {f"a{bit}": [] for bit in range(5)}
    for edge, write in TIMING_ACCESSES:
        change = edge - PERIOD_NS / 2 - EDGE_NS / 2
        levels["en"].append((change, 1))
        levels["we"].append((change, write))
        for bit in range(5):
            address[f"a{bit}"].append((change, (WORD >> bit) & 1))
    lines = [
        "vdd  vdd  0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        make_rw.pwl(clock_levels(TIMING_READ_NS + PERIOD_NS), "clk"),
        make_rw.pwl([(0.0, 1)], "rst_n"),
        make_rw.pwl(levels["en"], "en"),
        make_rw.pwl(levels["we"], "we"),
    ] + [make_rw.pwl(change, name) for name, change in address.items()]
    quiet = [f"d{bit}" for bit in range(BITS)] + [f"tw{bit}" for bit in range(TRIM_BITS)] + ["fire", "done"]
    lines += [f"v{name} {name}_s 0 0" for name in quiet]
    for name in ["clk", "rst_n", "en", "we"] + list(address) + quiet:
        lines.append(f"xdrive_{name} {name}_s {name} vdrv 0 drive")
    lines += [
        "",
        "xtiming " + " ".join(TIMING_INPUTS) + "\n+ " + " ".join(TIMING_OUTPUTS) + " vdd 0 timing",
        "xdec ra1 ra2 ra3 ra4 wle " + " ".join(f"row{row}" for row in range(ROWS)) + " vdd 0 row_decoder",
    ]
    for row in range(ROWS):
        lines.append(f"xwl{row} row{row} wl{row} vdd 0 wl_driver")
    lines.append("* row 15: its 16 cells, bitlines at the precharge level")
    nodeset = {}
    for column in range(ROWS):
        lines.append(f"xcell{column} vdd vdd wl15 c{column}_a c{column}_c vdd 0 bitcell")
        nodeset.update(make_rw.latch_levels(cell_nodes(f"c{column}", f"xcell{column}"), column % 2))
    lines.append(f"cwire_wl15 wl15 0 {wire}")
    for row in range(ROWS - 1):
        lines += [f"xlump_wl{row} vdd wl{row} vdd 0 sg13_lv_nmos {ACCESS} m={lump.group(1)}",
                  f"cwire_wl{row} wl{row} 0 {wire}"]
    lines += [
        "* one slice and the sense-enable inputs of seven more",
        "xsense vdd vdd vdd vdd pre_n sel0_n sel1_n sae vdd vdd vdd vdd 0 half q vdd 0 sense_slice",
        f"cq q 0 {DOUT_LOAD}",
        f"cready ready 0 {DOUT_LOAD}",
    ] + sense_loads("sae", sense_wiring_ff)
    ready = make_rw.latch_levels(make_rw.ready_latch(), 1)
    lines += [
        "",
        "* ready latch set, the registers idle as after the trim, row 15 at a",
        "* checkerboard",
        *make_rw.ic_lines(ready),
        *make_rw.ic_lines(make_rw.trimmed_registers()),
        *make_rw.ic_lines(nodeset),
        ".save v(clk) v(wl15) v(sae)",
        ".control",
        f"tran 10p {TIMING_READ_NS + PERIOD_NS / 2:.1f}n 0 0.1n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata timing_waves.txt v(clk) v(wl15) v(sae)",
        ".endc",
        ".end",
    ]
    return bench_head("timing path to word line 15 and the sense enable") + "\n".join(lines) + "\n"


def cell_nodes(port, instance):
    """Nodes a to d of a bitcell whose a and c are the nets port_a and port_c."""
    return {"a": f"{port}_a", "b": f"{instance}.b", "c": f"{port}_c", "d": f"{instance}.d"}


def clock_levels(stop):
    levels, time = [], PERIOD_NS
    while time < stop:
        levels += [(time - EDGE_NS / 2, 1), (time + PERIOD_NS / 2 - EDGE_NS / 2, 0)]
        time += PERIOD_NS
    return levels


def measure_timing(vdd, folder, sense_wiring_ff):
    spice.run(timing_deck(vdd, sense_wiring_ff), "timing", folder)
    waves = rw_post.read_waves(folder / "timing_waves.txt")
    delays = access_delays(waves, vdd, TIMING_READ_NS, ["wl15", "sae"])
    return delays["wl15"], delays["sae"]


# ------------------------------------------------------------------------------
# Sense slice: offsets across the DAC
# ------------------------------------------------------------------------------

def dac_deck(vdd):
    control = ["save q xsl.qb xsl.lp xsl.ln"]
    for code, span, first, resolution in ((15, MID_SPAN, MID_FIRST, MID_RESOLUTION),
                                          (16, MID_SPAN, MID_FIRST, MID_RESOLUTION),
                                          (0, END_SPAN, END_FIRST, END_RESOLUTION),
                                          (31, END_SPAN, END_FIRST, END_RESOLUTION)):
        control += ["setplot const"] + offset.set_code(vdd, code, 0) + offset.bisection(
            f"code{code}", vdd, -span, span, resolution, first=(-first, first))
    return (bench_head("sense slice offset at codes 15, 16, 0 and 31") + offset.netlist(vdd)
            + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


def measure_dac(vdd, folder):
    labels = [f"code{code}" for code in (15, 16, 0, 31)]
    spice.run(dac_deck(vdd), "dac", folder)
    found = offset.read((folder / "dac.log").read_text(), labels)

    # The bisection gives the split that balances the slice; the model's
    # offset is what adds to the split, so its sign is turned.
    return {code: -found[f"code{code}"] for code in (15, 16, 0, 31)}


# ------------------------------------------------------------------------------
# Sense slice: resolve time and output stage
# ------------------------------------------------------------------------------

def resolve_deck(vdd, code, sense_wiring_ff):
    """The slice at its trimmed code on column 15's cells and wire, fired by
    the timing block's two sense-enable inverters loaded by seven more
    slices, its q through dout_buffer into 20 fF and the next stage.

    Each split is set on the bitlines through switches that open 0.3 ns
    before the sense enable, so the split is held from there on as the model
    holds it, and the amplifier's kickback acts on the real bitline load.
    """
    # each split set after the previous firing
    splits = [sign * size / 1e3 for size in SPLITS_MV for sign in (1, -1)]
    bitline = {"bl": [], "blb": []}
    for index, split in enumerate(splits):
        at = 0.0 if index == 0 else (index - 1) * FIRING_NS + SPLIT_AT_NS
        bitline["bl"].append((at, vdd + min(split, 0.0)))
        bitline["blb"].append((at, vdd - max(split, 0.0)))
    # sense enable, and the bitline switches open from just before it
    fire, closed = [], [(0.0, 1)]
    for index in range(len(splits)):
        rise = index * FIRING_NS + FIRE_AT_NS
        fire += [(rise, 1), (rise + FIRE_HIGH_NS, 0)]
        closed += [(rise - HOLD_BEFORE_NS, 0), (rise + FIRE_HIGH_NS, 1)]

    cells, levels = column_cells("bl0", "blb0", ["vss"] * ROWS, [checkerboard(row) for row in range(ROWS)])
    level = {"pre_n": vdd, "sel0_n": 0, "sel1_n": vdd, "half": 0, **code_levels(vdd, code)}
    lines = offset.power(vdd) + [
        f"vbl   bl_src  0 pwl({analog_points(bitline['bl'])})",
        f"vblb  blb_src 0 pwl({analog_points(bitline['blb'])})",
        f"vidle idle    0 dc {vdd}",
        make_rw.pwl(closed, "closed"),
        ".model bitline_switch sw vt=0.6 vh=0.1 ron=100 roff=1e12",
        "sbl  bl_src  bl0  closed_s 0 bitline_switch",
        "sblb blb_src blb0 closed_s 0 bitline_switch",
        *cells,
        "xwrite vss vss vss bl0 blb0 idle idle vdd vss write_driver",
    ]
    for name in offset.DIGITAL:
        lines += offset.driven(name, level[name])
    lines += [
        make_rw.pwl(fire, "fire"),
        "xdfire fire_s fire vdd vss drive",
        "xsae1  fire  sae_b vdd vss timing_inv wn=1.2u wp=1.6u lp=0.15u",
        "xsae2  sae_b sae   vdd vss timing_inv wn=1u wp=8u",
        "xsl    bl0 blb0 idle idle pre_n sel0_n sel1_n sae t0 t1 t2 t3 t4 half q vdd vss sense_slice",
        "xout   q dout vdd vss dout_buffer",
        f"cdout  dout vss {DOUT_LOAD}",
        "xnext  dout dout_next vdd vss drive",
    ] + sense_loads("sae", sense_wiring_ff)
    first_q = 0 if splits[0] > 0 else 1
    levels.update({"q": "{vdd}" if first_q else "0", "xsl.qb": "0" if first_q else "{vdd}"})
    stop = len(splits) * FIRING_NS
    lines += [
        *make_rw.ic_lines(levels),
        ".save v(sae) v(q) v(dout)",
        ".control",
        f"tran 5p {stop:.1f}n 0 20p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata resolve_waves.txt v(sae) v(q) v(dout)",
        ".endc",
        ".end",
    ]
    return bench_head("sense slice resolve and output stage") + "\n".join(lines) + "\n", splits


def analog_points(levels):
    points, value = [f"0 {levels[0][1]:.4f}"], levels[0][1]
    for time, new in levels[1:]:
        points += [f"{time:.3f}n {value:.4f}", f"{time + EDGE_NS:.3f}n {new:.4f}"]
        value = new
    return " ".join(points)


def slower_decision(splits, resolve, output, balance, vdd):
    """Fit and output delay of each decision (q rising for a positive split),
    and the decision whose path to dout is slower at the middle split.

    q rises through one inverter more than it falls, so the two decisions
    differ by about 0.08 ns, and the access is the worst over the outputs.
    """
    paths = {}
    for rising in (True, False):
        chosen = [index for index, split in enumerate(splits) if (split > balance) == rising]
        fit = resolve_fit([splits[index] - balance for index in chosen], [resolve[index] for index in chosen],
                          vdd)
        paths[rising] = fit + (float(np.mean([output[index] for index in chosen])),)
    middle = math.log(vdd / 2 / 0.1)
    slower = max(paths, key=lambda rising: paths[rising][0] + paths[rising][1] * middle + paths[rising][3])
    return slower, paths


def measure_resolve(vdd, folder, code, balance_mv, sense_wiring_ff):
    """Resolve fit and output delay of both decisions at the trimmed code.

    balance_mv is the split at which the slice balances at that code, so the
    fit takes each split from there.
    """
    deck, splits = resolve_deck(vdd, code, sense_wiring_ff)
    spice.run(deck, "resolve", folder)
    waves = rw_post.read_waves(folder / "resolve_waves.txt")
    resolve, output = firing_times(waves, vdd, len(splits))
    return slower_decision(splits, resolve, output, balance_mv / 1e3, vdd)


# ------------------------------------------------------------------------------
# Critical read on the datapath
# ------------------------------------------------------------------------------

def critical_deck(codes):
    signals = {"en": [], "we": []}
    address = {f"a{bit}": [] for bit in range(5)}
    data = {f"d{bit}": [] for bit in range(BITS)}
    for edge, kind, value in ACCESSES:
        change = edge - PERIOD_NS / 2 - EDGE_NS / 2
        signals["en"].append((change, 1))
        signals["we"].append((change, int(kind == "write")))
        for bit in range(5):
            address[f"a{bit}"].append((change, (WORD >> bit) & 1))
        if kind == "write":
            for bit in range(BITS):
                data[f"d{bit}"].append((change, (value >> bit) & 1))

    lines = [
        f".include {ROOT / 'spice/column.sp'}",
        f".include {ROOT / 'spice/array.sp'}",
        f".include {ROOT / 'spice/datapath.sp'}",
        "vdd  vdd  0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        make_rw.pwl(clock_levels(CRITICAL_STOP_NS), "clk"),
        make_rw.pwl([(RESET_RELEASE_NS, 1)], "rst_n"),
        make_rw.pwl(signals["en"], "en"),
        make_rw.pwl(signals["we"], "we"),
    ]
    lines += [make_rw.pwl(levels, name) for name, levels in {**address, **data}.items()]
    lines.append(make_rw.pwl([(DONE_NS[0], 1), (DONE_NS[1], 0)], "done"))
    lines += [f"v{name} {name}_s 0 0" for name in CONTROLLER if name != "done"]
    inputs = ["clk", "rst_n", "en", "we"] + list(address) + list(data)
    for name in inputs + CONTROLLER:
        lines.append(f"xdrive_{name} {name}_s {name} vdrv 0 drive")
    outputs = [f"dout{bit}" for bit in range(BITS)]
    ports = inputs + outputs + [f"q{bit}" for bit in range(BITS)] + CONTROLLER + ["ready", "half", "vdd", "0"]
    lines += ["", f"{DATAPATH} " + " ".join(ports) + " datapath", "", "* 20 fF and the next stage on every output"]
    for name in outputs + ["ready"]:
        lines += [f"cload_{name} {name} 0 {DOUT_LOAD}", f"xnext_{name} {name} {name}_next vdrv 0 drive"]

    # every storage node at a rail: trim codes, ready latch clear, word 31 at
    # the inverse of its first write, the other transistor cells at a
    # checkerboard, and the slices' latches at DOUT_START
    start = {}
    for amp, code in enumerate(codes):
        for bit in range(TRIM_BITS):
            start.update(make_rw.latch_levels(make_rw.trim_latch(DATAPATH, amp, bit), (code >> bit) & 1))
    start.update(make_rw.latch_levels(make_rw.ready_latch(DATAPATH), 0))
    first = ACCESSES[0][2] ^ 0xFF
    for bit, side, row in make_rw.transistor_cells():
        value = (first >> bit) & 1 if (row, side) == (ROW, 1) else 1 - (row + side) % 2
        start.update(make_rw.latch_levels(make_rw.array_cell(DATAPATH, bit, side, row), value))
    for bit in range(BITS):
        value = (DOUT_START >> bit) & 1
        start[f"q{bit}"] = "{vdd}" if value else "0"
        start[f"{DATAPATH}.xarray.xbit{bit}.xsense.qb"] = "0" if value else "{vdd}"

    latches = [make_rw.trim_latch(DATAPATH, amp, bit) for amp in range(BITS) for bit in range(TRIM_BITS)]
    watched = [latch[node] for latch in latches for node in "abcd"]
    watched += [make_rw.array_cell(DATAPATH, bit, 1, ROW)[node] for bit in range(BITS) for node in "abcd"]
    column = f"{DATAPATH}.xarray.xbit{BITS - 1}"
    saved = ["clk", f"{DATAPATH}.wl15", f"{DATAPATH}.sae", f"{column}.bl1", f"{column}.blb1"] + outputs
    window = round(ACCESSES[0][0] * 1000 / CRITICAL_STEP_PS)
    lines += ["", *make_rw.ic_lines(start), "",
              "* The direct Newton attempt at the operating point can meet a singular",
              "* matrix on its way, so the solver goes to gmin stepping at once, and",
              "* every node gets 1 Tohm to ground for the noise nodes of off devices.",
              ".option rshunt=1e12 noopiter",
              ".save " + " ".join(f"v({name})" for name in saved + watched),
              ".control",
              f"tran {CRITICAL_STEP_PS}p {CRITICAL_STOP_NS:.1f}n 0 {CRITICAL_MAX_NS}n",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata critical_waves.txt " + " ".join(f"v({name})" for name in saved),
              "linearize",
              f"echo \"window_ns {ACCESSES[0][0]:.1f}\" > critical_nodes.txt",
              "echo \"end\" > critical_codes.txt"]
    for node in watched:
        lines += [f"let level = v({node})[{window}]", f"echo \"{node} $&level\" >> critical_nodes.txt",
                  f"let level = v({node})[length(time)-1]", f"echo \"{node} $&level\" >> critical_codes.txt"]
    lines += [".endc", ".end"]
    return bench_head("critical read of word 31 on the datapath") + "\n".join(lines) + "\n"


def measure_critical(vdd, folder, codes):
    spice.run(critical_deck(codes), "critical", folder)
    stuck = rw_post.mid_rail(rw_post.read_points(folder / "critical_nodes.txt"), vdd)
    if stuck:
        raise BenchError("storage nodes mid-rail when the first access opens: " + ", ".join(stuck[:6]))
    latches = [[make_rw.trim_latch(DATAPATH, amp, bit) for bit in range(TRIM_BITS)] for amp in range(BITS)]
    held, unclean = rw_post.stored_codes(rw_post.read_points(folder / "critical_codes.txt"), latches, vdd)
    if unclean or held != list(codes):
        raise BenchError(f"trim latches moved during the critical read: {held} against {list(codes)}")

    waves = rw_post.read_waves(folder / "critical_waves.txt")
    reads = [{"edge_ns": edge, "value": value, "bits": list(range(BITS))}
             for edge, kind, value in ACCESSES if kind == "read"]
    errors = rw_post.read_errors(waves, reads, vdd, PERIOD_NS)
    if errors:
        raise BenchError(f"the critical read returned {errors} wrong bits")

    # The outputs start at DOUT_START, given to access_time as a read before
    # the first access, so that the first read counts its changed bits too.
    before = {"edge_ns": PERIOD_NS, "value": DOUT_START, "bits": list(range(BITS))}
    return rw_post.access_time(waves, [before] + reads, vdd, PERIOD_NS)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_model(simulator, parameters):
    with tempfile.TemporaryDirectory(prefix=f"model_{simulator}_") as scratch:
        figures = model_run.run(simulator, parameters, pathlib.Path(scratch))
    if figures.get("errors") != 0:
        raise BenchError(f"the model in {simulator} read {figures.get('errors')} wrong bits")
    return figures["access_ns"]


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = pathlib.Path(corner["dir"])

    # block runs
    sense_wiring = extracted_cap(corner["netlist"], "sense_slice", "sae")
    bitlines = measure_column(vdd, folder)
    side = slower_side(bitlines)
    i_cell, c_bl = bitlines[side]
    t_wl, t_sae = measure_timing(vdd, folder, sense_wiring)
    offsets = measure_dac(vdd, folder)
    step, reach, untrimmed = dac_figures(offsets)
    print(f"dac_step_mv = {step:.5g}\ndac_reach_mv = {reach:.5g}", flush=True)
    check_dac(step, reach)
    code = trim_code(untrimmed, step, reach)
    balance = -(untrimmed + dac_shift(code, step, reach))
    rising, paths = measure_resolve(vdd, folder, code, balance, sense_wiring)
    t_0, tau, residual, t_out = paths[rising]
    other = paths[not rising]

    figures = {
        "i_cell_ua": i_cell, "c_bl_ff": c_bl, "t_wl_ns": t_wl, "t_sae_ns": t_sae, "t_0_ns": t_0, "tau_ns": tau,
        "t_out_ns": t_out,
        "resolve_residual_ns": residual, "offset_mv": untrimmed, "trim_code": code,
        "read_side_bl": int(side == "bl"), "decision_rising": int(rising),
        "i_cell_other_ua": bitlines["blb" if side == "bl" else "bl"][0],
        "c_bl_other_ff": bitlines["blb" if side == "bl" else "bl"][1],
        "t_0_other_ns": other[0], "tau_other_ns": other[1], "t_out_other_ns": other[3],
        "sense_wiring_ff": sense_wiring,
    }
    for code_point, value in sorted(offsets.items()):
        figures[f"offset_code{code_point}_mv"] = value
    for name, value in figures.items():
        print(f"{name} = {value:.5g}", flush=True)

    # critical read; every slice is the same drawn slice, with no mismatch
    # at a nominal corner
    transistors = measure_critical(vdd, folder, [code] * BITS)
    print(f"transistor_access_ns = {transistors:.4f}", flush=True)

    # model
    parameters = {"VDD_V": vdd, "I_CELL_UA": i_cell, "C_BL_FF": c_bl, "T_WL_NS": t_wl, "T_SAE_NS": t_sae,
                  "T_0_NS": t_0, "TAU_NS": tau, "T_OUT_NS": t_out, "DAC_STEP_MV": step,
                  "DAC_REACH_MV": reach, "OFFSET_MV": [untrimmed] * BITS}
    for simulator in ("icarus", "verilator"):
        access = run_model(simulator, parameters)
        print(f"{simulator}_access_ns = {access:.4f}")
        print(f"{simulator}_error_pct = {error_pct(access, transistors):.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, offset.OffsetError, rw_post.BenchError, KeyError, OSError,
            ImportError, model_run.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
