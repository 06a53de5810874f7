"""Tests of the noise shares"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from elkloop import noise_shares as ns
from elkloop.noise_shares import Column, Device, InputError, SimulationError

CASES = Path(__file__).parent / "cases"
DECK = CASES / "noise_shares_divider.sp"
CELLS = CASES / "noise_shares_divider.spice"
CORNER = "tt"

# Known answer of the divider, F - 1 by group
R1_PART = 0.25
LB_PART = 0.625
RSO_PART = 0.9375
F_MINUS_1 = R1_PART + LB_PART + RSO_PART


def make_sim(folder: Path, deck: str | None = None) -> Path:
    """A signoff sim folder for the divider, with the noise.txt of its own run"""
    run_dir = folder / "spec" / "noise" / CORNER
    run_dir.mkdir(parents=True)
    (run_dir / "run.sp").write_text(deck if deck is not None else DECK.read_text())
    shutil.copy(CELLS, run_dir / "cells.spice")
    (folder / "spice").mkdir()
    (folder / "spice" / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder / "spice")})
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


@pytest.fixture(scope="module")
def trial(tmp_path_factory):
    print("running the divider deck and its trial with ngspice")
    root = tmp_path_factory.mktemp("divider")
    sim = make_sim(root / "sim")
    vectors, cells, corner = ns.run_trial(sim, CORNER, root / "trial")
    return sim, vectors, cells, corner


def rewrite_column(source: Path, target: Path, change) -> None:
    """Copy a wrdata file with change(header, data) applied to its numbers"""
    lines = source.read_text().split("\n")[:-1]
    header = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    header, data = change(header, data)
    rows = [" ".join(f"{value:.12e}" for value in row) for row in data]
    target.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def scale(name: str, factor: float):
    def change(header, data):
        data[:, header.index(name)] *= factor
        return header, data
    return change


def drop(prefix: str):
    def change(header, data):
        keep = [index for index, name in enumerate(header) if not name.startswith(prefix)]
        return [header[index] for index in keep], data[:, keep]
    return change


# Known answer

def test_divider_shares_by_group_and_device(trial):
    sim, vectors, cells, corner = trial
    assert corner == "290 K, a resistive divider of known noise shares"
    points = ns.analyse(vectors, cells)
    assert sorted(points) == [1.5e9, 2.5e9]
    for at, point in points.items():
        print(f"{at / 1e9:g} GHz: F - 1 = {point.f_minus_1:.6f}")
        assert point.frequency == pytest.approx(at, rel=1e-9)
        assert point.f_minus_1 == pytest.approx(F_MINUS_1, rel=1e-5)
        assert point.nf_db == pytest.approx(10 * math.log10(1 + F_MINUS_1), abs=1e-5)
        groups = point.groups()
        assert groups["R1"] == pytest.approx(R1_PART, rel=1e-5)
        assert groups["Lb"] == pytest.approx(LB_PART, rel=1e-5)
        assert groups["Rso"] == pytest.approx(RSO_PART, rel=1e-5)
        assert 0 < groups["other"] < 1e-6
        assert sum(groups.values()) == pytest.approx(point.f_minus_1, rel=1e-9)
        assert set(groups) == set(ns.GROUPS)

        # Each R1 leg carries half of R1, X3 is on no element
        by_device = {share.device.name: share for share in point.shares}
        assert sorted(by_device) == ["X0", "X1", "X2", "X3", "xlb.rdc"]
        assert by_device["X0"].part == pytest.approx(R1_PART / 2, rel=1e-5)
        assert by_device["X1"].part == pytest.approx(R1_PART / 2, rel=1e-5)
        assert by_device["X2"].fraction == pytest.approx(RSO_PART / F_MINUS_1, rel=1e-5)
        assert by_device["X2"].element == "Rso" and by_device["xlb.rdc"].element == "Lb"
        assert by_device["X3"].element is None and by_device["X3"].group == "other"

    # Agree with the signoff run
    ns.require_same_run(points, vectors, sim / "spec" / "noise" / CORNER / "noise.txt")


def test_source_resistance_scales_f_minus_1(trial):
    _, vectors, cells, _ = trial
    point = ns.analyse(vectors, cells, rs=100.0)[2.5e9]
    assert point.f_minus_1 == pytest.approx(F_MINUS_1 / 2, rel=1e-5)
    assert point.groups()["Rso"] == pytest.approx(RSO_PART / 2, rel=1e-5)


def test_trial_deck_keeps_every_device():
    deck = ns.trial_deck(DECK.read_text(), DECK)
    assert "noise v(load) vsrc lin 41 0.5g 2.5g 1\nsetplot noise1\nwrdata shares.txt all\n" in deck
    assert "lin 201" not in deck


def test_table_of_the_working_tree(trial):
    _, vectors, cells, _ = trial
    present = Column("Present", "working tree", "the working tree at abc1234, clean", "tt", "290 K",
                     ns.analyse(vectors, cells))
    text = ns.table([present])
    print(text)
    rows = {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line.split() and line.split()[0] in ("R1", "Rso", "Total")}
    assert rows["R1"] == ["13.8", "0.250", "13.8", "0.250"]
    assert rows["Rso"] == ["51.7", "0.937", "51.7", "0.937"]
    assert rows["Total"] == ["100.0", "1.812", "100.0", "1.812"]
    assert "Present is the working tree at abc1234, clean, at tt (290 K)." in " ".join(text.split())
    assert not any(line.startswith("- ") for line in text.splitlines())
    assert " ".join(text.split("\n\n")[0].split()).count("F - 1") == 3 and "\u00a0" not in text
    assert "Present (working tree) at tt" in text and "Landed" not in text

    # Write the devices
    path = vectors.parent / "shares.csv"
    ns.write_csv(path, [present])
    lines = path.read_text().splitlines()
    assert lines[0].split(",") == list(ns.CSV_FIELDS)
    assert len(lines) == 1 + 2 * 5
    first = lines[1].split(",")
    assert first[:3] == ["Present", "working tree", "tt"] and first[4] == "X2" and first[7] == "Rso"


def test_main_runs_the_working_tree_at_one_corner(tmp_path, monkeypatch, capsys):
    # Stand in for signoff sim with the divider, and for git
    root = tmp_path / "root"
    (root / "build" / "layout").mkdir(parents=True)
    (root / "build" / "layout" / "lna_core.gds").write_bytes(b"gds")
    runs, commands = [], []

    def fake_sim(config, corner, out, cwd):
        runs.append((config, corner, out, cwd))
        make_sim(out)

    monkeypatch.setattr(ns, "ROOT", root)
    monkeypatch.setattr(ns, "signoff_sim", fake_sim)
    monkeypatch.setattr(ns, "git", lambda *arguments: commands.append(arguments) or "")
    monkeypatch.setattr(ns, "present_source", lambda: "the working tree at abc1234, clean")
    out = tmp_path / "out"

    assert ns.main(["--corner", CORNER, "--out", str(out)]) == 0
    assert runs == [(ns.CONFIG, CORNER, out / "sim", root)]
    assert commands == []
    printed = capsys.readouterr().out
    assert "landed" not in printed.lower()
    text = (out / "noise_shares.rst").read_text()
    assert text.count(" at tt") == 2 and "Present (working tree) at tt" in text
    assert len((out / "noise_shares.csv").read_text().splitlines()) == 1 + 2 * 5

    # The comparison with an older commit is gone
    with pytest.raises(SystemExit):
        ns.main(["--landed", "143eff4", "--out", str(out)])


# Grouping by nets

def fet(*nets: str) -> Device:
    return Device("X9", "sky130_fd_pr__nfet_01v8", "fet", nets + ("vss",))


def res(*nets: str) -> Device:
    return Device("X9", "sky130_fd_pr__res_high_po_5p73", "res", nets + ("vss",))


def test_fet_drain_and_source_swap_but_not_gate():
    assert ns.element_of(fet("d1", "g1", "s1")) == ("M1", "M1")
    assert ns.element_of(fet("s1", "g1", "d1")) == ("M1", "M1")
    assert ns.element_of(fet("g1", "d1", "s1")) is None
    assert ns.element_of(fet("xn2_s3", "g3", "xn2_d3")) == ("M3", "M3")
    assert ns.element_of(fet("xbias_s5", "iref", "iref")) == ("M5", "bias")
    assert ns.element_of(fet("iref", "xbias_s5", "iref")) is None


def test_resistor_either_way_and_groups():
    assert ns.element_of(res("vss", "xn2_s3")) == ("Rx", "Rx")
    assert ns.element_of(res("xn2_s3", "vss")) == ("Rx", "Rx")
    assert ns.element_of(res("vdd", "g2")) == ("Rg2", "bias")
    assert ns.element_of(res("xbias_vb3", "g3")) == ("Rb3", "N2 other")
    assert ns.element_of(res("g3", "vss")) is None
    assert ns.element_of(fet("s1", "vss", "vss")) is None


def res_narrow(*nets: str) -> Device:
    return Device("X9", "sky130_fd_pr__res_high_po_1p41", "res", nets + ("vss",))


def test_series_legs_told_apart_by_model():
    assert ns.element_of(res("vdd", "net_1")) == ("Rd3", "Rd3")
    assert ns.element_of(res_narrow("net_1", "vdd")) == ("R4", "N2 other")
    assert ns.element_of(res("net_1", "net_2")) == ("Rd3", "Rd3")
    assert ns.element_of(res_narrow("net_1", "net_2")) == ("R4", "N2 other")
    assert ns.element_of(res_narrow("net_1", "xn2_d3")) == ("Rd3", "Rd3")
    assert ns.element_of(Device("X9", "sky130_fd_pr__res_high_po_0p69", "res", ("vdd", "net_1", "vss"))) is None


def test_overlapping_rows_are_refused():
    elements = ns.ELEMENTS + (("Rnew", "other", "res", "s1 vss"),)
    with pytest.raises(InputError, match="matches R1 and Rnew"):
        ns.element_of(res("s1", "vss"), elements)


def test_source_totals_leave_out_parts():
    names = ["onoise_spectrum", "inoise_spectrum",
             "onoise.m.xdut.xcore.xcore.x1.msky130_fd_pr__nfet_01v8",
             "onoise.m.xdut.xcore.xcore.x1.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xdut.xcore.xcore.x1.msky130_fd_pr__nfet_01v8.1overf",
             "onoise_r.xdut.xcore.xcore.x10.x0.rbody", "onoise_r.xdut.xcore.xcore.x10.x0.rbody_thermal",
             "onoise_r.xdut.xcore.xcore.x10.x0.rhead"]
    assert ns.source_vectors(names) == ["onoise.m.xdut.xcore.xcore.x1.msky130_fd_pr__nfet_01v8",
                                        "onoise_r.xdut.xcore.xcore.x10.x0.rbody",
                                        "onoise_r.xdut.xcore.xcore.x10.x0.rhead"]


def test_inductor_by_instance():
    device, mapped = ns.source_device("onoise_r.xdut.xcore.xpassives.xlpd.r2", {})
    assert device.name == "xlpd.r2" and mapped == ("Lpd", "Lpd")
    device, mapped = ns.source_device("onoise_r.xdut.xcore.xpassives.xlnew.rdc", {})
    assert mapped is None


def test_unnamed_net_of_one_element(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lna_core vss\nX1 xbias_s5 net_5_6 vss sky130_fd_pr__res_high_po_5p73 l=0.6\n"
                    "X2 net_5_6 vss vss sky130_fd_pr__res_high_po_5p73 l=0.6\n.ends\n")
    ns.require_unnamed_nets(ns.read_extracted(path))

    # A new resistor on the same unnamed net
    path.write_text(path.read_text().replace(".ends", "X3 net_5_6 s1 vss sky130_fd_pr__res_high_po_5p73 l=1\n.ends"))
    with pytest.raises(InputError, match="unnamed net net_5_6 joins Rbx, an unmapped device"):
        ns.require_unnamed_nets(ns.read_extracted(path))


def test_nets_on_continuation_lines(trial):
    _, vectors, _, _ = trial
    continued = CASES / "noise_shares_divider_continued.spice"
    devices = ns.read_extracted(continued)
    assert {name: device.nets for name, device in devices.items()} == {
        "x0": ("s1", "vss", "vss"), "x1": ("vss", "s1", "vss"), "x2": ("sense", "out", "vss"),
        "x3": ("out", "vss", "vss"), "cw0": ("s1", "vss")}
    assert devices["x1"].model == "sky130_fd_pr__res_high_po_test"
    assert devices["x2"].kind == "res" and ns.element_of(devices["x2"]) == ("Rso", "Rso")

    # Same shares as the divider on unbroken lines
    point = ns.analyse(vectors, continued)[1.5e9]
    assert point.groups()["R1"] == pytest.approx(R1_PART, rel=1e-5)
    assert point.groups()["Rso"] == pytest.approx(RSO_PART, rel=1e-5)


def test_unmapped_device_alone_on_an_unnamed_net(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lna_core vss\nX1 xbias_s5 net_5_6 vss sky130_fd_pr__res_high_po_5p73 l=0.6\n"
                    "X2 net_5_6 vss vss sky130_fd_pr__res_high_po_5p73 l=0.6\n"
                    "X3 net_9_2 s1 vss sky130_fd_pr__res_high_po_5p73 l=1\n.ends\n")
    with pytest.raises(InputError, match="unnamed net net_9_2 joins an unmapped device;"):
        ns.require_unnamed_nets(ns.read_extracted(path))

    # A fet with its drain alone on an unnamed net
    path.write_text(".subckt lna_core vss\nX1 net_3_1 g1 s1 vss sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n")
    with pytest.raises(InputError, match="unnamed net net_3_1 joins an unmapped device;"):
        ns.require_unnamed_nets(ns.read_extracted(path))


# Faults that must fail

def test_renamed_net_leaves_a_large_unmapped_device(trial, tmp_path):
    _, vectors, _, _ = trial
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace("sense", "sense_new"))
    with pytest.raises(InputError, match=r"X2 \(sense_new out vss\) makes 51\.72% of the output noise"):
        ns.analyse(vectors, cells)


def test_element_row_removed(trial):
    _, vectors, cells, _ = trial
    elements = tuple(row for row in ns.ELEMENTS if row[0] != "Lb")
    with pytest.raises(InputError, match=r"xlb\.rdc makes 34\.48% of the output noise"):
        ns.analyse(vectors, cells, elements=elements)


def unmapped_share(share: float):
    """Give X3, the unmapped device, the share of the output noise power, with the total to match"""
    def change(header, data):
        columns = [header.index(name) for name in ns.source_vectors(header)]
        x3 = header.index("onoise_r.xdut.xcore.xcore.x3.rbody")
        others = sum(data[:, index] ** 2 for index in columns if index != x3)
        data[:, x3] = np.sqrt(share / (1 - share) * others)
        data[:, header.index("onoise_spectrum")] = np.sqrt(others / (1 - share))
        return header, data
    return change


@pytest.mark.parametrize("share, shown", [(0.005, "0.50"), (0.0015, "0.15")])
def test_unmapped_device_above_a_thousandth_is_refused(trial, tmp_path, share, shown):
    _, vectors, cells, _ = trial
    path = tmp_path / "shares.txt"
    rewrite_column(vectors, path, unmapped_share(share))
    with pytest.raises(InputError, match=rf"at 1\.5 GHz, X3 \(out vss vss\) makes {shown}% of the output noise "
                                         "and belongs to no element"):
        ns.analyse(path, cells)


def test_unmapped_device_below_a_thousandth_is_other(trial, tmp_path):
    _, vectors, cells, _ = trial
    path = tmp_path / "shares.txt"
    rewrite_column(vectors, path, unmapped_share(0.0007))
    point = ns.analyse(path, cells)[2.5e9]
    x3 = next(share for share in point.shares if share.device.name == "X3")
    assert x3.fraction == pytest.approx(0.0007, rel=1e-6)
    assert x3.group == "other" and x3.element is None
    assert point.groups()["other"] == pytest.approx(0.0007 * point.f_minus_1, rel=1e-6)


@pytest.mark.parametrize("factor", [0.5, 1 + 1e-9], ids=["half", "last digits"])
def test_vector_named_twice_with_different_values(trial, tmp_path, factor):
    _, vectors, cells, _ = trial
    name = "onoise_r.xdut.xcore.xcore.x2.rbody"

    def repeat(header, data):
        copy = data[:, header.index(name)] * factor
        return header + [name], np.column_stack([data, copy])

    path = tmp_path / "shares.txt"
    rewrite_column(vectors, path, repeat)
    with pytest.raises(InputError, match=f"vector {re.escape(name)} is given twice with different values"):
        ns.analyse(path, cells)

    # An equal copy, as wrdata writes the frequency twice, is read once
    rewrite_column(vectors, path, lambda header, data: (header + [name], np.column_stack([data, data[:, header.index(name)]])))
    assert ns.analyse(path, cells)[2.5e9].groups()["Rso"] == pytest.approx(RSO_PART, rel=1e-5)


def test_sum_within_one_percent(trial, tmp_path):
    _, vectors, cells, _ = trial
    path = tmp_path / "shares.txt"
    rewrite_column(vectors, path, scale("onoise_spectrum", math.sqrt(1.005)))
    assert ns.analyse(path, cells)[2.5e9].f_minus_1 == pytest.approx(F_MINUS_1, rel=1e-5)
    rewrite_column(vectors, path, scale("onoise_spectrum", math.sqrt(1.02)))
    with pytest.raises(InputError, match=r"add up to 0\.9804 of the total"):
        ns.analyse(path, cells)
    rewrite_column(vectors, path, scale("onoise_spectrum", math.sqrt(0.98)))
    with pytest.raises(InputError, match=r"add up to 1\.0204 of the total"):
        ns.analyse(path, cells)


def test_silent_resistor(trial, tmp_path):
    _, vectors, cells, _ = trial
    path = tmp_path / "shares.txt"
    rewrite_column(vectors, path, scale("onoise_r.xdut.xcore.xcore.x3.rbody", 0.0))
    with pytest.raises(InputError, match="resistors without noise at 1.5 GHz: X3$"):
        ns.analyse(path, cells)


def test_missing_device_vector(trial, tmp_path):
    _, vectors, cells, _ = trial
    path = tmp_path / "shares.txt"
    rewrite_column(vectors, path, drop("onoise_r.xdut.xcore.xcore.x1."))
    with pytest.raises(InputError, match="no noise vector for X1"):
        ns.analyse(path, cells)


def test_vector_of_a_device_not_extracted(trial, tmp_path):
    _, vectors, _, _ = trial
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS.read_text().replace("X3 out vss vss sky130_fd_pr__res_high_po_test r=1e9\n", ""))
    with pytest.raises(InputError, match="names x3, which the extracted netlist lacks"):
        ns.analyse(vectors, cells)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:-30], "truncated"),
    (lambda text: text.replace("e+09", "e+0x", 1), "non-numeric field"),
    (lambda text: re.sub(r"\n\s*\S+", "\n nan", text, count=1), r"line 2: frequency is 'nan' \(NaN"),
    (lambda text: text.replace("onoise_spectrum", "onoise_other"), "no vector onoise_spectrum"),
    (lambda text: text.replace("inoise_spectrum", "inoise_other"), "no vector inoise_spectrum"),
    (lambda text: "\n".join(text.split("\n")[:2]) + "\n", "1 data rows"),
    (lambda text: "", "empty"),
])
def test_garbled_vectors(trial, tmp_path, garble, message):
    _, vectors, cells, _ = trial
    path = tmp_path / "shares.txt"
    path.write_text(garble(vectors.read_text()))
    with pytest.raises(InputError, match=message):
        ns.analyse(path, cells)


def test_frequency_off_the_sweep(trial):
    _, vectors, cells, _ = trial
    with pytest.raises(InputError, match="0 rows at 1.525 GHz"):
        ns.analyse(vectors, cells, frequencies=(1.525e9,))


def test_missing_files(trial, tmp_path):
    _, vectors, cells, _ = trial
    with pytest.raises(InputError, match="missing"):
        ns.analyse(tmp_path / "none.txt", cells)
    with pytest.raises(InputError, match="missing"):
        ns.analyse(vectors, tmp_path / "none.spice")
    with pytest.raises(SimulationError, match="signoff sim left no run"):
        ns.run_trial(tmp_path, CORNER, tmp_path / "trial")


def test_garbled_extracted_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lna_core a b\nX1 a\n.ends\n")
    with pytest.raises(InputError, match="cannot read the device line"):
        ns.read_extracted(path)
    path.write_text(".subckt lna_core a b\nX1 a b vss sky130_fd_pr__res_high_po_5p73 l=1\n")
    with pytest.raises(InputError, match="has no .ends"):
        ns.read_extracted(path)
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(InputError, match="0 definitions of .subckt lna_core"):
        ns.read_extracted(path)


# Deck edits that must stop the trial, with the message that names the cause
BROKEN_DECKS = {
    "unknown subcircuit": ("xdut in load 0 lna", "xdut in load 0 lna_missing", SimulationError,
                           "ngspice failed .*unknown subckt"),
    "no noise line": ("noise v(load)", "ac v(load)", InputError, "0 noise lines"),
}


@pytest.mark.parametrize("old, new, error, message", BROKEN_DECKS.values(), ids=BROKEN_DECKS.keys())
def test_broken_trial_deck(tmp_path, old, new, error, message):
    sim = make_sim(tmp_path / "sim")
    run = sim / "spec" / "noise" / CORNER / "run.sp"
    run.write_text(run.read_text().replace(old, new))
    with pytest.raises(error, match=message):
        ns.run_trial(sim, CORNER, tmp_path / "trial")


def test_trial_differs_from_the_signoff_run(trial, tmp_path):
    sim, vectors, cells, _ = trial
    noise = tmp_path / "noise.txt"
    rewrite_column(sim / "spec" / "noise" / CORNER / "noise.txt", noise, scale("inoise_spectrum", 1.01))
    with pytest.raises(InputError, match="the signoff run gives"):
        ns.require_same_run(ns.analyse(vectors, cells), vectors, noise)
