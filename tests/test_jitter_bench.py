import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import jitter  # noqa: E402
from jitter import EstimateError  # noqa: E402

CASES = ROOT / "tests" / "cases"
HEADER = CASES / "vco_header_slow.spice"


def raw_text(names, rows):
    lines = ["Title: * noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "inoise_spectrum", "onoise_q.xdut.xq1.qnpn13g2", "onoise_q.xdut.xq1.qnpn13g2_ic",
         "onoise_n.xdut.xr3.nr1", "onoise_n.xdut.xr3.nr1_body thermal noise", "onoise_n.xdut.xr3.nr1_body thermal noise",
         "onoise_n.xnext.xm1.nsg13_hv_pmos", "onoise_n.xnext.xm1.nsg13_hv_pmos_flicker", "onoise_spectrum"]
ROWS = [[1e3, 1e-12, 3e-9, 3e-9, 4e-9, 4e-9, 4e-9, 1e-9, 1e-9, 5.1e-9],
        [1e6, 1e-12, 3e-9, 3e-9, 4e-9, 4e-9, 4e-9, 1e-9, 1e-9, 5.1e-9]]


# RAW FILES
def test_noise_raw_file_is_read_with_names_that_hold_spaces(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(raw_text(NAMES, ROWS))
    vectors = jitter.read_noise(path)
    assert vectors["frequency"] == pytest.approx([1e3, 1e6])
    assert vectors["onoise_n.xdut.xr3.nr1_body thermal noise"] == pytest.approx([4e-9, 4e-9])
    assert vectors["onoise_spectrum"] == pytest.approx([5.1e-9, 5.1e-9])


@pytest.mark.parametrize("damage", ["short", "text", "missing"])
def test_garbled_raw_file_fails(tmp_path, damage):
    path = tmp_path / "a.raw"
    text = raw_text(NAMES, ROWS)
    if damage == "short":
        text = text[: text.rindex("\t")]
    elif damage == "text":
        text = text.replace("4.000000000000000e-09", "four", 1)
    else:
        path = tmp_path / "none.raw"
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(EstimateError):
        jitter.read_noise(path)


def test_device_totals_are_picked_and_grouped(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(raw_text(NAMES, ROWS))
    vectors = jitter.read_noise(path)
    every = jitter.device_noise(vectors)
    assert sorted(every) == ["n.xdut.xr3.nr1", "n.xnext.xm1.nsg13_hv_pmos", "q.xdut.xq1.qnpn13g2"]
    assert sorted(jitter.device_noise(vectors, exclude=jitter.TAIL_DEVICES)) == \
        ["n.xnext.xm1.nsg13_hv_pmos", "q.xdut.xq1.qnpn13g2"]
    assert sorted(jitter.device_noise(vectors, groups=jitter.TAIL_DEVICES)) == ["n.xdut.xr3.nr1"]
    with pytest.raises(EstimateError):
        jitter.device_noise(vectors, groups=(".xcp.",))


def test_summed_adds_device_powers(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(raw_text(NAMES, ROWS))
    vectors = jitter.read_noise(path)
    total = jitter.summed(vectors, (".xdut.",), np.array([1e4, 1e5]))
    assert total == pytest.approx([(3e-9) ** 2 + (4e-9) ** 2] * 2, rel=1e-9)
    with pytest.raises(EstimateError, match="covers"):
        jitter.summed(vectors, (".xdut.",), np.array([1e4, 1e7]))


def test_stage_spectra_refer_each_device_to_the_input(tmp_path):
    results = {}
    for index, ohms in enumerate((1e3, 2e3)):
        rows = [row[:] for row in ROWS]
        for row in rows:
            row[1] = row[-1] / ohms  # input-referred total for this transimpedance
        path = tmp_path / f"stage{index}_out.raw"
        path.write_text(raw_text(NAMES, rows))
        results[f"stage{index}_out"] = jitter.read_noise(path)
    spectra = jitter.stage_spectra(results, np.array([0.0, 0.5]), "out", exclude=jitter.TAIL_DEVICES)
    assert spectra.devices["q.xdut.xq1.qnpn13g2"][:, 0] == pytest.approx([(3e-9 / 1e3) ** 2, (3e-9 / 2e3) ** 2])
    assert "n.xdut.xr3.nr1" not in spectra.devices


# DECKS
def test_noise_runs_write_every_odd_plot():
    lines = jitter.noise_control([("a", "noise v(x) v1 dec 1 1 10 1"), ("b", ["alter v1 dc=1", "noise v(y) v1 dec 1 1 10 1"])])
    assert lines.index("setplot noise1") < lines.index("write a.raw") < lines.index("setplot noise3") < \
        lines.index("write b.raw")


def test_kick_source_carries_the_charge_in_its_direction():
    times = np.array([1e-9, 2e-9])
    line = jitter.kick_source("Ik", "p", "n", times, jitter.KICK_CHARGE)
    words = line.split()
    assert words[:3] == ["Ik", "n", "p"]  # from n through the source into p
    values = np.array(line[line.index("(") + 1:-1].split(), float).reshape(-1, 2)
    charge = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx(2 * jitter.KICK_CHARGE, rel=1e-6)
    assert np.all(np.diff(values[:, 0]) > 0)


def test_kicks_step_through_the_cycle():
    period = 400e-12
    times = jitter.kick_times(period)
    assert len(times) == jitter.OUTPUT_KICKS + jitter.TAIL_KICKS
    phases = (times[: jitter.OUTPUT_KICKS] - times[0]) / period % 1
    assert np.max(np.diff(np.sort(phases))) == pytest.approx(1 / jitter.OUTPUT_KICKS, rel=1e-6)
    assert np.min(np.diff(times)) > jitter.KICK_SPACING * period


def test_filter_noise_deck_has_no_shunt():
    deck, stems = jitter.filter_deck(HEADER, HEADER, 1.3)
    assert "rshunt" not in deck and stems == ["filter"]
    assert "noisy=0" in deck and "ac 1" in deck


def test_pump_noise_deck_turns_both_switches_on_then_off():
    deck, stems = jitter.pump_deck(HEADER, HEADER, 1.3, 2.375)
    assert stems == ["pump_on", "pump_idle"]
    lines = deck.splitlines()
    on = lines.index("write pump_on.raw")
    assert {"alter vup dc=2.375", "alter vdn dc=2.375", "alter vupb dc=0", "alter vdnb dc=0"} <= set(lines[:on])
    assert {"alter vup dc=0", "alter vdn dc=0"} <= set(lines[on:])


# WAVEFORMS
def test_tap_edges_begin_rising_and_alternate():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.sin(2 * np.pi * 2.5e9 * time + 2.0)
    edges, rising = jitter.tap_edges(time, wave / 2, -wave / 2, start=0.0)
    assert rising[0] and np.all(rising[1:] != rising[:-1])
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 200e-12), rel=1e-3)


def pulses(widths, level=2.375):
    time = np.arange(0, jitter.REF_EDGES[-1] + 2e-9, 2e-12)
    columns = {"time": time}
    for node, width in widths.items():
        wave = np.zeros(len(time))
        for edge in jitter.REF_EDGES:
            wave[(time >= edge + 0.1e-9) & (time < edge + 0.1e-9 + width)] = level
        columns[node] = wave
    return columns


def test_on_time_is_the_mean_of_up_and_down():
    columns = pulses({"v(uph)": 200e-12, "v(dnh)": 300e-12})
    assert jitter.on_time(columns, 2.375 / 2) == pytest.approx(250e-12, abs=4e-12)
    columns = pulses({"v(uph)": 300e-12, "v(dnh)": 200e-12})
    assert jitter.on_time(columns, 2.375 / 2) == pytest.approx(250e-12, abs=4e-12)


def test_a_missing_pump_pulse_fails():
    columns = pulses({"v(uph)": 200e-12, "v(dnh)": 200e-12})
    columns["v(dnh)"][:] = 0.0
    with pytest.raises(EstimateError):
        jitter.on_time(columns, 2.375 / 2)


def test_a_coarse_kick_transient_fails():
    period = 400e-12
    time = np.arange(0, 20e-9, period / 100)
    wave = np.sin(2 * np.pi * time / period)
    columns = {"time": time, "v(tapp)": wave, "v(tapn)": -wave}
    with pytest.raises(EstimateError, match="time step"):
        jitter.read_kicks(columns, jitter.kick_times(period), period)


def test_sweeps_must_cover_the_band(tmp_path):
    vectors = {"frequency": np.logspace(3, 9, 7)}
    jitter.in_band(vectors, np.array([1e4, 2e7]))
    with pytest.raises(EstimateError):
        jitter.in_band(vectors, np.array([1e2, 2e7]))


def test_gain_is_output_over_input_at_the_lowest_frequency():
    vectors = {"onoise_spectrum": np.array([2e-8, 1e-8]), "inoise_spectrum": np.array([8e-8, 1e-8])}
    assert jitter.gain_at_low_end(vectors) == pytest.approx(0.25)


def test_no_gain_fails():
    vectors = {"onoise_spectrum": np.array([2e-8, 1e-8]), "inoise_spectrum": np.array([0.0, 1e-8])}
    with pytest.raises(EstimateError):
        jitter.gain_at_low_end(vectors)


def test_supply_points_start_from_an_operating_point(tmp_path):
    import vco

    sweep = vco.Sweep(HEADER, CASES / "vco_cells.spice", tmp_path)
    keys = [vco.point_key(5, None, 1.4, sign * vco.PUSH_STEP) for sign in (-1, 1)]
    lines = jitter.supply_deck(sweep, keys, 2.375).splitlines()
    control = lines[lines.index(".control"):]
    assert "reset" not in control and control.index("op") < control.index("alter vdda dc=2.325")
    assert control.index("alter vdda dc=2.325") < control.index("wrdata point0_0.dat v(tapp) v(tapn)") < \
        control.index("alter vdda dc=2.425") < control.index("wrdata point0_1.dat v(tapp) v(tapn)")
    assert sum(line.startswith("tran ") for line in control) == 2


def test_supply_points_that_fail_run_again_from_a_transient(tmp_path, monkeypatch):
    import vco

    sweep = vco.Sweep(HEADER, CASES / "vco_cells.spice", tmp_path)
    monkeypatch.setattr(jitter.capture, "run_ngspice", lambda deck, folder: (1, "op\nError: no convergence\n"))
    again = []

    def run(keys):
        again.extend(keys)
        sweep.results.update({key: 2.5e9 + 1e7 * key[3] / vco.PUSH_STEP for key in keys})

    monkeypatch.setattr(sweep, "run", run)
    assert jitter.pushing(sweep, 5, 1.4) == pytest.approx(2e8, rel=1e-9)  # 20 MHz over 100 mV
    assert len(again) == 2 and sweep.sessions == 1


def test_supply_points_that_fail_twice_fail(tmp_path, monkeypatch):
    import vco

    sweep = vco.Sweep(HEADER, CASES / "vco_cells.spice", tmp_path)
    monkeypatch.setattr(jitter.capture, "run_ngspice", lambda deck, folder: (1, ""))
    monkeypatch.setattr(sweep, "run", lambda keys: sweep.results.update({key: vco.BenchError("no") for key in keys}))
    with pytest.raises(vco.BenchError):
        jitter.pushing(sweep, 5, 1.4)


def test_kick_deck_names_its_solver(tmp_path):
    import vco

    sweep = vco.Sweep(HEADER, CASES / "vco_cells.spice", tmp_path)
    plain, _ = jitter.kick_deck(sweep, 5, 1.4, 400e-12)
    fast, times = jitter.kick_deck(sweep, 5, 1.4, 400e-12, "klu")
    options = [line for line in fast.splitlines() if line.startswith(".option")]
    assert options == [jitter.capture.OPTIONS + " klu"]
    assert plain.replace(jitter.capture.OPTIONS + "\n", jitter.capture.OPTIONS + " klu\n") == fast
    assert len(times) == jitter.OUTPUT_KICKS + jitter.TAIL_KICKS


def test_kick_transient_falls_back_to_the_sparse_solver(tmp_path, monkeypatch):
    import vco

    sweep = vco.Sweep(HEADER, CASES / "vco_cells.spice", tmp_path)
    decks = []

    def run(deck, folder, markers):
        decks.append(Path(deck).name)
        raise jitter.capture.CaptureError("kicks_done: ngspice reported 'Error'")

    monkeypatch.setattr(jitter.capture, "checked_run", run)
    with pytest.raises(EstimateError, match="kick transient"):
        jitter.estimate(HEADER, CASES / "vco_cells.spice", tmp_path / "estimate", 5, sweep, 1.4, 2.5e9, 1.4e9, None, 2.375)
    assert decks == ["kicks.cir", "kicks_sparse.cir"]
    assert " klu" in (tmp_path / "estimate" / "kicks.cir").read_text()
    assert " klu" not in (tmp_path / "estimate" / "kicks_sparse.cir").read_text()


# LOOP IN LOCK AT 2.5 GHZ
def test_loop_at_takes_the_gain_near_lock_and_the_ring_lag(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter.v2i, "v2i_response", lambda *args: {"pole_mhz": 40.0})
    filter_fit = lambda header, netlist, folder, controls: [(4.7e3, 120e-12, 2.4e-12, 1e-4)]  # noqa: E731
    near = lambda folder, control: {"kpd": 30e-6, "ring_tau": 8e-9, "ring_undershoot": 0.3}  # noqa: E731
    loop = jitter.loop_at(None, None, tmp_path, 3, 1.4, 1.5e9, filter_fit, near)
    assert (loop.icp_up, loop.icp_down) == (30e-6, 30e-6)
    assert (loop.ring_tau, loop.ring_undershoot) == (8e-9, 0.3)
    assert loop.v2i_pole == pytest.approx(40e6) and loop.kvco == 1.5e9 and loop.c2 == 2.4e-12


def test_loop_at_without_the_gain_near_lock_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(jitter.v2i, "v2i_response", lambda *args: {"pole_mhz": 40.0})
    filter_fit = lambda header, netlist, folder, controls: [(4.7e3, 120e-12, 2.4e-12, 1e-4)]  # noqa: E731
    with pytest.raises(KeyError):
        jitter.loop_at(None, None, tmp_path, 3, 1.4, 1.5e9, filter_fit, lambda folder, control: {"kpd": 30e-6})
