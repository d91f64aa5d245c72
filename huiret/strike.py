# ==============================================================================
# strike.py : strike currents, upset judging and threshold search
# ==============================================================================

import numpy as np

GUARD = 0.1


class StrikeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Strike current
# ------------------------------------------------------------------------------

def peak(charge, rise, fall):
    """Amplitude of a double exponential i(t) = I (exp(-t/fall) - exp(-t/rise)).

    Its integral is I (fall - rise), so the amplitude that carries a given
    charge is charge / (fall - rise).
    """
    if not (fall > rise > 0):
        raise StrikeError(f"time constants must satisfy fall > rise > 0, got {rise}, {fall}")
    return charge / (fall - rise)


# ------------------------------------------------------------------------------
# Node levels
# ------------------------------------------------------------------------------

def level(times, wave, at):
    """Value of a sampled waveform at one time, by linear interpolation."""
    times = np.asarray(times, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if times.ndim != 1 or times.shape != wave.shape or times.size < 2:
        raise StrikeError("waveform and time must be 1-D arrays of one length, 2 points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(wave))):
        raise StrikeError("waveform holds a value that is not finite")
    if np.any(np.diff(times) < 0):
        raise StrikeError("time is not increasing")
    if not times[0] <= at <= times[-1]:
        raise StrikeError(f"time {at:g} lies outside the waveform ({times[0]:g} to {times[-1]:g})")
    return float(np.interp(at, times, wave))


def mid_rail(values, vdd):
    """Names of the nodes that lie between 10% and 90% of vdd."""
    return [name for name, value in values.items() if GUARD * vdd < value < (1 - GUARD) * vdd]


def kept(values, stored, vdd):
    """True where every node sits within 10% of vdd of the rail its stored value gives.

    stored maps each node name to 1 or 0. A node left between the rails
    counts as lost.
    """
    missing = [name for name in stored if name not in values]
    if missing:
        raise StrikeError(f"no level for node {', '.join(missing)}")
    for name, bit in stored.items():
        target = vdd if bit else 0.0
        if abs(values[name] - target) > GUARD * vdd:
            return False
    return True


# ------------------------------------------------------------------------------
# Threshold search
# ------------------------------------------------------------------------------

def search(trial, low, high, resolution):
    """Least value that makes trial report an upset, by bisection.

    trial takes an array of values and returns one bool for each, True for
    an upset, and must be monotonic in each entry. low and high are arrays
    (or scalars) that bracket each threshold: low must hold and high must
    upset. Returns the upper ends of the final brackets, within resolution
    above each threshold.
    """
    low = np.atleast_1d(np.asarray(low, dtype=float)).copy()
    high = np.atleast_1d(np.asarray(high, dtype=float)).copy()
    if low.shape != high.shape or np.any(high <= low):
        raise StrikeError("each search needs low < high")
    if resolution <= 0:
        raise StrikeError("resolution must be positive")

    if np.any(_upsets(trial, low)):
        raise StrikeError(f"upset already at the low end of the search ({low.tolist()})")
    if not np.all(_upsets(trial, high)):
        raise StrikeError(f"no upset at the high end of the search ({high.tolist()})")

    while np.any(high - low > resolution):
        middle = (low + high) / 2
        upset = _upsets(trial, middle)
        open_ = high - low > resolution
        high = np.where(open_ & upset, middle, high)
        low = np.where(open_ & ~upset, middle, low)
    return high


def _upsets(trial, values):
    result = np.asarray(trial(values))
    if result.shape != values.shape or result.dtype != bool:
        raise StrikeError(f"trial returned {result!r} for {values.size} values, not one bool each")
    return result
