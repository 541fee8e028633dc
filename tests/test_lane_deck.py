"""The lane's deck (benches/lane.py): the ring's nine fine pins and kick, the co-simulation's
12-bit out vector, and the loop's start code."""
import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
spec = importlib.util.spec_from_file_location("lane_bench", os.path.join(ROOT, "benches", "lane.py"))
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def lines():
    codes = {"ctle_code": 12, "dco_band": 18}
    text = lane.deck("tt", 0.7, "/h.sp", "/n.sp", "/c.sp", "/d.sp", "/l.so", codes, 20e-9,
                     2.6e-12, 1e9, False)
    return text.splitlines()


def statement(deck, first):
    """The statement that begins with first, its continuation lines joined."""
    k = next(i for i, ln in enumerate(deck) if ln.startswith(first))
    words = deck[k].split()
    for ln in deck[k + 1:]:
        if not ln.startswith("+"):
            break
        words += ln[1:].split()
    return words


def test_lane_ports_in_the_rings_order():
    words = statement(lines(), "Xrx ")
    fine = [f"f{k}" for k in range(9)]
    assert words[1:] == (["padp", "padn", "iref", "c0", "c1", "c2", "r0", "r1"]
                         + [f"b{k}" for k in range(5)] + fine + ["kick", "short"]
                         + [f"tp{k}" for k in range(6)] + [f"tn{k}" for k in range(6)]
                         + [f"d{i}" for i in range(8)] + [f"up{i}" for i in range(8)]
                         + [f"dn{i}" for i in range(8)]
                         + ["ck0", "vdd_front", "vdd_clock", "vdd_sampler", "vdd_retime", "0",
                            "lw_rx"])
    assert "Vkick kick 0 0" in lines()
    # the same count of pins as the level's own port list
    with open(os.path.join(ROOT, "spice", "lw_rx.sp")) as f:
        level = statement(f.read().splitlines(), ".subckt lw_rx ")
    assert len(words) == len(level)
    assert "Vshort short 0 0" in lines() and "Vtp5 tp5 0 0" in lines()


def test_cosim_out_vector_is_fine_msb_first_then_the_vote():
    deck = lines()
    loop = " ".join(statement(deck, "Aloop "))
    assert loop.endswith("[fd8 fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0 vud vdd_d updd] lw_loop")
    dac = " ".join(statement(deck, "Afine "))
    assert dac == ("Afine [fd8 fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0 vud vdd_d updd] "
                   "[fa8 fa7 fa6 fa5 fa4 fa3 fa2 fa1 fa0 vote_up vote_dn upd] lw_dac")
    # a kit buffer drives each of the nine fine pins, and each is saved
    for k in range(9):
        assert f"Xfb{k} 0 vddl fb{k} f{k} BUFx4_ASAP7_75t_L" in deck
    assert not any(ln.startswith("Xfb9") for ln in deck)
    save = statement(deck, ".save ")
    assert [w for w in save if w.startswith("v(f")] == [f"v(f{k})" for k in range(9)]


def test_fine_bus_order():
    assert lane.fine_bus("x").split() == [f"x{k}" for k in range(8, -1, -1)]


def test_each_supply_domain_fed_from_vdd_through_its_own_sensor():
    deck = lines()
    for domain in ("front", "clock", "sampler", "retime"):
        assert f"R{domain} vdd vdd_{domain} 0.001" in deck
    assert "Vdd vdd 0 {vdd}" in deck and "Vddl vddl 0 {vdd}" in deck
    # IREF inside the total and the front end's domain; the kit buffers outside both
    assert "Iref vdd_front iref 5e-05" in deck
    assert not any(ln.startswith("Xfb") and " vdd " in ln for ln in deck)
    save = statement(deck, ".save ")
    assert {"i(vdd)", "@rfront[i]", "@rclock[i]", "@rsampler[i]", "@rretime[i]"} <= set(save)


def test_level_puts_every_block_on_its_domain():
    with open(os.path.join(ROOT, "spice", "lw_rx.sp")) as f:
        text = f.read().splitlines()
    level = statement(text, ".subckt lw_rx ")
    assert level[-5:] == ["vdd_front", "vdd_clock", "vdd_sampler", "vdd_retime", "vss"]
    domain = {"lw_bias": "vdd_front", "lw_pad_term": "vdd_front", "lw_in_short": "vdd_front",
              "lw_ctle": "vdd_front", "lw_buf": "vdd_front", "lw_offset_dac": "vdd_front",
              "lw_dco": "vdd_clock", "lw_ck2cmos": "vdd_clock", "lw_ckdist": "vdd_clock",
              "lw_sampler": "vdd_sampler", "lw_retime": "vdd_retime", "lw_tdet": "vdd_retime"}
    count = {}
    for k, ln in enumerate(text):
        if ln.startswith("X"):
            words = statement(text[k:], ln.split()[0] + " ")
            assert words[-3:] == [domain[words[-1]], "vss", words[-1]]
            count[words[-1]] = count.get(words[-1], 0) + 1
    assert count["lw_sampler"] == 16 and count["lw_ck2cmos"] == 16
    assert set(count) == set(domain)


# lines and lossy channels
def test_lines_derive_ui_period_and_centre_samplers():
    r12, r10, r6 = (lane.LINES[n] for n in ("r12g8", "r10g3125", "r6g4"))
    assert r12.ui == pytest.approx(78.125e-12) and r12.t_ck == pytest.approx(625e-12)
    assert r10.t_ck == pytest.approx(1 / 1.2890625e9)
    assert r6.ui == pytest.approx(156.25e-12) and r6.t_ck == pytest.approx(625e-12)
    assert list(r12.centre_phases) == list(range(1, 16, 2))
    assert list(r6.centre_phases) == [1, 5, 9, 13]


def test_bench_line_keeps_the_release_and_alignment_end():
    r12 = lane.LINES["r12g8"]
    assert r12.t_release == pytest.approx(6e-9)
    assert r12.t_align == pytest.approx(7.5e-9)
    assert r12.channel_delay[0] < 3.06e-9 < r12.channel_delay[1]


def test_longer_line_moves_the_window_and_holds_the_alignment_bits():
    for loss in (18.0, 20.0, 28.0):
        line = lane.LINES["r12g8"]._replace(loss_db=loss)
        t_line = lane.channel.line_delay(loss)
        assert line.channel_delay == pytest.approx((t_line - 0.5e-9, t_line + 1.5e-9))
        assert line.t_release >= lane.T_DRIVER + t_line + lane.T_ARRIVAL
        bits = int((line.t_align - lane.T_DRIVER - line.channel_delay[1]) / line.ui) - 1
        assert bits - lane.ALIGN_FIRST_BIT >= lane.ALIGN_BITS
    assert (lane.LINES["r12g8"]._replace(loss_db=28.0).t_align
            > lane.LINES["r12g8"]._replace(loss_db=20.0).t_align)


def test_lane_line_from_the_environment():
    assert lane.lane_line({}) == lane.LINES["r12g8"]
    line = lane.lane_line({"LEWVANE_LANE_RATE": "r6g4", "LEWVANE_LANE_LOSS_DB": "18"})
    assert line.m == 2 and line.loss_db == 18.0
    for bad in ({"LEWVANE_LANE_RATE": "r9g9"}, {"LEWVANE_LANE_LOSS_DB": "abc"},
                {"LEWVANE_LANE_LOSS_DB": "nan"}, {"LEWVANE_LANE_LOSS_DB": "100"}):
        with pytest.raises(ValueError):
            lane.lane_line(bad)


def test_starts_take_the_lines_gains():
    r12, r10 = lane.LINES["r12g8"], lane.LINES["r10g3125"]
    assert lane.TRACK.gains(r12) == dict(KP=2, KP_ACQ=2, KI=16, KI_ACQ=16, GEAR_LEN=0)
    assert lane.ACQUIRE.gains(r12) == dict(KP=2, KP_ACQ=8, KI=16, KI_ACQ=64, GEAR_LEN=32)
    assert lane.TRACK.gains(r10)["KP"] == r10.gains.kp != 2


def test_lock_offset_sign_and_wrap():
    ui, t_first, delay = 100e-12, 1e-9, 3e-9
    centres = t_first + delay + (np.arange(50) + 0.5) * ui
    assert lane.lock_offset(centres + 0.2 * ui, t_first, delay, ui) == pytest.approx(0.2)
    assert lane.lock_offset(centres - 0.2 * ui, t_first, delay, ui) == pytest.approx(-0.2)
    assert lane.lock_offset(centres + 0.7 * ui, t_first, delay, ui) == pytest.approx(-0.3)
    with pytest.raises(lane.measure.MeasurementError):
        lane.lock_offset(np.array([]), t_first, delay, ui)


def test_model_error_of_a_closed_eye_is_no_figure():
    assert lane.model_error_pct(0.9, 0.75) == pytest.approx(20.0)
    assert lane.model_error_pct(0.6, 0.75) == pytest.approx(20.0)
    assert lane.model_error_pct(0.5, 0.0) is None
