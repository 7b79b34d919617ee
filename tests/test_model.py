# ---------------------------------------------------------------------
# test_model.py    the cascade model, its blocks and its tones
# ---------------------------------------------------------------------

import re

import numpy as np
import pytest
import skrf

from conftest import CASES, ROOT
from jonvel import blocks, ip3, model, modelbench, spice, twotone
from jonvel.rawio import ResultError

F = np.array([27e9, 28e9, 29e9])


def network(abcd, name="n"):
    a = np.broadcast_to(np.asarray(abcd, dtype=complex), (F.size, 2, 2))
    return skrf.Network(frequency=skrf.Frequency.from_f(F, unit="hz"),
                        s=skrf.network.a2s(a, 50.0), z0=50.0, name=name)


def block(name, ntw, temp_c=16.85, passive=False, fmin=1.0, rn=0.0, gopt=0j):
    n = F.size
    nf50 = np.full(n, np.nan)
    return model.Block(name, ntw, temp_c, passive, nf50, np.full(n, fmin), np.full(n, rn),
                       np.full(n, gopt, dtype=complex))


def matched(s21, name="amp"):
    s = np.zeros((F.size, 2, 2), dtype=complex)
    s[:, 1, 0] = s21
    return skrf.Network(frequency=skrf.Frequency.from_f(F, unit="hz"), s=s, z0=50.0, name=name)


# ---------------------------------------------------------------------
# two-ports
# ---------------------------------------------------------------------
def test_two_ports_cascade_to_their_product():
    series = [[1, 20 + 30j], [0, 1]]
    shunt = [[1, 0], [0.01 - 0.02j, 1]]
    got = model.cascade([network(series), network(shunt)])
    want = network(np.asarray(series) @ np.asarray(shunt))
    np.testing.assert_allclose(got.s, want.s, atol=1e-12)
    # the other order is another circuit
    other = model.cascade([network(shunt), network(series)])
    assert abs(other.s[1, 1, 1] - got.s[1, 1, 1]) > 0.1


def test_cascade_s21_of_two_pads():
    pad = matched(10 ** (-3 / 20))
    assert model.s21_db(model.cascade([pad, pad, matched(10.0)])) == pytest.approx(14.0, abs=1e-9)


def test_available_gain_and_output_reflection():
    s = np.array([[0.3, 0.05], [4.0, 0.2]], dtype=complex)
    assert model.available_gain(s, 0j) == pytest.approx(16 / (1 - (0.2 + 0) ** 2), rel=1e-12)
    gs = 0.5
    go = 0.2 + 0.05 * 4 * gs / (1 - 0.3 * gs)
    assert model.gamma_out(s, gs) == pytest.approx(go, rel=1e-12)


# ---------------------------------------------------------------------
# noise
# ---------------------------------------------------------------------
def test_friis_sum_of_known_stages():
    total, terms = model.friis([2.0, 3.0, 5.0], [10.0, 100.0, 0.5])
    assert terms == pytest.approx([2.0, 0.2, 0.004])
    assert total == pytest.approx(2.204, rel=1e-12)


def test_pad_in_front_of_a_known_amplifier():
    # 3 dB pad at 290 K (F = 2, GA = 0.5) ahead of F = 2: 2 + 1 / 0.5 = 4
    pad = block("pad", matched(np.sqrt(0.5), "pad"), passive=True)
    amp = block("amp", matched(10.0), fmin=2.0)
    total, rows = model.budget([pad, amp])
    assert rows[0].factor == pytest.approx(2.0, rel=1e-9)
    assert rows[0].gain == pytest.approx(0.5, rel=1e-9)
    assert total == pytest.approx(4.0, rel=1e-9)
    # the same pad at 70 C is 1 + 343.15 / 290 for a 290 K source
    hot = block("pad", matched(np.sqrt(0.5), "pad"), temp_c=70, passive=True)
    total, _ = model.budget([hot, amp])
    assert total == pytest.approx(1 + 343.15 / 290 + 2.0, rel=1e-9)


def test_noise_factor_off_the_optimum():
    # F = Fmin + 4 rn |Gs - Gopt|^2 / ((1 - |Gs|^2) |1 + Gopt|^2)
    f = model.noise_factor(1.5, 25.0, 0.2, -0.3)
    assert f == pytest.approx(1.5 + 4 * 0.5 * 0.25 / (0.91 * 1.44), rel=1e-12)
    assert model.noise_factor(1.5, 25.0, 0.2, 0.2) == pytest.approx(1.5)


def test_sp_pad_at_343k_reads_its_290k_figure():
    # ngspice writes 3.000 dB at 70 C; a 290 K source sees 3.380 dB
    pad = model.read_block("pad", CASES / "pad_block.txt", 70, passive=True)
    k = 2
    assert 10 * np.log10(pad.nf50[k]) == pytest.approx(3.380, abs=5e-4)
    assert 10 * np.log10(pad.factor(k, 0j)) == pytest.approx(3.380, abs=5e-4)
    as_active = model.read_block("pad", CASES / "pad_block.txt", 70)
    assert 10 * np.log10(as_active.factor(k, 0j)) == pytest.approx(3.380, abs=5e-4)


def test_block_read_refuses_noise_data_that_disagree(tmp_path):
    # ngspice's NF edited to 3.5 dB: the pad's S-parameters no longer give it
    text = (CASES / "pad_block.txt").read_text()
    path = tmp_path / "block.txt"
    path.write_text(text.replace("3.00000000e+00", "3.50000000e+00", 1))
    with pytest.raises(ResultError, match="off ngspice"):
        model.read_block("pad", path, 70, passive=True)


# ---------------------------------------------------------------------
# third-order intercept
# ---------------------------------------------------------------------
def test_stage_order_moves_the_iip3():
    # 1 / A^2 = 1 / a1^2 + g1^2 / a2^2
    ahead = ip3.cascade_iip3_amplitude([10.0, 1.0], [1.0, 0.1])
    behind = ip3.cascade_iip3_amplitude([1.0, 10.0], [0.1, 1.0])
    assert ahead == pytest.approx(1 / np.sqrt(1 + 100 / 0.01), rel=1e-12)
    assert behind == pytest.approx(1 / np.sqrt(1 / 0.01 + 1), rel=1e-12)
    assert 20 * np.log10(behind / ahead) == pytest.approx(10 * np.log10(10001 / 101), abs=1e-9)


def test_model_iip3_in_dbm_from_the_source_emf():
    # gain 1 and IM3 1 per EMF^3: A = 1 V EMF, (A / 2)^2 / 100 W
    assert model.iip3_dbm(1.0, 1.0) == pytest.approx(10 * np.log10(0.25 / 100 / 1e-3), abs=1e-9)
    assert model.iip3_dbm(1.0, 4.0) == pytest.approx(model.iip3_dbm(1.0, 1.0) - 6.0206, abs=1e-4)
    with pytest.raises(ResultError):
        model.iip3_dbm(1.0, 0.0)


def test_a_line_through_the_levels_gives_the_zero_power_value():
    p = np.array([1e-4, 2e-4, 4e-4])
    got = ip3.limit(p, (2 - 1j) + (300 + 50j) * p)
    assert got.zero == pytest.approx(2 - 1j, rel=1e-9) and got.residual < 1e-9
    assert got.bend_db(4e-4) == pytest.approx(20 * np.log10(abs(1 + (300 + 50j) * 4e-4 / (2 - 1j))), abs=1e-9)
    bent = ip3.limit(p, 2 + 3e6 * p ** 2)
    assert bent.residual > 0.02
    with pytest.raises(ResultError, match="three or more"):
        ip3.limit(p[:2], [1, 2])
    with pytest.raises(ResultError, match="distinct"):
        ip3.limit([1e-4, 1e-4, 2e-4], [1, 1, 2])


# Two memoryless stages on a whole-cycle grid: v = a1 x + a2 x^2 + a3 x^3,
# y = b1 v + b2 v^2 + b3 v^3, so the cascade's cubic term is
# b1 a3 + b3 a1^3 + 2 a1 a2 b2.
T = np.arange(0, twotone.PERIOD + 0.5e-12, 0.5e-12)
W1, W2 = 2 * np.pi * twotone.F1, 2 * np.pi * twotone.F2


def stage_out(x, a):
    return a[0] * x + a[1] * x ** 2 + a[2] * x ** 3


def tones(v):
    return twotone.phasors(T, v, 0.0)


@pytest.mark.parametrize("a, b", [((4.0, 0.0, -30.0), (3.0, 0.0, -2.0)),     # IM3 in phase
                                  ((4.0, 0.0, 30.0), (3.0, 0.0, -2.0)),      # against each other
                                  ((4.0, 25.0, -30.0), (3.0, -1.5, -2.0))])  # second order mixed
def test_cascade_terms_of_two_cubic_stages(a, b):
    emf, held = 1e-4, 1e-3
    x = emf * (np.sin(W1 * T) + np.sin(W2 * T))
    one = twotone.coefficients(twotone.source_tones(emf), tones(stage_out(x, a)))
    v = held * (np.sin(W1 * T) + np.sin(W2 * T))
    base = tones(v), tones(stage_out(v, b))
    two = twotone.coefficients(base[0], base[1])
    small = 0.1 * held
    vd = v + small * np.sin((W2 - W1) * T)
    vh = v + small * (np.sin(2 * W1 * T) + np.sin(2 * W2 * T))
    mix = model.mixing(*base, tones(vd), tones(stage_out(vd, b)), tones(vh), tones(stage_out(vh, b)))
    terms = model.im3_terms(one, two, mix, (b[0], b[0]))
    whole = twotone.coefficients(twotone.source_tones(emf), tones(stage_out(stage_out(x, a), b)))
    for k, side in enumerate(model.SIDES):
        assert sum(terms[side].values()) == pytest.approx(whole.im3[k], rel=2e-3)
    # two tones through a cubic of c3: IM3 = (3 / 4) c3 x^3
    c3 = b[0] * a[2] + b[2] * a[0] ** 3 + 2 * a[0] * a[1] * b[1]
    assert abs(whole.im3[0]) == pytest.approx(0.75 * abs(c3), rel=2e-3)
    assert model.through_gain(one, two) == pytest.approx(a[0] * b[0], rel=1e-4)
    if a[1] == 0:
        assert abs(terms["lower"]["difference"]) < 1e-6 * abs(whole.im3[0])
    # the in-phase sum of the two stages is the cascade formula 1/A^2 = 1/A1^2 + g1^2/A2^2
    a_1, a_2 = model.own_intercept(one), model.own_intercept(two)
    in_phase = abs(terms["lower"]["stage 1"]) + abs(terms["lower"]["stage 2"])
    assert ip3.intercept_amplitude(model.through_gain(one, two), in_phase) == pytest.approx(
        ip3.cascade_iip3_amplitude([a[0], 1.0], [a_1, a_2]), rel=1e-6)


# ---------------------------------------------------------------------
# the extracted core split into its blocks
# ---------------------------------------------------------------------
def test_split_puts_each_element_in_its_block():
    split = blocks.split((CASES / "core_split.spice").read_text(), (ROOT / "ip/jonvel_core.sp").read_text())
    names = {b: sorted(e.name for e in split.blocks[b]) for b in blocks.PORTS}
    assert names["lna_stage1"] == sorted(["X0", "X1", "X2", "Cw0", "Cw3_0", "Cw4", "Cw5", "Rfloat0"])
    assert names["lna_stage2"] == sorted(["X3", "X4", "Cw1", "Cw3_1"])
    assert names["lna_bias"] == sorted(["X5", "X6", "X7", "X8", "Cw2"])
    assert names["lna_outmatch"] == ["X9"]
    assert names["lna_decap"] == sorted(["X10", "X11"])
    assert names["lna_gainstep"] == sorted(["X12", "X13", "X14", "X15", "X16", "Cw6", "Cw7"])
    assert split.floating == {"net_1": "lna_stage1"}
    assert split.grounded == [("e1", "x2_b2a", 1e-16)]
    assert split.subckt("lna_stage2").splitlines()[0] == ".subckt lna_stage2_x c1 e2 c2 vb2 pdg vss"
    assert split.subckt("lna_gainstep").splitlines()[0] == ".subckt lna_gainstep_x c1 lg pdg vss"


def test_split_refuses_an_unknown_device():
    text = (CASES / "core_split.spice").read_text().replace("npn13g2 nx=1\nX5", "npn13g9 nx=1\nX5", 1)
    with pytest.raises(blocks.SplitError, match="unknown device"):
        blocks.split(text, (ROOT / "ip/jonvel_core.sp").read_text())


# ---------------------------------------------------------------------
# tones and decks
# ---------------------------------------------------------------------
def test_phasors_of_a_whole_cycle():
    step = 0.25e-12
    t = np.arange(0, twotone.STOP + step / 2, step)
    v = (0.3 * np.cos(2 * np.pi * twotone.F1 * t) + 0.2 * np.sin(2 * np.pi * twotone.F2 * t)
         + 1e-3 * np.cos(2 * np.pi * twotone.IM_LO * t) + 2e-3 * np.cos(2 * np.pi * twotone.IM_HI * t) + 1.2)
    tones = twotone.phasors(t, v, twotone.SETTLE)
    assert abs(tones.f1) == pytest.approx(0.3, rel=1e-9)
    assert abs(tones.f2) == pytest.approx(0.2, rel=1e-9)
    assert tones.fund == pytest.approx(0.2, rel=1e-9)
    assert tones.im3 == pytest.approx(2e-3, rel=1e-6)
    with pytest.raises(twotone.ToneError, match="not inside"):
        twotone.phasors(t, v, twotone.STOP - twotone.PERIOD / 2)


def test_check_ip_finds_c1():
    text = (ROOT / "ip/jonvel.sp").read_text()
    twotone.check_ip(text)
    with pytest.raises(twotone.ToneError, match="third port"):
        twotone.check_ip(text.replace("in   e1   c1", "in   e1   cx"))
    with pytest.raises(twotone.ToneError, match="no subcircuit"):
        twotone.check_ip(text.replace(".subckt jonvel ", ".subckt jonvel2 "))


def test_read_gives_the_tones_of_both_nodes(tmp_path):
    step = 0.25e-12
    t = np.arange(0, twotone.STOP + step / 2, step)
    out = 0.1 * np.cos(2 * np.pi * twotone.F1 * t) + 3e-5 * np.cos(2 * np.pi * twotone.IM_HI * t)
    c1 = 1.2 + 0.02 * np.sin(2 * np.pi * twotone.F2 * t)
    path = tmp_path / "tones.txt"
    rows = [" time v(rfout) time v(xdut.c1)"] + [f" {a:.9e} {b:.9e} {a:.9e} {c:.9e}" for a, b, c in zip(t, out, c1)]
    path.write_text("\n".join(rows) + "\n")
    got = twotone.read(path)
    assert len(got["rfout"]) == 2
    assert abs(got["rfout"][1].f1) == pytest.approx(0.1, rel=1e-6)
    assert got["rfout"][1].im3 == pytest.approx(3e-5, rel=1e-3)
    assert abs(got["c1"][0].f2) == pytest.approx(0.02, rel=1e-6)
    assert twotone.read(path, starts=(1e-9,))["rfout"][0].fund < 1e-6
    with pytest.raises(twotone.ToneError, match="before"):
        twotone.read(path, starts=(twotone.STOP - twotone.PERIOD / 2,))
    path.write_text("\n".join(rows[:-len(t) // 2]) + "\n")
    with pytest.raises(twotone.ToneError, match="run ends"):
        twotone.read(path)


def test_tone_benches_carry_the_sp_supply():
    supply = modelbench.supply().splitlines()
    for name in ("twotone", "twotone_c1", "onetone"):
        text = (ROOT / "benches" / f"{name}.sp").read_text()
        lines = [" ".join(ln.split()) for ln in text.splitlines()]
        for line in supply:
            assert " ".join(line.split()) in lines, f"benches/{name}.sp lacks {line!r}"
        assert re.search(r"(?m)^xdut\s+rfin\s+rfout\s+vcc\s+iref\s+pd\s+lg\s+gin\s+0\s+jonvel$", text)


def test_two_tone_decks_set_their_parameters():
    source = twotone.deck("* header\n.param vdd=1.25\n", "/ip/jonvel.sp", "figure", 0.0112468)
    assert re.search(r"(?m)^\.param vemf=0.0112468\s", source)
    assert re.search(r"(?m)^\.param reltol=1e-07$", source) and re.search(r"(?m)^\.param step=2.5e-13$", source)
    assert re.search(r"(?m)^\.param trtol=1000\s", source)
    assert re.search(r"(?m)^\.param trtol=7\s", twotone.deck("", "/ip/jonvel.sp", (0.5e-12, 1e-4), 0.01))
    assert ".include /ip/jonvel.sp" in source and "../ip" not in source
    assert re.findall(r"(?m)^\.param vdd=.*$", source) == [".param vdd=1.25"]
    held = twotone.deck("* header\n", "/ip/jonvel.sp", "check", 0.1, "c1", tighten=10.0, vdiff=0.01)
    assert re.search(r"(?m)^\.param vheld=0.1\s", held) and re.search(r"(?m)^\.param reltol=1e-09$", held)
    assert re.search(r"(?m)^\.param vdiff=0.01\s", held) and re.search(r"(?m)^\.param vharm=0\s", held)
    assert re.search(r"(?m)^cf\s+fe\s+xdut\.c1\s+1$", held)
    with pytest.raises(spice.SpiceError, match="no single .param vemf"):
        spice.bench("twotone_c1", "", "/ip/jonvel.sp", vemf=0.1)


def test_bench_refuses_a_deck_without_the_ip(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/bare.sp").write_text("Title\n.include ip.sp\n.param vemf=1\n.end\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SpiceError, match="does not include"):
        spice.bench("bare", "", "/ip/jonvel.sp", vemf=0.5)


def test_block_decks_use_the_bench_supply():
    supply = modelbench.supply()
    for name in ("vsup", "lsup", "rsup", "iref", "lgnd"):
        assert any(line.split()[0] == name for line in supply.splitlines() if line.split())
    decks = modelbench.bodies(modelbench.wiring((ROOT / "ip/jonvel.sp").read_text()))
    assert set(decks) == set(modelbench.ORDER) | {"ip"}
    assert "xlb" in decks["input"] and "xlc1" in decks["interstage"] and "xlc2" in decks["output"]
    # the gain step with the interstage, lg low (high gain) unless set high
    assert re.search(r"(?m)^xgs\s+c1\s+lg\s+pdg\s+0\s+lna_gainstep_x$", decks["interstage"])
    assert re.search(r"(?m)^vlg\s+lg\s+0\s+dc \{0\*vdd\}$", decks["interstage"])
    assert re.search(r"(?m)^vlg\s+lg\s+0\s+dc \{0\*vdd\}$", decks["ip"])
    low = modelbench.bodies(modelbench.wiring((ROOT / "ip/jonvel.sp").read_text()), 1)
    assert re.search(r"(?m)^vlg\s+lg\s+0\s+dc \{1\*vdd\}$", low["interstage"])
    assert re.search(r"(?m)^vlg\s+lg\s+0\s+dc \{1\*vdd\}$", low["ip"])
    assert low["stage1"] == decks["stage1"] and low["stage2"] == decks["stage2"]
    assert set(modelbench.STATES) == {"", "_lo"} and modelbench.STATES["_lo"] == {"lg": 1}


def test_block_decks_follow_the_ip_wiring():
    text = (ROOT / "ip/jonvel.sp").read_text()
    wired = modelbench.wiring(text)
    assert wired["wire_e1"].split() == ["xwe1", "e1", "le1", "wire_e1"]
    assert wired["le"].split()[1:4] == ["le1", "gin", "gin"]
    decks = modelbench.bodies(wired)
    assert "wire_in" in decks["input"] and "wire_c1" in decks["interstage"]
    assert "wire_c2" in decks["output"] and "wire_out" in decks["output"]
    assert "wire_e1" in decks["stage1"] and "wire_e2" in decks["stage2"]
    with pytest.raises(modelbench.RunError, match="no lc2"):
        modelbench.wiring(text.replace("xlc2 ", "xlcx "))
    with pytest.raises(modelbench.RunError, match="no wire_c1"):
        modelbench.wiring(text.replace(" wire_c1", " wire_cx"))


def test_a_passive_block_with_a_little_excess_noise_is_scaled_and_a_large_one_refused(tmp_path):
    # the pad's ngspice NF raised by 0.02 dB: 0.7 % over kT's noise, taken; by 0.3 dB: refused
    text = (CASES / "pad_block.txt").read_text()
    path = tmp_path / "block.txt"
    path.write_text(text.replace("3.00000000e+00", "3.02000000e+00"))
    pad = model.read_block("pad", path, 70, passive=True)
    k = 2
    assert 10 * np.log10(pad.factor(k, 0j)) == pytest.approx(10 * np.log10(pad.nf50[k]), abs=1e-9)
    assert 1.005 < pad.excess[k] < 1.02
    path.write_text(text.replace("3.00000000e+00", "3.30000000e+00"))
    with pytest.raises(ResultError, match="times kT's noise"):
        model.read_block("pad", path, 70, passive=True)


def test_move_db_brings_a_level_set_inside_the_window():
    from jonvel.modelbench import move_db
    assert move_db([68.5, 62.1, 55.8]) == 0.0
    assert move_db([76.8, 70.4, 64.0]) == pytest.approx((76.8 - 69.0) / 2)
    assert move_db([45.0, 39.0, 33.0]) == pytest.approx(-(41.0 - 33.0) / 2)
    assert move_db([90.0, 60.0, 35.0]) is None
