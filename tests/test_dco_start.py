import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import dco_start as ds  # noqa: E402
from lewvane import blocks  # noqa: E402

PERIOD = 1e-9
RELEASE = 3e-9
DT = 1e-12
T = np.arange(0.0, 12e-9 + DT / 2, DT)


def phase(start, full=0.5, small=0.05, offset=0.0):
    """A sine of PERIOD that peaks at `small` until `start` (a zero crossing) and at `full`
    after it; zero before RELEASE, as a stopped ring's differential is constant."""
    wave = np.sin(2 * np.pi * (T - start) / PERIOD)
    d = np.where(T < start, small, full) * wave + offset
    return np.where(T < RELEASE, 0.3, d)


def ring(starts):
    return [phase(s) for s in starts]


def starts_at(first):
    return [first + k * PERIOD / 16 for k in range(8)]


# known answers
def test_start_known_answer_is_the_latest_phase():
    starts = starts_at(4e-9)
    assert ds.ring_start(T, ring(starts), RELEASE) == pytest.approx(starts[-1] - RELEASE,
                                                                   abs=2e-12)


def test_start_moves_with_the_waveform_not_the_release():
    early, late = starts_at(3.5e-9), starts_at(5.5e-9)
    assert ds.ring_start(T, ring(early), RELEASE) == pytest.approx(0.5e-9 + 7 / 16 * PERIOD,
                                                                   abs=2e-12)
    assert ds.ring_start(T, ring(late), RELEASE) == pytest.approx(2.5e-9 + 7 / 16 * PERIOD,
                                                                  abs=2e-12)


def test_one_late_phase_sets_the_start_wherever_it_is():
    for late in (0, 3, 7):
        starts = [4e-9] * 8
        starts[late] = 6e-9
        assert ds.ring_start(T, ring(starts), RELEASE) == pytest.approx(3e-9, abs=2e-12)


def test_growing_swing_counts_from_its_full_half_cycle():
    # peaks 0.2, 0.35, then 0.5: only the 0.5 half-cycles are at 80 % of the settled swing
    d = np.sin(2 * np.pi * (T - 4e-9) / PERIOD)
    envelope = np.select([T < 4e-9, T < 4.5e-9, T < 5e-9], [0.0, 0.2, 0.35], 0.5)
    wave = np.where(T < RELEASE, 0.3, envelope * d)
    assert ds.phase_start(T, wave, RELEASE) == pytest.approx(5e-9, abs=2e-12)


def test_sign_of_the_differential_does_not_matter():
    starts = starts_at(4e-9)
    flipped = [-d for d in ring(starts)]
    assert ds.ring_start(T, flipped, RELEASE) == pytest.approx(starts[-1] - RELEASE, abs=2e-12)


def test_half_cycles_open_at_interpolated_crossings():
    cycles = ds.half_cycles(T, phase(4e-9), RELEASE + 1e-10)
    times = [t for t, _ in cycles]
    assert times[0] == pytest.approx(3.5e-9, abs=1e-13)
    assert np.diff(times) == pytest.approx(PERIOD / 2, abs=1e-13)
    assert cycles[-2][1] == pytest.approx(0.5, abs=1e-4)


# worst over runs, both orders
def test_worst_start_either_order():
    assert ds.worst_start({"power": 1e-9, "latch": 2e-9}) == ("latch", 2e-9)
    assert ds.worst_start({"latch": 2e-9, "power": 1e-9}) == ("latch", 2e-9)
    assert ds.worst_start({"power": 3e-9, "latch": 2e-9}) == ("power", 3e-9)


def test_worst_start_without_a_run_fails():
    with pytest.raises(ValueError):
        ds.worst_start({})
    with pytest.raises(ds.NoStart):
        ds.worst_start({"power": 1e-9, "latch": None})
    with pytest.raises(ds.NoStart):
        ds.worst_start({"power": float("nan")})


# rings that never start
def test_latched_ring_never_starts():
    quiet = [np.where(T < RELEASE, 0.0, 0.004 * np.sin(2 * np.pi * T / PERIOD))] * 8
    with pytest.raises(ds.NoStart):
        ds.ring_start(T, quiet, RELEASE)


def test_stopped_ring_never_starts():
    with pytest.raises(ds.NoStart):
        ds.ring_start(T, [np.full_like(T, 0.3)] * 8, RELEASE)


def test_one_dead_phase_fails_the_ring():
    waves = ring(starts_at(4e-9))
    waves[5] = np.full_like(T, -0.3)
    with pytest.raises(ds.NoStart):
        ds.ring_start(T, waves, RELEASE)


def test_start_too_late_to_show_its_swing_fails():
    with pytest.raises(ds.NoStart):
        ds.ring_start(T, ring(starts_at(9e-9)), RELEASE)


def test_dying_ring_is_not_settled():
    d = np.sin(2 * np.pi * (T - 4e-9) / PERIOD) * np.where(T < 4e-9, 0.05,
                                                           0.5 * np.exp(-(T - 4e-9) / 3e-9))
    with pytest.raises(ds.NoStart):
        ds.ring_start(T, [d] * 8, RELEASE)


# missing or garbled input
def test_garbled_waveform_fails():
    good = phase(4e-9)
    with pytest.raises(ValueError):
        ds.half_cycles(T, good[:-1], RELEASE)
    bad = good.copy()
    bad[5000] = np.nan
    with pytest.raises(ValueError):
        ds.half_cycles(T, bad, RELEASE)
    with pytest.raises(ValueError):
        ds.half_cycles(T[::-1], good, RELEASE)
    with pytest.raises(ValueError):
        ds.ring_start(T, ring(starts_at(4e-9))[:7], RELEASE)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(blocks.NgspiceError):
        ds.start_from_file(str(tmp_path / "absent.txt"), RELEASE)
    short = tmp_path / "short.txt"
    short.write_text("time d0\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(blocks.NgspiceError):
        ds.start_from_file(str(short), RELEASE)
    words = tmp_path / "words.txt"
    words.write_text("names\n" + " ".join(["x"] * 9) + "\n")
    with pytest.raises(ValueError):
        ds.start_from_file(str(words), RELEASE)


def test_table_known_answer(tmp_path):
    starts = starts_at(4e-9)
    path = tmp_path / "run.txt"
    rows = np.column_stack([T] + ring(starts))
    np.savetxt(path, rows, header="time d0 d1 d2 d3 d4 d5 d6 d7", comments="")
    assert ds.start_from_file(str(path), RELEASE) == pytest.approx(starts[-1] - RELEASE,
                                                                   abs=2e-12)


# decks
@pytest.fixture
def cells(tmp_path):
    root = os.path.join(os.path.dirname(__file__), "..", "spice")
    header, netlist = tmp_path / "header.sp", tmp_path / "netlist.sp"
    header.write_text(".param vdd=0.7\n")
    netlist.write_text("".join(open(os.path.join(root, f"{c}.sp")).read()
                               for c in ("lw_dco_cell", "lw_fine_dac")))
    return str(header), str(netlist)


def test_power_deck_starts_from_zero_with_the_kick_high(cells):
    deck, tstop = ds.start_deck(*cells, "power", 31, 511)
    lines = deck.splitlines()
    assert not any(line.startswith(".ic") for line in lines)
    assert any(line.startswith("tran ") and line.endswith(" uic") for line in lines)
    assert "Vdd vdd 0 pwl(0 0 1e-09 0.7)" in lines
    kick = [line for line in lines if line.startswith("Vkick ")]
    assert kick == ["Vkick kick_s 0 pwl(0 0 1e-09 0.7 3e-08 0.7 3.002e-08 0)"]
    assert sum(line.startswith("Xdco ") and " kick vbn " in line for line in lines) == 1
    assert sum("delvtrand=" in line for line in lines) > 100
    assert tstop == pytest.approx(ds.POWER_RELEASE + ds.RUN_AFTER_RELEASE)
    for k in range(9):
        assert f"Vf{k} f{k}_s 0 pwl(0 0 1e-09 0.7)" in lines


def test_latch_deck_holds_alternate_cells_equal(cells):
    deck, _ = ds.start_deck(*cells, "latch", 0, 0)
    ic = [line for line in deck.splitlines() if line.startswith(".ic ")]
    assert len(ic) == 1
    for k in range(8):
        level = "0.42" if k % 2 else "0"
        assert f"v(php{k})={level} v(phn{k})={level}" in ic[0]
    assert not any(" uic" in line for line in deck.splitlines())
    hold, _ = ds.start_deck(*cells, "hold", 0, 0)
    assert "Vkick kick_s 0 dc 0" in hold.splitlines()
