import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from boctrim.cal import (
    CLOCK_S, ELECTRON_C, PULSE_AT_S, RESET_AT_S, STEP, CalError, decode, deck_text, peak_gain, pulse_points,
    read_search, search_trials, split, vote_time,
)
from boctrim.waveform import MeasureError

VDD = 1.8
COLUMNS = ["done", "c4", "c3", "c2", "c1", "c0", "vth", "out"]


def test_decode_reads_msb_first():
    assert decode([1.8, 0.0, 1.8, 0.0, 1.8], 0.9) == 21
    assert decode([0.0, 1.8, 0.0, 1.8, 0.0], 0.9) == 10
    assert decode([1.8] * 5, 0.9) == 31
    assert decode([0.0] * 5, 0.9) == 0


def test_decode_uses_the_half_supply_level():
    assert decode([0.95, 0.0, 0.0, 0.0, 0.85], 0.9) == 16


def test_step_deck_has_its_title_first_and_the_rig_before_the_drivers():
    text = deck_text(STEP, Path("/root"), "header.spice", "cells.spice", 1.8, title="steps", pulse=pulse_points(0.0),
                     nodesets=".nodeset v(out)=0.6")
    assert text.startswith("steps\n")
    assert '.include "/root/cells/channel.spice"' in text
    assert text.index("xrig") < text.index("vc4") < text.index(".nodeset") < text.index(".end")


def test_pulse_carries_its_charge_after_the_pulse_time():
    values = np.array(pulse_points(1000.0).split(), float).reshape(-1, 2)
    time, current = values[:, 0], values[:, 1]
    assert np.trapezoid(current, time) / ELECTRON_C == pytest.approx(1000.0, rel=1e-4)
    assert current[time < PULSE_AT_S].max() == 0.0
    assert current[-1] == 0.0 and current.min() == 0.0


def test_vote_times_fall_in_the_middle_of_each_vote_window():
    assert vote_time(4) == pytest.approx(RESET_AT_S + 324 * CLOCK_S)
    assert vote_time(0) == pytest.approx(RESET_AT_S + (324 + 4 * 72) * CLOCK_S)


def search_wave(trials, final, end_cycle=640):
    """Code waveform of a search: each trial code from the decision edge before it, then the final code."""
    time = np.arange(0.0, RESET_AT_S + end_cycle * CLOCK_S, 2e-9)
    signals = {name: np.zeros_like(time) for name in COLUMNS}
    changes = [0.0] + [RESET_AT_S + (327.66 + 72 * index) * CLOCK_S for index in range(5)]
    for start, code in zip(changes, list(trials) + [final]):
        for index, name in enumerate(COLUMNS[1:6]):
            signals[name][time >= start] = VDD * (code >> (4 - index) & 1)
    signals["done"][time > changes[-1] + 4 * CLOCK_S] = VDD
    signals["vth"][:] = 0.6
    signals["out"][:] = 0.6
    return time, signals


@pytest.mark.parametrize("trials, final, kept", [
    ((16, 8, 12, 10, 11), 11, (False, True, False, True, True)),
    ((16, 24, 20, 22, 21), 20, (True, False, True, False, False)),
])
def test_search_trials_give_each_trial_code_and_decision(trials, final, kept):
    found = search_trials(*search_wave(trials, final), VDD / 2)
    assert found == list(zip((4, 3, 2, 1, 0), trials, kept))


def test_a_code_that_is_no_sar_step_fails():
    time, signals = search_wave((16, 8, 12, 10, 11), 11)
    signals["c2"][(time > vote_time(3) - 10e-9) & (time < vote_time(3) + 10e-9)] = VDD
    with pytest.raises(MeasureError):
        search_trials(time, signals, VDD / 2)


def test_codes_a_vote_window_late_fail():
    trials = (16, 16, 8, 12, 10)
    with pytest.raises(MeasureError):
        search_trials(*search_wave(trials, 11), VDD / 2)


def test_a_search_cut_before_its_last_vote_fails():
    time, signals = search_wave((16, 8, 12, 10, 11), 11, end_cycle=600)
    with pytest.raises(MeasureError):
        search_trials(time, signals, VDD / 2)


def write_wrdata(path, time, signals):
    columns = []
    for name in COLUMNS:
        columns += [time, signals[name]]
    np.savetxt(path, np.column_stack(columns))


def test_search_file_gives_code_trials_and_levels(tmp_path):
    time, signals = search_wave((16, 24, 20, 22, 21), 20)
    signals["vth"][:] = 0.5927
    signals["out"] += 0.1e-3 * time / 1e-6
    write_wrdata(tmp_path / "search_wave.txt", time, signals)
    code, trials, vth, first_vote = read_search(tmp_path / "search_wave.txt", VDD)
    assert code == 20
    assert [kept for _, _, kept in trials] == [True, False, True, False, False]
    assert vth == pytest.approx(0.5927)
    # the first vote, 320 cycles after reset, at 6.5 us
    assert first_vote == pytest.approx(0.6 + 0.65e-3, abs=1e-6)


def test_unfinished_search_fails(tmp_path):
    time, signals = search_wave((16, 8, 12, 10, 11), 11)
    signals["done"][:] = 0.0
    write_wrdata(tmp_path / "search_wave.txt", time, signals)
    with pytest.raises(CalError):
        read_search(tmp_path / "search_wave.txt", VDD)


def test_missing_or_garbled_search_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_search(tmp_path / "search_wave.txt", VDD)
    (tmp_path / "search_wave.txt").write_text("0 0.6 0 nonsense\n" * 20)
    with pytest.raises(MeasureError):
        read_search(tmp_path / "search_wave.txt", VDD)


def channel_pulse(height, peak_after=45e-9, hit_at=None, end=PULSE_AT_S + 200e-9):
    """OUT as a CR-RC pulse of a known height from a 0.6 V baseline, and HIT."""
    time = np.arange(0.0, end, 0.5e-9)
    since = np.clip(time - PULSE_AT_S, 0.0, None) / peak_after
    out = 0.6 + height * since * np.exp(1.0 - since)
    hit = np.zeros_like(time)
    if hit_at is not None:
        hit[time >= hit_at] = VDD
    return time, out, hit


def test_gain_is_the_peak_over_the_charge():
    time, out, hit = channel_pulse(9.1e-3, hit_at=PULSE_AT_S + 110e-9)
    assert peak_gain(time, out, hit, VDD / 2, 1000.0) == pytest.approx(9.1, rel=1e-3)
    time, out, hit = channel_pulse(4.55e-3)
    assert peak_gain(time, out, hit, VDD / 2, 1000.0) == pytest.approx(4.55, rel=1e-3)


def test_gain_fails_when_hit_rises_before_the_peak():
    time, out, hit = channel_pulse(9.1e-3, hit_at=PULSE_AT_S + 30e-9)
    with pytest.raises(MeasureError):
        peak_gain(time, out, hit, VDD / 2, 1000.0)


def test_gain_fails_on_a_negative_or_unfinished_pulse():
    time, out, hit = channel_pulse(-9.1e-3)
    with pytest.raises(MeasureError):
        peak_gain(time, out, hit, VDD / 2, 1000.0)
    time, out, hit = channel_pulse(9.1e-3, peak_after=400e-9)
    with pytest.raises(MeasureError):
        peak_gain(time, out, hit, VDD / 2, 1000.0)


def test_split_of_known_numbers():
    # 9 uV/e-: 5 mV is 555.6 e-, 0.45 mV of trim residual 50 e-
    parts = split(900.0, 5.45, 9.0)
    assert parts["quant_e"] == pytest.approx(50.0)
    assert parts["dc_e"] == pytest.approx(605.56, abs=0.01)
    assert parts["gain_e"] == pytest.approx(555.56, abs=0.01)
    assert parts["dyn_e"] == pytest.approx(294.44, abs=0.01)


def test_split_keeps_the_sign_of_the_residual():
    parts = split(900.0, 4.55, 9.0)
    assert parts["quant_e"] == pytest.approx(-50.0)
    assert parts["dyn_e"] == pytest.approx(900.0 - 505.56, abs=0.01)


@pytest.mark.parametrize("thr, dc_mv, gain", [(900.0, 5.0, 0.0), (900.0, 5.0, -9.0), (np.nan, 5.0, 9.0), (900.0, np.nan, 9.0)])
def test_split_of_bad_numbers_fails(thr, dc_mv, gain):
    with pytest.raises(MeasureError):
        split(thr, dc_mv, gain)


def test_bench_without_its_environment_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "boctrim.cal"], cwd=Path(__file__).parents[1], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "cal failed" in result.stderr
