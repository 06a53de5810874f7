"""Noise with the gate resistance of M1"""
from __future__ import annotations

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from elkloop.sweep import Corner, changed_netlists, config_text, number, parse_output  # noqa: E402

SOURCE = ROOT / "build/xschem/lna_input.spice"
OUT = ROOT / "build/gate"
BASE = "benches/design/gate.toml"
CONFIG = "build/gate/gate_corners.toml"
LIMITS = ROOT / "signoff/elkloop.limits.toml"

# The locked noise corner, and ss, 1.62 V, 125 C with high passives, which no locked corner holds
CORNER = "ss_hot_low"
EXTRA = Corner("ss", 1.62, 125, "high")
FIGURES = ("nf_max_db", "nf_1g_db")
NF_LIMIT_DB = 5.0

# Poly over the gate, about 48 ohm per square in SKY130
SHEET_OHMS = 48.0

# A finger fed from one end has a third of its end-to-end resistance, fed from both a twelfth
CONTACTS = {"none": None, "both": 12, "one": 3}
LABELS = {"none": "no resistor", "both": "both ends", "one": "one end"}


def statement(lines: list[str], device: str) -> tuple[int, int]:
    """First and past-last line of a device's statement, continuation lines included"""
    for first, line in enumerate(lines):
        if line.split()[:1] and line.split()[0].upper() == device.upper():
            last = first + 1
            while last < len(lines) and lines[last].startswith("+"):
                last += 1
            return first, last
    raise SystemExit(f"gate_noise: no {device} in {SOURCE}")


def parameter(text: str, name: str) -> float:
    found = re.search(rf"\b{name}=([0-9.eE+-]+)(?=\s|$)", text)
    if not found:
        raise SystemExit(f"gate_noise: XM1 in {SOURCE} has no plain {name}")
    return float(found.group(1))


def gate_resistance(text: str, divider: int) -> float:
    width, length, fingers = parameter(text, "W"), parameter(text, "L"), parameter(text, "nf")
    return SHEET_OHMS * (width / fingers) / length / divider / fingers


def with_gate_resistor(lines: list[str], ohms: float) -> list[str]:
    first, last = statement(lines, "XM1")
    words = lines[first].split()
    gate = words[2]
    words[2] = f"{gate}_poly"
    return [*lines[:first], " ".join(words), *lines[first + 1:last], f"Rgate {gate} {gate}_poly {ohms:.6g}", *lines[last:]]


def main() -> int:
    locked = next(entry for entry in tomllib.loads(LIMITS.read_text())["corner"] if entry["name"] == CORNER)
    settings = {CORNER: locked, EXTRA.name: {"process": EXTRA.process, "vdd": EXTRA.vdd, "temp": EXTRA.temp,
                                              "res": EXTRA.passives, "cap": EXTRA.passives}}
    lines = SOURCE.read_text().splitlines()
    first, last = statement(lines, "XM1")
    device = " ".join(lines[first:last])
    OUT.mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text(config_text(BASE, [EXTRA]))

    # Write a copy of the input stage for each contact
    resistance = {}
    for contact, divider in CONTACTS.items():
        resistance[contact] = 0.0 if divider is None else gate_resistance(device, divider)
        copy = lines if divider is None else with_gate_resistor(lines, resistance[contact])
        (OUT / f"lna_input_{contact}.spice").write_text("\n".join(copy) + "\n")
        print(f"gate_noise: wrote {LABELS[contact]}, Rgate {resistance[contact]:.3g} ohm", flush=True)

    # Run the noise bench on each copy at each corner
    results, failures, folders = [], [], []
    for name in settings:
        for contact in CONTACTS:
            folder = OUT / "runs" / f"{name}.{contact}"
            folders.append(folder)
            command = ["signoff", "sim", CONFIG, "noise", "--corner", name, "--samples", "0", "-j", "1",
                       "-D", f"contact={contact}", "--out", str(folder)]
            print(f"gate_noise: {' '.join(command)}", flush=True)
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            (OUT / f"{name}.{contact}.log").write_text(done.stdout + done.stderr)
            run = parse_output(done.stdout + done.stderr, "noise", name)

            # Check that the run simulated this copy, because signoff supplies the cells itself
            cells = folder / "spec" / "noise" / name / "cells.spice"
            placed = cells.is_file() and ("Rgate " in cells.read_text()) == (CONTACTS[contact] is not None)
            if not run.fault and not placed:
                run.fault = f"{cells} does not hold the {contact} copy"
            texts = [None if run.fault else run.figures.get(figure) for figure in FIGURES]
            missing = [figure for figure, text in zip(FIGURES, texts) if number(text) is None]
            if run.fault or missing:
                failures.append(f"{LABELS[contact]} at {name}: {run.fault or 'no ' + ', '.join(missing)}")
            results.append((name, contact, texts))

    # Check that the other cells were the same in every run
    failures += changed_netlists(folders, skip=("lna_input.schematic.spice",))

    # Print the figures with their resistor and corner
    fingers, width, length = parameter(device, "nf"), parameter(device, "W"), parameter(device, "L")
    print("\nNoise figure with the gate resistance of M1, schematic, nominal devices, at:")
    for name, corner in settings.items():
        print(f"  {name}: {corner['process']}, {corner['vdd']} V, {corner['temp']} C, res {corner['res']}, cap {corner['cap']}")
    print(f"M1 in {SOURCE.relative_to(ROOT)} has {fingers:g} fingers of {width / fingers:g} um at L {length:g} um, "
          f"with poly at {SHEET_OHMS:g} ohm per square. A * marks a figure above {NF_LIMIT_DB:g} dB.")
    print(f"{'contact':12} {'corner':16} {'rgate_ohm':>9} " + " ".join(f"{figure:>10}" for figure in FIGURES))
    for name, contact, texts in results:
        cells = ["FAIL" if number(text) is None else text + " *" * (number(text) > NF_LIMIT_DB) for text in texts]
        print(f"{LABELS[contact]:12} {name:16} {resistance[contact]:9.3g} " + " ".join(f"{cell:>10}" for cell in cells))
    for failure in failures:
        print(f"gate_noise: failed {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
