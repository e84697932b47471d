import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import waveform  # noqa: E402
from waveform import WaveformError  # noqa: E402


def sine(frequency, cycles, steps_per_cycle, phase=0.0):
    time = np.arange(int(cycles * steps_per_cycle) + 1) / (frequency * steps_per_cycle)
    return time, np.sin(2 * np.pi * frequency * time + phase)


# READ COLUMNS
def test_read_columns_by_name():
    columns = waveform.read_columns(CASES / "vco_wrdata.txt")
    assert list(columns) == ["time", "v(tapp)", "v(tapn)"]
    assert columns["time"][-1] == pytest.approx(3e-12)
    assert columns["v(tapp)"][1] == pytest.approx(2.25)
    assert columns["v(tapn)"][1] == pytest.approx(2.15)


@pytest.mark.parametrize("case", ["vco_wrdata_ragged.txt", "vco_wrdata_nan.txt",
                                  "vco_wrdata_backwards.txt", "vco_no_such_file.txt"])
def test_read_columns_garbled_fails(case):
    with pytest.raises(WaveformError):
        waveform.read_columns(CASES / case)


def test_read_columns_without_header_fails():
    with pytest.raises(WaveformError):
        waveform.read_columns(CASES / "vco_wrdata_noheader.txt")


def test_read_columns_too_short_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time v(tapp)\n 0 1\n")
    with pytest.raises(WaveformError):
        waveform.read_columns(path)


# CROSSINGS
def test_crossings_interpolate_linearly():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert waveform.crossings(time, value, 0.3, "rise") == pytest.approx([0.3, 2.3])
    assert waveform.crossings(time, value, 0.3, "fall") == pytest.approx([1.7])
    assert waveform.crossings(time, value, 0.3, "both") == pytest.approx([0.3, 1.7, 2.3])


def test_crossings_tell_rise_from_fall():
    time, value = sine(1e9, 3, 200, phase=-np.pi / 2)  # minimum at 0, rises through 0 at 0.25 ns
    rises = waveform.crossings(time, value, 0.0, "rise")
    falls = waveform.crossings(time, value, 0.0, "fall")
    assert rises == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9], abs=1e-13)
    assert falls == pytest.approx([0.75e-9, 1.75e-9, 2.75e-9], abs=1e-13)


def test_crossings_follow_level():
    time = np.linspace(0.0, 1.0, 11)
    assert waveform.crossings(time, time, 0.75, "rise") == pytest.approx([0.75])
    assert len(waveform.crossings(time, time, 2.0, "rise")) == 0


@pytest.mark.parametrize("time, value, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0], [0.0], "rise"),
    ([0.0, 1.0], [0.0, 1.0], "up"),
])
def test_crossings_bad_input_fails(time, value, edge):
    with pytest.raises(WaveformError):
        waveform.crossings(time, value, 0.5, edge)


# PERIODS AND FREQUENCY
def test_periods_skip_start():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 0.0, 0.0, 1.0, 0.0])
    assert waveform.periods(time, value, 0.5) == pytest.approx([2.0, 4.0])
    assert waveform.periods(time, value, 0.5, skip=1) == pytest.approx([4.0])
    with pytest.raises(WaveformError):
        waveform.periods(time, value, 0.5, skip=2)


def test_frequency_known_answer():
    time, value = sine(2.5e9, 10, 64, phase=0.3)
    assert waveform.frequency(time, value, 0.0) == pytest.approx(2.5e9, rel=1e-5)
    assert waveform.frequency(time, value, 0.0, "fall") == pytest.approx(2.5e9, rel=1e-5)
    assert waveform.frequency(time, value, 0.0, "both") == pytest.approx(5e9, rel=1e-5)


def test_frequency_of_flat_signal_fails():
    time = np.linspace(0.0, 1e-9, 100)
    with pytest.raises(WaveformError):
        waveform.frequency(time, np.zeros_like(time), 0.5)
