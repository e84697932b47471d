import json
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lockcheck  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return json.loads((CASES / name).read_text())


# SETTLING RUN
def settling_edges(c, offset=None):
    offset = c["offset_s"] if offset is None else offset
    ref = [k * c["ref_period_s"] for k in range(c["cycles"])]
    fb = [t + offset + c["amplitude_s"] * math.exp(-t / c["tau_s"]) * math.cos(2 * math.pi * t / c["ring_period_s"])
          for t in ref]
    return ref, fb


def test_phase_error_sign_and_size():
    ref = [k * 12.8e-9 for k in range(5)]
    fb = [t + 0.3e-9 for t in ref]
    errors = lockcheck.phase_errors(ref, fb)
    assert [round(e * 1e12) for _, e in errors] == [300] * 5
    early = lockcheck.phase_errors(ref, [t - 0.3e-9 for t in ref])
    assert all(round(e * 1e12) == -300 for _, e in early)


def test_settling_locks_at_known_time():
    c = case("loop_settling.json")
    ref, fb = settling_edges(c)
    locked, settle = lockcheck.lock_verdict(lockcheck.phase_errors(ref, fb))
    assert locked
    # error envelope 2 ns * exp(-t/0.4 us) falls under 0.17 ns near 0.99 us; the cosine sets the last crossing
    envelope = c["tau_s"] * math.log(c["amplitude_s"] / (lockcheck.LOCK_WINDOW_S - c["offset_s"]))
    assert 0.5 * envelope < settle <= envelope + c["ref_period_s"]


def test_settling_not_locked_when_short_or_offset():
    c = case("loop_settling.json")
    ref, fb = settling_edges(c, offset=0.25e-9)
    assert lockcheck.lock_verdict(lockcheck.phase_errors(ref, fb)) == (False, None)
    ref, fb = settling_edges(c)
    assert not lockcheck.lock_verdict(lockcheck.phase_errors(ref[:150], fb[:150]))[0]
    with pytest.raises(ValueError):
        lockcheck.lock_verdict(lockcheck.phase_errors(ref[:100], fb[:100]))


def test_drift_inside_window_fails():
    ref = [k * 12.8e-9 for k in range(200)]
    fb = [t - 0.15e-9 + 0.3e-9 * k / 200 for k, t in enumerate(ref)]
    assert lockcheck.lock_verdict(lockcheck.phase_errors(ref, fb))[0] is False


def test_garbled_edges_raise():
    with pytest.raises(ValueError):
        lockcheck.phase_errors([0, 12.8e-9, 12.0e-9], [0, 12.8e-9])
    with pytest.raises(ValueError):
        lockcheck.phase_errors([0, float("nan")], [0])
    with pytest.raises(ValueError):
        lockcheck.phase_errors([0, 12.8e-9], [])
    with pytest.raises(ValueError):
        lockcheck.phase_errors([0, 12.8e-9, 25.6e-9], [6.4e-9])


# TEN-CYCLE COUNT
def count_edges(c, intervals):
    fb = [c["first_fb_s"]]
    ring = [c["first_fb_s"] - c["ring_period_s"] / 3]
    for n in intervals:
        ring += [ring[-1] + c["ring_period_s"] * (k + 1) for k in range(n)]
        fb.append(ring[-1] + c["ring_period_s"] / 3)
    ring.append(ring[-1] + c["ring_period_s"])
    return fb, ring


def test_ring_count():
    c = case("loop_counts.json")
    fb, ring = count_edges(c, c["good"])
    counts = lockcheck.ring_counts(fb, ring)
    assert counts == pytest.approx(c["good"], abs=1e-9)
    assert lockcheck.count_ok(counts)
    fb, ring = count_edges(c, c["short"])
    counts = lockcheck.ring_counts(fb, ring)
    assert counts == pytest.approx(c["short"], abs=1e-9)
    assert not lockcheck.count_ok(counts)
    doubled = [t for k in range(len(ring) - 1) for t in (ring[k], (ring[k] + ring[k + 1]) / 2)]
    assert not lockcheck.count_ok(lockcheck.ring_counts(fb, doubled))


def test_ring_count_with_fb_beside_a_ring_edge():
    # FB lands 2 ps before, then 2 ps after a ring edge, as in the tt ten-cycle runs
    period, fb_delay = 400e-12, 2e-12
    ring = [k * period for k in range(200)]
    fb = [ring[10] + fb_delay, ring[42] - fb_delay, ring[74] + fb_delay, ring[106] + fb_delay]
    counts = lockcheck.ring_counts(fb, ring)
    assert counts == pytest.approx([32 - 2 * fb_delay / period, 32 + 2 * fb_delay / period, 32], abs=1e-9)
    assert lockcheck.count_ok(counts, cycles=3)
    fb[2] = ring[75] + fb_delay  # one extra ring cycle in the second interval
    assert lockcheck.ring_counts(fb, ring)[1] == pytest.approx(33 + 2 * fb_delay / period, abs=1e-9)
    assert not lockcheck.count_ok(lockcheck.ring_counts(fb, ring), cycles=3)


def test_ring_count_needs_coverage():
    c = case("loop_counts.json")
    fb, ring = count_edges(c, c["good"])
    with pytest.raises(ValueError):
        lockcheck.ring_counts(fb, ring[: len(ring) // 2])
    with pytest.raises(ValueError):
        lockcheck.count_ok(lockcheck.ring_counts(fb[:5], ring))


# STEP RESPONSE AND SIGN
def step_runs(c, shift_key="fb_shift_s", sign=1):
    step = c["step_s"]
    ref = [k * c["ref_period_s"] for k in range(11)]
    fb_plain = [t + 10e-12 for t in ref]
    ref_step = [t + sign * step for t in ref]
    fb_step = [f + sign * s for f, s in zip(fb_plain, c[shift_key])]
    return ref, fb_plain, ref_step, fb_step


def test_step_response_and_sign():
    c = case("loop_step.json")
    response = lockcheck.step_response(*step_runs(c))
    assert round(response[0] * 1e12) == -200
    assert round(response[9] * 1e12) == round((c["fb_shift_s"][9] - c["step_s"]) * 1e12)
    assert lockcheck.sign_ok(response, c["step_s"])
    early = lockcheck.step_response(*step_runs(c, sign=-1))
    assert lockcheck.sign_ok(early, -c["step_s"])
    assert not lockcheck.sign_ok(early, c["step_s"])


def test_wrong_sign_fails():
    c = case("loop_step.json")
    ref, fb_plain, ref_step, _ = step_runs(c)
    wrong = [f - s for f, s in zip(fb_plain, c["fb_shift_s"])]
    response = lockcheck.step_response(ref, fb_plain, ref_step, wrong)
    assert not lockcheck.sign_ok(response, c["step_s"])
    flat = lockcheck.step_response(ref, fb_plain, ref_step, fb_plain)
    assert not lockcheck.sign_ok(flat, c["step_s"])


def test_step_error_percent():
    c = case("loop_step.json")
    transistor = lockcheck.step_response(*step_runs(c))
    model = lockcheck.step_response(*step_runs(c, "model_shift_s"))
    assert lockcheck.step_err_pct(model, transistor) == pytest.approx(100 * 2e-12 / 200e-12, rel=1e-6)
    doubled = [2 * x for x in transistor]
    assert lockcheck.step_err_pct(doubled, transistor) == pytest.approx(100, rel=1e-9)
    assert lockcheck.step_err_pct(transistor, doubled) == pytest.approx(50, rel=1e-9)
    assert lockcheck.step_err_pct([0, 0, 3], [0, 0, -1]) == pytest.approx(400)


def test_step_error_rejects_bad_input():
    with pytest.raises(ValueError):
        lockcheck.step_err_pct([1, 2], [1, 2, 3])
    with pytest.raises(ValueError):
        lockcheck.step_err_pct([1, 2], [0, 0])
    with pytest.raises(ValueError):
        lockcheck.step_err_pct([1, float("nan")], [1, 2])
    with pytest.raises(ValueError):
        lockcheck.sign_ok([-200e-12, -190e-12], 200e-12)


# RING FIT AND SENSED CORE
def test_fit_ring_recovers_quadratic():
    import loop
    points = [(i * 1e-3, (0.4 + 9.0 * i - 4.0 * i * i) * 1e9) for i in (0.15, 0.2, 0.25, 0.3)]
    f0, f1, f2 = loop.fit_ring(points)
    assert (f0, f1, f2) == (pytest.approx(0.4, abs=1e-6), pytest.approx(9.0, rel=1e-6), pytest.approx(-4.0, rel=1e-6))
    assert loop.fit_ring(list(reversed(points))) == pytest.approx((f0, f1, f2))
    with pytest.raises(loop.BenchError):
        loop.fit_ring([(c, -f) for c, f in points])
    with pytest.raises(loop.BenchError):
        loop.fit_ring(points[:2])


# WHOLE-LOOP START
def square(time, frequency, vdd_lv=1.2):
    return vdd_lv * (np.sin(2 * np.pi * frequency * time) > 0)


def start_data(ring_frequency, divide, stop=300e-9):
    time = np.arange(0, stop, 5e-12)
    return {"time": time, "v(xpll.clkv)": square(time, ring_frequency),
            "v(fb)": square(time, ring_frequency / divide)}


def test_start_check_reads_ring_and_fb():
    import loop
    ring, fb = loop.start_check(start_data(2.5e9, 32), 1.2, 300e-9)
    assert ring == pytest.approx(2.5e9, rel=1e-3)
    assert fb == pytest.approx(78.125e6, rel=1e-2)
    with pytest.raises(loop.BenchError):
        loop.start_check(start_data(2.5e9, 16), 1.2, 300e-9)
    with pytest.raises(loop.BenchError):
        loop.start_check(start_data(2.5e9, 64), 1.2, 300e-9)
    stalled = start_data(2.5e9, 32)
    stalled["v(fb)"] = np.zeros_like(stalled["time"])
    with pytest.raises(loop.BenchError):
        loop.start_check(stalled, 1.2, 300e-9)


def test_saved_state(tmp_path):
    import loop
    nodes = [f".ic v(xpll.n{k}) = {k * 1e-3:g}" for k in range(150)]
    (tmp_path / "start.ic").write_text("* Intermediate Transient Solution\n" + "\n".join(nodes) + "\n")
    state = loop.saved_state(tmp_path, "start")
    assert state.read_text().splitlines() == nodes
    (tmp_path / "short.ic").write_text("\n".join(nodes[:20]) + "\n")
    with pytest.raises(loop.BenchError):
        loop.saved_state(tmp_path, "short")
    (tmp_path / "broken.ic").write_text("\n".join(nodes + [".ic v(xpll.bad) = nan"]) + "\n")
    with pytest.raises(loop.BenchError):
        loop.saved_state(tmp_path, "broken")
    with pytest.raises(loop.BenchError):
        loop.saved_state(tmp_path, "missing")
    filter_nodes = [".ic v(vctrl) = 1.39", ".ic v(xpll.xlpf.zero) = 1.39", ".ic v(xpll.xlpf.xc1.1) = 1.39"]
    (tmp_path / "held.ic").write_text("\n".join(nodes + filter_nodes) + "\n")
    moved = loop.saved_state(tmp_path, "held", 1.338).read_text().splitlines()
    assert moved[:-1] == nodes
    assert moved[-1] == ".ic v(vctrl)=1.338 v(xpll.xlpf.zero)=1.338 v(xpll.xlpf.xc1.1)=1.338 v(xpll.xlpf.xc2.1)=1.338"


def test_ramped_supplies_and_filter_ics():
    import loop
    lines = ["vdda vdda 0 {vdd}", "vsen sen_src 0 {vdd_lv}", "vclr clr_src 0 0",
             "ven en_src 0 pwl(0 0 1n 0 1.1n {vdd_lv})", "rsen sen_src sen 1000"]
    out = loop.ramped(lines)
    assert out[0] == f"vdda vdda 0 pwl(0 0 {loop.START_RAMP:g} {{vdd}})"
    assert out[1] == f"vsen sen_src 0 pwl(0 0 {loop.START_RAMP:g} {{vdd_lv}})"
    assert out[2:] == lines[2:]
    ics = loop.filter_ics(1.4, "xpll.")
    assert ics == [".ic v(vctrl)=1.4 v(xpll.xlpf.zero)=1.4 v(xpll.xlpf.xc1.1)=1.4 v(xpll.xlpf.xc2.1)=1.4"]


def test_whole_loop_decks(tmp_path):
    import loop
    header, netlist, state = tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "s.spice"
    start = loop.xtor_deck("xtor_coarse", header, netlist, 4, 150e-9, vctrl=1.4, trigger=2.1).splitlines()
    assert any(line.startswith("tran ") and line.endswith(" uic") for line in start)
    assert f"stop when time gt {loop.COARSE_HOLD:g} when v(xpll.iztc) lt 2.1" in start
    assert "wrnodev xtor_coarse.ic" in start
    assert f"vpreset preset_src 0 pwl(0 0 {loop.XTOR_RAMP:g} {{vdd_lv}})" in start
    assert "ven en_src 0 0" in start and "vref ref_in 0 0" in start
    assert "vcode2 code2_src 0 pwl(0 0 2e-08 {vdd_lv})" in start and "vcode0 code0_src 0 0" in start
    fine = loop.xtor_deck("xtor_start", header, netlist, 4, 160e-9, state, release=False).splitlines()
    assert f".include {state}" in fine and "wrnodev xtor_start.ic" in fine
    assert not any(line.endswith(" uic") for line in fine)
    assert "vpreset preset_src 0 {vdd_lv}" in fine and "ven en_src 0 0" in fine
    assert any(line.startswith("tran ") and line.endswith(f" {loop.START_STEP:g}") for line in fine)
    assert ".option method=gear klu" in fine and ".option method=trap klu" in start
    assert not any("klu" in line for line in loop.fit_deck(header, netlist, tmp_path, 4, "fit", [(0, 1.0)], 1e-8)[0].splitlines())
    run = loop.xtor_deck("xtor_step", header, netlist, 4, 150e-9, state, 10e-9, 200e-12).splitlines()
    assert f".include {state}" in run
    assert not any(line.endswith(" uic") for line in run)
    preset = next(line for line in run if line.startswith("vpreset "))
    assert preset.endswith(f"pwl(0 {{vdd_lv}} {loop.PRESET_RELEASE:.6g} {{vdd_lv}} {loop.PRESET_RELEASE + loop.EDGE:.6g} 0)")
    ref = next(line for line in run if line.startswith("vref "))
    assert ref.split()[5] == f"{10e-9 + 200e-12 - loop.EDGE / 2:.6g}"
    en = next(line for line in run if line.startswith("ven "))
    assert f" {10e-9 - loop.EN_LEAD:.6g} 0 " in en
    assert ".option method=trap klu" in run


def test_hold_saves_and_later_start(tmp_path):
    import loop
    header, netlist, state = tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "s.spice"
    hold = loop.xtor_deck("xtor_hold", header, netlist, 4, 30e-9, state, saves=(1e-9, 2e-9), step=6e-12).splitlines()
    body = hold[hold.index("stop when time gt 1e-09"):]
    assert body[:9] == ["stop when time gt 1e-09", "tran 6e-12 3e-08 0 6e-12", "wrnodev xtor_hold_0.ic", "delete all",
                        "stop when time gt 2e-09", "resume", "wrnodev xtor_hold_1.ic", "delete all", "resume"]
    assert body[9].startswith("wrdata xtor_hold.dat ")
    assert "ven en_src 0 0" in hold and "vref ref_in 0 0" in hold
    later = loop.xtor_deck("xtor_step", header, netlist, 4, 150e-9, state, 10e-9, 40e-12, offset=4e-9,
                           step=loop.TEN_STEP, tref=12.81e-9).splitlines()
    assert "vpreset preset_src 0 0" in later
    ref = next(line for line in later if line.startswith("vref ")).split()
    assert ref[5] == f"{10e-9 + 40e-12 - 4e-9 - loop.EDGE / 2:.6g}"
    assert ref[8] == f"{12.81e-9 / 2 - loop.EDGE:.6g}" and ref[9] == "1.281e-08)"
    en = next(line for line in later if line.startswith("ven "))
    assert f" {10e-9 - loop.EN_LEAD - 4e-9:.6g} 0 " in en
    assert f"tran {loop.TEN_STEP:g} {146e-9:.6g} 0 {loop.TEN_STEP:g}" in later


def test_hold_saves_hold_an_fb_edge_after_a_state():
    import loop
    saves = loop.HOLD_SAVES
    assert all(b - a == pytest.approx(1e-9) for a, b in zip(saves, saves[1:]))
    # the last FB edge lies within a period of the end, and a state must come RESTART_LEAD before it
    assert saves[-1] <= loop.HOLD_STOP - loop.RESTART_LEAD
    assert saves[0] <= loop.HOLD_STOP - loop.TREF * 1.01 - loop.RESTART_LEAD
    assert loop.RESTART_LEAD > loop.EN_LEAD + 0.2e-9  # the state comes before EN's edge


def test_state_time(tmp_path):
    import loop
    path = tmp_path / "xtor_hold_3.ic"
    path.write_text("* Intermediate Transient Solution\n* Circuit: * atrevo_pll\n"
                    "* Recorded at simulation time: 4.008e-09\n.ic v(fb) = 0.1\n")
    assert loop.state_time(path) == pytest.approx(4.008e-9)
    path.write_text(".ic v(fb) = 0.1\n")
    with pytest.raises(loop.BenchError):
        loop.state_time(path)
    path.write_text("* Recorded at simulation time: soon\n")
    with pytest.raises(loop.BenchError):
        loop.state_time(path)


def test_pass_schedule(tmp_path, monkeypatch):
    import loop
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text('#!/bin/sh\nname=${2%.cir}\necho "start $name" >> ../order\nsleep 0.2\n'
                    'echo "end $name" >> ../order\necho "${name}_done"\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    finished = []
    passes = [
        loop.Pass("a", [], lambda: "* a\n", lambda: finished.append("a")),
        loop.Pass("b", [], lambda: "* b\n"),
        loop.Pass("c", ["a"], lambda: "* c\n"),
        loop.Pass("d", ["c", "b"], lambda: "* d\n"),
        loop.Pass("e", [], lambda: "* e\n"),
    ]
    cpu, wall = loop.run(passes, folder)
    assert set(cpu) == set(wall) == {"a", "b", "c", "d", "e"} and finished == ["a"]
    order = (tmp_path / "order").read_text().split("\n")[:-1]
    running, most = set(), 0
    for line in order:
        event, name = line.split()
        if event == "start":
            running.add(name)
            most = max(most, len(running))
        else:
            running.discard(name)
    assert most == 2
    assert order.index("end a") < order.index("start c")
    assert order.index("end c") < order.index("start d") and order.index("end b") < order.index("start d")
    with pytest.raises(loop.BenchError):
        loop.run([loop.Pass("f", ["g"], lambda: "* f\n")], folder)


def test_pass_left_out_once_its_needs_have_run(tmp_path, monkeypatch):
    import loop
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text('#!/bin/sh\nname=${2%.cir}\necho "$name" >> ../order\necho "${name}_done"\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    verdict = {}
    passes = [
        loop.Pass("phase", [], lambda: "* phase\n", lambda: verdict.update(lock=False)),
        loop.Pass("plain", ["phase"], lambda: "* plain\n", wanted=lambda: verdict["lock"]),
        loop.Pass("model", [], lambda: "* model\n"),
    ]
    cpu, _ = loop.run(passes, folder)
    assert set(cpu) == {"phase", "model"}
    assert "plain" not in (tmp_path / "order").read_text().split()
    verdict.clear()
    passes[0].done = lambda: verdict.update(lock=True)
    cpu, _ = loop.run([loop.Pass(p.name, p.needs, p.build, p.done, wanted=p.wanted) for p in passes], folder)
    assert set(cpu) == {"phase", "plain", "model"}


# SETTLED BIAS
BIAS_POINT = {
    "vctrl": 1.57, "iptat": 1.30, "iztc": 1.206, "vbn": 1.052, "tapp": 2.1, "tapn": 2.1,
    "itail": 1.84, "xvco.vbp": 1.69, "xvco.vrefsw": 2.22, "ring1p": 2.1,
    "xvco.xstage1.degen": 0.3, "xclock.out": 0.6,
    "xsensor_bias.pcore": 1.38, "xsensor_bias.xq1a.t": 0.01, "xvco.xv2i.gate": 1.78,
    "xvco.xbias.x1": 0.9, "xvco.xreplica.nref": 0.8, "xdivider.qp": 2.0,
}


FLAT_BIAS_POINT = {
    "vctrl": 1.57, "iptat": 1.30, "iztc": 1.206, "vbn": 1.052, "itail": 1.84, "xvco.vbp": 1.69,
    "xvco.vrefsw": 2.22, "xvco.xstage1_degen": 0.3, "xvco.x9.dt": 0.02, "xsensor_bias.pcore": 1.38,
    "xvco.xv2i_gate": 1.78, "xvco.xbias_xq1.t": 0.03, "xvco.xreplica_nref": 0.8,
}


def test_settled_bias_names_only_the_bias_nets():
    import loop
    found = loop.settled_bias(BIAS_POINT, CASES / "vco_cells.spice")
    assert found == {
        "xpll.iptat": 1.30, "xpll.iztc": 1.206, "xpll.vbn": 1.052, "xpll.itail": 1.84,
        "xpll.xvco.vbp": 1.69, "xpll.xvco.vrefsw": 2.22, "xpll.xsensor.xbias.pcore": 1.38,
        "xpll.xsensor.xbias.xq1a.t": 0.01, "xpll.xvco.xv2i.gate": 1.78, "xpll.xvco.xbias.x1": 0.9,
        "xpll.xvco.xreplica.nref": 0.8,
    }
    with pytest.raises(loop.BenchError):
        loop.settled_bias({k: v for k, v in BIAS_POINT.items() if k != "iztc"}, CASES / "vco_cells.spice")
    with pytest.raises(loop.BenchError):
        loop.settled_bias({k: v for k, v in BIAS_POINT.items() if not k.startswith("xvco.xreplica.")},
                          CASES / "vco_cells.spice")


def test_settled_bias_on_the_flat_block_keeps_its_names():
    import loop
    flat = CASES / "vco_core_flat.spice"
    assert loop.settled_bias(FLAT_BIAS_POINT, flat) == {
        "xpll.iptat": 1.30, "xpll.iztc": 1.206, "xpll.vbn": 1.052, "xpll.itail": 1.84,
        "xpll.xvco.vbp": 1.69, "xpll.xvco.vrefsw": 2.22, "xpll.xsensor.xbias.pcore": 1.38,
        "xpll.xvco.xv2i_gate": 1.78, "xpll.xvco.xbias_xq1.t": 0.03, "xpll.xvco.xreplica_nref": 0.8,
    }
    with pytest.raises(loop.BenchError, match="xreplica"):
        loop.settled_bias({k: v for k, v in FLAT_BIAS_POINT.items() if k != "xvco.xreplica_nref"}, flat)
    with pytest.raises(loop.BenchError):
        loop.settled_bias(BIAS_POINT, CASES / "missing.spice")


def test_saved_state_takes_the_settled_bias(tmp_path):
    import loop
    nodes = [f".ic v(xpll.n{k}) = {k * 1e-3:g}" for k in range(150)]
    held = [".ic v(xpll.iztc) = 1.148", ".ic v(xpll.xvco.vrefsw) = 2.156", ".ic v(vctrl) = 1.46"]
    (tmp_path / "start.ic").write_text("\n".join(nodes + held) + "\n")
    bias = {"xpll.iztc": 1.206, "xpll.xvco.vrefsw": 2.22}
    lines = loop.saved_state(tmp_path, "start", 1.57, bias).read_text().splitlines()
    assert lines[:150] == nodes
    assert lines[150:] == [".ic v(xpll.iztc)=1.206", ".ic v(xpll.xvco.vrefsw)=2.22",
                           ".ic v(vctrl)=1.57 v(xpll.xlpf.zero)=1.57 v(xpll.xlpf.xc1.1)=1.57 v(xpll.xlpf.xc2.1)=1.57"]
    with pytest.raises(loop.BenchError):
        loop.saved_state(tmp_path, "start", 1.57, {**bias, "xpll.xvco.elsewhere": 1.0})


def op_raw(values):
    head = ["Title: bias", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(values)}",
            "No. Points: 1", "Variables:"]
    head += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(values)]
    rows = [f" 0\t{volts}" if index == 0 else f"\t{volts}" for index, volts in enumerate(values.values())]
    return "\n".join(head + ["Values:"] + rows) + "\n\n"


def test_bias_state_takes_the_operating_point_or_else_the_sweep(tmp_path):
    import loop
    import vco
    key = vco.point_key(1, None, 1.57)
    (tmp_path / "bias_op.raw").write_text(op_raw({"vctrl": 1.57, "iztc": 1.206}))
    (tmp_path / "bias_dc.raw").write_text(op_raw({"vctrl": 1.57, "iztc": 1.199}))
    (tmp_path / "bias.log").write_text("start_op_done\nstart_dc_done\n")
    assert loop.bias_state(tmp_path, "bias", key)["iztc"] == 1.206
    (tmp_path / "bias.log").write_text("Error: op failed\nstart_op_done\nstart_dc_done\n")
    assert loop.bias_state(tmp_path, "bias", key)["iztc"] == 1.199
    (tmp_path / "bias.log").write_text("start_op_done\nstart_dc_done\n")
    (tmp_path / "bias_op.raw").write_text(op_raw({"vctrl": 1.2, "iztc": 1.206}))
    assert loop.bias_state(tmp_path, "bias", key)["iztc"] == 1.199
    (tmp_path / "bias.log").write_text("start_op_done\n")
    with pytest.raises(loop.BenchError):
        loop.bias_state(tmp_path, "bias", key)
    (tmp_path / "bias.log").write_text("start_op_done\nstart_dc_done\n")
    (tmp_path / "bias_dc.raw").write_text("garbled\n")
    with pytest.raises(loop.BenchError):
        loop.bias_state(tmp_path, "bias", key)


# SETTLED FIT POINTS
def ring_record(c, ghz, ma, ghz_from=None, ma_from=None, tau_s=None):
    """Ring edges and tail current, each approaching its final value exponentially when a start is given."""
    time = np.arange(0, c["stop_s"] + c["step_s"] / 2, c["step_s"])
    decay = np.exp(-time / tau_s) if tau_s else np.zeros_like(time)
    frequency = ghz * 1e9 + ((ghz_from or ghz) - ghz) * 1e9 * decay
    current = ma * 1e-3 + ((ma_from or ma) - ma) * 1e-3 * decay
    phase = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    return edges, time, current


def test_settled_point_reads_frequency_and_current():
    c = case("loop_fit_settling.json")
    edges, time, current = ring_record(c, **c["settled"])
    ma, hz, spread = lockcheck.settled_point(edges, time, current, c["start_s"], c["stop_s"], c["tolerance"])
    assert hz == pytest.approx(1.870e9, rel=1e-3)
    assert ma == pytest.approx(0.176e-3, rel=1e-3)
    assert spread < c["tolerance"] / 10


def test_settled_point_flags_an_unsettled_ring():
    c = case("loop_fit_settling.json")
    edges, time, current = ring_record(c, **c["unsettled"])
    spread = lockcheck.settled_point(edges, time, current, c["start_s"], c["stop_s"], c["tolerance"])[2]
    assert spread > c["tolerance"]
    falling = dict(c["unsettled"], ghz_from=2.033, ma_from=0.156)
    edges, time, current = ring_record(c, **falling)
    assert lockcheck.settled_point(edges, time, current, c["start_s"], c["stop_s"], c["tolerance"])[2] > c["tolerance"]


def test_settled_point_flags_a_drifting_current_alone():
    c = case("loop_fit_settling.json")
    edges, time, _ = ring_record(c, **c["settled"])
    current = ring_record(c, **c["unsettled"])[2]
    assert lockcheck.settled_point(edges, time, current, c["start_s"], c["stop_s"], c["tolerance"])[2] > c["tolerance"]


def test_settled_point_rejects_bad_input():
    c = case("loop_fit_settling.json")
    edges, time, current = ring_record(c, **c["settled"])
    window = (c["start_s"], c["stop_s"], c["tolerance"])
    with pytest.raises(ValueError):
        lockcheck.settled_point(edges[edges < 35e-9], time, current, *window)
    with pytest.raises(ValueError):
        lockcheck.settled_point(edges, time, np.where(time > 40e-9, np.nan, current), *window)
    with pytest.raises(ValueError):
        lockcheck.settled_point(edges[::-1], time, current, *window)
    with pytest.raises(ValueError):
        lockcheck.settled_point(edges, time, current[:-1], *window)


def test_fit_point_uses_the_window_at_the_end():
    import loop
    c = case("loop_fit_settling.json")
    edges, time, current = ring_record(c, **c["settled"])
    tap = np.sin(2 * np.pi * 1.870e9 * time - np.pi / 2)
    data = {"time": time, "v(tapp)": tap, "v(tapn)": -tap, "i(vitail)": current}
    ma, hz, spread = loop.fit_point(data, c["stop_s"])
    assert hz == pytest.approx(1.870e9, rel=1e-3)
    assert spread < c["tolerance"]


def test_fit_deck_runs_each_point_from_its_own_operating_point(tmp_path):
    import loop
    text, stop = loop.fit_deck(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 3, "fit_rerun1",
                               [(1, 1.25), (3, 1.75)], 60e-9)
    lines = text.splitlines()
    assert stop == pytest.approx(60e-9 + loop.FIT_WINDOW)
    assert not any(line.startswith(".nodeset") or line.startswith(".ic") for line in lines)
    trans = [i for i, line in enumerate(lines) if line.startswith("tran ")]
    assert len(trans) == 2 and not any(lines[i].endswith("uic") for i in trans)
    assert lines[trans[0] - 1] == "alter vctrl = 1.25" and lines[trans[1] - 1] == "alter vctrl = 1.75"
    assert lines[trans[1] + 1].startswith("wrdata fit_rerun1_3.dat ")
    assert "echo fit_rerun1_done" in lines


def test_pass_rerun_at_a_smaller_step_after_a_time_step_stop(tmp_path, monkeypatch):
    import loop
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text('#!/bin/sh\nif grep -q coarse "$2"; then echo "Timestep too small"; exit 1; fi\n'
                    'echo "$(basename "$2" .cir)_done"\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    done = []
    passes = [loop.Pass("settle", [], lambda: "* coarse\n", lambda: done.append("settle"),
                        [lambda: "* coarse again\n", lambda: "* fine\n"])]
    loop.run(passes, folder)
    assert done == ["settle"]
    assert (folder / "settle.cir").read_text() == "* fine\n"
    assert (folder / "settle_stopped2.log").is_file()
    stuck = [loop.Pass("settle", [], lambda: "* coarse\n", None, [lambda: "* coarse again\n"])]
    with pytest.raises(loop.BenchError):
        loop.run(stuck, folder)


def test_saved_state_leaves_out_the_dropped_nets(tmp_path):
    import loop
    nodes = [f".ic v(xpll.n{k}) = {k * 1e-3:g}" for k in range(150)]
    chain = [".ic v(xpll.xvco.xreplica.vrep1) = 2.37", ".ic v(xpll.xvco.xreplica.VREP2) = 2.36",
             ".ic v(xpll.iztc) = 1.1"]
    (tmp_path / "start.ic").write_text("\n".join(nodes + chain) + "\n")
    dropped = {"xpll.xvco.xreplica.vrep1", "xpll.xvco.xreplica.vrep2", "xpll.iztc"}
    assert loop.saved_state(tmp_path, "start", dropped=dropped).read_text().splitlines() == nodes
    lines = loop.saved_state(tmp_path, "start", None, {"xpll.n3": 0.5, "xpll.iztc": 1.2}, dropped)
    assert lines.read_text().splitlines() == [line for line in nodes if "n3)" not in line] + [".ic v(xpll.n3)=0.5"]
    assert loop.saved_state(tmp_path, "start").read_text().splitlines() == nodes + chain
