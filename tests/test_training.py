"""The lane's training (model/lewvane/training.py): reading the harness's training figures, the
lane's start code, and the phase spacing of the DCO run."""
import stat

import numpy as np
import pytest

from lewvane import blocks, exports, frontend_dc, training

KNOWN = """case nominal: pass (14 checks, 0 failed)
lock_us = 41.20
lock_us_nominal = 40.07
lock_us_plus_100_ppm = 41.20
lock_us_minus_100_ppm = 39.95
train_failures = 0
band = 9
fine_start = 244
ctle_code = 12
trim_code = -14
trim_residue_mv = -0.020
fine_locked = 245.2500
tracking_swing_ui = 0.1503
loop_latency_cycles_max = 5
harness end
"""


def test_known_output():
    got = training.harness_figures(KNOWN)
    assert got["lock_us"] == 41.2 and got["lock_us_minus_100_ppm"] == 39.95
    assert got["band"] == 9 and got["fine_start"] == 244 and got["ctle_code"] == 12
    assert got["fine_locked"] == 245.25 and got["loop_latency_cycles_max"] == 5
    assert got["trim_code"] == -14 and got["trim_residue_mv"] == -0.02
    assert isinstance(got["band"], int) and got["train_failures"] == 0


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("ctle_code = 12\n", ""),
    lambda t: t.replace("fine_locked = 245.2500", "fine_locked = 245.25.0"),
    lambda t: t.replace("lock_us = 41.20", "lock_us = nan"),
    lambda t: t.replace("band = 9", "band = 9.5"),
    lambda t: t.replace("harness end\n", ""),
    lambda t: t.replace("harness end", "lock_us = 41.20\nharness end"),
], ids=["missing", "garbled", "not_finite", "band_not_whole", "no_end", "repeated"])
def test_bad_output_fails(garble):
    with pytest.raises(training.TrainingError):
        training.harness_figures(garble(KNOWN))


def fake_harness(tmp_path, text, code=0):
    path = tmp_path / "logic_harness"
    path.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}EOF\nexit {code}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def test_run_harness_reads_its_output(tmp_path):
    log = tmp_path / "harness.log"
    got = training.run_harness(fake_harness(tmp_path, KNOWN), "e.txt", "t.txt", str(log))
    assert got["lock_us_plus_100_ppm"] == 41.2 and "harness end" in log.read_text()


def test_run_harness_fails_on_exit_code_or_cut_output(tmp_path):
    with pytest.raises(training.TrainingError, match="exit code 1"):
        training.run_harness(fake_harness(tmp_path, KNOWN, 1), "e", "t", str(tmp_path / "l"))
    cut = KNOWN[:KNOWN.index("band =")]
    with pytest.raises(training.TrainingError):
        training.run_harness(fake_harness(tmp_path, cut), "e", "t", str(tmp_path / "l"))


def test_lane_start_code_rounds_the_locked_integrator():
    assert training.fine_start(245.25) == 245
    assert training.fine_start(245.5) == 246
    assert training.fine_start(245.74) == 246
    assert training.fine_start(0.2) == 0
    # the 9-bit code: above the 8-bit top, up to 511
    assert training.fine_start(255.6) == 256
    assert training.fine_start(400.4) == 400
    assert training.fine_start(511.49) == 511
    with pytest.raises(training.TrainingError, match="outside 0..511"):
        training.fine_start(511.6)
    with pytest.raises(training.TrainingError):
        training.fine_start(-0.7)


def test_codes_carry_what_the_lane_reads():
    figures = training.harness_figures(KNOWN)
    eyes = {"height_mv": 700.0, "width_ui": 0.9, "pd_height_mv": 500.0, "pd_width_ui": 0.8,
            "edge_height_mv": 600.0}
    runs = {"fit_band": 9, "fit_codes": [228, 236, 244, 252, 260], "fit_hz": [1.6e9] * 5,
            "band_hz": [2e9 - 1e7 * b for b in range(32)], "spacing_ps": [625 / 16] * 16,
            "offset_mv": [0.0] * 16, "fit_residual_lsb": 0.05, "fit_target_code": 244.3,
            "band_runs": {"0": 2e9, "9": 1.91e9}}
    codes = training.codes_from(figures, eyes, runs, "tt")
    assert codes["dco_fit_target_code"] == 244.3 and codes["dco_fit_residual_lsb"] == 0.05
    assert codes["ctle_code"] == 12 and codes["dco_band"] == 9 and codes["dco_fine"] == 245
    assert codes["eye_height_mv"] == 700.0 and codes["eye_width_ui"] == 0.9
    assert codes["ctle_bits"] == {"c0": 0, "c1": 0, "c2": 1, "r0": 1, "r1": 0}
    assert codes["training"]["lock_us"] == 41.2


def test_phase_spacing_known_answers():
    # sixteen phases 40 ps apart in a 640 ps period: 39.0625 ps each at 1.6 GHz
    rises = 1e-9 + 40e-12 * np.arange(16)
    assert blocks.phase_spacing_ps(rises, 640e-12) == pytest.approx([39.0625] * 16)
    # phase 3 late by 2 ps: the spacing before it grows, the one after shrinks
    late = rises.copy()
    late[3] += 2e-12
    s = blocks.phase_spacing_ps(late, 640e-12)
    assert s[2] == pytest.approx(39.0625 + 2 * 625 / 640)
    assert s[3] == pytest.approx(39.0625 - 2 * 625 / 640)
    assert sum(s) == pytest.approx(625.0)
    # the last spacing runs to the next period's phase 0
    assert blocks.phase_spacing_ps(rises, 650e-12)[15] == pytest.approx(50 * 625 / 650)


@pytest.mark.parametrize("rises, period", [
    (1e-9 + 40e-12 * np.arange(15), 640e-12),
    (1e-9 + 40e-12 * np.arange(16)[::-1], 640e-12),
    (1e-9 + 40e-12 * np.arange(16), 500e-12),
    (np.append(1e-9 + 40e-12 * np.arange(15), np.nan), 640e-12),
    (1e-9 + 40e-12 * np.arange(16), float("nan")),
], ids=["fifteen", "reversed", "past_period", "nan_edge", "nan_period"])
def test_phase_spacing_bad_input_fails(rises, period):
    with pytest.raises(blocks.NgspiceError):
        blocks.phase_spacing_ps(rises, period)



def test_run_refuses_codes_of_a_failed_training(monkeypatch):
    failed = training.harness_figures(KNOWN.replace("train_failures = 0", "train_failures = 3"))
    monkeypatch.setattr(training, "train",
                        lambda *args: training.Trained(failed, None, {}, {}, {}, None, "e.txt", "t.txt"))
    with pytest.raises(training.TrainingError, match="3 checks"):
        training.run("folder", "h.sp", "n.sp", "tt")
    figures = training.harness_figures(KNOWN)
    codes = {"training": figures, "ctle_code": 12}
    monkeypatch.setattr(training, "train",
                        lambda *args: training.Trained(figures, codes, {}, {}, {}, None, "e.txt", "t.txt"))
    assert training.run("folder", "h.sp", "n.sp", "tt")["ctle_code"] == 12


@pytest.mark.parametrize("fault", [
    blocks.DeadRing("the ring does not oscillate from 3.00 to 4.56 ns"),
    exports.FineNotRising("the ring's frequency does not rise with the fine code"),
    exports.OutsideBands("1.6000 GHz lies outside the bands' range 1.1 .. 1.5 GHz at mid fine"),
    exports.FineLineOff("the fine line at band 18 lies +120.0 LSB from the band's run"),
], ids=["dead_ring", "flat_fine_line", "outside_bands", "fine_line_off"])
def test_training_without_a_ring_reports_no_lock(tmp_path, monkeypatch, fault):
    def block_runs(*args):
        raise fault
    monkeypatch.setattr(exports, "block_runs", block_runs)
    monkeypatch.setattr(frontend_dc, "sweep", lambda *args: {})
    monkeypatch.setattr(training, "build_harness", lambda folder: "logic_harness")
    trained = training.train(str(tmp_path), "h.sp", "n.sp", "ss")
    assert trained.codes is None
    assert trained.figures["lock_us"] == training.NOT_LOCKED_US == 1000
    for name in training.LOCK_RUNS:
        assert trained.figures[name] == 1000
    assert trained.figures["train_failures"] == 3
    assert str(fault) in trained.failure
    assert str(fault) in (tmp_path / "no_lock.txt").read_text()
    with pytest.raises(training.TrainingError, match="3 checks.*" + str(fault)[:20]):
        training.run(str(tmp_path), "h.sp", "n.sp", "ss")


def test_training_passes_other_failures_on(tmp_path, monkeypatch):
    def block_runs(*args):
        raise blocks.NgspiceError("ngspice exit code 1")
    monkeypatch.setattr(exports, "block_runs", block_runs)
    monkeypatch.setattr(frontend_dc, "sweep", lambda *args: {})
    monkeypatch.setattr(training, "build_harness", lambda folder: "logic_harness")
    with pytest.raises(blocks.NgspiceError):
        training.train(str(tmp_path), "h.sp", "n.sp", "tt")
