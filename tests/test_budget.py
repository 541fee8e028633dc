"""The voltage and timing budgets: known answers, the worst term in both orders, the allocations
that stand in for unmeasured terms, units, and missing or bad input."""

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


def window(ui=0.17):
    return budget.Term(ui, budget.ALLOCATION, "a fixed window")


def voltage(eye, sampler_sigma_mv=4.0, frontend_sigma_mv=0.0, sensitivity_mv=12.0,
            window_term=None):
    return budget.voltage_budget(eye, sampler_sigma_mv, frontend_sigma_mv, sensitivity_mv,
                                 window() if window_term is None else window_term,
                                 sampler_source="sixteen seeds", frontend_source="eight seeds")


def test_voltage_budget_known_answer():
    # 200 mV peak, 0.66 of it at +-0.17 UI: 132 mV, 66 mV a sampler; need 20 + 3 hypot(4, 8.4)
    v = voltage(shaped_eye(0.2), 4, 8.4)
    assert v.peak_mv == pytest.approx(200)
    assert v.lock_ui == pytest.approx(0.5, abs=1e-9)
    assert v.edge_mv == pytest.approx(132)
    assert v.half_edge_mv == pytest.approx(66)
    assert v.need_mv == pytest.approx(20 + 3 * np.hypot(4, 8.4))      # 47.9 mV
    assert v.margin_mv == pytest.approx(66 - 20 - 3 * np.hypot(4, 8.4))
    # the row's 20 mV and the plan's 6 mV limit: 38 mV
    assert voltage(shaped_eye(0.2), 6, 0).need_mv == pytest.approx(38)
    # a wider window reads lower on the eye: 0.25 UI leaves half the peak
    assert voltage(shaped_eye(0.2), window_term=window(0.25)).edge_mv == pytest.approx(100)


def test_voltage_budget_sensitivity_measured_or_the_row_whichever_larger():
    low = voltage(shaped_eye(0.2), sensitivity_mv=12.0)
    assert low.sensitivity_mv == pytest.approx(20)
    assert low.terms["sensitivity_mv"].kind == budget.ALLOCATION
    high = voltage(shaped_eye(0.2), sensitivity_mv=27.5)
    assert high.sensitivity_mv == pytest.approx(27.5)
    assert high.terms["sensitivity_mv"].kind == budget.MEASURED
    assert high.margin_mv == pytest.approx(low.margin_mv - 7.5)
    # a bisection that ends below 0 V (the nominal sampler's own offset): the row's 20 mV
    assert voltage(shaped_eye(0.2), sensitivity_mv=-0.04).sensitivity_mv == pytest.approx(20)


def test_voltage_budget_takes_the_worse_edge_in_both_orders():
    # one side falls as (1 - |x|/0.5)^2: 0.66^2 of the peak at 0.17 UI, the other 0.66
    for left, right in ((2.0, 1.0), (1.0, 2.0)):
        v = voltage(shaped_eye(0.2, left, right))
        assert v.edge_mv == pytest.approx(200 * 0.66 ** 2, rel=1e-3)


def test_window_is_centred_on_the_open_run_not_the_tallest_phase():
    # an eye open over 0.1..0.9 UI whose tallest phase is 0.25: the loop centres the data
    # samplers at 0.5, so the window's edges are 0.33 and 0.67
    phases = np.arange(64) / 64
    heights = np.interp(phases, [0.0, 0.1, 0.25, 0.5, 0.9, 1.0], [-0.1, 0.0, 0.3, 0.2, 0.0, -0.1])
    eye = Eye(0.3, 0.8, 0.25, 0.0, phases, heights)
    v = voltage(eye)
    assert v.lock_ui == pytest.approx(0.5, abs=1 / 64)
    assert v.peak_mv == pytest.approx(300)
    expect = min(np.interp(0.33, [0.25, 0.5], [0.3, 0.2]), np.interp(0.67, [0.5, 0.9], [0.2, 0]))
    assert v.edge_mv == pytest.approx(1e3 * expect, rel=0.03)


def test_eye_wrapping_the_window_edge():
    # the same eye with its open run across phase 0: the lock phase wraps, the edge holds
    for centre in (3 / 64, 61 / 64):
        v = voltage(shaped_eye(0.2, centre=centre))
        assert v.lock_ui == pytest.approx(centre, abs=1e-9)
        assert v.edge_mv == pytest.approx(132)
    # open at every phase: opposite the lowest phase
    eye = shaped_eye(0.2, centre=3 / 64)
    eye = eye._replace(heights=eye.heights + 0.01)
    assert budget.lock_phase(eye) == pytest.approx(3 / 64, abs=1e-9)


@pytest.mark.parametrize("change", [
    dict(sampler_sigma_mv=-1), dict(frontend_sigma_mv=float("nan")),
    dict(frontend_sigma_mv=None), dict(sensitivity_mv=None), dict(sensitivity_mv="20 mV"),
    dict(window_term=0.17), dict(window_term=budget.Term(0.5, budget.ALLOCATION, "too wide")),
], ids=["negative", "nan", "missing front end", "missing sensitivity", "garbled",
        "bare window", "window fills the eye"])
def test_voltage_budget_rejects_bad_or_missing_terms(change):
    with pytest.raises(budget.BudgetError):
        voltage(shaped_eye(0.2), **change)


def test_voltage_budget_rejects_a_bad_eye():
    eye = shaped_eye(0.2)
    for bad in (eye._replace(heights=np.full(64, np.nan)), eye._replace(heights=eye.heights[:10]),
                eye._replace(heights=-np.abs(eye.heights) - 0.01)):
        with pytest.raises(budget.BudgetError):
            voltage(bad)


def plan_timing(**change):
    args = dict(width_ui=0.6, dither_uipp=0.084, latency_s=3.75e-9, lsb_ui=0.006,
                pushing_hz_per_mv=0.0, kp_lsb=2)
    args.update(change)
    return budget.timing_budget(**args)


def test_timing_budget_plan_figures():
    # the plan's terms at the 5 ps allocation, the data sampler's 10 ps offset counted on both
    # sides: 20 + 6.6 + 5 + 15.7 = 47.3 ps against the 46.9 ps of 0.6 UI
    t = plan_timing()
    assert t.width_ps == pytest.approx(46.875)
    assert t.phase_error_ps == pytest.approx(5)
    assert t.spacing_ps == pytest.approx(20)
    assert t.latency_updates == 3
    assert t.dither_ps == pytest.approx(7 * 2 * 0.006 * UI_PS)
    assert t.random_ps == pytest.approx(14.069 * np.hypot(0.5, 1.0), rel=1e-3)
    assert t.total_ps == pytest.approx(47.3, abs=0.05)
    assert t.margin_ps == pytest.approx(46.875 - 47.3, abs=0.05)
    assert t.tracking_ui == pytest.approx((46.875 - 20 - 5 - 15.73) / UI_PS, abs=1e-3)
    # the voltage budget's window: 10 + (6.56 + 0 + 5) / 2 = 15.8 ps
    assert t.window_ui == pytest.approx((10 + (7 * 2 * 0.006 * UI_PS + 5) / 2) / UI_PS)


def test_phase_spacing_allocation_when_no_seeded_figure():
    t = plan_timing()
    term = t.terms["phase_error_ps"]
    assert term.kind == budget.ALLOCATION and term.value == budget.PHASE_ERROR_PS == 5
    assert "dco_phase_spacing" in term.source
    assert t.terms["spacing_ps"].kind == budget.ALLOCATION


@pytest.mark.parametrize("errors", [[1.0, -4.5, 2.0, 3.0, 0.5], [0.5, 3.0, 2.0, -4.5, 1.0]],
                         ids=["worst second", "worst fourth"])
def test_phase_spacing_takes_the_worst_phase_in_both_orders(errors):
    t = plan_timing(phase_errors_ps=errors)
    assert t.phase_error_ps == pytest.approx(4.5)
    assert t.spacing_ps == pytest.approx(18)
    assert t.terms["phase_error_ps"].kind == budget.MEASURED
    assert t.margin_ps == pytest.approx(plan_timing().margin_ps + 2)


def test_spacing_offset_costs_twice_itself():
    # a data sampler 2 e from the centre of an eye 4 e wide sits on its edge: with every other
    # term zero the margin is zero, not 2 e
    t = plan_timing(width_ui=4 * 3.0 / UI_PS, phase_errors_ps=[3.0], dither_uipp=0.0,
                    latency_s=0.0, lsb_ui=1e-9, aperture_ps=0.0, rj_dco_ps=0.0, rj_input_ps=0.0)
    assert t.margin_ps == pytest.approx(0, abs=1e-6)
    assert t.window_ui == pytest.approx(6.0 / UI_PS)


def test_timing_units():
    # 0.112 UIpp of swing costs 8.75 ps, not its half or double; the window takes half of it
    t = plan_timing(dither_uipp=0.112)
    assert t.dither_ps == pytest.approx(8.75)
    assert t.dither_swing_ps == pytest.approx(8.75)
    assert t.window_ui * UI_PS == pytest.approx(10 + (8.75 + 5) / 2)
    assert t.margin_ps == pytest.approx(46.875 - 20 - 8.75 - 5 - t.random_ps)
    # random jitter at 1e-12: both tails, 2 x 7.03 sigma
    assert plan_timing(rj_dco_ps=0.0, rj_input_ps=1.0).random_ps == pytest.approx(14.07, abs=0.01)


def test_timing_budget_dither_measured_or_estimated_whichever_larger():
    # the harness's swing over the estimate; a longer latency raises the estimate
    t = plan_timing(dither_uipp=0.185)
    assert t.dither_ps == pytest.approx(0.185 * UI_PS)
    assert "tracking swing" in t.terms["dither_ps"].source.split(",")[0]
    t = plan_timing(dither_uipp=0.0, latency_s=4.1e-9)
    assert t.latency_updates == 4
    assert t.dither_ps == pytest.approx(9 * 2 * 0.006 * UI_PS)
    assert t.terms["dither_ps"].source.startswith("(2L + 1) Kp g")
    assert plan_timing(dither_uipp=0.0, lsb_ui=0.0085).dither_ps \
        == pytest.approx(7 * 2 * 0.0085 * UI_PS)


def test_supply_ripple_phase():
    # 3.6 MHz/mV, 1 mV at 50 MHz: 0.18 UIpp
    assert budget.supply_phase_uipp(3.6e6) == pytest.approx(0.1833, abs=5e-4)
    t = plan_timing(pushing_hz_per_mv=0.8e6)         # 0.05 % of 1.6 GHz a mV
    assert t.supply_ps == pytest.approx(8 * 2 * 0.8e6 / (2 * np.pi * 50e6) * UI_PS)
    assert t.margin_ps == pytest.approx(plan_timing().margin_ps - t.supply_ps)
    assert t.terms["supply_ps"].kind == budget.ALLOCATION


def test_q_inverse():
    assert 2 * budget.q_inverse(1e-12) == pytest.approx(14.069, abs=2e-3)
    with pytest.raises(budget.BudgetError):
        budget.q_inverse(0.0)


@pytest.mark.parametrize("change", [dict(width_ui=float("nan")), dict(phase_errors_ps=[-1, None]),
                                    dict(phase_errors_ps=[]), dict(lsb_ui=0.0),
                                    dict(latency_s=None), dict(dither_uipp=None),
                                    dict(dither_uipp="0.1 UI"), dict(pushing_hz_per_mv=-1e6)],
                         ids=["nan width", "missing phase", "no phases", "zero LSB",
                              "missing latency", "missing dither", "garbled dither",
                              "negative pushing"])
def test_timing_budget_rejects_bad_or_missing_terms(change):
    with pytest.raises(budget.BudgetError):
        plan_timing(**change)


def test_timing_budget_needs_every_measured_term_by_name():
    args = dict(width_ui=0.6, dither_uipp=0.084, latency_s=3.75e-9, lsb_ui=0.006,
                pushing_hz_per_mv=0.0)
    with pytest.raises(TypeError):
        budget.timing_budget(0.6, 0.084, 3.75e-9, 0.006, 0.0)
    for name in args:
        with pytest.raises(TypeError):
            budget.timing_budget(**{k: v for k, v in args.items() if k != name})


def test_every_term_has_a_kind_and_a_source():
    t = plan_timing(phase_errors_ps=[1.0, 2.0])
    v = voltage(shaped_eye(0.2), window_term=t.terms["window_ui"])
    for b in (t, v):
        for name, term in b.terms.items():
            assert name in b._fields
            assert getattr(b, name) == pytest.approx(term.value)
            assert term.kind in (budget.MEASURED, budget.ALLOCATION)
            assert term.source
    assert v.window_ui == pytest.approx(t.window_ui)
    assert v.terms["sampler_sigma_mv"].source == "sixteen seeds"


def test_budget_lines():
    t = plan_timing()
    out = dict(line.split(" = ") for line in budget.lines(t, "timing"))
    assert float(out["timing_margin_ps"]) == pytest.approx(t.margin_ps, rel=1e-3)
    assert float(out["timing_random_ps"]) == pytest.approx(15.73, abs=0.01)
    assert float(out["timing_spacing_ps"]) == pytest.approx(20)
    assert "timing_terms" not in out
    # a source line names its figure and is never read as one
    sources = budget.source_lines(t, "timing")
    assert len(sources) == len(t.terms)
    assert all("=" not in line for line in sources)
    assert any(line.startswith("timing_phase_error_ps is an allocation: ") for line in sources)


RATE_UI_PS = 1e12 / 10.3125e9                  # 96.97 ps
RATE_RING_HZ = 1.2890625e9


def rate_timing(**change):
    args = dict(width_ui=0.9, dither_uipp=0.05, latency_s=5 / RATE_RING_HZ, lsb_ui=0.0068,
                pushing_hz_per_mv=0.0, kp_lsb=3, ui_s=1 / 10.3125e9, update_s=2 / RATE_RING_HZ)
    args.update(change)
    return budget.timing_budget(**args)


def test_timing_budget_at_10g3125():
    # UI 96.97 ps, an update 1.5515 ns: 5 ck0 cycles (3.88 ns) are 3 updates, (2L + 1) Kp g
    # = 7 x 3 x 0.0068 UI = 13.8 ps over the swing's 4.85 ps; 20 + 13.8 + 5 + 15.73 ps of terms
    t = rate_timing()
    assert t.width_ps == pytest.approx(0.9 * RATE_UI_PS)
    assert t.latency_updates == 3
    assert t.dither_swing_ps == pytest.approx(0.05 * RATE_UI_PS)
    assert t.dither_ps == pytest.approx(7 * 3 * 0.0068 * RATE_UI_PS)
    assert t.margin_ps == pytest.approx(0.9 * RATE_UI_PS - 20 - 7 * 3 * 0.0068 * RATE_UI_PS
                                        - 5 - 15.73, abs=0.01)
    assert t.tracking_ui == pytest.approx((0.9 * RATE_UI_PS - 20 - 5 - 15.73) / RATE_UI_PS,
                                          abs=1e-4)
    assert t.window_ui == pytest.approx((10 + (t.dither_ps + 5) / 2) / RATE_UI_PS)
    # one ck0 cycle more at m > 1 (6 cycles) is still 3 updates, a seventh makes 4
    assert rate_timing(latency_s=7 / RATE_RING_HZ).latency_updates == 4


def test_swing_source_named():
    t = rate_timing(dither_uipp=0.2, swing_source="the loop model's own swing")
    assert t.terms["dither_ps"].source.startswith("the loop model's own swing, 0.2000 UIpp")
    t = rate_timing(swing_source="the loop model's own swing")
    assert t.terms["dither_ps"].source.endswith("over the loop model's own swing, 0.0500 UIpp")


def test_supply_term_in_ps_holds_at_the_same_share_of_f():
    # pushing at the same share of f: 6.25 Gb/s at m = 2 (UI 160 ps, 4 UI a ring period,
    # 1.5625 GHz) costs the same ps as 12.8 Gb/s, and half the UI at one pushing in Hz
    k = 0.8e6
    assert budget.supply_phase_uipp(k, dco_ui=4) == pytest.approx(0.5 * budget.supply_phase_uipp(k))
    high = plan_timing(pushing_hz_per_mv=k)
    low = plan_timing(pushing_hz_per_mv=k * 1.5625 / 1.6, ui_s=160e-12, update_s=1.28e-9,
                      dco_ui=4)
    assert low.supply_ps == pytest.approx(high.supply_ps)
    assert low.supply_ps > 0


@pytest.mark.parametrize("change", [dict(ui_s=0.0), dict(ui_s=float("nan")), dict(ui_s=None),
                                    dict(update_s=0.0), dict(update_s="1.5 ns"),
                                    dict(dco_ui=0.0)],
                         ids=["zero UI", "nan UI", "missing UI", "zero update",
                              "garbled update", "no UI a period"])
def test_timing_budget_rejects_a_bad_rate(change):
    with pytest.raises(budget.BudgetError):
        rate_timing(**change)
