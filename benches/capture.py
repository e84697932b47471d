import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from waveform import WaveformError, read_columns

ROOT = Path(__file__).resolve().parents[1]
SENSOR_LEVEL = ROOT / "spice" / "sensor.spice"

COMPARATORS = 7
STROBES = 4
REF_PERIOD = 12.8e-9  # 78.125 MHz
# The detector settles within 2 us of EN at every corner, so the bias settle
# before the first strobe is 256 REF cycles (3.3 us at 78.125 MHz).
SETTLE_CYCLES = 256
EN_TIME = 5e-9
EDGE = 100e-12
SOURCE_OHMS = 1e3
SAMPLE_LEAD = 0.3e-9  # decision read this long before the strobe falls

# The ring, the first divider latch and the disabled bias core have operating
# points that Newton often misses. A 1 Gohm shunt on every node finds them and
# moves no bias current by more than 1 nA.
OPTIONS = ".option method=trap rshunt=1e9"


class CaptureError(RuntimeError):
    """A capture that failed to simulate or gave no valid code."""


class CalibrationError(CaptureError):
    """Counts 0 and 7, which have no code; capture holds what was measured."""

    def __init__(self, message, capture=None):
        super().__init__(message)
        self.capture = capture


@dataclass
class Capture:
    temp: float
    decisions: list  # per comparator, its four decisions
    bits: tuple  # THERM1..THERM7 after the vote
    count: int
    code: int
    monotonic: bool

    def __getitem__(self, key):
        return getattr(self, key)


# DECISION RULES
def majority(decisions):
    """1 when more than half of the decisions are 1; a tie of two against two gives 0."""
    decisions = [int(bool(d)) for d in decisions]
    if not decisions:
        raise CaptureError("no decisions to vote on")
    return int(2 * sum(decisions) > len(decisions))


def code_from_count(count):
    if not 1 <= count <= COMPARATORS - 1:
        raise CalibrationError(f"thermometer count {count}: calibration failure, no code")
    return count


def is_thermometer(bits):
    """True when every high bit lies below every low bit (THERM1 first)."""
    return list(bits) == sorted(bits, reverse=True)


def strobe_times(settle_cycles=SETTLE_CYCLES, strobes=STROBES):
    """Rising edges of the four strobes, each high for half a REF period."""
    first = EN_TIME + settle_cycles * REF_PERIOD
    return [first + k * REF_PERIOD for k in range(strobes)]


def sample_times(starts):
    return [start + REF_PERIOD / 2 - SAMPLE_LEAD for start in starts]


def decide(time, outputs, times, threshold):
    """Each output's level at each sample time, compared with threshold."""
    time = np.asarray(time, float)
    if len(time) < 2 or times[0] < time[0] or times[-1] > time[-1]:
        raise CaptureError("sample times lie outside the simulated span")
    decisions = []
    for output in outputs:
        output = np.asarray(output, float)
        if output.shape != time.shape:
            raise CaptureError("an output does not match the time scale")
        levels = np.interp(times, time, output)
        decisions.append([int(level > threshold) for level in levels])
    return decisions


def evaluate(time, outputs, times, threshold, temp=None):
    decisions = decide(time, outputs, times, threshold)
    bits = tuple(majority(row) for row in decisions)
    count = sum(bits)
    result = Capture(temp, decisions, bits, count, None, is_thermometer(bits))
    try:
        result.code = code_from_count(count)
    except CalibrationError as error:
        raise CalibrationError(f"{error} (bits {''.join(map(str, bits))})", result) from None
    return result


# BENCH NETLIST
def param(header, name):
    """A .param value from the corner header."""
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1] == name:
            return float(words[2])
    raise CaptureError(f"{header}: no .param {name}")


def control_line(name, node, points):
    """A 2.5 V control as a level shifter delivers it, through the source resistance."""
    levels = " ".join(f"{t:.6g} {{vdd*{v}}}" for t, v in points)
    return [f"V{name} {node}_src 0 PWL({levels})", f"R{name} {node}_src {node} {SOURCE_OHMS:g}"]


def step_points(edges, start_high=False):
    """PWL points of a logic signal toggling at each time in edges."""
    level = int(start_high)
    points = [(0.0, level)]
    for edge in edges:
        points += [(edge, level), (edge + EDGE, 1 - level)]
        level = 1 - level
    return points


def sensor_lines(en_edges, strobe_edges, en_high=False, bias_only=False):
    """Supplies, EN and STROBE drivers and the sensor.

    EN and STROBE come in at 2.5 V. The level shifters are left out here,
    because with them in the deck the operating point of the sensor and
    ring fails, and the loop bench runs them in the whole atrevo_pll.

    The instance order never changes, so a mismatch sample draws the same
    offsets for the sensor, or its bias core, in every deck of one run.
    With bias_only, the bias core stands alone: the detector and comparator
    only put gate loads on IPTAT, and they would cost the ring transient
    four times its own time.
    """
    lines = ["Vdda vdda 0 {vdd}", "Vddd vddd 0 {vdd_lv}"]
    lines += control_line("en", "en", step_points(en_edges, en_high))
    lines += control_line("strobe", "strobe", step_points(strobe_edges))
    if bias_only:
        lines.append("Xsensor_bias en iptat iztc vdda 0 ptat_bias")
    else:
        therms = " ".join(f"therm{k}" for k in range(1, COMPARATORS + 1))
        lines.append(f"Xsensor en strobe iptat iztc {therms} vdda vddd 0 sensor")
    return lines


def subcircuits(path):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    return {line.split()[1].lower() for line in Path(path).read_text().splitlines()
            if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"}


def own_levels(netlist, levels):
    """The levels whose subcircuits the netlist does not already hold.

    Once a block is drawn, signoff's netlist holds its extracted subcircuit, which the
    hand-written level of the same name would otherwise redefine. A netlist that is not there
    holds nothing, and the deck's own .include of it fails in ngspice.
    """
    given = subcircuits(netlist) if Path(netlist).is_file() else set()
    def held(level):
        names = subcircuits(level) if Path(level).is_file() else set()
        return bool(names) and names <= given

    return [level for level in levels if not held(level)]


def includes(header, netlist, levels):
    lines = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    lines += [f".include {Path(level).resolve()}" for level in own_levels(netlist, levels)]
    return lines


def capture_deck(header, netlist, temps, stop):
    starts = strobe_times()
    strobe_edges = [edge for start in starts for edge in (start, start + REF_PERIOD / 2)]
    lines = ["* sensor code capture"]
    lines += includes(header, netlist, [SENSOR_LEVEL])
    lines += [OPTIONS]
    lines += sensor_lines([EN_TIME], strobe_edges)
    lines += [".control", "set wr_vecnames", "set wr_singlescale"]
    vectors = " ".join(f"v(therm{k})" for k in range(1, COMPARATORS + 1)) + " v(strobe) v(en)"
    for index, temp in enumerate(temps):
        if index:
            lines.append("reset")
        if temp is not None:
            lines.append(f"option temp={temp:g}")
        lines += [
            f"tran 50p {stop:.6g} 0 1n",
            f"wrdata capture{index}.dat {vectors}",
            f"echo capture_done_{index}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS
FAILURE_WORDS = ("Error", "error:", "aborted", "Timestep too small")


# ngspice buffers its standard output in a file but not its errors, so a marker could be cut by a
# note written in the middle of it, or land after the errors of the next step. Line buffering keeps
# both streams in order in the one log.
NGSPICE = ["stdbuf", "-oL", "ngspice", "-b"]


def run_ngspice(deck_path, folder):
    """Run one deck in batch; the exit code and the log text."""
    log = Path(folder) / (Path(deck_path).stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run([*NGSPICE, Path(deck_path).name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    return result.returncode, log.read_text(errors="replace")


def segment_errors(text, markers):
    """For each marker, the failure seen in the log since the previous marker, or None.

    A marker that never appears means the run stopped before it.
    """
    errors = {}
    start = 0
    for marker in markers:
        lines = text[start:].splitlines(keepends=True)
        for number, line in enumerate(lines):
            if line.strip() == marker:
                end = start + sum(len(part) for part in lines[:number + 1])
                break
        else:
            errors[marker] = "run stopped before it finished"
            start = len(text)
            continue
        segment = text[start:end]
        found = [word for word in FAILURE_WORDS if word in segment]
        errors[marker] = f"ngspice reported '{found[0]}'" if found else None
        start = end
    return errors


def checked_run(deck_path, folder, markers):
    """Run a deck whose every step must succeed."""
    code, text = run_ngspice(deck_path, folder)
    log = Path(folder) / (Path(deck_path).stem + ".log")
    for marker, error in segment_errors(text, markers).items():
        if error:
            raise CaptureError(f"{marker}: {error}, see {log}")
    if code != 0:
        raise CaptureError(f"ngspice exit {code}, see {log}")
    return text


def captures(header, netlist, folder, temps, strict=True):
    """Capture at each temperature in one ngspice session; None keeps the header's.

    With strict False, a count of 0 or 7 is returned as its CalibrationError
    in place of a result, so the other temperatures are still read.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = strobe_times()[-1] + REF_PERIOD
    deck = folder / "capture.cir"
    deck.write_text(capture_deck(header, netlist, temps, stop))
    markers = [f"capture_done_{index}" for index in range(len(temps))]
    checked_run(deck, folder, markers)
    threshold = param(header, "vdd_lv") / 2
    times = sample_times(strobe_times())
    results = []
    for index, temp in enumerate(temps):
        try:
            columns = read_columns(folder / f"capture{index}.dat")
            time = columns["time"]
            outputs = [columns[f"v(therm{k})"] for k in range(1, COMPARATORS + 1)]
        except (WaveformError, KeyError) as error:
            raise CaptureError(f"capture {index}: {error}") from None
        if time[-1] < stop * 0.999:
            raise CaptureError(f"capture {index} ended at {time[-1]:.4g} s, short of {stop:.4g} s")
        try:
            results.append(evaluate(time, outputs, times, threshold, temp))
        except CalibrationError as error:
            if strict:
                raise
            results.append(error)
    return results


def capture(header, netlist, folder, temp=None):
    """Count and code of the sensor at the header's corner, optionally at another temperature."""
    return captures(header, netlist, folder, [temp])[0]
