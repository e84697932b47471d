#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import capture  # noqa: E402
import loop  # noqa: E402
import vco  # noqa: E402
from loop import code_bits, sensed_vco_core  # noqa: E402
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


def core_nodesets(itail):
    """The .nodeset line of a vco_core deck at its DC operating point, with the tail net named itail."""
    nodesets = bias_nodesets("xvco.xv2i", itail, "vbn", "xvco.vbp", "xsensor_bias")
    nodesets += ["v(iptat)=1.0", "v(iztc)=1.0"]
    nodesets += [f"v(xvco.xv2i.{node})={volts:g}" for node, volts in vco.V2I_NODESETS.items()]
    return ".nodeset " + " ".join(nodesets)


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


# DECK
def deck(header, netlist, level, code, vctrl, data):
    lines = [f"* v2i bench, code {code}"]
    lines += capture.includes(header, netlist, [level])
    lines += [capture.OPTIONS]
    lines += capture.sensor_lines([], [], en_high=True, bias_only=True)
    lines += code_sources(code)
    lines += [
        f"Vctrl vctrl 0 dc {vctrl:g} ac 1",
        "Xvco vctrl code0 code1 code2 iztc tapp tapn vbn clkv vdda vddd 0 itail_v2i itail_ring vco_core_sensed",
        "Vitail itail_v2i itail_ring 0",
        "Xdivider tapp tapn divider_qp divider_qn vbn vdda 0 div2_hbt",
        f"Cgate clkv 0 {vco.CLKV_LOAD:g}",
        core_nodesets("itail_ring"),
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"ac dec {POINTS_PER_DECADE} {START:g} {STOP:g}",
    ]
    for name, vector in PROBES.items():
        lines += [f"let {name}_re = real({vector})", f"let {name}_im = imag({vector})"]
    columns = " ".join(f"{name}_re {name}_im" for name in PROBES)
    lines += [f"wrdata {data.name} {columns}", "echo v2i_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_code(header, netlist, folder, code, vctrl):
    """Run one code's sweep; the file that holds its responses."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    level = folder / "vco_core_sensed.spice"
    level.write_text(sensed_vco_core(VCO_CORE.read_text()))
    data = folder / f"code{code}.dat"
    data.unlink(missing_ok=True)
    path = folder / f"code{code}.cir"
    path.write_text(deck(header, netlist, level, code, vctrl, data))
    exit_code, text = capture.run_ngspice(path, folder)
    error = capture.segment_errors(text, ["v2i_done"])["v2i_done"]
    if error:
        raise BenchError(f"code {code}: {error}, see {path.with_suffix('.log')}")
    if exit_code != 0:
        raise BenchError(f"code {code}: ngspice exit {exit_code}, see {path.with_suffix('.log')}")
    return data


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
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, loop.BenchError) as error:
        print(f"v2i bench failed: {error}")
        sys.exit(1)
