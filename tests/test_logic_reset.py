"""The reset bench (benches/reset.py): its reading of the test's log, and a run of it."""
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
spec = importlib.util.spec_from_file_location("reset_bench", os.path.join(ROOT, "benches", "reset.py"))
reset_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_bench)


def test_figures_known_answer():
    text = "looks = 32\nunknown_outputs = 3\nchecked_outputs = 36\nreset test end\n"
    assert reset_bench.figures(text) == {"unknown_outputs": 3, "checked_outputs": 36}


def test_figures_refuse_a_short_or_garbled_log():
    with pytest.raises(ValueError):
        reset_bench.figures("unknown_outputs = 0\nchecked_outputs = 36\n")
    with pytest.raises(ValueError):
        reset_bench.figures("unknown_outputs = 0\nreset test end\n")
    with pytest.raises(ValueError):
        reset_bench.figures("unknown_outputs = 0\nunknown_outputs = 1\nchecked_outputs = 36\n"
                            "reset test end\n")
    with pytest.raises(ValueError):
        reset_bench.figures("")


def test_bench_runs(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "reset.py")],
                         capture_output=True, text=True, env=env, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "unknown_outputs = 0" in run.stdout
    assert "checked_outputs = 36" in run.stdout
