"""Checks of the bench channel and driver (model/lewvane/channel.py).

The ladder checks run ngspice on the written netlist in a temporary folder
(R, L, C, K and T elements only, no device models)."""

import os
import tempfile

import numpy as np
import pytest

from lewvane import channel as ch

UI = 78.125e-12
EDGE = 20e-12


def db(x):
    return 20 * np.log10(np.abs(x))


# --- the line and the model's channel -------------------------------------------
def test_line_loss_at_nyquist():
    assert db(ch.sdd21_line([6.4e9])[0]) == pytest.approx(-14.0, abs=0.05)


def test_line_loss_rises_with_frequency():
    h = db(ch.sdd21_line([1e8, 1e9, 3.2e9, 6.4e9, 12.8e9]))
    assert np.all(np.diff(h) < 0)
    assert -1.5 < h[0] < 0           # DC resistance only, about 0.3 dB


def test_four_port_gives_the_same_sdd21():
    f = np.array([1e8, 3.2e9, 6.4e9, 20e9])
    net = ch.line_network(f)
    net.se2gmm(p=2)                  # (txp, txn) -> d0, (rxp, rxn) -> d1
    assert np.allclose(net.s[:, 1, 0], ch.sdd21_line(f), atol=1e-12)
    # coupled line: the even mode differs from the odd mode
    assert not np.allclose(net.s[:, 3, 2], net.s[:, 1, 0], atol=1e-3)


def test_tx_pad_cap_in_whole_channel():
    # shunt 150 fF between a 50 ohm source and a 50 ohm line: 1/(1 + jwC*25)
    f = 6.4e9
    ratio = ch.sdd21([f])[0] / ch.sdd21_line([f])[0]
    expect = 1 / (1 + 2j * np.pi * f * 150e-15 * 25.0)
    assert db(ratio) == pytest.approx(db(expect), abs=0.03)
    # the AC coupling is invisible in band and blocks DC
    assert db(ch.sdd21([1e7])[0] / ch.sdd21_line([1e7])[0]) == pytest.approx(0, abs=0.01)
    assert db(ch.sdd21([10.0])[0]) < -40


def test_garbled_frequencies_fail():
    for bad in ([], [0.0], [-1e9]):
        with pytest.raises(ValueError):
            ch.sdd21_line(bad)


# --- the ladder netlist through ngspice -------------------------------------------
def test_ladder_ac_matches_line():
    f, h = ch.spice_sdd21(1e7, 20e9, 40, line_only=True)
    assert f[0] == pytest.approx(1e7) and f[-1] == pytest.approx(20e9)
    err = db(h) - db(ch.sdd21_line(f))
    assert np.max(np.abs(err)) < 0.5, "worst %.3f dB at %.3g Hz" % (
        np.max(np.abs(err)), f[np.argmax(np.abs(err))])


def test_whole_subckt_ac_matches_model():
    f, h = ch.spice_sdd21(1e7, 20e9, 20, line_only=False)
    err = db(h) - db(ch.sdd21(f))
    assert np.max(np.abs(err)) < 0.5


def _ifft_pulse(t0, fs=2e12, n=2 ** 15):
    """Pulse at a 50 ohm a leg load for 1 V differential open-circuit, one UI
    from t0 (edges 0-100 % over EDGE), by IFFT of S21 of the distributed line."""
    f = np.fft.rfftfreq(n, 1 / fs)
    f[0] = 1.0
    w = 2 * np.pi * f
    spec = UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-1j * w * (t0 + (UI + EDGE) / 2))
    v = np.fft.irfft(ch.sdd21_line(f) * spec * fs, n) / 2
    return np.arange(n) / fs, v


def test_ladder_pulse_matches_ifft():
    t0 = 100e-12
    with tempfile.TemporaryDirectory() as tmp:
        ch.write_spice(os.path.join(tmp, "ch.sp"), line_only=True)
        deck = "\n".join([
            "lw_channel pulse", ".include ch.sp",
            "Vp sp 0 PWL(0 0 %g 0 %g 0.5 %g 0.5 %g 0)" % (t0, t0 + EDGE, t0 + UI, t0 + UI + EDGE),
            "Vn sn 0 PWL(0 0 %g 0 %g -0.5 %g -0.5 %g 0)" % (t0, t0 + EDGE, t0 + UI, t0 + UI + EDGE),
            "Rsp sp txp 50", "Rsn sn txn 50",
            "Xch txp txn rxp rxn lw_channel",
            "Rlp rxp 0 50", "Rln rxn 0 50",
            ".control", "tran 0.25p 5n 0 0.25p",
            "let vd = v(rxp)-v(rxn)", "linearize vd",
            "wrdata tran.txt vd", "quit", ".endc", ".end", ""])
        ch.run_ngspice(deck, tmp)
        d = ch._read_table(os.path.join(tmp, "tran.txt"))
    ts, vs = d[:, 0], d[:, 1]
    assert ts[-1] == pytest.approx(5e-9, rel=1e-3), "ngspice stopped early"
    tr, vr = _ifft_pulse(t0)
    ref = np.interp(ts, tr, vr)
    peak = np.max(ref)
    assert 0.05 < peak < 0.5
    assert abs(ts[np.argmax(vs)] - ts[np.argmax(ref)]) < 2e-12
    assert np.max(np.abs(vs - ref)) < 0.02 * peak, "worst %.2f %% of the peak" % (
        100 * np.max(np.abs(vs - ref)) / peak)


# --- the driver -------------------------------------------------------------------
def _driver_run(bits, t_start, load):
    with tempfile.TemporaryDirectory() as tmp:
        ch.write_driver(os.path.join(tmp, "drv.sp"), bits, t_start)
        deck = ["lw_driver check", ".include drv.sp", "Xd txp txn lw_driver"]
        deck += ["Rl txp txn %g" % load] if load else ["Rl1 txp 0 1e12", "Rl2 txn 0 1e12"]
        tstop = t_start + (len(bits) + 1) * UI
        deck += [".control", "tran 0.5p %g 0 0.5p" % tstop, "let vd = v(txp)-v(txn)",
                 "let vc = (v(txp)+v(txn))/2", "linearize vd vc",
                 "wrdata drv.txt vd vc", "quit", ".endc", ".end", ""]
        ch.run_ngspice("\n".join(deck), tmp)
        d = ch._read_table(os.path.join(tmp, "drv.txt"))
    return d[:, 0], d[:, 1], d[:, 3]


def test_driver_open_circuit_levels_edges_and_start():
    bits = [1, 1, 0, 1, 0, 0, 0, 1]
    t_start = 200e-12
    t, vd, vc = _driver_run(bits, t_start, load=None)
    assert np.max(np.abs(vd[t < t_start])) < 1e-6          # 0 V differential first
    assert np.max(np.abs(vc)) < 1e-6                       # common mode stays
    assert np.max(vd) - np.min(vd) == pytest.approx(0.8, rel=1e-3)
    # each bit's level, sampled at its centre: 1 = txp high
    centres = t_start + (np.arange(len(bits)) + 0.5) * UI
    lv = np.interp(centres, t, vd)
    assert np.allclose(lv, np.where(np.array(bits) == 1, 0.4, -0.4), atol=1e-3)
    # the 1 -> 0 edge at bit 2 lasts 20 ps: 10-90 % in 16 ps
    seg = (t > t_start + 2 * UI - 5e-12) & (t < t_start + 2 * UI + 30e-12)
    ts, vs = t[seg], vd[seg]
    t90 = ts[np.argmax(vs < 0.32)]
    t10 = ts[np.argmax(vs < -0.32)]
    assert t10 - t90 == pytest.approx(16e-12, abs=1e-12)
    assert t90 - (t_start + 2 * UI) == pytest.approx(2e-12, abs=1e-12)


def test_driver_into_matched_load_is_400mvppd():
    t, vd, _ = _driver_run([1, 0, 1, 1, 0], 100e-12, load=100.0)
    assert np.max(vd) - np.min(vd) == pytest.approx(0.4, rel=1e-3)


def test_driver_pwl_corner_points():
    t, v = ch.driver_pwl([0, 1], 50e-12)
    assert list(np.round(t * 1e12, 6)) == [0, 50, 70, 128.125, 148.125]
    assert list(v) == [0, 0, -0.4, -0.4, 0.4]
    t, v = ch.driver_pwl([1], 0.0)                        # start on the first edge
    assert list(np.round(t * 1e12, 6)) == [0, 20] and list(v) == [0, 0.4]


def test_driver_file_keeps_edge_times_on_a_long_pattern():
    bits = list(ch.prbs7(1536))
    t_ref, v_ref = ch.driver_pwl(bits, 200e-12)
    with tempfile.TemporaryDirectory() as tmp:
        path = ch.write_driver(os.path.join(tmp, "drv.sp"), bits, 200e-12)
        text = open(path).read()
    assert text.count(".subckt lw_driver txp txn") == 1
    assert "generated by model/lewvane/channel.py" in text
    body = text.split("Bdrvp dp 0 V=pwl(time,")[1].split("+ )")[0]
    nums = np.array([float(x) for x in body.replace("+", " ").replace(",", " ").split()])
    t, vp = nums[0::2], nums[1::2]
    assert np.max(np.abs(t[:-1] - t_ref)) < 1e-17
    assert np.allclose(vp[:-1], v_ref / 2)
    assert np.all(np.diff(t) > 0)
    assert vp[-1] == vp[-2] and t[-1] > 200e-12 + 1536 * UI   # the last level held


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [1, -1], [0, 0.5], ["1"], [True]])
def test_driver_rejects_garbled_bits(bits):
    with tempfile.TemporaryDirectory() as tmp:
        with pytest.raises(ValueError):
            ch.write_driver(os.path.join(tmp, "drv.sp"), bits, 0.0)
        assert not os.path.exists(os.path.join(tmp, "drv.sp"))


def test_driver_rejects_bad_timing():
    for kw in (dict(t_start=-1e-12), dict(t_start=0.0, edge=0.0),
               dict(t_start=0.0, edge=100e-12)):
        with pytest.raises(ValueError):
            ch.driver_pwl([0, 1], **kw)


# --- PRBS7 ----------------------------------------------------------------------------
def test_prbs7_sequence():
    b = ch.prbs7(300)
    assert list(b[:7]) == [1] * 7                         # seed 0x7F
    assert all(b[n] == b[n - 6] ^ b[n - 7] for n in range(7, 300))
    assert np.array_equal(b[:127], b[127:254])            # period 127
    assert int(b[:127].sum()) == 64                       # 64 ones, 63 zeros
    run = max(len(s) for s in "".join(map(str, b[:127])).split("0"))
    assert run == 7
    # a different seed is a shift of the same sequence
    c = ch.prbs7(127, seed=0x01)
    assert list(c[:7]) == [1, 0, 0, 0, 0, 0, 0]
    assert any(np.array_equal(np.roll(b[:127], -k), c) for k in range(127))


@pytest.mark.parametrize("kw", [dict(n=10, seed=0), dict(n=10, seed=128), dict(n=-1),
                                dict(n=2.5)])
def test_prbs7_rejects_garbled_input(kw):
    with pytest.raises(ValueError):
        ch.prbs7(**kw)
