"""Crosstalk of the xtalk bench: what hits of 2, 10 and 20 fC in the channel put on the neighbour's OUT and HIT."""

import os

import numpy as np

from boctrim.chan import baseline_before
from boctrim.waveform import MeasureError, crossings, read_wrdata, run_post, value_at

COLUMNS = ["out", "hit", "nb_out", "nb_hit", "supply"]
ELECTRON_C = 1.602177e-19

# schedule of benches/xtalk.sp
REFERENCE_S = 1e-6
REFERENCE_E = 1000
HIT_TIMES_S = (4e-6, 7e-6, 10e-6)
HIT_CHARGES_FC = (2, 10, 20)
SPACING_S = 3e-6
RUN_S = HIT_TIMES_S[-1] + SPACING_S

# The reference peak is taken before the neighbour's hold releases and kicks OUT.
GAIN_SPAN_S = 0.5e-6
REFERENCE_MIN_V = 1e-3


def pulse_count(rises, start, end):
    return int(np.count_nonzero((rises >= start) & (rises < end)))


def one_pulse(rises, falls, start, end):
    return pulse_count(rises, start, end) == 1 and pulse_count(falls, start, end) == 1


def excursion(time, signal, start, end, baseline):
    """Largest rise of a signal above its baseline between two times."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{start * 1e6:g} to {end * 1e6:g} us lies outside the run")
    return float(np.max(signal[inside])) - baseline


def evaluate(time, signals):
    """The bench's figures; a run without one clean pulse for each hit cannot be measured."""
    if time[-1] < RUN_S * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1] * 1e6:g} us, before the last hit's window")
    level = 0.5 * value_at(time, signals["supply"], time[-1])
    edges = {name: crossings(time, signals[name], level) for name in ("hit", "nb_hit")}
    for name, (rises, _) in edges.items():
        if signals[name][0] > level or np.any(rises < REFERENCE_S):
            raise MeasureError(f"{name} is high before the first hit")
    channel, neighbour = edges["hit"], edges["nb_hit"]

    if not one_pulse(*neighbour, REFERENCE_S, HIT_TIMES_S[0]):
        count = pulse_count(neighbour[0], REFERENCE_S, HIT_TIMES_S[0])
        raise MeasureError(f"the neighbour's {REFERENCE_E} e- reference hit gave {count} pulses")
    for start, charge in zip(HIT_TIMES_S, HIT_CHARGES_FC):
        if not one_pulse(*channel, start, start + SPACING_S):
            count = pulse_count(channel[0], start, start + SPACING_S)
            raise MeasureError(f"the channel's {charge} fC hit gave {count} pulses")

    out = signals["nb_out"]
    reference_v = excursion(time, out, REFERENCE_S, REFERENCE_S + GAIN_SPAN_S, baseline_before(time, out, REFERENCE_S))
    if not reference_v > REFERENCE_MIN_V:
        raise MeasureError(f"the neighbour's OUT does not rise for its reference hit ({reference_v * 1e3:.3g} mV)")
    gain = reference_v / REFERENCE_E

    # The rise above the baseline is taken, because it has the polarity of the neighbour's own
    # hits and is what its discriminator sees. The crosstalk is bipolar: the charge that the
    # coupling brings while the channel's IN dips flows back as IN recovers, so OUT then falls
    # below its baseline. The dip fires nothing but shortens a hit that lands in it. Each window
    # runs to the next hit, so it also holds the second rise at the end of the channel's ToT.
    figures = {"gain_uv_e": gain * 1e6}
    peaks_e, pulses = [], []
    for start, charge in zip(HIT_TIMES_S, HIT_CHARGES_FC):
        peak_v = excursion(time, out, start, start + SPACING_S, baseline_before(time, out, start))
        peaks_e.append(peak_v / gain)
        pulses.append(pulse_count(neighbour[0], start, start + SPACING_S))
        figures[f"peak{charge}_e"] = peaks_e[-1]

    largest = int(np.argmax(peaks_e))
    figures["share_pct"] = 100.0 * peaks_e[largest] / (HIT_CHARGES_FC[largest] * 1e-15 / ELECTRON_C)
    figures["pulses"] = int(sum(pulses))
    figures["fires2"] = pulses[HIT_CHARGES_FC.index(2)]
    return figures


def main(folder):
    time, signals = read_wrdata(os.path.join(folder, "xtalk_wave.txt"), COLUMNS)
    for name, value in evaluate(time, signals).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    run_post(main, "xtalk")
