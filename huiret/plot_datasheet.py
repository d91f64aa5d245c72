# ==============================================================================
# plot_datasheet.py : datasheet curves from sign-off run folders
# ==============================================================================
"""python3 -m huiret.plot_datasheet KIND SOURCE... OUT.png

KIND is offset (rw run folders), butterfly (an snm run folder),
strike (a strike run folder) or leakage (leak run folders, one a temperature).
"""

import pathlib
import re
import sys

from huiret import snm

CORNERS = ("tt", "ss", "ff", "sf", "fs")


class PlotError(Exception):
    pass


def figure(width=6.4, height=3.4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(width, height), dpi=100)


def finish(fig, axis, out, xlabel, ylabel, title, which="major", where="best", title_size=None):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, **({"fontsize": title_size} if title_size else {}))
    axis.grid(alpha=0.3, which=which)
    axis.legend(fontsize=7, loc=where)
    fig.tight_layout()
    fig.savefig(out)


# ------------------------------------------------------------------------------
# Offset after the trim in the macro
# ------------------------------------------------------------------------------

AMPLIFIER = re.compile(r"^offset(\d+)_mv = (\S+)$", re.M)


def amplifier_offsets(folder):
    """Each amplifier's offset after the trim, in mV, from an rw run's post
    output, in slice order."""
    path = pathlib.Path(folder) / "post.log"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    found = {int(slice_): float(value) for slice_, value in AMPLIFIER.findall(path.read_text())}
    if sorted(found) != list(range(8)):
        raise PlotError(f"{path}: offsets of slices {sorted(found)}")
    return [found[slice_] for slice_ in range(8)]


def run_label(folder):
    """Corner, and the sample where there is one, of an rw run folder."""
    corner, _, sample = pathlib.Path(folder).name.partition("_sample_")
    if corner not in CORNERS:
        raise PlotError(f"{folder}: not a run folder of a corner")
    return corner, int(sample) if sample else 0


def plot_offset(sources, out):
    runs = sorted((CORNERS.index(run_label(folder)[0]), run_label(folder)[1], folder) for folder in sources)
    fig, axis = figure()
    for kind, label, colour in ((False, "no mismatch", "tab:blue"), (True, "mismatch samples", "tab:orange")):
        places = [place for place, run in enumerate(runs) if bool(run[1]) == kind]
        points = [(place, value) for place in places for value in amplifier_offsets(runs[place][2])]
        if points:
            axis.scatter(*zip(*points), s=14, marker="s", color=colour, label=label)
    for limit in (5.0, -5.0):
        axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    axis.annotate("limit, 5 mV", (len(runs) - 0.5, 5.0), xytext=(0, 3), textcoords="offset points",
                  fontsize=7, ha="right")
    labels = [CORNERS[corner] + (f" {sample}" if sample else "") for corner, sample, _ in runs]
    axis.set_xticks(range(len(runs)), labels, fontsize=8)
    finish(fig, axis, out, "rw run, corner and mismatch sample", "offset (mV)",
           "Offset of each amplifier after the power-up trim, in the macro")


# ------------------------------------------------------------------------------
# Hold butterfly of one node pair
# ------------------------------------------------------------------------------

def hold_lobes(folder):
    """{pair: (upper, lower)} in mV from a run's hold_lobes.txt."""
    lobes = {}
    for line in (folder / "hold_lobes.txt").read_text().split("\n"):
        fields = line.split()
        if fields:
            if len(fields) != 3:
                raise PlotError(f"{folder}/hold_lobes.txt: unreadable line '{line}'")
            lobes[fields[0]] = (float(fields[1]), float(fields[2]))
    if "ab" not in lobes:
        raise PlotError(f"{folder}/hold_lobes.txt: no lobes of pair ab")
    return lobes


def plot_butterfly(sources, out):
    """The butterfly of pair a-b in the run folder with the worst hold margin."""
    runs = [(min(min(sides) for sides in hold_lobes(pathlib.Path(source)).values()), pathlib.Path(source))
            for source in sources]
    worst, folder = min(runs)
    lobes = hold_lobes(folder)
    forward = snm.load_table(folder / "hold_x.txt", ["v-sweep", "v(x1.b)"])
    backward = snm.load_table(folder / "hold_y.txt", ["v-sweep", "v(x1_a)"])
    fig, axis = figure(4.2, 4.0)
    axis.plot(forward["v-sweep"], forward["v(x1.b)"], label="b from a and c")
    axis.plot(backward["v(x1_a)"], backward["v-sweep"], label="a from b and d")
    axis.set_aspect("equal")
    upper, lower = lobes["ab"]
    finish(fig, axis, out, "a (V)", "b (V)", f"Hold butterfly, pair a-b, {folder.name}\n"
           f"lobes {upper:.0f} and {lower:.0f} mV, worst pair {worst:.0f} mV", title_size=9)


# ------------------------------------------------------------------------------
# Strike on b, then on a
# ------------------------------------------------------------------------------

def strike_times(deck):
    """Start times of the strike sources on b and a of cell x1, in ns."""
    times = {}
    for line in pathlib.Path(deck).read_text().split("\n"):
        match = re.match(r"i([ab])1 .* exp\(\S+ \S+ (\S+) ", line)
        if match:
            times[match.group(1)] = float(match.group(2)) * 1e9
    if sorted(times) != ["a", "b"]:
        raise PlotError(f"{deck}: no strike sources on b and a")
    return times


def plot_strike(sources, out):
    folder = pathlib.Path(sources[0]) / "single"
    nodes = ["v(x1_a)", "v(x1.b)", "v(x1_c)", "v(x1.d)"]
    waves = snm.load_table(folder / "strike.txt", ["time"] + nodes)
    times = strike_times(folder / "strike.sp")
    fig, axis = figure()
    for name in nodes:
        axis.plot(waves["time"] * 1e9, waves[name], label=name[2:-1].replace("x1_", "").replace("x1.", ""))
    for node, start in times.items():
        axis.axvline(start, color="black", linestyle=":", linewidth=0.8)
        axis.annotate(f"10 fC on {node}", (start, 0.5), xytext=(4, 0), textcoords="offset points", fontsize=7)
    finish(fig, axis, out, "time (ns)", "V",
           f"10 fC strikes on b then a of a cell holding a=1, {pathlib.Path(sources[0]).name}", where="center right")


# ------------------------------------------------------------------------------
# Hold leakage over temperature
# ------------------------------------------------------------------------------

def leakage_point(folder):
    """(temperature in C, supply in V, leakage a bit in nA) of one leak run."""
    deck = (pathlib.Path(folder) / "run.sp").read_text()
    log = (pathlib.Path(folder) / "run.log").read_text()
    temperature = re.search(r"^\.temp\s+(\S+)", deck, re.M)
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", deck, re.M)
    leakage = re.search(r"^per_bit_na = (\S+)", log, re.M)
    if not (temperature and supply and leakage):
        raise PlotError(f"{folder}: no temperature, supply or per_bit_na")
    return float(temperature.group(1)), float(supply.group(1)), float(leakage.group(1))


def plot_leakage(sources, out):
    points = sorted(leakage_point(folder) for folder in sources)
    fig, axis = figure()
    for supply in sorted({point[1] for point in points}):
        line = [point for point in points if point[1] == supply]
        axis.plot([p[0] for p in line], [p[2] for p in line], marker="o", label=f"ff, {supply:.2f} V")
    axis.axhline(2.0, color="black", linestyle="--", linewidth=0.8)
    axis.annotate("limit at 27 C, 2 nA", (-40, 2.0), xytext=(0, 3), textcoords="offset points", fontsize=7)
    axis.set_yscale("log")
    finish(fig, axis, out, "temperature (C)", "hold leakage a bit (nA)",
           "Hold leakage of the macro a bit, sequencer asleep", which="both")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

PLOTS = {"offset": plot_offset, "butterfly": plot_butterfly, "strike": plot_strike, "leakage": plot_leakage}


def main(argv):
    if len(argv) < 4 or argv[1] not in PLOTS:
        raise PlotError(__doc__.strip())
    PLOTS[argv[1]](argv[2:-1], argv[-1])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (PlotError, snm.CurveError, OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
