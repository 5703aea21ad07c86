"""ToT per charge, its integral non-linearity and the undershoot of OUT after each hit, from the tot bench."""

import os

import numpy as np

from boctrim.waveform import MeasureError, crossings, mean_between, read_wrdata, run_post

CHARGES_FC = 2.0 + np.arange(8) * 18.0 / 7.0
PULSE_TIMES_S = 2e-6 + np.arange(8) * 3e-6
WINDOW_S = 3e-6
COLUMNS = ["hit", "out", "supply"]
BASELINE_SPAN_S = (1e-6, 0.1e-6)


def tot_per_pulse(time, hit, level, starts, window):
    """One ToT for each pulse window, which must hold exactly one rise and then one fall."""
    rises, falls = crossings(time, hit, level)
    result = []
    for start in starts:
        rise = rises[(rises >= start) & (rises < start + window)]
        fall = falls[(falls >= start) & (falls < start + window)]
        if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
            raise MeasureError(f"pulse at {start * 1e6:.1f} us: {len(rise)} rises and {len(fall)} falls")
        result.append(fall[0] - rise[0])
    if hit[0] > level:
        raise MeasureError("HIT is high before the first pulse")
    return np.array(result)


def inl_percent(charge, tot):
    """Largest distance from the least-squares line, in percent of the line's span over the charges."""
    charge, tot = np.asarray(charge, float), np.asarray(tot, float)
    if charge.shape != tot.shape or len(charge) < 3 or not np.all(np.isfinite(tot)):
        raise MeasureError("need three or more finite ToT values, one for each charge")
    slope, offset = np.polyfit(charge, tot, 1)
    if not slope > 0:
        raise MeasureError(f"ToT does not rise with charge (slope {slope:g})")
    span = slope * (charge.max() - charge.min())
    return 100.0 * np.max(np.abs(tot - (slope * charge + offset))) / span


def undershoot_per_pulse(time, hit, out, level, starts, window):
    """Depth of OUT below its pre-hit baseline between each HIT fall and the end of its window, 0 if it stays above."""
    _, falls = crossings(time, hit, level)
    result = []
    for start in starts:
        baseline = mean_between(time, out, start - BASELINE_SPAN_S[0], start - BASELINE_SPAN_S[1])
        fall = falls[(falls >= start) & (falls < start + window)]
        after = (time >= fall[0]) & (time < start + window) if len(fall) == 1 else np.zeros(len(time), bool)
        if np.count_nonzero(after) < 2:
            raise MeasureError(f"pulse at {start * 1e6:.1f} us: no single fall of HIT followed by a return")
        result.append(max(baseline - out[after].min(), 0.0))
    return np.array(result)


def main(folder):
    time, signals = read_wrdata(os.path.join(folder, "tot_hit.txt"), COLUMNS)
    level = 0.5 * np.median(signals["supply"])
    tot = tot_per_pulse(time, signals["hit"], level, PULSE_TIMES_S, WINDOW_S)
    undershoot = undershoot_per_pulse(time, signals["hit"], signals["out"], level, PULSE_TIMES_S, WINDOW_S)
    for index, (value, depth) in enumerate(zip(tot, undershoot), 1):
        print(f"tot_q{index}_ns = {value * 1e9:.2f}")
        print(f"undershoot_q{index}_mv = {depth * 1e3:.3f}")
    print(f"tot20_ns = {tot[-1] * 1e9:.2f}")
    print(f"inl_pct = {inl_percent(CHARGES_FC, tot * 1e9):.3f}")
    print(f"undershoot_mv = {undershoot.max() * 1e3:.3f}")


if __name__ == "__main__":
    run_post(main, "tot")
