"""Tests of the Touchstone report"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests.test_measure import SP_NAMES, wide_grid, write_noise, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


def run(sparam: Path, noise: Path, out: Path) -> subprocess.CompletedProcess:
    command = [sys.executable, "-m", "elkloop.report", str(sparam), str(noise), str(out), "--title", "test"]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=120)


def write_wide(folder: Path, f: np.ndarray) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    one = np.ones_like(f)
    s21 = 3 * np.exp(-1j * f / 1e10)
    write_wrdata(folder / "sparam_wide.txt", ["frequency", *SP_NAMES],
                 [f, 0.1 * one + 0j, s21, 0.01 * one + 0j, 0.5 * one + 0j])


def read_touchstone(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies in Hz and rows of the numbers after them"""
    scale, rows = None, []
    for line in path.read_text().splitlines():
        line = line.split("!")[0].strip()
        if line.startswith("#"):
            scale = UNITS[line.split()[1].lower()]
        elif line:
            rows.append([float(field) for field in line.split()])
    assert scale is not None, f"{path}: no option line"
    data = np.array(rows)
    return data[:, 0] * scale, data[:, 1:]


@pytest.fixture()
def noise(tmp_path):
    folder = tmp_path / "noise"
    folder.mkdir()
    write_noise(folder, False)
    return folder


def test_touchstone_spans_10_mhz_to_10_ghz(tmp_path, noise):
    # Sweep from 5 MHz to 20 GHz, so the points outside the span must be left out
    below = 10 ** (7 - np.arange(15, 0, -1) / 50)
    above = 10 ** (10 + np.arange(1, 16) / 50)
    f = np.concatenate([below, wide_grid(), above])
    write_wide(tmp_path / "sparam", f)
    proc = run(tmp_path / "sparam", noise, tmp_path / "out" / "lna")
    assert proc.returncode == 0, proc.stderr
    print(proc.stdout)

    frequency, values = read_touchstone(tmp_path / "out" / "lna.s2p")
    print(f"written from {frequency[0]:g} to {frequency[-1]:g} Hz, {len(frequency)} points")
    assert frequency[0] == pytest.approx(10e6, rel=1e-9)
    assert frequency[-1] == pytest.approx(10e9, rel=1e-9)
    assert len(frequency) == 151
    assert np.allclose(frequency, wide_grid(), rtol=1e-9)

    # S11 S21 S12 S22 as real and imaginary pairs, S21 at 3 turned by f / 10 GHz
    assert np.allclose(values[:, 0], 0.1) and np.allclose(values[:, 6], 0.5)
    assert values[-1, 2] == pytest.approx(3 * np.cos(1.0), rel=1e-6)
    assert values[-1, 3] == pytest.approx(-3 * np.sin(1.0), rel=1e-6)
    assert (tmp_path / "out" / "lna.png").stat().st_size > 1000


@pytest.mark.parametrize("f, message", [
    (wide_grid(49), "fewer than 50 points per decade from 1e+07 to 1e+10"),
    (wide_grid()[1:], "runs from 1.04713e+07 to 1e+10 Hz, must cover 1e+07 to 1e+10 Hz"),
    (wide_grid()[:-1], "runs from 1e+07 to 9.54993e+09 Hz, must cover 1e+07 to 1e+10 Hz"),
], ids=["49 a decade", "cut at 10 MHz", "cut at 10 GHz"])
def test_short_or_sparse_wide_file_fails(tmp_path, noise, f, message):
    write_wide(tmp_path / "sparam", f)
    proc = run(tmp_path / "sparam", noise, tmp_path / "out" / "lna")
    assert proc.returncode == 1
    assert f"elkloop.report: {tmp_path / 'sparam' / 'sparam_wide.txt'}: {message}" in proc.stderr
    assert not (tmp_path / "out").exists()
