"""Model fit and figures against known answers"""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from elkloop import model, model_iip3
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
    print("rso of 10.66 ohm about a symmetric ramp from 1.25 to 1.75 GHz, 30 ohm outside")
    blocks = known_blocks()
    f = blocks.f
    inside = (f >= 1.25e9 - 1) & (f <= 1.75e9 + 1)
    rso = np.where(inside, 10.66 + 0.5 * (f - 1.5e9) / 0.25e9, 30.0) + 5j
    assert model.FIT_BAND == (1.25e9, 1.75e9) and inside.sum() == 21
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

def compiled_model(folder):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    osdi = folder / "lna.osdi"
    subprocess.run(["openvaf", str(model.ROOT / "model" / "lna.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    return osdi

def test_compiled_model_follows_its_equations(tmp_path):
    print("compiling model/lna.va and running an S-parameter sweep")
    osdi = compiled_model(tmp_path)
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


# Tone records of the nonlinear terms

STOP, STEP = 80e-9, 2e-12
N2_KNOWN = {"gm0": 3.5e-3, "gm_zero": 0.96e9, "gm_pole": 1.02e9}


def write_record(folder, name, tone, columns, stop=STOP, step=STEP):
    """wrdata time record of real vectors, with its run file of tstop and tone1"""
    t = np.arange(round(stop / step) + 1) * step
    values = {vector: shape(t) for vector, shape in columns.items()}
    header = " time                " + "".join(f"{vector:<20}" for vector in values)
    rows = "".join(" " + f"{x:.12e}" + "".join(f" {v[i]: .12e}" for v in values.values()) + "\n"
                   for i, x in enumerate(t))
    (folder / f"{name}.txt").write_text(header + "\n" + rows)
    (folder / f"{name}.run").write_text(f"tstop = {stop:.6e}\ntone1 = {tone:.6e}\n")


def tones(frequencies, amplitudes, phases):
    return lambda t: sum(a * np.cos(2 * np.pi * f * t + phase) for f, a, phase in zip(frequencies, amplitudes, phases))


def write_n1_records(folder, c2, c3, gain=8.0, levels=(("low", 2e-3), ("high", 4e-3)), spur=0.0):
    """N1 block records of y = x + c2 x^2 - c3 x^3, x the two tones behind a gain, a spur at 0.5 GHz as the floor"""
    for level, tone in levels:
        x = tones(model.TONES, (gain * tone,) * 2, (0.3, -1.1))
        write_record(folder, f"n1_tones_{level}", tone, {"v(sense)": lambda t: x(t) + c2 * x(t) ** 2 - c3 * x(t) ** 3
                                                         + spur * np.cos(2 * np.pi * 0.5e9 * t + 0.4)})


def n2_current(p, k2, k3, frequencies, amplitudes, phases):
    """-i(vin) of N2 drawing gm0 (u + k2 u^2 + k3 u^3), u the sense tones through its zero and pole"""
    shaped = []
    for f, a, phase in zip(frequencies, amplitudes, phases):
        h = model.zero_pole(2j * np.pi * f, p["gm_zero"], p["gm_pole"])
        shaped.append((abs(h) * a, phase + np.angle(h)))
    u = tones(frequencies, *zip(*shaped))
    return lambda t: -p["gm0"] * (u(t) + k2 * u(t) ** 2 + k3 * u(t) ** 3)


def write_n2_records(folder, k2, k3, p=N2_KNOWN, levels=(("low", 15e-3), ("high", 30e-3))):
    for level, tone in levels:
        for name, frequencies, amplitudes in (("n2_tones", model.TONES, (tone, tone)),
                                              ("n2_mix", model.MIX_TONES, (tone, tone / 5, tone / 5))):
            phases = (0.2, -0.7, 1.3)[:len(frequencies)]
            write_record(folder, f"{name}_{level}", tone,
                         {"v(sense)": tones(frequencies, amplitudes, phases),
                          "i(vin)": n2_current(p, k2, k3, frequencies, amplitudes, phases)})


def test_phasors_are_in_phase_with_time_zero():
    t = np.arange(10001) * STEP
    v = 0.3 * np.cos(2 * np.pi * 1.45e9 * t + 0.8) + 0.1 * np.cos(2 * np.pi * 0.1e9 * t - 2.0)
    spectrum = model.spectrum_phasors(t, v, model.TONE_WINDOW, 1.55e9, Path("record"))
    assert abs(spectrum[model.tone_bin(1.45e9)] - 0.3 * np.exp(0.8j)) < 1e-9
    assert abs(spectrum[model.tone_bin(0.1e9)] - 0.1 * np.exp(-2.0j)) < 1e-9


@pytest.mark.parametrize("orders, expected", [((-1, 1), "b * a.conjugate()"), ((1, 1), "a * b"),
                                              ((2, 0), "a * a / 2"), ((2, -1), "0.75 * a * a * b.conjugate()")])
def test_product_basis_of_a_polynomial(orders, expected):
    a, b = 0.02 * np.exp(0.4j), 0.03 * np.exp(-1.2j)
    assert model.product_basis([a, b], orders) == pytest.approx(eval(expected))


@pytest.mark.parametrize("c2", [-1.5, 0.8])
def test_second_order_term_of_a_known_polynomial(tmp_path, c2):
    print(f"y = x + {c2} x^2 - 3 x^3 behind a gain of 8, tones of 2 and 4 mV")
    write_n1_records(tmp_path, c2, 3.0)
    assert close(model.second_order_term(tmp_path), c2, 0.01)
    assert close(model.cubic_term(tmp_path), 3.0, 0.01)


def test_second_order_term_from_the_low_level_alone(tmp_path):
    write_n1_records(tmp_path, -1.5, 3.0, levels=(("low", 2e-3),))
    assert close(model.second_order_term(tmp_path, levels=("low",)), -1.5, 0.01)
    assert close(model.cubic_term(tmp_path, levels=("low",)), 3.0, 0.01)


def test_second_order_term_refuses_a_wrong_slope(tmp_path):
    print("the high level's products four times too large")
    write_n1_records(tmp_path, -1.5, 3.0, levels=(("low", 2e-3),))
    write_n1_records(tmp_path, -6.0, 3.0, levels=(("high", 4e-3),))
    with pytest.raises(InputError, match="N1 block IM2: slope 4.0"):
        model.second_order_term(tmp_path)


def test_second_order_term_refuses_products_in_the_floor(tmp_path):
    print("spur 15 dB under the beat of the low level")
    write_n1_records(tmp_path, -1.5, 3.0, spur=1.5 * (8 * 2e-3) ** 2 / 10 ** (15 / 20))
    with pytest.raises(InputError, match=r"n1_tones_low\.txt: the product f2 - f1 stands"):
        model.second_order_term(tmp_path)


@pytest.mark.parametrize("k2, k3", [(0.53, -0.84), (-0.4, 2.5)])
def test_n2_terms_of_a_known_polynomial(tmp_path, k2, k3):
    print(f"N2 draws gm0 (u + {k2} u^2 + {k3} u^3) behind its zero and pole")
    write_n2_records(tmp_path, k2, k3)
    fitted = model.n2_terms(tmp_path, N2_KNOWN)
    assert close(fitted["k2"], k2, 0.01) and close(fitted["k3"], k3, 0.01), fitted


def test_n2_terms_from_the_low_level_alone(tmp_path):
    write_n2_records(tmp_path, 0.53, -0.84, levels=(("low", 15e-3),))
    fitted = model.n2_terms(tmp_path, N2_KNOWN, levels=("low",))
    assert close(fitted["k2"], 0.53, 0.01) and close(fitted["k3"], -0.84, 0.01), fitted


@pytest.mark.parametrize("name", ["n2_tones_low", "n2_mix_high"])
def test_missing_n2_tone_file_fails(tmp_path, name):
    write_n2_records(tmp_path, 0.53, -0.84)
    (tmp_path / f"{name}.txt").unlink()
    with pytest.raises(InputError, match=f"{name}\\.txt: missing"):
        model.n2_terms(tmp_path, N2_KNOWN)


def test_missing_n2_run_file_fails(tmp_path):
    write_n2_records(tmp_path, 0.53, -0.84)
    (tmp_path / "n2_mix_low.run").unlink()
    with pytest.raises(InputError, match=r"n2_mix_low\.run: missing"):
        model.n2_terms(tmp_path, N2_KNOWN)


@pytest.mark.parametrize("name", ["n2_tones_high", "n2_mix_low"])
def test_garbled_n2_tone_file_fails(tmp_path, name):
    write_n2_records(tmp_path, 0.53, -0.84)
    path = tmp_path / f"{name}.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match=f"{name}\\.txt, line 101: non-numeric field"):
        model.n2_terms(tmp_path, N2_KNOWN)


def test_truncated_n2_tone_file_fails(tmp_path):
    write_n2_records(tmp_path, 0.53, -0.84)
    path = tmp_path / "n2_tones_low.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-2000]) + "\n")
    with pytest.raises(InputError, match=r"n2_tones_low\.txt: ends at"):
        model.n2_terms(tmp_path, N2_KNOWN)


def test_n2_terms_refuse_a_current_off_the_fitted_gm(tmp_path):
    print("records of gm0 = 3.5 mS against a fit of 3.85 mS")
    write_n2_records(tmp_path, 0.53, -0.84)
    with pytest.raises(InputError, match=r"N2's current at 1\.45 GHz is 0\.909 times the fitted gm"):
        model.n2_terms(tmp_path, N2_KNOWN | {"gm0": 3.85e-3})


def test_n2_terms_refuse_a_wrong_im3_slope(tmp_path):
    write_n2_records(tmp_path, 0.53, -0.84, levels=(("low", 15e-3),))
    write_n2_records(tmp_path, 0.53, -0.42, levels=(("high", 30e-3),))
    with pytest.raises(InputError, match="N2 block IM3: slope 2.0"):
        model.n2_terms(tmp_path, N2_KNOWN)


# Slips in the frequency grids

def test_block_files_with_other_interior_frequencies_fail(tmp_path):
    print("feedback.txt moves one interior point by 5 MHz, same length and ends")
    grid = np.linspace(0.5e9, 2.5e9, 161)
    write_block_files(tmp_path, f=grid)
    moved = grid.copy()
    moved[80] += 5e6
    b = known_blocks(KNOWN, moved)
    write_complex(tmp_path / "feedback.txt", moved,
                  {"v(sense)": -b.a * b.beta, "i(vin)": -(-b.ye * b.beta - b.gm * b.a * b.beta)})
    with pytest.raises(InputError, match="do not share one frequency grid"):
        model.read_blocks(tmp_path)


def test_iip3_centres_run_the_band_in_250_mhz_steps():
    centres = np.array(model.IIP3_CENTRES)
    assert centres[0] == 0.5e9 and centres[-1] == 2.5e9
    assert np.allclose(np.diff(centres), 250e6, rtol=0, atol=1.0)
    assert model.CENTRE in model.IIP3_CENTRES


def write_iip3_band(path, frequencies):
    path.write_text("".join(f"{f:.6g} {-6 - f / 1e9:.6g}\n" for f in frequencies))


def test_iip3_band_reads_its_centres(tmp_path):
    write_iip3_band(tmp_path / "iip3_band.txt", model.IIP3_CENTRES)
    f, iip3 = model.read_iip3_band(tmp_path / "iip3_band.txt")
    assert np.allclose(f, model.IIP3_CENTRES) and iip3[4] == pytest.approx(-7.5)


@pytest.mark.parametrize("case", ["one centre moved", "rows swapped", "a 200 MHz grid"])
def test_iip3_band_refuses_other_frequencies(tmp_path, case):
    print(f"iip3_band.txt with {case}")
    frequencies = list(model.IIP3_CENTRES)
    if case == "one centre moved":
        frequencies[4] = 1.6e9
    elif case == "rows swapped":
        frequencies[2], frequencies[3] = frequencies[3], frequencies[2]
    else:
        frequencies = [0.5e9 + 0.2e9 * k for k in range(9)]
    write_iip3_band(tmp_path / "iip3_band.txt", frequencies)
    with pytest.raises(InputError, match=r"iip3_band\.txt: line \d is at"):
        model.read_iip3_band(tmp_path / "iip3_band.txt")


# Compiled model's nonlinear terms against the fits

NONLINEAR = {"c2": -1.5, "c3": 3.5, "k2": 0.5, "k3": -0.8}
N1_ALONE = ("* N1 alone: no feedback and no N2, out open, the input held by two tones\n"
            "va in1 0 dc 0 sin(0 {tone} 1.45g)\nvb in in1 dc 0 sin(0 {tone} 1.55g)\nrout out 0 1g\n")
N2_ALONE = ("* N2 alone: no N1 gain and no feedback, sense driven through a small rso, the input held\n"
            "vin in 0 dc 0\n"
            "va drive1 0 dc 0 sin(0 {tone} 1.45g)\n"
            "vb out drive1 dc 0 sin(0 {tone} 1.55g)\n")
N2_MIXING = ("* N2 alone, mixing\n"
             "vin in 0 dc 0\n"
             "va drive1 0 dc 0 sin(0 {tone} 1.45g)\n"
             "vb drive2 drive1 dc 0 sin(0 {tone / 5} 0.1g)\n"
             "vc out drive2 dc 0 sin(0 {tone / 5} 3.1g)\n")


def run_compiled(folder, osdi, p, circuit, tone, record, vectors):
    deck = folder / f"{record}.sp"
    deck.write_text(f"compiled model {record}\n.model elkloop_model elkloop_lna {model.model_line(p)}\n"
                    f".param tone = {tone}\n.csparam tstop = 80n\nndut in out 0 elkloop_model\n{circuit}"
                    ".control\npre_osdi " + str(osdi) + "\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
                    "tran 2p $&tstop 0 2p\nlet tone1 = @va[sin][1]\n"
                    f"print tstop tone1 > {record}.run\nlinearize {' '.join(vectors)}\n"
                    f"wrdata {record}.txt {' '.join(vectors)}\n.endc\n.end\n")
    model.simulate(deck)


def test_compiled_nonlinear_terms_give_back_their_fits(tmp_path):
    print("compiling model/lna.va and running the N1 and N2 tone records on it")
    osdi = compiled_model(tmp_path)
    n1 = KNOWN | NONLINEAR | {"beta0": 1e-9, "gm0": 0.0}
    n2 = KNOWN | NONLINEAR | {"a0": 1e-9, "beta0": 1e-9, "rso": 1e-3}
    for level, tone in (("low", "2m"), ("high", "4m")):
        run_compiled(tmp_path, osdi, n1, N1_ALONE, tone, f"n1_tones_{level}", ("v(out)",))
        path = tmp_path / f"n1_tones_{level}.txt"
        path.write_text(path.read_text().replace("v(out)", "v(sense)", 1))
    for level, tone in (("low", "15m"), ("high", "30m")):
        run_compiled(tmp_path, osdi, n2, N2_ALONE, tone, f"n2_tones_{level}", ("v(out)", "i(vin)"))
        run_compiled(tmp_path, osdi, n2, N2_MIXING, tone, f"n2_mix_{level}", ("v(out)", "i(vin)"))
        for name in (f"n2_tones_{level}", f"n2_mix_{level}"):
            path = tmp_path / f"{name}.txt"
            path.write_text(path.read_text().replace("v(out)", "v(sense)", 1))
    assert close(model.second_order_term(tmp_path), NONLINEAR["c2"], 0.01)

    # cubic_term takes the larger IM3 product over the mean tone, and the model's gain falls
    # from 1.45 to 1.55 GHz, so c3 reads about 3 % high here.
    assert close(model.cubic_term(tmp_path), NONLINEAR["c3"], 0.05)
    fitted = model.n2_terms(tmp_path, n2)
    assert close(fitted["k2"], NONLINEAR["k2"], 0.01) and close(fitted["k3"], NONLINEAR["k3"], 0.01), fitted


# Comparison with the transistors

def test_iip3_comparison_needs_both_records(tmp_path, capsys):
    print("run folders of make model-iip3 with no records")
    assert model_iip3.main([str(tmp_path), "--corners", "tt"]) == 1
    assert "iip3_1500mhz: missing" in capsys.readouterr().err


@pytest.mark.parametrize("model_dbm, status", [(-12.5, 0), (-13.5, 1)])
def test_iip3_comparison_against_its_tolerance(monkeypatch, tmp_path, capsys, model_dbm, status):
    print(f"model {model_dbm} dBm against transistors at -11 dBm, tolerance 2 dB")
    monkeypatch.setattr(model_iip3, "judged_iip3", lambda folder: model_dbm if "model." in str(folder) else -11.0)
    assert model_iip3.main([str(tmp_path), "--corners", "tt,ss_cold"]) == status
    captured = capsys.readouterr()
    lines = [line.split() for line in captured.out.splitlines() if line.startswith(("tt ", "ss_cold "))]
    assert [line[:4] for line in lines] == [[corner, f"{model_dbm:.2f}", "-11.00", f"{model_dbm + 11:+.2f}"]
                                           for corner in ("tt", "ss_cold")]
    assert all(line[4] == ("yes" if status == 0 else "no") for line in lines)
    assert ("more than 2 dB" in captured.err) == bool(status)
