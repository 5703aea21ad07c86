"""Datasheet plots from the waveforms of a signoff run (schematic); writes doc/plots/*.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from boctrim import chan, tot
from boctrim.waveform import CODE_BITS, decode, read_wrdata


def tot_curve(folder, target):
    time, signals = read_wrdata(folder / "tot_hit.txt", tot.COLUMNS)
    values = tot.tot_per_pulse(time, signals["hit"], 0.5 * np.median(signals["supply"]), tot.PULSE_TIMES_S, tot.WINDOW_S) * 1e9
    slope, offset = np.polyfit(tot.CHARGES_FC, values, 1)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 5), sharex=True, height_ratios=[3, 1])
    upper.plot(tot.CHARGES_FC, values, "o", label="schematic, tt")
    upper.plot(tot.CHARGES_FC, slope * tot.CHARGES_FC + offset, "-", label=f"fit, {slope:.0f} ns/fC")
    upper.set_ylabel("ToT (ns)")
    upper.legend()
    lower.plot(tot.CHARGES_FC, 100 * (values - slope * tot.CHARGES_FC - offset) / (slope * np.ptp(tot.CHARGES_FC)), "o-")
    lower.set_ylabel("INL (%)")
    lower.set_xlabel("charge (fC)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def power_up(folder, target):
    time, signals = read_wrdata(folder / "chan_wave.txt", chan.COLUMNS)
    code = decode([signals[name] for name in CODE_BITS], 0.5 * signals["supply"].max())
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    first_vote = chan.RESET_RELEASE_S + chan.FIRST_VOTE_CYCLE * chan.CLOCK_S
    upper.plot(time * 1e6, signals["out"] * 1e3, label="OUT")
    upper.axvline(first_vote * 1e6, color="gray", linestyle="--", label="first vote")
    upper.set_ylim(560, 700)
    upper.set_ylabel("mV")
    upper.legend(loc="upper right")
    lower.step(time * 1e6, code, where="post", label="CODE")
    lower.plot(time * 1e6, 10 * signals["hit"] / signals["supply"].max(), label="HIT (x10)")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(run):
    run, plots = Path(run), Path("doc/plots")
    plots.mkdir(parents=True, exist_ok=True)
    tot_curve(run / "spec/tot/tt", plots / "tot_tt.png")
    power_up(run / "spec/chan/tt", plots / "power_up_tt.png")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/boctrim")
