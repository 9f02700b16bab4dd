import pathlib

import pytest

from haawakefront import reduce

CASE = pathlib.Path(__file__).parent / "cases" / "extracted_small.spice"


@pytest.fixture
def parts():
    text = reduce.reduce_text(CASE.read_text())
    header, devices, caps, floats = reduce.parse(text)
    return header, devices, caps, floats


def capacitance(caps, node):
    return sum(c for _, a, b, c in caps if node in (a, b))


# DEVICES

def test_dummies_dropped(parts):
    _, devices, _, _ = parts
    assert not any(len(set(d.nodes)) == 1 for d in devices)
    assert not any(d.model == "rhigh" and d.nodes[0] == d.nodes[1] for d in devices)


def test_fingers_merged_with_their_own_areas(parts):
    _, devices, _, _ = parts
    pmos = [d for d in devices if d.model == "sg13_lv_pmos"]
    assert len(pmos) == 1
    merged = pmos[0]
    assert merged.nodes == ["vdd", "g", "out", "vdd"]
    assert reduce.value(merged.params["w"]) == pytest.approx(4e-6)
    assert merged.params["ng"] == "2"
    # Both fingers have 2p on vdd and 1p on out
    assert reduce.value(merged.params["ad"]) == pytest.approx(4e-12)
    assert reduce.value(merged.params["as"]) == pytest.approx(2e-12)
    assert reduce.value(merged.params["pd"]) == pytest.approx(16e-6)


# CHAINS

def test_piece_sizes():
    assert reduce.pieces(1) == [1]
    assert reduce.pieces(6) == [1, 2, 2, 1]
    assert reduce.pieces(90) == [1, 2, 84, 2, 1]
    assert sum(reduce.pieces(57)) == 57


def test_chain_keeps_resistance_and_ends(parts):
    _, devices, _, _ = parts
    resistors = [d for d in devices if d.model == "rhigh"]
    assert len(resistors) == 4
    head = reduce.RHIGH_RZSPEC / 0.5e-6 * (0.5e-6 - reduce.RHIGH_DW) / reduce.RHIGH_RSH
    total = sum(reduce.value(d.params["l"]) for d in resistors)
    assert total == pytest.approx(60e-6 + 2 * 2 * head)
    ends = [n for d in resistors for n in d.nodes[:2]]
    assert ends.count("in") == 1 and ends.count("out") == 1


def test_chain_keeps_capacitance(parts):
    _, _, caps, _ = parts
    assert capacitance(caps, "g") == pytest.approx(2e-15)
    # 5 fF on the inner nodes stays on the chain's remaining nodes or its ends
    chain = {"in", "out", "n1", "n2", "n3", "n4", "n5"}
    to_ground = sum(c for _, a, b, c in caps if "vss" in (a, b) and (chain & {a, b}))
    assert to_ground == pytest.approx(5e-15)
    assert capacitance(caps, "float") == pytest.approx(4e-15)


def test_port_between_segments_is_kept():
    text = CASE.read_text().replace(".subckt small in out vdd vss", ".subckt small in out vdd vss n3")
    _, devices, _, _ = reduce.parse(reduce.reduce_text(text))
    assert any("n3" in d.nodes[:2] for d in devices if d.model == "rhigh")


# CAPACITORS

COUPLINGS = pathlib.Path(__file__).parent / "cases" / "couplings_small.spice"


def test_parallel_mim_caps_merged():
    _, devices, _, _ = reduce.parse(reduce.reduce_text(COUPLINGS.read_text()))
    mims = sorted((d.nodes[0], d.params["w"], d.params.get("m", "1")) for d in devices)
    assert mims == [("a", "5u", "1"), ("a", "7u", "2"), ("b", "7u", "1")]


def test_small_coupling_goes_to_ground_and_nets_keep_their_capacitance():
    _, _, caps, _ = reduce.parse(reduce.reduce_text(COUPLINGS.read_text()))
    between = [c for _, a, b, c in caps if {a, b} == {"a", "b"}]
    assert between == [pytest.approx(0.5e-15)]
    assert capacitance(caps, "a") == pytest.approx(2.55e-15)
    assert capacitance(caps, "b") == pytest.approx(1.55e-15)


# REFUSED INPUT

def test_unread_line_is_refused():
    text = CASE.read_text().replace("Rfloat0 float 0 1e15", "D0 float vss dantenna")
    with pytest.raises(reduce.ReduceError, match="unread line"):
        reduce.reduce_text(text)


def test_garbled_number_is_refused():
    text = CASE.read_text().replace("Cw0 n1 vss 1f", "Cw0 n1 vss 1x")
    with pytest.raises(reduce.ReduceError, match="cannot read"):
        reduce.reduce_text(text)


def test_missing_file_fails(tmp_path, capsys):
    assert reduce.main(["reduce", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "reduce:" in capsys.readouterr().err
