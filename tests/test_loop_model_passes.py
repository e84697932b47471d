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
    "v2i": 20e6,
}


def test_fitted_loop_takes_each_measurement_in_its_place(bench):
    model = bench.fitted_loop(MEASURED)
    assert (model.kvco, model.icp_up, model.icp_down) == (1.5e9, 33e-6, 32e-6)
    assert (model.rz, model.c1, model.c2, model.v2i_pole) == (4.7e3, 120e-12, 4.8e-12, 20e6)
    assert model.ratio == 32
    assert model.delay == pytest.approx(6.4e-9)


@pytest.mark.parametrize("missing", list(MEASURED))
def test_missing_measurement_fails_the_bench(bench, missing):
    found = {name: value for name, value in MEASURED.items() if name != missing}
    with pytest.raises(bench.BenchError, match=missing):
        bench.fitted_loop(found)


@pytest.mark.parametrize("name, value", [("kvco", (0.0, 2.5e9)), ("pump", (math.nan, 32e-6)),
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
