import math

import numpy as np
import pytest


@pytest.fixture(scope="module")
def bench(bench_script):
    return bench_script("spur")


FREF = 78.125e6


def samples(amplitude, drift=0.0, cycles=20, phase=0.3, seed=5):
    # uneven time points, as a simulator's own
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 60e-12, int(cycles / FREF / 30e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= cycles / FREF]
    volts = 1.3 + drift * time + amplitude * np.cos(2 * math.pi * FREF * time + phase) \
        + 0.3 * amplitude * np.cos(4 * math.pi * FREF * time)
    return time, volts


def test_ripple_known_answer(bench):
    time, volts = samples(1e-3)
    assert bench.ripple(time, volts, FREF, 16) == pytest.approx(1e-3, rel=0.01)


def test_ripple_ignores_a_straight_drift(bench):
    time, volts = samples(50e-6, drift=2e3)  # 2 mV/us, 50 times the ripple over the window
    assert bench.ripple(time, volts, FREF, 16) == pytest.approx(50e-6, rel=0.03)


def test_spur_of_a_known_ripple(bench):
    # 1 mV at 1.5 GHz/V moves the carrier by 1.5 MHz, an index of 0.0192, whose sideband is -40.35 dBc
    assert bench.spur_dbc(1.5e9, 1e-3, FREF) == pytest.approx(-40.35, abs=0.01)
    assert bench.spur_dbc(1.5e9, 2e-3, FREF) - bench.spur_dbc(1.5e9, 1e-3, FREF) == pytest.approx(6.02, abs=0.01)


def test_ripple_refuses_short_or_garbled_runs(bench):
    time, volts = samples(1e-3, cycles=10)
    with pytest.raises(bench.SpurError, match="cycles"):
        bench.ripple(time, volts, FREF, 16)
    time, volts = samples(1e-3)
    broken = volts.copy()
    broken[40] = np.nan
    with pytest.raises(bench.SpurError):
        bench.ripple(time, broken, FREF, 16)
    with pytest.raises(bench.SpurError):
        bench.ripple(time[::-1], volts, FREF, 16)
    with pytest.raises(bench.SpurError):
        bench.ripple(time[:-1], volts, FREF, 16)
    with pytest.raises(bench.SpurError):
        bench.spur_dbc(1.5e9, 0.0, FREF)


def test_deck_puts_fb_at_the_offset_and_frees_vctrl(bench):
    from pathlib import Path
    cases = Path(__file__).resolve().parent / "cases"
    deck = bench.spur_deck(cases / "vco_header_slow.spice", cases / "vco_header_slow.spice", 1.45, 3e-12)
    assert "pulse(0 {vdd_lv} 5.003e-09 " in deck and "pulse(0 {vdd_lv} 5e-09 " in deck
    assert ".ic v(vctrl)=1.45 v(xlpf.zero)=1.45" in deck
    assert "xlpf vctrl 0 lpf" in deck and "vctrl vctrl" not in deck


def test_deck_with_the_shunt_carries_it_on_every_node(bench):
    from pathlib import Path
    cases = Path(__file__).resolve().parent / "cases"
    deck = bench.spur_deck(cases / "vco_header_slow.spice", cases / "vco_header_slow.spice", 1.45, 3e-12,
                           shunt=True)
    assert "rshunt=1e9" in deck
    assert "rshunt" not in bench.spur_deck(cases / "vco_header_slow.spice", cases / "vco_header_slow.spice",
                                           1.45, 3e-12)


class FakeSweep:
    """A tuning curve of 1.5 GHz/V through (VCTRL 1.2 V, f12); failed lists VCTRL values that fail."""

    def __init__(self, vco, f12, failed=()):
        self.vco, self.f12, self.failed = vco, f12, failed
        self.real = vco.Sweep
        self.results, self.ran = {}, []

    def __call__(self, header, netlist, folder):
        return self

    def run(self, keys):
        for key in keys:
            self.ran.append(key[2])
            if key[2] in self.failed:
                self.results[key] = self.vco.BenchError("operating point failed")
            else:
                self.results[key] = self.f12 + 1.5e9 * (key[2] - 1.2)

    def frequency(self, key):
        return self.real.frequency(self, key)

    def curve(self, code, temp):
        return self.real.curve(self, code, temp)


def test_locate_skips_the_low_end_below_2g5(bench, monkeypatch):
    fake = FakeSweep(bench.vco, 2.2e9)
    monkeypatch.setattr(bench.vco, "TunedSweep", fake)
    vctrl, kvco = bench.locate(None, None, None, 3)
    assert vctrl == pytest.approx(1.4, abs=0.005) and kvco == pytest.approx(1.5e9, rel=1e-6)
    assert 0.6 not in fake.ran and fake.ran[:2] == [1.2, 1.8]


def test_locate_runs_the_low_end_when_needed(bench, monkeypatch):
    fake = FakeSweep(bench.vco, 2.6e9)
    monkeypatch.setattr(bench.vco, "TunedSweep", fake)
    vctrl, _ = bench.locate(None, None, None, 3)
    assert 0.6 in fake.ran and vctrl == pytest.approx(1.2 - 0.1 / 1.5, abs=0.005)
    monkeypatch.undo()
    fake = FakeSweep(bench.vco, 2.2e9, failed=(1.2,))
    monkeypatch.setattr(bench.vco, "TunedSweep", fake)
    vctrl, _ = bench.locate(None, None, None, 3)
    assert 0.6 in fake.ran and vctrl == pytest.approx(1.4, abs=0.005)


def test_locate_fails_when_2g5_is_out_of_reach(bench, monkeypatch):
    fake = FakeSweep(bench.vco, 1.0e9)
    monkeypatch.setattr(bench.vco, "TunedSweep", fake)
    with pytest.raises(bench.vco.BenchError):
        bench.locate(None, None, None, 3)


def test_locate_in_a_sample_starts_failed_points_from_the_cool_op(bench, monkeypatch):
    fake = FakeSweep(bench.vco, 2.2e9)
    monkeypatch.setattr(bench.vco, "TunedSweep", fake)
    bench.locate(None, None, None, 3)
    assert fake.cool_first is False
    bench.locate(None, None, None, 3, sample=True)
    assert fake.cool_first is True
