import math

import numpy as np

import vco
from waveform import crossings

# TAIL CURRENT STEP
# The step is pushed into the node where the V2I output meets ring_bias, so the ring's tail current
# rises by it while the V2I holds its own. 10 uA is 4 to 7 % of the tail current from 1.6 to 2.8 GHz.
STEP_AMPS = 10e-6
STEP_TIME = 5e-9  # the ring has settled from its operating point by then
STEP_RISE = 20e-12
AFTER_STEP = 45e-9  # over three of the slowest time constants seen (14 ns at slow)
BEFORE_SPAN = 2.5e-9  # cycles before the step that give the starting frequency
STEPS_PER_CYCLE = 50

# FIT
TAU_RANGE = (0.2e-9, 100e-9)
TAU_POINTS = 400
REFINE_STEPS = 60
MIN_CYCLES = 20


class LagError(vco.BenchError):
    """A step response that could not be measured or fitted."""


def periods(time, tap):
    """(start, end) of the differential tap's successive rising periods; 1 / (end - start) is the
    mean frequency over each."""
    rises = crossings(time, tap, 0.0, "rise")
    if len(rises) < 2:
        raise LagError("the tap has no whole cycle")
    return rises[:-1], rises[1:]


def fit_lag(starts, ends, step_time):
    """Frequency before the step, final change, undershoot b and time constant tau of a step response.

    After the step the frequency is taken as f0 + D (1 - (1 + b) exp(-t / tau)), the response of
    (1 - b s tau) / (1 + s tau). Each period's frequency is that curve's mean over the period, and
    periods that hold the step are left out. For each tau on a log grid D and b follow by least
    squares, and the best tau is refined by a ternary search between its grid neighbours.
    """
    starts, ends = np.asarray(starts, float), np.asarray(ends, float)
    if starts.shape != ends.shape or starts.ndim != 1:
        raise LagError("period starts and ends differ in length")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(ends)) and np.all(ends > starts)):
        raise LagError("a period is not a positive number")
    frequencies = 1 / (ends - starts)
    before = (starts >= step_time - BEFORE_SPAN) & (ends <= step_time)
    after = starts >= step_time
    if before.sum() < 3 or after.sum() < MIN_CYCLES:
        raise LagError(f"{before.sum()} cycles before the step and {after.sum()} after, "
                       f"3 and {MIN_CYCLES} needed")
    start = float(np.mean(frequencies[before]))
    first, last, rise = starts[after] - step_time, ends[after] - step_time, frequencies[after] - start

    def solve(tau):
        decaying = tau * (np.exp(-first / tau) - np.exp(-last / tau)) / (last - first)
        basis = np.column_stack([np.ones_like(first), decaying])
        (final, transient), *_ = np.linalg.lstsq(basis, rise, rcond=None)
        return float(np.sum((basis @ [final, transient] - rise) ** 2)), final, transient

    grid = np.geomspace(*TAU_RANGE, TAU_POINTS)
    errors = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise LagError(f"the time constant lies at the fit's bound, {grid[best] * 1e9:.3g} ns")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    for _ in range(REFINE_STEPS):
        lower, upper = low + (high - low) / 3, high - (high - low) / 3
        if solve(math.exp(lower))[0] < solve(math.exp(upper))[0]:
            high = upper
        else:
            low = lower
    tau = math.exp((low + high) / 2)
    _, final, transient = solve(tau)
    if not final > 0:
        raise LagError(f"the frequency moves by {final * 1e-6:.4g} MHz for a rise in tail current")
    return {"start_hz": start, "change_hz": final, "undershoot": -transient / final - 1, "tau": tau}


def lag_figures(columns, step_time=STEP_TIME):
    """The ring's step response figures from a run's tap waveforms."""
    missing = [name for name in ("time", "v(tapp)", "v(tapn)") if name not in columns]
    if missing:
        raise LagError("the run wrote no " + ", ".join(missing))
    time = np.asarray(columns["time"], float)
    tap = np.asarray(columns["v(tapp)"], float) - np.asarray(columns["v(tapn)"], float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(tap))):
        raise LagError("the tap holds a value that is not a number")
    return fit_lag(*periods(time, tap), step_time)


class Sweep(vco.Sweep):
    """vco_core's ring, loaded as in the vco bench, with a tail current step at STEP_TIME."""

    cool_first = True

    def __init__(self, header, netlist, folder, frequency):
        """frequency, the ring's expected frequency after the step, sets the time step."""
        super().__init__(header, netlist, folder)
        self.stop = STEP_TIME + AFTER_STEP
        self.max_step = 1 / (STEPS_PER_CYCLE * 1.1 * frequency)

    def tap_load(self):
        step = f"PWL(0 0 {STEP_TIME:g} 0 {STEP_TIME + STEP_RISE:g} {STEP_AMPS:g})"
        return super().tap_load() + [f"Istep 0 itail {step}"]

    def measure(self, columns):
        return lag_figures(columns)


def measure_lag(header, netlist, folder, code, control, frequency):
    """The ring's lag behind its tail current at one VCTRL of the code."""
    sweep = Sweep(header, netlist, folder, frequency)
    key = vco.point_key(code, None, control)
    sweep.run([key])
    return sweep.frequency(key)
