import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import dco_measure as dm  # noqa: E402

T16 = 625e-12            # s, one period at 1.6 GHz
STEP = T16 / 16


# fine code at 1.6 GHz
def test_fine_code_known_answer():
    sweep = {0: 1.5e9, 128: 1.58e9, 255: 1.66e9}
    assert dm.fine_code_at(sweep) == pytest.approx(128 + 127 * 0.25)


def test_fine_code_between_first_pair():
    sweep = {0: 1.55e9, 64: 1.65e9, 255: 1.7e9}
    assert dm.fine_code_at(sweep) == pytest.approx(32.0)


def test_fine_code_falling_sweep_fails():
    with pytest.raises(ValueError):
        dm.fine_code_at({0: 1.7e9, 128: 1.6e9, 255: 1.5e9})
    with pytest.raises(ValueError):
        dm.fine_code_at({0: 1.6e9, 128: 1.65e9, 255: 1.6e9})


def test_fine_code_first_crossing_of_uneven_sweep():
    # codes 64 and 128 equal (an MSB cell at bit 6's size): the first crossing is kept
    sweep = {0: 1.50e9, 64: 1.62e9, 128: 1.62e9, 192: 1.70e9, 255: 1.80e9}
    assert dm.fine_code_at(sweep) == pytest.approx(64 * 100 / 120)
    sweep = {0: 1.50e9, 64: 1.58e9, 128: 1.56e9, 192: 1.64e9, 255: 1.7e9}
    assert dm.fine_code_at(sweep) == pytest.approx(128 + 64 * 0.5)


def test_fine_code_out_of_range_extrapolates():
    # by the sweep's mean step: 0.1 GHz over 255 codes
    assert dm.fine_code_at({0: 1.61e9, 128: 1.65e9, 255: 1.71e9}) == pytest.approx(-25.5)
    assert dm.fine_code_at({0: 1.49e9, 128: 1.55e9, 255: 1.59e9}) == pytest.approx(255 + 25.5)


def test_fine_code_picks_the_segment_that_holds_the_target():
    sweep = {0: 1.50e9, 64: 1.56e9, 128: 1.58e9, 192: 1.62e9, 255: 1.66e9}
    assert dm.fine_code_at(sweep) == pytest.approx(160.0)


def test_fine_code_garbled_input_fails():
    with pytest.raises(ValueError):
        dm.fine_code_at({0: 1.5e9})
    with pytest.raises(ValueError):
        dm.fine_code_at({0: 1.5e9, 255: float("nan")})


# spare
def test_spare_nearer_end_both_sides():
    assert dm.fine_spare_pct(128) == pytest.approx(25.0)
    assert dm.fine_spare_pct(511 - 128) == pytest.approx(25.0)
    assert dm.fine_spare_pct(10) == pytest.approx(100 * 10 / 512)
    assert dm.fine_spare_pct(506) == pytest.approx(100 * 5 / 512)


def test_spare_negative_outside_range():
    assert dm.fine_spare_pct(-64.0) == pytest.approx(-12.5)
    assert dm.fine_spare_pct(511 + 128) == pytest.approx(-25.0)


# temperature spare: B 2.4 %, 0.2 % of band choice, LSB 0.64 MHz: placement 35 codes
def test_temp_spare_known_drift_down():
    part = dm.temp_spare(250.0, 100.0, 2.4, 0.64e6)
    assert part["drift"] == pytest.approx(-150.0)
    assert part["placement"] == pytest.approx(35.0)
    assert part["low"] == pytest.approx(256 - 35 - 150)
    assert part["high"] == pytest.approx(256 + 35 - 150)
    assert part["spare_low"] == pytest.approx(100 * 71 / 512)
    assert part["spare_high"] == pytest.approx(100 * 141 / 512)
    assert part["spare"] == pytest.approx(100 * 71 / 512)


def test_temp_spare_known_drift_up_keeps_the_high_placement():
    part = dm.temp_spare(100.0, 250.0, 2.4, 0.64e6)
    assert part["high"] == pytest.approx(256 + 35 + 150)
    assert part["spare"] == pytest.approx(100 * (511 - 441) / 512)
    assert part["spare"] == pytest.approx(part["spare_high"])
    assert part["spare_low"] == pytest.approx(100 * (511 - 371) / 512)


def test_temp_spare_placement_follows_step_and_lsb():
    # twice the LSB halves the placement; the step counts half, the band choice whole
    assert dm.temp_spare(0, 0, 2.4, 1.28e6)["placement"] == pytest.approx(17.5)
    assert dm.temp_spare(0, 0, 0.0, 0.64e6)["placement"] == pytest.approx(5.0)
    assert dm.temp_spare(0, 0, 0.0, 0.64e6)["spare"] == pytest.approx(100 * (511 - 261) / 512)


def test_temp_spare_negative_outside_range():
    part = dm.temp_spare(256.0, 0.0, 2.4, 0.64e6)
    assert part["spare"] == pytest.approx(100 * (256 - 35 - 256) / 512)
    assert part["spare"] < 0


def test_temp_spare_garbled_input_fails():
    for args in ((float("nan"), 100, 2.4, 0.64e6), (250, None, 2.4, 0.64e6),
                 (250, 100, "x", 0.64e6), (250, 100, 2.4, 0.0), (250, 100, -1.0, 0.64e6),
                 (250, 100, 2.4, float("inf"))):
        with pytest.raises(ValueError):
            dm.temp_spare(*args)


def test_spare_bad_code_fails():
    for code in (float("nan"), float("inf")):
        with pytest.raises(ValueError):
            dm.fine_spare_pct(code)


# fine LSB and band steps
def test_fine_lsb_per_segment():
    lsb = dm.fine_lsb_hz({0: 1.5e9, 64: 1.564e9, 128: 1.6e9})
    assert lsb == [(0, 64, pytest.approx(1e6)), (64, 128, pytest.approx(36e6 / 64))]


def test_band_steps_only_neighbours():
    steps = dm.band_steps_pct({0: 1.0e9, 1: 1.04e9, 5: 1.2e9, 31: 2.0e9, 30: 1.9e9})
    assert [(a, b) for a, b, _ in steps] == [(0, 1), (30, 31)]
    assert steps[0][2] == pytest.approx(4.0)
    assert steps[1][2] == pytest.approx(100 * 0.1 / 1.9)


def test_band_steps_either_direction():
    up = dm.band_steps_pct({3: 1.0e9, 4: 1.05e9})
    down = dm.band_steps_pct({3: 1.05e9, 4: 1.0e9})
    assert up[0][2] == pytest.approx(5.0)
    assert down[0][2] == pytest.approx(5.0)


def test_band_steps_without_pair_fails():
    with pytest.raises(ValueError):
        dm.band_steps_pct({0: 1.0e9, 2: 1.1e9})


# reachable range
def test_reach_codes_keep_five_percent_at_both_ends():
    low, high = dm.reach_codes()
    assert (low, high) == (26, 485)
    assert dm.fine_spare_pct(low) >= 5 and dm.fine_spare_pct(low - 1) < 5
    assert dm.fine_spare_pct(high) >= 5 and dm.fine_spare_pct(high + 1) < 5
    assert dm.reach_codes(spare_pct=10) == (52, 459)


def test_reach_codes_with_no_room_fail():
    with pytest.raises(ValueError):
        dm.reach_codes(spare_pct=50)
    with pytest.raises(ValueError):
        dm.reach_codes(spare_pct=float("nan"))


def test_reach_takes_the_highest_slow_and_lowest_fast_point():
    slow = {0.0: 0.95e9, 25.0: 0.97e9, 85.0: 1.01e9}
    fast = {0.0: 2.25e9, 25.0: 2.27e9, 85.0: 2.31e9}
    assert dm.reach_hz(slow, fast) == (1.01e9, 2.25e9)
    slow = {0.0: 1.01e9, 25.0: 0.97e9, 85.0: 0.95e9}
    fast = {0.0: 2.31e9, 25.0: 2.27e9, 85.0: 2.25e9}
    assert dm.reach_hz(slow, fast) == (1.01e9, 2.25e9)


def test_reach_missing_or_garbled_input_fails():
    good = {0.0: 1.0e9, 85.0: 1.1e9}
    for slow, fast in (({}, {}), ({}, good), (good, {}),
                       ({0.0: 1.0e9, 85.0: float("nan")}, {0.0: 2.2e9, 85.0: 2.3e9}),
                       ({0.0: 1.0e9}, {0.0: 2.2e9, 85.0: 2.3e9}),
                       ({0.0: 1.0e9, 85.0: 2.4e9}, {0.0: 2.2e9, 85.0: 2.3e9}),
                       ({0.0: 0.0, 85.0: 1.0e9}, {0.0: 2.2e9, 85.0: 2.3e9}),
                       ({0.0: 1.0e9, 85.0: None}, {0.0: 2.2e9, 85.0: 2.3e9})):
        with pytest.raises(ValueError):
            dm.reach_hz(slow, fast)


def test_reach_rates_known_answer():
    assert dm.reach_rates_gbps(1.6e9, 2.0e9, 1) == pytest.approx((12.8, 16.0))
    assert dm.reach_rates_gbps(1.0e9, 2.0e9, 4) == pytest.approx((2.0, 4.0))
    assert dm.reach_rates_gbps(1.0e9, 2.0e9, 8) == pytest.approx((1.0, 2.0))


def test_reach_rates_bad_input_fails():
    for slow, fast, m in ((2.0e9, 1.0e9, 1), (1.0e9, 2.0e9, 0), (1.0e9, 2.0e9, 1.5),
                          (float("nan"), 2.0e9, 1), (0.0, 2.0e9, 1)):
        with pytest.raises(ValueError):
            dm.reach_rates_gbps(slow, fast, m)


def test_reach_margin_known_answer_and_sign():
    assert dm.reach_margin_pct(1.2e9, 1.5e9, 1.25e9) == pytest.approx(4.0)
    assert dm.reach_margin_pct(1.0e9, 1.3e9, 1.25e9) == pytest.approx(4.0)
    assert dm.reach_margin_pct(1.3e9, 1.5e9, 1.25e9) == pytest.approx(-4.0)
    assert dm.reach_margin_pct(1.0e9, 1.2e9, 1.25e9) == pytest.approx(-4.0)
    # the project's 10.3125 Gb/s at m = 1
    assert dm.reach_margin_pct(1.0e9, 2.0e9, 10.3125e9 / 8) == pytest.approx(
        100 * (1 - 1.0e9 / 1.2890625e9))


def test_reach_margin_bad_input_fails():
    for slow, fast, target in ((1.5e9, 1.2e9, 1.25e9), (1.2e9, float("nan"), 1.25e9),
                               (1.2e9, 1.5e9, 0.0), (1.2e9, 1.5e9, None)):
        with pytest.raises(ValueError):
            dm.reach_margin_pct(slow, fast, target)


# pushing
def test_pushing_known_answer_and_sign():
    assert dm.pushing_pct_per_mv(1.596e9, 1.604e9, 1.6e9, 10) == pytest.approx(0.025)
    assert dm.pushing_pct_per_mv(1.604e9, 1.596e9, 1.6e9, 10) == pytest.approx(-0.025)


def test_pushing_bad_input_fails():
    with pytest.raises(ValueError):
        dm.pushing_pct_per_mv(1.6e9, 1.6e9, 1.6e9, 0)
    with pytest.raises(ValueError):
        dm.pushing_pct_per_mv(float("nan"), 1.6e9, 1.6e9, 10)


# phase spacing
def _ideal(period):
    return [1e-9 + p * period / 16 for p in range(16)]


# ring power
def test_ring_power_known_answer():
    assert dm.ring_power_mw(0.7, 2.0e-3) == pytest.approx(1.4)
    assert dm.ring_power_mw(0.735, 1.0e-3) == pytest.approx(0.735)


def test_ring_power_reversed_or_missing_current_fails():
    for current in (-2.0e-3, 0.0, float("nan"), None, "x"):
        with pytest.raises(ValueError):
            dm.ring_power_mw(0.7, current)
    with pytest.raises(ValueError):
        dm.ring_power_mw(0.0, 2.0e-3)


def test_phase_errors_ideal_is_zero_at_any_period():
    for period in (T16, 1.1 * T16):
        assert max(abs(e) for e in dm.phase_errors_ps(_ideal(period), period)) < 1e-9


def test_phase_error_known_answer_scaled_to_1g6():
    period = 2 * T16                              # ring at 800 MHz: errors halve at 1.6 GHz
    rises = _ideal(period)
    rises[5] += 4e-12
    errors = dm.phase_errors_ps(rises, period)
    assert errors[5] == pytest.approx(2.0)
    assert errors[4] == pytest.approx(0.0, abs=1e-9)


def test_phase_error_sign():
    rises = _ideal(T16)
    rises[3] -= 3e-12
    assert dm.phase_errors_ps(rises, T16)[3] == pytest.approx(-3.0)


def test_phase_edges_outside_one_period_fail():
    rises = _ideal(T16)
    rises[15] = rises[0] + T16 + 1e-12
    with pytest.raises(ValueError):
        dm.phase_errors_ps(rises, T16)
    rises = _ideal(T16)
    rises[2] = rises[0] - 1e-12
    with pytest.raises(ValueError):
        dm.phase_errors_ps(rises, T16)


def test_phase_garbled_input_fails():
    with pytest.raises(ValueError):
        dm.phase_errors_ps(_ideal(T16)[:15], T16)
    rises = _ideal(T16)
    rises[7] = float("nan")
    with pytest.raises(ValueError):
        dm.phase_errors_ps(rises, T16)
    with pytest.raises(ValueError):
        dm.phase_errors_ps(_ideal(T16), 0.0)


def test_worst_seed_either_order():
    a = [0.0] * 16
    b = [0.0] * 16
    a[3], b[9] = 1.5, -2.5
    assert dm.worst_phase_error({1: a, 2: b}) == (2, 9, 2.5)
    assert dm.worst_phase_error({1: b, 2: a}) == (1, 9, 2.5)


def test_worst_phase_either_order_within_a_seed():
    a = [0.0] * 16
    a[4], a[11] = -3.0, 2.0
    assert dm.worst_phase_error({8: a}) == (8, 4, 3.0)
    a[4], a[11] = 2.0, -3.0
    assert dm.worst_phase_error({8: a}) == (8, 11, 3.0)


def test_worst_seed_bad_input_fails():
    with pytest.raises(ValueError):
        dm.worst_phase_error({})
    with pytest.raises(ValueError):
        dm.worst_phase_error({1: [0.0] * 15})
    with pytest.raises(ValueError):
        dm.worst_phase_error({1: [math.nan] * 16})
    with pytest.raises(ValueError):
        dm.worst_phase_error({1: [0.0] * 15 + ["late"]})


# phases over settled periods
def _settled(periods, lengths=None, shift=None):
    """ck0's rises and the other phases' rises over periods, each phase p moved by
    shift(p, n) seconds in period n."""
    lengths = lengths or [T16] * periods
    ck0 = [1e-9]
    for length in lengths:
        ck0.append(ck0[-1] + length)
    rises = [[]] + [[ck0[n] + p * lengths[n] / 16 + (shift(p, n) if shift else 0.0)
                     for n in range(periods)] for p in range(1, 16)]
    return ck0, rises


def test_settled_ideal_is_zero():
    ck0, rises = _settled(16)
    out = dm.settled_phase_errors_ps(ck0, rises)
    assert max(abs(e) for e in out["errors"]) < 1e-9
    assert out["period"] == pytest.approx(T16)
    assert out["drift"] < 1e-9


def test_settled_known_answer_is_the_mean_over_periods():
    # phase 11 late by 1 ps in even periods and 3 ps in odd ones: 2 ps on average
    ck0, rises = _settled(16, shift=lambda p, n: (1e-12 if n % 2 == 0 else 3e-12) * (p == 11))
    out = dm.settled_phase_errors_ps(ck0, rises)
    assert out["errors"][11] == pytest.approx(2.0)
    assert out["errors"][10] == pytest.approx(0.0, abs=1e-9)


def test_settled_sign_and_scale_per_period():
    # a ring at 800 MHz: an early edge of 4 ps reads -2 ps at 1.6 GHz
    ck0, rises = _settled(16, lengths=[2 * T16] * 16, shift=lambda p, n: -4e-12 * (p == 3))
    out = dm.settled_phase_errors_ps(ck0, rises)
    assert out["errors"][3] == pytest.approx(-2.0)
    assert out["period"] == pytest.approx(2 * T16)


def test_settled_each_period_on_its_own_length():
    # periods alternate 600 and 650 ps with ideal phases: no error at all
    lengths = [600e-12, 650e-12] * 8
    ck0, rises = _settled(16, lengths=lengths)
    out = dm.settled_phase_errors_ps(ck0, rises)
    assert max(abs(e) for e in out["errors"]) < 1e-9
    assert out["period"] == pytest.approx(625e-12)


def test_settled_drift_reads_and_fails_past_its_limit():
    # phase 5 moves 0.05 ps a period: 0.4 ps from the first half's mean to the second's
    ck0, rises = _settled(16, shift=lambda p, n: 0.05e-12 * n * (p == 5))
    with pytest.raises(ValueError, match="settled"):
        dm.settled_phase_errors_ps(ck0, rises)
    out = dm.settled_phase_errors_ps(ck0, rises, drift_max=0.5)
    assert out["drift"] == pytest.approx(0.4)
    ck0, rises = _settled(16, shift=lambda p, n: -0.05e-12 * n * (p == 5))
    assert dm.settled_phase_errors_ps(ck0, rises, drift_max=0.5)["drift"] == pytest.approx(0.4)


def test_settled_edge_in_the_wrong_period_fails():
    ck0, rises = _settled(16)
    rises[7][4], rises[7][5] = rises[7][5], rises[7][4]
    with pytest.raises(ValueError, match="period 4"):
        dm.settled_phase_errors_ps(ck0, rises)
    ck0, rises = _settled(16, shift=lambda p, n: T16 * (p == 15 and n == 9))
    with pytest.raises(ValueError, match="period 9"):
        dm.settled_phase_errors_ps(ck0, rises)


def test_settled_missing_or_garbled_input_fails():
    ck0, rises = _settled(16)
    with pytest.raises(ValueError):
        dm.settled_phase_errors_ps(ck0[:-1], rises)
    with pytest.raises(ValueError):
        dm.settled_phase_errors_ps(ck0, rises[:15])
    short = [list(r) for r in rises]
    short[9] = short[9][:15]
    with pytest.raises(ValueError):
        dm.settled_phase_errors_ps(ck0, short)
    bad = [list(r) for r in rises]
    bad[2][3] = float("nan")
    with pytest.raises(ValueError):
        dm.settled_phase_errors_ps(ck0, bad)
    with pytest.raises(ValueError):
        dm.settled_phase_errors_ps(ck0[:2], [[]] + [r[:1] for r in rises[1:]], periods=1)
    with pytest.raises(ValueError):
        dm.settled_phase_errors_ps(ck0[:8] + ["x"] + ck0[9:], rises)


# phase deck
def test_phase_deck_step_and_latch_start(tmp_path):
    import dco_phases
    header, netlist = tmp_path / "header.sp", tmp_path / "netlist.sp"
    header.write_text(".param vdd=0.7\n")
    netlist.write_text("")
    deck, _ = dco_phases.phase_deck(str(header), str(netlist), 15, 108, None)
    assert f"tran {dco_phases.PHASE_TSTEP:g} " in deck
    ic = next(line for line in deck.splitlines() if line.startswith(".ic "))
    for p in range(16):
        assert f"v(q{p})={{{p % 2}*vdd}} v(qb{p})={{{1 - p % 2}*vdd}}" in ic
    assert "v(php0)={0.6*vdd} v(phn0)=0" in ic


def test_phase_deck_window_holds_the_settled_periods(tmp_path):
    import dco_phases
    header, netlist = tmp_path / "header.sp", tmp_path / "netlist.sp"
    header.write_text(".param vdd=0.7\n")
    netlist.write_text("")
    deck, tstop = dco_phases.phase_deck(str(header), str(netlist), 15, 108, None)
    periods = dco_phases.PHASE_PERIODS
    assert periods >= 16
    assert tstop >= dco_phases.PHASE_SETTLE + (periods + 1) / (0.9 * 1.6e9)
    assert f"meas tran s0_{periods} when v(ck0)=$&vth rise={periods + 1} " in deck
    assert f"meas tran s15_{periods - 1} when v(ck15)=$&vth rise={periods} td=$&s0_0" in deck
    assert f"s0_{periods + 1} " not in deck and f"s15_{periods} " not in deck
    _, tight = dco_phases.phase_deck(str(header), str(netlist), 15, 108, None, slow=0.96)
    assert tight >= dco_phases.PHASE_SETTLE + (periods + 1) / (0.96 * 1.6e9)
    assert tight < tstop


# the rising run of the fine line
def test_rising_span_whole_sweep_when_every_segment_rises():
    sweep = {0: 1.41e9, 128: 1.50e9, 256: 1.59e9, 384: 1.675e9, 511: 1.756e9}
    assert dm.rising_span(sweep, 270.0) == (0, 511)


def test_rising_span_of_a_dac_that_lost_its_top_bits():
    # codes 128..511 repeat 0..127: flat at the multiples of 128, the last segment rises
    sweep = {0: 1589.0e6, 128: 1588.2e6, 256: 1588.9e6, 384: 1587.5e6, 511: 1674.4e6}
    code = dm.fine_code_at(sweep)
    assert dm.rising_span(sweep, code) == (384, 511)
    assert dm.fine_spare_pct(code, span=(384, 511)) == pytest.approx(100 * (code - 384) / 512)
    assert dm.fine_spare_pct(code, span=(384, 511)) < 5


def test_rising_span_stops_at_a_flat_segment_on_either_side():
    sweep = {0: 1.50e9, 128: 1.58e9, 256: 1.58e9, 384: 1.66e9, 511: 1.74e9}
    assert dm.rising_span(sweep, 64.0) == (0, 128)
    assert dm.rising_span(sweep, 400.0) == (256, 511)
    assert dm.rising_span(sweep, 300.0) == (256, 511)


def test_rising_span_outside_or_flat_is_the_whole_sweep():
    sweep = {0: 1.50e9, 128: 1.58e9, 256: 1.58e9, 384: 1.66e9, 511: 1.74e9}
    assert dm.rising_span(sweep, -20.0) == (0, 511)
    assert dm.rising_span(sweep, 600.0) == (0, 511)


def test_rising_span_bad_input_fails():
    with pytest.raises(ValueError):
        dm.rising_span({0: 1.6e9, 128: 1.6e9, 511: 1.5e9}, 10.0)
    with pytest.raises(ValueError):
        dm.rising_span({0: 1.5e9, 511: float("nan")}, 10.0)
    with pytest.raises(ValueError):
        dm.rising_span({0: 1.5e9, 511: 1.7e9}, None)


def test_temp_spare_within_a_span():
    part = dm.temp_spare(402.0, 442.0, 2.4, 0.64e6, span=(384, 511))
    assert part["high"] == pytest.approx(256 + 35 + 40)
    assert part["low"] == pytest.approx(256 - 35 + 40)
    assert part["spare_high"] == pytest.approx(100 * (331 - 384) / 512)
    assert part["spare"] == pytest.approx(100 * (261 - 384) / 512)


# the bench's local step and temperature headers
def test_local_lsb_in_a_rising_segment_and_mean_on_a_flat_one():
    import dco
    good = {0: 1.42e9, 128: 1.52e9, 256: 1.62e9, 384: 1.71e9, 511: 1.80e9}
    assert dco.local_lsb_hz(good, 100) == pytest.approx(0.1e9 / 128)
    assert dco.local_lsb_hz(good, 511) == pytest.approx(0.09e9 / 127)
    lost = {0: 1.6e9, 128: 1.6001e9, 256: 1.6e9, 384: 1.6001e9, 511: 1.7e9}
    assert dco.local_lsb_hz(lost, 10) == pytest.approx(0.1e9 / 511)
    assert dco.local_lsb_hz(lost, 450) == pytest.approx(0.0999e9 / 127)


def test_header_at_another_temperature(tmp_path):
    import dco
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 85\n.param vdd=0.665\n")
    cold = dco.header_at(str(header), str(tmp_path), 0.0)
    assert dco.header_temp(cold) == 0.0 and dco.header_temp(str(header)) == 85.0
    assert ".param vdd=0.665" in open(cold).read()
    header.write_text("* no temperature\n.param vdd=0.7\n")
    with pytest.raises(Exception, match="temp"):
        dco.header_at(str(header), str(tmp_path), 0.0)
    with pytest.raises(Exception, match="temp"):
        dco.header_temp(str(header))


# the nominal run's settled state for the seeded runs
def write_ascii_raw(path, names, rows):
    head = ("Title: * dco_mc\nDate: Wed Dec 23 00:00:00  2026\nPlotname: Transient Analysis\n"
            f"Flags: real\nNo. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n")
    head += "".join(f"\t{k}\t{name}\t{kind}\n" for k, (name, kind) in enumerate(names))
    body = ""
    for p, row in enumerate(rows):
        body += f" {p}\t{row[0]:.9e}\n" + "".join(f"\t{x:.9e}\n" for x in row[1:]) + "\n"
    path.write_text(head + "Values:\n" + body)


STATE_NAMES = [("time", "time"), ("v(php0)", "voltage"), ("v(xdco.xc0.vr)", "voltage"),
               ("i(vdd)", "current"), ("v(xs1.nm11#di)", "voltage")]


def test_final_state_known_answer(tmp_path):
    import dco_phases
    path = tmp_path / "phases_nominal.raw"
    write_ascii_raw(path, STATE_NAMES, [[0.0, 0.1, 0.6, -1e-3, 0.2],
                                         [2e-12, 0.35, 0.55, -2e-3, 0.3]])
    state = dco_phases.final_state(str(path))
    assert state == {"php0": pytest.approx(0.35), "xdco.xc0.vr": pytest.approx(0.55)}
    assert dco_phases.state_ic(state) == [".ic v(php0)=0.35 v(xdco.xc0.vr)=0.55"]
    many = {f"n{k}": k / 10 for k in range(10)}
    lines = dco_phases.state_ic(many, per_line=4)
    assert len(lines) == 3 and all(line.startswith(".ic v(") for line in lines)
    assert " ".join(lines).count("=") == 10


def test_final_state_missing_or_garbled_fails(tmp_path):
    import dco_phases
    from lewvane import raw
    with pytest.raises(raw.RawFileError):
        dco_phases.final_state(str(tmp_path / "none.raw"))
    path = tmp_path / "garbled.raw"
    write_ascii_raw(path, STATE_NAMES, [[0.0, 0.1, 0.6, -1e-3, 0.2]])
    path.write_text(path.read_text().replace("\t6.000000000e-01", "\tsix tenths"))
    with pytest.raises(raw.RawFileError):
        dco_phases.final_state(str(path))
    write_ascii_raw(path, STATE_NAMES, [[0.0, float("nan"), 0.6, -1e-3, 0.2]])
    with pytest.raises(raw.RawFileError):
        dco_phases.final_state(str(path))
    write_ascii_raw(path, [("time", "time"), ("i(vdd)", "current")], [[0.0, 1e-3]])
    with pytest.raises(raw.RawFileError):
        dco_phases.final_state(str(path))


def test_phase_deck_from_a_state(tmp_path):
    import dco_phases
    header, netlist = tmp_path / "header.sp", tmp_path / "netlist.sp"
    header.write_text(".param vdd=0.7\n")
    netlist.write_text("")
    _, cold = dco_phases.phase_deck(str(header), str(netlist), 15, 108, None, keep="state.raw")
    deck, warm = dco_phases.phase_deck(str(header), str(netlist), 15, 108, None,
                                       state={"php0": 0.35, "xs1.outp": 0.7})
    assert warm == pytest.approx(cold - dco_phases.PHASE_SETTLE + dco_phases.PHASE_SETTLE_WARM)
    ic = [line for line in deck.splitlines() if line.startswith(".ic ")]
    assert ic == [".ic v(php0)=0.35 v(xs1.outp)=0.7"]
    assert f"rise=1 td={dco_phases.PHASE_SETTLE_WARM:g}" in deck
    assert "uic" not in deck and "write " not in deck
    kept, _ = dco_phases.phase_deck(str(header), str(netlist), 15, 108, None, keep="state.raw")
    assert "write state.raw" in kept
