import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vco  # noqa: E402
from vco import BenchError  # noqa: E402

PDK_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
NETS = ("vdda", "rep", "degen")
REPLICA = """cell swing_replica
R3 rppd P=DEGEN M=VSS w=1u l=3.6u b=0 m=1 ; unit degeneration
R4 rppd P=VDDA M=VREP1 w=1u l=4.35u b=0 m=1 ; load
R5 rppd P=VREP1 M=VREP2 w=1u l=4.35u b=0 m=1 ; load
R6 rppd P=VREP2 M=VREP w=1u l=4.35u b=0 m=1 ; load
"""


# SHARE
def test_share_known_answer():
    # 0.4 V over 3.6 kohm is 111.1 uA of a 200 uA tail
    state = {"vdda": 2.5, "rep": 2.1, "degen": 0.2}
    assert vco.pmos_share_pct(state, NETS, 3600.0, 1000.0) == pytest.approx(44.444, abs=0.01)


def test_share_is_zero_when_the_resistors_carry_the_tail():
    state = {"vdda": 2.625, "rep": 2.625 - 0.36, "degen": 0.1}
    assert vco.pmos_share_pct(state, NETS, 3600.0, 1000.0) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("state", [
    {"vdda": 2.5, "rep": 2.1},
    {"rep": 2.1, "degen": 0.2},
    {},
])
def test_share_with_a_missing_voltage_fails(state):
    with pytest.raises(BenchError, match="no voltage"):
        vco.pmos_share_pct(state, NETS, 3600.0, 1000.0)


@pytest.mark.parametrize("state, ohms, words", [
    ({"vdda": 2.5, "rep": 2.1, "degen": 0.0}, (3600.0, 1000.0), "no replica tail"),
    ({"vdda": 2.5, "rep": 2.1, "degen": float("nan")}, (3600.0, 1000.0), "no replica tail"),
    ({"vdda": 2.1, "rep": 2.5, "degen": 0.2}, (3600.0, 1000.0), "above the supply"),
    ({"vdda": 2.5, "rep": 2.1, "degen": 0.2}, (0.0, 1000.0), "positive"),
    ({"vdda": 2.5, "rep": 2.1, "degen": 0.2}, (3600.0, -1000.0), "positive"),
])
def test_share_refuses_garbled_inputs(state, ohms, words):
    with pytest.raises(BenchError, match=words):
        vco.pmos_share_pct(state, NETS, *ohms)


# REPLICA RESISTORS
def test_replica_resistors_known_answer(tmp_path):
    path = tmp_path / "swing_replica.txt"
    path.write_text(REPLICA)
    load, degen = vco.replica_resistors(path)
    assert load == pytest.approx(3 * (260 * 4.35 / 1.012 + 70), rel=1e-6)
    assert degen == pytest.approx(260 * 3.6 / 1.012 + 70, rel=1e-6)


def test_replica_resistors_of_the_cell_follow_the_ring_load():
    load, degen = vco.replica_resistors()
    stage = (ROOT / "cells" / "src" / "ecl_stage.txt").read_text().splitlines()
    sizes = dict(word.split("=") for word in next(line for line in stage if line.startswith("R1 ")).split(";")[0].split()[2:]
                 if "=" in word)
    assert load == pytest.approx(3 * vco.rppd_ohms(float(sizes["w"][:-1]) * 1e-6, float(sizes["l"][:-1]) * 1e-6))
    assert degen > 0


@pytest.mark.parametrize("text", [
    REPLICA.replace("R5 rppd", "R5x rppd"),
    REPLICA.replace("m=1 ; unit", "m=3 ; unit"),
    REPLICA.replace("R4 rppd", "R4 rhigh"),
    REPLICA.replace("l=4.35u b=0 m=1 ; load\nR5", "b=0 m=1 ; load\nR5"),
    REPLICA.replace("w=1u l=3.6u", "w=1u l=three"),
])
def test_replica_resistors_refuse_a_garbled_description(tmp_path, text):
    path = tmp_path / "swing_replica.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        vco.replica_resistors(path)


def test_replica_resistors_without_a_description_fail(tmp_path):
    with pytest.raises(BenchError, match="no replica description"):
        vco.replica_resistors(tmp_path / "none.txt")


@pytest.mark.parametrize("corner", ["res_typ", "res_bcs", "res_wcs"])
def test_rppd_ratio_matches_the_kit(tmp_path, corner):
    """The share needs only the ratio of load to degeneration, which the kit's rppd holds at its corners."""
    deck = ["* rppd ratio", ".control", f"pre_osdi {PDK_MODELS.parent}/osdi/r3_cmc.osdi", ".endc",
            f".lib {PDK_MODELS}/cornerRES.lib {corner}", "Vload a 0 1", "Vdegen b 0 1",
            "XRload a 0 0 rppd w=1u l=4.35u b=0 m=1", "XRdegen b 0 0 rppd w=1u l=3.6u b=0 m=1",
            ".control", "op", "echo ratio $&i(vdegen) $&i(vload)", ".endc", ".end"]
    (tmp_path / "ratio.cir").write_text("\n".join(deck) + "\n")
    out = subprocess.run(["ngspice", "-b", "ratio.cir"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120).stdout
    words = next(line.split() for line in out.splitlines() if line.startswith("ratio "))
    measured = float(words[1]) / float(words[2])
    assert measured == pytest.approx(vco.rppd_ohms(1e-6, 4.35e-6) / vco.rppd_ohms(1e-6, 3.6e-6), rel=0.002)
    if corner == "res_typ":
        assert -1 / float(words[2]) == pytest.approx(vco.rppd_ohms(1e-6, 4.35e-6), rel=0.002)


# REPLICA STATE
def test_flat_block_takes_the_replica_from_its_own_dc_start(tmp_path, monkeypatch):
    sweep = vco.Sweep("header", ROOT / "tests" / "cases" / "vco_core_flat.spice", tmp_path)
    key = vco.point_key(1, None, 0.6)
    load, degen = vco.replica_resistors()
    sweep.states[key] = {"vdda": 2.625, "xvco.xreplica_vrep": 2.625 - 0.2 * load / degen, "xvco.xreplica_degen": 0.4}

    def no_run(*args):
        raise AssertionError("no deck is run for a point with a state")

    monkeypatch.setattr(vco.capture, "run_ngspice", no_run)
    # half of the 400 uA tail flows through the resistors
    assert vco.replica_share(sweep, key) == pytest.approx(50.0, abs=1e-6)


def test_replica_op_that_fails_leaves_the_share_unmeasured(tmp_path, monkeypatch):
    sweep = vco.Sweep("header", ROOT / "tests" / "cases" / "vco_cells.spice", tmp_path)
    monkeypatch.setattr(sweep, "start_deck", lambda key, stem, parts: "* deck\n")
    monkeypatch.setattr(vco.capture, "run_ngspice", lambda deck, folder: (1, "doAnalyses: iteration limit\n"))
    with pytest.raises(BenchError, match="replica.log"):
        vco.replica_share(sweep, vco.point_key(3, None, 0.6))
