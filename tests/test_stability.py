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


# Dips at the ends of the sweep, against a dip inside the same region
# The shifted grid writes the first and last points 0.1 ppm outside 10 MHz and 10 GHz,
# as a dec sweep that steps by multiplication can.
EDGES = {
    "edges lower": ((0.9, 0.7), (0.85, 0.75)),
    "inside lower": ((0.7, 0.9), (0.75, 0.85)),
}


@pytest.mark.parametrize("shift", [0.0, 1e-7], ids=["exact", "shifted"])
@pytest.mark.parametrize("peaks", EDGES.values(), ids=EDGES.keys())
def test_lowest_mu_at_10_mhz_and_10_ghz(tmp_path, peaks, shift):
    (edge_low, inside_low), (edge_high, inside_high) = peaks
    print(f"below: 1/{edge_low} at 10 MHz, 1/{inside_low} at 50 MHz; "
          f"above: 1/{edge_high} at 10 GHz, 1/{inside_high} at 3981 MHz; shift {shift:g}")
    f = wide_grid()
    f[0], f[-1] = f[0] * (1 - shift), f[-1] * (1 + shift)
    s22 = 0.5 * np.ones_like(f)
    s22[0], s22[-1] = edge_low, edge_high
    s22[np.argmin(abs(f - 50e6))] = inside_low
    s22[np.argmin(abs(f - 4e9))] = inside_high
    write_unilateral(tmp_path, s22, f)
    proc = run(tmp_path, tmp_path / "mu.png")
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    below = f"{1 / edge_low:.3f} at 10 MHz" if edge_low > inside_low else f"{1 / inside_low:.3f} at 50 MHz"
    above = f"{1 / edge_high:.3f} at 10000 MHz" if edge_high > inside_high else f"{1 / inside_high:.3f} at 3981 MHz"
    assert lines[0] == f"lowest mu below the band: {below}"
    assert lines[1] == "lowest mu in the band: 2.000 at 501 MHz"
    assert lines[2] == f"lowest mu above the band: {above}"


def test_wide_file_at_49_points_a_decade_fails(tmp_path):
    f = wide_grid(49)
    write_unilateral(tmp_path, 0.5 * np.ones_like(f), f)
    proc = run(tmp_path, tmp_path / "mu.png")
    assert proc.returncode != 0
    assert "sparam_wide.txt: fewer than 50 points per decade from 1e+07 to 1e+10" in proc.stderr
    assert not (tmp_path / "mu.png").exists()

    # The same span at 50 points a decade passes
    f = wide_grid(50)
    write_unilateral(tmp_path, 0.5 * np.ones_like(f), f)
    proc = run(tmp_path, tmp_path / "mu.png")
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.startswith("lowest mu below the band: 2.000 at 10 MHz")
