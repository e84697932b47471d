import math
from dataclasses import dataclass

import numpy as np

TWO_PI = 2 * math.pi

# INTEGRATION BAND AND CARRIER
LOW = 1e4  # Hz
HIGH = 2e7  # Hz
CARRIER = 2.5e9  # Hz
POINTS_PER_DECADE = 100

# SUPPLY RIPPLE
RIPPLE = 0.02  # V, amplitude of the sine on VDDA
RIPPLE_LOW = 1e5  # Hz
RIPPLE_HIGH = 1e7  # Hz

# KICK READING
GRID = 512  # phase points on which the ISF is averaged
MIN_EDGES = 4  # zero crossings in each line fit either side of a kick
MIN_KICKS = 8


class JitterError(ValueError):
    """Input to the jitter estimate that is missing, garbled or too short to use."""


def finite_array(values, what, ndim=1):
    try:
        array = np.asarray(values, float)
    except (TypeError, ValueError):
        raise JitterError(f"{what} is not numeric") from None
    if array.ndim != ndim or array.size == 0:
        raise JitterError(f"{what} must be a non-empty {ndim}-D array")
    if not np.all(np.isfinite(array)):
        raise JitterError(f"{what} holds a value that is not finite")
    return array


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise JitterError(f"{what} is {value!r}, not a number")
    if not (math.isfinite(value) and value > 0):
        raise JitterError(f"{what} must be a positive finite number, not {value!r}")
    return float(value)


# IMPULSE SENSITIVITY FROM KICKS
@dataclass(frozen=True)
class Isf:
    """Phase shift per injected charge (rad/C) at phases of the cycle (0 to 1 from the tap's rising crossing).

    A positive value means the kick advanced the edges.
    """

    phases: np.ndarray
    values: np.ndarray
    period: float

    def __post_init__(self):
        phases = finite_array(self.phases, "ISF phases")
        values = finite_array(self.values, "ISF values")
        if phases.shape != values.shape:
            raise JitterError("ISF phases and values differ in length")
        if np.any((phases < 0) | (phases >= 1)):
            raise JitterError("ISF phases must lie in [0, 1)")
        if len(np.unique(phases)) < 3:
            raise JitterError("the ISF needs three distinct phases at least")
        positive(self.period, "period")

    def on_grid(self, points=GRID):
        """Values interpolated on a uniform phase grid, periodic in the cycle."""
        order = np.argsort(self.phases)
        phases, values = np.asarray(self.phases)[order], np.asarray(self.values)[order]
        grid = np.arange(points) / points
        return grid, np.interp(grid, phases, values, period=1.0)

    def dc(self):
        return float(np.mean(self.on_grid()[1]))

    def rms(self):
        return float(np.sqrt(np.mean(self.on_grid()[1] ** 2)))


def kick_shifts(edges, rising, kicks, settle, width):
    """Period, phase and edge delay of each kick, from the tap's zero crossings of one transient.

    edges are the crossing times in order and rising marks the rising ones. Each kick is read
    from one straight-line fit through the crossings before it (after the previous kick has settled)
    and those after it (once it has settled itself), with one slope and one intercept either side,
    and one offset between rising and falling crossings. The delay is the after intercept minus the
    before one, and the phase is taken from the before line, at the kick's centre.
    """
    edges = finite_array(edges, "edges")
    rising = np.asarray(rising, bool)
    kicks = finite_array(kicks, "kick times")
    settle, width = positive(settle, "settle time"), positive(width, "kick width")
    if rising.shape != edges.shape:
        raise JitterError("edges and their rising marks differ in length")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise JitterError("edges and kicks must rise in time")
    if np.any(rising[1:] == rising[:-1]):
        raise JitterError("rising and falling crossings must alternate")
    if len(kicks) < MIN_KICKS:
        raise JitterError(f"{len(kicks)} kicks, {MIN_KICKS} needed")

    # half-cycle count of each crossing, even on the rising ones
    count = np.arange(len(edges)) + (0 if rising[0] else 1)
    # The ring's period creeps as its bias and self-heating settle, so each fit spans one kick spacing
    # either side at most.
    spacing = float(np.median(np.diff(kicks)))
    bounds = np.concatenate([[kicks[0] - spacing], kicks, [kicks[-1] + spacing]])
    periods, phases, delays = [], [], []
    for index, kick in enumerate(kicks):
        before = (edges > bounds[index] + (settle if index else 0.0)) & (edges < kick - width / 2)
        after = (edges > kick + settle) & (edges < bounds[index + 2] - width / 2)
        if before.sum() < MIN_EDGES or after.sum() < MIN_EDGES:
            raise JitterError(f"kick {index} at {kick * 1e9:.4g} ns has {before.sum()} crossings before"
                              f" and {after.sum()} after, {MIN_EDGES} needed either side")
        chosen = before | after
        n = count[chosen]
        design = np.column_stack([n / 2.0, before[chosen], after[chosen], ~rising[chosen]]).astype(float)
        solution, _, rank, _ = np.linalg.lstsq(design, edges[chosen], rcond=None)
        if rank < 4:
            raise JitterError(f"kick {index}: the crossings do not fix the line fit")
        period, start_before, start_after, _ = solution
        if not period > 0:
            raise JitterError(f"kick {index}: the fitted period is not positive")
        periods.append(period)
        delays.append(start_after - start_before)
        phases.append(((kick - start_before) / period) % 1.0)
    return float(np.mean(periods)), np.array(phases), np.array(delays)


def impulse_sensitivity(edges, rising, kicks, charge, settle, width):
    """ISF in rad/C from kicks of equal charge (C, into the node)."""
    if isinstance(charge, bool) or not isinstance(charge, (int, float)) or not math.isfinite(charge) or charge == 0:
        raise JitterError(f"charge must be a non-zero finite number, not {charge!r}")
    period, phases, delays = kick_shifts(edges, rising, kicks, settle, width)
    return Isf(phases, -TWO_PI * delays / period / charge, period)


# DEVICE NOISE SPECTRA
@dataclass(frozen=True)
class Spectra:
    """Noise current densities in A^2/Hz of each device, at each bias phase and frequency."""

    frequency: np.ndarray
    phases: np.ndarray
    devices: dict  # name -> array (phases, frequency)

    def __post_init__(self):
        frequency = finite_array(self.frequency, "spectrum frequencies")
        phases = finite_array(self.phases, "bias phases")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise JitterError("spectrum frequencies must be positive and rise")
        if np.any((phases < 0) | (phases >= 1)):
            raise JitterError("bias phases must lie in [0, 1)")
        if not self.devices:
            raise JitterError("no device spectra")
        for name, values in self.devices.items():
            array = finite_array(values, f"spectrum of {name}", ndim=2)
            if array.shape != (len(phases), len(frequency)):
                raise JitterError(f"spectrum of {name} is {array.shape}, not {(len(phases), len(frequency))}")
            if np.any(array < 0):
                raise JitterError(f"spectrum of {name} is negative")

    def at(self, name, frequency):
        """Density of one device at each bias phase, log-log interpolated at the given frequencies."""
        frequency = finite_array(frequency, "frequencies")
        if frequency.min() < self.frequency[0] * (1 - 1e-9) or frequency.max() > self.frequency[-1] * (1 + 1e-9):
            raise JitterError(f"{frequency.min():.4g} to {frequency.max():.4g} Hz lies outside the spectra,"
                              f" {self.frequency[0]:.4g} to {self.frequency[-1]:.4g} Hz")
        values = np.maximum(np.asarray(self.devices[name], float), 1e-300)
        logs = np.log(values)
        result = [np.interp(np.log(frequency), np.log(self.frequency), row) for row in logs]
        return np.exp(np.array(result))


def equivalent_current(device_noise, total_noise, input_noise):
    """Noise current density (A^2/Hz) at the input source's node that gives a device's output noise.

    The arguments are ngspice's densities (V/sqrt(Hz) at the output, A/sqrt(Hz) referred to the
    input source), so the transimpedance is the total output over the total input noise.
    """
    device, total, referred = (finite_array(x, name) for x, name in (
        (device_noise, "device noise"), (total_noise, "total noise"), (input_noise, "input-referred noise")))
    if not device.shape == total.shape == referred.shape:
        raise JitterError("noise spectra differ in length")
    if np.any(total <= 0) or np.any(referred <= 0):
        raise JitterError("total noise must be positive at every frequency")
    return (device * referred / total) ** 2


# PHASE NOISE
def upconverted(isf, spectra, offsets, carrier, names=None):
    """One-sided phase noise (rad^2/Hz) at the offsets from device currents injected at the ISF's node.

    Each device is a separate source whose density follows the bias phase. Its density at the
    offset reaches the phase through the mean of ISF times the density's root over the cycle (the
    flicker path); its density at the carrier reaches it through what is left of the mean square
    once that mean is taken out (white noise folded from the harmonics).
    """
    offsets = finite_array(offsets, "offsets")
    if np.any(offsets <= 0):
        raise JitterError("offsets must be positive")
    positive(carrier, "carrier")
    grid, sensitivity = isf.on_grid()
    names = list(spectra.devices) if names is None else list(names)
    missing = [name for name in names if name not in spectra.devices]
    if missing:
        raise JitterError("no spectrum for " + ", ".join(missing))
    if not names:
        raise JitterError("no device to convert")
    order = np.argsort(spectra.phases)
    phases = np.asarray(spectra.phases)[order]
    total = np.zeros(len(offsets))
    for name in names:
        low = np.sqrt(spectra.at(name, offsets)[order])
        high = np.sqrt(spectra.at(name, [carrier])[order][:, 0])
        # density roots on the ISF's grid, periodic in the cycle
        low_grid = np.array([np.interp(grid, phases, column, period=1.0) for column in low.T])
        high_grid = np.interp(grid, phases, high, period=1.0)
        folded = np.mean((sensitivity * high_grid) ** 2) - np.mean(sensitivity * high_grid) ** 2
        baseband = np.mean(sensitivity * low_grid, axis=1) ** 2
        total += baseband + max(folded, 0.0)
    return total / (TWO_PI * offsets) ** 2


def from_frequency_noise(frequency_noise, offsets):
    """Phase noise (rad^2/Hz) of a frequency noise density (Hz^2/Hz)."""
    frequency_noise, offsets = finite_array(frequency_noise, "frequency noise"), finite_array(offsets, "offsets")
    if frequency_noise.shape != offsets.shape:
        raise JitterError("frequency noise and offsets differ in length")
    if np.any(offsets <= 0) or np.any(frequency_noise < 0):
        raise JitterError("offsets must be positive and densities not negative")
    return frequency_noise / offsets ** 2


def offsets(low=LOW, high=HIGH, per_decade=POINTS_PER_DECADE):
    positive(low, "low end"), positive(high, "high end")
    if not high > low:
        raise JitterError("the band's high end must lie above its low end")
    count = int(math.ceil(math.log10(high / low) * per_decade)) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def rms_jitter(frequency, phase_noise, carrier=CARRIER, low=LOW, high=HIGH):
    """RMS time jitter (s) of a one-sided phase noise density integrated from low to high."""
    frequency, phase_noise = finite_array(frequency, "frequencies"), finite_array(phase_noise, "phase noise")
    positive(carrier, "carrier")
    if frequency.shape != phase_noise.shape or len(frequency) < 2:
        raise JitterError("frequencies and phase noise must be equal arrays of two points or more")
    if np.any(np.diff(frequency) <= 0) or np.any(phase_noise < 0):
        raise JitterError("frequencies must rise and the phase noise must not be negative")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise JitterError(f"the phase noise covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz,"
                          f" not {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    variance = np.trapezoid(phase_noise[inside], frequency[inside])
    return math.sqrt(variance) / (TWO_PI * carrier)


# SUPPLY RIPPLE
def supply_jitter(pushing, loop, carrier=CARRIER, ripple=RIPPLE, low=RIPPLE_LOW, high=RIPPLE_HIGH):
    """Worst peak-to-peak time jitter (s) and its ripple frequency, for a sine of the given amplitude on VDDA.

    The ripple moves the ring by pushing (Hz/V) in open loop, and the loop's high-pass to the
    oscillator's phase passes what it does not correct.
    """
    pushing, carrier, ripple = positive(pushing, "pushing"), positive(carrier, "carrier"), positive(ripple, "ripple")
    frequency = offsets(low, high)
    passed = np.abs(np.array([loop.vco_noise(2j * math.pi * f) for f in frequency]))
    if not np.all(np.isfinite(passed)):
        raise JitterError("the loop's high-pass is not finite in the ripple band")
    peak_phase = pushing * ripple / frequency * passed
    worst = int(np.argmax(peak_phase))
    return 2 * peak_phase[worst] / (TWO_PI * carrier), float(frequency[worst])
