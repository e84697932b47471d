import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import nets  # noqa: E402

CASES = ROOT / "tests" / "cases"


def chain():
    return (CASES / "nets_resistor_chain.spice").read_text()


def test_resistor_only_nets_of_a_known_chain():
    found = nets.resistor_only_nets([chain()], "top_cell", "xtop")
    # link reaches resistors only, through xr4 and the port of xcell
    assert found == {"xtop.xchain.xcell.inner1", "xtop.xchain.xcell2.inner1", "xtop.xchain.link"}


def test_a_gate_or_a_plain_resistor_keeps_a_net():
    found = nets.resistor_only_nets([chain()], "top_cell", "xtop")
    assert "xtop.xchain.xcell.inner2" not in found
    assert "xtop.mid" not in found and "xtop.out" not in found


def test_split_over_two_texts():
    text = chain()
    cut = text.index(".subckt chain")
    assert nets.resistor_only_nets([text[:cut], text[cut:]], "top_cell", "xtop") == \
        nets.resistor_only_nets([text], "top_cell", "xtop")


def test_garbled_netlists_fail():
    with pytest.raises(nets.NetlistError):
        nets.resistor_only_nets([chain()], "nosuch_cell", "xtop")
    with pytest.raises(nets.NetlistError):
        nets.resistor_only_nets([chain().replace(".ends chain", "")], "top_cell", "xtop")
    with pytest.raises(nets.NetlistError):
        nets.resistor_only_nets([chain().replace("xcell link b vss divider_cell", "xcell link b divider_cell")],
                                "top_cell", "xtop")
    with pytest.raises(nets.NetlistError):
        nets.resistor_only_nets(["+ dangling continuation\n" + chain()], "top_cell", "xtop")
