# ---------------------------------------------------------------------
# test_rawio.py    strict readers of wrs2p and wrdata files
# ---------------------------------------------------------------------
import numpy as np
import pytest

from conftest import CASES, write_s2p
from jonvel.rawio import (ResultError, band_slice, grid_index, read_s2p,
                          read_wrdata)

GAIN2P = CASES / "gain2p.s2p"
SWAPPED = CASES / "gain2p_swapped.s2p"
AC = CASES / "gain2p_ac.txt"


def gain2p_closed_form(f):
    """S of tests/cases/gain2p.cir from its Y matrix, z0 = 50 ohm."""
    w = 2 * np.pi * np.asarray(f)
    cin, cout, cf, gm, r = 20e-15, 30e-15, 3e-15, 0.4, 50.0
    y = np.empty((w.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / r + 1j * w * (cin + cf)
    y[:, 0, 1] = -1j * w * cf
    y[:, 1, 0] = gm - 1j * w * cf
    y[:, 1, 1] = 1 / r + 1j * w * (cout + cf)
    eye = np.eye(2)
    return np.array([(eye - 50 * yi) @ np.linalg.inv(eye + 50 * yi) for yi in y])


# --- Touchstone -----------------------------------------------------------

def test_ngspice_s2p_reads_as_its_circuit():
    ntw = read_s2p(GAIN2P)
    assert ntw.f.size == 119 and ntw.f[0] == 1e9 and ntw.f[-1] == 60e9
    # 7 significant digits in the file; |S21| ~ 10
    np.testing.assert_allclose(ntw.s, gain2p_closed_form(ntw.f), rtol=0, atol=2e-5)
    i = grid_index(ntw.f, 28e9)
    assert abs(ntw.s[i, 1, 0]) > 9 and abs(ntw.s[i, 0, 1]) < 0.05   # S21 is forward


def test_swapped_ports_from_ngspice_raise():
    with pytest.raises(ResultError, match="swapped"):
        read_s2p(SWAPPED)
    # the same file read as a passive network is fine: the check is what raised
    ntw = read_s2p(SWAPPED, amplifier=False)
    np.testing.assert_allclose(ntw.s[:, 1, 0], read_s2p(GAIN2P).s[:, 0, 1], atol=2e-5)


def test_label_line_out_of_port_order_raises(tmp_path):
    text = GAIN2P.read_text()
    # a file in S11 S12 S21 S22 order: labels and columns both swapped
    lines = text.splitlines(keepends=True)
    out = []
    for line in lines:
        if line.startswith("!freq"):
            line = line.replace("ReS21", "TMP1").replace("ImS21", "TMP2")
            line = line.replace("ReS12", "ReS21").replace("ImS12", "ImS21")
            line = line.replace("TMP1", "ReS12").replace("TMP2", "ImS12")
        elif line[:1] == " ":
            t = line.split()
            t[3:5], t[5:7] = t[5:7], t[3:5]
            line = " " + "  ".join(t) + "\n"
        out.append(line)
    p = tmp_path / "order.s2p"
    p.write_text("".join(out))
    with pytest.raises(ResultError, match="port order"):
        read_s2p(p)
    with pytest.raises(ResultError, match="port order"):
        read_s2p(p, amplifier=False)


def _edit(tmp_path, name, fn):
    lines = GAIN2P.read_text().splitlines(keepends=True)
    p = tmp_path / name
    p.write_text("".join(fn(lines)))
    return p


def test_truncated_s2p_mid_row_raises(tmp_path):
    p = _edit(tmp_path, "t.s2p", lambda L: L[:-1] + [" ".join(L[-1].split()[:4]) + "\n"])
    with pytest.raises(ResultError, match="columns"):
        read_s2p(p)


def test_truncated_s2p_mid_number_raises(tmp_path):
    # cut inside the last number: `-3.979967e-0` still parses, the missing
    # newline gives it away
    p = _edit(tmp_path, "t.s2p", lambda L: L[:-1] + [L[-1].rstrip()[:-1]])
    with pytest.raises(ResultError, match="truncated"):
        read_s2p(p)


def test_truncated_s2p_at_row_boundary_misses_band_edge(tmp_path):
    from jonvel import sparam
    p = _edit(tmp_path, "t.s2p", lambda L: L[:-3])        # stops at 59 GHz
    ntw = read_s2p(p)
    sparam.s21_min_db(ntw)                                # band intact
    with pytest.raises(ResultError, match="6e\\+10 Hz is not a point"):
        sparam.k_min(ntw)


def test_missing_and_empty_s2p_raise(tmp_path):
    with pytest.raises(ResultError, match="no such file"):
        read_s2p(tmp_path / "jonvel.s2p")
    (tmp_path / "e.s2p").write_text("")
    with pytest.raises(ResultError, match="empty"):
        read_s2p(tmp_path / "e.s2p")
    head = _edit(tmp_path, "h.s2p", lambda L: L[:6])        # header, no rows
    with pytest.raises(ResultError, match="no data rows"):
        read_s2p(head)


@pytest.mark.parametrize("bad,match", [
    ("nan", "not finite"), ("-nan", "not finite"), ("inf", "not finite"),
    ("1.2.3", "not a number"), ("ReS11", "not a number")])
def test_bad_number_in_s2p_raises(tmp_path, bad, match):
    def put(L):
        t = L[40].split()
        t[3] = bad
        return L[:40] + [" " + "  ".join(t) + "\n"] + L[41:]
    with pytest.raises(ResultError, match=match):
        read_s2p(_edit(tmp_path, "b.s2p", put))


def test_non_increasing_frequency_raises(tmp_path):
    with pytest.raises(ResultError, match="does not increase"):
        read_s2p(_edit(tmp_path, "n.s2p", lambda L: L[:40] + [L[41], L[40]] + L[42:]))
    with pytest.raises(ResultError, match="does not increase"):
        read_s2p(_edit(tmp_path, "d.s2p", lambda L: L[:41] + [L[40]] + L[41:]))


def test_wrong_reference_or_format_raises(tmp_path):
    with pytest.raises(ResultError, match="reference 75"):
        read_s2p(_edit(tmp_path, "z.s2p",
                       lambda L: [x.replace("R 50", "R 75") for x in L]))
    with pytest.raises(ResultError, match="option line"):
        read_s2p(_edit(tmp_path, "m.s2p",
                       lambda L: [x.replace("S RI", "S MA") for x in L]))
    with pytest.raises(ResultError, match="label"):
        read_s2p(_edit(tmp_path, "l.s2p",
                       lambda L: [x for x in L if not x.startswith("!freq")]))


def test_band_needs_both_edges_on_the_grid():
    f = np.arange(26.5e9, 29.5e9 + 1, 0.5e9)
    assert band_slice(f, 26.5e9, 29.5e9) == slice(0, 7)
    with pytest.raises(ResultError, match="2.65e\\+10 Hz is not a point"):
        band_slice(f[1:], 26.5e9, 29.5e9)                 # starts at 27 GHz
    with pytest.raises(ResultError, match="2.95e\\+10 Hz is not a point"):
        band_slice(f[:-1], 26.5e9, 29.5e9)                # stops at 29 GHz
    with pytest.raises(ResultError, match="not a point"):
        band_slice(f + 0.05e9, 26.5e9, 29.5e9)            # steps over both
    with pytest.raises(ResultError, match="empty"):
        band_slice(f, 29.5e9, 26.5e9)                     # edges swapped


# --- wrdata ----------------------------------------------------------------

VECS = [("v(rfout)", "complex"), ("vdb(rfout)", "real")]


def test_wrdata_four_layouts_from_ngspice(ngspice):
    out = ngspice("wrdata_layouts.sp", "single_bare.txt").parent
    got = {}
    for name, single, named in [("multi_bare.txt", False, False),
                                ("multi_named.txt", False, True),
                                ("single_named.txt", True, True),
                                ("single_bare.txt", True, False)]:
        d = read_wrdata(out / name, VECS, require_names=named)
        assert (d.singlescale, d.named) == (single, named)
        got[name] = d
        np.testing.assert_allclose(d.x, [1e9, 2e9, 3e9, 4e9, 5e9])
        v = d["v(rfout)"]
        assert np.iscomplexobj(v) and np.all(v.imag < 0)  # RC low pass lags
        # the real column is the dB of the complex pair: column order is right
        np.testing.assert_allclose(d["vdb(rfout)"], 20 * np.log10(abs(v)), atol=1e-6)
        np.testing.assert_allclose(abs(v[0]), 0.5 / abs(1 + 1j * 2 * np.pi * 1e9 * 1e-12 * 25),
                                   rtol=1e-7)
    for d in got.values():
        np.testing.assert_array_equal(d["v(rfout)"], got["multi_bare.txt"]["v(rfout)"])
    with pytest.raises(ResultError, match="wr_vecnames"):
        read_wrdata(out / "single_bare.txt", VECS)


def _ac_lines():
    return AC.read_text().splitlines(keepends=True)


def _ac(tmp_path, fn, name="ac.txt"):
    p = tmp_path / name
    p.write_text("".join(fn(_ac_lines())))
    return p


AC_VEC = [("v(rfout)", "complex")]


def test_wrdata_reads_committed_ac():
    d = read_wrdata(AC, AC_VEC, x_range=(26.5e9, 29.5e9))
    assert d.named and d.x.size == 119
    d2 = read_wrdata(AC, [("V(RFOUT)", "complex")])        # names case-blind
    np.testing.assert_array_equal(d2["V(RFOUT)"], d["v(rfout)"])
    d3 = read_wrdata(AC, [("rfout", "complex")])           # v(node) == node
    np.testing.assert_array_equal(d3["rfout"], d["v(rfout)"])


@pytest.mark.parametrize("fn,match", [
    (lambda L: L[:-1] + [" ".join(L[-1].split()[:2]) + "\n"], "columns"),
    (lambda L: L[:-1] + [L[-1].rstrip()[:-3]], "truncated"),
    (lambda L: L[:50] + [L[50].replace(L[50].split()[1], "nan")] + L[51:], "not finite"),
    (lambda L: L[:50] + [L[50].replace(L[50].split()[2], "x.y")] + L[51:], "not a number"),
    (lambda L: L[:50] + [L[51], L[50]] + L[52:], "does not increase"),
    (lambda L: L[:50] + ["\n"] + L[50:], "blank line"),
    (lambda L: [L[0], L[1].replace("v(rfout)", "v(rfin)")] + L[2:], "header"),
    (lambda L: [L[0], L[1].replace("frequency", "time")] + L[2:], "header"),
    (lambda L: [L[0]] + L[2:], "wr_vecnames"),
    (lambda L: L[:2], "no data rows"),
    (lambda L: [], "empty"),
])
def test_wrdata_damage_raises(tmp_path, fn, match):
    with pytest.raises(ResultError, match=match):
        read_wrdata(_ac(tmp_path, fn), AC_VEC)


def test_wrdata_real_vector_where_complex_expected_raises(tmp_path):
    # `wrdata ac.txt vdb(rfout)` written by mistake: x value rows
    p = _ac(tmp_path, lambda L: [L[0], " frequency vdb(rfout)\n"]
            + [" ".join(x.split()[:2]) + "\n" for x in L[2:]])
    with pytest.raises(ResultError, match="columns"):
        read_wrdata(p, AC_VEC)


def test_wrdata_missing_file_and_range(tmp_path):
    with pytest.raises(ResultError, match="no such file"):
        read_wrdata(tmp_path / "ac.txt", AC_VEC)
    with pytest.raises(ResultError, match="does not cover"):
        read_wrdata(AC, AC_VEC, x_range=(0.5e9, 29.5e9))
    with pytest.raises(ResultError, match="does not cover"):
        read_wrdata(AC, AC_VEC, x_range=(26.5e9, 61e9))


def test_write_helper_matches_reader(tmp_path):
    f = np.array([26.5e9, 28e9, 29.5e9])
    s = np.zeros((3, 2, 2), complex)
    s[:, 1, 0], s[:, 0, 1], s[:, 0, 0], s[:, 1, 1] = 3, 0.1j, 0.2, -0.3
    ntw = read_s2p(write_s2p(tmp_path / "w.s2p", f, s))
    np.testing.assert_allclose(ntw.s, s)
