import math
from pathlib import Path

import numpy as np

import capture
import drawn
import v2i
import vco
from model import jitter as budget
from model.jitter import Isf, JitterError, Spectra
from model.loop import Loop, ModelError, sampling_delay
from waveform import WaveformError, crossings, read_columns

ROOT = Path(__file__).resolve().parents[1]
VCO_CORE = ROOT / "spice" / "vco_core.spice"

CARRIER = 2.5e9
RATIO = 32
STAGES = 4

# KICK TRANSIENT
# The kicked stage is the third: its input is RING2, its output RING3 and its tail xstage3's.
KICK_NODES = ("ring3p", "ring3n")
TAIL_NODE = "xvco.xstage3.tail"
INPUT_NODES = ("ring2p", "ring2n")
KICK_CHARGE = 0.3e-15  # C; twice as much moved the ISF's rms by 0.2%
KICK_WIDTH = 10e-12  # s, triangle
OUTPUT_KICKS = 24
TAIL_KICKS = 12
KICK_SPACING = 5  # cycles between kicks
SETTLE_CYCLES = 2  # cycles left out after each kick
# In its first 6 ns the unkicked ring's phase strays from a straight line by up to 56 fs as its bias
# settles, which would read as ISF, so the kicks begin at 10 ns.
START = 6e-9  # unkicked reference from here
FIRST_KICK = 10e-9
STEPS_PER_CYCLE = 205

# SWING SENSITIVITY
SWING_NODE = "xvco.vrefsw"
SWING_AMPS = 0.1e-6  # into the swing reference

# NOISE SWEEPS
BIAS_PHASES = 12
STAGE_SWEEP = (1e3, 1e10, 10)  # start, stop, points a decade
BASEBAND_SWEEP = (1e3, 1e9, 20)
BIAS_GROUP = (".xvco.xv2i.", ".xvco.xbias.", ".xsensor_bias.")
SWING_GROUP = (".xvco.xreplica.", ".xsensor_bias.")
TAIL_DEVICES = (".xdut.xq3.", ".xdut.xr3.")
PUMP_GROUP = (".xcp.", ".xbias.")
FILTER_GROUP = (".xlpf.",)
SENSE_OHMS = 1.0

# PUMP ON-TIME
REF_PERIOD = RATIO / CARRIER
REF_EDGES = (5e-9, 5e-9 + REF_PERIOD, 5e-9 + 2 * REF_PERIOD)
REF_SOURCE_OHMS = 100

SOURCES = ("ring", "v2i", "swing", "pump", "rz")
NOISE_OPTIONS = ".option sparse"  # KLU breaks .noise


class EstimateError(RuntimeError):
    """A part of the jitter estimate that could not be simulated or read."""


# RAW FILES
def read_noise(path):
    """Frequency and every vector of an ASCII raw file of a noise spectrum, by name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise EstimateError(f"no noise spectrum: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        # names may hold spaces, so the fields are split on tabs
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
        if len(values) != count * points:
            raise ValueError(f"{len(values)} values for {points} points of {count}")
        data = np.array(values, float).reshape(points, count)
    except (StopIteration, ValueError, IndexError) as error:
        raise EstimateError(f"{path}: not an ASCII raw file ({error})") from None
    if names[0] != "frequency" or points < 2 or not np.all(np.isfinite(data)):
        raise EstimateError(f"{path}: not a noise spectrum")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, data[:, index])
    return vectors


def device_noise(vectors, groups=None, exclude=()):
    """Output noise density of each device whose name holds one of groups and none of exclude.

    ngspice writes a device's total and then its parts, each named after the total with a suffix,
    so a total is a name that begins another name.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names
              if any(other != name and other[len(name):len(name) + 1] in ("_", " ") and other.startswith(name)
                     for other in names)]
    chosen = {name[len("onoise_"):]: vectors[name] for name in totals
              if (groups is None or any(group in name for group in groups))
              and not any(part in name for part in exclude)}
    if not chosen:
        raise EstimateError(f"no device noise in {', '.join(groups or ['any group'])}")
    return chosen


def sweep_line(output, source, sweep):
    start, stop, per_decade = sweep
    return f"noise {output} {source} dec {per_decade} {start:g} {stop:g} 1"


def run_noise(deck, folder, stems):
    """Run a deck that writes one raw file per stem; the spectra by stem."""
    deck.parent.mkdir(parents=True, exist_ok=True)
    try:
        capture.checked_run(deck, folder, [f"{stem}_done" for stem in stems])
    except capture.CaptureError as error:
        raise EstimateError(str(error)) from None
    return {stem: read_noise(Path(folder) / f"{stem}.raw") for stem in stems}


def noise_control(runs):
    """Control lines for a list of (stem, analysis) noise runs, each spectrum written to STEM.raw."""
    lines = [".control", "set filetype=ascii"]
    for index, (stem, analysis) in enumerate(runs):
        lines += analysis if isinstance(analysis, list) else [analysis]
        # each analysis adds a spectrum plot and an integrated one, so the spectra are noise1, noise3, ...
        lines += [f"setplot noise{2 * index + 1}", f"write {stem}.raw", f"echo {stem}_done"]
    return lines + [".endc", ".end"]


# KICK TRANSIENT
def kick_times(period):
    """Centres of the output kicks, then the tail kicks, each a whole number of cycles and a step of phase apart."""
    times = []
    now = FIRST_KICK
    for count in (OUTPUT_KICKS, TAIL_KICKS):
        for _ in range(count):
            times.append(now)
            now += (KICK_SPACING + 1 / count) * period
    return np.array(times)


def kick_source(name, positive, negative, times, charge, width=KICK_WIDTH):
    """A current source that drives charge from negative to positive in a triangle at each time."""
    peak = 2 * charge / width
    points = ["0 0"]
    for time in times:
        points += [f"{time - width / 2:.6e} 0", f"{time:.6e} {peak:.6g}", f"{time + width / 2:.6e} 0"]
    return f"{name} {negative} {positive} PWL({' '.join(points)})"


KICK_PROBES = ("tapp", "tapn", *INPUT_NODES, *KICK_NODES, TAIL_NODE, "vbn", "xvco.vbp")


def kick_deck(sweep, code, control, period, solver=""):
    times = kick_times(period)
    outputs, tails = times[:OUTPUT_KICKS], times[OUTPUT_KICKS:]
    stop = times[-1] + (KICK_SPACING + 1) * period
    probes = " ".join(f"v({sweep.names.net(node)})" for node in KICK_PROBES)
    lines = sweep.circuit(code, control, vco.sweep_nodesets(sweep.names))
    lines[0] = "* jitter kicks"
    if solver:
        lines[lines.index(capture.OPTIONS)] = f"{capture.OPTIONS} {solver}"
    lines += [
        kick_source("Ikickout", KICK_NODES[0], KICK_NODES[1], outputs, KICK_CHARGE),
        kick_source("Ikicktail", sweep.names.net(TAIL_NODE), "0", tails, KICK_CHARGE),
        ".save " + probes,
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 1p {stop:.6g} 0 {period / STEPS_PER_CYCLE:.6g}",
        "wrdata kicks.dat " + probes,
        "echo kicks_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", times


def tap_edges(time, positive, negative, start=START):
    """Zero crossings of the differential tap after start, beginning with a rising one, and their rising marks."""
    difference = np.asarray(positive) - np.asarray(negative)
    keep = np.asarray(time) >= start
    time, difference = np.asarray(time)[keep], difference[keep]
    rises = crossings(time, difference, 0.0, "rise")
    falls = crossings(time, difference, 0.0, "fall")
    if len(rises) < 2:
        raise EstimateError("the tap does not oscillate")
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(edges)
    edges, rising = edges[order], rising[order]
    first = int(np.argmax(rising))
    return edges[first:], rising[first:]


def read_kicks(columns, times, period_hint):
    """ISF of the output pair and of the tail, and the bias levels of the stage over one unkicked cycle."""
    time = columns["time"]
    longest = float(np.max(np.diff(time[time >= START])))
    if longest > period_hint / 200 * 1.001:
        raise EstimateError(f"time step {longest * 1e12:.2f} ps is over a 200th of the period")
    edges, rising = tap_edges(time, columns["v(tapp)"], columns["v(tapn)"])
    settle = SETTLE_CYCLES * period_hint
    period, phases, delays = budget.kick_shifts(edges, rising, times, settle, KICK_WIDTH)
    values = -budget.TWO_PI * delays / period / KICK_CHARGE
    output = Isf(phases[:OUTPUT_KICKS], values[:OUTPUT_KICKS], period)
    tail = Isf(phases[OUTPUT_KICKS:], values[OUTPUT_KICKS:], period)

    # stage input over the last unkicked cycle, at evenly spread phases from a rising tap crossing
    reference = edges[rising & (edges < FIRST_KICK - KICK_WIDTH - period)]
    if len(reference) < 2:
        raise EstimateError("no whole unkicked cycle before the first kick")
    origin = reference[-2]
    bias_phases = np.arange(BIAS_PHASES) / BIAS_PHASES
    at = origin + bias_phases * period
    levels = {node: np.interp(at, time, columns[f"v({node})"]) for node in INPUT_NODES}
    span = (time >= origin) & (time <= origin + period)
    rails = {node: float(np.mean(columns[f"v({node})"][span])) for node in ("vbn", "xvco.vbp")}
    swing = float(np.ptp(columns[f"v({KICK_NODES[0]})"][span]))
    return output, tail, bias_phases, levels, rails, swing


# STAGE NOISE AT THE BIAS POINTS
def stage_deck(header, netlist, phases, levels, rails):
    lines = ["* jitter ring stage noise"]
    lines += capture.includes(header, netlist, [])
    lines += [capture.OPTIONS, NOISE_OPTIONS]
    lines += [
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd_lv}",
        f"vbn vbn 0 {rails['vbn']:.6g}",
        f"vbp vbp 0 {rails['xvco.vbp']:.6g}",
        f"vinp inp 0 {levels[INPUT_NODES[0]][0]:.6g}",
        f"vinn inn 0 {levels[INPUT_NODES[1]][0]:.6g}",
        "xdut inp inn outp outn vbn vbp vdda 0 ecl_stage",
        # the next stage and a d2s load the output as in the ring
        "xnext outp outn nextp nextn vbn vbp vdda 0 ecl_stage",
        "xtap outp outn vbn tapout vdda vddd 0 d2s",
        "idiff outn outp dc 0 ac 1",
        "itail 0 xdut.tail dc 0 ac 1",
    ]
    runs = []
    for index in range(len(phases)):
        analysis = [f"alter vinp dc={levels[INPUT_NODES[0]][index]:.6g}",
                    f"alter vinn dc={levels[INPUT_NODES[1]][index]:.6g}",
                    sweep_line("v(outp,outn)", "idiff", STAGE_SWEEP)]
        runs.append((f"stage{index}_out", analysis))
        runs.append((f"stage{index}_tail", sweep_line("v(xdut.tail)", "itail", STAGE_SWEEP)))
    return "\n".join(lines + noise_control(runs)) + "\n", [stem for stem, _ in runs]


def stage_spectra(results, phases, kind, groups=None, exclude=()):
    """Equivalent noise currents (A^2/Hz) at the stage's output pair or tail at each bias phase."""
    devices = {}
    frequency = None
    for index in range(len(phases)):
        vectors = results[f"stage{index}_{kind}"]
        if frequency is None:
            frequency = vectors["frequency"]
        elif not np.allclose(vectors["frequency"], frequency):
            raise EstimateError("the stage's noise sweeps differ in frequency")
        for name, noise in device_noise(vectors, groups, exclude).items():
            current = budget.equivalent_current(noise, vectors["onoise_spectrum"], vectors["inoise_spectrum"])
            devices.setdefault(name, []).append(current)
    return Spectra(frequency, phases, {name: np.array(rows) for name, rows in devices.items()})


# BIAS, SWING, PUMP AND FILTER NOISE
def bias_deck(header, netlist, code, control, names):
    """vco_core at its DC operating point at the 2.5 GHz VCTRL, noise at VBN and at VBP."""
    lines = ["* jitter bias noise"]
    lines += capture.includes(header, netlist, [VCO_CORE])
    lines += [capture.OPTIONS, NOISE_OPTIONS]
    lines += capture.sensor_lines([], [], en_high=True, bias_only=True)
    lines += v2i.code_sources(code)
    lines += [
        f"Vctrl vctrl 0 dc {control:.6g} ac 1",
        *vco.vco_core_lines(),
        "Xdivider tapp tapn divider_qp divider_qn vbn vdda 0 div2_hbt",
        f"Cgate clkv 0 {vco.CLKV_LOAD:g}",
        v2i.core_nodesets("itail", names),
    ]
    runs = [("bias_vbn", sweep_line("v(vbn)", "vctrl", BASEBAND_SWEEP)),
            ("bias_vbp", sweep_line(f"v({names.net('xvco.vbp')})", "vctrl", BASEBAND_SWEEP))]
    return "\n".join(lines + noise_control(runs)) + "\n", [stem for stem, _ in runs]


def pump_deck(header, netlist, control, vdd):
    """cp at VCTRL with both switches on, then idle; its output current through a noiseless 1 ohm into the source."""
    lines = ["* jitter pump noise"]
    lines += capture.includes(header, netlist, [])
    lines += [capture.OPTIONS, NOISE_OPTIONS, "vdda vdda 0 {vdd}"]
    lines += capture.control_line("en", "en", [(0, 1)])
    lines += ["xbias en iptat iztc vdda 0 ptat_bias"]
    for node in ("up", "upb", "dn", "dnb", "preset"):
        lines += [f"v{node} {node}_src 0 0", f"r{node} {node}_src {node} {capture.SOURCE_OHMS:g}"]
    lines += [
        f"vsense sense 0 dc {control:.6g} ac 1",
        f"rsense sense vctrl {SENSE_OHMS:g} noisy=0",
        "xcp up upb dn dnb iztc preset vpre vctrl vdda 0 cp",
    ]
    runs = []
    for state, level in (("on", 1), ("idle", 0)):
        alters = [f"alter v{node} dc={vdd * value:.6g}" for node, value in
                  (("up", level), ("upb", 1 - level), ("dn", level), ("dnb", 1 - level))]
        runs.append((f"pump_{state}", alters + [sweep_line("v(vctrl,sense)", "vsense", BASEBAND_SWEEP)]))
    return "\n".join(lines + noise_control(runs)) + "\n", [stem for stem, _ in runs]


def filter_deck(header, netlist, control):
    """lpf alone, held at VCTRL through a noiseless 1 Tohm, noise at VCTRL."""
    lines = ["* jitter filter noise"]
    lines += capture.includes(header, netlist, [])
    # no shunt on every node here, since the filter's impedance is what carries RZ's noise to VCTRL
    lines += [NOISE_OPTIONS, f"vhold hold 0 dc {control:.6g} ac 1", "rhold hold vctrl 1e12 noisy=0", "xlpf vctrl 0 lpf"]
    runs = [("filter", sweep_line("v(vctrl)", "vhold", BASEBAND_SWEEP))]
    return "\n".join(lines + noise_control(runs)) + "\n", [stem for stem, _ in runs]


def on_time_deck(header, netlist, control):
    """pfd, both shifters and cp with REF and FB on the same edges: how long UP and DN stay high in lock."""
    lines = ["* jitter pump on-time"]
    lines += capture.includes(header, netlist, [])
    lines += [capture.OPTIONS, "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd_lv}"]
    lines += capture.control_line("biasen", "biasen", [(0, 1)])
    lines += ["xbias biasen iptat iztc vdda 0 ptat_bias"]
    high = REF_PERIOD / 2
    lines += [
        "ven en_src 0 pwl(0 0 2n 0 2.1n {vdd_lv})",
        f"ren en_src en {REF_SOURCE_OHMS}",
        "vclr clr_src 0 pwl(0 0 0.5n 0 0.6n {vdd_lv} 3n {vdd_lv} 3.1n 0)",
        f"rclr clr_src clr {REF_SOURCE_OHMS}",
        f"vref ref_src 0 pulse(0 {{vdd_lv}} {REF_EDGES[0]:g} 100p 100p {high - 100e-12:.6g} {REF_PERIOD:.6g})",
        f"rref ref_src ref {REF_SOURCE_OHMS}",
        f"rfb ref_src fb {REF_SOURCE_OHMS}",
        "xpfd ref fb en clr up upb dn dnb pherr vddd 0 pfd",
        "xlsu up upb uph upbh vddd vdda 0 lvlshift",
        "xlsd dn dnb dnh dnbh vddd vdda 0 lvlshift",
        "vpreset preset_src 0 0",
        f"rpreset preset_src preset {capture.SOURCE_OHMS:g}",
        f"vctrl vctrl 0 {control:.6g}",
        "xcp uph upbh dnh dnbh iztc preset vpre vctrl vdda 0 cp",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"tran 2p {REF_EDGES[-1] + 2e-9:.6g} 0 10p",
        "wrdata ontime.dat v(uph) v(dnh)",
        "echo ontime_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def on_time(columns, level):
    """Mean high time of UP and DN after the second and third REF edges."""
    widths = []
    for node in ("v(uph)", "v(dnh)"):
        rises = crossings(columns["time"], columns[node], level, "rise")
        falls = crossings(columns["time"], columns[node], level, "fall")
        for edge in REF_EDGES[1:]:
            rise = rises[(rises > edge - 1e-9) & (rises < edge + 2e-9)]
            if len(rise) != 1:
                raise EstimateError(f"{node} rises {len(rise)} times near the REF edge at {edge * 1e9:.4g} ns")
            fall = falls[falls > rise[0]]
            if not len(fall) or fall[0] - rise[0] > REF_PERIOD / 4:
                raise EstimateError(f"{node} does not fall back within a quarter REF period")
            widths.append(fall[0] - rise[0])
    return float(np.mean(widths))


# LOOP AT 2.5 GHZ
def locate(sweep, code):
    """VCTRL, frequency and KVCO of the 2.5 GHz point on the captured code's curve."""
    target = vco.Target(code, None, CARRIER).search(sweep)
    control = target.located(sweep)
    return control, sweep.frequency(vco.point_key(code, None, control)), target.gain(sweep)


def supply_deck(sweep, keys, vdd):
    """One session that solves the operating point at the corner's VDDA and runs each moved supply from it."""
    code, _, control, _ = keys[0]
    run = f"tran 1p {sweep.stop:.6g} 0 {sweep.max_step:.6g}"
    lines = sweep.circuit(code, control, vco.sweep_nodesets(sweep.names))
    lines += [".save " + " ".join(sweep.vectors), ".control", "set wr_vecnames", "set wr_singlescale", "op"]
    for index, key in enumerate(keys):
        lines += [f"alter vdda dc={vdd + key[3]:.6g}", run,
                  f"wrdata point{sweep.sessions}_{index}.dat {' '.join(sweep.vectors)}", f"echo sweep_done_{index}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def pushing(sweep, code, control):
    keys = [vco.point_key(code, None, control, sign * vco.PUSH_STEP) for sign in (-1, 1)]
    # The moved supplies start from an operating point rather than from a transient at the corner's
    # VDDA, whose frequency the sweep already holds. A point that fails runs again as the vco bench
    # runs it.
    deck = sweep.folder / f"sweep{sweep.sessions}.cir"
    deck.write_text(supply_deck(sweep, keys, capture.param(sweep.header, "vdd")))
    exit_code, text = capture.run_ngspice(deck, sweep.folder)
    try:
        sweep.collect(keys, exit_code, text, deck.with_suffix(".log"))
    except vco.BenchError as error:
        sweep.sessions += 1
        sweep.results.update({key: error for key in keys})
    failed = [key for key in keys if isinstance(sweep.results[key], Exception)]
    if failed:
        print(f"pushing: {sweep.results[failed[0]]}, run again from a transient at the corner's VDDA", flush=True)
        for key in failed:
            del sweep.results[key]
        sweep.run(failed)
    for key in keys:
        sweep.frequency(key)
    return vco.pushing(sweep.supply_points(code, None, control))


def loop_at(header, netlist, folder, code, control, gain, measure_filter, near_lock):
    """The loop in lock at control: near_lock gives the detector-and-pump gain near lock in place of
    the DC pump current and the ring's lag behind its tail current."""
    (rz, c1, c2, _), = measure_filter(header, netlist, folder / "filter", [control])
    pole = v2i.v2i_response(header, netlist, folder / "v2i", code, control)["pole_mhz"] * 1e6
    lock = near_lock(folder, control)
    return Loop(icp_up=lock["kpd"], icp_down=lock["kpd"], rz=rz, c1=c1, c2=c2, kvco=gain, ratio=RATIO,
                v2i_pole=pole, delay=sampling_delay(CARRIER / RATIO), ring_tau=lock["ring_tau"],
                ring_undershoot=lock["ring_undershoot"])


# ESTIMATE
def shares(isf_output, isf_tail, output_spectra, tail_spectra, bias, swing, pump, rz, loop, frequency):
    """Closed-loop phase noise (rad^2/Hz) of each source at the offsets."""
    closed = np.abs(np.array([loop.vco_noise(2j * math.pi * f) for f in frequency])) ** 2
    pump_gain = np.abs(np.array([loop.pump_noise(2j * math.pi * f) for f in frequency])) ** 2
    rz_gain = np.abs(np.array([loop.rz_noise(2j * math.pi * f) for f in frequency])) ** 2
    ring = STAGES * (budget.upconverted(isf_output, output_spectra, frequency, CARRIER)
                     + budget.upconverted(isf_tail, tail_spectra, frequency, CARRIER))
    return {
        "ring": ring * closed,
        "v2i": budget.from_frequency_noise(bias, frequency) * closed,
        "swing": budget.from_frequency_noise(swing, frequency) * closed,
        "pump": pump * pump_gain,
        "rz": rz * rz_gain,
    }


def summed(vectors, groups, frequency):
    """Sum of the squared output densities of the chosen devices, log-log interpolated at frequency."""
    in_band(vectors, frequency)
    scale = vectors["frequency"]
    total = np.zeros(len(frequency))
    for density in device_noise(vectors, groups).values():
        power = np.maximum(np.asarray(density) ** 2, 1e-300)
        total += np.exp(np.interp(np.log(frequency), np.log(scale), np.log(power)))
    return total


def in_band(vectors, frequency):
    scale = vectors["frequency"]
    if scale[0] > frequency[0] * (1 + 1e-9) or scale[-1] < frequency[-1] * (1 - 1e-9):
        raise EstimateError(f"a noise sweep covers {scale[0]:.4g} to {scale[-1]:.4g} Hz only")


def gain_at_low_end(vectors):
    """Magnitude of the transfer from the noise sweep's input source to its output at the lowest frequency."""
    output, referred = float(vectors["onoise_spectrum"][0]), float(vectors["inoise_spectrum"][0])
    if not (output > 0 and referred > 0 and math.isfinite(output / referred)):
        raise EstimateError("the noise sweep has no gain from its input at the lowest frequency")
    return output / referred


def estimate(header, netlist, folder, code, sweep, control, frequency_2g5, gain, loop, vdd):
    """Random jitter at the slow corner: each source's closed-loop phase noise and rms jitter."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / frequency_2g5
    report = {}

    # noise groups on the netlist's own names, checked before any run
    try:
        names = drawn.Names(netlist)
        bias_group, swing_group = names.groups(BIAS_GROUP), names.groups(SWING_GROUP)
    except drawn.DrawnError as error:
        raise EstimateError(str(error)) from None

    # kicks
    # KLU runs the kick transient in two thirds of the sparse solver's CPU with the same ISF, but its
    # operating point passes singular-matrix warnings before gmin stepping solves it, so the sparse
    # solver takes over where KLU fails.
    for solver, stem in (("klu", "kicks"), ("", "kicks_sparse")):
        deck, times = kick_deck(sweep, code, control, period, solver)
        (folder / f"{stem}.cir").write_text(deck)
        try:
            capture.checked_run(folder / f"{stem}.cir", folder, ["kicks_done"])
            columns = read_columns(folder / "kicks.dat")
            break
        except (capture.CaptureError, WaveformError) as error:
            if not solver:
                raise EstimateError(f"kick transient: {error}") from None
            print(f"kick transient on KLU: {error}, run again on the sparse solver", flush=True)
    isf_output, isf_tail, phases, levels, rails, swing_pp = read_kicks(columns, times, period)
    report.update(isf_output=isf_output, isf_tail=isf_tail, node_swing=swing_pp)

    # swing sensitivity
    vbp = names.net("xvco.vbp")
    sensitivity_deck = "\n".join(sweep.circuit(code, control, vco.sweep_nodesets(names)) + [
        f"Iswing 0 {names.net(SWING_NODE)} dc 0",
        f".save v(tapp) v(tapn) v({vbp})",
        ".control", "set wr_vecnames", "set wr_singlescale",
        f"tran 1p {vco.SKIP_TIME + vco.MEASURE_TIME:.6g} 0 {vco.MAX_STEP:.6g}",
        f"wrdata swing0.dat v(tapp) v(tapn) v({vbp})", "echo swing0_done",
        f"alter iswing dc={SWING_AMPS:g}",
        f"tran 1p {vco.SKIP_TIME + vco.MEASURE_TIME:.6g} 0 {vco.MAX_STEP:.6g}",
        f"wrdata swing1.dat v(tapp) v(tapn) v({vbp})", "echo swing1_done",
        ".endc", ".end"]) + "\n"
    (folder / "swing.cir").write_text(sensitivity_deck)
    try:
        capture.checked_run(folder / "swing.cir", folder, ["swing0_done", "swing1_done"])
        runs = [read_columns(folder / f"swing{index}.dat") for index in range(2)]
        found = [vco.ring_frequency(run["time"], run["v(tapp)"], run["v(tapn)"]) for run in runs]
    except (capture.CaptureError, WaveformError, vco.BenchError) as error:
        raise EstimateError(f"swing sensitivity: {error}") from None
    vbp_levels = [float(np.mean(run[f"v({vbp})"][run["time"] >= vco.SKIP_TIME])) for run in runs]
    if not abs(vbp_levels[1] - vbp_levels[0]) > 1e-5:
        raise EstimateError(f"VBP moved {abs(vbp_levels[1] - vbp_levels[0]) * 1e3:.3g} mV with the swing reference")
    swing_gain = (found[1] - found[0]) / (vbp_levels[1] - vbp_levels[0])
    report["swing_gain"] = swing_gain

    # stage noise at the bias phases
    deck, stems = stage_deck(header, netlist, phases, levels, rails)
    (folder / "stage.cir").write_text(deck)
    results = run_noise(folder / "stage.cir", folder, stems)
    output_spectra = stage_spectra(results, phases, "out", exclude=TAIL_DEVICES)
    tail_spectra = stage_spectra(results, phases, "tail", groups=TAIL_DEVICES)

    # bias and swing noise
    frequency = budget.offsets()
    deck, stems = bias_deck(header, netlist, code, control, names)
    (folder / "bias.cir").write_text(deck)
    results = run_noise(folder / "bias.cir", folder, stems)
    # VBN carries every path from VCTRL to the ring, so KVCO over VBN's gain from VCTRL is the ring's
    # sensitivity to VBN. VBP is the swing replica's one output.
    vbn_gain = gain_at_low_end(results["bias_vbn"])
    bias = (gain / vbn_gain) ** 2 * summed(results["bias_vbn"], bias_group, frequency)
    swing = swing_gain ** 2 * summed(results["bias_vbp"], swing_group, frequency)
    report.update(vbn_gain=vbn_gain)

    # pump
    deck, stems = pump_deck(header, netlist, control, vdd)
    (folder / "pump_noise.cir").write_text(deck)
    results = run_noise(folder / "pump_noise.cir", folder, stems)
    (folder / "ontime.cir").write_text(on_time_deck(header, netlist, control))
    try:
        capture.checked_run(folder / "ontime.cir", folder, ["ontime_done"])
        width = on_time(read_columns(folder / "ontime.dat"), vdd / 2)
    except (capture.CaptureError, WaveformError) as error:
        raise EstimateError(f"pump on-time: {error}") from None
    duty = width / REF_PERIOD
    pump = np.zeros(len(frequency))
    for stem, share in (("pump_on", duty), ("pump_idle", 1 - duty)):
        pump += share * summed(results[stem], PUMP_GROUP, frequency) / SENSE_OHMS ** 2
    report.update(pump_on_time=width, pump_duty=duty)

    # filter
    deck, stems = filter_deck(header, netlist, control)
    (folder / "filter_noise.cir").write_text(deck)
    results = run_noise(folder / "filter_noise.cir", folder, stems)
    at_control = np.abs((loop.c1 / (loop.c1 + loop.c2))
                        / (1 + 2j * math.pi * frequency * loop.rz * loop.series)) ** 2
    rz = summed(results["filter"], FILTER_GROUP, frequency) / at_control
    report["rz_density"] = float(rz[0])

    noise = shares(isf_output, isf_tail, output_spectra, tail_spectra, bias, swing, pump, rz, loop, frequency)
    report["jitter"] = {name: budget.rms_jitter(frequency, density) for name, density in noise.items()}
    report["jitter"]["total"] = budget.rms_jitter(frequency, sum(noise.values()))
    report["noise"] = noise
    report["frequency"] = frequency
    return report


FAILURES = (EstimateError, JitterError, ModelError, vco.BenchError, capture.CaptureError, WaveformError, KeyError)


def report(header, netlist, folder, corner, code, sweep, measure_filter, near_lock):
    """Print the supply-jitter figure at every corner and the random-jitter estimate at slow.

    The names of what could not be measured are returned.
    """
    folder = Path(folder)
    missing = []
    vdd = capture.param(header, "vdd")
    try:
        control, found, gain = locate(sweep, code)
        print(f"vctrl_2g5_v = {control:.5g}", flush=True)
        print(f"kvco_2g5_ghz_v = {gain * 1e-9:.5g}", flush=True)
        loop = loop_at(header, netlist, folder, code, control, gain, measure_filter, near_lock)
        print(f"bw_2g5_mhz = {loop.bandwidth() * 1e-6:.5g}", flush=True)
    except FAILURES as error:
        print(f"2.5 GHz loop not measured: {error}", flush=True)
        return ["supply_jitter_pp_ps"] + (["rj_ps"] if corner == "slow" else [])

    try:
        push = pushing(sweep, code, control)
        peak_to_peak, worst = budget.supply_jitter(push, loop)
        print(f"pushing_2g5_ghz_v = {push * 1e-9:.4g}")
        print(f"supply jitter worst at {worst * 1e-6:.3g} MHz for {budget.RIPPLE * 1e3:g} mV amplitude on VDDA")
        print(f"supply_jitter_pp_ps = {peak_to_peak * 1e12:.4g}", flush=True)
    except FAILURES as error:
        print(f"supply_jitter_pp_ps not measured: {error}", flush=True)
        missing.append("supply_jitter_pp_ps")

    if corner != "slow":
        return missing
    try:
        result = estimate(header, netlist, folder / "estimate", code, sweep, control, found, gain, loop, vdd)
    except FAILURES as error:
        print(f"rj_ps not measured: {error}", flush=True)
        return missing + ["rj_ps"]
    print("random jitter is an estimate: ngspice .noise at bias points of the cycle and the ring's ISF from"
          " charge kicks, integrated 10 kHz to 20 MHz at 2.5 GHz")
    isf_output, isf_tail = result["isf_output"], result["isf_tail"]
    print(f"isf output pair: dc {isf_output.dc():.4g}, rms {isf_output.rms():.4g} rad/C;"
          f" tail: dc {isf_tail.dc():.4g}, rms {isf_tail.rms():.4g} rad/C;"
          f" node swing {result['node_swing'] * 1e3:.4g} mV")
    print(f"swing sensitivity {result['swing_gain'] * 1e-9:.4g} GHz/V at VBP;"
          f" VBN per VCTRL {result['vbn_gain']:.4g};"
          f" pump on {result['pump_on_time'] * 1e12:.4g} ps a REF cycle;"
          f" RZ noise {math.sqrt(result['rz_density']) * 1e9:.4g} nV/rtHz")
    for name in SOURCES:
        print(f"rj_{name}_ps = {result['jitter'][name] * 1e12:.4g}")
    print(f"rj_ps = {result['jitter']['total'] * 1e12:.4g}", flush=True)
    return missing
