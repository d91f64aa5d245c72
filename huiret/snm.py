# ==============================================================================
# snm.py : static noise margin from swept transfer curves
# ==============================================================================

import math
import pathlib

import numpy as np


class CurveError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _curve(name, inputs, outputs):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or outputs.ndim != 1 or inputs.size != outputs.size:
        raise CurveError(f"{name}: input and output must be 1-D arrays of one length")
    if inputs.size < 5:
        raise CurveError(f"{name}: {inputs.size} points, at least 5 needed")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise CurveError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(inputs) <= 0):
        raise CurveError(f"{name}: swept input is not strictly increasing")
    return inputs, outputs


def _rotated(name, x, y):
    """Curve in axes turned by 45 degrees: u along (1, -1), v along (1, 1)."""
    u = (x - y) / math.sqrt(2.0)
    v = (x + y) / math.sqrt(2.0)
    if np.any(np.diff(u) <= 0):
        raise CurveError(f"{name}: not an inverting transfer curve (slope of +1 or more)")
    return u, v


# ------------------------------------------------------------------------------
# Butterfly
# ------------------------------------------------------------------------------

def lobes(forward, backward):
    """Sides of the largest squares in the two lobes of one butterfly.

    The plane has node p across and node q up. forward is (p swept, q out),
    the half that drives q; backward is (q swept, p out), the half that
    drives p. Returns (upper, lower): the square in the lobe with p low and
    q high, then the one with p high and q low, in the unit of the curves.
    """
    p1, q1 = _curve("forward curve", *forward)
    q2, p2 = _curve("backward curve", *backward)
    u1, v1 = _rotated("forward curve", p1, q1)
    u2, v2 = _rotated("backward curve", p2[::-1], q2[::-1])

    low = max(u1[0], u2[0])
    high = min(u1[-1], u2[-1])
    if high <= low:
        raise CurveError("the two curves do not overlap")

    # Both curves are piecewise linear, so the widest gap lies on a vertex
    # of one of them.
    u = np.concatenate([u1, u2])
    u = np.unique(u[(u >= low) & (u <= high)])
    gap = np.interp(u, u1, v1) - np.interp(u, u2, v2)

    upper = max(0.0, float(gap.max())) / math.sqrt(2.0)
    lower = max(0.0, float(-gap.min())) / math.sqrt(2.0)
    return upper, lower


def snm(forward, backward):
    """Worst lobe of one butterfly."""
    return min(lobes(forward, backward))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def load_table(path, columns):
    """Read an ngspice wrdata table with a name line, as {name: array}.

    columns lists the names that must be present. A missing file, a missing
    column, a short table or a line that is not numbers raises CurveError.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: table missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 6:
        raise CurveError(f"{path}: {max(len(lines) - 1, 0)} rows, at least 5 needed")
    names = lines[0]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(names):
            raise CurveError(f"{path}: row {number} has {len(line)} values for {len(names)} columns")
        try:
            rows.append([float(value) for value in line])
        except ValueError:
            raise CurveError(f"{path}: row {number} is not numbers") from None
    rows = np.array(rows)
    lost = [name for name in columns if name not in names]
    if lost:
        raise CurveError(f"{path}: column {', '.join(lost)} missing")
    return {name: rows[:, names.index(name)] for name in columns}
