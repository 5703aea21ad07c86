import os
import subprocess
import sys

import numpy as np
import pytest

from boctrim.waveform import MeasureError
from boctrim.xtalk import COLUMNS, HIT_TIMES_S, REFERENCE_S, evaluate, main

VDD = 1.8
STEP_S = 2e-9
GAIN_V_E = 9e-6
ELECTRONS_PER_FC = 1e-15 / 1.602177e-19
NEIGHBOUR_PULSES_S = (1.08e-6, 4.07e-6, 7.03e-6, 7.65e-6, 10.03e-6, 11.15e-6)


def bump(time, centre, height, width):
    return height * np.exp(-0.5 * ((time - centre) / width) ** 2)


def set_high(signal, time, start, width):
    signal[(time >= start) & (time < start + width)] = VDD


def bench_run(
    gain=GAIN_V_E,
    peaks=(12e-3, 60e-3, 130e-3),
    dip=0.9,
    neighbour_pulses=NEIGHBOUR_PULSES_S,
    channel_pulses=(1, 1, 1),
    baseline_steps=(),
    hold_kick=0.0,
    end_s=13e-6,
):
    time = np.arange(0, round(end_s / STEP_S) + 1) * STEP_S
    signals = {name: np.zeros_like(time) for name in COLUMNS}
    signals["supply"][:] = VDD
    signals["out"][:] = 0.6
    signals["nb_out"][:] = 0.6

    # reference hit into the neighbour
    signals["nb_out"] += bump(time, REFERENCE_S + 46e-9, 1000 * gain, 15e-9)
    signals["nb_out"] += bump(time, REFERENCE_S + 0.65e-6, hold_kick, 0.1e-6)

    # channel hits with the bipolar crosstalk that they put on the neighbour
    for start, peak, count, width in zip(HIT_TIMES_S, peaks, channel_pulses, (190e-9, 565e-9, 1065e-9)):
        signals["out"] += bump(time, start + 60e-9, 0.5, 30e-9)
        for index in range(count):
            set_high(signals["hit"], time, start + 30e-9 + index * 1.5e-6, width)
        signals["nb_out"] += bump(time, start + 26e-9, peak, 8e-9)
        signals["nb_out"] -= bump(time, start + 120e-9, dip * peak, 20e-9)

    for when, step in baseline_steps:
        signals["nb_out"][time >= when] += step
    for when in neighbour_pulses:
        set_high(signals["nb_hit"], time, when, 60e-9)
    return time, signals


def test_known_run_gives_known_figures():
    figures = evaluate(*bench_run())
    assert figures["gain_uv_e"] == pytest.approx(9.0, rel=1e-3)
    assert figures["peak2_e"] == pytest.approx(12e-3 / GAIN_V_E, rel=1e-3)
    assert figures["peak10_e"] == pytest.approx(60e-3 / GAIN_V_E, rel=1e-3)
    assert figures["peak20_e"] == pytest.approx(130e-3 / GAIN_V_E, rel=1e-3)
    assert figures["share_pct"] == pytest.approx(100 * 130e-3 / GAIN_V_E / (20 * ELECTRONS_PER_FC), rel=1e-3)
    assert figures["pulses"] == 5
    assert figures["fires2"] == 1


def test_peak_follows_the_measured_gain():
    figures = evaluate(*bench_run(gain=2 * GAIN_V_E))
    assert figures["gain_uv_e"] == pytest.approx(18.0, rel=1e-3)
    assert figures["peak2_e"] == pytest.approx(12e-3 / (2 * GAIN_V_E), rel=1e-3)


def test_hold_kick_after_the_reference_pulse_is_no_peak():
    figures = evaluate(*bench_run(hold_kick=12e-3))
    assert figures["gain_uv_e"] == pytest.approx(9.0, rel=1e-3)


def test_rise_is_taken_even_when_the_dip_is_deeper():
    figures = evaluate(*bench_run(dip=1.4))
    assert figures["peak2_e"] == pytest.approx(12e-3 / GAIN_V_E, rel=1e-3)
    assert figures["peak20_e"] == pytest.approx(130e-3 / GAIN_V_E, rel=1e-3)


def test_each_peak_is_taken_from_its_own_baseline():
    steps = ((2.5e-6, 2e-3), (5.5e-6, -3e-3), (8.5e-6, 1.5e-3))
    figures = evaluate(*bench_run(baseline_steps=steps))
    assert figures["peak2_e"] == pytest.approx(12e-3 / GAIN_V_E, rel=1e-3)
    assert figures["peak10_e"] == pytest.approx(60e-3 / GAIN_V_E, rel=1e-3)
    assert figures["peak20_e"] == pytest.approx(130e-3 / GAIN_V_E, rel=1e-3)


@pytest.mark.parametrize(
    "peaks, charge",
    [((12e-3, 60e-3, 130e-3), 20), ((12e-3, 130e-3, 60e-3), 10), ((130e-3, 12e-3, 60e-3), 2)],
)
def test_share_is_the_largest_peak_over_its_own_charge(peaks, charge):
    figures = evaluate(*bench_run(peaks=peaks))
    assert figures["share_pct"] == pytest.approx(100 * 130e-3 / GAIN_V_E / (charge * ELECTRONS_PER_FC), rel=1e-3)


@pytest.mark.parametrize(
    "pulses, total, fires2",
    [
        ((1.08e-6,), 0, 0),
        ((1.08e-6, 4.07e-6, 6.95e-6), 2, 2),
        ((1.08e-6, 7.05e-6), 1, 0),
        ((1.08e-6, 12.9e-6), 1, 0),
    ],
)
def test_neighbour_pulses_counted_in_their_windows(pulses, total, fires2):
    figures = evaluate(*bench_run(neighbour_pulses=pulses))
    assert figures["pulses"] == total
    assert figures["fires2"] == fires2


@pytest.mark.parametrize("pulses", [(4.07e-6,), (1.08e-6, 3.5e-6, 4.07e-6), (0.5e-6, 1.08e-6)])
def test_reference_hit_without_exactly_one_pulse_fails(pulses):
    with pytest.raises(MeasureError):
        evaluate(*bench_run(neighbour_pulses=pulses))


@pytest.mark.parametrize("counts", [(1, 0, 1), (1, 1, 2), (0, 1, 1)])
def test_channel_hit_without_exactly_one_pulse_fails(counts):
    with pytest.raises(MeasureError):
        evaluate(*bench_run(channel_pulses=counts))


def test_inverted_reference_fails():
    with pytest.raises(MeasureError):
        evaluate(*bench_run(gain=-GAIN_V_E))


def test_short_run_fails():
    with pytest.raises(MeasureError):
        evaluate(*bench_run(end_s=12e-6))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        main(str(tmp_path))
    (tmp_path / "xtalk_wave.txt").write_text("time out\nnot numbers\n")
    with pytest.raises(MeasureError):
        main(str(tmp_path))
    (tmp_path / "xtalk_wave.txt").write_text("0 1 0 1\n1 1 1 1\n" * 20)
    with pytest.raises(MeasureError):
        main(str(tmp_path))


def test_post_exits_non_zero_on_a_missing_file(tmp_path):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    result = subprocess.run(
        [sys.executable, "-m", "boctrim.xtalk"],
        cwd=root,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "xtalk measurement failed" in result.stderr
