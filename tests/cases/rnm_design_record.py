#!/usr/bin/env python3
import json
from pathlib import Path


def frequency(vctrl):
    d = vctrl - 1.4
    return 2.5e9 + 1.5e9 * d - 0.1e9 * d * d


def slope(vctrl):
    return 1.5e9 - 0.2e9 * (vctrl - 1.4)


def vctrl_at(target):
    # root of 2.5 GHz + 1.5 GHz/V d - 0.1 GHz/V^2 d^2 = target on the rising side
    c = (2.5e9 - target) / 1e9
    return round(1.4 + (1.5 - (2.25 + 0.4 * c) ** 0.5) / 0.2, 4)


def point(target, fref, icp_up, icp_down):
    vctrl = vctrl_at(target)
    return {"vctrl": vctrl, "kvco": round(slope(vctrl)), "fref": fref, "icp_up": icp_up, "icp_down": icp_down,
            "rz": 4687.0, "c1": 120.52e-12, "c2": 4.83e-12, "v2i_pole": 9.6e7,
            "fb_delay": 937e-12, "vco8_delay": 687e-12, "reset": 200e-12, "offset": 0.0}


points = {"1g6": point(1.6e9, 50e6, 33.10e-6, 33.08e-6), "2g8": point(2.8e9, 87.5e6, 32.96e-6, 33.02e-6)}
vctrls = sorted([0.6, 1.2, 1.4, 1.8] + [p["vctrl"] for p in points.values()])
record = {
    "generator": "tests/cases/rnm_design_record.py, the design curve with typical pump, filter and divider values",
    "corner": "tt", "ratio": 32, "code": 3,
    "curve": {f"{v:g}": round(frequency(v)) for v in vctrls},
    "points": points,
    "preset": {"vpre": 1.4, "rout": 5e3},
}
Path(__file__).with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
