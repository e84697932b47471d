import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import jitter  # noqa: E402
from model.jitter import Isf, JitterError, Spectra  # noqa: E402
from model.loop import Loop, sampling_delay  # noqa: E402

PERIOD = 400e-12
CHARGE = 0.3e-15
SETTLE = 2 * PERIOD
WIDTH = 10e-12


def sensitivity(phase, dc=2e12, first=8e12, angle=0.7):
    """A known ISF in rad/C."""
    return dc + first * np.cos(2 * np.pi * phase + angle)


def kicked_edges(kicks, charge=CHARGE, drift=0.0, skew=0.05e-12, isf=sensitivity):
    """Crossings of an oscillator that each kick moves by its ISF; drift is the relative period change over the run."""
    stop = kicks[-1] + 6 * PERIOD
    phase, time, edges, rising = 0.0, 0.0, [], []
    step = PERIOD / 2000
    pending = list(kicks)
    while time < stop:
        period = PERIOD * (1 + drift * time / stop)
        previous = phase
        phase += step / period
        if pending and time >= pending[0]:
            phase += isf(phase % 1.0) * charge / (2 * np.pi)
            pending.pop(0)
        for half in range(int(np.floor(previous * 2)) + 1, int(np.floor(phase * 2)) + 1):
            # crossing where the phase passed half a cycle, placed exactly on the step
            share = (half / 2 - previous) / (phase - previous)
            edges.append(time + share * step + (skew if half % 2 else 0.0))
            rising.append(half % 2 == 0)
        time += step
    return np.array(edges), np.array(rising)


def kick_train(count=24, start=3e-9, cycles=5):
    return start + np.arange(count) * (cycles + 1 / count) * PERIOD


# KICKS
def test_kicks_give_the_known_isf():
    kicks = kick_train()
    edges, rising = kicked_edges(kicks, drift=2e-4)
    isf = jitter.impulse_sensitivity(edges, rising, kicks, CHARGE, SETTLE, WIDTH)
    assert isf.period == pytest.approx(PERIOD, rel=1e-3)
    expected = sensitivity(isf.phases)
    assert np.max(np.abs(isf.values - expected)) < 0.05 * 8e12
    assert isf.dc() == pytest.approx(2e12, rel=0.05)
    assert isf.rms() == pytest.approx(math.sqrt(2e12 ** 2 + 8e12 ** 2 / 2), rel=0.02)


def test_kick_phases_cover_the_cycle():
    kicks = kick_train()
    edges, rising = kicked_edges(kicks)
    isf = jitter.impulse_sensitivity(edges, rising, kicks, CHARGE, SETTLE, WIDTH)
    assert np.ptp(np.sort(isf.phases)) > 0.9
    assert np.max(np.diff(np.sort(isf.phases))) < 2.0 / len(kicks)


def test_a_negative_charge_reverses_the_isf():
    kicks = kick_train()
    edges, rising = kicked_edges(kicks, charge=-CHARGE)
    isf = jitter.impulse_sensitivity(edges, rising, kicks, -CHARGE, SETTLE, WIDTH)
    assert isf.dc() == pytest.approx(2e12, rel=0.05)


def test_a_kick_that_delays_the_edges_has_a_negative_isf():
    kicks = kick_train()
    edges, rising = kicked_edges(kicks, isf=lambda phase: -5e12 + 0 * phase)
    isf = jitter.impulse_sensitivity(edges, rising, kicks, CHARGE, SETTLE, WIDTH)
    assert isf.dc() == pytest.approx(-5e12, rel=0.02)


def test_kicks_too_close_fail():
    kicks = kick_train(cycles=2)
    edges, rising = kicked_edges(kicks)
    with pytest.raises(JitterError, match="crossings"):
        jitter.impulse_sensitivity(edges, rising, kicks, CHARGE, SETTLE, WIDTH)


@pytest.mark.parametrize("change", ["nan", "order", "alternation", "few", "charge"])
def test_garbled_kick_input_fails(change):
    kicks = kick_train()
    edges, rising = kicked_edges(kicks)
    charge = CHARGE
    if change == "nan":
        edges[10] = np.nan
    elif change == "order":
        edges[[10, 11]] = edges[[11, 10]]
    elif change == "alternation":
        rising[10] = not rising[10]
    elif change == "few":
        kicks = kicks[:3]
    else:
        charge = 0.0
    with pytest.raises(JitterError):
        jitter.impulse_sensitivity(edges, rising, kicks, charge, SETTLE, WIDTH)


def test_isf_refuses_phases_outside_the_cycle():
    with pytest.raises(JitterError):
        Isf(np.array([0.0, 0.5, 1.2]), np.ones(3), PERIOD)


# PHASE NOISE FROM DEVICE CURRENTS
def flat_spectra(level, phases=np.linspace(0, 1, 8, endpoint=False), corner=0.0):
    frequency = np.logspace(3, 10.5, 76)
    shape = level * (1 + corner / frequency)
    return Spectra(frequency, phases, {"device": np.tile(shape, (len(phases), 1))})


def cosine_isf(dc, first, points=48):
    phases = np.arange(points) / points
    return Isf(phases, dc + first * np.cos(2 * np.pi * phases), PERIOD)


def test_white_noise_through_a_known_isf():
    level = 1e-24  # A^2/Hz
    isf = cosine_isf(0.0, 1e13)
    offsets = np.array([1e5, 1e6])
    noise = jitter.upconverted(isf, flat_spectra(level), offsets, 2.5e9)
    # mean square of the ISF is 1e26 / 2
    expected = 0.5e26 * level / (2 * np.pi * offsets) ** 2
    assert noise == pytest.approx(expected, rel=0.01)


def test_flicker_reaches_the_phase_through_the_isf_mean_alone():
    level, corner = 1e-24, 1e6
    offsets = np.array([1e4, 1e5])
    without_dc = jitter.upconverted(cosine_isf(0.0, 1e13), flat_spectra(level, corner=corner), offsets, 2.5e9)
    with_dc = jitter.upconverted(cosine_isf(3e12, 1e13), flat_spectra(level, corner=corner), offsets, 2.5e9)
    white = 0.5e26 * level / (2 * np.pi * offsets) ** 2
    assert without_dc == pytest.approx(white, rel=0.01)
    expected = (9e24 * level * (1 + corner / offsets) + 0.5e26 * level) / (2 * np.pi * offsets) ** 2
    assert with_dc == pytest.approx(expected, rel=0.01)


def test_noise_only_where_the_isf_is_zero_gives_nothing():
    phases = np.arange(16) / 16
    isf = Isf(phases, np.where(phases < 0.5, 1e13, 0.0), PERIOD)
    frequency = np.logspace(3, 10.5, 76)
    quiet = np.where(phases < 0.5, 0.0, 1e-24)
    loud = np.where(phases < 0.5, 1e-24, 0.0)
    spectra = Spectra(frequency, phases, {"quiet": np.outer(quiet, np.ones(76)),
                                          "loud": np.outer(loud, np.ones(76))})
    offsets = np.array([1e6])
    assert jitter.upconverted(isf, spectra, offsets, 2.5e9, ["quiet"])[0] < 0.05 * \
        jitter.upconverted(isf, spectra, offsets, 2.5e9, ["loud"])[0]


def test_equivalent_current_divides_by_the_transimpedance():
    total = np.array([2e-6, 4e-6])  # V/sqrt(Hz)
    referred = total / 1e3  # 1 kohm
    device = np.array([1e-6, 1e-6])
    assert jitter.equivalent_current(device, total, referred) == pytest.approx([1e-18, 1e-18])


@pytest.mark.parametrize("name", ["missing", "negative", "shape"])
def test_garbled_spectra_fail(name):
    frequency = np.logspace(3, 10, 8)
    phases = np.array([0.0, 0.5])
    values = np.full((2, 8), 1e-24)
    if name == "missing":
        with pytest.raises(JitterError):
            jitter.upconverted(cosine_isf(0, 1e13), Spectra(frequency, phases, {"a": values}), [1e5], 2.5e9, ["b"])
        return
    if name == "negative":
        values[1, 3] = -1e-24
    else:
        values = values[:, :5]
    with pytest.raises(JitterError):
        Spectra(frequency, phases, {"a": values})


def test_offsets_outside_the_spectra_fail():
    with pytest.raises(JitterError, match="outside"):
        jitter.upconverted(cosine_isf(0, 1e13), flat_spectra(1e-24), [1e2], 2.5e9)


# INTEGRATION
def test_a_flat_floor_integrates_to_its_rms():
    frequency = jitter.offsets()
    floor = 1e-12  # rad^2/Hz
    expected = math.sqrt(floor * (2e7 - 1e4)) / (2 * math.pi * 2.5e9)
    assert jitter.rms_jitter(frequency, np.full(len(frequency), floor)) == pytest.approx(expected, rel=1e-6)


def test_a_falling_density_integrates_to_its_rms():
    frequency = jitter.offsets()
    level = 1e-2  # rad^2 Hz, so K / f^2
    expected = math.sqrt(level * (1 / 1e4 - 1 / 2e7)) / (2 * math.pi * 2.5e9)
    assert jitter.rms_jitter(frequency, level / frequency ** 2) == pytest.approx(expected, rel=1e-3)


def test_integration_needs_the_whole_band():
    frequency = np.logspace(4, 7, 50)
    with pytest.raises(JitterError, match="covers"):
        jitter.rms_jitter(frequency, np.full(50, 1e-12))


def test_frequency_noise_falls_as_the_offset_squared():
    offsets = np.array([1e4, 1e5])
    assert jitter.from_frequency_noise(np.array([4.0, 4.0]), offsets) == pytest.approx([4e-8, 4e-10])


# SUPPLY RIPPLE
class Open:
    """A loop that corrects nothing."""

    @staticmethod
    def vco_noise(s):
        return 1.0


class Ramp:
    """A high-pass that rises as the frequency squared, so that the worst lies at the band's top."""

    @staticmethod
    def vco_noise(s):
        return (abs(s) / (2 * math.pi * 1e7)) ** 2


def test_ripple_through_an_open_loop_is_worst_at_the_lowest_frequency():
    pushing = 0.1e9  # Hz/V
    jitter_pp, worst = jitter.supply_jitter(pushing, Open())
    expected = 2 * pushing * 0.02 / 1e5 / (2 * math.pi * 2.5e9)
    assert worst == pytest.approx(1e5)
    assert jitter_pp == pytest.approx(expected, rel=1e-9)


def test_ripple_worst_is_found_at_the_band_top_too():
    pushing = 0.1e9
    jitter_pp, worst = jitter.supply_jitter(pushing, Ramp())
    assert worst == pytest.approx(1e7)
    assert jitter_pp == pytest.approx(2 * pushing * 0.02 / 1e7 / (2 * math.pi * 2.5e9), rel=1e-6)


def test_the_loop_suppresses_slow_ripple():
    loop = Loop(icp_up=33e-6, icp_down=33e-6, rz=4.7e3, c1=120e-12, c2=4.8e-12, kvco=1.5e9, ratio=32,
                v2i_pole=30e6, delay=sampling_delay(78.125e6))
    closed, worst = jitter.supply_jitter(0.1e9, loop)
    opened, _ = jitter.supply_jitter(0.1e9, Open())
    assert closed < 0.2 * opened
    assert 3e5 < worst < 5e6


@pytest.mark.parametrize("pushing", [0.0, -1e8, float("nan"), "1e8"])
def test_bad_pushing_fails(pushing):
    with pytest.raises(JitterError):
        jitter.supply_jitter(pushing, Open())
