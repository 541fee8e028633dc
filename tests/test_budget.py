"""The voltage and timing budgets: known answers, the worse edge in both orders, bad input."""

import numpy as np
import pytest

from lewvane import budget
from lewvane.measure import Eye

UI_PS = 78.125


def shaped_eye(peak_v, left_power=1.0, right_power=1.0, grid=64, centre=0.5):
    """An eye open from centre - 0.5 to centre + 0.5 UI (zero at both ends), peaking at the
    centre, each side falling as (1 - |x| / 0.5)^power."""
    phases = np.arange(grid) / grid
    x = (phases - centre + 0.5) % 1.0 - 0.5
    power = np.where(x < 0, left_power, right_power)
    heights = peak_v * (1 - np.abs(x) / 0.5) ** power
    return Eye(peak_v, 0.0, centre, 0.0, phases, heights)


def test_voltage_budget_known_answer():
    # 200 mV peak, 0.66 of it at +-0.17 UI: 132 mV, 66 mV a sampler; need 20 + 3 hypot(4, 8.4)
    v = budget.voltage_budget(shaped_eye(0.2), sampler_sigma_mv=4, frontend_sigma_mv=8.4)
    assert v.peak_mv == pytest.approx(200)
    assert v.lock_ui == pytest.approx(0.5, abs=1e-9)
    assert v.edge_mv == pytest.approx(132)
    assert v.half_edge_mv == pytest.approx(66)
    assert v.need_mv == pytest.approx(20 + 3 * np.hypot(4, 8.4))      # 47.9 mV (S1)
    assert v.margin_mv == pytest.approx(66 - 20 - 3 * np.hypot(4, 8.4))
    # the row's 20 mV and the plan's 6 mV limit: 38 mV (design review R4)
    assert budget.voltage_budget(shaped_eye(0.2), 6, 0).need_mv == pytest.approx(38)


def test_voltage_budget_takes_the_worse_edge_in_both_orders():
    # one side falls as (1 - |x|/0.5)^2: 0.66^2 of the peak at 0.17 UI, the other 0.66
    for left, right in ((2.0, 1.0), (1.0, 2.0)):
        v = budget.voltage_budget(shaped_eye(0.2, left, right), 4, 0)
        assert v.edge_mv == pytest.approx(200 * 0.66 ** 2, rel=1e-3)


def test_window_is_centred_on_the_open_run_not_the_tallest_phase():
    # an eye open over 0.1..0.9 UI whose tallest phase is 0.25: the loop centres the data
    # samplers at 0.5, so the window's edges are 0.33 and 0.67
    phases = np.arange(64) / 64
    heights = np.interp(phases, [0.0, 0.1, 0.25, 0.5, 0.9, 1.0], [-0.1, 0.0, 0.3, 0.2, 0.0, -0.1])
    eye = Eye(0.3, 0.8, 0.25, 0.0, phases, heights)
    v = budget.voltage_budget(eye, 4, 0)
    assert v.lock_ui == pytest.approx(0.5, abs=1 / 64)
    assert v.peak_mv == pytest.approx(300)
    expect = min(np.interp(0.33, [0.25, 0.5], [0.3, 0.2]), np.interp(0.67, [0.5, 0.9], [0.2, 0]))
    assert v.edge_mv == pytest.approx(1e3 * expect, rel=0.03)


def test_eye_wrapping_the_window_edge():
    # the same eye with its open run across phase 0: the lock phase wraps, the edge holds
    for centre in (3 / 64, 61 / 64):
        v = budget.voltage_budget(shaped_eye(0.2, centre=centre), 4, 0)
        assert v.lock_ui == pytest.approx(centre, abs=1e-9)
        assert v.edge_mv == pytest.approx(132)
    # open at every phase: opposite the lowest phase
    eye = shaped_eye(0.2, centre=3 / 64)
    eye = eye._replace(heights=eye.heights + 0.01)
    assert budget.lock_phase(eye) == pytest.approx(3 / 64, abs=1e-9)


def test_voltage_budget_rejects_bad_input():
    eye = shaped_eye(0.2)
    with pytest.raises(budget.BudgetError):
        budget.voltage_budget(eye, -1, 0)
    with pytest.raises(budget.BudgetError):
        budget.voltage_budget(eye, 4, float("nan"))
    bad = eye._replace(heights=np.full(64, np.nan))
    with pytest.raises(budget.BudgetError):
        budget.voltage_budget(bad, 4, 0)
    with pytest.raises(budget.BudgetError):
        budget.voltage_budget(eye._replace(heights=eye.heights[:10]), 4, 0)
    with pytest.raises(budget.BudgetError):
        budget.voltage_budget(eye._replace(heights=-np.abs(eye.heights) - 0.01), 4, 0)


def plan_timing(**change):
    args = dict(width_ui=0.6, phase_error_ps=5.0, dither_uipp=0.084, latency_s=3.75e-9,
                lsb_ui=0.006, pushing_hz_per_mv=0.0, kp_lsb=2)
    args.update(change)
    return budget.timing_budget(**args)


def test_timing_budget_plan_figures():
    # Lewvane architecture, section 3: 10 + 6.6 + 5 + 15.7 = 37.3 ps of 46.9
    t = plan_timing()
    assert t.width_ps == pytest.approx(46.875)
    assert t.spacing_ps == pytest.approx(10)
    assert t.latency_updates == 3
    assert t.dither_ps == pytest.approx(7 * 2 * 0.006 * UI_PS)
    assert t.random_ps == pytest.approx(14.069 * np.hypot(0.5, 1.0), rel=1e-3)
    assert t.total_ps == pytest.approx(37.3, abs=0.05)
    assert t.margin_ps == pytest.approx(46.875 - 37.3, abs=0.05)
    assert t.tracking_ui == pytest.approx((46.875 - 10 - 5 - 15.73) / UI_PS, abs=1e-3)


def test_timing_budget_dither_measured_or_estimated_whichever_larger():
    # the measured swing at ss (0.185 UIpp) over the estimate; a longer latency raises the estimate
    assert plan_timing(dither_uipp=0.185).dither_ps == pytest.approx(0.185 * UI_PS)
    t = plan_timing(dither_uipp=0.0, latency_s=4.1e-9)
    assert t.latency_updates == 4
    assert t.dither_ps == pytest.approx(9 * 2 * 0.006 * UI_PS)
    assert plan_timing(dither_uipp=0.0, lsb_ui=0.0085).dither_ps \
        == pytest.approx(7 * 2 * 0.0085 * UI_PS)


def test_supply_ripple_phase():
    # design review L1: 3.6 MHz/mV, 1 mV at 50 MHz: 0.18 UIpp
    assert budget.supply_phase_uipp(3.6e6) == pytest.approx(0.1833, abs=5e-4)
    t = plan_timing(pushing_hz_per_mv=0.8e6)         # 0.05 % of 1.6 GHz a mV
    assert t.supply_ps == pytest.approx(8 * 2 * 0.8e6 / (2 * np.pi * 50e6) * UI_PS)
    assert t.margin_ps == pytest.approx(plan_timing().margin_ps - t.supply_ps)


def test_q_inverse():
    assert 2 * budget.q_inverse(1e-12) == pytest.approx(14.069, abs=2e-3)
    with pytest.raises(budget.BudgetError):
        budget.q_inverse(0.0)


@pytest.mark.parametrize("change", [dict(width_ui=float("nan")), dict(phase_error_ps=-1),
                                    dict(lsb_ui=0.0), dict(latency_s=None),
                                    dict(pushing_hz_per_mv=-1e6)])
def test_timing_budget_rejects_bad_input(change):
    with pytest.raises((budget.BudgetError, TypeError)):
        plan_timing(**change)


def test_budget_lines():
    t = plan_timing()
    out = dict(line.split(" = ") for line in budget.lines(t, "timing"))
    assert float(out["timing_margin_ps"]) == pytest.approx(t.margin_ps, rel=1e-3)
    assert float(out["timing_random_ps"]) == pytest.approx(15.73, abs=0.01)
