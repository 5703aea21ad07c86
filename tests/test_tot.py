import numpy as np
import pytest

from boctrim.tot import CHARGES_FC, PULSE_TIMES_S, WINDOW_S, inl_percent, main, tot_per_pulse, undershoot_per_pulse
from boctrim.waveform import MeasureError, crossings


def square_pulses(widths, starts, delay=50e-9, step=1e-9, level=1.8):
    time = np.arange(0.0, starts[-1] + WINDOW_S, step)
    hit = np.zeros_like(time)
    for start, width in zip(starts, widths):
        hit[(time >= start + delay) & (time < start + delay + width)] = level
    return time, hit


def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    rises, falls = crossings(time, signal, 1.0)
    assert rises == pytest.approx([0.5])
    assert falls == pytest.approx([2.5])


def test_tot_of_known_widths():
    widths = 100e-9 + 50e-9 * CHARGES_FC
    time, hit = square_pulses(widths, PULSE_TIMES_S)
    tot = tot_per_pulse(time, hit, 0.9, PULSE_TIMES_S, WINDOW_S)
    assert tot == pytest.approx(widths, abs=2e-9)


def test_inverted_hit_fails():
    time, hit = square_pulses(np.full(8, 500e-9), PULSE_TIMES_S)
    with pytest.raises(MeasureError):
        tot_per_pulse(time, 1.8 - hit, 0.9, PULSE_TIMES_S, WINDOW_S)


def test_missing_pulse_fails():
    widths = np.full(8, 500e-9)
    time, hit = square_pulses(widths, PULSE_TIMES_S)
    hit[(time > PULSE_TIMES_S[3]) & (time < PULSE_TIMES_S[4])] = 0.0
    with pytest.raises(MeasureError):
        tot_per_pulse(time, hit, 0.9, PULSE_TIMES_S, WINDOW_S)


def test_inl_zero_for_a_line_and_known_for_a_bump():
    tot = 50.0 * CHARGES_FC + 30.0
    assert inl_percent(CHARGES_FC, tot) == pytest.approx(0.0, abs=1e-9)
    bumped = tot.copy()
    bumped[3] += 45.0
    centred = CHARGES_FC - CHARGES_FC.mean()
    slope = 50.0 + 45.0 * centred[3] / np.sum(centred**2)
    residual = 45.0 * (1 - 1 / 8 - centred[3] ** 2 / np.sum(centred**2))
    expected = 100.0 * residual / (slope * (CHARGES_FC[-1] - CHARGES_FC[0]))
    assert inl_percent(CHARGES_FC, bumped) == pytest.approx(expected, rel=1e-6)


def test_inl_same_whichever_order():
    tot = 50.0 * CHARGES_FC + 30.0 + np.array([0, 5, -3, 8, 0, -2, 4, 1])
    order = np.argsort(-CHARGES_FC)
    assert inl_percent(CHARGES_FC[order], tot[order]) == pytest.approx(inl_percent(CHARGES_FC, tot))


def test_falling_tot_fails():
    with pytest.raises(MeasureError):
        inl_percent(CHARGES_FC, 1000.0 - 40.0 * CHARGES_FC)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        main(str(tmp_path))
    (tmp_path / "tot_hit.txt").write_text("time hit\nnot numbers\n")
    with pytest.raises(MeasureError):
        main(str(tmp_path))


def pulses_with_return(depths, baseline=0.6, width=500e-9, delay=50e-9, step=1e-9):
    """HIT pulses on the bench schedule; OUT rises during each and dips by its depth for 300 ns after HIT falls."""
    time, hit = square_pulses(np.full(len(depths), width), PULSE_TIMES_S, delay, step)
    out = np.full_like(time, baseline)
    for start, depth in zip(PULSE_TIMES_S, depths):
        fall = start + delay + width
        out[(time >= start) & (time < fall)] += 0.05
        out[(time >= fall) & (time < fall + 300e-9)] -= depth
    return time, hit, out


def test_undershoot_of_known_depths_in_either_order():
    depths = np.array([2e-3, 0, 7e-3, 1e-3, 0, 3e-3, 0.5e-3, 4e-3])
    for order in (depths, depths[::-1]):
        time, hit, out = pulses_with_return(order)
        found = undershoot_per_pulse(time, hit, out, 0.9, PULSE_TIMES_S, WINDOW_S)
        assert found == pytest.approx(order, abs=1e-6)
        assert found.max() == pytest.approx(7e-3, abs=1e-6)


def test_overshoot_above_the_baseline_is_no_undershoot():
    time, hit, out = pulses_with_return(np.full(8, -3e-3))
    assert undershoot_per_pulse(time, hit, out, 0.9, PULSE_TIMES_S, WINDOW_S) == pytest.approx(np.zeros(8))


def test_dip_while_hit_is_high_is_no_undershoot():
    time, hit, out = pulses_with_return(np.zeros(8))
    out[(time >= PULSE_TIMES_S[2] + 100e-9) & (time < PULSE_TIMES_S[2] + 200e-9)] -= 0.2
    found = undershoot_per_pulse(time, hit, out, 0.9, PULSE_TIMES_S, WINDOW_S)
    assert found == pytest.approx(np.zeros(8))


def test_undershoot_without_a_fall_fails():
    time, hit, out = pulses_with_return(np.zeros(8))
    hit[time > PULSE_TIMES_S[5]] = 1.8
    with pytest.raises(MeasureError):
        undershoot_per_pulse(time, hit, out, 0.9, PULSE_TIMES_S, WINDOW_S)
