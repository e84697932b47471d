import math

import numpy as np

MAX_RESIDUAL = 0.01  # worst relative error of the fitted impedance


class FitError(ValueError):
    """Measured data that cannot be fitted, or whose fit does not hold."""


def filter_elements(frequency, impedance, max_residual=MAX_RESIDUAL):
    """RZ, C1, C2 of the filter from its impedance at VCTRL, and the worst relative error.

    With a = RZ C1, b = C1 + C2 and c = RZ C1 C2 the admittance obeys
    Y = j w b - w^2 c - j w a Y, which is linear in a, b and c. Each row is
    weighted by 1/|Y|, so every frequency counts by its relative error.
    """
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or len(frequency) < 6:
        raise FitError("frequency and impedance must be equal 1-D arrays of six points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise FitError("a frequency or impedance is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError("frequencies must be positive and rising")
    if np.any(impedance == 0):
        raise FitError("an impedance is zero")

    w = 2 * math.pi * frequency
    admittance = 1 / impedance
    weight = 1 / np.abs(admittance)
    columns = np.column_stack([-1j * w * admittance, 1j * w, -w ** 2 + 0j]) * weight[:, None]
    target = admittance * weight
    matrix = np.vstack([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    scale = np.max(np.abs(matrix), axis=0)
    solution = np.linalg.lstsq(matrix / scale, vector, rcond=None)[0] / scale
    a, b, c = solution
    if not (a > 0 and b > 0 and c > 0):
        raise FitError(f"fit gives RZ C1 {a:.3g} s, C1+C2 {b:.3g} F, RZ C1 C2 {c:.3g}: not a series RC beside a capacitor")
    c2 = c / a
    c1 = b - c2
    if not c1 > 0:
        raise FitError(f"fit gives C2 {c2:.3g} F above C1 + C2 {b:.3g} F")
    rz = a / c1

    residual = float(np.max(np.abs(series_rc(frequency, rz, c1, c2) / impedance - 1)))
    if not residual <= max_residual:
        raise FitError(f"fitted filter misses the measured impedance by {residual * 100:.2f} %")
    return rz, c1, c2, residual


def series_rc(frequency, rz, c1, c2):
    """Impedance of RZ in series with C1, beside C2."""
    s = 2j * math.pi * np.asarray(frequency, float)
    return 1 / (s * c2 + 1 / (rz + 1 / (s * c1)))


def sweep_arrays(control, *currents):
    """VCTRL and the currents of a DC sweep as float arrays, checked to be equal, finite and rising in VCTRL."""
    arrays = [np.asarray(x, float) for x in (control, *currents)]
    if arrays[0].ndim != 1 or any(x.shape != arrays[0].shape for x in arrays) or len(arrays[0]) < 2:
        raise FitError(f"VCTRL and the {len(currents)} currents must be equal 1-D arrays of two points or more")
    if not all(np.all(np.isfinite(x)) for x in arrays):
        raise FitError("a swept current is not finite")
    if np.any(np.diff(arrays[0]) <= 0):
        raise FitError("VCTRL must rise")
    return arrays


def pump_currents(control, idle, up, down, at):
    """ICP up and down at each VCTRL in at, from currents into VCTRL with the pump idle, UP held and DN held.

    Currents are positive into the VCTRL node. The idle current is taken out of both.
    """
    arrays = sweep_arrays(control, idle, up, down)
    control = arrays[0]
    results = []
    for volts in at:
        if not control[0] <= volts <= control[-1]:
            raise FitError(f"VCTRL {volts:.4g} V lies outside the swept {control[0]:.4g} to {control[-1]:.4g} V")
        rest, source, sink = (float(np.interp(volts, control, x)) for x in arrays[1:])
        source, sink = source - rest, rest - sink
        if not (source > 0 and sink > 0):
            raise FitError(f"at VCTRL {volts:.4g} V UP gives {source * 1e6:.3g} uA and DN {-sink * 1e6:.3g} uA"
                           " into VCTRL: UP must source and DN must sink")
        results.append((source, sink))
    return results


def preset_buffer(control, idle, preset, span=0.03):
    """VPRE and the output resistance of the replica buffer while PRESET holds VCTRL.

    The buffer's own current is the preset sweep less the idle one. A line through the points within
    span of its zero gives the level where the buffer stops driving and the resistance it drives
    through there.
    """
    arrays = sweep_arrays(control, idle, preset)
    control = arrays[0]
    current = arrays[2] - arrays[1]
    crossings = np.nonzero((current[:-1] > 0) & (current[1:] <= 0))[0]
    if len(crossings) != 1:
        raise FitError(f"the buffer's current crosses zero downwards {len(crossings)} times, once is expected")
    k = crossings[0]
    level = control[k] + current[k] / (current[k] - current[k + 1]) * (control[k + 1] - control[k])
    near = np.abs(control - level) <= span
    if np.count_nonzero(near) < 2:
        raise FitError(f"fewer than two points within {span * 1e3:.0f} mV of VPRE {level:.4g} V")
    slope = np.polyfit(control[near], current[near], 1)[0]
    if not slope < 0:
        raise FitError(f"the buffer's current rises with VCTRL near VPRE ({slope:.3g} A/V)")
    return float(level), float(-1 / slope)
