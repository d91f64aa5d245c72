# ==============================================================================
# strike_bench.py : single-node and node-pair strikes on the DICE bitcell
# ==============================================================================

import itertools
import pathlib
import sys

import numpy as np

from huiret import snm, spice, strike

ROOT = pathlib.Path(__file__).resolve().parent.parent

CHARGE = 10e-15
RISE = 20e-12
FALL = 200e-12

FIRST = 1e-9
RECOVERY = 5e-9
SECOND = FIRST + RECOVERY
END = SECOND + RECOVERY
AHEAD = 10e-12

PAIR_LOW = 0.0
PAIR_HIGH = 100e-15
PAIR_RESOLUTION = 0.05e-15

NODES = ("a", "b", "c", "d")


def net(name, node):
    """Node a and c are ports of the cell, b and d are inside it."""
    return f"{name}_{node}" if node in ("a", "c") else f"{name}.{node}"


def pattern(bit):
    return {"a": bit, "b": 1 - bit, "c": bit, "d": 1 - bit}


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def cell(name, bit, vdd):
    """Hold-mode instance with its stored value set by initial conditions."""
    levels = " ".join(f"v({net(name, node)})={vdd * value:.4f}" for node, value in pattern(bit).items())
    return f"{name} bl blb wl {name}_a {name}_c vdd 0 bitcell\n.ic {levels}\n"


def source(name, node, bit, charge, start):
    """Strike on one node, in the direction that upsets the value it holds."""
    amplitude = strike.peak(charge, RISE, FALL)
    plus, minus = ("0", node) if bit == 0 else (node, "0")
    return (f"{name} {plus} {minus} exp(0 {amplitude:.6e} {start:.4e} {RISE:.3e} "
            f"{start:.4e} {FALL:.3e})\n")


def deck(vdd, header, cells, stop):
    """Hold transient of the given cell lines, writing every storage node."""
    names = [line.split()[0] for line in cells.splitlines() if line.startswith("x")]
    nodes = " ".join(f"v({net(name, node)})" for name in names for node in NODES)
    return f"""strike bench of the DICE bitcell
{header}.include {ROOT}/benches/lib/drive.sp

* supply, bitlines at vdd, word line held low through the input driver
vsupply vdd 0 {vdd:.4f}
vbl     bl  0 {vdd:.4f}
vblb    blb 0 {vdd:.4f}
vwl     wl_in 0 0
xwl     wl_in wl vdd 0 drive

{cells}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save {nodes}
tran 2p {stop:.4e} 0 10p
wrdata strike.txt {nodes}
echo steps = 1
.endc
.end
"""


def levels(table, name, at):
    return {node: strike.level(table["time"], table[f"v({net(name, node)})"], at) for node in NODES}


def read(folder, names):
    columns = ["time"] + [f"v({net(name, node)})" for name in names for node in NODES]
    return snm.load_table(pathlib.Path(folder) / "strike.txt", columns)


def judge(table, name, bit, vdd, windows, end):
    """True where cell name still holds bit at end.

    A storage node between the rails as a window opens stops the bench.
    """
    for at in windows:
        middle = strike.mid_rail(levels(table, name, at), vdd)
        if middle:
            raise spice.SimulationError(
                f"{name}: node {', '.join(middle)} between the rails at {at * 1e9:.2f} ns")
    return strike.kept(levels(table, name, end), pattern(bit), vdd)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def single(found):
    """Strike b, recover, strike a, for both stored values; the number lost."""
    vdd = found["vdd"]
    cells = ""
    for bit in (1, 0):
        name = f"x{bit}"
        cells += cell(name, bit, vdd)
        cells += source(f"ib{bit}", net(name, "b"), 1 - bit, CHARGE, FIRST)
        cells += source(f"ia{bit}", net(name, "a"), bit, CHARGE, SECOND)
    folder = pathlib.Path(found["dir"]) / "single"
    spice.run(deck(vdd, spice.header(), cells, END), "strike", folder, expect=["steps"])

    table = read(folder, ["x1", "x0"])
    flips = 0
    for bit in (1, 0):
        if not judge(table, f"x{bit}", bit, vdd, (FIRST - AHEAD, SECOND - AHEAD), END):
            flips += 1
    return flips


PAIRS = (("x1ac", 1, ("a", "c")), ("x1bd", 1, ("b", "d")),
         ("x0ac", 0, ("a", "c")), ("x0bd", 0, ("b", "d")))


def pair_trial(found):
    """Trial for the search: one run strikes each same-value pair with its own charge."""
    vdd = found["vdd"]
    runs = itertools.count(1)

    def trial(charges):
        cells = ""
        for (name, bit, nodes), charge in zip(PAIRS, charges):
            cells += cell(name, bit, vdd)
            if charge > 0:
                for node in nodes:
                    cells += source(f"i{name[1:]}{node}", net(name, node), pattern(bit)[node], charge, FIRST)
        folder = pathlib.Path(found["dir"]) / f"pair_{next(runs):02d}"
        spice.run(deck(vdd, spice.header(), cells, SECOND), "strike", folder, expect=["steps"])
        table = read(folder, [name for name, _, _ in PAIRS])
        return np.array([not judge(table, name, bit, vdd, (FIRST - AHEAD,), SECOND)
                         for name, bit, _ in PAIRS])

    return trial


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        found = spice.corner()
        flips = single(found)
        low = np.full(len(PAIRS), PAIR_LOW)
        high = np.full(len(PAIRS), PAIR_HIGH)
        thresholds = strike.search(pair_trial(found), low, high, PAIR_RESOLUTION)
    except (spice.SimulationError, snm.CurveError, strike.StrikeError) as error:
        print(f"strike bench failed: {error}", file=sys.stderr)
        return 1

    print(f"flips = {flips}")
    print(f"pair_threshold_fc = {thresholds.min() * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
