# Layout

The leaf cells of vco_core are drawn in Magic by script. Each cell has one Tcl file under layout/
that places the kit's devices at fixed coordinates and paints every wire, tap ring and port itself.
There is no router. `make layout` builds build/layout/NAME.gds (and NAME.mag) for every cell in
DRAWN, together with the LVS reference build/layout/NAME.spice. Only the scripts are committed.

## Flow

- `layout/devices.py` runs the kit's KLayout PCells (SG13_dev) under $PYTHON_EXE and writes the
  devices that Magic cannot draw cleanly into build/layout/kit_devices.gds, one named cell per
  size (npn13G2_nx1, npn13G2_nx3, npn13G2_nx8, rppd_w1_l3p6, rppd_w1_l4p35, rppd_w0p5_l40).
  A new size is one more row in DEVICES.
- `layout/devices.tcl` holds the procs below. A cell script sources it, reads the kit cells,
  loads its top cell, places devices, draws the nets one by one and calls `finish`.
- Magic runs in build/layout, because a path given to `save` becomes part of the cell name.
- build/layout/NAME.spice is build/cells/NAME.spice without the `XCW*` cparasitic lines, which
  estimate the wiring that the drawn cell now has.
- signoff/vco_core.toml (kind analog) lists the drawn cells with `layout = "build/layout/{cell}.gds"`
  and that schematic.

| proc | use |
| --- | --- |
| `read_kit_devices PATH` | reads kit_devices.gds with `gds readonly true`, then turns it off again |
| `generated DEVICE key value ...` | a Magic generator cell (sg13g2::DEVICE), returns its name |
| `place CELL NAME X Y ?ORIENT?` | instance with the cell's origin at X Y |
| `rect LAYER X1 Y1 X2 Y2` | one painted box |
| `wire LAYER WIDTH X1 Y1 X2 Y2` | straight wire centred on its path |
| `vias FROM TO X Y ?W H?` | via stack between metals FROM and TO (6 is TopMetal1), with pads |
| `ptap_ring X1 Y1 X2 Y2 WIDTH` | substrate tap ring on Metal1 |
| `ntap_ring X1 Y1 X2 Y2 WIDTH` | n-well tap ring inside its own n-well |
| `port_label NAME INDEX CLASS LAYER X1 Y1 X2 Y2` | port label on metal in the top cell |
| `finish CELL` | saves the .mag and writes the GDS |

Device origins and terminals, as placed by `place`:

| device | origin | terminals |
| --- | --- | --- |
| npn13G2 (PCell) | centre of the first emitter | C on Metal1 at y 1.01 to 1.25 (1.02 to 1.46 for Nx > 1), B on Metal1 at y -1.26 to -1.02, E on Metal2 at y -0.785 to 0.77; emitter pitch 1.85; pSD ring to x -3.35, y -3.33 to 3.78 |
| rppd (PCell, b 0) | lower left of the body | Metal1 pads 0.3 high, 0.13 below the body and 0.13 above it |
| cap_cmim (generator) | centre | bottom plate on Metal5, 0.6 beyond the MIM; top plate on TopMetal1, 0.2 inside it |
| sg13_hv_pmos (generator, `conn_gates 1 guard 1`) | centre | one gate net, its own n-well tap ring (B), every finger a Metal1 strip with Via1 to Metal2, finger pitch 0.83 for l 0.45 |

The npn13G2 PCell brings its own Activ and pSD ring without contacts, so the cell still needs a
contacted ptap ring. In ring_bias that ring is the cell outline and carries VSS.

## ring_bias

Q1 (Nx 1) and Q2 (Nx 8) sit in one row with their bases down. R1 lies under Q1 and feeds its
emitter on Metal2, R2 runs up the right side, and C1 (20 by 20 um) fills the upper part. ITAIL
runs on Metal3, VBN on a Metal2 trunk at the right that reaches C1's top plate through a via stack
to TopMetal1, VDDA is a 2 um Metal3 rail along the top, and VSS is the Metal1 ring.

| port | layer | place |
| --- | --- | --- |
| ITAIL | Metal3 | x 12.9 to 13.9, y 10 to 16 |
| VBN | Metal2 | x 37 to 38, y 20 to 26 |
| VDDA | Metal3 | rail at y 43 to 45 |
| VSS | Metal1 | ring, bottom edge |

Results of `signoff run signoff/vco_core.toml --only drc,lvs,pex,lock -j 2` on the commit that adds
these notes: DRC finds no error in the kit's deck, LVS matches, pex passes, and ring_bias.area_um2 is
1918.9 (41.6 by 46.0 um). ecl_stage is listed with `layout = ""` until it is drawn, so it is only noted.
`signoff extract signoff/vco_core.toml ring_bias` gives Q2 as one device with nx 8, so an npn13G2
PCell with Nx above 1 matches the schematic's Nx directly.

## Traps

- Magic's gencell cells are written empty when `gds readonly` is still true, because they inherit
  the flag and Magic copies them from a GDS that does not hold them. `read_kit_devices` turns the
  flag off after reading.
- Magic's rppd has no EXTBlock (111/0). The KLayout PCell has it, so rppd comes from there.
- A wire into a via pad must be exactly as wide as the pad, or the step leaves a notch. On
  TopMetal1 the notch rule is 1.64 um (TM1.b), which a 2.0 um wire into a 2.6 um pad broke.
- Magic's own extraction of an npn13G2 finds one emitter, unconnected, with le and we exchanged;
  signoff mends this and keeps the device name.
- Magic's sg13_hv_pmos with nf 24 leaves the sources and drains as 24 separate terminals. The
  cell must strap them on Metal2 itself.
