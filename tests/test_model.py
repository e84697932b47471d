import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model.loop import Loop, ModelError, sampling_delay  # noqa: E402

# The plan's typical loop at 2.5 GHz.
TYPICAL = dict(icp_up=33e-6, icp_down=33e-6, rz=4.7e3, c1=120e-12, c2=4.8e-12, kvco=1.5e9, ratio=32,
               v2i_pole=30e6, delay=sampling_delay(78.125e6))


def loop(**changes):
    return Loop(**{**TYPICAL, **changes})


def second_order(**changes):
    """No C2, no delay, no V2I pole: the type-2 second-order loop."""
    return loop(**{"c2": 0.0, "delay": 0.0, "v2i_pole": math.inf, **changes})


def closed_form(model):
    """Natural frequency, damping, crossover and -3 dB bandwidth, all in Hz, of the second-order loop.

    G = wn^2 (1 + s 2 zeta / wn) / s^2 with wn^2 = ICP KVCO / (N C1), KVCO in Hz/V.
    """
    wn = math.sqrt(model.icp * model.kvco / (model.ratio * model.c1))
    zeta = model.rz * model.c1 * wn / 2
    crossover = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    bandwidth = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    margin = math.degrees(math.atan(crossover * model.rz * model.c1))
    return wn / (2 * math.pi), zeta, crossover / (2 * math.pi), bandwidth / (2 * math.pi), margin


# CLOSED FORM
@pytest.mark.parametrize("changes", [{}, dict(rz=2.0e3), dict(kvco=0.7e9, icp_down=30e-6)])
def test_second_order_loop_matches_its_closed_form(changes):
    model = second_order(**changes)
    _, _, crossover, bandwidth, margin = closed_form(model)
    assert model.crossover() == pytest.approx(crossover, rel=1e-6)
    assert model.bandwidth() == pytest.approx(bandwidth, rel=1e-6)
    assert model.phase_margin() == pytest.approx(margin, abs=1e-4)


def test_second_order_figures_of_the_typical_loop():
    # wn = 3.5904e6 rad/s and zeta = 1.0125, worked by hand from the closed form above
    model = second_order()
    natural, zeta, crossover, bandwidth, margin = closed_form(model)
    assert natural == pytest.approx(571.42e3, rel=1e-4)
    assert zeta == pytest.approx(1.01248, rel=1e-4)
    assert model.bandwidth() == pytest.approx(1.42972e6, rel=1e-4)
    assert model.crossover() == pytest.approx(1.18924e6, rel=1e-4)
    assert model.phase_margin() == pytest.approx(76.651, abs=0.005)


def test_crossover_follows_icp_rz_kvco_over_n_well_above_the_zero():
    # with a large damping the crossover is ICP RZ KVCO / (2 pi N) in Hz
    model = second_order(rz=50e3)
    assert model.crossover() == pytest.approx(model.icp * model.rz * model.kvco / model.ratio / (2 * math.pi),
                                              rel=2e-3)


def test_closed_loop_gain_is_n_at_low_frequency():
    model = loop()
    assert abs(model.closed_loop(2j * math.pi * 10.0)) == pytest.approx(32, rel=1e-6)


# PHASE
def test_phase_terms_agree_with_the_complex_open_loop():
    model = loop()
    frequency = np.logspace(4, 8, 41)
    computed = np.angle(model.open_loop(2j * math.pi * frequency), deg=True)
    difference = (model.open_loop_phase(frequency) - computed + 180) % 360 - 180
    assert np.max(np.abs(difference)) < 1e-6


def test_more_delay_gives_less_margin_by_wc_times_delay():
    plain = second_order()
    delayed = second_order(delay=20e-9)
    assert delayed.crossover() == pytest.approx(plain.crossover(), rel=1e-9)
    lost = plain.phase_margin() - delayed.phase_margin()
    assert lost == pytest.approx(math.degrees(2 * math.pi * plain.crossover() * 20e-9), rel=1e-6)


def test_delay_is_half_a_reference_period():
    assert sampling_delay(50e6) == pytest.approx(10e-9)
    model = Loop.from_fits({**{k: v for k, v in TYPICAL.items() if k != "delay"}, "fref": 87.5e6})
    assert model.delay == pytest.approx(1 / 175e6)


def test_margin_falls_with_delay_and_v2i_pole():
    base = loop(delay=0.0, v2i_pole=math.inf).phase_margin()
    assert loop(v2i_pole=math.inf).phase_margin() < base
    assert loop(delay=0.0).phase_margin() < base
    assert loop(delay=0.0, v2i_pole=10e6).phase_margin() < loop(delay=0.0, v2i_pole=30e6).phase_margin()


def test_icp_is_the_mean_and_mismatch_is_signed():
    model = loop(icp_up=34e-6, icp_down=32e-6)
    assert model.icp == pytest.approx(33e-6)
    assert model.mismatch == pytest.approx(2 / 33)
    assert loop(icp_up=32e-6, icp_down=34e-6).mismatch == pytest.approx(-2 / 33)


# NOISE TRANSFERS
def test_noise_transfers_at_their_limits():
    model = loop()
    low, high = 2j * math.pi * 100.0, 2j * math.pi * 500e6
    assert abs(model.vco_noise(low)) < 1e-3
    assert abs(model.vco_noise(high)) == pytest.approx(1, rel=1e-3)
    assert abs(model.pump_noise(low)) == pytest.approx(2 * math.pi * 32 / 33e-6, rel=1e-6)
    assert abs(model.rz_noise(low)) < 1e-3 * abs(model.rz_noise(2j * math.pi * 1e6))


def test_pump_and_rz_noise_differ_by_the_filter_without_c2():
    model = second_order()
    s = 2j * math.pi * np.logspace(4, 8, 9)
    assert np.allclose(model.pump_noise(s) / model.rz_noise(s), model.impedance(s), rtol=1e-9)
    assert np.allclose(np.abs(model.pump_noise(s)),
                       np.abs(2 * math.pi / model.icp * model.closed_loop(s)), rtol=1e-9)


# GARBLED PARAMETERS
@pytest.mark.parametrize("changes", [
    dict(icp_up=-33e-6), dict(icp_down=0.0), dict(rz=-4.7e3), dict(c1=0.0), dict(c2=-1e-12),
    dict(kvco=-1.5e9), dict(ratio=0), dict(v2i_pole=-30e6), dict(delay=-1e-9),
    dict(rz=float("nan")), dict(kvco=None), dict(c1="120p"), dict(icp_up=True), dict(c2=math.inf),
])
def test_garbled_parameters_fail(changes):
    with pytest.raises(ModelError):
        loop(**changes)


def test_missing_parameter_fails():
    fits = {k: v for k, v in TYPICAL.items() if k not in ("delay", "c2")} | {"fref": 78.125e6}
    with pytest.raises(ModelError, match="c2"):
        Loop.from_fits(fits)
    with pytest.raises(TypeError):
        Loop(**{k: v for k, v in TYPICAL.items() if k != "rz"})


@pytest.mark.parametrize("fref", [0.0, -50e6, None, "50e6", float("inf")])
def test_garbled_reference_fails(fref):
    with pytest.raises(ModelError):
        Loop.from_fits({k: v for k, v in TYPICAL.items() if k != "delay"} | {"fref": fref})


def test_garbled_fits_file_fails():
    fits = json.loads((CASES / "model_fits_garbled.json").read_text())
    with pytest.raises(ModelError):
        Loop.from_fits(fits)


def test_loop_that_never_crosses_fails():
    with pytest.raises(ModelError):
        loop(kvco=1e-3).crossover()


# RING LAG
def test_ring_lag_phase_terms_agree_with_the_complex_open_loop():
    model = loop(ring_tau=12e-9, ring_undershoot=0.25)
    frequency = np.logspace(4, 8, 41)
    computed = np.angle(model.open_loop(2j * math.pi * frequency), deg=True)
    difference = (model.open_loop_phase(frequency) - computed + 180) % 360 - 180
    assert np.max(np.abs(difference)) < 1e-6


def test_ring_lag_costs_its_phase_at_the_crossover():
    # at 2 MHz a 12 ns lag with a quarter undershoot costs atan(0.1508) + atan(0.0377), 10.73 degrees
    model = loop(ring_tau=12e-9, ring_undershoot=0.25)
    lost = loop().open_loop_phase(2e6) - model.open_loop_phase(2e6)
    assert lost == pytest.approx(10.73, abs=0.01)
    assert abs(model.ring(2j * math.pi * 1.0)) == pytest.approx(1.0, rel=1e-9)
    assert model.phase_margin() < loop().phase_margin()
    assert loop(ring_tau=12e-9).phase_margin() > model.phase_margin()


def test_fits_take_the_ring_lag_only_where_named():
    fits = {**{k: v for k, v in TYPICAL.items() if k != "delay"}, "fref": 78.125e6}
    assert Loop.from_fits(fits).ring_tau == 0.0
    lagged = Loop.from_fits({**fits, "ring_tau": 5e-9, "ring_undershoot": 0.2})
    assert (lagged.ring_tau, lagged.ring_undershoot) == (5e-9, 0.2)


@pytest.mark.parametrize("changes", [dict(ring_tau=-1e-9), dict(ring_undershoot=math.inf), dict(ring_tau=math.inf),
                                     dict(ring_tau=float("nan")), dict(ring_undershoot="0.2")])
def test_garbled_ring_lag_fails(changes):
    with pytest.raises(ModelError):
        loop(**changes)


def test_time_domain_refuses_a_ring_lag():
    with pytest.raises(ModelError, match="ring lag"):
        loop(ring_tau=5e-9).step_response(40e-12, 3)
