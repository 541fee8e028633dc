import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import mismatch  # noqa: E402
import sampler_mc  # noqa: E402

NETLIST = """* two blocks
.subckt lw_other a b
NM1 a b 0 0 nmos_lvt l=2e-08 nfin=4
.ends lw_other
.subckt lw_sampler inp inn ck q qb vdd vss
NMt tail ck vss vss nmos_lvt l=2e-08 nfin=8 adej=7.56e-15
NM1 di1 inp tail vss nmos_lvt l=2e-08 nfin=32
NM2 di2 inn tail vss nmos_lvt l=2e-08 nfin=32
NM5 outn outp vdd vdd pmos_lvt l=2e-08 nfin=4
Cw1 tail vss {cwire*cscale}
.ends lw_sampler
"""


# mismatch copies

def test_copy_renamed_and_every_device_drawn():
    text, draws = mismatch.with_mismatch(NETLIST, "lw_sampler", "lw_sampler_mc7",
                                         np.random.default_rng(7))
    lines = text.splitlines()
    assert lines[0] == ".subckt lw_sampler_mc7 inp inn ck q qb vdd vss"
    assert lines[-1] == ".ends lw_sampler"
    assert [d[0] for d in draws] == ["NMt", "NM1", "NM2", "NM5"]
    assert [d[1] for d in draws] == [8, 32, 32, 4]
    assert sum("delvtrand=" in ln for ln in lines) == 4
    assert "delvtrand" not in [ln for ln in lines if ln.startswith("Cw1")][0]


def test_draws_repeat_by_seed_and_differ_between_seeds():
    a = mismatch.with_mismatch(NETLIST, "lw_sampler", "x", np.random.default_rng(3))[1]
    b = mismatch.with_mismatch(NETLIST, "lw_sampler", "x", np.random.default_rng(3))[1]
    c = mismatch.with_mismatch(NETLIST, "lw_sampler", "x", np.random.default_rng(4))[1]
    assert a == b
    assert [d[2] for d in a] != [d[2] for d in c]


def test_sigma_scales_with_one_over_root_fins():
    rng = np.random.default_rng(1)
    draws = [mismatch.with_mismatch(NETLIST, "lw_sampler", "x", rng)[1] for _ in range(4000)]
    by_fins = {}
    for copy in draws:
        for _, nfin, dvt in copy:
            by_fins.setdefault(nfin, []).append(dvt)
    for nfin, values in by_fins.items():
        expect = 0.010 / np.sqrt(nfin)
        assert np.std(values) == pytest.approx(expect, rel=0.05)
        assert abs(np.mean(values)) < 0.1 * expect


def test_missing_block_or_unreadable_device_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(NETLIST, "lw_buf", "x", np.random.default_rng(1))
    no_fins = NETLIST.replace("NM2 di2 inn tail vss nmos_lvt l=2e-08 nfin=32",
                              "NM2 di2 inn tail vss nmos_lvt l=2e-08")
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(no_fins, "lw_sampler", "x", np.random.default_rng(1))
    no_ends = NETLIST.replace(".ends lw_sampler\n", "")
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(no_ends, "lw_sampler", "x", np.random.default_rng(1))
    twice = NETLIST.replace("NM5 outn outp vdd vdd pmos_lvt l=2e-08 nfin=4",
                            "NM5 outn outp vdd vdd pmos_lvt l=2e-08 nfin=4 delvtrand=0.01")
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(twice, "lw_sampler", "x", np.random.default_rng(1))


def test_check_copy_marks_the_inp_device_alone():
    text = mismatch.check_copy(NETLIST, "lw_sampler", "chk", "inp", 0.01)
    marked = [ln for ln in text.splitlines() if "delvtrand" in ln]
    assert marked == ["NM1 di1 inp tail vss nmos_lvt l=2e-08 nfin=32 delvtrand=1.000000e-02"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.check_copy(NETLIST, "lw_sampler", "chk", "nowhere", 0.01)


# the search

def comparators(thresholds):
    thresholds = np.asarray(thresholds)
    return lambda v: np.asarray(v) > thresholds


def test_search_finds_known_thresholds():
    truth = np.array([-0.0123, 0.0, 0.0077, 0.031, -0.0004])
    found, resolution = sampler_mc.search(comparators(truth), len(truth))
    assert resolution == pytest.approx(0.08 / 1024)
    assert np.all(np.abs(found - truth) <= resolution / 2 + 1e-12)


def test_search_rejects_a_threshold_outside_the_bracket():
    with pytest.raises(sampler_mc.BenchError):
        sampler_mc.search(comparators([0.001, 0.050]), 2)
    with pytest.raises(sampler_mc.BenchError):
        sampler_mc.search(comparators([-0.060, 0.001]), 2)


def test_search_rejects_swapped_decisions():
    inverted = lambda v: ~comparators([0.005, -0.003])(v)  # noqa: E731
    with pytest.raises(sampler_mc.BenchError):
        sampler_mc.search(inverted, 2)


def test_bisect_step_moves_the_right_end():
    lo, hi = sampler_mc.bisect_step([-4.0, -4.0], [4.0, 4.0], np.array([True, False]))
    assert list(lo) == [-4.0, 0.0]
    assert list(hi) == [0.0, 4.0]
    with pytest.raises(ValueError):
        sampler_mc.bisect_step([-4.0], [4.0], np.array([1]))
    with pytest.raises(ValueError):
        sampler_mc.bisect_step([-4.0, -4.0], [4.0, 4.0], np.array([True]))


# reading the decisions

def test_parse_decisions_known_log():
    log = "noise\ndec0 = 0.66\ndec1 = -6.5e-01\n dec2 = 0.4\n"
    assert list(sampler_mc.parse_decisions(log, 3, 0.7)) == [True, False, True]


@pytest.mark.parametrize("log", [
    "dec0 = 0.66\n",                         # one missing
    "dec0 = 0.66\ndec1 = abc\n",             # garbled
    "dec0 = 0.66\ndec1 = nan\n",             # not a number
    "dec0 = 0.66\ndec1 = 0.05\n",            # unresolved
    "dec0 = 0.66\ndec1 = -0.6\ndec1 = 0.6\n",  # printed twice
    "",
])
def test_parse_decisions_bad_logs_fail(log):
    with pytest.raises(sampler_mc.BenchError):
        sampler_mc.parse_decisions(log, 2, 0.7)


# the statistics

def test_summary_known_answer_both_orders():
    values = [1.0, -5.0, 2.0, 4.0]
    mean, sigma, largest = sampler_mc.summary(values)
    assert mean == pytest.approx(0.5)
    assert sigma == pytest.approx(np.sqrt(((0.5) ** 2 + 5.5 ** 2 + 1.5 ** 2 + 3.5 ** 2) / 3))
    assert largest == -5.0
    assert sampler_mc.summary(values[::-1]) == (mean, pytest.approx(sigma), largest)
    assert sampler_mc.summary([5.0, -1.0])[2] == 5.0
    assert sampler_mc.summary([-1.0, 5.0])[2] == 5.0


def test_summary_rejects_too_few_or_garbled_values():
    for values in ([], [1.0], [1.0, float("nan")], [[1.0, 2.0]]):
        with pytest.raises(ValueError):
            sampler_mc.summary(values)
