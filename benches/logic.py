#!/usr/bin/env python3
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logiclog import LogError, parse_case, parse_models, parse_reset, tally  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "model" / "rnm"
RTL = ROOT / "rtl" / "atrevo_ctrl.sv"
MODEL_SOURCES = [MODELS / f"{name}.sv" for name in
                 ("rnm_pkg", "rnm_pump_filter", "rnm_vco", "rnm_divider", "rnm_pfd", "rnm_sensor", "rnm_outgate",
                  "rnm_runt_check")]
SEED = 2026

# DESIGN VALUES
THERM_BITS = 15
CODES = 16
CHIP_CODE = 6  # the code that the sensor measures on the bench's chip, away from the default 4
CODE_STEP = 1.08
VCTRL_POINTS = [0.0] + [round(0.2 * k, 1) for k in range(1, 13)] + [2.5]
MODEL_RUN = "signoff sim model --corner tt on the cells of 65f7362"
DESIGN_TABLE = {  # value, where it comes from
    "cp.icp_up": (16.5e-6, "cp design, MPS at half of the 33 uA bias branch that MPA sets"),
    "cp.icp_dn": (16.5e-6, "cp design, MNS at half of MNA"),
    "cp.rout": (3.91e3, f"buffer_rout_kohm of {MODEL_RUN}"),
    "cp.vpre": (1.397, f"vpre_v of {MODEL_RUN}"),
    "lpf.rz": (5.97e3, "lpf design, the zero resistor"),
    "lpf.c1": (109.2e-12, "lpf design, the main capacitor"),
    "lpf.c2": (1.21e-12, "lpf design, the ripple capacitor"),
    "lpf.v_start": (0.0, "VCTRL at power-up, before PRESET charges the filter"),
    "div.fb_delay": (1005e-12, f"mean of fb_delay_1g6_ps and fb_delay_2g8_ps of {MODEL_RUN}"),
    "div.vco8_delay": (736e-12, f"mean of vco8_delay_1g6_ps and vco8_delay_2g8_ps of {MODEL_RUN}"),
    "pfd.t_clk_out": (100e-12, "pfd design estimate of a flop's clock to output"),
    "pfd.t_reset": (191e-12, f"reset_width_1g6_ps and reset_width_2g8_ps of {MODEL_RUN}"),
    "pfd.t_pherr": (600e-12, "pfd design, the phase-error window"),
    "pfd.offset": (-0.57e-12, f"mean of detector_offset_1g6_ps and detector_offset_2g8_ps of {MODEL_RUN}"),
    "sensor.settle": (2e-6, "longer than the 0.8 us in which the detector core settled after EN "
                            "(sensor bring-up notes)"),
    "sensor.early_offset": (1.5, "the most that the vco bench's captures read above the settled position "
                                 "(sensor bring-up notes)"),
    "sensor.t_decide": (1e-9, "comparator design, decision time"),
    "outgate.t_delay": (345e-12, "CKV to CKVD of the outgate cell at tt (output gate notes)"),
    "outgate.t_cq": (240e-12, "the third CKV flop of the outgate cell at tt (output gate notes)"),
}
DESIGN = {key: value for key, (value, _) in DESIGN_TABLE.items()}


def typical_frequency(vctrl):
    """Ring frequency at the typical code: 2.5 GHz at 1.4 V, 1.5 GHz/V there, stopped at 0 V."""
    if vctrl <= 0.0:
        return 0.0
    d = vctrl - 1.4
    return 2.5e9 + 1.5e9 * d - 0.1e9 * d * d


# The fast chip's curve is the circuit's own: code 1 at fast and -40 C, where the sensor captures
# code 1 (signoff sim vco --corner fast on the cells of 65f7362: fmin, f_1v2, vctrl_2g5 and fmax).
FAST_CHIP_CURVE = ((0.6, 1.627e9), (1.2, 1.957e9), (1.567, 2.5e9), (1.8, 2.861e9))


def measured_frequency(curve, vctrl):
    """Ring frequency from measured points, straight between them and on past the ends, never below 0 Hz."""
    points = sorted(curve)
    if vctrl <= points[0][0]:
        (v0, f0), (v1, f1) = points[0], points[1]
    elif vctrl >= points[-1][0]:
        (v0, f0), (v1, f1) = points[-2], points[-1]
    else:
        index = next(i for i, (v, _) in enumerate(points) if v >= vctrl)
        (v0, f0), (v1, f1) = points[index - 1], points[index]
    return max(f0 + (f1 - f0) * (vctrl - v0) / (v1 - v0), 0.0)


def vco_table(chip_code, curve=None):
    """Per-code tuning table of a chip whose typical curve, or the measured curve given, sits at chip_code."""
    def frequency(v):
        return typical_frequency(v) if curve is None else measured_frequency(curve, v)
    return {code: [frequency(v) * CODE_STEP ** (code - chip_code) for v in VCTRL_POINTS] for code in range(CODES)}


def write_param_file(path, values, vctrl_points, table, position, word=-1):
    lines = [f"{key} {value!r}" for key, value in values.items()]
    lines += [f"sensor.position {position!r}", f"sensor.word {word}", f"vco.points {len(vctrl_points)}"]
    lines += [f"vco.vctrl.{i} {v!r}" for i, v in enumerate(vctrl_points)]
    for code, row in table.items():
        lines += [f"vco.f.{code}.{i} {f!r}" for i, f in enumerate(row)]
    path.write_text("\n".join(lines) + "\n")


def write_params(path, chip_code, position, word=-1, curve=None):
    write_param_file(path, DESIGN, VCTRL_POINTS, vco_table(chip_code, curve), position, word)


# CASES
# name, scenario, REF in MHz, code expected at lock, chip code, extra plusargs, forced sensor word
NOT_MONOTONIC = 0b000000011011111  # seven ones with bit 5 clear
CHIP_CURVES = {"acquire_50m_fast_chip": FAST_CHIP_CURVE}


def cases():
    rng = random.Random(SEED)

    def phase():
        return round(rng.random(), 4)

    return [
        ("lock_50m", "lock", 50.0, CHIP_CODE, CHIP_CODE, {}, -1),
        ("lock_78m125", "lock", 78.125, CHIP_CODE, CHIP_CODE, {}, -1),
        ("lock_87m5", "lock", 87.5, CHIP_CODE, CHIP_CODE, {}, -1),
        ("cal_count_0", "cal_fail", 78.125, 1, 0, {}, -1),
        ("cal_count_15", "cal_fail", 78.125, 14, 15, {}, -1),
        ("cal_not_monotonic", "cal_fail", 78.125, 7, 7, {}, NOT_MONOTONIC),
        ("cal_count_14", "lock", 78.125, 14, 14, {}, -1),
        ("ref_late", "ref_late", 78.125, CHIP_CODE, CHIP_CODE, {"late_us": 10}, -1),
        ("ref_pause_settle", "ref_pause", 78.125, CHIP_CODE, CHIP_CODE,
         {"stage": "settle", "away_us": 3, "return_phase": phase()}, -1),
        ("ref_pause_sample", "ref_pause", 78.125, CHIP_CODE, CHIP_CODE,
         {"stage": "sample", "away_us": 3, "return_phase": phase()}, -1),
        ("ref_stop_50m", "ref_stop", 50.0, CHIP_CODE, CHIP_CODE, {"away_us": 2, "return_phase": phase()}, -1),
        ("ref_stop_87m5", "ref_stop", 87.5, CHIP_CODE, CHIP_CODE, {"away_us": 2, "return_phase": phase()}, -1),
        ("ref_long_loss", "long_loss", 78.125, CHIP_CODE, CHIP_CODE, {"away_us": 40, "return_phase": phase()}, -1),
        ("phase_step_late", "phase_step", 78.125, CHIP_CODE, CHIP_CODE, {"step_ns": 2.0}, -1),
        ("phase_step_early", "phase_step", 78.125, CHIP_CODE, CHIP_CODE, {"step_ns": -2.0}, -1),
        ("acquire_50m_fast_chip", "acquire", 50.0, 1, 1, {}, -1),
        ("override_in_lock", "override", 78.125, CHIP_CODE, CHIP_CODE, {}, -1),
        ("code_ovr_in_lock", "code_ovr", 78.125, CHIP_CODE, CHIP_CODE, {}, -1),
        ("restart_in_lock", "restart", 78.125, CHIP_CODE, CHIP_CODE, {}, -1),
        ("bypass_ref_stop", "bypass", 78.125, CHIP_CODE, CHIP_CODE, {"away_us": 2, "return_phase": phase()}, -1),
    ]


CASE_LIMIT_US = 200  # simulated time; a case that needs more cannot finish


class BenchError(Exception):
    pass


def run(command, cwd, what, quiet=True):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what}: {error}")
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    if quiet and result.stderr.strip():
        raise BenchError(f"{what} wrote to stderr:\n{result.stderr[-3000:]}")
    return result.stdout


def verilate(top, sources, work, what):
    folder = work / f"obj_{top}"
    shutil.rmtree(folder, ignore_errors=True)
    command = ["verilator", "--binary", "--timing", "-j", "1", "--Mdir", str(folder), "--top-module", top,
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "--x-assign", "fast", "--x-initial", "fast"]
    run(command + [str(s) for s in sources], work, what, quiet=False)
    for makefile in folder.glob("*.mk"):
        if "march=native" in makefile.read_text():
            raise BenchError(f"{what}: {makefile.name} compiles with -march=native")
    binary = folder / f"V{top}"
    if not binary.exists():
        raise BenchError(f"{what}: no binary {binary.name}")
    return binary


def simulate(binary, params, plusargs, work, what):
    command = [str(binary), f"+params={params}", "+verilator+quiet", "+verilator+error+limit+1000000",
               "+verilator+rand+reset+0", "+verilator+seed+1"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    return run(command, work, what)


def main():
    for tool in ("verilator", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for source in [RTL, MODELS / "tb_logic.sv", MODELS / "tb_models.sv", MODELS / "tb_reset.sv"] + MODEL_SOURCES:
        if not source.exists():
            raise BenchError(f"missing source {source.relative_to(ROOT)}")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve() / "logic"
    work.mkdir(parents=True, exist_ok=True)

    # MODEL CHECKS
    params = work / "params_models.txt"
    write_params(params, 7, 7.0)
    binary = verilate("tb_models", MODEL_SOURCES + [MODELS / "tb_models.sv"], work, "model build")
    failed = parse_models(simulate(binary, params, {}, work, "model checks"))
    if failed:
        raise BenchError("model checks failed:\n" + "\n".join(failed))
    print("model checks passed")

    # CLOSED-LOOP CASES
    binary = verilate("tb_logic", MODEL_SOURCES + [RTL, MODELS / "tb_logic.sv"], work, "loop build")
    results = []
    for name, scenario, ref_mhz, expect_code, chip, extra, word in cases():
        params = work / f"params_{name}.txt"
        write_params(params, chip, float(chip), word, CHIP_CURVES.get(name))
        plusargs = {"name": name, "scenario": scenario, "ref_mhz": ref_mhz, "expect_code": expect_code,
                    "limit_us": CASE_LIMIT_US, **extra}
        log = simulate(binary, params, plusargs, work, f"case {name}")
        (work / f"{name}.log").write_text(log)
        passed, reason, info = parse_case(log, name)
        for line in info:
            print(line)
        results.append((name, passed))
        print(f"PASS {name}" if passed else f"FAIL {name}: {reason}")
    failures, count = tally(results)

    # RESET TEST
    vvp = work / "reset.vvp"
    run(["iverilog", "-g2012", "-DSYNTHESIS", "-o", str(vvp), str(RTL), str(MODELS / "tb_reset.sv")], work,
        "reset build", quiet=False)
    unknown, names = parse_reset(run(["vvp", "-n", str(vvp)], work, "reset test"))
    for name in names:
        print(f"reset test: {name} unknown after reset")

    print(f"failures = {failures}")
    print(f"cases = {count}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, LogError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
