# ---------------------------------------------------------------------
# test_post.py    the signoff post step, figures or nothing
# ---------------------------------------------------------------------
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, write_s2p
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


def sp_run_dir(tmp_path, s2p="gain2p.s2p", ac="gain2p_ac.txt", log="pd_high = 0.000000e+00\n"):
    run = tmp_path / "run"
    run.mkdir()
    if log is not None:
        (run / "run.log").write_text(log)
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


def off_run(tmp_path, log="pd_high = 1.000000e+00\n"):
    """An sp run with pd high: S21 rising to 0.06 at 29.5 GHz, S12 half of it."""
    run = tmp_path / "off"
    run.mkdir()
    f = np.linspace(1e9, 60e9, 591)
    s21 = 0.02 + 0.04 * (f - 1e9) / 28.5e9
    s = np.zeros((f.size, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 1] = 0.9, 0.8j
    s[:, 1, 0], s[:, 0, 1] = s21, 0.5 * s21
    write_s2p(run / "jonvel.s2p", f, s)
    (run / "run.log").write_text(log)
    return run


def test_sp_powered_down_gives_the_off_figures(tmp_path, monkeypatch, capsys):
    rc, out, err = call(monkeypatch, capsys, off_run(tmp_path), "sp")
    assert rc == 0, err
    figs = parse(out)
    assert list(figs) == ["s21_max_db", "s11_max_db", "s22_max_db", "s21_28g_db"]
    assert figs["s21_max_db"] == pytest.approx(20 * np.log10(0.06), abs=1e-4)
    assert figs["s11_max_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-4)
    assert figs["s22_max_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-4)


@pytest.mark.parametrize("log,match", [
    ("ic1_ma = 3.7\n", "0 'pd_high = ' lines"),
    ("pd_high = 1\npd_high = 1\n", "2 'pd_high = ' lines"),
    ("pd_high = 0.5\n", "not 0 or 1"),
    ("pd_high = one\n", "not a number"),
])
def test_sp_without_one_pd_state_fails(tmp_path, monkeypatch, capsys, log, match):
    rc, out, err = call(monkeypatch, capsys, off_run(tmp_path, log), "sp")
    assert rc != 0 and out == "" and match in err


def test_sp_without_its_log_fails(tmp_path, monkeypatch, capsys):
    run = sp_run_dir(tmp_path, log=None)
    rc, out, err = call(monkeypatch, capsys, run, "sp")
    assert rc != 0 and out == "" and "run.log: no such file" in err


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


STATES = "hi_lg = 0\nhi_pd = 0\nlo_lg = 1.000000e+00\nlo_pd = 0\n"


def step_run(tmp_path, log=STATES, tilt=0.0, turn=0.0):
    """A step run: high gain S21 of 10 (20 dB), low gain 10 dB under it with
    `tilt` dB more at 29.5 than at 26.5 GHz and its phase turned by `turn`."""
    run = tmp_path / "step"
    run.mkdir()
    f = np.linspace(1e9, 60e9, 591)
    for name, gain in (("hi.s2p", 10.0), ("lo.s2p", None)):
        s = np.zeros((f.size, 2, 2), complex)
        s[:, 0, 0], s[:, 1, 1] = 0.1, 0.2j
        if gain is None:
            step_db = 10.0 + tilt * (f - 28e9) / 3e9
            s[:, 1, 0] = 10.0 * 10 ** (-step_db / 20) * np.exp(1j * np.radians(turn))
        else:
            s[:, 1, 0] = gain
        s[:, 0, 1] = 0.01
        write_s2p(run / name, f, s)
    (run / "run.log").write_text(log)
    return run


def test_step_figures(tmp_path, monkeypatch, capsys):
    rc, out, err = call(monkeypatch, capsys, step_run(tmp_path, tilt=1.2, turn=-25.0), "step")
    assert rc == 0, err
    figs = parse(out)
    assert figs["step_db"] == pytest.approx(10.0, abs=1e-3)
    assert figs["step_flat_db"] == pytest.approx(0.6, abs=1e-3)
    assert figs["step_phase_deg"] == pytest.approx(-25.0, abs=1e-3)
    assert figs["lo_s21_28g_db"] == pytest.approx(10.0, abs=1e-3)
    assert figs["lo_s11_max_db"] == pytest.approx(-20.0, abs=1e-3)


@pytest.mark.parametrize("log", [STATES.replace("lo_lg = 1.000000e+00", "lo_lg = 0"),
                                 STATES.replace("hi_pd = 0", "hi_pd = 1"),
                                 STATES.replace("lo_pd = 0\n", "")])
def test_step_wants_both_states_with_pd_low(tmp_path, monkeypatch, capsys, log):
    rc, out, err = call(monkeypatch, capsys, step_run(tmp_path, log=log), "step")
    assert rc == 1 and out == ""
    assert "step" in err


def test_step_phase_wraps():
    f = np.array([27e9, 28e9, 29e9])
    hi, lo = (np.zeros((3, 2, 2), complex) for _ in range(2))
    hi[:, 1, 0] = np.exp(1j * np.radians(170.0))
    lo[:, 1, 0] = np.exp(1j * np.radians(-170.0))
    import skrf
    d = sparam.step_phase_deg(skrf.Network(f=f, s=hi, f_unit="Hz"), skrf.Network(f=f, s=lo, f_unit="Hz"))
    assert d == pytest.approx(20.0)


def lg_run(tmp_path, pd="0", gains=(1.0, 0.3, 1.0), kick=0.0):
    """An lg_edges run on a 1 ps grid: lg rises at 2 ns and falls at 42 ns;
    the tone's amplitude steps from gains[0] to gains[1] 5 ns after the
    rise, and back to gains[2] 3 ns after the fall; `kick` A on the pin for
    the first 0.5 ns after each edge."""
    run = tmp_path / "lg"
    run.mkdir()
    t = np.arange(0, 82e-9, 1e-12)
    lg = np.where((t >= 2e-9) & (t < 42e-9), 1.2, 0.0)
    amp = np.where(t < 7e-9, gains[0], np.where(t < 45e-9, gains[1], gains[2])) * 0.1
    out = amp * np.sin(2 * np.pi * 28e9 * t)
    pin = 1e-9 + kick * (((t >= 2e-9) & (t < 2.5e-9)) | ((t >= 42e-9) & (t < 42.5e-9)))
    lines = [" time lsup#branch v(lg) v(rfout)"]
    lines += [f" {a:.6e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(t, pin, lg, out)]
    (run / "edges.txt").write_text("\n".join(lines) + "\n")
    (run / "run.log").write_text(f"pd_high = {pd}\n")
    return run


def test_lg_edges_settling(tmp_path, monkeypatch, capsys):
    rc, out, err = call(monkeypatch, capsys, lg_run(tmp_path), "lg_edges")
    assert rc == 0, err
    figs = parse(out)
    assert 4.0 <= figs["t_lg_low_ns"] <= 6.0
    assert 2.0 <= figs["t_lg_high_ns"] <= 4.0
    assert figs["lg_step_tran_db"] == pytest.approx(20 * np.log10(1 / 0.3), abs=0.05)


def test_lg_edges_powered_down_reads_the_pin(tmp_path, monkeypatch, capsys):
    rc, out, err = call(monkeypatch, capsys, lg_run(tmp_path, pd="1", kick=4e-6), "lg_edges")
    assert rc == 0, err
    assert parse(out) == {"icc_lg_off_ua": pytest.approx(2.001, abs=0.01)}
