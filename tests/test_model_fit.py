import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model.fit import FitError, filter_elements, preset_buffer, pump_currents, series_rc  # noqa: E402

FREQUENCY = np.logspace(3, 8, 101)


# FILTER
@pytest.mark.parametrize("rz, c1, c2", [(4.7e3, 120e-12, 4.8e-12), (2.35e3, 60e-12, 9.6e-12),
                                         (4.7e3, 4.8e-12, 120e-12)])
def test_filter_elements_known_answer(rz, c1, c2):
    found = filter_elements(FREQUENCY, series_rc(FREQUENCY, rz, c1, c2))
    assert found[:3] == pytest.approx((rz, c1, c2), rel=1e-6)
    assert found[3] < 1e-9


def test_filter_elements_tolerate_small_noise():
    rng = np.random.default_rng(7)
    impedance = series_rc(FREQUENCY, 4.7e3, 120e-12, 4.8e-12) * (1 + 1e-3 * rng.standard_normal(len(FREQUENCY)))
    rz, c1, c2, residual = filter_elements(FREQUENCY, impedance)
    assert (rz, c1, c2) == pytest.approx((4.7e3, 120e-12, 4.8e-12), rel=0.02)
    assert residual < 0.01


def test_filter_elements_from_the_kit_filter():
    # written by the model bench's filter deck at tt (lpf at VCTRL 0.822 V, the 1.6 GHz point)
    data = np.loadtxt(CASES / "model_lpf_tt.dat", skiprows=1)
    rz, c1, c2, residual = filter_elements(data[:, 0], data[:, 1] + 1j * data[:, 2])
    assert rz == pytest.approx(4.7e3, rel=0.01)
    assert c1 == pytest.approx(120.5e-12, rel=0.01)
    assert c2 == pytest.approx(4.83e-12, rel=0.01)
    assert residual < 1e-3


@pytest.mark.parametrize("impedance", [
    np.full(len(FREQUENCY), 4.7e3 + 0j),  # a resistor
    1 / (2j * np.pi * FREQUENCY * 100e-12) + 1e3 / (1 + (FREQUENCY / 1e6) ** 2),  # not this network
])
def test_filter_elements_refuse_another_network(impedance):
    with pytest.raises(FitError):
        filter_elements(FREQUENCY, impedance)


def test_filter_elements_refuse_garbled_data():
    impedance = series_rc(FREQUENCY, 4.7e3, 120e-12, 4.8e-12)
    with pytest.raises(FitError):
        filter_elements(FREQUENCY[:-1], impedance)
    with pytest.raises(FitError):
        filter_elements(FREQUENCY[::-1], impedance)
    broken = impedance.copy()
    broken[10] = np.nan
    with pytest.raises(FitError):
        filter_elements(FREQUENCY, broken)
    with pytest.raises(FitError):
        filter_elements(FREQUENCY[:3], impedance[:3])


# PUMP
CONTROL = np.linspace(0.4, 2.0, 161)
IDLE = -CONTROL / 1e9  # the 1 Gohm shunt that every node carries


def test_pump_currents_known_answer():
    up = IDLE + 33e-6 + 1e-6 * (CONTROL - 1.2)
    down = IDLE - 31e-6
    (source, sink), = pump_currents(CONTROL, IDLE, up, down, [1.5])
    assert source == pytest.approx(33.3e-6, rel=1e-9)
    assert sink == pytest.approx(31e-6, rel=1e-9)


def test_pump_currents_at_each_control_in_order():
    up = IDLE + 30e-6 + 5e-6 * CONTROL
    down = IDLE - 33e-6
    results = pump_currents(CONTROL, IDLE, up, down, [1.8, 0.6])
    assert [source for source, _ in results] == pytest.approx([39e-6, 33e-6], rel=1e-9)


def test_pump_currents_refuse_swapped_up_and_down():
    with pytest.raises(FitError, match="UP must source"):
        pump_currents(CONTROL, IDLE, IDLE - 33e-6, IDLE + 33e-6, [1.2])


def test_pump_currents_refuse_garbled_data():
    up, down = IDLE + 33e-6, IDLE - 33e-6
    with pytest.raises(FitError):
        pump_currents(CONTROL, IDLE, up, down, [2.2])
    with pytest.raises(FitError):
        pump_currents(CONTROL[:-1], IDLE, up, down, [1.2])
    with pytest.raises(FitError):
        pump_currents(CONTROL[::-1], IDLE, up, down, [1.2])
    broken = up.copy()
    broken[5] = np.inf
    with pytest.raises(FitError):
        pump_currents(CONTROL, IDLE, broken, down, [1.2])


# PRESET BUFFER
def test_preset_buffer_known_answer():
    preset = IDLE + (1.33 - CONTROL) / 4.2e3
    level, resistance = preset_buffer(CONTROL, IDLE, preset)
    assert level == pytest.approx(1.33, abs=1e-6)
    assert resistance == pytest.approx(4.2e3, rel=1e-6)


def test_preset_buffer_fits_only_near_its_level():
    # a buffer that runs out of current 100 mV from its level
    preset = IDLE + np.clip((1.47 - CONTROL) / 2e3, -50e-6, 50e-6)
    level, resistance = preset_buffer(CONTROL, IDLE, preset)
    assert level == pytest.approx(1.47, abs=1e-6)
    assert resistance == pytest.approx(2e3, rel=1e-6)


def test_preset_buffer_refuses_a_sinking_slope_and_garbled_data():
    with pytest.raises(FitError, match="crosses zero"):
        preset_buffer(CONTROL, IDLE, IDLE + (CONTROL - 1.4) / 4e3)
    with pytest.raises(FitError, match="crosses zero"):
        preset_buffer(CONTROL, IDLE, IDLE + 1e-6)
    preset = IDLE + (1.4 - CONTROL) / 4e3
    with pytest.raises(FitError):
        preset_buffer(CONTROL[:-1], IDLE, preset)
    with pytest.raises(FitError):
        preset_buffer(CONTROL[::-1], IDLE, preset)
    broken = preset.copy()
    broken[3] = np.nan
    with pytest.raises(FitError):
        preset_buffer(CONTROL, IDLE, broken)
