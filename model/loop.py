import math
from dataclasses import MISSING, dataclass, fields

import numpy as np

TWO_PI = 2 * math.pi

# SEARCH GRID
LOWEST = 1e3  # Hz
HIGHEST = 1e9  # Hz
POINTS_PER_DECADE = 200
REFINE_STEPS = 60  # bisection steps in log frequency after the grid

# EDGE SEARCH
EDGE_ITERATIONS = 100
EDGE_TOLERANCE = 1e-18  # s


class ModelError(ValueError):
    """A loop whose parameters are missing, not numbers or out of range."""


@dataclass(frozen=True)
class Loop:
    """The loop's parameters in SI units; frequencies in Hz, KVCO in Hz/V.

    v2i_pole is the V2I pole frequency (math.inf for none) and delay the REF
    sampling delay in seconds, half a REF period. ring_tau and ring_undershoot
    are the ring's lag behind its tail current: after a step of the current its
    frequency first moves ring_undershoot of the final change the wrong way
    (a negative value moves it ahead), then settles with the time constant
    ring_tau. Zero for both leaves it out.
    """

    icp_up: float
    icp_down: float
    rz: float
    c1: float
    c2: float
    kvco: float
    ratio: float
    v2i_pole: float
    delay: float
    ring_tau: float = 0.0
    ring_undershoot: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ModelError(f"{field.name} is {value!r}, not a number")
            if math.isnan(value):
                raise ModelError(f"{field.name} is not a number")
        for name in ("icp_up", "icp_down", "rz", "c1", "kvco", "ratio", "v2i_pole"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)!r}")
        for name in ("c2", "delay", "ring_tau"):
            if not getattr(self, name) >= 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)!r}")
        for name in ("icp_up", "icp_down", "rz", "c1", "c2", "kvco", "ratio", "delay", "ring_tau", "ring_undershoot"):
            if math.isinf(getattr(self, name)):
                raise ModelError(f"{name} must be finite")

    @classmethod
    def from_fits(cls, fits):
        """A loop from a mapping that names every parameter, with fref in place of delay.

        The ring's lag is taken where the mapping names it and left out where it does not.
        """
        required = [field.name for field in fields(cls) if field.name != "delay" and field.default is MISSING]
        optional = [field.name for field in fields(cls) if field.default is not MISSING]
        missing = [name for name in required + ["fref"] if name not in fits]
        if missing:
            raise ModelError("missing " + ", ".join(missing))
        names = required + [name for name in optional if name in fits] + ["fref"]
        fref = fits["fref"]
        if isinstance(fref, bool) or not isinstance(fref, (int, float)) or not fref > 0 or math.isinf(fref):
            raise ModelError(f"fref must be a positive number, not {fref!r}")
        values = {name: fits[name] for name in names if name != "fref"}
        return cls(delay=sampling_delay(fref), **values)

    # CHARGE PUMP
    @property
    def icp(self):
        """Pump current of the model, the mean of up and down."""
        return (self.icp_up + self.icp_down) / 2

    @property
    def mismatch(self):
        """Up minus down over their mean."""
        return (self.icp_up - self.icp_down) / self.icp

    def pump(self):
        """Pump gain in A/rad."""
        return self.icp / TWO_PI

    # FILTER
    @property
    def series(self):
        """C1 and C2 in series, the capacitance that sets the filter's pole with RZ."""
        return self.c1 * self.c2 / (self.c1 + self.c2)

    def impedance(self, s):
        """Z(s) = (1 + s RZ C1) / (s (C1 + C2) (1 + s RZ C1 C2 / (C1 + C2)))."""
        return (1 + s * self.rz * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.rz * self.series))

    def zero(self):
        return 1 / (TWO_PI * self.rz * self.c1)

    def pole(self):
        return math.inf if self.c2 == 0 else 1 / (TWO_PI * self.rz * self.series)

    # OSCILLATOR, DIVIDER AND SAMPLING
    def v2i(self, s):
        """H(s) = 1 / (1 + s / wp)."""
        return 1 / (1 + s / (TWO_PI * self.v2i_pole))

    def vco(self, s):
        """Output phase per volt of VCTRL, 2 pi KVCO / s."""
        return TWO_PI * self.kvco / s

    def ring(self, s):
        """Ring frequency per tail current over its DC value, (1 - b s tau) / (1 + s tau)."""
        return (1 - self.ring_undershoot * s * self.ring_tau) / (1 + s * self.ring_tau)

    def divider(self):
        return 1 / self.ratio

    def sampling(self, s):
        """exp(-s Tref / 2)."""
        return np.exp(-s * self.delay)

    # LOOP
    def open_loop(self, s):
        """G(s) = (ICP / 2 pi) Z(s) (2 pi KVCO) H(s) R(s) exp(-s Tref / 2) / (N s), R the ring's lag."""
        return (self.pump() * self.impedance(s) * self.vco(s) * self.v2i(s) * self.ring(s) * self.sampling(s)
                * self.divider())

    def closed_loop(self, s):
        """Reference phase to output phase, N G / (1 + G)."""
        gain = self.open_loop(s)
        return self.ratio * gain / (1 + gain)

    def open_loop_phase(self, frequency):
        """Phase of G in degrees, unwrapped: two integrators, the zero, the poles, the ring's lag and the delay."""
        w = TWO_PI * np.asarray(frequency, float)
        radians = (-math.pi + np.arctan(w * self.rz * self.c1) - np.arctan(w * self.rz * self.series)
                   - np.arctan(w / (TWO_PI * self.v2i_pole)) - np.arctan(w * self.ring_tau)
                   - np.arctan(w * self.ring_undershoot * self.ring_tau) - w * self.delay)
        return np.degrees(radians)

    # NOISE TRANSFERS TO THE OUTPUT PHASE
    def vco_noise(self, s):
        """Oscillator phase noise to the output, 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(s))

    def pump_noise(self, s):
        """Pump noise current to the output phase, rad/A: Z 2 pi KVCO H R / s / (1 + G)."""
        return self.impedance(s) * self.vco(s) * self.v2i(s) * self.ring(s) * self.vco_noise(s)

    def rz_noise(self, s):
        """Noise voltage in series with RZ to the output phase, rad/V.

        The source divides across C2 against RZ and C1 before it reaches VCTRL.
        """
        at_control = (self.c1 / (self.c1 + self.c2)) / (1 + s * self.rz * self.series)
        return at_control * self.vco(s) * self.v2i(s) * self.ring(s) * self.vco_noise(s)

    # FIGURES
    def crossover(self):
        """Frequency at which |G| falls through 1."""
        return falling_edge(lambda f: abs(self.open_loop(2j * math.pi * f)), 1.0, "|G|")

    def phase_margin(self):
        return 180 + float(self.open_loop_phase(self.crossover()))

    def bandwidth(self):
        """First frequency at which the closed loop falls to half power, 1/sqrt(2) of its low-frequency gain N."""
        return falling_edge(lambda f: abs(self.closed_loop(2j * math.pi * f)) / self.ratio,
                            1 / math.sqrt(2), "closed loop")

    def peaking_db(self):
        response = np.abs(self.closed_loop(2j * math.pi * grid())) / self.ratio
        return 20 * math.log10(float(np.max(response)))

    # TIME DOMAIN
    def step_response(self, step, edges):
        """FB minus REF edge time at each of edges REF edges, the first of them stepped late by step seconds.

        The loop starts in lock with no deviation anywhere. Each cycle the pump drives ICP down (FB
        first) or ICP up (REF first) into RZ and C1 beside C2 from the first of the two edges to the
        second. VCTRL passes the V2I pole to the VCO, and FB's edge is where the divided phase
        reaches its next whole cycle. Between edges the state is propagated exactly, and the REF
        period is twice the sampling delay.
        """
        if isinstance(edges, bool) or not isinstance(edges, (int, np.integer)) or edges < 1:
            raise ModelError(f"edges must be a positive whole number, not {edges!r}")
        if isinstance(step, bool) or not isinstance(step, (int, float, np.floating, np.integer)) \
                or not math.isfinite(step):
            raise ModelError(f"step is {step!r}, not a finite number")
        if not self.delay > 0:
            raise ModelError("the time-domain loop needs the REF period, and the sampling delay is zero")
        period = 2 * self.delay
        if not abs(step) < period / 2:
            raise ModelError(f"step {step:.4g} s is not within half a REF period")
        system = StateSpace(self)
        state, now = system.rest(), -period / 2
        errors = []
        for edge in range(edges):
            reference = edge * period + step
            idle = system.advance(state, 0.0, reference - now)
            if system.lag(idle, reference, edge * period) >= 0:
                # FB first: find it with the pump idle, then pump down until REF
                fb, state = system.edge(state, now, reference, 0.0, edge * period)
                state = system.advance(state, -self.icp_down, reference - fb)
                now = reference
            else:
                # REF first: pump up from REF until FB
                fb, state = system.edge(idle, reference, reference + period / 2, self.icp_up, edge * period)
                now = fb
            errors.append(float(fb - reference))
        return errors

    def figures(self):
        return {
            "crossover_mhz": self.crossover() * 1e-6,
            "phase_margin_deg": self.phase_margin(),
            "bandwidth_mhz": self.bandwidth() * 1e-6,
            "peaking_db": self.peaking_db(),
            "zero_mhz": self.zero() * 1e-6,
            "pole_mhz": self.pole() * 1e-6,
            "icp_ua": self.icp * 1e6,
            "icp_mismatch_pct": self.mismatch * 100,
        }


def sampling_delay(fref):
    """Half a REF period, the mean delay of a sampling phase detector."""
    return 1 / (2 * fref)


def grid():
    decades = math.log10(HIGHEST / LOWEST)
    return np.logspace(math.log10(LOWEST), math.log10(HIGHEST), int(round(decades * POINTS_PER_DECADE)) + 1)


def falling_edge(function, level, what):
    """Lowest grid frequency at which function falls below level, refined by bisection."""
    frequencies = grid()
    values = np.array([function(f) for f in frequencies])
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{what} is not finite on the search grid")
    if values[0] < level:
        raise ModelError(f"{what} is already below {level:.4g} at {LOWEST:g} Hz")
    below = np.nonzero(values < level)[0]
    if len(below) == 0:
        raise ModelError(f"{what} stays above {level:.4g} up to {HIGHEST:g} Hz")
    low, high = math.log(frequencies[below[0] - 1]), math.log(frequencies[below[0]])
    for _ in range(REFINE_STEPS):
        middle = (low + high) / 2
        if function(math.exp(middle)) < level:
            high = middle
        else:
            low = middle
    return math.exp((low + high) / 2)


class StateSpace:
    """The loop's deviations from lock as dx/dt = A x + B i, with the pump current i held between edges.

    The state is VCTRL, the voltage on C1, the V2I output and the time integral of the V2I output.
    Without C2, VCTRL follows from C1 and the pump current and drops out. Without a V2I pole,
    the VCO follows VCTRL and the V2I output drops out.
    """

    def __init__(self, loop):
        if loop.ring_tau > 0:
            raise ModelError("the time-domain loop has no ring lag; give it ring_tau 0")
        period = 2 * loop.delay
        names = (["vctrl"] if loop.c2 > 0 else []) + ["c1"] + (["v2i"] if math.isfinite(loop.v2i_pole) else [])
        names.append("integral")
        index = {name: position for position, name in enumerate(names)}
        size = len(names)
        a, b = np.zeros((size, size)), np.zeros(size)

        # VCTRL as a row of the state plus a multiple of the pump current
        control, direct = np.zeros(size), 0.0
        if "vctrl" in index:
            control[index["vctrl"]] = 1.0
        else:
            control[index["c1"]], direct = 1.0, loop.rz

        # filter
        if "vctrl" in index:
            a[index["vctrl"], index["vctrl"]] = -1 / (loop.rz * loop.c2)
            a[index["vctrl"], index["c1"]] = 1 / (loop.rz * loop.c2)
            b[index["vctrl"]] = 1 / loop.c2
            a[index["c1"], index["vctrl"]] = 1 / (loop.rz * loop.c1)
            a[index["c1"], index["c1"]] = -1 / (loop.rz * loop.c1)
        else:
            b[index["c1"]] = 1 / loop.c1

        # V2I pole, then the integral that the VCO and divider turn into FB time
        if "v2i" in index:
            pole = TWO_PI * loop.v2i_pole
            a[index["v2i"]] += pole * control
            a[index["v2i"], index["v2i"]] -= pole
            b[index["v2i"]] += pole * direct
            drive, drive_direct = np.eye(size)[index["v2i"]], 0.0
        else:
            drive, drive_direct = control, direct
        a[index["integral"]] += drive
        b[index["integral"]] += drive_direct

        self.a, self.b, self.size = a, b, size
        self.drive, self.drive_direct = drive, drive_direct
        self.integral = index["integral"]
        self.shift = loop.kvco * period / loop.ratio  # FB edge time earlier per V s of integral

    def rest(self):
        return np.zeros(self.size)

    def advance(self, state, current, duration):
        """The state after duration seconds with the pump current held."""
        if duration < 0:
            raise ModelError(f"negative time step {duration:.4g} s")
        if duration == 0:
            return state.copy()
        augmented = np.zeros((self.size + 1, self.size + 1))
        augmented[: self.size, : self.size] = self.a
        augmented[: self.size, self.size] = self.b
        transition = expm(augmented * duration)
        return transition[: self.size, : self.size] @ state + transition[: self.size, self.size] * current

    def lag(self, state, time, nominal):
        """Time of the FB edge due at nominal, subtracted from time, given the state at time. Positive once FB is past."""
        return time - nominal + self.shift * state[self.integral]

    def rate(self, state, current):
        """Rate of lag with time: one plus the VCO's relative frequency deviation."""
        return 1 + self.shift * (self.drive @ state + self.drive_direct * current)

    def edge(self, state, start, limit, current, nominal):
        """(time, state) of the FB edge due at nominal, searched from start to limit with the pump held."""
        if self.lag(state, start, nominal) >= 0:
            return start, state.copy()
        end = self.advance(state, current, limit - start)
        if self.lag(end, limit, nominal) < 0:
            raise ModelError(f"no FB edge within {(limit - start) * 1e9:.4g} ns of its REF edge")
        low, high = start, limit
        time = start + (limit - start) / 2
        for _ in range(EDGE_ITERATIONS):
            at = self.advance(state, current, time - start)
            lag = self.lag(at, time, nominal)
            if abs(lag) <= EDGE_TOLERANCE:
                return time, at
            if lag < 0:
                low = time
            else:
                high = time
            rate = self.rate(at, current)
            guess = time - lag / rate if rate > 0 else None
            time = guess if guess is not None and low < guess < high else (low + high) / 2
        raise ModelError("FB edge search did not converge")


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = float(np.max(np.sum(np.abs(matrix), axis=1)))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result
