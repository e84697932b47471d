import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import capture  # noqa: E402
from capture import CalibrationError, CaptureError  # noqa: E402

VDD_LV = 1.2


def comparator_waves(patterns):
    """THERM waveforms high, while each strobe is high, where a pattern has a 1."""
    time = np.linspace(0.0, capture.strobe_times()[-1] + capture.REF_PERIOD, 20001)
    waves = []
    for pattern in patterns:
        wave = np.zeros_like(time)
        for start, decision in zip(capture.strobe_times(), pattern):
            if decision:
                wave[(time > start + 0.5e-9) & (time < start + capture.REF_PERIOD / 2)] = VDD_LV
        waves.append(wave)
    return time, waves


def evaluate(patterns):
    time, waves = comparator_waves(patterns)
    times = capture.sample_times(capture.strobe_times())
    return capture.evaluate(time, waves, times, VDD_LV / 2)


# VOTE AND CODE
@pytest.mark.parametrize("decisions, bit", [
    ([1, 1, 1, 1], 1), ([1, 1, 1, 0], 1), ([0, 1, 1, 1], 1),
    ([1, 1, 0, 0], 0), ([0, 1, 0, 1], 0), ([1, 0, 0, 0], 0), ([0, 0, 0, 0], 0),
])
def test_majority(decisions, bit):
    assert capture.majority(decisions) == bit


def test_majority_needs_decisions():
    with pytest.raises(CaptureError):
        capture.majority([])


@pytest.mark.parametrize("count", [1, 2, 3, 4, 5, 6])
def test_code_is_count(count):
    assert capture.code_from_count(count) == count


@pytest.mark.parametrize("count", [0, 7])
def test_end_counts_fail(count):
    with pytest.raises(CalibrationError):
        capture.code_from_count(count)


def test_thermometer_order():
    assert capture.is_thermometer((1, 1, 1, 0, 0, 0, 0))
    assert not capture.is_thermometer((0, 1, 1, 0, 0, 0, 0))
    assert not capture.is_thermometer((1, 0, 1, 0, 0, 0, 0))


# DECISIONS FROM WAVEFORMS
def test_samples_fall_inside_strobe():
    starts = capture.strobe_times()
    assert len(starts) == 4
    assert starts[0] == pytest.approx(capture.EN_TIME + 256 * 12.8e-9)
    assert np.diff(starts) == pytest.approx([12.8e-9] * 3)
    for start, sample in zip(starts, capture.sample_times(starts)):
        assert start < sample < start + capture.REF_PERIOD / 2


def test_evaluate_votes_each_comparator():
    result = evaluate([
        [1, 1, 1, 1], [1, 1, 1, 1], [1, 1, 1, 1],
        [1, 0, 1, 1],  # 3 of 4: high
        [1, 1, 0, 0],  # tie: low
        [0, 0, 0, 1], [0, 0, 0, 0],
    ])
    assert result.decisions[3] == [1, 0, 1, 1]
    assert result.bits == (1, 1, 1, 1, 0, 0, 0)
    assert result.count == 4 and result.code == 4
    assert result["code"] == 4 and result.monotonic


def test_evaluate_counts_bits_not_order():
    result = evaluate([[1] * 4, [0] * 4, [1] * 4, [0] * 4, [0] * 4, [0] * 4, [0] * 4])
    assert result.count == 2 and result.code == 2
    assert not result.monotonic


@pytest.mark.parametrize("level, count", [(0, 0), (1, 7)])
def test_evaluate_end_counts_fail(level, count):
    with pytest.raises(CalibrationError) as failure:
        evaluate([[level] * 4] * 7)
    assert failure.value.capture.count == count
    assert failure.value.capture.code is None


def test_decide_outside_span_fails():
    time, waves = comparator_waves([[1] * 4] * 7)
    with pytest.raises(CaptureError):
        capture.decide(time[:1000], [wave[:1000] for wave in waves],
                       capture.sample_times(capture.strobe_times()), VDD_LV / 2)


def test_decide_short_output_fails():
    time, waves = comparator_waves([[1] * 4] * 7)
    waves[2] = waves[2][:-5]
    with pytest.raises(CaptureError):
        capture.decide(time, waves, capture.sample_times(capture.strobe_times()), VDD_LV / 2)


# HEADER AND LOG
def test_header_param():
    assert capture.param(CASES / "vco_header_slow.spice", "vdd_lv") == pytest.approx(1.14)
    assert capture.param(CASES / "vco_header_slow.spice", "vdd") == pytest.approx(2.375)
    with pytest.raises(CaptureError):
        capture.param(CASES / "vco_header_novddlv.spice", "vdd_lv")


def test_log_failures_land_on_their_step():
    text = (CASES / "vco_sweep_log.txt").read_text()
    errors = capture.segment_errors(text, ["sweep_done_0", "sweep_done_1", "sweep_done_2",
                                           "sweep_done_3"])
    assert errors["sweep_done_0"] is None
    assert "Error" in errors["sweep_done_1"]
    assert errors["sweep_done_2"] is None
    assert "stopped" in errors["sweep_done_3"]


def test_capture_deck_sets_each_temperature():
    deck = capture.capture_deck("h.spice", "n.spice", [None, 75], 1e-6)
    control = deck[deck.index(".control"):]
    assert control.count("tran ") == 2
    assert control.index("reset") < control.index("option temp=75") < control.rindex("tran ")
    assert "option temp" not in control[:control.index("reset")]


def test_a_level_that_the_netlist_already_holds_is_left_out(tmp_path):
    import capture
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt vco_core a b\nr1 a b 1k\n.ends\n.SUBCKT d2s a b\n.ends\n")
    drawn = tmp_path / "vco_core.spice"
    drawn.write_text(".subckt vco_core A B\nxv2i A B v2i\n.ends vco_core\n")
    other = tmp_path / "divider.spice"
    other.write_text(".subckt divider A\n.ends\n.subckt d2s A B\n.ends\n")
    assert capture.own_levels(netlist, [drawn, other]) == [other]
    lines = capture.includes(tmp_path / "h.spice", netlist, [other, drawn])
    assert lines[2:] == [f".include {other.resolve()}"]


def test_a_missing_or_empty_level_is_still_included(tmp_path):
    import capture
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_core a b\n.ends\n")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    missing = tmp_path / "missing.spice"
    assert capture.own_levels(netlist, [empty, missing]) == [empty, missing]
