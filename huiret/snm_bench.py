# ==============================================================================
# snm_bench.py : hold and read SNM of the DICE bitcell
# ==============================================================================

import pathlib
import sys

from huiret import snm, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEP = 0.005

# Each node pair (p, q) as (p swept, q out) then (q swept, p out). Sweep x
# drives a and c together, sweep y drives b and d together, so every curve
# is one whole inverter.
PAIRS = {
    "ab": (("x", "b"), ("y", "a")),
    "bc": (("y", "c"), ("x", "b")),
    "cd": (("x", "d"), ("y", "c")),
    "da": (("y", "a"), ("x", "d")),
}

OUTPUTS = {"x": ("b", "d"), "y": ("a", "c")}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(vdd, header):
    """Sweeps x and y of one cell, in hold and then in read."""
    points = f"0 {vdd:.4f} {STEP}"
    return f"""snm bench of the DICE bitcell
{header}.include {ROOT}/benches/lib/drive.sp

* supply and bitlines
vsupply vdd 0 {vdd:.4f}
vbl     bl  0 {vdd:.4f}
vblb    blb 0 {vdd:.4f}

* word line through the input driver
vwl  wl_in 0 0
xwl  wl_in wl vdd 0 drive

x1 bl blb wl x1_a x1_c vdd 0 bitcell

* sweep sources, connected or parted by their series resistors
vx   sx 0 0
rxa  sx x1_a 1m
rxc  sx x1_c 1m
vy   sy 0 0
ryb  sy x1.b 1e12
ryd  sy x1.d 1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

dc vx {points}
wrdata hold_x.txt v(x1.b) v(x1.d)
alter rxa 1e12
alter rxc 1e12
alter ryb 1m
alter ryd 1m
dc vy {points}
wrdata hold_y.txt v(x1_a) v(x1_c)

alter vwl dc={vdd:.4f}
dc vy {points}
wrdata read_y.txt v(x1_a) v(x1_c)
alter ryb 1e12
alter ryd 1e12
alter rxa 1m
alter rxc 1m
dc vx {points}
wrdata read_x.txt v(x1.b) v(x1.d)
echo sweeps = 4
.endc
.end
"""


def net(node):
    """Node a and c are ports of the cell, b and d are inside it."""
    return f"x1_{node}" if node in ("a", "c") else f"x1.{node}"


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def curves(folder, mode):
    """Swept input and node outputs of one mode, as {sweep: (input, {node: output})}."""
    found = {}
    for sweep, nodes in OUTPUTS.items():
        columns = ["v-sweep"] + [f"v({net(node)})" for node in nodes]
        table = snm.load_table(pathlib.Path(folder) / f"{mode}_{sweep}.txt", columns)
        found[sweep] = (table["v-sweep"], {node: table[f"v({net(node)})"] for node in nodes})
    return found


def margins(found):
    """Both lobes of every node pair, as {pair: (upper, lower)} in volts."""
    result = {}
    for pair, ((sweep_p, node_q), (sweep_q, node_p)) in PAIRS.items():
        forward = (found[sweep_p][0], found[sweep_p][1][node_q])
        backward = (found[sweep_q][0], found[sweep_q][1][node_p])
        result[pair] = snm.lobes(forward, backward)
    return result


def worst(result):
    return min(min(sides) for sides in result.values())


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        found = spice.corner()
        spice.run(deck(found["vdd"], spice.header()), "snm", found["dir"], expect=["sweeps"])
        figures = {}
        for mode in ("hold", "read"):
            result = margins(curves(found["dir"], mode))
            with open(pathlib.Path(found["dir"]) / f"{mode}_lobes.txt", "w") as table:
                for pair, (upper, lower) in result.items():
                    table.write(f"{pair} {upper * 1e3:.1f} {lower * 1e3:.1f}\n")
            figures[mode] = worst(result)
    except (spice.SimulationError, snm.CurveError) as error:
        print(f"snm bench failed: {error}", file=sys.stderr)
        return 1

    print(f"hold_mv = {figures['hold'] * 1e3:.1f}")
    print(f"read_mv = {figures['read'] * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
