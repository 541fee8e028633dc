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
