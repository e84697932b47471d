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
        found = re.fullmatch(r"alter v(up|upb|dn|dnb) dc=(\S+)", line)
        if found:
            levels[found[1]] = float(found[2])
        if line.startswith("wrdata pump_"):
            state = line.split()[1][len("pump_"):-len(".dat")]
            up, down = bench.PUMP_STATES[state]
            assert levels == {"up": 2.375 * up, "upb": 2.375 * (1 - up), "dn": 2.375 * down,
                              "dnb": 2.375 * (1 - down)}
    assert [state for state in bench.PUMP_STATES] == ["idle", "up", "down"]
    assert bench.PUMP_STATES["up"] == (1, 0) and bench.PUMP_STATES["down"] == (0, 1)


def test_filter_deck_has_no_shunt(bench):
    # a 1 Gohm shunt on every node moved the filter's real part at 1 kHz from 4.3 to 14 kohm
    deck = bench.filter_deck(CASES / "vco_header_slow.spice", CASES / "vco_header_slow.spice", [0.8, 1.6])
    assert "rshunt" not in deck
    assert deck.count("alter vz dc=") == 2


def test_references_of_the_two_points(bench):
    assert {name: frequency / bench.RATIO for name, frequency in bench.OUTPUTS.items()} == \
        {"1g6": pytest.approx(50e6), "2g8": pytest.approx(87.5e6)}
