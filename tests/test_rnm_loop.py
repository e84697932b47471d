import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import rnm_loop  # noqa: E402
from rnm_loop import CaseFailed, LoopError, case_figure, write_record_params  # noqa: E402

CASES = ROOT / "tests" / "cases"


def record(name):
    return json.loads((CASES / name).read_text())


def params(tmp_path, name):
    path = tmp_path / "params.txt"
    write_record_params(record(name), path)
    return {key: float(value) for key, value in (line.split() for line in path.read_text().splitlines())}


def ring(values, code, vctrl):
    """Frequency as rnm_vco reads its table: linear between points, held at the ends, never negative."""
    count = int(values["vco.points"])
    points = [values[f"vco.vctrl.{i}"] for i in range(count)]
    row = [values[f"vco.f.{code}.{i}"] for i in range(count)]
    return max(float(np.interp(vctrl, points, row)), 0.0)


# VCO TABLE
def test_table_at_measured_points(tmp_path):
    values = params(tmp_path, "rnm_record.json")
    for vctrl, frequency in [(0.6, 1.0e9), (1.0, 1.8e9), (1.4, 2.6e9), (2.0, 3.5e9)]:
        assert ring(values, 5, vctrl) == pytest.approx(frequency, rel=1e-12)


def test_table_between_points(tmp_path):
    values = params(tmp_path, "rnm_record.json")
    assert ring(values, 5, 1.2) == pytest.approx(2.2e9)
    assert ring(values, 5, 1.7) == pytest.approx(3.05e9)


def test_extension_below_has_end_slope_and_stops_at_zero(tmp_path):
    values = params(tmp_path, "rnm_record.json")
    assert ring(values, 5, 0.35) == pytest.approx(0.5e9)
    assert (ring(values, 5, 0.6) - ring(values, 5, 0.35)) / 0.25 == pytest.approx(2e9)
    assert ring(values, 5, 0.1) == pytest.approx(0.0, abs=1.0)
    assert ring(values, 5, 0.05) == 0.0 and ring(values, 5, 0.0) == 0.0
    assert values["vco.vctrl.0"] == 0.0


def test_extension_above_has_end_slope(tmp_path):
    values = params(tmp_path, "rnm_record.json")
    assert ring(values, 5, 2.3) == pytest.approx(3.95e9)
    assert ring(values, 5, 2.5) == pytest.approx(4.25e9)


def test_extension_below_reaches_zero_volts(tmp_path):
    values = params(tmp_path, "rnm_design_record.json")
    slope = (1600076271 - 1236000000) / (0.8223 - 0.6)
    assert ring(values, 3, 0.0) == pytest.approx(1.236e9 - 0.6 * slope)
    assert ring(values, 3, 1.4) == pytest.approx(2.5e9)


def test_other_codes_step_by_the_v2i_ratio(tmp_path):
    values = params(tmp_path, "rnm_record.json")
    assert rnm_loop.CODE_STEP == 1.2
    assert ring(values, 6, 1.4) == pytest.approx(2.6e9 * 1.2)
    assert ring(values, 4, 1.4) == pytest.approx(2.6e9 / 1.2)
    assert ring(values, 1, 1.0) == pytest.approx(1.8e9 / 1.2 ** 4)


# PUMP, FILTER AND SENSOR
def test_pump_and_filter_are_means_of_good_points(tmp_path):
    values = params(tmp_path, "rnm_record.json")
    assert values["cp.icp_up"] == pytest.approx(33e-6)  # the point with an error is left out
    assert values["cp.icp_dn"] == pytest.approx(33e-6)
    assert values["lpf.rz"] == pytest.approx(4500.0)
    assert values["lpf.c1"] == pytest.approx(120e-12)
    assert values["lpf.c2"] == pytest.approx(5e-12)
    assert values["div.fb_delay"] == pytest.approx(850e-12)
    assert values["div.vco8_delay"] == pytest.approx(650e-12)


def test_detector_and_buffer_are_fitted(tmp_path):
    values = params(tmp_path, "rnm_record.json")
    assert values["pfd.t_reset"] == pytest.approx(200e-12)
    assert values["pfd.offset"] == pytest.approx(-2e-12)  # an offset keeps its sign
    assert values["cp.vpre"] == 1.33 and values["cp.rout"] == 2.2e3


def test_record_without_the_buffer_fit_raises(tmp_path):
    data = record("rnm_record.json")
    del data["preset"]
    with pytest.raises(LoopError, match="preset"):
        write_record_params(data, tmp_path / "params.txt")
    data["preset"] = {"vpre": 1.33}
    with pytest.raises(LoopError, match="rout"):
        write_record_params(data, tmp_path / "params.txt")


@pytest.mark.parametrize("field, value", [("reset", -1e-12), ("reset", 0.0), ("offset", float("nan")),
                                          ("offset", "1e-12")])
def test_reset_width_must_be_positive_and_offset_a_number(tmp_path, field, value):
    data = record("rnm_record.json")
    data["points"]["1g6"][field] = value
    with pytest.raises(LoopError, match=field):
        write_record_params(data, tmp_path / "params.txt")


def test_other_values_stay_at_design(tmp_path):
    values = params(tmp_path, "rnm_record.json")
    assert values["pfd.t_pherr"] == pytest.approx(0.6e-9)
    assert values["sensor.position"] == 5.0 and values["sensor.word"] == -1


@pytest.mark.parametrize("name", ["rnm_record_no_code.json", "rnm_record_no_curve.json",
                                  "rnm_record_one_point.json", "rnm_record_no_pump.json",
                                  "rnm_record_no_c2.json", "rnm_record_no_vco8.json"])
def test_incomplete_record_raises(tmp_path, name):
    with pytest.raises(LoopError):
        write_record_params(record(name), tmp_path / "params.txt")


@pytest.mark.parametrize("code", [0, 15, 3.5, "3", None])
def test_code_outside_the_calibration_raises(tmp_path, code):
    data = record("rnm_record.json")
    data["code"] = code
    with pytest.raises(LoopError):
        write_record_params(data, tmp_path / "params.txt")


def test_other_ratio_raises(tmp_path):
    data = record("rnm_record.json")
    data["ratio"] = 16
    with pytest.raises(LoopError):
        write_record_params(data, tmp_path / "params.txt")


def test_falling_curve_end_raises(tmp_path):
    data = record("rnm_record.json")
    data["curve"]["2.0"] = 2.5e9
    with pytest.raises(LoopError):
        write_record_params(data, tmp_path / "params.txt")


# CASE LOGS
def text(name):
    return (CASES / name).read_text()


def test_figures_from_case_logs():
    assert case_figure(text("rnm_case_lock.txt"), "rnm_lock_78m125", "LOCK", "reset release") == 7.28
    assert case_figure(text("rnm_case_ref_stop.txt"), "rnm_ref_stop_50m", "LOR") == 4.37
    assert case_figure(text("rnm_case_long_loss.txt"), "rnm_long_loss", "LOCK", "REF's return") == 3.67


@pytest.mark.parametrize("name", ["rnm_case_lock_garbled.txt", "rnm_case_lock_reworded.txt",
                                  "rnm_case_lock_no_info.txt", "rnm_case_lock_fail.txt",
                                  "rnm_case_lock_timeout.txt"])
def test_bad_case_log_raises(name):
    with pytest.raises(LoopError):
        case_figure(text(name), "rnm_lock_78m125", "LOCK", "reset release")


def test_failed_scenario_is_the_loops_miss_and_a_bad_log_is_not():
    with pytest.raises(CaseFailed, match="case rnm_lock_78m125 failed"):
        case_figure(text("rnm_case_lock_fail.txt"), "rnm_lock_78m125", "LOCK", "reset release")
    for name in ("rnm_case_lock_garbled.txt", "rnm_case_lock_timeout.txt", "rnm_case_lock_no_info.txt"):
        with pytest.raises(LoopError) as raised:
            case_figure(text(name), "rnm_lock_78m125", "LOCK", "reset release")
        assert not isinstance(raised.value, CaseFailed)


def test_log_of_another_case_raises():
    with pytest.raises(LoopError):
        case_figure(text("rnm_case_lock.txt"), "rnm_long_loss", "LOCK", "REF's return")



def test_numpy_values_are_written_as_plain_numbers(tmp_path):
    data = record("rnm_record.json")
    for point in data["points"].values():
        if "rz" in point:
            point["rz"] = np.float64(point["rz"])
    path = tmp_path / "params.txt"
    write_record_params(data, path)
    line = next(text for text in path.read_text().splitlines() if text.startswith("lpf.rz "))
    measured = [point["rz"] for point in data["points"].values() if "rz" in point and "error" not in point]
    assert float(line.split()[1]) == pytest.approx(sum(measured) / len(measured), rel=1e-12)
