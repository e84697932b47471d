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


def check(build, scenario, delay=0.17, ref_period=12.8):
    done = subprocess.run(["vvp", "-n", str(build), f"+scenario={scenario}", f"+delay={delay}",
                           f"+ref_period={ref_period}"], capture_output=True, text=True)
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


def test_code_step_is_seen_through_the_gate_delay(build):
    assert check(build, "code_step")[0][0] == 0
    assert check(build, "code_step", delay=0.0)[0][0] == 1


@pytest.mark.parametrize("scenario, delay, ref_period", [("steady", -1.0, 12.8), ("steady", 0.17, 0.0),
                                                         ("garbled", 0.17, 12.8)])
def test_bad_input_stops_the_run(build, scenario, delay, ref_period):
    result, text = check(build, scenario, delay, ref_period)
    assert result is None and "FATAL" in text
