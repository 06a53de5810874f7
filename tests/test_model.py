"""Model fit and figures against known answers"""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from elkloop import model
from elkloop.wrdata import InputError

# Parameters near the fit at typical
KNOWN = {"re": 71.3, "le": 1.17e-9, "ce": 2.99e-12, "a0": 16.5, "f0": 3.40e9, "q": 0.881,
         "beta0": 0.129, "beta_zero": 2.28e10, "beta_pole": 4.0e10, "rs": 17.4, "cs": 0.25e-12,
         "rsh": 697.0, "csh": 1.07e-12, "gm0": 3.34e-3, "gm_zero": 1.90e9, "gm_pole": 3.09e9,
         "rso": 10.66}
GRID = np.linspace(0.5e9, 2.5e9, 81)


def known_blocks(p=KNOWN, f=GRID):
    s = 2j * np.pi * f
    return model.Blocks(f, model.n1_gain(p, s), model.feedback_factor(p, s), model.sense_impedance(p, s),
                        model.input_branch(p, s), model.pin_admittance(p, s),
                        model.n2_transconductance(p, s), np.full(len(f), p["rso"], dtype=complex))


def write_complex(path, f, columns):
    """wrdata file of complex vectors, each name twice as ngspice writes it"""
    names = "".join(f" {name:<19} {name:<19}" for name in columns)
    rows = [f" {x:.12e}" + "".join(f" {v.real: .12e} {v.imag: .12e}" for v in values)
            for x, values in zip(f, zip(*columns.values()))]
    path.write_text(f" frequency          {names}\n" + "\n".join(rows) + "\n")


def write_block_files(folder, p=KNOWN, f=GRID):
    """The four block files that the testbenches write, from known parameters"""
    b = known_blocks(p, f)
    a_fb = -b.a * b.beta
    write_complex(folder / "n1_in.txt", f, {"v(sense)": b.a, "i(vin)": -(b.ysh + b.ye + b.gm * b.a)})
    write_complex(folder / "n1_out.txt", f, {"v(sense)": b.zs, "v(out)": b.zs + b.rso})
    write_complex(folder / "feedback.txt", f, {"v(sense)": a_fb, "i(vin)": -(-b.ye * b.beta + b.gm * a_fb)})
    write_complex(folder / "n2.txt", f, {"v(sense)": b.zs, "i(vin)": -b.gm * b.zs})


def close(value, expected, rel):
    return abs(value - expected) <= rel * abs(expected)


# Fit

def test_fit_gives_back_known_parameters():
    print("fitting blocks built from known parameters")
    fitted = model.fit_blocks(known_blocks())
    for name, value in KNOWN.items():
        assert close(fitted[name], value, 0.01), (name, fitted[name], value)


def test_rso_is_the_mean_over_the_fit_band():
    print("rso of 10.66 ohm about a symmetric ramp from 1 to 2 GHz, 30 ohm outside")
    blocks = known_blocks()
    f = blocks.f
    inside = (f >= 1e9 - 1) & (f <= 2e9 + 1)
    rso = np.where(inside, 10.66 + 0.5 * (f - 1.5e9) / 0.5e9, 30.0) + 5j
    assert inside.sum() == 41
    assert model.fit_blocks(blocks._replace(rso=rso))["rso"] == pytest.approx(10.66, rel=1e-9)


def test_fit_of_one_form_is_exact_on_its_own_curve():
    s = 2j * np.pi * GRID
    data = model.n2_transconductance({"gm0": 5e-3, "gm_zero": 1e9, "gm_pole": 4e9}, s)
    fitted = model.fit_form(model.FORMS["n2"], model.n2_transconductance, GRID, data)
    assert close(fitted["gm0"], 5e-3, 1e-3) and close(fitted["gm_zero"], 1e9, 1e-3)
    assert close(fitted["gm_pole"], 4e9, 1e-3)


def test_fit_needs_points_in_its_band():
    s = 2j * np.pi * GRID
    data = model.sense_impedance({"rs": 20, "cs": 1e-13}, s)
    with pytest.raises(InputError, match="too few"):
        model.fit_form(model.FORMS["sense"], model.sense_impedance, GRID, data, band=(3e9, 4e9))


# Block files

def test_block_files_give_back_the_responses(tmp_path):
    write_block_files(tmp_path)
    blocks = model.read_blocks(tmp_path)
    expected = known_blocks()
    for name in ("a", "beta", "zs", "ye", "ysh", "gm", "rso"):
        assert np.allclose(getattr(blocks, name), getattr(expected, name), rtol=1e-9), name


def test_missing_block_file_fails(tmp_path):
    write_block_files(tmp_path)
    (tmp_path / "feedback.txt").unlink()
    with pytest.raises(InputError, match="missing"):
        model.read_blocks(tmp_path)


def test_truncated_block_file_fails(tmp_path):
    write_block_files(tmp_path)
    path = tmp_path / "n2.txt"
    path.write_text(path.read_text()[:-30])
    with pytest.raises(InputError, match=r"n2\.txt: truncated"):
        model.read_blocks(tmp_path)


def test_block_file_short_of_the_band_fails(tmp_path):
    write_block_files(tmp_path, f=np.linspace(0.5e9, 2.0e9, 61))
    with pytest.raises(InputError, match="must cover"):
        model.read_blocks(tmp_path)


def test_garbled_block_file_fails(tmp_path):
    write_block_files(tmp_path)
    path = tmp_path / "n1_in.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match=r"n1_in\.txt, line 6: non-numeric field"):
        model.read_blocks(tmp_path)


def test_block_file_with_too_coarse_a_step_fails(tmp_path):
    # 26.3 MHz steps over the band, where 25 MHz is the coarsest allowed
    write_block_files(tmp_path, f=np.linspace(0.5e9, 2.5e9, 77))
    with pytest.raises(InputError, match=r"n1_in\.txt: step 2\.63158e\+07 exceeds 2\.5e\+07"):
        model.read_blocks(tmp_path)


# Closed loop

def test_ideal_dual_loop_gives_matched_input_and_gain():
    print("ideal nullors: Acl = a0 / (1 + a0 beta), Zin = 1 / (Gm Acl)")
    a0, beta, rso = 100.0, 0.125, 10.0
    closed = a0 / (1 + a0 * beta)
    p = {"re": 1.0, "le": 1e-15, "ce": 1e-18, "a0": a0, "f0": 1e15, "q": 0.5, "beta0": beta,
         "beta_zero": 1e15, "beta_pole": 1e15, "rs": 1e-3, "cs": 0.0, "rsh": 1e12, "csh": 0.0,
         "gm0": 1 / (50 * closed), "gm_zero": 1e15, "gm_pole": 1e15, "rso": rso}
    s = model.sparameters(p, np.array([1e9]))[0]
    coupling = 1 / (2j * np.pi * 1e9 * model.COUPLING)
    expected = closed * 50 / (50 + rso + coupling)
    assert abs(s[0, 0]) < 1e-3
    assert abs(20 * math.log10(abs(s[1, 0])) - 20 * math.log10(abs(expected))) < 0.01


def test_s21_error_is_a_magnitude_in_both_orders():
    assert model.s21_error(12.0, 12.3) == pytest.approx(0.3)
    assert model.s21_error(12.3, 12.0) == pytest.approx(0.3)


def test_lowest_iip3_in_both_orders():
    assert model.lowest_iip3([(0.5e9, -6.0), (2.5e9, -9.0)]) == (2.5e9, -9.0)
    assert model.lowest_iip3([(0.5e9, -9.0), (2.5e9, -6.0)]) == (0.5e9, -9.0)
    with pytest.raises(InputError, match="gave no point"):
        model.lowest_iip3([])


# Cubic term

def write_tones(folder, name, tone, gain, c3, f1=1.45e9, f2=1.55e9, stop=80e-9, step=2e-12, spur=0.0):
    """Two tones through y = x - c3 x^3, with a spur of the given amplitude at 0.5 GHz as the floor"""
    t = np.arange(round(stop / step) + 1) * step
    x = gain * tone * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    y = x - c3 * x ** 3 + spur * np.cos(2 * np.pi * 0.5e9 * t + 0.4)
    (folder / f"{name}.txt").write_text(" time                v(sense)\n"
                                        + "".join(f" {a:.12e} {b: .12e}\n" for a, b in zip(t, y)))
    (folder / f"{name}.run").write_text(f"tstop = {stop:.6e}\ntone1 = {tone:.6e}\n")


def test_cubic_term_of_a_known_polynomial(tmp_path):
    print("y = x - 3 x^3 behind a gain of 8, tones of 2 and 4 mV")
    write_tones(tmp_path, "n1_tones_low", 2e-3, 8.0, 3.0)
    write_tones(tmp_path, "n1_tones_high", 4e-3, 8.0, 3.0)
    assert close(model.cubic_term(tmp_path), 3.0, 0.01)


def im3_at_sense(tone, gain, c3):
    return 0.75 * c3 * (gain * tone) ** 3


def test_cubic_term_with_im3_30_db_over_the_floor(tmp_path):
    print("spur 30 dB under the IM3 of the low level")
    spur = im3_at_sense(2e-3, 8.0, 3.0) / 10 ** (30 / 20)
    write_tones(tmp_path, "n1_tones_low", 2e-3, 8.0, 3.0, spur=spur)
    write_tones(tmp_path, "n1_tones_high", 4e-3, 8.0, 3.0, spur=spur)
    _, _, im3, floor = model.tone_amplitudes(tmp_path / "n1_tones_low.txt", 1.45e9, 1.55e9)
    assert 20 * math.log10(im3 / floor) == pytest.approx(30.0, abs=1e-3)

    # The cubic compresses the fundamental by 9/4 c3 A^2, so the low level reads c3 slightly high.
    assert close(model.cubic_term(tmp_path), 3.0 / (1 - 2.25 * 3.0 * 0.016 ** 2) ** 3, 1e-5)


@pytest.mark.parametrize("level", ["low", "high"])
def test_cubic_term_refuses_im3_15_db_over_the_floor(tmp_path, level):
    print(f"spur 15 dB under the IM3 of the {level} level only")
    for name, tone in (("low", 2e-3), ("high", 4e-3)):
        spur = im3_at_sense(tone, 8.0, 3.0) / 10 ** (15 / 20) if name == level else 0.0
        write_tones(tmp_path, f"n1_tones_{name}", tone, 8.0, 3.0, spur=spur)
    with pytest.raises(InputError, match=f"n1_tones_{level}: IM3 stands less than 20 dB above the floor"):
        model.cubic_term(tmp_path)


def test_cubic_term_refuses_a_wrong_slope(tmp_path):
    write_tones(tmp_path, "n1_tones_low", 2e-3, 8.0, 3.0)
    write_tones(tmp_path, "n1_tones_high", 4e-3, 4.0, 3.0)
    with pytest.raises(InputError, match="slope"):
        model.cubic_term(tmp_path)


def test_cubic_term_needs_its_run_file(tmp_path):
    write_tones(tmp_path, "n1_tones_low", 2e-3, 8.0, 3.0)
    write_tones(tmp_path, "n1_tones_high", 4e-3, 8.0, 3.0)
    (tmp_path / "n1_tones_high.run").unlink()
    with pytest.raises(InputError, match="missing"):
        model.cubic_term(tmp_path)


# Noise

def test_noise_sources_read_at_one_gigahertz(tmp_path):
    for name, value in (("short", 7e-10), ("open", 1.2e-11)):
        (tmp_path / f"n1_noise_{name}.txt").write_text(
            f" frequency           inoise_spectrum\n 1.000000000000e+09  {value:.12e}\n")
    assert model.noise_sources(tmp_path) == {"vn": pytest.approx(7e-10), "in_noise": pytest.approx(1.2e-11)}


def test_noise_sources_refuse_another_frequency(tmp_path):
    for name in ("short", "open"):
        (tmp_path / f"n1_noise_{name}.txt").write_text(
            " frequency           inoise_spectrum\n 2.000000000000e+09  1e-10\n")
    with pytest.raises(InputError, match="one row"):
        model.noise_sources(tmp_path)


@pytest.mark.parametrize("excess", [1.0, 3.0])
def test_noise_figure_of_a_known_density(tmp_path, excess):
    # Input noise of excess times the 50 ohm source's own gives 10 log(1 + excess).
    print(f"input noise {excess:g} times that of 50 ohm at 290 K")
    density = math.sqrt(excess * 4 * 1.380649e-23 * 290 * 50)
    path = tmp_path / "model_noise.txt"
    path.write_text(f" frequency           inoise_spectrum\n 1.000000000000e+09  {density:.12e}\n")
    assert model.read_noise_figure(path) == pytest.approx(10 * math.log10(1 + excess), abs=1e-6)


def write_two_port(path, f, s21_db, s11, s12, s22):
    """wrdata file of a two-port whose S21 falls 1 dB per GHz through s21_db at 1.5 GHz"""
    s21 = 10 ** ((s21_db - (f - 1.5e9) / 1e9) / 20) * np.exp(-1j * f / 1e9)
    one = np.ones(len(f))
    write_complex(path, f, {"s_1_1": s11 * one, "s_2_1": s21, "s_1_2": s12 * one, "s_2_2": s22 * one})


def test_figure_step_reads_s21_at_1g5(tmp_path):
    print("model S21 12.0 dB and transistor S21 12.3 dB at 1.5 GHz, other terms far apart")
    write_two_port(tmp_path / "model_sp.txt", GRID, 12.0, 0.1 + 0.05j, 0.02 - 0.01j, 0.3j)
    write_two_port(tmp_path / "lna_sp.txt", GRID, 12.3, 0.2, 0.03j, -0.25)
    got = model.s21_figures(tmp_path)
    assert got["s21_model_db"] == pytest.approx(12.0, abs=1e-9)
    assert got["s21_lna_db"] == pytest.approx(12.3, abs=1e-9)
    assert got["s21_error_db"] == pytest.approx(0.3, abs=1e-9)


def test_figure_step_needs_a_point_at_1g5(tmp_path):
    f = np.linspace(0.5e9, 2.5e9, 82)
    write_two_port(tmp_path / "model_sp.txt", f, 12.0, 0.1, 0.02, 0.3)
    write_two_port(tmp_path / "lna_sp.txt", GRID, 12.3, 0.2, 0.03, 0.25)
    with pytest.raises(InputError, match=r"model_sp\.txt: no point at 1\.5e\+09 Hz"):
        model.s21_figures(tmp_path)


# Compiled model against its equations

def test_compiled_model_follows_its_equations(tmp_path):
    print("compiling model/lna.va and running an S-parameter sweep")
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    osdi = tmp_path / "lna.osdi"
    subprocess.run(["openvaf", str(model.ROOT / "model" / "lna.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    model.simulate(model.write_deck("model_sp", tmp_path, parameters=model.model_line(KNOWN | {"c3": 0.0}),
                                    osdi=str(osdi)))
    f, s = model.read_sparameters(tmp_path / "model_sp.txt")
    expected = model.sparameters(KNOWN, f)
    for i, j in ((0, 0), (1, 0), (1, 1)):
        assert np.allclose(s[:, i, j], expected[:, i, j], atol=1e-4), (i, j)


# Command line

def test_command_without_its_run_settings_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "CORNER", "SEED"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_without_the_compiled_model_fails(monkeypatch, tmp_path, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "CORNER"):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path))
    assert model.main(["--osdi", str(tmp_path / "none.osdi")]) == 1
    assert "no compiled model" in capsys.readouterr().err


def test_command_with_a_failed_block_run_prints_no_figure(monkeypatch, tmp_path, capsys):
    osdi = tmp_path / "lna.osdi"
    osdi.write_bytes(b"")
    for name, value in (("DIR", tmp_path), ("HEADER", tmp_path / "missing_header.spice"),
                        ("NETLIST", tmp_path / "missing_cells.spice"), ("CORNER", "tt"), ("SEED", "1")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert model.main(["--osdi", str(osdi)]) == 1
    captured = capsys.readouterr()
    assert "ngspice failed" in captured.err and " = " not in captured.out
