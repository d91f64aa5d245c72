# ==============================================================================
# rw_post.py : figures of the read and write bench
# ==============================================================================

import json
import os
import pathlib
import sys

import numpy as np

SAMPLE_BEFORE_EDGE_NS = 0.5
GUARD_LOW = 0.1
GUARD_HIGH = 0.9


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveform file")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: unreadable data ({error})") from None
    if len(names) < 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: {len(names)} names for {data.shape[1] if data.size else 0} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def value_at(time, signal, at):
    if at < time[0] or at > time[-1]:
        raise BenchError(f"no sample at {at * 1e9:.3f} ns")
    return float(np.interp(at, time, signal))


def crossing(time, signal, level, after, before=None):
    """First time after `after` (and before `before`) at which signal crosses
    level in either direction, linearly interpolated; None if it does not."""
    mask = time >= after
    if before is not None:
        mask &= time <= before
    index = np.nonzero(mask)[0]
    if index.size < 2:
        return None
    above = signal[index] >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if change.size == 0:
        return None
    first = index[change[0]]
    t0, t1 = time[first], time[first + 1]
    v0, v1 = signal[first] - level, signal[first + 1] - level
    return float(t0 + (t1 - t0) * v0 / (v0 - v1)) if v0 != v1 else float(t1)


def edges(time, clock, level):
    """Rising crossings of clock through level."""
    above = clock > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(time[i] + (time[i + 1] - time[i]) * (level - clock[i]) / (clock[i + 1] - clock[i]))
            for i in index]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_errors(waves, reads, vdd, period):
    """Held bits that read back wrong, or were never read."""
    time = waves["time"]
    errors = 0
    for read in reads:
        at = (read["edge_ns"] + period - SAMPLE_BEFORE_EDGE_NS) * 1e-9
        for bit in read["bits"]:
            expected = (read["value"] >> bit) & 1
            if at > time[-1]:
                errors += 1
                continue
            level = value_at(time, waves[f"v(dout{bit})"], at)
            errors += int((level > vdd / 2) != bool(expected))
    return errors


def early_wordlines(waves, first_access_ns, vdd):
    """Word lines that rose past half the supply before the first access."""
    time = waves["time"]
    before = time < (first_access_ns - 1.0) * 1e-9
    names = [name for name in waves if ".wl" in name]
    if not names:
        raise BenchError("no word line in the waveform file")
    return sum(int(np.max(waves[name][before]) > vdd / 2) for name in names)


def access_time(waves, reads, vdd, period):
    """Worst clock-to-data time over held bits whose value changed, in ns."""
    time = waves["time"]
    worst = None
    previous = {}
    for read in reads:
        edge = read["edge_ns"] * 1e-9
        clock = crossing(time, waves["v(clk)"], vdd / 2, edge - 0.5e-9, edge + 1e-9)
        if clock is None:
            raise BenchError(f"no clock edge near {read['edge_ns']} ns")
        for bit in read["bits"]:
            value = (read["value"] >> bit) & 1
            if previous.get(bit, value) != value:
                data = crossing(time, waves[f"v(dout{bit})"], vdd / 2, clock, edge + period * 1e-9)
                if data is None:
                    continue
                delay = (data - clock) * 1e9
                worst = delay if worst is None else max(worst, delay)
            previous[bit] = value
    if worst is None:
        raise BenchError("no read changed a held bit, so no access time")
    return worst


def supply_current(waves, start_ns, stop_ns):
    """Mean current drawn from vdd over the window, in uA."""
    time = waves["time"]
    window = (time >= start_ns * 1e-9) & (time <= stop_ns * 1e-9)
    if np.count_nonzero(window) < 2:
        raise BenchError("supply window holds no samples")
    current = -waves["i(vdd)"][window]
    integrate = getattr(np, "trapezoid", None) or np.trapz
    return float(integrate(current, time[window]) / (time[window][-1] - time[window][0]) * 1e6)


def split_at_sense(waves, reads, critical, vdd, bitline, bitline_bar, sense):
    """Least |bl - blb| of the critical column when sense enable rises, in mV."""
    time = waves["time"]
    splits = []
    for read in reads:
        if (read["row"], read["select"]) != (critical["row"], critical["select"]):
            continue
        edge = read["edge_ns"] * 1e-9
        fire = crossing(time, waves[sense], vdd / 2, edge, edge + 5e-9)
        if fire is None:
            raise BenchError(f"no sense enable after {read['edge_ns']} ns")
        splits.append(abs(value_at(time, waves[bitline], fire) - value_at(time, waves[bitline_bar], fire)) * 1e3)
    if not splits:
        raise BenchError("the critical cell was never read")
    return min(splits)


def ready_cycle(waves, vdd):
    """Rising clock edges from reset release to ready."""
    time = waves["time"]
    release = crossing(time, waves["v(rst_n)"], vdd / 2, 0.0)
    ready = crossing(time, waves["v(ready)"], vdd / 2, release or 0.0)
    if release is None or ready is None:
        raise BenchError("reset release or ready not found")
    return sum(1 for edge in edges(time, waves["v(clk)"], vdd / 2) if release < edge <= ready)


def read_points(path):
    """name value lines after a first header line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines()[1:]:
        parts = line.split()
        if len(parts) != 2:
            raise BenchError(f"{path}: garbled line '{line}'")
        try:
            values[parts[0]] = float(parts[1])
        except ValueError:
            raise BenchError(f"{path}: no number in '{line}'") from None
    if not values:
        raise BenchError(f"{path}: no values")
    return values


def mid_rail(nodes, vdd):
    """Storage nodes between 10% and 90% of the supply."""
    return sorted(name for name, value in nodes.items() if GUARD_LOW * vdd < value < GUARD_HIGH * vdd)


def stored_codes(levels, latches, vdd):
    """Code held by each slice's trim latches, and the latches that hold no
    clean value (a node mid-rail, or a and c apart from b and d)."""
    found, unclean = [], 0
    for slice_latches in latches:
        code = 0
        for bit, nodes in enumerate(slice_latches):
            try:
                value = {node: levels[name] for node, name in nodes.items()}
            except KeyError as error:
                raise BenchError(f"no level for {error.args[0]}") from None
            high = {node: value[node] > vdd / 2 for node in "abcd"}
            clean = not mid_rail(value, vdd) and high["a"] == high["c"] != high["b"] == high["d"]
            unclean += int(not clean)
            code |= int(high["a"]) << bit
        found.append(code)
    return found, unclean


def meant_codes(path, amps=8):
    """Codes that the controller wrote, from the cosimulation log; None where
    a bit was unknown."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing, so the controller never raised done")
    found = {}
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "slice" and parts[2] == "code":
            try:
                found[int(parts[1])] = None if parts[3].lower() == "x" else int(parts[3])
            except ValueError:
                raise BenchError(f"{path}: garbled line '{line}'") from None
        elif not (len(parts) == 2 and parts[0] == "done_cycle"):
            raise BenchError(f"{path}: garbled line '{line}'")
    if sorted(found) != list(range(amps)):
        raise BenchError(f"{path}: codes for slices {sorted(found)}")
    return [found[amp] for amp in range(amps)]


def trim_errors(stored, meant, unclean, bits=5):
    """Trim latches that hold another value than the controller meant, latches
    with no clean value, and codes pinned at either end."""
    errors = unclean
    for held, wanted in zip(stored, meant):
        if wanted is None:
            errors += bits
        else:
            errors += bin(held ^ wanted).count("1")
        errors += int(held in (0, (1 << bits) - 1))
    return errors


# ------------------------------------------------------------------------------
# Offset after the trim
# ------------------------------------------------------------------------------

def thresholds(decisions, splits):
    """Split at which each amplifier's read changes, in mV.

    decisions and splits map (read, amp) to dout and to the split held on the
    bitlines (bl - blb) when that read released them. The threshold lies
    between the largest split read as 0 and the smallest read as 1; a
    bisection that never saw both values, or saw them out of order, has none.
    """
    found = {}
    for amp in sorted({amp for _, amp in decisions}):
        zeros = [splits[key] for key, dout in decisions.items() if key[1] == amp and dout == 0]
        ones = [splits[key] for key, dout in decisions.items() if key[1] == amp and dout == 1]
        if not zeros or not ones:
            raise BenchError(f"amplifier {amp} read {'1' if ones else '0'} at every split, "
                             "so its offset lies beyond the search")
        if max(zeros) >= min(ones):
            raise BenchError(f"amplifier {amp} read 0 at {max(zeros):.3f} mV and 1 at {min(ones):.3f} mV")
        found[amp] = (max(zeros) + min(ones)) / 2
    return found


def held_splits(waves, offset, vdd):
    """Each offset read's dout and the split held on its amplifier's
    bitlines as the read starts, keyed (read, amp).

    The split is taken at the read's clock edge, with the precharge still on,
    and must be the one the search meant; the precharge must then release
    the bitlines. dout is taken on the falling edge after the read, where
    the search takes it, and must sit at a rail.
    """
    time = waves["time"]
    splits, decisions = {}, {}
    for read, edge_ns in enumerate(offset["edges_ns"]):
        edge = edge_ns * 1e-9
        if crossing(time, waves[offset["release"]], vdd / 2, edge, edge + 2e-9) is None:
            raise BenchError(f"the precharge was not released after the offset read at {edge_ns:.0f} ns")
        sample = edge + offset["sample_after_ns"] * 1e-9
        for amp, (bitline, bitline_bar) in enumerate(offset["bitlines"]):
            split = (value_at(time, waves[bitline], edge) - value_at(time, waves[bitline_bar], edge)) * 1e3
            meant = value_at(time, waves[offset["meant"][amp]], edge) * 1e3
            if abs(split - meant) > 0.2 * abs(meant) + 0.05:
                raise BenchError(f"amplifier {amp} held {split:.3f} mV at offset read {read}, "
                                 f"where the search meant {meant:.3f} mV")
            level = value_at(time, waves[f"v(dout{amp})"], sample)
            if GUARD_LOW * vdd < level < GUARD_HIGH * vdd:
                raise BenchError(f"dout{amp} between 10% and 90% of VDD after offset read {read}")
            splits[(read, amp)] = split
            decisions[(read, amp)] = int(level > vdd / 2)
    return decisions, splits


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    meta = json.loads(pathlib.Path("benches/rw_schedule.json").read_text())
    period = meta["period_ns"]

    stuck = mid_rail(read_points(folder / "rw_nodes.txt"), vdd)
    if stuck:
        raise BenchError("storage nodes mid-rail when the reads open: " + ", ".join(stuck[:6]))

    waves = read_waves(folder / "rw_waves.txt")
    reads = meta["reads"]
    stored, unclean = stored_codes(read_points(folder / "rw_codes.txt"), meta["latches"], vdd)
    meant = meant_codes(folder / "trim_codes.txt", len(meta["latches"]))
    errors = read_errors(waves, reads, vdd, period) + early_wordlines(waves, meta["first_access_ns"], vdd) \
        + trim_errors(stored, meant, unclean)
    column = f"xdut.xdatapath.xarray.xbit{meta['bits'] - 1}"
    figures = {
        "errors": errors,
        "access_ns": access_time(waves, reads, vdd, period),
        "idd_ua": supply_current(waves, meta["idd_from_ns"], meta["idd_to_ns"]),
        "split_mv": split_at_sense(waves, reads, meta["critical"], vdd, f"v({column}.bl1)",
                                   f"v({column}.blb1)", "v(xdut.xdatapath.sae)"),
        "ready_cycle": ready_cycle(waves, vdd),
    }
    for amp, code in enumerate(stored):
        figures[f"code{amp}"] = code

    # An offset that cannot be found leaves the offset rows without a value,
    # so they fail, and the other figures of the run still count.
    try:
        residual = thresholds(*held_splits(waves, meta["offset"], vdd))
    except BenchError as error:
        print(f"rw: no offset figure: {error}", file=sys.stderr)
    else:
        figures["offset_mv"] = max(abs(value) for value in residual.values())
        for amp, value in residual.items():
            figures[f"offset{amp}_mv"] = value

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"rw: {error}", file=sys.stderr)
        sys.exit(1)
