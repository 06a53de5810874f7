"""Tests of the stability plot"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests.test_measure import SP_NAMES, wide_grid, write_wrdata

ROOT = Path(__file__).resolve().parents[1]


def run(folder: Path, out: Path) -> subprocess.CompletedProcess:
    command = [sys.executable, "-m", "elkloop.stability", str(folder), str(out)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=120)


def write_unilateral(folder: Path, s22: np.ndarray, f: np.ndarray) -> None:
    one = np.ones_like(f)
    write_wrdata(folder / "sparam_wide.txt", ["frequency", *SP_NAMES],
                 [f, 0.1 * one + 0j, 3 * one + 0j, 0 * one + 0j, s22 + 0j])


# Unilateral, so mu is 1 / |S22| at each dip below, in and above the band
DIPS = {
    "lowest below": (0.9, 0.8, 0.95),
    "lowest in the band": (0.8, 0.9, 0.7),
}


@pytest.mark.parametrize("peaks", DIPS.values(), ids=DIPS.keys())
def test_lowest_mu_in_each_region(tmp_path, peaks):
    print(f"mu dips to 1/{peaks[0]}, 1/{peaks[1]} and 1/{peaks[2]}")
    f = wide_grid()
    s22 = 0.5 * np.ones_like(f)
    for f0, peak in zip((50e6, 1.5e9, 4e9), peaks):
        s22[np.argmin(abs(f - f0))] = peak
    write_unilateral(tmp_path, s22, f)
    proc = run(tmp_path, tmp_path / "mu.png")
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    assert lines[0].startswith(f"lowest mu below the band: {1 / peaks[0]:.3f} at 50 MHz")
    assert lines[1].startswith(f"lowest mu in the band: {1 / peaks[1]:.3f} at 1514 MHz")
    assert lines[2].startswith(f"lowest mu above the band: {1 / peaks[2]:.3f} at 3981 MHz")
    assert (tmp_path / "mu.png").stat().st_size > 1000


def test_missing_or_short_sweep_fails(tmp_path):
    proc = run(tmp_path, tmp_path / "mu.png")
    assert proc.returncode != 0 and "sparam_wide.txt: missing" in proc.stderr
    f = wide_grid()[:100]
    write_unilateral(tmp_path, 0.5 * np.ones_like(f), f)
    proc = run(tmp_path, tmp_path / "mu.png")
    assert proc.returncode != 0
    assert "elkloop.stability: " in proc.stderr and "must cover 1e+07 to 1e+10 Hz" in proc.stderr
    assert not (tmp_path / "mu.png").exists()
