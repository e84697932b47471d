# Layout

The leaf cells of vco_core are drawn in Magic by script. Each cell has one Tcl file under layout/
that places the kit's devices at fixed coordinates and paints every wire, tap ring and port itself.
There is no router. `make layout` builds build/layout/NAME.gds (and NAME.mag) for every cell in
DRAWN, together with the LVS reference build/layout/NAME.spice. Only the scripts are committed.

## Flow

- `layout/devices.py` runs the kit's KLayout PCells (SG13_dev) under $PYTHON_EXE and writes the
  devices that Magic cannot draw cleanly into build/layout/kit_devices.gds, one named cell per
  size (npn13G2_nx1, npn13G2_nx3, npn13G2_nx8, rppd_w1_l3p6, rppd_w1_l4p35, rppd_w1_l13p2,
  rppd_w0p5_l11p5, rppd_w0p5_l40, rppd_w0p5_l46, rppd_w0p5_l148p8).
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

## swing_replica

The cell is 51.0 by 159.0 um. Its height is set by R1 and R12 (0.5 by 148.8 um), which lie as
straight bodies. The left part holds the resistor array, and the right part stacks the amplifier
and reference devices from the bottom, the two MIMs, and the replica half stage at the top.
The ptap ring is the cell outline and carries VSS.

Placement:

- The resistor array has six vertical columns at 1.5 um pitch, mirrored about x 7.0. From the
  left: dummies, R8 under R9, R12, R1, R10 under R11, dummies. R8 and R10 sit low (y 5.0) with
  R9 and R11 above them (y 18.1), so both sense nodes are the joints at y 17.3. The outer
  columns are the same two sizes, shorted to VSS, so every matched body sees the same neighbours.
  LVS drops them.
- Q4 and Q5 share one row (y 9.0) at the foot of the array, in the same orientation. M7 and M8
  (y 8.0) and M6 follow to the right.
- M2 and M3 are one row of ten 5 um fingers (y 22.5): dummy, A A B B B B A A, dummy, with A
  the M2 side. The two drains of each side (strips 2 and 8 for A, 4 and 6 for B) sit at the same
  distance from the centre, so the pair is common-centroid. M4 and M5 are the same row in
  pMOS (y 36.0) on the same axis (x 27.0). Each dummy gate is tied to its outer strip, the source.
- C1 (20 by 20 um) and C2 (16.3 by 16.3 um) are centred at x 30 (y 55 and 80).
- Q2 and Q1 stack at x 20 (y 100 and 110), with R3 beside Q2, R4 to R6 in one column at x 28,
  and M1 (eight fingers) at x 38.

Nets:

- VSS is the Metal1 ring, a Metal1 spine at x 12.2 to 13.0 beside the array, and Metal1 arms
  to the dummies, R9, R11, R7, R3 and the guard rings of the nMOS devices.
- VDDA is a Metal3 rail along the top and a 1 um Metal4 trunk at x 48.5. Metal4 taps reach the
  collectors of Q4 and Q5 and the base of Q1, Metal3 buses the pMOS sources, and Metal5 straps
  the bottom plates of C1 and C2. R1 and R4 reach the rail directly.
- The lower ends of R8, R12, R1 and R10 run on four Metal3 levels under the bipolar row
  (y 1.8, 2.6, 3.4 and 4.2) to Q4's emitter, Q4's base, Q5's base and Q5's emitter.
- VREFSW continues from y 3.4 to M8's drain, then up a Metal2 track at x 46.6 to C2's top
  plate on TopMetal1.
- SENSEREP and SENSEREF leave the joints on Metal3 and Metal2, rise beside the array and feed
  two Metal3 gate buses above the nMOS row (y 26.6 and 27.5).
- Each MOS row has three Metal3 buses across its fingers (source, A drain, B drain), reached by
  Via2 on the finger strips. MIRROR joins the nMOS and pMOS A drains and the pMOS gate bus on a
  Metal2 track at x 44.0. VBP joins the B drains on a Metal2 track at x 45.2 that continues to
  C1's top plate (TopMetal1 at y 55) and M1's gate bar (y 114.5).
- VREP runs from R12's top on Metal2 down x 14.0 to a Metal3 bus at y 107.9, which takes R6,
  Q1's collector and M1's drains.

| port | layer | place | edge |
| --- | --- | --- | --- |
| IREF | Metal3 | x 49.8 to 51.0, y 12.27 to 12.73 | right |
| VBP | Metal3 | x 49.8 to 51.0, y 41.77 to 42.23 | right |
| VREFSW | Metal2 | x 49.8 to 51.0, y 65.77 to 66.23 | right |
| VBN | Metal3 | x 49.8 to 51.0, y 96.27 to 96.73 | right |
| VDDA | Metal3 | rail at y 155 to 157 | top |
| VSS | Metal1 | ring, bottom edge | bottom |

VBN and VBP both leave on the right edge, where the ring stages will sit.

On commit beb2956, `signoff extract signoff/vco_core.toml swing_replica` matches, and
`signoff run signoff/vco_core.toml --only drc,lvs,pex -j 2` finds no DRC error in the kit's deck,
passes LVS and pex, and gives swing_replica.area_um2 as 8121.6.

Traps met in this cell:

- `vias` draws a 1 um cut by default, so its pads are 1.2 um. Four such stacks side by side
  shorted the lower array nets together. Every stack here passes 0.26 0.26.
- `load` picks up the .mag of an earlier run and the script paints over it, so a moved shape
  stays in the old place too. The script deletes its .mag before loading.
- The MOS generator with `botc 0` (no bottom gate contact) moves the guard ring too close to the
  gate ends (pSD.i, pSD.j). Both contacts are kept, and the sources and drains are reached by
  Via2 inside the fingers.
- With `conn_gates 1`, the gate bar on Metal2 ends 0.105 um from the finger strips (M2.b). M1
  is drawn with `viasrc 70 viadrn 70`, which shortens the strips.
- Two stacked rppd bodies 0.18 um apart break EXTB.b (0.31). The upper body starts 1.6 um above
  the lower one's end.
- Two npn13G2 cells at 7.0 um pitch leave their pSD rings 0.3 um apart (pSD.b). Filling the gap
  with pSD breaks Act.b instead, so Q5 sits at 7.1 um pitch.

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
