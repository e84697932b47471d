import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider  # noqa: E402

RING = 2.5e9
STEP = 1e-12
STOP = 60e-9
SETTLE = 10e-9
DELAYS = {"q2": 40e-12, "q4": 60e-12, "q8": 70e-12, "q16": 80e-12, "q32": 90e-12}
FB_CONVERTER, VCO8_CONVERTER = 250e-12, 210e-12


def square(time, start, period):
    """+1 or -1, toggling every half period from start."""
    return np.where(np.floor((time - start) / (period / 2)) % 2 == 0, 1.0, -1.0)


def waves(swings=None, fb_ratio=32, vdd_lv=1.2):
    time = np.arange(0.0, STOP, STEP)
    columns = {"time": time, "v(tapp)": 0.2 * np.sin(2 * np.pi * RING * time)}
    columns["v(tapn)"] = -columns["v(tapp)"]
    start = 0.0
    for index, stage in enumerate(divider.STAGES):
        start += DELAYS[stage]
        level = square(time, start, 2 ** (index + 1) / RING)
        amplitude = (swings or {}).get(stage, 0.4)
        positive, negative = divider.stage_nodes(stage)
        columns[f"v({positive})"] = 2.0 + amplitude / 2 * level
        columns[f"v({negative})"] = 2.0 - amplitude / 2 * level
        if stage == "q8":
            columns["v(vco8)"] = vdd_lv * (square(time, start + VCO8_CONVERTER, 8 / RING) > 0)
    columns["v(fb)"] = vdd_lv * (square(time, start + FB_CONVERTER, fb_ratio / RING) > 0)
    return columns


def test_latency_is_the_sum_of_stage_delays():
    figures = divider.divider_figures(waves(), 1.2, SETTLE)
    assert figures["fb_delay_ps"] == pytest.approx(sum(DELAYS.values()) * 1e12 + 250, abs=1)
    assert figures["vco8_delay_ps"] == pytest.approx((40 + 60 + 70 + 210), abs=1)
    assert figures["ring_ghz"] == pytest.approx(2.5, rel=1e-4)


def test_counts_thirty_two_ring_cycles():
    figures = divider.divider_figures(waves(), 1.2, SETTLE)
    assert figures["divides_ok"] == 1
    assert figures["fb_counts"] and set(figures["fb_counts"]) == {32}
    assert set(figures["vco8_counts"]) == {8}


def test_wrong_ratio_fails_the_count():
    figures = divider.divider_figures(waves(fb_ratio=16), 1.2, SETTLE)
    assert figures["divides_ok"] == 0 and set(figures["fb_counts"]) == {16}


@pytest.mark.parametrize("small", ["q4", "q32"])
def test_smallest_swing_wherever_it_is(small):
    figures = divider.divider_figures(waves({small: 0.2, "q8": 0.3}), 1.2, SETTLE)
    assert figures["min_swing_mv"] == pytest.approx(200.0, rel=1e-3)
    assert figures[f"swing_{small}_mv"] == pytest.approx(200.0, rel=1e-3)
    assert figures["swing_q2_mv"] == pytest.approx(400.0, rel=1e-3)


def test_missing_output_fails():
    columns = waves()
    del columns["v(vco8)"]
    with pytest.raises(divider.DividerError, match="vco8"):
        divider.divider_figures(columns, 1.2, SETTLE)


def test_garbled_stage_fails():
    columns = waves()
    columns["v(xdiv.q16p)"][100] = np.nan
    with pytest.raises(divider.DividerError, match="q16p"):
        divider.divider_figures(columns, 1.2, SETTLE)


def test_stopped_divider_fails():
    columns = waves()
    columns["v(fb)"] = np.zeros_like(columns["time"])
    with pytest.raises(divider.DividerError):
        divider.divider_figures(columns, 1.2, SETTLE)


def test_converter_rise_and_fall_weigh_alike():
    time = np.arange(0.0, 20e-9, 1e-12)
    source = np.arange(1e-9, 19e-9, 1e-9)
    high = np.zeros_like(time, bool)
    for start in source[::2]:
        high |= (time >= start + 300e-12) & (time < start + 1e-9 + 100e-12)
    wave = 1.2 * high
    assert divider.converter_latency(source, time, wave, 0.6, 0.0) == pytest.approx(200e-12, abs=1e-12)
    # one more falling edge than rising edges leaves the mean where it was
    assert divider.converter_latency(source, time, wave, 0.6, 2e-9) == pytest.approx(200e-12, abs=1e-12)


def test_converter_without_edges_fails():
    time = np.arange(0.0, 20e-9, 1e-12)
    with pytest.raises(divider.DividerError):
        divider.converter_latency(np.arange(1e-9, 19e-9, 1e-9), time, np.zeros_like(time), 0.6, 0.0)


def test_count_needs_its_ring_cycles():
    figures = divider.divider_figures(waves(), 1.2, SETTLE, cycles=120)
    assert figures["divides_ok"] == 1
    with pytest.raises(divider.DividerError, match="ring cycles"):
        divider.divider_figures(waves(), 1.2, SETTLE, cycles=130)


def bench_deck(folder, gate=True):
    """The bench's sweep at 2.5 GHz for a counted run, and its deck at code 3 and 1.4 V."""
    header = divider.vco.ROOT / "tests" / "cases" / "vco_header_slow.spice"
    sweep = divider.Sweep(header, header.parent / "vco_cells.spice", folder, 2.5e9, divider.COUNT_CYCLES,
                          counted=True, gate=gate)
    return sweep, sweep.deck([divider.vco.point_key(3, None, 1.4)])


def test_deck_holds_the_divider_and_its_loads(tmp_path):
    sweep, deck = bench_deck(tmp_path)
    assert "Xdiv tapp tapn iztc fb vco8 vdda vddd 0 divider" in deck
    assert "div2_hbt" not in deck
    assert f"Cvco8 vco8 0 {divider.VCO8_LOAD:g}" in deck
    assert "v(xdiv.q32n)" in deck and "spice/divider.spice" in deck
    assert sweep.stop == pytest.approx(divider.vco.SKIP_TIME + (8 + 64) / 2.5e9)
    assert f"tran 1p {sweep.stop:.6g} 0 8e-12" in deck


def test_latency_run_keeps_its_length(tmp_path):
    header = divider.vco.ROOT / "tests" / "cases" / "vco_header_slow.spice"
    sweep = divider.Sweep(header, header, tmp_path, 2e9)
    assert sweep.stop == pytest.approx(divider.vco.SKIP_TIME + (8 + 48) / 2e9) and sweep.cycles == 0


# BENCH SUMMARY
def point(divides, swings, fb=900.0, vco8=650.0):
    result = {"divides_ok": divides, "fb_delay_ps": fb, "vco8_delay_ps": vco8, "min_swing_mv": min(swings),
              "clock_runs": 1, "clkout_min_pulse_ratio": 0.48, "ckv_low_v": 0.01, "ckv_high_v": 1.19}
    result.update({f"swing_{stage}_mv": swing for stage, swing in zip(divider.STAGES, swings)})
    return result


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_point(order):
    points = [("1g6", point(1, [150, 300, 310, 320, 330], fb=1100, vco8=820)),
              ("top", point(0, [580, 610, 650, 665, 666], fb=870, vco8=630))][::order]
    figures = divider.summary(dict(points))
    assert figures["divides_ok"] == 0
    assert figures["min_swing_mv"] == 150 and figures["max_swing_mv"] == 666
    assert figures["fb_delay_ps"] == 1100 and figures["vco8_delay_ps"] == 820


def test_summary_without_points_fails():
    with pytest.raises(divider.DividerError):
        divider.summary({})


class Curve:
    """A sweep whose ring runs at 1 GHz/V above 1.0 GHz at 0 V, through run() alone."""

    def __init__(self, offset=1.0e9):
        self.offset, self.results = offset, {}

    def run(self, keys):
        for key in keys:
            self.results[key] = self.offset + 1e9 * key[2]

    def curve(self, code, temp):
        return {key[2]: value for key, value in self.results.items()}


def test_points_at_both_range_ends_and_the_top():
    points, notes = divider.bench_points(Curve(), 3)
    assert [name for name, _, _ in points] == ["1g6", "2g8", "top"]
    assert points[0][1] == pytest.approx(0.6) and points[1][1] == pytest.approx(1.8)
    assert points[2] == ("top", 1.8, pytest.approx(2.8e9)) and not notes


def test_point_below_the_curve_is_left_to_the_range_rows():
    points, notes = divider.bench_points(Curve(offset=1.1e9), 1)
    assert [name for name, _, _ in points] == ["2g8", "top"]
    assert notes and "1g6" in notes[0]


def test_output_edges_on_ring_edges_count_once():
    ring = np.arange(0, 200) * 400e-12
    on_edges = ring[5::8] + 1e-18 * np.arange(len(ring[5::8])) * ((-1) ** np.arange(len(ring[5::8])))
    assert set(divider.cycles_between(ring, on_edges)) == {8}
    assert set(divider.cycles_between(ring, ring[3::32] + 199.9e-12)) == {32}


def test_a_missed_ring_edge_shows_in_the_count():
    ring = np.arange(0, 100) * 400e-12
    outputs = np.concatenate([ring[2:40:8], ring[43::8]]) + 100e-12
    counts = divider.cycles_between(ring, outputs)
    assert 9 in counts and counts.count(8) == len(counts) - 1


# CLOCK OUTPUT
def clock_waves(ckv_levels=(0.0, 1.2), clkout_duty=0.5, clkout_ratio=1, clkout_levels=(0.0, 1.2)):
    """The ring's tap with CKV and CLKOUT as squares at its rate, CLKOUT clkout_ratio times slower."""
    time = np.arange(0.0, 20e-9, STEP)
    columns = {"time": time, "v(tapp)": 0.2 * np.sin(2 * np.pi * RING * time)}
    columns["v(tapn)"] = -columns["v(tapp)"]
    phase = (time * RING + 0.3) % 1.0
    low, high = ckv_levels
    columns["v(clkv)"] = np.where(phase < 0.5, high, low)
    slow_phase = (time * RING / clkout_ratio + 0.1) % 1.0
    low, high = clkout_levels
    columns["v(clkout)"] = np.where(slow_phase < clkout_duty, high, low)
    return columns


def test_clock_runs_at_the_ring_rate():
    figures = divider.clock_figures(clock_waves(), 1.2, 2e-9)
    assert figures["clock_runs"] == 1
    assert figures["clkout_cycles"] == figures["ring_cycles"] > 40
    assert figures["clkout_min_pulse_ratio"] == pytest.approx(0.5, abs=0.01)
    assert (figures["ckv_low_v"], figures["ckv_high_v"]) == (0.0, 1.2)
    assert (figures["clkout_low_v"], figures["clkout_high_v"]) == (0.0, 1.2)


def test_short_pulse_is_the_smaller_of_high_and_low():
    high = divider.clock_figures(clock_waves(clkout_duty=0.3), 1.2, 2e-9)
    low = divider.clock_figures(clock_waves(clkout_duty=0.7), 1.2, 2e-9)
    assert high["clkout_min_pulse_ratio"] == pytest.approx(0.3, abs=0.01)
    assert low["clkout_min_pulse_ratio"] == pytest.approx(0.3, abs=0.01)


def test_half_rate_clkout_does_not_run():
    figures = divider.clock_figures(clock_waves(clkout_ratio=2), 1.2, 2e-9)
    assert figures["clock_runs"] == 0
    assert figures["clkout_cycles"] * 2 == pytest.approx(figures["ring_cycles"], abs=1)


def test_clkout_drifting_across_a_ring_edge_still_runs():
    columns = clock_waves()
    time = columns["time"]
    # CLKOUT's rise slides from 5 ps after the ring's rise to 5 ps before it over the run
    shift = 5e-12 - 10e-12 * time / time[-1]
    columns["v(clkout)"] = np.where(((time - shift) * RING) % 1.0 < 0.5, 1.2, 0.0)
    assert divider.clock_figures(columns, 1.2, 2e-9)["clock_runs"] == 1


def test_one_missing_clkout_pulse_does_not_run():
    columns = clock_waves()
    time = columns["time"]
    rise = divider.crossings(time, columns["v(clkout)"], 0.6, "rise")
    start = rise[rise > 10e-9][0]
    gap = (time >= start - STEP) & (time < start + 0.8 / RING)
    columns["v(clkout)"] = np.where(gap, 0.0, columns["v(clkout)"])
    figures = divider.clock_figures(columns, 1.2, 2e-9)
    assert figures["clock_runs"] == 0
    assert figures["clkout_cycles"] == figures["ring_cycles"] - 1


def test_weak_ckv_does_not_run():
    figures = divider.clock_figures(clock_waves(ckv_levels=(0.26, 0.69)), 1.2, 2e-9)
    assert figures["clock_runs"] == 0
    assert figures["ckv_swing_ratio"] == pytest.approx(0.43 / 1.2, rel=1e-6)


def test_clkout_short_of_a_rail_does_not_run():
    assert divider.clock_figures(clock_waves(clkout_levels=(0.0, 1.0)), 1.2, 2e-9)["clock_runs"] == 0
    assert divider.clock_figures(clock_waves(clkout_levels=(0.2, 1.2)), 1.2, 2e-9)["clock_runs"] == 0


def test_stopped_clkout_gives_no_pulse():
    columns = clock_waves()
    columns["v(clkout)"] = np.zeros_like(columns["time"])
    figures = divider.clock_figures(columns, 1.2, 2e-9)
    assert figures["clock_runs"] == 0 and figures["clkout_min_pulse_ratio"] == 0.0


def test_missing_or_garbled_clock_fails():
    columns = clock_waves()
    del columns["v(clkout)"]
    with pytest.raises(divider.DividerError, match="clkout"):
        divider.clock_figures(columns, 1.2, 2e-9)
    columns = clock_waves()
    columns["v(clkv)"][500] = np.nan
    with pytest.raises(divider.DividerError, match="clkv"):
        divider.clock_figures(columns, 1.2, 2e-9)


@pytest.mark.parametrize("order", [("1g6", "2g8"), ("2g8", "1g6")])
def test_summary_takes_the_worst_clock_point(order):
    good = {"divides_ok": 1, "min_swing_mv": 300.0, "fb_delay_ps": 500.0, "vco8_delay_ps": 300.0,
            "clock_runs": 1, "clkout_min_pulse_ratio": 0.48, "ckv_low_v": 0.01, "ckv_high_v": 1.19,
            **{f"swing_{stage}_mv": 300.0 for stage in divider.STAGES}}
    bad = {**good, "clock_runs": 0, "clkout_min_pulse_ratio": 0.35, "ckv_low_v": 0.26, "ckv_high_v": 0.69}
    results = dict(zip(order, (good, bad)))
    summary = divider.summary(results)
    assert summary["clock_runs"] == 0
    assert summary["clkout_min_pulse_ratio"] == 0.35
    assert (summary["ckv_low_v"], summary["ckv_high_v"]) == (0.26, 0.69)


def test_deck_holds_the_output_gate(tmp_path):
    _, deck = bench_deck(tmp_path)
    assert "Xgate clkv ckr outen byp rstn lor clkout vddd 0 outgate" in deck
    assert "Cgate clkv" not in deck
    assert "v(clkout)" in deck


def test_deck_without_the_gate_keeps_the_pin_load(tmp_path):
    _, deck = bench_deck(tmp_path, gate=False)
    assert "outgate" not in deck and "v(clkout)" not in deck
    assert f"Cgate clkv 0 {divider.vco.CLKV_LOAD:g}" in deck


def test_clock_summary_leaves_out_the_ring_top():
    good = point(1, [300] * 5)
    top = {key: value for key, value in good.items() if key not in ("clock_runs", "clkout_min_pulse_ratio")}
    summary = divider.summary({"2g8": good, divider.TOP: top})
    assert summary["clock_runs"] == 1 and summary["clkout_min_pulse_ratio"] == 0.48
    with pytest.raises(divider.DividerError, match="output range"):
        divider.summary({divider.TOP: top})


def test_sweep_without_the_gate_by_default(tmp_path):
    header = divider.vco.ROOT / "tests" / "cases" / "vco_header_slow.spice"
    sweep = divider.Sweep(header, header.parent / "vco_cells.spice", tmp_path, 2.5e9)
    assert not sweep.gate and "v(clkout)" not in sweep.vectors
