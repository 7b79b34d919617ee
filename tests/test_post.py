# ---------------------------------------------------------------------
# test_post.py    the signoff post step, figures or nothing
# ---------------------------------------------------------------------
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from jonvel import post, sparam
from jonvel.rawio import read_s2p

LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d+)$")
SP_NAMES = ["s21_min_db", "s11_max_db", "s22_max_db", "s21_28g_db", "s21_peak_ghz",
            "s21_slope_db", "k_min", "delta_max", "s21_ac_err_db"]



def parse(stdout):
    out = {}
    for line in stdout.splitlines():
        m = LINE.match(line)
        assert m, f"not a figure line: {line!r}"
        out[m.group(1)] = float(m.group(2))
    return out


def sp_run_dir(tmp_path, s2p="gain2p.s2p", ac="gain2p_ac.txt"):
    run = tmp_path / "run"
    run.mkdir()
    if s2p:
        shutil.copy(CASES / s2p, run / "jonvel.s2p")
    if ac:
        shutil.copy(CASES / ac, run / "ac.txt")
    return run


def call(monkeypatch, capsys, run, *argv):
    if run is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(run))
    rc = post.main(list(argv))
    cap = capsys.readouterr()
    return rc, cap.out, cap.err


def test_sp_module_run(tmp_path):
    run = sp_run_dir(tmp_path)
    proc = subprocess.run([sys.executable, "-m", "jonvel.post", "sp"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(run), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    figs = parse(proc.stdout)
    assert list(figs) == SP_NAMES
    want = sparam.band_figures(read_s2p(CASES / "gain2p.s2p"))
    for name, val in want.items():
        assert figs[name] == pytest.approx(val, abs=1e-4)
    assert figs["s21_min_db"] == pytest.approx(19.48, abs=0.01)
    assert figs["s21_ac_err_db"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("s2p,ac,match", [
    ("gain2p_swapped.s2p", "gain2p_ac.txt", "swapped"),
    ("gain2p.s2p", None, "ac.txt: no such file"),      # s2p figures computable
    (None, "gain2p_ac.txt", "jonvel.s2p: no such file"),
])
def test_sp_errors_print_no_figure(tmp_path, monkeypatch, capsys, s2p, ac, match):
    rc, out, err = call(monkeypatch, capsys, sp_run_dir(tmp_path, s2p, ac), "sp")
    assert rc != 0 and out == ""
    assert match in err


def test_sp_truncated_ac_fails(tmp_path, monkeypatch, capsys):
    run = sp_run_dir(tmp_path)
    text = (run / "ac.txt").read_text()
    (run / "ac.txt").write_text(text[: len(text) // 2])
    rc, out, err = call(monkeypatch, capsys, run, "sp")
    assert rc != 0 and out == "" and "ac.txt" in err


def test_no_signoff_dir(monkeypatch, capsys, tmp_path):
    rc, out, err = call(monkeypatch, capsys, None, "sp")
    assert rc != 0 and out == "" and "SIGNOFF_DIR" in err
    rc, out, err = call(monkeypatch, capsys, tmp_path / "nowhere", "noise")
    assert rc != 0 and out == "" and "not a folder" in err


def test_noise_from_pad(tmp_path, monkeypatch, capsys, ngspice):
    noise_txt = ngspice("pad_noise.sp", "noise.txt")      # 3 dB pad, 27 C
    rc, out, err = call(monkeypatch, capsys, noise_txt.parent, "noise")
    assert rc == 0, err
    figs = parse(out)
    assert list(figs) == ["nf_max_db", "nf_28g_db"]
    assert figs["nf_max_db"] == pytest.approx(3.0, abs=0.05)
    assert figs["nf_28g_db"] == pytest.approx(3.0, abs=0.05)
    rc, out, err = call(monkeypatch, capsys, noise_txt.parent, "noise", "--rs", "100")
    assert rc == 0, err
    assert parse(out)["nf_max_db"] == pytest.approx(3.0 - 3.0103, abs=0.05)
    rc, out, err = call(monkeypatch, capsys, noise_txt.parent, "sp", "--rs", "100")
    assert rc != 0 and out == ""


def test_noise_missing_fails(tmp_path, monkeypatch, capsys):
    rc, out, err = call(monkeypatch, capsys, tmp_path, "noise")
    assert rc != 0 and out == "" and "noise.txt: no such file" in err
