"""Verilog-A model of the elkloop LNA, from its block testbenches"""
from __future__ import annotations

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import Callable, NamedTuple

import numpy as np
from scipy.optimize import least_squares

from elkloop.measure import BAND, Z0, db20, noise_figure_db, spectrum_dbm, spectrum_phasors, tone_powers, twotone
from elkloop.measure import FLOOR_BAND, MAX_ORDER, MIN_FLOOR_MARGIN, SLOPE_RANGE, print_figures, within
from elkloop.wrdata import (NUMBER, InputError, read_printed, read_text, read_wrdata, require_density,
                            require_span, require_stop)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "lna.osdi"

CENTRE = 1.5e9
# The forms miss N1's gain by about 6 % at 1.5 GHz when fitted from 1 to 2 GHz, which put S21
# 0.54 dB high at ff_hot, so they are fitted over the middle half of that.
FIT_BAND = (1.25e9, 1.75e9)
FIT_STARTS = 12
BAND_STEP = 25e6
NOISE_FREQUENCY = 1e9
COUPLING = 100e-12
TONE_OFFSET = 50e6
TONE_WINDOW = 20e-9
IIP3_CENTRES = tuple(0.5e9 + 0.25e9 * k for k in range(9))

# Tone testbenches of the nonlinear terms: two tones at 1.45 and 1.55 GHz, and N2's
# mixing of 1.45 GHz with the beat and with 3.1 GHz
TONES = (CENTRE - TONE_OFFSET, CENTRE + TONE_OFFSET)
MIX_TONES = (TONES[0], TONES[1] - TONES[0], 2 * TONES[1])
N1_SECOND_ORDER = {"f2 - f1": (-1, 1), "f1 + f2": (1, 1), "2f1": (2, 0), "2f2": (0, 2)}
N2_SECOND_ORDER = {"f1 - beat": (1, -1, 0), "f1 + beat": (1, 1, 0), "2f2 - f1": (-1, 0, 1)}
N2_THIRD_ORDER = {"2f1 - f2": (2, -1), "2f2 - f1": (-1, 2)}
LEVELS = ("low", "high")
TONE_DECKS = {"n1_tones": {"low": "2m", "high": "4m"}, "n2_tones": {"low": "15m", "high": "30m"},
              "n2_mix": {"low": "15m", "high": "30m"}}
IM2_SLOPE_RANGE = (1.7, 2.3)
N2_LINEAR_TOLERANCE = 0.05
SIMULATION_ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                              r"no such command|unable to open|undefined parameter", re.I | re.M)
Parameters = dict[str, float]


# Model forms, each a function of s = j 2 pi f

def gate_transfer(p: Parameters, s: np.ndarray) -> np.ndarray:
    """Voltage on ce over the error voltage across the series re, le, ce"""
    return 1 / (1 + s * p["re"] * p["ce"] + s * s * p["le"] * p["ce"])


def input_branch(p: Parameters, s: np.ndarray) -> np.ndarray:
    return s * p["ce"] * gate_transfer(p, s)


def n1_core(p: Parameters, s: np.ndarray) -> np.ndarray:
    w0 = 2 * math.pi * p["f0"]
    return p["a0"] / (1 + s / (p["q"] * w0) + (s / w0) ** 2)


def zero_pole(s: np.ndarray, zero: float, pole: float) -> np.ndarray:
    return (1 + s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole))


def feedback_factor(p: Parameters, s: np.ndarray) -> np.ndarray:
    return p["beta0"] * zero_pole(s, p["beta_zero"], p["beta_pole"])


def sense_impedance(p: Parameters, s: np.ndarray) -> np.ndarray:
    return p["rs"] / (1 + s * p["rs"] * p["cs"])


def pin_admittance(p: Parameters, s: np.ndarray) -> np.ndarray:
    return 1 / p["rsh"] + s * p["csh"]


def n2_transconductance(p: Parameters, s: np.ndarray) -> np.ndarray:
    return p["gm0"] * zero_pole(s, p["gm_zero"], p["gm_pole"])


def n1_gain(p: Parameters, s: np.ndarray) -> np.ndarray:
    return n1_core(p, s) * gate_transfer(p, s)


# Two-port of the model

def admittance(p: Parameters, f: np.ndarray) -> np.ndarray:
    """Y matrix [..., 2, 2] of the model from in to out, both loops closed"""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    a, beta, zs = n1_gain(p, s), feedback_factor(p, s), sense_impedance(p, s)
    ye, ysh, gm, rso = input_branch(p, s), pin_admittance(p, s), n2_transconductance(p, s), p["rso"]

    # Sense node: (v_s - a (v_in - beta v_s)) / zs + (v_s - v_out) / rso = 0
    d = (1 + a * beta) / zs + 1 / rso
    y = np.empty(s.shape + (2, 2), dtype=complex)
    y[..., 0, 0] = ysh + ye + (gm - ye * beta) * a / (zs * d)
    y[..., 0, 1] = (gm - ye * beta) / (rso * d)
    y[..., 1, 0] = -a / (zs * rso * d)
    y[..., 1, 1] = 1 / rso - 1 / (rso * rso * d)
    return y


def sparameters(p: Parameters, f: np.ndarray) -> np.ndarray:
    """S matrix [..., 2, 2] at 50 ohm, with the testbench's 100 pF in series with port 2"""
    y = admittance(p, f)
    y11, y12, y21, y22 = y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1]

    # Cascade ABCD matrices of the model and the coupling capacitor
    a, b = -y22 / y21, -1 / y21
    c, d = -(y11 * y22 - y12 * y21) / y21, -y11 / y21
    b = b + a / (2j * np.pi * np.asarray(f) * COUPLING)
    d = d + c / (2j * np.pi * np.asarray(f) * COUPLING)

    den = a + b / Z0 + c * Z0 + d
    sm = np.empty(y.shape, dtype=complex)
    sm[..., 0, 0] = (a + b / Z0 - c * Z0 - d) / den
    sm[..., 0, 1] = 2 * (a * d - b * c) / den
    sm[..., 1, 0] = 2 / den
    sm[..., 1, 1] = (-a + b / Z0 - c * Z0 + d) / den
    return sm


# Block responses

class Blocks(NamedTuple):
    f: np.ndarray
    a: np.ndarray       # N1, input to sense, loops open
    beta: np.ndarray    # feedback factor referred to the input
    zs: np.ndarray      # impedance at sense, loops open
    ye: np.ndarray      # N1's input current over the error voltage
    ysh: np.ndarray     # pin network and N2's output at the input
    gm: np.ndarray      # current drawn from the input per volt at sense
    rso: np.ndarray     # sense to out


def read_block(path: Path, vectors: tuple[str, ...]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    f, vec = read_wrdata(path, "frequency", {name: "complex" for name in vectors})
    require_span(path, f, *BAND, "Hz")
    require_density(path, f, *BAND, max_step=BAND_STEP)
    return f, vec


def read_blocks(folder: Path) -> Blocks:
    """Block responses from the wrdata files of the N1, feedback and N2 testbenches"""
    files = {"n1_in.txt": ("v(sense)", "i(vin)"), "n1_out.txt": ("v(sense)", "v(out)"),
             "feedback.txt": ("v(sense)", "i(vin)"), "n2.txt": ("v(sense)", "i(vin)")}
    grids, data = [], {}
    for name, vectors in files.items():
        f, data[name] = read_block(folder / name, vectors)
        grids.append(f)
    if any(len(g) != len(grids[0]) or not np.allclose(g, grids[0], rtol=1e-9) for g in grids):
        raise InputError(f"{folder}: the block files do not share one frequency grid")
    f = grids[0]

    # Currents of vin are taken out of the input, so the block's own current is -i(vin)
    n1, out, fb, n2 = (data[name] for name in files)
    a = n1["v(sense)"]
    zs = n2["v(sense)"]
    gm = -n2["i(vin)"] / zs
    a_fb = fb["v(sense)"]
    beta = -a_fb / a
    ye = (fb["i(vin)"] + gm * a_fb) / beta
    y_open = -n1["i(vin)"]
    ysh = y_open - ye - gm * a
    rso = out["v(out)"] - out["v(sense)"]
    for name, value in (("A", a), ("Zs", zs), ("beta", beta)):
        if not np.all(np.isfinite(value)) or not np.all(np.abs(value) > 0):
            raise InputError(f"{folder}: {name} is zero or not finite")
    return Blocks(f, a, beta, zs, ye, ysh, gm, rso)


# Fit

class Form(NamedTuple):
    names: tuple[str, ...]
    start: tuple[float, ...]
    lower: tuple[float, ...]
    upper: tuple[float, ...]


FORMS = {
    "input": Form(("re", "le", "ce"), (60, 2e-9, 2e-12), (1, 1e-12, 1e-15), (1e4, 1e-6, 1e-9)),
    "core": Form(("a0", "f0", "q"), (15, 3e9, 1.0), (0.1, 1e8, 0.05), (1e4, 1e12, 20)),
    "feedback": Form(("beta0", "beta_zero", "beta_pole"), (0.13, 2e10, 1e11), (1e-3, 1e8, 1e8), (10, 1e15, 1e15)),
    "sense": Form(("rs", "cs"), (17, 0.2e-12), (0.1, 1e-18), (1e4, 1e-9)),
    "pin": Form(("rsh", "csh"), (700, 1e-12), (1, 1e-18), (1e7, 1e-9)),
    "n2": Form(("gm0", "gm_zero", "gm_pole"), (3e-3, 2e9, 3e9), (1e-6, 1e7, 1e7), (1, 1e13, 1e13)),
}


def fit_form(form: Form, model: Callable[[Parameters, np.ndarray], np.ndarray], f: np.ndarray,
             data: np.ndarray, band: tuple[float, float] = FIT_BAND) -> Parameters:
    """Parameters of one form, least squares on the relative complex error over the band

    The search runs in the logarithm of each parameter, from the start and from
    FIT_STARTS - 1 starts scattered by fixed seeds, and keeps the best."""
    keep = within(f, *band)
    if keep.sum() < 2 * len(form.names):
        raise InputError(f"{keep.sum()} points from {band[0]:g} to {band[1]:g} Hz, too few to fit {form.names}")
    s, target = 2j * np.pi * f[keep], data[keep]
    lower, upper = np.log(form.lower), np.log(form.upper)

    def residual(x: np.ndarray) -> np.ndarray:
        error = (model(dict(zip(form.names, np.exp(x))), s) - target) / np.abs(target)
        return np.concatenate([error.real, error.imag])

    best = None
    for seed in range(FIT_STARTS):
        start = np.log(form.start)
        if seed:
            start = start + np.random.default_rng(seed).normal(0, 0.7, len(start))
        start = np.clip(start, lower + 1e-9, upper - 1e-9)
        result = least_squares(residual, start, bounds=(lower, upper), max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    return dict(zip(form.names, (float(v) for v in np.exp(best.x))))


def fit_blocks(blocks: Blocks, band: tuple[float, float] = FIT_BAND) -> Parameters:
    """Every linear parameter of the model from the block responses"""
    f = blocks.f
    p = fit_form(FORMS["input"], input_branch, f, blocks.ye, band)

    # Take the input branch out of A before fitting the core's pole pair
    core = blocks.a / gate_transfer(p, 2j * np.pi * f)
    p.update(fit_form(FORMS["core"], n1_core, f, core, band))
    p.update(fit_form(FORMS["feedback"], feedback_factor, f, blocks.beta, band))
    p.update(fit_form(FORMS["sense"], sense_impedance, f, blocks.zs, band))
    p.update(fit_form(FORMS["pin"], pin_admittance, f, blocks.ysh, band))
    p.update(fit_form(FORMS["n2"], n2_transconductance, f, blocks.gm, band))
    p["rso"] = float(np.mean(blocks.rso[within(f, *band)].real))
    return p


# Noise and the cubic term

def read_noise_density(path: Path) -> float:
    """Input-referred noise density of a one-row noise file at NOISE_FREQUENCY"""
    f, vec = read_wrdata(path, "frequency", {"inoise_spectrum": "real"}, min_rows=1)
    if len(f) != 1 or abs(f[0] - NOISE_FREQUENCY) > 1e-6 * NOISE_FREQUENCY:
        raise InputError(f"{path}: one row at {NOISE_FREQUENCY:g} Hz expected")
    return float(vec["inoise_spectrum"][0])


def noise_sources(folder: Path) -> Parameters:
    """vn from the N1 block with its input held, in with its input fed by a current source

    vn sits ahead of every admittance of the model, so an open input leaves in alone.
    The two are taken as uncorrelated."""
    return {"vn": read_noise_density(folder / "n1_noise_short.txt"),
            "in_noise": read_noise_density(folder / "n1_noise_open.txt")}


def tone_amplitudes(path: Path, f1: float, f2: float) -> tuple[float, float, float, float]:
    """(tone amplitude at the source, fundamental, larger IM3, floor) in volts at sense"""
    run_path = path.with_suffix(".run")
    t, vec = read_wrdata(path, "time", {"v(sense)": "real"})
    run = read_printed(run_path, ("tstop", "tone1"))
    require_stop(path, t, run["tstop"], run_path)
    p = spectrum_dbm(t, vec["v(sense)"], TONE_WINDOW, max(f1, f2), path)
    volts = [math.sqrt(2 * Z0 * 1e-3 * 10 ** (x / 10)) for x in tone_powers(p, f1, f2, TONE_WINDOW)]
    return (run["tone1"], *volts)


def cubic_term(folder: Path, f1: float = CENTRE - TONE_OFFSET, f2: float = CENTRE + TONE_OFFSET,
               levels: tuple[str, ...] = LEVELS) -> float:
    """c3 of y = x - c3 x^3 at sense, from the N1 block's two tones, slope checked where both levels ran"""
    records = {level: tone_amplitudes(folder / f"n1_tones_{level}.txt", f1, f2) for level in levels}
    for name, (_, _, im3, floor) in records.items():
        if not 20 * math.log10(im3 / floor) >= MIN_FLOOR_MARGIN:
            raise InputError(f"n1_tones_{name}: IM3 stands less than {MIN_FLOOR_MARGIN:g} dB above the floor")
    if len(records) > 1:
        low, high = records["low"], records["high"]
        slope = math.log(high[2] / low[2]) / math.log(high[0] / low[0])
        if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
            raise InputError(f"N1 block IM3 slope {slope:.3f} is outside {SLOPE_RANGE[0]} to {SLOPE_RANGE[1]}")
    _, fundamental, im3, _ = records["low"]
    return 4 * im3 / (3 * fundamental ** 3)


# Second-order terms and N2's polynomial

class ToneRecord(NamedTuple):
    tone: float                      # amplitude of the first source, V
    spectra: dict[str, np.ndarray]   # complex amplitude of each FFT bin, in phase with t = 0


def read_tone_record(path: Path, vectors: tuple[str, ...], f_max: float) -> ToneRecord:
    run_path = path.with_suffix(".run")
    t, vec = read_wrdata(path, "time", {name: "real" for name in vectors})
    run = read_printed(run_path, ("tstop", "tone1"))
    require_stop(path, t, run["tstop"], run_path)
    if not run["tone1"] > 0:
        raise InputError(f"{run_path}: tone1 is {run['tone1']:g} V")
    return ToneRecord(run["tone1"], {name: spectrum_phasors(t, vec[name], TONE_WINDOW, f_max, path)
                                     for name in vectors})


def tone_bin(f: float) -> int:
    k = round(f * TONE_WINDOW)
    if k < 1 or abs(f * TONE_WINDOW - k) > 1e-6 * k:
        raise InputError(f"the window {TONE_WINDOW:g} s holds no whole number of periods of {f:g} Hz")
    return k


def product_frequency(frequencies: tuple[float, ...], orders: tuple[int, ...]) -> float:
    return sum(m * f for m, f in zip(orders, frequencies))


def product_basis(phasors: list[complex], orders: tuple[int, ...]) -> complex:
    """Phasor at the product given by orders of x^n, where x is the sum of the tones and n = sum |orders|

    A tone is Re(V exp(j w t)), and a negative order takes its conjugate."""
    n = sum(abs(m) for m in orders)
    value = complex(2 ** (1 - n) * math.factorial(n))
    for phasor, m in zip(phasors, orders):
        value *= (phasor if m > 0 else phasor.conjugate()) ** abs(m) / math.factorial(abs(m))
    return value


def floor_amplitude(spectrum: np.ndarray, frequencies: tuple[float, ...], path: Path) -> float:
    """Highest bin in FLOOR_BAND clear of every product of the tones up to order MAX_ORDER"""
    tone_bins = [tone_bin(f) for f in frequencies]
    bins = np.arange(len(spectrum))
    clear = within(bins / TONE_WINDOW, *FLOOR_BAND)
    for orders in itertools.product(range(-MAX_ORDER, MAX_ORDER + 1), repeat=len(tone_bins)):
        if sum(abs(m) for m in orders) <= MAX_ORDER:
            clear &= np.abs(bins - abs(sum(m * k for m, k in zip(orders, tone_bins)))) > 1
    if not clear.any():
        raise InputError(f"{path}: no bin from {FLOOR_BAND[0]:g} to {FLOOR_BAND[1]:g} Hz is clear of the products")
    return float(np.abs(spectrum[clear]).max())


class Term(NamedTuple):
    tone: float          # amplitude of the first source, V
    value: complex       # least-squares coefficient over the products
    size: float          # rms amplitude of the products


def fit_term(path: Path, tone: float, output: np.ndarray, drive: list[complex], frequencies: tuple[float, ...],
             products: dict[str, tuple[int, ...]]) -> Term:
    """Coefficient of one order of a polynomial from its products in the output spectrum

    drive holds the input's phasor at each of the frequencies. Every product must stand
    MIN_FLOOR_MARGIN above the numerical floor of the output."""
    floor = floor_amplitude(output, frequencies, path)
    measured, basis = [], []
    for name, orders in products.items():
        value = output[tone_bin(product_frequency(frequencies, orders))]
        with np.errstate(divide="ignore", invalid="ignore"):
            margin = 20 * np.log10(abs(value) / floor)
        if not margin >= MIN_FLOOR_MARGIN:
            raise InputError(f"{path}: the product {name} stands {margin:.1f} dB above the floor, "
                             f"{MIN_FLOOR_MARGIN:g} dB needed")
        measured.append(value)
        basis.append(product_basis(drive, orders))
    b, m = np.array(basis), np.array(measured)
    return Term(tone, complex(np.vdot(b, m) / np.vdot(b, b)), float(np.sqrt(np.mean(np.abs(m) ** 2))))


def real_coefficient(terms: list[Term], name: str, order: int, slope_range: tuple[float, float]) -> float:
    """Signed magnitude of the first level's coefficient, the slope checked against the second level"""
    if len(terms) > 1:
        low, high = terms[:2]
        slope = math.log(high.size / low.size) / math.log(high.tone / low.tone)
        if not slope_range[0] <= slope <= slope_range[1]:
            raise InputError(f"{name}: slope {slope:.3f} of the order {order} products is outside "
                             f"{slope_range[0]} to {slope_range[1]}")
    value = terms[0].value
    return math.copysign(abs(value), value.real)


def second_order_term(folder: Path, levels: tuple[str, ...] = LEVELS) -> float:
    """c2 of y = x + c2 x^2 at sense, from the N1 block's two tones: the beat and the products near 3 GHz"""
    terms = []
    for level in levels:
        path = folder / f"n1_tones_{level}.txt"
        record = read_tone_record(path, ("v(sense)",), max(TONES))
        sense = record.spectra["v(sense)"]
        drive = [sense[tone_bin(f)] for f in TONES]
        terms.append(fit_term(path, record.tone, sense, drive, TONES, N1_SECOND_ORDER))
    return real_coefficient(terms, "N1 block IM2", 2, IM2_SLOPE_RANGE)


def n2_record(path: Path, p: Parameters, frequencies: tuple[float, ...]) -> tuple[float, np.ndarray, list[complex]]:
    """(tone, N2's current over gm0, drive at each tone) of an N2 tone record

    The drive is the sense voltage through the fitted (1 + s / wz) / (1 + s / wp), and
    the current at each tone inside the fit band must follow gm0 times it."""
    record = read_tone_record(path, ("v(sense)", "i(vin)"), max(frequencies))
    output = -record.spectra["i(vin)"] / p["gm0"]
    drive = []
    for f in frequencies:
        u = record.spectra["v(sense)"][tone_bin(f)] * zero_pole(2j * np.pi * f, p["gm_zero"], p["gm_pole"])
        ratio = output[tone_bin(f)] / u
        if within(np.array([f]), *FIT_BAND)[0] and not abs(ratio - 1) <= N2_LINEAR_TOLERANCE:
            raise InputError(f"{path}: N2's current at {f / 1e9:g} GHz is {abs(ratio):.3f} times the fitted gm "
                             f"at {np.degrees(np.angle(ratio)):.1f} degrees (the tone and AC blocks disagree)")
        drive.append(u)
    return record.tone, output, drive


def n2_terms(folder: Path, p: Parameters, levels: tuple[str, ...] = LEVELS) -> Parameters:
    """k2 and k3 of N2's gm0 (u + k2 u^2 + k3 u^3), u its drive, from the mixing and two-tone records"""
    second, third = [], []
    for level in levels:
        path = folder / f"n2_mix_{level}.txt"
        tone, output, drive = n2_record(path, p, MIX_TONES)
        second.append(fit_term(path, tone, output, drive, MIX_TONES, N2_SECOND_ORDER))
        path = folder / f"n2_tones_{level}.txt"
        tone, output, drive = n2_record(path, p, TONES)
        third.append(fit_term(path, tone, output, drive, TONES, N2_THIRD_ORDER))
    return {"k2": real_coefficient(second, "N2 block mixing", 2, IM2_SLOPE_RANGE),
            "k3": real_coefficient(third, "N2 block IM3", 3, SLOPE_RANGE)}


# Simulation

def write_deck(name: str, folder: Path, stem: str | None = None, **fields: str) -> Path:
    """Copy a deck of benches/model into folder as stem.sp, filling its @FIELD@ marks"""
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key.upper()}@", value)
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise InputError(f"{name}.sp: unfilled {', '.join(sorted(set(left)))}")
    deck = folder / f"{stem or name}.sp"
    deck.write_text(text)
    return deck


def simulate(deck: Path) -> None:
    """Run ngspice on deck in its folder; any error in its log fails"""
    log = deck.with_suffix(".log")
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    match = SIMULATION_ERROR.search(text)
    if done.returncode or match:
        reason = match[0].strip() if match else f"exit status {done.returncode}"
        raise InputError(f"{deck.name}: ngspice failed ({reason}), see {log}")


def s21_error(model_db: float, lna_db: float) -> float:
    return abs(model_db - lna_db)


def lowest_iip3(rows: list[tuple[float, float]]) -> tuple[float, float]:
    """(frequency, IIP3) of the lowest IIP3 in the sweep"""
    if not rows:
        raise InputError("the IIP3 sweep gave no point")
    return min(rows, key=lambda row: row[1])


def model_line(p: Parameters) -> str:
    return " ".join(f"{name}={value:.9g}" for name, value in p.items())


def read_sparameters(path: Path) -> tuple[np.ndarray, np.ndarray]:
    names = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
    f, vec = read_block(path, names)
    s = np.stack([vec[n] for n in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")], axis=-1).reshape(-1, 2, 2)
    return f, s


def at(f: np.ndarray, values: np.ndarray, frequency: float, path: Path) -> complex:
    index = int(np.argmin(np.abs(f - frequency)))
    if abs(f[index] - frequency) > 1e-6 * frequency:
        raise InputError(f"{path}: no point at {frequency:g} Hz")
    return complex(values[index])


def s21_figures(folder: Path) -> dict[str, float]:
    """S21 at the centre frequency of model_sp.txt and lna_sp.txt, and their difference"""
    f_model, s_model = read_sparameters(folder / "model_sp.txt")
    f_lna, s_lna = read_sparameters(folder / "lna_sp.txt")
    s21_model = db20(at(f_model, s_model[:, 1, 0], CENTRE, folder / "model_sp.txt"))
    s21_lna = db20(at(f_lna, s_lna[:, 1, 0], CENTRE, folder / "lna_sp.txt"))
    return {"s21_error_db": s21_error(s21_model, s21_lna), "s21_model_db": s21_model, "s21_lna_db": s21_lna}


def read_noise_figure(path: Path) -> float:
    return float(noise_figure_db(np.array([read_noise_density(path)]), Z0)[0])


def iip3_folder(folder: Path, centre: float) -> Path:
    return folder / f"iip3_{round(centre / 1e6)}mhz"


def iip3_sweep(folder: Path, p: Parameters, osdi: Path) -> list[tuple[float, float]]:
    """Model IIP3 at each centre frequency, tones 50 MHz either side"""
    rows = []
    for centre in IIP3_CENTRES:
        f1, f2 = centre - TONE_OFFSET, centre + TONE_OFFSET
        sub = iip3_folder(folder, centre)
        sub.mkdir(exist_ok=True)
        simulate(write_deck("model_tones", sub, parameters=model_line(p), osdi=str(osdi),
                            f1=f"{f1:.6g}", f2=f"{f2:.6g}"))
        figures, _ = twotone(sub, f1, f2, TONE_WINDOW)
        rows.append((centre, figures["iip3_dbm"]))
    return rows


def read_iip3_band(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Centre frequencies and model IIP3 of iip3_band.txt, one row for each of IIP3_CENTRES"""
    rows = []
    for number, line in enumerate(read_text(path, "row").splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not all(NUMBER.fullmatch(x) for x in fields):
            raise InputError(f"{path}: line {number} is not two numbers")
        rows.append([float(x) for x in fields])
    if len(rows) != len(IIP3_CENTRES):
        raise InputError(f"{path}: {len(rows)} rows, {len(IIP3_CENTRES)} expected")
    f, iip3 = np.array(rows).T
    for number, (got, centre) in enumerate(zip(f, IIP3_CENTRES), 1):
        if abs(got - centre) > 1e-6 * centre:
            raise InputError(f"{path}: line {number} is at {got:g} Hz, {centre:g} expected")
    return f, iip3


def run_model(folder: Path, header: Path, netlist: Path, corner: str, nominal: bool, osdi: Path) -> dict[str, float]:
    fields = {"header": str(header), "netlist": str(netlist), "root": str(ROOT)}

    # Block testbenches and the transistor LNA
    for name in ("n1", "feedback", "n2", "n1_noise", "lna_sp"):
        print(f"model: {name}", file=sys.stderr)
        simulate(write_deck(name, folder, **fields))
    blocks = read_blocks(folder)
    p = fit_blocks(blocks)
    p.update(noise_sources(folder))

    # Nonlinear terms. A mismatch sample fits its own from the low level of each tone testbench
    # alone, because CI runs no nominal model at the other corners to reuse. The slopes are
    # checked with nominal devices, and the high levels would add a minute of CPU to each sample.
    levels = LEVELS if nominal else LEVELS[:1]
    for name, tones in TONE_DECKS.items():
        for level in levels:
            stem = f"{name}_{level}"
            print(f"model: {stem}", file=sys.stderr)
            simulate(write_deck(name, folder, stem, tone=tones[level], record=stem, **fields))
    p["c2"] = second_order_term(folder, levels)
    p["c3"] = cubic_term(folder, levels=levels)
    p.update(n2_terms(folder, p, levels))
    (folder / "model_parameters.txt").write_text(
        "".join(f"{name} {value:.9g}\n" for name, value in p.items()))
    for name, value in p.items():
        print(f"model parameter {name} {value:.6g}", file=sys.stderr)

    # Compiled model against the transistors at 1.5 GHz
    simulate(write_deck("model_sp", folder, parameters=model_line(p), osdi=str(osdi)))
    figures = s21_figures(folder)

    # Noise at 1 GHz, at tt with nominal devices only
    if nominal and corner == "tt":
        simulate(write_deck("model_noise", folder, parameters=model_line(p), osdi=str(osdi)))
        simulate(write_deck("lna_noise", folder, **fields))
        figures["nf_1g_model_db"] = read_noise_figure(folder / "model_noise.txt")
        figures["nf_1g_lna_db"] = read_noise_figure(folder / "lna_noise.txt")

    # Band IIP3 sweep with nominal devices, at every corner
    if nominal:
        rows = iip3_sweep(folder, p, osdi)
        (folder / "iip3_band.txt").write_text("".join(f"{f:.6g} {v:.6g}\n" for f, v in rows))
        figures["iip3_band_min_dbm"] = lowest_iip3(rows)[1]
        figures["iip3_1g5_model_dbm"] = dict(rows)[CENTRE]
    return figures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m elkloop.model",
        description="Simulate the block testbenches, fit the Verilog-A model, run it against the "
                    "transistor LNA and print its figures as 'name = value' lines. Reads "
                    "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER and SIGNOFF_SEED; "
                    "the band IIP3 sweep runs with nominal devices only, and the noise figures at tt.")
    parser.add_argument("--osdi", type=Path, default=OSDI, help=f"compiled model ({OSDI.relative_to(ROOT)})")
    args = parser.parse_args(argv)

    # Read the run's settings
    env = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST", "CORNER", "SEED")}
    missing = [f"SIGNOFF_{name}" for name in ("DIR", "HEADER", "NETLIST", "CORNER") if not env[name]]
    if missing:
        print(f"elkloop.model: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    if not args.osdi.is_file():
        print(f"elkloop.model: no compiled model {args.osdi} (make model)", file=sys.stderr)
        return 1
    return print_figures("elkloop.model", lambda: (run_model(
        Path(env["DIR"]), Path(env["HEADER"]), Path(env["NETLIST"]), env["CORNER"], not env["SEED"],
        args.osdi.resolve()), []))


if __name__ == "__main__":
    sys.exit(main())
