# Leaf netlist check

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST_DIR = ROOT / "build" / "xschem"

PORTS = {
    "lna_input": ["in", "gx", "g1", "d1", "s1", "pd", "vss"],
    "lna_stage2": ["d1", "x", "g2", "s2", "sense", "out", "pk", "vdd", "vss"],
    "lna_feedback": ["fbv", "s1", "vss"],
    "lna_n2": ["fbn", "g3", "in", "vdd", "vss"],
    "lna_bias": ["iref", "g1", "g3", "vdd", "vss"],
}

NFET = "sky130_fd_pr__nfet_01v8"
MODELS = {NFET, "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"}
JUNCTION_PARAMS = ("ad", "as", "pd", "ps")

TOKEN = re.compile(r"""([^\s=]+)=('[^']*'|"[^"]*"|\{[^}]*\}|\S+)|(\S+)""")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_device(line):
    nodes, params = [], {}
    for key, value, word in TOKEN.findall(line):
        if key:
            params[key.lower()] = value
        else:
            nodes.append(word)
    return nodes, params


def multiplier_above_one(value):
    try:
        return float(value.strip("'\"{}")) > 1
    except ValueError:
        return True


def check_cell(cell, ports):
    path = NETLIST_DIR / f"{cell}.spice"
    if not path.is_file():
        return [f"{path.relative_to(ROOT)} is missing"], 0

    problems = []
    lines = logical_lines(path.read_text())

    # Check the subcircuit header
    headers = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(headers) != 1:
        problems.append(f"expected one .subckt line, found {len(headers)}")
    elif headers[0][1:] != [cell] + ports:
        problems.append(f"header is '{' '.join(headers[0])}'")

    # Check every device line
    devices = [line for line in lines if not line.startswith(".")]
    for line in devices:
        nodes, params = split_device(line)
        name = nodes[0]
        if not name.upper().startswith("X"):
            problems.append(f"{name} is not a kit subcircuit")
            continue
        model = nodes[-1]
        if model not in MODELS:
            problems.append(f"{name} uses model {model}")
        if model == NFET:
            missing = [key for key in JUNCTION_PARAMS if key not in params]
            if missing:
                problems.append(f"{name} lacks {', '.join(missing)}")
        for key in ("m", "mult"):
            if key in params and multiplier_above_one(params[key]):
                problems.append(f"{name} has {key}={params[key]}")

    return problems, len(devices)


def main():
    failed = 0
    for cell, ports in PORTS.items():
        problems, count = check_cell(cell, ports)
        if problems:
            failed += 1
            print(f"FAIL {cell}: {'; '.join(problems)}")
        else:
            print(f"ok   {cell}: {len(ports)} ports, {count} devices")
    print(f"{len(PORTS) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
