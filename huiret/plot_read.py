# ==============================================================================
# plot_read.py : waveforms of the critical read from an rw run
# ==============================================================================
"""python3 -m huiret.plot_read RUN_FOLDER OUT.png"""

import json
import pathlib
import sys

from huiret import rw_post


def main(argv):
    if len(argv) != 3:
        raise rw_post.BenchError(__doc__.strip())
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = pathlib.Path(argv[1])
    waves = rw_post.read_waves(folder / "rw_waves.txt")
    meta = json.loads(pathlib.Path("benches/rw_schedule.json").read_text())
    critical = meta["critical"]
    period = meta["period_ns"]
    bit = meta["bits"] - 1
    column = f"xdut.xdatapath.xarray.xbit{bit}"
    seconds = waves["time"]
    time = seconds * 1e9
    dout = waves[f"v(dout{bit})"]
    supply = float(waves["v(clk)"].max())

    # the first read of the critical word that toggles dout
    edge = next(read["edge_ns"] for read in meta["reads"]
                if (read["row"], read["select"]) == (critical["row"], critical["select"])
                and (rw_post.value_at(seconds, dout, read["edge_ns"] * 1e-9) > supply / 2)
                != bool((read["value"] >> bit) & 1))
    window = (time > edge - 1.0) & (time < edge + 6.0)
    found = rw_post.crossing(seconds, dout, supply / 2, edge * 1e-9, (edge + period) * 1e-9)
    crossing = None if found is None else found * 1e9

    traces = [("clk", "v(clk)"), ("word line 15", "v(xdut.xdatapath.wl15)"), ("sense enable", "v(xdut.xdatapath.sae)"),
              ("bl, column 15", f"v({column}.bl1)"), ("blb, column 15", f"v({column}.blb1)"), ("dout7", "v(dout7)")]
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    for label, name in traces:
        width = 2.2 if name.startswith("v(dout") else 1.2
        axis.plot(time[window] - edge, waves[name][window], label=label, linewidth=width)
    axis.set_xlabel("time from clock edge (ns)")
    axis.set_ylabel("V")
    if crossing is not None:
        axis.axvline(crossing - edge, color="black", linewidth=0.8, linestyle="--")
        axis.annotate(f"clock to dout7 {crossing - edge:.3f} ns", (crossing - edge, supply / 2),
                      xytext=(6, 6), textcoords="offset points", fontsize=7)
    axis.set_title(f"Critical read toggling dout7, row 15 column 15, {folder.name}")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(argv[2])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (rw_post.BenchError, OSError, StopIteration) as error:
        print(f"plot_read: {error}", file=sys.stderr)
        sys.exit(1)
