#!/usr/bin/env python3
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

# A current kick into each stage's output breaks the latches' balanced operating point.
STAGE_KICK_AMPS = 50e-6
SETTLE_CYCLES = 24  # ring cycles to the first measured edge, the divider's start included
FB_PERIODS = 2  # whole FB periods measured after settling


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


def divider_figures(columns, vdd_lv, settle):
    """Division, stage swings and the FB and VCO/8 latencies of one run, from settle s on.

    Each stage's delay runs from the latest crossing of its input before each crossing of its
    output, so the latency is the sum of the stage delays and holds while each is under half its
    input period.
    """
    names = ["time", "v(tapp)", "v(tapn)", "v(fb)", "v(vco8)"]
    names += [f"v({node})" for stage in STAGES for node in stage_nodes(stage)]
    missing = [name for name in names if name not in columns]
    if missing:
        raise DividerError("the run wrote no " + ", ".join(missing))
    for name in names:
        if not np.all(np.isfinite(np.asarray(columns[name], float))):
            raise DividerError(f"{name} holds a value that is not a number")
    time = np.asarray(columns["time"], float)
    tap = np.asarray(columns["v(tapp)"], float) - np.asarray(columns["v(tapn)"], float)
    ring_rises = crossings(time, tap, 0.0, "rise")
    measured = ring_rises[ring_rises >= settle]
    if len(measured) < 2:
        raise DividerError(f"the ring does not run after {settle * 1e9:.2f} ns")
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
    fb_edges, vco8_edges = (crossings(time, wave, vdd_lv / 2, "both") for wave in (fb, vco8))
    figures["fb_delay_ps"] = (delay + latency(edges, fb_edges[fb_edges >= settle])) * 1e12
    figures["vco8_delay_ps"] = (q8_delay + latency(q8_edges, vco8_edges[vco8_edges >= settle])) * 1e12

    # ring cycles between output edges
    fb_rises, vco8_rises = (crossings(time, wave, vdd_lv / 2, "rise") for wave in (fb, vco8))
    fb_rises, vco8_rises = fb_rises[fb_rises >= settle], vco8_rises[vco8_rises >= settle]
    figures["fb_counts"] = cycles_between(ring_rises, fb_rises)
    figures["vco8_counts"] = cycles_between(ring_rises, vco8_rises)
    figures["divides_ok"] = int(bool(figures["fb_counts"]) and bool(figures["vco8_counts"])
                                and all(count == RATIO for count in figures["fb_counts"])
                                and all(count == VCO8_RATIO for count in figures["vco8_counts"]))
    return figures


def cycles_between(ring_rises, output_rises):
    """Ring rising edges in each interval between consecutive output rising edges."""
    return [int(np.count_nonzero((ring_rises >= a) & (ring_rises < b))) for a, b in zip(output_rises, output_rises[1:])]


# RUNS
class Sweep(vco.Sweep):
    """vco_core's tap into the whole divider, one run a point, each figure set a dict."""

    levels = LEVELS
    vectors = ("v(tapp)", "v(tapn)", "v(fb)", "v(vco8)",
               *(f"v({node})" for stage in STAGES for node in stage_nodes(stage)))

    def __init__(self, header, netlist, folder, frequency, periods=1):
        """frequency, the lowest expected ring frequency, sets the run's length for periods of FB."""
        super().__init__(header, netlist, folder)
        self.vdd_lv = vco.capture.param(header, "vdd_lv")
        self.settle = vco.SKIP_TIME + SETTLE_CYCLES / frequency
        self.stop = self.settle + (periods + 1.5) * RATIO / frequency

    def tap_load(self):
        lines = ["Xdiv tapp tapn vbn fb vco8 vdda vddd 0 divider",
                 f"Cfb fb 0 {FB_LOAD:g}", f"Cvco8 vco8 0 {VCO8_LOAD:g}"]
        for stage in STAGES:
            positive, _ = stage_nodes(stage)
            lines.append(f"Ikick_{stage} {positive} 0 PWL(0 0 20p {STAGE_KICK_AMPS:g} 120p {STAGE_KICK_AMPS:g} 140p 0)")
        return lines

    def measure(self, columns):
        return divider_figures(columns, self.vdd_lv, self.settle)


def latencies(header, netlist, folder, code, control, frequency):
    """The divider's figures at one VCTRL of the code, whose ring runs near frequency, over one FB period."""
    sweep = Sweep(header, netlist, folder, frequency, periods=0)
    key = vco.point_key(code, None, control)
    sweep.run([key])
    return sweep.frequency(key)
