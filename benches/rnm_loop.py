#!/usr/bin/env python3
import json
import math
import random
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic import (CASE_LIMIT_US, CODES, DESIGN, MODEL_SOURCES, MODELS, RTL, SEED, BenchError,  # noqa: E402
                   simulate, verilate, write_param_file)
from logiclog import LogError, parse_case  # noqa: E402

CODE_STEP = 1.2  # the V2I's conductance ratio between neighbouring codes, higher codes faster
VDDA = 2.5  # the table ends here and the ring holds its frequency above
MAX_POINTS = 64  # rnm_vco's table size
LOWEST_CODE, HIGHEST_CODE = 1, CODES - 2
RATIO = 32  # rnm_divider's FB ratio
FITTED = {"cp.icp_up": "icp_up", "cp.icp_dn": "icp_down", "lpf.rz": "rz", "lpf.c1": "c1", "lpf.c2": "c2",
          "div.fb_delay": "fb_delay", "div.vco8_delay": "vco8_delay", "pfd.t_reset": "reset", "pfd.offset": "offset"}
PRESET_FITTED = {"cp.vpre": "vpre", "cp.rout": "rout"}
SIGNED = {"offset"}  # every other fitted value is positive


class LoopError(Exception):
    pass


class CaseFailed(LoopError):
    """A case that ran to its end and failed its scenario: the loop's miss, not the bench's.

    loop_figures returns it in place of the case's figure, which the bench then leaves out, so
    signoff fails the row that lacks it.
    """


# RECORD TO PARAMETERS
def captured_code(record):
    code = record.get("code")
    if isinstance(code, bool) or not isinstance(code, (int, float)) or not float(code).is_integer():
        raise LoopError(f"record has no captured code (code: {code!r})")
    code = int(code)
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise LoopError(f"captured code {code} is outside {LOWEST_CODE} to {HIGHEST_CODE}")
    return code


def measured_curve(record):
    """Sorted (VCTRL, frequency) pairs; a point the sweep lacks (null or NaN) is left out."""
    curve = record.get("curve")
    if not isinstance(curve, dict) or not curve:
        raise LoopError("record has no VCO curve")
    points = []
    for key, frequency in curve.items():
        try:
            vctrl = float(key)
        except ValueError:
            raise LoopError(f"curve point {key!r} is not a voltage")
        if frequency is None or (isinstance(frequency, float) and math.isnan(frequency)):
            continue
        if isinstance(frequency, bool) or not isinstance(frequency, (int, float)) or not math.isfinite(frequency) \
                or frequency < 0.0:
            raise LoopError(f"curve point {key} V has frequency {frequency!r}")
        if not 0.0 <= vctrl <= VDDA:
            raise LoopError(f"curve point {key} V is outside 0 to {VDDA} V")
        points.append((vctrl, float(frequency)))
    points.sort()
    if len(points) < 2:
        raise LoopError(f"VCO curve has {len(points)} measured point(s), at least 2 are needed")
    if any(b[0] == a[0] for a, b in zip(points, points[1:])):
        raise LoopError("VCO curve holds one VCTRL twice")
    return points


def vco_row(points):
    """Table of the captured code: the measured points, extended to 0 V and to VDDA by the end slopes."""
    (v_low, f_low), (v_next, f_next) = points[0], points[1]
    (v_last, f_last), (v_high, f_high) = points[-2], points[-1]
    low_slope = (f_next - f_low) / (v_next - v_low)
    high_slope = (f_high - f_last) / (v_high - v_last)
    if low_slope <= 0.0 or high_slope <= 0.0:
        raise LoopError(f"VCO curve end slopes {low_slope:.4g} and {high_slope:.4g} Hz/V, both must be positive")

    # below the lowest point the line stops at 0 Hz
    below = []
    if v_low > 0.0:
        zero = v_low - f_low / low_slope
        if zero <= 0.0:
            below = [(0.0, f_low - low_slope * v_low)]
        elif zero < v_low:
            below = [(0.0, 0.0), (zero, 0.0)]
        else:
            below = [(0.0, 0.0)]
    above = [(VDDA, f_high + high_slope * (VDDA - v_high))] if v_high < VDDA else []

    row = below + points + above
    if len(row) > MAX_POINTS:
        raise LoopError(f"VCO table of {len(row)} points, the model holds {MAX_POINTS}")
    return [v for v, _ in row], [f for _, f in row]


def checked(field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or (field not in SIGNED and value <= 0.0):
        raise LoopError(f"measured {field} {value!r} is not a {'' if field in SIGNED else 'positive '}number")
    return float(value)  # plain floats, since the models read repr()


def fitted_values(record):
    """Design values with every block figure replaced by its fit at the corner, the mean of the measured points."""
    points = record.get("points")
    if not isinstance(points, dict) or not points:
        raise LoopError("record has no measured points")
    measured = [point for point in points.values() if isinstance(point, dict) and "error" not in point]
    values = dict(DESIGN)
    for key, field in FITTED.items():
        found = [checked(field, point[field]) for point in measured if point.get(field) is not None]
        if not found:
            raise LoopError(f"no measured point carries {field}")
        values[key] = sum(found) / len(found)
    preset = record.get("preset")
    if not isinstance(preset, dict):
        raise LoopError("record has no preset buffer fit")
    for key, field in PRESET_FITTED.items():
        if preset.get(field) is None:
            raise LoopError(f"the preset buffer fit carries no {field}")
        values[key] = checked(field, preset[field])
    return values


def write_record_params(record, path):
    """Writes the models' parameter file for the record's corner; returns the captured code and the values."""
    if not isinstance(record, dict):
        raise LoopError("the record is not a JSON object")
    if record.get("ratio", RATIO) != RATIO:
        raise LoopError(f"record measured at ratio {record['ratio']}, the divider model divides by {RATIO}")
    code = captured_code(record)
    vctrl, frequencies = vco_row(measured_curve(record))
    values = fitted_values(record)
    table = {other: [f * CODE_STEP ** (other - code) for f in frequencies] for other in range(CODES)}
    write_param_file(path, values, vctrl, table, float(code))
    return code, values, vctrl


# CASE LOGS
LOCK_LINE = re.compile(r"^INFO (\S+) LOCK (\S+) us after (.+)$")
LOR_LINE = re.compile(r"^INFO (\S+) LOR (\S+) REF periods after the last REF edge$")
NUMBER = re.compile(r"^\d+(\.\d+)?$")


def case_figure(log, name, kind, event=None):
    """LOCK time in us after the event, or LOR in REF periods, from a passing case's INFO lines."""
    try:
        passed, reason, info = parse_case(log, name)
    except LogError as error:
        raise LoopError(str(error)) from error
    if not passed:
        raise CaseFailed(f"case {name} failed: {reason}")
    found = []
    for line in info:
        word = line.split()[2] if len(line.split()) > 2 else ""
        if word not in ("LOCK", "LOR"):
            continue
        match = (LOCK_LINE if word == "LOCK" else LOR_LINE).match(line)
        if not match or not NUMBER.match(match.group(2)):
            raise LoopError(f"case {name}: garbled INFO line {line!r}")
        if word == kind and (kind == "LOR" or match.group(3) == event):
            found.append(float(match.group(2)))
    what = f"LOCK after {event}" if kind == "LOCK" else "LOR"
    if len(found) != 1:
        raise LoopError(f"case {name}: {len(found)} INFO lines of {what}, expected one")
    return found[0]


# CASES
def cases():
    rng = random.Random(SEED)
    stop_phase, loss_phase = round(rng.random(), 4), round(rng.random(), 4)
    return [
        # figure, case, scenario, REF in MHz, plusargs, INFO kind, event
        ("lock_us", "rnm_lock_78m125", "lock", 78.125, {}, "LOCK", "reset release"),
        ("lor_periods", "rnm_ref_stop_50m", "ref_stop", 50.0, {"away_us": 2, "return_phase": stop_phase},
         "LOR", None),
        ("relock_us", "rnm_long_loss", "long_loss", 78.125, {"away_us": 40, "return_phase": loss_phase},
         "LOCK", "REF's return"),
    ]


def loop_figures(record: dict, folder: Path) -> dict:
    """lock_us, lor_periods and relock_us of the real-number loop with the record's fits.

    The figure of a case that failed its scenario is its CaseFailed; a build, a run or a log that
    fails raises LoopError.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        raise LoopError("verilator is not installed")
    params = folder / "params_rnm.txt"
    code, values, vctrl = write_record_params(record, params)
    print(f"rnm loop {record.get('corner', '?')}: code {code}, VCO table of {len(vctrl)} points from "
          f"{vctrl[0]:.3f} to {vctrl[-1]:.3f} V, ICP up {values['cp.icp_up'] * 1e6:.2f} uA, "
          f"down {values['cp.icp_dn'] * 1e6:.2f} uA, RZ {values['lpf.rz']:.0f} ohm, "
          f"C1 {values['lpf.c1'] * 1e12:.2f} pF, C2 {values['lpf.c2'] * 1e12:.3f} pF, "
          f"FB delay {values['div.fb_delay'] * 1e12:.0f} ps, VCO/8 delay {values['div.vco8_delay'] * 1e12:.0f} ps, "
          f"VPRE {values['cp.vpre']:.3f} V through {values['cp.rout'] * 1e-3:.2f} kohm, "
          f"reset {values['pfd.t_reset'] * 1e12:.0f} ps, offset {values['pfd.offset'] * 1e12:.2f} ps")

    figures = {}
    try:
        binary = verilate("tb_logic", MODEL_SOURCES + [RTL, MODELS / "tb_logic.sv"], folder, "rnm loop build")
        for figure, name, scenario, ref_mhz, extra, kind, event in cases():
            plusargs = {"name": name, "scenario": scenario, "ref_mhz": ref_mhz, "expect_code": code,
                        "limit_us": CASE_LIMIT_US, **extra}
            log = simulate(binary, params, plusargs, folder, f"case {name}")
            (folder / f"{name}.log").write_text(log)
            for line in parse_case(log, name)[2]:
                print(line)
            try:
                figures[figure] = case_figure(log, name, kind, event)
            except CaseFailed as error:
                figures[figure] = error
    except (BenchError, LogError) as error:
        raise LoopError(str(error)) from error
    return figures


def main():
    if len(sys.argv) != 3:
        raise LoopError("usage: rnm_loop.py RECORD.json FOLDER")
    try:
        record = json.loads(Path(sys.argv[1]).read_text())
    except (OSError, ValueError) as error:
        raise LoopError(f"cannot read the record: {error}")
    figures = loop_figures(record, Path(sys.argv[2]))
    for name in ("lock_us", "lor_periods", "relock_us"):
        print(f"{name}: no figure, {figures[name]}" if isinstance(figures[name], CaseFailed)
              else f"{name} = {figures[name]}")
    if any(isinstance(figure, CaseFailed) for figure in figures.values()):
        raise LoopError("a case failed its scenario")


if __name__ == "__main__":
    try:
        main()
    except LoopError as error:
        print(f"rnm loop: {error}", file=sys.stderr)
        sys.exit(1)
