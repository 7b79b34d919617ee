"""Noise figure: matched pads run through ngspice .noise read their loss,
at every corner temperature; the resistor temperature convention holds."""

import re

import numpy as np
import pytest
from scipy.constants import k as K_BOLTZMANN

from conftest import CASES, write_wrdata
from jonvel import noise
from jonvel.rawio import ResultError

PAD = (CASES / "pad_noise.sp").read_text()
RS = (CASES / "rs_noise.sp").read_text()


def _sub(text, pattern, repl):
    new, n = re.subn(pattern, repl, text, count=1, flags=re.M)
    assert n == 1, f"deck line {pattern!r} not found"
    return new


def pad_deck(att_db, temp_c):
    deck = _sub(PAD, r"^\.param att=3$", f".param att={att_db:g}")
    return _sub(deck, r"^\.temp 27$", f".temp {temp_c:g}")


@pytest.mark.parametrize("temp_c", [0, 27, 70])
def test_3db_pad_reads_3db_at_every_temperature(ngspice, temp_c):
    f, vn = noise.read_noise(ngspice("pad_noise.sp", "noise.txt", pad_deck(3, temp_c)))
    figs = noise.noise_figures(f, vn, rs=50)
    assert figs["nf_max_db"] == pytest.approx(3.0, abs=0.05)
    assert figs["nf_28g_db"] == pytest.approx(3.0, abs=0.05)
    # and much tighter: the pad is exact, ngspice's k and print set the floor
    assert figs["nf_max_db"] == pytest.approx(3.0, abs=1e-3)


def test_6db_pad_reads_6db(ngspice):
    f, vn = noise.read_noise(ngspice("pad_noise.sp", "noise.txt", pad_deck(6, 27)))
    assert noise.nf_max_db(f, vn) == pytest.approx(6.0, abs=0.05)
    assert noise.nf_at_db(f, vn) == pytest.approx(6.0, abs=0.05)
    # the same density read against a 100 ohm source is 3 dB lower
    assert noise.nf_at_db(f, vn, rs=100) == pytest.approx(6.0 - 10 * np.log10(2), abs=0.05)


def _rs_kelvin(ngspice, temp_c, rs_params="temp=-10.15", options=""):
    deck = _sub(RS, r"^\.temp 27$", f".temp {temp_c:g}")
    deck = _sub(deck, r"^(Rs\s+emf\s+rfout\s+50) temp=-10\.15$", rf"\1 {rs_params}")
    deck = _sub(deck, r"^\.options$", f".options {options}")
    f, vn = noise.read_noise(ngspice("rs_noise.sp", "noise.txt", deck))
    return vn ** 2 / (4 * K_BOLTZMANN * 50)


@pytest.mark.parametrize("temp_c", [0, 27, 70])
def test_ngspice_resistor_temp_gives_290k_at_any_temp(ngspice, temp_c):
    # the convention noise.py documents: temp=-10.15 -> 290.00 K
    np.testing.assert_allclose(_rs_kelvin(ngspice, temp_c), 290.0, atol=0.01)


def test_ngspice_resistor_temp_offset_follows_tnom(ngspice):
    # without temp= the resistor follows .temp; temp=X is X + 273.15 + TNOM
    np.testing.assert_allclose(_rs_kelvin(ngspice, 70, ""), 343.15, atol=0.01)
    np.testing.assert_allclose(_rs_kelvin(ngspice, 27, options="tnom=0"), 263.0, atol=0.01)


def test_nf_formula():
    vn0 = np.sqrt(4 * K_BOLTZMANN * 290 * 50)        # the source alone at 290 K
    assert noise.nf_db(vn0, 50) == pytest.approx(0.0, abs=1e-12)
    assert noise.nf_db(vn0 * np.sqrt(2), 50) == pytest.approx(10 * np.log10(2), abs=1e-12)
    assert noise.nf_db(vn0, 25) == pytest.approx(10 * np.log10(2), abs=1e-12)
    for bad in (0.0, -1e-9, np.nan, np.inf):
        with pytest.raises(ResultError):
            noise.nf_db([vn0, bad], 50)
    with pytest.raises(ResultError):
        noise.nf_db(vn0, 0)


def test_nf_band_edges_and_peak(tmp_path):
    f = np.arange(26e9, 30e9 + 1, 0.1e9)
    vn0 = np.sqrt(4 * K_BOLTZMANN * 290 * 50)
    # NF rises through the band to 4 dB at 29.5 GHz, 9 dB outside it
    inband = (f >= 26.5e9 - 1) & (f <= 29.5e9 + 1)
    nf = np.where(inband, 2 + 2 * (f - 26.5e9) / 3e9, 9)
    p = write_wrdata(tmp_path / "noise.txt", f, vn0 * 10 ** (nf / 20), "inoise_spectrum")
    fr, vn = noise.read_noise(p)
    assert noise.nf_max_db(fr, vn) == pytest.approx(4.0, abs=1e-6)
    assert noise.nf_at_db(fr, vn) == pytest.approx(3.0, abs=1e-6)
    keep = f != 29.5e9
    noise.nf_at_db(fr[keep], vn[keep])
    with pytest.raises(ResultError, match="2.95e\\+10 Hz is not a point"):
        noise.nf_max_db(fr[keep], vn[keep])


def test_noise_file_must_hold_inoise(tmp_path):
    f = np.arange(26.5e9, 29.5e9 + 1, 0.1e9)
    p = write_wrdata(tmp_path / "noise.txt", f, np.full(f.size, 1e-9), "onoise_spectrum")
    with pytest.raises(ResultError, match="header"):
        noise.read_noise(p)
    p = write_wrdata(tmp_path / "noise.txt", f[1:], np.full(f.size - 1, 1e-9), "inoise_spectrum")
    with pytest.raises(ResultError, match="does not cover"):
        noise.read_noise(p)
