"""Model IIP3 against the transistors"""
from __future__ import annotations

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

from elkloop.measure import twotone
from elkloop.model import CENTRE, ROOT, TONE_WINDOW, TONES, iip3_folder
from elkloop.wrdata import InputError

CORNERS = ("tt", "ss_cold", "ff_cold", "ff_hot", "ss_hot_low")
TOLERANCE_DB = 2.0


def judged_iip3(folder: Path) -> float:
    """IIP3 of one folder of twotone_m40 and twotone_m35 records, as the twotone bench judges it"""
    if not folder.is_dir():
        raise InputError(f"{folder}: missing")
    figures, _ = twotone(folder, *TONES, TONE_WINDOW)
    return float(figures["iip3_dbm"])


def compare(runs: Path, corners: tuple[str, ...]) -> list[tuple[str, float, float]]:
    """(corner, model IIP3, transistor IIP3) from the run folders of make model-iip3"""
    rows = []
    for corner in corners:
        print(f"model-iip3: reading {corner}", file=sys.stderr)
        model = iip3_folder(runs / f"model.{corner}" / "spec" / "model" / corner, CENTRE)
        lna = runs / f"twotone.{corner}" / "spec" / "twotone" / corner
        rows.append((corner, judged_iip3(model), judged_iip3(lna)))
    return rows


def revision() -> str:
    """Short commit of the work tree, marked where it holds uncommitted changes"""
    def git(*args: str) -> str:
        done = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)
        if done.returncode:
            raise InputError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    changed = git("status", "--porcelain", "--untracked-files=no")
    return git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if changed else "")


def table(rows: list[tuple[str, float, float]], tolerance: float) -> list[str]:
    lines = [f"{'Corner':<12}{'Model':>9}{'Transistors':>13}{'Difference':>12}  Within {tolerance:g} dB",
             f"{'':<12}{'(dBm)':>9}{'(dBm)':>13}{'(dB)':>12}"]
    for corner, model, lna in rows:
        difference = model - lna
        lines.append(f"{corner:<12}{model:9.2f}{lna:13.2f}{difference:+12.2f}  "
                     f"{'yes' if abs(difference) <= tolerance else 'no'}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m elkloop.model_iip3", description=(
        "Print the model's IIP3 at 1.5 GHz (tones at 1.45 and 1.55 GHz, larger IM3 product) beside the "
        "extracted transistors' at each corner with nominal devices, from the folders that make model-iip3 "
        "writes: RUNS/model.CORNER and RUNS/twotone.CORNER. Exits with status 1 if a record is missing or "
        "broken, or if a difference exceeds the tolerance."))
    parser.add_argument("runs", type=Path, help="folder of the runs (build/model-iip3)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_DB, help=f"dB ({TOLERANCE_DB:g})")
    args = parser.parse_args(argv)

    # Judge both records at every corner first
    try:
        rows = compare(args.runs, tuple(args.corners.split(",")))
        commit = revision()
    except InputError as err:
        print(f"elkloop.model_iip3: {err}", file=sys.stderr)
        return 1

    print("IIP3 at 1.5 GHz, model and extracted transistors, nominal devices")
    print(f"run {datetime.date.today().isoformat()}, commit {commit}")
    print("\n".join(table(rows, args.tolerance)))
    outside = [corner for corner, model, lna in rows if abs(model - lna) > args.tolerance]
    if outside:
        print(f"elkloop.model_iip3: the model is more than {args.tolerance:g} dB from the transistors at "
              f"{', '.join(outside)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
