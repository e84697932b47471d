#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import sys
from pathlib import Path


BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
# The loop model's package is imported before the benches, which put their own folder first on the
# path, so that "model" is the package and not this script.
sys.path[:0] = [str(ROOT), str(BENCHES)]
from model.fit import FitError, filter_elements, preset_buffer, pump_currents  # noqa: E402
from model.loop import Loop, ModelError  # noqa: E402

import capture  # noqa: E402
import divider  # noqa: E402
import jitter  # noqa: E402
import loop  # noqa: E402
import ringlag  # noqa: E402
import rnm_loop  # noqa: E402
import v2i  # noqa: E402
import vco  # noqa: E402
from waveform import WaveformError, read_columns  # noqa: E402

RATIO = 32
OUTPUTS = {"1g6": 1.6e9, "2g8": 2.8e9}  # REF at 50 and 87.5 MHz

# PUMP DC SWEEP
PUMP_SWEEP = (0.4, 2.0, 0.01)  # VCTRL start, stop, step
PUMP_STATES = {  # UP, DN, PRESET
    "idle": (0, 0, 0),
    "up": (1, 0, 0),
    "down": (0, 1, 0),
    "preset": (0, 0, 1),
}

# FILTER AC SWEEP
FILTER_START = 1e3
FILTER_STOP = 1e8
FILTER_POINTS_PER_DECADE = 20

# DETECTOR AND PUMP GAIN NEAR LOCK
GAIN_ERRORS = {"m": -10e-12, "p": 10e-12}  # FB against REF, positive with REF leading
GAIN_EDGE = 5e-9  # first REF edge
GAIN_WINDOW = (11.4e-9, 24.2e-9)  # the REF cycle around the second edge
GAIN_STOP = 25e-9
GAIN_STEP = 4e-12  # a 10 ps step moved the gain by 10 % against a 2 ps step
GAIN_SOURCE_OHMS = 100
CHARGE_LINE = re.compile(r"^((?:charge|width_up|width_dn)_\d+_[mp])\s*=\s*(\S+)")

# DIVIDER LATENCIES
# FB toggles every 16 ring cycles, so 36 cycles after settling hold a rising and a falling FB edge.
DIVIDER_CYCLES = 36

FAILURES = (vco.BenchError, loop.BenchError, capture.CaptureError, WaveformError, FitError, ModelError, KeyError)


# PUMP
def pump_deck(header, netlist):
    """cp with its IREF from ptat_bias, VCTRL swept by a source, UP and DN at 2.5 V through the source resistance."""
    lines = ["* pump currents"]
    lines += capture.includes(header, netlist, [])
    lines += [capture.OPTIONS, "vdda vdda 0 {vdd}"]
    lines += capture.control_line("en", "en", [(0, 1)])
    lines += ["xbias en iptat iztc vdda 0 ptat_bias"]
    for node in ("up", "upb", "dn", "dnb", "preset"):
        lines += [f"v{node} {node}_src 0 0", f"r{node} {node}_src {node} {capture.SOURCE_OHMS:g}"]
    lines += [
        "vctrl vctrl 0 1.2",
        "xcp up upb dn dnb iztc preset vpre vctrl vdda 0 cp",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
    ]
    vdd = capture.param(header, "vdd")
    start, stop, step = PUMP_SWEEP
    for state, (up, down, preset) in PUMP_STATES.items():
        levels = {"up": up, "upb": 1 - up, "dn": down, "dnb": 1 - down, "preset": preset}
        lines += [f"alter v{node} dc={vdd * level:g}" for node, level in levels.items()]
        lines += [f"dc vctrl {start:g} {stop:g} {step:g}", f"wrdata pump_{state}.dat i(vctrl)", f"echo pump_{state}_done"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_pump(header, netlist, folder, controls):
    """(up, down) pump currents at each VCTRL in controls."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "pump.cir"
    deck.write_text(pump_deck(header, netlist))
    capture.checked_run(deck, folder, [f"pump_{state}_done" for state in PUMP_STATES])
    return read_pump(folder, controls)


def read_pump(folder, controls):
    """(up, down) at each VCTRL in controls from the pump deck's files in folder."""
    currents = {}
    for state in ("idle", "up", "down"):
        columns = read_columns(folder / f"pump_{state}.dat")
        currents[state] = columns["i(vctrl)"]
        sweep = columns["v-sweep"]
    # ngspice counts a source's current from its positive node through the source, so what the pump
    # drives into VCTRL is i(vctrl) itself.
    return pump_currents(sweep, currents["idle"], currents["up"], currents["down"], controls)


def read_preset(folder):
    """VPRE and the replica buffer's output resistance from the pump deck's files in folder."""
    idle, preset = (read_columns(folder / f"pump_{state}.dat") for state in ("idle", "preset"))
    return preset_buffer(idle["v-sweep"], idle["i(vctrl)"], preset["i(vctrl)"])


# DETECTOR AND PUMP GAIN
def gain_deck(header, netlist, controls, shunt=False):
    """pfd, both level shifters and cp at 10 ps either side of lock, with VCTRL held at each of controls.

    The operating point of ptat_bias beside the pumps fails at some corners with a 1 Gohm shunt on
    every node and at others without it, so a deck without the shunt that fails runs again with it.
    """
    period = capture.REF_PERIOD
    lines = ["* detector and pump gain near lock"]
    lines += capture.includes(header, netlist, [])
    lines += [capture.OPTIONS if shunt else ".option method=trap", "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd_lv}",
              "ven en_src 0 pwl(0 0 2n 0 2.1n {vdd_lv})", f"ren en_src en {GAIN_SOURCE_OHMS}",
              "vclr clr_src 0 0", f"rclr clr_src clr {GAIN_SOURCE_OHMS}",
              "xbias vdda iptat iztc vdda 0 ptat_bias",
              f"vref ref_src 0 pulse(0 {{vdd_lv}} {GAIN_EDGE:g} 100p 100p {period / 2 - 100e-12:g} {period:g})"]
    half = capture.param(header, "vdd_lv") / 2
    measures = []
    for index, volts in enumerate(controls):
        for tag, error in GAIN_ERRORS.items():
            name = f"{index}_{tag}"
            lines += [
                f"vfb_{name} fb_src_{name} 0 pulse(0 {{vdd_lv}} {GAIN_EDGE + error:g} 100p 100p "
                f"{period / 2 - 100e-12:g} {period:g})",
                f"rref_{name} ref_src ref_{name} {GAIN_SOURCE_OHMS}",
                f"rfb_{name} fb_src_{name} fb_{name} {GAIN_SOURCE_OHMS}",
                f"xpfd_{name} ref_{name} fb_{name} en clr up_{name} upb_{name} dn_{name} dnb_{name} pherr_{name} "
                f"vddd 0 pfd",
                f"xlsu_{name} up_{name} upb_{name} uph_{name} upbh_{name} vddd vdda 0 lvlshift",
                f"xlsd_{name} dn_{name} dnb_{name} dnh_{name} dnbh_{name} vddd vdda 0 lvlshift",
                f"xcp_{name} uph_{name} upbh_{name} dnh_{name} dnbh_{name} iztc 0 vpre_{name} vc_{name} vdda 0 cp",
                f"vc_{name} vc_{name} 0 {volts:g}",
            ]
            measures.append(f"meas tran charge_{name} integ i(vc_{name}) from={GAIN_WINDOW[0]:g} "
                            f"to={GAIN_WINDOW[1]:g}")
            # the second REF edge's pulses, inside the charge window
            measures += [f"meas tran width_{side}_{name} trig v({side}_{name}) val={half:g} rise=2 "
                         f"targ v({side}_{name}) val={half:g} fall=2" for side in ("up", "dn")]
    lines += [".control", f"tran {GAIN_STEP:g} {GAIN_STOP:g} 0 {GAIN_STEP:g}", *measures, "echo gain_done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_charges(text):
    """Every charge and pulse width that the gain deck's log holds, by name."""
    charges = {}
    for line in text.splitlines():
        found = CHARGE_LINE.match(line.strip())
        if found:
            try:
                charges[found[1]] = float(found[2])
            except ValueError:
                raise FitError(f"garbled charge line {line.strip()!r}") from None
            if not math.isfinite(charges[found[1]]):
                raise FitError(f"charge line {line.strip()!r} holds no number")
    return charges


def read_gain(text, count):
    """Charge per second of phase error at each of count points, from the gain deck's log."""
    charges = read_charges(text)
    gains = []
    for index in range(count):
        names = [f"charge_{index}_{tag}" for tag in GAIN_ERRORS]
        missing = [name for name in names if name not in charges]
        if missing:
            raise FitError("the gain deck gave no " + ", ".join(missing))
        low, high = (charges[name] for name in names)
        gains.append((high - low) / (GAIN_ERRORS["p"] - GAIN_ERRORS["m"]))
    return gains


def read_detector(text, count):
    """Gain, offset and reset width of the detector and pump at each of count points, from the gain deck's log.

    The offset is the phase error, positive with REF leading, at which the line through the two
    charges crosses zero. The reset width is the pulse of the input that came last.
    """
    charges = read_charges(text)
    found = []
    for index, gain in enumerate(read_gain(text, count)):
        names = [f"charge_{index}_m", f"charge_{index}_p", f"width_dn_{index}_p", f"width_up_{index}_m"]
        missing = [name for name in names if name not in charges]
        if missing:
            raise FitError("the gain deck gave no " + ", ".join(missing))
        low, high, late_dn, late_up = (charges[name] for name in names)
        if not gain > 0:
            raise FitError(f"point {index}: the charge falls as REF leads ({gain:.4g} A)")
        if not (late_dn > 0 and late_up > 0):
            raise FitError(f"point {index}: reset pulses of {late_dn:.4g} and {late_up:.4g} s")
        found.append({"kpd": gain, "offset": -(low + high) / 2 / gain, "reset": (late_dn + late_up) / 2})
    return found


def measure_gain(header, netlist, folder, controls):
    """Gain, offset and reset width of the detector and pump near lock at each VCTRL in controls."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "gain.cir"
    deck.write_text(gain_deck(header, netlist, controls))
    try:
        text = capture.checked_run(deck, folder, ["gain_done"])
    except capture.CaptureError as error:
        print(f"detector gain without the shunt: {error}, run again with it", flush=True)
        deck = folder / "gain_shunt.cir"
        deck.write_text(gain_deck(header, netlist, controls, shunt=True))
        text = capture.checked_run(deck, folder, ["gain_done"])
    return read_detector(text, len(controls))


# FILTER
def filter_deck(header, netlist, controls):
    lines = ["* filter impedance"]
    lines += capture.includes(header, netlist, [])
    lines += [f"vz vctrl 0 dc {controls[0]:g} ac 1", "xlpf vctrl 0 lpf", ".control", "set wr_vecnames",
              "set wr_singlescale"]
    for index, volts in enumerate(controls):
        lines += [
            f"alter vz dc={volts:g}",
            f"ac dec {FILTER_POINTS_PER_DECADE} {FILTER_START:g} {FILTER_STOP:g}",
            "let zre = real(-1 / i(vz))",
            "let zim = imag(-1 / i(vz))",
            f"wrdata filter{index}.dat zre zim",
            f"echo filter{index}_done",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_filter(header, netlist, folder, controls):
    """(RZ, C1, C2, residual) of lpf at each VCTRL in controls, from its impedance at VCTRL."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "filter.cir"
    deck.write_text(filter_deck(header, netlist, controls))
    capture.checked_run(deck, folder, [f"filter{index}_done" for index in range(len(controls))])
    return read_filter(folder, len(controls))


def read_filter(folder, count):
    """(RZ, C1, C2, residual) of each of count sweeps from the filter deck's files in folder."""
    results = []
    for index in range(count):
        columns = read_columns(folder / f"filter{index}.dat")
        frequency = columns["frequency"]
        if abs(frequency[0] / FILTER_START - 1) > 1e-6 or abs(frequency[-1] / FILTER_STOP - 1) > 1e-6:
            raise FitError(f"filter sweep {index} runs {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
        results.append(filter_elements(frequency, columns["zre"] + 1j * columns["zim"]))
    return results


# TUNING CURVE
run_length = vco.run_length
TunedSweep = vco.TunedSweep


def tuning(header, netlist, folder, code, outputs=None):
    """VCTRL and KVCO at each output frequency, or the error that stopped it."""
    sweep = TunedSweep(header, netlist, folder)
    targets = {name: vco.Target(code, None, frequency) for name, frequency in (outputs or OUTPUTS).items()}
    sweep.run([vco.point_key(code, None, volts) for volts in (vco.WINDOW[0], vco.MIDDLE, vco.WINDOW[1])])
    for _ in range(vco.ROUNDS):
        wanted = [key for target in targets.values() for key in target.needs(sweep)]
        if not wanted:
            break
        sweep.run(wanted)
    found = {}
    for name, target in targets.items():
        try:
            found[name] = (target.located(sweep), target.gain(sweep))
        except vco.BenchError as error:
            found[name] = error
    return found, sweep


# DIVIDER
def divider_delays(header, netlist, folder, code, control, frequency):
    """The divider bench's figures at one VCTRL, over DIVIDER_CYCLES ring cycles after settling."""
    sweep = divider.Sweep(header, netlist, folder, frequency, DIVIDER_CYCLES)
    key = vco.point_key(code, None, control)
    sweep.run([key])
    return sweep.frequency(key)


# REPORT
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"model bench: {', '.join(missing)} not set")
    header, netlist = (Path(os.environ[name]).resolve() for name in names[:2])
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"model bench: {path} is missing")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        own = vco.corner_run(corner, float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_SEED"), folder)
    except (ValueError, vco.BenchError) as error:
        raise SystemExit(f"model bench: {error}") from None
    return header, netlist, folder, corner, own


def show(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def main():
    header, netlist, folder, corner, own = environment()
    record = {"corner": corner, "ratio": RATIO, "points": {}}
    if not own:
        # The loop rows at the temperature ends judge the loop model alone, so such a run leaves
        # out what only the corner's own rows read.
        print("temperature end: the divider latencies, the jitter estimate and the real-number loop "
              "run only in the corner's own run", flush=True)
    fits_file = folder / "model_fits.json"
    failed = []

    def failure(what, error):
        print(f"{what} not measured: {error}", flush=True)
        failed.append(what)

    # CODE AND TUNING CURVE
    try:
        sensed = capture.capture(header, netlist, folder / "capture")
    except capture.CaptureError as error:
        print(f"capture failed: {error}")
        return 1
    code = sensed.code
    record["code"] = code
    show("code", code)
    try:
        curve, sweep = tuning(header, netlist, folder / "sweep", code)
    except vco.BenchError as error:
        print(f"sweep failed: {error}")
        return 1
    record["curve"] = {f"{volts:g}": frequency for volts, frequency in sorted(sweep.curve(code, None).items())}
    for name, result in curve.items():
        # A frequency beyond the captured code's curve at a window end is the design's miss, not the
        # bench's: its figures are left out, and signoff fails the rows that lack them.
        if isinstance(result, vco.OutsideWindow):
            print(f"tuning at {name}: no figure, {result}", flush=True)
            record["points"][name] = {"error": str(result)}
            continue
        if isinstance(result, Exception):
            failure(f"tuning at {name}", result)
            record["points"][name] = {"error": str(result)}
            continue
        volts, gain = result
        record["points"][name] = {"vctrl": volts, "kvco": gain, "fref": OUTPUTS[name] / RATIO}
        show(f"vctrl_{name}_v", volts)
        show(f"kvco_{name}_ghz_v", gain * 1e-9)
    names = [name for name, point in record["points"].items() if "vctrl" in point]
    controls = [record["points"][name]["vctrl"] for name in names]

    # PUMP, FILTER AND V2I AT EACH POINT
    if controls:
        try:
            for name, (up, down) in zip(names, measure_pump(header, netlist, folder / "pump", controls)):
                record["points"][name].update(icp_up=up, icp_down=down)
                show(f"icp_up_{name}_ua", up * 1e6)
                show(f"icp_down_{name}_ua", down * 1e6)
                show(f"icp_mismatch_{name}_pct", (up - down) / ((up + down) / 2) * 100, 3)
            vpre, rout = read_preset(folder / "pump")
            record["preset"] = {"vpre": vpre, "rout": rout}
            show("vpre_v", vpre, 4)
            show("buffer_rout_kohm", rout * 1e-3, 4)
        except FAILURES as error:
            failure("pump", error)
        try:
            for name, found in zip(names, measure_gain(header, netlist, folder / "gain", controls)):
                point = record["points"][name]
                point.update(found, detector_gain=found["kpd"] / ((point["icp_up"] + point["icp_down"]) / 2))
                show(f"kpd_{name}_ua", found["kpd"] * 1e6)
                show(f"detector_gain_{name}", point["detector_gain"], 4)
                show(f"detector_offset_{name}_ps", found["offset"] * 1e12, 3)
                show(f"reset_width_{name}_ps", found["reset"] * 1e12, 4)
        except FAILURES as error:
            failure("detector gain", error)
        try:
            for name, (rz, c1, c2, residual) in zip(names, measure_filter(header, netlist, folder / "filter", controls)):
                record["points"][name].update(rz=rz, c1=c1, c2=c2, filter_residual=residual)
                show(f"rz_{name}_kohm", rz * 1e-3)
                show(f"c1_{name}_pf", c1 * 1e12)
                show(f"c2_{name}_pf", c2 * 1e12)
        except FAILURES as error:
            failure("filter", error)
        for name, volts in zip(names, controls):
            try:
                response = v2i.v2i_response(header, netlist, folder / f"v2i_{name}", code, volts)
                record["points"][name].update(v2i_pole=response["pole_mhz"] * 1e6,
                                              v2i_peaking_db=response["peaking_db"],
                                              v2i_bandwidth=response["bandwidth_mhz"] * 1e6)
                show(f"v2i_pole_{name}_mhz", response["pole_mhz"])
                show(f"v2i_peaking_{name}_db", response["peaking_db"], 3)
            except FAILURES as error:
                failure(f"V2I pole at {name}", error)
        for name, volts in zip(names, controls):
            try:
                found = ringlag.measure_lag(header, netlist, folder / f"ringlag_{name}", code, volts, OUTPUTS[name])
                record["points"][name]["ring_lag"] = found
                show(f"ring_tau_{name}_ns", found["tau"] * 1e9, 4)
                show(f"ring_undershoot_{name}", found["undershoot"], 3)
            except FAILURES as error:
                failure(f"ring lag at {name}", error)
        # the real-number loop alone reads the divider latencies
        for name, volts in zip(names, controls if own else []):
            try:
                found = divider_delays(header, netlist, folder / f"divider_{name}", code, volts, OUTPUTS[name])
                record["points"][name].update(fb_delay=found["fb_delay_ps"] * 1e-12,
                                              vco8_delay=found["vco8_delay_ps"] * 1e-12)
                show(f"fb_delay_{name}_ps", found["fb_delay_ps"], 4)
                show(f"vco8_delay_{name}_ps", found["vco8_delay_ps"], 4)
            except FAILURES as error:
                failure(f"divider delays at {name}", error)

    # LOOP MODEL
    # The model is the loop in lock: the detector-and-pump gain measured near lock in place of the
    # DC pump current, and the ring's lag behind its tail current. The loop with the DC current and
    # no lag (dc) and with each cause alone (gain, lag) are printed beside it.
    for name, point in record["points"].items():
        if "vctrl" not in point or "kpd" not in point or "ring_lag" not in point:
            continue
        gain = {"icp_up": point["kpd"], "icp_down": point["kpd"]}
        lag = {"ring_tau": point["ring_lag"]["tau"], "ring_undershoot": point["ring_lag"]["undershoot"]}
        try:
            loops = {tag: Loop.from_fits({**point, "ratio": RATIO, **changes}).figures()
                     for tag, changes in (("lock", {**gain, **lag}), ("dc", {}), ("gain", gain), ("lag", lag))}
        except ModelError as error:
            failure(f"loop at {name}", error)
            continue
        figures = loops["lock"]
        point["model"] = figures
        show(f"crossover_{name}_mhz", figures["crossover_mhz"])
        show(f"zero_{name}_mhz", figures["zero_mhz"])
        show(f"filter_pole_{name}_mhz", figures["pole_mhz"])
        show(f"peaking_{name}_db", figures["peaking_db"], 3)
        show(f"bw_{name}_mhz", figures["bandwidth_mhz"])
        show(f"pm_{name}_deg", figures["phase_margin_deg"])
        for tag, figures in loops.items():
            point[f"model_{tag}"] = figures
            show(f"bw_{name}_{tag}_mhz", figures["bandwidth_mhz"])
            show(f"pm_{name}_{tag}_deg", figures["phase_margin_deg"])

    # JITTER AT 2.5 GHZ
    # The jitter estimate takes the loop in lock, so the gain near lock and the ring's lag are
    # measured at its VCTRL too.
    def near_lock(place, control):
        try:
            found, = measure_gain(header, netlist, place / "gain", [control])
        except FitError as error:
            raise vco.BenchError(f"detector gain at 2.5 GHz: {error}") from None
        lag = ringlag.measure_lag(header, netlist, place / "ringlag", code, control, jitter.CARRIER)
        show("kpd_2g5_ua", found["kpd"] * 1e6)
        show("ring_tau_2g5_ns", lag["tau"] * 1e9, 4)
        show("ring_undershoot_2g5", lag["undershoot"], 3)
        return {"kpd": found["kpd"], "ring_tau": lag["tau"], "ring_undershoot": lag["undershoot"]}

    if own:
        failed += jitter.report(header, netlist, folder / "jitter", corner, code, sweep, measure_filter, near_lock)

    # REAL-NUMBER LOOP WITH THE LOGIC
    if own:
        try:
            figures = rnm_loop.loop_figures(record, folder / "rnm")
            record["rnm"] = figures
            for name in ("lock_us", "lor_periods", "relock_us"):
                # A case that ran and failed its scenario is the loop's miss, not the bench's: its
                # figure is left out, and signoff fails the row that lacks it.
                if isinstance(figures[name], rnm_loop.CaseFailed):
                    print(f"{name}: no figure, {figures[name]}", flush=True)
                else:
                    show(name, figures[name])
        except rnm_loop.LoopError as error:
            failure("real-number loop", error)

    fits_file.write_text(json.dumps(record, indent=2, default=str) + "\n")
    print(f"fits written to {fits_file}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {used.ru_utime + used.ru_stime:.0f} s")
    if failed:
        print("missing: " + ", ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
