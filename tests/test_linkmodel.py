"""Known answers and garbled input for the link model and its block runs."""

import os

import numpy as np
import pytest

from lewvane import blocks, linkmodel

A = linkmodel.DRIVER_VPPD / 2      # 0.4 V open-circuit amplitude
T = linkmodel.UI


def flat_channel(f):
    return np.ones_like(f, dtype=complex)


def fft_band():
    """A front-end grid over the whole FFT band (so nothing is cut at 40 GHz)."""
    f, _ = linkmodel.fft_grid()
    return f[1:]


def test_ideal_channel_pulse_is_the_driver_trapezoid():
    # H = 1, S21 = 1: the pulse is the driver bit itself, A high, ramps of 20 ps centred on the
    # bit's edges at 0 and T (A/2 at t = 0 and T, 0 at -10 ps and T + 10 ps, A inside).
    f = fft_band()
    t, p = linkmodel.pulse_response(f, np.ones_like(f, complex), flat_channel)
    at = lambda tt: np.interp(tt, t, p)
    assert at(T / 2) == pytest.approx(A, abs=0.01 * A)
    assert at(0.0) == pytest.approx(A / 2, abs=0.02 * A)
    assert at(T) == pytest.approx(A / 2, abs=0.02 * A)
    assert abs(at(-12e-12)) < 0.02 * A
    assert abs(at(T + 12e-12)) < 0.02 * A
    assert at(5e-12) == pytest.approx(0.75 * A, abs=0.02 * A)   # mid-ramp: rising, not falling


def test_first_order_front_end_pulse():
    # H = 1 / (1 + j f / fc), sharp edges: p = A (1 - e^(-t/tau)) on 0..T, then
    # p(T) e^(-(t - T)/tau); peak A (1 - e^(-T/tau)) at t = T.
    fc = 5e9
    tau = 1 / (2 * np.pi * fc)
    f = fft_band()
    t, p = linkmodel.pulse_response(f, 1 / (1 + 1j * f / fc), flat_channel, edge=0.0)
    expect = np.where(t < 0, 0.0,
                      np.where(t < T, A * (1 - np.exp(-t / tau)),
                               A * (1 - np.exp(-T / tau)) * np.exp(-(t - T) / tau)))
    assert np.max(np.abs(p - expect)) < 0.01 * A
    assert np.max(p) == pytest.approx(A * (1 - np.exp(-T / tau)), rel=0.01)


def test_long_tail_is_kept_whole():
    # H = 0.8 / (1 + j f / 20 GHz) + 0.2 / (1 + j f / f2), tau2 = 40 UI, sharp edges. At the
    # peak (t = T) the cursor is A (0.8 (1 - x1) + 0.2 (1 - x2)) and the tail's samples sum to
    # A (0.8 x1 + 0.2 x2), x = exp(-T / tau): worst eye 2 A (0.8 (1 - 2 x1) + 0.2 (1 - 2 x2)).
    # A cut 56 UI after the peak drops 0.2 A x2^56 of it (about 8 % of the eye).
    tau1, tau2 = 1 / (2 * np.pi * 20e9), 40 * T
    f, _ = linkmodel.fft_grid()            # from DC: the slow pole lies below the first bin
    h = 0.8 / (1 + 2j * np.pi * f * tau1) + 0.2 / (1 + 2j * np.pi * f * tau2)
    t, p = linkmodel.pulse_response(f, h, flat_channel, edge=0.0)
    assert len(p) == linkmodel.WINDOW_UI * linkmodel.SAMPLES_PER_UI
    x1, x2 = np.exp(-T / tau1), np.exp(-T / tau2)
    worst = 2 * A * (0.8 * (1 - 2 * x1) + 0.2 * (1 - 2 * x2))
    e = linkmodel.eyes(p, linkmodel.lane_bits())
    assert e["pd_height_mv"] == pytest.approx(1e3 * worst, rel=0.003)
    assert 1e3 * (worst + 2 * 0.2 * A * x2 ** 56) > 1.06 * e["pd_height_mv"]


def test_channel_delay_and_gain_carry_through():
    # S21 = 0.5 e^(-j 2 pi f 1 ns): the trapezoid at half height, 1 ns late.
    f = fft_band()
    t, p = linkmodel.pulse_response(f, np.ones_like(f, complex),
                                    lambda ff: 0.5 * np.exp(-2j * np.pi * ff * 1e-9))
    assert np.interp(1e-9 + T / 2, t, p) == pytest.approx(0.5 * A, abs=0.01 * A)
    assert abs(np.interp(1e-9 - 15e-12, t, p)) < 0.01 * A


def test_front_end_cut_above_its_sweep():
    f, _ = linkmodel.fft_grid()
    fa = np.array([1e7, 1e9, 40e9])
    h = linkmodel.front_end_on(f, fa, np.array([2.0, 2.0, 2.0], complex))
    assert np.all(h[f > 40e9] == 0)
    assert np.allclose(h[(f > 0) & (f <= 40e9)], 2.0)


@pytest.mark.parametrize("fa, ha", [
    ([1e9], [1.0]),                              # one point
    ([1e9, 1e8], [1.0, 1.0]),                    # descending
    ([1e8, 1e9], [1.0, np.nan]),                 # not finite
    ([1e8, 1e9, 1e10], [1.0, 1.0]),              # lengths differ
])
def test_front_end_garbled_raises(fa, ha):
    f, _ = linkmodel.fft_grid()
    with pytest.raises(ValueError):
        linkmodel.front_end_on(f, np.array(fa), np.array(ha, complex))


def test_channel_garbled_raises():
    f = fft_band()
    with pytest.raises(ValueError):
        linkmodel.pulse_response(f, np.ones_like(f, complex), lambda ff: ff * np.nan)


def test_ideal_channel_pattern_eye_full_swing_one_ui():
    # The pattern eye of an ideal channel: height 2 A = 800 mV, width 1 UI (crossings at the
    # bit edges for every transition).
    f = fft_band()
    _, p = linkmodel.pulse_response(f, np.ones_like(f, complex), flat_channel)
    bits = np.array([(k * 37 + (k >> 2)) % 3 == 0 for k in range(254)], int)
    e = linkmodel.eyes(p, bits)
    assert e["height_mv"] == pytest.approx(800, rel=0.02)
    # On the 1/32 UI grid the sample at each crossing is not strictly open: width 1 - 2/32.
    assert e["width_ui"] == pytest.approx(1.0 - 2 / 32, abs=0.01)
    assert e["pd_height_mv"] == pytest.approx(800, rel=0.02)


@pytest.mark.parametrize("scale", [2, 8])
def test_trapezoid_at_a_longer_ui(scale):
    # 10.3125 Gb/s and below: the bit lasts ui, A at its middle, A/2 at its edges
    ui = scale * T
    f, _ = linkmodel.fft_grid(ui=ui)
    t, p = linkmodel.pulse_response(f[1:], np.ones(f.size - 1, complex), flat_channel, ui=ui)
    at = lambda tt: np.interp(tt, t, p)
    assert at(ui / 2) == pytest.approx(A, abs=0.01 * A)
    assert at(ui) == pytest.approx(A / 2, abs=0.02 * A)
    assert t[1] - t[0] == pytest.approx(ui / linkmodel.SAMPLES_PER_UI)
    assert abs(at(ui + 10e-12 + (t[1] - t[0]))) < 0.02 * A      # a sample past the ramp


@pytest.mark.parametrize("scale", [1, 2])
def test_first_order_eye_at_a_longer_ui(scale):
    # H = 1 / (1 + j f / 2.5 GHz), sharp edges: the worst eye is 2 A (1 - 2 x), x = e^(-ui/tau),
    # 0.414 of 2 A at 78.125 ps and 0.828 at twice that (within 3 %: the sharp edges alias on
    # the 1/32 UI grid)
    tau = 1 / (2 * np.pi * 2.5e9)
    ui = scale * T
    f = fft_band()
    _, p = linkmodel.pulse_response(f, 1 / (1 + 1j * f / 2.5e9), flat_channel, edge=0.0, ui=ui)
    e = linkmodel.eyes(p, linkmodel.lane_bits())
    x = np.exp(-ui / tau)
    assert e["pd_height_mv"] == pytest.approx(1e3 * 2 * A * (1 - 2 * x), rel=0.03)


def test_channel_held_below_the_front_ends_sweep_at_a_long_ui():
    # at 1.25 Gb/s the window's bins lie 2.4 MHz apart: the channel is asked once at the
    # sweep's first frequency, on a rising grid, and every bin below takes that value
    f, _ = linkmodel.fft_grid(ui=800e-12)
    asked = []

    def channel(ff):
        asked.append(np.array(ff))
        return 1.0 / (1.0 + 1j * ff / 1e9)

    s = linkmodel.channel_on(f, channel, 1e7)
    grid = asked[0]
    assert grid[0] == 1e7 and np.all(np.diff(grid) > 0)
    below = f <= 1e7
    assert np.count_nonzero(below) == 5
    assert np.all(s[below] == channel(np.array([1e7]))[0])
    assert s[~below] == pytest.approx(channel(f[~below]))


@pytest.mark.parametrize("ui", [0.0, -T, float("nan")])
def test_bad_ui_raises(ui):
    f = fft_band()
    with pytest.raises(ValueError):
        linkmodel.pulse_response(f, np.ones_like(f, complex), flat_channel, ui=ui)


# ---- block runs: ngspice failures must raise ----

HEADER_TT = "* tt\n.temp 25\n.param vdd=0.7\n.param rscale=1\n.param cscale=1\n.param cwire=1.5e-16\n"


def test_ngspice_error_raises(tmp_path):
    deck = "garbled\nR1 a 0 1k\nXbad a nosuchsubckt\n.control\nop\n.endc\n.end\n"
    with pytest.raises(blocks.NgspiceError):
        blocks.run_ngspice(str(tmp_path), "bad", deck)


def test_run_that_stops_short_raises(tmp_path):
    deck = ("short\nV1 a 0 pulse(0 1 0 10p 10p 100p 200p)\nR1 a b 1k\nC1 b 0 10f\n"
            ".control\ntran 1p 1n\nlet tend = time[length(time) - 1]\nprint tend\n.endc\n.end\n")
    log = blocks.run_ngspice(str(tmp_path), "short", deck)
    tend = blocks._value(log, "tend")
    assert tend == pytest.approx(1e-9)
    with pytest.raises(blocks.NgspiceError):
        blocks.require_end(tend, 2e-9, "test transient")
    blocks.require_end(tend, 1e-9, "test transient")


def test_missing_or_garbled_table_raises(tmp_path):
    with pytest.raises(blocks.NgspiceError):
        blocks.read_table(str(tmp_path / "none.txt"), 3)
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency h h\n1e7 1.0\n")
    with pytest.raises(blocks.NgspiceError):
        blocks.read_table(str(bad), 3)


def test_ctle_ac_without_the_blocks_raises(tmp_path):
    # A netlist that lacks the front end's cells: ngspice fails, and so must ctle_ac.
    header = tmp_path / "header.spice"
    header.write_text(HEADER_TT)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    root = tmp_path / "root"
    os.makedirs(root / "spice")
    (root / "spice" / "lw_ctle.sp").write_text("* no subckt\n")
    with pytest.raises(blocks.NgspiceError):
        blocks.ctle_ac(str(tmp_path / "run"), str(header), str(netlist), str(root))


def test_code_bits_order_and_range():
    # code[4:0] = {r1 r0 c2 c1 c0}: code 1 is c0 alone, code 16 is r1 alone
    assert dict(zip(blocks.CTLE_PINS, blocks.code_bits(1, 5))) == \
        {"c0": 1, "c1": 0, "c2": 0, "r0": 0, "r1": 0}
    assert dict(zip(blocks.CTLE_PINS, blocks.code_bits(16, 5))) == \
        {"c0": 0, "c1": 0, "c2": 0, "r0": 0, "r1": 1}
    with pytest.raises(ValueError):
        blocks.code_bits(32, 5)
    with pytest.raises(ValueError):
        blocks.code_bits(-1, 5)


def test_header_without_vdd_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no vdd\n.temp 25\n")
    with pytest.raises(blocks.NgspiceError):
        blocks.header_vdd(str(header))
