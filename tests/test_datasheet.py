"""Datasheet readers against known answers"""
import numpy as np
import pytest

from elkloop import datasheet
from elkloop.wrdata import InputError
from tests.test_measure import SP_NAMES, wide_grid, write_wrdata


def write_noise(folder, values, f=None):
    folder.mkdir(parents=True)
    f = np.linspace(0.5e9, 2.5e9, 21) if f is None else f
    rows = "".join(f" {x:.12e} {v:.12e}\n" for x, v in zip(f, values))
    (folder / "noise.txt").write_text(" frequency           inoise_spectrum\n" + rows)


@pytest.mark.parametrize("order", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_worst_noise_takes_the_highest_sample_in_both_orders(tmp_path, order):
    low, high = np.full(21, 1e-9), np.full(21, 2e-9)
    first, second = (low, high) if order[0] < order[1] else (high, low)
    write_noise(tmp_path / "noise" / "tt_sample_1", first)
    write_noise(tmp_path / "noise" / "tt_sample_2", second)
    f, nf = datasheet.worst_noise(tmp_path, "tt")
    expected = 10 * np.log10(1 + 4e-18 / (4 * 1.380649e-23 * 290 * 50))
    assert np.allclose(nf, expected)


def test_worst_noise_needs_samples(tmp_path):
    (tmp_path / "noise").mkdir()
    with pytest.raises(InputError, match="no tt_sample"):
        datasheet.worst_noise(tmp_path, "tt")


def test_iip3_band_reads_nine_rows(tmp_path):
    path = tmp_path / "iip3_band.txt"
    path.write_text("".join(f"{f:.6g} {-6 - f / 1e9:.6g}\n" for f in np.linspace(0.5e9, 2.5e9, 9)))
    f, iip3 = datasheet.read_iip3_band(path)
    assert f[-1] == 2.5e9 and iip3[-1] == pytest.approx(-8.5)


def test_iip3_band_refuses_a_garbled_or_short_file(tmp_path):
    path = tmp_path / "iip3_band.txt"
    path.write_text("5e+08 -6\n7.5e+08 x\n")
    with pytest.raises(InputError, match="line 2"):
        datasheet.read_iip3_band(path)
    path.write_text("5e+08 -6\n")
    with pytest.raises(InputError, match="9 expected"):
        datasheet.read_iip3_band(path)


# Grids of the same span, one with a point moved by 1 MHz and one with twice the points
GRIDS = {
    "moved point": np.concatenate([np.linspace(0.5e9, 2.5e9, 21)[:10], [1.501e9], np.linspace(0.5e9, 2.5e9, 21)[11:]]),
    "twice the points": np.linspace(0.5e9, 2.5e9, 41),
}


@pytest.mark.parametrize("first", [True, False], ids=["other-first", "other-last"])
@pytest.mark.parametrize("grid", GRIDS.values(), ids=GRIDS.keys())
def test_worst_noise_refuses_samples_on_different_grids(tmp_path, grid, first):
    names = ("tt_sample_1", "tt_sample_2") if first else ("tt_sample_2", "tt_sample_1")
    write_noise(tmp_path / "noise" / names[0], np.full(len(grid), 1e-9), f=grid)
    write_noise(tmp_path / "noise" / names[1], np.full(21, 2e-9))
    with pytest.raises(InputError, match="the tt samples differ in frequency "
                                         r"\(tt_sample_2 against tt_sample_1\)"):
        datasheet.worst_noise(tmp_path, "tt")


def test_worst_noise_takes_a_grid_written_within_1_ppm(tmp_path):
    grid = np.linspace(0.5e9, 2.5e9, 21)
    write_noise(tmp_path / "noise" / "tt_sample_1", np.full(21, 1e-9), f=grid)
    write_noise(tmp_path / "noise" / "tt_sample_2", np.full(21, 2e-9), f=grid * (1 + 3e-7))
    f, nf = datasheet.worst_noise(tmp_path, "tt")
    assert np.array_equal(f, grid)
    assert np.allclose(nf, 10 * np.log10(1 + 4e-18 / (4 * 1.380649e-23 * 290 * 50)))


def write_wide(folder, per_decade):
    folder.mkdir(parents=True)
    f = wide_grid(per_decade)
    one = np.ones_like(f)
    write_wrdata(folder / "sparam_wide.txt", ["frequency", *SP_NAMES],
                 [f, 0.1 * one + 0j, 3 * one + 0j, 0 * one + 0j, 0.5 * one + 0j])


def test_datasheet_refuses_a_wide_file_at_49_points_a_decade(tmp_path, capsys):
    for corner in datasheet.CORNERS:
        write_wide(tmp_path / "sparam" / corner, 49 if corner == "ff_hot" else 50)
    assert datasheet.main([str(tmp_path), str(tmp_path / "plots")]) == 1
    error = capsys.readouterr().err
    assert "ff_hot/sparam_wide.txt: fewer than 50 points per decade from 1e+07 to 1e+10" in error

    # At 50 points a decade the wide files are read and the missing noise runs stop it
    write_wide(tmp_path / "fixed" / "sparam" / "ff_hot", 50)
    (tmp_path / "sparam" / "ff_hot" / "sparam_wide.txt").write_bytes(
        (tmp_path / "fixed" / "sparam" / "ff_hot" / "sparam_wide.txt").read_bytes())
    assert datasheet.main([str(tmp_path), str(tmp_path / "plots")]) == 1
    error = capsys.readouterr().err
    assert "points per decade" not in error and "noise: no tt_sample_* folder" in error
    assert not (tmp_path / "plots").exists()
