# ---------------------------------------------------------------------
# test_ratings.py    rating decks and the run reader
# ---------------------------------------------------------------------
import re
import shutil

import numpy as np
import pytest

from jonvel import ratings, search


@pytest.mark.parametrize("corner", sorted(search.CORNERS))
def test_overdrive_deck_at_corner(corner):
    key, text, expect = ratings.overdrive_job(corner, -17.5)
    assert key == (corner, -17.5)
    assert text.splitlines()[0].startswith("Jonvel:")
    assert f".temp {search.CORNERS[corner]['temp']}" in text
    assert f".param vdd={search.CORNERS[corner]['vdd']}" in text
    assert re.findall(r"(?m)^\.param pin=.*$", text) == [".param pin=-17.5"]
    assert str(ratings.ROOT / "ip" / "jonvel.sp") in text
    assert "vce_all" in expect


def test_ramp_deck_sets_times():
    _, text, _ = ratings.ramp_job("ff_cold", 10e-9, True)
    assert re.findall(r"(?m)^\.param (tramp|tiref)=(.*)$", text) == [("tramp", "1e-08"), ("tiref", "1.1e-07")]
    assert re.findall(r"(?m)^tran .*$", text) == ["tran 5e-11 2.2e-07 0 5e-11"]


def test_deck_refuses_a_missing_param():
    with pytest.raises(RuntimeError, match="no single .param nothere"):
        ratings.deck("overdrive", "tt", {"nothere": 1.0})


DIVIDER = """divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
print half
.endc
.end
"""


def test_simulate_reads_printed_figures():
    assert ratings.simulate(DIVIDER, ("half",))["half"] == pytest.approx(0.5)


def test_simulate_fails_on_a_missing_figure():
    with pytest.raises(ratings.SimError, match="measures missing: whole"):
        ratings.simulate(DIVIDER, ("half", "whole"))


def test_limits_are_held():
    figs = {"vce_all": 1.6, "vce_max": 1.6}
    assert ratings.overdrive_ok(figs)
    assert not ratings.overdrive_ok({"vce_all": 1.6001, "vce_max": 1.6})
    assert not ratings.overdrive_ok(None)
    ramp = {u: 2.25e-3 for u in ratings.UNITS} | {"ikf": 2.25e-3, "vbe_max": 1.6, "vbe2_max": 1.0}
    assert ratings.ramp_ok(ramp)
    assert not ratings.ramp_ok(ramp | {"ic_q2_7": 2.26e-3})
    assert not ratings.ramp_ok(ramp | {"vbe2_max": 1.61})


def test_safe_bracket_stops_at_the_first_failure():
    ok, over = {"vce_all": 1.5, "vce_max": 1.6}, {"vce_all": 1.7, "vce_max": 1.6}
    results = {("tt", -30.0): (ok, None), ("tt", -28.0): (ok, None),
               ("tt", -26.0): (None, "timestep too small"), ("tt", -24.0): (ok, None),
               ("ss_hot", -30.0): (over, None)}
    assert ratings.safe_bracket(results, "tt") == (-28.0, -26.0)
    assert ratings.safe_bracket(results, "ss_hot") == (None, -30.0)


def test_snapshot_holds_the_ip_for_a_record():
    ip, digest = ratings.snapshot()
    try:
        assert ip.read_text() == (ratings.ROOT / "ip" / "jonvel.sp").read_text()
        assert len(digest) == 12
        _, text, _ = ratings.overdrive_job("tt", -20, ip)
        assert f".include {ip}" in text
    finally:
        shutil.rmtree(ip.parent.parent)


FLAT = """* jonvel_core, extracted
.subckt jonvel_core in e1 c1 e2 c2 out vcc iref pd lg vss
X4 c2 x2_b2 e2 vss npn13g2 nx=1
X5 c1 x1_b1 e1 vss npn13g2 nx=1
X6 c2 x2_b2 e2 vss npn13g2 nx=1
X7 iref x3_br vss vss npn13g2 nx=1
X8 c1 x1_b1 e1 vss npn13g2 nx=1
X9 x1_b1 in cap_cmim l=28u w=28u
.ends jonvel_core
"""


def test_probe_names_follow_each_array_by_collector(tmp_path):
    (tmp_path / "core.spice").write_text(FLAT)
    names = ratings.probe_names(tmp_path / "core.spice")
    assert names == {"q.xdut.xcore.x1.xq1_1.qnpn13g2": "q.xdut.xcore.x5.qnpn13g2",
                     "q.xdut.xcore.x1.xq1_2.qnpn13g2": "q.xdut.xcore.x8.qnpn13g2",
                     "q.xdut.xcore.x2.xq2_1.qnpn13g2": "q.xdut.xcore.x4.qnpn13g2",
                     "q.xdut.xcore.x2.xq2_2.qnpn13g2": "q.xdut.xcore.x6.qnpn13g2",
                     "q.xdut.xcore.x3.xqr_1.qnpn13g2": "q.xdut.xcore.x7.qnpn13g2"}


def test_flatten_renames_nets_and_units(tmp_path):
    (tmp_path / "core.spice").write_text(FLAT)
    names = ratings.probe_names(tmp_path / "core.spice")
    text = ("showmod q.xdut.xcore.x2.xq2_1.qnpn13g2 : vce_max\n"
            "let vbe2 = v(xdut.xcore.x2.b2) - v(xdut.e2)\n"
            "meas tran ic_qr_1 max @q.xdut.xcore.x3.xqr_1.qnpn13g2[ic]\n")
    assert ratings.flatten(text, names) == (
        "showmod q.xdut.xcore.x4.qnpn13g2 : vce_max\n"
        "let vbe2 = v(xdut.xcore.x2_b2) - v(xdut.e2)\n"
        "meas tran ic_qr_1 max @q.xdut.xcore.x7.qnpn13g2[ic]\n")
    with pytest.raises(RuntimeError, match="xq1_3.*no such unit"):
        ratings.flatten("save @q.xdut.xcore.x1.xq1_3.qnpn13g2[ic]", names)


def test_ramp_deck_on_the_extracted_core_keeps_no_schematic_probe(tmp_path):
    core = tmp_path / "core.spice"
    text = FLAT
    for n in range(3, 9):
        text = text.replace(".ends", f"Xa{n} c1 x1_b1 e1 vss npn13g2 nx=1\nXb{n} c2 x2_b2 e2 vss npn13g2 nx=1\n.ends")
    core.write_text(text.replace(".ends", "Xr2 iref x3_br vss vss npn13g2 nx=1\n.ends"))
    names = ratings.probe_names(core)
    assert len(names) == len(ratings.UNITS)
    ip, _ = ratings.snapshot(core)
    try:
        assert (ip.parent / "jonvel_core.sp").read_text() == core.read_text()
        _, deck, _ = ratings.ramp_job("tt", 1e-9, False, ip, names)
        assert not re.search(r"xcore\.x\d\.(xq|b\d)", deck)
        assert "v(xdut.xcore.x1_b1)" in deck and "@q.xdut.xcore.xr2.qnpn13g2[ic]" in deck
    finally:
        shutil.rmtree(ip.parent.parent)


# ---------------------------------------------------------------------
# input ratings
# ---------------------------------------------------------------------
def input_figs(**given):
    """Figures of a quiet run, every stress well within its limit, with
    `given` set; a stress given as name_all sets all four windows."""
    figs = {"vce_max": 1.6, "vbe_max": 1.6, "ikf": 2.25e-3, "pout_dbm": -10.0}
    quiet = {"vce2": 1.3, "vce1": 1.3, "vbe1": 0.85, "vbe1_lo": 0.80, "vbe2": 0.85, "vbe2_lo": 0.80}
    for prefix, value in quiet.items():
        for window in ratings.WINDOWS:
            figs[f"{prefix}_{window}"] = value
    for name, value in given.items():
        prefix, window = name.rsplit("_", 1)
        for w in (ratings.WINDOWS if window == "every" else (window,)):
            figs[f"{prefix}_{w}"] = value
    figs.update({u: 1e-3 for u in ratings.UNITS})
    return figs


PLAN = ratings.LIMIT_SETS["plan"]


def test_input_deck_sets_case_and_setting():
    case = ratings.INPUT_CASES[3]
    key, text, expect = ratings.input_job(case, "ss_cold", 2.25, "retry")
    assert key == ("5 GHz pd high", "ss_cold", 2.25, "retry")
    assert text.splitlines()[0].startswith("Jonvel:")
    assert f".temp {search.CORNERS['ss_cold']['temp']}" in text
    for name, value in (("pin", "2.25"), ("freq", "5e+09"), ("pd", "1"), ("step", "5e-13"),
                        ("reltol", "1e-05"), ("thold", "1")):
        assert re.findall(rf"(?m)^\.param {name}=(\S+)", text) == [value]
    assert "vbe1_lo_all" in expect and "vce_max" in expect and "ic_qr_2" in expect


def test_blocker_deck_cancels_its_burst():
    periods = ratings.F_BURST * ratings.BURST_LENGTH
    assert periods == pytest.approx(round(periods), abs=1e-9)
    text = ratings.deck("blocker", "tt", {"tburst": ratings.BURST_START, "tlength": ratings.BURST_LENGTH})
    assert re.findall(r"(?m)^\.param tlength=(\S+)", text) == ["1e-07"]
    assert "sin(0 {-eburst} {fburst} {tburst+tlength}" in text


def test_forward_and_reverse_vbe_are_told_apart():
    # reverse 1.7 V (a minimum of -1.7 V) is over, forward 0.9 V within
    assert ratings.input_verdict(input_figs(vbe1_lo_every=-1.7, vbe1_every=0.9), PLAN) == ("over", ["q1_vbe_rev"])
    # the same values the other way round
    assert ratings.input_verdict(input_figs(vbe1_lo_every=-0.9, vbe1_every=1.7), PLAN) == ("over", ["q1_vbe_fwd"])
    # 1.0 V reverse is within; twice it, or half of 1.7, would turn the verdicts
    assert ratings.input_verdict(input_figs(vbe2_lo_every=-1.0), PLAN) == ("within", [])
    assert ratings.input_verdict(input_figs(vbe2_lo_every=-1.7), PLAN) == ("over", ["q2_vbe_rev"])
    assert ratings.stresses(input_figs(vbe2_lo_every=-1.7))["q2_vbe_rev"] == pytest.approx(1.7)


def test_the_worst_limit_comes_first():
    figs = input_figs(vce2_all=1.70, vbe1_lo_all=-1.90)
    assert ratings.input_verdict(figs, PLAN) == ("over", ["q1_vbe_rev", "q2_vce"])
    figs = input_figs(vce2_all=1.90, vbe1_lo_all=-1.70)
    assert ratings.input_verdict(figs, PLAN) == ("over", ["q2_vce", "q1_vbe_rev"])


def test_q1_vce_is_held_only_in_its_set():
    figs = input_figs(vce1_every=2.0)
    assert ratings.input_verdict(figs, PLAN) == ("within", [])
    assert ratings.input_verdict(figs, ratings.LIMIT_SETS["with Q1 Vce"]) == ("over", ["q1_vce"])


def test_a_peak_still_rising_fails():
    assert ratings.input_verdict(input_figs(vce2_late1=1.40, vce2_late2=1.406), PLAN) == ("rising", ["q2_vce"])
    assert ratings.input_verdict(input_figs(vce2_late1=1.40, vce2_late2=1.404), PLAN) == ("within", [])
    # a reverse Vbe rises as its minimum falls
    figs = input_figs(vbe1_lo_late1=-1.000, vbe1_lo_late2=-1.010, vbe1_lo_all=-1.010)
    assert ratings.input_verdict(figs, PLAN) == ("rising", ["q1_vbe_rev"])
    assert not ratings.input_ok(figs, PLAN)


def test_worst_corner_in_both_orders():
    assert ratings.worst_corner({"tt": -20.0, "ff_cold": -23.75}) == (-23.75, ["ff_cold"])
    assert ratings.worst_corner({"tt": -23.75, "ff_cold": -20.0}) == (-23.75, ["tt"])
    assert ratings.worst_corner({"tt": -1.0, "ss_hot": -1.0, "ff_cold": 2.0}) == (-1.0, ["tt", "ss_hot"])
    assert ratings.worst_corner({"tt": -20.0, "ff_cold": None}) is None
    assert ratings.worst_corner({}) is None


def chain(crossings):
    """Levels run by next_level and the run they give, for a device whose
    stresses cross their limits at the given levels (dBm)."""
    def figs(pin):
        over = {name: pin > level for name, level in crossings.items()}
        return input_figs(vce2_every=1.7 if over.get("vce2") else 1.5,
                          vce1_every=1.7 if over.get("vce1") else 1.5)
    run, order = {}, []
    while (pin := ratings.next_level(run)) is not None:
        assert pin not in run and len(order) < 40
        order.append(pin)
        run[pin] = figs(pin)
    return order, run


def test_ladder_and_bisection_find_each_set_to_a_quarter_db():
    order, run = chain({"vce2": -1.1, "vce1": -5.3})
    assert order[:6] == [-32.0, -24.0, -16.0, -8.0, 0.0, -4.0]
    plan = ratings.rate(run, PLAN)
    assert (plan.level, plan.above, plan.binding) == (-1.25, -1.0, ["q2_vce"])
    both = ratings.rate(run, ratings.LIMIT_SETS["with Q1 Vce"])
    assert (both.level, both.above, both.binding) == (-5.5, -5.25, ["q1_vce"])
    assert plan.found and both.found


def test_a_level_that_did_not_run_rates_nothing():
    run = {-8.0: input_figs(), 0.0: None}
    rating = ratings.rate(run, PLAN)
    assert not rating.found and rating.level == -8.0 and "did not run" in rating.why
    assert ratings.next_level(run) == -4.0
    assert not ratings.rate({-32.0: input_figs(vce2_every=1.7)}, PLAN).found
    assert not ratings.rate({p: input_figs() for p in ratings.INPUT_LEVELS}, PLAN).found


def tone_run(recover_at, stop=ratings.BLOCKER_STOP):
    """v(rfout) of a 28 GHz tone at 20 dB transducer gain from TONE_DBM,
    12 dB lower from the burst's start until recover_at, and the burst's
    own 27 GHz tone, on a 1 ps grid."""
    t = np.arange(0, stop, 1e-12)
    a0 = 10 * ratings.ip3.dbm_to_amplitude(ratings.TONE_DBM)
    amplitude = np.where((t >= ratings.BURST_START) & (t < recover_at), a0 / 4, a0)
    end = ratings.BURST_START + ratings.BURST_LENGTH
    burst = np.where((t >= ratings.BURST_START) & (t < end), 0.3 * np.sin(2 * np.pi * ratings.F_BURST * t), 0)
    return t, amplitude * np.sin(2 * np.pi * ratings.F_TONE * t) + burst


def test_blocker_recovery_has_a_known_answer():
    end = ratings.BURST_START + ratings.BURST_LENGTH
    figs = ratings.blocker_figures(*tone_run(end + 7.2e-9))
    # the last window reaching under 117.2 ns starts at 117.0 ns
    assert figs["recovery_ns"] == pytest.approx(8.0, abs=1e-6)
    assert figs["gain_before_db"] == pytest.approx(20.0, abs=1e-3)
    assert figs["gain_settled_db"] == pytest.approx(20.0, abs=1e-3)
    assert figs["gain_burst_db"] == pytest.approx(20.0 - 12.04, abs=1e-2)
    assert ratings.blocker_figures(*tone_run(end))["recovery_ns"] == pytest.approx(0.0, abs=1e-9)


def test_a_short_or_garbled_blocker_run_gives_no_figure(tmp_path):
    with pytest.raises(ratings.wake.SettleError, match="too soon"):
        ratings.blocker_figures(*tone_run(120e-9, stop=125e-9))
    t, v = tone_run(120e-9)
    with pytest.raises(ratings.wake.SettleError, match="not uniform"):
        ratings.blocker_figures(np.delete(t, 5000), np.delete(v, 5000))
    garbled = tmp_path / "blocker.txt"
    garbled.write_text(" time v(rfout)\n 0.0 0.0\n 1e-12 x1.0\n")
    with pytest.raises(ratings.ResultError):
        ratings.read_wrdata(garbled, [("v(rfout)", "real")], scale="time")


def test_provenance_names_both_benches_and_the_command():
    line = ratings.provenance("input-ratings", ("input_rating", "blocker"), 3, "abc", None,
                              ["input-ratings", "--schematic"])
    assert line.startswith("# generated by make input-ratings (python3 -m jonvel.ratings input-ratings "
                           "--schematic): benches/input_rating.sp and benches/blocker.sp on ip/jonvel.sp "
                           "with the schematic core (")
    assert "sha256 abc" in line and "3 runs at once" in line


def test_the_input_record_takes_one_core(tmp_path):
    with pytest.raises(SystemExit, match="exclude"):
        ratings.main(["input-ratings", "--schematic", "--extracted", str(tmp_path / "core.spice")])
    with pytest.raises(SystemExit, match="no extracted core"):
        ratings.main(["input-ratings", "--extracted", str(tmp_path / "core.spice")])


# ---------------------------------------------------------------------
# the padded view's rating
# ---------------------------------------------------------------------
CASES = ratings.ROOT / "tests" / "cases"
PAD_DECK = """t
.include ../ip/jonvel.sp
xdut   rfin rfout vcc iref pd lg gin 0 jonvel
save v(xdut.e1) @q.xdut.xcore.x63.qnpn13g2[ic] v(xdut.xcore.x1_b1)
save @d.xdut.xdpi.diodevdd_2kv[id] v(xdut.xlp1.n1)
"""


def test_padded_moves_the_probes_into_the_ip_under_xip():
    text = ratings.padded(PAD_DECK)
    assert "xdut   rfin rfout vcc iref pd lg gin 0 jonvel_pad\n" in text
    assert "v(xdut.xip.e1) @q.xdut.xip.xcore.x63.qnpn13g2[ic] v(xdut.xip.xcore.x1_b1)" in text
    assert "@d.xdut.xdpi.diodevdd_2kv[id] v(xdut.xlp1.n1)" in text


def test_padded_refuses_a_deck_without_one_bare_xdut():
    with pytest.raises(RuntimeError, match="no single xdut line of jonvel"):
        ratings.padded(PAD_DECK.replace(" jonvel\n", " jonvel_pad\n"))
    with pytest.raises(RuntimeError, match="no single xdut line of jonvel"):
        ratings.padded(PAD_DECK + "xdut   rfin rfout vcc iref pd lg gin 0 jonvel\n")


def test_the_padded_input_deck_runs_the_padded_view():
    case = ratings.PAD_CASES[3]
    key, text, expect = ratings.input_job(case, "ff_cold", 4.25, "first", pad=True)
    assert key == ("28 GHz pd high, low gain", "ff_cold", 4.25, "first")
    assert f".include {ratings.ROOT / 'ip' / 'jonvel_pad.sp'}" in text
    for name, value in (("pad", "1"), ("pd", "1"), ("lg", "1"), ("freq", "2.8e+10")):
        assert re.findall(rf"(?m)^\.param {name}=(\S+)", text) == [value]
    assert re.findall(r"(?m)^xdut .*$", text) == ["xdut   rfin rfout vcc iref pd lg gin 0 jonvel_pad"]
    assert not re.search(r"(?i)\bxdut\.(?!xip\.|xd[pn][io]\.)", text)
    assert "@d.xdut.xdno.diodevss_2kv[capcur]" in text
    assert set(ratings.PAD_FIGS) <= set(expect) and "vbe1_lo_all" in expect


def test_the_bare_input_deck_keeps_the_bare_ip():
    _, text, expect = ratings.input_job(ratings.INPUT_CASES[0], "tt", -20.0, "first")
    assert re.findall(r"(?m)^\.param pad=(\S+)", text) == ["0"]
    assert re.findall(r"(?m)^xdut .*$", text) == ["xdut   rfin rfout vcc iref pd lg gin 0 jonvel"]
    assert "xdut.xip" not in text and "id_dpi" not in expect


def test_record_worst_reads_each_case_corners():
    worst = ratings.record_worst((CASES / "ratings_worst.txt").read_text())
    assert worst == {"28 GHz on": ["ff_cold"], "28 GHz pd high": ["ff_cold", "tt", "ss_hot"],
                     "28 GHz low gain": ["ff_cold"]}
    assert ratings.pad_corners((CASES / "ratings_worst.txt").read_text()) == ("ff_cold", "tt", "ss_hot")


def test_record_worst_refuses_an_unrated_or_missing_case():
    with pytest.raises(RuntimeError, match="28 GHz pd high \\(plan\\): not rated"):
        ratings.record_worst((CASES / "ratings_worst_unrated.txt").read_text())
    with pytest.raises(RuntimeError, match="rates no 28 GHz low gain"):
        ratings.record_worst((CASES / "ratings_worst.txt").read_text().replace("28 GHz low gain", "28 GHz lg"))
    with pytest.raises(RuntimeError, match="no table"):
        ratings.record_worst("case plan ff_cold -23.00\n")


def test_the_committed_bare_record_puts_the_padded_view_at_ff_cold():
    assert ratings.pad_corners(ratings.BARE_RECORD.read_text()) == ("ff_cold",)


def test_diode_conduction_leaves_out_the_charging_current():
    figs = ratings.simulate((CASES / "esd_capcur.sp").read_text(), ("raw1", "id1", "id2"))
    assert figs["raw1"] > 1e-3
    assert abs(figs["id1"]) < 1e-9
    assert figs["id2"] == pytest.approx(0.155e-3, rel=0.05)         # (1 V - 0.845 V) / 1 kohm


def test_pad_is_an_option_of_input_ratings():
    with pytest.raises(SystemExit, match="--pad is an option of input-ratings"):
        ratings.main(["overdrive", "--pad"])
    line = ratings.provenance("input-ratings PAD=1", "input_rating", 2, "abc", None,
                              ["input-ratings", "--pad"], ratings.PAD_VIEW)
    assert line.startswith("# generated by make input-ratings PAD=1 (python3 -m jonvel.ratings input-ratings "
                           "--pad): benches/input_rating.sp on ip/jonvel_pad.sp with the schematic core (")
