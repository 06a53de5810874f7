"""Datasheet readers against known answers"""
import numpy as np
import pytest

from elkloop import datasheet
from elkloop.wrdata import InputError


def write_noise(folder, values):
    folder.mkdir(parents=True)
    f = np.linspace(0.5e9, 2.5e9, 21)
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
