# ==============================================================================
# trim_bench.py : sense slice offset before and after the trim search
# ==============================================================================

import argparse
import pathlib
import re
import sys

import numpy as np

from . import offset, rw_post, spice

# ------------------------------------------------------------------------------
# Codes and bisection brackets (V)
# ------------------------------------------------------------------------------

BITS     = 5
MID      = 16
SPAN     = 0.08         # untrimmed and trimmed offset
END_SPAN = 0.20         # offset at the end code, up to 16 steps away
VOTES    = 3            # firings a trial bit, decided by majority

# Each bisection starts in a narrow bracket that holds the figures of the
# 100 samples of the two-core CI of commit 7ea3c54 (untrimmed at most
# 17.2 mV, trimmed 1.8 mV, the end code 9.6 mV to 38.5 mV), 64 or 128
# resolutions wide, and goes on over the whole bracket above when its result
# lies at the narrow bracket's end.
UNTRIMMED_FIRST = 0.032
OFFSET_FIRST    = 0.0064
END_FIRST       = 0.064

# Each bisection stops once its bracket is this narrow (V) and gives the
# bracket's centre. A figure within one resolution of its bracket's end is
# rejected.
# offset_mv to 0.2 mV, a 25th of its 5 mV limit
# range_margin_mv to 0.5 mV: the untrimmed offset cancels out of
# reach - |untrimmed|, so the margin is the end code's offset
# untrimmed_mv to 1 mV, because it has no limit and only its sign is used
OFFSET_RESOLUTION    = 2e-4
END_RESOLUTION       = 5e-4
UNTRIMMED_RESOLUTION = 1e-3

# Odd samples start the latches from 01111, which a search that skips the
# mid-code write ends at 15. Even samples start from 10011, a previous code
# whose low bits such a search would keep.
HOSTILE  = 0b01111
PREVIOUS = 0b10011

# ------------------------------------------------------------------------------
# Store run timing (ns)
# ------------------------------------------------------------------------------

# Each write is one 6 ns slot: td moves at 0.2 ns while every tw is low, tw
# is high from 1 ns for 4 ns, and td holds until the slot ends. The
# controller holds tw for a whole 10 ns cycle, so the bench's write is the
# harder one, and the 1.2 ns from tw falling to td moving is the same.
RESET_END = 3.0         # the reset ends at 1 ns
SLOT      = 6.0
TD_AT     = 0.2
TW_RISE   = 1.0
TW_HIGH   = 4.0
STORE_STEP = 1.0        # largest time step

# Other slices on each write line, and its wire of 16 columns of 5.34 um at
# 0.2 fF/um.
OTHER_SLICES = 7
WIRE_FF      = 17.09

# Ready latch nodes, stored 1 is a = c = 1. The run starts it set, as after a
# trim, so the reset has to clear it.
READY = ["xtim.ready_a", "xtim.xready.b", "xtim.ready_c", "xtim.xready.d"]

# Outputs of the ready gates in trim mode (1 high, 0 low) once the reset has
# ended.
TRIM_MODE = {"half_t": 1, "rdy": 0}

FIGURE = re.compile(r"^\s*(?:const\.)?(\w+)\s*=\s*(\S+)\s*$", re.M)


class TrimError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Trim latches
# ------------------------------------------------------------------------------

def latch_nodes(bit):
    """Storage nodes a, b, c and d of trim latch BIT, as nets of the store run."""
    return [f"t{bit}", f"xst.xlatch{bit}.b", f"xst.c{bit}", f"xst.xlatch{bit}.d"]


STORE = [node for bit in range(BITS) for node in latch_nodes(bit)]


def latch_levels(code):
    """{node: 0 or 1} of the five latches holding CODE (stored 1: a = c = 1)."""
    levels = {}
    for bit in range(BITS):
        value = (code >> bit) & 1
        for node, inverted in zip(latch_nodes(bit), (0, 1, 0, 1)):
            levels[node] = value ^ inverted
    return levels


def start_code(seed):
    try:
        number = int(seed)
    except ValueError:
        number = 1
    return HOSTILE if number % 2 else PREVIOUS


# ------------------------------------------------------------------------------
# Sense run: offsets and the search on the slice
# ------------------------------------------------------------------------------

def search(vdd):
    """The controller's search with the trial code on the code sources.

    The half step is on and, as the timing block does for each trim firing,
    the precharge is released. For bit 4 to 0 a majority
    of three firings with q = 1 says the code is too high and the trial bit
    is cleared, then the next bit is set as the next trial. Each decision is
    printed as keep<bit>, and the code as code.

    A firing from its operating point has no noise and repeats itself to
    the digit, so the slice fires once a bit and that firing is counted as
    each of the three votes. The sequencer's firings follow each other at
    the clock rate instead, and the tail's memory makes its second and third
    firings differ from the first.
    """
    lines = ["* trim search", "setplot const", "let dv = 0"] + offset.set_dv(vdd) \
        + offset.set_code(vdd, MID, 1) + ["let code = 0"]
    for bit in range(BITS - 1, -1, -1):
        lines += [f"* bit {bit}"] + offset.firing(vdd, strict=False) + [f"let votes = {VOTES} * decision"]
        lines += [
            f"let keep{bit} = votes lt {VOTES / 2}",
            f"print keep{bit}",
            f"if keep{bit} gt 0.5",
            f"  let code = code + {1 << bit}",
            "else",
            f"  alter vt{bit} dc = 0",
            "end",
        ]
        if bit:
            lines.append(f"alter vt{bit - 1} dc = {vdd}")
    return lines + [
        "print code",
        "alter vhalf dc = 0",
    ]


def sense_control(vdd):
    lines = ["save q xsl.qb xsl.lp xsl.ln"]

    # offset at the mid code, half step off
    lines += offset.set_code(vdd, MID, 0) + offset.bisection(
        "untrimmed", vdd, -SPAN, SPAN, UNTRIMMED_RESOLUTION, ends=False,
        first=(-UNTRIMMED_FIRST, UNTRIMMED_FIRST))

    # search, then offset at its code with the half step off
    lines += search(vdd) + offset.bisection(
        "final", vdd, -SPAN, SPAN, OFFSET_RESOLUTION, ends=False, first=(-OFFSET_FIRST, OFFSET_FIRST))

    # offset at the end code on the side that the untrimmed offset needs
    lines += ["setplot const", "if untrimmed_mv gt 0"]
    lines += ["  " + line for line in offset.set_code(vdd, 31, 0)]
    lines += ["else"]
    lines += ["  " + line for line in offset.set_code(vdd, 0, 0)]
    lines += ["end"] + offset.bisection(
        "end", vdd, -END_SPAN, END_SPAN, END_RESOLUTION, ends=False, first=(-END_FIRST, END_FIRST))
    return lines


def sense_deck(vdd):
    drive = offset.root() / "benches/lib/drive.sp"
    return ("* sense slice trim: offset, search, trimmed offset and reach\n"
            + spice.header() + f".include {drive}\n" + offset.netlist(vdd)
            + "\n.control\n" + "\n".join(sense_control(vdd)) + "\n.endc\n.end\n")


def decisions(text):
    """{bit: 0 or 1} of the search's keep<bit> lines; a missing one raises."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name.startswith("keep") and name[4:].isdigit():
            found[int(name[4:])] = value
    keep = {}
    for bit in range(BITS):
        if bit not in found:
            raise TrimError(f"no decision printed for bit {bit}")
        try:
            number = float(found[bit])
        except ValueError:
            raise TrimError(f"garbled decision for bit {bit}: {found[bit]!r}") from None
        if number not in (0.0, 1.0):
            raise TrimError(f"decision for bit {bit} is {number}, not 0 or 1")
        keep[bit] = int(number)
    return keep


# ------------------------------------------------------------------------------
# Store run: the same writes through the ready gates and the trim store
# ------------------------------------------------------------------------------

def schedule(keep, end):
    """Row writes of the trim, as (rows, value, code held after the write).

    The controller's mid-code write, then for bit 4 to 0 the rewrite of the
    trial row with its decision and the write of the next trial row, and last
    the end code written in one slot with every row.
    """
    writes = [(tuple(range(BITS - 1)), 0, None), ((BITS - 1,), 1, MID)]
    code = MID
    for bit in range(BITS - 1, -1, -1):
        if not keep[bit]:
            code &= ~(1 << bit)
        writes.append(((bit,), keep[bit], code))
        if bit:
            code |= 1 << (bit - 1)
            writes.append(((bit - 1,), 1, code))
    writes.append((tuple(range(BITS)), end, 31 * end))
    return writes


def pwl(points):
    return " ".join(f"{time:.3f}n {level:.4g}" for time, level in points)


def waveforms(vdd, writes):
    """PWL points of td and of each tw for the write schedule."""
    td = [(0.0, 0.0)]
    tw = {bit: [(0.0, 0.0)] for bit in range(BITS)}
    for slot, (rows, value, _) in enumerate(writes):
        start = RESET_END + slot * SLOT
        # td keeps its level where the write does not change it, because
        # every corner of a PWL source restarts the time step
        last = td[-1][1]
        if vdd * value != last:
            td += [(start + TD_AT, last), (start + TD_AT + 0.1, vdd * value)]
        for bit in rows:
            tw[bit] += [(start + TW_RISE, 0.0), (start + TW_RISE + 0.1, vdd),
                        (start + TW_RISE + TW_HIGH, vdd), (start + TW_RISE + TW_HIGH + 0.1, 0.0)]
    return td, tw


def store_netlist(vdd, code, writes):
    td, tw = waveforms(vdd, writes)
    lines = offset.power(vdd) + ["", "* bench inputs through the bench driver"]
    lines += [f"vrst      rst_src 0 pwl(0 0 1n 0 1.1n {vdd})", "xdrst     rst_src rn vdd vss drive",
              f"vtd       td_src 0 pwl({pwl(td)})", "xdtd      td_src td vdd vss drive"]
    for bit in range(BITS):
        lines += [f"vtw{bit}      tw{bit}_src 0 pwl({pwl(tw[bit])})",
                  f"xdtw{bit}     tw{bit}_src tw{bit} vdd vss drive"]
    lines += ["", "* done held low"] + offset.driven("done", 0)
    ports = ["rn", "done"] + [f"tw{bit}" for bit in range(BITS)] + [f"twg{bit}" for bit in range(BITS)] \
        + ["rdy", "rdy_n", "half_t"]
    lines += [
        "",
        "* ready gates of the timing block and the trim store, the store loaded by its slice as in",
        "* trim mode (precharge on, column 0 selected, sense enable low)",
        "xtim      " + " ".join(ports) + " vdd vss timing_guard",
        "xst       " + " ".join(f"twg{bit}" for bit in range(BITS)) + " td "
        + " ".join(f"t{bit}" for bit in range(BITS)) + " vdd vss trim_store",
        "xslice    vdd vdd vdd vdd vss vss vdd vss " + " ".join(f"t{bit}" for bit in range(BITS))
        + " half_t q_load vdd vss sense_slice",
        "",
        "* access gates of the other stores, drain and source at vdd, and the wire",
    ]
    for bit in range(BITS):
        lines += [f"xload_tw{bit} vdd twg{bit} vdd vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p "
                  f"ps=0.98u pd=0.98u m={4 * OTHER_SLICES}",
                  f"cwire_tw{bit} twg{bit} vss {WIRE_FF}f"]

    levels = {node: vdd * value for node, value in latch_levels(code).items()}
    levels.update({node: vdd * (index % 2 == 0) for index, node in enumerate(READY)})
    lines += ["", "* trim latches from the start code, ready latch set"]
    lines += [f".ic v({node})={level:.4g}" for node, level in levels.items()]

    # Without this the slice's output latch, held by its weak keeper alone
    # while sae is low, starts balanced and resolves during the writes.
    lines += ["", "* the slice's output latch"]
    lines += [f".ic v(q_load)=0 v(xslice.qb)={vdd:.4g}"]
    return "\n".join(lines) + "\n"


# Output latch of the loading slice
OUTPUT = ["q_load", "xslice.qb"]

STORE_SAVED = STORE + READY + [f"twg{bit}" for bit in range(BITS)] + ["td"] + list(TRIM_MODE) + OUTPUT


def store_deck(vdd, code, writes):
    drive = offset.root() / "benches/lib/drive.sp"
    stop = RESET_END + len(writes) * SLOT
    control = ["save " + " ".join(STORE_SAVED), f"tran {STORE_STEP}n {stop:.1f}n",
               "wrdata store.txt " + " ".join(f"v({node})" for node in STORE_SAVED), "echo store run done"]
    # logic levels only, so a looser tolerance halves the run
    return ("* trim store writes through the ready gates\n" + spice.header() + f".include {drive}\n"
            + ".option reltol=1e-3\n" + store_netlist(vdd, code, writes) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


# ------------------------------------------------------------------------------
# Store run checks
# ------------------------------------------------------------------------------

def load(path, names):
    """{name: (time, value)} from an ngspice wrdata file of NAMES."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TrimError(f"store run data unreadable: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise TrimError(f"store run data has {data.shape[1]} columns for {len(names)} signals")
    return {name: (data[:, 2 * index], data[:, 2 * index + 1]) for index, name in enumerate(names)}


def level(signals, name, time):
    times, values = signals[name]
    if not times[0] <= time <= times[-1]:
        raise TrimError(f"store run ends before {time * 1e9:.2f} ns")
    return float(np.interp(time, times, values))


def rail(vdd, voltage):
    """1 or 0 for a voltage above 90% or below 10% of vdd, else None."""
    if voltage > 0.9 * vdd:
        return 1
    if voltage < 0.1 * vdd:
        return 0
    return None


def check_store(signals, vdd, writes):
    """Fail unless the reset cleared ready, the ready gates are in trim mode,
    the loading slice's output latch sits at a rail, td moved only while
    every write line was low, and after each write every latch node sits at
    a rail and the latches hold the code meant.

    Returns the longest write, from the write line at half supply to the last
    node of the written rows at half supply, in ns.
    """
    at = RESET_END * 1e-9
    for index, node in enumerate(READY):
        if rail(vdd, level(signals, node, at)) != index % 2:
            raise TrimError(f"the reset left the ready latch set at {node}")
    for node, want in TRIM_MODE.items():
        if rail(vdd, level(signals, node, at)) != want:
            raise TrimError(f"ready gate output {node} is not in trim mode after the reset")
    for node in OUTPUT:
        if rail(vdd, level(signals, node, at)) is None:
            raise TrimError(f"slice output latch node {node} is between 10% and 90% of VDD after the reset")

    longest = 0.0
    for slot, (rows, value, code) in enumerate(writes):
        start = (RESET_END + slot * SLOT) * 1e-9
        for bit in range(BITS):
            if level(signals, f"twg{bit}", start + TD_AT * 1e-9) > 0.1 * vdd:
                raise TrimError(f"write line {bit} is still high when td moves in slot {slot}")
        end = start + SLOT * 1e-9 - 0.05e-9
        held = 0
        for bit in range(BITS):
            states = [rail(vdd, level(signals, node, end)) for node in latch_nodes(bit)]
            if None in states:
                raise TrimError(f"trim latch {bit} has a node between 10% and 90% of VDD after slot {slot}")
            if states != [states[0], 1 - states[0], states[0], 1 - states[0]]:
                raise TrimError(f"trim latch {bit} holds unlike values on its nodes after slot {slot}")
            held |= states[0] << bit
        for bit in rows:
            if (held >> bit) & 1 != value:
                raise TrimError(f"trim latch {bit} did not take the write of {value} in slot {slot}")
        if code is not None and held != code:
            raise TrimError(f"the latches hold {held} after slot {slot}, not {code}")
        longest = max(longest, write_time(signals, vdd, rows, start))
    return longest


def write_time(signals, vdd, rows, start):
    """From the first written line at half supply to the last changed node, ns."""
    rise = rw_post.crossing(*signals[f"twg{rows[0]}"], vdd / 2, start)
    if rise is None:
        raise TrimError(f"write line {rows[0]} never rose after {start * 1e9:.1f} ns")
    last = rise
    for bit in rows:
        for node in latch_nodes(bit):
            if rail(vdd, level(signals, node, rise)) is None:
                continue
            flip = rw_post.crossing(*signals[node], vdd / 2, rise)
            if flip is not None and flip < start + (TW_RISE + TW_HIGH) * 1e-9:
                last = max(last, flip)
    return (last - rise) * 1e9


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(text):
    """Figures from the log of the sense run, in mV, and the final code."""
    found = offset.read(text, ["untrimmed", "final", "end"])
    codes = [value for name, value in FIGURE.findall(text) if name == "code"]
    if not codes:
        raise TrimError("no code printed by the search")
    try:
        code = float(codes[-1])
    except ValueError:
        raise TrimError(f"garbled code: {codes[-1]!r}") from None
    if code != int(code) or not 0 <= code <= 31:
        raise TrimError(f"code {code} is not a 5-bit code")

    # A dead or inverted latch ends every bisection at a bracket end.
    brackets = (("untrimmed", SPAN, UNTRIMMED_RESOLUTION), ("final", SPAN, OFFSET_RESOLUTION),
                ("end", END_SPAN, END_RESOLUTION))
    for label, span, resolution in brackets:
        if abs(found[label]) > 1e3 * (span - resolution):
            raise TrimError(f"offset {label} = {found[label]} mV lies at the end of its bracket")
    untrimmed = found["untrimmed"]
    reach = abs(untrimmed - found["end"])
    return {
        "untrimmed_mv":    abs(untrimmed),
        "offset_mv":       abs(found["final"]),
        "range_margin_mv": reach - abs(untrimmed),
        "code":            int(code),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m huiret.trim_bench")
    parser.add_argument("--slice", action="store_true",
                        help="the slice alone, its codes set on the code lines without the trim store run")
    arguments = parser.parse_args(argv)
    corner = spice.corner()
    folder = pathlib.Path(corner["dir"])
    vdd = corner["vdd"]
    try:
        spice.run(sense_deck(vdd), "trim", expect=["untrimmed_mv", "final_mv", "end_mv"])
        text = (folder / "trim.log").read_text()
        values = figures(text)
        writes = schedule(decisions(text), int(offset.read(text, ["untrimmed"])["untrimmed"] > 0))
        if writes[-2][2] != values["code"]:
            raise TrimError("the write schedule does not end at the searched code")
        if not arguments.slice:
            spice.run(store_deck(vdd, start_code(corner["seed"]), writes), "store")
            longest = check_store(load(folder / "store.txt", STORE_SAVED), vdd, writes)
            (folder / "store_write.txt").write_text(f"longest write {longest:.3f} ns\n")
    except (spice.SimulationError, offset.OffsetError, TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in values.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
