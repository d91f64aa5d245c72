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
    edge = next(read["edge_ns"] for read in meta["reads"]
                if (read["row"], read["select"]) == (critical["row"], critical["select"]))
    column = f"xdut.xdatapath.xarray.xbit{meta['bits'] - 1}"
    time = waves["time"] * 1e9
    window = (time > edge - 1.0) & (time < edge + 6.0)

    traces = [("clk", "v(clk)"), ("word line 15", "v(xdut.xdatapath.wl15)"), ("sense enable", "v(xdut.xdatapath.sae)"),
              ("bl, column 15", f"v({column}.bl1)"), ("blb, column 15", f"v({column}.blb1)"), ("dout7", "v(dout7)")]
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    for label, name in traces:
        axis.plot(time[window] - edge, waves[name][window], label=label, linewidth=1.2)
    axis.set_xlabel("time from clock edge (ns)")
    axis.set_ylabel("V")
    axis.set_title("Critical read, row 15 column 15")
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
