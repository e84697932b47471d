import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ringlag  # noqa: E402

STEP = 1e-12
STEP_AT = 5e-9
STOP = 50e-9


def response(start=2.5e9, change=0.1e9, undershoot=0.25, tau=12e-9, step_at=STEP_AT):
    """Tap waveforms of a ring whose frequency answers a step as (1 - b s tau) / (1 + s tau)."""
    time = np.arange(0.0, STOP, STEP)
    after = np.clip(time - step_at, 0.0, None)
    frequency = start + np.where(time >= step_at, change * (1 - (1 + undershoot) * np.exp(-after / tau)), 0.0)
    phase = np.cumsum(frequency) * STEP
    tap = 0.2 * np.sin(2 * math.pi * phase)
    return {"time": time, "v(tapp)": tap, "v(tapn)": -tap}


@pytest.mark.parametrize("undershoot, tau", [(0.25, 12e-9), (0.0, 4e-9), (0.5, 2e-9)])
def test_fit_finds_the_lag(undershoot, tau):
    found = ringlag.lag_figures(response(undershoot=undershoot, tau=tau))
    assert found["tau"] == pytest.approx(tau, rel=0.03)
    assert found["undershoot"] == pytest.approx(undershoot, abs=0.02)
    assert found["change_hz"] == pytest.approx(0.1e9, rel=0.01)
    assert found["start_hz"] == pytest.approx(2.5e9, rel=1e-4)


def test_frequency_falling_with_current_fails():
    with pytest.raises(ringlag.LagError, match="moves by"):
        ringlag.lag_figures(response(change=-0.1e9, undershoot=0.0, tau=4e-9))


def test_too_short_a_run_fails():
    columns = response()
    keep = columns["time"] < STEP_AT + 3e-9
    with pytest.raises(ringlag.LagError, match="cycles"):
        ringlag.lag_figures({name: values[keep] for name, values in columns.items()})


def test_lag_beyond_the_fit_bound_fails():
    with pytest.raises(ringlag.LagError, match="bound"):
        ringlag.lag_figures(response(undershoot=0.0, tau=1e-6, change=2e9))


def test_missing_or_garbled_tap_fails():
    columns = response()
    del columns["v(tapn)"]
    with pytest.raises(ringlag.LagError, match="tapn"):
        ringlag.lag_figures(columns)
    columns = response()
    columns["v(tapp)"][1000] = np.nan
    with pytest.raises(ringlag.LagError, match="not a number"):
        ringlag.lag_figures(columns)


def test_deck_steps_the_tail_current(tmp_path):
    header = ringlag.vco.ROOT / "tests" / "cases" / "vco_header_slow.spice"
    sweep = ringlag.Sweep(header, header.parent / "vco_cells.spice", tmp_path, 2.5e9)
    deck = sweep.deck([ringlag.vco.point_key(3, None, 1.4)])
    assert f"Istep 0 itail PWL(0 0 {ringlag.STEP_TIME:g} 0" in deck
    assert f"tran 1p {ringlag.STEP_TIME + ringlag.AFTER_STEP:.6g}" in deck
