"""The model's export for the logic's harness (model/lewvane/exports.py): write, read, the DCO
rule, the band of the fine fit, and refusal of a garbled file."""
import os
import re

import numpy as np
import pytest

from lewvane import exports

CASE = os.path.join(os.path.dirname(__file__), "cases", "logic_tt.txt")
CASE_MID = 256                  # the harness's mid fine, for which the case's codes are written


def read_case(tmp_path):
    """The committed case through the model's reader; a model of another fine width reads it with
    its codes moved to the model's own mid fine."""
    shift = exports.FINE_MID - CASE_MID
    text = re.sub(r"^dco_fine (\d+) ", lambda m: f"dco_fine {int(m.group(1)) + shift} ",
                  open(CASE).read(), flags=re.M)
    path = tmp_path / "case.txt"
    path.write_text(text)
    return exports.read(path)


def sample_export():
    bands = [1.2e9 + 30e6 * b for b in range(exports.N_BANDS)]
    codes = [240, 248, 256, 264, 272]
    pulses = {}
    for code in range(exports.N_CODES):
        p = np.zeros(exports.PULSE_SAMPLES)
        p[128:160] = 100.0 + code
        pulses[code] = (2900.0 + code, p.tolist())
    return {"corner": "tt", "band_hz": bands, "fit_band": 13, "fit_codes": codes,
            "fit_hz": [1.58e9 + 5e6 * k for k in range(5)],
            "offset_mv": [0.5 * k - 4 for k in range(16)],
            "spacing_ps": [625.0 / 16] * 16, "pulses": pulses}


def test_round_trip(tmp_path):
    path = tmp_path / "e.txt"
    exports.write(path, sample_export(), notes=["test"])
    e = exports.read(path)
    assert e["corner"] == "tt" and e["fit_band"] == 13
    assert e["band_hz"][31] == pytest.approx(1.2e9 + 30e6 * 31)
    assert e["offset_mv"][3] == pytest.approx(-2.5)
    t0, p = e["pulses"][7]
    assert t0 == pytest.approx(2907.0) and p[130] == pytest.approx(107.0) and p[127] == 0
    assert e["fit_codes"] == [240, 248, 256, 264, 272]


def test_fit_codes_span_the_nine_bit_range(tmp_path):
    top = dict(sample_export(), fit_codes=[479, 487, 495, 503, 511])
    exports.write(tmp_path / "top.txt", top)
    assert exports.read(tmp_path / "top.txt")["fit_codes"][-1] == 511
    for codes in ([480, 488, 496, 504, 512], [-8, 0, 8, 16, 24]):
        with pytest.raises(exports.ExportError, match="outside 0..511"):
            exports.write(tmp_path / "bad.txt", dict(sample_export(), fit_codes=codes))


def test_dco_rule_known_answer():
    e = sample_export()
    # line 1.58 GHz at 240, 5 MHz a step of 8 codes: 1.59 GHz at mid fine (256), 0.625 MHz a
    # code, 1.43 GHz at 0
    assert exports.dco_fit(e["fit_codes"], e["fit_hz"]) == pytest.approx((1.43e9, 0.625e6))
    assert exports.dco_freq(e, 13, 256) == pytest.approx(e["band_hz"][13])
    assert exports.dco_freq(e, 0, 272) == pytest.approx(1.2e9 * (1 + 16 * 0.625e6 / 1.59e9))
    assert exports.dco_freq(e, 0, 511) == pytest.approx(1.2e9 * (1 + 255 * 0.625e6 / 1.59e9))
    assert exports.dco_freq(e, 0, 240) < exports.dco_freq(e, 0, 272)


def write_lines(tmp_path, lines):
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("garble", ["cut", "word", "band", "twice", "count", "format", "slope",
                                    "spacing", "extra", "code_512"])
def test_garbled_file_fails(tmp_path, garble):
    good = tmp_path / "good.txt"
    exports.write(good, sample_export())
    lines = good.read_text().splitlines()
    if garble == "cut":
        lines = lines[:-1]
    elif garble == "word":
        lines = [ln.replace("dco_band 5 ", "dco_band 5 x") for ln in lines]
    elif garble == "band":
        lines = [ln for ln in lines if not ln.startswith("dco_band 7 ")]
    elif garble == "twice":
        lines.insert(3, lines[2])
    elif garble == "count":
        lines = [ln + " 1.0" if ln.startswith("sampler_offset_mv") else ln for ln in lines]
    elif garble == "format":
        lines[0] = "lewvane-export 2"
    elif garble == "slope":
        lines = [" ".join(ln.split()[:2] + ["1.6e9"]) if ln.startswith("dco_fine") else ln
                 for ln in lines]
    elif garble == "spacing":
        lines = [("phase_spacing_ps " + " ".join(["20"] * 16))
                 if ln.startswith("phase_spacing_ps") else ln for ln in lines]
    elif garble == "extra":
        lines.append("corner ff")
    elif garble == "code_512":
        lines = [ln.replace("dco_fine 272 ", "dco_fine 512 ") for ln in lines]
    with pytest.raises(exports.ExportError):
        exports.read(write_lines(tmp_path, lines))


def test_missing_file_fails(tmp_path):
    with pytest.raises(exports.ExportError):
        exports.read(tmp_path / "none.txt")


def test_pulse_window_and_fit_codes():
    t = np.arange(2048) * 1e-12
    p = np.zeros(2048)
    p[500] = 0.2
    t0, w = exports.pulse_window(t, p)
    assert t0 == pytest.approx((500 - 4 * 32) * 1.0) and w[4 * 32] == pytest.approx(200.0)
    with pytest.raises(exports.ExportError):
        exports.pulse_window(t[:600], p[:600])
    # 1.6 GHz 1 % above the band at mid fine: 23.5 codes of 0.0422 % up, centre 280
    assert exports.fit_codes_for(1.6e9 / 1.01) == [264, 272, 280, 288, 296]
    assert exports.fit_codes_for(1.6e9 * 1.01) == [217, 225, 233, 241, 249]
    assert exports.fit_codes_for(1.6e9) == [240, 248, 256, 264, 272]
    # 5 % above: 119 codes up, beyond the 8-bit code's top
    assert exports.fit_codes_for(1.6e9 / 1.05) == [359, 367, 375, 383, 391]
    # the target far beyond the band's range: the codes stop at its ends
    assert exports.fit_codes_for(1.8e9) == [0, 8, 16, 24, 32]
    assert exports.fit_codes_for(1.4e9) == [479, 487, 495, 503, 511]


def test_committed_case_reads(tmp_path):
    assert "Generated file" in open(CASE).read(2000)
    codes = [int(c) for c in re.findall(r"^dco_fine (\d+) ", open(CASE).read(), re.M)]
    assert len(codes) == 5 and min(codes) > 128 and max(codes) < 511
    e = read_case(tmp_path)
    assert e["corner"] == "tt"
    assert min(e["band_hz"]) < exports.F_TARGET < max(e["band_hz"])
    assert abs(exports.dco_freq(e, e["fit_band"], exports.FINE_MID) / exports.F_TARGET - 1) < 0.05


F0 = exports.F_TARGET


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
    assert exports.pick_band(t, target=mid + (fa - mid) * 0.02) == b
    assert exports.pick_band(t, target=mid + (fb - mid) * 0.02) == b + 1
    # target just above / just below one band's own frequency picks that band
    assert exports.pick_band(t, target=fa * 1.001) == b
    assert exports.pick_band(t, target=fa * 0.999) == b
    assert exports.pick_band(t, target=fb * 1.001) == b + 1
    assert exports.pick_band(t, target=fb * 0.999) == b + 1


@pytest.mark.parametrize("make", [falling_table, rising_table])
def test_band_picker_range_ends(make):
    t = make()
    fmax, fmin = max(t.values()), min(t.values())
    with pytest.raises(ValueError):
        exports.pick_band(t, target=fmax * 1.001)
    with pytest.raises(ValueError):
        exports.pick_band(t, target=fmin * 0.999)
    # exactly at an end is inside the range: that end band
    end_hi = max(t, key=t.get)
    end_lo = min(t, key=t.get)
    assert exports.pick_band(t, target=fmax) == end_hi
    assert exports.pick_band(t, target=fmin) == end_lo


def test_band_picker_missing_band_raises():
    t = falling_table()
    del t[17]
    with pytest.raises(ValueError, match="lacks bands"):
        exports.pick_band(t)


def test_band_picker_garbled_table_raises():
    t = falling_table()
    t[10], t[11] = t[11], t[10]         # not monotonic
    with pytest.raises(ValueError):
        exports.pick_band(t)
    t = falling_table()
    t[3] = float("nan")
    with pytest.raises(ValueError):
        exports.pick_band(t)


def test_band_estimate():
    # 1/f linear in the band: 2 GHz at band 0, 1 GHz at band 31, 1/f = 0.75 ns halfway
    assert exports.band_estimate(2e9, 1e9, 0) == pytest.approx(2e9)
    assert exports.band_estimate(2e9, 1e9, 31) == pytest.approx(1e9)
    assert exports.band_estimate(2e9, 1e9, 15.5) == pytest.approx(1 / 0.75e-9)
    assert exports.band_estimate(1e9, 2e9, 31) == pytest.approx(2e9)


def cubic_law(band):
    """A period law cubic in the band (ns): 0.92 ns at band 0, 0.47 ns at band 31."""
    x = band / 31
    return 1e-9 * (0.92 - 0.60 * x + 0.22 * x ** 2 - 0.07 * x ** 3)


def test_band_table_cubic_in_period_known_law():
    measured = {b: 1 / cubic_law(b) for b in exports.BAND_RUNS}
    table = exports.band_table(measured)
    assert len(table) == 32
    for b in range(32):
        assert table[b] == pytest.approx(1 / cubic_law(b), rel=1e-9)
    # measured bands keep their runs' values, even off the cubic
    measured[16] *= 1.01
    table = exports.band_table(measured)
    assert table[16] == measured[16]
    assert table[15] != pytest.approx(1 / cubic_law(15), rel=1e-4)


def test_band_table_follows_the_rings_bands(tmp_path):
    # the committed export's 32 bands (all run, tt): the cubic through the five runs and the
    # pair at 1.6 GHz stays within 0.3 %, a straight period through the ends misses by 4 %
    law = read_case(tmp_path)["band_hz"]
    measured = {b: law[b] for b in exports.BAND_RUNS}
    pair = exports.bracket(exports.band_table(measured))
    assert pair == (18, 19)
    measured.update({b: law[b] for b in pair})
    table = exports.band_table(measured)
    assert max(abs(t / f - 1) for t, f in zip(table, law)) < 0.003
    straight = [exports.band_estimate(law[0], law[31], b) for b in range(32)]
    assert max(abs(t / f - 1) for t, f in zip(straight, law)) > 0.03


@pytest.mark.parametrize("measured", [
    {0: 1e9, 8: 1.2e9, 31: 2e9},
    {0: 1e9, 8: 1.2e9, 16: -1.5e9, 31: 2e9},
    {0: 1e9, 8: 1.2e9, 16: float("nan"), 31: 2e9},
    {0: 1e9, 8: 1.2e9, 16: 1.5e9, 32: 2e9},
], ids=["three", "negative", "nan", "band_32"])
def test_band_table_bad_input_fails(measured):
    with pytest.raises(ValueError):
        exports.band_table(measured)


@pytest.mark.parametrize("make", [falling_table, rising_table])
def test_bracket_both_orders(make):
    t = [make()[b] for b in range(32)]
    b, _, _ = boundary(make())
    assert exports.bracket(t) == (b, b + 1)
    with pytest.raises(exports.OutsideBands):
        exports.bracket(t, target=max(t) * 1.01)
    with pytest.raises(exports.OutsideBands):
        exports.bracket(t, target=min(t) * 0.99)


def test_fit_line_known_answer():
    # 0.65 MHz a code, 1.6 GHz at 270.5; one code 0.065 MHz (0.1 LSB) off the line
    codes = [256, 264, 272, 280, 288]
    freqs = [1.6e9 + 0.65e6 * (c - 270.5) for c in codes]
    a, s, residual, target = exports.fit_line(codes, freqs)
    assert s == pytest.approx(0.65e6) and target == pytest.approx(270.5)
    assert a + s * exports.FINE_MID == pytest.approx(1.6e9 - 0.65e6 * 14.5)
    assert residual == pytest.approx(0, abs=1e-6)
    freqs[2] += 0.065e6
    assert exports.fit_line(codes, freqs)[2] == pytest.approx(0.08)
    freqs[2] -= 2 * 0.065e6
    assert exports.fit_line(codes, freqs)[2] == pytest.approx(0.08)


@pytest.mark.parametrize("freqs", [
    [1.6e9] * 5,
    [1.6e9 - 0.65e6 * k for k in range(5)],
    [1.6e9, 1.6e9 + 1e3, 1.6e9 - 3e3, 1.6e9 + 1e3, 1.6e9 - 1e3],
], ids=["flat", "falling", "noise_falling"])
def test_fit_line_that_does_not_rise_is_reported(freqs):
    with pytest.raises(exports.FineNotRising):
        exports.fit_line([256, 264, 272, 280, 288], freqs)


def test_fine_line_must_meet_the_band_run_at_mid_fine():
    s = 0.65e6
    a = 1.6e9 - s * exports.FINE_MID
    assert exports.line_meets_band(a, s, 1.6e9, 18) == pytest.approx(0)
    assert exports.line_meets_band(a, s, 1.6e9 - 3.9 * s, 18) == pytest.approx(3.9)
    assert exports.line_meets_band(a, s, 1.6e9 + 3.9 * s, 18) == pytest.approx(-3.9)
    for off in (4.1, -4.1, 8.0, -8.0, 120.0):
        with pytest.raises(exports.FineLineOff, match="band 18"):
            exports.line_meets_band(a, s, 1.6e9 - off * s, 18)
    with pytest.raises(exports.FineLineOff):
        exports.line_meets_band(a, s, float("nan"), 18)
