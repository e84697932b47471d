# Layout

The leaf cells of vco_core are drawn in Magic by script. Each cell has one Tcl file under layout/
that places the kit's devices at fixed coordinates and paints every wire, tap ring and port itself.
There is no router. `make layout` builds build/layout/NAME.gds (and NAME.mag) for every cell in
DRAWN, together with the LVS reference build/layout/NAME.spice. Only the scripts are committed.

## Flow

- `layout/devices.py` runs the kit's KLayout PCells (SG13_dev) under $PYTHON_EXE and writes the
  devices that Magic cannot draw cleanly into build/layout/kit_devices.gds, one named cell per
  size (npn13G2 with 1, 3 and 8 emitters, and each rppd size of the drawn cells).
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
1918.9 (41.6 by 46.0 um).
`signoff extract signoff/vco_core.toml ring_bias` gives Q2 as one device with nx 8, so an npn13G2
PCell with Nx above 1 matches the schematic's Nx directly.

## ecl_stage

The cell is 34.0 by 48.0 um and mirrored about the horizontal line y = 24. The OUTN half (Q1, R1,
M1, C2) lies above that axis and the OUTP half (Q2, R2, M2, C1) below it, each drawn once by the
proc `half` with the mirror as an argument, so both outputs see the same wiring. Q3 is turned by
90 degrees so that its three emitters sit on the axis and its collector strip crosses it. The
three R3 units lie flat to its right, one on the axis and one 2 um either side. Q1 and Q2 sit
9.13 um from the axis with their bases towards it, the caps beside them, and the pMOS shunts with
R1 and R2 at the top and bottom edges under the VDDA rails. The outline is a 1.2 um ptap ring.

- TAIL is a 1.0 um Metal2 spine at x 11.8 to 12.8 from Q1's emitter to Q2's, over the whole
  length of Q3's collector strip with a Via1 bar along it.
- DEGEN leaves Q3's emitters through a Via2 bar onto a Metal3 plate (4.8 um high) that reaches
  the three R3 heads. Their other heads share a 5 um Metal1 bar that runs into the VSS ring.
- Each collector climbs on a 1.6 um Metal3 wire to its output bus, a 1.6 um Metal3 band at 15.1 um
  from the axis that collects the pMOS drains, the load resistor, the cap's top plate (through a
  stack to TopMetal1) and leaves through the right edge.
- The pMOS drain and source stubs are strapped on Metal3 through Via2: drains down to the output
  bus, sources up to the VDDA rail. The gate leaves its Metal2 strap at the end nearest the left
  edge and joins the VBP trunk.
- VDDA is a Metal3 rail at each edge (4.6 um high) and the two are joined by a Metal4 strap at
  x 31.3. A 1 um n-well tap ring around each pMOS meets the rail through five via stacks.
- The cap bottom plates reach the VSS ring on a 2 um Metal5 strap at the right.
- VBP and VBN are 1 um Metal4 trunks at x 2.2 and 3.6 from the bottom edge. VBN comes from Q3's
  base on a 1 um Metal1 wire at the axis.
- INP and INN enter on Metal3 at the height of the output they pair with, so a stage's outputs
  meet the next stage's inputs straight across. Each crosses to the base in the other half on a
  0.5 um Metal2 wire (INP at x 4.6, INN at x 5.5) and reaches the base on Metal3.

| port | layer | box (um) | side |
| --- | --- | --- | --- |
| INP | Metal3 | x 0 to 1.0, y 8.1 to 9.7 | left |
| INN | Metal3 | x 0 to 1.0, y 38.3 to 39.9 | left |
| OUTP | Metal3 | x 33.0 to 34.0, y 8.1 to 9.7 | right |
| OUTN | Metal3 | x 33.0 to 34.0, y 38.3 to 39.9 | right |
| VBN | Metal4 | x 3.1 to 4.1, y 0 to 1.0 | bottom |
| VBP | Metal4 | x 1.7 to 2.7, y 0 to 1.0 | bottom |
| VDDA | Metal3 | x 0 to 34.0, y 43.4 to 48.0 (also y 0 to 4.6) | top and bottom |
| VSS | Metal1 | ring, x 0.05 to 1.15 at y 23 to 25 | left |

Four stages placed side by side join their VDDA rails and VSS rings by abutment, and a bias bus
for VBN and VBP can run along the bottom of the row. Every wire that carries the whole tail current
(1.35 mA at slow) is at least 1 um wide. Narrower are only the HBTs' own strips, the 0.26 um pMOS
finger straps (each carries a thirteenth of its shunt's current) and the via stack on each R3
head (a third of the tail).

`signoff run signoff/vco_core.toml --only drc,lvs,pex -j 2` on commit 56b72e3 finds no DRC error
in the kit's deck, LVS matches, pex passes, and ecl_stage.area_um2 is 1636.9 (the outline plus
the 0.03 um of pSD that Magic writes around the ring). `signoff extract` gives each pMOS as 24
fingers of w 2 um, which the match merges into the schematic's w 48 um with ng 24, and R3 as three
parallel units.
## v2i

v2i is 99.0 by 230.8 um. Its MOS devices are Magic generator cells with gate contacts on one side
only, in seven rows, and the resistor matrix with RB, R7, C1 and C2 forms an eighth band. Between
the rows run nine channels (0 at the bottom). Every source and drain strip runs on Metal2 straight
into the channel on its side of the row, every gate into the channel on the other side, and there
each lands with a Via2 on a Metal3 track of its net. The track plans in the script give each
channel's tracks from bottom to top: nets of the row below sit low and those of the row above high,
so stubs from the two rows never meet. Metal4 columns join a net's tracks across channels. The
script stops with an error if two stubs, tracks or columns of different nets come too close.

| row | devices |
| --- | --- |
| 1, nMOS | code inverters, resistor switches M15 to M18 and M34 to M37, MK7, MS3, MV2, M3/M50 and MCSD/M4 |
| 2 | R1 to R6 in 16 segments, RB, R7; C2 and C1 beside them |
| 3, nMOS | MB2 MB2 MB1 MB2 MB2 (first half), MS2, MK2 |
| 4, nMOS | MB2 MB2 MB1 MB2 MB2 (second half), M11/M12, M32/M33, M5/M6 |
| 5, pMOS, PTAIL well | M9/M10, MCS |
| 6, pMOS, RSUP well | MB3/MB4, the PREF copies M2, M44, M46, M48, M52, M55, MV1, then M51/M1 |
| 7, pMOS, VDDA well | bias code switches, code inverters, MEN, MS1, MK1, MK3 to MK6 |
| 8, pMOS, VDDA well | M7/M8, M14 M13 M14, compensation current M25 to M31 and M38 to M43 |

- Matching. M5/M6 and M9/M10 are each one 16-finger device with the gates in ABBA order and
  a common source. The mirrors M7/M8, M11/M12, M32/M33, M3/M50, MCSD/M4, MB3/MB4 and M51/M1 are
  4-finger ABBA devices. MB1 and MB2 are ten units of four 10 um fingers, two rows of
  MB2 MB2 MB1 MB2 MB2, so both share one centroid. M14 (m 2) is split into two halves on either
  side of M13. Each array has a dummy at either end with every terminal on its rail.
- Resistor matrix. The six control resistors are cut into straight segments of 37.5 to 49.3 um
  (R2 three, R3 two, R5 seven, R6 two, R1 and R4 one), and the segments of each resistor are spread
  over 16 places about the centre, R5 at 1 4 6 9 11 13 16, R2 at 2 8 15, R6 at 3 14, R3 at 5 12,
  R4 at 7 and R1 at 10, with a shorted dummy at each end. The segments of one resistor join in
  series through the channel tracks below (channel 1) and above (channel 2). LVS merges them back
  to the schematic's length.
- Widths. M2 is drawn 0.55 um (0.553 in the schematic) and M48 0.645 um (0.647), within the 1%
  that LVS allows, because the generator's grid is 5 nm.
- Supplies. VDDA is a 2 um Metal3 rail along the top, in channel 8, where M13 and M14 take their
  current, and two Metal4 columns (1.0 um) carry it down to the other channels. ITAIL is a 2 um
  track in channel 8 that leaves on the east edge. VSS tracks end on the west side of the
  contacted ptap ring, which is the cell's outline. Each row has its own contacted tap strip on
  its gate side (ptap in nMOS rows, ntap to the well's net in pMOS rows).
- Capacitors. C2 and C1 have their top plates joined on TopMetal1 and dropped through a via stack
  to the GATE column. C2's bottom plate leaves on a Metal5 tab to the MILLER column, and C1's to a
  VDDA column.

| port | layer | box (um) | edge |
| --- | --- | --- | --- |
| CODE0 | Metal3 | x 0 to 1.2, y 3.6 to 4.0 | west |
| CODE1 | Metal3 | x 0 to 1.2, y 4.4 to 4.8 | west |
| CODE2 | Metal3 | x 0 to 1.2, y 5.2 to 5.6 | west |
| VCTRL | Metal3 | x 0 to 1.2, y 118.78 to 119.18 | west |
| IREF | Metal3 | x 0 to 1.2, y 201.64 to 202.04 | west |
| ITAIL | Metal3 | x 97.76 to 98.96, y 223.605 to 225.605 | east, facing ring_bias |
| VDDA | Metal3 | rail at y 226.005 to 228.005 | top |
| VSS | Metal1 | ring, bottom edge | bottom |

`signoff run signoff/vco_core.toml --only drc,lvs,pex -j 2` on the commit that adds these notes:
DRC finds no error in the kit's deck, LVS matches, pex passes, v2i.area_um2 is 22840 and
v2i.wiring_fF is 1234. `signoff extract signoff/vco_core.toml v2i` matches in a few seconds.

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

## vco_core

vco_core is 554.0 by 128.8 um. layout/vco_core.tcl reads the four leaves from their built GDS
(read only, so they are written back exactly as checked), places them and draws the wiring
between them. v2i lies on its side at the bottom left (turned by 270 degrees), with its inputs
on the bottom edge. swing_replica lies on its side to the right of it (turned by 90 degrees,
ports down), ring_bias sits above the replica, and the ring takes the right end. The picture
doc/vco_core_layout.png is drawn by `make plot` (layout/plot.py) from the GDS of commit 6b4b4b4.

### Ring

The four stages form a folded ring of two rows with a 52 um gap between the columns and a 4 um
gap between the rows. Stage 1 and stage 2 run left to right in the upper row. Stage 3 (mirrored)
and stage 4 (turned by 180 degrees) run right to left in the lower row. Stage 4 is turned so that
the crossed return to stage 1 runs straight, and the inversion becomes a bend in the link from
stage 3 to stage 4, where both wires take the same length.

| link | net | route |
| --- | --- | --- |
| stage 1 to 2 | RING1P/N | column gap: each output climbs to the stage axis, the pair crosses the gap 4 um apart, the port branch leaves from its middle |
| stage 2 to 3 | RING2P/N | right fold: the pair forms at the upper axis and runs down to the lower axis |
| stage 3 to 4 | RING3P/N | column gap: two Metal4 columns 4 um apart, one up and one down, entering the ports 0.4 um off centre |
| stage 4 to 1 | TAPP/TAPN | left fold, the mirror of the right one |

- Every ring wire is 0.46 um, horizontal on Metal3 and vertical on Metal4, with one Via3 at each
  corner.
- Each pair leaves for the block edge on two Metal4 columns 4 um apart. The top edge is as far
  above the upper row's pair (23.5 um over the row base) as the bottom edge is below the lower
  row's link, so the branches are 31.3 um long (RING1's low net 1.5 um longer, since its pair
  crosses the gap 2 um either side of the axis). RING1, RING2 and TAP leave at the top edge,
  RING3 at the bottom edge.
- The fold pairs run 4 um apart between the rows. At 1 um, their 52 um run gave the folds about
  3.5 fF (10%) more than the links in the column gap.
- Every pair was first drawn 1 um apart (3 um for the fold runs). A ring pair's coupling counts
  twice in differential operation, so the pairs were spaced to 4 um, which took the pair coupling
  from 7.7 to 8.6 fF down to 3.0 to 5.1 fF.

The wiring capacitance of each ring net, summed over the coupling capacitors of the pex netlist
(`signoff run signoff/vco_core.toml --only drc,lvs,pex -j 3` on e542c20). The pair coupling is
the part to the other net of the pair, and the differential load is the total plus the pair
coupling once more (grounded wiring plus twice the coupling). Coupling to the other ring nets is
under 0.3 fF a net and is counted as grounded.

| net | total, fF | pair coupling, fF | differential load, fF |
| --- | --- | --- | --- |
| TAPP | 34.35 | 5.06 | 39.41 |
| TAPN | 33.22 | 5.06 | 38.28 |
| RING1P | 31.35 | 2.97 | 34.33 |
| RING1N | 30.67 | 2.97 | 33.64 |
| RING2P | 33.29 | 5.06 | 38.35 |
| RING2N | 34.60 | 5.06 | 39.66 |
| RING3P | 31.45 | 3.43 | 34.87 |
| RING3N | 31.03 | 3.43 | 34.46 |

The differential loads lie between 33.6 and 39.7 fF, with a mean of 36.6 fF, which is the wire
estimate on each output in cells/src/ecl_stage.txt. The folds keep about 5 fF more than the
column-gap links, because their pairs run twice as far. With the pairs 1 um apart (6b4b4b4) the
totals were 35.2 to 36.6 fF and the pair coupling 7.7 to 8.6 fF, so the differential load was
about 44 fF against the former 15 fF estimate. About 24 fF of each net is inside the two stages
it joins (OUTP 18.1 fF and INP 5.9 fF in ecl_stage alone, where INP and INN cross on Metal2
0.9 um apart).

### Bias and supplies

- VBN (upper) and VBP (lower) are 1 um Metal5 buses in the row gap. Each stage drops its Metal4
  bias pins into the gap. Stage 3, mirrored, has its pins at the bottom, so Metal4 runs up along
  its own trunks to the buses. The buses run on over the right fold, so both folds cross them.
- VBP comes from swing_replica and VBN from both swing_replica and ring_bias, on Metal5 tracks
  along the bottom and across above the replica, up a Metal5 column left of the ring. VBN leaves
  at the top edge on Metal4 above ring_bias's own VBN trunk.
- IZTC joins v2i's IREF and swing_replica's IREF on a Metal5 track along the bottom.
- VDDA: the stage rails (Metal3, 4.6 um) are bridged across the gaps; the two rails at the row
  gap form one 13.2 um band. The upper rails join the block rail, 7.6 um of Metal3 under the top
  edge. A 3 um Metal4 strap on each side of the ring ties the three rail levels with 54, 150 and
  54 Via3 cuts. v2i, swing_replica and ring_bias reach the block rail on Metal3 (2 um or wider).
  The VDDA port is an 8 um Metal3 tab from the rail to the top edge.
- VSS: Metal2 straps lie over the stage rings at each row edge (1.2 um at the outer edges,
  6.4 um across the row gap), with 78 Via1 cuts on each side of each stage. A 3 um Metal2 strap
  on each side of the ring takes them down to a 1.5 um Metal2 bar over the guard ring (353 Via1
  cuts), which is the VSS port. v2i, swing_replica and ring_bias reach the guard ring through an
  8.5 um Metal1 plate along the bottom, which ends under the left strap with 73 Via1 cuts.
- The guard ring is a 1.5 um contacted ptap ring at the outline.

With the kit's ratings (Metal1 1 mA/um, Metal2 to Metal4 2 mA/um, 0.4 mA per cut), a stage's
1.35 mA at slow needs 0.7 um of Metal2 to Metal4 and four cuts. The narrowest supply paths are
the 1.2 um VSS straps (2.4 mA, which carry at most half a row), the side straps (6 mA each, for
2.7 mA each) and the VDDA port tab (16 mA, for the block's 7 mA).

| port | layer | box (um) | edge |
| --- | --- | --- | --- |
| VCTRL | Metal3 | x 114.425 to 114.825 | bottom |
| CODE0 | Metal3 | x 229.605 to 230.005 | bottom |
| CODE1 | Metal3 | x 228.805 to 229.205 | bottom |
| CODE2 | Metal3 | x 228.005 to 228.405 | bottom |
| IZTC | Metal3 | x 31.565 to 31.965 | bottom |
| ITAILV | Metal4 | x 8.5 to 9.5 | top |
| ITAILR | Metal4 | x 250.9 to 251.9 | top |
| TAPP | Metal4 | x 411.77 to 412.23 | top |
| TAPN | Metal4 | x 415.77 to 416.23 | top |
| RING1P | Metal4 | x 476.77 to 477.23 | top |
| RING1N | Metal4 | x 480.77 to 481.23 | top |
| RING2P | Metal4 | x 541.77 to 542.23 | top |
| RING2N | Metal4 | x 545.77 to 546.23 | top |
| RING3P | Metal4 | x 480.77 to 481.23 | bottom |
| RING3N | Metal4 | x 476.77 to 477.23 | bottom |
| VBN | Metal4 | x 275.0 to 276.0 | top |
| VDDA | Metal3 | x 398.5 to 406.5 | top |
| VSS | Metal2 | x 406.5 to 551.5, y 0 to 1.5 | bottom |

The labels are 1 um deep from the edge (0 to 1.0 at the bottom, 127.8 to 128.8 at the top).

The LVS reference build/layout/vco_core.spice is spice/vco_core.spice followed by the stripped
netlists of the four leaves. `signoff extract signoff/vco_core.toml vco_core` matches in about
6 s. `signoff run signoff/vco_core.toml --only drc,lvs,pex -j 2` on commit 6b4b4b4 finds no DRC
error in the kit's deck, LVS matches, pex passes, vco_core.area_um2 is 71396 and
vco_core.wiring_fF is 2413.

Traps met in this block:

- Magic warns that npn13G2_nx1, rppd_w1_l3p6, rppd_w1_l4p35 and cap_cmim_BDELUJ already exist
  when the second leaf is read. They are the same cells (a generator cell's name follows its
  parameters), so the warning is harmless, but a leaf with a different cell under a shared name
  would silently take the first one.
- `wire` extends both ends by half its width, so the port wires first ran up to 0.5 um beyond
  the block edge (the GDS box was 129.3 um high). Wires that end on the edge stop half a width
  short, or are drawn with `rect`.
- The Metal1 plate to the guard ring started 0.05 um inside the ring's Metal1 and left two
  M1.b notches. It now starts on the ring's own edge.
- Two crossing columns with both Metal3 stubs at the port centres would overlap. Entering the
  ports 0.4 um above and below the centre keeps the stubs 0.34 um apart.
- A fold whose branch column differs from its run column needs a Via3 at both on the upper
  axis. Leaving one out opened TAP and RING2, which LVS reported as unmatched nets.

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
- Magic's sg13_hv_pmos with `conn_gates 1` straps the gates on Metal2 only 0.105 um from the
  source and drain stubs, which breaks M2.b (0.21 um). `viasrc 80 viadrn 80` shortens the stubs
  to 1.57 um and clears it. The stubs are then boxed in by the gate straps, so they are strapped
  on Metal3.
- Its n-well ring is 0.16 um of Metal1, too narrow for Via1, and any Metal1 added to it makes the
  ring a wide line, so M1.e (0.22 um beside a wide line) fails against the gate strap. ecl_stage
  draws its own 1 um ntap ring around the generator's, in the same n-well, and ties that to VDDA.
- A via painted at the 0.19 um cut size is written without its cut, and DRC does not notice.
  Magic wants the 0.26 um contact area (as `vias` draws it) and writes the 0.19 um cut inside it.
  v2i first extracted 585 nets, with every stub apart from its track.
- `load NAME` reads an old build/layout/NAME.mag if one is there, and the script then places every
  device a second time on top of the old ones. The Makefile removes the .mag before Magic runs.
- Two generator cells must not abut: separate devices in a row keep at least 0.6 um between
  their diffusions, or a dummy's rail diffusion merges with its neighbour's drain.

## First run of the extracted block

The vco bench was run once with the assembled block extracted and its neighbours (sensor, d2s,
divider load) on the schematic, at tt (`signoff sim signoff/vco_core.toml vco --corner tt
--samples 0`, with the bench's cell list naming vco_core, on the cells of d44394d). It captured
code 3, as on the schematic, and gave these figures before it passed its 30-minute time-out in the
drift and pushing points, whose DC starts failed on the extracted netlist:

| figure at tt, code 3 | schematic (eb57e33) | extracted block | ratio |
|---|---|---|---|
| f(0.6 V) | 1.347 GHz | 1.147 GHz | 0.85 |
| f(1.2 V) | 2.188 GHz | 1.893 GHz | 0.87 |
| f(1.8 V) | 3.070 GHz | 2.620 GHz | 0.85 |
| KVCO at 2.5 GHz | 1.511 GHz/V | 1.145 GHz/V | 0.76 |
| VCTRL at 2.5 GHz | 1.40 V | 1.701 V | |

The drawn ring runs at 0.85 of the schematic with its 15 fF wire estimates, because each ring
net carries about 36 fF of wiring, 24 fF of it inside the two stages that it joins. KVCO falls
further because 2.5 GHz moves up the curve to 1.70 V, where it flattens. With the extracted
block, range_high (2.8 GHz at 1.8 V) and kvco_typical would both be missed at tt, so M, Rm and
Icomp must be refit (and the ring top raised) before signoff/atrevo.toml takes the layout key.
The slow and fast corners were not run on the extracted block.

### Names on the flat block

Once a configuration lists vco_core with its layout, signoff's netlist holds the block as one
flat subcircuit, and every bench that holds it takes its probes, guesses, initial conditions and
noise groups through one mapping (benches/drawn.py). It tells the netlist by its subcircuits. A
netlist with the four cells, or with a vco_core that instantiates them, keeps the schematic's
names. One whose vco_core holds no cell is flat, and there a cell's net joins the cell's instance
with an underscore (xvco.xv2i.x is xvco.xv2i_x, xpll.xvco.xstage3.tail is xpll.xvco.xstage3_tail
in the loop). The kit devices keep their own inner nodes (xvco.xstage1_xq1.t). A netlist that
cannot be read, has an unclosed subcircuit, or holds neither vco_core nor its four cells stops
the bench.

The noise groups of the jitter estimate have no counterpart on the flat block. In ngspice's noise
output the HBTs keep their cell (onoise_q.xvco.xreplica_xq1.qnpn13g2), but every MOS, rppd and
MIM capacitor is renumbered (onoise_n.xvco.x12.nr1), so a group such as .xvco.xv2i. or
.xvco.xreplica. would find the HBTs alone and miss the V2I's MOS and the replica's resistors. On
the flat block the estimate stops with that reason before its first run (the names are from the
estimate's bias deck, run by hand at tt on the flat netlist with self-heating off). Groups
outside the block (.xsensor_bias., .xcp.) are kept.

### Start of the flat block

From the schematic's guesses the operating point of the flat block fails at 27 C. In one op deck
of the vco bench at tt, code 3 and 1.2 V (run by hand), gmin and source stepping and then the transient op failed
after 132 s of CPU with every node at NaN. The first warnings are the swing replica's rppd
(senseref, shiftref, amptail) beyond their vmax, and the HBT temperature limiter then receives
NaN, so Newton runs off in the replica and the self-heating nodes follow. Every guessed net
exists on the flat block. The former mapping also renamed the kit devices' inner nodes when a
solved state came back as nodesets (xvco.xstage1_xq1_t, xvco.x9_dt), and ngspice warned and
ignored them, which dropped the block's self-heating and resistor temperature nodes from every
start from a solved state. The mapping now renames only names below the seven cell instances.

With self-heating off in every HBT (selft=0) the same point solved in 16 s, and the op with
self-heating from its state in 1.7 s. A solved state at another VCTRL is no sure start. At tt
the state of 0.6 V started 1.2 and 1.8 V, but failed at 0.96 and 1.70 V in ptat_bias's HBTs,
which cost 3.2 CPU-minutes in the tt run of 4b639c0. On the flat block every point of the vco
bench therefore starts from its own cool operating point, at every temperature, and a moved VDDA
from the state at its VCTRL. No session on the flat block starts from the guesses. The v2i bench
does the same for each code of its AC sweeps and its code table, because at tt the op of code 2
from the state of code 1 went on to the transient op. The schematic keeps its own path, and its
decks are unchanged.

The loop bench's bias point (the vco bench's deck at the settled VCTRL, whose bias nets replace
those of the saved whole-loop state) takes the same path on the flat block: a cool op, then the op
from its state, each its own pass. Only the decks' shape is tested (tests of the loop bench's
passes); no loop run has been made on the flat block yet.

### vco bench at three corners

`signoff sim signoff/scratch_drawn.toml vco --corner C --samples 0`, with a scratch copy of
signoff/atrevo.toml that lists vco_core with its layout and names it in the vco bench's cells in
place of v2i, ring_bias, swing_replica and ecl_stage. The schematic's figures are those of the
README's vco bench table (67f9071), and its f(1.2 V) at tt is from eb57e33.

| figure | tt 27 C | slow 125 C | fast -40 C |
|---|---|---|---|
| captured code, schematic and flat block | 3, 3 | 5, 5 | 1, 1 |
| f(0.6 V), GHz, schematic and flat block | 1.347, 1.147 | 1.401, 1.251 | 1.627, 1.344 |
| f(1.2 V), GHz, schematic and flat block | 2.188, 1.893 | not in the table, 2.057 | not in the table, 1.657 |
| f(1.8 V), GHz, schematic and flat block | 3.070, 2.620 | 3.102, 2.709 | 2.861, 2.393 |
| KVCO at 2.5 GHz, GHz/V, schematic and flat block | 1.511, 1.146 | 1.337, 1.050 | 1.554, none (2.5 GHz above the curve) |
| VCTRL at 2.5 GHz on the flat block, V | 1.701 | 1.607 | none |
| drift, worst f(0.6 V) and f(1.8 V), GHz | 1.170, 2.514 | 1.292, 2.362 | 1.344, 2.326 |
| pushing, GHz/V | 0.017 | 0.105 | none (no 2.5 GHz point) |
| commit | 4b639c0 | 2c61f7c | 05a2f7e |
| CPU minutes, corner and temperature ends | 21.2 | 26.7 | 13.9 |
| wall minutes | 12.9 | 23.3 | 10.9 |

The temperature ends on the flat block gave code 3, f(0.6 V) 1.177, f(1.8 V) 2.756 GHz and KVCO
1.277 GHz/V at tt -40 C, code 4, 1.239, 2.765 GHz and 1.145 GHz/V at tt 125 C, code 4, 1.132, 2.692
GHz and 1.109 GHz/V at slow -40 C, and code 2, 1.240 and 2.442 GHz at fast 125 C, where 2.5 GHz
again lies above the curve. The tt run was made before every point started from its own cool
operating point, and of its corner's 10.6 CPU-minutes 3.2 went to the starts from the state of 0.6 V
that failed. The slow corner's own run took about 23 minutes of its 30-minute time-out, because each
transient on the flat block takes some 70 s at 125 C against 20 to 25 s at tt, and its curve and
target searches need some 20 points.

The ring runs at 0.83 to 0.89 of the schematic in frequency, and KVCO falls to 0.76 and 0.79 of it
at tt and slow. range_high is missed at every corner, kvco and kvco_typical at tt and slow, and at
fast the curve of code 1 ends at 2.393 GHz, so the loop could not lock at 2.5 GHz there. The
design review found the same (Review of the sixth landing, R30). These figures are the starting
point for the ring's re-centring, and no circuit was changed for them.

With the ring pairs 4 um apart, C1 and C2 at 60 fF and the wire estimate at the drawn block's
36.6 fF, the flat block gives f(0.6 V) 1.423, 1.524 and 1.671 GHz, f(1.8 V) 3.146, 3.227 and
2.895 GHz and KVCO 1.488, 1.372 and 1.465 GHz/V at tt, slow and fast (e542c20 and 75f20c0, the
corner temperature alone), 1.03 to 1.09 of the schematic in frequency. The runs and the ratios
before and after are in the ring oscillator core notes (Re-centring on the drawn wiring).

## Sign-off configuration

signoff/vco_core.toml (kind analog) lists the four cells and the assembled block with their
layouts, and checks each for DRC, LVS and extraction. Its row is the V2I's code table, judged by
the v2i bench on the flat extracted block (`cell = "vco_core"`). The bench's cells name vco_core
in place of its four leaves, so the deck holds the block's own wiring, with ptat_bias, the d2s
converters and the divider stage on the schematic beside it. Before that the bench named the four
leaves, so its deck held the schematic top with extracted leaves, and its AC deck of code 1 at tt
failed its operating point. The vco bench was the first choice of bench for the row, but on the
extracted cells its DC starts failed and it passed its 30-minute time-out. The configuration's
fault leaves the tail via of ecl_stage out of the script, which LVS catches.

On the flat block the row is met at every corner (`signoff sim signoff/vco_core.toml v2i --corner
C` on 05a2f7e). The schematic's figures are the PLL's v2i bench on 9e9d541 (README).

| figure | tt | slow | fast | schematic tt, slow, fast |
|---|---|---|---|---|
| code table error, % (at most 5) | 1.607 | 1.977 | 1.158 | 1.62, 1.98, 1.19 |
| tail current, codes 1 to 6, uA | 168.9 to 398.7 | 150.5 to 353.9 | 189.4 to 449.1 | |
| bandwidth at code 1 and code 6, MHz | 45.8, 73.1 | 27.5, 48.2 | 72.0, 99.4 | 49.0 at slow code 1 the lowest |
| peaking, dB | 0.00 | 0.00 | 0.00 | 0.88 at most |
| CPU s, wall s | 75.6, 92.5 | 230.7, 271.6 | 64.6, 77.8 | |

The bandwidth at slow code 1, 27.5 MHz, is below the 30 MHz of the PLL's v2i_bandwidth row, which
this configuration does not judge, so that row would be missed at slow once signoff/atrevo.toml
takes the layout key. Its cause has not been looked for yet.

In `signoff run signoff/vco_core.toml` on 05a2f7e (205 s wall, 5.6 CPU-minutes) DRC, LVS,
extraction and the fault pass, and the row, at worst 1.977 % (slow), still fails, because
ptat_bias, d2s and div2_hbt in the bench's cells have no layout. The row therefore stays on the
pending list with that reason, and its schematic item, under which nothing fails now, leaves it.

A revision of the benches that maps every probe, guess and noise group onto the flat block and
starts the extracted ring from its cool operating point (8c7a608, a revision that was not merged
and has been dropped, since its loop and model runs were not made) gave these further figures at tt with the extracted block, each against the schematic:

| figure at tt | schematic | extracted block |
|---|---|---|
| -40 C: code, f(0.6 V), f(1.8 V), KVCO | 3, 1.386, 3.249 GHz, 1.703 GHz/V | 3, 1.177, 2.756 GHz, 1.277 GHz/V |
| V2I bandwidth, code 1 and code 6 | 77.9, 103.8 MHz | 45.8, 73.1 MHz |
| V2I code table error | 1.62 % | 1.61 % |
| spur: VCTRL, KVCO, ripple, sideband | 1.40 V, 1.511 GHz/V, 8.0 uV, -82.2 dBc | 1.70 V, 1.145 GHz/V, 14.3 uV, -79.6 dBc |
| divider: count, smallest swing | | every FB period 32 cycles, 378 mV |

Every operating point of the extracted ring at 27 C failed from the schematic's guesses, at about
3 minutes of CPU each, while with the HBTs' self-heating off the same point solved in about 5 s.
The loop and model benches were not run on the extracted block.
