"""The line rates: their timing, the fine LSB in UI at each, the slew margin, the gains' rule
against the table, and bad input."""

import math
import os

import numpy as np
import pytest

from lewvane import exports, rates

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CORNERS = ("tt", "ss", "ff")
REL = 0.2154 / 511                       # a fine LSB's share of f


def export(corner):
    return exports.read(os.path.join(ROOT, "tests", "cases", f"export_{corner}.txt"))


def line_export(rel=REL, f_mid=1.6e9):
    """Bands 2 % apart around 1.6 GHz at band 19, the fine line rising by rel of f_mid a code
    through the fit band's mid fine."""
    band_hz = [f_mid * 1.02 ** (b - 19) for b in range(exports.N_BANDS)]
    codes = [240, 248, 256, 264, 272]
    return {"band_hz": band_hz, "fit_codes": codes,
            "fit_hz": [f_mid * (1 + rel * (c - 256)) for c in codes]}


def test_timing_at_10g3125():
    r = rates.rate("r10g3125")
    assert rates.ring_hz(r) == pytest.approx(1.2890625e9)
    assert rates.ui_s(r) == pytest.approx(96.9697e-12, rel=1e-6)
    assert rates.update_s(r) == pytest.approx(1.5515152e-9, rel=1e-6)
    assert rates.bits_per_update(r) == 16
    assert rates.ratio(r) == pytest.approx(12.890625)
    assert rates.ratio_register(r) == 26400
    assert rates.jtol_hz(r) == pytest.approx(1.611328125e6)


@pytest.mark.parametrize("name, m, ring_hz, bits, register", [
    ("r12g8", 1, 1.6e9, 16, 32768), ("r6g25", 2, 1.5625e9, 8, 32000),
    ("r3g125", 4, 1.5625e9, 4, 32000), ("r1g25", 8, 1.25e9, 2, 25600),
    ("r9g95328", 1, 1.24416e9, 16, 25480)])
def test_ring_and_bits_of_each_oversampling(name, m, ring_hz, bits, register):
    r = rates.rate(name)
    assert r.m == m
    assert rates.ring_hz(r) == pytest.approx(ring_hz)
    assert rates.bits_per_update(r) == bits
    assert rates.ui_a_period(r) == 8 / m
    assert rates.ratio_register(r) == register
    assert abs(rates.ratio_error_ppm(r)) <= 0.5e6 / register


def test_table_covers_each_oversampling_and_its_rates():
    by_m = {}
    for r in rates.RATES.values():
        by_m.setdefault(r.m, []).append(r.rate_bps / 1e9)
    assert by_m == {1: [9.95328, 10.3125, 10.709, 11.09, 12.8], 2: [5.15625, 6.144, 6.25],
                    4: [2.48832, 2.5, 3.125], 8: [1.25]}
    assert all(1.24e9 <= rates.ring_hz(r) <= 1.6e9 for r in rates.RATES.values())


def test_lsb_in_ui_falls_as_m_at_one_share_of_f():
    # 16 rel / m: 0.00674 UI at m = 1, a quarter at m = 4, whatever f
    assert rates.lsb_ui(rates.rate("r12g8"), REL) == pytest.approx(16 * REL)
    assert rates.lsb_ui(rates.rate("r10g3125"), REL) == pytest.approx(16 * REL)
    assert rates.lsb_ui(rates.rate("r3g125"), REL) == pytest.approx(16 * REL / 4)
    assert rates.lsb_ui(rates.rate("r1g25"), REL) == pytest.approx(16 * REL / 8)


def test_lsb_of_12g8_is_the_benchs_own():
    # the bench's g at 12.8 Gb/s: 8 UI x s x 1.25 ns from the same fit
    for corner in CORNERS:
        exp = export(corner)
        _, s = exports.dco_fit(exp["fit_codes"], exp["fit_hz"])
        g = rates.lsb_ui(rates.rate("r12g8"), rates.fine_lsb_rel(exp, 1.6e9))
        assert g == pytest.approx(8 * s * 1.25e-9, rel=1e-6)


def test_ring_code_by_the_exports_rule():
    exp = line_export()
    band, fine = rates.ring_code(exp, 1.6e9)
    assert band == 19 and fine == pytest.approx(256)
    # 1 % above band 19's mid fine: band 19 (nearer than band 20 at 2 %), 1 % / rel codes up
    band, fine = rates.ring_code(exp, 1.6e9 * 1.009)
    assert band == 19 and fine == pytest.approx(256 + 0.009 / REL)
    f = exports.dco_freq(exp, band, fine)
    assert f == pytest.approx(1.6e9 * 1.009)
    # the share of f a code at that fine code: s / (a + s fine)
    assert rates.fine_lsb_rel(exp, 1.6e9 * 1.009) == pytest.approx(REL / 1.009)


def test_unreachable_rate_raises():
    exp = line_export()
    with pytest.raises(rates.Unreachable):
        rates.ring_code(exp, 1.6e9 * 1.02 ** -25)              # below band 0's fine 0
    with pytest.raises(rates.Unreachable):
        rates.fine_lsb_rel(exp, 1.6e9 * 1.02 ** 20)            # above band 31's fine 511


@pytest.mark.parametrize("garble", [
    lambda e: e.update(band_hz=e["band_hz"][:31]),
    lambda e: e["band_hz"].__setitem__(5, float("nan")),
    lambda e: e.update(fit_hz=e["fit_hz"][::-1]),
    lambda e: e.update(fit_codes=[256] * 5),
    lambda e: e.pop("fit_hz"),
], ids=["31 bands", "nan band", "falling line", "one code", "no fit"])
def test_garbled_export_raises(garble):
    exp = line_export()
    garble(exp)
    with pytest.raises((rates.RateError, exports.ExportError, KeyError)):
        rates.fine_lsb_rel(exp, 1.4e9)


def test_slew_margin_known_answer_and_sign():
    # Kp 3 at 4e-4 of f a code: (1.2e-3 - 1e-4) / (pi x 0.5 x 2 MHz / 12.8 Gb/s) = 4.48 at
    # every rate; the offset takes slew away
    for name in ("r12g8", "r10g3125", "r6g25", "r1g25"):
        r = rates.rate(name)
        g = rates.lsb_ui(r, 4e-4)
        assert rates.slew_margin(r, 3, g) == pytest.approx(1.1e-3 / (math.pi * 0.5 * 2e6 / 12.8e9))
        assert rates.slew_margin(r, 3, g, ppm=0) > rates.slew_margin(r, 3, g)
    r = rates.rate("r10g3125")
    g = rates.lsb_ui(r, 4e-4)
    assert rates.slew_ui_per_s(r, 3, g) == pytest.approx(3 * 4e-4 * 10.3125e9)
    assert rates.offset_ui_per_s(r) == pytest.approx(1e-4 * 10.3125e9)
    assert rates.sj_ui_per_s(r) == pytest.approx(math.pi * 0.5 * 1.611328125e6)


@pytest.mark.parametrize("name, cycles, updates", [("r10g3125", 5, 3), ("r10g3125", 6, 3),
                                                   ("r6g25", 5, 3), ("r6g25", 6, 4),
                                                   ("r1g25", 6, 4)])
def test_latency_one_cycle_longer_at_m_above_1(name, cycles, updates):
    r = rates.rate(name)
    late = cycles + (1 if r.m > 1 else 0)
    assert rates.latency_s(r, cycles) == pytest.approx(late / rates.ring_hz(r))
    assert rates.latency_updates(r, cycles) == updates


@pytest.mark.parametrize("cycles", [None, float("nan"), -1])
def test_bad_latency_raises(cycles):
    with pytest.raises(rates.RateError):
        rates.latency_s(rates.rate("r6g25"), cycles)


def test_loop_at_the_rate():
    r = rates.rate("r1g25")
    loop = rates.loop(r, 0.00085, 5)
    assert (loop.kp_lsb, loop.acq_kp_lsb, loop.acq_updates) == (3, 16, 128)
    assert loop.ki_lsb == pytest.approx(24 / 256) and loop.acq_ki_lsb == pytest.approx(0.5)
    assert loop.update_s == pytest.approx(1.6e-9) and loop.bits == 2 and loop.latency == 3
    assert loop.lsb_ui == 0.00085


def test_12g8_keeps_the_register_reset_values():
    assert rates.rate("r12g8").gains == rates.Gains(kp=2, kp_acq=8, ki=16, ki_acq=64, gear=32)
    assert rates.RESET == rates.rate("r12g8").gains


def test_rule_at_a_known_lsb():
    # 3.5e-4 of f a code: Kp 2 gives (7e-4 - 1e-4) / 2.454e-4 = 2.44, Kp 3 gives 3.87
    assert rates.design(rates.rate("r10g3125"), [3.5e-4, 4.5e-4]) == (3, 8, 24, 64, 32)
    assert rates.design(rates.rate("r6g25"), [3.5e-4]) == (3, 8, 24, 64, 64)
    assert rates.design(rates.rate("r3g125"), [3.5e-4]) == (3, 8, 24, 64, 128)
    assert rates.design(rates.rate("r1g25"), [3.5e-4]) == (3, 16, 24, 128, 128)
    assert rates.design(rates.rate("r10g3125"), [1.5e-3]).kp == 1
    with pytest.raises(rates.RateError):
        rates.design(rates.rate("r10g3125"), [])


def test_table_is_the_rule_at_the_stored_exports():
    # every rate but 12.8 Gb/s, whose gains are the register reset values
    exps = [export(c) for c in CORNERS]
    for r in rates.RATES.values():
        rels = [rates.fine_lsb_rel(e, rates.ring_hz(r)) for e in exps]
        if r.gains != rates.RESET:
            assert rates.design(r, rels) == r.gains, r.name
        worst = min(rates.lsb_ui(r, rel) for rel in rels)
        assert rates.slew_margin(r, r.gains.kp, worst) >= (3 if r.gains != rates.RESET else 2)


def test_firmware_line():
    assert rates.firmware_line(rates.rate("r10g3125")) == "10.3125 1 26400 3 8 24 64 32"
    assert rates.firmware_line(rates.rate("r1g25")) == "1.25 8 25600 3 16 24 128 128"
    assert rates.FIRMWARE_COLUMNS.split() == ["rate_gbps", "m", "ratio_5p11", "kp", "kp_acq",
                                              "ki", "ki_acq", "gear"]
    assert len(rates.table_lines()) == len(rates.RATES) + 1


@pytest.mark.parametrize("bad", [
    rates.Rate("x", 6.4e9, 3, rates.GAINS_M1),
    rates.Rate("x", float("nan"), 2, rates.GAINS_M1),
    rates.Rate("x", "6.4e9", 2, rates.GAINS_M1),
    rates.Rate("x", 6.4e9, 2, rates.GAINS_M1._replace(gear=256)),
    rates.Rate("x", 6.4e9, 2, rates.GAINS_M1._replace(ki=2.5)),
    rates.Rate("x", 6.4e9, 2, rates.GAINS_M1._replace(kp=0)),
], ids=["m of 3", "nan rate", "text rate", "9-bit gear", "half a Ki", "no Kp"])
def test_bad_rate_entry_raises(bad):
    with pytest.raises(rates.RateError):
        rates.check(bad)
    with pytest.raises(rates.RateError):
        rates.firmware_line(bad)


def test_unknown_rate_and_bad_lsb_raise():
    with pytest.raises(rates.RateError):
        rates.rate("r25g")
    for rel in (None, 0.0, float("nan")):
        with pytest.raises(rates.RateError):
            rates.lsb_ui(rates.rate("r10g3125"), rel)
    with pytest.raises(rates.RateError):
        rates.ring_code(line_export(), float("nan"))


def test_printed_table_runs(capsys):
    rates.main([])
    out = capsys.readouterr().out
    assert "# " + rates.FIRMWARE_COLUMNS in out
    assert "\n12.8 1 32768 2 8 16 64 32\n" in out
    assert np.sum([line.count("r6g144") for line in out.splitlines()]) == 1
