"""lw_digital through Verilator's lint and a yosys synthesis that must hold no latch."""
import os
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["lw_sync.sv", "lw_rstsync.sv", "lw_startup.sv", "lw_demux.sv", "lw_vote.sv", "lw_rate.sv",
           "lw_loopfilter.sv", "lw_prbs7chk.sv", "lw_fcal.sv", "lw_ctle_search.sv", "lw_trim.sv", "lw_regs.sv", "lw_digital.sv"]
PATHS = [os.path.join(ROOT, "rtl", s) for s in SOURCES]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found: the logic cannot be checked")
    return path


def test_verilator_lint():
    run = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module",
                          "lw_digital"] + PATHS, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr


def test_yosys_synthesis_without_latches(tmp_path):
    script = (f"read_slang {' '.join(PATHS)} --top lw_digital; synth -top lw_digital -flatten; "
              f"tee -o {tmp_path}/stat.txt stat")
    run = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    stat = open(tmp_path / "stat.txt").read()
    assert "cells" in stat, stat
    assert "LATCH" not in stat.upper(), stat
    assert "_DFF" in stat, stat
