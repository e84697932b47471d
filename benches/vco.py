#!/usr/bin/env python3
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

import capture
import drawn
from waveform import WaveformError, crossings, read_columns

ROOT = Path(__file__).resolve().parents[1]
LEVELS = [ROOT / "spice" / "vco_core.spice"]

WINDOW = (0.6, 1.8)
MIDDLE = 1.2
TARGET = 2.5e9  # KVCO point; the model bench measures the 1.6 and 2.8 GHz points
SLOPE_STEP = 0.05  # VCTRL either side of a target point
PUSH_STEP = 0.05  # VDDA either side of the corner's, V
TYPICAL_CODE = 3
CORNER_TEMPS = {"tt": 27, "slow": 125, "fast": -40}
DRIFT_PAIRS = {  # capture temperature, use temperature
    "tt": [(27, 77), (27, -23)],
    "slow": [(75, 125), (125, 75)],
    "fast": [(10, -40), (-40, 10)],
}

# TRANSIENT
SKIP_TIME = 2.5e-9
MEASURE_TIME = 6e-9
MAX_STEP = 5e-12  # 50 steps a cycle up to 4 GHz
MIN_STEPS_PER_CYCLE = 50
MIN_CYCLES = 5
MIN_SWING = 0.1  # differential peak to peak at the tap, V
SETTLE_TOLERANCE = 0.01  # first against second half of the measured cycles
KICK_AMPS = 100e-6

# The outgate's flip-flops stall the operating point with CLKV at mid-rail,
# so CLKV carries their pin capacitance instead: CKV reaches two dfrbp CLK,
# one dllrq GATE_N and one nand2 A, 10.7 fF in the typical 1.2 V Liberty.
CLKV_LOAD = 10.7e-15

# Without a starting guess on the bias lines, the operating point of the ring
# and its V2I fails at -40 C (NaN in the HBT self-heating). Every point at tt and
# -40 C also needs the V2I's reference and power-down lines guessed. A nodeset on
# a net that a later netlist renames is only warned about and ignored.
V2I_NODESETS = {"on": 2.44, "rsup": 2.48, "pref": 1.16, "nref": 0.57}  # a solved point at tt
NODESETS = {
    "iptat": 1.0, "iztc": 1.0, "vbn": 1.1,
    "itail": 1.9, "xvco.vbp": 1.3, "xvco.xv2i.gate": 1.5, "xvco.xv2i.x": 1.2,
    "xvco.vrefsw": 2.1, "xvco.xreplica.nref": 0.8,  # without these tt at -23 C fails
    **{f"xvco.xv2i.{node}": volts for node, volts in V2I_NODESETS.items()},
}
# The V2I holds X at VCTRL, so a sweep deck guesses X at the point's own VCTRL.
# A fixed 1.2 V guess fails at fast and 125 C with VCTRL 0.6 V.
FOLLOWS_VCTRL = "xvco.xv2i.x"

def vco_core_lines(itail_v2i="itail", itail_ring="itail"):
    """vco_core with a d2s on every ring tap, so that the four stages see the same load."""
    return [
        f"Xvco vctrl code0 code1 code2 iztc {itail_v2i} {itail_ring} tapp tapn ring1p ring1n ring2p ring2n "
        "ring3p ring3n vbn vdda 0 vco_core",
        "Xclock ring2p ring2n vbn clkv vdda vddd 0 d2s",
        "Xdummy1 ring1p ring1n vbn dummy1 vdda vddd 0 d2s",
        "Xdummy3 ring3p ring3n vbn dummy3 vdda vddd 0 d2s",
        "Xdummy4 tapp tapn vbn dummy4 vdda vddd 0 d2s",
    ]


START_STEP = 0.01  # largest VCTRL step of the DC start's sweep, V
COOL_HBT = re.compile(r"(?i)^x\S*\s.*\snpn13g2[lv]?(\s|$)")

# TUNED POINTS
# The window's ends and middle run at the bench's own step and length. Every later point runs at 50
# steps a cycle of the frequency that the measured curve gives there, with 10 % to spare, and
# measures 12 cycles. Points within two slope steps of each other share the shortest step and the
# longest run, so that the two slope points of a target differ by VCTRL alone.
STEPS_PER_CYCLE = 50
FREQUENCY_MARGIN = 1.1
MEASURED_CYCLES = 12

# SEARCH
FREQUENCY_TOLERANCE = 0.004
REFINEMENTS = 3
ROUNDS = 8


class BenchError(RuntimeError):
    """A point or figure that could not be measured."""


def cool_netlist(netlist, folder):
    """The netlist with self-heating off in every HBT, written once into folder as cells_cool.spice."""
    path = Path(folder) / "cells_cool.spice"
    if not path.is_file():
        try:
            text = Path(netlist).read_text()
        except OSError as error:
            raise BenchError(f"no netlist for the cool start: {error}") from None
        lines = [line + " selft=0" if COOL_HBT.match(line) else line for line in text.splitlines()]
        if lines == text.splitlines():
            raise BenchError(f"{netlist}: no npn13G2 instance for the cool start")
        path.write_text("\n".join(lines) + "\n")
    return path


class OutsideWindow(BenchError):
    """The frequency lies beyond the curve's value at an end of the VCTRL window."""


def sweep_nodesets(names):
    """The .nodeset line of a sweep deck on the netlist of names, with X at the deck's vctrl parameter."""
    guesses = [f"v({net})={{vctrl}}" if net == FOLLOWS_VCTRL else f"v({net})={volts:g}"
               for net, volts in NODESETS.items()]
    return names.text(".nodeset " + " ".join(guesses))


def read_operating_point(path):
    """Node voltages of the last point of an ASCII raw file (an op or a DC sweep), by net name.

    Device-internal unknowns (names with '#') and the sweep's own scale are left out, because
    .nodeset cannot name them.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no operating point: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names = [lines[lines.index("Variables:") + 1 + index].split() for index in range(count)]
        # an empty line follows each point
        rows = [line for line in lines[lines.index("Values:") + 1:] if line.strip()]
        if len(rows) != points * count:
            raise ValueError(f"{len(rows)} values for {points} points of {count}")
        last = rows[(points - 1) * count:]
        first = last[0].split()
        if len(first) != 2 or int(first[0]) != points - 1:
            raise ValueError("the values do not end with the last point")
        values = [float(first[1])] + [float(row) for row in last[1:]]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: not an ASCII raw file ({error})") from None
    if points < 1 or any(len(name) != 3 or int(name[0]) != index for index, name in enumerate(names)):
        raise BenchError(f"{path}: not an ASCII raw file")
    state = {}
    for (_, name, kind), value in zip(names, values):
        if kind == "voltage" and "#" not in name and name != "v(v-sweep)" and name[:2] == "v(" and name[-1] == ")":
            if not np.isfinite(value):
                raise BenchError(f"{path}: {name} is {value}")
            state[name[2:-1]] = value
    if not state:
        raise BenchError(f"{path}: no node voltages")
    return state


def start_steps(control):
    """Steps of the DC start's sweep from the window's low end up to control."""
    return max(0, math.ceil(round((control - WINDOW[0]) / START_STEP, 6)))


def nodeset_line(state):
    return ".nodeset " + " ".join(f"v({net})={volts:.6g}" for net, volts in state.items())


def state_nodesets(state, names):
    """The .nodeset line of a solved state for a deck at any VCTRL: VCTRL and X follow the
    deck's vctrl parameter, and every other net keeps its solved value."""
    if not state:
        raise BenchError("no solved state to start from")
    follows = ("vctrl", names.net(FOLLOWS_VCTRL))
    guesses = ["{vctrl}" if net in follows else f"{volts:.6g}" for net, volts in state.items()]
    return ".nodeset " + " ".join(f"v({net})={guess}" for net, guess in zip(state, guesses))


# MEASUREMENTS
def ring_frequency(time, positive, negative, skip=SKIP_TIME):
    """Mean frequency of the differential tap over whole cycles after skip."""
    time, positive, negative = (np.asarray(x, float) for x in (time, positive, negative))
    if not time.shape == positive.shape == negative.shape:
        raise BenchError("tap waveforms and time scale differ in length")
    difference = positive - negative
    keep = time >= skip
    time, difference = time[keep], difference[keep]
    if len(time) < 2:
        raise BenchError(f"no waveform after {skip:.3g} s")
    swing = float(np.ptp(difference))
    if swing < MIN_SWING:
        raise BenchError(f"tap swing {swing * 1e3:.1f} mV: the ring does not oscillate")
    edges = crossings(time, difference, 0.0, "rise")
    if len(edges) < MIN_CYCLES + 1:
        raise BenchError(f"{max(len(edges) - 1, 0)} cycles measured, {MIN_CYCLES} needed")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    inside = (time >= edges[0]) & (time <= edges[-1])
    longest = float(np.max(np.diff(time[inside])))
    if longest > period / MIN_STEPS_PER_CYCLE * 1.001:
        raise BenchError(f"time step {longest * 1e12:.2f} ps is over a 50th of the period")
    half = (len(edges) - 1) // 2
    first = (edges[half] - edges[0]) / half
    second = (edges[-1] - edges[half]) / (len(edges) - 1 - half)
    if abs(first - second) > SETTLE_TOLERANCE * period:
        raise BenchError(f"period still moving: {first * 1e12:.1f} ps then {second * 1e12:.1f} ps")
    return 1.0 / period


def control_for(points, target):
    """VCTRL at which the tuning curve reaches target, by linear interpolation.

    points maps VCTRL to frequency. The curve must rise through every point.
    """
    if len(points) < 2:
        raise BenchError("two points at least are needed to interpolate")
    controls = sorted(points)
    frequencies = [points[v] for v in controls]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise BenchError("tuning curve does not rise with VCTRL")
    if not frequencies[0] <= target <= frequencies[-1]:
        beyond = (target < frequencies[0] and controls[0] <= WINDOW[0]
                  or target > frequencies[-1] and controls[-1] >= WINDOW[1])
        raise (OutsideWindow if beyond else BenchError)(
            f"{target / 1e9:.3g} GHz lies outside {frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f} GHz"
            f" (VCTRL {controls[0]:g} to {controls[-1]:g} V)")
    return float(np.interp(target, frequencies, controls))


def slope(points, control, step=SLOPE_STEP):
    """Gain in Hz/V from the points step below and above control."""
    lower, upper = round(control - step, 6), round(control + step, 6)
    if lower not in points or upper not in points:
        raise BenchError(f"slope points around {control:.4f} V are missing")
    return (points[upper] - points[lower]) / (upper - lower)


def pushing(points, step=PUSH_STEP):
    """Magnitude of df/dVDDA in Hz/V from the points at VDDA offsets -step and +step."""
    lower, upper = round(-step, 6), round(step, 6)
    if lower not in points or upper not in points:
        raise BenchError(f"pushing points at {lower:+g} V and {upper:+g} V are missing")
    low, high = points[lower], points[upper]
    if not (np.isfinite(low) and np.isfinite(high) and low > 0 and high > 0):
        raise BenchError("a pushing point is not a frequency")
    return abs(high - low) / (upper - lower)


def drift_worst(results):
    """Highest f(0.6 V) and lowest f(1.8 V) over the drift pairs."""
    if not results:
        raise BenchError("no drift pair was measured")
    return max(low for low, _ in results), min(high for _, high in results)


# SWING REPLICA
REPLICA = ROOT / "cells" / "src" / "swing_replica.txt"
REPLICA_LOAD = ("R4", "R5", "R6")  # in series, the ring load scaled to one tail unit
REPLICA_DEGEN = "R3"
REPLICA_NETS = ("vdda", "xvco.xreplica.vrep", "xvco.xreplica.degen")  # supply, low level, tail emitter
# The kit's rppd: sheet over the drawn width plus 12 nm (6 nm in its subcircuit and 6 nm in its
# model), and 35 ohm um at each end. Only the ratio of load to degeneration is used, and both are
# rppd of one width, so the typical sheet serves at every corner.
RPPD_SHEET = 260.0
RPPD_WIDTH_BIAS = 0.012e-6
RPPD_END = 35e-6


def rppd_ohms(width, length):
    return RPPD_SHEET * length / (width + RPPD_WIDTH_BIAS) + 2 * RPPD_END / width


def replica_resistors(path=REPLICA):
    """Typical ohms of the replica's load string and of its tail degeneration, from the cell's description."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no replica description: {error}") from None
    found = {}
    for line in lines:
        words = line.split(";")[0].split()
        if len(words) < 2 or words[0] not in REPLICA_LOAD + (REPLICA_DEGEN,):
            continue
        sizes = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        try:
            if words[1] != "rppd" or sizes.get("m", "1") != "1":
                raise ValueError("not a single rppd")
            width, length = (float(sizes[name].removesuffix("u")) * 1e-6 for name in ("w", "l"))
        except (KeyError, ValueError) as error:
            raise BenchError(f"{path}: {words[0]} unreadable ({error})") from None
        found[words[0]] = rppd_ohms(width, length)
    missing = [name for name in REPLICA_LOAD + (REPLICA_DEGEN,) if name not in found]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return sum(found[name] for name in REPLICA_LOAD), found[REPLICA_DEGEN]


def pmos_share_pct(state, nets, load_ohms, degen_ohms):
    """Percent of the replica's tail current that its pMOS load carries, from node voltages.

    nets names the supply, the replica's low level and its tail emitter. The tail current is read
    across the degeneration, and what the load resistors do not carry goes through the pMOS.
    """
    missing = [net for net in nets if net not in state]
    if missing:
        raise BenchError(f"no voltage at {', '.join(missing)}")
    if not (load_ohms > 0 and degen_ohms > 0):
        raise BenchError("replica resistors must be positive")
    supply, low, emitter = (state[net] for net in nets)
    tail = emitter / degen_ohms
    if not tail > 0:
        raise BenchError(f"no replica tail current ({emitter:g} V across the degeneration)")
    if not low <= supply:
        raise BenchError(f"replica low level {low:g} V above the supply {supply:g} V")
    return 100.0 * (1.0 - (supply - low) / load_ohms / tail)


def replica_share(sweep, key):
    """pmos_share_pct at key, from the flat block's own DC start or else an op deck of its own."""
    state = sweep.states.get(key)
    if state is None:
        deck = sweep.folder / "replica.cir"
        deck.write_text(sweep.start_deck(key, "replica", ("op",)))
        _, text = capture.run_ngspice(deck, sweep.folder)
        error = capture.segment_errors(text, ["start_op_done"])["start_op_done"]
        if error:
            raise BenchError(f"{error}, see {deck.with_suffix('.log')}")
        state = read_operating_point(sweep.folder / "replica_op.raw")
    nets = tuple(sweep.names.net(net) for net in REPLICA_NETS)
    return pmos_share_pct(state, nets, *replica_resistors())


# SWEEP RUNS
def point_key(code, temp, control, supply=0.0):
    """supply is the VDDA offset from the corner's, in V."""
    return (int(code), temp, round(float(control), 6), round(float(supply), 6))


class Sweep:
    """Ring frequencies at (code, temperature, VCTRL), each run at most once."""

    levels = LEVELS
    vectors = ("v(tapp)", "v(tapn)")
    stop = SKIP_TIME + MEASURE_TIME
    max_step = MAX_STEP
    cool_first = False  # a DC start tries the cool op before the op and the sweep

    def __init__(self, header, netlist, folder):
        self.header, self.netlist = header, netlist
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.results = {}
        self.states = {}  # solved operating points by key, from the DC starts
        self.started = set()  # keys run from a solved state
        self.sessions = 0
        self._names = None

    def circuit(self, code, control, nodesets, netlist=None):
        """The deck's netlist part at one code and VCTRL, with its .nodeset line."""
        lines = ["* vco bench sweep"]
        lines += capture.includes(self.header, netlist or self.netlist, self.levels)
        lines += [capture.OPTIONS]
        lines += [f".param vctrl={control:g}"]
        lines += [f".param code{bit}={(code >> bit) & 1}" for bit in range(3)]
        lines += capture.sensor_lines([], [], en_high=True, bias_only=True)
        for bit in range(3):
            lines += [
                f"Vcode{bit} code{bit}_src 0 {{vdd*code{bit}}}",
                f"Rcode{bit} code{bit}_src code{bit} {capture.SOURCE_OHMS:g}",
            ]
        lines += [
            "Vctrl vctrl 0 {vctrl}",
            *vco_core_lines(),
            *self.tap_load(),
            f"Cgate clkv 0 {CLKV_LOAD:g}",
            # A short differential kick starts the ring from its balanced operating point.
            f"Ikick tapp tapn PWL(0 0 20p {KICK_AMPS:g} 120p {KICK_AMPS:g} 140p 0)",
            nodesets,
        ]
        return lines

    @property
    def names(self):
        """Names inside vco_core on the bench's netlist."""
        if self._names is None:
            try:
                self._names = drawn.Names(self.netlist)
            except drawn.DrawnError as error:
                raise BenchError(str(error)) from None
        return self._names

    @property
    def cool_start(self):
        """Whether a DC start tries the cool op first.

        The flat extracted block always does. From the bench's guesses its operating point at
        27 C ran for some 3 minutes of CPU before failing, with NaN in an HBT's self-heating, while
        the cool op solved in 16 s and the op from its state in 2 s, so the path is the same at
        every temperature.
        """
        return self.cool_first or self.names.flat

    def tap_load(self):
        """The divider's first stage, which is what the tap drives."""
        return ["Xdivider tapp tapn divider_qp divider_qn vbn vdda 0 div2_hbt"]

    def measure(self, columns):
        """The figure of one point from its written vectors."""
        return ring_frequency(columns["time"], columns["v(tapp)"], columns["v(tapn)"])

    def start_deck(self, key, stem, parts=("op", "dc"), nodesets=None):
        """A session that solves the DC operating point of key, written to STEM_op.raw, then again
        as a DC sweep of VCTRL up from the window's low end, written to STEM_dc.raw. parts names
        the ones to run, and nodesets, a .nodeset line, takes the place of the bench's guesses.

        At fast and 125 C the operating point at 1.2 V fails alone but solves as the sweep's
        continuation from 0.6 V, while at tt and -40 C the sweep fails where the op alone solves.
        """
        code, temp, control, _ = key
        if not parts or set(parts) - {"op", "dc"}:
            raise BenchError(f"a DC start runs op, dc or both, not {', '.join(parts) or 'nothing'}")
        temperature = [f"option temp={temp:g}"] if temp is not None else []
        lines = self.circuit(code, control, nodesets or sweep_nodesets(self.names))
        lines += [".control", "set filetype=ascii", *temperature]
        if "op" in parts:
            lines += ["op", f"write {stem}_op.raw all", "echo start_op_done"]
        steps = start_steps(control)
        if steps and "dc" in parts:
            lines += [f"alterparam vctrl={WINDOW[0]:g}", "reset", *temperature]
            lines += [f"dc vctrl {WINDOW[0]:g} {control:g} {(control - WINDOW[0]) / steps:.6g}"]
            lines += [f"write {stem}_dc.raw all", "echo start_dc_done"]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def cool_netlist(self):
        """The netlist with self-heating off in every HBT, written once into the folder."""
        return cool_netlist(self.netlist, self.folder)

    def cool_deck(self, key, stem):
        """A session that solves the DC operating point of key with self-heating off, written to
        STEM_cool.raw.

        In some mismatch samples Newton runs off in an HBT's self-heating node from the bench's
        guesses, while with self-heating off the same point solves at once and its state, given
        back as nodesets, solves with self-heating on.
        """
        code, temp, control, _ = key
        temperature = [f"option temp={temp:g}"] if temp is not None else []
        lines = self.circuit(code, control, sweep_nodesets(self.names), self.cool_netlist())
        lines += [".control", "set filetype=ascii", *temperature]
        lines += ["op", f"write {stem}_cool.raw all", "echo start_cool_done", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def deck(self, keys, anchor=None, nodesets=None):
        """A session over keys; with an anchor, each key continues from the anchor's solved state.

        nodesets replaces the bench's starting guesses with a .nodeset line of a solved state.
        """
        code, _, control, _ = keys[0]
        supplies = anchor is not None or any(key[3] for key in keys)
        vdd = capture.param(self.header, "vdd") if supplies else None
        lines = self.circuit(code, control, nodesets or sweep_nodesets(self.names))
        lines += [".save " + " ".join(self.vectors), ".control", "set wr_vecnames", "set wr_singlescale"]
        run = [f"tran 1p {self.stop:.6g} 0 {self.max_step:.6g}"]
        if anchor is not None:
            return "\n".join(lines + self.continued(keys, anchor, vdd, run) + [".endc", ".end"]) + "\n"
        previous = None
        for index, (code, temp, control, supply) in enumerate(keys):
            # A moved supply is set with alter and no reset, so that the operating point starts
            # from the solved state at the same VCTRL, code and corner VDDA; a fresh operating
            # point at a moved VDDA often fails in the bias core's HBTs.
            if not supply or previous is None or previous[:3] != (code, temp, control):
                if previous is not None and previous[3]:
                    lines.append(f"alter vdda dc={vdd:.6g}")
                lines.append(f"alterparam vctrl={control:g}")
                lines += [f"alterparam code{bit}={(code >> bit) & 1}" for bit in range(3)]
                lines.append("reset")
                # reset brings back the header's temperature, so a drift point sets its own after it
                if temp is not None:
                    lines.append(f"option temp={temp:g}")
                if supply:
                    lines += run
            if supply:
                lines.append(f"alter vdda dc={vdd + supply:.6g}")
            lines += run + [
                f"wrdata point{self.sessions}_{index}.dat {' '.join(self.vectors)}",
                f"echo sweep_done_{index}",
            ]
            previous = (code, temp, control, supply)
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def continued(self, keys, anchor, vdd, run):
        """Control lines that solve the anchor, then reach each key by alter without a reset."""
        code, temp, control, _ = anchor
        target = keys[0][1]
        if any(key[1] != target for key in keys):
            raise BenchError("a continued session holds one temperature")
        if target != temp and target is None:
            target = header_temperature(self.header)
        lines = [f"alterparam vctrl={control:g}"]
        lines += [f"alterparam code{bit}={(code >> bit) & 1}" for bit in range(3)]
        lines.append("reset")
        if temp is not None:
            lines.append(f"option temp={temp:g}")
        lines += run
        # option temp without a reset moves the temperature from the solved state
        if target != temp:
            lines.append(f"option temp={target:g}")
        for index, (code, _, control, supply) in enumerate(keys):
            lines.append(f"alter vctrl dc={control:g}")
            lines += [f"alter vcode{bit} dc={vdd * ((code >> bit) & 1):.6g}" for bit in range(3)]
            lines.append(f"alter vdda dc={vdd + supply:.6g}")
            lines += run + [
                f"wrdata point{self.sessions}_{index}.dat {' '.join(self.vectors)}",
                f"echo sweep_done_{index}",
            ]
        return lines

    def anchor(self, key):
        """A solved point at the corner VDDA, at the temperature of key if there is one there,
        then nearest in code and VCTRL."""
        solved = [other for other, value in self.results.items()
                  if not other[3] and not isinstance(value, Exception)]
        if not solved:
            return None
        return min(solved, key=lambda other: (other[1] != key[1], other[0] != key[0], abs(other[2] - key[2])))

    def run(self, wanted):
        keys = []
        for key in wanted:
            if key not in self.results and key not in keys:
                keys.append(key)
        if not keys:
            return

        if self.names.flat:
            self.flat_start(keys)
            return

        # Keys of a code and temperature that has a solved state start from the nearest one, one
        # session for each state. At tt -40 C the bench's guesses fail at 0.6, 1.2 and 1.8 V, and
        # between them solve only by source stepping, while from a solved state gmin stepping does.
        groups = {}
        for key in keys:
            groups.setdefault(self.nearest_state(key), []).append(key)
        for solved, group in groups.items():
            if solved is None:
                self.session(group)
            else:
                self.start_from(solved, group)
        self.recover(keys)

    def flat_start(self, keys):
        """Keys on the flat block, each from its own DC start, and a moved VDDA from the state
        solved at its VCTRL.

        No session on the flat block starts from the bench's guesses, whose transient operating
        point at 27 C ran some 3 minutes of CPU before failing. A state solved at another VCTRL
        is no sure start either: at tt the state of 0.6 V started 1.2 and 1.8 V but failed at
        0.96 and 1.70 V, in ptat_bias's HBTs, while the cool op at each point solved in 6 to 30 s.
        """
        moved = {}
        for key in keys:
            if key[3]:
                moved.setdefault(point_key(*key[:3]), []).append(key)
            else:
                self.solved_start(key)
        for level, group in moved.items():
            if level not in self.states:
                self.solved_start(level)
            if level in self.states:
                self.start_from(level, group)
                continue
            for key in group:
                self.results[key] = BenchError(f"no solved start at VCTRL {key[2]:g} V: {self.results[level]}")

    def start_from(self, solved, keys):
        """A session over keys from nodesets of the state solved at key solved."""
        self.started.update(keys)
        self.session(keys, nodesets=state_nodesets(self.states[solved], self.names))

    def nearest_state(self, key):
        """The key of the solved state at the code and temperature of key and the corner VDDA that
        is nearest in VCTRL, the lower of two as near, or None."""
        # A key at a moved VDDA keeps the bench's guesses. From a state solved at the corner VDDA
        # the point at +50 mV moved by 9 kHz at tt -40 C, which shifted pushing_ghz_v by 0.2 %.
        found = [other for other in self.states if other[:2] == key[:2] and not other[3]]
        if key[3] or not found:
            return None
        return min(found, key=lambda other: (abs(other[2] - key[2]), other[2]))

    def recover(self, keys):
        """Run again the keys of a finished session whose points failed."""
        if self.names.flat:
            self.flat_start([key for key in keys if isinstance(self.results[key], Exception) and key not in self.started])
            return
        # The operating point from the nodesets fails at some points in the bias core's HBTs,
        # so a failed point is tried once more from the solved state of a point that passed.
        # With no point solved yet, one failed point is first started from its DC operating point.
        failed = [key for key in keys if isinstance(self.results[key], Exception) and not key[3]]
        if failed and self.anchor(failed[0]) is None:
            self.solved_start(failed[0])
        else:
            failed = []

        # points that failed from the bench's guesses start again from a state solved since
        again = {}
        for key in keys:
            if isinstance(self.results[key], Exception) and key not in self.started:
                if (solved := self.nearest_state(key)) is not None:
                    again.setdefault(solved, []).append(key)
        for solved, group in again.items():
            self.start_from(solved, group)

        retries = {}
        for key in keys:
            if isinstance(self.results[key], Exception) and (anchor := self.anchor(key)) is not None:
                # a continued session holds one temperature
                retries.setdefault((anchor, key[1]), []).append(key)
        for (anchor, _), group in retries.items():
            # The anchor's own transient starts from its nearest solved state where there is one,
            # because from the bench's guesses it fails as it did at first.
            if (solved := self.nearest_state(anchor)) is not None:
                self.session(group, anchor, nodesets=state_nodesets(self.states[solved], self.names))
            elif not self.names.flat:
                self.session(group, anchor)

        # what continuation missed starts from its own DC operating point
        for key in keys:
            if isinstance(self.results[key], Exception) and not key[3] and key not in failed[:1]:
                self.solved_start(key)

        # A moved VDDA that still failed starts from the state solved at its VCTRL. At slow the +50 mV
        # point stopped on its time step in ptat_bias from the guesses once C1 and C2 were 60 fF.
        for key in keys:
            level = point_key(*key[:3])
            if not isinstance(self.results[key], Exception) or not key[3]:
                continue
            if level not in self.states:
                self.solved_start(level)
            if level in self.states:
                self.start_from(level, [key])

    def solved_start(self, key):
        """Run key from nodesets of its own DC operating point.

        ngspice's transient operating point fails at some points where its DC operating point,
        from the same guesses, solves. A transient does not start from an earlier op, so the
        solution is written out and read back as nodesets on every node.
        """
        # The op, the VCTRL sweep and the cool op each run as their own deck, and a later one only
        # when those before it failed. At tt -40 C the sweep costs some 100 s of CPU after an op
        # of 12 s that has already solved.
        stem = f"start{self.sessions}"
        deck = self.folder / f"{stem}.cir"
        parts = ["op", "dc"] if start_steps(key[2]) else ["op"]
        parts = ["cool", *parts] if self.cool_start else [*parts, "cool"]
        reasons = []
        for part in parts:
            try:
                if part == "cool":
                    path = self.folder / f"{stem}_cool.cir"
                    path.write_text(self.cool_deck(key, stem))
                else:
                    path = deck if part == "op" else self.folder / f"{stem}_{part}.cir"
                    path.write_text(self.start_deck(key, stem, (part,)))
                self.sessions += 1
                _, text = capture.run_ngspice(path, self.folder)
                error = capture.segment_errors(text, [f"start_{part}_done"])[f"start_{part}_done"]
                if error:
                    raise BenchError(error)
                state = read_operating_point(self.folder / f"{stem}_{part}.raw")
                # the deck sets VCTRL to six significant digits
                if not abs(state.get("vctrl", math.nan) - float(f"{key[2]:g}")) <= 1e-6:
                    raise BenchError(f"it ended at VCTRL {state.get('vctrl', math.nan):g} V")
            except (BenchError, WaveformError) as error:
                reasons.append(f"{part}: {error}")
                continue
            self.started.add(key)
            self.session([key], nodesets=nodeset_line(state))
            if not isinstance(self.results[key], Exception):
                self.states[key] = state
                return
            # a transient that fails from the cool state goes on to the op and the sweep
            if part != "cool" or not self.cool_start:
                return
            reasons.append(f"cool: {self.results[key]}")
        earlier = f"{self.results[key]}; " if key in self.results else ""
        self.results[key] = BenchError(f"{earlier}DC start failed ({'; '.join(reasons)}), see {deck.with_suffix('.log')}")

    def session(self, keys, anchor=None, nodesets=None):
        deck = self.folder / f"sweep{self.sessions}.cir"
        deck.write_text(self.deck(keys, anchor, nodesets))
        exit_code, text = capture.run_ngspice(deck, self.folder)
        self.collect(keys, exit_code, text, deck.with_suffix(".log"))

    def collect(self, keys, exit_code, text, log):
        """Frequencies of a session's keys from its files and log, whichever process ran it."""
        markers = [f"sweep_done_{index}" for index in range(len(keys))]
        errors = capture.segment_errors(text, markers)
        if exit_code != 0 and not any(errors.values()):
            raise BenchError(f"ngspice exit {exit_code}, see {log}")
        for index, key in enumerate(keys):
            try:
                if errors[markers[index]]:
                    raise BenchError(errors[markers[index]] + f", see {log}")
                columns = read_columns(self.folder / f"point{self.sessions}_{index}.dat")
                time = columns["time"]
                if time[-1] < self.stop * 0.999:
                    raise BenchError(f"transient ended at {time[-1]:.4g} s")
                self.results[key] = self.measure(columns)
            except (WaveformError, KeyError, BenchError) as error:
                supply = f", VDDA {key[3]:+g} V" if key[3] else ""
                self.results[key] = BenchError(f"code {key[0]}, {describe(key[1])}, "
                                               f"VCTRL {key[2]:g} V{supply}: {error}")
        self.sessions += 1

    def frequency(self, key):
        result = self.results[key]
        if isinstance(result, Exception):
            raise result
        return result

    def curve(self, code, temp):
        """Measured points of one tuning curve, VCTRL to frequency."""
        return {key[2]: value for key, value in self.results.items()
                if key[:2] == (code, temp) and not key[3] and not isinstance(value, Exception)}

    def supply_points(self, code, temp, control):
        """Frequencies at one VCTRL by VDDA offset."""
        return {key[3]: value for key, value in self.results.items()
                if key[:3] == point_key(code, temp, control)[:3] and not isinstance(value, Exception)}


def run_length(predicted, other=None):
    """Largest time step and stop time of points whose rings should run at predicted Hz, or between
    predicted and other Hz: 50 steps a cycle of the higher and 12 cycles of the lower.

    Without a prediction the point takes the vco bench's own step and length.
    """
    if predicted is None:
        return MAX_STEP, SKIP_TIME + MEASURE_TIME
    other = predicted if other is None else other
    for value in (predicted, other):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"predicted ring frequency {value!r} Hz")
    step = 1 / (STEPS_PER_CYCLE * FREQUENCY_MARGIN * max(predicted, other))
    return step, SKIP_TIME + min(MEASURE_TIME, MEASURED_CYCLES / min(predicted, other))


class TunedSweep(Sweep):
    """The vco bench's sweep, with the step and length of each point at the corner's VDDA set by
    the curve measured so far."""

    def predicted(self, key):
        """Frequency interpolated on the measured curve at the VCTRL of key, or None outside it."""
        code, temp, control, supply = key
        points = self.curve(code, temp)
        if supply or len(points) < 2 or not min(points) <= control <= max(points):
            return None
        controls = sorted(points)
        return float(np.interp(control, controls, [points[volts] for volts in controls]))

    def run(self, wanted):
        # A point beyond the measured curve has no prediction, so it and its neighbours keep the vco
        # bench's step and length.
        clusters = []
        for key in sorted(wanted, key=lambda key: (key[0], str(key[1]), key[3], key[2])):
            if clusters and clusters[-1][-1][0][:2] == key[:2] and clusters[-1][-1][0][3] == key[3] and \
                    key[2] - clusters[-1][-1][0][2] <= 2 * SLOPE_STEP + 1e-6:
                clusters[-1].append((key, self.predicted(key)))
            else:
                clusters.append([(key, self.predicted(key))])
        groups = {}
        for cluster in clusters:
            frequencies = [predicted for _, predicted in cluster]
            length = run_length(None) if None in frequencies else run_length(max(frequencies), min(frequencies))
            groups.setdefault(length, []).extend(key for key, _ in cluster)
        for (step, stop), keys in groups.items():
            self.max_step, self.stop = step, stop
            try:
                super().run(keys)
            finally:
                del self.max_step, self.stop


def header_temperature(header):
    """The corner temperature that the header's .temp line sets."""
    found = [line.split()[1] for line in Path(header).read_text().splitlines()
             if line.lower().startswith(".temp") and len(line.split()) == 2]
    if len(found) != 1:
        raise BenchError(f"{header}: {len(found)} .temp lines, expected one")
    return float(found[0])


def describe(temp):
    return "corner temperature" if temp is None else f"{temp:g} C"


class Target:
    """Search for the VCTRL of one frequency on one curve, then its slope."""

    def __init__(self, code, temp, frequency):
        self.code, self.temp, self.frequency = code, temp, frequency
        self.last = None
        self.refinements = 0
        self.control = None
        self.error = None

    def needs(self, sweep):
        """Points still to run, or an empty list once done."""
        if self.error or self.control is not None and self.ready(sweep):
            return []
        try:
            if self.control is not None:
                return self.slope_keys()
            points = sweep.curve(self.code, self.temp)
            if self.last is not None:
                found = sweep.frequency(self.last)
                if abs(found - self.frequency) <= FREQUENCY_TOLERANCE * self.frequency:
                    self.control = self.last[2]
                    return [] if self.ready(sweep) else self.slope_keys()
                if self.refinements >= REFINEMENTS:
                    raise BenchError(f"{self.frequency / 1e9:g} GHz not found within "
                                     f"{REFINEMENTS} refinements")
                self.refinements += 1
            self.last = point_key(self.code, self.temp, control_for(points, self.frequency))
            if self.last in sweep.results:
                return self.needs(sweep)
            return [self.last]
        except BenchError as error:
            self.error = error
            return []

    def search(self, sweep):
        """Runs the sweep until this search alone is done, in at most ROUNDS rounds."""
        for _ in range(ROUNDS):
            wanted = self.needs(sweep)
            if not wanted:
                break
            sweep.run(wanted)
        return self

    def slope_keys(self):
        return [point_key(self.code, self.temp, self.control + sign * SLOPE_STEP)
                for sign in (-1, 1)]

    def ready(self, sweep):
        return all(key in sweep.results for key in self.slope_keys())

    def located(self, sweep):
        self.gain(sweep)
        return self.control

    def gain(self, sweep):
        if self.error:
            raise self.error
        if self.control is None:
            raise BenchError(f"{self.frequency / 1e9:g} GHz search did not finish")
        for key in self.slope_keys():
            sweep.frequency(key)
        return slope(sweep.curve(self.code, self.temp), self.control)


# REPORT
class Report:
    def __init__(self):
        self.missing = []

    def figure(self, name, measure, scale=1.0, digits=4, required=True):
        try:
            value = measure() * scale
        except (BenchError, WaveformError, capture.CaptureError) as error:
            print(f"{name} not measured: {error}")
            if required:
                self.missing.append(name)
            return None
        print(f"{name} = {value:.{digits}g}")
        return value

    @staticmethod
    def note(text):
        print(text)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"vco bench: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def held_codes(report, temps, captured):
    """Codes of the captures that found one, by temperature."""
    codes = {}
    for temp, result in zip(temps, captured):
        if isinstance(result, capture.CalibrationError):
            bits = "".join(map(str, result.capture.bits))
            report.note(f"capture at {describe(temp)}: count {result.capture.count}, "
                        f"THERM1..7 {bits}, calibration failure")
        else:
            codes[temp] = result.code
    return codes


def report_pushing(report, sweep, code, target):
    """VDDA moved either side with the code and the 2.5 GHz VCTRL held."""
    try:
        control = target.located(sweep)
        keys = [point_key(code, None, control, sign * PUSH_STEP) for sign in (-1, 1)]
        sweep.run(keys)
        for key in keys:
            sweep.frequency(key)
    except (BenchError, capture.CaptureError) as error:
        report.note(f"pushing not measured: {error}")
        report.missing.append("pushing_ghz_v")
        return
    points = sweep.supply_points(code, None, control)
    report.note(f"pushing at VCTRL {control:.4g} V: {points[-PUSH_STEP] / 1e9:.4f} GHz at VDDA "
                f"-{PUSH_STEP * 1e3:g} mV, {points[PUSH_STEP] / 1e9:.4f} GHz at +{PUSH_STEP * 1e3:g} mV")
    report.figure("pushing_ghz_v", lambda: pushing(points), 1e-9)


def report_drift(report, sweep, pairs, codes, own):
    worst = []
    for capture_temp, use_temp in pairs:
        label = f"drift captured at {capture_temp:g} C"
        held = codes.get(own(capture_temp))
        try:
            if held is None:
                raise BenchError("no code was captured")
            low, high = (sweep.frequency(point_key(held, own(use_temp), v)) for v in WINDOW)
        except BenchError as error:
            report.note(f"{label}, used at {use_temp:g} C: {error}")
            continue
        report.note(f"{label} with code {held}, used at {use_temp:g} C:"
                    f" f(0.6 V) {low / 1e9:.4f} GHz, f(1.8 V) {high / 1e9:.4f} GHz")
        worst.append((low, high))
    if len(worst) < len(pairs):
        worst = []
    report.figure("drift_fmin_ghz", lambda: drift_worst(worst)[0], 1e-9)
    report.figure("drift_fmax_ghz", lambda: drift_worst(worst)[1], 1e-9)


def needs_low_end(curve, target):
    """Whether a search for target needs the window's low end beside the middle and the top."""
    if MIDDLE not in curve:
        return True
    return target < curve[MIDDLE]


def window_edges(sweep, code):
    """Frequencies at the window's ends at the corner temperature. A low end that was not run lies
    below the middle, which is taken in its place, since a search ran it wherever it mattered."""
    low, high = (point_key(code, None, v) for v in WINDOW)
    if low not in sweep.results:
        low = point_key(code, None, MIDDLE)
    return sweep.frequency(low), sweep.frequency(high)


def corner_run(corner, temp, sample, folder):
    """Whether this run is the corner's own, which is judged on every row.

    A mismatch sample is judged on kvco_ghz_v alone, and a temperature end on the window's ends and
    kvco_ghz_v, so both skip the curvature, the forced code, the drift and the pushing. signoff runs
    each temperature end in a folder of its own, CORNER_temp_T, even where T is the corner's own
    temperature (slow 125 C, fast -40 C), so such a run is told by its folder and not its temperature.
    """
    if corner not in CORNER_TEMPS:
        raise BenchError(f"unknown corner {corner}")
    if sample or Path(folder).name.startswith(f"{corner}_temp_"):
        return False
    return temp == CORNER_TEMPS[corner]


def main():
    env = environment()
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    folder = Path(env["SIGNOFF_DIR"])
    corner, corner_temp = env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"])
    if corner not in CORNER_TEMPS:
        raise SystemExit(f"vco bench: unknown corner {corner}")
    for level in LEVELS + [capture.SENSOR_LEVEL]:
        if not level.is_file():
            raise SystemExit(f"vco bench: {level} is missing")
    report = Report()

    sample = os.environ.get("SIGNOFF_SEED")
    drift = corner_run(corner, corner_temp, sample, folder)
    pairs = DRIFT_PAIRS[corner] if drift else []

    def own(temp):
        return None if temp == corner_temp else temp

    # CAPTURE
    capture_temps = [None] + sorted({own(first) for first, _ in pairs} - {None})
    try:
        captured = capture.captures(header, netlist, folder / "capture", capture_temps, strict=False)
    except capture.CaptureError as error:
        print(f"capture failed: {error}")
        return 1
    codes = held_codes(report, capture_temps, captured)
    print(f"capture_temp_c = {corner_temp:g}")
    if None not in codes:
        print(f"count = {captured[0].capture.count}")
        print("calibration failure at the corner: counts 0 and 7 have no code")
        return 1
    code = codes[None]
    print(f"count = {captured[0].count}")
    print(f"code = {code}")
    if not captured[0].monotonic:
        report.note("THERM1..7 " + "".join(map(str, captured[0].bits)) + " is not a thermometer")

    # SWEEP ROUNDS
    # A mismatch sample is judged on KVCO alone, so it runs the window's low end only where 2.5 GHz
    # lies below the middle.
    # KVCO keeps the 5 ps step at every point. At the tuned step of the model bench it read 0.3 to
    # 0.4 % lower at tt and both temperature ends, with no CPU saved there.
    sweep = Sweep(header, netlist, folder / "sweep")
    # In sample 3 at tt the op from the bench's guesses ran 56 s of CPU before failing, and the
    # VCTRL sweep after it as long, while the cool op solves such a sample at once.
    sweep.cool_first = bool(sample)
    first = [point_key(code, None, v) for v in (WINDOW[0], MIDDLE, WINDOW[1])]
    low_end, first = first[0], first[1:] if sample else first
    targets = {"kvco_ghz_v": Target(code, None, TARGET)}
    if drift:
        first += [point_key(TYPICAL_CODE, None, v) for v in (WINDOW[0], MIDDLE, WINDOW[1])]
        targets["kvco_uncomp_ghz_v"] = Target(TYPICAL_CODE, None, TARGET)
    for capture_temp, use_temp in pairs:
        if own(capture_temp) in codes:
            first += [point_key(codes[own(capture_temp)], own(use_temp), v) for v in WINDOW]
    try:
        sweep.run(first)
        if low_end not in sweep.results and needs_low_end(sweep.curve(code, None), TARGET):
            sweep.run([low_end])
        for _ in range(ROUNDS):
            wanted = [key for target in targets.values() for key in target.needs(sweep)]
            if not wanted:
                break
            sweep.run(wanted)
    except BenchError as error:
        print(f"sweep failed: {error}")
        return 1

    # FIGURES
    if low_end in sweep.results:
        report.figure("fmin_ghz", lambda: sweep.frequency(low_end), 1e-9)
        report.figure("pmos_share_pct", lambda: replica_share(sweep, low_end), digits=3, required=False)
    report.figure("fmax_ghz", lambda: sweep.frequency(point_key(code, None, WINDOW[1])), 1e-9)
    report.figure("f_1v2_ghz", lambda: sweep.frequency(point_key(code, None, MIDDLE)), 1e-9)

    # A target outside the window is the circuit's miss, which the rows on fmin and fmax
    # already judge, so it is reported and does not void the other figures.
    # Each target is judged against the window of its own code.
    outside = []
    for name, target in targets.items():
        try:
            edges = window_edges(sweep, target.code)
        except BenchError:
            continue
        if not edges[0] <= target.frequency <= edges[1]:
            outside.append(name)
            report.note(f"{name} not measured: {target.frequency * 1e-9:g} GHz lies outside the window"
                        f" of code {target.code}, {edges[0] * 1e-9:.4g} to {edges[1] * 1e-9:.4g} GHz")
    for name, target in targets.items():
        if name in outside:
            continue
        # The forced typical code is reported only, so its miss leaves the corner's figures standing.
        report.figure(name, lambda target=target: target.gain(sweep), 1e-9,
                      required=name != "kvco_uncomp_ghz_v")
    if "kvco_ghz_v" not in outside:
        report.figure("vctrl_2g5_v", lambda: targets["kvco_ghz_v"].located(sweep))
        if drift:
            report_pushing(report, sweep, code, targets["kvco_ghz_v"])
    if sample:
        report.note(f"mismatch sample {sample}: curvature, forced code and drift are run without mismatch")
    elif drift:
        report_drift(report, sweep, pairs, codes, own)
    else:
        report.note(f"curvature, forced code and drift are run at the corner temperature only"
                    f" ({CORNER_TEMPS[corner]:g} C at {corner})")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    report.note(f"ngspice sessions {sweep.sessions + 1}, cpu time {used.ru_utime + used.ru_stime:.0f} s")
    if report.missing:
        report.note("missing: " + ", ".join(report.missing))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
