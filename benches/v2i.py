#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import capture  # noqa: E402
import drawn  # noqa: E402
import loop  # noqa: E402
import vco  # noqa: E402
from loop import code_bits  # noqa: E402
from vco import BenchError  # noqa: E402
from waveform import WaveformError, read_columns  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VCO_CORE = ROOT / "spice" / "vco_core.spice"

CODES = (1, capture.COMPARATORS - 1)  # lowest and highest code that a capture can give
VCTRL = 1.4  # near 2.5 GHz at the typical code

# AC SWEEP
START = 1e4
STOP = 1e10
POINTS_PER_DECADE = 100
HALF_POWER_DB = 20 * math.log10(math.sqrt(0.5))
POLE_REFERENCE = 2e6  # near the loop's crossover

# The ring runs at its balanced operating point. What ring_bias sees of the ring is the tails'
# base current and capacitance, which the switching pairs above them hardly move, so the
# linearized ring is its real tail load. The tail current is read as the voltage across the
# first stage's degeneration resistor, which carries the tail's emitter current.
PROBES = {
    "tail": "v(xvco.xstage1.degen)",
    "itail": "i(vitail)",
    "x": "v(xvco.xv2i.x)",
    "vbn": "v(vbn)",
}
MAIN = "tail"

# CODE TABLE
TABLE_CODES = tuple(range(1, capture.COMPARATORS))  # every code that a capture can give
TYPICAL_CODE = 3
# Tail current of each code over code 3's, from the "code ratios" line of cells/src/v2i.txt. They are
# the conductance ratios of R1 to R6, and the compensation currents of M25 to M43 follow them to
# within 0.2 percent, so the whole tail scales by the same ratio.
DESIGN_RATIOS = {1: 0.720, 2: 0.833, 3: 1.0, 4: 1.200, 5: 1.440, 6: 1.728}


# MEASUREMENTS

def bias_nodesets(v2i, itail, vbn, vbp=None, bias=None):
    """Starting guesses without which the operating points of the V2I loop and ptat_bias fail."""
    guesses = [f"v({v2i}.gate)=1.5", f"v({v2i}.x)=1.2", f"v({itail})=1.9", f"v({vbn})=1.1"]
    guesses += [f"v({vbp})=1.3"] if vbp else []
    if not bias:
        return guesses
    core = {"ngate": 1.55, "pcore": 1.46, "ema": 0.70, "emb": 0.70, "qb": 0.62, "qc": 1.7, "vbez": 0.73, "npt": 0.97}
    guesses += [f"v({bias}.{node})={volts}" for node, volts in core.items()]
    return guesses

def code_sources(code):
    """The code bits at VDDA through the logic's source resistance."""
    lines = []
    for bit, value in enumerate(code_bits(code)):
        lines += [
            f"Vcode{bit} code{bit}_src 0 {{vdd*{value}}}",
            f"Rcode{bit} code{bit}_src code{bit} {capture.SOURCE_OHMS:g}",
        ]
    return lines


def core_nodesets(itail, names):
    """The .nodeset line of a vco_core deck at its DC operating point, with the tail net named itail."""
    nodesets = bias_nodesets("xvco.xv2i", itail, "vbn", "xvco.vbp", "xsensor_bias")
    nodesets += ["v(iptat)=1.0", "v(iztc)=1.0"]
    nodesets += [f"v(xvco.xv2i.{node})={volts:g}" for node, volts in vco.V2I_NODESETS.items()]
    return names.text(".nodeset " + " ".join(nodesets))


def netlist_names(netlist):
    """Names inside vco_core on the netlist."""
    try:
        return drawn.Names(netlist)
    except drawn.DrawnError as error:
        raise BenchError(str(error)) from None


def normalized(frequency, response):
    """Response over its magnitude at the lowest frequency, with the sign of its gain there."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 3:
        raise BenchError("frequency and response must be equal 1-D arrays of three points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise BenchError("a frequency or response value is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError("frequencies must be positive and rise")
    if response[0].real == 0:
        raise BenchError("the response has no gain at the lowest frequency")
    return frequency, response / (abs(response[0]) * np.sign(response[0].real))


def peaking_db(frequency, response):
    """Largest magnitude over frequency, in dB above the low-frequency value."""
    _, gain = normalized(frequency, response)
    level = 20 * np.log10(np.abs(gain))
    level[0] = 0.0  # by definition, and free of rounding
    return float(np.max(level))


def bandwidth(frequency, response):
    """First frequency at which the magnitude falls through 1/sqrt(2) of its low-frequency value."""
    frequency, gain = normalized(frequency, response)
    level = 20 * np.log10(np.abs(gain))
    below = np.nonzero(level < HALF_POWER_DB)[0]
    if len(below) == 0:
        raise BenchError(f"the response stays within 3 dB up to {frequency[-1]:.3g} Hz")
    index = below[0]
    if index == 0:
        raise BenchError("the response is 3 dB down at the lowest frequency")
    lower, upper = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = (HALF_POWER_DB - level[index - 1]) / (level[index] - level[index - 1])
    return float(10 ** (lower + share * (upper - lower)))


def equivalent_pole(frequency, response, reference=POLE_REFERENCE):
    """Pole of the first-order response with the same phase lag at the reference frequency."""
    frequency, gain = normalized(frequency, response)
    if not frequency[0] <= reference <= frequency[-1]:
        raise BenchError(f"{reference:.3g} Hz lies outside the sweep")
    phase = np.unwrap(np.angle(gain))
    lag = -float(np.interp(np.log10(reference), np.log10(frequency), phase))
    if not 0 < lag < math.pi / 2:
        raise BenchError(f"phase lag {math.degrees(lag):.3g} deg at {reference:.3g} Hz has no single-pole equivalent")
    return reference / math.tan(lag)


def measure(frequency, response):
    return {
        "peaking_db": peaking_db(frequency, response),
        "bandwidth_mhz": bandwidth(frequency, response) * 1e-6,
        "pole_mhz": equivalent_pole(frequency, response) * 1e-6,
    }


def worst(results):
    """Highest peaking and lowest bandwidth over the codes' results."""
    if not results:
        raise BenchError("no code was measured")
    return (max(result["peaking_db"] for result in results.values()),
            min(result["bandwidth_mhz"] for result in results.values()))


def table_errors(currents, design=DESIGN_RATIOS, typical=TYPICAL_CODE):
    """Each code's tail current over the typical code's, over its design ratio, less 1, in percent."""
    if set(currents) != set(design):
        raise BenchError(f"codes {sorted(currents)} measured where the table has {sorted(design)}")
    values = {code: float(amps) for code, amps in currents.items()}
    if not all(math.isfinite(amps) and amps > 0 for amps in values.values()):
        raise BenchError("a tail current is not a positive number")
    return {code: (values[code] / values[typical] / design[code] - 1) * 100 for code in sorted(values)}


def worst_table_error(errors):
    """The code whose error has the largest magnitude, and that magnitude."""
    if not errors:
        raise BenchError("no code in the table")
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, abs(errors[code])


def read_table(path, codes=TABLE_CODES):
    """Tail current of each code from the file that the code table deck writes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such table file")
    currents = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("itail_code") and words[1] == "=":
            try:
                code = int(words[0][len("itail_code"):])
                currents[code] = float(words[2])
            except ValueError:
                raise BenchError(f"{path}: garbled line '{line.strip()}'") from None
        elif line.strip():
            raise BenchError(f"{path}: garbled line '{line.strip()}'")
    missing = [code for code in codes if code not in currents]
    if missing:
        raise BenchError(f"{path}: no tail current for code {', '.join(map(str, missing))}")
    return {code: currents[code] for code in codes}


def read_response(path, name=MAIN):
    """Frequency and complex response of one probe from the sweep's wrdata file."""
    try:
        columns = read_columns(path)
        frequency = columns["frequency"]
        response = columns[f"{name}_re"] + 1j * columns[f"{name}_im"]
    except KeyError as error:
        raise BenchError(f"{path}: no column {error}") from None
    except WaveformError as error:
        raise BenchError(str(error)) from None
    if abs(frequency[0] / START - 1) > 1e-6 or abs(frequency[-1] / STOP - 1) > 1e-6:
        raise BenchError(f"{path}: sweep runs {frequency[0]:.3g} to {frequency[-1]:.3g} Hz,"
                         f" not {START:.3g} to {STOP:.3g} Hz")
    return frequency, response


# DECKS
def circuit(header, netlist, level, code, vctrl, title, nodesets):
    lines = [title]
    lines += capture.includes(header, netlist, [level])
    lines += [capture.OPTIONS]
    lines += capture.sensor_lines([], [], en_high=True, bias_only=True)
    lines += code_sources(code)
    lines += [
        f"Vctrl vctrl 0 dc {vctrl:g} ac 1",
        *vco.vco_core_lines("itail_v2i", "itail_ring"),
        "Vitail itail_v2i itail_ring 0",
        "Xdivider tapp tapn divider_qp divider_qn vbn vdda 0 div2_hbt",
        f"Cgate clkv 0 {vco.CLKV_LOAD:g}",
        nodesets,
    ]
    return lines


def cool_deck(header, netlist, level, code, vctrl, stem, folder):
    """The DC operating point of the bench's circuit at code with self-heating off in every HBT,
    written to STEM.raw."""
    names = netlist_names(netlist)
    lines = circuit(header, vco.cool_netlist(netlist, folder), level, code, vctrl,
                    f"* v2i bench, cool start of code {code}", table_nodesets(vctrl, names))
    lines += [".control", "set filetype=ascii", "op", f"write {stem}.raw all", f"echo {stem}_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cool_start(header, netlist, level, code, vctrl, folder):
    """The .nodeset line of the circuit's state at code, solved with self-heating off.

    On the flat block the operating point from the bench's guesses fails at 27 C, while the cool
    op solves and its state starts the op with self-heating (layout notes).
    """
    stem = f"cool_code{code}"
    path = Path(folder) / f"{stem}.cir"
    path.write_text(cool_deck(header, netlist, level, code, vctrl, stem, folder))
    exit_code, text = capture.run_ngspice(path, folder)
    error = capture.segment_errors(text, [f"{stem}_done"])[f"{stem}_done"]
    if error or exit_code != 0:
        raise BenchError(f"cool start of code {code}: {error or f'ngspice exit {exit_code}'}, see {path.with_suffix('.log')}")
    return vco.nodeset_line(vco.read_operating_point(Path(folder) / f"{stem}.raw"))


def deck(header, netlist, level, code, vctrl, data, nodesets=None):
    """The AC deck of code; nodesets replaces the bench's guesses with a solved state."""
    names = netlist_names(netlist)
    lines = circuit(header, netlist, level, code, vctrl, f"* v2i bench, code {code}",
                    nodesets or core_nodesets("itail_ring", names))
    lines += [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}",
    ]
    for name, vector in PROBES.items():
        vector = names.text(vector)
        lines += [f"let {name}_re = real({vector})", f"let {name}_im = imag({vector})"]
    columns = " ".join(f"{name}_re {name}_im" for name in PROBES)
    lines += [f"wrdata {data.name} {columns}", "echo v2i_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table_nodesets(vctrl, names):
    """The deck's guesses with X at VCTRL, which the V2I holds it to."""
    x = names.net("xvco.xv2i.x")
    guesses = [word for word in core_nodesets("itail_ring", names).split()[1:] if not word.startswith(f"v({x})=")]
    return ".nodeset " + " ".join(guesses + [f"v({x})={vctrl:g}"])


def table_deck(header, netlist, level, vctrl, data, codes=TABLE_CODES, nodesets=None):
    """One operating point for each code, the code sources altered between them.

    X is guessed at VCTRL, because with the sweep decks' 1.2 V guess the point of code 4 at fast
    failed (NaN in ptat_bias, then a failed transient operating point).
    """
    vdd = capture.param(header, "vdd")
    lines = circuit(header, netlist, level, codes[0], vctrl, "* v2i bench, code table",
                    nodesets or table_nodesets(vctrl, netlist_names(netlist)))
    lines += [".control"]
    for code in codes:
        lines += [f"alter vcode{bit} dc={vdd * value:g}" for bit, value in enumerate(code_bits(code))]
        # Plots are destroyed before each point, so that a failed point has no tail current to print.
        lines += ["destroy all", "op", "let itail = i(vitail)", f"echo itail_code{code} = $&itail >> {data.name}",
                  f"echo table_code{code}_done"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_table(header, netlist, folder, vctrl=VCTRL, codes=TABLE_CODES):
    """Tail current of each code at its DC operating point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    level = VCO_CORE
    data = folder / "table.txt"
    data.unlink(missing_ok=True)
    if not netlist_names(netlist).flat:
        table_run(header, netlist, level, vctrl, data, codes, folder / "table.cir")
        return read_table(data, codes)

    # On the flat block each code starts from its own cool state. At tt the op of code 2 from the
    # state of code 1 went through gmin and source stepping to the transient op.
    for code in codes:
        start = cool_start(header, netlist, level, code, vctrl, folder)
        table_run(header, netlist, level, vctrl, data, (code,), folder / f"table_code{code}.cir", start)
    return read_table(data, codes)


def table_run(header, netlist, level, vctrl, data, codes, path, nodesets=None):
    """Run a code table deck, which adds the tail current of each of its codes to data."""
    path.write_text(table_deck(header, netlist, level, vctrl, data, codes, nodesets))
    exit_code, text = capture.run_ngspice(path, path.parent)
    for code, error in zip(codes, capture.segment_errors(text, [f"table_code{code}_done" for code in codes]).values()):
        if error:
            raise BenchError(f"code table, code {code}: {error}, see {path.with_suffix('.log')}")
    if loop.OP_FAILED in text:
        raise BenchError(f"code table: an operating point failed, see {path.with_suffix('.log')}")
    if exit_code != 0:
        raise BenchError(f"code table: ngspice exit {exit_code}, see {path.with_suffix('.log')}")


def run_code(header, netlist, folder, code, vctrl):
    """Run one code's sweep; the file that holds its responses."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    level = VCO_CORE
    data = folder / f"code{code}.dat"
    data.unlink(missing_ok=True)
    if netlist_names(netlist).flat:
        start = cool_start(header, netlist, level, code, vctrl, folder)
        ac_run(header, netlist, level, code, vctrl, data, folder / f"code{code}.cir", start)
        return data
    try:
        ac_run(header, netlist, level, code, vctrl, data, folder / f"code{code}.cir")
    except BenchError as error:
        # On the schematic at fast and -40 C, code 1 at the VCTRL of 2.8 GHz, the operating point
        # from the bench's guesses met NaN in an HBT's self-heating and failed even in its transient
        # start, so a failed point starts again from its state solved with self-heating off.
        print(f"{error}; started again from the cool operating point", flush=True)
        start = cool_start(header, netlist, level, code, vctrl, folder)
        ac_run(header, netlist, level, code, vctrl, data, folder / f"code{code}_cool_start.cir", start)
    return data


def ac_run(header, netlist, level, code, vctrl, data, path, nodesets=None):
    """Run the AC deck of code, which writes its responses to data."""
    data.unlink(missing_ok=True)
    path.write_text(deck(header, netlist, level, code, vctrl, data, nodesets))
    exit_code, text = capture.run_ngspice(path, path.parent)
    error = capture.segment_errors(text, ["v2i_done"])["v2i_done"]
    if error:
        raise BenchError(f"code {code}: {error}, see {path.with_suffix('.log')}")
    if exit_code != 0:
        raise BenchError(f"code {code}: ngspice exit {exit_code}, see {path.with_suffix('.log')}")


def v2i_response(header: Path, netlist: Path, folder: Path, code: int, vctrl: float = VCTRL) -> dict:
    """Peaking, -3 dB bandwidth and equivalent pole of VCTRL to the ring's tail current.

    pole_mhz is the pole of a first-order response with the same phase lag at 2 MHz, near the
    loop's crossover, which is what the loop model's single V2I pole stands for.
    """
    data = run_code(header, netlist, folder, code, vctrl)
    return measure(*read_response(data))


# REPORT
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"v2i bench: {', '.join(missing)} not set")
    return tuple(Path(os.environ[name]).resolve() for name in names)


def main():
    header, netlist, folder = environment()
    for path in (header, netlist, VCO_CORE):
        if not path.is_file():
            raise SystemExit(f"v2i bench: {path} is missing")
    results = {}
    for code in CODES:
        data = run_code(header, netlist, folder, code, VCTRL)
        frequency, response = read_response(data)
        results[code] = {"peaking_db": peaking_db(frequency, response),
                         "bandwidth_mhz": bandwidth(frequency, response) * 1e-6}
        # The pole is for the loop model and gates nothing here, so a response that has none is noted.
        try:
            results[code]["pole_mhz"] = equivalent_pole(frequency, response) * 1e-6
        except BenchError as error:
            print(f"pole_mhz_code{code} not measured: {error}")
        for key, value in results[code].items():
            print(f"{key}_code{code} = {value:.4g}")
        for name in PROBES:
            if name == MAIN:
                continue
            frequency, response = read_response(data, name)
            try:
                print(f"{name} at code {code}: peaking {peaking_db(frequency, response):.2f} dB,"
                      f" -3 dB at {bandwidth(frequency, response) * 1e-6:.1f} MHz")
            except BenchError as error:
                print(f"{name} at code {code}: {error}")
    peaking, band = worst(results)
    print(f"peaking_db = {peaking:.4g}")
    print(f"bandwidth_mhz = {band:.4g}")

    # CODE TABLE
    currents = run_table(header, netlist, folder, VCTRL)
    errors = table_errors(currents)
    for code, amps in currents.items():
        print(f"itail_code{code}_ua = {amps * 1e6:.5g}")
        print(f"code {code}: {amps / currents[TYPICAL_CODE]:.4f} of code {TYPICAL_CODE},"
              f" design {DESIGN_RATIOS[code]:.3f}, error {errors[code]:+.2f} percent")
    code, error = worst_table_error(errors)
    print(f"code_table_err_pct = {error:.4g}")
    print(f"largest code table error at code {code}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, loop.BenchError) as error:
        print(f"v2i bench failed: {error}")
        sys.exit(1)
