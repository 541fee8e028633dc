"""The firmware's rate table against the model's (model/lewvane/rates.py)."""
import os
import re
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))

from lewvane import rates  # noqa: E402

ENTRY = re.compile(r"^\s*rate\(([0-9.e]+), (\d), (\d+), (\d+), (\d+), (\d+), (\d+)\),", re.M)


def firmware_table(text):
    """{rate (b/s): (log2 m, kp, kp_acq, ki, ki_acq, gear)} from fw/lw_train.cpp's kRates."""
    table = {}
    for m in ENTRY.finditer(text):
        bps = float(m.group(1))
        if bps in table:
            raise ValueError(f"rate {bps:g} listed twice")
        table[bps] = tuple(int(x) for x in m.groups()[1:])
    if not table:
        raise ValueError("no rate(...) entry found")
    return table


def model_table():
    return {r.rate_bps: (int(r.m).bit_length() - 1, r.gains.kp, r.gains.kp_acq, r.gains.ki,
                         r.gains.ki_acq, r.gains.gear) for r in rates.RATES.values()}


def test_firmware_gains_are_the_models():
    with open(os.path.join(ROOT, "fw", "lw_train.cpp")) as f:
        fw = firmware_table(f.read())
    assert fw == model_table()


def test_parser_known_answer_and_garbage():
    text = "  rate(6.25e9, 1, 3, 8, 24, 64, 64),\n  rate(12.8e9, 0, 2, 8, 16, 64, 32),  // x\n"
    assert firmware_table(text) == {6.25e9: (1, 3, 8, 24, 64, 64), 12.8e9: (0, 2, 8, 16, 64, 32)}
    with pytest.raises(ValueError):
        firmware_table("const Rate kRates[] = {};")
    with pytest.raises(ValueError):
        firmware_table(text + text)
