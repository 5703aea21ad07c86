"""Reading ngspice wrdata files and finding logic edges in them."""

import os
import sys

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """The columns of a wrdata file, which repeats the time before every vector, by the given names."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(names) or len(data) < 10:
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, signal, level):
    """Rising and falling crossing times of signal through level, linearly interpolated."""
    above = signal > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    times = time[change] + (level - signal[change]) * (time[change + 1] - time[change]) / (signal[change + 1] - signal[change])
    rising = above[change + 1]
    return times[rising], times[~rising]


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run")
    return float(np.interp(when, time, signal))


def mean_between(time, signal, start, end):
    inside = (time >= start) & (time <= end)
    if not start >= time[0] or not end <= time[-1] or np.count_nonzero(inside) < 2:
        raise MeasureError(f"{start * 1e6:g} to {end * 1e6:g} us lies outside the run")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


CODE_BITS = ("c4", "c3", "c2", "c1", "c0")


def decode(levels, half):
    """Code from the five bit levels, MSB first; levels may be numbers or waveforms."""
    return sum((np.asarray(level) > half).astype(int) << (4 - index) for index, level in enumerate(levels))


def run_post(main, label):
    """Entry of a bench's post script: measure in $SIGNOFF_DIR, exit non-zero on a bad input."""
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        print(f"{label} measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
