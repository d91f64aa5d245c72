# ==============================================================================
# guard_post.py : figures of the ready-gate guard bench
# ==============================================================================

import json
import os
import pathlib
import sys

from .rw_post import BenchError, edges, mid_rail, read_waves, value_at


def holds(waves, nodes, value, at, vdd):
    """True where the DICE nodes hold value cleanly at time at."""
    levels = {node: value_at(waves["time"], waves[name], at) for node, name in nodes.items()}
    if mid_rail(levels, vdd):
        return False
    high = {node: level > vdd / 2 for node, level in levels.items()}
    return high["a"] == high["c"] == bool(value) and high["b"] == high["d"] == (not value)


def figures(waves, meta, vdd):
    ready_at = meta["ready_ns"] * 1e-9
    end = float(waves["time"][-1])
    if end < meta["stop_ns"] * 1e-9 * 0.999:
        raise BenchError(f"run ended at {end * 1e9:.2f} ns")
    checks = [at * 1e-9 for at in meta["checks_ns"]]
    if not checks or min(checks) <= ready_at or max(checks) > end:
        raise BenchError(f"checks at {meta['checks_ns']} ns fall outside the attack")
    try:
        if not holds(waves, meta["ready"], 1, ready_at, vdd):
            raise BenchError("the ready latch was not set before the attack")
        trim_changed = 0
        for index, nodes in enumerate(meta["latches"]):
            amp, bit = divmod(index, meta["bits"])
            value = (meta["codes"][amp] >> bit) & 1
            if not holds(waves, nodes, value, ready_at, vdd):
                raise BenchError(f"trim latch {bit} of slice {amp} did not start from its code")
            trim_changed += int(not all(holds(waves, nodes, value, at, vdd) for at in checks))
        ready_changed = int(not holds(waves, meta["ready"], 1, end, vdd))
        time = waves["time"]
        rises = [edge for edge in edges(time, waves[meta["sense"]], vdd / 2) if edge > ready_at]
        sampled = waves[meta["sampled"]]
        if value_at(time, sampled, ready_at) < vdd / 2:
            raise BenchError("the sampled ready was low before the attack")
        drops = [edge for edge in edges(time, vdd - sampled, vdd / 2) if edge > ready_at]
    except KeyError as error:
        raise BenchError(f"no waveform {error.args[0]}") from None
    return {"trim_changed": trim_changed, "ready_changed": ready_changed, "sense_rises": len(rises),
            "ready_drops": len(drops), "changes": trim_changed + ready_changed + len(rises) + len(drops)}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    meta = json.loads(pathlib.Path("benches/guard_schedule.json").read_text())
    waves = read_waves(folder / "guard_waves.txt")
    for name, value in figures(waves, meta, vdd).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"guard: {error}", file=sys.stderr)
        sys.exit(1)
