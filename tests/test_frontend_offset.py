import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import frontend_offset  # noqa: E402


def test_offsets_known_answer_and_sign():
    # gain 5 and 4; bus offsets +10 mV and -8 mV at 0 V input
    v_plus = np.array([0.010 + 5 * 1e-3, -0.008 + 4 * 1e-3])
    v_minus = np.array([0.010 - 5 * 1e-3, -0.008 - 4 * 1e-3])
    out, gain, inp = frontend_offset.offsets(v_plus, v_minus, step=1e-3)
    assert out == pytest.approx([0.010, -0.008])
    assert gain == pytest.approx([5.0, 4.0])
    assert inp == pytest.approx([-0.002, 0.002])


@pytest.mark.parametrize("v_plus, v_minus", [
    ([0.1, 0.2], [0.0]),                 # lengths differ
    ([], []),                            # empty
    ([0.1, float("nan")], [0.0, 0.0]),   # not finite
    ([0.0, 0.1], [0.1, 0.0]),            # a chain inverts
    ([0.1, 0.1], [0.0, 0.1]),            # a chain is dead
])
def test_offsets_bad_inputs_fail(v_plus, v_minus):
    with pytest.raises(ValueError):
        frontend_offset.offsets(v_plus, v_minus)


def test_parse_outputs_known_log():
    log = "vp00_1 = -2.5e-02\nother = 3\nvp00_0 = 0.0125\nvp26_0 = 9\n"
    assert list(frontend_offset.parse_outputs(log, 2, "vp00_")) == [0.0125, -0.025]


@pytest.mark.parametrize("log", [
    "vp00_0 = 0.1\n",                      # one missing
    "vp00_0 = 0.1\nvp00_1 = x1\n",         # garbled
    "vp00_0 = 0.1\nvp00_1 = 0.2\nvp00_1 = 0.3\n",  # printed twice
    "",
])
def test_parse_outputs_bad_logs_fail(log):
    with pytest.raises(frontend_offset.BenchError):
        frontend_offset.parse_outputs(log, 2, "vp00_")


def test_trim_bits_sign_and_magnitude():
    assert frontend_offset.trim_bits(5) == ([1, 0, 1, 0, 0, 0], [0] * 6)
    assert frontend_offset.trim_bits(-34) == ([0] * 6, [0, 1, 0, 0, 0, 1])
    assert frontend_offset.trim_bits(0) == ([0] * 6, [0] * 6)


@pytest.mark.parametrize("code", [64, -64, 2.5])
def test_trim_bits_out_of_range_fails(code):
    with pytest.raises(ValueError):
        frontend_offset.trim_bits(code)


def _line(offset_mv, lsb_mv=1.5, limit=63):
    # the shorted bus against the trim code for a front end of offset_mv
    return {c: 1e-3 * (offset_mv + lsb_mv * c) for c in range(-limit, limit + 1)}


def test_step_trim_known_answers_both_signs():
    # +10 mV: the vote is positive, the code steps down until the bus goes negative
    assert frontend_offset.step_trim(_line(10.0)) == (-7, False)
    assert frontend_offset.step_trim(_line(-10.0)) == (7, False)
    assert frontend_offset.step_trim(_line(0.0)) == (0, False)


def test_step_trim_stops_at_the_range_end():
    assert frontend_offset.step_trim(_line(120.0)) == (-63, True)
    assert frontend_offset.step_trim(_line(-120.0)) == (63, True)


def test_step_trim_a_swapped_dac_runs_to_the_end():
    swapped = {c: -v for c, v in _line(0.0).items()}
    swapped = {c: v + 5e-3 for c, v in swapped.items()}
    assert frontend_offset.step_trim(swapped) == (-63, True)


@pytest.mark.parametrize("bad", [
    {c: v for c, v in _line(10.0).items() if c != -3},    # a code missing on the way
    {**_line(10.0), -2: float("nan")},                     # not finite
])
def test_step_trim_bad_sweeps_fail(bad):
    with pytest.raises(ValueError):
        frontend_offset.step_trim(bad)


def test_read_sweep_known_file(tmp_path):
    codes = np.arange(-63, 64)
    table = np.column_stack([codes, 1e-3 * codes, codes, -2e-3 * codes])
    path = tmp_path / "sweep.txt"
    np.savetxt(path, table)
    sweep = frontend_offset.read_sweep(str(path), 2)
    assert sweep[5] == pytest.approx([5e-3, -10e-3])
    assert sorted(sweep) == list(range(-63, 64))


@pytest.mark.parametrize("cut", ["rows", "codes", "text", "missing"])
def test_read_sweep_garbled_files_fail(tmp_path, cut):
    codes = np.arange(-63, 64).astype(float)
    table = np.column_stack([codes, 1e-3 * codes])
    path = tmp_path / "sweep.txt"
    if cut == "rows":
        np.savetxt(path, table[:-1])
    elif cut == "codes":
        table[10, 0] += 1
        np.savetxt(path, table)
    elif cut == "text":
        path.write_text("x y\n")
    if cut != "missing":
        assert path.exists()
    with pytest.raises(frontend_offset.BenchError):
        frontend_offset.read_sweep(str(path), 1)


def test_parse_value_once():
    assert frontend_offset.parse_value("short_in = 0.5\n", "short_in") == 0.5
    for log in ("", "short_in = 1\nshort_in = 2\n", "short_in = x\n"):
        with pytest.raises(frontend_offset.BenchError):
            frontend_offset.parse_value(log, "short_in")
