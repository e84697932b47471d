#!/usr/bin/env python3
import importlib.util
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
# The loop model's package comes ahead of the benches, so that "model" is the package and not the
# model bench's script.
sys.path[:0] = [str(ROOT), str(BENCHES)]

import drawn  # noqa: E402
import lockcheck  # noqa: E402
import nets  # noqa: E402
import vco  # noqa: E402
from capture import NGSPICE, CaptureError, capture  # noqa: E402
from divider import VCO8_LOAD  # noqa: E402
from capture import own_levels as capture_levels  # noqa: E402
from capture import segment_errors as capture_errors  # noqa: E402
from model.fit import FitError  # noqa: E402
from model.loop import Loop, ModelError, sampling_delay  # noqa: E402
from vco import NODESETS as SWEEP_NODESETS  # noqa: E402
from waveform import WaveformError, crossings, read_columns  # noqa: E402

LEVELS = {name: ROOT / "spice" / f"{name}.spice" for name in ("vco_core", "divider", "sensor", "atrevo_pll")}
INTEGRATOR = ROOT / "benches" / "phase_integrator.spice"

FREF = 78.125e6
TREF = 1 / FREF
RATIO = 32
EDGE = 100e-12
CLOCK_OHMS = 100
LOGIC_OHMS = 1e3
# A short current pulse out of one ring tap starts the ring at once. An .ic on the taps would do it too,
# but the operating point then fails with ptat_bias in the deck.
RING_KICK = "pulse(0 0.3m 0.1n 50p 50p 0.3n 1)"

# FIT
FIT_VCTRL = [1.0, 1.25, 1.5, 1.75]
FIT_SETTLE = 10e-9  # from the operating point and the kick to the measured window; 5 ns sufficed at slow
FIT_WINDOW = 20e-9  # judged in two halves
FIT_AGREE = 0.003  # largest difference between the halves, frequency or tail current
FIT_RERUNS = 2  # each with twice the previous settling time
FIT_STEP = 5e-12

# SETTLING RUN
PRESET_CYCLES = 24
SETTLE_CYCLES = 400  # at 320 the slow corner had not locked in the clean-clone run of 8091407
SETTLE_LAG = 2e-9  # FB behind REF at loop close
SETTLE_STEP = 100e-12  # at 200 ps the run stopped on its time step at fast in every run
FINAL_CYCLES = 16

# WHOLE LOOP ON TRANSISTORS
START_RAMP = 5e-9
XTOR_RAMP = 20e-9  # at 5 ns the coarse pass stopped at 3.5 ns at slow, in the divider's level shifter
COARSE_STOP = 400e-9  # ptat_bias starts near 140 ns at tt and 190 ns at slow
COARSE_STEP = 500e-12
COARSE_HOLD = XTOR_RAMP + 15e-9
START_DROP = 0.4  # IZTC below VDDA by this much once ptat_bias starts
# The fine part starts from the coarse state with the bias nets solved at VPRE, so the ring runs
# within a nanosecond and FB from about 12 ns.
START_STOP = 60e-9
# With the divider biased from IZTC its stages run free (near 4.5 GHz at fast, -40 C) until the ring
# has current, and at 20 ps the start stopped there with NaN. At 50 ps cml2cmos gave NaN once the ring ran.
START_STEP = 10e-12
START_CHECK = 48e-9  # ring and FB judged over the end of the start pass, three FB periods down to 2 GHz
START_MORE = 100e-9  # each continuation of the fine part while the ring is still speeding up
START_CONTINUATIONS = 2
PRESET_RELEASE = 0.5e-9
FIRST_FB_AFTER = 3e-9  # room for PRESET to fall and EN to rise before the first REF edge
START_LOCK_WINDOW = 0.5e-9  # PHERR stays clear inside it (pfd bench)
# HOLD
# After the restart from the start pass's state the open-loop ring settles for hundreds of
# nanoseconds (0.1 to 0.2 ps of FB period a period at 250 ns), so the ten-cycle runs start from the
# end of a hold at VCTRL for 2.5 GHz, with EN low and REF off, and REF runs at the FB period that the
# hold's settling curve gives over the ten cycles.
HOLD_STOP = 200e-9
# FB periods fitted from here on: from 40 ns the fit at fast missed a slower part of the settling,
# and from 80 ns, on a 180 ns hold, it gave too much drift at tt
HOLD_FIT_FROM = 60e-9
HOLD_TAUS = tuple(5e-9 * 1.02 ** index for index in range(390))  # 5 ns to about 11 us
# A run restarted from a saved state runs its ring 0.16 to 0.24 ps a cycle fast at first, which
# fades over some 10 ns and made the first FB period 2 ps short at fast, so the ten-cycle runs
# restart from the hold's last state at least RESTART_LEAD before REF's first edge. The hold writes
# its state every nanosecond over a window that holds such a state for any last FB edge.
RESTART_LEAD = 12e-9
HOLD_SAVES = tuple(HOLD_STOP - RESTART_LEAD - (14 - index) * 1e-9 for index in range(15))
REF_SLACK = 0.005  # REF's period in the ten-cycle runs within this fraction of 12.8 ns
XTOR_CYCLES = 10
XTOR_STEP = 8e-12  # 50 steps per ring cycle at 2.5 GHz
# Gear's error slows the ring, and from one state at tt the first FB period was 12.944 ns with gear
# and 12.847 ns with trap at 8 ps, so the hold and the ten-cycle runs use trap. At 8 ps the ten-cycle
# runs stopped on their time step at slow, and at 6 ps the ring ran 0.1 % faster than at 8 ps (13 ps
# of FB period), so the hold and the runs share one step. At 6 ps the bench took 2946 s of wall time
# at fast, close to its time-out beside CI's other benches.
TEN_STEP = 7e-12
PHASE_STEP = 10e-12  # REF late from its first edge on, small enough to stay near lock
# In lock the loop holds the static phase error at which the pump's net charge is zero, -19.1 ps at
# tt in the settling run. From REF on FB the whole loop at tt ran to -10.9 ps in ten cycles, and from
# REF 19.1 ps later it stayed within 1.5 ps of it, so REF's first edge falls at that phase.
LOCK_PERIOD = 2e-12  # every FB period of the run without the step within this of REF's
LOCK_PHASE = 10e-12  # and every FB edge within this of REF's edge plus the static phase error
EN_LEAD = 2e-9
RATIO_SLACK = 0.5
PRESET_FRACTION = 216 / 386  # VPRE of cp, from its divider lengths


class BenchError(RuntimeError):
    pass


class NotInLock(BenchError):
    """A ten-cycle run whose FB does not follow REF from its first cycle."""


# SETTLED BIAS
# The start passes end about 160 ns after ptat_bias starts, which needs some 2 us to settle, so
# the bias nets of the saved state are replaced by a DC operating point at the settled VCTRL.
# Nets of the vco bench's deck and their names in the whole loop.
BIAS_NETS = {"iptat": "xpll.iptat", "iztc": "xpll.iztc", "vbn": "xpll.vbn", "itail": "xpll.itail",
             "xvco.vbp": "xpll.xvco.vbp", "xvco.vrefsw": "xpll.xvco.vrefsw"}
BIAS_BLOCKS = {"xsensor_bias.": "xpll.xsensor.xbias.", "xvco.xv2i.": "xpll.xvco.xv2i.",
               "xvco.xbias.": "xpll.xvco.xbias.", "xvco.xreplica.": "xpll.xvco.xreplica."}


# DECKS
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    return header, netlist, folder, header_param(header, "vdd"), header_param(header, "vdd_lv")


def header_param(header, name):
    for line in header.read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0].lower() == ".param" and words[1] == name:
            return float(words[2])
    raise BenchError(f"{header}: no .param {name}")


def preamble(title, header, netlist, levels=(), extra=(), method="trap", solver=""):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {level}" for level in capture_levels(netlist, [LEVELS[name] for name in levels])]
    lines += [f".include {path}" for path in extra]
    lines += [f".option method={method} {solver}".rstrip(), "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd_lv}"]
    return lines


def logic(name, node, high, supply):
    level = f"{{{supply}}}" if high else "0"
    return [f"v{name} {node}_src 0 {level}", f"r{name} {node}_src {node} {LOGIC_OHMS:g}"]


def logic_step(name, node, at, rising, supply):
    low, high = ("0", f"{{{supply}}}") if rising else (f"{{{supply}}}", "0")
    return [f"v{name} {node}_src 0 pwl(0 {low} {at:.6g} {low} {at + EDGE:.6g} {high})",
            f"r{name} {node}_src {node} {LOGIC_OHMS:g}"]


def reference(first, supply="vdd_lv", period=TREF):
    """REF rising through its mid level at first, then every period."""
    width = period / 2 - EDGE
    return [f"vref ref_src 0 pulse(0 {{{supply}}} {first - EDGE / 2:.6g} {EDGE:g} {EDGE:g} {width:.6g} {period:.9g})",
            f"rref ref_src ref_in {CLOCK_OHMS:g}"]


def ramped(lines, ramp_time=START_RAMP):
    """Supplies and steady high inputs rising over ramp_time, for a start with uic."""
    ramp = f"pwl(0 0 {ramp_time:g} {{{{{{}}}}}})"
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0][0] == "v" and words[2] == "0" and words[3] in ("{vdd}", "{vdd_lv}"):
            line = " ".join(words[:3] + [ramp.format(words[3][1:-1])])
        out.append(line)
    return out


def filter_ics(vctrl, prefix=""):
    """VCTRL and the filter's inner nodes, which the pump would take microseconds to charge."""
    nodes = ["vctrl"] + [f"{prefix}xlpf.{node}" for node in ("zero", "xc1.1", "xc2.1")]
    return [".ic " + " ".join(f"v({node})={vctrl:.6g}" for node in nodes)]


def ptat_bias():
    """The sensor's own bias, enabled, as the IZTC source of the fit and the behavioural loop."""
    return logic("en_bias", "en_bias", True, "vdd") + ["xbias en_bias iptat iztc vdda 0 ptat_bias"]


def code_bits(code):
    if not 0 <= code <= 7:
        raise BenchError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in range(3)]


OP_FAILED = "The operating point could not be simulated successfully"


class Pass:
    """One deck, built once every pass it needs has finished and been checked."""

    def __init__(self, name, needs, build, done=None, finer=(), guessed=None, own_log=False, wanted=None, said=None):
        self.name, self.needs, self.build, self.done = name, set(needs), build, done
        self.said = said  # the figure that the pass settled, for its progress line
        self.wanted = wanted  # asked once its needs have finished; a pass not wanted is left out
        self.finer = list(finer)  # builds at smaller steps, for reruns after "Timestep too small"
        self.guessed = guessed  # build with starting guesses, for one rerun after a failed operating point
        self.own_log = own_log  # done reads the log and the exit code itself, point by point
        self.exit_code = None
        self.stops = 0


def run(passes, folder, slots=2):
    """Run passes as single-threaded ngspice processes, at most slots at once, earliest listed first.

    Returns each pass's CPU and wall seconds.
    """
    cpu, wall = {}, {}
    pending, running, finished = list(passes), {}, set()
    while pending or running:
        for item in list(pending):
            if item.needs <= finished and item.wanted is not None and not item.wanted():
                pending.remove(item)
                print(f"# pass {item.name} left out", file=sys.stderr, flush=True)
                continue
            if len(running) >= slots:
                break
            if item.needs <= finished:
                pending.remove(item)
                (folder / f"{item.name}.cir").write_text(item.build())
                log = open(folder / f"{item.name}.log", "w")
                process = subprocess.Popen([*NGSPICE, f"{item.name}.cir"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)
                running[process.pid] = (item, process, log, time.monotonic())
        if not running:
            if not pending:
                break
            raise BenchError("passes wait on one another: " + ", ".join(item.name for item in pending))
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        item, process, log, began = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        used, took = usage.ru_utime + usage.ru_stime, time.monotonic() - began
        cpu[item.name] = cpu.get(item.name, 0.0) + used
        wall[item.name] = wall.get(item.name, 0.0) + took
        print(f"# pass {item.name} cpu {used:.1f} s wall {took:.1f} s", file=sys.stderr, flush=True)
        text = (folder / f"{item.name}.log").read_text(errors="replace")
        if item.finer and "Timestep too small" in text:
            item.stops += 1
            (folder / f"{item.name}.log").rename(folder / f"{item.name}_stopped{item.stops}.log")
            item.build = item.finer.pop(0)
            pending.insert(0, item)
            print(f"# pass {item.name} stopped on its time step, rerun at a smaller step", file=sys.stderr, flush=True)
            continue
        if item.guessed and OP_FAILED in text:
            (folder / f"{item.name}.log").rename(folder / f"{item.name}_first.log")
            item.build, item.guessed = item.guessed, None
            pending.insert(0, item)
            print(f"# pass {item.name} operating point failed, rerun from its second start", file=sys.stderr, flush=True)
            continue
        item.exit_code = process.returncode
        if not item.own_log:
            check_log(folder, item.name, process.returncode)
        if item.done:
            item.done()
        finished.add(item.name)
        print(progress(item.name, wall[item.name], said(item)), file=sys.stderr, flush=True)
    return cpu, wall


def said(item):
    """The pass's settled figure as text. It is shown only, so a figure that cannot be read is named and
    the bench goes on to judge as before."""
    if not item.said:
        return ""
    try:
        return item.said()
    except (BenchError, WaveformError, ValueError, KeyError, IndexError, TypeError) as error:
        return f"figure not read ({error})"


def progress(name, seconds, said=""):
    """The line that shows a pass's end while the bench runs."""
    return f"# loop {name} {seconds / 60:.1f} min" + (f": {said}" if said else "")


def check_log(folder, name, code):
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise BenchError(f"{name}: ngspice exit {code}, see {folder / name}.log")
    for word in ("Error", "error:", "aborted", "Timestep too small", "singular matrix"):
        if word in text:
            raise BenchError(f"{name}: ngspice reported '{word}', see {folder / name}.log")
    if f"{name}_done" not in text.split():
        raise BenchError(f"{name}: run stopped early, see {folder / name}.log")


def control(name, tran, vectors, ics=(), nodesets=(), saved=False):
    """With saved the run keeps only the vectors that it writes, and not every node of the deck."""
    lines = [f".ic {ic}" for ic in ics] + [f".nodeset {n}" for n in nodesets]
    lines += [".control", "set wr_vecnames", "set wr_singlescale"]
    lines += [f"save {' '.join(vectors)}"] if saved else []
    lines += [tran,
              f"wrdata {name}.dat {' '.join(vectors)}", f"echo {name}_done", ".endc", ".end"]
    return lines


def columns(folder, name, stop):
    """The run's waveforms. ngspice repeats a time point at some breakpoints, and the repeat is dropped."""
    path = folder / f"{name}.dat"
    if not path.is_file():
        raise BenchError(f"{name}: no waveform file")
    lines = path.read_text().splitlines()
    kept, last = lines[:1], None
    for line in lines[1:]:
        words = line.split()
        if words and (last is None or float(words[0]) > last):
            kept.append(line)
            last = float(words[0])
    (folder / f"{name}_clean.dat").write_text("\n".join(kept) + "\n")
    data = read_columns(folder / f"{name}_clean.dat")
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"{name}: ended at {data['time'][-1]:.4g} s, short of {stop:.4g} s")
    return data


# FIT OF THE RING AGAINST ITS TAIL CURRENT
def netlist_names(netlist, block="xvco"):
    """Names inside vco_core on the netlist, with the block at instance path block."""
    try:
        return drawn.Names(netlist, block)
    except drawn.DrawnError as error:
        raise BenchError(str(error)) from None


def fit_guesses(names):
    """The vco bench's starting guesses on the fit deck's nets, whose tail net is split at the probe."""
    guesses = dict(SWEEP_NODESETS)
    tail = guesses.pop("itail")
    guesses.update({"itail_v2i": tail, "itail_ring": tail})
    return names.text(".nodeset " + " ".join(f"v({net})={volts:g}" for net, volts in guesses.items()))


def fit_deck(header, netlist, folder, code, name, points, settle, guesses=False):
    """One run from its own operating point at each (index, VCTRL) of points, each written to NAME_INDEX.dat.

    With guesses the deck starts from the vco bench's starting guesses. The bench chooses which
    start comes first by the run's temperature and keeps the other for an operating point that fails.
    """
    lines = preamble("ring frequency against tail current", header, netlist, levels=["vco_core"])
    for bit, value in enumerate(code_bits(code)):
        lines += logic(f"code{bit}", f"code{bit}", value, "vdd")
    lines += [
        f"vctrl vctrl 0 {points[0][1]}",
        *ptat_bias(),
        *vco.vco_core_lines("itail_v2i", "itail_ring"),
        "vitail itail_v2i itail_ring 0",
        "xload tapp tapn loadp loadn vbn vdda 0 div2_hbt",
        f"ikick tapp 0 {RING_KICK}",
    ]
    lines += [fit_guesses(netlist_names(netlist))] if guesses else []
    stop = settle + FIT_WINDOW
    lines += [".control", "set wr_vecnames", "set wr_singlescale"]
    for index, volts in points:
        lines += [f"alter vctrl = {volts}", f"tran {FIT_STEP:g} {stop:.6g} 0 {FIT_STEP:g}",
                  f"wrdata {name}_{index}.dat v(tapp) v(tapn) i(vitail)"]
    lines += [f"echo {name}_done", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def fit_point(data, stop):
    """(tail current, ring frequency, spread) over the window at the end of one run."""
    tap = data["v(tapp)"] - data["v(tapn)"]
    edges = crossings(data["time"], tap, 0.0, "rise")
    return lockcheck.settled_point(edges, data["time"], data["i(vitail)"], stop - FIT_WINDOW, stop, FIT_AGREE)


def run_now(folder, name, text):
    """One deck at once, outside the schedule, with its CPU and wall time printed."""
    (folder / f"{name}.cir").write_text(text)
    before = os.times()
    began = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.call([*NGSPICE, f"{name}.cir"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    print(f"# pass {name} cpu {cpu:.1f} s wall {time.monotonic() - began:.1f} s", file=sys.stderr, flush=True)
    check_log(folder, name, code)


def fit_points(header, netlist, folder, code, guesses=False):
    """Settled (tail current, ring frequency) at every FIT_VCTRL, rerunning unsettled points longer."""
    found, settle, name = {}, FIT_SETTLE, "fit"
    todo = list(enumerate(FIT_VCTRL))
    for attempt in range(FIT_RERUNS + 1):
        if attempt:
            settle *= 2
            name = f"fit_rerun{attempt}"
            run_now(folder, name, fit_deck(header, netlist, folder, code, name, todo, settle, guesses)[0])
        stop = settle + FIT_WINDOW
        for index, volts in todo:
            current, frequency, spread = fit_point(columns(folder, f"{name}_{index}", stop), stop)
            print(f"# fit {volts} V settle {settle * 1e9:g} ns {current * 1e3:.4f} mA {frequency * 1e-9:.4f} GHz "
                  f"halves differ {spread * 100:.3f} %", file=sys.stderr, flush=True)
            if spread <= FIT_AGREE:
                found[index] = (current, frequency)
        todo = [(index, volts) for index, volts in todo if index not in found]
        if not todo:
            return [found[index] for index in sorted(found)]
    raise BenchError("ring not settled at VCTRL " + ", ".join(f"{volts} V" for _, volts in todo)
                     + f" after {settle * 1e9:g} ns")


def fit_ring(points):
    """Coefficients (GHz, per mA, per mA^2) of ring frequency against tail current."""
    if len(points) < 3:
        raise BenchError("fewer than three fit points")
    currents = np.array([c for c, _ in points]) * 1e3
    ghz = np.array([f for _, f in points]) * 1e-9
    if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(ghz)):
        raise BenchError("fit point is not a number")
    order = np.argsort(currents)
    if np.any(np.diff(currents[order]) <= 0) or np.any(np.diff(ghz[order]) <= 0):
        raise BenchError("ring frequency does not rise with tail current")
    f2, f1, f0 = np.polyfit(currents, ghz, 2)
    return f0, f1, f2


def hold_control(points, volts=FIT_VCTRL, frequency=RATIO * FREF):
    """VCTRL at which the fitted ring runs at frequency: the tail current from the ring's fit, and
    VCTRL from the fit runs' tail currents at volts, piecewise linear between them."""
    if len(points) != len(volts):
        raise BenchError(f"{len(points)} fit points for {len(volts)} VCTRL values")
    f0, f1, f2 = fit_ring(points)
    currents = np.array([c for c, _ in points]) * 1e3
    roots = np.roots([f2, f1, f0 - frequency * 1e-9])
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-12 and currents.min() <= root.real <= currents.max()]
    if len(inside) != 1:
        raise BenchError(f"the ring's fit does not cross {frequency * 1e-9:.4g} GHz once inside its points")
    order = np.argsort(currents)
    if np.any(np.diff(np.array(volts)[order]) <= 0):
        raise BenchError("tail current does not rise with VCTRL in the fit runs")
    return float(np.interp(inside[0], currents[order], np.array(volts)[order]))


# BEHAVIOURAL LOOP
def settle_deck(name, header, netlist, code, ring, tclose, lag, stop, vctrl, step=SETTLE_STEP):
    f0, f1, f2 = ring
    # With trap the supply current alternated from step to step at fast, where the tail current carries
    # a large REF-rate ripple, and the run stopped in ring_bias at 1.08 us. Gear damps that.
    lines = preamble(f"loop with behavioural ring and dividers ({name})", header, netlist, extra=[INTEGRATOR],
                     method="gear")
    for bit, value in enumerate(code_bits(code)):
        lines += logic(f"code{bit}", f"code{bit}", value, "vdd")
    lines += logic("clr", "clr", False, "vdd_lv")
    lines += logic_step("en", "en", tclose - TREF / 2, True, "vdd_lv")
    lines += logic_step("preset", "preset", tclose - TREF / 2, False, "vdd")
    lines += reference(tclose - PRESET_CYCLES * TREF)
    lines += ptat_bias()
    lines += [
        "xpfd ref_in fb_in en clr up upb dn dnb pherr vddd 0 pfd",
        "xshift_up up upb up_hv upb_hv vddd vdda 0 lvlshift",
        "xshift_dn dn dnb dn_hv dnb_hv vddd vdda 0 lvlshift",
        "xcp up_hv upb_hv dn_hv dnb_hv iztc preset vpre vctrl vdda 0 cp",
        "xlpf vctrl 0 lpf",
        "xv2i vctrl code0 code1 code2 iztc itail vdda 0 v2i",
        f"xring itail itail_ring fb_in vddd 0 phase_integrator f0={f0:.9g} f1={f1:.9g} f2={f2:.9g} "
        f"ratio={RATIO} fref={FREF:.9g} tclose={tclose:.9g} lag={lag:.6g} edge={EDGE:g} rout={CLOCK_OHMS:g}",
        "xring_bias itail_ring vbn vdda 0 ring_bias",
    ]
    # The operating point fails once ptat_bias feeds cp, so the run starts from a supply ramp and
    # ptat_bias must be running by tclose.
    lines = ramped(lines) + filter_ics(vctrl)
    lines += control(name, f"tran {step / 10:g} {stop:.6g} 0 {step:g} uic",
                     ["v(ref_in)", "v(fb_in)", "v(vctrl)", "v(iztc)"])
    return "\n".join(lines) + "\n"


# LOOP MODEL AT THE SETTLED VCTRL
def model_bench():
    """The model bench's script, whose block measurements fit the loop model."""
    spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def marked(text, name):
    """A deck that echoes NAME_done at the end of its control block, as check_log expects."""
    if ".endc" not in text:
        raise BenchError("deck has no control block to mark")
    head, tail = text.rsplit(".endc", 1)
    return f"{head}echo {name}_done\n.endc{tail}"


def bias_passes(header, netlist, folder, name, key, needs, done, said):
    """The DC operating point NAME of the vco bench's deck at key, whose bias nets a whole-loop run takes.

    The flat block first solves with self-heating off and then from that state, as the vco bench
    starts it, because from the guesses its operating point runs off in the swing replica.
    """
    sweep = vco.Sweep(header, netlist, folder)
    if not netlist_names(netlist).flat:
        return [Pass(name, needs, lambda: marked(sweep.start_deck(key(), name), name), done, own_log=True, said=said)]

    def warm():
        try:
            state = vco.read_operating_point(folder / f"{name}_cool.raw")
        except vco.BenchError as error:
            raise BenchError(f"{name} with self-heating off: {error}") from None
        return marked(sweep.start_deck(key(), name, ("op",), vco.nodeset_line(state)), name)

    return [Pass(f"{name}_cool", needs, lambda: marked(sweep.cool_deck(key(), name), f"{name}_cool")),
            Pass(name, [f"{name}_cool"], warm, done, own_log=True, said=said)]


def model_passes(header, netlist, folder, code, control, found, needs):
    """Passes that measure KVCO, ICP up and down, the detector's gain, RZ, C1, C2 and the V2I pole at code
    and at control().

    Each writes its result into found, and any failure stops the bench.
    """
    # The model and v2i benches import this script as loop, which must then be this module and not a
    # second copy of it.
    sys.modules.setdefault("loop", sys.modules[__name__])
    import v2i

    blocks = model_bench()
    sweep = vco.Sweep(header, netlist, folder)
    response = folder / f"v2i_code{code}.dat"

    def keys():
        volts = control()
        return [vco.point_key(code, None, volts + offset) for offset in (-vco.SLOPE_STEP, 0.0, vco.SLOPE_STEP)]

    def measured(what, read):
        try:
            found[what] = read()
        except (vco.BenchError, CaptureError, FitError, ModelError, WaveformError, KeyError, ValueError,
                OSError) as error:
            raise BenchError(f"loop model {what}: {error}") from None

    def kvco_done():
        def read():
            wanted = keys()
            sweep.collect(wanted, passes[0].exit_code, (folder / "kvco.log").read_text(errors="replace"),
                          folder / "kvco.log")
            # a point whose operating point failed runs again through the vco bench's own starts
            sweep.recover(wanted)
            return vco.slope(sweep.curve(code, None), control()), sweep.frequency(wanted[1])
        measured("kvco", read)

    def v2i_build():
        return v2i.deck(header, netlist, LEVELS["vco_core"], code, control(), response)

    passes = [
        Pass("kvco", needs, lambda: marked(sweep.deck(keys()), "kvco"), kvco_done, own_log=True,
             said=lambda: f"KVCO {found['kvco'][0] * 1e-9:.4f} GHz/V, ring {found['kvco'][1] * 1e-9:.4f} GHz"),
        Pass("pump", needs, lambda: marked(blocks.pump_deck(header, netlist), "pump"),
             lambda: measured("pump", lambda: blocks.read_pump(folder, [control()])[0]),
             said=lambda: f"ICP up {found['pump'][0] * 1e6:.3f} uA, down {found['pump'][1] * 1e6:.3f} uA"),
        Pass("filter", needs, lambda: marked(blocks.filter_deck(header, netlist, [control()]), "filter"),
             lambda: measured("filter", lambda: blocks.read_filter(folder, 1)[0]),
             said=lambda: "RZ {:.4f} kohm, C1 {:.3f} pF, C2 {:.4f} pF".format(
                 found["filter"][0] * 1e-3, found["filter"][1] * 1e12, found["filter"][2] * 1e12)),
        Pass("gain", needs, lambda: blocks.gain_deck(header, netlist, [control()]),
             lambda: measured("gain", lambda: blocks.read_gain((folder / "gain.log").read_text(errors="replace"),
                                                               1)[0]),
             guessed=lambda: blocks.gain_deck(header, netlist, [control()], shunt=True),
             said=lambda: f"held-VCTRL gain {found['gain'] * 1e6:.3f} uA per second of error"),
        Pass("v2i", needs, v2i_build,
             lambda: measured("v2i", lambda: v2i.measure(*v2i.read_response(response))["pole_mhz"] * 1e6),
             said=lambda: f"V2I pole {found['v2i'] * 1e-6:.3f} MHz"),
    ]
    return passes


def fitted_loop(found, tref=TREF):
    """The loop model with the parameters that model_passes measured, at REF period tref.

    The ten-cycle runs that it is compared with start in lock, so the detector and pump act with the
    gain that the gain deck measures near lock, in place of the DC pump current.
    """
    missing = [name for name in ("kvco", "pump", "filter", "gain", "v2i") if name not in found]
    if missing:
        raise BenchError("loop model: " + ", ".join(missing) + " not measured")
    kvco, _ = found["kvco"]
    rz, c1, c2, _ = found["filter"]
    try:
        return Loop(icp_up=found["gain"], icp_down=found["gain"], rz=rz, c1=c1, c2=c2, kvco=kvco, ratio=RATIO,
                    v2i_pole=found["v2i"], delay=sampling_delay(1 / tref))
    except ModelError as error:
        raise BenchError(f"loop model: {error}") from None


def describe_loop(model, found, volts):
    _, ring = found["kvco"]
    residual = found["filter"][3]
    icp = sum(found["pump"]) / 2
    figures = model.figures()
    return [
        f"# model at VCTRL {volts:.4f} V: ring {ring * 1e-9:.4f} GHz, KVCO {model.kvco * 1e-9:.4f} GHz/V",
        f"# model detector and pump gain near lock {model.icp * 1e6:.3f} uA, {model.icp / icp:.4f} times ICP "
        f"(up {found['pump'][0] * 1e6:.3f} uA, down {found['pump'][1] * 1e6:.3f} uA)",
        f"# model RZ {model.rz * 1e-3:.4f} kohm C1 {model.c1 * 1e12:.3f} pF C2 {model.c2 * 1e12:.4f} pF "
        f"(fit within {residual * 100:.3f} %)",
        f"# model V2I pole {model.v2i_pole * 1e-6:.3f} MHz, N {model.ratio:g}, delay {model.delay * 1e9:.4f} ns",
        f"# model bandwidth {figures['bandwidth_mhz']:.4f} MHz, margin {figures['phase_margin_deg']:.2f} deg",
    ]


def edges(data, node, vdd_lv, after=0.0):
    times = crossings(data["time"], data[node], vdd_lv / 2, "rise")
    return times[times >= after]


# WHOLE LOOP ON TRANSISTORS
def xtor_deck(name, header, netlist, code, stop, state=None, first_ref=None, ref_delay=0.0, vctrl=None,
              release=True, trigger=None, step=XTOR_STEP, saves=(), offset=0.0, tref=TREF):
    """The coarse start pass when state is None, else a run from a saved state.

    The coarse pass stops once IZTC falls below trigger, before the ring runs, because a state saved
    with the ring running at the coarse step failed with NaN in the divider 8 ns into the fine pass.
    The start passes ramp the supplies with the PFD disabled and PRESET high and save every node.
    With release False the run from the state continues the start at the fine step, else it
    releases PRESET at once and, given first_ref, enables the PFD and drives REF. saves are the
    times at which the run writes its state to NAME_INDEX.ic. A run from such a state is given the
    time of its state as offset, keeps PRESET low, and has its stop and REF and EN edges moved
    back by it. REF runs every tref.
    """
    # Restarted from a saved state, trap stopped with "timestep too small" at an npn13G2 in the fine
    # start pass at 20 ps, so that pass uses gear.
    # KLU runs the whole loop 1.2 to 2 times as fast as the sparse solver, to within a nanovolt of
    # its waveforms, but it takes no initial condition on a net that only resistors touch. In the fit
    # deck it met a singular matrix at a dummy's HBT, so the smaller decks keep the sparse solver.
    lines = preamble(f"atrevo_pll on transistors ({name})", header, netlist, levels=list(LEVELS),
                     method="gear" if state is not None and not release else "trap", solver="klu")
    bits = code_bits(code)
    statics = {"rstn": 1, "clr": 0, "preset": 1, "strobe": 0, "sen": 1, "outen": 1, "byp": 0, "lor": 0}
    statics.update({f"code{bit}": value for bit, value in enumerate(bits)})
    if state is None:
        for node, value in statics.items():
            lines += logic(node, node, value, "vdd_lv")
        lines += logic("en", "en", False, "vdd_lv") + ["vref ref_in 0 0"]
        lines = ramped(lines, XTOR_RAMP) + filter_ics(vctrl, "xpll.")
    else:
        for node, value in statics.items():
            if release and node == "preset" and offset:
                lines += logic(node, node, False, "vdd_lv")
            elif release and node == "preset":
                lines += logic_step(node, node, PRESET_RELEASE, False, "vdd_lv")
            else:
                lines += logic(node, node, value, "vdd_lv")
        if first_ref is None:
            lines += logic("en", "en", False, "vdd_lv") + ["vref ref_in 0 0"]
        else:
            lines += logic_step("en", "en", first_ref - EN_LEAD - offset, True, "vdd_lv")
            lines += reference(first_ref + ref_delay - offset, period=tref)
        lines += [f".include {state}"]
    lines += [
        "xpll ref_in rstn en clr pherr code0 code1 code2 preset strobe sen outen byp lor "
        "therm1 therm2 therm3 therm4 therm5 therm6 therm7 vctrl fb clkout vco8 vdda vddd 0 atrevo_pll",
        f"cvco8 vco8 0 {VCO8_LOAD:g}",
    ]
    vectors = ["v(fb)", "v(xpll.clkv)", "v(vctrl)", "v(xpll.iztc)"]
    if state is None:
        tran = (f"stop when time gt {COARSE_HOLD:g} when v(xpll.iztc) lt {trigger:.4g}\n"
                f"tran {COARSE_STEP / 5:g} {stop:.6g} 0 {COARSE_STEP:g} uic\nwrnodev {name}.ic")
    elif not release:
        tran = f"tran {START_STEP / 5:g} {stop:.6g} 0 {START_STEP:g}\nwrnodev {name}.ic"
    else:
        tran = f"tran {step:g} {stop - offset:.6g} 0 {step:g}"
        vectors = ["v(ref_in)", "v(fb)", "v(xpll.clkv)", "i(vdda)", "i(vddd)", "v(vctrl)"]
        if saves:
            tran = stops(name, saves, tran)
    lines += control(name, tran, vectors, saved=release and state is not None)
    return "\n".join(lines) + "\n"


def stops(name, saves, tran):
    """The tran line with a stop at each of saves that writes the state and resumes.

    A stop on "time gt" fires again at every later point, so each is deleted once it has fired.
    """
    lines = [f"stop when time gt {saves[0]:g}", tran]
    for index, _ in enumerate(saves):
        lines += [f"wrnodev {name}_{index}.ic", "delete all"]
        lines += [f"stop when time gt {saves[index + 1]:g}"] if index + 1 < len(saves) else []
        lines += ["resume"]
    return "\n".join(lines)


def state_time(path):
    """The time at which wrnodev wrote the state in path."""
    for line in Path(path).read_text().splitlines()[:5]:
        if line.startswith("* Recorded at simulation time:"):
            try:
                return float(line.split(":")[1])
            except ValueError:
                break
    raise BenchError(f"{path}: no time of the state")


def settled_bias(state, netlist):
    """The bias nets of a solved vco bench operating point, by their names in the whole loop."""
    own, whole = netlist_names(netlist), netlist_names(netlist, "xpll.xvco")
    nets = {own.net(net): whole.net(name) for net, name in BIAS_NETS.items()}
    blocks = {own.prefix(net): whole.prefix(name) for net, name in BIAS_BLOCKS.items()}
    missing = [net for net in nets if net not in state]
    if missing:
        raise BenchError("bias operating point lacks " + ", ".join(missing))
    found = {}
    for net, volts in state.items():
        name = nets.get(net) or next(
            (block + net[len(prefix):] for prefix, block in blocks.items() if net.startswith(prefix)), None)
        if name is not None:
            found[name] = volts
    for block in blocks.values():
        if not any(name.startswith(block) for name in found):
            raise BenchError(f"bias operating point has no net of {block.rstrip('._')}")
    return found


def bias_state(folder, stem, key):
    """Node voltages of the vco bench's DC start deck STEM at key: its operating point, or else the
    last point of its VCTRL sweep."""
    text = (folder / f"{stem}.log").read_text(errors="replace")
    parts = ["op", "dc"] if vco.start_steps(key[2]) else ["op"]
    errors = capture_errors(text, [f"start_{part}_done" for part in parts])
    reasons = []
    for part in parts:
        try:
            if errors[f"start_{part}_done"]:
                raise BenchError(errors[f"start_{part}_done"])
            state = vco.read_operating_point(folder / f"{stem}_{part}.raw")
            if not abs(state.get("vctrl", math.nan) - float(f"{key[2]:g}")) <= 1e-6:
                raise BenchError(f"it ended at VCTRL {state.get('vctrl', math.nan):g} V")
            return state
        except (BenchError, vco.BenchError) as error:
            reasons.append(f"{part}: {error}")
    raise BenchError(f"bias operating point failed ({'; '.join(reasons)}), see {folder / stem}.log")


def saved_state(folder, name, vctrl=None, bias=None, dropped=()):
    """The .ic lines that wrnodev wrote, as a file to include, with the filter moved to vctrl and the
    bias nets set to bias (whole-loop name to volts) where given, and none on the nets dropped.

    They are used without uic, so that the operating point holds every node at its saved value.
    With uic, npn13G2 gives NaN at the first time point.
    """
    path = folder / f"{name}.ic"
    if not path.is_file():
        raise BenchError(f"{name}: no saved state")
    lines = [line for line in path.read_text().splitlines() if line.startswith(".ic ")]
    if len(lines) < 100 or any("nan" in line.lower() for line in lines):
        raise BenchError(f"{path}: saved state is short or not a number")
    if bias:
        saved = {line.split()[1] for line in lines}
        unknown = [net for net in bias if f"v({net})" not in saved]
        if unknown:
            raise BenchError(f"{path}: no bias net " + ", ".join(sorted(unknown)[:5]))
        lines = [line for line in lines if line.split()[1][2:-1] not in bias]
        lines += [f".ic v({net})={volts:.6g}" for net, volts in bias.items()]
    if vctrl is not None:
        moved = {word.split("=")[0] for word in filter_ics(vctrl, "xpll.")[0].split()[1:]}
        lines = [line for line in lines if line.split()[1].split("=")[0] not in moved] + filter_ics(vctrl, "xpll.")
    if dropped:
        lines = [line for line in lines if line.split()[1].split("=")[0][2:-1].lower() not in dropped]
    state = folder / f"{name}_state.spice"
    state.write_text("\n".join(lines) + "\n")
    return state


def start_check(data, vdd_lv, stop):
    """(ring frequency, FB frequency) over the end of the start pass; raises unless FB runs at ring/32."""
    after = stop - START_CHECK
    ring = edges(data, "v(xpll.clkv)", vdd_lv, after)
    fb = edges(data, "v(fb)", vdd_lv, after)
    if len(ring) < 2 * RATIO or len(fb) < 3:
        raise BenchError(f"start pass: {len(ring)} ring and {len(fb)} FB edges in the last {START_CHECK * 1e9:g} ns")
    ring_frequency = (len(ring) - 1) / (ring[-1] - ring[0])
    fb_frequency = (len(fb) - 1) / (fb[-1] - fb[0])
    if abs(ring_frequency / fb_frequency - RATIO) > RATIO_SLACK:
        raise BenchError(f"start pass: ring {ring_frequency * 1e-9:.4f} GHz over FB {fb_frequency * 1e-6:.3f} MHz "
                         f"is not {RATIO}")
    return ring_frequency, fb_frequency


def edge_times(ref, fb):
    """REF and FB edges as arrays of times; raises unless each is a list of finite numbers."""
    ref, fb = (np.asarray(times, float) for times in (ref, fb))
    if ref.ndim != 1 or fb.ndim != 1 or not np.all(np.isfinite(ref)) or not np.all(np.isfinite(fb)):
        raise BenchError("REF and FB edges must be lists of times")
    return ref, fb


def started_in_lock(ref, fb, cycles=XTOR_CYCLES, tref=TREF, window=START_LOCK_WINDOW):
    """Raises NotInLock unless FB's first edge and its first period are within window of REF's.

    Beyond the window the PFD flags PHERR in the first cycle, so the run starts out of lock.
    """
    ref, fb = edge_times(ref, fb)
    if len(ref) < 1 or len(fb) < 2:
        raise NotInLock(f"{len(ref)} REF and {len(fb)} FB edges")
    if abs(fb[0] - ref[0]) > window:
        raise NotInLock(f"the first FB edge is {(fb[0] - ref[0]) * 1e9:+.3f} ns from REF's")
    if abs(fb[1] - fb[0] - tref) > window:
        raise NotInLock(f"the first FB period is {(fb[1] - fb[0]) * 1e9:.3f} ns against REF's {tref * 1e9:.3f} ns")
    if len(fb) < cycles + 1:
        raise NotInLock(f"{len(fb)} FB edges in {cycles} REF cycles")


def predicted_periods(fb, after, count, taus=HOLD_TAUS):
    """The next count FB periods after the last edge of fb, from the settling curve a + b exp(-t / tau)
    fitted by least squares to the periods that start at or after after.

    Returns (periods, tau). tau is chosen from taus; a and b are solved at each.
    """
    fb = np.asarray(fb, float)
    if fb.ndim != 1 or not np.all(np.isfinite(fb)) or np.any(np.diff(fb) <= 0):
        raise BenchError("FB edges must be rising times")
    periods = np.diff(fb)
    middles = (fb[:-1] + fb[1:]) / 2
    kept = fb[:-1] >= after
    if kept.sum() < 4:
        raise BenchError(f"{kept.sum()} FB periods after {after * 1e9:g} ns, fewer than four to fit")
    periods, middles = periods[kept], middles[kept]
    best = None
    for tau in taus:
        basis = np.vstack([np.ones_like(middles), np.exp(-(middles - middles[-1]) / tau)]).T
        coefficients = np.linalg.lstsq(basis, periods, rcond=None)[0]
        residual = float(np.sum((basis @ coefficients - periods) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients)
    _, tau, (a, b) = best
    ahead = fb[-1] + (np.arange(count) + 0.5) * periods[-1] - middles[-1]
    return a + b * np.exp(-ahead / tau), tau


def held_in_lock(ref, fb, tref, static=0.0, cycles=XTOR_CYCLES, period_bound=LOCK_PERIOD, phase_bound=LOCK_PHASE):
    """Raises NotInLock unless each of the first cycles FB periods is within period_bound of tref and
    each of the first cycles + 1 FB edges within phase_bound of its REF edge plus static, the loop's
    static phase error.

    Returns the worst period error and the worst edge from static, signed.
    """
    ref, fb = edge_times(ref, fb)
    if len(ref) < cycles + 1 or len(fb) < cycles + 1:
        raise NotInLock(f"{len(ref)} REF and {len(fb)} FB edges, fewer than {cycles + 1}")
    periods = np.diff(fb[: cycles + 1]) - tref
    phases = fb[: cycles + 1] - ref[: cycles + 1] - static
    period, phase = periods[np.argmax(np.abs(periods))], phases[np.argmax(np.abs(phases))]
    if abs(period) > period_bound:
        raise NotInLock(f"an FB period is {period * 1e12:+.2f} ps from REF's, beyond {period_bound * 1e12:g} ps")
    if abs(phase) > phase_bound:
        raise NotInLock(f"an FB edge is {phase * 1e12:+.2f} ps from its static phase, beyond {phase_bound * 1e12:g} ps")
    return float(period), float(phase)


def mean_power(data, start, end, vdd, vdd_lv):
    time = data["time"]
    window = (time >= start) & (time <= end)
    if time[0] > start or time[-1] < end or window.sum() < 10:
        raise BenchError("power window lies outside the run")
    power = -(vdd * data["i(vdda)"] + vdd_lv * data["i(vddd)"])
    return np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0])


# BENCH
def main():
    header, netlist, folder, vdd, vdd_lv = environment()
    figures = {}
    temp = os.environ.get("SIGNOFF_TEMP")

    began = time.monotonic()
    try:
        sensed = capture(header, netlist, folder / "capture", float(temp) if temp else None)
    except CaptureError as error:
        raise BenchError(f"capture: {error}") from None
    code = sensed.code
    print(f"settle_code = {code}", flush=True)
    print(f"# pass capture wall {time.monotonic() - began:.1f} s", file=sys.stderr, flush=True)
    print(progress("capture", time.monotonic() - began, f"code {code}"), file=sys.stderr, flush=True)

    try:
        texts = [netlist.read_text()] + [path.read_text() for path in LEVELS.values()]
        dropped = nets.resistor_only_nets(texts, "atrevo_pll", "xpll")
    except (OSError, nets.NetlistError) as error:
        raise BenchError(f"nets without an initial condition: {error}") from None
    print(f"# no initial condition on {', '.join(sorted(dropped)) or 'no net'}", file=sys.stderr, flush=True)

    found = {}
    tclose = PRESET_CYCLES * TREF + TREF / 4
    settle_stop = tclose + SETTLE_CYCLES * TREF + TREF / 4

    # ring fit
    def fit_done():
        found["fit"] = fit_points(header, netlist, folder, code, found.get("fit_guesses", False))
        found["ring"] = fit_ring(found["fit"])

    def fit_said():
        (low_current, low), (high_current, high) = min(found["fit"]), max(found["fit"])
        return (f"ring {low * 1e-9:.4f} GHz at {low_current * 1e3:.4f} mA to {high * 1e-9:.4f} GHz "
                f"at {high_current * 1e3:.4f} mA")

    def fit_build(guesses):
        def build():
            found["fit_guesses"] = guesses
            return fit_deck(header, netlist, folder, code, "fit", list(enumerate(FIT_VCTRL)), FIT_SETTLE, guesses)[0]
        return build

    # The fit's operating point fails without the vco bench's guesses at 27 and 125 C, and guesses
    # taken at 27 C once sent it to NaN at -40 C, so each tries first what its temperature needs.
    cold = bool(temp) and float(temp) < 0

    # start of the whole loop, coarse while ptat_bias starts, then fine once the ring may run
    def coarse_done():
        data = columns(folder, "xtor_coarse", COARSE_HOLD)
        if data["v(xpll.iztc)"][-1] >= vdd - START_DROP:
            raise BenchError(f"coarse start: ptat_bias had not started by {data['time'][-1] * 1e9:.4g} ns")
        found["coarse"] = data["time"][-1]
        print(f"# coarse start ended at {data['time'][-1] * 1e9:.4g} ns", file=sys.stderr)

    def start_done():
        name, stop = "xtor_start", START_STOP
        for more in range(START_CONTINUATIONS + 1):
            if more:
                previous, name, stop = name, f"xtor_start{more}", START_MORE
                state = saved_state(folder, previous, dropped=dropped)
                run_now(folder, name, xtor_deck(name, header, netlist, code, stop, state, release=False))
            try:
                ring_frequency, fb_frequency = start_check(columns(folder, name, stop), vdd_lv, stop)
            except BenchError as error:
                if more == START_CONTINUATIONS:
                    raise
                print(f"# {name}: {error}", file=sys.stderr, flush=True)
                continue
            found["start"] = name
            found["start_said"] = f"ring {ring_frequency * 1e-9:.4f} GHz, FB {fb_frequency * 1e-6:.3f} MHz ({name})"
            print(f"# start {name} ring {ring_frequency * 1e-9:.4f} GHz FB {fb_frequency * 1e-6:.3f} MHz",
                  file=sys.stderr, flush=True)
            return

    # settling run
    def settle_done():
        data = columns(folder, "settle", settle_stop)
        ref = edges(data, "v(ref_in)", vdd_lv, tclose - TREF / 4)
        fb = edges(data, "v(fb_in)", vdd_lv, tclose - TREF / 4)
        errors = lockcheck.phase_errors(ref, fb)
        locked, settled = lockcheck.lock_verdict(errors)
        tail = data["time"] >= settle_stop - FINAL_CYCLES * TREF
        found["locked"] = locked
        found["vctrl"] = float(np.mean(data["v(vctrl)"][tail]))
        figures["settle_locked"] = int(locked)
        if settled is not None:
            figures["settle_time_us"] = (settled - tclose) * 1e6
        figures["settle_vctrl_v"] = found["vctrl"]
        figures["settle_phase_ps"] = np.mean([e for _, e in errors[-FINAL_CYCLES:]]) * 1e12
        report(figures)

    def settle_said():
        lock = f"locked after {figures['settle_time_us']:.3f} us" if found["locked"] else "not locked"
        return f"VCTRL {found['vctrl']:.4f} V, {lock}, phase {figures['settle_phase_ps']:.1f} ps"

    # bias nets solved at the hold's VCTRL and the captured code
    def hold_vctrl():
        if "hold_vctrl" not in found:
            found["hold_vctrl"] = round(hold_control(found["fit"]), 4)
        return found["hold_vctrl"]

    def bias_key():
        return vco.point_key(code, None, hold_vctrl())

    def bias_done():
        found["bias"] = settled_bias(bias_state(folder, "bias", bias_key()), netlist)

    # bias nets solved at VPRE, where PRESET holds VCTRL through the start
    def start_bias_key():
        return vco.point_key(code, None, round(PRESET_FRACTION * vdd, 4))

    def start_bias_done():
        found["start_bias"] = settled_bias(bias_state(folder, "start_bias", start_bias_key()), netlist)

    def start_build():
        state = saved_state(folder, "xtor_coarse", bias=found["start_bias"], dropped=dropped)
        return xtor_deck("xtor_start", header, netlist, code, START_STOP, state, release=False)

    def bias_said():
        return (f"IZTC {found['bias']['xpll.iztc']:.4f} V, VREFSW {found['bias']['xpll.xvco.vrefsw']:.4f} V "
                f"at VCTRL {hold_vctrl():.4f} V")

    # open-loop hold of the whole loop from the start pass's state, with the filter moved to the
    # hold's VCTRL and the bias nets to their operating point there
    def hold_build():
        state = saved_state(folder, found["start"], hold_vctrl(), found["bias"], dropped)
        return xtor_deck("xtor_hold", header, netlist, code, HOLD_STOP, state, step=TEN_STEP, saves=HOLD_SAVES)

    def hold_done():
        fb = edges(columns(folder, "xtor_hold", HOLD_STOP), "v(fb)", vdd_lv, FIRST_FB_AFTER)
        if len(fb) < 2 or fb[-1] < HOLD_SAVES[0] + RESTART_LEAD:
            raise BenchError(f"xtor_hold: {len(fb)} FB edges, none in its last {HOLD_STOP - HOLD_SAVES[0]:.3g} s")
        # REF's first edge falls at the loop's static phase from the hold's last FB edge, and REF's
        # period is the middle of the FB periods that the hold's settling curve gives over the ten
        # cycles.
        ahead, tau = predicted_periods(fb, HOLD_FIT_FROM, XTOR_CYCLES)
        tref = float((ahead.max() + ahead.min()) / 2)
        found.update(first=float(fb[-1]), tref=tref, period=float(fb[-1] - fb[-2]))
        found["stop"] = found["first"] + XTOR_CYCLES * tref + tref / 4
        print(f"# hold: last FB edge {found['first'] * 1e9:.4f} ns, last FB period {found['period'] * 1e9:.5f} ns, "
              f"settling time constant {tau * 1e9:.1f} ns; FB periods ahead, ps from 12.8 ns: "
              + " ".join(f"{(value - TREF) * 1e12:.2f}" for value in ahead), file=sys.stderr)
        if abs(tref - TREF) > REF_SLACK * TREF:
            found["out_of_lock"] = (f"the held ring's FB period {tref * 1e9:.4f} ns is more than "
                                    f"{REF_SLACK * 100:g} % from {TREF * 1e9:.1f} ns")
        found["offset"], found["ten_state"] = None, None
        for index, _ in enumerate(HOLD_SAVES):
            path = folder / f"xtor_hold_{index}.ic"
            if not path.is_file():
                raise BenchError(f"xtor_hold: no state {path.name}")
            if state_time(path) > found["first"] - RESTART_LEAD:
                break
            found["offset"], found["ten_state"] = state_time(path), f"xtor_hold_{index}"
        if found["ten_state"] is None:
            raise BenchError(f"xtor_hold: no state {RESTART_LEAD * 1e9:g} ns before REF's first edge")
        print(f"# ten-cycle runs start from {found['ten_state']} at {found['offset'] * 1e9:.4g} ns, "
              f"REF every {tref * 1e9:.5f} ns", file=sys.stderr)

    def ten_state():
        if "ten_file" not in found:
            found["ten_file"] = saved_state(folder, found["ten_state"], dropped=dropped)
        return found["ten_file"]

    def ten_columns(name):
        """The run's waveforms on the hold's time scale."""
        data = columns(folder, name, found["stop"] - found["offset"])
        data["time"] = data["time"] + found["offset"]
        return data

    def in_lock():
        return "out_of_lock" not in found

    def ten_said(name):
        def text():
            data = ten_columns(name)
            fb = edges(data, "v(fb)", vdd_lv, found["first"] - TREF / 4)[: XTOR_CYCLES + 1]
            counts = lockcheck.ring_counts(fb, edges(data, "v(xpll.clkv)", vdd_lv))
            return (f"first FB period {(fb[1] - fb[0]) * 1e9:.4f} ns, {min(counts):.3f} to {max(counts):.3f} "
                    f"ring cycles a REF cycle")
        return text

    def settle(step):
        return settle_deck("settle", header, netlist, code, found["ring"], tclose, SETTLE_LAG, settle_stop,
                           PRESET_FRACTION * vdd, step)

    def model_control():
        return round(found["vctrl"], 4)

    def static():
        """The settling run's static phase error, FB minus REF, in seconds."""
        return figures["settle_phase_ps"] * 1e-12

    def ten(name, delay, step=TEN_STEP):
        return xtor_deck(name, header, netlist, code, found["stop"], ten_state(), found["first"], delay - static(),
                         step=step, offset=found["offset"], tref=found["tref"])

    passes = [
        Pass("fit", [], fit_build(not cold), fit_done, guessed=fit_build(cold), said=fit_said),
        Pass("xtor_coarse", [], lambda: xtor_deck("xtor_coarse", header, netlist, code, COARSE_STOP,
                                                  vctrl=PRESET_FRACTION * vdd, trigger=vdd - START_DROP),
             coarse_done, said=lambda: f"ptat_bias started by {found['coarse'] * 1e9:.4g} ns"),
        *bias_passes(header, netlist, folder, "start_bias", start_bias_key, [], start_bias_done,
                     lambda: f"IZTC {found['start_bias']['xpll.iztc']:.4f} V at VPRE"),
        Pass("xtor_start", ["xtor_coarse", "start_bias"], start_build, start_done, said=lambda: found["start_said"]),
        *bias_passes(header, netlist, folder, "bias", bias_key, ["fit"], bias_done, bias_said),
        Pass("settle", ["fit"], lambda: settle(SETTLE_STEP), settle_done,
             [lambda: settle(SETTLE_STEP / 2), lambda: settle(SETTLE_STEP / 4)], said=settle_said),
        Pass("xtor_hold", ["xtor_start", "bias"], hold_build, hold_done,
             said=lambda: f"last FB period {found['period'] * 1e9:.5f} ns, REF every {found['tref'] * 1e9:.5f} ns"),
        Pass("xtor_plain", ["xtor_hold", "settle"], lambda: ten("xtor_plain", 0.0),
             finer=[lambda: ten("xtor_plain", 0.0, TEN_STEP * 3 / 4), lambda: ten("xtor_plain", 0.0, TEN_STEP / 2)],
             wanted=in_lock, said=ten_said("xtor_plain")),
        Pass("xtor_step", ["xtor_hold", "settle"], lambda: ten("xtor_step", PHASE_STEP),
             finer=[lambda: ten("xtor_step", PHASE_STEP, TEN_STEP * 3 / 4),
                    lambda: ten("xtor_step", PHASE_STEP, TEN_STEP / 2)],
             wanted=in_lock, said=ten_said("xtor_step")),
    ]
    passes += model_passes(header, netlist, folder, code, model_control, found, ["settle"])
    cpu, wall = run(passes, folder)
    fitted = fitted_loop(found, found["tref"])
    for line in describe_loop(fitted, found, model_control()):
        print(line, file=sys.stderr, flush=True)
    try:
        model = fitted.step_response(PHASE_STEP, XTOR_CYCLES + 1)
    except ModelError as error:
        raise BenchError(f"loop model: {error}") from None
    if not in_lock():
        # The settling run's figures stand, and the ten-cycle rows have no figure, so signoff fails them.
        print(f"# ten-cycle runs: not run, the whole loop does not start in lock: {found['out_of_lock']}",
              file=sys.stderr, flush=True)
        print(f"# total cpu {sum(cpu.values()):.1f} s wall {time.monotonic() - began:.1f} s", file=sys.stderr)
        if not found["locked"]:
            raise BenchError("the settling run did not lock, so settle_time_us is missing")
        return
    first, tref = found["first"], found["tref"]
    runs = {name: ten_columns(name) for name in ("xtor_plain", "xtor_step")}

    plain, step = runs["xtor_plain"], runs["xtor_step"]
    after = first - tref / 4
    for name, data in runs.items():
        ref, fb = edges(data, "v(ref_in)", vdd_lv), edges(data, "v(fb)", vdd_lv, after)
        try:
            # The run without the step starts and stays in lock; the stepped run starts as it does.
            if name == "xtor_plain":
                period, phase = held_in_lock(ref, fb, tref, static())
                print(f"# xtor_plain in lock: worst FB period {period * 1e12:+.2f} ps from REF's, worst FB edge "
                      f"{phase * 1e12:+.2f} ps from the static phase error {static() * 1e12:+.2f} ps",
                      file=sys.stderr, flush=True)
            else:
                started_in_lock(ref, fb, tref=tref)
        except NotInLock as error:
            # The settling run's figures stand, and the ten-cycle rows have no figure, so signoff
            # fails them.
            print(f"# ten-cycle runs: no figure, {name} did not start in lock: {error}", file=sys.stderr, flush=True)
            if not found["locked"]:
                raise BenchError("the settling run did not lock, so settle_time_us is missing")
            return
    ring_edges = edges(plain, "v(xpll.clkv)", vdd_lv)
    counts = lockcheck.ring_counts(edges(plain, "v(fb)", vdd_lv, after)[: XTOR_CYCLES + 1], ring_edges)
    count_step = lockcheck.ring_counts(edges(step, "v(fb)", vdd_lv, after)[: XTOR_CYCLES + 1],
                                       edges(step, "v(xpll.clkv)", vdd_lv))
    print("# ring cycles " + " ".join(f"{c:.3f}" for c in counts) + " / " + " ".join(f"{c:.3f}" for c in count_step),
          file=sys.stderr)
    figures["xtor_count_ok"] = int(lockcheck.count_ok(counts) and lockcheck.count_ok(count_step))

    xtor = lockcheck.step_response(
        edges(plain, "v(ref_in)", vdd_lv), edges(plain, "v(fb)", vdd_lv, after),
        edges(step, "v(ref_in)", vdd_lv), edges(step, "v(fb)", vdd_lv, after), XTOR_CYCLES + 1)
    print("# response ps xtor " + " ".join(f"{r * 1e12:.1f}" for r in xtor), file=sys.stderr)
    print("# response ps model " + " ".join(f"{r * 1e12:.1f}" for r in model), file=sys.stderr)
    figures["xtor_sign_ok"] = int(lockcheck.sign_ok(xtor, PHASE_STEP))
    figures["xtor_power_mw"] = mean_power(plain, first, first + XTOR_CYCLES * tref, vdd, vdd_lv) * 1e3
    figures["step_err_pct"] = lockcheck.step_err_pct(model, xtor)
    figures["xtor_cpu_ms_per_ring_cycle"] = cpu["xtor_plain"] / len(ring_edges) * 1e3
    report(figures)
    print(f"# total cpu {sum(cpu.values()):.1f} s wall {time.monotonic() - began:.1f} s", file=sys.stderr)
    if not found["locked"]:
        raise BenchError("the settling run did not lock, so settle_time_us is missing")


PRINTED = set()


def report(figures):
    for name, value in figures.items():
        if name not in PRINTED:
            print(f"{name} = {value:.6g}", flush=True)
            PRINTED.add(name)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
