import re

from lewvane import blocks


def test_ctle_deck_carries_the_lanes_sampler_load(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.665\n")
    deck = blocks.ctle_deck(str(header), str(tmp_path / "netlist.sp"), root=str(tmp_path))
    samplers = [ln.split() for ln in deck.splitlines() if ln.startswith("Xs")]
    assert len(samplers) == 16
    assert sum(s[3] == "0" for s in samplers) == 8
    assert sum(s[3] == "vdd" for s in samplers) == 8
    evaluating = {s[0].lower() for s in samplers if s[3] == "vdd"}
    nodesets = [ln for ln in deck.splitlines() if ln.startswith(".nodeset")]
    assert {re.search(r"v\((xs\d+)\.", ln).group(1) for ln in nodesets} == evaluating
    # four decided each way, and the deck counts exactly the outputs left high
    high_q = [ln for ln in nodesets if re.search(r"v\(q\d+\)=0\.7", ln)]
    assert len(high_q) == 4
    count = [ln for ln in deck.splitlines() if ln.startswith("let ndec")][0]
    assert len(re.findall(r"v\(qb?\d+\) gt", count)) == 8
    for ln in nodesets:
        k = re.search(r"v\(xs(\d+)\.", ln).group(1)
        high = "q" if f"v(q{k})=0.7" in ln else "qb"
        assert f"v({high}{k}) gt" in count
