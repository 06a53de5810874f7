"""Strict readers for ngspice wrdata and print files"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PRINTED = re.compile(r"(?:\w+\.)?(\w+) = (\S+)")


class InputError(Exception):
    """Missing, truncated or garbled input, or a broken measurement rule"""


def read_text(path: Path, unit: str) -> str:
    """Whole text of an ngspice output file, which must end with a complete line"""
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise InputError(f"{path}: missing") from None
    except (OSError, UnicodeError) as err:
        raise InputError(f"{path}: unreadable ({err})") from None
    if not text.strip():
        raise InputError(f"{path}: empty")
    if not text.endswith("\n"):
        raise InputError(f"{path}: truncated (the last {unit} does not end with a newline)")
    return text


def parse_rows(path: Path, lines: list[str], width: int, min_rows: int = 2,
               names: list[str] | None = None) -> np.ndarray:
    """Rows of numbers below a header line, width columns each

    A NaN or infinite value is reported by its column's name where names are given."""
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if len(fields) != width:
            raise InputError(f"{path}, line {number}: {len(fields)} columns, expected {width}")
        for column, field in enumerate(fields):
            if field.lower().lstrip("+-") in ("nan", "inf", "infinity"):
                what = f"{names[column]} is" if names else "value"
                raise InputError(f"{path}, line {number}: {what} '{field}' (NaN or infinite)")
            if not NUMBER.fullmatch(field):
                raise InputError(f"{path}, line {number}: non-numeric field '{field}'")
        rows.append([float(field) for field in fields])
    if len(rows) < min_rows:
        raise InputError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    return np.array(rows)


def read_wrdata(path: Path, scale: str | None, vectors: dict[str, str],
                min_rows: int = 2, increasing: bool = True) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Scale column and vectors of a wrdata file, each vector named as "real" or "complex"

    The header holds the scale name (any name if scale is None), then each vector name,
    twice for a complex vector because it fills a real and an imaginary column."""
    text = read_text(path, "row")

    # Check the header
    lines = text.split("\n")[:-1]
    expected = [scale] + [name for name, kind in vectors.items()
                          for _ in range(2 if kind == "complex" else 1)]
    header = lines[0].split()
    if len(header) != len(expected) or any(e is not None and h != e for h, e in zip(header, expected)):
        want = " ".join(e or "<scale>" for e in expected)
        raise InputError(f"{path}: header is '{' '.join(header)}', expected '{want}'")

    # Check the scale rises (time may repeat a point)
    data = parse_rows(path, lines[1:], len(expected), min_rows)
    steps = np.diff(data[:, 0])
    if increasing and not np.all(steps > 0 if scale != "time" else steps >= 0):
        raise InputError(f"{path}: the {header[0]} column does not increase")

    # Split the columns
    columns, column = {}, 1
    for name, kind in vectors.items():
        if kind == "complex":
            columns[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            columns[name] = data[:, column]
            column += 1
    return data[:, 0], columns


def require_span(path: Path, x: np.ndarray, low: float, high: float, unit: str, rel: float = 1e-3) -> None:
    if x[0] > low * (1 + rel) or x[-1] < high * (1 - rel):
        raise InputError(f"{path}: runs from {x[0]:g} to {x[-1]:g} {unit}, "
                         f"must cover {low:g} to {high:g} {unit}")


def require_density(path: Path, x: np.ndarray, low: float, high: float, *,
                    max_step: float | None = None, per_decade: float | None = None) -> None:
    inside = x[(x >= low * (1 - 1e-3)) & (x <= high * (1 + 1e-3))]
    if len(inside) < 2:
        raise InputError(f"{path}: fewer than 2 points from {low:g} to {high:g}")
    if max_step is not None and np.max(np.diff(inside)) > max_step * (1 + 1e-3):
        raise InputError(f"{path}: step {np.max(np.diff(inside)):g} exceeds {max_step:g} "
                         f"from {low:g} to {high:g} (too few rows)")
    if per_decade is not None and np.max(np.log10(inside[1:] / inside[:-1])) > (1 + 1e-3) / per_decade:
        raise InputError(f"{path}: fewer than {per_decade:g} points per decade "
                         f"from {low:g} to {high:g} (too few rows)")


def read_printed(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    """Scalars of a file written by ngspice 'print NAME ... > FILE', exactly the given names

    Each line reads 'name = value'. ngspice puts the plot before the name (const.tstop)
    when the vectors come from more than one plot, so that prefix is dropped."""
    text = read_text(path, "line")

    # Parse every line
    values: dict[str, float] = {}
    for number, line in enumerate(text.split("\n")[:-1], start=1):
        match = PRINTED.fullmatch(line.strip())
        if not match:
            raise InputError(f"{path}, line {number}: '{line.strip()}' is not 'name = value'")
        name, field = match[1], match[2]
        if field.lower().lstrip("+-") in ("nan", "inf", "infinity"):
            raise InputError(f"{path}, line {number}: value '{field}' (NaN or infinite)")
        if not NUMBER.fullmatch(field):
            raise InputError(f"{path}, line {number}: non-numeric value '{field}'")
        if name in values:
            raise InputError(f"{path}, line {number}: {name} is given twice")
        values[name] = float(field)

    # Require exactly the expected names
    if set(values) != set(names):
        raise InputError(f"{path}: holds {', '.join(values) or 'nothing'}, "
                         f"expected {', '.join(names)}")
    return values


def require_stop(path: Path, t: np.ndarray, stop: float, source: Path, rel: float = 1e-6) -> None:
    """Refuse a time record that does not end at the stop time read from source"""
    if not stop > 0:
        raise InputError(f"{source}: the stop time is {stop:g} s")
    if abs(t[-1] - stop) > rel * stop:
        raise InputError(f"{path}: ends at {t[-1]:g} s, the run stops at {stop:g} s by {source.name} "
                         f"(the record is cut or belongs to another run)")
