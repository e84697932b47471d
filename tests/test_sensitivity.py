import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sensitivity  # noqa: E402
from sensitivity import SensitivityError  # noqa: E402

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = "\n".join([
    f".lib {MODELS}/cornerMOSlv.lib mos_tt",
    f".lib {MODELS}/cornerMOShv.lib mos_tt",
    f".lib {MODELS}/cornerRES.lib res_typ",
    f".lib {MODELS}/cornerCAP.lib cap_typ",
    f".lib {MODELS}/cornerHBT.lib hbt_typ",
    ".temp 27.0",
    ".param vdd=2.5",
]) + "\n"


# HEADERS
def test_every_case_swaps_exactly_one_cause():
    cases = sensitivity.cases(HEADER)
    assert [name for name, _, _ in cases] == [
        "res_wcs", "res_bcs", "mos_ss", "mos_ff", "hbt_wcs", "hbt_bcs", "cap_wcs", "cap_bcs", "temp_-40", "temp_125"]
    base = HEADER.splitlines()
    for name, text, temp in cases:
        changed = [(a, b) for a, b in zip(base, text.splitlines()) if a != b]
        if name.startswith("mos"):
            assert len(changed) == 2
            assert all(b.endswith("mos_" + name[4:]) for _, b in changed)
        elif name.startswith("temp"):
            assert changed == [(".temp 27.0", f".temp {temp:g}")]
        else:
            cause, corner = name.split("_")
            assert len(changed) == 1 and changed[0][1].endswith(f"{cause}_{corner}")
            assert temp == 27


@pytest.mark.parametrize("text", [
    HEADER.replace("res_typ", "res_wcs"),
    HEADER + f".lib {MODELS}/cornerRES.lib res_typ\n",
])
def test_swap_needs_exactly_one_line(text):
    with pytest.raises(SensitivityError):
        sensitivity.swap_library(text, ["cornerRES.lib"], "res_typ", "res_bcs")


def test_header_without_temperature_fails():
    with pytest.raises(SensitivityError):
        sensitivity.cases(HEADER.replace(".temp 27.0\n", ""))


# FIGURES
def test_figures_are_read_by_name():
    text = "count = 5\ncode = 5\nkvco_ghz_v = 1.921\nkvco_uncomp_ghz_v not measured: outside\nfmax_ghz = 3.786\n"
    assert sensitivity.figures(text) == {"count": 5, "code": 5, "kvco_ghz_v": 1.921, "fmax_ghz": 3.786}


def test_garbled_figure_fails():
    with pytest.raises(SensitivityError):
        sensitivity.figures("kvco_ghz_v = 1.5x\n")


def test_needed_code_known_answers():
    assert sensitivity.needed_code(1.504, 3, 1.504) == pytest.approx(3.0)
    assert sensitivity.needed_code(1.504 / 1.2, 3, 1.504) == pytest.approx(4.0)
    assert sensitivity.needed_code(1.504 / 0.833, 3, 1.504) == pytest.approx(2.0)
    assert sensitivity.needed_code(1.504 / 0.65, 3, 1.504) == pytest.approx(1.0)
    assert sensitivity.needed_code(1.504 * 1.44 / 1.2, 5, 1.504) == pytest.approx(4.0)


def test_needed_code_refuses_bad_input():
    with pytest.raises(SensitivityError):
        sensitivity.needed_code(0.0, 3, 1.5)
    with pytest.raises(SensitivityError):
        sensitivity.needed_code(1.5, 7, 1.5)


def test_unmoved_case_is_refused():
    reference = {"count": 3, "code": 3, "fmin_ghz": 1.347, "fmax_ghz": 3.065, "kvco_ghz_v": 1.504}
    assert "not used" in sensitivity.verdict(0, dict(reference), reference)
    assert sensitivity.verdict(1, dict(reference, fmax_ghz=3.1), reference) is None
    assert "fmin_ghz" in sensitivity.verdict(1, {"count": 3, "code": 3, "fmax_ghz": 3.1}, reference)
