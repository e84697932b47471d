import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def bench(bench_script):
    return bench_script("loop")


MEASURED = {
    "kvco": (1.5e9, 2.5e9),
    "pump": (33e-6, 32e-6),
    "filter": (4.7e3, 120e-12, 4.8e-12, 1e-4),
    "gain": 60e-6,
    "v2i": 20e6,
}


def test_fitted_loop_takes_each_measurement_in_its_place(bench):
    model = bench.fitted_loop(MEASURED)
    # the detector and pump act with the gain near lock, not the DC current
    assert (model.kvco, model.icp_up, model.icp_down) == (1.5e9, 60e-6, 60e-6)
    assert (model.rz, model.c1, model.c2, model.v2i_pole) == (4.7e3, 120e-12, 4.8e-12, 20e6)
    assert model.ratio == 32
    assert model.delay == pytest.approx(6.4e-9)
    assert bench.fitted_loop(MEASURED, 12.9e-9).delay == pytest.approx(6.45e-9)


def test_loop_description_names_the_gain_against_the_dc_current(bench):
    lines = bench.describe_loop(bench.fitted_loop(MEASURED), MEASURED, 1.4)
    assert "gain near lock 60.000 uA, 1.8462 times ICP (up 33.000 uA, down 32.000 uA)" in lines[1]


@pytest.mark.parametrize("missing", list(MEASURED))
def test_missing_measurement_fails_the_bench(bench, missing):
    found = {name: value for name, value in MEASURED.items() if name != missing}
    with pytest.raises(bench.BenchError, match=missing):
        bench.fitted_loop(found)


@pytest.mark.parametrize("name, value", [("kvco", (0.0, 2.5e9)), ("gain", math.nan), ("gain", -60e-6),
                                         ("filter", (4.7e3, -1e-12, 4.8e-12, 0.0)), ("v2i", "20e6")])
def test_garbled_measurement_fails_the_bench(bench, name, value):
    with pytest.raises(bench.BenchError):
        bench.fitted_loop({**MEASURED, name: value})


def test_marked_deck_echoes_its_name_last(bench):
    deck = bench.marked("* deck\n.control\nop\n.endc\n.end\n", "pump")
    assert deck == "* deck\n.control\nop\necho pump_done\n.endc\n.end\n"
    with pytest.raises(bench.BenchError):
        bench.marked("* deck\n.end\n", "pump")


def test_model_passes_fail_without_their_results(bench, tmp_path):
    found = {}
    header = CASES / "vco_header_slow.spice"
    passes = bench.model_passes(header, CASES / "vco_cells.spice", tmp_path, 3, lambda: 1.4, found, ["settle"])
    assert [item.name for item in passes] == ["kvco", "pump", "filter", "gain", "v2i"]
    assert all(item.needs == {"settle"} for item in passes)
    for item in passes:
        with pytest.raises(bench.BenchError, match=item.name):
            item.done()
    assert found == {}


def test_model_passes_measure_at_the_settled_control(bench, tmp_path):
    header = CASES / "vco_header_slow.spice"
    passes = {item.name: item for item in bench.model_passes(header, CASES / "vco_cells.spice", tmp_path, 3, lambda: 1.3982, {}, [])}
    sweep = passes["kvco"].build()
    assert ".param vctrl=1.3482" in sweep
    assert "alterparam vctrl=1.4482" in sweep and "alterparam vctrl=1.3982" in sweep
    assert sweep.rstrip().endswith("echo kvco_done\n.endc\n.end")
    assert "alter vz dc=1.3982" in passes["filter"].build()
    assert "Vctrl vctrl 0 dc 1.3982 ac 1" in passes["v2i"].build()


def test_kvco_pass_runs_failed_points_again_through_the_vco_bench(bench, tmp_path, monkeypatch):
    header = CASES / "vco_header_slow.spice"
    found, seen = {}, {}
    passes = bench.model_passes(header, CASES / "vco_cells.spice", tmp_path, 3, lambda: 1.4, found, [])
    kvco = passes[0]
    assert kvco.own_log
    (tmp_path / "kvco.log").write_text("op failed\nsweep_done_0\nsweep_done_1\nsweep_done_2\n")
    kvco.exit_code = 0

    def collect(sweep, keys, exit_code, text, log):
        seen["collected"] = (exit_code, text.split()[0])
        sweep.results.update({keys[0]: bench.vco.BenchError("op failed"), keys[1]: 2.5e9, keys[2]: 2.65e9})

    def recover(sweep, keys):
        seen["recovered"] = [key for key in keys if isinstance(sweep.results[key], Exception)]
        sweep.results[keys[0]] = 2.35e9

    monkeypatch.setattr(bench.vco.Sweep, "collect", collect)
    monkeypatch.setattr(bench.vco.Sweep, "recover", recover)
    kvco.done()
    assert seen["collected"] == (0, "op")
    assert [key[2] for key in seen["recovered"]] == [pytest.approx(1.35)]
    gain, ring = found["kvco"]
    assert gain == pytest.approx(3e9) and ring == 2.5e9


def test_kvco_pass_fails_when_a_point_stays_unsolved(bench, tmp_path, monkeypatch):
    header = CASES / "vco_header_slow.spice"
    passes = bench.model_passes(header, CASES / "vco_cells.spice", tmp_path, 3, lambda: 1.4, {}, [])
    (tmp_path / "kvco.log").write_text("sweep_done_0\n")

    def collect(sweep, keys, exit_code, text, log):
        sweep.results.update({key: bench.vco.BenchError("op failed") for key in keys})

    monkeypatch.setattr(bench.vco.Sweep, "collect", collect)
    monkeypatch.setattr(bench.vco.Sweep, "recover", lambda sweep, keys: None)
    with pytest.raises(bench.BenchError, match="kvco"):
        passes[0].done()


# START IN LOCK
def locked_edges(bench, period_error=0.0, offset=0.0, count=11):
    tref = bench.TREF
    ref = [10e-9 + k * tref for k in range(count)]
    fb = [ref[0] + offset + k * (tref + period_error) for k in range(count)]
    return ref, fb


def test_run_in_lock_passes(bench):
    bench.started_in_lock(*locked_edges(bench))
    bench.started_in_lock(*locked_edges(bench, period_error=0.4e-9, offset=-0.4e-9))


@pytest.mark.parametrize("period_error, offset", [(0.6e-9, 0.0), (-0.6e-9, 0.0), (0.0, 0.6e-9), (0.0, -0.6e-9),
                                                  (1.85e-9, 0.0)])
def test_run_out_of_lock_is_refused(bench, period_error, offset):
    with pytest.raises(bench.NotInLock):
        bench.started_in_lock(*locked_edges(bench, period_error, offset))


def test_short_or_garbled_run_is_refused(bench):
    with pytest.raises(bench.NotInLock):
        bench.started_in_lock(*locked_edges(bench, count=10))
    ref, fb = locked_edges(bench)
    fb[3] = math.nan
    with pytest.raises(bench.BenchError) as raised:
        bench.started_in_lock(ref, fb)
    assert not isinstance(raised.value, bench.NotInLock)


# HELD IN LOCK
def test_held_run_passes_and_gives_its_worst_signed(bench):
    tref = 12.81e-9
    ref = [20e-9 + k * tref for k in range(11)]
    fb = [r + e * 1e-12 for r, e in zip(ref, [0, 1, 2.5, 4, 5, 5.5, 5, 3.5, 1.6, -0.3, -2.2])]
    period, phase = bench.held_in_lock(ref, fb, tref)
    assert period == pytest.approx(-1.9e-12) and phase == pytest.approx(5.5e-12)
    mirrored = [2 * r - f for r, f in zip(ref, fb)]
    period, phase = bench.held_in_lock(ref, mirrored, tref)
    assert period == pytest.approx(1.9e-12) and phase == pytest.approx(-5.5e-12)
    # one edge 3 ps early leaves every edge within 10 ps but two periods 3 ps off
    fb = [r + 1e-12 for r in ref]
    fb[4] -= 3e-12
    with pytest.raises(bench.NotInLock, match="period is -3.00 ps"):
        bench.held_in_lock(ref, fb, tref)


@pytest.mark.parametrize("errors, what", [([0, 1.8, 3.6, 5.4, 7.2, 9, 10.5, 10, 9, 8, 7], "edge"),
                                          ([0, -1, -3, -5.5, -7, -8, -9, -9.5, -10, -10.5, -10], "period"),
                                          ([0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 2.1], "period")])
def test_held_run_out_of_lock_is_refused(bench, errors, what):
    tref = 12.8e-9
    ref = [5e-9 + k * tref for k in range(11)]
    fb = [r + e * 1e-12 for r, e in zip(ref, errors)]
    with pytest.raises(bench.NotInLock, match=what):
        bench.held_in_lock(ref, fb, tref)


def test_held_run_is_judged_from_its_static_phase(bench):
    tref = 12.8e-9
    ref = [5e-9 + k * tref for k in range(11)]
    fb = [r + e * 1e-12 for r, e in zip(ref, [-18, -19.9, -19.5, -19, -18.7, -18.5, -18.5, -18.6, -18.8, -19.1, -19.6])]
    period, phase = bench.held_in_lock(ref, fb, tref, -19.1e-12)
    assert period == pytest.approx(-1.9e-12) and phase == pytest.approx(1.1e-12)
    with pytest.raises(bench.NotInLock, match="static phase"):
        bench.held_in_lock(ref, fb, tref)
    with pytest.raises(bench.NotInLock, match="static phase"):
        bench.held_in_lock(ref, fb, tref, 19.1e-12)


def test_held_run_short_or_garbled_is_refused(bench):
    tref = 12.8e-9
    ref = [5e-9 + k * tref for k in range(11)]
    with pytest.raises(bench.NotInLock):
        bench.held_in_lock(ref, ref[:10], tref)
    broken = list(ref)
    broken[5] = math.nan
    with pytest.raises(bench.BenchError) as raised:
        bench.held_in_lock(ref, broken, tref)
    assert not isinstance(raised.value, bench.NotInLock)


# SETTLING OF THE HELD RING
def settling_edges(first, count, base, step, tau):
    edges = [first]
    for _ in range(count):
        middle = edges[-1] + base / 2
        edges.append(edges[-1] + base + step * math.exp(-middle / tau))
    return edges


def test_predicted_periods_follow_the_settling_curve(bench):
    fb = settling_edges(3e-9, 15, 12.82e-9, 10e-12, 70e-9)
    ahead, tau = bench.predicted_periods(fb, 40e-9, 10)
    assert tau == pytest.approx(70e-9, rel=0.03)
    expected = [12.82e-9 + 10e-12 * math.exp(-(fb[-1] + (k + 0.5) * 12.82e-9) / 70e-9) for k in range(10)]
    assert ahead == pytest.approx(expected, abs=0.02e-12)
    # a ring that speeds up instead: the sign of the drift is kept
    falling = settling_edges(3e-9, 15, 12.82e-9, -10e-12, 70e-9)
    ahead_falling, _ = bench.predicted_periods(falling, 40e-9, 10)
    assert all(a > b for a, b in zip(ahead, ahead_falling))
    assert ahead_falling[0] < 12.82e-9 < ahead[0]


def test_predicted_periods_refuse_too_few_or_garbled_edges(bench):
    fb = settling_edges(3e-9, 15, 12.82e-9, 10e-12, 70e-9)
    with pytest.raises(bench.BenchError, match="fewer than four"):
        bench.predicted_periods(fb[:5], 40e-9, 10)
    with pytest.raises(bench.BenchError):
        bench.predicted_periods(fb[:8] + [math.nan] + fb[9:], 40e-9, 10)
    with pytest.raises(bench.BenchError):
        bench.predicted_periods(list(reversed(fb)), 40e-9, 10)


# VCTRL OF THE HOLD
def test_hold_control_inverts_the_fit(bench):
    volts = [1.0, 1.25, 1.5, 1.75]
    currents = [0.15e-3, 0.19e-3, 0.23e-3, 0.27e-3]  # 0.16 mA a volt
    points = [(c, (0.4 + 9.0 * c * 1e3) * 1e9) for c in currents]  # 2.5 GHz at 0.2333 mA
    assert bench.hold_control(points, volts) == pytest.approx(1.0 + (0.7 / 3 - 0.15) / 0.16, abs=1e-6)
    assert bench.hold_control(list(reversed(points)), list(reversed(volts))) == pytest.approx(
        bench.hold_control(points, volts))
    with pytest.raises(bench.BenchError, match="once inside"):
        bench.hold_control(points, volts, 3.5e9)
    with pytest.raises(bench.BenchError):
        bench.hold_control(points[:3], volts)
    with pytest.raises(bench.BenchError):
        bench.hold_control(points, list(reversed(volts)))


# PROGRESS LINES
def test_progress_line_names_pass_minutes_and_figure(bench):
    assert bench.progress("settle", 253.1, "VCTRL 1.4002 V") == "# loop settle 4.2 min: VCTRL 1.4002 V"
    assert bench.progress("pump", 1.3) == "# loop pump 0.0 min"


def test_unread_figure_is_named_and_does_not_stop_the_bench(bench):
    def garbled():
        raise ValueError("fewer than two FB edges")

    item = bench.Pass("xtor_plain", [], lambda: "", said=garbled)
    assert bench.said(item) == "figure not read (fewer than two FB edges)"
    assert bench.said(bench.Pass("filter", [], lambda: "")) == ""
    assert bench.said(bench.Pass("kvco", [], lambda: "", said=lambda: "KVCO 1.5111 GHz/V")) == "KVCO 1.5111 GHz/V"


def test_restart_run_keeps_only_its_written_vectors(bench):
    lines = bench.control("xtor_plain", "tran 8e-12 1e-7 0 8e-12", ["v(fb)", "i(vdda)"], saved=True)
    assert lines.index("save v(fb) i(vdda)") < lines.index("tran 8e-12 1e-7 0 8e-12")
    assert not any(line.startswith("save") for line in bench.control("xtor_start", "tran 4e-12 1e-7", ["v(fb)"]))


def test_bias_pass_on_the_schematic_starts_from_the_guesses(bench, tmp_path):
    header = CASES / "vco_header_slow.spice"
    passes = bench.bias_passes(header, CASES / "vco_cells.spice", tmp_path, "bias", lambda: (3, None, 1.4, 0.0),
                               ["settle"], None, None)
    assert [item.name for item in passes] == ["bias"]
    deck = passes[0].build()
    assert "cells_cool" not in deck and "echo bias_done" in deck


def test_bias_pass_on_the_flat_block_starts_cool(bench, tmp_path):
    header = CASES / "vco_header_slow.spice"
    passes = bench.bias_passes(header, CASES / "vco_core_flat.spice", tmp_path, "bias", lambda: (3, None, 1.4, 0.0),
                               ["settle"], None, None)
    assert [(item.name, item.needs) for item in passes] == [("bias_cool", {"settle"}), ("bias", {"bias_cool"})]
    cool = passes[0].build()
    assert "cells_cool.spice" in cool and "write bias_cool.raw all" in cool and "echo bias_cool_done" in cool

    # no cool state yet: the warm deck cannot be built
    with pytest.raises(bench.BenchError, match="self-heating off"):
        passes[1].build()

    (tmp_path / "bias_cool.raw").write_text(
        "Title: op\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
        "Variables:\n\t0\tv(vctrl)\tvoltage\n\t1\tv(xvco.vbp)\tvoltage\nValues:\n 0\t1.4\n\t2.0625\n")
    warm = passes[1].build()
    assert "cells_cool" not in warm and "write bias_op.raw all" in warm and "dc vctrl" not in warm
    assert "v(xvco.vbp)=2.0625" in warm and "echo bias_done" in warm
