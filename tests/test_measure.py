"""Tests of the lane's measurements (model/lewvane/raw.py, model/lewvane/measure.py).

Each measurement gets a signal whose answer is known by hand, tight enough to catch a factor
of 2, a swapped edge or a swapped sign; each pick of a worst or best sees unequal values in
both orders; and missing or garbled input must raise. The raw reader is checked on files
written here in ngspice's layout and on one file that ngspice itself writes from an RC deck.
"""

import math
import shutil
import subprocess

import numpy as np
import pytest

from lewvane import measure as ms
from lewvane.raw import RawFileError, check_end, read_raw, read_raw_plots, require

UI = 78.125e-12          # s, 12.8 Gb/s
VDD = 0.7                # V


def prbs7(n, state=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1), the lane's pattern."""
    out = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return np.array(out, dtype=np.int8)


PERIOD = prbs7(127)


# ---------------------------------------------------------------------------------------------
# A raw file writer in ngspice's layout (binary or ascii), for the reader's tests


def write_raw(path, names, table, fmt="binary", n_points=None, title="test deck",
              plotname="Transient Analysis", flags="real", cut=0, mode="wb"):
    table = np.asarray(table, dtype=float)
    n_points = table.shape[0] if n_points is None else n_points
    kinds = ["time" if n == "time" else "current" if n.startswith("i(") else "voltage"
             for n in names]
    head = (f"Title: {title}\nDate: Sun Dec 20 00:00:00  2026\nPlotname: {plotname}\n"
            f"Flags: {flags}\nNo. Variables: {len(names)}\nNo. Points: {n_points}\n"
            "Variables:\n"
            + "".join(f"\t{i}\t{n}\t{k}\n" for i, (n, k) in enumerate(zip(names, kinds))))
    if fmt == "binary":
        body = (head + "Binary:\n").encode() + table.astype("<f8").tobytes()
    else:
        lines = []
        for p, row in enumerate(table):
            lines.append(f" {p}\t{row[0]:.15e}")
            lines += [f"\t{x:.15e}" for x in row[1:]]
            lines.append("")
        body = (head + "Values:\n" + "\n".join(lines) + "\n").encode()
    with open(path, mode) as f:
        f.write(body[:len(body) - cut] if cut else body)


def small_table(n=50):
    t = np.linspace(0, 1e-9, n)
    return ["time", "v(a)", "i(vdd)"], np.column_stack([t, np.sin(t * 1e10), -1e-3 - t * 1e6])


# ---------------------------------------------------------------------------------------------
# Raw reader


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_raw_round_trip(tmp_path, fmt):
    names, table = small_table()
    write_raw(tmp_path / "a.raw", names, table, fmt)
    vec, head = read_raw(tmp_path / "a.raw")
    assert list(vec) == names
    for i, n in enumerate(names):
        np.testing.assert_allclose(vec[n], table[:, i], rtol=1e-14, atol=0)
    assert head["n_points"] == 50 and head["plotname"] == "Transient Analysis"
    assert head["format"] == fmt


def test_raw_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="not found"):
        read_raw(tmp_path / "none.raw")


def test_raw_empty_file(tmp_path):
    (tmp_path / "e.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "e.raw")


@pytest.mark.parametrize("fmt", ["binary", "ascii"])
def test_raw_fewer_points_than_header(tmp_path, fmt):
    names, table = small_table()
    write_raw(tmp_path / "t.raw", names, table[:40], fmt, n_points=50)
    with pytest.raises(RawFileError, match="truncated.*40 whole points"):
        read_raw(tmp_path / "t.raw")


def test_raw_partial_point_binary(tmp_path):
    names, table = small_table()
    write_raw(tmp_path / "t.raw", names, table, "binary", cut=12)
    with pytest.raises(RawFileError, match="49 whole points and a partial point"):
        read_raw(tmp_path / "t.raw")


def test_raw_partial_point_ascii(tmp_path):
    names, table = small_table()
    write_raw(tmp_path / "t.raw", names, table, "ascii")
    text = (tmp_path / "t.raw").read_text().rstrip("\n").rsplit("\n", 1)[0]  # last value gone
    (tmp_path / "t.raw").write_text(text + "\n")
    with pytest.raises(RawFileError, match="partial point"):
        read_raw(tmp_path / "t.raw")


def test_raw_unknown_format(tmp_path):
    (tmp_path / "x.raw").write_text("hello world\nthis is no raw file\n")
    with pytest.raises(RawFileError, match="not an ngspice raw file|header ends"):
        read_raw(tmp_path / "x.raw")
    names, table = small_table()
    write_raw(tmp_path / "f.raw", names, table, flags="weird")
    with pytest.raises(RawFileError, match="unknown Flags"):
        read_raw(tmp_path / "f.raw")
    header_only = (tmp_path / "f.raw").read_bytes().split(b"Binary:")[0]
    (tmp_path / "h.raw").write_bytes(header_only)
    with pytest.raises(RawFileError, match="header ends"):
        read_raw(tmp_path / "h.raw")


def test_raw_garbled_ascii_value(tmp_path):
    names, table = small_table()
    write_raw(tmp_path / "g.raw", names, table, "ascii")
    text = (tmp_path / "g.raw").read_text().replace("\t-1.000000000000000e-03", "\tgarbage", 1)
    (tmp_path / "g.raw").write_text(text)
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(tmp_path / "g.raw")


def test_raw_two_plots(tmp_path):
    names, table = small_table()
    write_raw(tmp_path / "two.raw", names, table, plotname="Operating Point")
    write_raw(tmp_path / "two.raw", names, 2 * table, plotname="Transient Analysis", mode="ab")
    assert len(read_raw_plots(tmp_path / "two.raw")) == 2
    np.testing.assert_array_equal(read_raw(tmp_path / "two.raw", 1).vectors["v(a)"],
                                  2 * table[:, 1])
    second = read_raw(tmp_path / "two.raw", "transient analysis")
    np.testing.assert_array_equal(second.vectors["time"], 2 * table[:, 0])
    with pytest.raises(RawFileError, match="plot 2"):
        read_raw(tmp_path / "two.raw", 2)


def test_require_and_branch_alias(tmp_path):
    names, table = small_table()
    names[2] = "vdd#branch"
    write_raw(tmp_path / "b.raw", names, table)
    vec, _ = read_raw(tmp_path / "b.raw")
    require(vec, ["time", "v(a)", "i(vdd)"])          # i(vdd) is vdd#branch
    with pytest.raises(RawFileError, match=r"missing vector\(s\) \['v\(ck0\)'\]"):
        require(vec, ["time", "v(ck0)"])
    vec["v(a)"][3] = np.nan
    with pytest.raises(RawFileError, match="NaN"):
        require(vec, "v(a)")


def test_check_end():
    t = np.linspace(0, 120e-9, 1000)
    check_end(t, 120e-9)
    with pytest.raises(RawFileError, match="short of its end time"):
        check_end(t[:990], 120e-9)
    with pytest.raises(RawFileError, match="monotonic"):
        check_end(t[::-1], 0.0)
    with pytest.raises(RawFileError, match="1 time point"):
        check_end(t[:1], 120e-9)


RC_DECK = """rc step for the raw reader
V1 in 0 PULSE(0 1 1n 10p 10p 100n 200n)
R1 in out 1k
C1 out 0 1p
.control
set filetype=binary
tran 5p 12n
write rc_bin.raw v(in) v(out) i(v1)
set filetype=ascii
write rc_asc.raw v(in) v(out) i(v1)
.endc
.end
"""


def test_real_ngspice_raw(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: this check cannot run"
    (tmp_path / "rc.cir").write_text(RC_DECK)
    run = subprocess.run([ngspice, "-b", "rc.cir"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    vb, hb = read_raw(tmp_path / "rc_bin.raw")
    va, ha = read_raw(tmp_path / "rc_asc.raw")
    require(vb, ["time", "v(in)", "v(out)", "i(v1)"])
    check_end(vb["time"], 12e-9)
    with pytest.raises(RawFileError, match="short"):
        check_end(vb["time"], 13e-9)
    assert hb["format"] == "binary" and ha["format"] == "ascii"
    for n in vb:
        np.testing.assert_allclose(vb[n], va[n], rtol=1e-12, atol=1e-18)
    # the RC charge from 1 ns: v(out) = 1 - exp(-(t - 1 ns)/1 ns)
    t, out = vb["time"], vb["v(out)"]
    late = t > 1.2e-9
    expected = 1 - np.exp(-(t[late] - 1.005e-9) / 1e-9)
    np.testing.assert_allclose(out[late], expected, atol=5e-3)
    # energy from the source: C V^2 (1 - exp(-11)) = 1 pJ; i(v1) < 0 while it charges C
    assert vb["i(v1)"][np.searchsorted(t, 2e-9)] < 0
    e = ms.energy_pj_per_bit(t, vb["i(v1)"], vb["v(in)"], 0.5e-9, 12e-9, bits=1)
    assert e == pytest.approx(1.0, rel=0.01)


# ---------------------------------------------------------------------------------------------
# Sampling digital nets into words


def logic_wave(t, edges, levels, tr=15e-12):
    """Rail-to-rail waveform: levels[k] from edges[k] on, with linear edges tr long."""
    v = np.full_like(t, VDD * levels[0])
    for e, a, b in zip(edges[1:], levels[:-1], levels[1:]):
        ramp = np.clip((t - e) / tr, 0, 1)
        v += VDD * (b - a) * ramp
    return v


def clocked_words(n_words=12, seed=3):
    rng = np.random.default_rng(seed)
    words = rng.integers(0, 2, size=(n_words, 8))
    period = 625e-12
    t = np.arange(0, (n_words + 1) * period, 1e-12)
    rise = 100e-12 + period * np.arange(n_words + 1)   # ck0 rising edges start here
    ck_edges = np.sort(np.concatenate([[0.0], rise, rise + period / 2]))
    ck_levels = np.array([0] + [1, 0] * (n_words + 1))
    ck = logic_wave(t, ck_edges, ck_levels)
    # data change 40 ps after each rising edge: word w is valid after edge w
    nets = [logic_wave(t, np.concatenate([[0.0], rise[:n_words] + 40e-12]),
                       np.concatenate([[0], words[:, b]])) for b in range(8)]
    return t, ck, nets, words, rise


def test_sample_words_known_words_and_edges():
    t, ck, nets, words, rise = clocked_words()
    got, edges = ms.sample_words(t, ck, nets, VDD, delay=300e-12)
    # edge w + 300 ps sees the word that edge w launched (its data change 40 ps after it)
    np.testing.assert_array_equal(got[:len(words)], words)
    np.testing.assert_allclose(edges, rise[:len(edges)] + 7.5e-12, atol=0.05e-12)


def test_sample_words_falling_edge_would_differ():
    t, ck, nets, words, rise = clocked_words()
    inverted = VDD - ck                               # the clock's falling edges as rising
    np.testing.assert_array_equal(ms.sample_words(t, ck, nets, VDD, 400e-12)[0][:len(words)],
                                  words)
    got, edges = ms.sample_words(t, inverted, nets, VDD, delay=400e-12)
    np.testing.assert_allclose(edges[0], rise[0] + 312.5e-12 + 7.5e-12, atol=0.05e-12)
    # falling edge + 400 ps lands past the next rising edge's data change: one word later
    np.testing.assert_array_equal(got[:len(words) - 1], words[1:])


def test_sample_words_raises():
    t, ck, nets, words, rise = clocked_words()
    with pytest.raises(ms.MeasurementError, match="no rising clock edges"):
        ms.sample_words(t, np.zeros_like(t), nets, VDD, 300e-12)
    stuck = nets[:3] + [np.full_like(t, 0.36)] + nets[4:]
    with pytest.raises(ms.MeasurementError, match="net 3 never leaves the mid-rail band"):
        ms.sample_words(t, ck, stuck, VDD, 300e-12)
    with pytest.raises(ms.MeasurementError, match="during a transition"):
        ms.sample_words(t, ck, nets, VDD, delay=40e-12)  # mid data edge (40..55 ps)


def test_words_to_bits_order():
    words = np.array([[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 0, 0, 0]])
    np.testing.assert_array_equal(ms.words_to_bits(words),
                                  [1, 0, 0, 0, 0, 0, 0, 1, 0, 1, 1, 0, 0, 0, 0, 0])
    with pytest.raises(ms.MeasurementError):
        ms.words_to_bits(np.array([[0, 2]]))
    with pytest.raises(ms.MeasurementError):
        ms.words_to_bits(np.zeros((0, 8)))


# ---------------------------------------------------------------------------------------------
# Bit comparison


@pytest.mark.parametrize("offset", [0, 37, 126])
def test_compare_finds_offset(offset):
    rx = np.roll(np.tile(PERIOD, 9), -offset)[:1016]
    result = ms.compare_bits(rx, PERIOD)
    assert result == (0, 1016, offset)


def test_compare_counts_errors_first_and_last():
    rx = np.roll(np.tile(PERIOD, 9), -37)[:1016].copy()
    rx[[0, 500, 1015]] ^= 1
    assert ms.compare_bits(rx, PERIOD) == (3, 1016, 37)


def test_compare_rejects_bad_streams():
    rx = np.tile(PERIOD, 8)
    with pytest.raises(ms.MeasurementError, match="no alignment"):
        ms.compare_bits(1 - rx, PERIOD)               # inverted: no polarity search
    with pytest.raises(ms.MeasurementError, match="constant"):
        ms.compare_bits(np.zeros(1016), PERIOD)
    with pytest.raises(ms.MeasurementError, match="constant"):
        ms.compare_bits(np.ones(1016), PERIOD)
    garbage = np.random.default_rng(1).integers(0, 2, 1016)
    with pytest.raises(ms.MeasurementError, match="no alignment"):
        ms.compare_bits(garbage, PERIOD)
    with pytest.raises(ms.MeasurementError, match="fewer than one pattern period"):
        ms.compare_bits(rx[:100], PERIOD)


def test_compare_error_limit_is_a_quarter():
    rx = np.tile(PERIOD, 8).copy()
    rx[:254] ^= 1                                     # exactly 25 %: still aligned
    assert ms.compare_bits(rx, PERIOD).errors == 254
    rx[254] ^= 1
    with pytest.raises(ms.MeasurementError, match="no alignment"):
        ms.compare_bits(rx, PERIOD)


# ---------------------------------------------------------------------------------------------
# Eye of a waveform


def nrz(levels, t_start, ui, tr, shift=None):
    """Piecewise-linear NRZ: bit k holds levels[k] over its UI, which starts at t_start + k ui;
    each change is a linear edge tr long centred on its boundary + shift(prev, next)."""
    tb, vb = [t_start - 5 * ui], [levels[0]]
    for k in range(1, len(levels)):
        c = t_start + k * ui + (shift(levels[k - 1], levels[k]) if shift else 0.0)
        tb += [c - tr / 2, c + tr / 2]
        vb += [levels[k - 1], levels[k]]
    tb.append(t_start + (len(levels) + 5) * ui)
    vb.append(levels[-1])
    return np.array(tb), np.array(vb)


def stream(n_periods=10):
    return np.tile(PERIOD, n_periods)


def lane_like(levels_fn, delay=437.3e-12, tr=30e-12, shift=None, skip=127, n=508):
    """Waveform of the stream's levels received delay after t_first = skip * UI."""
    bits = stream()
    levels = levels_fn(bits)
    t, v = nrz(levels, delay, UI, tr, shift)
    return t, v, bits[skip:skip + n], skip * UI


def test_eye_clean_nrz():
    t, v, bits, t_first = lane_like(lambda b: 0.1 * (2.0 * b - 1))
    e = ms.eye(t, v, bits, UI, t_first)
    assert e.height == pytest.approx(0.2, rel=1e-6)
    assert 1 - 2 / 64 <= e.width <= 1.0
    assert e.delay == pytest.approx(437.3e-12, abs=UI / 64)
    assert 0.4 <= e.phase <= 0.6


def test_eye_isi_height_width_and_delay():
    # level of bit k: A s_k + B s_{k-1}; edges 30 ps: height 2(A - B), crossings spread by
    # B/(2A) x tr, so width = 1 - B tr / (2 A UI) = 0.9424 UI
    a, b = 0.1, 0.03

    def levels(bits):
        s = 2.0 * bits - 1
        return a * s + b * np.concatenate([[s[0]], s[:-1]])
    t, v, bits, t_first = lane_like(levels, delay=511.7e-12)
    e = ms.eye(t, v, bits, UI, t_first)
    assert e.height == pytest.approx(2 * (a - b), rel=1e-6)
    assert e.width == pytest.approx(1 - b * 30e-12 / (2 * a * UI), abs=1.5 / 64)
    # the window is centred on the open span, which the late crossings push B tr/(4A) later
    assert e.delay == pytest.approx(511.7e-12 + b * 30e-12 / (4 * a), abs=UI / 64)


def test_eye_duty_cycle_distortion_width():
    # rising crossings 8 ps late, falling 8 ps early: every one is > 0 for UI - 16 ps only
    delta = 8e-12
    t, v, bits, t_first = lane_like(lambda b: 0.1 * (2.0 * b - 1),
                                    shift=lambda a, b: delta if b > a else -delta)
    e = ms.eye(t, v, bits, UI, t_first)
    assert e.width == pytest.approx(1 - 2 * delta / UI, abs=1.5 / 64)
    assert e.height == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("weak_one,weak_zero", [(10, 400), (400, 10)])
def test_eye_worst_one_and_zero_in_both_orders(weak_one, weak_zero):
    bits = stream()
    skip, n = 127, 508
    one_at = skip + weak_one + int(np.flatnonzero(bits[skip + weak_one:] == 1)[0])
    zero_at = skip + weak_zero + int(np.flatnonzero(bits[skip + weak_zero:] == 0)[0])

    def levels(b):
        lv = 0.1 * (2.0 * b - 1)
        lv[one_at], lv[zero_at] = 0.06, -0.03         # one weak one, one weak zero
        return lv
    t, v, bits_c, t_first = lane_like(levels, tr=20e-12)
    e = ms.eye(t, v, bits_c, UI, t_first, delay=437.3e-12)
    assert e.height == pytest.approx(0.06 + 0.03, rel=1e-6)


def test_eye_inverted_waveform_is_closed():
    t, v, bits, t_first = lane_like(lambda b: 0.1 * (2.0 * b - 1))
    e = ms.eye(t, -v, bits, UI, t_first)
    assert e.height < 0 and e.width == 0


def test_eye_given_delay_and_recentring():
    t, v, bits, t_first = lane_like(lambda b: 0.1 * (2.0 * b - 1))
    # a delay half a UI off would fold every bit across its crossing: it is moved back
    e = ms.eye(t, v, bits, UI, t_first, delay=437.3e-12 + 0.45 * UI)
    assert e.height == pytest.approx(0.2, rel=1e-6)
    assert abs((e.delay - 437.3e-12) / UI - round((e.delay - 437.3e-12) / UI)) < 1.5 / 64
    assert e.width >= 1 - 2 / 64 and e.phase == pytest.approx(0.5, abs=1 / 64)


def test_eye_raises_on_bad_input():
    t, v, bits, t_first = lane_like(lambda b: 0.1 * (2.0 * b - 1))
    with pytest.raises(ms.MeasurementError, match="too short"):
        ms.eye(t, v, np.tile(bits, 3), UI, t_first)
    with pytest.raises(ms.MeasurementError, match="both ones and zeros"):
        ms.eye(t, v, np.ones(100), UI, t_first)


# ---------------------------------------------------------------------------------------------
# Eyes from a pulse response (the model)


def triangle_pulse(taps, m, lead=3):
    """Pulse of linear segments through taps[k] at UI lead + k (zero beyond), m samples a UI."""
    x = np.arange((lead + len(taps) + 3) * m) / m
    knots = np.arange(lead - 1, lead + len(taps) + 1)
    return np.interp(x, knots, np.concatenate([[0.0], taps, [0.0]]))


TAPS = [0.1, 1.0, 0.3, 0.1]  # pre-cursor, main, two post-cursors
# by hand, phase f UI after the peak: height 2(0.5 - 1.4 f); before it: 2(0.5 - 1.8 |f|);
# open from -0.2778 to +0.3571 UI: width 0.6349 UI, height 1.0 at the peak
TAPS_WIDTH = 0.5 / 1.8 + 0.5 / 1.4


@pytest.mark.parametrize("taps", [TAPS, TAPS[::-1]])
def test_peak_distortion_known_answer(taps):
    e = ms.peak_distortion_eye(triangle_pulse(np.array(taps), 64), 64)
    assert e.height == pytest.approx(1.0, rel=1e-9)
    assert e.width == pytest.approx(TAPS_WIDTH, abs=1.5 / 64)
    assert e.phase == pytest.approx(0.5, abs=1 / 64)


def test_peak_distortion_counts_a_long_tail_in_full():
    # main cursor 1, then 300 post-cursors 0.01 * 0.98^(k-1): sum|ISI| = 0.5 (1 - 0.98^300), so
    # the worst eye is 2 (1 - 0.4988) = 1.0023; a cut 56 UI after the peak would read 1.33
    tail = 0.01 * 0.98 ** np.arange(300)
    p = triangle_pulse(np.concatenate([[1.0], tail]), 32)
    e = ms.peak_distortion_eye(p, 32)
    isi = 0.5 * (1 - 0.98 ** 300)
    assert e.height == pytest.approx(2 * (1 - isi), rel=1e-9)
    assert e.phase == pytest.approx(0.5, abs=1 / 32)
    cut = ms.peak_distortion_eye(p[:(3 + 56) * 32], 32)
    assert cut.height > 1.3


def test_peak_distortion_through_a_limiter():
    # an odd rising limiter maps the worst levels: height 2 L(c - sum|ISI|)
    p = triangle_pulse(np.array(TAPS), 64)
    limit = lambda v: 0.3 * np.tanh(np.asarray(v) / 0.3)
    e = ms.peak_distortion_eye(p, 64, limiter=limit)
    assert e.height == pytest.approx(2 * 0.3 * np.tanh(0.5 / 0.3), rel=1e-9)
    assert e.width == pytest.approx(TAPS_WIDTH, abs=1.5 / 64)


def test_pattern_eye_through_a_limiter():
    # a pulse without ISI, levels +-1 limited to +-0.3 tanh(1/0.3): the eye is 2 x that
    p = triangle_pulse(np.array([1.0]), 64)
    limit = lambda v: 0.3 * np.tanh(np.asarray(v) / 0.3)
    e = ms.pattern_eye_from_pulse(p, 64, PERIOD, limiter=limit)
    assert e.height == pytest.approx(2 * 0.3 * np.tanh(1 / 0.3), rel=1e-9)
    lin = ms.pattern_eye_from_pulse(p, 64, PERIOD)
    assert lin.height == pytest.approx(2.0, rel=1e-9)


def test_pulse_eyes_raise_on_a_non_finite_pulse():
    p = triangle_pulse(np.array(TAPS), 32)
    p[40] = np.nan
    with pytest.raises(ms.MeasurementError):
        ms.peak_distortion_eye(p, 32)
    with pytest.raises(ms.MeasurementError):
        ms.pattern_eye_from_pulse(p, 32, PERIOD)


@pytest.mark.parametrize("taps", [TAPS, TAPS[::-1]])
def test_pattern_eye_equals_peak_distortion_for_short_pulse(taps):
    # PRBS7 holds every pattern of 4 neighbouring bits, so its eye is the worst case
    e = ms.pattern_eye_from_pulse(triangle_pulse(np.array(taps), 64), 64, PERIOD)
    assert e.height == pytest.approx(1.0, rel=1e-9)
    assert e.width == pytest.approx(TAPS_WIDTH, abs=1.5 / 64)


def test_pattern_eye_not_below_peak_distortion():
    rng = np.random.default_rng(7)
    taps = np.concatenate([[0.05], [1.0], 0.4 * rng.random(12) * np.exp(-np.arange(12) / 3)])
    p = triangle_pulse(taps, 32)
    pda = ms.peak_distortion_eye(p, 32)
    pat = ms.pattern_eye_from_pulse(p, 32, PERIOD)
    assert pat.height >= pda.height - 1e-12
    assert pat.width >= pda.width


def test_pattern_eye_matches_waveform_eye():
    # the same pulse made into a waveform and measured as the lane is: the same eye
    m = 64
    taps = np.array([0.05, 0.2, 1.0, 0.3, 0.15, 0.08, 0.04])
    p = triangle_pulse(taps, m)
    model = ms.pattern_eye_from_pulse(p, m, PERIOD)
    assert model.height > 0.3 and model.width > 0.2   # an open eye, so the width means something
    bits = np.tile(PERIOD, 6)
    drive = np.zeros(bits.size * m)
    drive[::m] = 2.0 * bits - 1
    v = np.convolve(drive, p)[:drive.size]
    t = np.arange(v.size) * UI / m
    lane = ms.eye(t, v, bits[254:254 + 254], UI, 254 * UI)
    assert lane.height == pytest.approx(model.height, rel=1e-6)
    assert lane.width == pytest.approx(model.width, abs=1 / 64)
    assert model.height == pytest.approx(ms.peak_distortion_eye(p, m).height, rel=1e-9)


def test_pattern_eye_one_shot_stream():
    # a stream from rest lacks the ISI of the bits before it: never worse than steady state
    p = triangle_pulse(np.array([0.05, 0.2, 1.0, 0.3, 0.15]), 32)
    steady = ms.pattern_eye_from_pulse(p, 32, PERIOD)
    once = ms.pattern_eye_from_pulse(p, 32, np.tile(PERIOD, 3), periodic=False)
    assert steady.height - 1e-12 <= once.height <= steady.height + 2 * 0.05 + 1e-12


def test_pulse_eyes_raise_and_close():
    with pytest.raises(ms.MeasurementError):
        ms.peak_distortion_eye(np.ones(3), 32)
    with pytest.raises(ms.MeasurementError):
        ms.pattern_eye_from_pulse(triangle_pulse(np.array(TAPS), 32), 32, np.zeros(127))
    closed = ms.peak_distortion_eye(triangle_pulse(np.array([0.6, 1.0, 0.6]), 32), 32)
    assert closed.height < 0 and closed.width == 0


# ---------------------------------------------------------------------------------------------
# Energy and averages


def test_energy_known_answer_and_sign():
    t = np.linspace(0, 120e-9, 1201)
    i = np.full_like(t, -2e-3)                        # the source delivers 2 mA
    e = ms.energy_pj_per_bit(t, i, 0.7, 10e-9, 110e-9, bits=1280)
    assert e == pytest.approx(0.7 * 2e-3 * 100e-9 / 1280 * 1e12, rel=1e-12)  # 0.109 pJ/bit
    assert ms.energy_pj_per_bit(t, -i, 0.7, 10e-9, 110e-9, 1280, current_sign=+1) \
        == pytest.approx(e, rel=1e-12)
    with pytest.raises(ms.MeasurementError, match="absorbed"):
        ms.energy_pj_per_bit(t, -i, 0.7, 10e-9, 110e-9, bits=1280)


def test_energy_with_supply_waveform_and_unequal_current():
    t = np.linspace(0, 10e-9, 10001)
    i = np.where(t < 5e-9, -1e-3, -3e-3)              # 1 mA then 3 mA
    vdd = np.full_like(t, 0.7)
    first = ms.energy_pj_per_bit(t, i, vdd, 1e-9, 4e-9, bits=10)
    second = ms.energy_pj_per_bit(t, i, vdd, 6e-9, 9e-9, bits=10)
    assert first == pytest.approx(0.7e-3 * 3e-9 / 10 * 1e12, rel=1e-9)
    assert second == pytest.approx(3 * first, rel=1e-9)


def test_energy_raises_on_bad_span():
    t = np.linspace(0, 10e-9, 101)
    i = np.full_like(t, -1e-3)
    with pytest.raises(ms.MeasurementError, match="outside the run"):
        ms.energy_pj_per_bit(t, i, 0.7, 1e-9, 11e-9, bits=10)
    with pytest.raises(ms.MeasurementError, match="empty span"):
        ms.energy_pj_per_bit(t, i, 0.7, 5e-9, 4e-9, bits=10)
    with pytest.raises(ms.MeasurementError, match="bits must be positive"):
        ms.energy_pj_per_bit(t, i, 0.7, 1e-9, 4e-9, bits=0)


def test_energy_raises_on_a_garbled_current():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ms.MeasurementError, match="shape"):
        ms.energy_pj_per_bit(t, np.full(100, -1e-3), 0.7, 1e-9, 4e-9, bits=10)
    with pytest.raises(ms.MeasurementError, match="non-finite"):
        ms.energy_pj_per_bit(t, np.where(t > 2e-9, np.nan, -1e-3), 0.7, 1e-9, 4e-9, bits=10)


def domain_currents():
    """Four domains' delivered currents (A) on 0..120 ns with known means over 10..110 ns
    (1, 2, 0.5 and 0.25 mA), and the supply's current as ngspice gives it (minus their sum).
    The clock's ripple has whole periods in the span; the sampler's 10 mA burst lies before
    it."""
    t = np.linspace(0, 120e-9, 120001)
    domains = {"front": np.full_like(t, 1e-3),
               "clock": 2e-3 + 1e-3 * np.sin(2 * np.pi * t / 1e-9),
               "sampler": np.where(t < 5e-9, 10e-3, 0.5e-3),
               "retime": np.full_like(t, 0.25e-3)}
    return t, domains, -sum(domains.values())


def test_power_by_domain_known_answer():
    t, domains, total = domain_currents()
    p = ms.power_by_domain(t, domains, total, 0.7, 10e-9, 110e-9, bits=1280)
    mean_ma = {"front": 1.0, "clock": 2.0, "sampler": 0.5, "retime": 0.25}
    for name, ma in mean_ma.items():
        assert p.power_mw[name] == pytest.approx(0.7 * ma, rel=1e-6)
        # 100 ns carry 1280 bits: 0.7 mW is 0.0546875 pJ a bit
        assert p.energy_pj_per_bit[name] == pytest.approx(0.7 * ma * 1e-3 * 100e-9 / 1280
                                                          * 1e12, rel=1e-6)
    assert p.total_mw == pytest.approx(0.7 * 3.75, rel=1e-6)
    assert p.total_pj_per_bit == pytest.approx(
        ms.energy_pj_per_bit(t, total, 0.7, 10e-9, 110e-9, 1280), rel=1e-12)
    assert abs(p.sum_error) < 1e-9
    assert list(p.power_mw) == list(mean_ma)


def test_power_by_domain_sum_check():
    t, domains, total = domain_currents()
    # a domain left out, or one fed from elsewhere as well as from the total
    short = {k: v for k, v in domains.items() if k != "retime"}
    with pytest.raises(ms.MeasurementError, match=r"-6\.67%"):
        ms.power_by_domain(t, short, total, 0.7, 10e-9, 110e-9, bits=1280)
    with pytest.raises(ms.MeasurementError, match=r"\+7\.14%"):
        ms.power_by_domain(t, domains, total + 0.25e-3, 0.7, 10e-9, 110e-9, bits=1280)
    # 0.5 % off passes and is reported; 1.5 % off fails at the 1 % tolerance
    p = ms.power_by_domain(t, domains, total * 1.005, 0.7, 10e-9, 110e-9, bits=1280)
    assert p.sum_error == pytest.approx(1 / 1.005 - 1, rel=1e-6)
    with pytest.raises(ms.MeasurementError, match="beyond 1%"):
        ms.power_by_domain(t, domains, total * 1.015, 0.7, 10e-9, 110e-9, bits=1280)


def test_power_by_domain_missing_or_garbled_fails():
    t, domains, total = domain_currents()
    cases = [(dict(domains, clock=None), "domain clock: no current"),
             (dict(domains, clock=domains["clock"][:-1]), "domain clock: .*shape"),
             (dict(domains, front=np.full_like(t, np.nan)), "domain front: .*non-finite"),
             (dict(domains, sampler=-domains["sampler"]), "domain sampler: .*absorbed"),
             ({}, "no supply domain")]
    for given, message in cases:
        with pytest.raises(ms.MeasurementError, match=message):
            ms.power_by_domain(t, given, total, 0.7, 10e-9, 110e-9, bits=1280)
    with pytest.raises(ms.MeasurementError, match="absorbed"):
        ms.power_by_domain(t, domains, -total, 0.7, 10e-9, 110e-9, bits=1280)
    with pytest.raises(ms.MeasurementError, match="bits must be positive"):
        ms.power_by_domain(t, domains, total, 0.7, 10e-9, 110e-9, bits=0)


def test_mean_differential():
    t = np.linspace(0, 20 * UI, 4001)
    v = 0.004 + 0.1 * np.sin(2 * np.pi * t / UI)
    assert ms.mean_differential(t, v, 3 * UI, 13 * UI) == pytest.approx(0.004, abs=1e-6)
    assert ms.mean_differential(t, -v, 3 * UI, 13 * UI) == pytest.approx(-0.004, abs=1e-6)
    ramp = ms.mean_differential(t, t, 1.23e-10, 9.87e-10)   # ends between samples
    assert ramp == pytest.approx((1.23e-10 + 9.87e-10) / 2, rel=1e-9)


# ---------------------------------------------------------------------------------------------
# Loop updates and phase


def update_waves(votes, period=1.25e-9):
    """upd toggling every update and the vote levels, changing 50 ps after each toggle."""
    n = len(votes)
    t = np.arange(0, (n + 1) * period, 2e-12)
    toggles = 100e-12 + period * np.arange(n)
    upd = logic_wave(t, np.concatenate([[0.0], toggles]), np.arange(n + 1) % 2)
    change = np.concatenate([[0.0], toggles + 50e-12])
    up = logic_wave(t, change, np.concatenate([[0], np.asarray(votes) > 0]).astype(int))
    dn = logic_wave(t, change, np.concatenate([[0], np.asarray(votes) < 0]).astype(int))
    return t, upd, up, dn, toggles


def test_update_votes_from_waveforms():
    votes = [1, -1, 0, 1, 1, -1, 0, 0, -1, 1]
    t, upd, up, dn, toggles = update_waves(votes)
    got, times = ms.update_votes(t, upd, up, dn, VDD)
    np.testing.assert_array_equal(got, votes)
    np.testing.assert_allclose(times, toggles + 7.5e-12, atol=0.05e-12)


def test_update_votes_raise():
    t, upd, up, dn, _ = update_waves([1, -1, 1, 1])
    with pytest.raises(ms.MeasurementError, match="up and down at once"):
        ms.update_votes(t, upd, up, up, VDD)
    with pytest.raises(ms.MeasurementError, match="never toggles"):
        ms.update_votes(t, np.zeros_like(t), up, dn, VDD)


def test_sample_codes():
    codes = [130, 128, 130, 126, 126, 128]
    t, upd, _, _, toggles = update_waves([1] * len(codes))
    change = np.concatenate([[0.0], toggles + 50e-12])
    nets = [logic_wave(t, change, np.concatenate([[0], (np.array(codes) >> b) & 1]))
            for b in range(8)]
    times = ms.update_times(t, upd, VDD)
    got = ms.sample_codes(t, nets, times + 600e-12, VDD)
    np.testing.assert_array_equal(got, codes)


def test_crossings_hysteresis_ignores_glitch():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t < 0.5e-9, 0.0, VDD)
    v[200:203] = 0.4                                  # a glitch that never reaches 0.7 vdd
    edges = ms.crossings(t, v, VDD / 2, 0.2 * VDD, "rising")
    assert edges.size == 1 and edges[0] == pytest.approx(0.4995e-9, abs=1e-12)
    assert math.isclose(ms.crossings(t, VDD - v, VDD / 2, 0.2 * VDD, "falling")[0], edges[0])


# ---------------------------------------------------------------------------------------------
# Recovered clock phase and loop latency

T_CK = 8 * UI


def test_clock_phase_swing_and_drift():
    k = np.arange(200)
    swing = 0.05 * UI * np.sin(2 * np.pi * k / 40)          # 0.1 UIpp about lock
    edges = 1e-9 + k * T_CK + swing
    ph = ms.clock_phase(edges, T_CK, UI)
    assert ph.pkpk == pytest.approx(0.1, rel=0.15)   # the fit takes a little of the sine
    assert abs(ph.drift) < 0.03
    # a clock 0.1 % slow: its edges fall behind by 0.008 UI a period, 1.59 UI over the span
    slow = ms.clock_phase(edges + k * 1e-3 * T_CK, T_CK, UI)
    assert slow.drift - ph.drift == pytest.approx(199 * 8e-3, rel=1e-6)
    assert slow.pkpk == pytest.approx(ph.pkpk, rel=1e-6)      # the trend is removed
    fast = ms.clock_phase(edges - k * 1e-3 * T_CK, T_CK, UI)
    assert fast.drift - ph.drift == pytest.approx(-199 * 8e-3, rel=1e-6)


def test_clock_phase_raises_on_missing_edges():
    edges = np.arange(20) * T_CK
    with pytest.raises(ms.MeasurementError, match="edges missing"):
        ms.clock_phase(np.delete(edges, 7), T_CK, UI)
    with pytest.raises(ms.MeasurementError, match="at least 3"):
        ms.clock_phase(edges[:2], T_CK, UI)


def test_edge_phase_known_offsets():
    k = np.arange(10)
    edges = 2e-9 + k * T_CK + np.where(k >= 4, 0.25 * UI, 0.0)     # a quarter UI late from 4
    ph = ms.edge_phase(edges, T_CK, UI)
    assert ph[:4] == pytest.approx(0.0, abs=1e-12)
    assert ph[4:] == pytest.approx(0.25, rel=1e-9)
    with pytest.raises(ms.MeasurementError, match="edges missing"):
        ms.edge_phase(np.delete(edges, 5), T_CK, UI)


SPAN = 127
UPDATES = np.arange(0, 80, 2)              # an update every two words


def dithered(n=260, pkpk=0.16):
    k = np.arange(n)
    return 0.5 * pkpk * np.sin(2 * np.pi * k / 13)


def test_settled_start_after_a_step():
    # 0.5 UI early until word 40, then at the bits' centres with 0.16 UIpp of dither
    phase = dithered() + np.where(np.arange(260) < 40, -0.5, 0.0)
    assert ms.settled_start(phase, UPDATES, SPAN, 0.2) == 20
    assert ms.settled_start(-phase, UPDATES, SPAN, 0.2) == 20


def test_settled_start_late_and_with_drift():
    phase = dithered() + np.where(np.arange(260) < 70, 0.5, 0.0)
    assert ms.settled_start(phase, UPDATES, SPAN, 0.2) == 35
    # a steady drift is removed, not taken for a phase still moving
    drifting = dithered() + 0.002 * np.arange(260)
    assert ms.settled_start(drifting, UPDATES, SPAN, 0.2) == 0


def test_settled_start_band_is_either_side_of_the_line():
    # one word 0.3 UI off unsettles (the band is +-0.2, not 0.4 pk-pk); 0.15 UI does not
    # (nor is it 0.2 pk-pk)
    flat = np.zeros(260)
    for sign in (1, -1):
        assert ms.settled_start(flat + sign * 0.3 * (np.arange(260) == 30), UPDATES, SPAN,
                                0.2) == 16
        assert ms.settled_start(flat + sign * 0.15 * (np.arange(260) == 30), UPDATES, SPAN,
                                0.2) == 0


def test_settled_start_takes_the_worst_excursion_in_either_order():
    k = np.arange(260)
    big_first = np.where(k == 20, 0.3, 0.0) + np.where(k == 50, 0.1, 0.0)
    small_first = np.where(k == 20, 0.1, 0.0) + np.where(k == 50, 0.3, 0.0)
    assert ms.settled_start(big_first, UPDATES, SPAN, 0.2) == 11
    assert ms.settled_start(small_first, UPDATES, SPAN, 0.2) == 26


def test_settled_start_fails_when_never_settled():
    phase = dithered() + np.where(np.arange(260) < 90, 0.5, 0.0)
    with pytest.raises(ms.MeasurementError, match="not settled"):
        ms.settled_start(phase, UPDATES, SPAN, 0.2)
    # a dither wider than the band never settles either
    with pytest.raises(ms.MeasurementError, match="not settled"):
        ms.settled_start(dithered(pkpk=0.5), UPDATES, SPAN, 0.2)


def test_settled_start_rejects_garbled_input():
    phase = dithered()
    with pytest.raises(ms.MeasurementError, match="runs past"):
        ms.settled_start(phase[:200], UPDATES, SPAN, 0.2)
    bad = phase.copy()
    bad[100] = np.nan
    with pytest.raises(ms.MeasurementError, match="finite"):
        ms.settled_start(bad, UPDATES, SPAN, 0.2)
    with pytest.raises(ms.MeasurementError, match="ascending"):
        ms.settled_start(phase, UPDATES[::-1], SPAN, 0.2)
    with pytest.raises(ms.MeasurementError, match="whole-edge"):
        ms.settled_start(phase, [], SPAN, 0.2)
    with pytest.raises(ms.MeasurementError, match="positive band"):
        ms.settled_start(phase, UPDATES, SPAN, 0.0)


def test_best_lag_finds_delay_both_ways():
    rng = np.random.default_rng(3)
    a = rng.integers(0, 2, 100)
    assert ms.best_lag(a, np.concatenate([[0, 1, 1], a]), 5) == (3, 1.0)
    assert ms.best_lag(a, a, 5)[0] == 0
    lag, score = ms.best_lag(a, np.concatenate([[1], 1 - a]), 2)   # inverted: a poor match
    assert score < 0.7
    with pytest.raises(ms.MeasurementError, match="match equally"):
        ms.best_lag(np.zeros(20, int), np.zeros(24, int), 3)
    with pytest.raises(ms.MeasurementError, match="too short"):
        ms.best_lag(a[:5], a[:5], 1)


def test_pair_votes_parity_and_sign():
    up = np.array([[1, 1, 0], [0, 0, 0], [0, 0, 0], [0, 0, 1], [1, 0, 0]])
    dn = np.array([[0, 0, 0], [0, 1, 0], [1, 1, 1], [0, 0, 0], [0, 1, 1]])
    # net per word: 2, -1, -3, 1, -1
    np.testing.assert_array_equal(ms.pair_votes(up, dn, 0), [1, -1])
    np.testing.assert_array_equal(ms.pair_votes(up, dn, 1), [-1, 0])
    np.testing.assert_array_equal(ms.pair_votes(dn, up, 0), [-1, 1])
    with pytest.raises(ms.MeasurementError):
        ms.pair_votes(up, dn[:4], 0)
    with pytest.raises(ms.MeasurementError):
        ms.pair_votes(up, dn, 2)


def test_first_change_after():
    events = [5e-9, 1e-9, 3.2e-9]
    got = ms.first_change_after(events, [0.9e-9, 3.0e-9, 6e-9], 0.5e-9)
    assert got[0] == pytest.approx(1e-9) and got[1] == pytest.approx(3.2e-9)
    assert np.isnan(got[2])


def test_regeneration_tau_of_an_exponential():
    t = np.linspace(0, 100e-12, 5001)
    for tau in (1.25e-12, 2.5e-12):
        dv = 1e-6 * np.exp(t / tau)
        assert ms.regeneration_tau(t, dv) == pytest.approx(tau, rel=0.01)
        assert ms.regeneration_tau(t, -dv) == pytest.approx(tau, rel=0.01)   # either decision
    # a slow start then a fast latch: the fastest decade counts, in either order of the two
    slow_fast = np.where(t < 40e-12, 1e-6 * np.exp(t / 8e-12),
                         1e-6 * np.exp(5) * np.exp((t - 40e-12) / 2e-12))
    assert ms.regeneration_tau(t, slow_fast) == pytest.approx(2e-12, rel=0.02)
    fast_slow = np.where(t < 20e-12, 1e-6 * np.exp(t / 2e-12),
                         1e-6 * np.exp(10) * np.exp((t - 20e-12) / 8e-12))
    assert ms.regeneration_tau(t, fast_slow) == pytest.approx(2e-12, rel=0.02)


def test_regeneration_tau_raises_without_a_decision():
    t = np.linspace(0, 100e-12, 101)
    with pytest.raises(ms.MeasurementError, match="did not decide"):
        ms.regeneration_tau(t, 1e-3 * np.ones_like(t))
    with pytest.raises(ms.MeasurementError):
        ms.regeneration_tau(t[:5], np.ones(4))


def test_flip_point_finds_the_threshold_either_way_round():
    for edge in (3.3e-12, -7.9e-12):
        assert ms.flip_point(lambda t: t > edge, -40e-12, 40e-12, 0.05e-12) == \
            pytest.approx(edge, abs=0.05e-12)
        assert ms.flip_point(lambda t: t < edge, -40e-12, 40e-12, 0.05e-12) == \
            pytest.approx(edge, abs=0.05e-12)


def test_flip_point_raises_without_a_flip_or_on_a_bad_span():
    with pytest.raises(ms.MeasurementError, match="no flip"):
        ms.flip_point(lambda t: True, -40e-12, 40e-12, 0.05e-12)
    with pytest.raises(ms.MeasurementError):
        ms.flip_point(lambda t: t > 0, 40e-12, -40e-12, 0.05e-12)
    with pytest.raises(ms.MeasurementError):
        ms.flip_point(lambda t: t > 0, -40e-12, 40e-12, 0)


def test_alignment_shift_known_answers_and_sign():
    ui, t_first, delay = 78.125e-12, 1e-9, 3.1e-9
    centres = t_first + delay + (np.arange(40, 48) + 0.5) * ui
    assert ms.alignment_shift(centres, t_first, delay, ui) == pytest.approx(0.0, abs=1e-15)
    assert ms.alignment_shift(centres + 20e-12, t_first, delay, ui) == \
        pytest.approx(20e-12, abs=1e-15)
    assert ms.alignment_shift(centres - 20e-12, t_first, delay, ui) == \
        pytest.approx(ui - 20e-12, abs=1e-15)
    # a whole UI later is the same alignment; spread of a few ps averages out
    jitter = np.array([-3, 2, 1, -1, 4, -2, 0, -1]) * 1e-12
    assert ms.alignment_shift(centres + ui + 10e-12 + jitter, t_first, delay, ui) == \
        pytest.approx(10e-12, abs=0.1e-12)


def test_alignment_shift_raises_on_missing_or_spread_instants():
    ui = 78.125e-12
    with pytest.raises(ms.MeasurementError):
        ms.alignment_shift([], 0.0, 0.0, ui)
    with pytest.raises(ms.MeasurementError):
        ms.alignment_shift([1e-9, np.nan], 0.0, 0.0, ui)
    with pytest.raises(ms.MeasurementError, match="spread"):
        ms.alignment_shift(np.arange(8) * ui / 8, 0.0, 0.0, ui)
    with pytest.raises(ms.MeasurementError):
        ms.alignment_shift([1e-9], 0.0, 0.0, 0.0)


# the logic's UP and DN at m > 1
def test_decimated_updn_known_answers():
    up, dn = ms.decimated_updn([[1, 1, 1, 1, 1, 1, 1, 1]], 2)
    assert up.tolist() == [[0, 0, 0, 0]] and dn.tolist() == [[1, 0, 0, 0]]
    up, dn = ms.decimated_updn([[0, 1, 1, 1, 1, 1, 1, 1]], 2)
    assert up.tolist() == [[0, 1, 0, 0]] and dn.tolist() == [[0, 0, 0, 0]]
    up, dn = ms.decimated_updn([[0, 0, 1, 1, 1, 1, 1, 1]], 2)
    assert up.tolist() == [[0, 0, 0, 0]] and dn.tolist() == [[0, 1, 0, 0]]
    up, dn = ms.decimated_updn([[0, 0, 0, 0, 1, 1, 1, 1], [1, 1, 1, 1, 1, 1, 1, 1]], 8)
    assert up.tolist() == [[0], [1]] and dn.tolist() == [[0], [0]]
    up, dn = ms.decimated_updn([[0, 0, 0, 0, 0, 0, 0, 0], [1, 1, 1, 1, 1, 1, 1, 1]], 4)
    assert up.tolist() == [[0, 0], [0, 0]] and dn.tolist() == [[0, 0], [1, 0]]


def test_decimated_updn_garbled_input_fails():
    for words, mm in (([[0, 1, 0, 1]], 2), ([[2, 0, 0, 0, 0, 0, 0, 0]], 2),
                      ([[0] * 8], 3), ([], 2)):
        with pytest.raises(ms.MeasurementError):
            ms.decimated_updn(words, mm)
