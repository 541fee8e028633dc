"""The model-against-transistors front-end check: the code it picks, the error, the deck."""

import numpy as np
import pytest

from lewvane import frontend_check as fc


def resp_of(dc_gains):
    return {c: np.array([g + 0j, 0.5 * g + 0j]) for c, g in enumerate(dc_gains)}


def test_high_gain_code_takes_the_tallest_eye_of_the_most_gain():
    resp = resp_of([4.6, 4.6, 4.6, 2.9, 2.9])
    assert fc.high_gain_code(resp, {0: -50, 1: 300, 2: 700, 3: 900, 4: 800}, trained=3) == 2
    assert fc.high_gain_code(resp, {0: -50, 1: 700, 2: 300, 3: 900, 4: 800}, trained=3) == 1


def test_high_gain_code_leaves_out_the_trained_code():
    resp = resp_of([4.6, 4.6, 2.9])
    assert fc.high_gain_code(resp, {0: 500, 1: 400, 2: 800}, trained=0) == 1


def test_high_gain_code_raises_where_every_such_eye_is_closed():
    resp = resp_of([4.6, 4.6, 2.9])
    with pytest.raises(ValueError, match="open"):
        fc.high_gain_code(resp, {0: -10, 1: 0, 2: 800}, trained=2)


def test_error_pct_known_answers():
    assert fc.error_pct(900.0, 664.0) == pytest.approx(35.54, abs=0.01)
    assert fc.error_pct(332.0, 664.0) == pytest.approx(50.0)
    assert fc.error_pct(664.0, 332.0) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        fc.error_pct(500.0, 0.0)
    with pytest.raises(ValueError):
        fc.error_pct(500.0, -20.0)


def test_deck_sets_the_code_and_runs_past_the_eye():
    text = fc.deck("h.spice", "n.spice", 13, "chan.sp", "drv.sp")
    levels = {ln.split()[0]: ln.split()[4] for ln in text.splitlines()
              if ln.startswith("V") and ln.split()[0][1:3] in ("c0", "c1", "c2", "r0", "r1")}
    # 13 = r0 + c2 + c0
    assert levels == {"Vc0": "{vdd}", "Vc1": "0", "Vc2": "{vdd}", "Vr0": "{vdd}", "Vr1": "0"}
    assert fc.t_stop() > fc.T_DRIVER + (fc.LEAD_BITS + fc.PERIOD_BITS) * fc.UI + \
        fc.DELAY_RANGE[1]
    assert "Xbuf ctp ctn sp sn" in text
