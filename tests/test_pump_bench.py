import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def bench(bench_script):
    return bench_script("pump")


def test_bench_takes_the_model_bench_pump_deck(bench):
    for name in ("measure_pump", "read_pump", "pump_deck"):
        assert getattr(bench.model_bench, name).__module__ == "model_bench"
    assert bench.measure_pump is bench.model_bench.measure_pump
    assert bench.read_pump is bench.model_bench.read_pump


def test_reads_up_and_down_at_the_bench_point(bench):
    assert bench.VCTRL == 1.4
    figures = bench.read_figures(CASES / "pump")
    assert figures["icp_up_ua"] == pytest.approx(33.0, rel=1e-6)
    assert figures["icp_down_ua"] == pytest.approx(30.0, rel=1e-6)


def test_swapped_up_and_down_fail(bench, tmp_path):
    shutil.copy(CASES / "pump" / "pump_idle.dat", tmp_path)
    shutil.copy(CASES / "pump" / "pump_up.dat", tmp_path / "pump_down.dat")
    shutil.copy(CASES / "pump" / "pump_down.dat", tmp_path / "pump_up.dat")
    with pytest.raises(bench.FitError, match="must source"):
        bench.read_figures(tmp_path)


def test_missing_pump_file_fails(bench, tmp_path):
    shutil.copy(CASES / "pump" / "pump_idle.dat", tmp_path)
    shutil.copy(CASES / "pump" / "pump_up.dat", tmp_path)
    with pytest.raises(bench.FAILURES, match="no such"):
        bench.read_figures(tmp_path)


def test_garbled_pump_file_fails(bench):
    with pytest.raises(bench.FAILURES, match="values under"):
        bench.read_figures(CASES / "pump_garbled")


def test_figures_take_exactly_one_point(bench):
    assert bench.figures([(33e-6, 30e-6)]) == {"icp_up_ua": pytest.approx(33.0), "icp_down_ua": pytest.approx(30.0)}
    with pytest.raises(bench.FitError):
        bench.figures([])
    with pytest.raises(bench.FitError):
        bench.figures([(33e-6, 30e-6), (31e-6, 29e-6)])


def test_failed_run_exits_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.5\n.param vdd_lv=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pump.py")], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pump bench failed" in result.stdout
    assert "icp_up_ua" not in result.stdout


def test_bench_without_environment_exits_non_zero(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pump.py")], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not set" in result.stderr
