import numpy as np
import pytest

from boctrim.chan import COLUMNS, HIT_TIMES_S, evaluate, main
from boctrim.waveform import MeasureError

VDD = 1.8
FIRST_VOTE_S = 2e-6 + 1088 * 20e-9


def channel_run(code=21, done_at=55e-6, widths=(120e-9, 520e-9, 1010e-9), first_vote_error=0.0, after_hit=None, extra_at=None):
    time = np.arange(0.0, 76e-6, 2e-9)
    signals = {name: np.zeros_like(time) for name in COLUMNS}
    signals["supply"][:] = VDD
    signals["done"][time >= done_at] = VDD
    for index, name in enumerate(("c4", "c3", "c2", "c1", "c0")):
        if code >> (4 - index) & 1:
            signals[name][time >= done_at - 1e-6] = VDD
    signals["out"][:] = 0.6
    signals["out"][time < 40e-6] += first_vote_error
    for index, (start, width) in enumerate(zip(HIT_TIMES_S, widths)):
        signals["hit"][(time >= start + 20e-9) & (time < start + 20e-9 + width)] = VDD
        signals["out"][(time >= start) & (time < start + 20e-9 + width)] += 0.5
        if after_hit and after_hit[0] == index:
            signals["out"][time >= start + 20e-9 + width] += after_hit[1]
    if extra_at is not None:
        signals["hit"][(time >= extra_at) & (time < extra_at + 50e-9)] = VDD
    return time, signals


def test_clean_run_has_no_error_and_known_figures():
    figures, errors = evaluate(*channel_run())
    assert errors == []
    assert figures["errors"] == 0
    assert figures["code"] == 21
    assert figures["tot20_ns"] == pytest.approx(1010.0, abs=3.0)
    assert figures["done_us"] == pytest.approx(53.0, abs=0.01)
    assert figures["baseline_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("code", [0, 31])
def test_railed_code_is_an_error(code):
    figures, _ = evaluate(*channel_run(code=code))
    assert figures["errors"] == 1


def test_missing_hit_is_an_error():
    figures, errors = evaluate(*channel_run(widths=(0.0, 520e-9, 1010e-9)))
    assert figures["errors"] == 1 and "58 us" in errors[0]


@pytest.mark.parametrize("extra_at", [57e-6, 63e-6, 69e-6, 75e-6])
def test_extra_pulse_before_or_between_the_hits_is_an_error(extra_at):
    figures, errors = evaluate(*channel_run(extra_at=extra_at))
    assert figures["errors"] == 1 and errors == ["1 pulses with no charge"]


def test_pulse_before_calibration_ends_is_no_error():
    figures, _ = evaluate(*channel_run(extra_at=40e-6))
    assert figures["errors"] == 0


def test_calibration_not_done_is_an_error():
    figures, errors = evaluate(*channel_run(done_at=80e-6))
    assert "calibration not done" in errors


@pytest.mark.parametrize("offset", [0.5e-3, -0.5e-3])
def test_unsettled_baseline_at_the_first_vote_either_way_is_an_error(offset):
    figures, errors = evaluate(*channel_run(first_vote_error=offset))
    assert figures["errors"] == 1 and "first vote" in errors[0]
    assert figures["baseline_mv"] == pytest.approx(offset * 1e3)


def test_small_first_vote_error_passes():
    figures, _ = evaluate(*channel_run(first_vote_error=0.3e-3))
    assert figures["errors"] == 0


@pytest.mark.parametrize("index, moved", [(0, -1.0e-3), (2, 1.0e-3), (1, -0.9e-3)])
def test_baseline_moved_by_a_hit_is_an_error(index, moved):
    figures, errors = evaluate(*channel_run(after_hit=(index, moved)))
    assert figures["errors"] == 1 and f"hit at {HIT_TIMES_S[index] * 1e6:g} us" in errors[0]
    assert figures[f"after{(2, 10, 20)[index]}_mv"] == pytest.approx(moved * 1e3)


def test_baseline_within_one_lsb_after_a_hit_passes():
    figures, _ = evaluate(*channel_run(after_hit=(2, -0.7e-3)))
    assert figures["errors"] == 0


def test_inverted_hit_is_an_error():
    time, signals = channel_run()
    signals["hit"] = VDD - signals["hit"]
    figures, _ = evaluate(time, signals)
    assert figures["errors"] >= 3


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        main(str(tmp_path))
    (tmp_path / "chan_wave.txt").write_text("0 1 0 1\n1 1 1 1\n" * 20)
    with pytest.raises(MeasureError):
        main(str(tmp_path))


def test_short_run_fails():
    time, signals = channel_run()
    keep = time < 72e-6
    with pytest.raises(MeasureError):
        evaluate(time[keep], {name: value[keep] for name, value in signals.items()})
