"""Bench figures of the elkloop LNA"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path
from typing import Callable, NamedTuple

import numpy as np
import skrf

from elkloop.wrdata import (InputError, read_printed, read_wrdata, require_density, require_span,
                            require_stop)

K_BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
BAND = (0.5e9, 2.5e9)
WIDE = (10e6, 10e9)
WIDE_PER_DECADE = 50
Figures = dict[str, float]


def within(x: np.ndarray, low: float, high: float) -> np.ndarray:
    """Mask of x from low to high, with a relative 1e-6 slack at each end"""
    return (x >= low * (1 - 1e-6)) & (x <= high * (1 + 1e-6))


def db20(x: np.ndarray) -> np.ndarray:
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(x))


# S-parameters

SP_FILE_ORDER = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")


def read_network(path: Path, low: float, high: float, **density: float) -> skrf.Network:
    """Two-port of a sparam file from low to high, as a 50 ohm skrf Network"""
    f, vec = read_wrdata(path, "frequency", {n: "complex" for n in SP_FILE_ORDER})
    require_span(path, f, low, high, "Hz")
    require_density(path, f, low, high, **density)
    keep = within(f, low, high)

    # Reorder the file's S11 S21 S12 S22 columns into row-major 2x2 matrices
    s = np.stack([vec[n][keep] for n in ("s_1_1", "s_1_2", "s_2_1", "s_2_2")], axis=-1)
    s = s.reshape(-1, 2, 2)
    return skrf.Network(frequency=skrf.Frequency.from_f(f[keep], unit="Hz"), s=s, z0=Z0)


def read_wide(path: Path) -> skrf.Network:
    """Two-port of a sparam_wide.txt from 10 MHz to 10 GHz, at least 50 points a decade"""
    return read_network(path, *WIDE, per_decade=WIDE_PER_DECADE)


def mu_factor(s: np.ndarray) -> np.ndarray:
    """Edwards-Sinsky mu (also called Rollett mu) of 2x2 S matrices s[..., 2, 2]"""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def sparam(folder: Path) -> tuple[Figures, list[str]]:
    band = read_network(folder / "sparam_band.txt", *BAND, max_step=10e6)
    wide = read_wide(folder / "sparam_wide.txt")
    with np.errstate(divide="ignore"):
        sdb = band.s_db
    s11, s21, s22 = sdb[:, 0, 0], sdb[:, 1, 0], sdb[:, 1, 1]
    return {
        "s21_min_db": s21.min(),
        "s21_max_db": s21.max(),
        "s21_1g5_db": float(np.interp(1.5e9, band.f, s21)),
        "s11_max_db": s11.max(),
        "s22_max_db": s22.max(),
        "mu_min": mu_factor(wide.s).min(),
    }, []


# Noise

def excess_noise_factor(inoise: np.ndarray, rs: float) -> np.ndarray:
    """F - 1 from input-referred noise in V/sqrt(Hz), the rs source itself noiseless"""
    return inoise ** 2 / (4 * K_BOLTZMANN * T0 * rs)


def noise_figure_db(inoise: np.ndarray, rs: float) -> np.ndarray:
    """Noise figure from input-referred noise in V/sqrt(Hz), the rs source itself noiseless"""
    return 10 * np.log10(1 + excess_noise_factor(inoise, rs))


def noise_curve(folder: Path, rs: float) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies and noise figure in dB of noise.txt over the band"""
    path = folder / "noise.txt"
    f, vec = read_wrdata(path, "frequency", {"inoise_spectrum": "real"})
    require_span(path, f, *BAND, "Hz")
    require_density(path, f, *BAND, per_decade=10)
    keep = within(f, *BAND)
    return f[keep], noise_figure_db(vec["inoise_spectrum"][keep], rs)


def noise(folder: Path, rs: float) -> tuple[Figures, list[str]]:
    f, nf = noise_curve(folder, rs)
    return {"nf_max_db": nf.max(), "nf_1g_db": float(np.interp(1e9, f, nf)),
            "nf_min_db": nf.min()}, []


# Two tones

LEVEL_NAME = re.compile(r"twotone_([mp])(\d+)\.txt")
MAX_ORDER = 5
FLOOR_BAND = (0.2e9, 3.5e9)
MIN_FLOOR_MARGIN = 20.0
SLOPE_RANGE = (2.7, 3.3)
LEVEL_TOLERANCE = 0.01
TONE_RUN = ("tstop", "tone1", "tone2")


class ToneLevel(NamedTuple):
    pin: float          # dBm available per tone
    tag: str            # level in the file name
    iip3: float         # dBm
    im3: float          # larger product, dBm
    margin: float       # IM3 over floor, dB


def level_files(folder: Path) -> list[tuple[float, str, Path]]:
    """(level in dBm, tag, path) of every twotone file, lowest level first

    twotone_m45.txt holds -45 dBm available per tone and twotone_p3.txt holds +3 dBm."""
    levels = []
    for path in sorted(folder.glob("twotone_*.txt")):
        match = LEVEL_NAME.fullmatch(path.name)
        if not match:
            raise InputError(f"{path}: the name gives no level (twotone_m45.txt is -45 dBm per tone)")
        levels.append(((-1 if match[1] == "m" else 1) * float(match[2]), match[1] + match[2], path))
    levels.sort()
    if len(levels) < 2:
        raise InputError(f"{folder}: {len(levels)} twotone_*.txt files, at least 2 levels needed")
    if len({level for level, _, _ in levels}) < len(levels):
        raise InputError(f"{folder}: two twotone files give the same level")
    return levels


def available_dbm(amplitude: float) -> float:
    """Power available from a 50 ohm source of the given open-circuit amplitude, dBm"""
    return 10 * math.log10(amplitude ** 2 / (8 * Z0) / 1e-3)


def check_tone_run(path: Path, level: float, t: np.ndarray) -> None:
    """Hold a two-tone record to the stop time and source amplitudes its deck printed"""
    run_path = path.with_suffix(".run")
    run = read_printed(run_path, TONE_RUN)
    require_stop(path, t, run["tstop"], run_path)
    for name in ("tone1", "tone2"):
        if not run[name] > 0:
            raise InputError(f"{run_path}: {name} is {run[name]:g} V")
        written = available_dbm(run[name])
        if abs(written - level) > LEVEL_TOLERANCE:
            raise InputError(f"{run_path}: {name} of {run[name]:g} V is {written:.3f} dBm available, "
                             f"the name gives {level:g} dBm")


def spectrum_phasors(t: np.ndarray, v: np.ndarray, window: float, f_max: float, path: Path) -> np.ndarray:
    """Complex amplitude of each FFT bin over the last window seconds of v(t), in phase with t = 0"""
    dt = (t[-1] - t[0]) / (len(t) - 1)
    if np.max(np.abs(np.diff(t) - dt)) > 1e-6 * dt:
        raise InputError(f"{path}: the time step is not uniform (use linearize)")
    n = round(window / dt)
    if abs(n * dt - window) > 1e-3 * dt:
        raise InputError(f"{path}: the window {window:g} s is not a whole number of steps {dt:g} s")

    if n > len(t):
        raise InputError(f"{path}: the record holds {len(t)} samples, the window needs {n}")

    # Keep every product up to order 5 below Nyquist
    needed = math.floor(2 * MAX_ORDER * f_max * window) + 1
    if n < needed:
        raise InputError(f"{path}: the window holds {n} samples, {needed} needed to keep order "
                         f"{MAX_ORDER} products below Nyquist")

    bins = np.arange(n // 2 + 1)
    return 2 * np.fft.rfft(v[-n:]) / n * np.exp(-2j * np.pi * bins * t[-n] / window)


def spectrum_dbm(t: np.ndarray, v: np.ndarray, window: float, f_max: float, path: Path) -> np.ndarray:
    """Power into 50 ohm (dBm) of each FFT bin over the last window seconds of v(t)"""
    amplitude = np.abs(spectrum_phasors(t, v, window, f_max, path))
    with np.errstate(divide="ignore"):
        return 10 * np.log10(amplitude ** 2 / (2 * Z0) / 1e-3)


def im3_products(p: np.ndarray, f1: float, f2: float, window: float) -> tuple[float, float]:
    """(2f1 - f2, 2f2 - f1) third-order products in dBm"""
    k1, k2 = round(f1 * window), round(f2 * window)
    return p[2 * k1 - k2], p[2 * k2 - k1]


def tone_powers(p: np.ndarray, f1: float, f2: float, window: float) -> tuple[float, float, float]:
    """(mean fundamental, larger IM3, floor) in dBm from a spectrum of bin width 1/window"""
    k1, k2 = round(f1 * window), round(f2 * window)
    products = {abs(m * k1 + n * k2) for m in range(-MAX_ORDER, MAX_ORDER + 1)
                for n in range(-MAX_ORDER, MAX_ORDER + 1) if abs(m) + abs(n) <= MAX_ORDER}

    # Floor from bins clear of every product
    bins = np.arange(len(p))
    clear = within(bins / window, *FLOOR_BAND)
    for k in products:
        clear &= np.abs(bins - k) > 1

    fundamental = (p[k1] + p[k2]) / 2
    return fundamental, max(im3_products(p, f1, f2, window)), p[clear].max()


def twotone(folder: Path, f1: float, f2: float, window: float) -> tuple[Figures, list[str]]:
    for f in (f1, f2):
        if abs(f * window - round(f * window)) > 1e-6 * f * window:
            raise InputError(f"the window {window:g} s holds no whole number of periods of {f:g} Hz")
    if not 2 * min(f1, f2) > max(f1, f2):
        raise InputError(f"the tones {f1:g} and {f2:g} Hz put 2f1 - f2 at or below zero")

    rows, notes = [], []
    for level, tag, path in level_files(folder):
        t, vec = read_wrdata(path, "time", {"v(load)": "real"})
        check_tone_run(path, level, t)
        p = spectrum_dbm(t, vec["v(load)"], window, max(f1, f2), path)
        fundamental, im3, floor = tone_powers(p, f1, f2, window)
        rows.append(ToneLevel(level, tag, level + (fundamental - im3) / 2, im3, im3 - floor))

        # Name the larger product
        lower, upper = im3_products(p, f1, f2, window)
        larger, frequency = ("2f2 - f1", 2 * f2 - f1) if upper > lower else ("2f1 - f2", 2 * f1 - f2)
        notes.append(f"{path.name}: IM3 from {larger} at {frequency / 1e9:g} GHz, "
                     f"{abs(upper - lower):.2f} dB above the other product")

    # Check slope and floor
    low, next_low = rows[:2]
    slope = (next_low.im3 - low.im3) / (next_low.pin - low.pin)
    broken = []
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        broken.append(f"IM3 slope {slope:.3f} between {low.pin:g} and {next_low.pin:g} dBm is "
                      f"outside {SLOPE_RANGE[0]} to {SLOPE_RANGE[1]}")
    for row in rows:
        if not row.margin >= MIN_FLOOR_MARGIN:
            broken.append(f"IM3 at {row.pin:g} dBm stands {row.margin:.1f} dB above the numerical "
                          f"floor, {MIN_FLOOR_MARGIN:g} dB needed")
    if broken:
        raise InputError("; ".join(broken))

    figures = {"iip3_dbm": min(row.iip3 for row in rows), "im3_slope": slope}
    figures.update({f"iip3_{row.tag}_dbm": row.iip3 for row in rows})
    figures["floor_margin_db"] = min(row.margin for row in rows)
    return figures, notes


# Start-up

SETTLE_BAND = 0.01
MIN_RING_SAMPLES = 20


def mean_over(t: np.ndarray, y: np.ndarray, start: float) -> float:
    """Time-weighted mean of y from start to the end, linear between samples"""
    inside = t > start
    tt = np.concatenate([[start], t[inside]])
    yy = np.concatenate([[np.interp(start, t, y)], y[inside]])
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2 / (tt[-1] - tt[0]))


def settle_time(t: np.ndarray, i: np.ndarray, i_op: float, t0: float) -> float | None:
    """Time after t0 from which i stays within SETTLE_BAND of i_op, or None if it never does"""
    half = SETTLE_BAND * abs(i_op)

    # Start one sample before t0 to avoid missing a crossing just after it
    after = np.arange(max(np.searchsorted(t, t0, side="right") - 1, 0), len(t))
    outside = after[np.abs(i[after] - i_op) > half]
    if len(outside) == 0:
        return 0.0
    j = outside[-1]
    if j == len(t) - 1:
        return None

    # Interpolate the last entry into the band
    edge = i_op + math.copysign(half, i[j] - i_op)
    crossing = t[j] + (edge - i[j]) / (i[j + 1] - i[j]) * (t[j + 1] - t[j])
    return max(crossing - t0, 0.0)


def startup(folder: Path, ramp: float) -> tuple[Figures, list[str]]:
    op_path, tran_path = folder / "startup_op.txt", folder / "startup_tran.txt"

    # The scale of an op plot is whatever node ngspice picked first, so its name is not checked.
    _, op = read_wrdata(op_path, None, {"i(vdd)": "real"}, min_rows=1)
    if len(op["i(vdd)"]) != 1:
        raise InputError(f"{op_path}: {len(op['i(vdd)'])} rows, exactly 1 expected")
    i_op = -op["i(vdd)"][0]
    if not i_op > 0:
        raise InputError(f"{op_path}: the supply delivers {i_op:g} A at the operating point")

    # Read the transient and hold it to the deck's stop time
    t, vec = read_wrdata(tran_path, "time", {"i(vdd)": "real", "v(vdd)": "real", "v(out)": "real"})
    run_path = tran_path.with_suffix(".run")
    require_stop(tran_path, t, read_printed(run_path, ("tstop",))["tstop"], run_path)
    idd, end = -vec["i(vdd)"], t[-1]
    if end - 1e-6 < ramp:
        raise InputError(f"{tran_path}: the run ends at {end:g} s, before the ramp {ramp:g} s + 1 us")
    last = t >= end - 100e-9
    if last.sum() < MIN_RING_SAMPLES:
        raise InputError(f"{tran_path}: {last.sum()} samples in the last 100 ns, "
                         f"{MIN_RING_SAMPLES} needed (limit the time step)")

    settle = settle_time(t, idd, i_op, ramp)
    if settle is None:
        raise InputError(f"{tran_path}: the supply current never settles within "
                         f"{SETTLE_BAND:.0%} of {i_op:g} A before the end of the run")

    out = vec["v(out)"][last]
    return {
        "power_mw": 1e3 * mean_over(t, vec["v(vdd)"] * idd, end - 1e-6),
        "settle_us": 1e6 * settle,
        "ring_mv": 1e3 * (out.max() - out.min()),
        "idd_op_ma": 1e3 * i_op,
    }, []


# Loop gain

def tian_loop_gain(v1: np.ndarray, i1: np.ndarray, v2: np.ndarray, i2: np.ndarray) -> np.ndarray:
    """Tian loop gain from the voltage (1) and current (2) injection runs, near +A for negative feedback"""
    x = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    with np.errstate(divide="ignore", invalid="ignore"):
        return x / (1 - x)


def anchored_phase(gain: np.ndarray) -> np.ndarray:
    """Unwrapped phase in degrees, placed in (-180, 180] where |gain| is highest

    An AC-coupled loop leads by up to 90 degrees for each corner below the band,
    so the sweep's first point is no reference for it."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    peak = int(np.argmax(db20(gain)))
    return phase + 180 - np.mod(180 - phase[peak], 360) - phase[peak]


def log_crossing(f: np.ndarray, j: int, a: float) -> float:
    """Frequency a fraction a of the way from f[j] to f[j + 1] in log frequency"""
    return float(10 ** ((1 - a) * np.log10(f[j]) + a * np.log10(f[j + 1])))


def phase_margins(f: np.ndarray, gain: np.ndarray) -> list[tuple[float, float]]:
    """(frequency, margin in degrees) at each 0 dB crossing of |gain|, up or down

    The margin is 180 - |phase| in the phase of anchored_phase, so a lag past 180 degrees
    from the peak gives a negative margin. Crossings are interpolated in log frequency."""
    mag, phase = db20(gain), anchored_phase(gain)
    above = mag >= 0
    margins = []
    for j in np.flatnonzero(above[:-1] != above[1:]):
        a = mag[j] / (mag[j] - mag[j + 1])
        margins.append((log_crossing(f, j, a), float(180 - abs((1 - a) * phase[j] + a * phase[j + 1]))))
    return margins


def gain_margins(f: np.ndarray, gain: np.ndarray) -> list[tuple[float, float]]:
    """(frequency, margin in dB) at each crossing of 180 degrees by the phase of anchored_phase

    The margin is 0 dB less |gain| there, interpolated in log frequency as phase_margins does."""
    mag, phase = db20(gain), anchored_phase(gain)

    # Count every odd multiple of 180 degrees, since a lag past 540 crosses the negative real axis again
    turn = np.ceil((phase - 180) / 360)
    margins = []
    for j in np.flatnonzero(turn[:-1] != turn[1:]):
        for k in range(int(min(turn[j], turn[j + 1])), int(max(turn[j], turn[j + 1]))):
            a = (phase[j] - (180 + 360 * k)) / (phase[j] - phase[j + 1])
            margins.append((log_crossing(f, j, a), float(-((1 - a) * mag[j] + a * mag[j + 1]))))
    return margins


def nearest_180(gain: np.ndarray) -> tuple[int, float]:
    """(index, phase) where the phase of anchored_phase lies nearest +-180 degrees"""
    phase = anchored_phase(gain)
    j = int(np.argmax(np.abs(phase)))
    return j, float(phase[j])


LOOP_VECTORS = ("v1", "i1", "v2", "i2")
LOOPS = {
    "vv": "V-V loop, N2 closed",
    "n2": "N2 loop, V-V closed",
    "vv_alone": "V-V loop, N2 open",
    "n2_alone": "N2 loop, V-V open",
}


def loop(folder: Path) -> tuple[Figures, list[str]]:
    figures: Figures = {}
    margins, gains, peaks, lows, nearest, notes = {}, {}, {}, {}, {}, []

    # Read every loop
    for tag in LOOPS:
        path = folder / f"loop_{tag}.txt"
        f, vec = read_wrdata(path, "frequency", {n: "complex" for n in LOOP_VECTORS})
        require_span(path, f, *WIDE, "Hz")
        require_density(path, f, *WIDE, per_decade=20)
        keep = within(f, *WIDE)
        f, gain = f[keep], tian_loop_gain(*(vec[n][keep] for n in LOOP_VECTORS))
        margins[tag] = [pm for _, pm in phase_margins(f, gain)]
        gains[tag] = [gm for _, gm in gain_margins(f, gain)]
        peaks[tag], lows[tag] = db20(gain).max(), db20(gain).min()
        j, phase = nearest_180(gain)
        nearest[tag] = (float(db20(gain[j])), float(f[j]), phase)

    # A loop below 0 dB everywhere cannot encircle -1, so it is stable by its peak's distance from 0 dB.
    # One above 0 dB over the whole sweep crosses outside it and cannot be judged.
    for tag, label in LOOPS.items():
        if margins[tag]:
            figures[f"pm_{tag}_deg"] = min(margins[tag])
        elif peaks[tag] < 0:
            figures[f"peak_margin_{tag}_db"] = -peaks[tag]
            notes.append(f"{label}: never crosses 0 dB from 10 MHz to 10 GHz (peak {peaks[tag]:.2f} dB)")
        else:
            raise InputError(f"{label}: stays above 0 dB from 10 MHz to 10 GHz (lowest "
                             f"{lows[tag]:.2f} dB), so its crossings lie outside the sweep")
        if gains[tag]:
            figures[f"gm_{tag}_db"] = min(gains[tag])

    # Take the lowest margin, or 180 degrees if no loop crosses
    crossings = sum(margins.values(), [])
    if crossings:
        figures["pm_deg"] = min(crossings)
    else:
        figures["pm_deg"] = 180.0
        notes.append("no loop crosses 0 dB, pm_deg is 180; peaks "
                     + ", ".join(f"{tag} {peaks[tag]:.2f} dB" for tag in LOOPS))

    # Take the lowest gain margin over every 180 degree crossing
    # With no crossing the margin is unbounded, so the loop that comes nearest -1 is printed
    # instead of a sentinel, and a note says so.
    turns = sum(gains.values(), [])
    if turns:
        figures["gain_margin_db"] = min(turns)
    else:
        tag = max(LOOPS, key=lambda name: nearest[name][0])
        mag, frequency, phase = nearest[tag]
        figures["gain_margin_db"] = -mag
        notes.append(f"no loop's phase reaches 180 degrees from 10 MHz to 10 GHz, so gain_margin_db "
                     f"is 0 dB less the highest |T| of any loop where its phase comes nearest 180 degrees "
                     f"({tag}, {mag:.2f} dB at {frequency / 1e9:.3g} GHz, phase {phase:.1f} degrees)")
    for tag in LOOPS:
        figures[f"peak_{tag}_db"] = peaks[tag]
        figures[f"crossings_{tag}"] = len(margins[tag])
    return figures, notes


# Command line

def positive(text: str) -> float:
    value = float(text)
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


DESCRIPTION = (
    "Print the figures of an elkloop bench as 'name = value' lines, all of them or none. "
    "The files are read from --dir, else from $SIGNOFF_DIR, and must be written by ngspice "
    "wrdata after 'set wr_singlescale', 'set wr_vecnames' and 'option numdgt=12'. "
    "A broken input or rule prints a message on stderr and exits with status 1.")

BENCH_FILES = {
    "sparam": "Reads sparam_band.txt (sp lin 201 0.5g 2.5g, steps of at most 10 MHz) and "
              "sparam_wide.txt (sp dec 50 10meg 10g), each written by "
              "'wrdata FILE s_1_1 s_2_1 s_1_2 s_2_2' with 50 ohm ports. "
              "mu_min is taken over the wide file.",
    "noise": "Reads noise.txt, written by 'wrdata noise.txt inoise_spectrum' after "
             "'setplot noise1', over 0.5 to 2.5 GHz with at least 10 points a decade. "
             "The source and load resistors must be noisy=0.",
    "twotone": "Reads twotone_m45.txt, twotone_m40.txt and so on (m45 is -45 dBm available "
               "per tone), each written by 'wrdata FILE v(load)' after tran and linearize, and "
               "beside each a twotone_m45.run from 'print tstop tone1 tone2 > FILE': the tran "
               "stop time and the open-circuit amplitude of each 50 ohm tone source. Each record "
               "must end at tstop, and each amplitude must give the name's level within 0.01 dB. "
               "IM3 is the larger of 2f1 - f2 and 2f2 - f1. Its slope between the two lowest "
               "levels must lie in 2.7 to 3.3, and it must stand at least 20 dB above the "
               "numerical floor at every level.",
    "startup": "Reads startup_op.txt ('wrdata startup_op.txt i(vdd)' after op), "
               "startup_tran.txt ('wrdata startup_tran.txt i(vdd) v(vdd) v(out)' after tran) "
               "and startup_tran.run ('print tstop > startup_tran.run', the tran stop time). "
               "The transient must end at tstop and last the ramp plus 1 us, with at least 20 "
               "samples in the last 100 ns.",
    "loop": "Reads loop_vv.txt (V-V loop, N2 closed), loop_n2.txt (N2 loop, V-V closed), "
            "loop_vv_alone.txt (V-V loop, N2 open) and loop_n2_alone.txt (N2 loop, V-V open), "
            "each written by 'wrdata FILE v1 i1 v2 i2'. "
            "v1 and i1 are v(x) and i(vprobe) of the voltage injection run, v2 and i2 those "
            "of the current injection run. The probe is vprobe from x to y with iprobe "
            "from ground into x. "
            "Every file covers 10 MHz to 10 GHz with at least 20 points a decade. "
            "pm_deg is the lowest margin over every crossing, or 180 if no loop crosses. "
            "A loop below 0 dB throughout prints peak_margin_<tag>_db, its peak's distance below "
            "0 dB, and one above 0 dB throughout is refused. gain_margin_db is the lowest of 0 dB "
            "less |T| where a loop's phase crosses 180 degrees. If no phase does, it is 0 dB less "
            "the highest |T| where a loop's phase comes nearest 180 degrees, and a note says so. "
            "Each phase is placed in (-180, 180] where its |T| peaks.",
}


def parser() -> argparse.ArgumentParser:
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, help="folder of the data files (default: $SIGNOFF_DIR)")
    main_parser = argparse.ArgumentParser(prog="python -m elkloop.measure", description=DESCRIPTION)
    benches = main_parser.add_subparsers(dest="bench", required=True, metavar="BENCH")

    def bench(name: str, summary: str) -> argparse.ArgumentParser:
        return benches.add_parser(name, parents=[common], help=summary, description=BENCH_FILES[name])

    bench("sparam", "S-parameters and stability")
    bench("noise", "noise figure").add_argument(
        "--rs", type=positive, default=50.0, help="source resistance, ohm (50)")
    tones = bench("twotone", "IIP3 from two tones")
    tones.add_argument("--f1", type=positive, default=1.45e9, help="first tone, Hz (1.45e9)")
    tones.add_argument("--f2", type=positive, default=1.55e9, help="second tone, Hz (1.55e9)")
    tones.add_argument("--window", type=positive, default=20e-9,
                       help="analysis window, s (20e-9), a whole number of periods of both tones")
    bench("startup", "power-up transient").add_argument(
        "--ramp", type=positive, default=100e-9, help="supply ramp time, s (100e-9)")
    bench("loop", "loop gain by Tian's method")
    return main_parser


def run(args: argparse.Namespace, folder: Path) -> tuple[Figures, list[str]]:
    if args.bench == "sparam":
        return sparam(folder)
    if args.bench == "noise":
        return noise(folder, args.rs)
    if args.bench == "twotone":
        return twotone(folder, args.f1, args.f2, args.window)
    if args.bench == "startup":
        return startup(folder, args.ramp)
    return loop(folder)


def print_figures(prefix: str, compute: Callable[[], tuple[Figures, list[str]]]) -> int:
    """Print every figure as 'name = value', or none and the reason on stderr"""
    try:
        figures, notes = compute()
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise InputError(f"not finite: {', '.join(bad)}")
    except InputError as err:
        print(f"{prefix}: {err}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"{prefix}: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value if isinstance(value, int) else repr(float(value))}")
    return 0


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    prefix = f"elkloop.measure {args.bench}"

    # Find the data folder
    folder = args.dir or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None or not folder.is_dir():
        print(f"{prefix}: no data folder (give --dir or SIGNOFF_DIR; got {folder})", file=sys.stderr)
        return 1

    return print_figures(prefix, lambda: run(args, folder))


if __name__ == "__main__":
    sys.exit(main())
