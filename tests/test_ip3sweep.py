# ---------------------------------------------------------------------
# test_ip3sweep.py    P1dB bracket, ladder stop, spectra, two-tone fit
# ---------------------------------------------------------------------
import numpy as np
import pytest

from jonvel import ip3, twotone
from jonvel import ip3sweep as sweep

A1, A3 = 6.0, 40.0          # y = A1 x - A3 x^3, x the input amplitude (V)


def cubic_gain_db(pin_dbm):
    """Transducer gain (dB) of the cubic at a single tone, matched input."""
    x = ip3.dbm_to_amplitude(pin_dbm)
    return 20 * np.log10(A1 - 0.75 * A3 * x * x)


def cubic_p1db_dbm():
    x = np.sqrt((1 - 10 ** (-1 / 20)) * A1 / (0.75 * A3))
    return ip3.amplitude_to_dbm(x)


# ---------------------------------------------------------------------
# compression point
# ---------------------------------------------------------------------
@pytest.mark.parametrize("step, tolerance", [(1.0, 0.1), (0.25, 0.01)])
def test_p1db_of_a_cubic(step, tolerance):
    levels = np.arange(-50.0, 0.0, step)
    point, k = sweep.p1db(levels, [cubic_gain_db(p) for p in levels])
    assert point == pytest.approx(cubic_p1db_dbm(), abs=tolerance)
    assert levels[k - 1] < point <= levels[k]


def test_p1db_by_hand():
    point, k = sweep.p1db([-20, -19, -18, -17], [15.0, 14.8, 14.5, 13.5])
    assert (point, k) == (pytest.approx(-17.5), 3)


def test_p1db_refuses_a_sweep_that_never_compresses():
    with pytest.raises(sweep.CompressionError, match="fell 0.50 dB at most up to -18 dBm: not bracketed"):
        sweep.p1db([-20, -19, -18], [15.0, 14.8, 14.5])


def test_p1db_refuses_a_level_missing_below_the_point():
    with pytest.raises(sweep.CompressionError, match="-19 dBm did not run"):
        sweep.p1db([-20, -19, -18, -17], [15.0, None, 14.5, 13.5])


def test_p1db_refuses_a_missing_small_signal_gain():
    with pytest.raises(sweep.CompressionError, match="no small-signal gain"):
        sweep.p1db([-20, -19], [None, 13.0])


def test_p1db_refuses_falling_levels():
    with pytest.raises(sweep.CompressionError, match="levels must rise"):
        sweep.p1db([-19, -20], [15.0, 13.0])


def test_expansion_ahead_of_compression():
    point, _ = sweep.p1db([-20, -19, -18, -17], [15.0, 15.3, 14.2, 13.8])
    assert point == pytest.approx(-17.5)


# ---------------------------------------------------------------------
# the ladder's stop
# ---------------------------------------------------------------------
P = sweep.PENDING


@pytest.mark.parametrize("gains, done", [
    ([P, 15.0, 13.0], False),
    ([15.0, 14.5, P], False),
    ([15.0, 13.9, P], True),           # past the point
    ([15.0, P, 13.9], False),          # a lower level still running
    ([None, P, P], True),              # no small-signal gain
    ([15.0, None, None, None, P], True),
    ([15.0, None, 14.9, None, P], False),
    ([15.0, 14.9], True),              # all levels run
])
def test_ladder_done(gains, done):
    assert sweep.ladder_done(gains) is done


# ---------------------------------------------------------------------
# spectra and fits
# ---------------------------------------------------------------------
def test_tone_amplitude_of_two_sines():
    t = np.arange(0, 3e-9, 0.25e-12)
    v = 0.3 * np.cos(2 * np.pi * 28e9 * t + 0.4) + 0.01 * np.sin(2 * np.pi * 27e9 * t)
    a = twotone.amplitude(t, v, 1e-9, 1e-9, 28e9)
    assert abs(a) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(a) == pytest.approx(0.4, abs=1e-9)
    assert abs(twotone.amplitude(t, v, 1e-9, 1e-9, 27e9)) == pytest.approx(0.01, rel=1e-9)


def test_tone_amplitude_refuses_part_periods_and_short_runs():
    t = np.arange(0, 3e-9, 0.25e-12)
    with pytest.raises(twotone.ToneError, match="not on a bin"):
        twotone.amplitude(t, np.zeros_like(t), 0.0, 1e-9, 28.5e9)
    with pytest.raises(twotone.ToneError, match="not inside the run"):
        twotone.amplitude(t, np.zeros_like(t), 2.5e-9, 1e-9, 28e9)


def cubic_tones(pin_dbm):
    """Two equal tones through y = A1 x - A3 x^3 into the output, matched input."""
    x = ip3.dbm_to_amplitude(pin_dbm)
    fund = A1 * x - 2.25 * A3 * x ** 3
    im3 = 0.75 * A3 * x ** 3
    return twotone.Tones(fund, fund * 1.01, -im3, -im3 * 0.9)


def test_fit_of_a_cubic_gives_its_intercept():
    levels = (-45.0, -42.5, -40.0, -37.5, -35.0)
    got = sweep.fit(levels, [cubic_tones(p) for p in levels])
    assert got.reason is None
    assert (got.slope_fund, got.slope_im3) == (pytest.approx(1, abs=1e-3), pytest.approx(3, abs=1e-3))
    assert got.iip3_dbm == pytest.approx(ip3.iip3_dbm_from_cubic(A1, A3), abs=0.01)
    assert sweep.level_iip3(-45.0, cubic_tones(-45.0)) == pytest.approx(got.iip3_dbm, abs=0.01)


def test_fit_rejects_levels_out_of_the_small_signal_region():
    levels = (-30.0, -25.0, -20.0, -15.0)
    tones = [twotone.Tones(1e-2 * 10 ** (p / 20), 1e-2, 1e-3 * 10 ** (p / 10), 0) for p in levels]
    got = sweep.fit(levels, tones)
    assert got.iip3_dbm is None and "IM3 slope 2.000" in got.reason


def test_figures_of_a_model_run():
    text = "model data: x\niip3_dbm = -6.5100\niip3_ip_dbm = -4.2000\n  s21 = 3\n"
    assert sweep.figures(text) == {"iip3_dbm": -6.51, "iip3_ip_dbm": -4.2}


# ---------------------------------------------------------------------
# the two-tone ladder and its fit window
# ---------------------------------------------------------------------
LADDER = sweep.TONE_DBM


def ladder_run(pin_dbm, im3_db=0.0, cut=0, floor=1e-12, a5=0.0):
    """A run of y = A1 x - A3 x^3 + a5 x^5 at pin_dbm, its IM3 moved by im3_db."""
    x = ip3.dbm_to_amplitude(pin_dbm)
    fund = A1 * x - 2.25 * A3 * x ** 3
    im3 = (0.75 * A3 * x ** 3 + 25 / 8 * a5 * x ** 5) * 10 ** (im3_db / 20)
    tones = twotone.Tones(fund, fund, -im3, -im3 * 0.9, floor)
    return sweep.Run((tones, tones), cut, 96000)


def ladder(changes=None):
    """{(setting, pin): Run} of the cubic at every level, with changes
    ({(setting, pin): Run or None}) put in place."""
    runs = {(s, p): ladder_run(p) for s in sweep.TONE_SETTINGS for p in LADDER}
    runs.update(changes or {})
    return runs


WINDOW = [-30.0, -27.0, -24.0, -21.0]     # the cubic's IM3 66-48 dB under the tones


def test_the_levels_in_the_window_are_fitted():
    window, reasons = sweep.choose(LADDER, ladder())
    assert window == WINDOW and reasons == []
    got = sweep.small_signal(window, [ladder_run(p).windows[1] for p in window])
    assert got.iip3_dbm == pytest.approx(ip3.iip3_dbm_from_cubic(A1, A3), abs=0.005)
    assert got.residual < 1e-6


def test_a_fifth_order_is_taken_out_where_a_straight_line_reads_low():
    runs = [ladder_run(p, a5=4e3).windows[1] for p in WINDOW]
    cubic = ip3.iip3_dbm_from_cubic(A1, A3)
    assert sweep.small_signal(WINDOW, runs).iip3_dbm == pytest.approx(cubic, abs=0.01)
    assert sweep.fit(WINDOW, runs).iip3_dbm < cubic - 0.3
    assert sweep.small_signal(WINDOW, runs).bend_db > 1


def test_settings_apart_count_inside_the_window_only():
    below, inside = LADDER[0], WINDOW[1]
    runs = ladder({("coarse", below): ladder_run(below, im3_db=0.3)})
    assert sweep.choose(LADDER, runs) == (WINDOW, [])
    window, reasons = sweep.choose(LADDER, ladder({("coarse", inside): ladder_run(inside, im3_db=0.3)}))
    assert window is None and reasons[0] == "-27 dBm fine +0.150 dB against coarse" and "need 4" in reasons[1]


def test_a_failed_level_at_the_windows_edge_is_left_out():
    # IM3 3 dB higher: five levels, -33 to -21 dBm, sit 40-70 dB under the tones
    runs = {(s, p): ladder_run(p, im3_db=3.0) for s in sweep.TONE_SETTINGS for p in LADDER}
    assert sweep.choose(LADDER, runs) == ([-33.0, -30.0, -27.0, -24.0, -21.0], [])
    runs[("fine", -21.0)] = ladder_run(-21.0, im3_db=3.0, cut=500)
    window, reasons = sweep.choose(LADDER, runs)
    assert window == [-33.0, -30.0, -27.0, -24.0]
    assert reasons == ["-21 dBm fine had 500 steps cut; left out of the fit"]
    runs[("fine", -27.0)] = ladder_run(-27.0, im3_db=3.0, cut=500)
    assert sweep.choose(LADDER, runs)[0] is None


def test_a_window_of_too_few_levels_gives_no_figure():
    # IM3 36 dB higher: three levels sit 40-70 dB under the tones
    runs = {(s, p): ladder_run(p, im3_db=36.0) for s in sweep.TONE_SETTINGS for p in LADDER}
    window, reasons = sweep.choose(LADDER, runs)
    assert window is None and "need 4" in reasons[-1]
    none = {(s, p): ladder_run(p, im3_db=-60.0) for s in sweep.TONE_SETTINGS for p in LADDER}
    assert sweep.choose(LADDER, none)[0] is None


def test_cut_steps_and_missing_runs_are_faults():
    p = LADDER[0]
    faults = sweep.level_faults(p, ladder({("coarse", p): ladder_run(p, cut=500), ("fine", p): None}))
    assert faults == ["coarse had 500 steps cut", "fine did not simulate"]
    assert sweep.level_faults(p, ladder({("coarse", p): ladder_run(p, cut=96)})) == []


def test_extra_points_of_a_log():
    log = "No. of Data Rows : 96013\npoints = 9.601300e+04\n"
    assert twotone.extra_points(log, 0.0625e-12, 6e-9) == 12
    with pytest.raises(twotone.ToneError, match="once"):
        twotone.extra_points("No. of Data Rows : 96013\n", 0.0625e-12, 6e-9)
    with pytest.raises(twotone.ToneError, match="once"):
        twotone.extra_points(log + log, 0.0625e-12, 6e-9)
    with pytest.raises(twotone.ToneError, match="not a number"):
        twotone.extra_points("points = 9.6O13e+04\n", 0.0625e-12, 6e-9)


def test_a_printed_fine_grid_is_uniform_and_a_cut_one_is_not():
    step = 0.015625e-12
    t = np.array([float(f"{x:.8e}") for x in np.arange(0, 6e-9 + step / 2, step)])
    v = 0.1 * np.cos(2 * np.pi * twotone.F1 * t)
    assert abs(twotone.amplitude(t, v, 4e-9, 2e-9, twotone.F1)) == pytest.approx(0.1, rel=1e-6)
    cut = np.insert(t, 1000, (t[999] + t[1000]) / 2)
    with pytest.raises(twotone.ToneError, match="not uniform"):
        twotone.amplitude(cut, np.cos(cut), 4e-9, 2e-9, twotone.F1)


def test_record_of_a_ladder_states_its_figure_and_tolerance():
    runs = {key: (run, None) for key, run in ladder().items()}
    runs[("fine", -42.0)] = (None, "timestep too small")
    out = []
    got = sweep.two_tone_record("tt", LADDER, runs, (WINDOW[0], (ladder_run(WINDOW[0]), None)), out)
    assert got == pytest.approx(ip3.iip3_dbm_from_cubic(A1, A3), abs=0.005)
    assert any("did not simulate: timestep too small" in line for line in out)
    assert any(line.startswith("tt: IIP3 +") and "+- 0.00 dB" in line for line in out)
    # a finer run 0.2 dB apart is the tolerance, and too much of it
    out = []
    apart = (WINDOW[0], (ladder_run(WINDOW[0], im3_db=-0.4), None))
    assert sweep.two_tone_record("tt", LADDER, runs, apart, out) is None
    assert "+- 0.20 dB" in " ".join(out) and out[-1] == "tt: IIP3 not settled (tolerance 0.200 dB)"
