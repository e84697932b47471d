"""Write the kit's KLayout PCells that Magic cannot draw to a GDS library of fixed cells."""
import os
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/python")
sys.path.insert(0, KLAYOUT_PYTHON)
sys.path.insert(0, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# CELL NAME, PCELL, PARAMETERS
DEVICES = [
    ("npn13G2_nx1", "npn13G2", {"Nx": 1}),
    ("npn13G2_nx3", "npn13G2", {"Nx": 3}),
    ("npn13G2_nx8", "npn13G2", {"Nx": 8}),
    ("rppd_w1_l3p6", "rppd", {"w": "1u", "l": "3.6u", "b": 0}),
    ("rppd_w1_l4p35", "rppd", {"w": "1u", "l": "4.35u", "b": 0}),
    ("rppd_w0p5_l40", "rppd", {"w": "0.5u", "l": "40u", "b": 0}),
    ("rppd_w0p5_l48", "rppd", {"w": "0.5u", "l": "48u", "b": 0}),
    ("rppd_w0p5_l47p68", "rppd", {"w": "0.5u", "l": "47.68u", "b": 0}),
    ("rppd_w0p5_l47p65", "rppd", {"w": "0.5u", "l": "47.65u", "b": 0}),
    ("rppd_w0p5_l48p9", "rppd", {"w": "0.5u", "l": "48.9u", "b": 0}),
    ("rppd_w0p5_l48p89", "rppd", {"w": "0.5u", "l": "48.89u", "b": 0}),
    ("rppd_w0p5_l49p25", "rppd", {"w": "0.5u", "l": "49.25u", "b": 0}),
    ("rppd_w0p5_l43p58", "rppd", {"w": "0.5u", "l": "43.58u", "b": 0}),
    ("rppd_w0p5_l43p57", "rppd", {"w": "0.5u", "l": "43.57u", "b": 0}),
    ("rppd_w0p5_l43p99", "rppd", {"w": "0.5u", "l": "43.99u", "b": 0}),
    ("rppd_w0p5_l37p53", "rppd", {"w": "0.5u", "l": "37.53u", "b": 0}),
    ("rppd_w0p5_l24", "rppd", {"w": "0.5u", "l": "24u", "b": 0}),
    ("rppd_w0p5_l19", "rppd", {"w": "0.5u", "l": "19u", "b": 0}),
    ("rppd_w0p5_l11p5", "rppd", {"w": "0.5u", "l": "11.5u", "b": 0}),
    ("rppd_w0p5_l46", "rppd", {"w": "0.5u", "l": "46u", "b": 0}),
    ("rppd_w0p5_l148p8", "rppd", {"w": "0.5u", "l": "148.8u", "b": 0}),
    ("rppd_w1_l13p2", "rppd", {"w": "1u", "l": "13.2u", "b": 0}),
]


def main(path):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("kit_devices")
    for offset, (name, pcell, parameters) in enumerate(DEVICES):
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            sys.exit(f"no PCell {pcell} in SG13_dev")
        cell = layout.create_cell(name)
        cell.copy_tree(variant)
        layout.delete_cell(variant.cell_index())
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(offset * 40000, 0)))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
