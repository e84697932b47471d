import math

import numpy as np

LOCK_WINDOW_S = 0.2e-9  # tighter than the 0.6 ns PHERR window
LOCK_CYCLES = 128  # as many as the logic counts before LOCK
LOCK_DRIFT_S = 20e-12  # over those cycles, first quarter to last quarter
RING_PER_REF = 32
COUNT_TOLERANCE = 0.25  # ring cycles; a skipped or extra cycle moves the count by one


def _edges(name, edges):
    times = [float(t) for t in edges]
    if any(not math.isfinite(t) for t in times):
        raise ValueError(f"{name}: edge time is not a number")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"{name}: edge times do not increase")
    return times


def phase_errors(ref_edges, fb_edges):
    """(REF edge time, FB rising minus REF rising) for every REF edge with an FB edge near it."""
    ref = _edges("REF", ref_edges)
    fb = _edges("FB", fb_edges)
    if len(ref) < 2 or not fb:
        raise ValueError("too few REF or FB edges")
    period = (ref[-1] - ref[0]) / (len(ref) - 1)
    errors = []
    j = 0
    for t in ref:
        while j + 1 < len(fb) and abs(fb[j + 1] - t) <= abs(fb[j] - t):
            j += 1
        if abs(fb[j] - t) < period / 2:
            errors.append((t, fb[j] - t))
    if not errors:
        raise ValueError("no FB edge lies within half a period of a REF edge")
    return errors


def lock_verdict(errors, window=LOCK_WINDOW_S, cycles=LOCK_CYCLES, drift=LOCK_DRIFT_S):
    """(locked, settle time): the last cycles errors lie inside +-window and drift less than drift.

    The settle time is the REF edge from which every later error stays inside the window.
    A run shorter than cycles REF edges cannot be judged and raises.
    """
    if len(errors) < cycles:
        raise ValueError(f"{len(errors)} cycles, the criterion needs {cycles}")
    values = [e for _, e in errors]
    if any(not math.isfinite(e) for e in values):
        raise ValueError("phase error is not a number")
    tail = values[-cycles:]
    quarter = max(cycles // 4, 1)
    wander = abs(sum(tail[-quarter:]) / quarter - sum(tail[:quarter]) / quarter)
    inside = all(abs(e) <= window for e in tail)
    locked = inside and wander <= drift
    start = len(values)
    while start > 0 and abs(values[start - 1]) <= window:
        start -= 1
    settle = errors[start][0] if locked else None
    return locked, settle


def ring_counts(fb_edges, ring_edges):
    """Ring cycles in each interval between consecutive FB rising edges.

    Each FB edge is placed between the two ring edges around it by interpolation. FB follows a ring
    edge by the divider's delay, which can put it within a few ps of the next ring edge, and a plain
    count of the edges inside each interval then moves a whole cycle between neighbouring intervals.
    """
    fb = _edges("FB", fb_edges)
    ring = _edges("ring", ring_edges)
    if len(fb) < 2:
        raise ValueError("fewer than two FB edges")
    if len(ring) < 2 or ring[0] >= fb[0] or ring[-1] <= fb[-1]:
        raise ValueError("ring edges do not cover the FB edges")
    positions = []
    for t in fb:
        j = int(np.searchsorted(ring, t, side="right")) - 1
        positions.append(j + (t - ring[j]) / (ring[j + 1] - ring[j]))
    return [b - a for a, b in zip(positions, positions[1:])]


def count_ok(counts, cycles=10, ratio=RING_PER_REF, tolerance=COUNT_TOLERANCE):
    if len(counts) < cycles:
        raise ValueError(f"{len(counts)} FB intervals, need {cycles}")
    return all(abs(c - ratio) <= tolerance for c in counts[:cycles])


def step_response(ref_plain, fb_plain, ref_step, fb_step, cycles=10):
    """Per cycle, the phase error of the stepped run less that of the plain run."""
    plain = [e for _, e in phase_errors(ref_plain, fb_plain)]
    step = [e for _, e in phase_errors(ref_step, fb_step)]
    if len(plain) < cycles or len(step) < cycles:
        raise ValueError("fewer than the needed cycles in a step run")
    return [s - p for s, p in zip(step[:cycles], plain[:cycles])]


def sign_ok(response, step):
    """The FB phase moves toward the stepped REF: the error difference shrinks from -step toward 0.

    With REF late by step, the first error difference is near -step and a correcting loop makes every
    later one larger (less negative). Both the mean motion and the last cycle must agree.
    """
    if len(response) < 3 or step == 0:
        raise ValueError("need three cycles and a nonzero step")
    motion = [(r - response[0]) * math.copysign(1, step) for r in response[1:]]
    return motion[-1] > 0 and sum(motion) > 0 and abs(response[-1]) < abs(response[0])


def step_err_pct(model, transistor):
    """100 x max|model - transistor| / max|transistor| over the same cycles."""
    if len(model) != len(transistor) or not transistor:
        raise ValueError("model and transistor responses differ in length or are empty")
    values = [float(v) for v in list(model) + list(transistor)]
    if any(not math.isfinite(v) for v in values):
        raise ValueError("response is not a number")
    scale = max(abs(x) for x in transistor)
    if scale == 0:
        raise ValueError("transistor response is zero")
    return 100 * max(abs(m - x) for m, x in zip(model, transistor)) / scale


def settled_point(edges, time, current, start, end, tolerance):
    """(mean current, frequency, spread) of a ring held at one bias from start to end.

    The spread is the larger relative difference, in frequency or in mean current, between the first
    and second half of the window. A point whose spread exceeds tolerance has not settled.
    """
    times = _edges("ring", edges)
    middle = (start + end) / 2
    halves = []
    for low, high in ((start, middle), (middle, end)):
        inside = [t for t in times if low <= t <= high]
        if len(inside) < 5:
            raise ValueError(f"{len(inside)} ring edges from {low:.4g} to {high:.4g} s")
        halves.append((inside[0], inside[-1], (len(inside) - 1) / (inside[-1] - inside[0])))
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or not np.all(np.isfinite(current)):
        raise ValueError("tail current is missing or not a number")

    def mean_current(low, high):
        window = (time >= low) & (time <= high)
        if window.sum() < 10:
            raise ValueError(f"too few time points from {low:.4g} to {high:.4g} s")
        return np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])

    currents = [mean_current(low, high) for low, high, _ in halves]
    frequencies = [f for _, _, f in halves]
    first, last = halves[0][0], halves[1][1]
    frequency = sum(1 for t in times if first <= t <= last) - 1
    frequency /= last - first
    whole = mean_current(first, last)
    spread = max(abs(frequencies[1] - frequencies[0]) / frequency, abs(currents[1] - currents[0]) / abs(whole))
    if not math.isfinite(spread):
        raise ValueError("fit point is not a number")
    return float(whole), float(frequency), float(spread)
