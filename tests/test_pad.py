# ---------------------------------------------------------------------
# test_pad.py    the padded view's figures beside the bare IP's
# ---------------------------------------------------------------------
import shutil

import numpy as np
import pytest
import skrf

from conftest import CASES, write_wrdata
from jonvel import noise, post, sparam
from jonvel.rawio import ResultError, read_sparam_wrdata
from test_noise import pad_deck
from test_post import call, parse

SIDE4P = CASES / "side4p.txt"         # gain2p on ports 1-2, behind 0.3 dB on 3-4
ON_LOG = "pd_high = 0.000000e+00\n"
OFF_LOG = "pd_high = 1.000000e+00\n"
SP_NAMES = ["pad_s21_min_db", "pad_s11_max_db", "pad_s22_max_db", "pad_s21_28g_db",
            "pad_k_min", "pad_delta_max", "pad_s21_delta_db",
            "bare_s21_min_db", "bare_s11_max_db", "bare_s22_max_db", "bare_k_min", "bare_delta_max"]


def pad_sp_run(tmp_path, text=None, log=ON_LOG):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.log").write_text(log)
    if text is None:
        shutil.copy(SIDE4P, run / "pad_sp.txt")
    else:
        (run / "pad_sp.txt").write_text(text)
    return run


def side4p():
    return read_sparam_wrdata(SIDE4P, 4, x_range=sparam.STAB_BAND)


# ---------------------------------------------------------------------
# 4-port reader and helpers
# ---------------------------------------------------------------------
def test_four_port_reads_as_two_independent_pairs():
    ntw = side4p()
    assert ntw.nports == 4 and ntw.f[0] == 1e9 and ntw.f[-1] == 60e9
    assert sparam.isolated(ntw, (0, 1), (2, 3)) == 0.0
    bare = sparam.pair(ntw, (0, 1), "bare")
    padded = sparam.pair(ntw, (2, 3), "padded")
    assert sparam.s21_delta_db(padded, bare) == pytest.approx(0.3, abs=1e-6)
    assert sparam.s21_min_db(padded) == pytest.approx(sparam.s21_min_db(bare) - 0.3, abs=1e-6)
    # a matched pad at the output leaves S11 as it is
    assert sparam.s11_max_db(padded) == pytest.approx(sparam.s11_max_db(bare), abs=1e-9)


def test_coupled_circuits_raise():
    ntw = side4p()
    s = ntw.s.copy()
    s[100, 2, 0] = 1e-6
    coupled = skrf.Network(frequency=ntw.frequency, s=s, z0=50, name="coupled")
    with pytest.raises(ResultError, match="coupled"):
        sparam.isolated(coupled, (0, 1), (2, 3))


@pytest.mark.parametrize("ports", [(0, 0), (0, 4), (1,)])
def test_pair_wants_two_ports_of_the_network(ports):
    with pytest.raises(ResultError):
        sparam.pair(side4p(), ports, "bad")


def test_s21_delta_wants_one_grid():
    ntw = side4p()
    bare = sparam.pair(ntw, (0, 1), "bare")
    short = bare[1:]
    with pytest.raises(ResultError, match="frequency grids"):
        sparam.s21_delta_db(bare, short)


def test_two_port_file_is_not_a_four_port(tmp_path):
    with pytest.raises(ResultError, match="columns"):
        read_sparam_wrdata(CASES / "gain2p_ac.txt", 4)


def test_vectors_out_of_order_fail(tmp_path):
    text = SIDE4P.read_text().replace("S_2_1", "S_X_1", 2).replace("S_1_2", "S_2_1", 2)
    path = tmp_path / "swapped.txt"
    path.write_text(text.replace("S_X_1", "S_1_2"))
    with pytest.raises(ResultError, match="header"):
        read_sparam_wrdata(path, 4)


# ---------------------------------------------------------------------
# post: pad_sp
# ---------------------------------------------------------------------
def test_pad_sp_figures(tmp_path, monkeypatch, capsys):
    rc, out, err = call(monkeypatch, capsys, pad_sp_run(tmp_path), "pad_sp")
    assert rc == 0, err
    figs = parse(out)
    assert list(figs) == SP_NAMES
    assert figs["pad_s21_delta_db"] == pytest.approx(0.3, abs=1e-4)
    assert figs["pad_s21_min_db"] == pytest.approx(figs["bare_s21_min_db"] - 0.3, abs=1e-4)
    assert figs["bare_s21_min_db"] == pytest.approx(19.48, abs=0.01)
    assert figs["pad_s11_max_db"] == figs["bare_s11_max_db"]
    assert figs["pad_k_min"] > figs["bare_k_min"] > 1


def test_pad_sp_powered_down(tmp_path, monkeypatch, capsys):
    rc, out, err = call(monkeypatch, capsys, pad_sp_run(tmp_path, log=OFF_LOG), "pad_sp")
    assert rc == 0, err
    figs = parse(out)
    assert list(figs) == ["pad_s21_max_db", "pad_s11_max_db", "pad_s22_max_db", "bare_s21_max_db"]
    assert figs["pad_s21_max_db"] == pytest.approx(figs["bare_s21_max_db"] - 0.3, abs=1e-4)


def _coupled_text():
    """side4p.txt with S_3_1 set to 1e-3 in one row (single-scale layout:
    S_3_1's real part is column 5)."""
    lines = SIDE4P.read_text().splitlines()
    row = 2 + 50                                 # banner, header, then the 51st data row
    cols = lines[row].split()
    assert float(cols[5]) == 0.0
    cols[5] = "1.00000000e-03"
    lines[row] = " " + " ".join(cols) + " "
    return "\n".join(lines) + "\n"


def test_pad_sp_coupled_fails(tmp_path, monkeypatch, capsys):
    rc, out, err = call(monkeypatch, capsys, pad_sp_run(tmp_path, _coupled_text()), "pad_sp")
    assert rc != 0 and out == "" and "coupled" in err


def test_pad_sp_missing_file_or_state_fails(tmp_path, monkeypatch, capsys):
    run = pad_sp_run(tmp_path)
    (run / "pad_sp.txt").unlink()
    rc, out, err = call(monkeypatch, capsys, run, "pad_sp")
    assert rc != 0 and out == "" and "pad_sp.txt: no such file" in err
    shutil.copy(SIDE4P, run / "pad_sp.txt")
    (run / "run.log").write_text("lg_high = 0\n")
    rc, out, err = call(monkeypatch, capsys, run, "pad_sp")
    assert rc != 0 and out == "" and "0 'pd_high = ' lines" in err


def test_pad_sp_swapped_ports_fail(tmp_path, monkeypatch, capsys):
    """The padded pair's data written output first: its S21 is the reverse gain."""
    swap = {"S_3_3": "S_4_4", "S_4_4": "S_3_3", "S_4_3": "S_3_4", "S_3_4": "S_4_3"}
    lines = SIDE4P.read_text().splitlines()
    head = next(i for i, ln in enumerate(lines) if ln.split()[0] == "frequency")
    vectors = lines[head].split()[1::2]          # single scale: vector k in columns 1 + 2k, 2 + 2k
    source = [vectors.index(swap.get(v, v)) for v in vectors]
    for i in range(head + 1, len(lines)):
        c = lines[i].split()
        lines[i] = " " + " ".join([c[0]] + [x for k in source for x in c[1 + 2 * k:3 + 2 * k]]) + " "
    rc, out, err = call(monkeypatch, capsys, pad_sp_run(tmp_path, "\n".join(lines) + "\n"), "pad_sp")
    assert rc != 0 and out == "" and "swapped" in err


# ---------------------------------------------------------------------
# post: pad_noise
# ---------------------------------------------------------------------
def noise_run(tmp_path, ngspice, bare_db, pad_db):
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(ngspice("pad_noise.sp", "noise.txt", pad_deck(bare_db, 27)), run / "noise_bare.txt")
    shutil.copy(ngspice("pad_noise.sp", "noise.txt", pad_deck(pad_db, 27)), run / "noise_pad.txt")
    return run


def test_pad_noise_figures(tmp_path, monkeypatch, capsys, ngspice):
    rc, out, err = call(monkeypatch, capsys, noise_run(tmp_path, ngspice, 1.0, 1.4), "pad_noise")
    assert rc == 0, err
    figs = parse(out)
    assert list(figs) == ["pad_nf_max_db", "pad_nf_28g_db", "pad_nf_delta_db",
                          "bare_nf_max_db", "bare_nf_28g_db"]
    assert figs["pad_nf_max_db"] == pytest.approx(1.4, abs=1e-3)
    assert figs["bare_nf_max_db"] == pytest.approx(1.0, abs=1e-3)
    assert figs["pad_nf_delta_db"] == pytest.approx(0.4, abs=1e-3)


def test_pad_noise_missing_file_fails(tmp_path, monkeypatch, capsys, ngspice):
    run = noise_run(tmp_path, ngspice, 1.0, 1.4)
    (run / "noise_pad.txt").unlink()
    rc, out, err = call(monkeypatch, capsys, run, "pad_noise")
    assert rc != 0 and out == "" and "noise_pad.txt: no such file" in err


def test_nf_delta_wants_one_grid(tmp_path):
    f = np.linspace(26e9, 30e9, 41)
    vn = np.full(f.size, 1.2e-9)
    assert noise.nf_delta_db(f, vn * 1.1, f, vn) == pytest.approx(20 * np.log10(1.1), abs=1e-9)
    with pytest.raises(ResultError, match="frequency grids"):
        noise.nf_delta_db(f, vn, f[:-1], vn[:-1])
    path = write_wrdata(tmp_path / "n.txt", f[:-10], vn[:-10], "inoise_spectrum")   # stops at 29 GHz
    with pytest.raises(ResultError, match="does not cover"):
        noise.read_noise(path)
