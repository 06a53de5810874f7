"""Noise shares of the elkloop LNA"""
from __future__ import annotations

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

import numpy as np

from elkloop.measure import excess_noise_factor
from elkloop.wrdata import InputError, parse_rows, read_text, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/elkloop.toml"
CORNER = "ss_hot_low"
BENCH = "noise"
RS = 50.0
FREQUENCIES = (1.5e9, 2.5e9)
SWEEP = "lin 41 0.5g 2.5g 1"
VECTORS = "shares.txt"
SUM_TOLERANCE = 0.01
UNMAPPED_LIMIT = 1e-3
CORE_PATH = "xdut.xcore.xcore"
PASSIVES_PATH = "xdut.xcore.xpassives"
UNNAMED = "net_*"

# Elements of the LNA by the nets of their extracted devices
# fet nets are drain gate source, and drain and source may be swapped. res nets are the
# two ends in either order. An inductor is named by its instance in lna_passives.
# Nets inside a leaf carry the leaf's instance name (xn2_d3), and net_* is a net that
# extraction left unnamed, such as the joint of the two Rbx legs.
ELEMENTS = (
    ("M1", "M1", "fet", "d1 g1 s1"),
    ("M2", "M2", "fet", "sense g2 s2"),
    ("M3", "M3", "fet", "xn2_d3 g3 xn2_s3"),
    ("M5", "bias", "fet", "iref iref xbias_s5"),
    ("M4", "N2 other", "fet", "xbias_vb3 xbias_vb3 xbias_s4"),
    ("MD", "other", "fet", "vss vss vss"),
    ("R1", "R1", "res", "s1 vss"),
    ("R2", "R2", "res", "fbv xfb_mid"),
    ("Rpd", "Rpd", "res", "pd in"),
    ("Rlg", "Rlg", "res", "x g2"),
    ("Rload", "Rload", "res", "sense pk"),
    ("Rso", "Rso", "res", "sense out"),
    ("Rx", "Rx", "res", "xn2_s3 vss"),
    ("Rd3", "Rd3", "res", "vdd net_* @*5p73"),
    ("Rd3", "Rd3", "res", "net_* net_* @*5p73"),
    ("Rd3", "Rd3", "res", "net_* xn2_d3"),
    ("Rg3", "N2 other", "res", "xn2_gc3 g3"),
    ("Rg2", "bias", "res", "g2 vdd"),
    ("Rb1", "bias", "res", "iref g1"),
    ("Rb3", "N2 other", "res", "xbias_vb3 g3"),
    ("R4", "N2 other", "res", "vdd net_* @*1p41"),
    ("R4", "N2 other", "res", "net_* net_* @*1p41"),
    ("R4", "N2 other", "res", "net_* xbias_vb3"),
    ("Rx4", "N2 other", "res", "xbias_s4 vss"),
    ("Rbx", "bias", "res", "xbias_s5 net_*"),
    ("Rbx", "bias", "res", "net_* vss"),
    ("Lb", "Lb", "inductor", "xlb"),
    ("Ld", "Ld", "inductor", "xld"),
    ("Lg", "Lg", "inductor", "xlg"),
    ("Lpk", "Lpk", "inductor", "xlpk"),
    ("Lpd", "Lpd", "inductor", "xlpd"),
)
GROUPS = ("M1", "M2", "M3", "Rx", "Rd3", "N2 other", "Rlg", "R1", "R2", "Rload", "Rso", "Rpd",
          "Lb", "Ld", "Lg", "Lpk", "Lpd", "bias", "other")


class SimulationError(Exception):
    """A simulation or build step that failed or left no result"""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    nets: tuple[str, ...]


@dataclass(frozen=True)
class Share:
    device: Device
    element: str | None
    group: str
    power: float
    fraction: float
    part: float


@dataclass(frozen=True)
class Point:
    frequency: float
    f_minus_1: float
    shares: tuple[Share, ...]

    def groups(self) -> dict[str, float]:
        parts = dict.fromkeys(GROUPS, 0.0)
        for share in self.shares:
            parts[share.group] += share.part
        return parts

    @property
    def nf_db(self) -> float:
        return 10 * np.log10(1 + self.f_minus_1)


@dataclass(frozen=True)
class Column:
    label: str
    revision: str
    source: str
    corner: str
    setting: str
    points: dict[float, Point]

    @property
    def heading(self) -> str:
        return f"{self.label} ({self.revision}) at {self.corner}"


def progress(text: str) -> None:
    print(f"noise-shares: {text}", flush=True)


# Extracted netlist

def device_kind(model: str) -> str:
    name = model.lower()
    if "fet" in name:
        return "fet"
    if "res" in name:
        return "res"
    if "cap" in name:
        return "cap"
    return "other"


def read_extracted(path: Path, cell: str = "lna_core") -> dict[str, Device]:
    """Devices of one subcircuit of an extracted netlist, by lower-case instance name"""
    text = read_text(path, "line")

    # Join continuation lines
    lines: list[str] = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Find the subcircuit
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise InputError(f"{path}: {len(starts)} definitions of .subckt {cell}, expected 1")

    # Read its devices
    devices: dict[str, Device] = {}
    for number, line in enumerate(lines[starts[0] + 1:], start=starts[0] + 2):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            return devices
        if fields[0].startswith("."):
            raise InputError(f"{path}, line {number}: '{fields[0]}' inside .subckt {cell}")
        positional = [field for field in fields[1:] if "=" not in field]
        letter = fields[0][0].lower()
        if letter == "x" and len(positional) >= 2:
            model, nets = positional[-1], tuple(positional[:-1])
        elif letter == "m" and len(positional) >= 5:
            model, nets = positional[4], tuple(positional[:4])
        elif letter in "rcl" and len(positional) >= 3:
            model, nets = {"r": "resistor", "c": "capacitor", "l": "inductor"}[letter], tuple(positional[:2])
        else:
            raise InputError(f"{path}, line {number}: cannot read the device line '{line.strip()}'")
        name = fields[0].lower()
        if name in devices:
            raise InputError(f"{path}, line {number}: {fields[0]} is given twice")
        devices[name] = Device(fields[0], model, device_kind(model), tuple(net.lower() for net in nets))
    raise InputError(f"{path}: .subckt {cell} has no .ends")


def element_of(device: Device, elements=ELEMENTS) -> tuple[str, str] | None:
    """Element and group whose nets the device matches, or None"""
    found = set()
    for element, group, kind, nets in elements:
        pattern = nets.lower().split()
        if kind != device.kind or kind not in ("fet", "res"):
            continue

        # Tell series legs of equal nets apart by their model, given after an @
        if pattern[-1].startswith("@"):
            if not fnmatchcase(device.model.lower(), pattern.pop()[1:]):
                continue
        terminals = device.nets[:3] if kind == "fet" else device.nets[:2]
        orders = (terminals, terminals[::-1])
        if any(len(order) == len(pattern) and all(fnmatchcase(net, glob) for net, glob in zip(order, pattern))
               for order in orders):
            found.add((element, group))
    if len(found) > 1:
        raise InputError(f"device {device.name} ({' '.join(device.nets)}) matches "
                         f"{' and '.join(sorted(element for element, _ in found))}")
    return found.pop() if found else None


def inductor_of(instance: str, elements=ELEMENTS) -> tuple[str, str] | None:
    for element, group, kind, nets in elements:
        if kind == "inductor" and nets.lower() == instance:
            return element, group
    return None


# Noise vectors

def read_vectors(path: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Scale and every vector of a file written by 'wrdata FILE all' after set wr_vecnames"""
    text = read_text(path, "row")
    lines = text.split("\n")[:-1]
    header = lines[0].split()
    if len(header) < 2 or header[0] != "frequency":
        raise InputError(f"{path}: header begins '{' '.join(header[:2])}', expected the frequency scale")

    data = parse_rows(path, lines[1:], len(header), names=header)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise InputError(f"{path}: the frequency column does not increase")

    # Split the columns, where a repeated name must repeat its values
    vectors: dict[str, np.ndarray] = {}
    for index, name in enumerate(header):
        if name in vectors and not np.array_equal(vectors[name], data[:, index]):
            raise InputError(f"{path}: vector {name} is given twice with different values")
        vectors[name] = data[:, index]
    return data[:, 0], vectors


def source_vectors(names) -> list[str]:
    """Each noise source's total, leaving out its parts (name.id, name_thermal)"""
    noise = {name for name in names if name.startswith("onoise") and name != "onoise_spectrum"}
    totals = []
    for name in sorted(noise):
        cuts = [index for index, char in enumerate(name) if char in "._"]
        if not any(name[:cut] in noise for cut in cuts):
            totals.append(name)
    return totals


def source_device(vector: str, extracted: dict[str, Device], elements=ELEMENTS) -> tuple[Device, tuple[str, str] | None]:
    """Device that a noise vector belongs to, and its element and group"""
    match = re.fullmatch(r"onoise[._]([a-z]+)\.(.+)", vector)
    if not match:
        raise InputError(f"noise vector {vector} does not read onoise.<type>.<path>")
    path = match[2]

    # Extracted core device
    if path.startswith(CORE_PATH + "."):
        instance = path[len(CORE_PATH) + 1:].split(".")[0]
        if instance not in extracted:
            raise InputError(f"noise vector {vector} names {instance}, which the extracted netlist lacks")
        device = extracted[instance]
        return device, element_of(device, elements)

    # Inductor loss, by instance
    if path.startswith(PASSIVES_PATH + "."):
        rest = path[len(PASSIVES_PATH) + 1:]
        instance = rest.split(".")[0]
        kind = "res" if match[1] == "r" else "other"
        return Device(rest, "resistor" if kind == "res" else match[1], kind, ()), inductor_of(instance, elements)
    return Device(path, match[1], "other", ()), None


def pick(path: Path, frequency: np.ndarray, at: float) -> int:
    rows = np.flatnonzero(np.abs(frequency - at) <= 1e-6 * at)
    if len(rows) != 1:
        raise InputError(f"{path}: {len(rows)} rows at {at / 1e9:g} GHz, expected 1")
    return int(rows[0])


def require_unnamed_nets(extracted: dict[str, Device], elements=ELEMENTS) -> None:
    """Refuse an unnamed net shared by devices of different elements or by an unmapped one

    A net_* pattern would otherwise take a new device that only sits beside Rbx."""
    owners: dict[str, set[str | None]] = {}
    for device in extracted.values():
        if device.kind not in ("fet", "res"):
            continue
        mapped = element_of(device, elements)
        terminals = device.nets[:3] if device.kind == "fet" else device.nets[:2]
        for net in terminals:
            if fnmatchcase(net, UNNAMED):
                owners.setdefault(net, set()).add(mapped[0] if mapped else None)
    for net, elements_on_net in sorted(owners.items()):
        if len(elements_on_net) != 1 or None in elements_on_net:
            names = sorted(element or "an unmapped device" for element in elements_on_net)
            raise InputError(f"unnamed net {net} joins {', '.join(names)}; name the net or "
                             f"add a row for its devices to ELEMENTS in elkloop/noise_shares.py")


def analyse(vectors_path: Path, cells_path: Path, frequencies=FREQUENCIES, rs: float = RS,
            elements=ELEMENTS) -> dict[float, Point]:
    """Shares of F - 1 by device and element at each frequency"""
    frequency, vectors = read_vectors(vectors_path)
    extracted = read_extracted(cells_path)
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise InputError(f"{vectors_path}: no vector {name}")
    require_unnamed_nets(extracted, elements)

    # Sum each device's sources
    sources = source_vectors(vectors)
    if not sources:
        raise InputError(f"{vectors_path}: no device noise vectors (onoise.<type>.<device>)")
    devices: dict[str, tuple[Device, tuple[str, str] | None]] = {}
    powers: dict[str, np.ndarray] = {}
    for vector in sources:
        device, mapped = source_device(vector, extracted, elements)
        devices[device.name] = (device, mapped)
        powers[device.name] = powers.get(device.name, 0) + vectors[vector] ** 2

    # Require a vector for every noisy device of the core
    found = {device.name for device, _ in devices.values()}
    missing = [device.name for device in extracted.values()
               if device.kind in ("fet", "res") and device.name not in found]
    if missing:
        raise InputError(f"{vectors_path}: no noise vector for {', '.join(missing[:8])}"
                         f"{' and more' if len(missing) > 8 else ''} of {cells_path.name}")

    points = {}
    for at in frequencies:
        row = pick(vectors_path, frequency, at)
        label = f"{at / 1e9:g} GHz"
        total = vectors["onoise_spectrum"][row] ** 2
        f_minus_1 = float(excess_noise_factor(vectors["inoise_spectrum"][row], rs))
        if not total > 0 or not f_minus_1 > 0:
            raise InputError(f"{vectors_path}: no output noise at {label}")

        # Require noise from every resistor
        resistors = [name for name, (device, _) in devices.items() if device.kind == "res"]
        silent = [name for name in resistors if not powers[name][row] > 0]
        if not resistors:
            raise InputError(f"{vectors_path}: no resistor makes noise at {label}")
        if silent:
            raise InputError(f"{vectors_path}: resistors without noise at {label}: {', '.join(silent[:8])}"
                             f"{' and more' if len(silent) > 8 else ''}")

        # Require the devices to add up to the total
        added = sum(power[row] for power in powers.values())
        if abs(added - total) > SUM_TOLERANCE * total:
            raise InputError(f"{vectors_path}: at {label} the devices add up to {added / total:.4f} "
                             f"of the total output noise power, more than {SUM_TOLERANCE:.0%} off")

        # Share F - 1 by power
        shares = []
        for name, (device, mapped) in devices.items():
            fraction = powers[name][row] / total
            if mapped is None and fraction > UNMAPPED_LIMIT:
                nets = f" ({' '.join(device.nets)})" if device.nets else ""
                raise InputError(f"{vectors_path}: at {label}, {device.name}{nets} makes "
                                 f"{fraction:.2%} of the output noise and belongs to no element; "
                                 f"add a row for it to ELEMENTS in elkloop/noise_shares.py")
            group = mapped[1] if mapped else "other"
            if group not in GROUPS:
                raise InputError(f"element {mapped[0]} is in group {group}, which is not one of {', '.join(GROUPS)}")
            shares.append(Share(device, mapped[0] if mapped else None, group,
                                powers[name][row], fraction, fraction * f_minus_1))
        points[at] = Point(float(frequency[row]), f_minus_1, tuple(shares))
    return points


# Trial runs

def trial_deck(deck: str, source: Path) -> str:
    """The run's deck with the sweep that keeps every device's noise, and every vector written"""
    lines = deck.split("\n")
    noise = [index for index, line in enumerate(lines) if re.match(r"\s*noise\s", line, re.IGNORECASE)]
    plots = [index for index, line in enumerate(lines) if re.fullmatch(r"\s*setplot\s+noise1\s*", line)]
    if len(noise) != 1 or len(plots) != 1:
        raise InputError(f"{source}: {len(noise)} noise lines and {len(plots)} 'setplot noise1' lines, expected 1 each")
    fields = lines[noise[0]].split()
    if len(fields) < 3:
        raise InputError(f"{source}: noise line '{lines[noise[0]].strip()}' has no output and source")
    lines[noise[0]] = f"noise {fields[1]} {fields[2]} {SWEEP}"
    lines.insert(plots[0] + 1, f"wrdata {VECTORS} all")
    return "\n".join(lines)


def run_trial(sim_dir: Path, corner: str, trial_dir: Path) -> tuple[Path, Path, str]:
    """Rerun the noise deck of a signoff sim folder with every device's noise kept"""
    run_dir = sim_dir / "spec" / BENCH / corner
    init_dir = sim_dir / "spice"
    for path in (run_dir / "run.sp", run_dir / "cells.spice", init_dir / ".spiceinit"):
        if not path.is_file():
            raise SimulationError(f"{path}: missing, so signoff sim left no run to repeat")
    deck = read_text(run_dir / "run.sp", "line")
    corner_line = deck.split("\n")[0]
    if not corner_line.startswith("* run at "):
        raise InputError(f"{run_dir / 'run.sp'}: title '{corner_line}' does not name the corner")

    # Copy the deck with its cells
    if trial_dir.exists():
        shutil.rmtree(trial_dir)
    trial_dir.mkdir(parents=True)
    (trial_dir / "run.sp").write_text(trial_deck(deck, run_dir / "run.sp"))
    shutil.copy(run_dir / "cells.spice", trial_dir / "cells.spice")

    # Run ngspice with the run's own start-up file, which sets its compatibility mode
    env = {**os.environ, "SPICE_USERINIT_DIR": str(init_dir.resolve())}
    log = trial_dir / "run.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=trial_dir, env=env, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=1800)
        except (OSError, subprocess.TimeoutExpired) as err:
            raise SimulationError(f"ngspice on {trial_dir / 'run.sp'} did not finish ({err})") from None
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if done.returncode != 0 or errors or "aborted" in text.lower():
        detail = errors[0] if errors else f"exit status {done.returncode}"
        raise SimulationError(f"ngspice failed on {trial_dir / 'run.sp'} ({detail}); see {log}")
    if not (trial_dir / VECTORS).is_file():
        raise SimulationError(f"ngspice wrote no {trial_dir / VECTORS}; see {log}")
    return trial_dir / VECTORS, trial_dir / "cells.spice", corner_line[len("* run at "):]


def require_same_run(points: dict[float, Point], vectors_path: Path, noise_path: Path) -> None:
    """Compare F - 1 of the trial with the noise.txt of the signoff run it repeats"""
    frequency, vectors = read_wrdata(noise_path, "frequency", {"inoise_spectrum": "real"})
    for at, point in points.items():
        row = pick(noise_path, frequency, at)
        f_minus_1 = float(excess_noise_factor(vectors["inoise_spectrum"][row], RS))
        if abs(f_minus_1 - point.f_minus_1) > 1e-6 * f_minus_1:
            raise InputError(f"{vectors_path}: F - 1 at {at / 1e9:g} GHz is {point.f_minus_1:.6g}, "
                             f"the signoff run gives {f_minus_1:.6g} in {noise_path}")


def signoff_sim(config: str, corner: str, out: Path, cwd: Path) -> None:
    command = ["signoff", "sim", config, BENCH, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out.resolve())]
    progress(f"{' '.join(command)} (in {cwd})")
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise SimulationError(f"signoff sim did not finish ({err})") from None
    for line in (done.stdout + done.stderr).splitlines():
        print(f"  {line}", flush=True)

    # A missed row exits 1 but leaves a complete run, which the trial repeats and checks
    if done.returncode not in (0, 1) or not (out / "spec" / BENCH / corner / "run.sp").is_file():
        raise SimulationError(f"signoff sim {BENCH} at {corner} failed (exit status {done.returncode})")


def column(label: str, revision: str, source: str, corner: str, out: Path) -> Column:
    start = time.monotonic()
    signoff_sim(CONFIG, corner, out / "sim", ROOT)
    progress(f"{label}: rerunning the noise deck with every device's noise kept")
    vectors_path, cells_path, corner_text = run_trial(out / "sim", corner, out / "trial")
    points = analyse(vectors_path, cells_path)
    require_same_run(points, vectors_path, out / "sim" / "spec" / BENCH / corner / "noise.txt")
    for at, point in points.items():
        progress(f"{label}: F - 1 = {point.f_minus_1:.4f} (NF {point.nf_db:.3f} dB) at {at / 1e9:g} GHz, "
                 f"{len(point.shares)} devices")

    # List the devices of no element, each below the limit
    unmapped = {share.device.name: share for point in points.values() for share in point.shares
                if share.element is None}
    for name, share in sorted(unmapped.items()):
        largest = max(point_share.fraction for point in points.values() for point_share in point.shares
                      if point_share.device.name == name)
        progress(f"{label}: note: {name} ({' '.join(share.device.nets) or share.device.model}) belongs to "
                 f"no element and makes at most {largest:.3%} of the output noise, counted as other")
    progress(f"{label}: done in {time.monotonic() - start:.0f} s")
    return Column(label, revision, source, corner, corner_text, points)


# Source state

def git(*arguments: str) -> str:
    try:
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as err:
        detail = getattr(err, "stderr", "") or str(err)
        raise SimulationError(f"git {' '.join(arguments)} failed: {detail.strip()}") from None


# Table and CSV

def table(columns: list[Column], frequencies=FREQUENCIES) -> str:
    """Group shares side by side as a reStructuredText simple table, with a lead paragraph"""
    first = max(len("NF (dB)"), *(len(group) for group in GROUPS))
    cells = len(frequencies) * 2
    longest = max(len(col.heading) for col in columns)
    width = max(7, -(-(longest - 2 * (cells - 1)) // cells))

    # Body rows
    rows = []
    for group in GROUPS:
        row = [group]
        for col in columns:
            for at in frequencies:
                point = col.points[at]
                part = point.groups()[group]
                row += [f"{100 * part / point.f_minus_1:.1f}", f"{part:.3f}"]
        rows.append(row)
    total, nf = ["Total"], ["NF (dB)"]
    for col in columns:
        for at in frequencies:
            total += ["100.0", f"{col.points[at].f_minus_1:.3f}"]
            nf += ["", f"{col.points[at].nf_db:.2f}"]
    rows += [total, nf]

    # Header rows with spans
    span = cells * width + (cells - 1) * 2
    pair = 2 * width + 2
    border = "  ".join(["=" * first] + ["=" * width] * (cells * len(columns)))
    lines = [border,
             "  ".join(["\\".ljust(first)] + [col.heading.ljust(span) for col in columns]).rstrip(),
             "  ".join(["-" * first] + ["-" * span] * len(columns)),
             "  ".join(["\\".ljust(first)] + [f"{at / 1e9:g} GHz".ljust(pair)
                                              for _ in columns for at in frequencies]).rstrip(),
             "  ".join(["-" * first] + ["-" * pair] * (len(columns) * len(frequencies))),
             "  ".join(["Group".ljust(first)] + ["Share".rjust(width), "F - 1".rjust(width)]
                       * (len(columns) * len(frequencies))),
             border]
    for row in rows:
        lines.append("  ".join([row[0].ljust(first)] + [cell.rjust(width) for cell in row[1:]]).rstrip())
    lines.append(border)

    # Lead paragraph
    # F - 1 is kept on one line, because a wrapped line that starts with "- " reads as a list.
    lead = (f"Shares of F - 1 by element on the extracted core at "
            f"{' and '.join(f'{at / 1e9:g} GHz' for at in frequencies)} (``make noise-shares``). "
            + " ".join(f"{col.label} is {col.source}, at {col.corner} ({col.setting})." for col in columns)
            + " Share is the group's part of F - 1 in percent, and the F - 1 column gives that part itself.")
    text = textwrap.fill(lead.replace("F - 1", "F\u00a0-\u00a01"), 78).replace("\u00a0", " ")
    return text + "\n\n" + "\n".join(lines) + "\n"


CSV_FIELDS = ("circuit", "revision", "corner", "frequency_hz", "device", "model", "nets", "element",
              "group", "onoise_v_per_rthz", "power_fraction", "f_minus_1_part")


def write_csv(path: Path, columns: list[Column]) -> None:
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CSV_FIELDS)
        for col in columns:
            for at, point in col.points.items():
                for share in sorted(point.shares, key=lambda share: -share.power):
                    writer.writerow([col.label, col.revision, col.corner, f"{point.frequency:.6g}",
                                     share.device.name, share.device.model, " ".join(share.device.nets),
                                     share.element or "", share.group, f"{np.sqrt(share.power):.6e}",
                                     f"{share.fraction:.6e}", f"{share.part:.6e}"])


# Command line

def present_source() -> str:
    head = git("log", "-1", "--format=%h").strip()
    changed = git("status", "--porcelain", "--untracked-files=no").strip()
    return f"the working tree at {head}" + (" with uncommitted changes" if changed else ", clean")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkloop.noise_shares", description=(
        "Write the shares of F - 1 by element at 1.5 and 2.5 GHz for the working tree at one "
        "corner, from the noise testbench on the extracted core. The working tree's netlists "
        "and layout must be built (make netlists layout)."))
    parser.add_argument("--corner", default=CORNER, help=f"corner of {CONFIG} ({CORNER})")
    parser.add_argument("--out", type=Path, default=ROOT / "build/noise-shares", help="output folder")
    args = parser.parse_args(argv)
    start = time.monotonic()
    out = args.out.resolve()

    try:
        # Check the working tree is built
        gds = ROOT / "build/layout/lna_core.gds"
        if not gds.is_file():
            raise SimulationError(f"{gds}: missing; run make netlists layout first")
        present = present_source()

        # Run the working tree
        progress(f"present: {present}, corner {args.corner}")
        current = column("Present", "working tree", present, args.corner, out)
    except (InputError, SimulationError) as err:
        print(f"noise-shares: error: {err}", file=sys.stderr)
        return 1

    # Write the table and the devices
    document = table([current])
    (out / "noise_shares.rst").write_text(document)
    write_csv(out / "noise_shares.csv", [current])
    print()
    print(document)
    progress(f"wrote {out / 'noise_shares.rst'} and {out / 'noise_shares.csv'} "
             f"in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
