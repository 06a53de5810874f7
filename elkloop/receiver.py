"""Receiver figures of the elkloop LNA"""
from __future__ import annotations

import argparse
import math
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from elkloop.measure import (BAND, K_BOLTZMANN, T0, Z0, available_dbm, db20, read_network,
                             spectrum_phasors)
from elkloop.wrdata import InputError, read_printed, read_wrdata, require_stop

ROOT = Path(__file__).resolve().parents[1]

# Plots that the receiver targets rewrite, left out when the tree is judged clean
OWN_PLOTS = "doc/receiver_*.png"


# Run names

def tree_state(root: Path = ROOT) -> str:
    """Commit and whether the working tree differs from it, the receiver plots aside"""
    def git(*args: str) -> str:
        try:
            proc = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True,
                                  timeout=60)
        except OSError as err:
            raise InputError(f"git: {err}") from None
        if proc.returncode != 0:
            raise InputError(f"git {' '.join(args)}: {proc.stderr.strip()}")
        return proc.stdout

    commit = git("rev-parse", "--short=7", "HEAD").strip()
    changes = git("status", "--porcelain", "--", ".", f":(exclude){OWN_PLOTS}").strip()
    return f"commit {commit}, {'modified' if changes else 'clean'} tree"


def core_view(out: Path) -> str:
    """'extracted core' or 'schematic', from the netlist that signoff sim used in out"""
    extracted = out / "netlists" / "lna_core.spice"
    schematic = out / "netlists" / "lna_core.schematic.spice"
    if extracted.is_file() and schematic.is_file():
        raise InputError(f"{out / 'netlists'}: holds both the extracted and the schematic lna_core")
    if schematic.is_file():
        return "schematic"
    if extracted.is_file():
        head = extracted.read_text(errors="replace").split("\n", 1)[0]
        if "extracted" not in head:
            raise InputError(f"{extracted}: first line '{head}' names no extraction")
        return "extracted core"
    raise InputError(f"{out / 'netlists'}: no lna_core netlist (not a signoff sim folder)")


def run_name(target: str, outs: list[Path]) -> str:
    """Target, commit, tree state and view of the runs in outs, which must share one view"""
    views = {core_view(out) for out in outs}
    if len(views) != 1:
        raise InputError(f"the runs mix views: {', '.join(sorted(views))}")
    return f"{target}, {tree_state()}, {views.pop()}"


def bench_runs(out: Path, bench: str) -> list[Path]:
    """Run folders of one bench in a signoff sim folder"""
    runs = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise InputError(f"{out / 'spec' / bench}: no runs")
    return runs


def single_run(outs: list[Path], bench: str) -> Path:
    """The one run folder of a bench over the signoff sim folders in outs"""
    runs = [folder for out in outs for folder in bench_runs(out, bench)]
    if len(runs) != 1:
        raise InputError(f"{bench}: {len(runs)} runs ({', '.join(str(r) for r in runs)}), exactly 1 expected")
    return runs[0]


def point(f: np.ndarray, values: np.ndarray, at: float, path: Path) -> complex:
    """Value at a frequency that the sweep holds, to 1 ppm"""
    j = int(np.argmin(np.abs(f - at)))
    if abs(f[j] - at) > 1e-6 * at:
        raise InputError(f"{path}: no point at {at:g} Hz (nearest {f[j]:g} Hz)")
    return values[j]


# Compression

TONE = 1.5e9
WINDOW = 20e-9
SETTLE_DB = 0.02
MIN_BACKOFF_DB = 10.0
TONE_RUN = ("tstop", "amplitude")


class ToneRun(NamedTuple):
    pin: float          # dBm available
    pout: float         # dBm into the load, last window
    drift: float        # last window less the one before, dB


def tone_power(t: np.ndarray, v: np.ndarray, f: float, window: float, path: Path) -> tuple[float, float]:
    """Power of the tone at f into 50 ohm over the last window and the one before, dBm"""
    k = round(f * window)
    if abs(f * window - k) > 1e-6 * f * window:
        raise InputError(f"the window {window:g} s holds no whole number of periods of {f:g} Hz")
    last = spectrum_phasors(t, v, window, f, path)[k]
    n = round(window / ((t[-1] - t[0]) / (len(t) - 1)))
    before = spectrum_phasors(t[:-n], v[:-n], window, f, path)[k]
    return tuple(10 * math.log10(abs(a) ** 2 / (2 * Z0) / 1e-3) for a in (last, before))


def read_tone(folder: Path) -> ToneRun:
    path, run_path = folder / "compression.txt", folder / "compression.run"
    run = read_printed(run_path, TONE_RUN)
    if not run["amplitude"] > 0:
        raise InputError(f"{run_path}: amplitude is {run['amplitude']:g} V")
    t, vec = read_wrdata(path, "time", {"v(load)": "real"})
    require_stop(path, t, run["tstop"], run_path)
    last, before = tone_power(t, vec["v(load)"], TONE, WINDOW, path)
    return ToneRun(available_dbm(run["amplitude"]), last, last - before)


def compression_point(pin: np.ndarray, gain: np.ndarray) -> tuple[float, float]:
    """(input 1 dB compression point, small-signal gain) from gains at rising levels

    The lowest level gives the small-signal gain, and the point is interpolated
    linearly between the levels on either side of the first 1 dB drop."""
    if len(pin) < 3:
        raise InputError(f"{len(pin)} levels, at least 3 needed")
    if np.any(np.diff(pin) <= 0):
        raise InputError("the levels do not rise (or one is given twice)")
    drop = gain[0] - gain
    beyond = np.flatnonzero(drop >= 1)
    if len(beyond) == 0:
        raise InputError(f"the gain never drops by 1 dB up to {pin[-1]:.2f} dBm "
                         f"(at most {drop.max():.2f} dB), so the sweep must reach higher")
    j = int(beyond[0])
    a = (1 - drop[j - 1]) / (drop[j] - drop[j - 1])
    p1db = float(pin[j - 1] + a * (pin[j] - pin[j - 1]))
    if p1db - pin[0] < MIN_BACKOFF_DB:
        raise InputError(f"the lowest level {pin[0]:.2f} dBm lies {p1db - pin[0]:.2f} dB below the "
                         f"compression point, at least {MIN_BACKOFF_DB:g} dB needed for the small-signal gain")
    return p1db, float(gain[0])


def compression(outs: list[Path]) -> tuple[dict, list[str], tuple]:
    runs = sorted((read_tone(folder) for out in outs for folder in bench_runs(out, "compression")),
                  key=lambda r: r.pin)
    unsettled = [r for r in runs if abs(r.drift) > SETTLE_DB]
    if unsettled:
        raise InputError("; ".join(f"{r.pin:.2f} dBm moves {r.drift:+.3f} dB between the last two "
                                   f"{WINDOW * 1e9:g} ns windows, at most {SETTLE_DB:g} dB allowed"
                                   for r in unsettled))
    pin = np.array([r.pin for r in runs])
    gain = np.array([r.pout - r.pin for r in runs])
    p1db, g0 = compression_point(pin, gain)
    figures = {"gain_db": g0, "input_p1db_dbm": p1db, "output_p1db_dbm": p1db + g0 - 1}
    lines = ["level, output and gain at 1.5 GHz"]
    lines += [f"  {r.pin:7.2f} dBm  {r.pout:7.2f} dBm  {r.pout - r.pin:6.2f} dB" for r in runs]
    return figures, lines, (pin, gain, p1db, g0)


# S-parameters, flatness and group delay

def group_delay(f: np.ndarray, s21: np.ndarray, path: Path | str = "S21") -> np.ndarray:
    """Group delay in seconds from the unwrapped phase of s21, by central differences"""
    step = np.abs(np.angle(s21[1:] / s21[:-1]))
    if np.any(step > np.pi / 2):
        raise InputError(f"{path}: the phase of S21 turns by more than 90 degrees between points, "
                         "too coarse a sweep for its delay")
    return -np.gradient(np.unwrap(np.angle(s21)), 2 * np.pi * f, edge_order=2)


def port_figures(f: np.ndarray, s: np.ndarray, path: Path | str = "S") -> dict[str, float]:
    """S22, S12, flatness and delay figures over the band of 2x2 S matrices s[f, 2, 2]"""
    s21 = db20(s[:, 1, 0])
    delay = group_delay(f, s[:, 1, 0], path)
    return {
        "s22_max_db": float(db20(s[:, 1, 1]).max()),
        "s12_max_db": float(db20(s[:, 0, 1]).max()),
        "s21_min_db": float(s21.min()),
        "s21_max_db": float(s21.max()),
        "flatness_db": float(s21.max() - s21.min()),
        "delay_mean_ns": float(delay.mean() * 1e9),
        "delay_variation_ps": float((delay.max() - delay.min()) * 1e12),
    }


def ports(outs: list[Path]) -> tuple[dict, list[str], tuple]:
    path = single_run(outs, "ports") / "sparam_band.txt"
    net = read_network(path, *BAND, max_step=10e6)
    return port_figures(net.f, net.s, path), [], (net.f, net.s, group_delay(net.f, net.s[:, 1, 0], path))


# Supply to output

SUPPLY_POINTS = {"10meg": (10e6, "wide"), "1g5": (1.5e9, "band")}


def supply(outs: list[Path]) -> tuple[dict, list[str], tuple]:
    folder = single_run(outs, "supply")
    sweeps = {}
    for grid in ("band", "wide"):
        ripple_path, signal_path = folder / f"supply_{grid}.txt", folder / f"signal_{grid}.txt"
        f, ripple = read_wrdata(ripple_path, "frequency", {"v(load)": "complex"})
        f_signal, signal = read_wrdata(signal_path, "frequency", {"v(load)": "complex"})
        if len(f) != len(f_signal) or np.any(np.abs(f - f_signal) > 1e-6 * f):
            raise InputError(f"{signal_path}: its frequencies differ from {ripple_path.name}")

        # The signal source is 1 V behind 50 ohm, so S21 is twice the load voltage.
        sweeps[grid] = (f, ripple["v(load)"], 2 * signal["v(load)"], ripple_path)

    figures = {}
    for name, (at, grid) in SUPPLY_POINTS.items():
        f, ripple, s21, path = sweeps[grid]
        transfer = float(db20(point(f, ripple, at, path)))
        gain = float(db20(point(f, s21, at, path)))
        figures[f"supply_{name}_db"] = transfer
        figures[f"s21_{name}_db"] = gain
        figures[f"supply_to_s21_{name}_db"] = transfer - gain
    return figures, [], sweeps["wide"]


# Noise parameters

FIT_STATES = (0, 1, 2, 3, 4, 5, 6)
CHECK_STATES = {7: 35.0, 8: 75.0}
CHECK_FREQUENCY = 1.5e9
CHECK_LIMIT_DB = 0.1
FIT_RESIDUAL_DB = 0.05
NOISE_RUN = ("source_state",)


class NoiseParameters(NamedTuple):
    f: np.ndarray
    fmin: np.ndarray        # linear
    y_opt: np.ndarray       # siemens
    rn: np.ndarray          # ohm

    @property
    def nfmin_db(self) -> np.ndarray:
        return 10 * np.log10(self.fmin)

    @property
    def gamma_opt(self) -> np.ndarray:
        return (1 / Z0 - self.y_opt) / (1 / Z0 + self.y_opt)


def noise_factor(params: NoiseParameters, ys: np.ndarray) -> np.ndarray:
    """Noise factor with source admittance ys, at the frequencies of params"""
    return params.fmin + params.rn / ys.real * np.abs(ys - params.y_opt) ** 2


def fit_noise_parameters(f: np.ndarray, ys: np.ndarray, factor: np.ndarray) -> tuple[NoiseParameters, float]:
    """Noise parameters and the largest fit residual in dB, from noise factors factor[state, f]
    measured with source admittances ys[state, f]

    Least squares per frequency on Lane's linear form
    F = A + B (Gs + Bs^2 / Gs) + C / Gs + D Bs / Gs."""
    if ys.ndim != 2 or ys.shape != factor.shape or ys.shape[1] != len(f):
        raise InputError(f"admittances {ys.shape} and noise factors {factor.shape} do not match "
                         f"{len(f)} frequencies")
    if ys.shape[0] < 4:
        raise InputError(f"{ys.shape[0]} source admittances, at least 4 needed")
    if np.any(ys.real <= 0):
        raise InputError("a source admittance has no positive conductance")

    fmin, y_opt, rn, residual = [], [], [], 0.0
    for j in range(len(f)):
        g, b = ys[:, j].real, ys[:, j].imag
        matrix = np.column_stack([np.ones_like(g), g + b ** 2 / g, 1 / g, b / g])

        # Refuse sources that leave the fit undetermined
        norms = np.linalg.norm(matrix, axis=0)
        if np.any(norms == 0) or np.linalg.cond(matrix / norms) > 1e6:
            raise InputError(f"at {f[j]:g} Hz the source admittances do not surround the optimum "
                             "(the fit is singular)")
        (a, r, c, d), *_ = np.linalg.lstsq(matrix, factor[:, j], rcond=None)
        b_opt = -d / (2 * r)
        g_opt_squared = c / r - b_opt ** 2
        if not r > 0 or not g_opt_squared > 0:
            raise InputError(f"at {f[j]:g} Hz the fit is not physical (Rn {r:g} ohm, "
                             f"Gopt squared {g_opt_squared:g})")
        g_opt = math.sqrt(g_opt_squared)
        fmin.append(a + 2 * r * g_opt)
        y_opt.append(g_opt + 1j * b_opt)
        rn.append(r)
        fitted = matrix @ np.array([a, r, c, d])
        residual = max(residual, float(np.max(np.abs(10 * np.log10(fitted / factor[:, j])))))
    params = NoiseParameters(np.asarray(f), np.array(fmin), np.array(y_opt), np.array(rn))
    if np.any(params.fmin < 1):
        raise InputError("the fit gives NFmin below 0 dB")
    return params, residual


def read_noise_state(folder: Path) -> tuple[int, np.ndarray, np.ndarray, np.ndarray]:
    """(state, frequencies, source impedance, noise factor) of one noiseparams run

    The source is a noiseless resistor in series with reactances, so its resistance is
    the real part of its impedance, and F - 1 is the input-referred noise over 4 k T0 R."""
    run_path = folder / "noiseparams.run"
    run = read_printed(run_path, NOISE_RUN)
    state = run["source_state"]
    if state != round(state) or state < 0:
        raise InputError(f"{run_path}: source_state is {state:g}")
    source_path, noise_path = folder / "source.txt", folder / "noise.txt"
    f, source = read_wrdata(source_path, "frequency", {"v(zs)": "complex"})
    f_noise, noise = read_wrdata(noise_path, "frequency", {"inoise_spectrum": "real"})
    if len(f) != len(f_noise) or np.any(np.abs(f - f_noise) > 1e-6 * f):
        raise InputError(f"{noise_path}: its frequencies differ from {source_path.name}")
    zs = source["v(zs)"]
    if np.any(zs.real <= 0):
        raise InputError(f"{source_path}: the source has no positive resistance")
    factor = 1 + noise["inoise_spectrum"] ** 2 / (4 * K_BOLTZMANN * T0 * zs.real)
    return int(state), f, zs, factor


class NoiseFit(NamedTuple):
    params: NoiseParameters
    residual_db: float
    check: dict[float, tuple[float, float]]   # source ohm: (direct dB, fitted dB)
    states: dict[int, np.ndarray]             # state: source impedance


def noise_fit(runs: list[tuple[int, np.ndarray, np.ndarray, np.ndarray]], where: str) -> NoiseFit:
    """Fit the noise parameters and check them against the 35 and 75 ohm runs"""
    by_state = {}
    for state, f, zs, factor in runs:
        if state in by_state:
            raise InputError(f"{where}: source state {state} is given twice")
        by_state[state] = (f, zs, factor)
    missing = [s for s in (*FIT_STATES, *CHECK_STATES) if s not in by_state]
    if missing:
        raise InputError(f"{where}: no run of source state {', '.join(map(str, missing))}")
    f = by_state[FIT_STATES[0]][0]
    for state, (grid, _, _) in by_state.items():
        if len(grid) != len(f) or np.any(np.abs(grid - f) > 1e-6 * f):
            raise InputError(f"{where}: source state {state} has other frequencies")

    ys = np.array([1 / by_state[s][1] for s in FIT_STATES])
    factor = np.array([by_state[s][2] for s in FIT_STATES])
    params, residual = fit_noise_parameters(f, ys, factor)
    if residual > FIT_RESIDUAL_DB:
        raise InputError(f"{where}: the fit misses its own sources by up to {residual:.3f} dB, "
                         f"at most {FIT_RESIDUAL_DB:g} dB allowed")

    # Check the fit with sources it has not seen
    check = {}
    for state, ohm in CHECK_STATES.items():
        _, zs, direct = by_state[state]
        z = point(f, zs, CHECK_FREQUENCY, Path(where))
        if abs(z - ohm) > 1e-3 * ohm:
            raise InputError(f"{where}: source state {state} is {z:.4g} ohm at 1.5 GHz, expected {ohm:g} ohm")
        fitted = point(f, noise_factor(params, 1 / zs), CHECK_FREQUENCY, Path(where))
        check[ohm] = (10 * math.log10(point(f, direct, CHECK_FREQUENCY, Path(where))), 10 * math.log10(fitted))
    return NoiseFit(params, residual, check, {s: v[1] for s, v in by_state.items()})


def read_noise_fit(outs: list[Path]) -> NoiseFit:
    runs = [read_noise_state(folder) for out in outs for folder in bench_runs(out, "noiseparams")]
    return noise_fit(runs, "noiseparams")


def check_noise_fit(fit: NoiseFit, where: str) -> list[str]:
    """Lines comparing the fit with the direct runs; a gap over the limit is an error"""
    lines, broken = [], []
    for ohm, (direct, fitted) in fit.check.items():
        gap = fitted - direct
        lines.append(f"{where}: NF at 1.5 GHz from {ohm:g} ohm, direct {direct:.3f} dB, "
                     f"from the noise parameters {fitted:.3f} dB ({gap:+.3f} dB)")
        if abs(gap) > CHECK_LIMIT_DB:
            broken.append(f"{where}: the noise parameters miss the {ohm:g} ohm run by {gap:+.3f} dB, "
                          f"at most {CHECK_LIMIT_DB:g} dB allowed")
    if broken:
        raise InputError("; ".join(broken))
    return lines


def noise_parameters(outs: list[Path]) -> tuple[dict, list[str], NoiseFit]:
    fit = read_noise_fit(outs)
    p = fit.params
    lines = check_noise_fit(fit, "noiseparams")

    # Table every 0.25 GHz
    lines.append("frequency, NFmin, Gamma_opt, Rn, NF from 50 ohm")
    nf50 = 10 * np.log10(noise_factor(p, np.full(len(p.f), 1 / Z0)))
    for j in np.flatnonzero(np.isclose(np.mod(p.f, 0.25e9), 0, atol=1e3)
                            | np.isclose(np.mod(p.f, 0.25e9), 0.25e9, atol=1e3)):
        lines.append(f"  {p.f[j] / 1e9:5.2f} GHz  {p.nfmin_db[j]:5.2f} dB  {abs(p.gamma_opt[j]):5.3f} at "
                     f"{math.degrees(np.angle(p.gamma_opt[j])):7.1f} deg  {p.rn[j]:5.1f} ohm  {nf50[j]:5.2f} dB")

    at = int(np.argmin(np.abs(p.f - CHECK_FREQUENCY)))
    figures = {
        "nfmin_1g5_db": float(p.nfmin_db[at]),
        "gamma_opt_1g5_mag": float(abs(p.gamma_opt[at])),
        "gamma_opt_1g5_deg": float(math.degrees(np.angle(p.gamma_opt[at]))),
        "rn_1g5_ohm": float(p.rn[at]),
        "nfmin_max_db": float(p.nfmin_db.max()),
        "rn_max_ohm": float(p.rn.max()),
        "nf50_max_less_nfmin_db": float((nf50 - p.nfmin_db).max()),
        "fit_residual_db": fit.residual_db,
        "check_gap_db": max(abs(a - b) for a, b in fit.check.values()),
    }
    return figures, lines, fit


def touchstone_noise(net, params: NoiseParameters):
    """Copy of an skrf Network that carries the noise parameters, for write_touchstone"""
    import skrf
    noisy = net.copy()
    noisy.set_noise_a(skrf.Frequency.from_f(params.f, unit="Hz"), nfmin_db=params.nfmin_db,
                      gamma_opt=params.gamma_opt, rn=params.rn)
    return noisy


# Reference current

NOMINAL_IREF = 400e-6
S21_WINDOW_DB = 0.5
S11_LIMIT_DB = -10.0
TEMPERATURES = (-40.0, 27.0, 125.0)
REFERENCE_RUN = ("reference_ptat", "temperature_c", "reference_a", "pin_a", "idd_a")


class ReferenceRun(NamedTuple):
    ptat: bool
    temperature: float
    reference: float    # A, as set
    pin: float          # A, into the LNA
    idd: float          # A, from vdd
    s11_max: float
    s21_min: float
    s21_1g5: float


def read_reference(folder: Path) -> ReferenceRun:
    run_path = folder / "reference.run"
    run = read_printed(run_path, REFERENCE_RUN)
    if run["reference_ptat"] not in (0, 1):
        raise InputError(f"{run_path}: reference_ptat is {run['reference_ptat']:g}")
    for name in ("reference_a", "pin_a", "idd_a"):
        if not run[name] > 0:
            raise InputError(f"{run_path}: {name} is {run[name]:g} A")
    path = folder / "sparam_band.txt"
    net = read_network(path, *BAND, max_step=10e6)
    s11, s21 = db20(net.s[:, 0, 0]), db20(net.s[:, 1, 0])
    return ReferenceRun(bool(run["reference_ptat"]), run["temperature_c"],
                        run["reference_a"], run["pin_a"], run["idd_a"], float(s11.max()), float(s21.min()),
                        float(db20(point(net.f, net.s[:, 1, 0], 1.5e9, path))))


def edge(x: np.ndarray, y: np.ndarray, j: int, k: int, bound: float) -> float:
    """x where y, linear between x[j] and x[k], meets bound"""
    return float(x[j] + (bound - y[j]) / (y[k] - y[j]) * (x[k] - x[j]))


def reference_window(iref: np.ndarray, s21: np.ndarray, s11: np.ndarray) -> tuple[float, float, bool, bool]:
    """(lowest, highest) reference current over which S21 stays within S21_WINDOW_DB of its
    value at NOMINAL_IREF and S11 at most S11_LIMIT_DB, with a flag for each end that the
    sweep reaches without a violation"""
    if len(iref) < 3 or np.any(np.diff(iref) <= 0):
        raise InputError("the reference sweep needs at least 3 rising currents")
    nominal = np.flatnonzero(np.abs(iref - NOMINAL_IREF) <= 1e-3 * NOMINAL_IREF)
    if len(nominal) != 1:
        raise InputError(f"the reference sweep holds no run at {NOMINAL_IREF * 1e6:g} uA")
    j0 = int(nominal[0])
    if s11[j0] > S11_LIMIT_DB:
        raise InputError(f"S11 is {s11[j0]:.2f} dB at the nominal reference, above {S11_LIMIT_DB:g} dB")

    # Distance of each run from failing each rule, in dB; positive inside the window
    margins = (S21_WINDOW_DB - np.abs(s21 - s21[j0]), S11_LIMIT_DB - s11)
    inside = np.minimum(*margins) >= 0
    ends = []
    for step in (-1, 1):
        j = j0
        while 0 <= j + step < len(iref) and inside[j + step]:
            j += step
        if not 0 <= j + step < len(iref):
            ends.append((float(iref[j]), False))
        else:
            crossings = [edge(iref, m, j, j + step, 0.0) for m in margins if m[j + step] < 0]
            ends.append((min(crossings, key=lambda x: abs(x - iref[j])), True))
    (low, low_found), (high, high_found) = ends
    return low, high, low_found, high_found


TEMPERATURE_TAGS = {-40.0: "cold", 27.0: "room", 125.0: "hot"}


def reference(sweep_outs: list[Path], temperature_outs: list[Path]) -> tuple[dict, list[str], dict]:
    sweep = [read_reference(folder) for out in sweep_outs for folder in bench_runs(out, "reference")]
    table = [read_reference(folder) for out in temperature_outs for folder in bench_runs(out, "reference")]
    for run in sweep:
        if run.ptat or abs(run.temperature - 27) > 1e-6:
            raise InputError(f"the reference sweep must hold constant references at 27 C, not "
                             f"{'PTAT' if run.ptat else 'constant'} at {run.temperature:g} C")

    # Window of a constant reference at 27 C
    sweep.sort(key=lambda r: r.reference)
    iref = np.array([r.reference for r in sweep])
    s21 = np.array([r.s21_1g5 for r in sweep])
    s11 = np.array([r.s11_max for r in sweep])
    low, high, low_found, high_found = reference_window(iref, s21, s11)
    j0 = int(np.argmin(np.abs(iref - NOMINAL_IREF)))
    slope = np.polyfit(iref[max(j0 - 1, 0):j0 + 2] / NOMINAL_IREF, s21[max(j0 - 1, 0):j0 + 2], 1)[0]
    figures = {
        "iref_nominal_ua": NOMINAL_IREF * 1e6,
        "iref_low_ua": low * 1e6,
        "iref_high_ua": high * 1e6,
        "iref_tolerance_pct": 100 * min(NOMINAL_IREF - low, high - NOMINAL_IREF) / NOMINAL_IREF,
        "s21_per_10pct_db": float(slope * 0.1),
    }
    lines = ["constant reference at 27 C, S21 at 1.5 GHz, S11 highest, supply current"]
    lines += [f"  {r.reference * 1e6:6.1f} uA  {r.s21_1g5:6.2f} dB  {r.s11_max:7.2f} dB  {r.idd * 1e3:5.2f} mA"
              for r in sweep]
    lines.append(f"S21 within {S21_WINDOW_DB:g} dB and S11 at most {S11_LIMIT_DB:g} dB from "
                 f"{'' if low_found else 'at most '}{low * 1e6:.1f} to "
                 f"{'' if high_found else 'at least '}{high * 1e6:.1f} uA")

    # Constant against PTAT at three temperatures
    found = {(r.ptat, r.temperature) for r in table}
    if len(found) != len(table):
        raise InputError("the temperature runs hold a combination twice")
    wanted = {(p, t) for p in (False, True) for t in TEMPERATURES}
    if missing := wanted - found:
        raise InputError("the temperature runs lack " + ", ".join(
            f"{'PTAT' if p else 'constant'} at {t:g} C" for p, t in sorted(missing)))
    if extra := found - wanted:
        raise InputError("the temperature runs hold " + ", ".join(
            f"{'PTAT' if p else 'constant'} at {t:g} C" for p, t in sorted(extra)) + ", which was not asked for")
    lines.append("temperature, reference, current, S11 highest, S21 lowest, S21 at 1.5 GHz, supply current")
    rows = sorted(table, key=lambda r: (r.temperature, r.ptat))
    for r in rows:
        lines.append(f"  {r.temperature:5.0f} C  {'PTAT' if r.ptat else 'constant':8s} "
                     f"{r.reference * 1e6:6.1f} uA  {r.s11_max:7.2f} dB  {r.s21_min:6.2f} dB  "
                     f"{r.s21_1g5:6.2f} dB  {r.idd * 1e3:5.2f} mA")
        tag = f"{'ptat' if r.ptat else 'constant'}_{TEMPERATURE_TAGS[r.temperature]}"
        figures[f"{tag}_iref_ua"] = r.reference * 1e6
        figures[f"{tag}_s11_max_db"] = r.s11_max
        figures[f"{tag}_s21_min_db"] = r.s21_min
        figures[f"{tag}_s21_1g5_db"] = r.s21_1g5
        figures[f"{tag}_idd_ma"] = r.idd * 1e3
    return figures, lines, {"sweep": (iref, s21, s11, low, high), "table": rows}


# Plots

def save(figure, path: Path, name: str) -> None:
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": f"generated by python -m elkloop.receiver, {name}"})
    print(f"wrote {path}")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_compression(curves: tuple, path: Path, name: str) -> None:
    plt = pyplot()
    pin, gain, p1db, g0 = curves
    figure, (out_axes, gain_axes) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80)
    out_axes.plot(pin, pin + gain, marker="o", markersize=3, label="output")
    out_axes.plot(pin, pin + g0, color="0.5", linestyle=":", linewidth=0.8, label="small-signal gain")
    gain_axes.plot(pin, gain, marker="o", markersize=3)
    gain_axes.axhline(g0 - 1, color="r", linewidth=0.8)
    gain_axes.axvline(p1db, color="0.5", linestyle="--", linewidth=0.8)
    out_axes.set_xlabel("available input power (dBm)")
    out_axes.set_ylabel("output power at 1.5 GHz (dBm)")
    out_axes.legend(fontsize=7)
    gain_axes.set_xlabel("available input power (dBm)")
    gain_axes.set_ylabel("gain (dB)")
    gain_axes.set_title(f"input P1dB {p1db:.1f} dBm", fontsize=8)
    for ax in (out_axes, gain_axes):
        ax.grid(True, linewidth=0.3)
    figure.suptitle(f"Compression at 1.5 GHz, tt ({name})", fontsize=9)
    save(figure, path, name)


def plot_ports(curves: tuple, path: Path, name: str) -> None:
    plt = pyplot()
    f, s, delay = curves
    f_ghz = f / 1e9
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4), dpi=80)
    axes[0].plot(f_ghz, db20(s[:, 1, 1]), label="S22")
    axes[0].plot(f_ghz, db20(s[:, 0, 1]), linestyle="--", label="S12")
    axes[0].legend(fontsize=7)
    axes[1].plot(f_ghz, db20(s[:, 1, 0]))
    axes[2].plot(f_ghz, delay * 1e9)
    for ax, label in zip(axes, ("S22 and S12 (dB)", "S21 (dB)", "group delay of S21 (ns)")):
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(label)
        ax.grid(True, linewidth=0.3)
    figure.suptitle(f"Output match, isolation, flatness and group delay, tt ({name})", fontsize=9)
    save(figure, path, name)


def plot_supply(curves: tuple, path: Path, name: str) -> None:
    plt = pyplot()
    f, ripple, s21, _ = curves
    figure, ax = plt.subplots(figsize=(7, 3.4), dpi=80)
    ax.semilogx(f / 1e9, db20(ripple), label="supply to output")
    ax.semilogx(f / 1e9, db20(s21), linestyle="--", label="S21")
    ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=7)
    ax.set_title(f"Supply to output into 50 ohm, input in 50 ohm, tt\n{name}", fontsize=9)
    save(figure, path, name)


def plot_noise(fit: NoiseFit, path: Path, name: str) -> None:
    plt = pyplot()
    p = fit.params
    f_ghz = p.f / 1e9
    figure = plt.figure(figsize=(11, 3.6), dpi=80)
    nf_axes = figure.add_subplot(1, 3, 1)
    gamma_axes = figure.add_subplot(1, 3, 2, projection="polar")
    rn_axes = figure.add_subplot(1, 3, 3)
    nf_axes.plot(f_ghz, p.nfmin_db, label="NFmin")
    nf50 = 10 * np.log10(noise_factor(p, np.full(len(p.f), 1 / Z0)))
    nf_axes.plot(f_ghz, nf50, linestyle="--", label="NF from 50 ohm")
    gamma_axes.plot(np.angle(p.gamma_opt), np.abs(p.gamma_opt))
    gamma_axes.plot(np.angle(p.gamma_opt[:1]), np.abs(p.gamma_opt[:1]), "o", color="C0", markersize=3)
    rn_axes.plot(f_ghz, p.rn)

    # Sources of the fit at 1.5 GHz
    j = int(np.argmin(np.abs(p.f - CHECK_FREQUENCY)))
    for state, zs in fit.states.items():
        gamma = (zs[j] - Z0) / (zs[j] + Z0)
        gamma_axes.plot(np.angle(gamma), abs(gamma), "x" if state in CHECK_STATES else "+", color="0.4", markersize=5)
    gamma_axes.set_rmax(0.5)
    gamma_axes.set_title("Gamma_opt, 0.5 GHz marked\nsources at 1.5 GHz (+ fit, x check)", fontsize=8)
    nf_axes.set_xlabel("frequency (GHz)")
    nf_axes.set_ylabel("dB")
    nf_axes.legend(fontsize=7)
    rn_axes.set_xlabel("frequency (GHz)")
    rn_axes.set_ylabel("Rn (ohm)")
    for ax in (nf_axes, rn_axes):
        ax.grid(True, linewidth=0.3)
    figure.suptitle(f"Noise parameters, tt ({name})", fontsize=9)
    save(figure, path, name)


def plot_reference(curves: dict, path: Path, name: str) -> None:
    plt = pyplot()
    iref, s21, s11, low, high = curves["sweep"]
    figure, (s21_axes, s11_axes) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=80)
    s21_axes.plot(iref * 1e6, s21 - s21[np.argmin(np.abs(iref - NOMINAL_IREF))], marker="o", markersize=3)
    s11_axes.plot(iref * 1e6, s11, marker="o", markersize=3)
    for ax in (s21_axes, s11_axes):
        ax.axvspan(low * 1e6, high * 1e6, color="C0", alpha=0.08)
    s21_axes.axhline(S21_WINDOW_DB, color="r", linewidth=0.8)
    s21_axes.axhline(-S21_WINDOW_DB, color="r", linewidth=0.8)
    s11_axes.axhline(S11_LIMIT_DB, color="r", linewidth=0.8)
    s21_axes.set_ylabel("S21 at 1.5 GHz from its nominal (dB)")
    s11_axes.set_ylabel("S11, highest in the band (dB)")
    for ax in (s21_axes, s11_axes):
        ax.set_xlabel("constant reference current at 27 C (uA)")
        ax.grid(True, linewidth=0.3)
    figure.suptitle(f"Reference current, tt ({name})", fontsize=9)
    save(figure, path, name)


# Command line

FIGURES = {
    "compression": ("input and output 1 dB compression at 1.5 GHz from the compression runs", plot_compression),
    "ports": ("S22, S12, gain flatness and group-delay variation from the ports run (benches/sparam.sp)", plot_ports),
    "supply": ("supply to output at 10 MHz and 1.5 GHz from the supply run", plot_supply),
    "noise": ("noise parameters from the noiseparams runs, checked with 35 and 75 ohm", plot_noise),
    "reference": ("reference current window and the constant reference against temperature", plot_reference),
}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkloop.receiver", description=(
        "Print the receiver figures of the LNA as 'name = value' lines from the folders of "
        "'signoff sim benches/receiver/receiver.toml' runs, with a PNG plot. A missing or broken "
        "input prints a message on stderr and exits with status 1."))
    parser.add_argument("figure", choices=FIGURES)
    parser.add_argument("outs", type=Path, nargs="+", help="signoff sim --out folders")
    parser.add_argument("--temperature", type=Path, action="append", default=[],
                        help="reference: the --out folder of the temperature runs")
    parser.add_argument("--target", default="python -m elkloop.receiver", help="run named in the output")
    parser.add_argument("--plot", type=Path, help="PNG to write")
    args = parser.parse_args(argv)
    prefix = f"elkloop.receiver {args.figure}"

    # Measure, then name the run
    try:
        if args.figure == "reference":
            if not args.temperature:
                raise InputError("give the temperature runs with --temperature")
            figures, lines, curves = reference(args.outs, args.temperature)
        else:
            figures, lines, curves = {"compression": compression, "ports": ports, "supply": supply,
                                      "noise": noise_parameters}[args.figure](args.outs)
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise InputError(f"not finite: {', '.join(bad)}")
        name = run_name(args.target, args.outs + args.temperature)
    except InputError as err:
        print(f"{prefix}: {err}", file=sys.stderr)
        return 1

    print(f"run: {name}")
    for line in lines:
        print(line)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    if args.plot:
        args.plot.parent.mkdir(parents=True, exist_ok=True)
        FIGURES[args.figure][1](curves, args.plot, name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
