"""Tests of the tdet bench's measurements (benches/tdet.py)."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import tdet  # noqa: E402

VDD = 0.7
PS = 1e-12


def pwl(points, step=0.25 * PS):
    """A waveform on a fine grid through (time, value) points."""
    ts, vs = zip(*points)
    t = np.arange(ts[0], ts[-1] + step / 2, step)
    return t, np.interp(t, ts, vs)


def clock(t, rises, width=300 * PS, edge=10 * PS):
    """Clock whose 50 % crossings are at each rise and rise + width."""
    pts = [(t[0], 0.0)]
    for r in rises:
        pts += [(r - edge / 2, 0.0), (r + edge / 2, VDD),
                (r + width - edge / 2, VDD), (r + width + edge / 2, 0.0)]
    pts.append((t[-1], 0.0))
    ts, vs = zip(*pts)
    return np.interp(t, ts, vs)


# ---------------------------------------------------------------------------------------------
# the rule


def test_rule_edge_late_gives_up_early_gives_dn():
    zeros = "0" * 16
    # the edge sample E<0> already has the new bit: clock late, up0
    late = tdet.rule([zeros, "1" * 16])[1]
    assert late[0:8] == [1] * 8
    assert late[8] == 1 and late[16] == 0
    assert late[9:16] == [0] * 7 and late[17:24] == [0] * 7
    # E<0> still has the old bit, D<0> the new one: clock early, dn0
    early = tdet.rule([zeros, "0" + "1" * 15])[1]
    assert early[8] == 0 and early[16] == 1


def test_rule_alternating_word_and_previous_d7():
    word = "01" * 8                        # E = 0, D = 1
    after_zeros = tdet.rule(["0" * 16, word])[1]
    assert after_zeros == [1] * 8 + [0] + [1] * 7 + [1] * 8
    after_ones = tdet.rule(["1" * 16, word])[1]
    assert after_ones[8] == 1               # D<-1> = 1, E<0> = 0


def test_rule_rejects_garbled_words():
    with pytest.raises(tdet.BenchError):
        tdet.rule(["0" * 15])
    with pytest.raises(tdet.BenchError):
        tdet.rule(["0" * 15 + "2"])


def test_bench_words_hold_the_stress_cases():
    expected = tdet.rule(tdet.WORDS)
    # eight d flops, eight dn flops evaluate together; seven d flops in another word
    assert any(sum(e[0:8]) == 8 and sum(e[16:24]) == 8 for e in expected)
    assert any(sum(e[0:8]) == 7 for e in expected)
    # the walk: every (direction, position) transition
    seen = set()
    prev = "0" * 16
    for w in tdet.WALK:
        seq = prev[15] + w
        for p in range(16):
            if seq[p] != seq[p + 1]:
                seen.add((seq[p + 1], p))
        prev = w
    assert len(seen) == 32


# ---------------------------------------------------------------------------------------------
# mismatch


NETLIST = """* test
.subckt lw_tdet a b vdd vss
NM1 a b vss vss nmos_lvt l=2e-08 nfin=1 adej=9.45e-16
NM2 a b vdd vdd pmos_lvt l=2e-08 nfin=4 adej=3.78e-15
Cw a vss 1f
.ends lw_tdet
.subckt INVx1_ASAP7_75t_L VSS VDD A Y
MM0 Y A VSS VSS nmos_lvt l=2e-08 nfin=1
.ends
"""


def shifts(text):
    out = []
    for line in text.splitlines():
        if "delvtrand=" in line:
            out.append(float(line.split("delvtrand=")[1]))
    return out


def test_mismatch_only_on_the_blocks_and_repeatable():
    text, count = tdet.add_mismatch(NETLIST, 1)
    assert count == 2
    assert "MM0 Y A VSS VSS nmos_lvt l=2e-08 nfin=1\n" in text
    assert text == tdet.add_mismatch(NETLIST, 1)[0]
    assert shifts(text) != shifts(tdet.add_mismatch(NETLIST, 2)[0])


def test_mismatch_sigma_scales_with_fins():
    many = "\n".join([".subckt lw_retime a vdd vss"]
                     + [f"NM{k} a a vss vss nmos_lvt l=2e-08 nfin={1 if k % 2 else 4}"
                        for k in range(4000)] + [".ends"])
    text, count = tdet.add_mismatch(many, 5)
    assert count == 4000
    s = np.array(shifts(text))
    one, four = s[1::2], s[0::2]
    assert abs(np.std(one) - 10e-3) < 0.7e-3
    assert abs(np.std(four) - 5e-3) < 0.4e-3
    assert abs(np.mean(s)) < 0.5e-3


def test_mismatch_fails_on_missing_devices_or_a_second_pass():
    with pytest.raises(tdet.BenchError):
        tdet.add_mismatch(".subckt other a\n.ends\n", 1)
    text, _ = tdet.add_mismatch(NETLIST, 1)
    with pytest.raises(tdet.BenchError):
        tdet.add_mismatch(text, 1)
    with pytest.raises(tdet.BenchError):
        tdet.add_mismatch(".subckt lw_tdet a\nNM1 a a 0 0 nmos_lvt l=2e-08\n.ends\n", 1)


# ---------------------------------------------------------------------------------------------
# hold and setup margins


def race(y_settles, x_arrives):
    """One flop at one edge (ck rises at 100 ps): y falls, then x falls."""
    t, _ = pwl([(0, 0), (700 * PS, 0)])
    ck = clock(t, [100 * PS])
    # y falls linearly from vdd at 100 ps, through 20 % at y_settles
    y_start = 100 * PS
    y_end = y_start + (y_settles - y_start) / 0.8
    y = np.interp(t, [0, y_start, y_end, 700 * PS], [VDD, VDD, 0, 0])
    # x falls from vdd, through 80 % at x_arrives, over 20 ps
    x = np.interp(t, [0, x_arrives - 4 * PS, x_arrives + 16 * PS, 700 * PS], [VDD, VDD, 0, 0])
    return t, x, y, ck


def test_hold_margin_known_answer_and_sign():
    t, x, y, ck = race(112 * PS, 127 * PS)
    m = tdet.hold_margins(t, x, y, ck, VDD)
    assert len(m) == 1 and m[0] == pytest.approx(15 * PS, abs=0.3 * PS)
    t, x, y, ck = race(127 * PS, 118 * PS)
    m = tdet.hold_margins(t, x, y, ck, VDD)
    assert m[0] == pytest.approx(-9 * PS, abs=0.3 * PS)


def test_hold_no_race_when_x_stays_or_starts_low():
    t, x, y, ck = race(112 * PS, 127 * PS)
    assert tdet.hold_margins(t, np.full_like(t, VDD), y, ck, VDD) == []
    assert tdet.hold_margins(t, np.zeros_like(t), y, ck, VDD) == []
    # x falling only after the clock's fall (450 ps) is the next word, not a race
    late = np.interp(t, [0, 500 * PS, 520 * PS, 700 * PS], [VDD, VDD, 0, 0])
    assert tdet.hold_margins(t, late, y, ck, VDD) == []


def test_hold_y_that_never_settles_is_negative():
    t, x, y, ck = race(112 * PS, 127 * PS)
    stuck = np.where(t > 100 * PS, 0.5 * VDD, VDD)
    m = tdet.hold_margins(t, x, stuck, ck, VDD)
    assert m[0] == pytest.approx(127 * PS - 400 * PS, abs=0.5 * PS)


def setup_case(x_points):
    t, _ = pwl([(0, 0), (900 * PS, 0)])
    ck = clock(t, [-200 * PS, 400 * PS])       # falls at 100 ps, rises at 400 ps
    ck[t < 50 * PS] = VDD
    x = np.interp(t, *zip(*x_points))
    return t, x, ck


def test_setup_margin_rising_and_falling_x():
    # x rises through 80 % at 320 ps: 80 ps before the edge at 400 ps
    t, x, ck = setup_case([(0, 0), (300 * PS, 0), (325 * PS, VDD), (900 * PS, VDD)])
    m = tdet.setup_margins(t, x, ck, VDD)
    assert len(m) == 1 and m[0] == pytest.approx(80 * PS, abs=0.3 * PS)
    # x falls through 20 % at 350 ps: 50 ps
    t, x, ck = setup_case([(0, VDD), (330 * PS, VDD), (355 * PS, 0), (900 * PS, 0)])
    m = tdet.setup_margins(t, x, ck, VDD)
    assert m[0] == pytest.approx(50 * PS, abs=0.3 * PS)


def test_setup_late_or_unchanged_x():
    # x crosses 50 % before the edge but settles 10 ps after it
    t, x, ck = setup_case([(0, 0), (380 * PS, 0), (415 * PS, VDD), (900 * PS, VDD)])
    m = tdet.setup_margins(t, x, ck, VDD)
    assert m[0] == pytest.approx(-8 * PS, abs=0.3 * PS)
    t, x, ck = setup_case([(0, 0), (900 * PS, 0)])
    assert tdet.setup_margins(t, x, ck, VDD) == []


def test_clock_that_never_toggles_fails():
    t, x, y, _ = race(112 * PS, 127 * PS)
    with pytest.raises(tdet.BenchError):
        tdet.hold_margins(t, x, y, np.zeros_like(t), VDD)


# ---------------------------------------------------------------------------------------------
# bits, errors, clock-to-output, the worst over runs


def test_read_bits_and_errors():
    t = np.array([0.0, 1.0])
    hi, lo, mid, over = (np.full(2, v) for v in (VDD, 0.0, 0.5 * VDD, 1.3 * VDD))
    got = tdet.read_bits(t, [hi, lo, mid, over], [0.5], VDD)
    assert got == [[1, 0, None, None]]
    assert tdet.count_errors(got, [[1, 0, 0, 1]]) == (2, 4)
    assert tdet.count_errors([[1, 0]], [[0, 1]]) == (2, 2)
    with pytest.raises(tdet.BenchError):
        tdet.count_errors(got, [])
    with pytest.raises(tdet.BenchError):
        tdet.count_errors([[1]], [[1, 0]])


def test_tco_known_answer_and_missing_change():
    period = tdet.T_CK
    rises = [50 * PS + n * period for n in range(8)]
    t, _ = pwl([(0, 0), (rises[-1] + 300 * PS, 0)], step=1 * PS)
    ck = clock(t, rises)
    expected = [[0], [1], [0], [0]]
    # word 1 leaves on edge 4 (rises 20 ps after it), word 2 on edge 5 (falls 30 ps after it)
    e4, e5 = rises[1 + tdet.LATENCY], rises[2 + tdet.LATENCY]
    out = np.interp(t, [0, e4 + 15 * PS, e4 + 25 * PS, e5 + 25 * PS, e5 + 35 * PS, t[-1]],
                    [0, 0, VDD, VDD, 0, 0])
    times = tdet.tco(t, np.array(rises), [out], expected, VDD)
    assert times == pytest.approx([20 * PS, 30 * PS], abs=0.5 * PS)
    flat = np.zeros_like(t)
    assert np.isinf(tdet.tco(t, np.array(rises), [flat], expected, VDD)).all()
    with pytest.raises(tdet.BenchError):
        tdet.tco(t, np.array(rises[:4]), [out], expected, VDD)


def result(**kw):
    base = {"errors": 0, "checked": 360, "hold": 20 * PS, "setup": 90 * PS,
            "tco_min": 10 * PS, "tco_max": 20 * PS, "power": 40e-6}
    base.update(kw)
    return base


def test_worst_over_runs_in_both_orders():
    a = result(errors=1, hold=12 * PS, setup=95 * PS, tco_min=9 * PS, tco_max=19 * PS)
    b = result(errors=2, hold=15 * PS, setup=80 * PS, tco_min=11 * PS, tco_max=25 * PS)
    for runs in ({"nominal": a, "seed1": b}, {"nominal": b, "seed1": a}):
        w = tdet.worst(runs)
        assert w["errors"] == 3 and w["checked"] == 720
        assert w["hold_margin_ps"] == pytest.approx(12)
        assert w["setup_margin_ps"] == pytest.approx(80)
        assert w["tco_min_ps"] == pytest.approx(9)
        assert w["tco_max_ps"] == pytest.approx(25)
    with pytest.raises(tdet.BenchError):
        tdet.worst({})
    with pytest.raises(tdet.BenchError):
        tdet.worst({"seed1": a})


# ---------------------------------------------------------------------------------------------
# stimulus


def test_stimulus_edges_and_last_point():
    words = ["0" * 16, "0" * 3 + "1" + "0" * 12, "1" * 16]
    lines = tdet.stimulus(words, VDD, 40 * PS)
    src = [ln for ln in lines if ln.startswith("Bs3 ")][0]
    nums = [float(x) for x in src.split("pwl(time,")[1].rstrip(")").split(",")]
    pts = list(zip(nums[0::2], nums[1::2]))
    # s3 rises once, in word 1, centred on its phase plus tsq; it holds to a point far out
    centre = tdet.T0 + 1 * tdet.T_CK + 3 * tdet.T_PH + 40 * PS
    assert pts[1] == pytest.approx((centre - tdet.EDGE / 2, 0.0), abs=1e-15)
    assert pts[2] == pytest.approx((centre + tdet.EDGE / 2, VDD), abs=1e-15)
    assert pts[-1] == (1.0, VDD) and len(pts) == 4
    src0 = [ln for ln in lines if ln.startswith("Bs0 ")][0]
    first = float(src0.split("pwl(time,")[1].split(",")[2])
    assert first == pytest.approx(tdet.T0 + 2 * tdet.T_CK + 40 * PS - tdet.EDGE / 2, abs=1e-15)


def test_seeded_words_start_from_zeros_and_hold_the_stress_words():
    assert tdet.SEEDED_WORDS[0] == "0" * 16
    assert tdet.SEEDED_WORDS[1:] == tdet.STRESS


def test_margins_leave_out_the_start_up():
    t, x, y, ck = race(112 * PS, 127 * PS)
    assert tdet.hold_margins(t, x, y, ck, VDD, t_from=150 * PS) == []
    assert len(tdet.hold_margins(t, x, y, ck, VDD, t_from=50 * PS)) == 1
    t, x, ck = setup_case([(0, 0), (300 * PS, 0), (325 * PS, VDD), (900 * PS, VDD)])
    assert tdet.setup_margins(t, x, ck, VDD, t_from=450 * PS) == []
    assert len(tdet.setup_margins(t, x, ck, VDD, t_from=350 * PS)) == 1
