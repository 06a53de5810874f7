"""Tests of the bench figures"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from elkloop import measure, wrdata
from elkloop.wrdata import InputError, read_printed, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
K_BOLTZMANN = 1.380649e-23
SP_NAMES = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
LOOP_NAMES = ("v1", "i1", "v2", "i2")


# Helpers

def write_wrdata(path: Path, names: list[str], columns: list[np.ndarray]) -> None:
    """Write columns as ngspice wrdata does, a complex column as real and imaginary"""
    header, flat = [], []
    for name, column in zip(names, columns):
        column = np.asarray(column)
        if np.iscomplexobj(column):
            header += [name, name]
            flat += [column.real, column.imag]
        else:
            header.append(name)
            flat.append(column)
    lines = ["".join(" " + name.ljust(19) for name in header)]
    lines += ["".join(f"{value: .12e} " for value in row) for row in np.column_stack(flat)]
    path.write_text("\n".join(lines) + "\n")


def write_printed(path: Path, **values: float) -> None:
    """Write scalars as ngspice 'print NAME ... > FILE' does, with a plot before each name"""
    path.write_text("".join(f"const.{name} = {value:.12e}\n" for name, value in values.items()))


def cli(bench: str, folder: Path | None, *options: str, env_dir: Path | None = None):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    command = [sys.executable, "-m", "elkloop.measure", bench, *options]
    if folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env, timeout=60)


def figures_and_notes(bench: str, folder: Path, *options: str) -> tuple[dict[str, float], str]:
    """Figures and stderr of a bench that must pass"""
    proc = cli(bench, folder, *options)
    assert proc.returncode == 0, proc.stderr
    result = {}
    for line in proc.stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result, proc.stderr


def figures(bench: str, folder: Path, *options: str) -> dict[str, float]:
    return figures_and_notes(bench, folder, *options)[0]


def refused(bench: str, folder: Path, *options: str) -> str:
    """Stderr of a bench that must fail"""
    proc = cli(bench, folder, *options)
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert proc.stderr.strip()
    return proc.stderr


def ngspice(deck: str, folder: Path, subfolders: tuple[str, ...] = ()) -> None:
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for sub in subfolders:
        (folder / sub).mkdir()
    shutil.copy(CASES / deck, folder / deck)
    proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr


def band_grid() -> np.ndarray:
    # Use steps of 9.95 MHz to put 1.5 GHz between two points and test the interpolation.
    return np.linspace(0.5e9, 2.5e9, 202)


def wide_grid(per_decade: int = 50) -> np.ndarray:
    return np.logspace(7, 10, 3 * per_decade + 1)


# Pad and load through ngspice

R_SERIES, R_SHUNT = 16.61, 66.93


def pad_s21() -> float:
    z_shunt = R_SHUNT * (R_SERIES + 50) / (R_SHUNT + R_SERIES + 50)
    return 2 * z_shunt / (50 + R_SERIES + z_shunt) * 50 / (R_SERIES + 50)


def pad_s11() -> float:
    z_in = R_SERIES + R_SHUNT * (R_SERIES + 50) / (R_SHUNT + R_SERIES + 50)
    return (z_in - 50) / (z_in + 50)


def test_pad_values_make_a_6_db_pad():
    # The rounded resistors give 6.00 dB, where 16.67 and 66.67 ohm would give 6.02 dB.
    assert -20 * math.log10(pad_s21()) == pytest.approx(6.0, abs=0.002)


def test_pad_sparam(tmp_path):
    ngspice("pad_sparam.sp", tmp_path)
    got = figures("sparam", tmp_path)
    s21_db = 20 * math.log10(pad_s21())
    for name in ("s21_min_db", "s21_max_db", "s21_1g5_db"):
        assert got[name] == pytest.approx(s21_db, abs=0.002)
    for name in ("s11_max_db", "s22_max_db"):
        assert got[name] == pytest.approx(20 * math.log10(abs(pad_s11())), abs=0.05)
    assert got["mu_min"] == pytest.approx(1 / pad_s21() ** 2, rel=1e-3)


def test_100_ohm_load_s11(tmp_path):
    ngspice("load100_sparam.sp", tmp_path)
    z_in = 1 / (1 / 100 + 1 / (1e6 + 50))
    assert figures("sparam", tmp_path)["s11_max_db"] == pytest.approx(
        20 * math.log10((z_in - 50) / (z_in + 50)), abs=0.002)
    assert 20 * math.log10(1 / 3) == pytest.approx(-9.54, abs=0.005)


def test_pad_noise_figure_at_290_and_398_kelvin(tmp_path):
    ngspice("pad_noise.sp", tmp_path, ("t290", "t398"))
    loss = (1 - pad_s11() ** 2) / pad_s21() ** 2    # inverse available gain
    for sub, kelvin in (("t290", 290.0), ("t398", 398.0)):
        expected = 10 * math.log10(1 + (loss - 1) * kelvin / 290)
        got = figures("noise", tmp_path / sub)
        for name in ("nf_max_db", "nf_min_db", "nf_1g_db"):
            assert got[name] == pytest.approx(expected, abs=0.002), (sub, name)

    # 100 ohm source halves excess noise
    got = figures("noise", tmp_path / "t290", "--rs", "100")
    assert got["nf_1g_db"] == pytest.approx(10 * math.log10(1 + (loss - 1) / 2), abs=0.002)


# Worst cases in both orders

def write_sparam(folder: Path, reverse: bool, band: np.ndarray | None = None,
                 wide: np.ndarray | None = None) -> None:
    f = band_grid() if band is None else band
    x = (f - f[0]) / (f[-1] - f[0])
    if reverse:
        x = 1 - x
    mag = lambda db: 10 ** (db / 20)
    s21 = mag(12 + 3 * x) * np.exp(-1j * x)
    s11, s22 = mag(-20 + 8 * x) + 0j, mag(-11 - 7 * x) * np.exp(1j * x)
    write_wrdata(folder / "sparam_band.txt", ["frequency", *SP_NAMES], [f, s11, s21, 0.01 * s21 / 4, s22])

    fw = wide_grid() if wide is None else wide
    y = np.log10(fw / 1e7) / 3
    if reverse:
        y = 1 - y
    s22w = (0.5 + 0.3 * y) * np.exp(-2j * y)             # unilateral, mu is 1 / |S22|
    one = np.ones_like(fw)
    write_wrdata(folder / "sparam_wide.txt", ["frequency", *SP_NAMES],
                 [fw, 0.1 * one + 0j, 3 * one + 0j, 0 * one + 0j, s22w])


@pytest.mark.parametrize("reverse", [False, True], ids=["worst-last", "worst-first"])
def test_sparam_worst_cases(tmp_path, reverse):
    write_sparam(tmp_path, reverse)
    got = figures("sparam", tmp_path)
    assert got["s21_min_db"] == pytest.approx(12, abs=1e-9)
    assert got["s21_max_db"] == pytest.approx(15, abs=1e-9)
    assert got["s21_1g5_db"] == pytest.approx(13.5, abs=1e-6)
    assert got["s11_max_db"] == pytest.approx(-12, abs=1e-9)
    assert got["s22_max_db"] == pytest.approx(-11, abs=1e-9)
    assert got["mu_min"] == pytest.approx(1 / 0.8, abs=1e-9)


def boundary_mu(s: np.ndarray) -> float:
    """Least |Gamma_L| over |Gamma_in| = 1, found by sampling and then golden-section search"""
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    load = lambda theta: abs((np.exp(1j * theta) - s11) / (s22 * np.exp(1j * theta) - delta))
    theta = np.linspace(0, 2 * math.pi, 20001)
    best = theta[np.argmin(load(theta))]
    low, high = best - 2 * math.pi / 20000, best + 2 * math.pi / 20000
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        low, high = (low, b) if load(a) < load(b) else (a, high)
    return float(load((low + high) / 2))


def polar(magnitude: float, degrees: float) -> complex:
    return magnitude * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))


BILATERAL = {
    "stable": [[polar(0.3, -60), polar(0.05, 40)], [polar(2.5, 110), polar(0.45, -35)]],
    "unstable": [[polar(0.6, -150), polar(0.12, 70)], [polar(3.2, 95), polar(0.7, -20)]],
}


def test_boundary_mu_of_a_unilateral_two_port():
    s = np.array([[polar(0.4, -70), 0], [polar(3.0, 120), polar(0.6, -45)]])
    assert boundary_mu(s) == pytest.approx(1 / 0.6, rel=1e-9)
    assert measure.mu_factor(s) == pytest.approx(1 / 0.6, rel=1e-9)


@pytest.mark.parametrize("case", BILATERAL)
def test_mu_of_a_bilateral_two_port(tmp_path, case):
    s = np.array(BILATERAL[case])
    mu = boundary_mu(s)
    assert (mu > 1) == (case == "stable")
    assert measure.mu_factor(s) == pytest.approx(mu, rel=1e-7)

    # Through the command line, over a wide file of this one two-port
    write_sparam(tmp_path, False)
    fw = wide_grid()
    one = np.ones_like(fw)
    write_wrdata(tmp_path / "sparam_wide.txt", ["frequency", *SP_NAMES],
                 [fw, s[0, 0] * one, s[1, 0] * one, s[0, 1] * one, s[1, 1] * one])
    assert figures("sparam", tmp_path)["mu_min"] == pytest.approx(mu, rel=1e-7)


def write_noise(folder: Path, reverse: bool, rs: float = 50, f: np.ndarray | None = None) -> None:
    f = np.linspace(0.4e9, 2.6e9, 221) if f is None else f
    x = (f - 0.5e9) / 2e9
    nf = np.where((x < -1e-9) | (x > 1 + 1e-9), 9.0, 2 + 2 * (1 - x if reverse else x))
    inoise = np.sqrt((10 ** (nf / 10) - 1) * 4 * K_BOLTZMANN * 290 * rs)
    write_wrdata(folder / "noise.txt", ["frequency", "inoise_spectrum"], [f, inoise])


@pytest.mark.parametrize("reverse", [False, True], ids=["worst-last", "worst-first"])
def test_noise_worst_cases_and_band_limits(tmp_path, reverse):
    write_noise(tmp_path, reverse)
    got = figures("noise", tmp_path)          # 9 dB points outside the band
    assert got["nf_max_db"] == pytest.approx(4, abs=1e-9)
    assert got["nf_min_db"] == pytest.approx(2, abs=1e-9)
    assert got["nf_1g_db"] == pytest.approx(3.5 if reverse else 2.5, abs=1e-9)


# Point density

SPARSE = {
    # file: (grid at the limit, grid just short of it, refusal)
    "sparam_band.txt": (np.linspace(0.5e9, 2.5e9, 201), np.linspace(0.5e9, 2.5e9, 181),
                        "sparam_band.txt: step 1.11111e+07 exceeds 1e+07 from 5e+08 to 2.5e+09 (too few rows)"),
    "sparam_wide.txt": (wide_grid(50), wide_grid(49),
                        "sparam_wide.txt: fewer than 50 points per decade from 1e+07 to 1e+10 (too few rows)"),
    "noise.txt": (np.geomspace(0.5e9, 2.5e9, 8), np.geomspace(0.5e9, 2.5e9, 7),
                  "noise.txt: fewer than 10 points per decade from 5e+08 to 2.5e+09 (too few rows)"),
    "loop_n2.txt": (wide_grid(20), wide_grid(19),
                    "loop_n2.txt: fewer than 20 points per decade from 1e+07 to 1e+10 (too few rows)"),
}


def write_sparse(folder: Path, name: str, grid: np.ndarray) -> str:
    """Write the set of one bench with the named file on grid, and give the bench's name"""
    if name == "sparam_band.txt":
        write_sparam(folder, False, band=grid)
        return "sparam"
    if name == "sparam_wide.txt":
        write_sparam(folder, False, wide=grid)
        return "sparam"
    if name == "noise.txt":
        write_noise(folder, False, f=grid)
        return "noise"
    f = wide_grid()
    write_loops(folder, f, two_pole(f, 100.0, 10e6, 500e6), two_pole(f, 30.0, 10e6, 500e6))
    write_loop(folder / name, two_pole(grid, 30.0, 10e6, 500e6), grid)
    return "loop"


@pytest.mark.parametrize("name", SPARSE)
def test_file_over_the_whole_range_with_too_few_points_fails(tmp_path, name):
    enough, sparse, message = SPARSE[name]
    print(f"{name}: {len(enough)} points pass, {len(sparse)} fail")
    assert enough[0] == pytest.approx(sparse[0]) and enough[-1] == pytest.approx(sparse[-1])
    bench = write_sparse(tmp_path, name, enough)
    assert figures(bench, tmp_path)
    write_sparse(tmp_path, name, sparse)
    assert message in refused(bench, tmp_path)


# Two tones

F1, F2, DT = 1.45e9, 1.55e9, 10e-12


def two_tone_input(level_dbm: float, duration: float = 40e-9, dt: float = DT):
    """Time and input voltage of two tones, each of level_dbm available from 50 ohm"""
    t = np.arange(round(duration / dt) + 1) * dt
    amplitude = math.sqrt(2 * 50 * 10 ** ((level_dbm - 30) / 10))
    return t, amplitude * (np.cos(2 * math.pi * F1 * t) + np.cos(2 * math.pi * F2 * t))


def cubic(iip3_dbm: float, a1: float = 10.0):
    """Compressive y = a1 x + a3 x^3 with its intercept at iip3_dbm from 50 ohm"""
    a3 = -4 * a1 / (3 * 2 * 50 * 10 ** ((iip3_dbm - 30) / 10))
    return lambda x: a1 * x + a3 * x ** 3


def open_circuit(level_dbm: float) -> float:
    """Open-circuit amplitude of a 50 ohm source with level_dbm available"""
    return math.sqrt(8 * 50 * 10 ** ((level_dbm - 30) / 10))


def write_tone_run(folder: Path, tag: str, level: float, stop: float,
                   tone1: float | None = None, tone2: float | None = None) -> None:
    """Run file of one level: stop time and both source amplitudes, matching level unless given"""
    amplitude = open_circuit(level)
    write_printed(folder / f"twotone_{tag}.run", tstop=stop,
                  tone1=amplitude if tone1 is None else tone1,
                  tone2=amplitude if tone2 is None else tone2)


def write_tone(folder: Path, tag: str, level: float, shape, noise: float = 0.0, **kwargs) -> None:
    t, x = two_tone_input(level, **kwargs)
    y = shape(x) + noise * np.random.default_rng(7).standard_normal(len(t))
    write_wrdata(folder / f"twotone_{tag}.txt", ["time", "v(load)"], [t, y])
    write_tone_run(folder, tag, level, t[-1])


def test_iip3_of_a_cubic(tmp_path):
    for tag, level in (("m45", -45), ("m40", -40)):
        write_tone(tmp_path, tag, level, cubic(-5.0))
    got = figures("twotone", tmp_path)
    assert got["iip3_dbm"] == pytest.approx(-5.0, abs=0.05)
    assert got["iip3_m45_dbm"] == pytest.approx(-5.0, abs=0.05)
    assert got["iip3_m40_dbm"] == pytest.approx(-5.0, abs=0.05)
    assert got["im3_slope"] == pytest.approx(3.0, abs=0.02)
    assert got["floor_margin_db"] > 100


def test_tone_powers_in_dbm_into_50_ohm():
    t, x = two_tone_input(-10.0)                  # 0.1 mW per tone across 50 ohm
    p = measure.spectrum_dbm(t, x, 20e-9, F2, Path("synthetic"))
    fundamental, im3, floor = measure.tone_powers(p, F1, F2, 20e-9)
    assert fundamental == pytest.approx(-10.0, abs=1e-6)
    assert im3 < -200 and floor < -200


@pytest.mark.parametrize("iip3s", [(-5.0, -5.5), (-5.5, -5.0)], ids=["worst-last", "worst-first"])
def test_iip3_is_the_lower_level(tmp_path, iip3s):
    for (tag, level), iip3 in zip((("m45", -45), ("m40", -40)), iip3s):
        write_tone(tmp_path, tag, level, cubic(iip3))
    got = figures("twotone", tmp_path)
    assert got["iip3_dbm"] == pytest.approx(-5.5, abs=0.05)
    assert got["iip3_m45_dbm"] == pytest.approx(iip3s[0], abs=0.05)
    assert got["iip3_m40_dbm"] == pytest.approx(iip3s[1], abs=0.05)
    assert got["im3_slope"] == pytest.approx(3 - 2 * (iip3s[1] - iip3s[0]) / 5, abs=0.02)


def test_levels_sorted_by_value_not_name(tmp_path):
    for tag, level, iip3 in (("m50", -50, -5.0), ("m45", -45, -5.5), ("m30", -30, -5.0)):
        write_tone(tmp_path, tag, level, cubic(iip3))
    got = figures("twotone", tmp_path)
    assert got["im3_slope"] == pytest.approx(3.2, abs=0.02)      # from -50 and -45 dBm
    assert got["iip3_dbm"] == pytest.approx(-5.5, abs=0.05)
    assert set(got) >= {"iip3_m50_dbm", "iip3_m45_dbm", "iip3_m30_dbm"}


def test_clipped_amplifier_is_refused_by_the_slope_rule(tmp_path):
    for tag, level in (("m45", -45), ("m40", -40)):
        write_tone(tmp_path, tag, level, lambda x: np.clip(10 * x, -0.01, 0.01))
    assert "slope" in refused("twotone", tmp_path)


def test_im3_under_the_noise_floor_is_refused(tmp_path):
    for tag, level in (("m45", -45), ("m40", -40)):
        write_tone(tmp_path, tag, level, cubic(-5.0), noise=3.5e-6)
    message = refused("twotone", tmp_path)
    assert "floor" in message and "-45" in message and "slope" not in message


SAMPLING = {
    "short-file": "twotone_m45.txt: the record holds 1501 samples, the window needs 2000",
    "coarse-step": "twotone_m45.txt: the window holds 200 samples, 311 needed to keep order 5 products",
    "uneven-step": "twotone_m45.txt: the time step is not uniform",
    "one-level": "1 twotone_*.txt files, at least 2 levels needed",
    "bad-name": "twotone_low.txt: the name gives no level",
}


@pytest.mark.parametrize("case", SAMPLING)
def test_twotone_sampling_rules(tmp_path, case):
    shape = cubic(-5.0)
    write_tone(tmp_path, "m40", -40, shape)
    if case == "short-file":
        write_tone(tmp_path, "m45", -45, shape, duration=15e-9)
    elif case == "coarse-step":
        write_tone(tmp_path, "m45", -45, shape, dt=100e-12)      # 200 samples, 311 needed
    elif case == "uneven-step":
        t, x = two_tone_input(-45)
        t[3000] += 0.3 * DT
        write_wrdata(tmp_path / "twotone_m45.txt", ["time", "v(load)"], [t, shape(x)])
        write_tone_run(tmp_path, "m45", -45, t[-1])
    elif case == "bad-name":
        write_tone(tmp_path, "m45", -45, shape)
        write_tone(tmp_path, "low", -45, shape)
    assert SAMPLING[case] in refused("twotone", tmp_path)


def test_window_must_hold_whole_periods(tmp_path):
    for tag, level in (("m45", -45), ("m40", -40)):
        write_tone(tmp_path, tag, level, cubic(-5.0))
    assert "periods" in refused("twotone", tmp_path, "--f1", "1.46e9")
    assert "2f1 - f2 at or below zero" in refused("twotone", tmp_path, "--f2", "3e9")


def write_products(folder: Path, tag: str, level: float, iip3_lower: float | None,
                   iip3_upper: float | None, slopes: tuple[float, float] = (3.0, 3.0),
                   noise: float = 0.0, a1: float = 10.0,
                   spurs: tuple[tuple[float, float], ...] = ()) -> None:
    """Gain a1 and the products 2f1 - f2 and 2f2 - f1 set apart, each by its own intercept

    The intercepts hold at -45 dBm, from where each product grows at its own slope in dB
    per dB. An intercept of None leaves that product out. Each spur is (frequency, dBm)."""
    t, x = two_tone_input(level)
    y = a1 * x + noise * np.random.default_rng(11).standard_normal(len(t))
    swing = lambda dbm: math.sqrt(2 * 50 * 10 ** ((dbm - 30) / 10))
    for iip3, frequency, phase, slope in ((iip3_lower, 2 * F1 - F2, 0.3, slopes[0]),
                                          (iip3_upper, 2 * F2 - F1, 1.1, slopes[1])):
        if iip3 is not None:
            amplitude = a1 * swing(-45) ** 3 / swing(iip3) ** 2 * (swing(level) / swing(-45)) ** slope
            y = y + amplitude * np.cos(2 * math.pi * frequency * t + phase)
    for frequency, dbm in spurs:
        y = y + swing(dbm) * np.cos(2 * math.pi * frequency * t + 0.7)
    write_wrdata(folder / f"twotone_{tag}.txt", ["time", "v(load)"], [t, y])
    write_tone_run(folder, tag, level, t[-1])


@pytest.mark.parametrize("larger", ["lower", "upper"])
def test_iip3_from_the_larger_product(tmp_path, larger):
    # The larger product stands 6.8 dB above the other, so it reads IIP3 3.4 dB lower.
    iip3s = (-8.4, -5.0) if larger == "lower" else (-5.0, -8.4)
    for tag, level in (("m45", -45), ("m40", -40)):
        write_products(tmp_path, tag, level, *iip3s)
    got, notes = figures_and_notes("twotone", tmp_path)
    assert got["iip3_dbm"] == pytest.approx(-8.4, abs=0.01)
    assert got["iip3_m45_dbm"] == pytest.approx(-8.4, abs=0.01)
    assert got["iip3_m40_dbm"] == pytest.approx(-8.4, abs=0.01)
    assert got["im3_slope"] == pytest.approx(3.0, abs=0.01)
    product = "2f1 - f2 at 1.35 GHz" if larger == "lower" else "2f2 - f1 at 1.65 GHz"
    assert notes.count(f"IM3 from {product}, 6.80 dB above") == 2


@pytest.mark.parametrize("larger", ["lower", "upper"])
def test_slope_rule_takes_the_larger_product(tmp_path, larger):
    # The larger product grows at 1 dB per dB, the smaller one at 3.
    iip3s, slopes = ((-15.0, -5.0), (1.0, 3.0)) if larger == "lower" else ((-5.0, -15.0), (3.0, 1.0))
    for tag, level in (("m45", -45), ("m40", -40)):
        write_products(tmp_path, tag, level, *iip3s, slopes=slopes)
    assert "IM3 slope 1.000 between -45 and -40 dBm" in refused("twotone", tmp_path)

    # The same slopes on the smaller product pass
    iip3s, slopes = ((-5.0, -15.0), (1.0, 3.0)) if larger == "lower" else ((-15.0, -5.0), (3.0, 1.0))
    for tag, level in (("m45", -45), ("m40", -40)):
        write_products(tmp_path, tag, level, *iip3s, slopes=slopes)
    got, _ = figures_and_notes("twotone", tmp_path)
    assert got["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert got["iip3_dbm"] == pytest.approx(-15.0, abs=0.01)


@pytest.mark.parametrize("larger", ["lower", "upper"])
def test_floor_rule_takes_the_larger_product(tmp_path, larger):
    # The other product is left in the floor, about 40 dB under the larger one at -45 dBm.
    iip3s = (-5.0, None) if larger == "lower" else (None, -5.0)
    for tag, level in (("m45", -45), ("m40", -40)):
        write_products(tmp_path, tag, level, *iip3s, noise=2e-7)
    got, _ = figures_and_notes("twotone", tmp_path)
    assert got["iip3_dbm"] == pytest.approx(-5.0, abs=0.01)
    assert 30 < got["floor_margin_db"] < 50

    # The larger product in the floor fails
    for tag, level in (("m45", -45), ("m40", -40)):
        write_products(tmp_path, tag, level, *iip3s, noise=3e-6)
    message = refused("twotone", tmp_path)
    assert "IM3 at -45 dBm stands" in message and "floor" in message


def im3_dbm(level: float) -> float:
    """IM3 of write_products with both intercepts at -5 dBm and slope 3"""
    return -105 + 3 * (level + 45)


LEVELS = (("m50", -50), ("m45", -45), ("m40", -40))


@pytest.mark.parametrize("worst", ["m50", "m45", "m40"])
def test_floor_margin_is_the_lowest_level(tmp_path, worst):
    # Spurs at 1 GHz, 25 dB under IM3 at the worst level and 35 dB at the others
    print(f"floor 25 dB under IM3 at {worst}")
    for tag, level in LEVELS:
        spur = im3_dbm(level) - (25 if tag == worst else 35)
        write_products(tmp_path, tag, level, -5.0, -5.0, spurs=((1.0e9, spur),))
    got = figures("twotone", tmp_path)
    assert got["floor_margin_db"] == pytest.approx(25.0, abs=1e-3)
    assert got["iip3_dbm"] == pytest.approx(-5.0, abs=1e-6)


@pytest.mark.parametrize("worst,level", [("m50", -50), ("m45", -45), ("m40", -40)])
def test_floor_rule_checks_every_level(tmp_path, worst, level):
    # The slope rule reads the two lowest levels, the floor rule must read them all.
    print(f"floor 15 dB under IM3 at {worst} only")
    for tag, other in LEVELS:
        spurs = ((1.0e9, im3_dbm(other) - 15),) if tag == worst else ()
        write_products(tmp_path, tag, other, -5.0, -5.0, spurs=spurs)
    message = refused("twotone", tmp_path)
    assert f"IM3 at {level:g} dBm stands 15.0 dB above the numerical floor, 20 dB needed" in message
    assert message.count("numerical floor") == 1 and "slope" not in message


@pytest.mark.parametrize("spur,counted", [(3.5e9, True), (3.55e9, False), (2.7e9, True)],
                         ids=["3g5-edge", "past-the-edge", "2g7"])
def test_floor_band_reaches_3g5(tmp_path, spur, counted):
    # Bins 54, 70 and 71 of the 20 ns window are clear of every product up to order 5.
    for tag, level in (("m45", -45), ("m40", -40)):
        write_products(tmp_path, tag, level, -5.0, -5.0, spurs=((spur, im3_dbm(level) - 25),))
    got = figures("twotone", tmp_path)
    if counted:
        assert got["floor_margin_db"] == pytest.approx(25.0, abs=1e-3)
    else:
        assert got["floor_margin_db"] > 100


def test_floor_leaves_out_the_bins_next_to_a_product(tmp_path):
    # Bin 36 (1.8 GHz) lies next to 3f2 - 2f1 at bin 35, and bin 37 (1.85 GHz) two bins from it.
    for tag, level in (("m45", -45), ("m40", -40)):
        write_products(tmp_path, tag, level, -5.0, -5.0,
                       spurs=((1.80e9, im3_dbm(level) + 10), (1.85e9, im3_dbm(level) - 25)))
    assert figures("twotone", tmp_path)["floor_margin_db"] == pytest.approx(25.0, abs=1e-3)


def test_level_of_the_deck_amplitudes():
    # The amplitudes of benches/twotone.sp
    assert measure.available_dbm(6.3246e-3) == pytest.approx(-40.0, abs=1e-3)
    assert measure.available_dbm(1.1247e-2) == pytest.approx(-35.0, abs=1e-3)
    assert open_circuit(-40.0) == pytest.approx(6.3246e-3, rel=1e-4)


@pytest.mark.parametrize("case", ["halved-both", "halved-tone2", "doubled-tone1", "named-m35"])
def test_amplitude_must_match_the_level_of_the_name(tmp_path, case):
    for tag, level in (("m45", -45), ("m40", -40)):
        write_tone(tmp_path, tag, level, cubic(-5.0))
    half = open_circuit(-40.0) / 2
    if case == "halved-both":
        # Both sources at half amplitude, as the deck would run and print them
        write_tone(tmp_path, "m40", -40 - 20 * math.log10(2), cubic(-5.0))
        assert (tmp_path / "twotone_m40.run").read_text().count(f"{half:.12e}") == 2
    elif case == "halved-tone2":
        write_tone_run(tmp_path, "m40", -40, 40e-9, tone2=half)
    elif case == "doubled-tone1":
        write_tone_run(tmp_path, "m45", -45, 40e-9, tone1=2 * open_circuit(-45.0))
    else:
        write_tone_run(tmp_path, "m40", -35, 40e-9)
    message = refused("twotone", tmp_path)
    assert "dBm available, the name gives" in message
    assert ("twotone_m45.run" if case == "doubled-tone1" else "twotone_m40.run") in message


def test_amplitude_within_a_hundredth_of_a_db_passes(tmp_path):
    for tag, level in (("m45", -45), ("m40", -40)):
        write_tone(tmp_path, tag, level, cubic(-5.0))
    write_tone_run(tmp_path, "m40", -40, 40e-9, tone1=open_circuit(-40.008), tone2=open_circuit(-39.992))
    assert figures("twotone", tmp_path)["iip3_m40_dbm"] == pytest.approx(-5.0, abs=0.05)
    write_tone_run(tmp_path, "m40", -40, 40e-9, tone2=open_circuit(-39.98))
    assert "-39.980 dBm available" in refused("twotone", tmp_path)


@pytest.mark.parametrize("tag,level", [("m45", -45), ("m40", -40)])
def test_cut_twotone_record_fails(tmp_path, tag, level):
    # Cut one record at the row of 60 ns of a 100 ns run.
    for other, other_level in (("m45", -45), ("m40", -40)):
        write_tone(tmp_path, other, other_level, cubic(-5.0), duration=100e-9)
    assert figures("twotone", tmp_path)["iip3_dbm"] == pytest.approx(-5.0, abs=0.05)
    path = tmp_path / f"twotone_{tag}.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: 1 + round(60e-9 / DT) + 1]))
    assert f"twotone_{tag}.txt: ends at 6e-08 s, the run stops at 1e-07 s" in refused("twotone", tmp_path)


def test_twotone_record_past_the_stop_time_fails(tmp_path):
    for tag, level in (("m45", -45), ("m40", -40)):
        write_tone(tmp_path, tag, level, cubic(-5.0))
    write_tone_run(tmp_path, "m45", -45, 30e-9)
    assert "the run stops at 3e-08 s" in refused("twotone", tmp_path)


def notch_gain(f: float) -> complex:
    """v(load) over v(amp) of twotone_notch.sp"""
    w = 2 * math.pi * f
    z_notch = 10 + 1j * w * 10e-9 + 1 / (1j * w * 1.389865e-12)
    z_load = 1 / (1 / 50 + 1 / z_notch)
    return z_load / (50 + z_load)


def test_twotone_deck_through_ngspice(tmp_path):
    ngspice("twotone_notch.sp", tmp_path)
    got, notes = figures_and_notes("twotone", tmp_path)

    # The notch puts each product's intercept apart from the -5 dBm of the cubic.
    db = lambda f: 20 * math.log10(abs(notch_gain(f)))
    fundamental = (db(F1) + db(F2)) / 2
    upper, lower = (-5 + (fundamental - db(f)) / 2 for f in (2 * F2 - F1, 2 * F1 - F2))
    assert lower - upper > 4
    assert got["iip3_dbm"] == pytest.approx(upper, abs=0.03)
    assert got["iip3_m40_dbm"] == pytest.approx(upper, abs=0.03)
    assert got["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert notes.count("IM3 from 2f2 - f1 at 1.65 GHz") == 2

    # Halve one run's amplitude after the fact
    run = tmp_path / "twotone_m35.run"
    run.write_text(run.read_text().replace("1.124700000000e-02", "5.623500000000e-03"))
    assert "twotone_m35.run: tone1 of 0.0056235 V" in refused("twotone", tmp_path)


# Start-up

RAMP, I0 = 100e-9, 5e-3


def write_startup(folder: Path, t: np.ndarray, idd: np.ndarray, vout=None, i_op: float = I0,
                  supply: float = 1.8, stop: float | None = None) -> None:
    """Op, transient and run files of a power-up, the run stopping at the last sample unless given"""
    vdd = supply * np.clip(t / RAMP, 0, 1)
    vout = 0.9 * vdd if vout is None else vout
    write_wrdata(folder / "startup_op.txt", ["vdd", "i(vdd)"], [np.array([supply]), np.array([-i_op])])
    write_wrdata(folder / "startup_tran.txt", ["time", "i(vdd)", "v(vdd)", "v(out)"], [t, -idd, vdd, vout])
    write_printed(folder / "startup_tran.run", tstop=t[-1] if stop is None else stop)


def exponential_start(t: np.ndarray, tau: float, i_op: float = I0) -> np.ndarray:
    return np.where(t < RAMP, 0.5 * i_op * t / RAMP, i_op * (1 - 0.5 * np.exp(-(t - RAMP) / tau)))


def test_settle_of_an_exponential(tmp_path):
    tau = 300e-9
    t = np.arange(0, 5e-6 + 1e-12, 1e-9)
    write_startup(tmp_path, t, exponential_start(t, tau))
    got = figures("startup", tmp_path)
    assert got["settle_us"] == pytest.approx(1e6 * tau * math.log(50), rel=1e-3)
    assert got["idd_op_ma"] == pytest.approx(5.0, rel=1e-12)
    assert got["power_mw"] == pytest.approx(1.8 * 5.0, rel=1e-6)


@pytest.mark.parametrize("peak", [1.05, 0.95], ids=["overshoot", "undershoot"])
def test_settle_is_the_last_entry_into_the_band(tmp_path, peak):
    t = np.arange(0, 4e-6, 4e-9)
    s = (t - RAMP) * 1e6                                     # microseconds after the ramp
    start = 0.5 if peak > 1 else 1.5
    level = np.interp(s, [-0.1, 0, 1, 2, 10], [0, start, peak, 1.0, 1.0])
    write_startup(tmp_path, t, I0 * level)
    assert figures("startup", tmp_path)["settle_us"] == pytest.approx(1.8, abs=1e-6)


def test_power_is_a_time_average_and_ring_the_last_100_ns(tmp_path):
    end, step = 3e-6, 2.5e-6                  # sparse samples before the step, dense after it
    t = np.concatenate([np.arange(0, step + 1e-12, 100e-9), [step + 1e-12],
                        np.arange(step + 1e-9, end + 1e-12, 1e-9)])
    idd = np.where(t < step + 0.5e-12, I0, 2 * I0)
    vout = 0.9 + np.where(t < end - 150e-9, 5e-3, 0.5e-3) * np.cos(2 * math.pi * 50e6 * t)
    write_startup(tmp_path, t, idd, vout, i_op=2 * I0)
    got = figures("startup", tmp_path)
    assert got["power_mw"] == pytest.approx(1.8 * 1.5 * 5.0, rel=1e-4)
    assert got["ring_mv"] == pytest.approx(1.0, rel=1e-6)
    assert got["settle_us"] == pytest.approx((step - RAMP) * 1e6, abs=1e-5)


def test_current_that_never_settles_is_refused(tmp_path):
    t = np.arange(0, 3e-6, 1e-9)
    write_startup(tmp_path, t, I0 * (1 - 0.5 * np.exp(-t / 2e-6)))
    assert "never settles" in refused("startup", tmp_path)


def test_settle_and_power_at_1v98(tmp_path):
    # A resistive load draws 10% more at 1.98 V than at 1.8 V.
    tau, i_op = 300e-9, I0 * 1.98 / 1.8
    t = np.arange(0, 5e-6 + 1e-12, 1e-9)
    write_startup(tmp_path, t, exponential_start(t, tau, i_op), i_op=i_op, supply=1.98)
    got = figures("startup", tmp_path)
    assert got["settle_us"] == pytest.approx(1e6 * tau * math.log(50), rel=1e-3)
    assert got["idd_op_ma"] == pytest.approx(5.5, rel=1e-12)
    assert got["power_mw"] == pytest.approx(1.98 * 5.5, rel=1e-6)

    # Settle follows the operating point of the 1.98 V run
    write_startup(tmp_path, t, exponential_start(t, tau, i_op), i_op=I0, supply=1.98)
    assert "never settles within 1% of 0.005 A" in refused("startup", tmp_path)


def test_supply_current_of_the_wrong_sign_fails(tmp_path):
    t = np.arange(0, 3e-6, 1e-9)
    write_startup(tmp_path, t, I0 * np.clip(t / RAMP, 0, 1), i_op=-I0)
    assert "startup_op.txt: the supply delivers -0.005 A" in refused("startup", tmp_path)


@pytest.mark.parametrize("supply,current", [(1.8, 2.0), (1.98, 2.2)], ids=["1v8", "1v98"])
def test_startup_deck_through_ngspice(tmp_path, supply, current):
    (tmp_path / "supply.inc").write_text(f".param supply = {supply}\n")
    ngspice("startup_supply.sp", tmp_path)
    got = figures("startup", tmp_path)
    assert got["idd_op_ma"] == pytest.approx(current, rel=1e-9)
    assert got["power_mw"] == pytest.approx(supply * current, rel=1e-6)
    assert got["ring_mv"] == pytest.approx(0.0, abs=1e-6)
    assert 0 <= got["settle_us"] < 0.01

    # Cut the record at the row of 1.5 us
    path = tmp_path / "startup_tran.txt"
    lines = path.read_text().splitlines(keepends=True)
    cut = next(n for n, line in enumerate(lines[1:], start=1) if float(line.split()[0]) >= 1.5e-6)
    path.write_text("".join(lines[: cut + 1]))
    assert "the run stops at 2e-06 s" in refused("startup", tmp_path)


def test_startup_deck_without_a_stop_time_fails(tmp_path):
    # startup_rc.sp writes no startup_tran.run.
    ngspice("startup_rc.sp", tmp_path)
    assert "startup_tran.run: missing" in refused("startup", tmp_path)


def test_cut_startup_record_fails(tmp_path):
    # A bump of 5% from 10 to 12 us leaves the band until 11.8 us, which a record cut at 2 us misses.
    t = np.arange(0, 30e-6 + 1e-12, 4e-9)
    idd = exponential_start(t, 100e-9) + 0.05 * I0 * np.interp(t, [10e-6, 11e-6, 12e-6], [0, 1, 0])
    write_startup(tmp_path, t, idd)
    assert figures("startup", tmp_path)["settle_us"] == pytest.approx(11.7, abs=1e-3)
    path = tmp_path / "startup_tran.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: 1 + round(2e-6 / 4e-9) + 1]))
    assert "startup_tran.txt: ends at 2e-06 s, the run stops at 3e-05 s" in refused("startup", tmp_path)

    # The cut record alone reads settled
    write_printed(tmp_path / "startup_tran.run", tstop=2e-6)
    assert figures("startup", tmp_path)["settle_us"] == pytest.approx(0.1 * math.log(50), rel=1e-3)


# A record that outlasts the ramp by less than 1 us is refused even when it reaches tstop
@pytest.mark.parametrize("end", [0.6e-6, 1.0e-6], ids=["ramp+0.5us", "ramp+0.9us"])
def test_startup_record_shorter_than_the_ramp_and_1_us_fails(tmp_path, end):
    t = np.arange(0, end + 1e-12, 1e-9)
    write_startup(tmp_path, t, exponential_start(t, 10e-9))
    assert read_printed(tmp_path / "startup_tran.run", ("tstop",))["tstop"] == pytest.approx(end, rel=1e-9)
    message = refused("startup", tmp_path)
    assert f"startup_tran.txt: the run ends at {end:g} s, before the ramp 1e-07 s + 1 us" in message


def test_startup_record_of_the_ramp_and_1_us_passes(tmp_path):
    t = np.arange(0, 1.25e-6 + 1e-12, 1e-9)
    write_startup(tmp_path, t, exponential_start(t, 10e-9))
    assert figures("startup", tmp_path)["settle_us"] == pytest.approx(0.01 * math.log(50), rel=1e-3)

    # The same record is short for a ramp of 300 ns
    message = refused("startup", tmp_path, "--ramp", "300e-9")
    assert "the run ends at 1.25e-06 s, before the ramp 3e-07 s + 1 us" in message


def test_startup_record_past_the_ramp_but_short_of_tstop_fails(tmp_path):
    t = np.arange(0, 0.6e-6 + 1e-12, 1e-9)
    write_startup(tmp_path, t, exponential_start(t, 10e-9), stop=2e-6)
    assert "startup_tran.txt: ends at 6e-07 s, the run stops at 2e-06 s" in refused("startup", tmp_path)


# Loop gain

def two_pole(f: np.ndarray, gain: float, p1: float, p2: float) -> np.ndarray:
    return gain / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_phase_margin_of_a_two_pole_loop():
    gain, p1, p2 = 100.0, 10e6, 500e6
    f = wide_grid()
    u = np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2]).real.max()
    fc = math.sqrt(u)
    pm = 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    [(crossing, margin)] = measure.phase_margins(f, two_pole(f, gain, p1, p2))
    assert crossing == pytest.approx(fc, rel=1e-3)
    assert margin == pytest.approx(pm, abs=0.1)


def test_phase_lag_past_180_gives_a_negative_margin():
    f = wide_grid()
    gain = two_pole(f, 1000.0, 10e6, 30e6) / (1 + 1j * f / 50e6)
    [(_, margin)] = measure.phase_margins(f, gain)
    assert margin < 0


def three_crossings(f: np.ndarray, reverse: bool) -> np.ndarray:
    """|T| of 20, -10, 10 and -20 dB at 10 MHz, 100 MHz, 1 GHz and 10 GHz"""
    lf = np.log10(f)
    mag = np.interp(lf, [7, 8, 9, 10], [20, -10, 10, -20])
    phase = -60 - 90 * (lf - 7) / 3
    return 10 ** (mag / 20) * np.exp(1j * np.radians(phase[::-1] if reverse else phase))


@pytest.mark.parametrize("reverse", [False, True], ids=["worst-last", "worst-first"])
def test_lowest_margin_over_crossings(tmp_path, reverse):
    f = wide_grid()
    margins = [pm for _, pm in measure.phase_margins(f, three_crossings(f, reverse))]

    # Crossings at 10^7.667, 10^8.5 and 10^9.333 Hz, phase -80, -105 and -130 degrees unless reversed
    assert margins == pytest.approx([50, 75, 100] if reverse else [100, 75, 50], abs=1e-6)

    # Lowest margin through the command line
    write_loops(tmp_path, f, three_crossings(f, reverse), two_pole(f, 100.0, 10e6, 500e6))
    got = figures("loop", tmp_path)
    assert got["crossings_vv"] == 3 and got["crossings_n2"] == 1
    assert got["pm_vv_deg"] == pytest.approx(50, abs=1e-6)
    assert got["peak_vv_db"] == pytest.approx(20, abs=1e-6)


def write_loop(path: Path, gain: np.ndarray, f: np.ndarray) -> None:
    """Probe data of an ideal break (no current in it) with the given loop gain"""
    v1 = gain / (1 + gain)
    zero = np.zeros_like(v1)
    write_wrdata(path, ["frequency", *LOOP_NAMES], [f, v1, zero, np.ones_like(v1), zero])


def write_loops(folder: Path, f: np.ndarray, vv: np.ndarray, n2: np.ndarray,
                vv_alone: np.ndarray | None = None, n2_alone: np.ndarray | None = None) -> None:
    """All four loop files, each loop alone the same as with the other closed unless given"""
    curves = {"vv": vv, "n2": n2, "vv_alone": vv if vv_alone is None else vv_alone,
              "n2_alone": n2 if n2_alone is None else n2_alone}
    for tag, gain in curves.items():
        write_loop(folder / f"loop_{tag}.txt", gain, f)


def band_pass(f: np.ndarray, gain: float, corner: float, p1: float, p2: float) -> np.ndarray:
    """Loop with three high-pass corners at one frequency and two poles above it"""
    s = 1j * f / corner
    return gain * (s / (1 + s)) ** 3 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_ac_coupled_loop_is_anchored_where_it_is_strongest():
    f = wide_grid()
    gain = band_pass(f, 4.0, 50e6, 1e9, 3e9)

    # Margins straight from the formula, phase taken near 0 in the band
    expected = []
    for lo, hi in ((7.0, 8.7), (8.7, 10.0)):
        rising = abs(band_pass(np.array([10 ** lo]), 4.0, 50e6, 1e9, 3e9)[0]) < 1
        for _ in range(100):
            mid = (lo + hi) / 2
            above = abs(band_pass(np.array([10 ** mid]), 4.0, 50e6, 1e9, 3e9)[0]) > 1
            lo, hi = (lo, mid) if above == rising else (mid, hi)
        fc = 10 ** lo
        phase = 270 - 3 * math.degrees(math.atan(fc / 50e6)) - math.degrees(math.atan(fc / 1e9) + math.atan(fc / 3e9))
        expected.append(180 - abs(phase))
    margins = [pm for _, pm in measure.phase_margins(f, gain)]
    assert margins == pytest.approx(expected, abs=0.1)
    assert min(expected) > 20              # a first-point anchor would read both below zero


@pytest.mark.parametrize("worst", ["vv", "n2", "vv_alone", "n2_alone"])
def test_lowest_margin_over_all_four_loops(tmp_path, worst):
    f = wide_grid()
    good, bad = two_pole(f, 100.0, 10e6, 5e9), two_pole(f, 100.0, 10e6, 500e6)
    curves = {tag: bad if tag == worst else good for tag in measure.LOOPS}
    write_loops(tmp_path, f, **curves)
    got = figures("loop", tmp_path)
    [(_, pm_bad)] = measure.phase_margins(f, bad)
    [(_, pm_good)] = measure.phase_margins(f, good)
    assert pm_good > pm_bad + 20
    assert got["pm_deg"] == pytest.approx(pm_bad, abs=1e-9)
    assert got[f"pm_{worst}_deg"] == pytest.approx(pm_bad, abs=1e-9)


def loop_deck_gain(f: np.ndarray, gain: float, c1: float) -> np.ndarray:
    """Loop gain of either loop of loop_two_pole.sp"""
    w = 2 * math.pi * f
    z_node = 1 / (1j * w * 0.15915494e-12 + 1 / 2e3)      # c2 with the 2 kohm divider
    return gain / (1 + 1j * w * 1e3 * c1) * z_node / (1e3 + z_node) * 0.5


def analytic_margin(gain_of) -> float:
    # Bisect for the 0 dB crossing
    low, high = 7.0, 10.0
    for _ in range(100):
        mid = (low + high) / 2
        low, high = (mid, high) if abs(gain_of(np.array([10 ** mid]))[0]) > 1 else (low, mid)
    return 180 - abs(math.degrees(np.angle(gain_of(np.array([10 ** low]))[0])))


def test_tian_probe_through_ngspice(tmp_path):
    ngspice("loop_two_pole.sp", tmp_path)
    for tag in ("vv", "n2"):
        shutil.copy(tmp_path / f"loop_{tag}.txt", tmp_path / f"loop_{tag}_alone.txt")
    loops = {"vv": (100.0, 1.5915494e-12), "n2": (20.0, 0.53051648e-12)}
    for tag, (gain, c1) in loops.items():
        f, vec = read_wrdata(tmp_path / f"loop_{tag}.txt", "frequency",
                             {n: "complex" for n in LOOP_NAMES})
        measured = measure.tian_loop_gain(*(vec[n] for n in LOOP_NAMES))
        for index in (0, 50, 100, 120, 150):
            assert measured[index] == pytest.approx(loop_deck_gain(f[index:index + 1], gain, c1)[0], rel=1e-6)
        assert measured[0].real > 5          # negative feedback gives positive T

    # Margins against the analytic loops
    got = figures("loop", tmp_path)
    pm = {tag: analytic_margin(lambda f, g=g, c=c: loop_deck_gain(f, g, c)) for tag, (g, c) in loops.items()}
    assert got["pm_vv_deg"] == pytest.approx(pm["vv"], abs=0.1)
    assert got["pm_n2_deg"] == pytest.approx(pm["n2"], abs=0.1)
    assert got["pm_deg"] == pytest.approx(min(pm.values()), abs=0.1)
    assert got["crossings_vv"] == 1 and got["crossings_n2"] == 1
    assert got["peak_vv_db"] == pytest.approx(20 * math.log10(abs(loop_deck_gain(np.array([1e7]), 100.0, 1.5915494e-12)[0])), abs=1e-4)

    # Swap the loops
    (tmp_path / "loop_vv.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "loop_n2.txt").rename(tmp_path / "loop_vv.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "loop_n2.txt")
    for tag in ("vv", "n2"):
        shutil.copy(tmp_path / f"loop_{tag}.txt", tmp_path / f"loop_{tag}_alone.txt")
    swapped = figures("loop", tmp_path)
    assert swapped["pm_n2_deg"] == pytest.approx(got["pm_vv_deg"])
    assert swapped["pm_deg"] == pytest.approx(got["pm_deg"])


@pytest.mark.parametrize("worst", ["vv", "n2_alone"])
def test_vv_loop_alone_below_0_db_is_stable(tmp_path, worst):
    f = wide_grid()
    good, bad = two_pole(f, 100.0, 10e6, 5e9), two_pole(f, 100.0, 10e6, 500e6)
    low = two_pole(f, 0.5, 1e9, 2e9)                      # peak -6.02 dB at 10 MHz
    curves = {"vv": good, "n2": good, "n2_alone": good, **{worst: bad}}
    write_loops(tmp_path, f, curves["vv"], curves["n2"], vv_alone=low, n2_alone=curves["n2_alone"])
    got, notes = figures_and_notes("loop", tmp_path)
    [(_, pm_bad)] = measure.phase_margins(f, bad)
    [(_, pm_good)] = measure.phase_margins(f, good)
    assert pm_good > pm_bad + 20
    assert got["pm_deg"] == pytest.approx(pm_bad, abs=1e-9)
    assert got[f"pm_{worst}_deg"] == pytest.approx(pm_bad, abs=1e-9)
    peak = 20 * math.log10(abs(low[0]))
    assert peak == pytest.approx(-6.02, abs=0.01)
    assert got["peak_vv_alone_db"] == pytest.approx(peak, abs=1e-9)
    assert got["peak_margin_vv_alone_db"] == pytest.approx(-peak, abs=1e-9)
    assert got["crossings_vv_alone"] == 0 and "pm_vv_alone_deg" not in got and "gm_vv_alone_db" not in got
    assert f"V-V loop, N2 open: never crosses 0 dB from 10 MHz to 10 GHz (peak {peak:.2f} dB)" in notes


def test_no_loop_crossing_gives_180_degrees(tmp_path):
    f = wide_grid()
    gains = {"vv": 0.5, "n2": 0.25, "vv_alone": 0.7, "n2_alone": 0.35}
    write_loops(tmp_path, f, *(two_pole(f, gains[tag], 1e9, 2e9) for tag in ("vv", "n2")),
                **{tag: two_pole(f, gains[tag], 1e9, 2e9) for tag in ("vv_alone", "n2_alone")})
    got, notes = figures_and_notes("loop", tmp_path)
    assert got["pm_deg"] == 180
    assert not any(name.startswith("pm_") and name != "pm_deg" for name in got)
    peaks = {tag: 20 * math.log10(abs(two_pole(f[:1], gain, 1e9, 2e9)[0])) for tag, gain in gains.items()}
    for tag, peak in peaks.items():
        assert got[f"peak_{tag}_db"] == pytest.approx(peak, abs=1e-9)
        assert got[f"peak_margin_{tag}_db"] == pytest.approx(-peak, abs=1e-9)
        assert got[f"crossings_{tag}"] == 0
        assert f"gm_{tag}_db" not in got
    assert got["peak_margin_n2_db"] == pytest.approx(12.04, abs=0.01)
    assert ("no loop crosses 0 dB, pm_deg is 180; peaks "
            + ", ".join(f"{tag} {peaks[tag]:.2f} dB" for tag in measure.LOOPS)) in notes


def test_loop_above_0_db_over_the_whole_sweep_fails(tmp_path):
    f = wide_grid()
    crossing = two_pole(f, 100.0, 10e6, 500e6)
    write_loops(tmp_path, f, crossing, crossing, n2_alone=crossing * 0 + 2.0)
    assert "N2 loop, V-V open: stays above 0 dB" in refused("loop", tmp_path)


def test_vv_loop_below_0_db_with_n2_closed_is_noted(tmp_path):
    f = wide_grid()
    write_loops(tmp_path, f, two_pole(f, 0.5, 1e9, 2e9), two_pole(f, 100.0, 10e6, 500e6),
                vv_alone=two_pole(f, 100.0, 10e6, 500e6))
    proc = cli("loop", tmp_path)
    assert proc.returncode == 0 and "V-V loop, N2 closed: never crosses" in proc.stderr
    assert "pm_vv_deg" not in proc.stdout and "crossings_vv = 0" in proc.stdout


def test_n2_loop_that_never_crosses_is_noted(tmp_path):
    f = wide_grid()
    write_loops(tmp_path, f, two_pole(f, 100.0, 10e6, 500e6), two_pole(f, 0.5, 1e9, 2e9))
    proc = cli("loop", tmp_path)
    assert proc.returncode == 0 and "N2 loop, V-V closed: never crosses" in proc.stderr
    assert "pm_n2_deg" not in proc.stdout and "crossings_n2 = 0" in proc.stdout
    got = figures("loop", tmp_path)
    assert got["pm_deg"] == got["pm_vv_deg"]


# Gain margin

def three_pole(f: np.ndarray, gain: float, pole: float) -> np.ndarray:
    return gain / (1 + 1j * f / pole) ** 3


@pytest.mark.parametrize("gain,margin", [(4.0, 6.0206), (2.0, 12.0412), (16.0, -6.0206)],
                         ids=["6db", "12db", "past-minus-1"])
def test_gain_margin_of_a_three_pole_loop(tmp_path, gain, margin):
    # The phase reaches -180 degrees at sqrt(3) times the pole, where |T| is gain / 8.
    print(f"three poles at 100 MHz, gain {gain:g}")
    f = wide_grid()
    [(crossing, gm)] = measure.gain_margins(f, three_pole(f, gain, 100e6))
    assert crossing == pytest.approx(math.sqrt(3) * 100e6, rel=1e-3)
    assert gm == pytest.approx(margin, abs=0.01)
    assert margin == pytest.approx(-20 * math.log10(gain / 8), abs=1e-4)

    # Through the command line, with a wide margin on the other loop
    write_loops(tmp_path, f, three_pole(f, gain, 100e6), three_pole(f, 0.5, 100e6))
    got = figures("loop", tmp_path)
    assert got["gm_vv_db"] == pytest.approx(margin, abs=0.01)
    assert got["gm_n2_db"] == pytest.approx(24.08, abs=0.01)
    assert got["gain_margin_db"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("worst", ["vv", "n2", "vv_alone", "n2_alone"])
def test_lowest_gain_margin_over_all_four_loops(tmp_path, worst):
    print(f"6 dB margin on {worst}, 12 dB on the others")
    f = wide_grid()
    curves = {tag: three_pole(f, 4.0 if tag == worst else 2.0, 100e6) for tag in measure.LOOPS}
    write_loops(tmp_path, f, **curves)
    got, notes = figures_and_notes("loop", tmp_path)
    assert got["gain_margin_db"] == pytest.approx(6.02, abs=0.01)
    for tag in measure.LOOPS:
        assert got[f"gm_{tag}_db"] == pytest.approx(6.02 if tag == worst else 12.04, abs=0.01)
    assert "180 degrees" not in notes


def past_540(f: np.ndarray, reverse: bool) -> np.ndarray:
    """Phase from -100 to -600 degrees, linear in log frequency, with |T| of -10 and -4 dB
    where it crosses -180 and -540 degrees (at 10^7.48 and 10^9.64 Hz), or the other way round"""
    lf = np.log10(f)
    first, second = (-4.0, -10.0) if reverse else (-10.0, -4.0)
    mag = first + (second - first) * (lf - 7.48) / (9.64 - 7.48)
    phase = -100 - 500 * (lf - 7) / 3
    return 10 ** (mag / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("reverse", [False, True], ids=["worst-last", "worst-first"])
def test_lowest_gain_margin_over_crossings(tmp_path, reverse):
    f = wide_grid()
    crossings = measure.gain_margins(f, past_540(f, reverse))
    assert [c for c, _ in crossings] == pytest.approx([10 ** 7.48, 10 ** 9.64], rel=1e-9)
    assert [gm for _, gm in crossings] == pytest.approx([4, 10] if reverse else [10, 4], abs=1e-9)

    # Lowest margin through the command line
    write_loops(tmp_path, f, past_540(f, reverse), three_pole(f, 2.0, 100e6))
    got = figures("loop", tmp_path)
    assert got["gm_vv_db"] == pytest.approx(4, abs=1e-9)
    assert got["gain_margin_db"] == pytest.approx(4, abs=1e-9)


def test_lead_past_180_below_the_band_is_a_crossing(tmp_path):
    # Three corners at 50 MHz lead by 270 degrees at DC, so the phase passes +180 near 29 MHz.
    f = wide_grid()
    gain = band_pass(f, 4.0, 50e6, 1e9, 3e9)
    phase = lambda x: 270 - math.degrees(3 * math.atan(x / 50e6) + math.atan(x / 1e9) + math.atan(x / 3e9))
    low, high = 1e7, 1e8
    for _ in range(100):
        mid = math.sqrt(low * high)
        low, high = (mid, high) if phase(mid) > 180 else (low, mid)
    expected = -20 * math.log10(abs(band_pass(np.array([low]), 4.0, 50e6, 1e9, 3e9)[0]))
    assert 27e6 < low < 29e6 and 6.5 < expected < 7.5
    [(crossing, gm)] = measure.gain_margins(f, gain)
    assert crossing == pytest.approx(low, rel=1e-3)
    assert gm == pytest.approx(expected, abs=0.01)

    write_loops(tmp_path, f, gain, three_pole(f, 2.0, 100e6))
    got = figures("loop", tmp_path)
    assert got["gm_vv_db"] == pytest.approx(expected, abs=0.01)
    assert got["gain_margin_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("reverse", [False, True], ids=["worst-last", "worst-first"])
def test_no_180_degree_crossing_prints_the_nearest_approach(tmp_path, reverse):
    # Two poles lag by less than 180 degrees, most at 10 GHz, where |T| is -46.03 and -56.48 dB.
    f = wide_grid()
    strong, weak = two_pole(f, 100.0, 10e6, 500e6), two_pole(f, 30.0, 10e6, 500e6)
    vv, n2 = (weak, strong) if reverse else (strong, weak)
    write_loops(tmp_path, f, vv, n2)
    got, notes = figures_and_notes("loop", tmp_path)
    nearest = -20 * math.log10(abs(strong[-1]))
    assert nearest == pytest.approx(46.03, abs=0.01)
    assert -20 * math.log10(abs(weak[-1])) == pytest.approx(56.48, abs=0.01)
    assert got["gain_margin_db"] == pytest.approx(nearest, abs=1e-9)
    assert not any(name.startswith("gm_") for name in got)
    tag = "n2" if reverse else "vv"
    assert ("no loop's phase reaches 180 degrees from 10 MHz to 10 GHz, so gain_margin_db is 0 dB less "
            f"the highest |T| of any loop where its phase comes nearest 180 degrees ({tag}, -46.03 dB "
            "at 10 GHz, phase -177.1 degrees)") in notes


@pytest.mark.parametrize("how", ["non-numeric", "nan", "truncated"])
def test_garbled_loop_record_gives_no_gain_margin(tmp_path, how):
    f = wide_grid()
    write_loops(tmp_path, f, three_pole(f, 4.0, 100e6), three_pole(f, 2.0, 100e6))
    assert figures("loop", tmp_path)["gain_margin_db"] == pytest.approx(6.02, abs=0.01)
    corrupt(tmp_path / "loop_n2_alone.txt", how)
    message = refused("loop", tmp_path)
    expected = {"non-numeric": "loop_n2_alone.txt, line 6: non-numeric field",
                "nan": "loop_n2_alone.txt, line 6: value 'nan' (NaN or infinite)",
                "truncated": "loop_n2_alone.txt: truncated"}[how]
    assert expected in message


# Broken inputs

def valid_set(bench: str, folder: Path) -> None:
    if bench == "sparam":
        write_sparam(folder, False)
    elif bench == "noise":
        write_noise(folder, False)
    elif bench == "twotone":
        for tag, level in (("m45", -45), ("m40", -40)):
            write_tone(folder, tag, level, cubic(-5.0))
    elif bench == "startup":
        t = np.arange(0, 3e-6, 1e-9)
        write_startup(folder, t, I0 * np.clip(t / RAMP, 0, 1))
    else:
        f = wide_grid()
        write_loops(folder, f, two_pole(f, 100.0, 10e6, 500e6), two_pole(f, 30.0, 10e6, 500e6))


def corrupt(path: Path, how: str) -> None:
    text = path.read_text()
    lines = text.splitlines(keepends=True)
    row = min(5, len(lines) - 1)
    fields = lines[row].split()
    if how == "truncated":
        cut = sum(map(len, lines[:row])) + len(lines[row]) // 2
        path.write_text(text[:cut])
    elif how == "non-numeric":
        lines[row] = lines[row].replace(fields[-1], fields[-1][:-3] + "x12", 1)
        path.write_text("".join(lines))
    elif how == "nan":
        lines[row] = lines[row].replace(fields[-1], "nan", 1)
        path.write_text("".join(lines))
    elif how == "extra-column":
        lines[row] = lines[row].rstrip("\n") + " 1.0\n"
        path.write_text("".join(lines))
    elif how == "wrong-header":
        lines[0] = lines[0].replace(lines[0].split()[-1], "v(wrong)")
        path.write_text("".join(lines))
    elif how == "empty":
        path.write_text("")
    elif how == "missing":
        path.unlink()
    elif how == "too-few-rows":
        path.write_text("".join(lines[: max(1, len(lines) * 3 // 10)]))


FILES = [("sparam", "sparam_band.txt"), ("sparam", "sparam_wide.txt"), ("noise", "noise.txt"),
         ("twotone", "twotone_m45.txt"), ("startup", "startup_op.txt"),
         ("startup", "startup_tran.txt"), ("loop", "loop_vv.txt"), ("loop", "loop_n2.txt"),
         ("loop", "loop_vv_alone.txt"), ("loop", "loop_n2_alone.txt")]
DAMAGE = ["truncated", "non-numeric", "nan", "extra-column", "wrong-header", "empty", "missing",
          "too-few-rows"]


@pytest.mark.parametrize("bench", ["sparam", "noise", "twotone", "startup", "loop"])
def test_valid_sets_pass(tmp_path, bench):
    valid_set(bench, tmp_path)
    assert figures(bench, tmp_path)


def damage_message(name: str, how: str) -> str:
    """Pattern of the refusal of a file damaged by corrupt"""
    file, line = re.escape(name), 2 if name == "startup_op.txt" else 6
    if how == "missing" and name.startswith("twotone"):
        return re.escape("1 twotone_*.txt files, at least 2 levels needed")
    if how == "too-few-rows":
        if name == "startup_op.txt":
            return f"{file}: 0 data rows, at least 1 needed"
        if name.startswith(("twotone", "startup")):
            return f"{file}: ends at .* the run stops at"
        return f"{file}: runs from .* must cover"
    return {"truncated": f"{file}: truncated", "non-numeric": f"{file}, line {line}: non-numeric field",
            "nan": rf"{file}, line {line}: value 'nan' \(NaN or infinite\)",
            "extra-column": rf"{file}, line {line}: \d+ columns, expected \d+",
            "wrong-header": f"{file}: header is '.*', expected", "empty": f"{file}: empty",
            "missing": f"{file}: missing"}[how]


@pytest.mark.parametrize("how", DAMAGE)
@pytest.mark.parametrize("bench,name", FILES, ids=[name for _, name in FILES])
def test_broken_input_fails(tmp_path, bench, name, how):
    valid_set(bench, tmp_path)
    corrupt(tmp_path / name, how)
    assert re.search(damage_message(name, how), refused(bench, tmp_path))


RUN_FILES = [("twotone", "twotone_m45.run"), ("twotone", "twotone_m40.run"), ("startup", "startup_tran.run")]
RUN_REFUSAL = {
    "missing": "{name}: missing",
    "empty": "{name}: empty",
    "truncated": "{name}: truncated",
    "non-numeric": "{name}, line {line}: non-numeric value '4.0000x0000000e-08'",
    "nan": "{name}, line {line}: value 'nan' (NaN or infinite)",
    "no-equals": "{name}, line {line}: 'const.tstop 4.000000000000e-08' is not 'name = value'",
    "extra-field": "{name}, line {line}: 'const.tstop = 4.000000000000e-08 1.0' is not 'name = value'",
    "unknown-name": "{name}: holds",
    "repeated": "{name}, line {repeat}: tstop is given twice",
    "zero-stop": "{name}: the stop time is 0 s",
}
RUN_DAMAGE = {
    "missing": None,
    "empty": "",
    "truncated": "const.tstop = 4.000000000000e-0",
    "non-numeric": "const.tstop = 4.0000x0000000e-08\n",
    "nan": "const.tstop = nan\n",
    "no-equals": "const.tstop 4.000000000000e-08\n",
    "extra-field": "const.tstop = 4.000000000000e-08 1.0\n",
    "unknown-name": "const.tstart = 4.000000000000e-08\n",
    "repeated": "const.tstop = 4.000000000000e-08\nconst.tstop = 4.000000000000e-08\n",
    "zero-stop": "const.tstop = 0\n",
}


@pytest.mark.parametrize("how", RUN_DAMAGE)
@pytest.mark.parametrize("bench,name", RUN_FILES, ids=[name for _, name in RUN_FILES])
def test_broken_run_file_fails(tmp_path, bench, name, how):
    valid_set(bench, tmp_path)
    path = tmp_path / name
    kept = "".join(line for line in path.read_text().splitlines(keepends=True) if "tstop" not in line)
    if how == "missing":
        path.unlink()
    elif how in ("empty", "truncated"):
        path.write_text(RUN_DAMAGE[how])
    else:
        # Replace the tstop line and keep the amplitudes of a two-tone file
        path.write_text(kept + RUN_DAMAGE[how])
    lines = len(kept.splitlines())
    message = refused(bench, tmp_path)
    assert RUN_REFUSAL[how].format(name=name, line=lines + 1, repeat=lines + 2) in message
    if how == "unknown-name":
        assert "tstart" in message and "expected tstop" in message


def test_printed_values_read_with_and_without_a_plot(tmp_path):
    path = tmp_path / "values.run"
    path.write_text("const.tstop = 1.000000000000e-07\ntran3.tone1 = 1.124700000000e-02\ntone2 = 1.1247e-2\n")
    assert read_printed(path, ("tstop", "tone1", "tone2")) == {"tstop": 1e-7, "tone1": 1.1247e-2, "tone2": 1.1247e-2}


def test_non_increasing_frequency_fails(tmp_path):
    write_noise(tmp_path, False)
    lines = (tmp_path / "noise.txt").read_text().splitlines(keepends=True)
    lines[4], lines[5] = lines[5], lines[4]
    (tmp_path / "noise.txt").write_text("".join(lines))
    assert "increase" in refused("noise", tmp_path)


def repeat_row(path: Path, row: int) -> float:
    """Write one data row of a wrdata file twice, and give its scale value"""
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: row + 1] + [lines[row]] + lines[row + 1:]))
    return float(lines[row].split()[0])


REPEATED = {
    "sparam_band.txt": ("sparam", 100),
    "sparam_wide.txt": ("sparam", 76),
    "noise.txt": ("noise", 110),
}


@pytest.mark.parametrize("name", REPEATED)
def test_repeated_frequency_fails(tmp_path, name):
    bench, row = REPEATED[name]
    valid_set(bench, tmp_path)
    print(f"{name}: row {row} at {repeat_row(tmp_path / name, row):g} Hz written twice")
    assert f"{name}: the frequency column does not increase" in refused(bench, tmp_path)


def test_repeated_time_is_read(tmp_path):
    path = tmp_path / "startup_tran.txt"
    t = np.array([0, 1e-9, 1e-9, 2e-9])
    write_wrdata(path, ["time", "v(out)"], [t, np.array([0.0, 0.5, 0.6, 0.7])])
    assert list(read_wrdata(path, "time", {"v(out)": "real"})[0]) == list(t)
    write_wrdata(path, ["frequency", "v(out)"], [t + 1, np.array([0.0, 0.5, 0.6, 0.7])])
    with pytest.raises(InputError, match="the frequency column does not increase"):
        read_wrdata(path, "frequency", {"v(out)": "real"})


# Each span cut at its low end, by a whole step and by just over the 0.1 % allowed
LOW_CUTS = {
    "sparam_band.txt": ("sparam", "runs from 5.1e+08 to 2.5e+09 Hz, must cover 5e+08 to 2.5e+09 Hz"),
    "sparam_wide.txt": ("sparam", "runs from 1.04713e+07 to 1e+10 Hz, must cover 1e+07 to 1e+10 Hz"),
    "noise.txt": ("noise", "runs from 5.1e+08 to 2.6e+09 Hz, must cover 5e+08 to 2.5e+09 Hz"),
}


def write_from(folder: Path, name: str, start: float) -> None:
    """Write the set of the file's bench with the file starting at start"""
    if name == "sparam_band.txt":
        write_sparam(folder, False, band=np.linspace(start, 2.5e9, 201))
    elif name == "sparam_wide.txt":
        write_sparam(folder, False, wide=np.geomspace(start, 1e10, 151))
    else:
        write_noise(folder, False, f=np.linspace(start, 2.6e9, 221))


@pytest.mark.parametrize("name", LOW_CUTS)
def test_span_cut_at_its_low_end_fails(tmp_path, name):
    bench, message = LOW_CUTS[name]
    low = 1e7 if name == "sparam_wide.txt" else 5e8
    step = 10 ** 0.02 if name == "sparam_wide.txt" else 1.02
    write_from(tmp_path, name, low * step)
    assert f"{name}: {message}" in refused(bench, tmp_path)
    write_from(tmp_path, name, low * 1.0015)
    assert f"{name}: runs from {low * 1.0015:g}" in refused(bench, tmp_path)
    write_from(tmp_path, name, low * 1.0007)
    assert figures(bench, tmp_path)


def test_require_span_edges():
    path = Path("sparam_wide.txt")
    wrdata.require_span(path, np.array([1.0007e7, 1e10]), 1e7, 1e10, "Hz")
    wrdata.require_span(path, np.array([1e7, 0.9993e10]), 1e7, 1e10, "Hz")
    for x in ([1.0015e7, 1e10], [2e7, 1e10], [1e7, 0.9985e10]):
        with pytest.raises(InputError, match="must cover 1e"):
            wrdata.require_span(path, np.array(x), 1e7, 1e10, "Hz")


def test_folder_from_environment_and_dir_precedence(tmp_path):
    good, empty = tmp_path / "good", tmp_path / "empty"
    good.mkdir()
    empty.mkdir()
    write_noise(good, False)
    assert cli("noise", None, env_dir=good).returncode == 0
    assert cli("noise", good, env_dir=empty).returncode == 0
    assert "empty/noise.txt: missing" in refused("noise", empty)
    proc = cli("noise", empty, env_dir=good)
    assert proc.returncode != 0 and "empty/noise.txt: missing" in proc.stderr
    proc = cli("noise", None)
    assert proc.returncode != 0 and "SIGNOFF_DIR" in proc.stderr


def test_settle_crossing_between_samples_around_the_ramp_end():
    t = np.array([0, 90e-9, 150e-9, 1e-6])
    i = np.array([0, 0.5, 1.0, 1.0])
    # The band edge 0.99 is crossed at 90 + 60 * 0.49 / 0.5 = 148.8 ns, 48.8 ns after the ramp.
    assert measure.settle_time(t, i, 1.0, RAMP) == pytest.approx(48.8e-9, rel=1e-9)
    assert measure.settle_time(t, np.ones(4), 1.0, RAMP) == 0.0
    assert measure.settle_time(t, np.array([0, 1, 1, 0.5]), 1.0, RAMP) is None
