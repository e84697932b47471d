import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logiclog import LogError, parse_case, parse_models, parse_reset, tally  # noqa: E402

CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


# CASE LOGS
def test_passing_case():
    passed, reason, info = parse_case(text("logic_case_pass.txt"), "ref_stop_50m")
    assert passed and reason == ""
    assert len(info) == 3 and "4.37 REF periods" in info[1]


def test_failing_case_keeps_reason():
    passed, reason, _ = parse_case(text("logic_case_fail.txt"), "phase_step_late")
    assert not passed
    assert reason == "LOCK high after a phase error of -2.000 ns"


def test_rtl_assertion_fails_a_passing_case():
    passed, reason, _ = parse_case(text("logic_case_rtl_error.txt"), "override_in_lock")
    assert not passed
    assert "code changed from 6 to 8" in reason


def test_log_of_another_case_is_rejected():
    with pytest.raises(LogError):
        parse_case(text("logic_case_pass.txt"), "ref_stop_87m5")


@pytest.mark.parametrize("name", ["logic_case_truncated.txt", "logic_case_timeout.txt", "logic_case_garbled.txt"])
def test_unfinished_or_garbled_case_raises(name):
    case = "ref_long_loss" if "timeout" in name else "ref_stop_50m"
    with pytest.raises(LogError):
        parse_case(text(name), case)


def test_empty_case_log_raises():
    with pytest.raises(LogError):
        parse_case("", "lock_50m")


def test_two_verdicts_raise():
    log = text("logic_case_pass.txt").replace("PASS ref_stop_50m", "PASS ref_stop_50m\nFAIL ref_stop_50m: late")
    with pytest.raises(LogError):
        parse_case(log, "ref_stop_50m")


# COUNTS
def test_tally_counts_failures_in_any_order():
    results = [("a", True), ("b", False), ("c", True), ("d", False), ("e", False)]
    assert tally(results) == (3, 5)
    assert tally(list(reversed(results))) == (3, 5)
    assert tally([("a", True)]) == (0, 1)


def test_tally_refuses_empty_and_repeated():
    with pytest.raises(LogError):
        tally([])
    with pytest.raises(LogError):
        tally([("a", True), ("a", True)])


# MODEL CHECKS AND RESET TEST
def test_model_checks_report_failures():
    failed = parse_models(text("logic_models.txt"))
    assert len(failed) == 1 and "vco_code7_ghz" in failed[0]
    with pytest.raises(LogError):
        parse_models("\n".join(text("logic_models.txt").splitlines()[:3]))


def test_reset_counts():
    assert parse_reset(text("logic_reset_clean.txt")) == (0, [])
    count, names = parse_reset(text("logic_reset_unknown.txt"))
    assert count == 3
    assert names == ["lock", "reg_rdata[0]", "reg_rdata[7]"]


@pytest.mark.parametrize("name", ["logic_reset_mismatch.txt", "logic_reset_truncated.txt"])
def test_reset_bad_logs_raise(name):
    with pytest.raises(LogError):
        parse_reset(text(name))


# DESIGN VALUES
def test_tuning_table():
    table = logic.vco_table(6)
    points = logic.VCTRL_POINTS
    at = {v: i for i, v in enumerate(points)}
    assert table[6][at[1.4]] == pytest.approx(2.5e9)
    assert table[6][at[1.2]] == pytest.approx(2.196e9)
    slope = (table[6][at[1.6]] - table[6][at[1.2]]) / 0.4
    assert slope == pytest.approx(1.5e9, rel=0.01)
    # higher codes run faster, one step of 1.08
    assert table[7][at[1.4]] / table[6][at[1.4]] == pytest.approx(1.08)
    assert table[5][at[1.4]] / table[6][at[1.4]] == pytest.approx(1 / 1.08)
    assert table[6][at[0.0]] == 0.0


def test_parameter_file(tmp_path):
    path = tmp_path / "params.txt"
    logic.write_params(path, 6, 6.0, word=5)
    values = dict(line.split() for line in path.read_text().splitlines())
    assert float(values["cp.icp_up"]) == 16.5e-6
    assert float(values["lpf.c1"]) == 109.2e-12 and float(values["lpf.c2"]) == 1.21e-12
    assert int(values["sensor.word"]) == 5
    assert float(values[f"vco.f.6.{logic.VCTRL_POINTS.index(1.4)}"]) == pytest.approx(2.5e9)
    assert int(values["vco.points"]) == len(logic.VCTRL_POINTS)


def test_every_design_value_names_its_source():
    assert logic.DESIGN == {key: value for key, (value, _) in logic.DESIGN_TABLE.items()}
    assert all(isinstance(source, str) and len(source) > 10 for _, source in logic.DESIGN_TABLE.values())
    assert logic.DESIGN["pfd.offset"] < 0 and logic.DESIGN["cp.vpre"] == pytest.approx(1.397)


def test_fast_chip_runs_the_measured_curve():
    table = logic.vco_table(1, logic.FAST_CHIP_CURVE)
    at = {v: i for i, v in enumerate(logic.VCTRL_POINTS)}
    assert table[1][at[1.2]] == pytest.approx(1.957e9)
    assert table[1][at[0.6]] == pytest.approx(1.627e9)  # the typical curve gives 1.236 GHz there
    assert table[1][at[1.6]] == pytest.approx(2.5e9 + (2.861e9 - 2.5e9) * 0.033 / 0.233)
    assert table[1][at[0.0]] == pytest.approx(1.627e9 - 0.6 * (1.957e9 - 1.627e9) / 0.6)
    assert table[1][at[2.4]] == pytest.approx(2.861e9 + 0.6 * (2.861e9 - 2.5e9) / 0.233)
    assert table[2][at[1.2]] / table[1][at[1.2]] == pytest.approx(logic.CODE_STEP)
    assert [name for name, *_ in logic.cases() if name in logic.CHIP_CURVES] == ["acquire_50m_fast_chip"]


@pytest.mark.parametrize("vctrl, expected", [(0.0, 0.0), (0.75, 0.5e9), (1.25, 1.5e9), (3.0, 5.0e9)])
def test_measured_frequency_in_any_order_of_points(vctrl, expected):
    curve = ((2.0, 3.0e9), (1.0, 1.0e9), (1.5, 2.0e9))
    assert logic.measured_frequency(curve, vctrl) == pytest.approx(expected)
    assert logic.measured_frequency(curve[::-1], vctrl) == pytest.approx(expected)
