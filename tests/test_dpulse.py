import os
import subprocess
import sys

import numpy as np
import pytest

from boctrim.dpulse import COLUMNS, DELAYS_NS, ELECTRON_C, evaluate, main, run_file
from boctrim.waveform import MeasureError, crossings

VDD = 1.8
STEP_S = 0.25e-9
HIT_AT_S = 500e-9
BASELINE_V = 0.6003


def charge_wave(time, starts, charges):
    current = np.zeros_like(time)
    for start, charge in zip(starts, charges):
        start = round(start / STEP_S) * STEP_S
        current += charge * ELECTRON_C / 1.5e-9 * np.interp(time - start, [0, 0.5e-9, 1.5e-9, 2e-9], [0, 1, 1, 0], 0, 0)
    return current


def hit_wave(time, pulses):
    hit = np.zeros_like(time)
    for rise, fall in pulses:
        hit[(time >= rise) & (time < fall)] = VDD
    return hit


def lone_run(width=60e-9, extra_pulse=False, steps=(), end=3.2e-6):
    """A 1000 e- hit at 0.5 us whose HIT rises 80 ns later; each step adds a level to OUT between two times after the fall."""
    time = np.arange(0.0, end, STEP_S)
    pulses = [(HIT_AT_S + 80e-9, HIT_AT_S + 80e-9 + width)]
    if extra_pulse:
        pulses.append((HIT_AT_S + 300e-9, HIT_AT_S + 350e-9))
    hit = hit_wave(time, pulses)
    fall = pulses[0][1]
    out = np.full_like(time, BASELINE_V)
    for start, stop, level in steps:
        out[(time >= fall + start) & (time < fall + stop)] += level
    signals = {"out": out, "hit": hit, "supply": np.full_like(time, VDD), "charge": charge_wave(time, [HIT_AT_S], [1000])}
    return time, signals


def pair_run(charge, delay_ns, fires, second_at=None, second_charge=None):
    """The lone hit's run with a second hit after the fall, and one HIT pulse for it if it fires."""
    time, signals = lone_run(end=HIT_AT_S + 140e-9 + delay_ns * 1e-9 + 600e-9)
    fall = crossings(time, signals["hit"], VDD / 2)[1][0]
    second = fall + delay_ns * 1e-9 if second_at is None else second_at
    signals["charge"] = charge_wave(time, [HIT_AT_S, second], [1000, second_charge or charge])
    if fires:
        signals["hit"] += hit_wave(time, [(second + 90e-9, second + 150e-9)])
    return time, signals


def all_pairs(fire650=(), miss1000=()):
    pairs = {}
    for charge, expected_fire, odd in ((650, False, fire650), (1000, True, miss1000)):
        for delay_ns in DELAYS_NS:
            pairs[charge, delay_ns] = pair_run(charge, delay_ns, expected_fire != (delay_ns in odd))
    return pairs


def test_quiet_channel_has_known_figures():
    figures = evaluate(lone_run(width=60e-9), all_pairs())
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["fall_ns"] == pytest.approx(60.0, abs=0.01)
    assert figures["wrong_pulses"] == 0
    assert [figures[f"seen650_{tag}"] for tag in DELAYS_NS.values()] == [0, 0, 0, 0]
    assert [figures[f"seen1000_{tag}"] for tag in DELAYS_NS.values()] == [1, 1, 1, 1]


@pytest.mark.parametrize("level", [1.5e-3, -1.5e-3, 0.7e-3])
def test_offset_of_either_sign(level):
    figures = evaluate(lone_run(steps=[(0.8e-6, 1.1e-6, level)]), all_pairs())
    assert figures["offset_mv"] == pytest.approx(level * 1e3, rel=1e-6)


def test_offset_is_from_the_pre_hit_mean():
    time, signals = lone_run(steps=[(1.0e-6, 1.2e-6, 1.2e-3)])
    signals["out"] += 0.4e-3
    figures = evaluate((time, signals), all_pairs())
    assert figures["offset_mv"] == pytest.approx(1.2, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(0.2e-6, 0.49e-6), (2.01e-6, 2.4e-6)])
def test_offset_outside_the_window_is_ignored(start, stop):
    lone = lone_run(steps=[(start, stop, 4e-3), (1.0e-6, 1.2e-6, -0.5e-3)])
    assert evaluate(lone, all_pairs())["offset_mv"] == pytest.approx(-0.5, rel=1e-6)


@pytest.mark.parametrize("start", [0.51e-6, 1.9e-6])
def test_offset_at_either_end_of_the_window_counts(start):
    lone = lone_run(steps=[(start, start + 0.08e-6, 2e-3)])
    assert evaluate(lone, all_pairs())["offset_mv"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize(
    "first, second, largest",
    [(1.2e-3, -1.6e-3, -1.6), (-1.6e-3, 1.2e-3, -1.6), (-1.2e-3, 1.6e-3, 1.6), (1.6e-3, -1.2e-3, 1.6)],
)
def test_largest_offset_in_either_order(first, second, largest):
    lone = lone_run(steps=[(0.7e-6, 0.9e-6, first), (1.4e-6, 1.6e-6, second)])
    assert evaluate(lone, all_pairs())["offset_mv"] == pytest.approx(largest, rel=1e-6)


def test_wrong_pulses_count_both_kinds():
    figures = evaluate(lone_run(), all_pairs(fire650=(300, 1000), miss1000=(2000,)))
    assert figures["seen650_03"] == 1 and figures["seen650_06"] == 0 and figures["seen650_1"] == 1
    assert figures["seen1000_2"] == 0 and figures["seen1000_1"] == 1
    assert figures["wrong_pulses"] == 3


def test_double_pulse_of_a_second_hit_is_wrong():
    pairs = all_pairs()
    time, signals = pairs[1000, 600]
    fall = crossings(time, signals["hit"], VDD / 2)[1][0]
    signals["hit"] += hit_wave(time, [(fall + 900e-9, fall + 950e-9)])
    figures = evaluate(lone_run(), pairs)
    assert figures["seen1000_06"] == 2 and figures["wrong_pulses"] == 1


@pytest.mark.parametrize("extra_pulse, width", [(True, 60e-9), (False, 0.0)])
def test_lone_hit_without_exactly_one_pulse_fails(extra_pulse, width):
    with pytest.raises(MeasureError):
        evaluate(lone_run(width=width, extra_pulse=extra_pulse), all_pairs())


def test_lone_run_ending_inside_the_window_fails():
    with pytest.raises(MeasureError):
        evaluate(lone_run(end=2.4e-6), all_pairs())


def test_misplaced_second_hit_fails():
    pairs = all_pairs()
    time, signals = lone_run()
    fall = crossings(time, signals["hit"], VDD / 2)[1][0]
    pairs[650, 1000] = pair_run(650, 1000, False, second_at=fall + 1010e-9)
    with pytest.raises(MeasureError):
        evaluate(lone_run(), pairs)


def test_second_hit_of_the_wrong_charge_fails():
    pairs = all_pairs()
    pairs[650, 300] = pair_run(650, 300, False, second_charge=1000)
    with pytest.raises(MeasureError):
        evaluate(lone_run(), pairs)


def write_run(path, time, signals):
    columns = []
    for name in COLUMNS:
        columns += [time, signals[name]]
    np.savetxt(path, np.column_stack(columns))


def write_folder(folder):
    write_run(run_file(folder), *lone_run(steps=[(0.8e-6, 1.1e-6, -1.1e-3)]))
    for (charge, delay_ns), run in all_pairs(fire650=(600,)).items():
        write_run(run_file(folder, charge, delay_ns), *run)


def test_files_give_the_figures(tmp_path, capsys):
    write_folder(str(tmp_path))
    main(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(-1.1, rel=1e-3)
    assert printed["seen650_06"] == "1" and printed["seen1000_03"] == "1"
    assert printed["wrong_pulses"] == "1"


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        main(str(tmp_path))
    write_folder(str(tmp_path))
    (tmp_path / "dpulse_1000_2000.txt").unlink()
    with pytest.raises(MeasureError):
        main(str(tmp_path))
    (tmp_path / "dpulse_1000_2000.txt").write_text("0 1 0 1\n1 1 1 1\n" * 20)
    with pytest.raises(MeasureError):
        main(str(tmp_path))


def test_post_exits_non_zero_on_a_garbled_file(tmp_path):
    write_folder(str(tmp_path))
    (tmp_path / "dpulse_lone.txt").write_text("time out\nnot numbers\n")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "boctrim.dpulse"], cwd=root, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "dpulse measurement failed" in result.stderr
