"""Errors and ToT of the chan bench: calibration done and not railed, one pulse for each hit, a settled baseline."""

import os

import numpy as np

from boctrim.waveform import CODE_BITS, MeasureError, crossings, decode, mean_between, read_wrdata, run_post, value_at

COLUMNS = ["hit", "done", "c4", "c3", "c2", "c1", "c0", "out", "supply"]
RESET_RELEASE_S = 2e-6
CLOCK_S = 20e-9
# the full logic build (RTL defaults): cycles from reset to the first trial code and settling cycles
# of each trial code
WAIT_START_CYCLES = 1024
BIT_WAIT_CYCLES = 64
FIRST_VOTE_CYCLE = WAIT_START_CYCLES + BIT_WAIT_CYCLES
HIT_TIMES_S = (58e-6, 64e-6, 70e-6)
HIT_WINDOW_S = 4e-6
LSB_V = 0.8e-3
FIRST_VOTE_LIMIT_V = LSB_V / 2
AFTER_HIT_S = 4e-6
BASELINE_SPAN_S = (1e-6, 0.1e-6)


def code_at(time, signals, when, level):
    return int(decode([value_at(time, signals[name], when) for name in CODE_BITS], level))


def baseline_before(time, out, when):
    """Mean of OUT over the microsecond before a time, less the last 100 ns."""
    return mean_between(time, out, when - BASELINE_SPAN_S[0], when - BASELINE_SPAN_S[1])


def evaluate(time, signals):
    """The bench's figures, with each error named."""
    level = 0.5 * value_at(time, signals["supply"], time[-1])
    out = signals["out"]
    errors = []

    done_rises, _ = crossings(time, signals["done"], level)
    done = value_at(time, signals["done"], time[-1]) > level and len(done_rises) == 1
    if not done:
        errors.append("calibration not done")
    code = code_at(time, signals, HIT_TIMES_S[0] - 1e-6, level)
    if code in (0, 31):
        errors.append(f"code railed at {code}")

    rises, falls = crossings(time, signals["hit"], level)
    quiet_start = done_rises[0] + 1e-6 if done else HIT_TIMES_S[0]
    in_window = np.zeros(len(rises), bool)
    for start in HIT_TIMES_S:
        in_window |= (rises >= start) & (rises < start + HIT_WINDOW_S)
    extra = np.count_nonzero((rises >= quiet_start) & ~in_window)
    if extra:
        errors.append(f"{extra} pulses with no charge")

    # the baseline before the first hit stands for the settled value
    first_vote = RESET_RELEASE_S + FIRST_VOTE_CYCLE * CLOCK_S
    settled = baseline_before(time, out, HIT_TIMES_S[0])
    first_vote_error = value_at(time, out, first_vote) - settled
    if abs(first_vote_error) > FIRST_VOTE_LIMIT_V:
        errors.append(f"baseline {first_vote_error * 1e3:.2f} mV off its settled value at the first vote")

    tot, after_hit = [], []
    for start in HIT_TIMES_S:
        rise = rises[(rises >= start) & (rises < start + HIT_WINDOW_S)]
        fall = falls[(falls >= start) & (falls < start + HIT_WINDOW_S)]
        if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
            errors.append(f"hit at {start * 1e6:g} us gave {len(rise)} rises and {len(fall)} falls")
            tot.append(np.nan)
            after_hit.append(np.nan)
            continue
        tot.append(fall[0] - rise[0])
        moved = value_at(time, out, fall[0] + AFTER_HIT_S) - baseline_before(time, out, start)
        after_hit.append(moved)
        if abs(moved) > LSB_V:
            errors.append(f"baseline {moved * 1e3:.2f} mV off 4 us after the hit at {start * 1e6:g} us")

    figures = {
        "errors": len(errors),
        "code": code,
        "done_us": (done_rises[0] - RESET_RELEASE_S) * 1e6 if done else np.nan,
        "baseline_mv": first_vote_error * 1e3,
        "tot20_ns": tot[-1] * 1e9,
    }
    for charge, moved in zip((2, 10, 20), after_hit):
        figures[f"after{charge}_mv"] = moved * 1e3
    return figures, errors


def main(folder):
    time, signals = read_wrdata(os.path.join(folder, "chan_wave.txt"), COLUMNS)
    figures, errors = evaluate(time, signals)
    for error in errors:
        print(f"chan error: {error}")
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    run_post(main, "chan")
