"""Q of the ind_q10 inductor"""
from __future__ import annotations

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from elkloop.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "ind_q10_q.sp"
MODEL = ROOT / "spice" / "ind_q10.spice"
INDUCTORS = {"big": 45e-9, "small": 2e-9}
CHECK_POINTS = (0.5e9, 1.5e9, 2.5e9)


def design_resistance(inductance: float) -> float:
    # spice/ind_q10.spice sets rdc = 1.58269e8 ohm/H * l / 0.92868, which is 7.669 ohm
    # at 45 nH and 0.3408 ohm at 2 nH.
    return 1.58269e8 * inductance / 0.92868


def simulate(folder: Path) -> tuple[dict[str, float], np.ndarray, dict[str, np.ndarray]]:
    """DC resistances, frequencies and impedances of both inductors"""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(MODEL, folder / MODEL.name)
    proc = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr

    _, dc = read_wrdata(folder / "ind_dc.txt", None, {"rbig": "real", "rsmall": "real"}, min_rows=1)
    f, z = read_wrdata(folder / "ind_z.txt", "frequency", {"zbig": "complex", "zsmall": "complex"})
    resistance = {name: float(dc["r" + name][0]) for name in INDUCTORS}
    return resistance, f, {name: z["z" + name] for name in INDUCTORS}


def grid_index(f: np.ndarray, frequency: float) -> int:
    index = int(np.argmin(np.abs(f - frequency)))
    assert f[index] == pytest.approx(frequency, rel=1e-9), f"{frequency:g} Hz is not a grid point"
    return index


@pytest.mark.parametrize("name", INDUCTORS)
def test_q_is_10_over_the_band(tmp_path, name):
    _, f, z = simulate(tmp_path)
    q = z[name].imag / z[name].real

    # Named points, then every point between
    for frequency in CHECK_POINTS:
        assert q[grid_index(f, frequency)] == pytest.approx(10, abs=1), f"Q at {frequency:g} Hz"
    worst = int(np.argmax(np.abs(q - 10)))
    assert abs(q[worst] - 10) <= 1, f"Q is {q[worst]:.3f} at {f[worst]:g} Hz"


@pytest.mark.parametrize("name", INDUCTORS)
def test_dc_resistance_is_the_design_value(tmp_path, name):
    resistance, _, _ = simulate(tmp_path)
    assert resistance[name] == pytest.approx(design_resistance(INDUCTORS[name]), rel=0.01)


@pytest.mark.parametrize("name", INDUCTORS)
def test_inductance_at_1g5(tmp_path, name):
    _, f, z = simulate(tmp_path)
    index = grid_index(f, 1.5e9)
    inductance = z[name][index].imag / (2 * math.pi * f[index])
    assert inductance == pytest.approx(INDUCTORS[name], rel=0.1)
