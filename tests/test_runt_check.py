import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "rnm" / "rnm_runt_check.sv", ROOT / "tests" / "cases" / "tb_runt_check.sv"]


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    binary = tmp_path_factory.mktemp("runt") / "runt.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)
    return binary


def check(build, scenario, tap="delayed", ref_period=12.8, gate=0.345):
    done = subprocess.run(["vvp", "-n", str(build), f"+scenario={scenario}", f"+tap={tap}",
                           f"+ref_period={ref_period}", f"+gate={gate}"], capture_output=True, text=True)
    found = re.search(r"RUNTS (\d+) WIDTH (\S+) PERIOD (\S+)", done.stdout)
    if found is None:
        return None, done.stdout
    return (int(found[1]), float(found[2]), float(found[3])), done.stdout


@pytest.mark.parametrize("scenario, runts", [("steady", 0), ("short_high", 1), ("near_high", 0), ("short_low", 1)])
def test_pulses_against_the_ring_period(build, scenario, runts):
    result, _ = check(build, scenario)
    assert result == (runts, pytest.approx(0.2), pytest.approx(0.4))


def test_shorter_period_is_taken_in_both_orders(build):
    assert check(build, "short_high", ref_period=0.3)[0] == (0, pytest.approx(0.2), pytest.approx(0.3))
    assert check(build, "short_high", ref_period=0.5)[0] == (1, pytest.approx(0.2), pytest.approx(0.4))


def test_half_cycles_either_side_of_a_code_step_are_no_runts(build):
    assert check(build, "code_step")[0] == (0, pytest.approx(0.2219), pytest.approx(0.4438))
    assert check(build, "code_step_up")[0] == (0, pytest.approx(0.2513), pytest.approx(0.5026))


def test_ckv_is_seen_through_the_gate_delay(build):
    assert check(build, "code_step", gate=1.0)[0][0] == 0
    assert check(build, "code_step", tap="direct", gate=1.0)[0][0] > 0


@pytest.mark.parametrize("scenario, ref_period", [("steady", 0.0), ("steady", -12.8), ("garbled", 12.8)])
def test_bad_input_stops_the_run(build, scenario, ref_period):
    result, text = check(build, scenario, ref_period=ref_period)
    assert result is None and "FATAL" in text
