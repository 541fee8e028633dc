"""The model bench's own measurements (benches/model.py): the phases' worst error, the fine LSB
in UI, the sampler's sensitivity search and its reading of the runs, and the ring's pushing."""
import importlib.util
import os
import re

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
