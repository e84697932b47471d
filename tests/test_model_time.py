import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.loop import Loop, ModelError, expm, sampling_delay  # noqa: E402

FREF = 78.125e6
PERIOD = 1 / FREF
STEP = 200e-12
TYPICAL = dict(icp_up=33e-6, icp_down=33e-6, rz=4.7e3, c1=120e-12, c2=4.8e-12, kvco=1.5e9, ratio=32,
               v2i_pole=30e6, delay=sampling_delay(FREF))


def loop(**changes):
    return Loop(**{**TYPICAL, **changes})


def slow_loop(**changes):
    """Bandwidth near 0.4 MHz, about FREF / 200."""
    return loop(icp_up=2e-6, icp_down=2e-6, rz=4.7e3 * math.sqrt(33 / 2), **changes)


def first_edge_closed_form(model, step):
    """FB minus REF at the second edge without C2 or V2I pole, after a DN pulse of width step.

    VCTRL jumps to -ICP RZ and falls at ICP / C1 during the pulse, then holds -ICP step / C1.
    FB's edge t1 solves t1 = T - c p(t1), with c = KVCO T / N and p the integral of VCTRL.
    """
    shift = model.kvco * PERIOD / model.ratio * model.icp_down
    a = shift * (model.rz * step - step ** 2 / (2 * model.c1))
    b = shift * step / model.c1
    return (PERIOD + a) / (1 - b) - (PERIOD + step)


def fb_step_response(model, times, span, points=100000):
    """Inverse Laplace transform of closed_loop / (N s) at times, by the Bromwich integral on a cosine grid."""
    sigma = 4 / span
    spacing = math.pi / (2 * span)
    omega = np.arange(points) * spacing
    values = (model.closed_loop(sigma + 1j * omega) / model.ratio / (sigma + 1j * omega)).real
    values[0] /= 2
    return np.array([2 * math.exp(sigma * t) / math.pi * spacing * np.sum(values * np.cos(omega * t))
                     for t in times])


# KNOWN ANSWERS
def test_first_cycle_matches_the_closed_form_without_c2_and_pole():
    model = loop(c2=0.0, v2i_pole=math.inf)
    response = model.step_response(STEP, 2)
    assert response[0] == pytest.approx(-STEP, abs=1e-18)
    assert response[1] == pytest.approx(first_edge_closed_form(model, STEP), abs=1e-17)
    # 0.6 / V x 33 uA x (4.7 kohm x 200 ps + 200 ps x 12.8 ns / 120 pF), worked by hand
    assert response[1] + STEP == pytest.approx(19.03e-12, rel=0.002)


def test_tiny_c2_and_distant_pole_approach_the_closed_form():
    model = loop(c2=1e-18, v2i_pole=1e15)
    closed = first_edge_closed_form(loop(c2=0.0, v2i_pole=math.inf), STEP)
    assert model.step_response(STEP, 2)[1] == pytest.approx(closed, abs=2e-16)


def test_no_pump_current_leaves_fb_in_place():
    model = loop(icp_up=1e-30, icp_down=1e-30)
    assert model.step_response(STEP, 11) == pytest.approx([-STEP] * 11, abs=1e-20)


def test_doubled_kvco_doubles_the_first_fb_shift():
    single = loop().step_response(STEP, 2)[1] + STEP
    double = loop(kvco=3.0e9).step_response(STEP, 2)[1] + STEP
    assert double / single == pytest.approx(2.0, rel=1e-3)


def test_negative_step_negates_the_response():
    ahead = loop().step_response(STEP, 11)
    behind = loop().step_response(-STEP, 11)
    # the pulse sits before FB's edge in one case and after it in the other, a second-order difference
    assert behind == pytest.approx([-value for value in ahead], abs=0.005 * STEP)
    small = loop().step_response(1e-12, 11)
    assert loop().step_response(-1e-12, 11) == pytest.approx([-value for value in small], abs=1e-5 * 1e-12)


@pytest.mark.parametrize("up, down", [(66e-6, 33e-6), (33e-6, 66e-6)])
def test_late_ref_uses_down_current_and_early_ref_up_current(up, down):
    step = 10e-12  # small, so that the pulse's place in the cycle hardly matters
    late = loop(icp_up=up, icp_down=down).step_response(step, 2)[1] + step
    early = loop(icp_up=up, icp_down=down).step_response(-step, 2)[1] - step
    assert late > 0 > early
    assert -early / late == pytest.approx(up / down, rel=0.003)


# AGREEMENT WITH THE FREQUENCY DOMAIN
def test_slow_loop_follows_the_closed_loop_step_response():
    # The pump's charge lands at each edge, half a period ahead of its cycle average, and with it the
    # time-domain loop matches the closed loop without the sampling delay read half a period later.
    # The sampling delay of the frequency-domain model is then conservative (0.6 % of the step here).
    model = slow_loop()
    edges = 150
    response = np.array(model.step_response(1e-12, edges)) / 1e-12
    undelayed = slow_loop(delay=0.0)
    expected = fb_step_response(undelayed, (np.arange(edges) + 0.5) * PERIOD, edges * PERIOD) - 1
    assert np.max(np.abs(response - expected)) < 1e-3
    delayed = fb_step_response(model, (np.arange(edges) + 1) * PERIOD, edges * PERIOD) - 1
    assert np.max(np.abs(response - delayed)) < 0.01


def test_response_settles_to_zero():
    response = loop().step_response(STEP, 600)
    assert abs(response[-1]) < 1e-3 * STEP
    assert min(response) == pytest.approx(-STEP)
    assert max(response) > 0  # the loop overshoots by its peaking


def test_expm_of_a_rotation_and_a_decay():
    angle = 2.0
    rotation = expm(np.array([[0.0, -angle], [angle, 0.0]]))
    assert rotation == pytest.approx(np.array([[math.cos(angle), -math.sin(angle)],
                                               [math.sin(angle), math.cos(angle)]]), abs=1e-12)
    assert expm(np.array([[-300.0]]))[0, 0] == pytest.approx(math.exp(-300.0), rel=1e-9)


# GARBLED INPUT
@pytest.mark.parametrize("edges", [0, -1, 2.5, True, "11", None])
def test_garbled_edge_count_fails(edges):
    with pytest.raises(ModelError):
        loop().step_response(STEP, edges)


@pytest.mark.parametrize("step", [math.nan, math.inf, "200p", None, PERIOD / 2, -PERIOD])
def test_garbled_step_fails(step):
    with pytest.raises(ModelError):
        loop().step_response(step, 11)


def test_loop_without_a_reference_period_fails():
    with pytest.raises(ModelError, match="period"):
        loop(delay=0.0).step_response(STEP, 11)


def test_missing_parameter_fails_before_any_response():
    fits = {**TYPICAL, "fref": FREF}
    del fits["delay"], fits["kvco"]
    with pytest.raises(ModelError, match="kvco"):
        Loop.from_fits(fits).step_response(STEP, 11)
