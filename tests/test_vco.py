import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drawn  # noqa: E402
import vco  # noqa: E402
from vco import BenchError  # noqa: E402

CELLS = ROOT / "tests" / "cases" / "vco_cells.spice"
FLAT = ROOT / "tests" / "cases" / "vco_core_flat.spice"
NAMES = drawn.Names(CELLS)
PDK_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def ring(frequency, stop=vco.SKIP_TIME + vco.MEASURE_TIME, step=2e-12, start_frequency=None, swing=0.4, chirp=0.0):
    """Differential tap pair: start_frequency up to the skip time, then frequency."""
    time = np.arange(0.0, stop + step / 2, step)
    rate = np.where(time < vco.SKIP_TIME, start_frequency or frequency, frequency)
    rate = rate * (1 + chirp * time / stop)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(time))])
    half = swing / 4 * np.sin(phase)
    return time, 2.3 + half, 2.3 - half


# RING FREQUENCY
def test_ring_frequency_known_answer():
    time, positive, negative = ring(2.5e9, start_frequency=1.0e9)
    assert vco.ring_frequency(time, positive, negative) == pytest.approx(2.5e9, rel=1e-4)


def test_ring_frequency_ignores_tap_order():
    time, positive, negative = ring(1.7e9)
    assert vco.ring_frequency(time, negative, positive) == pytest.approx(1.7e9, rel=1e-4)


@pytest.mark.parametrize("kwargs, words", [
    (dict(frequency=2.5e9, step=9e-12), "time step"),  # 44 steps a cycle
    (dict(frequency=2.5e9, swing=0.05), "does not oscillate"),
    (dict(frequency=0.6e9), "cycles"),
    (dict(frequency=2.5e9, chirp=0.1), "moving"),
])
def test_ring_frequency_refuses_bad_runs(kwargs, words):
    time, positive, negative = ring(**kwargs)
    with pytest.raises(BenchError, match=words):
        vco.ring_frequency(time, positive, negative)


def test_ring_frequency_short_run_fails():
    time, positive, negative = ring(2.5e9, stop=3e-9)
    with pytest.raises(BenchError):
        vco.ring_frequency(time, positive, negative)


def test_ring_frequency_unequal_lengths_fail():
    time, positive, negative = ring(2.5e9)
    with pytest.raises(BenchError):
        vco.ring_frequency(time, positive, negative[:-3])


# TUNING CURVE
CURVE = {0.6: 1.5e9, 1.2: 2.2e9, 1.8: 3.0e9}


def test_control_for_interpolates():
    assert vco.control_for(CURVE, 2.5e9) == pytest.approx(1.2 + 0.6 * 0.3 / 0.8)
    assert vco.control_for(CURVE, 1.6e9) == pytest.approx(0.6 + 0.6 * 0.1 / 0.7)


@pytest.mark.parametrize("points, target", [
    (CURVE, 1.4e9), (CURVE, 3.1e9), ({1.2: 2.2e9}, 2.2e9),
    ({0.6: 1.5e9, 1.2: 2.6e9, 1.8: 2.4e9}, 2.5e9),
])
def test_control_for_refuses(points, target):
    with pytest.raises(BenchError):
        vco.control_for(points, target)


@pytest.mark.parametrize("points, target, beyond", [
    (CURVE, 1.4e9, True), (CURVE, 3.1e9, True),
    ({1.2: 2.2e9, 1.8: 3.0e9}, 1.6e9, False), ({0.6: 1.5e9, 1.2: 2.2e9}, 2.8e9, False),
    ({1.2: 2.2e9, 1.8: 3.0e9}, 3.1e9, True), ({0.6: 1.5e9, 1.2: 2.2e9}, 1.4e9, True),
])
def test_control_for_tells_the_window_end_from_a_missing_point(points, target, beyond):
    with pytest.raises(BenchError) as raised:
        vco.control_for(points, target)
    assert isinstance(raised.value, vco.OutsideWindow) == beyond


def test_slope_sign_and_size():
    points = {1.375: 2.425e9, 1.475: 2.575e9}
    assert vco.slope(points, 1.425) == pytest.approx(1.5e9)
    with pytest.raises(BenchError):
        vco.slope(points, 1.5)


def test_drift_worst_either_order():
    pairs = [(2.1e9, 3.1e9), (1.9e9, 2.9e9)]
    assert vco.drift_worst(pairs) == (2.1e9, 2.9e9)
    assert vco.drift_worst(pairs[::-1]) == (2.1e9, 2.9e9)
    pairs = [(1.9e9, 3.1e9), (2.1e9, 2.9e9)]
    assert vco.drift_worst(pairs) == (2.1e9, 2.9e9)
    assert vco.drift_worst(pairs[::-1]) == (2.1e9, 2.9e9)
    with pytest.raises(BenchError):
        vco.drift_worst([])


def test_drift_pairs_hold_corner_temperature():
    for corner, temp in vco.CORNER_TEMPS.items():
        for first, second in vco.DRIFT_PAIRS[corner]:
            assert temp in (first, second)
            assert abs(first - second) == 50
            assert -40 <= min(first, second) and max(first, second) <= 125


# TARGET SEARCH
class CurveSweep(vco.Sweep):
    """A sweep that answers from a formula in place of ngspice."""

    def __init__(self, folder, law, broken=()):
        super().__init__("header", CELLS, folder)
        self.law, self.broken = law, broken

    def run(self, wanted):
        for key in wanted:
            if key in self.broken:
                self.results[key] = BenchError("point failed")
            else:
                self.results.setdefault(key, self.law(key[0], key[2]))
        self.sessions += 1


def law(code, control):
    return (0.8e9 + 1.5e9 * control - 0.2e9 * (control - 1.4) ** 2) * (1 + 0.05 * (code - 4))


def search(sweep, code, frequency):
    sweep.run([vco.point_key(code, None, v) for v in (0.6, 1.2, 1.8)])
    return vco.Target(code, None, frequency).search(sweep)


@pytest.mark.parametrize("code, frequency", [(4, 2.5e9), (4, 1.6e9), (2, 2.8e9)])
def test_target_search_finds_point_and_slope(tmp_path, code, frequency):
    sweep = CurveSweep(tmp_path, law)
    target = search(sweep, code, frequency)
    control = target.located(sweep)
    assert law(code, control) == pytest.approx(frequency, rel=vco.FREQUENCY_TOLERANCE)
    step = vco.SLOPE_STEP
    expected = (law(code, round(control + step, 6)) - law(code, round(control - step, 6))) / (2 * step)
    assert target.gain(sweep) == pytest.approx(expected, rel=1e-9)
    assert sweep.sessions <= 6


def test_target_outside_curve_fails(tmp_path):
    sweep = CurveSweep(tmp_path, law)
    target = search(sweep, 4, 4.5e9)
    with pytest.raises(BenchError):
        target.gain(sweep)


def test_target_with_failed_slope_point_fails(tmp_path):
    sweep = CurveSweep(tmp_path, law)
    target = search(sweep, 4, 2.5e9)
    key = target.slope_keys()[1]
    sweep.results[key] = BenchError("point failed")
    with pytest.raises(BenchError):
        target.gain(sweep)


# STARTING GUESSES
def test_sweep_guesses_cover_the_v2i_reference_and_power_down(tmp_path):
    line = vco.sweep_nodesets(NAMES)
    assert line.startswith(".nodeset ")
    for node in ("on", "rsup", "pref", "nref", "gate"):
        assert f"v(xvco.xv2i.{node})=" in line
    assert line.count("v(xvco.xv2i.x)=") == 1
    assert "v(xvco.xv2i.x)={vctrl}" in line
    sweep = vco.Sweep("header", CELLS, tmp_path)
    for deck in (sweep.deck([vco.point_key(3, None, 0.6)]).splitlines(),
                 sweep.deck([vco.point_key(3, None, 0.6)], nodesets=".nodeset v(vbn)=1.05").splitlines()):
        assert deck.count(".control") == 1 and deck.count(".endc") == 1
        assert len([line for line in deck if line.startswith(".include")]) == 1 + 2
        assert not any(line.startswith(".include") for line in deck[deck.index(".control"):])
        assert ".param vctrl=0.6" in deck
    assert sweep.deck([vco.point_key(3, None, 0.6)]).splitlines().count(line) == 1
    assert ".nodeset v(vbn)=1.05" in deck and line not in deck


def root_values(folder, deck):
    """The x_ values that a deck of the three-root V2I stand-in echoes."""
    (folder / "guess.cir").write_text("\n".join(deck) + "\n")
    out = subprocess.run(["ngspice", "-b", "guess.cir"], cwd=folder, capture_output=True, text=True,
                         timeout=60).stdout
    return {words[0]: float(words[1]) for words in map(str.split, out.splitlines())
            if len(words) == 2 and words[0].startswith("x_")}


@pytest.mark.parametrize("first, second", [(1.2, 0.6), (0.6, 1.2)])
def test_sweep_guess_on_x_follows_each_point(tmp_path, first, second):
    """After alterparam and reset ngspice expands the guess again, so X starts at the point's VCTRL."""
    deck = [
        "* three roots", f".param vctrl={first}",
        ".subckt v2i", "B1 x 0 I={v(x)*(v(x)-0.6)*(v(x)-1.2)*1e-3}", ".ends",
        ".subckt core", "xv2i v2i", ".ends", "xvco core",
        vco.sweep_nodesets(NAMES),
        ".control", "op", "echo x_first $&v(xvco.xv2i.x)", f"alterparam vctrl={second}", "reset", "op",
        "echo x_second $&v(xvco.xv2i.x)", ".endc", ".end",
    ]
    values = root_values(tmp_path, deck)
    assert values["x_first"] == pytest.approx(first, abs=1e-6)
    assert values["x_second"] == pytest.approx(second, abs=1e-6)


# TEMPERATURE CHANGE IN ONE SESSION
@pytest.mark.skipif(shutil.which("ngspice") is None or not PDK_MODELS.is_dir(),
                    reason="needs ngspice and the SG13G2 models")
def test_option_temp_after_reset_matches_deck_temp(tmp_path):
    """The bench moves temperature by 'option temp' after each reset; a deck .temp must agree."""
    body = [f".lib {PDK_MODELS}/cornerHBT.lib hbt_typ", "I1 0 c 10u", "XQ1 c c 0 0 npn13G2 Nx=1"]
    session = ["* session", *body, ".temp 27", ".param dummy=1", ".control", "op",
               "echo vbe_first $&v(c)", "alterparam dummy=2", "reset", "option temp=77", "op",
               "echo vbe_moved $&v(c)", ".endc", ".end"]
    fixed = ["* fixed", *body, ".temp 77", ".control", "op", "echo vbe_fixed $&v(c)", ".endc", ".end"]
    values = {}
    for name, lines in (("session", session), ("fixed", fixed)):
        (tmp_path / f"{name}.cir").write_text("\n".join(lines) + "\n")
        out = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=tmp_path, capture_output=True,
                             text=True, timeout=120).stdout
        for line in out.splitlines():
            words = line.split()
            if len(words) == 2 and words[0].startswith("vbe_"):
                values[words[0]] = float(words[1])
    assert values["vbe_moved"] == pytest.approx(values["vbe_fixed"], abs=1e-6)
    assert values["vbe_first"] - values["vbe_moved"] > 0.05


# SUPPLY PUSHING
def test_pushing_known_answer():
    points = {-0.05: 2.5033e9, 0.05: 2.4967e9}
    assert vco.pushing(points) * 1e-9 == pytest.approx(0.066, rel=1e-6)


def test_pushing_is_a_magnitude_either_sign():
    falling = {-0.05: 2.5033e9, 0.05: 2.4967e9}
    rising = {-0.05: 2.4967e9, 0.05: 2.5033e9}
    assert vco.pushing(falling) == pytest.approx(vco.pushing(rising))
    assert vco.pushing(rising) > 0
    assert vco.pushing({-0.05: 2.4e9, 0.05: 2.6e9, 0.0: 9e9}) == pytest.approx(2e9)


@pytest.mark.parametrize("points", [
    {0.05: 2.5e9},
    {-0.05: 2.5e9, 0.1: 2.6e9},
    {-0.05: float("nan"), 0.05: 2.5e9},
    {-0.05: 0.0, 0.05: 2.5e9},
    {},
])
def test_pushing_refuses_garbled_points(points):
    with pytest.raises(BenchError):
        vco.pushing(points)


def test_pushing_deck_moves_vdda_about_the_corner(tmp_path):
    header = ROOT / "tests" / "cases" / "vco_header_slow.spice"
    sweep = vco.Sweep(header, CELLS, tmp_path)
    keys = [vco.point_key(5, None, 1.4, -0.05), vco.point_key(5, None, 1.4, 0.05), vco.point_key(5, None, 1.5)]
    lines = sweep.deck(keys).splitlines()
    control = lines[lines.index(".control"):]
    moves = [line for line in control if line.startswith("alter vdda")]
    assert moves == ["alter vdda dc=2.325", "alter vdda dc=2.425", "alter vdda dc=2.375"]
    # one solve at the corner VDDA, then both moved points without a reset between them
    first, second, back = (control.index(line) for line in moves)
    assert control[:first].count("reset") == 1 and control[:first].count(control[first + 1]) == 1
    assert "reset" not in control[first:second]
    assert control.index("reset", second) > back
    assert control.count("wrdata point0_0.dat v(tapp) v(tapn)") == 1
    assert "alter vdda" not in sweep.deck([vco.point_key(5, None, 1.4)])


def test_pushing_deck_without_vdd_in_header_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no supply\n.temp 27\n")
    sweep = vco.Sweep(header, CELLS, tmp_path)
    with pytest.raises(vco.capture.CaptureError, match="vdd"):
        sweep.deck([vco.point_key(5, None, 1.4, 0.05)])



# WINDOW'S LOW END IN A SAMPLE
def test_low_end_is_needed_only_below_the_middle():
    assert not vco.needs_low_end({1.2: 2.2e9, 1.8: 3.1e9}, 2.5e9)
    assert vco.needs_low_end({1.2: 2.6e9, 1.8: 3.1e9}, 2.5e9)
    assert vco.needs_low_end({1.8: 3.1e9}, 2.5e9)  # a failed middle


def test_window_edges_take_the_middle_for_a_low_end_not_run(tmp_path):
    sweep = CurveSweep(tmp_path, law)
    sweep.results.update({vco.point_key(3, None, 1.2): 2.2e9, vco.point_key(3, None, 1.8): 3.1e9})
    assert vco.window_edges(sweep, 3) == (2.2e9, 3.1e9)
    sweep.results[vco.point_key(3, None, 0.6)] = 1.3e9
    assert vco.window_edges(sweep, 3) == (1.3e9, 3.1e9)


def test_window_edges_with_a_failed_end_fail(tmp_path):
    sweep = CurveSweep(tmp_path, law)
    sweep.results.update({vco.point_key(3, None, 1.2): 2.2e9, vco.point_key(3, None, 1.8): BenchError("failed")})
    with pytest.raises(BenchError):
        vco.window_edges(sweep, 3)

def test_supply_points_stay_off_the_tuning_curve(tmp_path):
    sweep = CurveSweep(tmp_path, law)
    sweep.results[vco.point_key(3, None, 1.4, 0.05)] = 9e9
    sweep.results[vco.point_key(3, None, 1.4)] = 2.5e9
    assert sweep.curve(3, None) == {1.4: 2.5e9}
    assert sweep.supply_points(3, None, 1.4) == {0.0: 2.5e9, 0.05: 9e9}


# RETRY FROM A SOLVED POINT
def test_anchor_is_a_solved_point_at_the_same_temperature(tmp_path):
    sweep = vco.Sweep("header", CELLS, tmp_path)
    sweep.results = {
        vco.point_key(3, None, 0.6): 1.3e9,
        vco.point_key(4, None, 1.2): 2.2e9,
        vco.point_key(4, None, 1.8): BenchError("failed"),
        vco.point_key(4, None, 1.4, 0.05): 2.5e9,
        vco.point_key(4, 77, 1.6): 2.6e9,
    }
    assert sweep.anchor(vco.point_key(4, None, 1.7)) == vco.point_key(4, None, 1.2)
    assert sweep.anchor(vco.point_key(5, None, 0.7)) == vco.point_key(3, None, 0.6)
    assert sweep.anchor(vco.point_key(4, 77, 0.6)) == vco.point_key(4, 77, 1.6)
    assert sweep.anchor(vco.point_key(4, -23, 0.6)) == vco.point_key(4, None, 1.2)
    del sweep.results[vco.point_key(3, None, 0.6)], sweep.results[vco.point_key(4, None, 1.2)]
    assert sweep.anchor(vco.point_key(4, None, 0.6)) == vco.point_key(4, 77, 1.6)
    del sweep.results[vco.point_key(4, 77, 1.6)]
    assert sweep.anchor(vco.point_key(4, None, 0.6)) is None


def test_continued_deck_solves_the_anchor_once(tmp_path):
    header = ROOT / "tests" / "cases" / "vco_header_slow.spice"
    sweep = vco.Sweep(header, CELLS, tmp_path)
    deck = sweep.deck([vco.point_key(5, None, 0.6), vco.point_key(2, None, 1.8)], anchor=vco.point_key(5, None, 1.2))
    control = deck.splitlines()[deck.splitlines().index(".control"):]
    assert control.count("reset") == 1
    assert "alterparam vctrl=1.2" in control
    assert [line for line in control if line.startswith("alter vcode")] == [
        "alter vcode0 dc=2.375", "alter vcode1 dc=0", "alter vcode2 dc=2.375",
        "alter vcode0 dc=0", "alter vcode1 dc=2.375", "alter vcode2 dc=0"]
    assert control.count("alter vdda dc=2.375") == 2
    back = sweep.deck([vco.point_key(5, None, 0.6)], anchor=vco.point_key(5, 77, 1.2)).splitlines()
    assert back.index("reset") < back.index("option temp=77") < back.index("option temp=125")
    with pytest.raises(BenchError):
        sweep.deck([vco.point_key(5, 77, 0.6), vco.point_key(5, 27, 0.6)], anchor=vco.point_key(5, 77, 1.2))
    moved = sweep.deck([vco.point_key(5, -23, 0.6)], anchor=vco.point_key(5, None, 1.2)).splitlines()
    assert moved.index("option temp=-23") > moved.index("reset")
    assert moved.index("option temp=-23") < moved.index("alter vctrl dc=0.6")


class FlakySweep(vco.Sweep):
    """Fails every fresh solve at 0.6 V; a continued one passes."""

    def session(self, keys, anchor=None):
        for key in keys:
            if anchor is None and key[2] == 0.6:
                self.results[key] = BenchError("operating point failed")
            else:
                self.results[key] = law(key[0], key[2])
        self.sessions += 1


def test_failed_point_is_retried_from_a_solved_one(tmp_path):
    sweep = FlakySweep("header", CELLS, tmp_path)
    sweep.run([vco.point_key(3, None, v) for v in (0.6, 1.2, 1.8)])
    assert sweep.frequency(vco.point_key(3, None, 0.6)) == pytest.approx(law(3, 0.6))
    assert sweep.sessions == 2
    alone = FlakySweep("header", CELLS, tmp_path)
    alone.run([vco.point_key(3, None, 0.6)])
    with pytest.raises(BenchError):
        alone.frequency(vco.point_key(3, None, 0.6))


def test_failed_points_at_two_temperatures_retry_in_separate_sessions(tmp_path):
    keys = [vco.point_key(3, None, 1.2), vco.point_key(3, None, 0.6), vco.point_key(3, 77, 0.6)]
    sweep = FlakySweep("header", CELLS, tmp_path)
    sweep.run(keys)
    assert sweep.frequency(keys[1]) == law(3, 0.6) and sweep.frequency(keys[2]) == law(3, 0.6)
    assert sweep.sessions == 3


# START FROM A DC OPERATING POINT
def raw_file(rows, plot="Operating Point"):
    """An ngspice ASCII raw file; rows holds (name, kind, values by point)."""
    points = len(rows[0][2])
    lines = ["Title: * vco bench sweep", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(rows)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(rows)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{rows[0][2][point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, _, values in rows[1:]]
        lines.append("")  # as ngspice writes them
    return "\n".join(lines) + "\n"


POINT = [
    ("v(vdda)", "voltage", [2.5]),
    ("v(xvco.xv2i.x)", "voltage", [1.1991099423]),
    ("v(n.xvco.xr1.nr1#i1)", "voltage", [0.3]),
    ("v(xsensor_bias.xq1a.s1)", "voltage", [-1.25e-3]),
    ("v(vctrl)", "voltage", [1.2]),
    ("i(vdda)", "current", [-6.4e-3]),
]
SWEEP = [
    ("v(v-sweep)", "voltage", [0.6, 0.9, 1.2]),
    ("v(xvco.xv2i.x)", "voltage", [0.6, 0.9, 1.1992]),
    ("v(xvco.itail)", "voltage", [1.35, 1.40, 1.45]),
    ("v(vctrl)", "voltage", [0.6, 0.9, 1.2]),
]


def test_operating_point_is_read_by_net(tmp_path):
    (tmp_path / "op.raw").write_text(raw_file(POINT))
    state = vco.read_operating_point(tmp_path / "op.raw")
    assert state == {"vdda": 2.5, "xvco.xv2i.x": pytest.approx(1.1991099423), "xsensor_bias.xq1a.s1": -1.25e-3,
                     "vctrl": 1.2}
    assert vco.nodeset_line({"vdda": 2.5, "xvco.xv2i.x": 1.1991099423, "xq.s1": -1.25e-3}) == \
        ".nodeset v(vdda)=2.5 v(xvco.xv2i.x)=1.19911 v(xq.s1)=-0.00125"


def test_dc_sweep_gives_its_last_point(tmp_path):
    (tmp_path / "dc.raw").write_text(raw_file(SWEEP, "DC transfer characteristic"))
    state = vco.read_operating_point(tmp_path / "dc.raw")
    assert state == {"xvco.xv2i.x": 1.1992, "xvco.itail": 1.45, "vctrl": 1.2}


@pytest.mark.parametrize("text", [
    raw_file(POINT).replace("Values:", "Value:"),
    raw_file(POINT).replace("No. Points: 1", "No. Points: 2"),
    raw_file(SWEEP).rstrip("\n").rsplit("\n", 1)[0] + "\n",
    raw_file(SWEEP).replace(" 2\t", " 3\t"),
    raw_file(POINT).replace("1.199109942300000e+00", "nan"),
    raw_file(POINT).split("Values:")[0] + "Values:\n 0\t2.5\n",
    "",
])
def test_garbled_operating_point_fails(tmp_path, text):
    (tmp_path / "op.raw").write_text(text)
    with pytest.raises(BenchError):
        vco.read_operating_point(tmp_path / "op.raw")


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(BenchError):
        vco.read_operating_point(tmp_path / "op.raw")


@pytest.mark.parametrize("control, steps, sweep", [
    (0.6, 0, None), (1.2, 60, "dc vctrl 0.6 1.2 0.01"), (0.63, 3, "dc vctrl 0.6 0.63 0.01"),
    (0.770951, 18, "dc vctrl 0.6 0.770951 0.00949728"), (1.8, 120, "dc vctrl 0.6 1.8 0.01"),
])
def test_start_deck_solves_the_point_then_sweeps_up_to_it(tmp_path, control, steps, sweep):
    header = ROOT / "tests" / "cases" / "vco_header_slow.spice"
    assert vco.start_steps(control) == steps
    lines = vco.Sweep(header, CELLS, tmp_path).start_deck(vco.point_key(2, -23, control), "start0").splitlines()
    body = lines[lines.index(".control"):]
    assert body.index("option temp=-23") < body.index("op") < body.index("write start0_op.raw all")
    assert f".param vctrl={control:g}" in lines and ".param code1=1" in lines and vco.sweep_nodesets(NAMES) in lines
    assert not any(line.startswith(".save") for line in lines)
    if sweep is None:
        assert not any(line.startswith("dc ") for line in body)
        return
    after = body[body.index("echo start_op_done"):]
    assert after.index("alterparam vctrl=0.6") < after.index("reset") < after.index("option temp=-23")
    assert after.index("option temp=-23") < after.index(sweep) < after.index("write start0_dc.raw all")


@pytest.mark.parametrize("parts, kept, left", [
    (("op",), ["op", "write start0_op.raw all"], ["dc vctrl 0.6 1.2 0.01", "reset"]),
    (("dc",), ["alterparam vctrl=0.6", "reset", "dc vctrl 0.6 1.2 0.01", "write start0_dc.raw all"],
     ["op", "echo start_op_done"]),
])
def test_start_deck_runs_the_parts_asked_for(tmp_path, parts, kept, left):
    header = ROOT / "tests" / "cases" / "vco_header_slow.spice"
    lines = vco.Sweep(header, CELLS, tmp_path).start_deck(vco.point_key(2, None, 1.2), "start0", parts).splitlines()
    body = lines[lines.index(".control"):]
    assert all(line in body for line in kept) and not any(line in body for line in left)


@pytest.mark.parametrize("parts", [(), ("tran",), ("op", "cool")])
def test_start_deck_refuses_unknown_parts(tmp_path, parts):
    with pytest.raises(BenchError):
        vco.Sweep("header", CELLS, tmp_path).start_deck(vco.point_key(2, None, 1.2), "start0", parts)


class StartSweep(vco.Sweep):
    """Fails every transient started from the bench's guesses; the other starts pass."""

    def __init__(self, folder, start_fails=(), netlist=CELLS):
        super().__init__("header", netlist, folder)
        self.start_fails = start_fails
        self.log = []
        self.decks = []

    def start_deck(self, key, stem, parts=("op", "dc")):
        return f"{key[2]} {stem} {' '.join(parts)}"

    def cool_deck(self, key, stem):
        return f"{key[2]} {stem} cool"

    def session(self, keys, anchor=None, nodesets=None):
        self.log.append((tuple(keys), anchor, nodesets))
        for key in keys:
            passed = anchor is not None or nodesets is not None
            self.results[key] = law(key[0], key[2]) if passed else BenchError("operating point failed")
        self.sessions += 1


def start_runner(sweep, ended_at=None, x="xvco.xv2i.x"):
    """ngspice in place: each part of a DC start writes a point at its VCTRL, or at ended_at,
    unless (VCTRL, part) is in the sweep's start_fails. x is the V2I's X as the netlist names it."""
    def run(deck, folder):
        control, stem, *parts = Path(deck).read_text().split()
        sweep.decks.append(parts)
        log = ""
        if not vco.start_steps(float(control)):
            parts = [part for part in parts if part != "dc"]
        for part in parts:
            if (float(control), part) in sweep.start_fails:
                log += f"Error: {part} failed\nstart_{part}_done\n"
                continue
            value = float(control) + (0.001 if part == "dc" else 0.0)
            rows = [(f"v({x})", "voltage", [value]), ("v(vctrl)", "voltage", [ended_at or float(control)])]
            (Path(folder) / f"{stem}_{part}.raw").write_text(raw_file(rows))
            log += f"start_{part}_done\n"
        return 0, log
    return run


def test_first_failed_point_starts_from_its_dc_operating_point(tmp_path, monkeypatch):
    keys = [vco.point_key(3, None, v) for v in (0.6, 1.2, 1.8)]
    sweep = StartSweep(tmp_path)
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep))
    sweep.run(keys)
    assert [entry[1:] for entry in sweep.log] == [
        (None, None), (None, ".nodeset v(xvco.xv2i.x)=0.6 v(vctrl)=0.6"),
        (None, ".nodeset v(xvco.xv2i.x)={vctrl} v(vctrl)={vctrl}")]
    assert sweep.log[1][0] == (keys[0],) and sweep.log[2][0] == tuple(keys[1:])
    assert all(sweep.frequency(key) == law(3, key[2]) for key in keys)


def test_flat_block_starts_from_its_cool_op_at_every_temperature(tmp_path, monkeypatch):
    keys = [vco.point_key(3, None, v) for v in (0.6, 1.2, 1.8)] + [vco.point_key(3, 77, v) for v in (0.6, 1.8)]
    keys += [vco.point_key(3, None, 1.2, 0.05)]
    sweep = StartSweep(tmp_path, netlist=FLAT)
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep, x="xvco.xv2i_x"))
    sweep.run(keys[:1])
    sweep.run(keys[1:])
    assert sweep.decks == [["cool"]] * 5
    assert sweep.log == [((key,), None, f".nodeset v(xvco.xv2i_x)={key[2]:g} v(vctrl)={key[2]:g}") for key in keys[:5]] \
        + [((keys[5],), None, ".nodeset v(xvco.xv2i_x)={vctrl} v(vctrl)={vctrl}")]
    assert all(sweep.frequency(key) == law(3, key[2]) for key in keys)


def test_flat_block_without_a_cool_op_leaves_its_points_failed(tmp_path, monkeypatch):
    keys = [vco.point_key(3, None, v) for v in (0.6, 1.2)]
    sweep = StartSweep(tmp_path, start_fails=[(0.6, "cool"), (0.6, "op"), (1.2, "cool"), (1.2, "op"), (1.2, "dc")],
                       netlist=FLAT)
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep, x="xvco.xv2i_x"))
    sweep.run(keys)
    assert all(nodesets is not None for _, _, nodesets in sweep.log)
    for key in keys:
        with pytest.raises(BenchError, match="DC start failed"):
            sweep.frequency(key)


@pytest.mark.parametrize("fails, guess", [
    ([], "v(xvco.xv2i.x)=1.2 "), ([(1.2, "op")], "v(xvco.xv2i.x)=1.201 "), ([(1.2, "dc")], "v(xvco.xv2i.x)=1.2 "),
])
def test_dc_start_takes_the_op_and_else_the_sweep(tmp_path, monkeypatch, fails, guess):
    key = vco.point_key(3, None, 1.2)
    sweep = StartSweep(tmp_path, start_fails=fails)
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep))
    sweep.run([key])
    assert guess in sweep.log[-1][2]
    assert sweep.frequency(key) == law(3, 1.2)


def test_failed_dc_start_hands_over_to_the_next_point(tmp_path, monkeypatch):
    keys = [vco.point_key(3, None, v) for v in (0.6, 1.2, 1.8)]
    sweep = StartSweep(tmp_path, start_fails=[(0.6, "op"), (0.6, "cool")])
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep))
    sweep.run(keys)
    with pytest.raises(BenchError, match="operating point failed; DC start failed"):
        sweep.frequency(keys[0])
    assert sweep.frequency(keys[1]) == law(3, 1.2) and sweep.frequency(keys[2]) == law(3, 1.8)
    every = StartSweep(tmp_path / "every", start_fails=[(1.2, "op"), (1.2, "dc"), (1.2, "cool")])
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(every))
    every.run([keys[1]])
    with pytest.raises(BenchError, match="op: .* dc: .* cool: "):
        every.frequency(keys[1])


def test_cool_start_follows_when_op_and_sweep_fail(tmp_path, monkeypatch):
    key = vco.point_key(3, None, 1.2)
    sweep = StartSweep(tmp_path, start_fails=[(1.2, "op"), (1.2, "dc")])
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep))
    sweep.run([key])
    assert (tmp_path / "start1_cool.raw").is_file()
    assert "v(xvco.xv2i.x)=1.2 " in sweep.log[-1][2]
    assert sweep.frequency(key) == law(3, 1.2)



def test_cool_first_starts_from_the_cool_op(tmp_path, monkeypatch):
    key = vco.point_key(3, None, 1.2)
    sweep = StartSweep(tmp_path)
    sweep.cool_first = True
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep))
    sweep.run([key])
    assert sweep.decks == [["cool"]]
    assert sweep.frequency(key) == law(3, 1.2)


class CoolStateFails(StartSweep):
    """Also fails the transient started from the cool op."""

    cool_first = True

    def session(self, keys, anchor=None, nodesets=None):
        super().session(keys, anchor, nodesets)
        if nodesets is not None and self.decks == [["cool"]]:
            for key in keys:
                self.results[key] = BenchError("transient from the cool state failed")


def test_failed_transient_from_the_cool_op_goes_on_to_the_op(tmp_path, monkeypatch):
    key = vco.point_key(3, None, 1.2)
    sweep = CoolStateFails(tmp_path)
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep))
    sweep.run([key])
    assert sweep.decks == [["cool"], ["op"]]
    assert sweep.frequency(key) == law(3, 1.2)
    every = CoolStateFails(tmp_path / "every", start_fails=[(1.2, "op"), (1.2, "dc")])
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(every))
    every.run([key])
    with pytest.raises(BenchError, match="cool: .*cool state failed.* op: .* dc: "):
        every.frequency(key)

NETLIST = """.subckt ptat_bias EN IPTAT
XQ1A EMA EMA VSS VSS npn13G2 nx=1
XQ2A QB QB VSS VSS npn13G2 nx=8
XM3 NGATE PCORE VDDA VDDA sg13_hv_pmos w=20u l=8u ng=2 m=6
XQ3 c b e s npn13G2l nx=1
XR1 EMB QB VSS rppd w=1u l=39.5u m=1 b=0
.ends
"""


def test_cool_netlist_turns_off_self_heating_in_hbts_only(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    sweep = vco.Sweep("header", tmp_path / "cells.spice", tmp_path / "sweep")
    sweep._names = NAMES
    lines = sweep.cool_netlist().read_text().splitlines()
    assert [line.endswith(" selft=0") for line in lines] == [False, True, True, False, True, False, False]
    deck = sweep.cool_deck(vco.point_key(3, -40, 0.6), "start0").splitlines()
    assert f".include {sweep.cool_netlist().resolve()}" in deck
    assert deck.index("option temp=-40") < deck.index("op") < deck.index("write start0_cool.raw all")


@pytest.mark.parametrize("text", [None, ".subckt d2s A\nXM1 a b c d sg13_hv_nmos w=1u l=1u\n.ends\n"])
def test_cool_netlist_without_hbts_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "cells.spice").write_text(text)
    sweep = vco.Sweep("header", tmp_path / "cells.spice", tmp_path / "sweep")
    with pytest.raises(BenchError):
        sweep.cool_netlist()


def test_dc_start_at_a_seven_digit_vctrl_takes_the_deck_value(tmp_path, monkeypatch):
    key = vco.point_key(3, None, 1.481468)
    sweep = StartSweep(tmp_path)
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep, ended_at=1.48147))
    sweep.run([key])
    assert sweep.frequency(key) == law(3, 1.481468)


def test_dc_start_that_ends_short_fails(tmp_path, monkeypatch):
    key = vco.point_key(3, None, 1.2)
    sweep = StartSweep(tmp_path)
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep, ended_at=1.15))
    sweep.run([key])
    with pytest.raises(BenchError, match="ended at VCTRL 1.15"):
        sweep.frequency(key)


@pytest.mark.parametrize("fails, decks", [
    ([], [["op"]]),
    ([(1.2, "op")], [["op"], ["dc"]]),
    ([(1.2, "op"), (1.2, "dc")], [["op"], ["dc"], ["cool"]]),
])
def test_dc_start_sweeps_only_when_the_op_fails(tmp_path, monkeypatch, fails, decks):
    sweep = StartSweep(tmp_path, start_fails=fails)
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep))
    sweep.run([vco.point_key(3, None, 1.2)])
    assert sweep.decks == decks
    assert sweep.sessions == 1 + len(decks) + 1


# START FROM A SOLVED STATE
def test_nearest_state_is_at_the_same_code_and_temperature(tmp_path):
    sweep = vco.Sweep("header", CELLS, tmp_path)
    for key in [vco.point_key(3, None, 0.6), vco.point_key(3, None, 1.3), vco.point_key(4, None, 1.2),
                vco.point_key(3, 77, 1.2), vco.point_key(3, None, 1.2, 0.05)]:
        sweep.states[key] = {"vbn": 1.1}
    assert sweep.nearest_state(vco.point_key(3, None, 1.2)) == vco.point_key(3, None, 1.3)
    assert sweep.nearest_state(vco.point_key(3, None, 0.8)) == vco.point_key(3, None, 0.6)
    assert sweep.nearest_state(vco.point_key(3, None, 0.95)) == vco.point_key(3, None, 0.6)
    assert sweep.nearest_state(vco.point_key(3, 77, 0.6)) == vco.point_key(3, 77, 1.2)
    assert sweep.nearest_state(vco.point_key(3, -23, 1.2)) is None
    assert sweep.nearest_state(vco.point_key(5, None, 1.2)) is None


def test_moved_supply_keeps_the_bench_guesses(tmp_path, monkeypatch):
    sweep = StartSweep(tmp_path)
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep))
    middle = vco.point_key(3, None, 1.2)
    sweep.run([middle])
    moved = [vco.point_key(3, None, 1.2, sign * vco.PUSH_STEP) for sign in (-1, 1)]
    assert all(sweep.nearest_state(key) is None for key in moved)
    sweep.log.clear()
    sweep.run(moved)
    state = vco.state_nodesets(sweep.states[middle], NAMES)
    assert sweep.log == [(tuple(moved), None, None), (tuple(moved), middle, state)]
    assert all(sweep.frequency(key) == law(3, 1.2) for key in moved)


def test_state_nodesets_let_vctrl_and_x_follow_the_deck():
    state = {"vctrl": 1.2, "xvco.xv2i.x": 1.1991099423, "vbn": 1.0834567, "xq.s1": -1.25e-3}
    assert vco.state_nodesets(state, NAMES) == \
        ".nodeset v(vctrl)={vctrl} v(xvco.xv2i.x)={vctrl} v(vbn)=1.08346 v(xq.s1)=-0.00125"
    with pytest.raises(BenchError):
        vco.state_nodesets({}, NAMES)


def test_state_nodeset_on_x_follows_each_point(tmp_path):
    deck = [
        "* three roots", ".param vctrl=0.6", "Vctrl vctrl 0 {vctrl}",
        ".subckt v2i", "B1 x 0 I={v(x)*(v(x)-0.6)*(v(x)-1.2)*1e-3}", ".ends",
        ".subckt core", "xv2i v2i", ".ends", "xvco core",
        vco.state_nodesets({"vctrl": 1.2, "xvco.xv2i.x": 1.2}, NAMES),
        ".control", "op", "echo x_first $&v(xvco.xv2i.x)", "alterparam vctrl=1.2", "reset", "op",
        "echo x_second $&v(xvco.xv2i.x)", ".endc", ".end",
    ]
    values = root_values(tmp_path, deck)
    assert values["x_first"] == pytest.approx(0.6, abs=1e-6)
    assert values["x_second"] == pytest.approx(1.2, abs=1e-6)


def test_later_sessions_start_from_the_solved_state(tmp_path, monkeypatch):
    sweep = StartSweep(tmp_path)
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep))
    sweep.run([vco.point_key(3, None, 1.2)])
    assert list(sweep.states) == [vco.point_key(3, None, 1.2)]
    near, other_code = vco.point_key(3, None, 1.25), vco.point_key(4, None, 1.25)
    other_temp = vco.point_key(3, 77, 1.25)
    sweep.log.clear()
    sweep.run([other_code, near, other_temp])
    assert sweep.log[0] == ((other_code, other_temp), None, None)
    assert sweep.log[1] == ((near,), None, vco.state_nodesets(sweep.states[vco.point_key(3, None, 1.2)], NAMES))
    assert sweep.frequency(near) == law(3, 1.25)


def test_state_whose_session_fails_is_not_kept(tmp_path, monkeypatch):
    sweep = StartSweep(tmp_path)
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep))
    monkeypatch.setattr(StartSweep, "session", lambda self, keys, anchor=None, nodesets=None: self.results.update(
        {key: BenchError("operating point failed") for key in keys}))
    sweep.run([vco.point_key(3, None, 0.6)])
    assert isinstance(sweep.results[vco.point_key(3, None, 0.6)], BenchError)
    assert sweep.states == {}


class StateSweep(StartSweep):
    """Passes a fresh solve only from the nodesets of its own DC start; a continued one passes."""

    def session(self, keys, anchor=None, nodesets=None):
        self.log.append((tuple(keys), anchor, nodesets))
        for key in keys:
            own = nodesets is not None and "{vctrl}" not in nodesets
            self.results[key] = law(key[0], key[2]) if own or anchor else BenchError("operating point failed")
        self.sessions += 1


def test_continued_session_starts_its_anchor_from_the_solved_state(tmp_path, monkeypatch):
    keys = [vco.point_key(3, None, v) for v in (0.6, 1.2, 1.8)]
    sweep = StateSweep(tmp_path)
    monkeypatch.setattr(vco.capture, "run_ngspice", start_runner(sweep))
    sweep.run(keys)
    state = vco.state_nodesets(sweep.states[keys[0]], NAMES)
    assert [entry[1:] for entry in sweep.log[2:]] == [(None, state), (keys[0], state)]
    assert sweep.log[2][0] == sweep.log[3][0] == tuple(keys[1:])
    assert all(sweep.frequency(key) == law(3, key[2]) for key in keys)
    sweep.log.clear()
    sweep.run([vco.point_key(3, None, 1.5)])
    assert [entry[1:] for entry in sweep.log] == [(None, state), (keys[1], state)]


def test_corner_run_only_in_the_corners_own_folder():
    assert vco.corner_run("fast", -40.0, "", "/runs/spec/vco/fast")
    assert vco.corner_run("slow", 125.0, "", "/runs/spec/vco/slow")
    assert not vco.corner_run("fast", -40.0, "", "/runs/spec/vco/fast_temp_-40")
    assert not vco.corner_run("slow", 125.0, "", "/runs/spec/vco/slow_temp_125.0")
    assert not vco.corner_run("tt", 125.0, "", "/runs/spec/vco/tt_temp_125")
    assert not vco.corner_run("tt", 27.0, "3", "/runs/spec/vco/tt_sample_3")
    assert not vco.corner_run("slow", -40.0, "", "/runs/spec/vco/slow")
    assert vco.corner_run("tt", 27.0, "", "/runs/spec/vco/tt")


def test_corner_run_refuses_an_unknown_corner():
    with pytest.raises(vco.BenchError):
        vco.corner_run("middle", 27.0, "", "/runs/spec/vco/middle")


def test_vco_core_lines_join_or_split_the_tail_and_load_every_tap():
    joined = vco.vco_core_lines()
    core = joined[0].split()
    assert core[-1] == "vco_core" and core[6:8] == ["itail", "itail"]
    split = vco.vco_core_lines("itail_v2i", "itail_ring")[0].split()
    assert split[6:8] == ["itail_v2i", "itail_ring"]
    taps = [line.split()[1:3] for line in joined[1:]]
    assert sorted(taps) == [["ring1p", "ring1n"], ["ring2p", "ring2n"], ["ring3p", "ring3n"], ["tapp", "tapn"]]
    assert all(line.split()[-1] == "d2s" for line in joined[1:])
    ports = (Path(__file__).resolve().parents[1] / "spice" / "vco_core.spice").read_text()
    opening = " ".join(line.lstrip("+") for line in ports.splitlines() if line.startswith((".subckt", "+")))
    assert len(opening.split()) - 2 == len(core) - 2
