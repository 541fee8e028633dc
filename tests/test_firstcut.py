"""The first cut's pickers: known answers, unequal values in both orders, garbled input."""

import numpy as np
import pytest

from lewvane import firstcut

F0 = 1.6e9


def eyes(*pairs):
    return {c: {"width_ui": w, "edge_height_mv": h} for c, (w, h) in enumerate(pairs)}


def test_code_picker_widest_in_both_orders():
    assert firstcut.pick_ctle_code(eyes((0.50, 100), (0.70, 80))) == 1
    assert firstcut.pick_ctle_code(eyes((0.70, 80), (0.50, 100))) == 0


def test_code_picker_tie_in_width_goes_to_more_edge_margin_in_both_orders():
    assert firstcut.pick_ctle_code(eyes((0.60, 90), (0.60, 120))) == 1
    assert firstcut.pick_ctle_code(eyes((0.60, 120), (0.60, 90))) == 0


def test_code_picker_tie_ignores_the_peak_height():
    # the taller peak (a high-gain code) loses to the code with more height at the window edge
    scored = {0: {"width_ui": 0.6, "height_mv": 900, "edge_height_mv": 300},
              1: {"width_ui": 0.6, "height_mv": 700, "edge_height_mv": 320}}
    assert firstcut.pick_ctle_code(scored) == 1


def test_code_picker_full_tie_goes_to_lower_code():
    assert firstcut.pick_ctle_code(eyes((0.6, 90), (0.6, 90), (0.6, 90))) == 0


def test_code_picker_garbled_raises():
    with pytest.raises(ValueError):
        firstcut.pick_ctle_code({})
    with pytest.raises(ValueError):
        firstcut.pick_ctle_code(eyes((float("nan"), 90), (0.5, 90)))
    with pytest.raises(ValueError):
        firstcut.pick_ctle_code(eyes((0.5, float("nan")), (0.5, 90)))
    with pytest.raises(KeyError):
        firstcut.pick_ctle_code({0: {"width_ui": 0.5, "height_mv": 90}})


def test_score_ctle_on_the_limited_model():
    # two codes of one resistor code, flat front ends of gain 0.5 and 2: the linear model gives
    # 400 and 1600 mV, the limited one 2 L(0.2) and 2 L(0.8), the same widths
    from lewvane import frontend_dc, linkmodel
    f, _ = linkmodel.fft_grid()
    f = f[1:]
    resp = {0: np.full(f.shape, 0.5, complex), 1: np.full(f.shape, 2.0, complex)}
    flat = lambda ff: np.ones_like(ff, complex)
    lim = frontend_dc.Limiter(0.385, 3.5, 1.0, 0.0)
    bits = linkmodel.lane_bits()
    lin, _ = firstcut.score_ctle(f, resp, bits, flat)
    limited, _ = firstcut.score_ctle(f, resp, bits, flat, {r: lim for r in range(4)})
    assert lin[1]["height_mv"] == pytest.approx(1600, rel=0.02)
    assert limited[1]["height_mv"] == pytest.approx(2e3 * lim(0.8), rel=0.02)
    assert limited[0]["height_mv"] == pytest.approx(2e3 * lim(0.2), rel=0.02)
    assert limited[1]["width_ui"] == lin[1]["width_ui"]


def falling_table(f_band0=2.2e9, step=0.97):
    """32 bands, frequency falling 3 % a band: 2.2 GHz .. 0.85 GHz."""
    return {b: f_band0 * step ** b for b in range(32)}


def rising_table():
    t = falling_table()
    return {b: t[31 - b] for b in range(32)}


def boundary(table):
    """The two neighbouring bands bracketing F0 and their frequencies."""
    for b in range(31):
        lo, hi = sorted((table[b], table[b + 1]))
        if lo <= F0 <= hi:
            return b, table[b], table[b + 1]
    raise AssertionError


@pytest.mark.parametrize("make", [falling_table, rising_table])
def test_band_picker_near_a_boundary_both_sides_both_orders(make):
    t = make()
    b, fa, fb = boundary(t)
    # target just inside band b's side of the midpoint, then just inside band b+1's side
    mid = (fa + fb) / 2
    assert firstcut.pick_band(t, target=mid + (fa - mid) * 0.02) == b
    assert firstcut.pick_band(t, target=mid + (fb - mid) * 0.02) == b + 1
    # target just above / just below one band's own frequency picks that band
    assert firstcut.pick_band(t, target=fa * 1.001) == b
    assert firstcut.pick_band(t, target=fa * 0.999) == b
    assert firstcut.pick_band(t, target=fb * 1.001) == b + 1
    assert firstcut.pick_band(t, target=fb * 0.999) == b + 1


@pytest.mark.parametrize("make", [falling_table, rising_table])
def test_band_picker_range_ends(make):
    t = make()
    fmax, fmin = max(t.values()), min(t.values())
    with pytest.raises(ValueError):
        firstcut.pick_band(t, target=fmax * 1.001)
    with pytest.raises(ValueError):
        firstcut.pick_band(t, target=fmin * 0.999)
    # exactly at an end is inside the range: that end band
    end_hi = max(t, key=t.get)
    end_lo = min(t, key=t.get)
    assert firstcut.pick_band(t, target=fmax) == end_hi
    assert firstcut.pick_band(t, target=fmin) == end_lo


def test_band_picker_missing_band_raises():
    t = falling_table()
    del t[17]
    with pytest.raises(ValueError, match="lacks bands"):
        firstcut.pick_band(t)


def test_band_picker_garbled_table_raises():
    t = falling_table()
    t[10], t[11] = t[11], t[10]         # not monotonic
    with pytest.raises(ValueError):
        firstcut.pick_band(t)
    t = falling_table()
    t[3] = float("nan")
    with pytest.raises(ValueError):
        firstcut.pick_band(t)


def linear_dco(f_at_0, lsb):
    calls = []

    def freq_at(fine):
        calls.append(fine)
        return f_at_0 + lsb * fine
    return freq_at, calls


@pytest.mark.parametrize("fine_true", [1, 37, 128, 200, 254])
def test_fine_bisection_finds_the_code(fine_true):
    lsb = 0.6e6
    freq_at, calls = linear_dco(F0 - lsb * fine_true - 0.2 * lsb, lsb)   # F0 between codes
    fine, f, trials = firstcut.bisect_fine(freq_at)
    assert fine == fine_true
    assert f == pytest.approx(F0 - 0.2 * lsb)
    assert len(calls) == 8                    # 8 halvings; the code above is one of them
    assert calls[:2] == [128, 64 if fine_true < 128 else 192]


class RoundMapper:
    """A mapper that records each round's codes (as a thread pool's map would receive them)."""

    def __init__(self):
        self.rounds = []

    def __call__(self, fn, codes):
        codes = list(codes)
        self.rounds.append(codes)
        return [fn(c) for c in codes]


@pytest.mark.parametrize("per_round", [2, 3])
@pytest.mark.parametrize("fine_true", [1, 37, 128, 200, 254])
def test_fine_search_in_rounds_agrees_with_the_bisection(fine_true, per_round):
    lsb = 0.6e6
    for frac in (0.2, 0.8):                   # the code below nearer, then the code above
        freq_at, _ = linear_dco(F0 - lsb * fine_true - frac * lsb, lsb)
        one = firstcut.bisect_fine(freq_at)
        rounds = RoundMapper()
        many = firstcut.bisect_fine(freq_at, per_round=per_round, mapper=rounds)
        assert many[:2] == one[:2]
        assert all(len(r) <= per_round for r in rounds.rounds)
        assert len(rounds.rounds) <= {2: 6, 3: 4}[per_round]    # against 8 rounds of one


@pytest.mark.parametrize("per_round", [1, 3])
@pytest.mark.parametrize("f_at_0", [F0 + 1e6, F0 - 0.6e6 * 300])
def test_fine_search_in_rounds_out_of_range_raises(f_at_0, per_round):
    freq_at, _ = linear_dco(f_at_0, 0.6e6)
    with pytest.raises(ValueError, match="saturated"):
        firstcut.bisect_fine(freq_at, per_round=per_round, mapper=RoundMapper())


def test_fine_bisection_nearer_code_above():
    lsb = 0.6e6
    freq_at, _ = linear_dco(F0 - lsb * 100 - 0.8 * lsb, lsb)           # 0.2 LSB below 101
    fine, f, _ = firstcut.bisect_fine(freq_at)
    assert fine == 101
    assert f == pytest.approx(F0 + 0.2 * lsb)


@pytest.mark.parametrize("f_at_0", [F0 + 1e6, F0 - 0.6e6 * 300])
def test_fine_bisection_out_of_range_raises(f_at_0):
    freq_at, _ = linear_dco(f_at_0, 0.6e6)
    with pytest.raises(ValueError, match="saturated"):
        firstcut.bisect_fine(freq_at)


# ---- band search: the binary search must agree with pick_band on the whole table ----

@pytest.mark.parametrize("falling", [True, False])
@pytest.mark.parametrize("frac", [0.1, 0.45, 0.55, 0.9])
def test_search_band_agrees_with_the_whole_table(falling, frac):
    f = 2.4e9 * (0.96 ** np.arange(32))           # 4 % steps, 2.4 GHz down to about 0.68 GHz
    if not falling:
        f = f[::-1]
    table = {b: f[b] for b in range(32)}
    for b in (3, 17, 29):
        lo, hi = sorted((f[b], f[b + 1]))
        target = lo + frac * (hi - lo)
        runs = []
        band, seen = firstcut.search_band(lambda k: runs.append(k) or table[k], target=target)
        assert band == firstcut.pick_band(table, target=target)
        assert len(runs) <= 8 and len(set(runs)) == len(runs)


@pytest.mark.parametrize("per_round", [2, 3])
@pytest.mark.parametrize("falling", [True, False])
@pytest.mark.parametrize("frac", [0.1, 0.45, 0.55, 0.9])
def test_search_band_in_rounds_agrees_with_the_whole_table(falling, frac, per_round):
    f = 2.4e9 * (0.96 ** np.arange(32))
    if not falling:
        f = f[::-1]
    table = {b: f[b] for b in range(32)}
    for b in (0, 3, 17, 29, 30):
        lo, hi = sorted((f[b], f[b + 1]))
        target = lo + frac * (hi - lo)
        rounds = RoundMapper()
        band, seen = firstcut.search_band(lambda k: table[k], target=target,
                                          per_round=per_round, mapper=rounds)
        assert band == firstcut.pick_band(table, target=target)
        assert rounds.rounds[0] == [0, 31]
        assert all(len(r) <= max(per_round, 2) for r in rounds.rounds)
        assert len(rounds.rounds) <= 5


def test_search_band_outside_range_raises():
    f = {b: 1.0e9 + 0.04e9 * b for b in range(32)}
    with pytest.raises(ValueError):
        firstcut.search_band(lambda k: f[k], target=3.0e9)
    with pytest.raises(ValueError):
        firstcut.search_band(lambda k: -1.0, target=1.6e9)
