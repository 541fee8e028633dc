"""The front end's limiter: fit known answers, garbled transfers, the code mapping, the deck."""

import os

import numpy as np
import pytest

from lewvane import blocks, frontend_dc, linkmodel

X = np.linspace(-1.2, 1.2, 121)


def clip(v, fs, n):
    return v / (1 + np.abs(v / fs) ** n) ** (1 / n)


@pytest.mark.parametrize("gain, fs, n", [(4.45, 0.39, 3.5), (0.61, 0.33, 3.9), (1.6, 0.385, 2.0)])
def test_fit_recovers_the_limiter(gain, fs, n):
    lim = frontend_dc.fit_limiter(X, clip(gain * X, fs, n))
    assert lim.gain == pytest.approx(gain, rel=1e-3)
    assert lim.full_scale == pytest.approx(fs, rel=1e-3)
    assert lim.sharpness == pytest.approx(n, rel=1e-2)
    assert lim.rms_error < 1e-5


def test_limiter_is_odd_linear_when_small_and_limited_when_large():
    lim = frontend_dc.Limiter(0.385, 3.5, 1.0, 0.0)
    assert lim(0.001) == pytest.approx(0.001, rel=1e-6)
    assert lim(-0.001) == pytest.approx(-0.001, rel=1e-6)
    assert lim(10.0) == pytest.approx(0.385, rel=1e-3)
    assert lim(-10.0) == pytest.approx(-0.385, rel=1e-3)
    assert lim(0.385) == pytest.approx(0.385 / 2 ** (1 / 3.5))
    v = np.linspace(-2, 2, 401)
    assert np.all(np.diff(lim(v)) > 0)


@pytest.mark.parametrize("y", [
    -clip(2 * X, 0.39, 3.5),                        # inverted
    np.where(np.abs(X) < 0.5, 0.0, np.sign(X)),      # dead at zero
    clip(2 * X, 0.39, 3.5) * np.nan,                 # not finite
    0.3 * np.sign(X) * (np.abs(X) > 0.01) + 5 * X ** 3,   # no limiter at all
])
def test_fit_rejects_garbled_transfers(y):
    with pytest.raises(ValueError):
        frontend_dc.fit_limiter(X, y)


def test_fit_rejects_short_or_one_sided_sweeps():
    with pytest.raises(ValueError):
        frontend_dc.fit_limiter(X[:5], X[:5])
    with pytest.raises(ValueError):
        frontend_dc.fit_limiter(X[X > 0], clip(X[X > 0], 0.39, 3.5))
    with pytest.raises(ValueError):
        frontend_dc.limiters({0: (X, clip(X, 0.39, 3))})


def test_code_to_resistor_code():
    # code {r1 r0 c2 c1 c0}: 7 is r 0, 8 is r 1, 20 is r 2, 26 is r 3
    assert [frontend_dc.res_code(c) for c in (0, 7, 8, 20, 26, 31)] == [0, 0, 1, 2, 3, 3]
    by_res = {r: frontend_dc.Limiter(0.1 * (r + 1), 3, 1, 0) for r in range(4)}
    assert frontend_dc.limiter_for(20, by_res).full_scale == pytest.approx(0.3)
    with pytest.raises(ValueError):
        frontend_dc.res_code(32)


def test_limited_model_eye_of_an_ideal_channel():
    # the ideal driver's +-0.4 V through the limiter: height 2 L(0.4), width unchanged
    f, _ = linkmodel.fft_grid()
    f = f[1:]
    _, p = linkmodel.pulse_response(f, np.ones_like(f, complex), lambda ff: np.ones_like(ff, complex))
    lim = frontend_dc.Limiter(0.385, 3.5, 1.0, 0.0)
    bits = linkmodel.lane_bits()
    lin = linkmodel.eyes(p, bits)
    e = linkmodel.eyes(p, bits, limiter=lim)
    assert e["height_mv"] == pytest.approx(2e3 * lim(0.4), rel=0.02)
    assert e["pd_height_mv"] == pytest.approx(2e3 * lim(0.4), rel=0.02)
    assert e["width_ui"] == lin["width_ui"]


def test_deck_sets_each_resistor_code(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n.param rscale=1\n.param cscale=1\n")
    deck = frontend_dc.dc_deck(str(header), str(tmp_path / "cells.spice"))
    assert deck.count("dc Vin -1.2 1.2 0.02") == 4
    alters = [ln for ln in deck.splitlines() if ln.startswith("alter")]
    assert alters == ["alter Vr0 dc = 0", "alter Vr1 dc = 0", "alter Vr0 dc = 0.7",
                      "alter Vr1 dc = 0", "alter Vr0 dc = 0", "alter Vr1 dc = 0.7",
                      "alter Vr0 dc = 0.7", "alter Vr1 dc = 0.7"]


def test_sweep_without_the_blocks_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n.param rscale=1\n.param cscale=1\n"
                      ".param cwire=1.5e-16\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    root = tmp_path / "root"
    os.makedirs(root / "spice")
    (root / "spice" / "lw_ctle.sp").write_text("* no subckt\n")
    with pytest.raises(blocks.NgspiceError):
        frontend_dc.sweep(str(tmp_path / "run"), str(header), str(netlist), str(root))


def test_main_without_the_environment_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        frontend_dc.main(["--out", str(tmp_path)])
    assert exit_info.value.code not in (0, None)
