"""Baseline after a lone hit and the pulses of a second hit placed after it, from the dpulse bench."""

import os

import numpy as np

from boctrim.waveform import MeasureError, crossings, mean_between, read_wrdata, run_post

COLUMNS = ["out", "hit", "supply", "charge"]
ELECTRON_C = 1.602177e-19
FIRST_CHARGE_E = 1000
# second charges and the pulses each gives on a quiet baseline
SECOND_CHARGES_E = {650: 0, 1000: 1}
# the deck's delays from the fall of the first hit's HIT, and the names they print under
DELAYS_NS = {300: "03", 600: "06", 1000: "1", 2000: "2"}
WINDOW_S = (0.5e-6, 2e-6)
BASELINE_SPAN_S = (0.4e-6, 0.05e-6)
CHARGE_TOLERANCE = 0.02
PLACE_TOLERANCE_S = 2e-9


def run_file(folder, charge=None, delay_ns=None):
    name = "dpulse_lone.txt" if charge is None else f"dpulse_{charge}_{delay_ns}.txt"
    return os.path.join(folder, name)


def charge_pulses(time, current):
    """Start time and charge in electrons of each pulse of the charge source."""
    peak = np.max(current)
    if not peak > 0:
        raise MeasureError("the charge source carries no pulse")
    starts, ends = crossings(time, current, 0.1 * peak)
    if len(starts) != len(ends) or np.any(ends <= starts):
        raise MeasureError("a charge pulse is cut by the end of the run")
    # each pulse's charge is taken up to the midpoint between pulses
    bounds = np.concatenate(([time[0]], 0.5 * (ends[:-1] + starts[1:]), [time[-1]]))
    charges = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        inside = (time >= low) & (time <= high)
        charges.append(np.trapezoid(current[inside], time[inside]) / ELECTRON_C)
    return starts, np.array(charges)


def check_charges(label, starts, charges, expected):
    if len(starts) != len(expected):
        raise MeasureError(f"{label}: {len(starts)} charge pulses, not {len(expected)}")
    for value, wanted in zip(charges, expected):
        if abs(value - wanted) > CHARGE_TOLERANCE * wanted:
            raise MeasureError(f"{label}: a pulse of {value:.0f} e- where {wanted} e- was placed")


def largest_offset(time, out, hit_at, fall_at):
    """Signed offset of largest magnitude of OUT from its pre-hit mean, 0.5 to 2 us after HIT falls."""
    before = mean_between(time, out, hit_at - BASELINE_SPAN_S[0], hit_at - BASELINE_SPAN_S[1])
    start, end = fall_at + WINDOW_S[0], fall_at + WINDOW_S[1]
    inside = (time >= start) & (time <= end)
    if time[-1] < end or np.count_nonzero(inside) < 2:
        raise MeasureError(f"the run ends before {end * 1e6:.2f} us, the end of the baseline window")
    moved = out[inside] - before
    return float(moved[np.argmax(np.abs(moved))])


def lone_hit(time, signals):
    """Hit time, HIT rise and fall, and the baseline offset of the lone hit's run."""
    level = 0.5 * np.median(signals["supply"])
    starts, charges = charge_pulses(time, signals["charge"])
    check_charges("lone hit", starts, charges, [FIRST_CHARGE_E])
    if signals["hit"][0] > level:
        raise MeasureError("lone hit: HIT is high before the hit")
    rises, falls = crossings(time, signals["hit"], level)
    if len(rises) != 1 or len(falls) != 1 or not starts[0] < rises[0] < falls[0]:
        raise MeasureError(f"lone hit: {len(rises)} rises and {len(falls)} falls of HIT, not one pulse")
    offset = largest_offset(time, signals["out"], starts[0], falls[0])
    return starts[0], rises[0], falls[0], offset


def second_hit_pulses(time, signals, charge, delay_s, first_at, first_fall):
    """Pulses of HIT after the first hit's, which must fall where the lone hit's did."""
    label = f"{charge} e- at {delay_s * 1e6:g} us"
    level = 0.5 * np.median(signals["supply"])
    starts, charges = charge_pulses(time, signals["charge"])
    check_charges(label, starts, charges, [FIRST_CHARGE_E, charge])
    if abs(starts[0] - first_at) > PLACE_TOLERANCE_S:
        raise MeasureError(f"{label}: the first hit is not where the lone hit was")
    if abs(starts[1] - (first_fall + delay_s)) > PLACE_TOLERANCE_S:
        raise MeasureError(f"{label}: the second hit is {(starts[1] - first_fall) * 1e9:.1f} ns after the fall")
    rises, falls = crossings(time, signals["hit"], level)
    if signals["hit"][0] > level or len(falls) == 0 or abs(falls[0] - first_fall) > PLACE_TOLERANCE_S:
        raise MeasureError(f"{label}: HIT of the first hit does not fall where the lone hit's did")
    return int(np.count_nonzero(rises > falls[0]))


def evaluate(lone, pairs):
    """Figures from the lone run and from the runs keyed by second charge and delay in ns."""
    first_at, rise, fall, offset = lone_hit(*lone)
    figures = {"offset_mv": offset * 1e3, "fall_ns": (fall - rise) * 1e9}
    wrong = 0
    for charge, expected in SECOND_CHARGES_E.items():
        for delay_ns, tag in DELAYS_NS.items():
            time, signals = pairs[charge, delay_ns]
            seen = second_hit_pulses(time, signals, charge, delay_ns * 1e-9, first_at, fall)
            figures[f"seen{charge}_{tag}"] = seen
            wrong += int(seen != expected)
    figures["wrong_pulses"] = wrong
    return figures


def main(folder):
    lone = read_wrdata(run_file(folder), COLUMNS)
    pairs = {
        (charge, delay_ns): read_wrdata(run_file(folder, charge, delay_ns), COLUMNS)
        for charge in SECOND_CHARGES_E
        for delay_ns in DELAYS_NS
    }
    figures = evaluate(lone, pairs)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    run_post(main, "dpulse")
