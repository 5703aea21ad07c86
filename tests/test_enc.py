import numpy as np
import pytest

from boctrim.enc import main, read_raw, split
from boctrim.waveform import MeasureError

INPUT = "onoise_total.m.xrig.xch.xcore.xcsa.xm_in.msky130_fd_pr__nfet_01v8"
LEAKAGE = "onoise_total_r.xrig.xsens.xleak.rshot"
SUPPLY = "onoise_total_rsup"


def raw_text(values):
    names = "".join(f"\t{index}\tv({name})\tvoltage\n" for index, name in enumerate(values))
    numbers = "".join(f"\t{value:.9e}\n" for value in values.values())
    return (
        "Title: enc\nPlotname: Integrated Noise\nFlags: real\n"
        f"No. Variables: {len(values)}\nNo. Points: 1\nVariables:\n{names}Values:\n 0{numbers}"
    )


def known_values():
    # input 3 white and 4 flicker (total 5), leakage 12, supply 0: total 13 mV
    return {
        "onoise_total": 13e-3,
        INPUT: 5e-3,
        INPUT + ".1overf": 4e-3,
        INPUT + ".id": 3e-3,
        LEAKAGE: 12e-3,
        LEAKAGE + "_1overf": 0.0,
        LEAKAGE + "_thermal": 12e-3,
        SUPPLY: 0.0,
        SUPPLY + "_1overf": 0.0,
        SUPPLY + "_thermal": 0.0,
    }


def test_known_split_scales_with_the_enc(tmp_path):
    path = tmp_path / "enc_noise.raw"
    path.write_text(raw_text(known_values()))
    groups = split(read_raw(path), 130.0)
    assert groups["input_white"] == pytest.approx(30.0)
    assert groups["input_flicker"] == pytest.approx(40.0)
    assert groups["leakage"] == pytest.approx(120.0)
    assert groups["other"] == pytest.approx(0.0)
    assert np.sqrt(sum(value**2 for value in groups.values())) == pytest.approx(130.0)


def test_white_and_flicker_are_not_swapped(tmp_path):
    values = known_values()
    values[INPUT + ".1overf"], values[INPUT + ".id"] = 3e-3, 4e-3
    path = tmp_path / "enc_noise.raw"
    path.write_text(raw_text(values))
    groups = split(read_raw(path), 130.0)
    assert groups["input_white"] == pytest.approx(40.0)
    assert groups["input_flicker"] == pytest.approx(30.0)


def test_contributions_that_miss_the_total_fail(tmp_path):
    values = known_values()
    values["onoise_total"] = 26e-3
    path = tmp_path / "enc_noise.raw"
    path.write_text(raw_text(values))
    with pytest.raises(MeasureError):
        split(read_raw(path), 130.0)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "enc_noise.raw"
    path.write_text(raw_text(known_values()).replace("1.200000000e-02", "1.2e-0x"))
    with pytest.raises(MeasureError):
        read_raw(path)
    path.write_text(raw_text(known_values()).split("Values:")[0])
    with pytest.raises(MeasureError):
        read_raw(path)


def test_missing_files_fail(tmp_path, capsys):
    with pytest.raises(MeasureError):
        main(str(tmp_path))
    (tmp_path / "enc_noise.raw").write_text(raw_text(known_values()))
    with pytest.raises(MeasureError):
        main(str(tmp_path))
    (tmp_path / "run.log").write_text("enc_e = 130\n")
    main(str(tmp_path))
    assert "enc_leakage_e = 120.0" in capsys.readouterr().out
