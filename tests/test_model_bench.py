import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def bench(bench_script):
    return bench_script("model")


def test_bench_imports_the_model_package(bench):
    assert bench.Loop.__module__ == "model.loop"


def test_pump_deck_holds_each_state_with_complements(bench):
    deck = bench.pump_deck(CASES / "vco_header_slow.spice", CASES / "vco_header_slow.spice")
    levels = {}
    for line in deck.splitlines():
        found = re.fullmatch(r"alter v(up|upb|dn|dnb|preset) dc=(\S+)", line)
        if found:
            levels[found[1]] = float(found[2])
        if line.startswith("wrdata pump_"):
            state = line.split()[1][len("pump_"):-len(".dat")]
            up, down, preset = bench.PUMP_STATES[state]
            assert levels == {"up": 2.375 * up, "upb": 2.375 * (1 - up), "dn": 2.375 * down,
                              "dnb": 2.375 * (1 - down), "preset": 2.375 * preset}
    assert [state for state in bench.PUMP_STATES] == ["idle", "up", "down", "preset"]
    assert bench.PUMP_STATES["up"] == (1, 0, 0) and bench.PUMP_STATES["down"] == (0, 1, 0)
    assert bench.PUMP_STATES["preset"] == (0, 0, 1)


def test_preset_fit_from_the_pump_files(bench, tmp_path):
    volts = [0.4 + 0.01 * k for k in range(161)]
    for state, current in (("idle", lambda v: -v / 1e9), ("preset", lambda v: -v / 1e9 + (1.47 - v) / 3e3)):
        lines = ["v-sweep i(vctrl)"] + [f"{v:.6g} {current(v):.9g}" for v in volts]
        (tmp_path / f"pump_{state}.dat").write_text("\n".join(lines) + "\n")
    vpre, rout = bench.read_preset(tmp_path)
    assert vpre == pytest.approx(1.47, abs=1e-6) and rout == pytest.approx(3e3, rel=1e-6)


def test_filter_deck_has_no_shunt(bench):
    # a 1 Gohm shunt on every node moved the filter's real part at 1 kHz from 4.3 to 14 kohm
    deck = bench.filter_deck(CASES / "vco_header_slow.spice", CASES / "vco_header_slow.spice", [0.8, 1.6])
    assert "rshunt" not in deck
    assert deck.count("alter vz dc=") == 2


def test_references_of_the_two_points(bench):
    assert {name: frequency / bench.RATIO for name, frequency in bench.OUTPUTS.items()} == \
        {"1g6": pytest.approx(50e6), "2g8": pytest.approx(87.5e6)}


# A POINT BEYOND THE WINDOW
def fake_blocks(bench, monkeypatch, tmp_path, low_point):
    for name, value in (("SIGNOFF_HEADER", CASES / "vco_header_slow.spice"),
                        ("SIGNOFF_NETLIST", CASES / "vco_header_slow.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "fast"), ("SIGNOFF_TEMP", "-40")):
        monkeypatch.setenv(name, str(value))

    class Sweep:
        def curve(self, code, temp):
            return {0.6: 1.627e9, 1.2: 2.2e9, 1.8: 2.861e9}

    monkeypatch.setattr(bench.capture, "capture", lambda *args: type("Sensed", (), {"code": 1})())
    monkeypatch.setattr(bench, "tuning", lambda *args: ({"1g6": low_point, "2g8": (1.76, 1.54e9)}, Sweep()))
    monkeypatch.setattr(bench, "measure_pump", lambda header, netlist, folder, controls: [(36.4e-6, 36.4e-6)])
    monkeypatch.setattr(bench, "measure_gain", lambda header, netlist, folder, controls:
                        [{"kpd": 40.04e-6, "offset": -2.5e-12, "reset": 187e-12}])
    monkeypatch.setattr(bench, "read_preset", lambda folder: (1.47, 2.1e3))
    monkeypatch.setattr(bench, "measure_filter",
                        lambda header, netlist, folder, controls: [(4.18e3, 108e-12, 4.35e-12, 1e-4)])
    monkeypatch.setattr(bench.v2i, "v2i_response", lambda *args: {"pole_mhz": 43.4, "peaking_db": 0.1,
                                                                 "bandwidth_mhz": 60.0})
    monkeypatch.setattr(bench, "divider_delays", lambda *args: {"fb_delay_ps": 747.1, "vco8_delay_ps": 556.8})
    monkeypatch.setattr(bench.ringlag, "measure_lag", lambda *args: {"start_hz": 2.8e9, "change_hz": 0.1e9,
                                                                    "undershoot": 0.2, "tau": 6e-9})
    monkeypatch.setattr(bench.jitter, "report", lambda *args: [])
    monkeypatch.setattr(bench.rnm_loop, "loop_figures",
                        lambda record, folder: {"lock_us": 7.5, "lor_periods": 4.12, "relock_us": 3.74})


def test_point_beyond_the_window_leaves_its_figures_out(bench, monkeypatch, tmp_path, capsys):
    fake_blocks(bench, monkeypatch, tmp_path,
                bench.vco.OutsideWindow("1.6 GHz lies outside 1.627 to 2.861 GHz (VCTRL 0.6 to 1.8 V)"))
    assert bench.main() == 0
    printed = capsys.readouterr().out
    assert "tuning at 1g6: no figure" in printed
    assert "bw_2g8_mhz = " in printed and "lor_periods = 4.12" in printed
    assert "vco8_delay_2g8_ps = 556.8" in printed and "detector_gain_2g8 = 1.1" in printed
    assert "vpre_v = 1.47" in printed and "buffer_rout_kohm = 2.1" in printed
    assert "detector_offset_2g8_ps = -2.5" in printed and "reset_width_2g8_ps = 187" in printed
    assert "bw_1g6_mhz" not in printed and "missing" not in printed


def test_case_that_failed_its_scenario_leaves_its_figure_out(bench, monkeypatch, tmp_path, capsys):
    fake_blocks(bench, monkeypatch, tmp_path, (0.7, 1.66e9))
    missed = bench.rnm_loop.CaseFailed("case rnm_long_loss failed: no LOCK within 20 us of REF's return")
    monkeypatch.setattr(bench.rnm_loop, "loop_figures",
                        lambda record, folder: {"lock_us": 7.5, "lor_periods": 4.12, "relock_us": missed})
    assert bench.main() == 0
    printed = capsys.readouterr().out
    assert "relock_us: no figure, case rnm_long_loss failed" in printed
    assert "relock_us =" not in printed and "lock_us = 7.5" in printed and "lor_periods = 4.12" in printed
    assert "bw_1g6_mhz = " in printed and "missing" not in printed


def test_real_number_loop_that_failed_to_run_fails_the_bench(bench, monkeypatch, tmp_path, capsys):
    fake_blocks(bench, monkeypatch, tmp_path, (0.7, 1.66e9))

    def broken(record, folder):
        raise bench.rnm_loop.LoopError("case rnm_lock_78m125: no DONE line, the run ended early")
    monkeypatch.setattr(bench.rnm_loop, "loop_figures", broken)
    assert bench.main() == 1
    printed = capsys.readouterr().out
    assert "missing: real-number loop" in printed and "lock_us =" not in printed


def test_temperature_end_runs_the_loop_model_alone(bench, monkeypatch, tmp_path, capsys):
    end = tmp_path / "fast_temp_125"
    fake_blocks(bench, monkeypatch, end, (0.7, 1.66e9))
    monkeypatch.setenv("SIGNOFF_TEMP", "125")

    def refused(*args):
        raise AssertionError("run at a temperature end")
    for module, name in ((bench, "divider_delays"), (bench.jitter, "report"), (bench.rnm_loop, "loop_figures")):
        monkeypatch.setattr(module, name, refused)
    assert bench.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    # the fakes hold one point, the first
    assert {"bw_1g6_mhz", "pm_1g6_deg", "detector_gain_1g6", "ring_tau_1g6_ns"} <= set(figures)
    assert "lock_us" not in figures and "fb_delay_2g8_ps" not in figures


def test_corner_s_own_temperature_in_a_temperature_end_folder_is_an_end(bench, monkeypatch, tmp_path, capsys):
    fake_blocks(bench, monkeypatch, tmp_path / "fast_temp_-40", (0.7, 1.66e9))
    monkeypatch.setattr(bench.rnm_loop, "loop_figures", lambda *args: pytest.fail("real-number loop ran"))
    assert bench.main() == 0
    assert "temperature end:" in capsys.readouterr().out


@pytest.mark.parametrize("temp", [None, "hot"])
def test_bench_without_a_temperature_stops(bench, monkeypatch, tmp_path, temp):
    fake_blocks(bench, monkeypatch, tmp_path, (0.7, 1.66e9))
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP")
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
    with pytest.raises(SystemExit):
        bench.main()


def test_point_that_failed_to_run_fails_the_bench(bench, monkeypatch, tmp_path, capsys):
    fake_blocks(bench, monkeypatch, tmp_path, bench.vco.BenchError("operating point failed"))
    assert bench.main() == 1
    printed = capsys.readouterr().out
    assert "missing: tuning at 1g6" in printed and "bw_1g6_mhz" not in printed


# DETECTOR GAIN
def test_gain_is_the_charge_slope_at_each_point(bench):
    text = "charge_0_m = -2.309e-16 from= 1.14e-08 to= 2.42e-08\ncharge_0_p = 9.7458e-16\n" \
           "charge_1_p = 2.0e-16\ncharge_1_m = -4.0e-16\n"
    first, second = bench.read_gain(text, 2)
    assert first == pytest.approx((9.7458e-16 + 2.309e-16) / 20e-12)
    assert second == pytest.approx(6.0e-16 / 20e-12)


def test_offset_and_reset_width_of_each_point(bench):
    # REF leading 10 ps gives +9 fC and FB leading 10 ps -11 fC, so the charge is zero with REF 1 ps ahead
    text = "charge_0_m = -1.1e-14\ncharge_0_p = 9e-15\nwidth_dn_0_p = 1.9e-10\nwidth_up_0_m = 2.1e-10\n" \
           "width_up_0_p = 2.0e-10\nwidth_dn_0_m = 2.2e-10\n"
    found, = bench.read_detector(text, 1)
    assert found["kpd"] == pytest.approx(1e-3)
    assert found["offset"] == pytest.approx(1e-12)
    assert found["reset"] == pytest.approx(200e-12)
    swapped = text.replace("-1.1e-14", "-9e-15").replace("= 9e-15", "= 1.1e-14")
    assert bench.read_detector(swapped, 1)[0]["offset"] == pytest.approx(-1e-12)


def test_detector_without_its_widths_or_with_a_falling_charge_fails(bench):
    with pytest.raises(bench.FitError, match="width_up_0_m"):
        bench.read_detector("charge_0_m = -1e-14\ncharge_0_p = 1e-14\nwidth_dn_0_p = 2e-10\n", 1)
    with pytest.raises(bench.FitError, match="falls"):
        bench.read_detector("charge_0_m = 1e-14\ncharge_0_p = -1e-14\nwidth_dn_0_p = 2e-10\n"
                            "width_up_0_m = 2e-10\n", 1)
    with pytest.raises(bench.FitError):
        bench.read_detector("charge_0_m = -1e-14\ncharge_0_p = 1e-14\nwidth_dn_0_p = 2e-10\n"
                            "width_up_0_m = failed\n", 1)


def test_gain_with_a_missing_charge_fails(bench):
    with pytest.raises(bench.FitError, match="charge_1_m"):
        bench.read_gain("charge_0_m = -1e-16\ncharge_0_p = 1e-16\ncharge_1_p = 1e-16\n", 2)


def test_gain_with_a_garbled_charge_fails(bench):
    with pytest.raises(bench.FitError):
        bench.read_gain("charge_0_m = nan?\ncharge_0_p = 1e-16\n", 1)
    with pytest.raises(bench.FitError):
        bench.read_gain("charge_0_m = nan\ncharge_0_p = 1e-16\n", 1)


def test_gain_deck_moves_fb_either_side_of_ref(bench):
    deck = bench.gain_deck(CASES / "vco_header_slow.spice", CASES / "vco_header_slow.spice", [0.72, 1.55])
    assert "pulse(0 {vdd_lv} 4.99e-09 " in deck and "pulse(0 {vdd_lv} 5.01e-09 " in deck
    assert "vc_0_m vc_0_m 0 0.72" in deck and "vc_1_p vc_1_p 0 1.55" in deck
    assert deck.count(" cp\n") == 4 and deck.count("lvlshift\n") == 8
    assert "meas tran width_dn_1_p trig v(dn_1_p) val=0.57 rise=2 targ v(dn_1_p) val=0.57 fall=2" in deck


# TUNING RUNS
def test_run_length_follows_the_predicted_frequency(bench):
    step, stop = bench.run_length(2.5e9)
    # 50 steps a cycle at 2.75 GHz, and 12 cycles at 2.5 GHz are 4.8 ns
    assert step == pytest.approx(1 / (50 * 2.75e9), rel=1e-9)
    assert stop == pytest.approx(bench.vco.SKIP_TIME + 4.8e-9, rel=1e-9)
    low_step, low_stop = bench.run_length(1.25e9)
    assert low_step == pytest.approx(2 * step, rel=1e-9)
    assert low_stop == pytest.approx(bench.vco.SKIP_TIME + bench.vco.MEASURE_TIME, rel=1e-9)


def test_run_length_takes_the_step_of_the_highest_and_the_length_of_the_lowest(bench):
    for high, low in ((2.5e9, 2.0e9), (2.0e9, 2.5e9)):
        step, stop = bench.run_length(high, low)
        assert step == pytest.approx(1 / (50 * 2.75e9), rel=1e-9)
        assert stop == pytest.approx(bench.vco.SKIP_TIME + 6e-9, rel=1e-9)


def test_run_length_without_a_prediction_is_the_vco_bench_s(bench):
    assert bench.run_length(None) == (bench.vco.MAX_STEP, bench.vco.SKIP_TIME + bench.vco.MEASURE_TIME)


@pytest.mark.parametrize("predicted", [0.0, -2.5e9, float("nan"), float("inf"), "2.5e9"])
def test_run_length_of_a_garbled_prediction_fails(bench, predicted):
    with pytest.raises(bench.vco.BenchError):
        bench.run_length(predicted)
    with pytest.raises(bench.vco.BenchError):
        bench.run_length(2.5e9, predicted)


def test_prediction_interpolates_the_measured_curve(bench, tmp_path):
    sweep = bench.TunedSweep(CASES / "vco_header_slow.spice", CASES / "vco_header_slow.spice", tmp_path)
    key = bench.vco.point_key
    sweep.results.update({key(3, None, 0.6): 1.4e9, key(3, None, 1.2): 2.2e9, key(3, None, 1.8): RuntimeError()})
    assert sweep.predicted(key(3, None, 0.9)) == pytest.approx(1.8e9, rel=1e-9)
    assert sweep.predicted(key(3, None, 1.5)) is None  # beyond the measured points
    assert sweep.predicted(key(3, None, 0.9, 0.05)) is None  # a moved supply
    assert sweep.predicted(key(4, None, 0.9)) is None  # another code


def test_each_point_runs_at_its_own_step(bench, tmp_path, monkeypatch):
    sweep = bench.TunedSweep(CASES / "vco_header_slow.spice", CASES / "vco_header_slow.spice", tmp_path)
    key = bench.vco.point_key
    sweep.results.update({key(3, None, 0.6): 1.4e9, key(3, None, 1.8): 3.2e9})
    seen = {}

    def run(self, keys):
        for one in keys:
            seen[one] = (self.max_step, self.stop)

    monkeypatch.setattr(bench.vco.Sweep, "run", run)
    sweep.run([key(3, None, 1.7), key(3, None, 0.7), key(3, None, 1.6), key(3, None, 0.7, 0.05)])
    assert seen[key(3, None, 0.7)] == bench.run_length(1.4e9 + 1.8e9 / 12)
    # the two points 0.1 V apart share one step and length
    assert seen[key(3, None, 1.7)] == seen[key(3, None, 1.6)] == bench.run_length(3.2e9 - 1.8e9 / 12, 3.2e9 - 3.6e9 / 12)
    assert seen[key(3, None, 0.7, 0.05)] == bench.run_length(None)
    assert (sweep.max_step, sweep.stop) == (bench.vco.MAX_STEP, bench.vco.SKIP_TIME + bench.vco.MEASURE_TIME)


def test_a_point_beyond_the_curve_keeps_its_neighbour_at_the_vco_bench_s_step(bench, tmp_path, monkeypatch):
    sweep = bench.TunedSweep(CASES / "vco_header_slow.spice", CASES / "vco_header_slow.spice", tmp_path)
    key = bench.vco.point_key
    sweep.results.update({key(1, None, 0.6): 1.6e9, key(1, None, 1.8): 2.86e9})
    seen = {}

    def run(self, keys):
        for one in keys:
            seen[one] = (self.max_step, self.stop)

    monkeypatch.setattr(bench.vco.Sweep, "run", run)
    sweep.run([key(1, None, 1.76), key(1, None, 1.81)])
    assert seen[key(1, None, 1.76)] == seen[key(1, None, 1.81)] == bench.run_length(None)


# LOOP NEAR LOCK
def printed_figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_loop_near_lock_takes_the_gain_and_the_lag_apart_and_together(bench, monkeypatch, tmp_path, capsys):
    fake_blocks(bench, monkeypatch, tmp_path, bench.vco.OutsideWindow("1.6 GHz lies outside the window"))
    assert bench.main() == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["ring_tau_2g8_ns"] == pytest.approx(6.0) and figures["ring_undershoot_2g8"] == pytest.approx(0.2)
    # the model's own figures are those of the loop in lock, with both
    assert figures["bw_2g8_mhz"] == figures["bw_2g8_lock_mhz"]
    assert figures["pm_2g8_deg"] == figures["pm_2g8_lock_deg"]
    # a gain 1.1 times the DC current raises the bandwidth, and the lag alone leaves it near and cuts the margin
    assert figures["bw_2g8_gain_mhz"] > figures["bw_2g8_dc_mhz"]
    assert figures["pm_2g8_lag_deg"] < figures["pm_2g8_dc_deg"]
    assert figures["pm_2g8_lock_deg"] < figures["pm_2g8_gain_deg"]
    assert figures["bw_2g8_lock_mhz"] > figures["bw_2g8_lag_mhz"]
    assert "bw_1g6_lock_mhz" not in figures


def test_failed_detector_gain_leaves_the_model_without_figures(bench, monkeypatch, tmp_path, capsys):
    fake_blocks(bench, monkeypatch, tmp_path, bench.vco.OutsideWindow("1.6 GHz lies outside the window"))

    def failed(*args):
        raise bench.FitError("the gain deck gave no charge_0_p")

    monkeypatch.setattr(bench, "measure_gain", failed)
    assert bench.main() == 1
    printed = capsys.readouterr().out
    assert "missing: detector gain" in printed
    assert "bw_2g8_mhz" not in printed and "bw_2g8_dc_mhz" not in printed


def test_failed_ring_lag_fails_the_bench(bench, monkeypatch, tmp_path, capsys):
    fake_blocks(bench, monkeypatch, tmp_path, bench.vco.OutsideWindow("1.6 GHz lies outside the window"))

    def failed(*args):
        raise bench.ringlag.LagError("the tap has no whole cycle")

    monkeypatch.setattr(bench.ringlag, "measure_lag", failed)
    assert bench.main() == 1
    printed = capsys.readouterr().out
    assert "missing: ring lag at 2g8" in printed and "bw_2g8_lock_mhz" not in printed
