"""The model bench's own measurements (benches/model.py): the phases' worst error, the fine LSB
in UI, the sampler's sensitivity search and its reading of the runs, the ring's pushing, and the
model at the line rates."""
import importlib.util
import os
import re

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

IDEAL = [625 / 16] * 16


def test_phase_error_known_answers():
    assert model_bench.phase_error_ps(IDEAL) == pytest.approx(0, abs=1e-9)
    late = list(IDEAL)
    late[2] += 2
    late[3] -= 2                                  # phase 3 alone 2 ps late
    assert model_bench.phase_error_ps(late) == pytest.approx(2.0)
    early = list(IDEAL)
    early[7] -= 3
    early[15] += 3                                # phases 8..15 3 ps early
    assert model_bench.phase_error_ps(early) == pytest.approx(3.0)


@pytest.mark.parametrize("spacing", [IDEAL[:15], IDEAL[:15] + [float("nan")],
                                     IDEAL[:15] + [-1.0]], ids=["fifteen", "nan", "negative"])
def test_phase_error_bad_input_fails(spacing):
    with pytest.raises(ValueError):
        model_bench.phase_error_ps(spacing)


def test_lsb_in_ui():
    codes = [112, 120, 128, 136, 144]
    # 0.6 MHz a code: 8 UI x 0.6 MHz x 1.25 ns = 0.006 UI
    assert model_bench.lsb_ui(codes, [1.6e9 + 0.6e6 * (c - 128) for c in codes]) == \
        pytest.approx(0.006)
    assert model_bench.lsb_ui(codes, [1.6e9 + 1.2e6 * (c - 128) for c in codes]) == \
        pytest.approx(0.012)


LOG = "tend = 1.000000e-09\nlate0 = 0.65\nlate1 = 0.02\n"


def test_resolved_reads_both_copies():
    assert model_bench.resolved(LOG, 0.7) == [True, False]
    swapped = LOG.replace("0.65", "X").replace("0.02", "0.65").replace("X", "0.02")
    assert model_bench.resolved(swapped, 0.7) == [False, True]


@pytest.mark.parametrize("log", [
    LOG.replace("late1 = 0.02\n", ""),
    LOG.replace("late1 = 0.02", "late1 = "),
    LOG.replace("late1 = 0.02", "late1 = 0.o2"),
    LOG.replace("tend = 1.000000e-09", "tend = 6e-10"),
    LOG + "late0 = 0.6\n",
], ids=["missing", "empty", "garbled", "short", "repeated"])
def test_resolved_bad_log_fails(log):
    with pytest.raises(model_bench.sampler_mc.BenchError):
        model_bench.resolved(log, 0.7)


def judged(deck, copy):
    """The differential input (V) of one copy after the decision the other way, and before."""
    legs = {}
    for leg in ("p", "n"):
        m = re.search(rf"^V{leg}{copy} \S+ 0 pwl\(0 (\S+) 650p \S+ 660p (\S+)\)$", deck, re.M)
        legs[leg] = (float(m.group(1)), float(m.group(2)))
    return legs["p"][1] - legs["n"][1], legs["p"][0] - legs["n"][0]


def test_sensitivity_deck_signs():
    deck = model_bench.sensitivity_deck("h.sp", "n.sp", [0.005, 0.007])
    after, before = judged(deck, 0)
    assert after == pytest.approx(0.005) and before == pytest.approx(-0.3)
    after, before = judged(deck, 1)
    assert after == pytest.approx(-0.007) and before == pytest.approx(0.3)
    assert "late0 find v(q0)" in deck and "late1 find v(qb1)" in deck


def test_sensitivity_search_takes_the_worse_copy(tmp_path, monkeypatch):
    # copy 0 resolves from 3 mV up, copy 1 from 5 mV down
    def fake_run(folder, name, deck):
        a, _ = judged(deck, 0)
        b, _ = judged(deck, 1)
        return (f"tend = 1e-09\nlate0 = {0.7 if a >= 0.003 else 0.0}\n"
                f"late1 = {0.7 if -b >= 0.005 else 0.0}\n")

    monkeypatch.setattr(model_bench.sampler_mc, "run", fake_run)
    monkeypatch.setattr(model_bench.blocks, "spiceinit", lambda: "")
    got = model_bench.sensitivity_mv(str(tmp_path), "h.sp", "n.sp", 0.7)
    assert got == pytest.approx(5.0, abs=0.08)


def test_pushing_known_answer(tmp_path, monkeypatch):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd = 0.7\n")

    def fake_freq(folder, hdr, netlist, band, fine):
        return 1.6e9 + 1e6 * (model_bench.blocks.header_vdd(hdr) - 0.7) / 1e-3

    monkeypatch.setattr(model_bench.blocks, "dco_freq", fake_freq)
    got = model_bench.pushing_hz_per_mv(str(tmp_path), str(header), "n.sp", 9, 120)
    assert got == pytest.approx(1e6, rel=1e-6)


def synthetic_runs(corner="tt"):
    """The stored export's ring with a front end of one zero and two poles at every code."""
    exp = model_bench.exports.read(os.path.join(ROOT, "tests", "cases", f"export_{corner}.txt"))
    f = np.logspace(7, np.log10(40e9), 232)
    h = 0.9 * (1 + 1j * f / 2e9) / ((1 + 1j * f / 8e9) * (1 + 1j * f / 15e9))
    return {"band_hz": exp["band_hz"], "fit_codes": exp["fit_codes"], "fit_hz": exp["fit_hz"],
            "ac_freqs": f.tolist(),
            "ac_resp": {str(c): [h.real.tolist(), h.imag.tolist()] for c in range(32)}}


LIMITERS = {r: model_bench.frontend_dc.Limiter(0.3, 2.0, 1.0, 0.0) for r in range(4)}
VOLTAGE = {"sensitivity_mv": 5.0, "sampler_sigma_mv": 3.0, "frontend_sigma_mv": 1.0,
           "sampler_source": "sixteen seeds", "frontend_source": "eight seeds"}


def rate_figures(name="r10g3125", runs=None, cycles=5, pushing=0.9e6, voltage=None):
    lines, sources = model_bench.at_rate(
        model_bench.rates.rate(name), synthetic_runs() if runs is None else runs, LIMITERS, 12,
        cycles, pushing, VOLTAGE if voltage is None else voltage,
        model_bench.linkmodel.lane_bits())
    out = dict(line.split(" = ") for line in lines)
    return {k: float(v) for k, v in out.items()}, sources


def test_rate_figures_at_10g3125():
    fig, sources = rate_figures()
    ui = 1e12 / 10.3125e9
    assert all(k.startswith("r10g3125_") for k in fig)
    assert fig["r10g3125_ui_ps"] == pytest.approx(ui, abs=1e-3)
    assert fig["r10g3125_update_ns"] == pytest.approx(1.5515, abs=1e-4)
    assert fig["r10g3125_ratio_5p11"] == 26400
    assert (fig["r10g3125_kp"], fig["r10g3125_ki"], fig["r10g3125_gear"]) == (3, 24, 32)
    assert fig["r10g3125_eye_width_ps"] == pytest.approx(fig["r10g3125_eye_width_ui"] * ui,
                                                         abs=0.01)
    assert fig["r10g3125_tbudget_width_ps"] == pytest.approx(fig["r10g3125_eye_width_ps"],
                                                             abs=0.01)
    assert fig["r10g3125_tbudget_margin_ui"] == pytest.approx(
        fig["r10g3125_tbudget_margin_ps"] / ui, abs=1e-3)
    assert fig["r10g3125_tbudget_latency_updates"] == 3
    assert fig["r10g3125_jtol_khz"] == pytest.approx(1611.33, abs=0.01)
    assert fig["r10g3125_jtol_uipp"] >= 0.5 and fig["r10g3125_slew_margin"] >= 3
    assert fig["r10g3125_vbudget_window_ui"] == pytest.approx(fig["r10g3125_tbudget_window_ui"])
    assert any("r10g3125_tbudget_dither_ps is measured: the loop model's own swing" in line
               for line in sources)


def test_rate_eye_is_wider_and_its_lsb_smaller_at_m_2():
    # the same front end at 6.25 Gb/s: a UI of 160 ps, half the LSB in UI, one cycle more of
    # latency (5 + 1 cycles, 3 updates of 1.28 ns)
    low, _ = rate_figures("r6g25")
    high, _ = rate_figures()
    assert low["r6g25_ui_ps"] == pytest.approx(160)
    assert low["r6g25_eye_width_ps"] > 1.5 * high["r10g3125_eye_width_ps"]
    assert low["r6g25_dco_lsb_ui"] == pytest.approx(high["r10g3125_dco_lsb_ui"] / 2, rel=0.03)
    assert low["r6g25_tbudget_latency_updates"] == 3


@pytest.mark.parametrize("change", [
    dict(cycles=None), dict(pushing=float("nan")),
    dict(voltage={k: v for k, v in VOLTAGE.items() if k != "sensitivity_mv"}),
    dict(runs={k: v for k, v in synthetic_runs().items() if k != "fit_hz"}),
    dict(runs={**synthetic_runs(), "band_hz": [float("nan")] * 32}),
], ids=["no latency", "nan pushing", "no sensitivity", "no fine line", "nan bands"])
def test_rate_figures_bad_input_raises(change):
    with pytest.raises((ValueError, KeyError)):
        rate_figures(**change)
