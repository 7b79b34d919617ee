# ---------------------------------------------------------------------
# test_noise.py    noise figure from matched pads, .noise and .sp
# ---------------------------------------------------------------------

import re

import numpy as np
import pytest
from scipy.constants import k as K_BOLTZMANN

from conftest import CASES, write_wrdata
from jonvel import noise
from jonvel.rawio import ResultError, read_wrdata

PAD = (CASES / "pad_noise.sp").read_text()
PAD_SP = (CASES / "pad_sp.sp").read_text()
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
    # the pad is exact; ngspice's k and print set the floor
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


# ---------------------------------------------------------------------
# .sp donoise, referred to 290 K
# ---------------------------------------------------------------------
def pad_sp_deck(temp_c):
    return _sub(PAD_SP, r"^\.temp 70$", f".temp {temp_c:g}")


# a 3 dB pad at the circuit temperature, referred to a 290 K source
PAD_290 = {27: 3.075, 70: 3.380}


@pytest.mark.parametrize("temp_c", [27, 70])
def test_sp_pad_reads_3db_at_circuit_temperature(ngspice, temp_c):
    out = ngspice("pad_sp.sp", "spnoise.txt", pad_sp_deck(temp_c))
    raw = read_wrdata(out, [("nf", "complex"), ("nfmin", "complex"), ("rn", "complex")])
    np.testing.assert_allclose(raw["nf"].real, 3.0, atol=1e-6)
    np.testing.assert_allclose(raw["nfmin"].real, 3.0, atol=1e-6)


@pytest.mark.parametrize("temp_c", [27, 70])
def test_sp_pad_converts_to_290k(ngspice, temp_c):
    out = ngspice("pad_sp.sp", "spnoise.txt", pad_sp_deck(temp_c))
    d = noise.read_sp_noise(out, temp_c)
    assert d["f"].size == 31
    np.testing.assert_allclose(d["nf_db"], PAD_290[temp_c], atol=5e-4)
    np.testing.assert_allclose(d["nfmin_db"], PAD_290[temp_c], atol=5e-4)


def test_sp_pad_rn_scales_with_temperature(ngspice):
    rn = {}
    for temp_c in (27, 70):
        out = ngspice("pad_sp.sp", "spnoise.txt", pad_sp_deck(temp_c))
        raw = read_wrdata(out, [("nf", "complex"), ("nfmin", "complex"), ("rn", "complex")])
        rn[temp_c] = (raw["rn"].real, noise.read_sp_noise(out, temp_c)["rn_ohm"])
    # ngspice's Rn is the same at both temperatures; at 290 K it grows as T
    np.testing.assert_allclose(rn[27][0], rn[70][0], rtol=1e-6)
    np.testing.assert_allclose(rn[70][1] / rn[27][1], 343.15 / 300.15, rtol=1e-9)
    np.testing.assert_allclose(rn[27][1], rn[27][0] * 300.15 / 290, rtol=1e-9)


def test_committed_sp_pad_at_70c():
    d = noise.read_sp_noise(CASES / "pad_sp.txt", 70)
    np.testing.assert_allclose(d["nf_db"], 3.380, atol=5e-4)
    np.testing.assert_allclose(d["nfmin_db"], 3.380, atol=5e-4)


def test_conversion_figures():
    # typed in: 3.000 dB at 27 and 70 C is 3.075 and 3.380 dB for 290 K
    assert noise.nf_to_290_db(3.0, 27) == pytest.approx(3.075, abs=5e-4)
    assert noise.nf_to_290_db(3.0, 70) == pytest.approx(3.380, abs=5e-4)
    # at 290 K (16.85 C) nothing moves; 0 dB stays 0 dB
    assert noise.nf_to_290_db(3.0, 16.85) == pytest.approx(3.0, abs=1e-12)
    assert noise.nf_to_290_db(0.0, 70) == pytest.approx(0.0, abs=1e-12)
    assert noise.factor_to_290(2.0, 16.85) == pytest.approx(2.0, abs=1e-12)
    assert noise.factor_to_290(2.0, 70) == pytest.approx(1 + 343.15 / 290, abs=1e-12)
    assert noise.rn_to_290(29.0, 70) == pytest.approx(29.0 * 343.15 / 290, rel=1e-12)
    np.testing.assert_allclose(noise.nf_to_290_db(np.array([3.0, 3.0]), 27), 3.075, atol=5e-4)


def test_conversion_refuses_garbled_input():
    for bad in ("3 dB", None, np.nan, np.inf, -0.1, [3.0, np.nan], []):
        with pytest.raises(ResultError):
            noise.nf_to_290_db(bad, 27)
    # kelvin in place of C, or no number
    for bad_t in (300.15, -273.15, np.nan, "hot", None):
        with pytest.raises(ResultError):
            noise.nf_to_290_db(3.0, bad_t)
    with pytest.raises(ResultError):
        noise.factor_to_290(0.5, 27)
    with pytest.raises(ResultError):
        noise.rn_to_290(-1.0, 27)


def test_sp_noise_file_must_hold_its_vectors(tmp_path):
    text = (CASES / "pad_sp.txt").read_text()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("3.00000000e+00", "3.0000x000e+00", 1))
    with pytest.raises(ResultError, match="not a number"):
        noise.read_sp_noise(garbled, 27)
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(text.splitlines()[:-1]) + "\n")
    with pytest.raises(ResultError, match="does not cover"):
        noise.read_sp_noise(cut, 27)
    imag = tmp_path / "imag.txt"
    lines = text.splitlines()
    cols = lines[2].split()
    cols[2] = "1.0e-03"
    lines[2] = " " + "  ".join(cols)
    imag.write_text("\n".join(lines) + "\n")
    with pytest.raises(ResultError, match="imaginary"):
        noise.read_sp_noise(imag, 27)
