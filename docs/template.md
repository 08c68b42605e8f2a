# The row template and the routed-block flow

The numbers live in `ucharge/geometry/template.py` (one source for the cells, the LEF, the
tiler and the block); this page says what they mean and what follows from them.

## The row
- Row height 4.07 um, site `ucharge_hv` 0.48 um wide (CLASS CORE, SYMMETRY Y); rows
  mirror top-bottom and share the rail on their common edge.
- met1 on a 0.37 um pitch, offset 0.185 um: 11 tracks per row, track 0 and track 10 under
  the rails. VGND (bottom) and VPWR (top, the DC n-well bias) are met1 rails 0.48 um wide,
  centred on the row edges, over 0.24 um li1 rails.
- Cell pins are on li1 (A, AB, Y, YB); the power-clock pins CK and PULSE are vertical
  met1 pins; logic cells carry no ties (the separate `tap` cell ties n-well and
  substrate).
- met2 routing pitch 0.48 um (vertical).

## Power clocks: eight met2 tracks, straps by abutment, drawn again as special nets
The four power clocks and their PULSE phases run on eight contiguous met2 tracks, 0.18 um
wide, on met1 tracks 1..8 (PULSE0..3 low, over the n devices they gate; CK0..3 high),
never on the rails. Every cell, the tap included, draws all eight tracks across its whole
width, so **straps form by abutment**: a row must have no gaps (scripted placement, or
fill cells). A cell has no connection to any track: it is phase-free. The tiler puts a
cell on phase k by dropping a via1 pair where the cell's met1 CK pin crosses track CKk
(and its PULSE pin crosses PULSEk), at the x the cell gives (`Cell.clock_taps`).

The via1 pair (`M1M2_PAIR` in the technology LEF) is two 0.15 um cuts 0.17 um apart
along the track, with met1 and met2 pads 0.64 x 0.26 um: 0.085 um of metal past the cuts
along the track and 0.055 um across it (via.4a/5a, m2.4/5), so `template.VIA_PAIR_W` is 0.64 um.
A 0.58 um pad would leave 0.055 um on all four sides and Magic flags via.5a and met2.5 at
its corners; the LEF derives the pair from the rule table. The 0.26 um met2 pad on a 0.18 um track keeps
0.15 um from the neighbouring track (0.37 - 0.13 - 0.09).

In a block DEF the same straps are **also given as pre-routed SPECIALNETS**: a met2 wire
0.18 um wide on each track across the row, plus the via1 pairs at each cell's clock tap
on its phase's track, and the rails as FOLLOWPIN wires. The router therefore sees the
power clocks as fixed wiring and never routes them; the cell LEFs also carry the eight
tracks as met2 OBS. The merged GDS holds both the cells' tracks and the DEF's copy, which
coincide.

**In simulation the tracks are ports, tied as a row ties them.** A lone cell's eight
tracks touch nothing: extracted as they are, they are floating nodes (ngspice reports a
singular matrix and only its transient-op fallback gets going). The extraction for
simulation (`signoff.lvs.label_tracks`, then Magic with R and C) therefore labels each
track, so the netlist has eight more ports, CK0..CK3 and PULSE0..PULSE3, and every bench
must connect them (`sim.netlist.instance` refuses an unconnected port): the chain bench
ties track CKk and PULSEk to the sources of phase k, exactly as a row's straps do; the
single-cell benches (characterisation, the independent bench) drive the cell's own
tracks (CK0, PULSE0) with its CK and PULSE and hold the other six at 0 V, a quiet
neighbour as a Liberty table assumes. The tracks are ports rather than tied inside the
extraction because a bench then says which source each track hangs on, and the same
netlist serves both. The cell's share of its own tracks shows in the Liberty figures:
C(CK) grows by about 2 fF (the track and its coupling to the quiet neighbours), C(PULSE)
by about 1.4 fF. Cell LVS and the LEF use the unlabelled cell (the tracks are OBS).

**CK is a clock to OpenSTA and a pre-drawn wire to the router**: the LEF pin CK is
`USE CLOCK`; the nets CK0..CK3 exist only as special nets (never in the DEF's NETS, so
neither router touches them); the SDC creates one clock per CKk port.

## What the template means for routing
- Inside a row, met2 is taken by the clock band from 0.465 to 3.235 um. A via1 can land
  only on met1 track 9 (y = 3.515 um), with its met2 pad long in x (0.32 x 0.26 um):
  0.15 um from the last track and 0.185 um from the VPWR rail. Below the band there is no
  such place: a via1 clear of track 1 would put its met1 pad into the VGND rail. So a net that leaves a cell climbs li1 or met1 to track 9,
  goes up through via1 and via2 (met3 track at the row edge) and crosses on met3/met4.
- The router's own via1 has its met2 pad long in y and does not fit at track 9 (0.12 um
  from the track); with it OpenROAD never leaves the row and ends with shorts through the
  CK/PULSE pins. The flow sets the default vias to the pads long in x
  (`detailed_route_set_default_via`, `lef.DEFAULT_VIAS`); then the 8-stage block routes
  with no violation in about 2 s.
- met1 cannot cross an eel_buf: its CK and PULSE pins span tracks 1..9 between them.
  Neighbouring pins route on met1 where no pin lies between them (Y to the next A);
  the others go over on met3.
- The block's die keeps 0.74 um above and below the row; those margins stand for the
  neighbouring rows of a macro and carry routing blockages (li1, met1 past the rails; met2
  from the mirror image of the clock band on), so the block routes as a row inside a
  macro would. Magic gets the routed DEF without the blockages (it would write them as
  fill-block layers).

## Technology LEF (`views/lef/ucharge_tech.lef`)
Units 1000 per um, manufacturing grid 0.005 um. Routing layers li1 (vertical, 0.48 pitch),
met1 (horizontal, 0.37 pitch, offset 0.185), met2 (vertical, 0.48), met3 (horizontal,
0.74), met4 (vertical, 0.96); cut layers mcon, via, via2, via3. Widths, spacings,
enclosures of li1..met2 and mcon/via are the rule table's relaxed column
(`ucharge/rules/rules.yaml`); met3, met4, via2, via3 (not drawn by the library) use the
kit's Magic rules (m3.1/2, via2.1a/2/4/4a, m3.4, via3.1/2/4/5, m4.1/2/3). Sheet and
cut resistances and area/fringe capacitances are SKY130's nominal figures. Single-cut
vias are named by the long direction of the lower and upper pad (`M1M2_XY`: met1 pad long
in x, met2 pad long in y). OpenROAD warns that it skips the two-value cut ENCLOSURE rules
(LEF58 without CUTCLASS); the vias it uses are the fixed ones of the LEF, and the merged
GDS is checked by Magic and KLayout.

Cell LEFs (`views/lef/<cell>.lef`) come from the Cell objects and the cell GDS: MACRO,
CLASS CORE, SITE, SYMMETRY X Y, pins with DIRECTION, USE and shapes, OBS = the eight
met2 tracks and every drawn li1/met1/met2 shape that touches no pin of its layer.
`python -m ucharge.views.lef` regenerates them; `--check` compares with the committed
files. Tests also read them back through OpenROAD and compare every pin shape with the
cell GDS's pin shapes (datatype 16, named by their labels).

## Timing of a block
`ucharge/flow/sdc.py` writes the SDC from spec.yaml `phase_sdc`: clocks CK0..CK3 on their
ports (period 40 ns, rise at i*T/4 + T/8, fall half a period later), clock transition,
early/late derates for cells and nets, max transition/capacitance/fanout on the design,
and port delays. A block input declared for phase k (`(* phase = k *) input A;` in the
block Verilog) is launched by CK(k), the phase before its receiver: input delay after the
rise of CK(k). A block output driven on phase k is captured by CK(k+1), the phase after
its driver: output delay before the rise of CK(k+1). PULSE ports are untimed (false
path). The SDC test reads the SDC back through OpenSTA (clock objects, and OpenSTA's own
write_sdc of its state) and compares with spec.yaml.

The phase rule (`ucharge/flow/phase_rule.py`) checks the block Verilog: a gate on CK(k)
is fed only by gates on CK(k-1 mod 4) or by a block input declared for phase k-1, and
its PULSE is PULSE(k).

Corners of routed blocks (`ucharge/flow/corners.py`): tt_025C_3v30 with nominal RC
(Magic `ngspice()`, OpenRCX `rules.openrcx.sky130A.nom.calibre`), ss_100C_3v30 with max
RC (`ngspice(hrhc)`, `rules.openrcx.sky130A.max.calibre`); compared with spec.yaml by a
test. The block flow extracts SPEF with OpenRCX per corner and runs OpenSTA on it.

## The block flow
`python -m ucharge.flow.run [rundir]` (default `build/flow/block`; `make block` runs it):
cells from source; LEF; an 8-stage eel_buf chain (stage s on CK(s mod 4)/PULSE(s mod 4),
taps at both ends and after every second stage) as Verilog, SPICE of the hand schematics
and DEF; phase rule; OpenROAD global and detailed routing (li1..met4); Magic merge (cell
GDS kept as drawn, top pins as port labels with pin shapes); Magic and KLayout DRC and
netgen LVS (flat) on the merged GDS; OpenRCX and OpenSTA at tt and ss. It writes
`summary.md` and `result.json` in the run folder.
