"""Tests of the corner sweep"""
from __future__ import annotations

import csv
import os
import stat
from pathlib import Path

import pytest

from elkloop import sweep
from elkloop.sweep import Corner, Run, Sweep, parse_output

COLD = Corner("ss", 1.98, -40, "high")
HOT = Corner("ff", 1.62, 125, "low")
TAIL = "Not a sign-off. Schematic of lna_input, lna_stage2; runs in build/x/spec\n"
HEADROOM = ("m1_margin_v=0.5, m2_margin_v=0.3, m3_margin_v=0.4, iref_room_v=0.35, "
            "res_density_ua_um=62, stack_ma=6.2")


def output(bench: str, corner: str, figures: str) -> str:
    return f"{bench} {corner}: {figures}\nrow gain_typical, met on the schematic: 1 dB\n{TAIL}"


def sweep_of(sparams: dict[Corner, str], reference: str = "s21_1g5_db=11.2",
             headrooms: dict[Corner, str] | None = None) -> Sweep:
    """A sweep whose noise runs all pass, with the given sparam and headroom figures"""
    runs = {}
    for corner, figures in sparams.items():
        headroom = (headrooms or {}).get(corner, HEADROOM)
        runs[(corner.name, "sparam")] = parse_output(output("sparam", corner.name, figures), "sparam", corner.name)
        runs[(corner.name, "noise")] = parse_output(output("noise", corner.name, "nf_max_db=4.1, nf_1g_db=3.6"), "noise", corner.name)
        runs[(corner.name, "headroom")] = parse_output(output("headroom", corner.name, headroom), "headroom", corner.name)
    return Sweep(list(sparams), runs, parse_output(output("sparam", "tt", reference), "sparam", "tt"))


def column(rows: list[list[str]], name: str) -> list[str]:
    index = rows[0].index(name)
    return [row[index] for row in rows[1:]]


# Corner names and configuration

def test_sixteen_corners_with_own_names():
    names = [corner.name for corner in sweep.corners()]
    assert len(set(names)) == 16
    assert "ss_1v62_m40_low" in names and "ff_1v98_125_high" in names
    assert not set(names) & {"tt", "ss_cold", "ff_cold", "ff_hot", "ss_hot_low"}


def test_config_includes_the_base():
    text = sweep.config_text("signoff/elkloop.toml", [HOT])
    assert text.startswith('include = "signoff/elkloop.toml"\n')
    assert 'name = "ff_1v62_125_low"' in text and 'res = "low"' in text and 'cap = "low"' in text
    assert "temp = 125" in text and "vdd = 1.62" in text


# Known answer

def test_known_answer_table_and_markers(tmp_path):
    result = sweep_of({
        COLD: "idd_ma=7.2, s21_min_db=11.5, s21_max_db=12.1, s21_1g5_db=11.9, s11_max_db=-13.8, mu_min=1.2",
        HOT: "idd_ma=7.0, s21_min_db=9.88, s21_max_db=11.2, s21_1g5_db=10.1, s11_max_db=-9.85, mu_min=0.92",
    })
    rows = result.rows()
    assert rows[0][:5] == ["corner", "process", "vdd_v", "temp_c", "passives"]
    assert rows[1][:5] == ["ss_1v98_m40_high", "ss", "1.98", "-40", "high"]
    assert column(rows, "s21_min_db") == ["11.5", "9.88 *"]
    assert column(rows, "s21_1g5_db") == ["11.9", "10.1 *"]
    assert column(rows, "s11_max_db") == ["-13.8", "-9.85 *"]
    assert column(rows, "mu_min") == ["1.2", "0.92 *"]
    assert column(rows, "nf_max_db") == ["4.1", "4.1"]
    assert column(rows, "m2_margin_v") == ["0.3", "0.3"]
    assert column(rows, "m3_margin_v") == ["0.4", "0.4"]
    assert column(rows, "iref_room_v") == ["0.35", "0.35"]
    assert column(rows, "res_density_ua_um") == ["62", "62"]
    assert result.failed() == []

    # Write both files
    document = sweep.rst_document(result, "signoff/elkloop.toml", "commit abc1234, clean")
    assert "ss_1v98_m40_high ss      1.98  -40    high     11.5" in document
    assert "S21 at 1.5 GHz is 11.2 dB at tt" in document
    assert "Schematic of lna_input, lna_stage2" in document
    sweep.write_csv(tmp_path / "sweep.csv", rows)
    with open(tmp_path / "sweep.csv", newline="") as stream:
        assert list(csv.reader(stream)) == rows


def test_limit_edges():
    figures = {figure.name: figure for figure in sweep.FIGURES}
    assert not figures["s21_min_db"].misses(10.0, None)
    assert figures["mu_min"].misses(1.0, None)
    assert not figures["s11_max_db"].misses(-10.0, None)
    assert figures["m1_margin_v"].misses(0.19, None) and not figures["m2_margin_v"].misses(0.1, None)
    assert not figures["s21_1g5_db"].misses(12.2, 11.2) and figures["s21_1g5_db"].misses(10.1, 11.2)
    assert not figures["stack_ma"].misses(100.0, None)


# Headroom figures

def test_headroom_figures_in_order_with_limits():
    names = [figure.name for figure in sweep.FIGURES if figure.bench == "headroom"]
    assert names == ["m1_margin_v", "m2_margin_v", "m3_margin_v", "iref_room_v", "res_density_ua_um", "stack_ma"]
    limits = {row[0]: row[2] for row in sweep_of({HOT: "s21_min_db=11"}).worst_rows()[1:]}
    assert limits["m3_margin_v"] == "at least 0.1 V"
    assert limits["iref_room_v"] == "at least 0.1 V"
    assert limits["res_density_ua_um"] == "at most 100 uA/um"


# M3 and the reference pfet need 0.1 V, the resistors carry at most 100 uA/um
HEADROOM_EDGES = {
    "m3_margin_v": ((0.1, 0.2), (0.09, 0.05, -0.1)),
    "iref_room_v": ((0.1, 0.2), (0.09, 0.05, -0.1)),
    "res_density_ua_um": ((100, 50, 0), (101, 200)),
}


@pytest.mark.parametrize("name", HEADROOM_EDGES)
def test_headroom_limit_edges(name):
    figure = {figure.name: figure for figure in sweep.FIGURES}[name]
    met, missed = HEADROOM_EDGES[name]
    print(f"{name}: met at {met}, missed at {missed}")
    assert not any(figure.misses(value, None) for value in met)
    assert all(figure.misses(value, None) for value in missed)


def test_headroom_misses_are_marked():
    headroom = ("m1_margin_v=0.5, m2_margin_v=0.3, m3_margin_v=0.08, iref_room_v=0.06, "
                "res_density_ua_um=140, stack_ma=6.2")
    rows = sweep_of({COLD: "s21_min_db=11", HOT: "s21_min_db=11"}, headrooms={HOT: headroom}).rows()
    assert column(rows, "m3_margin_v") == ["0.4", "0.08 *"]
    assert column(rows, "iref_room_v") == ["0.35", "0.06 *"]
    assert column(rows, "res_density_ua_um") == ["62", "140 *"]


@pytest.mark.parametrize("order", [(COLD, HOT), (HOT, COLD)])
def test_worst_headroom_in_either_order(order):
    headrooms = {
        COLD: ("m1_margin_v=0.5, m2_margin_v=0.3, m3_margin_v=0.25, iref_room_v=0.4, "
               "res_density_ua_um=48, stack_ma=6.2"),
        HOT: ("m1_margin_v=0.5, m2_margin_v=0.3, m3_margin_v=0.45, iref_room_v=0.2, "
              "res_density_ua_um=96, stack_ma=6.2"),
    }
    result = sweep_of({corner: "s21_min_db=11" for corner in order}, headrooms=headrooms)
    worst = {row[0]: row[3:] for row in result.worst_rows()[1:]}
    assert worst["m3_margin_v"] == ["0.25", COLD.name]
    assert worst["iref_room_v"] == ["0.2", HOT.name]
    assert worst["res_density_ua_um"] == ["96", HOT.name]


def test_headroom_run_without_the_new_figures_fails():
    old = "m1_margin_v=0.5, m2_margin_v=0.3, stack_ma=6.2"
    result = sweep_of({HOT: "s21_min_db=11, s21_1g5_db=11, s11_max_db=-12, mu_min=1.2"}, headrooms={HOT: old})
    assert column(result.rows(), "res_density_ua_um") == [sweep.FAILED]
    assert result.failed() == [f"headroom {HOT.name}: no {name}"
                               for name in ("m3_margin_v", "iref_room_v", "res_density_ua_um")]


# Worst over corners

@pytest.mark.parametrize("order", [(COLD, HOT), (HOT, COLD)])
def test_worst_in_either_order(order):
    figures = {
        COLD: "s21_min_db=11.5, s21_1g5_db=12.0, s11_max_db=-13.8, mu_min=1.2",
        HOT: "s21_min_db=10.4, s21_1g5_db=10.3, s11_max_db=-11.1, mu_min=1.4",
    }
    result = sweep_of({corner: figures[corner] for corner in order})
    worst = {row[0]: row[3:] for row in result.worst_rows()[1:]}
    assert worst["s21_min_db"] == ["10.4", HOT.name]
    assert worst["s11_max_db"] == ["-11.1", HOT.name]
    assert worst["mu_min"] == ["1.2", COLD.name]

    # The farthest from tt is the worst, above or below it
    assert worst["s21_1g5_db"] == ["10.3", HOT.name]


@pytest.mark.parametrize("order", [(COLD, HOT), (HOT, COLD)])
def test_worst_above_tt(order):
    figures = {COLD: "s21_min_db=11, s21_1g5_db=12.05, s11_max_db=-12, mu_min=1.2",
               HOT: "s21_min_db=11, s21_1g5_db=10.5, s11_max_db=-12, mu_min=1.2"}
    result = sweep_of({corner: figures[corner] for corner in order})
    worst = {row[0]: row[3:] for row in result.worst_rows()[1:]}
    assert worst["s21_1g5_db"] == ["12.05", COLD.name]


# Failed, missing and garbled runs

@pytest.mark.parametrize("text", [
    "sparam ff_1v62_125_low: ngspice: Error: unknown subckt: xdut l=1n; see build/x/run.log\n" + TAIL,
    "SIGNOFF ERROR: there is no corner ff_1v62_125_low\n",
    "",
    "sparam ff_1v62_125_low: s21_min_db=none, s21_1g5_db=10.2, s11_max_db=-12, mu_min=1.1\n",
    "sparam ff_1v62_125_low: s21_min_db=10.5, s21_1g5_db=10.2, s11_max_db=-12\n",
    "sparam ff_1v62_125_low: s21_min_db=1O.5, s21_1g5_db=10.2, s11_max_db=-12, mu_min=1.1\n",
    "sparam ff_1v62_125_low_x: s21_min_db=10.5, s21_1g5_db=10.2, s11_max_db=-12, mu_min=1.1\n",
], ids=["ngspice error", "signoff error", "no output", "none", "missing figure", "garbled number", "other corner"])
def test_failed_run_fails(text):
    result = sweep_of({HOT: "s21_min_db=11, s21_1g5_db=11, s11_max_db=-12, mu_min=1.2"})
    result.runs[(HOT.name, "sparam")] = parse_output(text, "sparam", HOT.name)
    cells = result.rows()[1]
    assert sweep.FAILED in cells
    assert result.failed()
    assert sweep.FAILED in {row[3] for row in result.worst_rows()}


LONGER = "ff_1v62_125_low2"


@pytest.mark.parametrize("longer_first", [True, False], ids=["longer-first", "longer-last"])
def test_longer_corner_name_is_not_read(longer_first):
    lines = [f"sparam {LONGER}: s21_min_db=9.1, mu_min=0.8", f"sparam {HOT.name}: s21_min_db=11.3, mu_min=1.25"]
    text = "\n".join(lines if longer_first else lines[::-1]) + "\n" + TAIL
    run = parse_output(text, "sparam", HOT.name)
    assert run.fault is None
    assert run.figures == {"s21_min_db": "11.3", "mu_min": "1.25"}
    assert parse_output(text, "sparam", LONGER).figures == {"s21_min_db": "9.1", "mu_min": "0.8"}


def test_only_a_longer_corner_name_is_a_fault():
    run = parse_output(f"sparam {LONGER}: s21_min_db=11.3, s21_1g5_db=11, s11_max_db=-12, mu_min=1.25\n",
                       "sparam", HOT.name)
    assert run.fault and not run.figures
    result = sweep_of({HOT: "s21_min_db=11"})
    result.runs[(HOT.name, "sparam")] = run
    assert column(result.rows(), "s21_min_db") == [sweep.FAILED]


def test_fault_with_equals_is_no_figure():
    run = parse_output("noise ss_1v62_m40_low: the post exited with 1: nf_max_db=3; see post.log\n", "noise", "ss_1v62_m40_low")
    assert run.fault and not run.figures


def test_failed_reference_is_unjudged():
    result = sweep_of({HOT: "s21_min_db=11, s21_1g5_db=11, s11_max_db=-12, mu_min=1.2"}, reference="s21_1g5_db=nan")
    assert column(result.rows(), "s21_1g5_db") == ["11 ?"]
    assert result.failed() == ["sparam tt: no s21_1g5_db"]


def test_main_writes_table_then_fails(tmp_path, monkeypatch, capsys):
    # Stand in for signoff: every sparam run prints garbage, the others print their figures
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n"
                    'bench=$3; corner=$5\n'
                    'mkdir -p "${11}/netlists" && echo ".subckt lna_input" > "${11}/netlists/lna_input.schematic.spice"\n'
                    'case $bench in\n'
                    '  sparam) echo "sparam $corner: s21_min_db=" ;;\n'
                    '  noise) echo "noise $corner: nf_max_db=4.2, nf_1g_db=3.7" ;;\n'
                    '  headroom) echo "headroom $corner: m1_margin_v=0.5, m2_margin_v=0.3, m3_margin_v=0.41, '
                    'iref_room_v=0.37, res_density_ua_um=57.5, stack_ma=6" ;;\n'
                    'esac\n')
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    out = tmp_path / "sweep"

    assert sweep.main(["--out", str(out), "--jobs", "4"]) == 1
    printed = capsys.readouterr().out
    assert "[49/49]" in printed
    document = (out / "sweep.rst").read_text()
    assert document.count(sweep.FAILED) >= 16 * 4
    assert "4.2" in document and "- sparam tt:" in document
    assert "res_density_ua_um headroom at most 100 uA/um   57.5" in document
    assert "m3_margin_v       headroom at least 0.1 V      0.41" in document
    assert "iref_room_v       headroom at least 0.1 V      0.37" in document
    assert not any("headroom" in line for line in document.split("Failures")[1].splitlines())
    assert "differs between runs" not in document and "cannot be ruled out" not in document
    assert len((out / "sweep.csv").read_text().splitlines()) == 17


def test_netlists_changed_between_runs(tmp_path):
    folders = [tmp_path / name for name in ("a", "b", "c")]
    for folder, text in zip(folders, ("one", "one", "two")):
        (folder / "netlists" / "kit").mkdir(parents=True)
        (folder / "netlists" / "lna_input.schematic.spice").write_text(text)
        (folder / "netlists" / "kit" / "nfet.spice").write_text("same")
    assert sweep.changed_netlists(folders[:2]) == []
    assert [line.split()[0] for line in sweep.changed_netlists(folders)] == ["lna_input.schematic.spice"]
    assert "cannot be ruled out" in sweep.changed_netlists([tmp_path / "empty"])[0]
    assert sweep.changed_netlists(folders, skip=("lna_input.schematic.spice",)) == []
    assert sweep.changed_netlists([]) == []
