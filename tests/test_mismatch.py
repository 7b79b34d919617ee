# ---------------------------------------------------------------------
# test_mismatch.py    spread and extreme samples of mismatch runs
# ---------------------------------------------------------------------
import pytest

from jonvel import mismatch
from jonvel.rawio import ResultError


def run(folder, **values):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Circuit: case\nic2 = 5.0\n")
    (folder / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in values.items()))


def test_each_figure_names_its_lowest_and_highest_sample(tmp_path):
    bench = tmp_path / "spec" / "sp"
    run(bench / "tt", s21=17.0, ic1=3.7)
    for n, (s21, ic1) in enumerate([(16.8, 3.9), (17.3, 3.5), (17.1, 3.6)], start=1):
        run(bench / f"tt_sample_{n}", s21=s21, ic1=ic1)
    found = mismatch.runs(tmp_path)
    assert list(found) == [bench / "tt"] and [n for n, _ in found[bench / "tt"]] == [1, 2, 3]
    lines = mismatch.spread(bench / "tt", found[bench / "tt"])
    assert lines[0] == "sp tt: 3 samples"
    assert lines[1].split()[:6] == ["ic2", "nominal", "5", "mean", "5", "sigma"]
    assert "lowest       16.8 (sample 1)" in lines[2] and "highest       17.3 (sample 2)" in lines[2]
    assert "lowest        3.5 (sample 2)" in lines[3] and "highest        3.9 (sample 1)" in lines[3]


def test_a_sample_without_a_figure_fails(tmp_path):
    bench = tmp_path / "spec" / "sp"
    run(bench / "tt", s21=17.0, ic1=3.7)
    run(bench / "tt_sample_1", s21=16.9, ic1=3.6)
    run(bench / "tt_sample_2", s21=16.8)
    with pytest.raises(ResultError, match="ic1 missing in sample 2"):
        mismatch.spread(bench / "tt", mismatch.runs(tmp_path)[bench / "tt"])


def test_no_samples_or_no_output_fails(tmp_path):
    with pytest.raises(ResultError, match="no mismatch samples"):
        mismatch.runs(tmp_path)
    (tmp_path / "spec" / "sp" / "tt_sample_1").mkdir(parents=True)
    assert mismatch.main([str(tmp_path)]) == 1
