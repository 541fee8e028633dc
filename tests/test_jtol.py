"""The loop's time-step model: its limit cycle, its slew limit against the plan's estimate,
the tolerance at 2 MHz, and bad input."""

import numpy as np
import pytest

from lewvane import jtol
from lewvane.channel import prbs7

BITS = prbs7(127)
QUIET = dict(rj_ui=0.0)


@pytest.mark.parametrize("latency", [0, 3])
def test_limit_cycle_of_the_proportional_path(latency):
    # no noise, no integrator: the bang-bang limit cycle is (2L+1) to (2L+2) steps of Kp g
    loop = jtol.Loop(ki_lsb=0.0, acq_ki_lsb=0.0, latency=latency)
    step = loop.kp_lsb * loop.lsb_ui
    swing = jtol.dither(BITS, loop, **QUIET).dither_uipp
    assert (2 * latency + 1) * step - 1e-9 <= swing <= (2 * latency + 2) * step + 1e-9


@pytest.mark.parametrize("kp, swing", [(200, 0.2), (1000, 0.51)])
def test_fine_code_clamped_at_the_nine_bit_range(kp, swing):
    # a proportional step of Kp LSB of 0.001 UI, no latency or noise: one step either side of
    # the eye's centre; beyond the 9-bit clamp (-256..255 about lock) the step stops at about
    # 0.255 UI, where an 8-bit clamp would stop it at 0.128
    loop = jtol.Loop(kp_lsb=kp, acq_kp_lsb=kp, ki_lsb=0.0, acq_ki_lsb=0.0, latency=0,
                     lsb_ui=0.001)
    assert jtol.dither(BITS, loop, **QUIET).dither_uipp == pytest.approx(swing, abs=1e-6)


def test_plan_slew_figures():
    # Lewvane architecture, section 3: 9.6 UI/us against 3.1 UI/us for 0.5 UIpp at 2 MHz
    assert jtol.slew_limit_ui_per_us() == pytest.approx(9.6)
    assert jtol.sj_slew_ui_per_us(0.5, 2e6) == pytest.approx(3.14, abs=0.01)


@pytest.mark.parametrize("kp, tracking", [(1.0, 0.05), (2.0, 0.05), (4.0, 0.1)])
@pytest.mark.parametrize("f_hz", [5e6, 10e6])
def test_first_order_loop_is_slew_limited(kp, tracking, f_hz):
    # proportional path only, no latency or noise, a narrow allowance: the tolerance is the
    # amplitude whose slew pi A f meets Kp g / T_upd, a little above it (the allowance)
    loop = jtol.Loop(kp_lsb=kp, ki_lsb=0.0, acq_ki_lsb=0.0, latency=0)
    estimate = jtol.slew_limit_ui_per_us(loop) / (np.pi * f_hz * 1e-6)
    r = jtol.jtol_uipp(f_hz, tracking, 0.0, BITS, loop, **QUIET)
    assert not r.capped
    assert 1.0 * estimate <= r.uipp <= 1.35 * estimate


def test_tolerance_at_2mhz_with_the_stated_jitter():
    # the plan's loop with 16.1 ps left to it and the plan's dither (0.084 UIpp, under the
    # model's own): at least 0.5 UIpp, and at least what the proportional path's slew allows
    tracking = 16.145 / 78.125
    r = jtol.jtol_uipp(2e6, tracking, 0.084, BITS)
    assert r.rj_ui == pytest.approx(np.hypot(0.5, 1.0) / 78.125)
    assert r.limit_ui == pytest.approx(tracking / 2)
    assert r.uipp >= 0.5
    assert r.uipp >= jtol.slew_limit_ui_per_us() / (np.pi * 2.0)
    assert jtol.jtol_uipp(20e6, tracking, 0.0, BITS).uipp < r.uipp


def test_budget_dither_beyond_the_models_own_narrows_the_limit():
    # the width left to the loop is cut by the budget's dither beyond the model's own swing,
    # UIpp for UIpp, and the tolerance falls with it; a smaller budget dither cuts nothing
    tracking = 0.37
    own = jtol.dither(BITS, jtol.Loop()).dither_uipp
    below = jtol.jtol_uipp(2e6, tracking, 0.5 * own, BITS)
    assert below.own_dither_uipp == pytest.approx(own)
    assert below.limit_ui == pytest.approx(tracking / 2)
    above = jtol.jtol_uipp(2e6, tracking, own + 0.1, BITS)
    assert above.dither_uipp == pytest.approx(own + 0.1)
    assert above.limit_ui == pytest.approx((tracking - 0.1) / 2)
    assert above.uipp < below.uipp


def test_latency_and_noise_widen_the_swing():
    base = jtol.dither(BITS, jtol.Loop(ki_lsb=0.0, acq_ki_lsb=0.0, latency=0), **QUIET)
    late = jtol.dither(BITS, jtol.Loop(ki_lsb=0.0, acq_ki_lsb=0.0, latency=3), **QUIET)
    noisy = jtol.dither(BITS, jtol.Loop(), rj_ui=0.05).dither_uipp
    assert late.dither_uipp > 3 * base.dither_uipp
    assert noisy > jtol.dither(BITS, jtol.Loop(), **QUIET).dither_uipp


def test_a_slip_is_an_error_not_a_pass():
    # far beyond the slew limit the error leaves the eye; a wrapped detector must not hide it
    t = jtol.track(BITS, 4.0, 20e6, 1200, 600, jtol.Loop(), **QUIET)
    assert t.max_error_ui > 0.5


@pytest.mark.parametrize("call", [
    lambda: jtol.jtol_uipp(-1e6, 0.2, 0.0, BITS),
    lambda: jtol.jtol_uipp(2e6, 0.0, 0.0, BITS),
    lambda: jtol.jtol_uipp(2e6, 0.2, 0.0, np.ones(127)),
    lambda: jtol.jtol_uipp(2e6, 0.2, 0.0, BITS, jtol.Loop(kp_lsb=0.0)),
    lambda: jtol.jtol_uipp(2e6, 0.2, 0.0, BITS, jtol.Loop(latency=1.5)),
    lambda: jtol.jtol_uipp(2e6, 0.2, 0.0, BITS, rj_ui=float("nan")),
    lambda: jtol.jtol_uipp(2e6, 0.02, 0.0, BITS),     # the loop's own swing exceeds it
    lambda: jtol.jtol_uipp(2e6, 0.2, None, BITS),     # the budget's dither missing
    lambda: jtol.jtol_uipp(2e6, 0.2, float("nan"), BITS),
    lambda: jtol.jtol_uipp(2e6, 0.2, 0.35, BITS),     # it fills the width left to the loop
    lambda: jtol.track(BITS, 0.1, 2e6, 100, 100),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


def test_update_period_sets_the_slew():
    # 1.25 Gb/s at m = 8: g of 0.006 / 8 UI held 1.6 ns, Kp 2: 0.9375 UI/us
    loop = jtol.Loop(lsb_ui=0.006 / 8, update_s=1.6e-9, bits=2)
    assert jtol.slew_limit_ui_per_us(loop) == pytest.approx(0.9375)


def test_twice_the_update_period_halves_the_slew_limited_tolerance():
    fast = jtol.Loop(kp_lsb=2.0, ki_lsb=0.0, acq_ki_lsb=0.0, latency=0)
    slow = fast._replace(update_s=2 * jtol.UPDATE_S)
    a = jtol.jtol_uipp(5e6, 0.05, 0.0, BITS, fast, **QUIET)
    b = jtol.jtol_uipp(5e6, 0.05, 0.0, BITS, slow, **QUIET)
    estimate = jtol.slew_limit_ui_per_us(slow) / (np.pi * 5)
    assert estimate <= b.uipp <= 1.35 * estimate
    assert b.uipp == pytest.approx(a.uipp / 2, rel=0.2)


def test_transitions_per_update():
    # 0 1 1 0 repeated, two bits an update: each update's second bit is a transition
    got = jtol.transitions([0, 1, 1, 0], 3, per_update=2)
    assert got.shape == (3, 2)
    assert got.tolist() == [[False, True]] * 3


@pytest.mark.parametrize("bits", [2, 16])
def test_frequency_offset_drifts_by_the_bits_of_an_update(bits):
    # a loop that barely moves: the error falls by ppm x 1e-6 x bits each update
    loop = jtol.Loop(lsb_ui=1e-12, acq_updates=0, bits=bits)
    t = jtol.track(BITS, 0.0, 0.0, 50, 0, loop, ppm=1000.0, **QUIET)
    assert np.diff(t.error) == pytest.approx(np.full(49, -1e-3 * bits), abs=1e-9)


@pytest.mark.parametrize("loop", [jtol.Loop(update_s=0.0), jtol.Loop(update_s=float("nan")),
                                  jtol.Loop(bits=0), jtol.Loop(bits=1.5)],
                         ids=["zero period", "nan period", "no bits", "half a bit"])
def test_bad_rate_of_the_loop_raises(loop):
    with pytest.raises(ValueError):
        jtol.jtol_uipp(2e6, 0.2, 0.0, BITS, loop)


def test_transitions_need_whole_bits_an_update():
    with pytest.raises(ValueError):
        jtol.transitions(BITS, 4, per_update=0)
