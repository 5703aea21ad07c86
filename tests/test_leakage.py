"""The sensor fixture's leakage alone: its dc current and a current noise of exactly 2qI at the lock's temperatures."""

import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/leakage_noise.sp"
ELECTRON_C = 1.602176634e-19
LEAKAGE_A = 10e-9


def corner_temperature(name):
    limits = tomllib.loads((ROOT / "signoff/boctrim.limits.toml").read_text())
    return next(corner["temp"] for corner in limits["corner"] if corner["name"] == name)


def run_fixture(tmp_path, temperature):
    text = DECK.read_text().replace(".temp 27", f".temp {temperature}")
    text = text.replace("../../benches/lib/sensor.spice", str(ROOT / "benches/lib/sensor.spice"))
    deck = tmp_path / "leakage_noise.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"TEMP = {temperature:.6f}" in result.stdout
    figures = dict(re.findall(r'^"?(\w+) = ([^"\n]+)"?$', result.stdout, re.M))
    frequencies = np.array(figures["frequencies"].split(), float)
    densities = np.array(figures["densities"].split(), float)
    return float(figures["idc"]), frequencies, densities


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_leakage_is_10_na_with_exact_shot_noise(tmp_path, corner):
    current, frequencies, densities = run_fixture(tmp_path, corner_temperature(corner))
    assert current == pytest.approx(LEAKAGE_A, rel=1e-3)
    assert len(frequencies) == 6 and frequencies[-1] == pytest.approx(1e8)
    ratio = densities**2 / (2 * ELECTRON_C * LEAKAGE_A)
    assert np.all(np.abs(ratio - 1) < 0.02), ratio

