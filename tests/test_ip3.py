# ---------------------------------------------------------------------
# test_ip3.py    IIP3 from a cubic, tone levels, a cascade
# ---------------------------------------------------------------------
import numpy as np
import pytest

from jonvel import ip3
from jonvel.rawio import ResultError

A1, A3 = 10.0, -100.0
# A^2 = 4/3 * 10/100 V^2; P = A^2 / (2 * 50) = 1.3333 mW
IIP3_DBM = 10 * np.log10(4 / 3 * 0.1 / 100 / 1e-3)        # 1.2494 dBm


def test_cubic_intercept():
    assert ip3.iip3_amplitude(A1, A3) == pytest.approx(np.sqrt(4 / 30), rel=1e-12)
    assert ip3.iip3_dbm_from_cubic(A1, A3) == pytest.approx(1.2494, abs=1e-4)
    assert ip3.iip3_dbm_from_cubic(A1, A3) == pytest.approx(IIP3_DBM, abs=1e-12)
    # sign of a3 does not matter; a 25 ohm reference is 3 dB more power
    assert ip3.iip3_dbm_from_cubic(A1, -A3) == pytest.approx(IIP3_DBM, abs=1e-12)
    assert ip3.iip3_dbm_from_cubic(A1, A3, r=25) == pytest.approx(IIP3_DBM + 3.0103, abs=1e-4)
    with pytest.raises(ResultError):
        ip3.iip3_amplitude(A1, 0)
    with pytest.raises(ResultError):
        ip3.iip3_amplitude(np.nan, A3)


def two_tone_levels(a1, a3, pin_dbm, r=50.0):
    """Fundamental and IM3 output powers of y = a1 x + a3 x^3 by FFT."""
    n, k1, k2 = 1024, 50, 55                 # tones on bins; IM3 at 45 and 60
    t = np.arange(n) / n
    pf, pi = [], []
    for p in pin_dbm:
        a = ip3.dbm_to_amplitude(p, r)
        x = a * (np.cos(2 * np.pi * k1 * t) + np.cos(2 * np.pi * k2 * t))
        y = np.fft.rfft(a1 * x + a3 * x ** 3) * 2 / n
        pf.append(ip3.amplitude_to_dbm(abs(y[k1]), r))
        pi.append(ip3.amplitude_to_dbm(abs(y[2 * k1 - k2]), r))
    return np.array(pf), np.array(pi)


def test_tone_levels_of_the_cubic_give_its_intercept():
    # well below compression: the fundamental's 9/4 a3 A^3 term is < 0.01 dB
    pin = np.array([-50.0, -45.0, -40.0, -35.0])
    pf, pi = two_tone_levels(A1, A3, pin)
    assert np.diff(pi) / np.diff(pin) == pytest.approx(3.0, abs=0.01)
    assert ip3.iip3_dbm_from_tones(pin, pf, pi) == pytest.approx(IIP3_DBM, abs=0.05)


def test_tone_levels_slope_3_intercept():
    pin = np.array([-30.0, -25.0, -20.0])
    gain, iip3 = 15.0, -4.0
    pf = pin + gain
    pi = 3 * pin - 2 * iip3 + gain             # meets pf at pin = iip3
    assert ip3.iip3_dbm_from_tones(pin, pf, pi) == pytest.approx(iip3, abs=1e-9)
    assert ip3.iip3_dbm_from_tones(pin[::-1], pf[::-1], pi[::-1]) == pytest.approx(iip3, abs=1e-9)


@pytest.mark.parametrize("m_fund,m_im3,match", [
    (1.0, 2.0, "IM3 slope"),                   # a 2nd-order product, not IM3
    (1.0, 3.4, "IM3 slope"),
    (0.8, 3.0, "fundamental slope"),           # compressed
])
def test_tone_levels_wrong_slope_rejected(m_fund, m_im3, match):
    pin = np.array([-30.0, -25.0, -20.0])
    with pytest.raises(ResultError, match=match):
        ip3.iip3_dbm_from_tones(pin, m_fund * pin + 15, m_im3 * pin + 23)


def test_tone_levels_bad_input_rejected():
    with pytest.raises(ResultError, match="three or more"):
        ip3.iip3_dbm_from_tones([-30, -25], [-15, -10], [-67, -52])
    with pytest.raises(ResultError, match="finite"):
        ip3.iip3_dbm_from_tones([-30, -25, np.nan], [-15, -10, -5], [-67, -52, -37])
    with pytest.raises(ResultError, match="equal in length"):
        ip3.iip3_dbm_from_tones([-30, -25, -20], [-15, -10], [-67, -52, -37])
    with pytest.raises(ResultError, match="distinct"):
        ip3.iip3_dbm_from_tones([-30, -30, -20], [-15, -15, -5], [-67, -67, -37])


def test_cascade_of_cubics():
    # stage 1: 10 x - 100 x^3, stage 2: 3 y - 0.2 y^3 (same sign of a3/a1,
    # so the IM3 add in phase, which is the case the formula states)
    g1, c1, g2, c2 = 10.0, -100.0, 3.0, -0.2
    # composed to third order: a1 = g1 g2, a3 = g2 c1 + c2 g1^3
    a1 = g1 * g2
    a3 = g2 * c1 + c2 * g1 ** 3
    exact = ip3.iip3_amplitude(a1, a3)
    amp = ip3.cascade_iip3_amplitude([g1, g2], [ip3.iip3_amplitude(g1, c1),
                                                ip3.iip3_amplitude(g2, c2)])
    assert amp == pytest.approx(exact, rel=1e-12)
    # by the formula, by hand: 1/A^2 = 3/4 (100/10 + 10^2 * 0.2/3) = 12.5
    assert amp == pytest.approx(1 / np.sqrt(12.5), rel=1e-12)
    # the first stage's gain scales the second stage, not the other way round
    swapped = ip3.cascade_iip3_amplitude([g2, g1], [ip3.iip3_amplitude(g2, c2),
                                                    ip3.iip3_amplitude(g1, c1)])
    assert swapped != pytest.approx(amp, rel=0.1)
    assert ip3.cascade_iip3_amplitude([5.0], [0.3]) == pytest.approx(0.3)
    with pytest.raises(ResultError):
        ip3.cascade_iip3_amplitude([1.0, 2.0], [0.3])
    with pytest.raises(ResultError):
        ip3.cascade_iip3_amplitude([], [])
