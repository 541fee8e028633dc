"""Self-checking Icarus runs of the logic blocks (tb/rtl/).

Each bench prints "PASS checks=N" or "FAIL ..."; a missing iverilog, a failed compile or a run
that prints no result fails the test.
"""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def run_bench(tmp_path, top, sources):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog/vvp not found: the RTL benches cannot run")
    out = str(tmp_path / top)
    paths = [os.path.join(ROOT, s) for s in sources]
    comp = subprocess.run([iverilog, "-g2012", "-Wall", "-s", top, "-o", out] + paths,
                          capture_output=True, text=True, timeout=120)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    run = subprocess.run([vvp, "-n", out], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def verdict(text):
    """Returns the count of passed checks; fails on FAIL lines or no result line."""
    if re.search(r"^FAIL", text, re.M):
        pytest.fail(text)
    m = re.search(r"^PASS checks=(\d+)$", text, re.M)
    if m is None:
        pytest.fail("no result printed:\n" + text)
    return int(m.group(1))


def test_vote(tmp_path):
    out = run_bench(tmp_path, "tb_vote", ["rtl/lw_vote.sv", "tb/rtl/tb_vote.sv"])
    assert verdict(out) >= 12


def test_loopfilter(tmp_path):
    out = run_bench(tmp_path, "tb_loopfilter",
                    ["rtl/lw_loopfilter.sv", "tb/rtl/tb_loopfilter.sv"])
    assert verdict(out) >= 80


def test_verdict_rejects_silence_and_failure():
    with pytest.raises(pytest.fail.Exception):
        verdict("")
    with pytest.raises(pytest.fail.Exception):
        verdict("PASS checks=3\nFAIL sign\n")
    assert verdict("PASS checks=3\n") == 3


def test_cosim_top(tmp_path):
    """lw_cosim end to end: word order in the demux, latency to fine, reset value."""
    out = run_bench(tmp_path, "tb_cosim",
                    ["rtl/lw_demux.sv", "rtl/lw_vote.sv", "rtl/lw_rate.sv",
                     "rtl/lw_loopfilter.sv", "rtl/lw_cosim.sv", "tb/rtl/tb_cosim.sv"])
    assert verdict(out) >= 14
    lat = [int(x) for x in re.findall(r"^latency_cycles = (\d+)$", out, re.M)]
    assert sorted(lat) == [1, 2], out


def test_prbs7chk(tmp_path):
    """lw_prbs7chk: PRBS7 in either order scores 0, all zeros and all ones every bit, a stuck
    lane and a 1010 pattern errors, one flipped bit three; the least count of transitions at
    and one above a clean window's; the count held."""
    out = run_bench(tmp_path, "tb_prbs7chk",
                    ["rtl/lw_sync.sv", "rtl/lw_prbs7chk.sv", "tb/rtl/tb_prbs7chk.sv"])
    assert verdict(out) >= 35


LOGIC = ["rtl/lw_sync.sv", "rtl/lw_rstsync.sv", "rtl/lw_startup.sv", "rtl/lw_demux.sv",
         "rtl/lw_vote.sv", "rtl/lw_rate.sv", "rtl/lw_loopfilter.sv", "rtl/lw_prbs7chk.sv",
         "rtl/lw_fcal.sv", "rtl/lw_ctle_search.sv", "rtl/lw_trim.sv", "rtl/lw_regs.sv",
         "rtl/lw_digital.sv"]


def test_startup_order(tmp_path):
    """lw_digital's start-up: one kick pulse of 2..8 refclk cycles, the ck0 domains released at
    least three refclk cycles after it; a dead ring kicked again and its domains released again,
    the retry in STATUS; a ring that never starts ends with the dead-ring error."""
    out = run_bench(tmp_path, "tb_startup", LOGIC + ["tb/rtl/tb_startup.sv"])
    assert verdict(out) >= 14
    gap = float(re.search(r"^release_after_kick_cycles = (\S+)$", out, re.M).group(1))
    assert 3 <= gap < 4, out


def test_rate(tmp_path):
    """lw_rate behind lw_demux at m = 2, 4, 8: the packed words hold the kept bits in order, and
    the vote says UP a quarter step late and DN a quarter step early; at m = 1 the demux's words
    pass through."""
    out = run_bench(tmp_path, "tb_rate",
                    ["rtl/lw_demux.sv", "rtl/lw_rate.sv", "tb/rtl/tb_rate.sv"])
    assert verdict(out) >= 52
