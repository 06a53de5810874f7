"""Corner sweep of the elkloop LNA"""
from __future__ import annotations

import argparse
import csv
import hashlib
import itertools
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

PROCESSES = ("ss", "ff")
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (-40, 125)
PASSIVES = ("low", "high")
REFERENCE = "tt"
FAILED = "FAIL"
MISSED = "*"
UNJUDGED = "?"


@dataclass(frozen=True)
class Figure:
    name: str
    bench: str
    least: float | None = None
    greatest: float | None = None
    strict: bool = False
    around_reference: float | None = None
    unit: str = ""

    @property
    def limit(self) -> str:
        unit = f" {self.unit}" if self.unit else ""
        if self.around_reference is not None:
            return f"within {self.around_reference:g}{unit} of {REFERENCE}"
        if self.least is not None:
            return f"{'above' if self.strict else 'at least'} {self.least:g}{unit}"
        if self.greatest is not None:
            return f"at most {self.greatest:g}{unit}"
        return "none, highest shown"

    def badness(self, value: float, reference: float | None) -> float:
        """Larger for a worse value"""
        if self.around_reference is not None:
            return abs(value - reference)
        return -value if self.least is not None else value

    def misses(self, value: float, reference: float | None) -> bool:
        if self.around_reference is not None:
            return abs(value - reference) > self.around_reference
        if self.least is not None and (value < self.least or self.strict and value == self.least):
            return True
        return self.greatest is not None and value > self.greatest


FIGURES = (
    Figure("s21_min_db", "sparam", least=10, unit="dB"),
    Figure("s21_1g5_db", "sparam", around_reference=1, unit="dB"),
    Figure("s11_max_db", "sparam", greatest=-10, unit="dB"),
    Figure("mu_min", "sparam", least=1, strict=True),
    Figure("nf_max_db", "noise", greatest=5, unit="dB"),
    Figure("nf_1g_db", "noise", greatest=5, unit="dB"),
    Figure("m1_margin_v", "headroom", least=0.2, unit="V"),
    Figure("m2_margin_v", "headroom", least=0.1, unit="V"),
    Figure("m3_margin_v", "headroom", least=0.1, unit="V"),
    Figure("iref_room_v", "headroom", least=0.1, unit="V"),
    Figure("res_density_ua_um", "headroom", greatest=100, unit="uA/um"),
    Figure("stack_ma", "headroom", unit="mA"),
)
BENCHES = tuple(dict.fromkeys(figure.bench for figure in FIGURES))
REFERENCE_FIGURE = "s21_1g5_db"


class Corner(NamedTuple):
    process: str
    vdd: float
    temp: int
    passives: str

    @property
    def name(self) -> str:
        temp = f"m{-self.temp}" if self.temp < 0 else str(self.temp)
        return f"{self.process}_{self.vdd:.2f}".replace(".", "v") + f"_{temp}_{self.passives}"


@dataclass
class Run:
    figures: dict[str, str] = field(default_factory=dict)
    fault: str | None = None
    netlists: str = ""


class Cell(NamedTuple):
    text: str
    value: float | None
    state: str


def corners() -> list[Corner]:
    return [Corner(*values) for values in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES)]


def config_text(base: str, chosen: list[Corner]) -> str:
    lines = [f'include = "{base}"']
    for corner in chosen:
        lines += ["", "[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
                  f"vdd = {corner.vdd}", f"temp = {corner.temp}",
                  f'res = "{corner.passives}"', f'cap = "{corner.passives}"']
    return "\n".join(lines) + "\n"


# Printed figures

def number(text: str | None) -> float | None:
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def parse_output(text: str, bench: str, corner: str) -> Run:
    """Figures of one bench at one corner from the output of signoff sim, or the reason there are none"""
    run = Run()
    summary = None
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}: "):
            summary = line[len(bench) + len(corner) + 3:].strip()
        elif line.startswith("Not a sign-off. "):
            run.netlists = line.removeprefix("Not a sign-off. ").split(";")[0]
    if summary is None:
        last = [line.strip() for line in text.splitlines() if line.strip()]
        run.fault = last[-1] if last else "no output"
        return run

    # Accept only a line of name=value pairs, because a fault message can hold '=' too
    words = summary.split(", ")
    if not all(re.fullmatch(r"[A-Za-z_]\w*=\S+", word) for word in words):
        run.fault = summary
        return run
    run.figures = dict(word.split("=", 1) for word in words)
    return run


# Tables

def reference_of(reference: Run | None) -> float | None:
    if reference is None or reference.fault:
        return None
    return number(reference.figures.get(REFERENCE_FIGURE))


def judge(figure: Figure, run: Run | None, reference: float | None) -> Cell:
    text = None if run is None or run.fault else run.figures.get(figure.name)
    value = number(text)
    if value is None:
        return Cell(FAILED, None, "fail")
    if figure.around_reference is not None and reference is None:
        return Cell(f"{text} {UNJUDGED}", value, "unjudged")
    if figure.misses(value, reference):
        return Cell(f"{text} {MISSED}", value, "miss")
    return Cell(text, value, "met")


def worst(figure: Figure, cells: list[tuple[str, Cell]], reference: float | None) -> tuple[Cell, str]:
    """Worst cell of a figure over the corners, and where it is; a failed or unjudged cell comes first"""
    if not cells:
        return Cell(FAILED, None, "fail"), ""
    for state in ("fail", "unjudged"):
        for where, cell in cells:
            if cell.state == state:
                return cell, where
    where, cell = max(cells, key=lambda item: figure.badness(item[1].value, reference))
    return cell, where


@dataclass
class Sweep:
    corners: list[Corner]
    runs: dict[tuple[str, str], Run]
    reference: Run | None
    problems: list[str] = field(default_factory=list)

    def cells(self) -> dict[str, list[Cell]]:
        reference = reference_of(self.reference)
        return {corner.name: [judge(figure, self.runs.get((corner.name, figure.bench)), reference) for figure in FIGURES]
                for corner in self.corners}

    def rows(self) -> list[list[str]]:
        header = ["corner", "process", "vdd_v", "temp_c", "passives", *(figure.name for figure in FIGURES)]
        cells = self.cells()
        body = [[corner.name, corner.process, f"{corner.vdd:g}", str(corner.temp), corner.passives,
                 *(cell.text for cell in cells[corner.name])] for corner in self.corners]
        return [header, *body]

    def worst_rows(self) -> list[list[str]]:
        reference = reference_of(self.reference)
        cells = self.cells()
        rows = [["figure", "bench", "limit", "worst", "where"]]
        for index, figure in enumerate(FIGURES):
            cell, where = worst(figure, [(name, row[index]) for name, row in cells.items()], reference)
            rows.append([figure.name, figure.bench, figure.limit, cell.text, where])
        return rows

    def failed(self) -> list[str]:
        """Runs and figures that could not be judged"""
        names = list(self.problems)
        if self.reference is None or self.reference.fault:
            names.append(f"sparam {REFERENCE}: {self.reference.fault if self.reference else 'not run'}")
        elif reference_of(self.reference) is None:
            names.append(f"sparam {REFERENCE}: no {REFERENCE_FIGURE}")
        for corner, row in self.cells().items():
            for bench in BENCHES:
                run = self.runs.get((corner, bench))
                if run is None or run.fault:
                    names.append(f"{bench} {corner}: {run.fault if run else 'not run'}")
                    continue
                names += [f"{bench} {corner}: no {figure.name}" for figure, cell in zip(FIGURES, row)
                          if figure.bench == bench and cell.state == "fail"]
        return names


def rst_table(rows: list[list[str]]) -> str:
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    lines = [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([rule, lines[0], rule, *lines[1:], rule]) + "\n"


def rst_document(sweep: Sweep, source: str, commit: str) -> str:
    reference = reference_of(sweep.reference)
    netlists = sorted({run.netlists for run in sweep.runs.values() if run.netlists})
    if reference is None:
        about = f"The {REFERENCE} run failed, so S21 at 1.5 GHz is not judged."
    else:
        text = sweep.reference.figures[REFERENCE_FIGURE]
        about = f"S21 at 1.5 GHz is {text} dB at {REFERENCE}, from a run of its own."
    parts = [
        "Corner sweep", "============", "",
        f"The sparam, noise and headroom benches of {source} were run with nominal devices at every "
        f"combination of process, supply, temperature and passives. {about}",
        "",
        f"Source: {commit}. Netlists: {'; '.join(netlists) or 'unknown, no run finished'}.",
        "",
        f"A figure marked {MISSED} misses its limit, and {FAILED} is a run that failed or printed no such figure. "
        f"A figure marked {UNJUDGED} has no {REFERENCE} value to be judged against.",
        "",
        "Worst figures", "-------------", "",
        rst_table(sweep.worst_rows()),
        "Corners", "-------", "",
        rst_table(sweep.rows()),
    ]
    if failed := sweep.failed():
        parts += ["Failures", "--------", "", *(f"- {name}" for name in failed), ""]
    return "\n".join(parts)


def write_csv(path: Path, rows: list[list[str]]) -> None:
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(rows)


# Runs

def simulate(config: Path, bench: str, corner: str, out: Path, schematic: bool = False) -> tuple[Run, float]:
    start = time.monotonic()
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out / "runs" / f"{corner}.{bench}")] + (["--schematic"] if schematic else [])
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        return Run(fault=f"cannot start signoff: {error}"), time.monotonic() - start
    output = done.stdout + done.stderr
    (out / "logs" / f"{corner}.{bench}.log").write_text(output)
    return parse_output(output, bench, corner), time.monotonic() - start


def changed_netlists(folders: list[Path], skip: tuple[str, ...] = ()) -> list[str]:
    """Netlists that differ between the run folders, or why that cannot be told"""
    versions: dict[str, set[str]] = {}
    for folder in folders:
        for path in sorted((folder / "netlists").rglob("*")):
            if path.is_file() and path.name not in skip:
                digest = hashlib.sha256(path.read_bytes()).hexdigest()
                versions.setdefault(str(path.relative_to(folder / "netlists")), set()).add(digest)
    if folders and not versions:
        return ["no run folder holds the netlists it simulated, so a change during the sweep cannot be ruled out"]
    return [f"{name} differs between runs ({len(digests)} versions), so the runs did not all simulate the same circuit"
            for name, digests in sorted(versions.items()) if len(digests) > 1]


def source_state() -> str:
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h"], capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--short"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    changed = len(status.splitlines())
    return f"commit {commit}" + (f" with {changed} changed or new files" if changed else ", clean")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="elkloop.sweep")
    parser.add_argument("--config", default="signoff/elkloop.toml", help="configuration to include")
    parser.add_argument("--out", type=Path, default=Path("build/sweep"))
    parser.add_argument("--jobs", type=int, default=8, help="signoff runs at a time")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic of drawn cells")
    args = parser.parse_args(argv)
    start = time.monotonic()

    # Write the configuration of the sweep corners
    chosen = corners()
    config = args.out / "sweep.toml"
    (args.out / "logs").mkdir(parents=True, exist_ok=True)
    config.write_text(config_text(args.config, chosen))

    # Run the reference and every bench at every corner
    jobs = [(REFERENCE, "sparam")] + [(corner.name, bench) for corner in chosen for bench in BENCHES]
    runs: dict[tuple[str, str], Run] = {}
    print(f"sweep: {len(jobs)} runs of {config}, {args.jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        started = {pool.submit(simulate, config, bench, corner, args.out, args.schematic): (corner, bench)
                   for corner, bench in jobs}
        for count, future in enumerate(as_completed(started), 1):
            corner, bench = started[future]
            run, seconds = future.result()
            runs[(corner, bench)] = run
            status = f"failed: {run.fault}" if run.fault else "done"
            print(f"[{count:2}/{len(jobs)}] {bench} {corner}: {status} ({seconds:.1f} s)", flush=True)

    # Check that every run simulated the same netlists, because another build can rewrite them meanwhile
    finished = [args.out / "runs" / f"{corner}.{bench}" for (corner, bench), run in runs.items() if not run.fault]
    problems = changed_netlists(finished)

    reference = runs.pop((REFERENCE, "sparam"))
    sweep = Sweep(chosen, runs, reference, problems)

    # Write and print the tables
    document = rst_document(sweep, args.config, source_state())
    (args.out / "sweep.rst").write_text(document)
    write_csv(args.out / "sweep.csv", sweep.rows())
    print(document)
    print(f"sweep: wrote {args.out / 'sweep.rst'} and {args.out / 'sweep.csv'} in {time.monotonic() - start:.0f} s")
    if failed := sweep.failed():
        print(f"sweep: {len(failed)} failures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
