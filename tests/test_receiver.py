"""Tests of the receiver figures"""
from __future__ import annotations

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from elkloop import receiver
from elkloop.wrdata import InputError
from tests.test_measure import K_BOLTZMANN, SP_NAMES, write_noise, write_printed, write_wrdata
from tests.test_report import write_wide

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


# Helpers

def signoff_folder(out: Path, view: str = "schematic") -> Path:
    """Empty signoff sim folder with the netlist that names its view"""
    (out / "netlists").mkdir(parents=True)
    if view == "schematic":
        (out / "netlists" / "lna_core.schematic.spice").write_text("* lna_core\n")
    else:
        (out / "netlists" / "lna_core.spice").write_text("* lna_core, extracted by Magic\n")
    return out


def run_cli(*args: str) -> subprocess.CompletedProcess:
    command = [sys.executable, "-m", "elkloop.receiver", *map(str, args)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=300)


def printed(stdout: str) -> dict[str, float]:
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


def passes(*args: str) -> tuple[dict[str, float], str]:
    proc = run_cli(*args)
    assert proc.returncode == 0, proc.stderr
    print(proc.stdout)
    return printed(proc.stdout), proc.stdout


def fails(*args: str, message: str) -> None:
    proc = run_cli(*args)
    print(proc.stderr)
    assert proc.returncode == 1
    assert message in proc.stderr
    assert not printed(proc.stdout)


# Run names

def test_core_view_reads_the_netlist(tmp_path):
    assert receiver.core_view(signoff_folder(tmp_path / "a")) == "schematic"
    assert receiver.core_view(signoff_folder(tmp_path / "b", "extracted")) == "extracted core"
    both = signoff_folder(tmp_path / "c")
    (both / "netlists" / "lna_core.spice").write_text("* lna_core, extracted by Magic\n")
    for folder, message in ((both, "holds both"), (tmp_path, "not a signoff sim folder")):
        with pytest.raises(InputError, match=message):
            receiver.core_view(folder)


def test_tree_state_names_the_commit():
    state = receiver.tree_state()
    print(state)
    assert re.fullmatch(r"commit [0-9a-f]{7}, (clean|modified) tree", state)


# Compression

GAIN = 2.0                           # small-signal load voltage per source volt
TSTOP, STEP = 100e-9, 8e-12


def tanh_fundamental(x: float) -> float:
    """Fundamental of tanh(x cos(theta)) by quadrature"""
    return 2 / math.pi * quad(lambda th: math.tanh(x * math.cos(th)) * math.cos(th), 0, math.pi)[0]


def amplitude(level: float) -> float:
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))


def known_p1db(lowest: float, saturation: float) -> float:
    """Level where the tanh stage's gain is 1 dB below its gain at the lowest level"""
    def ratio(level: float) -> float:
        x = GAIN * amplitude(level) / saturation
        return tanh_fundamental(x) / x
    reference = ratio(lowest)
    return brentq(lambda level: 20 * math.log10(ratio(level) / reference) + 1, lowest + 1, lowest + 40)


def write_tone(run: Path, level: float, saturation: float, drift: float = 0.0) -> None:
    """Load voltage of a tanh stage driven at level dBm, with a slow rise of drift per second"""
    run.mkdir(parents=True)
    t = np.linspace(0, TSTOP, round(TSTOP / STEP) + 1)
    a = amplitude(level)
    v = saturation * np.tanh(GAIN * a * np.cos(2 * np.pi * 1.5e9 * t) / saturation) * (1 + drift * t)
    write_wrdata(run / "compression.txt", ["time", "v(load)"], [t, v])
    write_printed(run / "compression.run", tstop=TSTOP, amplitude=a)


def write_sweep(out: Path, levels: list[float], saturation: float, view: str = "schematic") -> Path:
    signoff_folder(out, view)
    for level in levels:
        write_tone(out / "spec" / "compression" / f"tt_level_{level:.1f}", level, saturation)
    return out


LEVELS = [-40, -30, -26, -24, -22, -21, -20, -19, -18, -17, -16, -14]
SATURATION = 0.2


@pytest.mark.parametrize("saturation", [0.2, 0.25])
def test_tanh_compression_point(tmp_path, saturation):
    out = write_sweep(tmp_path / "run", LEVELS, saturation)
    got, stdout = passes("compression", out, "--target", "test", "--plot", tmp_path / "compression.png")
    assert "run: test, commit" in stdout and stdout.rstrip("\n").split("\n")[0].endswith("schematic")
    p1db = known_p1db(LEVELS[0], saturation)
    print(f"known input P1dB {p1db:.3f} dBm")
    assert got["gain_db"] == pytest.approx(20 * math.log10(2 * GAIN), abs=0.01)
    assert got["input_p1db_dbm"] == pytest.approx(p1db, abs=0.05)
    assert got["output_p1db_dbm"] == pytest.approx(got["input_p1db_dbm"] + got["gain_db"] - 1, abs=1e-4)
    assert (tmp_path / "compression.png").stat().st_size > 1000


def test_compression_point_follows_saturation(tmp_path):
    # A saturation 25 % higher moves the point up by 20 log10(1.25)
    points = {}
    for saturation in (0.2, 0.25):
        out = write_sweep(tmp_path / f"run_{saturation}", LEVELS, saturation, "extracted")
        got, stdout = passes("compression", out)
        assert stdout.split("\n")[0].endswith("extracted core")
        points[saturation] = got["input_p1db_dbm"]
    assert points[0.25] - points[0.2] == pytest.approx(20 * math.log10(0.25 / 0.2), abs=0.1)


def test_compression_point_interpolates_between_levels():
    pin = np.array([-30.0, -20.0, -19.0, -18.0])
    gain = np.array([12.0, 11.8, 11.4, 10.6])
    assert receiver.compression_point(pin, gain) == pytest.approx((-18.5, 12.0))

    # Expansion ahead of compression is passed over
    gain = np.array([12.0, 12.3, 11.5, 10.5])
    assert receiver.compression_point(pin, gain)[0] == pytest.approx(-18.5)


@pytest.mark.parametrize("pin, gain, message", [
    ([-30, -20, -19], [12.0, 11.8, 11.5], "never drops by 1 dB up to -19.00 dBm"),
    ([-22, -20, -19], [12.0, 11.6, 10.5], "lies 2.55 dB below the compression point"),
    ([-30, -20], [12.0, 10.0], "2 levels, at least 3 needed"),
    ([-30, -19, -20], [12.0, 11.0, 10.0], "do not rise"),
], ids=["too low", "no small-signal level", "two levels", "unsorted"])
def test_compression_point_refuses(pin, gain, message):
    with pytest.raises(InputError, match=re.escape(message)):
        receiver.compression_point(np.array(pin, float), np.array(gain, float))


def test_unsettled_tone_fails(tmp_path):
    out = write_sweep(tmp_path / "run", LEVELS, SATURATION)
    run = out / "spec" / "compression" / "tt_level_-20.0"
    for path in run.iterdir():
        path.unlink()
    run.rmdir()

    # 0.5 % per 20 ns is 0.04 dB between the windows
    write_tone(run, -20, SATURATION, drift=0.005 / 20e-9)
    fails("compression", out, message="-20.00 dBm moves +0.043 dB between the last two 20 ns windows")


@pytest.mark.parametrize("damage, message", [
    ("no run file", "compression.run: missing"),
    ("garbled record", "non-numeric field 'x'"),
    ("cut record", "ends at"),
    ("too few levels", "2 levels, at least 3 needed"),
    ("no runs", "no runs"),
    ("no netlist", "not a signoff sim folder"),
], ids=lambda value: value.replace(" ", "-") if isinstance(value, str) else None)
def test_broken_compression_input_fails(tmp_path, damage, message):
    levels = {"too few levels": [-30, -20], "no runs": []}.get(damage, LEVELS)
    out = write_sweep(tmp_path / "run", levels, SATURATION)
    run = out / "spec" / "compression" / "tt_level_-20.0"
    record = run / "compression.txt"
    if damage == "no run file":
        (run / "compression.run").unlink()
    elif damage == "garbled record":
        lines = record.read_text().split("\n")
        lines[100] = " 8.0e-10 x"
        record.write_text("\n".join(lines))
    elif damage == "cut record":
        record.write_text("\n".join(record.read_text().split("\n")[:-100]) + "\n")
    elif damage == "no netlist":
        (out / "netlists" / "lna_core.schematic.spice").unlink()
    fails("compression", out, message=message)


# S22, S12, flatness and group delay

def band() -> np.ndarray:
    return np.linspace(0.5e9, 2.5e9, 201)


def test_linear_phase_has_flat_delay():
    f = band()
    delay = receiver.group_delay(f, 4 * np.exp(-2j * np.pi * f * 0.4e-9))
    assert np.allclose(delay, 0.4e-9, rtol=1e-9)


def test_quadratic_phase_gives_known_delay_variation():
    f = band()
    w, w0 = 2 * np.pi * f, 2 * np.pi * 1.5e9

    # Phase -w tau - k (w - w0)^2 gives a delay tau + 2 k (w - w0)
    k = 5e-21
    s21 = np.exp(-1j * (w * 0.3e-9 + k * (w - w0) ** 2))
    delay = receiver.group_delay(f, s21)
    assert np.allclose(delay, 0.3e-9 + 2 * k * (w - w0), rtol=1e-6)
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 1, 0] = s21
    s[:, 0, 1] = s[:, 1, 1] = 0.1
    got = receiver.port_figures(f, s)
    assert got["delay_variation_ps"] == pytest.approx(2 * k * (w[-1] - w[0]) * 1e12, rel=1e-6)
    assert got["delay_mean_ns"] == pytest.approx(0.3, rel=1e-6)


def test_coarse_phase_is_refused():
    f = np.linspace(0.5e9, 2.5e9, 21)
    with pytest.raises(InputError, match="more than 90 degrees between points"):
        receiver.group_delay(f, np.exp(-2j * np.pi * f * 3e-9))


def ramp(f: np.ndarray, low: float, high: float, rising: bool) -> np.ndarray:
    x = (f - f[0]) / (f[-1] - f[0])
    return low + (high - low) * (x if rising else 1 - x)


@pytest.mark.parametrize("rising", [True, False], ids=["worst-last", "worst-first"])
def test_port_worst_cases(rising):
    f = band()
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 1, 1] = 10 ** (ramp(f, -12, -4, rising) / 20)
    s[:, 0, 1] = 10 ** (ramp(f, -40, -30, not rising) / 20)
    s[:, 1, 0] = 10 ** (ramp(f, 11, 14, rising) / 20) * np.exp(-2j * np.pi * f * 0.2e-9)
    got = receiver.port_figures(f, s)
    assert got["s22_max_db"] == pytest.approx(-4)
    assert got["s12_max_db"] == pytest.approx(-30)
    assert got["s21_min_db"] == pytest.approx(11)
    assert got["s21_max_db"] == pytest.approx(14)
    assert got["flatness_db"] == pytest.approx(3)
    assert got["delay_variation_ps"] == pytest.approx(0, abs=1e-6)


def write_sparam(run: Path, s22_db: float, s21_db: float) -> None:
    run.mkdir(parents=True)
    f = band()
    one = np.ones_like(f)
    s21 = 10 ** (s21_db / 20) * np.exp(-2j * np.pi * f * 0.2e-9)
    write_wrdata(run / "sparam_band.txt", ["frequency", *SP_NAMES],
                 [f, 0.1 * one + 0j, s21, 0.01 * one + 0j, 10 ** (s22_db / 20) * one + 0j])


def test_ports_from_files(tmp_path):
    out = signoff_folder(tmp_path / "run", "extracted")
    write_sparam(out / "spec" / "ports" / "tt", -5, 12)
    got, stdout = passes("ports", out, "--plot", tmp_path / "ports.png")
    assert "extracted core" in stdout
    assert got["s22_max_db"] == pytest.approx(-5)
    assert got["s12_max_db"] == pytest.approx(-40)
    assert got["s21_min_db"] == pytest.approx(12) and got["flatness_db"] == pytest.approx(0, abs=1e-9)
    assert got["delay_mean_ns"] == pytest.approx(0.2)
    assert (tmp_path / "ports.png").stat().st_size > 1000


@pytest.mark.parametrize("names, message", [
    (("tt", "tt_vdd_1.62"), "ports: 2 runs"),
    ((), "no runs"),
], ids=["two runs", "none"])
def test_ports_need_one_run(tmp_path, names, message):
    out = signoff_folder(tmp_path / "run")
    (out / "spec" / "ports").mkdir(parents=True)
    for name in names:
        write_sparam(out / "spec" / "ports" / name, -5, 12)
    fails("ports", out, message=message)


# Supply to output

def write_supply(run: Path, ripple: float, gain: float, band_grid: np.ndarray | None = None) -> None:
    run.mkdir(parents=True)
    for grid, f in (("band", band() if band_grid is None else band_grid), ("wide", np.logspace(7, 10, 151))):
        turn = np.exp(-1j * f / 1e9)
        write_wrdata(run / f"supply_{grid}.txt", ["frequency", "v(load)"], [f, ripple * turn])
        write_wrdata(run / f"signal_{grid}.txt", ["frequency", "v(load)"], [f, gain / 2 * turn])


def test_supply_transfer(tmp_path):
    out = signoff_folder(tmp_path / "run")
    write_supply(out / "spec" / "supply" / "tt", 0.1, 4.0)
    got, _ = passes("supply", out, "--plot", tmp_path / "supply.png")
    for at in ("10meg", "1g5"):
        assert got[f"supply_{at}_db"] == pytest.approx(-20)
        assert got[f"s21_{at}_db"] == pytest.approx(20 * math.log10(4))
        assert got[f"supply_to_s21_{at}_db"] == pytest.approx(-20 - 20 * math.log10(4))
    assert (tmp_path / "supply.png").stat().st_size > 1000


def test_supply_needs_the_1g5_point(tmp_path):
    out = signoff_folder(tmp_path / "run")
    write_supply(out / "spec" / "supply" / "tt", 0.1, 4.0, np.linspace(0.5e9, 2.5e9, 202))
    fails("supply", out, message="no point at 1.5e+09 Hz")


def test_supply_grids_must_agree(tmp_path):
    out = signoff_folder(tmp_path / "run")
    run = out / "spec" / "supply" / "tt"
    write_supply(run, 0.1, 4.0)
    f = np.linspace(0.5e9, 2.5e9, 202)
    write_wrdata(run / "signal_band.txt", ["frequency", "v(load)"], [f, 2.0 + 0 * f + 0j])
    fails("supply", out, message="its frequencies differ from supply_band.txt")


def test_supply_needs_one_run(tmp_path):
    out = signoff_folder(tmp_path / "run")
    write_supply(out / "spec" / "supply" / "tt", 0.1, 4.0)
    write_supply(out / "spec" / "supply" / "tt_vdd_1.62", 0.1, 4.0)
    fails("supply", out, message="supply: 2 runs")


# Noise parameters

def known_noise(f: np.ndarray) -> receiver.NoiseParameters:
    """NFmin from 2 to 3 dB, Gamma_opt turning from 0.1 at -40 to 0.3 at 120 degrees, Rn from 40 to 20 ohm"""
    x = (f - f[0]) / (f[-1] - f[0])
    gamma = (0.1 + 0.2 * x) * np.exp(1j * np.radians(-40 + 160 * x))
    y_opt = (1 - gamma) / (1 + gamma) / 50
    return receiver.NoiseParameters(f, 10 ** ((2 + x) / 10), y_opt, 40 - 20 * x)


SOURCES = {0: (50, 0, 0), 1: (25, 0, 0), 2: (100, 0, 0), 3: (50, 4e-9, 0), 4: (50, 0, 4e-12),
           5: (25, 2.5e-9, 0), 6: (100, 0, 3e-12), 7: (35, 0, 0), 8: (75, 0, 0)}


def source_impedance(f: np.ndarray, state: int) -> np.ndarray:
    r, inductance, capacitance = SOURCES[state]
    w = 2 * np.pi * f
    return r + 1j * w * inductance + (1 / (1j * w * capacitance) if capacitance else 0)


def test_fit_recovers_known_noise_parameters():
    f = np.linspace(0.5e9, 2.5e9, 41)
    known = known_noise(f)
    ys = np.array([1 / source_impedance(f, s) for s in receiver.FIT_STATES])
    fitted, residual = receiver.fit_noise_parameters(f, ys, np.array([receiver.noise_factor(known, y) for y in ys]))
    assert residual < 1e-9
    assert np.allclose(fitted.nfmin_db, known.nfmin_db, atol=1e-9)
    assert np.allclose(fitted.gamma_opt, known.gamma_opt, atol=1e-9)
    assert np.allclose(fitted.rn, known.rn, rtol=1e-9)


def test_fit_refuses_sources_on_one_line():
    f = np.array([1e9, 2e9])
    ys = np.array([[1 / r] * 2 for r in (20, 35, 50, 75, 100)], complex)
    with pytest.raises(InputError, match="do not surround the optimum"):
        receiver.fit_noise_parameters(f, ys, np.full(ys.shape, 2.0))


def test_fit_needs_four_sources():
    f = np.array([1e9])
    ys = np.array([[0.02], [0.01], [0.03 + 0.01j]])
    with pytest.raises(InputError, match="3 source admittances, at least 4 needed"):
        receiver.fit_noise_parameters(f, ys, np.full(ys.shape, 2.0))


def write_noise_runs(out: Path, states=tuple(SOURCES), bump: dict[int, float] | None = None) -> None:
    """Runs of the noiseparams testbench for the known noise parameters, with state's noise
    figure raised by bump[state] dB"""
    f = np.linspace(0.5e9, 2.5e9, 41)
    known = known_noise(f)
    for state in states:
        run = out / "spec" / "noiseparams" / f"tt_source_{state}"
        run.mkdir(parents=True)
        zs = source_impedance(f, state)
        nf = 10 * np.log10(receiver.noise_factor(known, 1 / zs)) + (bump or {}).get(state, 0)
        inoise = np.sqrt((10 ** (nf / 10) - 1) * 4 * K_BOLTZMANN * 290 * zs.real)
        write_printed(run / "noiseparams.run", source_state=state)
        write_wrdata(run / "source.txt", ["frequency", "v(zs)"], [f, zs])
        write_wrdata(run / "noise.txt", ["frequency", "inoise_spectrum"], [f, inoise])


def test_noise_parameters_from_files(tmp_path):
    out = signoff_folder(tmp_path / "run")
    write_noise_runs(out)
    got, stdout = passes("noise", out, "--plot", tmp_path / "noise.png")
    known = known_noise(np.linspace(0.5e9, 2.5e9, 41))
    assert got["nfmin_1g5_db"] == pytest.approx(known.nfmin_db[20], abs=1e-4)
    assert got["gamma_opt_1g5_mag"] == pytest.approx(abs(known.gamma_opt[20]), abs=1e-4)
    assert got["gamma_opt_1g5_deg"] == pytest.approx(40, abs=1e-3)
    assert got["rn_1g5_ohm"] == pytest.approx(30, rel=1e-4)
    assert got["nfmin_max_db"] == pytest.approx(3, abs=1e-4)
    assert got["rn_max_ohm"] == pytest.approx(40, rel=1e-4)
    assert got["check_gap_db"] < 1e-4
    assert "NF at 1.5 GHz from 35 ohm, direct" in stdout and "from 75 ohm" in stdout
    assert (tmp_path / "noise.png").stat().st_size > 1000


@pytest.mark.parametrize("bump, message", [
    ({8: 0.15}, "miss the 75 ohm run by -0.150 dB"),
    ({7: -0.12}, "miss the 35 ohm run by +0.120 dB"),
], ids=["75 ohm high", "35 ohm low"])
def test_noise_check_fails_beyond_0_1_db(tmp_path, bump, message):
    out = signoff_folder(tmp_path / "run")
    write_noise_runs(out, bump=bump)
    fails("noise", out, message=message)


def test_noise_check_passes_within_0_1_db(tmp_path):
    out = signoff_folder(tmp_path / "run")
    write_noise_runs(out, bump={8: 0.08})
    got, stdout = passes("noise", out)
    assert got["check_gap_db"] == pytest.approx(0.08, abs=1e-4)
    assert "(-0.080 dB)" in stdout


@pytest.mark.parametrize("states, message", [
    ((0, 1, 2, 3, 4, 5, 6, 7), "no run of source state 8"),
    ((0, 1, 2, 3, 5, 6, 7, 8), "no run of source state 4"),
])
def test_noise_needs_every_source(tmp_path, states, message):
    out = signoff_folder(tmp_path / "run")
    write_noise_runs(out, states=states)
    fails("noise", out, message=message)


def test_garbled_noise_file_fails(tmp_path):
    out = signoff_folder(tmp_path / "run")
    write_noise_runs(out)
    path = out / "spec" / "noiseparams" / "tt_source_3" / "noise.txt"
    path.write_text(path.read_text().replace("\n", "\n 1.0e9\n", 1))
    fails("noise", out, message="1 columns, expected 2")


# Touchstone noise block

def test_touchstone_noise_block_reads_back(tmp_path):
    import skrf
    write_wide(tmp_path / "sparam", np.logspace(7, 10, 151))
    (tmp_path / "noise").mkdir()
    write_noise(tmp_path / "noise", False)
    params = signoff_folder(tmp_path / "params")
    write_noise_runs(params)
    command = [sys.executable, "-m", "elkloop.report", tmp_path / "sparam", tmp_path / "noise",
               tmp_path / "out" / "lna", "--noise-params", params, "--title", "test"]
    proc = subprocess.run(list(map(str, command)), capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert proc.returncode == 0, proc.stderr
    print(proc.stdout)

    # The block as written: frequency, NFmin in dB, |Gamma_opt|, its angle, Rn / 50 ohm
    path = tmp_path / "out" / "lna.s2p"
    known = known_noise(np.linspace(0.5e9, 2.5e9, 41))
    block = skrf.io.touchstone.Touchstone(str(path)).noise
    assert np.allclose(block[:, 0], known.f)
    assert np.allclose(block[:, 1], known.nfmin_db, atol=1e-6)
    assert np.allclose(block[:, 2] * np.exp(1j * np.radians(block[:, 3])), known.gamma_opt, atol=1e-6)
    assert np.allclose(block[:, 4] * 50, known.rn, rtol=1e-6)

    # The network, at 1 GHz where both grids hold a point
    net = skrf.Network(str(path))
    assert net.noisy and len(net.f) == 151
    j, k = int(np.argmin(np.abs(net.f - 1e9))), 10
    assert net.f[j] == pytest.approx(1e9) and known.f[k] == pytest.approx(1e9)
    assert net.nfmin_db[j] == pytest.approx(known.nfmin_db[k], abs=1e-6)
    assert net.g_opt[j] == pytest.approx(known.gamma_opt[k], abs=1e-6)
    assert net.rn[j] == pytest.approx(known.rn[k], rel=1e-6)
    assert net.s[-1, 1, 0] == pytest.approx(3 * np.exp(-1j), rel=1e-6)


def test_touchstone_refuses_a_failed_check(tmp_path):
    write_wide(tmp_path / "sparam", np.logspace(7, 10, 151))
    (tmp_path / "noise").mkdir()
    write_noise(tmp_path / "noise", False)
    params = signoff_folder(tmp_path / "params")
    write_noise_runs(params, bump={7: 0.2})
    command = [sys.executable, "-m", "elkloop.report", tmp_path / "sparam", tmp_path / "noise",
               tmp_path / "out" / "lna", "--noise-params", params]
    proc = subprocess.run(list(map(str, command)), capture_output=True, text=True, cwd=ROOT, timeout=120)
    print(proc.stderr)
    assert proc.returncode == 1
    assert "miss the 35 ohm run by -0.200 dB" in proc.stderr
    assert not (tmp_path / "out" / "lna.s2p").exists()


# Reference current

IREF = np.arange(200e-6, 641e-6, 40e-6)


def test_reference_window_by_s21():
    # S21 rises by 1 dB per 80 uA; the window is 360 to 440 uA
    s21 = 12 + (IREF - 400e-6) / 80e-6
    low, high, low_found, high_found = receiver.reference_window(IREF, s21, np.full(len(IREF), -15.0))
    assert (low, high) == pytest.approx((360e-6, 440e-6))
    assert low_found and high_found


@pytest.mark.parametrize("low_side", [True, False], ids=["s11-low", "s11-high"])
def test_reference_window_by_s11_either_side(low_side):
    # S11 crosses -10 dB at 300 uA on one side only, the other side stays inside to the sweep's end
    distance = (400e-6 - IREF) if low_side else (IREF - 400e-6)
    s11 = -15 + 5 * distance / 100e-6
    low, high, low_found, high_found = receiver.reference_window(IREF, np.full(len(IREF), 12.0), s11)
    if low_side:
        assert low == pytest.approx(300e-6) and low_found
        assert high == pytest.approx(640e-6) and not high_found
    else:
        assert high == pytest.approx(500e-6) and high_found
        assert low == pytest.approx(200e-6) and not low_found


def test_reference_window_needs_the_nominal_run():
    iref = IREF[~np.isclose(IREF, 400e-6)]
    with pytest.raises(InputError, match="no run at 400 uA"):
        receiver.reference_window(iref, np.full(len(iref), 12.0), np.full(len(iref), -15.0))


def write_reference(run: Path, ptat: bool, temperature: float, iref: float, s21_db: float, s11_db: float) -> None:
    run.mkdir(parents=True)
    write_printed(run / "reference.run", reference_ptat=int(ptat), temperature_c=temperature,
                  reference_a=iref, pin_a=0.99 * iref, idd_a=18 * iref + 0.8e-3)
    f = band()
    one = np.ones_like(f)
    write_wrdata(run / "sparam_band.txt", ["frequency", *SP_NAMES],
                 [f, 10 ** (s11_db / 20) * one + 0j, 10 ** (s21_db / 20) * np.exp(-2j * np.pi * f * 0.2e-9),
                  0.01 * one + 0j, 0.5 * one + 0j])


def write_reference_runs(sweep: Path, table: Path, skip: tuple = (), extra: tuple = ()) -> None:
    """A sweep whose S21 rises by 1 dB per 80 uA, and a table whose constant reference
    loses 1 dB of S11 per 20 C away from 27 C"""
    signoff_folder(sweep)
    signoff_folder(table)
    for iref in IREF:
        write_reference(sweep / "spec" / "reference" / f"tt_iref_{iref:.6f}", False, 27, iref,
                        12 + (iref - 400e-6) / 80e-6, -15)
    for ptat, temperature in [(p, t) for t in receiver.TEMPERATURES for p in (False, True)] + list(extra):
        if (ptat, temperature) in skip:
            continue
        iref = 400e-6 * ((temperature + 273.15) / 300.15 if ptat else 1)
        s11 = -15 + (0 if ptat else abs(temperature - 27) / 20)
        write_reference(table / "spec" / "reference" / f"tt_{ptat}_{temperature}", ptat, temperature, iref, 12, s11)


def test_reference_from_files(tmp_path):
    write_reference_runs(tmp_path / "sweep", tmp_path / "table")
    got, stdout = passes("reference", tmp_path / "sweep", "--temperature", tmp_path / "table",
                         "--plot", tmp_path / "reference.png")
    assert got["iref_low_ua"] == pytest.approx(360) and got["iref_high_ua"] == pytest.approx(440)
    assert got["iref_tolerance_pct"] == pytest.approx(10)
    assert got["s21_per_10pct_db"] == pytest.approx(0.5)
    assert got["constant_cold_s11_max_db"] == pytest.approx(-15 + 67 / 20)
    assert got["constant_hot_s11_max_db"] == pytest.approx(-15 + 98 / 20)
    assert got["ptat_cold_iref_ua"] == pytest.approx(400 * 233.15 / 300.15, rel=1e-5)
    assert got["constant_hot_idd_ma"] == pytest.approx(18 * 0.4 + 0.8)
    assert got["ptat_hot_idd_ma"] == pytest.approx(18 * 0.4 * 398.15 / 300.15 + 0.8, rel=1e-5)
    assert "PTAT" in stdout and "constant" in stdout
    assert (tmp_path / "reference.png").stat().st_size > 1000


@pytest.mark.parametrize("skip, extra, message", [
    (((False, 125.0),), (), "the temperature runs lack constant at 125 C"),
    ((), ((True, 85.0),), "the temperature runs hold PTAT at 85 C, which was not asked for"),
], ids=["missing", "extra"])
def test_reference_table_needs_every_row(tmp_path, skip, extra, message):
    write_reference_runs(tmp_path / "sweep", tmp_path / "table", skip=skip, extra=extra)
    fails("reference", tmp_path / "sweep", "--temperature", tmp_path / "table", message=message)


def test_reference_sweep_must_be_constant(tmp_path):
    write_reference_runs(tmp_path / "sweep", tmp_path / "table")
    fails("reference", tmp_path / "table", "--temperature", tmp_path / "table",
          message="the reference sweep must hold constant references at 27 C")


def test_reference_needs_the_temperature_runs(tmp_path):
    write_reference_runs(tmp_path / "sweep", tmp_path / "table")
    fails("reference", tmp_path / "sweep", message="give the temperature runs with --temperature")
