# ---------------------------------------------------------------------
# test_sparam.py    band and stability figures of known networks
# ---------------------------------------------------------------------
import numpy as np
import pytest
import skrf

from conftest import CASES, write_s2p
from jonvel import sparam
from jonvel.rawio import ResultError, read_s2p, read_wrdata
from test_rawio import gain2p_closed_form

GHZ = 1e9


def lin(db):
    return 10 ** (np.asarray(db) / 20)


def sloped_network(tmp_path, f=None, amplifier=True):
    """Gain and match tilted so every band extreme sits on a band edge and
    the points outside the band are worse still: a band taken too wide,
    too narrow or with an edge missed reads a different number."""
    if f is None:
        f = np.arange(20 * GHZ, 36 * GHZ + 1, 0.5 * GHZ)
    x = (f - 28 * GHZ) / (1.5 * GHZ)           # -1 at 26.5 GHz, +1 at 29.5 GHz
    s = np.zeros((f.size, 2, 2), complex)
    s[:, 1, 0] = -lin(20 + x) * np.exp(-1j * x)  # 19 dB at 26.5, 21 dB at 29.5
    s[:, 0, 0] = lin(-15 + 2 * x) * 1j           # worst -13 dB at 29.5
    s[:, 1, 1] = lin(-18 - 2 * x)                # worst -16 dB at 26.5
    s[:, 0, 1] = 0.01
    return read_s2p(write_s2p(tmp_path / "slope.s2p", f, s), amplifier=amplifier)


def test_band_figures_on_sloped_network(tmp_path):
    ntw = sloped_network(tmp_path)
    assert sparam.s21_min_db(ntw) == pytest.approx(19.0, abs=1e-6)
    assert sparam.s11_max_db(ntw) == pytest.approx(-13.0, abs=1e-6)
    assert sparam.s22_max_db(ntw) == pytest.approx(-16.0, abs=1e-6)
    assert sparam.s21_db_at(ntw, 28 * GHZ) == pytest.approx(20.0, abs=1e-6)


def test_peak_and_slope_of_a_peaked_network(tmp_path):
    f = np.arange(20 * GHZ, 36 * GHZ + 1, 0.5 * GHZ)
    s = np.zeros((f.size, 2, 2), complex)
    s[:, 1, 0] = lin(20 - ((f - 27.5 * GHZ) / (2 * GHZ)) ** 2)   # 20 dB at 27.5, 19 dB at 29.5
    s[:, 0, 0] = s[:, 1, 1] = 0.1
    s[:, 0, 1] = 0.01
    ntw = read_s2p(write_s2p(tmp_path / "peak.s2p", f, s), amplifier=True)
    assert sparam.s21_peak_ghz(ntw) == pytest.approx(27.5, abs=1e-9)
    assert sparam.s21_slope_db(ntw) == pytest.approx(1.0, abs=1e-6)


def test_peak_of_a_rising_network_is_at_the_top(tmp_path):
    ntw = sloped_network(tmp_path)
    assert sparam.s21_peak_ghz(ntw) == pytest.approx(36.0, abs=1e-9)
    assert sparam.s21_slope_db(ntw) == pytest.approx(2.0, abs=1e-6)


def test_band_figures_need_the_edges_and_28ghz(tmp_path):
    f = np.arange(20 * GHZ, 36 * GHZ + 1, 0.5 * GHZ)
    ntw = sloped_network(tmp_path, f[f != 26.5 * GHZ])
    with pytest.raises(ResultError, match="2.65e\\+10 Hz is not a point"):
        sparam.s21_min_db(ntw)
    ntw = sloped_network(tmp_path, f[f <= 29 * GHZ])
    with pytest.raises(ResultError, match="2.95e\\+10 Hz is not a point"):
        sparam.s11_max_db(ntw)
    f = np.linspace(26.5 * GHZ, 29.5 * GHZ, 16)  # 0.2 GHz steps, no 28 GHz
    with pytest.raises(ResultError, match="2.8e\\+10 Hz is not a point"):
        sloped_network(tmp_path, f)              # port check looks at 28 GHz
    ntw = sloped_network(tmp_path, f, amplifier=False)
    assert sparam.s22_max_db(ntw) == pytest.approx(-16.0, abs=1e-6)
    with pytest.raises(ResultError, match="2.8e\\+10 Hz is not a point"):
        sparam.s21_db_at(ntw, 28 * GHZ)


def _constant(tmp_path, s2, name, f=None):
    f = np.arange(1 * GHZ, 60 * GHZ + 1, 0.5 * GHZ) if f is None else f
    s = np.broadcast_to(np.asarray(s2, complex), (f.size, 2, 2)).copy()
    return read_s2p(write_s2p(tmp_path / name, f, s), amplifier=False)


@pytest.mark.parametrize("s22,k,delta", [
    # hand values: Delta = S11 S22 - S12 S21, K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|)
    (0.5, (1 - 0.25 - 0.25 + 0.25 ** 2) / (2 * 0.5), 0.25),    # K 0.5625
    (-0.5, (1 - 0.25 - 0.25 + 0.75 ** 2) / (2 * 0.5), 0.75),   # K 1.0625
])
def test_rollet_k_known_amplifier(tmp_path, s22, k, delta):
    ntw = _constant(tmp_path, [[0.5, 0.1], [5.0, s22]], "amp.s2p")
    assert sparam.k_min(ntw) == pytest.approx(k, abs=1e-9)
    assert sparam.delta_max(ntw) == pytest.approx(delta, abs=1e-9)
    assert sparam.k_min(ntw) == pytest.approx(ntw.stability.min(), abs=1e-9)


def test_rollet_k_of_lossless_network_is_one(tmp_path):
    # series inductor: lossless and reciprocal, so K = 1 and |Delta| = 1
    f = np.arange(1 * GHZ, 60 * GHZ + 1, 0.5 * GHZ)
    z = 1j * 2 * np.pi * f * 0.5e-9 / 50
    s = np.empty((f.size, 2, 2), complex)
    s[:, 0, 0] = s[:, 1, 1] = z / (z + 2)
    s[:, 0, 1] = s[:, 1, 0] = 2 / (z + 2)
    ntw = read_s2p(write_s2p(tmp_path / "l.s2p", f, s), amplifier=False)
    assert sparam.k_min(ntw) == pytest.approx(1.0, abs=1e-6)
    assert sparam.delta_max(ntw) == pytest.approx(1.0, abs=1e-6)


def test_matched_pad(tmp_path):
    a = lin(-3.0)
    ntw = _constant(tmp_path, [[1e-4, a], [a, 2e-4]], "pad.s2p")
    assert sparam.s21_min_db(ntw) == pytest.approx(-3.0, abs=1e-9)
    assert sparam.s11_max_db(ntw) == pytest.approx(-80.0, abs=1e-6)
    assert sparam.s22_max_db(ntw) == pytest.approx(20 * np.log10(2e-4), abs=1e-6)
    # K = (1 + a^4) / (2 a^2) for S11 = S22 -> 0; here to 1e-7
    assert sparam.k_min(ntw) == pytest.approx((1 + a ** 4) / (2 * a ** 2), abs=1e-6)
    with pytest.raises(ResultError, match="swapped"):
        read_s2p(tmp_path / "pad.s2p")          # |S21| = |S12|: not an amplifier


def test_zero_reflection_and_unilateral_raise(tmp_path):
    ntw = _constant(tmp_path, [[0, 0.5], [0.5, 0.1]], "z.s2p")
    with pytest.raises(ResultError, match="zero"):
        sparam.s11_max_db(ntw)
    ntw = _constant(tmp_path, [[0.1, 0], [5, 0.1]], "u.s2p")
    with pytest.raises(ResultError, match="unilateral"):
        sparam.k_min(ntw)


def test_gain2p_figures_match_closed_form():
    ntw = read_s2p(CASES / "gain2p.s2p")
    f = ntw.f
    s = gain2p_closed_form(f)
    band = (f >= 26.5 * GHZ - 1) & (f <= 29.5 * GHZ + 1)
    assert band.sum() == 7
    db = lambda x: 20 * np.log10(abs(x))
    assert sparam.s21_min_db(ntw) == pytest.approx(db(s[band, 1, 0]).min(), abs=1e-5)
    assert sparam.s11_max_db(ntw) == pytest.approx(db(s[band, 0, 0]).max(), abs=1e-4)
    assert sparam.s22_max_db(ntw) == pytest.approx(db(s[band, 1, 1]).max(), abs=1e-4)
    # S11 and S22 differ here (Cin != Cout): a swap of the two would show
    assert abs(sparam.s11_max_db(ntw) - sparam.s22_max_db(ntw)) > 1
    k, d = sparam.rollet(s)
    assert sparam.k_min(ntw) == pytest.approx(k.min(), rel=1e-4)
    assert sparam.delta_max(ntw) == pytest.approx(d.max(), rel=1e-4)
    assert sparam.k_min(ntw) == pytest.approx(ntw.stability.min(), rel=1e-9)
    figs = sparam.band_figures(ntw)
    assert list(figs) == ["s21_min_db", "s11_max_db", "s22_max_db", "s21_28g_db",
                          "s21_peak_ghz", "s21_slope_db", "k_min", "delta_max"]


def test_s21_ac_err_on_committed_ac():
    ntw = read_s2p(CASES / "gain2p.s2p")
    ac = read_wrdata(CASES / "gain2p_ac.txt", [("v(rfout)", "complex")])
    assert sparam.s21_ac_err_db(ntw, ac.x, ac["v(rfout)"]) < 1e-4


def test_s21_ac_err_known_offset(tmp_path):
    ntw = read_s2p(CASES / "gain2p.s2p")
    v = ntw.s[:, 1, 0] / 2 * lin(0.5)            # .ac reads 0.5 dB high
    assert sparam.s21_ac_err_db(ntw, ntw.f, v) == pytest.approx(0.5, abs=1e-9)
    v = ntw.s[:, 1, 0] / 2 * lin(-0.7)           # and 0.7 dB low
    assert sparam.s21_ac_err_db(ntw, ntw.f, v) == pytest.approx(0.7, abs=1e-9)
    with pytest.raises(ResultError, match="2.8e\\+10 Hz is not a point"):
        sparam.s21_ac_err_db(ntw, ntw.f + 0.1 * GHZ, v)
    with pytest.raises(ResultError, match="complex"):
        sparam.s21_ac_err_db(ntw, ntw.f, abs(v))


@pytest.mark.parametrize("s2,mu", [
    # hand values: Delta = -0.3; the load side 0.75 / (|-0.2 + 0.15| + 0.2),
    # where the source-side formula would give 0.96 / 0.64 = 1.5
    ([[0.5, 0.1], [2.0, -0.2]], 3.0),
    # Delta = -0.25: 0.75 / (0.625 + 0.5), K below 1 as well
    ([[0.5, 0.1], [5.0, 0.5]], 0.75 / 1.125),
])
def test_mu_known_amplifier(s2, mu):
    s = np.asarray([s2], complex)
    assert sparam.mu_load(s)[0] == pytest.approx(mu, abs=1e-12)


def test_mu_of_pad_and_lossless_network():
    a = lin(-3.0)
    pad = np.asarray([[[0, a], [a, 0]]], complex)
    assert sparam.mu_load(pad)[0] == pytest.approx(1 / a ** 2, abs=1e-12)
    f = np.arange(1 * GHZ, 60 * GHZ + 1, 0.5 * GHZ)
    z = 1j * 2 * np.pi * f * 0.5e-9 / 50
    s = np.empty((f.size, 2, 2), complex)
    s[:, 0, 0] = s[:, 1, 1] = z / (z + 2)
    s[:, 0, 1] = s[:, 1, 0] = 2 / (z + 2)
    assert sparam.mu_load(s) == pytest.approx(np.ones(f.size), abs=1e-9)
