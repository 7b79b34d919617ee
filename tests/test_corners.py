# ---------------------------------------------------------------------
# test_corners.py    the corner records' jobs and summary
# ---------------------------------------------------------------------
import pytest

from jonvel import corners


def test_plan_is_twelve_corners_of_the_ip():
    jobs = corners.plan_jobs("/some/ip/jonvel.sp")
    assert len(jobs) == 12 and len({label for label, _, _ in jobs}) == 12
    assert {netlist for _, netlist, _ in jobs} == {".include /some/ip/jonvel.sp\n"}
    seen = {(c["process"], c["hbt"], c["res"], c["cap"], c["vdd"], c["temp"]) for _, _, c in jobs}
    for process, model in (("ss", "wcs"), ("tt", "typ"), ("ff", "bcs")):
        for vdd in (1.15, 1.25):
            for temp in (0, 70):
                assert (process, model, model, model, vdd, temp) in seen


def figures(**changes):
    figs = dict(s21_min_db=15.0, nf_max_db=3.0, s11_max_db=-10.0, s22_max_db=-10.0, k_min=2.0,
                delta_max=0.9, f_kmin_ghz=31.0, ic1_ma_sp=3.7, ic2_ma_sp=5.3, pdc_mw=12.0,
                f_peak_ghz=27.0, s21_slope_db=0.5)
    return figs | changes


def test_summary_names_the_worst_run(capsys):
    corners.summary([("a", figures(s21_min_db=13.0, f_peak_ghz=26.0)),
                     ("b", figures(s11_max_db=-8.5, k_min=1.5, f_kmin_ghz=32.0, s21_slope_db=0.9))])
    out = capsys.readouterr().out
    assert "worst s21_min_db: 13.000 (a)" in out
    assert "worst s11_max_db: -8.500 (b)" in out
    assert "worst k_min: 1.500 at 32.0 GHz (b)" in out
    assert "f_peak_ghz range: 26.00 to 27.00 GHz" in out
    assert "s21_slope_db range: 0.50 to 0.90 dB" in out


@pytest.mark.parametrize("name, value", [("s21_min_db", 11.9), ("s22_max_db", -7.9), ("k_min", 0.99)])
def test_a_miss_is_marked(name, value):
    assert corners.misses(figures(**{name: value})) == [name]
    assert "MISSES " + name in corners.line("x", figures(**{name: value}))
