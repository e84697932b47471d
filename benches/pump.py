#!/usr/bin/env python3
import importlib.util
import os
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent

# The model bench is loaded under its own name, since "model" is also the loop model's package.
_spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
sys.modules["model_bench"] = model_bench
_spec.loader.exec_module(model_bench)

from model_bench import FitError, measure_pump, read_pump  # noqa: E402

import capture  # noqa: E402
from waveform import WaveformError  # noqa: E402

VCTRL = 1.4  # the 2.5 GHz point at tt
FAILURES = (capture.CaptureError, FitError, WaveformError, KeyError)


# MEASUREMENTS
def figures(currents):
    """ICP up and down in uA from the one (up, down) pair that the pump deck gives at VCTRL."""
    if len(currents) != 1:
        raise FitError(f"{len(currents)} pump points where one was asked for")
    up, down = currents[0]
    return {"icp_up_ua": up * 1e6, "icp_down_ua": down * 1e6}


def read_figures(folder):
    """The figures from pump deck files already in folder."""
    return figures(read_pump(Path(folder), [VCTRL]))


# REPORT
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"pump bench: {', '.join(missing)} not set")
    header, netlist, folder = (Path(os.environ[name]).resolve() for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"pump bench: {path} is missing")
    return header, netlist, folder


def main():
    header, netlist, folder = environment()
    try:
        result = figures(measure_pump(header, netlist, folder, [VCTRL]))
    except FAILURES as error:
        print(f"pump bench failed: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.5g}")
    up, down = result["icp_up_ua"], result["icp_down_ua"]
    print(f"up and down differ by {(up - down) / ((up + down) / 2) * 100:.2f} percent at VCTRL {VCTRL:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
