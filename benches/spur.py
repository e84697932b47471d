#!/usr/bin/env python3
import importlib.util
import math
import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent

# The model bench is loaded under its own name, since "model" is also the loop model's package.
_spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
sys.modules["model_bench"] = model_bench
_spec.loader.exec_module(model_bench)

from model_bench import FitError, measure_gain  # noqa: E402

import capture  # noqa: E402
import vco  # noqa: E402
from waveform import WaveformError, read_columns  # noqa: E402

OUTPUT = 2.5e9
FREF = OUTPUT / 32
EDGE = 5e-9  # first REF edge
CYCLES = 8  # REF cycles run
MEASURED = 6  # the last cycles, on which the ripple is taken
STEP = 10e-12
SOURCE_OHMS = 100
FAILURES = (capture.CaptureError, vco.BenchError, FitError, WaveformError, KeyError)


class SpurError(ValueError):
    pass


# RIPPLE AND SPUR
def ripple(time, volts, frequency, cycles):
    """Amplitude of VCTRL's component at frequency over the last cycles, after its straight drift is taken out.

    The samples are the simulator's own time points, so the Fourier integral runs by trapezoids.
    """
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 8:
        raise SpurError("time and VCTRL must be equal 1-D arrays of eight points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise SpurError("a time or VCTRL sample is not finite")
    if np.any(np.diff(time) <= 0):
        raise SpurError("time must rise")
    start = time[-1] - cycles / frequency
    if start < time[0]:
        raise SpurError(f"the run holds {(time[-1] - time[0]) * frequency:.2f} cycles, {cycles} are needed")
    window = time >= start
    t = np.concatenate([[start], time[window]])
    v = np.concatenate([[np.interp(start, time, volts)], volts[window]])
    if len(t) < 8 * cycles:
        raise SpurError(f"{len(t)} samples in {cycles} cycles is too few")
    v = v - np.polyval(np.polyfit(t - start, v, 1), t - start)
    phasor = v * np.exp(-2j * math.pi * frequency * t)
    integral = np.sum((phasor[1:] + phasor[:-1]) / 2 * np.diff(t))
    return float(2 * abs(integral) / (t[-1] - t[0]))


def spur_dbc(kvco, amplitude, frequency):
    """First reference sideband of a carrier frequency-modulated by a ripple of amplitude volts."""
    if not (kvco > 0 and amplitude > 0 and frequency > 0):
        raise SpurError(f"KVCO {kvco:.4g} Hz/V, ripple {amplitude:.4g} V and REF {frequency:.4g} Hz must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * frequency))


# DECK
def spur_deck(header, netlist, vctrl, offset, shunt=False):
    """pfd, both level shifters, cp and lpf in lock: FB where the pump's net charge is zero, VCTRL free.

    As in the gain deck, the operating point of ptat_bias beside the pump fails in some runs
    without a 1 Gohm shunt on every node and in others with it, so a failed deck runs again with it.
    """
    period = 1 / FREF
    width = period / 2 - 100e-12
    lines = ["* reference spur"]
    lines += capture.includes(header, netlist, [])
    lines += [
        capture.OPTIONS if shunt else ".option method=trap",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd_lv}",
        "ven en_src 0 pwl(0 0 2n 0 2.1n {vdd_lv})", f"ren en_src en {SOURCE_OHMS}",
        "vclr clr_src 0 0", f"rclr clr_src clr {SOURCE_OHMS}",
        "vpreset preset_src 0 0", f"rpreset preset_src preset {SOURCE_OHMS}",
        "xbias vdda iptat iztc vdda 0 ptat_bias",
        f"vref ref_src 0 pulse(0 {{vdd_lv}} {EDGE:g} 100p 100p {width:g} {period:g})",
        f"rref ref_src ref {SOURCE_OHMS}",
        f"vfb fb_src 0 pulse(0 {{vdd_lv}} {EDGE + offset:.6g} 100p 100p {width:g} {period:g})",
        f"rfb fb_src fb {SOURCE_OHMS}",
        "xpfd ref fb en clr up upb dn dnb pherr vddd 0 pfd",
        "xlsu up upb uph upbh vddd vdda 0 lvlshift",
        "xlsd dn dnb dnh dnbh vddd vdda 0 lvlshift",
        "xcp uph upbh dnh dnbh iztc preset vpre vctrl vdda 0 cp",
        "xlpf vctrl 0 lpf",
        ".ic " + " ".join(f"v({node})={vctrl:.6g}" for node in ("vctrl", "xlpf.zero")),
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran {STEP:g} {EDGE + CYCLES * period:.6g} 0 {STEP:g}",
        "wrdata ripple.dat v(vctrl)",
        "echo spur_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_ripple(header, netlist, folder, vctrl, offset):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "spur.cir"
    deck.write_text(spur_deck(header, netlist, vctrl, offset))
    try:
        capture.checked_run(deck, folder, ["spur_done"])
    except capture.CaptureError as error:
        print(f"ripple without the shunt: {error}, run again with it", flush=True)
        deck = folder / "spur_shunt.cir"
        deck.write_text(spur_deck(header, netlist, vctrl, offset, shunt=True))
        capture.checked_run(deck, folder, ["spur_done"])
    columns = read_columns(folder / "ripple.dat")
    return ripple(columns["time"], columns["v(vctrl)"], FREF, MEASURED)


# TUNING AT 2.5 GHZ
def locate(header, netlist, folder, code, sample=False):
    """VCTRL of 2.5 GHz on the captured code's curve and KVCO there, by the vco bench's search.

    The search interpolates between the points either side of 2.5 GHz, which lies above f(1.2 V) at
    every corner, so the window's low end is run only where it does not, as in mismatch samples that
    capture code 6.
    """
    sweep = vco.TunedSweep(header, netlist, folder)
    sweep.cool_first = sample  # as in the vco bench's samples
    middle = vco.point_key(code, None, vco.MIDDLE)
    sweep.run([middle, vco.point_key(code, None, vco.WINDOW[1])])
    low = sweep.results.get(middle)
    if low is None or isinstance(low, Exception) or low >= OUTPUT:
        sweep.run([vco.point_key(code, None, vco.WINDOW[0])])
    target = vco.Target(code, None, OUTPUT).search(sweep)
    return target.located(sweep), target.gain(sweep)


# REPORT
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"spur bench: {', '.join(missing)} not set")
    header, netlist, folder = (Path(os.environ[name]).resolve() for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"spur bench: {path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def main():
    header, netlist, folder = environment()
    try:
        code = capture.capture(header, netlist, folder / "capture").code
        vctrl, kvco = locate(header, netlist, folder / "sweep", code, bool(os.environ.get("SIGNOFF_SEED")))
        detector, = measure_gain(header, netlist, folder / "gain", [vctrl])
        amplitude = measure_ripple(header, netlist, folder / "spur", vctrl, detector["offset"])
        spur = spur_dbc(kvco, amplitude, FREF)
    except (SpurError, *FAILURES) as error:
        print(f"spur bench failed: {error}")
        return 1
    print(f"code = {code}")
    print(f"vctrl_v = {vctrl:.5g}")
    print(f"kvco_ghz_v = {kvco * 1e-9:.5g}")
    print(f"offset_ps = {detector['offset'] * 1e12:.4g}")
    print(f"ripple_uv = {amplitude * 1e6:.5g}")
    print(f"ref_spur_dbc = {spur:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
