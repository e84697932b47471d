import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drawn  # noqa: E402
import jitter  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = CASES / "vco_cells.spice"
FLAT = CASES / "vco_core_flat.spice"
GUESSES = (".nodeset v(xvco.xv2i.gate)=1.5 v(xvco.xv2i.x)={vctrl} v(xvco.vbp)=1.3 v(iztc)=1"
           " v(xvco.xreplica.nref)=0.8 v(xclock.xq1.b)=0.9 v(xsensor_bias.ngate)=1.55")

HIERARCHICAL_CORE = """* vco_core with its cells
.subckt vco_core VCTRL VBN VDDA VSS
xv2i VCTRL VBN VDDA VSS v2i
xstage1 A B C D VBN VBP VDDA VSS
+ ecl_stage
.ends vco_core
"""


# NETLISTS
def test_cells_alone_are_hierarchical():
    assert not drawn.flat_vco_core(CELLS)


def test_block_with_its_cells_is_hierarchical(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(HIERARCHICAL_CORE)
    assert not drawn.flat_vco_core(netlist)


def test_extracted_block_is_flat():
    assert drawn.flat_vco_core(FLAT)


def test_level_names_the_seven_cell_instances():
    assert drawn.cell_instances() == {"xv2i", "xbias", "xreplica", "xstage1", "xstage2", "xstage3", "xstage4"}


@pytest.mark.parametrize("text, reason", [
    (None, "cannot be read"),
    ("", "neither vco_core nor"),
    ("* d2s only\n.subckt d2s A B\nXQ1 A B c d npn13G2\n.ends\n", "neither vco_core nor"),
    (".subckt v2i A\n.ends\n.subckt ring_bias A\n.ends\n.subckt ecl_stage A\n.ends\n", "swing_replica missing"),
    (".subckt vco_core A B\nX0 A B rppd w=1u l=1u\n", "no .ends"),
    (".subckt vco_core A B\n.subckt v2i A\n.ends\n.ends\n", ".subckt inside"),
    ("X0 A B rppd\n.ends\n", ".ends without"),
    (".subckt vco_core A B\n.ends\n", "holds no device"),
    (".subckt vco_core A\nX0 A 0 rppd\n.ends\n.subckt vco_core A\nX0 A 0 rppd\n.ends\n", "defined twice"),
    ("+ VBN\n.subckt vco_core A\n.ends\n", "continuation"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, text, reason):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(drawn.DrawnError, match=reason):
        drawn.flat_vco_core(netlist)
    with pytest.raises(drawn.DrawnError):
        drawn.Names(netlist)


def test_level_without_cells_fails(tmp_path):
    level = tmp_path / "level.spice"
    level.write_text(".subckt vco_core A\nX0 A 0 rppd\n.ends\n")
    with pytest.raises(drawn.DrawnError, match="no cell"):
        drawn.Names(CELLS, level=level)
    with pytest.raises(drawn.DrawnError, match="cannot be read"):
        drawn.Names(CELLS, level=tmp_path / "missing.spice")


# NAMES
def test_hierarchical_names_are_unchanged():
    names = drawn.Names(CELLS)
    assert not names.flat
    assert names.text(GUESSES) == GUESSES
    assert names.net("xvco.xstage3.tail") == "xvco.xstage3.tail"
    assert names.prefix("xvco.xv2i.") == "xvco.xv2i."
    assert names.groups(jitter.BIAS_GROUP) == jitter.BIAS_GROUP


def test_flat_names_join_the_cell_and_its_net():
    names = drawn.Names(FLAT)
    assert names.flat
    assert names.text(GUESSES) == (
        ".nodeset v(xvco.xv2i_gate)=1.5 v(xvco.xv2i_x)={vctrl} v(xvco.vbp)=1.3 v(iztc)=1"
        " v(xvco.xreplica_nref)=0.8 v(xclock.xq1.b)=0.9 v(xsensor_bias.ngate)=1.55")
    assert names.net("xvco.xstage3.tail") == "xvco.xstage3_tail"
    assert names.net("xvco.xstage1.xq1.t") == "xvco.xstage1_xq1.t"
    assert names.net("v(xvco.xstage1.degen)") == "v(xvco.xstage1_degen)"
    assert names.prefix("xvco.xv2i.") == "xvco.xv2i_"
    assert names.net("xvco.vrefsw") == "xvco.vrefsw"


def test_flat_names_already_flat_stay():
    names = drawn.Names(FLAT)
    solved = ".nodeset v(xvco.xv2i_x)=1.2 v(xvco.xbias_xq1.t)=0.03 v(xvco.x9.dt)=0.01 v(xvco.x17.1)=2.3"
    assert names.text(solved) == solved


def test_flat_names_under_the_loop():
    names = drawn.Names(FLAT, "xpll.xvco")
    assert names.net("xpll.xvco.xv2i.x") == "xpll.xvco.xv2i_x"
    assert names.prefix("xpll.xvco.xreplica.") == "xpll.xvco.xreplica_"
    assert names.net("xvco.xv2i.x") == "xvco.xv2i.x"
    assert names.net("xpll.xsensor.xbias.pcore") == "xpll.xsensor.xbias.pcore"
    assert drawn.Names(FLAT).net("xpll.xvco.xv2i.x") == "xpll.xvco.xv2i.x"


# NOISE GROUPS
@pytest.mark.parametrize("group", [".xvco.xv2i.", ".xvco.xbias.", ".xvco.xreplica.", ".xvco.xstage3."])
def test_flat_block_refuses_a_group_of_one_cell(group):
    with pytest.raises(drawn.DrawnError, match="renumbered"):
        drawn.Names(FLAT).group(group)


def test_flat_block_keeps_groups_outside_it():
    names = drawn.Names(FLAT)
    assert names.groups((".xsensor_bias.", ".xcp.", ".xdut.xq3.")) == (".xsensor_bias.", ".xcp.", ".xdut.xq3.")
    with pytest.raises(drawn.DrawnError):
        names.groups(jitter.SWING_GROUP)


def test_jitter_estimate_stops_on_the_flat_block_before_any_run(tmp_path):
    with pytest.raises(jitter.EstimateError, match="renumbered"):
        jitter.estimate("header", FLAT, tmp_path, 3, None, 1.4, 2.5e9, 1.5e9, None, 2.375)
    assert not any(tmp_path.iterdir())
