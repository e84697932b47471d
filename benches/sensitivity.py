#!/usr/bin/env python3
"""vco bench at tt with one cause moved at a time (library section or temperature)."""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "vco.py"

# V2I scale of codes 1 to 6 against code 3
CODE_SCALES = {1: 0.65, 2: 0.833, 3: 1.0, 4: 1.2, 5: 1.44, 6: 1.728}
TYPICAL_CODE = 3

# library file, tt section, and the cases that swap it
LIBRARIES = {
    "res": (["cornerRES.lib"], "res_typ", {"wcs": "res_wcs", "bcs": "res_bcs"}),
    "mos": (["cornerMOSlv.lib", "cornerMOShv.lib"], "mos_tt", {"ss": "mos_ss", "ff": "mos_ff"}),
    "hbt": (["cornerHBT.lib"], "hbt_typ", {"wcs": "hbt_wcs", "bcs": "hbt_bcs"}),
    "cap": (["cornerCAP.lib"], "cap_typ", {"wcs": "cap_wcs", "bcs": "cap_bcs"}),
}
TEMPERATURES = [-40, 125]
FIGURES = ["count", "code", "kvco_ghz_v", "kvco_uncomp_ghz_v", "fmin_ghz", "fmax_ghz", "f_1v2_ghz"]
# A moved cause must shift at least one frequency figure by this share, or its header was not used.
MOVED = 1e-3


class SensitivityError(RuntimeError):
    """A case that could not be built, run or read."""


# HEADERS
def swap_library(text, files, section, replacement):
    """The header with each file's section replaced; every file must appear exactly once."""
    lines = text.splitlines()
    for name in files:
        found = [index for index, line in enumerate(lines)
                 if re.match(rf"\.lib\s+\S*/{re.escape(name)}\s+{re.escape(section)}\s*$", line, re.I)]
        if len(found) != 1:
            raise SensitivityError(f"header holds {len(found)} lines '.lib .../{name} {section}', expected one")
        words = lines[found[0]].split()
        lines[found[0]] = " ".join(words[:-1] + [replacement])
    return "\n".join(lines) + "\n"


def swap_temperature(text, temp):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"\.temp\s+\S+\s*$", line, re.I)]
    if len(found) != 1:
        raise SensitivityError(f"header holds {len(found)} .temp lines, expected one")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def header_temperature(text):
    found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise SensitivityError(f"header holds {len(found)} .temp lines, expected one")
    return float(found[0])


def cases(header_text):
    """Name, header text and temperature of every case."""
    temp = header_temperature(header_text)
    result = []
    for cause, (files, section, swaps) in LIBRARIES.items():
        for label, replacement in swaps.items():
            result.append((f"{cause}_{label}", swap_library(header_text, files, section, replacement), temp))
    for moved in TEMPERATURES:
        result.append((f"temp_{moved:g}", swap_temperature(header_text, moved), moved))
    return result


# FIGURES
def figures(text):
    """The figures a vco bench run printed, by name."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match[1] in FIGURES:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise SensitivityError(f"figure line '{line.strip()}' is not a number") from None
    return values


def needed_code(kvco, code, target):
    """Fractional code whose V2I scale brings KVCO, measured at code, to target.

    KVCO is taken as proportional to the V2I scale, so the estimate is best
    from the measured code nearest to the answer.
    """
    if not (kvco > 0 and target > 0):
        raise SensitivityError("KVCO figures must be positive")
    if code not in CODE_SCALES:
        raise SensitivityError(f"code {code} has no V2I scale")
    wanted = math.log(CODE_SCALES[code] * target / kvco)
    codes = sorted(CODE_SCALES)
    logs = [math.log(CODE_SCALES[code]) for code in codes]
    if wanted <= logs[0]:
        low, high = codes[0], codes[1]
    elif wanted >= logs[-1]:
        low, high = codes[-2], codes[-1]
    else:
        low = max(code for code, value in zip(codes, logs) if value <= wanted)
        high = low + 1
    span = math.log(CODE_SCALES[high]) - math.log(CODE_SCALES[low])
    return low + (wanted - math.log(CODE_SCALES[low])) / span


def moved(case, reference, keys=("fmin_ghz", "fmax_ghz", "kvco_uncomp_ghz_v")):
    """True when a frequency figure of case differs from the reference by MOVED or more."""
    shared = [key for key in keys if key in case and key in reference]
    if not shared:
        raise SensitivityError("no frequency figure to compare with the reference")
    return any(abs(case[key] / reference[key] - 1) >= MOVED for key in shared)


# RUNS
def environment(folder, header, netlist, temp, corner_env):
    env = dict(os.environ)
    env.update(corner_env)
    env.update({
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
        "SIGNOFF_TEMP": f"{temp:g}", "SIGNOFF_SEED": "", "OPENBLAS_NUM_THREADS": "1",
    })
    return env


def run_case(name, header_text, temp, netlist, out, corner_env):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* tt, {name} alone\n" + header_text)
    log = folder / "command.log"
    with open(log, "w") as stream:
        done = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment(folder, header, netlist, temp, corner_env))
    return name, done.returncode, log.read_text(errors="replace")


def reference_env(reference):
    """Corner variables of the tt run that signoff made, as signoff set them."""
    header = (reference / "header.spice").read_text()
    values = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)", header))
    if "vdd" not in values or "vdd_lv" not in values:
        raise SensitivityError(f"{reference}/header.spice gives no vdd or vdd_lv")
    spiceinit = Path(os.environ.get("SPICE_USERINIT_DIR", reference.parents[2] / "spice"))
    if not (spiceinit / ".spiceinit").is_file():
        raise SensitivityError(f"no .spiceinit in {spiceinit}")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": values["vdd"],
            "SIGNOFF_VDD_LV": values["vdd_lv"], "SPICE_USERINIT_DIR": str(spiceinit)}


def needs(values, target):
    """Code needed, estimated from the captured code and from code 3."""
    estimates = []
    for key, code in (("kvco_ghz_v", values.get("code")), ("kvco_uncomp_ghz_v", TYPICAL_CODE)):
        if key in values and code is not None:
            estimates.append(f"{needed_code(values[key], int(code), target):.2f}")
        else:
            estimates.append("-")
    return " / ".join(estimates)


def row(name, values, reference, note=""):
    code = "/".join(f"{values[key]:.0f}" if key in values else "-" for key in ("count", "code"))
    cells = [name, code]
    cells += [f"{values[key]:.3f}" if key in values else "-"
              for key in ("kvco_ghz_v", "kvco_uncomp_ghz_v", "fmin_ghz", "fmax_ghz", "f_1v2_ghz")]
    return "| " + " | ".join(cells + [needs(values, reference["kvco_ghz_v"]), note]) + " |"


def verdict(exit_code, values, reference):
    """Why a case cannot stand in the table, or None."""
    missing = [key for key in ("count", "code", "fmin_ghz", "fmax_ghz") if key not in values]
    if missing:
        run = "vco bench" if exit_code is None else f"vco bench exit {exit_code}"
        return f"{run} without {', '.join(missing)}"
    if not moved(values, reference):
        return f"no frequency moved by {MOVED:.1%}, so its header was not used"
    return None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", type=Path, help="run folder of the vco bench at tt from signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sensitivity" / "cases")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", help="run these cases alone")
    parser.add_argument("--table", action="store_true", help="read the case logs already in --out, run nothing")
    args = parser.parse_args()

    reference = args.reference.resolve()
    for name in ("header.spice", "cells.spice"):
        if not (reference / name).is_file():
            raise SystemExit(f"sensitivity: {reference / name} is missing")
    header_text = (reference / "header.spice").read_text()
    if header_temperature(header_text) != 27:
        raise SystemExit("sensitivity: the reference run is not at 27 C")
    corner_env = reference_env(reference)

    # Signoff's own header line is dropped, so that a copy differs from it only in the swapped line.
    body = "\n".join(header_text.splitlines()[1:]) + "\n"
    chosen = [case for case in cases(body) if not args.only or case[0] in args.only]
    if not chosen:
        raise SystemExit("sensitivity: no case chosen")
    args.out.mkdir(parents=True, exist_ok=True)
    netlist = reference / "cells.spice"
    if args.table:
        runs = [(case[0], None, (args.out / case[0] / "command.log").read_text(errors="replace"))
                for case in chosen if (args.out / case[0] / "command.log").is_file()]
    else:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            runs = list(pool.map(lambda case: run_case(*case, netlist, args.out, corner_env), chosen))
    if len(runs) != len(chosen):
        raise SystemExit(f"sensitivity: {len(chosen) - len(runs)} case logs are missing")

    # The reference is read last, so that it may still be running while the cases start.
    base = figures((reference / "command.log").read_text())
    missing = [key for key in FIGURES if key not in base]
    if missing:
        raise SystemExit(f"sensitivity: reference run lacks {', '.join(missing)}")
    failed = []
    lines = ["| cause | count/code | KVCO captured | KVCO code 3 | f(0.6 V) | f(1.8 V) | f(1.2 V) "
             "| code needed (from captured / code 3) | bench |",
             "|---|---|---|---|---|---|---|---|---|",
             row("none", base, base, "reference")]
    for name, exit_code, text in runs:
        values = figures(text)
        problem = verdict(exit_code, values, base)
        if problem:
            failed.append(f"{name}: {problem}, see {args.out / name / 'command.log'}")
        missing = re.search(r"(?m)^missing: (.*)$", text)
        lines.append(row(name, values, base, f"missing {missing[1]}" if missing else "complete"))
    table = "\n".join(lines) + "\n"
    (args.out / "table.md").write_text(table)
    print(table)
    for line in failed:
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
