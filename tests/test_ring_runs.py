"""The training's ring runs (model/lewvane/blocks.py): the stepped run's schedule and deck, and
the timing of its periods and phases on waveforms with a known answer."""
import numpy as np
import pytest

from lewvane import blocks

STEP = 4e-12


def schedule(freqs, settle=blocks.RING_SETTLE):
    return blocks.ring_schedule(np.mean(freqs), len(freqs), settle)


def ring_wave(freqs, steps, tstop, amplitude=0.53, stop_after=None, sign=1):
    """v(php0) - v(phn0) of a ring at freqs[k] from steps[k], phase continuous, sampled every
    4 ps; with stop_after, flat at 10 mV from that time."""
    t = np.append(np.arange(0, tstop - STEP / 2, STEP), tstop)
    f = np.array(freqs)[np.searchsorted(steps, t, side="right") - 1]
    phase = np.concatenate([[0.0], np.cumsum(f[:-1] * np.diff(t))])
    vd = sign * amplitude * np.sin(2 * np.pi * phase)
    if stop_after is not None:
        vd[t >= stop_after] = 0.01
    return t, vd, phase


def test_schedule_known_answer():
    steps, windows, tstop = blocks.ring_schedule(1.6e9, 3)
    # 3 ns start-up, windows of 2.5 periods, two periods from a step to its window
    assert steps == pytest.approx([0, 4.5625e-9, 7.375e-9])
    assert windows[0] == pytest.approx((3e-9, 4.5625e-9))
    assert windows[1] == pytest.approx((5.8125e-9, 7.375e-9))
    assert windows[2] == pytest.approx((8.625e-9, 10.1875e-9))
    assert tstop == pytest.approx(10.1875e-9)
    assert blocks.ring_schedule(1e9, 1, settle=2e-9)[1] == [pytest.approx((2e-9, 4.5e-9))]
    for bad in (0.0, -1e9, float("nan")):
        with pytest.raises(ValueError):
            blocks.ring_schedule(bad, 3)
    with pytest.raises(ValueError):
        blocks.ring_schedule(1.6e9, 0)


@pytest.mark.parametrize("freqs", [
    [1.590e9, 1.596e9, 1.601e9, 1.606e9, 1.612e9],
    [1.612e9, 1.606e9, 1.601e9, 1.596e9, 1.590e9],
    [1.60e9, 1.62e9, 1.58e9],
], ids=["rising", "falling", "mixed"])
def test_periods_of_a_stepped_ring(freqs):
    steps, windows, tstop = schedule(freqs)
    t, vd, _ = ring_wave(freqs, steps, tstop)
    periods, spacing = blocks.ring_timing(t, vd, windows)
    assert spacing is None
    assert [1 / p for p in periods] == pytest.approx(freqs, rel=2e-6)
    # the other sign of vd times the same periods
    t, vd, _ = ring_wave(freqs, steps, tstop, sign=-1)
    assert [1 / p for p in blocks.ring_timing(t, vd, windows)[0]] == pytest.approx(freqs,
                                                                                     rel=2e-6)


def converter_outputs(t, phase, vdd=0.7, late=None):
    """ck0..ck15: CMOS levels rising at phase p / 16 of each period, 20 ps after vd's rise, with
    phase `late` 2 ps later."""
    ck = []
    for p in range(16):
        shift = 20e-12 + (2e-12 if p == late else 0.0)
        lag = np.interp(t - shift, t, phase) - p / 16
        ck.append(vdd / 2 + vdd / 2 * np.tanh(8 * np.sin(2 * np.pi * lag)))
    return np.array(ck)


def test_phases_in_their_window():
    freqs = [1.59e9, 1.60e9, 1.61e9]
    steps, windows, tstop = schedule(freqs)
    t, vd, phase = ring_wave(freqs, steps, tstop)
    _, spacing = blocks.ring_timing(t, vd, windows, converter_outputs(t, phase), 0.35, 1)
    # equal phases at 1.6 GHz: 39.0625 ps each after scaling
    assert spacing == pytest.approx([39.0625] * 16, abs=0.05)
    _, spacing = blocks.ring_timing(t, vd, windows, converter_outputs(t, phase, late=3), 0.35, 1)
    assert spacing[2] == pytest.approx(39.0625 + 2, abs=0.05)
    assert spacing[3] == pytest.approx(39.0625 - 2, abs=0.05)
    assert sum(spacing) == pytest.approx(625.0)
    with pytest.raises(blocks.NgspiceError):
        blocks.ring_timing(t, vd, windows, converter_outputs(t, phase)[:15], 0.35, 1)


def test_dead_ring_is_reported_as_such():
    freqs = [1.59e9, 1.60e9, 1.61e9]
    steps, windows, tstop = schedule(freqs)
    t, vd, _ = ring_wave(freqs, steps, tstop, amplitude=0.01)
    with pytest.raises(blocks.DeadRing):
        blocks.ring_timing(t, vd, windows)
    # a ring that stops after its second step
    t, vd, _ = ring_wave(freqs, steps, tstop, stop_after=steps[2])
    with pytest.raises(blocks.DeadRing, match="8.6"):
        blocks.ring_timing(t, vd, windows)
    assert issubclass(blocks.DeadRing, blocks.NgspiceError)


def test_slow_short_or_garbled_run_fails_otherwise():
    freqs = [1.6e9, 1.6e9]
    steps, windows, tstop = schedule(freqs)
    # a ring at half the schedule's frequency oscillates but has no whole period in a window
    t, vd, _ = ring_wave([0.7e9, 0.7e9], steps, tstop)
    with pytest.raises(blocks.NgspiceError) as err:
        blocks.ring_timing(t, vd, windows)
    assert not isinstance(err.value, blocks.DeadRing)
    t, vd, _ = ring_wave(freqs, steps, tstop)
    keep = t < windows[1][0]
    with pytest.raises(blocks.NgspiceError, match="stopped short"):
        blocks.ring_timing(t[keep], vd[keep], windows)
    with pytest.raises(blocks.NgspiceError, match="garbled"):
        blocks.ring_timing(t, vd[:-1], windows)
    bad = vd.copy()
    bad[100] = np.nan
    with pytest.raises(blocks.NgspiceError, match="garbled"):
        blocks.ring_timing(t, bad, windows)


def test_deck_steps_only_the_pins_that_change():
    steps = [0.0, 4.5e-9, 7.5e-9]
    deck = blocks.ring_deck("/h.sp", "/n.sp", 18, [248, 256, 264], steps, 9e-9, "r.txt",
                            phases=True)
    lines = deck.splitlines()
    # 248 = 0 1111 1000, 256 = 1 0000 0000, 264 = 1 0000 1000
    assert "Vf0 f0_s 0 dc 0" in lines and "Vf2 f2_s 0 dc 0" in lines
    assert "Vf3 f3_s 0 pwl(0 {vdd} 4.5e-09 {vdd} 4.51e-09 0 7.5e-09 0 7.51e-09 {vdd})" in lines
    assert "Vf7 f7_s 0 pwl(0 {vdd} 4.5e-09 {vdd} 4.51e-09 0)" in lines
    assert "Vf8 f8_s 0 pwl(0 0 4.5e-09 0 4.51e-09 {vdd})" in lines
    assert "Rf8 f8_s f8 1k" in lines
    # the ring's ports: nine fine pins, the kick held low, then the bias line
    xdco = next(ln for ln in lines if ln.startswith("Xdco "))
    assert xdco.split()[1:17] == ([f"b{k}" for k in range(5)] + [f"f{k}" for k in range(9)]
                                  + ["kick", "vbn"])
    assert "Vkick kick_s 0 dc 0" in lines and "Rkick kick_s kick 1k" in lines
    assert "Vb1 b1_s 0 dc {vdd}" in lines and "Vb0 b0_s 0 dc 0" in lines
    assert "tran 4e-12 9e-09" in lines
    assert "wrdata r.txt vd " + " ".join(f"v(ck{p})" for p in range(16)) in lines
    plain = blocks.ring_deck("/h.sp", "/n.sp", 18, [256], [0.0], 5e-9, "r.txt")
    assert "Vf8 f8_s 0 dc {vdd}" in plain.splitlines()
    with pytest.raises(ValueError):
        blocks.ring_deck("/h.sp", "/n.sp", 18, [512], [0.0], 5e-9, "r.txt")
    assert "wrdata r.txt vd" in plain.splitlines() and "pwl" not in plain


def test_ring_deck_runs_again_sparse_only_where_the_operating_point_failed(tmp_path, monkeypatch):
    calls = []

    def fake(folder, name, deck):
        calls.append((name, deck))
        if len(calls) == 1:
            (tmp_path / (name + ".log")).write_text(log_first)
            raise blocks.NgspiceError("failed")
        return "tend = 1\n"

    deck = "* ring\n" + blocks.DCO_OPTIONS + "\n.end\n"
    monkeypatch.setattr(blocks, "run_ngspice", fake)
    log_first = "Warning: source stepping failed\n"
    log, ran = blocks.run_ring_deck(str(tmp_path), "r", deck)
    assert ran == "r_sparse" and calls[1][0] == "r_sparse"
    assert blocks.DCO_OPTIONS_SPARSE in calls[1][1] and blocks.DCO_OPTIONS not in calls[1][1]
    calls.clear()
    log_first = "Error: unknown model type\n"
    with pytest.raises(blocks.NgspiceError):
        blocks.run_ring_deck(str(tmp_path), "q", deck)
    assert len(calls) == 1


def test_dco_deck_times_its_swing_and_a_ring_at_rest_is_dead():
    deck = blocks.dco_deck("/h.sp", "/n.sp", 18, 256)
    assert f"meas tran vdpp pp vd from={blocks.DCO_SKIP:g} to={blocks.DCO_TSTOP:g}" in deck
    assert blocks.require_swing("vdpp = 1.05\n", "run") == pytest.approx(1.05)
    assert blocks.require_swing(f"vdpp = {blocks.RING_SWING:g}\n", "run") == blocks.RING_SWING
    for log in ("vdpp = 0.001\n", "vdpp = 1.9e-05\n", "vdpp = -0.3\n"):
        with pytest.raises(blocks.DeadRing, match="does not oscillate"):
            blocks.require_swing(log, "run")
    with pytest.raises(blocks.NgspiceError):
        blocks.require_swing("tfirst = 1e-9\n", "run")


def test_dco_deck_ring_source_only_where_asked():
    plain = blocks.dco_deck("/h.sp", "/n.sp", 18, 256).splitlines()
    assert not any(ln.startswith("Vring ") for ln in plain)
    assert any(ln.startswith("Xdco ") and ln.endswith(" vdd 0 lw_dco") for ln in plain)
    sensed = blocks.dco_deck("/h.sp", "/n.sp", 18, 256, ring_source=True).splitlines()
    assert "Vring vdd vring 0" in sensed
    assert any(ln.startswith("Xdco ") and ln.endswith(" vring 0 lw_dco") for ln in sensed)
