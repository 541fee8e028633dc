"""The logic's harness (tb/): its self-test, its reading of the export against the model's own
DCO rule, refusal of a garbled export, the logic bench's reading of the harness's log, and the
training mode as the lane's training reads it."""
import importlib.util
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from lewvane import exports, training
from test_logic_exports import sample_export

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    for tool in ("make", "verilator", "g++"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found: the harness cannot be built")
    folder = tmp_path_factory.mktemp("harness")
    build = subprocess.run(["make", "-s", "-C", ROOT, "harness", f"HARNESS_DIR={folder}"],
                           capture_output=True, text=True, timeout=900)
    assert build.returncode == 0, build.stdout + build.stderr
    return str(folder / "logic_harness")


def test_self_test(harness):
    run = subprocess.run([harness, "--self-test"], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout
    assert "self_test_failures = 0" in run.stdout
    assert run.stdout.count(": pass") >= 14


HARNESS_MID = 256


def test_dco_agrees_with_the_model(harness, tmp_path):
    """The harness's DCO rule against the model's; an export of an 8-bit model is read with its
    codes moved to the harness's mid fine, as the provisional case file is."""
    e = sample_export()
    path = tmp_path / "e.txt"
    exports.write(path, e)
    shift = HARNESS_MID - exports.FINE_MID
    text = re.sub(r"^dco_fine (\d+) ", lambda m: f"dco_fine {int(m.group(1)) + shift} ",
                  path.read_text(), flags=re.M)
    path.write_text(text)
    run = subprocess.run([harness, "--check", str(path)], capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    rows = [ln.split() for ln in run.stdout.splitlines() if ln.startswith("dco ")]
    assert len(rows) == 9
    assert sorted({int(r[2]) for r in rows}) == [0, HARNESS_MID, 511]
    for _, band, fine, freq in rows:
        want = exports.dco_freq(e, int(band), int(fine) - shift)
        assert float(freq) == pytest.approx(want, rel=1e-6)


@pytest.mark.parametrize("garble", ["cut", "word", "band", "falling", "short_pulse", "missing"])
def test_garbled_export_fails(harness, tmp_path, garble):
    good = tmp_path / "good.txt"
    exports.write(good, sample_export())
    lines = good.read_text().splitlines()
    if garble == "cut":
        lines = lines[:len(lines) // 2]
    elif garble == "word":
        lines = [ln.replace("dco_fine 256 ", "dco_fine 256 1.6GHz") for ln in lines]
    elif garble == "band":
        lines = [ln for ln in lines if not ln.startswith("dco_band 0 ")]
    elif garble == "falling":
        bands = [ln for ln in lines if ln.startswith("dco_band ")]
        freqs = [ln.split()[2] for ln in bands][::-1]
        falling = iter(f"dco_band {b} {f}" for b, f in enumerate(freqs))
        lines = [next(falling) if ln.startswith("dco_band ") else ln for ln in lines]
    elif garble == "short_pulse":
        lines = [" ".join(ln.split()[:-1]) if ln.startswith("pulse 3 ") else ln for ln in lines]
    bad = tmp_path / "bad.txt"
    if garble != "missing":
        bad.write_text("\n".join(lines) + "\n")
    run = subprocess.run([harness, "--check", str(bad)], capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 1, run.stdout
    assert "logic_harness:" in run.stderr


LINE_VALUES = {"lock_us_r10g3125": 52.72, "fcal_ppm_r6g25_minus_100_ppm": -163,
               "lock_us_r1g25_plus_100_ppm": 154.1, "fcal_ppm_r1g25": -473}


def test_bench_reads_figures():
    values = (80, 2, 10, 39.8, 39.9, 40.1, 0.13, 4, 5, 19.6, 42.1, 0.46, 4.0, 50.0, 280.9, 186.0,
              280.9, 384.1, 3, 142, -14, -0.02)
    names = logic_bench.FIGURES[len(values):]
    assert len(names) == 24 and set(LINE_VALUES) <= set(names)
    values += tuple(LINE_VALUES.get(n, 60.5) for n in names)
    text = "\n".join(f"{n} = {v}" for n, v in zip(logic_bench.FIGURES, values))
    got = logic_bench.figures(text + "\nharness end\n")
    assert got["failures"] == 2 and got["cases"] == 10 and got["lock_us_minus_100_ppm"] == 40.1
    assert got["temp_heating_fine_end"] == 186.0 and got["temp_cooling_fine_end"] == 384.1
    assert got["temp_checker_errors"] == 3 and got["dead_ring_error_us"] == 0.46
    assert got["trim_code_nominal"] == -14 and got["trim_residue_mv_nominal"] == -0.02
    with pytest.raises(ValueError):
        logic_bench.figures(text.replace("temp_checker_errors = 3\n", "") + "\nharness end\n")
    with pytest.raises(ValueError):
        logic_bench.figures(text)
    with pytest.raises(ValueError):
        logic_bench.figures(text.replace("cases = 10", "cases = ten") + "\nharness end\n")
    with pytest.raises(ValueError):
        logic_bench.figures(text + "\nfailures = 0\nharness end\n")
    for name, value in LINE_VALUES.items():
        assert got[name] == value


@pytest.mark.parametrize("line", logic_bench.LINES)
def test_bench_needs_each_line_figure_once(line):
    """A line rate's lock time or fcal error left out, or printed twice, fails the reading."""
    text = "".join(f"{n} = 1\n" for n in logic_bench.FIGURES)
    logic_bench.figures(text + "harness end\n")
    for name in (f"lock_us_{line}", f"fcal_ppm_{line}_minus_100_ppm"):
        missing = text.replace(f"{name} = 1\n", "")
        assert missing != text
        with pytest.raises(ValueError, match=name):
            logic_bench.figures(missing + "harness end\n")
        with pytest.raises(ValueError, match=name):
            logic_bench.figures(text + f"{name} = 2\nharness end\n")


def test_training_mode_on_the_committed_export(harness):
    """The harness's training on the committed typical export, read as training reads it."""
    export = os.path.join(ROOT, "tests", "cases", "logic_tt.txt")
    folder = os.path.dirname(harness)
    trace = os.path.join(folder, "trace.txt")
    got = training.run_harness(harness, export, trace, os.path.join(folder, "train.log"))
    assert got["train_failures"] == 0
    assert got["lock_us"] == max(got["lock_us_nominal"], got["lock_us_plus_100_ppm"],
                                 got["lock_us_minus_100_ppm"])
    assert 0 < got["lock_us"] <= 150
    assert abs(got["fine_locked"] - got["fine_start"]) < 8
    rows = training.read_trace(trace)
    assert len(rows["time_us"]) > 1000
    assert rows["band"][-1] == got["band"] and abs(rows["fine"][-1] - got["fine_locked"]) <= 4
    assert rows["ctle"][-1] == got["ctle_code"] and rows["errors"][-100:].sum() == 0


def test_training_mode_reports_no_lock_when_the_ring_cannot_reach(harness, tmp_path):
    """A ring at 0.6 of the committed export's frequencies: fcal ends with its error flag and
    the training prints the never-locked time, not the time at which it gave up."""
    text = open(os.path.join(ROOT, "tests", "cases", "logic_tt.txt")).read()
    slow = re.sub(r"^(dco_(?:band|fine) \d+) (\S+)$",
                  lambda m: f"{m.group(1)} {0.6 * float(m.group(2)):.6e}", text, flags=re.M)
    export = tmp_path / "slow.txt"
    export.write_text(slow)
    got = training.run_harness(harness, str(export), str(tmp_path / "trace.txt"),
                               str(tmp_path / "train.log"))
    assert got["train_failures"] > 0
    assert got["lock_us"] == got["lock_us_nominal"] == 1000


@pytest.mark.parametrize("drift", ["four", "4.0pct", ""])
def test_garbled_drift_option_fails(harness, drift):
    export = os.path.join(ROOT, "tests", "cases", "logic_tt.txt")
    run = subprocess.run([harness, "--export", export, "--drift-pct", drift],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 2, run.stdout
    assert "logic_harness:" in run.stderr


def test_trace_reader_takes_five_columns_and_refuses_garbled_traces(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# time_us band fine ctle errors\n0.1 19 246 16 3\n0.2 19 247 12 0\n")
    trace = training.read_trace(str(good))
    assert list(trace["fine"]) == [246, 247] and trace["errors"].sum() == 3
    for name, text in (("short", "0.1 19 246 16\n0.2 19 247 12\n"),
                       ("backwards", "0.2 19 246 16 0\n0.1 19 247 12 0\n"),
                       ("band", "0.1 32 246 16 0\n0.2 19 247 12 0\n"),
                       ("fine", "0.1 19 512 16 0\n0.2 19 247 12 0\n"),
                       ("negative", "0.1 19 246 16 -1\n0.2 19 247 12 0\n")):
        bad = tmp_path / f"{name}.txt"
        bad.write_text(text)
        with pytest.raises(ValueError):
            training.read_trace(str(bad))
    with pytest.raises(OSError):
        training.read_trace(str(tmp_path / "missing.txt"))
