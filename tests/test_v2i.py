import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = CASES / "vco_cells.spice"
FLAT = CASES / "vco_core_flat.spice"
sys.path.insert(0, str(ROOT / "benches"))

import v2i  # noqa: E402
from v2i import BenchError  # noqa: E402

FREQUENCY = np.logspace(4, 10, 6 * 1000 + 1)


def first_order(pole, frequency=FREQUENCY):
    return 1 / (1 + 1j * frequency / pole)


def second_order(natural, quality, frequency=FREQUENCY):
    s = 1j * frequency / natural
    return 1 / (s * s + s / quality + 1)


# FIRST ORDER
def test_first_order_has_no_peaking_and_its_pole():
    response = 3.7 * first_order(45e6)
    assert v2i.peaking_db(FREQUENCY, response) == pytest.approx(0, abs=1e-9)
    assert v2i.bandwidth(FREQUENCY, response) == pytest.approx(45e6, rel=1e-4)
    assert v2i.equivalent_pole(FREQUENCY, response) == pytest.approx(45e6, rel=1e-4)


def test_measure_in_megahertz_on_the_bench_grid():
    frequency = np.logspace(4, 10, 6 * v2i.POINTS_PER_DECADE + 1)
    result = v2i.measure(frequency, first_order(30e6, frequency))
    assert result["peaking_db"] == pytest.approx(0, abs=1e-9)
    assert result["bandwidth_mhz"] == pytest.approx(30, rel=2e-3)
    assert result["pole_mhz"] == pytest.approx(30, rel=1e-3)


def test_negative_gain_is_normalized():
    response = -first_order(80e6)
    assert v2i.peaking_db(FREQUENCY, response) == pytest.approx(0, abs=1e-9)
    assert v2i.equivalent_pole(FREQUENCY, response) == pytest.approx(80e6, rel=1e-4)


# SECOND ORDER
@pytest.mark.parametrize("quality", [1.0, 2.0, 5.0])
def test_second_order_peaking_and_bandwidth(quality):
    natural = 100e6
    response = second_order(natural, quality)
    peak = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    shape = 1 - 1 / (2 * quality ** 2)
    half_power = natural * math.sqrt(shape + math.sqrt(shape ** 2 + 1))
    assert v2i.peaking_db(FREQUENCY, response) == pytest.approx(peak, abs=0.01)
    assert v2i.bandwidth(FREQUENCY, response) == pytest.approx(half_power, rel=1e-3)


def test_second_order_equivalent_pole_is_its_low_frequency_lag():
    natural, quality = 100e6, 0.5  # two real poles at 100 MHz, lag of a 50 MHz pole
    reference = v2i.POLE_REFERENCE
    lag = 2 * math.atan(reference / natural)
    expected = reference / math.tan(lag)
    assert v2i.equivalent_pole(FREQUENCY, second_order(natural, quality)) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(50e6, rel=2e-3)


def test_phase_lead_has_no_pole():
    response = 1 + 1j * FREQUENCY / 50e6
    with pytest.raises(BenchError, match="no single-pole"):
        v2i.equivalent_pole(FREQUENCY, response)


def test_response_that_never_falls_fails():
    with pytest.raises(BenchError, match="within 3 dB"):
        v2i.bandwidth(FREQUENCY, first_order(1e12))


def test_bad_arrays_fail():
    with pytest.raises(BenchError):
        v2i.peaking_db(FREQUENCY[::-1], first_order(1e8)[::-1])
    with pytest.raises(BenchError):
        v2i.peaking_db(FREQUENCY, first_order(1e8)[:-1])
    response = first_order(1e8)
    response[10] = np.nan
    with pytest.raises(BenchError):
        v2i.bandwidth(FREQUENCY, response)


# WORST OF THE CODES
@pytest.mark.parametrize("order", [(1, 6), (6, 1)])
def test_worst_of_two_codes_in_either_order(order):
    figures = {1: {"peaking_db": 0.8, "bandwidth_mhz": 41.0}, 6: {"peaking_db": 0.2, "bandwidth_mhz": 33.0}}
    results = {code: figures[code] for code in order}
    assert v2i.worst(results) == (0.8, 33.0)


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        v2i.worst({})


# OUTPUT FILES
def test_reads_a_sweep_file():
    frequency, response = v2i.read_response(CASES / "v2i_ac.dat")
    assert len(frequency) == 7
    assert frequency[4] == pytest.approx(1e8)
    assert response[4] == pytest.approx(0.2 - 0.4j)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no such"):
        v2i.read_response(tmp_path / "code1.dat")


def test_garbled_sweep_file_fails():
    with pytest.raises(BenchError, match="values under"):
        v2i.read_response(CASES / "v2i_ac_garbled.dat")


def test_missing_probe_column_fails():
    with pytest.raises(BenchError, match="no column"):
        v2i.read_response(CASES / "v2i_ac.dat", "vbn")


def test_short_sweep_fails(tmp_path):
    lines = (CASES / "v2i_ac.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BenchError, match="sweep runs"):
        v2i.read_response(tmp_path / "short.dat")


def test_bench_without_environment_exits_non_zero(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "v2i.py")], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not set" in result.stderr


def test_failed_run_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.5\n.param vdd_lv=1.2\n")
    with pytest.raises(BenchError, match="code 1"):
        v2i.v2i_response(header, CELLS, tmp_path / "run", 1)


@pytest.mark.parametrize("text", [None, "* no cells\n", ".subckt vco_core A B\nX0 A B rppd w=1u l=1u\n"])
def test_netlist_without_a_readable_vco_core_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(BenchError, match="cells.spice"):
        v2i.deck(tmp_path / "header.spice", netlist, tmp_path / "level.spice", 1, 1.4, tmp_path / "code1.dat")
    with pytest.raises(BenchError, match="cells.spice"):
        v2i.table_deck(CASES / "vco_header_slow.spice", netlist, tmp_path / "level.spice", 1.4, tmp_path / "table.txt")


def test_deck_takes_the_shared_v2i_guesses(tmp_path):
    text = v2i.deck(tmp_path / "header.spice", CELLS, tmp_path / "level.spice", 1, 1.4, tmp_path / "code1.dat")
    line = next(line for line in text.splitlines() if line.startswith(".nodeset"))
    for node, volts in v2i.vco.V2I_NODESETS.items():
        assert f"v(xvco.xv2i.{node})={volts:g}" in line.split()
    assert "let tail_re = real(v(xvco.xstage1.degen))" in text.splitlines()


def test_deck_on_the_flat_block_takes_its_names(tmp_path):
    text = v2i.deck(tmp_path / "header.spice", FLAT, tmp_path / "level.spice", 1, 1.4, tmp_path / "code1.dat")
    lines = text.splitlines()
    line = next(line for line in lines if line.startswith(".nodeset")).split()
    for node, volts in v2i.vco.V2I_NODESETS.items():
        assert f"v(xvco.xv2i_{node})={volts:g}" in line
    assert "v(xvco.xv2i_gate)=1.5" in line and "v(xvco.vbp)=1.3" in line and "v(xsensor_bias.ngate)=1.55" in line
    assert not any(word.startswith("v(xvco.xv2i.") for word in line)
    assert "let tail_re = real(v(xvco.xstage1_degen))" in lines and "let x_im = imag(v(xvco.xv2i_x))" in lines
    table = v2i.table_deck(CASES / "vco_header_slow.spice", FLAT, tmp_path / "level.spice", 1.4, tmp_path / "t.txt")
    guesses = next(line for line in table.splitlines() if line.startswith(".nodeset")).split()
    assert [word for word in guesses if word.startswith("v(xvco.xv2i_x)=")] == ["v(xvco.xv2i_x)=1.4"]


# CODE TABLE
def design_currents(typical=234.6e-6):
    return {code: typical * ratio for code, ratio in v2i.DESIGN_RATIOS.items()}


def test_table_holds_every_code_that_a_capture_gives():
    assert v2i.TABLE_CODES == (1, 2, 3, 4, 5, 6)
    assert set(v2i.DESIGN_RATIOS) == set(v2i.TABLE_CODES)
    assert v2i.DESIGN_RATIOS[v2i.TYPICAL_CODE] == 1.0


def test_design_ratios_follow_the_resistor_matrix():
    kohm = {"R1": 23.1, "R2": 76.4, "R3": 45.5, "R4": 19.7, "R5": 173.7, "R6": 51.4}
    branches = {1: ["R1", "R2"], 2: ["R1", "R3"], 3: ["R1", "R2", "R3"], 4: ["R1", "R4"],
                5: ["R1", "R2", "R4", "R5"], 6: ["R1", "R3", "R4", "R6"]}
    conductance = {code: sum(1 / kohm[name] for name in names) for code, names in branches.items()}
    for code, ratio in v2i.DESIGN_RATIOS.items():
        assert conductance[code] / conductance[3] == pytest.approx(ratio, rel=2e-3)


def test_design_currents_have_no_error():
    errors = v2i.table_errors(design_currents())
    assert all(error == pytest.approx(0, abs=1e-9) for error in errors.values())


def test_one_code_off_by_three_percent():
    currents = design_currents()
    currents[5] *= 1.03
    errors = v2i.table_errors(currents)
    assert errors[5] == pytest.approx(3.0, rel=1e-9)
    assert errors[4] == pytest.approx(0, abs=1e-9)


def test_typical_code_doubled_halves_the_others():
    currents = design_currents()
    currents[3] *= 2
    errors = v2i.table_errors(currents)
    assert errors[1] == pytest.approx(-50, rel=1e-9)
    assert errors[3] == pytest.approx(0, abs=1e-9)


def test_swapped_bits_show_in_the_table():
    currents = design_currents()
    currents[1], currents[2] = currents[2], currents[1]
    currents[5], currents[6] = currents[6], currents[5]
    code, error = v2i.worst_table_error(v2i.table_errors(currents))
    assert code == 5
    assert error == pytest.approx((1.728 / 1.440 - 1) * 100, rel=1e-9)


@pytest.mark.parametrize("errors, expected", [
    ({1: 2.0, 6: -3.0}, (6, 3.0)),
    ({6: -3.0, 1: 2.0}, (6, 3.0)),
    ({1: -3.0, 6: 2.0}, (1, 3.0)),
    ({6: 2.0, 1: -3.0}, (1, 3.0)),
])
def test_worst_table_error_in_either_order(errors, expected):
    assert v2i.worst_table_error(errors) == expected


def test_worst_of_an_empty_table_fails():
    with pytest.raises(BenchError):
        v2i.worst_table_error({})


def test_table_with_a_missing_code_fails():
    currents = design_currents()
    del currents[6]
    with pytest.raises(BenchError, match="measured where"):
        v2i.table_errors(currents)


@pytest.mark.parametrize("value", [-234.6e-6, 0.0, math.nan])
def test_table_with_a_bad_current_fails(value):
    currents = design_currents()
    currents[2] = value
    with pytest.raises(BenchError, match="positive"):
        v2i.table_errors(currents)


def test_reads_a_table_file():
    currents = v2i.read_table(CASES / "v2i_table.txt")
    assert list(currents) == [1, 2, 3, 4, 5, 6]
    assert currents[1] == pytest.approx(168.844e-6)
    assert currents[6] == pytest.approx(398.817e-6)
    code, error = v2i.worst_table_error(v2i.table_errors(currents))
    assert (code, round(error, 3)) == (6, 1.622)


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no such"):
        v2i.read_table(tmp_path / "table.txt")


def test_garbled_table_file_fails():
    with pytest.raises(BenchError, match="garbled"):
        v2i.read_table(CASES / "v2i_table_garbled.txt")


def test_table_file_short_of_a_code_fails(tmp_path):
    lines = (CASES / "v2i_table.txt").read_text().splitlines()
    (tmp_path / "table.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(BenchError, match="code 6"):
        v2i.read_table(tmp_path / "table.txt")


def test_table_deck_sets_each_code_before_its_point(tmp_path):
    text = v2i.table_deck(CASES / "vco_header_slow.spice", CELLS, tmp_path / "level.spice", 1.4,
                          tmp_path / "table.txt")
    lines = text.splitlines()
    levels = {}
    for line in lines:
        words = line.split()
        if line.startswith("alter vcode"):
            levels[int(words[1][len("vcode"):])] = float(words[2][len("dc="):])
        if line.startswith("echo itail_code"):
            code = int(words[1][len("itail_code"):])
            assert levels == {bit: 2.375 * value for bit, value in enumerate(v2i.code_bits(code))}
            assert words[-2:] == [">>", "table.txt"]
    assert lines.count("op") == 6 and lines.count("destroy all") == 6
    nodesets = next(line for line in lines if line.startswith(".nodeset")).split()
    assert [word for word in nodesets if word.startswith("v(xvco.xv2i.x)=")] == ["v(xvco.xv2i.x)=1.4"]


def test_table_deck_keeps_the_ac_circuit(tmp_path):
    paths = (CASES / "vco_header_slow.spice", CELLS, tmp_path / "level.spice")
    table = v2i.table_deck(*paths, 1.4, tmp_path / "table.txt").splitlines()
    sweep = v2i.deck(*paths, 1, 1.4, tmp_path / "code1.dat").splitlines()
    start, end = 1, sweep.index(".control") - 1  # the title and the guesses differ
    assert table[start:end] == sweep[start:end]


def test_failed_table_run_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.5\n.param vdd_lv=1.2\n")
    with pytest.raises(BenchError, match="code table"):
        v2i.run_table(header, CELLS, tmp_path / "run")


def cool_state(folder, node, vctrl, volts):
    """What a cool start of code 1 leaves: its raw file with VCTRL and one node, and its log."""
    (Path(folder) / "cool_code1.raw").write_text(
        "Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(vctrl)\tvoltage\n"
        f"\t1\tv({node})\tvoltage\nValues:\n 0\t{vctrl:g}\n\t{volts:g}\n\n")
    return 0, "cool_code1_done\n"


def test_flat_block_starts_from_its_cool_operating_point(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT.read_text())
    header = CASES / "vco_header_slow.spice"
    runs = []

    def ngspice(deck, folder):
        runs.append(Path(deck).name)
        if Path(deck).name == "cool_code1.cir":
            return cool_state(folder, "xvco.xv2i_x", 1.4, 1.39)
        return 1, "Error: stop here\n"

    monkeypatch.setattr(v2i.capture, "run_ngspice", ngspice)
    with pytest.raises(BenchError, match="code 1"):
        v2i.run_code(header, netlist, tmp_path, 1, 1.4)
    assert runs == ["cool_code1.cir", "code1.cir"]
    cool = (tmp_path / "cool_code1.cir").read_text().splitlines()
    assert f".include {(tmp_path / 'cells_cool.spice').resolve()}" in cool and "op" in cool
    assert ".nodeset v(vctrl)=1.4 v(xvco.xv2i_x)=1.39" in (tmp_path / "code1.cir").read_text().splitlines()


def test_failed_cool_start_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(v2i.capture, "run_ngspice", lambda deck, folder: (1, "Error: no\n"))
    with pytest.raises(BenchError, match="cool start of code 1"):
        v2i.run_code(CASES / "vco_header_slow.spice", FLAT, tmp_path, 1, 1.4)


def test_flat_block_runs_each_code_of_the_table_from_its_own_cool_state(tmp_path, monkeypatch):
    runs = []

    def ngspice(deck, folder):
        name = Path(deck).stem
        runs.append(name)
        code = int(name[-1])
        if name.startswith("cool_code"):
            (Path(folder) / f"{name}.raw").write_text(
                "Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(vctrl)\tvoltage\n"
                f"\t1\tv(xvco.xv2i_x)\tvoltage\nValues:\n 0\t1.4\n\t{1.3 + code / 100:g}\n\n")
            return 0, f"{name}_done\n"
        assert f".nodeset v(vctrl)=1.4 v(xvco.xv2i_x)={1.3 + code / 100:g}" in Path(deck).read_text()
        with open(Path(folder) / "table.txt", "a") as table:
            table.write(f"itail_code{code} = {200e-6 * v2i.DESIGN_RATIOS[code]:g}\n")
        return 0, f"table_code{code}_done\n"

    monkeypatch.setattr(v2i.capture, "run_ngspice", ngspice)
    currents = v2i.run_table(CASES / "vco_header_slow.spice", FLAT, tmp_path)
    assert runs == [f"{kind}{code}" for code in v2i.TABLE_CODES for kind in ("cool_code", "table_code")]
    assert currents[6] == pytest.approx(200e-6 * 1.728) and v2i.worst_table_error(v2i.table_errors(currents))[1] < 1e-3


def test_schematic_point_that_fails_starts_again_from_its_cool_operating_point(tmp_path, monkeypatch):
    runs = []

    def ngspice(deck, folder):
        runs.append(Path(deck).name)
        if Path(deck).name == "cool_code1.cir":
            return cool_state(folder, "xvco.xv2i.x", 1.76, 1.75)
        if Path(deck).name == "code1_cool_start.cir":
            return 0, "v2i_done\n"
        return 1, "Error: Transient op failed, timestep too small\n"

    monkeypatch.setattr(v2i.capture, "run_ngspice", ngspice)
    v2i.run_code(CASES / "vco_header_slow.spice", CELLS, tmp_path, 1, 1.76)
    assert runs == ["code1.cir", "cool_code1.cir", "code1_cool_start.cir"]
    assert ".nodeset v(vctrl)=1.76 v(xvco.xv2i.x)=1.75" in (tmp_path / "code1_cool_start.cir").read_text().splitlines()


def test_schematic_point_that_fails_from_both_starts_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(v2i.capture, "run_ngspice", lambda deck, folder: (1, "Error: no\n"))
    with pytest.raises(BenchError, match="cool start of code 1"):
        v2i.run_code(CASES / "vco_header_slow.spice", CELLS, tmp_path, 1, 1.76)
