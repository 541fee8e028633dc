"""Statistical eye and bathtub: known answers in noise and in jitter, the pattern eye's limit,
and bad input."""

import numpy as np
import pytest
from scipy.stats import norm

from lewvane import measure, statistical as st

UI = st.UI
M = 32


def rect_pulse(a, lead=2, tail=3):
    """a for one UI after lead UI, zero elsewhere."""
    p = np.zeros((lead + 1 + tail) * M)
    p[lead * M:(lead + 1) * M] = a
    return p


def test_noise_only_error_ratio_at_each_threshold():
    # three ones to a zero, no ISI, no jitter: BER(y) = (3 Q((a - y)/s) + Q((a + y)/s)) / 4
    a, s = 0.1, 0.02
    bits = np.tile([1, 1, 1, 0], 8)
    levels = np.array([-0.05, 0.0, 0.05])
    e = st.statistical_eye(rect_pulse(a), M, bits, noise_v=s, jitter_s=0.0, levels=levels)
    expect = (3 * norm.sf((a - levels) / s) + norm.sf((a + levels) / s)) / 4
    middle = slice(8, e.phases.size - 8)                 # clear of the bit edges
    for j in range(e.phases.size)[middle]:
        assert e.ber[:, j] == pytest.approx(expect, rel=1e-6)
    assert e.noise_v == s and e.jitter_s == 0.0 and e.bits == 32


def test_jitter_bathtub_width_at_1e12():
    # alternating bits, square NRZ, no noise to speak of, 0.02 UI rms of jitter: each edge
    # fails with Q(d / sigma), so the bathtub at 1e-12 is 1 - 2 x 7.034 x 0.02 = 0.719 UI wide
    sigma = 0.02 * UI
    bits = np.tile([0, 1], 32)
    e = st.statistical_eye(rect_pulse(0.1), M, bits, noise_v=1e-5, jitter_s=sigma)
    tub = st.bathtub(e)
    assert tub.width_ui == pytest.approx(1 - 2 * 7.034 * 0.02, abs=2.5 / (M * st.UPSAMPLE))
    assert tub.jitter_s == sigma and tub.target == 1e-12
    # the stated jitter of the plan, 1.12 ps rms: 1 - 14.07 x 1.12 / 78.1 = 0.799 UI
    tub = st.bathtub(st.statistical_eye(rect_pulse(0.1), M, bits, noise_v=1e-5))
    assert tub.width_ui == pytest.approx(1 - 14.07 * st.RJ_S / UI, abs=2.5 / (M * st.UPSAMPLE))


@pytest.mark.parametrize("ui", [UI * 12.8 / 10.3125, 800e-12])
def test_bathtub_at_a_longer_ui(ui):
    # jitter of 0.02 of the rate's UI (1.94 ps at 10.3125 Gb/s, 16 ps at 1.25 Gb/s): the same
    # 0.719 UI as at 12.8 Gb/s; 16 ps taken against 78.125 ps would close the eye
    bits = np.tile([0, 1], 32)
    tub = st.bathtub(st.statistical_eye(rect_pulse(0.1), M, bits, noise_v=1e-5,
                                        jitter_s=0.02 * ui, ui=ui))
    assert tub.width_ui == pytest.approx(1 - 2 * 7.034 * 0.02, abs=2.5 / (M * st.UPSAMPLE))


def test_stated_jitter_at_10g3125():
    # 1.12 ps rms against 96.97 ps: 1 - 14.07 x 1.12 / 96.97 = 0.838 UI
    ui = 1 / 10.3125e9
    tub = st.bathtub(st.statistical_eye(rect_pulse(0.1), M, np.tile([0, 1], 32), noise_v=1e-5,
                                        ui=ui))
    assert tub.width_ui == pytest.approx(1 - 14.07 * st.RJ_S / ui, abs=2.5 / (M * st.UPSAMPLE))


def triangle_pulse(taps, m, lead=3):
    x = np.arange((lead + len(taps) + 3) * m) / m
    knots = np.arange(lead - 1, lead + len(taps) + 1)
    return np.interp(x, knots, np.concatenate([[0.0], taps, [0.0]]))


def test_without_noise_or_jitter_it_is_the_pattern_eye():
    p = triangle_pulse(np.array([0.02, 0.1, 0.3, 0.08, 0.04]), M)
    bits = st._check_bits(np.array([(k * 37 + (k >> 2)) % 3 == 0 for k in range(127)], int))
    pattern = measure.pattern_eye_from_pulse(p, M, bits)
    e = st.statistical_eye(p, M, bits, noise_v=1e-7, jitter_s=0.0,
                           levels=np.linspace(-0.4, 0.4, 1601))
    height, width = st.eye_opening(e)
    assert height == pytest.approx(pattern.height, abs=2 * 0.8 / 1600)
    assert width == pytest.approx(pattern.width, abs=1.5 / M)


def test_noise_closes_the_contour_from_both_sides():
    # a = 0.1, s = 0.01, ones and zeros alike: open where Q((a - |y|)/s) <= ~1e-12, |y| <= 0.03
    bits = np.tile([0, 1, 1, 0], 8)
    e = st.statistical_eye(rect_pulse(0.1), M, bits, noise_v=0.01, jitter_s=0.0,
                           levels=np.linspace(-0.1, 0.1, 201))
    _, top, bottom = st.contour(e)
    j = e.phases.size // 2
    edge = 0.1 - 0.01 * norm.isf(2e-12)          # half the bits see each side's error
    assert top[j] == pytest.approx(edge, abs=1.5e-3)
    assert bottom[j] == pytest.approx(-edge, abs=1.5e-3)


def test_limiter_enters_before_the_noise():
    lim = lambda v: 0.05 * np.tanh(np.asarray(v) / 0.05)
    bits = np.tile([1, 1, 1, 0], 8)
    levels = np.array([0.0])
    e = st.statistical_eye(rect_pulse(0.1), M, bits, noise_v=0.01, jitter_s=0.0,
                           levels=levels, limiter=lim)
    assert e.ber[0, e.phases.size // 2] == pytest.approx(norm.sf(lim(0.1) / 0.01), rel=1e-6)


@pytest.mark.parametrize("change", [dict(noise_v=0.0), dict(noise_v=-1e-3),
                                    dict(jitter_s=float("nan")), dict(upsample=0),
                                    dict(levels=np.array([np.nan])), dict(ui=0.0),
                                    dict(ui=float("nan")), dict(ui=None)])
def test_statistical_eye_rejects_bad_input(change):
    with pytest.raises(measure.MeasurementError):
        st.statistical_eye(rect_pulse(0.1), M, np.tile([0, 1], 8), **change)


def test_bad_pulse_or_bits_raise():
    p = rect_pulse(0.1)
    with pytest.raises(measure.MeasurementError):
        st.statistical_eye(p, M, np.ones(16))
    p[5] = np.inf
    with pytest.raises(measure.MeasurementError):
        st.statistical_eye(p, M, np.tile([0, 1], 8))
    with pytest.raises(measure.MeasurementError):
        measure.pattern_wave(np.ones(3), M, np.tile([0, 1], 8))


def test_bathtub_rejects_bad_target_and_level():
    e = st.statistical_eye(rect_pulse(0.1), M, np.tile([0, 1], 8), levels=np.array([-0.1, 0.1]))
    with pytest.raises(measure.MeasurementError):
        st.bathtub(e, target=0.0)
    with pytest.raises(measure.MeasurementError):
        st.bathtub(e, level=0.2)


def test_bathtub_png(tmp_path):
    e = st.statistical_eye(rect_pulse(0.1), M, np.tile([0, 1], 8), noise_v=1e-3)
    path = st.plot_bathtub(st.bathtub(e), str(tmp_path / "bathtub.png"))
    with open(path, "rb") as f:
        assert f.read(8) == b"\x89PNG\r\n\x1a\n"
