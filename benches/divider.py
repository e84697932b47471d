#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

import vco
from waveform import crossings

LEVELS = vco.LEVELS + [vco.ROOT / "spice" / "divider.spice"]
STAGES = ("q2", "q4", "q8", "q16", "q32")  # outputs of the five divide-by-2 stages
RATIO = 32
VCO8_RATIO = 8

# OUTPUT LOADS
# Both outputs carry pin capacitance in place of their flops, which stall the operating point
# with the clock at mid-rail, as CLKV does in the vco bench.
FB_LOAD = 10e-15  # the pfd's FB gates (MPAD, MN2YD) about 5 fF and a 5 fF wire
VCO8_LOAD = 22.8e-15  # six dfrbp CLK pins of atrevo_ctrl at 2.97 fF and a 5 fF wire

# OUTPUT GATE ON CKV
# The gate's flops are held in reset through the operating point, whose clock sits at mid-rail, and
# released once the ring runs.
GATE_RELEASE = 1e-9
CLKOUT_LOAD = 23.7e-15  # a buf_4 A pin, 3.7 fF in the typical 1.2 V Liberty, and a 20 fF wire
CONTROL_OHMS = 100
RAIL_FRACTION = 0.1  # a logic level lies within this fraction of VDDD from its rail

# A current kick into each stage's output breaks the latches' balanced operating point.
STAGE_KICK_AMPS = 50e-6
SETTLE_CYCLES = 8  # ring cycles to the first measured edge, the divider's start included
COUNT_CYCLES = 64  # ring cycles that the bench's count spans, at least
LATENCY_CYCLES = 1.5 * RATIO  # ring cycles of a latency run alone
STEPS_PER_CYCLE = 50  # largest time step against the ring period


class DividerError(vco.BenchError):
    pass


def stage_nodes(stage):
    return f"xdiv.{stage}p", f"xdiv.{stage}n"


def latency(source_edges, target_edges):
    """Mean delay from each target edge back to the latest source edge before it."""
    source_edges, target_edges = np.asarray(source_edges, float), np.asarray(target_edges, float)
    if len(source_edges):
        target_edges = target_edges[target_edges > source_edges[0]]
    if not len(source_edges) or not len(target_edges):
        raise DividerError("no edge pair to measure a delay")
    index = np.searchsorted(source_edges, target_edges) - 1
    return float(np.mean(target_edges - source_edges[index]))


def ring_edges(columns, names):
    """Time, the tap's differential voltage and its rising crossings, once the tap and names are
    found in columns with every value a number."""
    names = ["time", "v(tapp)", "v(tapn)", *names]
    missing = [name for name in names if name not in columns]
    if missing:
        raise DividerError("the run wrote no " + ", ".join(missing))
    for name in names:
        if not np.all(np.isfinite(np.asarray(columns[name], float))):
            raise DividerError(f"{name} holds a value that is not a number")
    time = np.asarray(columns["time"], float)
    tap = np.asarray(columns["v(tapp)"], float) - np.asarray(columns["v(tapn)"], float)
    return time, tap, crossings(time, tap, 0.0, "rise")


def divider_figures(columns, vdd_lv, settle, cycles=0):
    """Division, stage swings and the FB and VCO/8 latencies of one run, from settle s on, over
    cycles ring cycles at least.

    Each stage's delay runs from the latest crossing of its input before each crossing of its
    output, so the latency is the sum of the stage delays and holds while each is under half its
    input period.
    """
    names = ["v(fb)", "v(vco8)"] + [f"v({node})" for stage in STAGES for node in stage_nodes(stage)]
    time, tap, ring_rises = ring_edges(columns, names)
    measured = ring_rises[ring_rises >= settle]
    if len(measured) < 2:
        raise DividerError(f"the ring does not run after {settle * 1e9:.2f} ns")
    if len(measured) - 1 < cycles:
        raise DividerError(f"{len(measured) - 1} ring cycles after {settle * 1e9:.2f} ns, {cycles:g} needed")
    figures = {"ring_ghz": (len(measured) - 1) / (measured[-1] - measured[0]) * 1e-9}

    # stage by stage
    keep = time >= settle
    edges, delay, swings = crossings(time, tap, 0.0, "both"), 0.0, []
    for stage in STAGES:
        positive, negative = (np.asarray(columns[f"v({node})"], float) for node in stage_nodes(stage))
        difference = positive - negative
        swings.append((np.max(difference[keep]) - np.min(difference[keep])) / 2)
        figures[f"swing_{stage}_mv"] = swings[-1] * 1e3
        output = crossings(time, difference, 0.0, "both")
        delay += latency(edges, output[output >= settle])
        edges = output
        if stage == "q8":
            q8_edges, q8_delay = edges, delay
    figures["min_swing_mv"] = min(swings) * 1e3

    # 1.2 V outputs
    fb, vco8 = (np.asarray(columns[name], float) for name in ("v(fb)", "v(vco8)"))
    figures["fb_delay_ps"] = (delay + converter_latency(edges, time, fb, vdd_lv / 2, settle)) * 1e12
    figures["vco8_delay_ps"] = (q8_delay + converter_latency(q8_edges, time, vco8, vdd_lv / 2, settle)) * 1e12

    # ring cycles between output edges
    fb_rises, vco8_rises = (crossings(time, wave, vdd_lv / 2, "rise") for wave in (fb, vco8))
    fb_rises, vco8_rises = fb_rises[fb_rises >= settle], vco8_rises[vco8_rises >= settle]
    figures["fb_counts"] = cycles_between(ring_rises, fb_rises)
    figures["vco8_counts"] = cycles_between(ring_rises, vco8_rises)
    figures["divides_ok"] = int(bool(figures["fb_counts"]) and bool(figures["vco8_counts"])
                                and all(count == RATIO for count in figures["fb_counts"])
                                and all(count == VCO8_RATIO for count in figures["vco8_counts"]))
    return figures


def clock_figures(columns, vdd_lv, settle):
    """CKV's levels and CLKOUT's pulses from settle s on, against the ring's own cycles.

    CLKOUT runs when it rises once in each ring period of the span and both CKV and CLKOUT reach
    each rail within RAIL_FRACTION of VDDD. The shortest pulse, high or low, is
    taken over the ring's median period, and a CLKOUT with no whole pulse gives 0.
    """
    time, _, rises = ring_edges(columns, ["v(clkv)", "v(clkout)"])
    rises = rises[rises >= settle]
    if len(rises) < 3:
        raise DividerError(f"the ring does not run after {settle * 1e9:.2f} ns")
    period = float(np.median(np.diff(rises)))
    keep = (time >= rises[0]) & (time <= rises[-1])
    ckv, clkout = (np.asarray(columns[name], float)[keep] for name in ("v(clkv)", "v(clkout)"))
    span = time[keep]
    margin = RAIL_FRACTION * vdd_lv

    figures = {"ckv_low_v": float(np.min(ckv)), "ckv_high_v": float(np.max(ckv))}
    figures["ckv_swing_ratio"] = (figures["ckv_high_v"] - figures["ckv_low_v"]) / vdd_lv
    figures["clkout_low_v"], figures["clkout_high_v"] = float(np.min(clkout)), float(np.max(clkout))
    edges = crossings(span, clkout, vdd_lv / 2, "both")
    widths = np.diff(edges)
    figures["clkout_min_pulse_ratio"] = float(np.min(widths)) / period if len(widths) else 0.0
    clkout_rises = crossings(span, clkout, vdd_lv / 2, "rise")
    figures["clkout_cycles"] = len(clkout_rises)
    figures["ring_cycles"] = len(rises) - 1
    levels_ok = (figures["ckv_low_v"] <= margin and figures["ckv_high_v"] >= vdd_lv - margin
                 and figures["clkout_low_v"] <= margin and figures["clkout_high_v"] >= vdd_lv - margin)
    figures["clock_runs"] = int(bool(levels_ok) and one_rise_a_cycle(clkout_rises, span[0], span[-1], period))
    return figures


def one_rise_a_cycle(rises, start, stop, period):
    """Whether rises, from start to stop, come once in each period.

    CLKOUT's phase against the ring drifts a little while the ring settles, so a count between two
    ring edges can lose or gain an edge at either end. Each gap between rises, and from start and
    to stop, is judged instead: a missing pulse leaves a gap near two periods and an extra one a
    gap near half a period.
    """
    if len(rises) < 2:
        return False
    gaps = np.diff(np.concatenate(([start], rises, [stop])))
    return bool(np.max(gaps) <= 1.25 * period and np.min(np.diff(rises)) >= 0.75 * period)


def converter_latency(source_edges, time, wave, level, settle):
    """Mean of the rising and the falling output's delays from settle s on.

    A converter's rising and falling delays differ, and a short run can hold one more edge of one
    kind, so each kind is averaged alone.
    """
    delays = []
    for kind in ("rise", "fall"):
        output = crossings(time, wave, level, kind)
        delays.append(latency(source_edges, output[output >= settle]))
    return float(np.mean(delays))


def cycles_between(ring_rises, output_rises):
    """Ring cycles between consecutive output rising edges.

    Each output edge is tied to the ring edge that sits its mean phase behind it, so an output edge
    that falls on a ring edge, as a latency of whole ring periods makes it, is not counted twice.
    """
    ring_rises, output_rises = np.asarray(ring_rises, float), np.asarray(output_rises, float)
    output_rises = output_rises[(output_rises >= ring_rises[0]) & (output_rises <= ring_rises[-1])] \
        if len(ring_rises) else output_rises[:0]
    if len(ring_rises) < 2 or len(output_rises) < 2:
        return []
    period = float(np.median(np.diff(ring_rises)))
    before = ring_rises[np.searchsorted(ring_rises, output_rises, "right") - 1]
    angle = np.angle(np.mean(np.exp(2j * np.pi * (output_rises - before) / period)))
    anchors = output_rises - (angle / (2 * np.pi) % 1.0) * period
    nearest = np.clip(np.searchsorted(ring_rises, anchors - period / 2), 0, len(ring_rises) - 1)
    return [int(count) for count in np.diff(nearest)]


# RUNS
class Sweep(vco.Sweep):
    """vco_core's tap into the whole divider, one run a point, each figure set a dict."""

    levels = LEVELS
    # At fast and 125 C the op and the VCTRL sweep of the 2.8 GHz deck each ran some 60 s before
    # failing, while the cool op solved in 3 s.
    cool_first = True
    divider_vectors = ("v(tapp)", "v(tapn)", "v(fb)", "v(vco8)",
                       *(f"v({node})" for stage in STAGES for node in stage_nodes(stage)))

    def __init__(self, header, netlist, folder, frequency, cycles=LATENCY_CYCLES, counted=False, gate=False):
        """frequency, the lowest expected ring frequency, sets the time step and the run's length
        for cycles ring cycles after settling. A counted run must hold them all. With gate, outgate
        on CKV takes the place of the vco bench's pin capacitance and the run gives clock figures."""
        super().__init__(header, netlist, folder)
        self.gate = gate
        self.vectors = self.divider_vectors + (("v(clkv)", "v(clkout)") if gate else ())
        self.vdd_lv = vco.capture.param(header, "vdd_lv")
        self.settle = vco.SKIP_TIME + SETTLE_CYCLES / frequency
        self.stop = self.settle + cycles / frequency
        self.max_step = 1 / (STEPS_PER_CYCLE * frequency)
        self.cycles = cycles if counted else 0

    def circuit(self, code, control, nodesets, netlist=None):
        """The vco bench's circuit with outgate on CKV in place of its pin capacitance."""
        lines = super().circuit(code, control, nodesets, netlist)
        if not self.gate:
            return lines
        pin_load = f"Cgate clkv 0 {vco.CLKV_LOAD:g}"
        if pin_load not in lines:
            raise DividerError("the vco bench's circuit has no CKV pin load to replace")
        index = lines.index(pin_load)
        return lines[:index] + self.gate_lines() + lines[index + 1:]

    @staticmethod
    def gate_lines():
        """outgate as atrevo_pll wires it, enabled, with REF, BYP and LOR low."""
        return [
            f"Vrstn rstn_src 0 PWL(0 0 {GATE_RELEASE:g} 0 {GATE_RELEASE + 50e-12:g} {{vdd_lv}})",
            f"Rrstn rstn_src rstn {CONTROL_OHMS}",
            "Voutgate_en outen_src 0 {vdd_lv}",
            f"Routgate_en outen_src outen {CONTROL_OHMS}",
            *(f"R{net} {net} 0 {CONTROL_OHMS}" for net in ("ckr", "byp", "lor")),
            "Xgate clkv ckr outen byp rstn lor clkout vddd 0 outgate",
            f"Cclkout clkout 0 {CLKOUT_LOAD:g}",
        ]

    def tap_load(self):
        lines = ["Xdiv tapp tapn iztc fb vco8 vdda vddd 0 divider",
                 f"Cfb fb 0 {FB_LOAD:g}", f"Cvco8 vco8 0 {VCO8_LOAD:g}"]
        for stage in STAGES:
            positive, _ = stage_nodes(stage)
            lines.append(f"Ikick_{stage} {positive} 0 PWL(0 0 20p {STAGE_KICK_AMPS:g} 120p {STAGE_KICK_AMPS:g} 140p 0)")
        return lines

    def measure(self, columns):
        figures = divider_figures(columns, self.vdd_lv, self.settle, self.cycles)
        if self.gate:
            figures.update(clock_figures(columns, self.vdd_lv, self.settle))
        return figures


def measure_point(header, netlist, folder, code, control, frequency, cycles=None, gate=False):
    """The divider's figures at one VCTRL of the code, whose ring runs at frequency or above.

    Without cycles the run is long enough for the latencies, and with them it must hold that many
    ring cycles for the count. gate places outgate on CKV.
    """
    if cycles is None:
        sweep = Sweep(header, netlist, folder, frequency, gate=gate)
    else:
        sweep = Sweep(header, netlist, folder, frequency, cycles, counted=True, gate=gate)
    key = vco.point_key(code, None, control)
    sweep.run([key])
    return sweep.frequency(key)


# BENCH
TARGETS = {"1g6": 1.6e9, "2g8": 2.8e9}  # the range ends; the ring top is VCTRL 1.8 V
TOP = "top"


def control_near(sweep, code, frequency):
    """VCTRL of frequency on the captured code's curve, from the window's ends and middle and one refinement."""
    volts = vco.control_for(sweep.curve(code, None), frequency)
    sweep.run([vco.point_key(code, None, volts)])
    return vco.control_for(sweep.curve(code, None), frequency)


def bench_points(sweep, code):
    """(name, VCTRL, expected ring frequency) of each point, and notes on the points off the curve."""
    sweep.run([vco.point_key(code, None, volts) for volts in (vco.WINDOW[0], vco.MIDDLE, vco.WINDOW[1])])
    curve = sweep.curve(code, None)
    if vco.WINDOW[1] not in curve:
        raise DividerError(f"no ring frequency at VCTRL {vco.WINDOW[1]:g} V: "
                           f"{sweep.results[vco.point_key(code, None, vco.WINDOW[1])]}")
    points, notes = [], []
    for name, frequency in TARGETS.items():
        try:
            points.append((name, control_near(sweep, code, frequency), frequency))
        except vco.OutsideWindow as error:
            # the range rows judge a frequency beyond the window
            notes.append(f"no {name} point: {error}")
    points.append((TOP, vco.WINDOW[1], curve[vco.WINDOW[1]]))
    return points, notes


def summary(results):
    """The bench's figures over its points: the worst count, the smallest and largest swing and the
    longest latencies, and the worst clock output over the points of the output range, which leaves
    out the ring top."""
    if not results:
        raise DividerError("no point was measured")
    in_range = [result for name, result in results.items() if name != TOP]
    if not in_range:
        raise DividerError("no point of the output range was measured")
    return {
        "divides_ok": min(result["divides_ok"] for result in results.values()),
        "min_swing_mv": min(result["min_swing_mv"] for result in results.values()),
        "max_swing_mv": max(max(result[f"swing_{stage}_mv"] for stage in STAGES) for result in results.values()),
        "fb_delay_ps": max(result["fb_delay_ps"] for result in results.values()),
        "vco8_delay_ps": max(result["vco8_delay_ps"] for result in results.values()),
        "clock_runs": min(result["clock_runs"] for result in in_range),
        "clkout_min_pulse_ratio": min(result["clkout_min_pulse_ratio"] for result in in_range),
        "ckv_low_v": max(result["ckv_low_v"] for result in in_range),
        "ckv_high_v": min(result["ckv_high_v"] for result in in_range),
    }


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"divider bench: {', '.join(missing)} not set")
    header, netlist, folder = (Path(os.environ[name]).resolve() for name in names)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        code = vco.capture.capture(header, netlist, folder / "capture").code
    except vco.capture.CaptureError as error:
        print(f"capture failed: {error}")
        return 1
    print(f"code = {code}")
    try:
        sweep = vco.TunedSweep(header, netlist, folder / "sweep")
        sweep.cool_first = Sweep.cool_first
        points, notes = bench_points(sweep, code)
    except vco.BenchError as error:
        print(f"sweep failed: {error}")
        return 1
    for note in notes:
        print(note)

    results, failed = {}, []
    for name, control, frequency in points:
        try:
            # the run's length is set for a ring 10 % below the point's frequency
            # outgate nearly doubles a point's run, and the ring top lies above the output range
            result = results[name] = measure_point(header, netlist, folder / f"divider_{name}", code, control,
                                                   0.9 * frequency, COUNT_CYCLES, gate=name != TOP)
        except vco.BenchError as error:
            print(f"divider at {name} not measured: {error}")
            failed.append(name)
            continue
        swings = ", ".join(f"{stage} {result[f'swing_{stage}_mv']:.0f}" for stage in STAGES)
        print(f"{name}: VCTRL {control:.4f} V, ring {result['ring_ghz']:.4f} GHz, FB every "
              f"{'/'.join(map(str, result['fb_counts']))} and VCO8 every "
              f"{'/'.join(map(str, sorted(set(result['vco8_counts']))))} ring cycles, swing {swings} mV")
        figures = ["divides_ok", "min_swing_mv", "fb_delay_ps", "vco8_delay_ps"]
        if "clock_runs" in result:
            print(f"{name}: CKV {result['ckv_low_v']:.3f} to {result['ckv_high_v']:.3f} V, CLKOUT "
                  f"{result['clkout_low_v']:.3f} to {result['clkout_high_v']:.3f} V with "
                  f"{result['clkout_cycles']} rises over {result['ring_cycles']} ring cycles, shortest pulse "
                  f"{result['clkout_min_pulse_ratio']:.3f} of the ring period, "
                  f"{'runs' if result['clock_runs'] else 'does not run'}")
            figures += ["clock_runs", "clkout_min_pulse_ratio", "ckv_low_v", "ckv_high_v"]
        for figure in figures:
            print(f"{figure}_{name} = {result[figure]:.5g}")
    if failed:
        print("missing: " + ", ".join(failed))
        return 1
    for figure, value in summary(results).items():
        print(f"{figure} = {value:.5g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {used.ru_utime + used.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
