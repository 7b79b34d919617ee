# ---------------------------------------------------------------------
# test_wake.py    settling times after pd's edges
# ---------------------------------------------------------------------
import math

import numpy as np
import pytest

from jonvel import post, wake

STEP = 1e-12
F = 28e9


def grid(stop):
    return np.arange(0.0, stop, STEP)


def waking_tone(t, start, tau, amplitude=0.1):
    """A 28 GHz tone whose amplitude rises as 1 - exp(-(t - start) / tau)."""
    envelope = np.where(t > start, 1 - np.exp(-np.clip(t - start, 0, None) / tau), 0.0)
    return amplitude * envelope * np.sin(2 * math.pi * F * t)


def logic(t, edges, high=1.2, ramp=100e-12):
    """0 V with edges [(time, rising)], each a 100 ps ramp."""
    v = np.zeros_like(t)
    level = 0.0
    for at, rising in edges:
        target = high if rising else 0.0
        ramp_part = np.clip((t - at) / ramp, 0, 1)
        v = np.where(t >= at, level + (target - level) * ramp_part, v)
        level = target
    return v


# ---------------------------------------------------------------------
# edges
# ---------------------------------------------------------------------
def test_edge_finds_each_direction():
    t = grid(20e-9)
    pd = logic(t, [(2e-9, True), (12e-9, False)])
    assert wake.edge(t, pd, rising=True) == pytest.approx(2.05e-9, abs=1e-13)
    assert wake.edge(t, pd, rising=False) == pytest.approx(12.05e-9, abs=1e-13)


def test_edge_in_the_wrong_direction_fails():
    t = grid(20e-9)
    pd = logic(t, [(2e-9, True)])
    with pytest.raises(wake.SettleError, match="0 falling"):
        wake.edge(t, pd, rising=False)


def test_still_pin_fails():
    t = grid(5e-9)
    with pytest.raises(wake.SettleError, match="never moves"):
        wake.edge(t, np.zeros_like(t), rising=True)


# ---------------------------------------------------------------------
# wake-up
# ---------------------------------------------------------------------
def test_settle_time_of_a_known_rise():
    # within 0.5 dB once 1 - exp(-x / tau) >= 10^(-0.5 / 20): x = 2.884 tau
    t = grid(200e-9)
    tau = 10e-9
    v = waking_tone(t, 20e-9, tau)
    took, settled = wake.settle_time(t, v, F, 20e-9)
    want = tau * math.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert took == pytest.approx(want, abs=1.0e-9)
    assert settled == pytest.approx(0.1, rel=1e-3)


def test_settle_time_tells_tau_from_twice_tau():
    t = grid(200e-9)
    short, _ = wake.settle_time(t, waking_tone(t, 20e-9, 10e-9), F, 20e-9)
    long, _ = wake.settle_time(t, waking_tone(t, 20e-9, 20e-9), F, 20e-9)
    assert long == pytest.approx(2 * short, rel=0.05)


def test_unsettled_run_gives_no_time():
    t = grid(150e-9)
    with pytest.raises(wake.SettleError, match="not settled"):
        wake.settle_time(t, waking_tone(t, 20e-9, 100e-9), F, 20e-9)


def test_uneven_grid_fails():
    t = grid(100e-9)
    t[5000] += 0.3 * STEP
    with pytest.raises(wake.SettleError, match="uniform"):
        wake.settle_time(t, waking_tone(t, 20e-9, 5e-9), F, 20e-9)


# ---------------------------------------------------------------------
# turn-off
# ---------------------------------------------------------------------
def test_off_time_of_a_known_fall():
    # 1 % of the on value after tau ln 100
    t = grid(60e-9)
    tau = 2e-9
    i = np.where(t < 5e-9, 9e-3, 9e-3 * np.exp(-np.clip(t - 5e-9, 0, None) / tau))
    took, on = wake.off_time(t, i, 5e-9)
    assert took == pytest.approx(tau * math.log(100), abs=2 * STEP)
    assert on == pytest.approx(9e-3)


def test_current_that_never_falls_gives_no_time():
    t = grid(30e-9)
    i = np.full_like(t, 9e-3)
    with pytest.raises(wake.SettleError, match="still at"):
        wake.off_time(t, i, 5e-9)


def test_no_current_before_the_edge_fails():
    # a current that rises at the edge, as if the edges were swapped
    t = grid(30e-9)
    i = np.where(t < 5e-9, 0.0, 9e-3)
    with pytest.raises(wake.SettleError, match="not a current drawn"):
        wake.off_time(t, i, 5e-9)


# ---------------------------------------------------------------------
# the bench's post step
# ---------------------------------------------------------------------
def edges_file(path, t, pin, pd, out):
    lines = [" time lsup#branch v(pd) v(rfout)"]
    lines += [f" {a:.10e} {b:.10e} {c:.10e} {d:.10e}" for a, b, c, d in zip(t, pin, pd, out)]
    path.write_text("\n".join(lines) + "\n")


def bench_run(tmp_path, fall=60e-9, rise=2e-9, stop=200e-9):
    t = grid(stop)
    pd = logic(t, sorted([(rise, True), (fall, False)]))
    pin = np.where(t < rise + 0.05e-9, 9e-3, 9e-3 * np.exp(-np.clip(t - rise - 0.05e-9, 0, None) / 2e-9))
    pin = np.where(t > fall + 1e-9, 9e-3, pin)
    out = waking_tone(t, fall + 0.05e-9, 8e-9)
    run = tmp_path / "run"
    run.mkdir()
    edges_file(run / "edges.txt", t, pin, pd, out)
    return run


def test_edge_figures(tmp_path):
    figs = post.edge_figures(bench_run(tmp_path))
    assert figs["t_off_ns"] == pytest.approx(2 * math.log(100), abs=0.01)
    assert figs["t_wake_ns"] == pytest.approx(8 * math.log(1 / (1 - 10 ** (-0.5 / 20))), abs=1.0)
    assert figs["icc_on_ma"] == pytest.approx(9.0)
    assert figs["tone_out_mv"] == pytest.approx(100.0, rel=1e-3)


def test_edges_in_the_wrong_order_fail(tmp_path):
    # pd falls first: a wake-up before any turn-off is no bench of this kind
    t = grid(100e-9)
    pd = 1.2 - logic(t, [(2e-9, True), (50e-9, False)])
    run = tmp_path / "run"
    run.mkdir()
    edges_file(run / "edges.txt", t, np.full_like(t, 9e-3), pd, waking_tone(t, 2e-9, 5e-9))
    with pytest.raises(post.ResultError, match="falls before it rises"):
        post.edge_figures(run)


def test_cut_off_edges_file_fails(tmp_path):
    run = bench_run(tmp_path)
    text = (run / "edges.txt").read_text()
    (run / "edges.txt").write_text(text[: len(text) // 2])
    with pytest.raises(post.ResultError):
        post.edge_figures(run)


def test_missing_edges_file_fails(tmp_path):
    with pytest.raises(post.ResultError, match="no such file"):
        post.edge_figures(tmp_path)
