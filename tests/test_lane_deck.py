"""The lane's deck (benches/lane.py): the ring's nine fine pins and kick, the co-simulation's
12-bit out vector, and the loop's start code."""
import importlib.util
import os

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
spec = importlib.util.spec_from_file_location("lane_bench", os.path.join(ROOT, "benches", "lane.py"))
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def lines():
    codes = {"ctle_code": 12, "dco_band": 18}
    text = lane.deck("tt", 0.7, "/h.sp", "/n.sp", "/c.sp", "/d.sp", "/l.so", codes, 20e-9,
                     2.6e-12, 1e9, False)
    return text.splitlines()


def statement(deck, first):
    """The statement that begins with first, its continuation lines joined."""
    k = next(i for i, ln in enumerate(deck) if ln.startswith(first))
    words = deck[k].split()
    for ln in deck[k + 1:]:
        if not ln.startswith("+"):
            break
        words += ln[1:].split()
    return words


def test_lane_ports_in_the_rings_order():
    words = statement(lines(), "Xrx ")
    fine = [f"f{k}" for k in range(9)]
    assert words[1:] == (["padp", "padn", "iref", "c0", "c1", "c2", "r0", "r1"]
                         + [f"b{k}" for k in range(5)] + fine + ["kick", "short"]
                         + [f"tp{k}" for k in range(6)] + [f"tn{k}" for k in range(6)]
                         + [f"d{i}" for i in range(8)] + [f"up{i}" for i in range(8)]
                         + [f"dn{i}" for i in range(8)]
                         + ["ck0", "vdd_front", "vdd_clock", "vdd_sampler", "vdd_retime", "0",
                            "lw_rx"])
    assert "Vkick kick 0 0" in lines()
    # the same count of pins as the level's own port list
    with open(os.path.join(ROOT, "spice", "lw_rx.sp")) as f:
        level = statement(f.read().splitlines(), ".subckt lw_rx ")
    assert len(words) == len(level)
    assert "Vshort short 0 0" in lines() and "Vtp5 tp5 0 0" in lines()


def test_cosim_out_vector_is_fine_msb_first_then_the_vote():
    deck = lines()
    loop = " ".join(statement(deck, "Aloop "))
    assert loop.endswith("[fd8 fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0 vud vdd_d updd] lw_loop")
    dac = " ".join(statement(deck, "Afine "))
    assert dac == ("Afine [fd8 fd7 fd6 fd5 fd4 fd3 fd2 fd1 fd0 vud vdd_d updd] "
                   "[fa8 fa7 fa6 fa5 fa4 fa3 fa2 fa1 fa0 vote_up vote_dn upd] lw_dac")
    # a kit buffer drives each of the nine fine pins, and each is saved
    for k in range(9):
        assert f"Xfb{k} 0 vddl fb{k} f{k} BUFx4_ASAP7_75t_L" in deck
    assert not any(ln.startswith("Xfb9") for ln in deck)
    save = statement(deck, ".save ")
    assert [w for w in save if w.startswith("v(f")] == [f"v(f{k})" for k in range(9)]


def test_fine_bus_order():
    assert lane.fine_bus("x").split() == [f"x{k}" for k in range(8, -1, -1)]


def test_each_supply_domain_fed_from_vdd_through_its_own_sensor():
    deck = lines()
    for domain in ("front", "clock", "sampler", "retime"):
        assert f"R{domain} vdd vdd_{domain} 0.001" in deck
    assert "Vdd vdd 0 {vdd}" in deck and "Vddl vddl 0 {vdd}" in deck
    # IREF inside the total and the front end's domain; the kit buffers outside both
    assert "Iref vdd_front iref 5e-05" in deck
    assert not any(ln.startswith("Xfb") and " vdd " in ln for ln in deck)
    save = statement(deck, ".save ")
    assert {"i(vdd)", "@rfront[i]", "@rclock[i]", "@rsampler[i]", "@rretime[i]"} <= set(save)


def test_level_puts_every_block_on_its_domain():
    with open(os.path.join(ROOT, "spice", "lw_rx.sp")) as f:
        text = f.read().splitlines()
    level = statement(text, ".subckt lw_rx ")
    assert level[-5:] == ["vdd_front", "vdd_clock", "vdd_sampler", "vdd_retime", "vss"]
    domain = {"lw_bias": "vdd_front", "lw_pad_term": "vdd_front", "lw_in_short": "vdd_front",
              "lw_ctle": "vdd_front", "lw_buf": "vdd_front", "lw_offset_dac": "vdd_front",
              "lw_dco": "vdd_clock", "lw_ck2cmos": "vdd_clock", "lw_ckdist": "vdd_clock",
              "lw_sampler": "vdd_sampler", "lw_retime": "vdd_retime", "lw_tdet": "vdd_retime"}
    count = {}
    for k, ln in enumerate(text):
        if ln.startswith("X"):
            words = statement(text[k:], ln.split()[0] + " ")
            assert words[-3:] == [domain[words[-1]], "vss", words[-1]]
            count[words[-1]] = count.get(words[-1], 0) + 1
    assert count["lw_sampler"] == 16 and count["lw_ck2cmos"] == 16
    assert set(count) == set(domain)
