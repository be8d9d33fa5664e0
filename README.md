# Ammlay

Ammlay is a Rust library of layout primitives for the IHP SG13G2 process, with an array compiler that tiles unit devices and writes their netlists. Its first product is a tunable first-order all-pass section for a receiver group-delay equalizer, built on the kit's 3.3 V thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos) and cap_cmim.

Every layout is drawn by the crate from placement data, and the netlister writes SPICE from the same data. No kit PCell, macro or cell is copied or instantiated.

## Commands

You need a machine with the ihp-sg13g2 kit under `PDK_ROOT`, Rust 1.95, Python 3, ngspice, Magic, Netgen, KLayout and `signoff` on the PATH. Both commands below do their own set-up (a Python environment in `.venv` and the crates) on a fresh machine.

| Command | What it does |
|---|---|
| `make signoff` | builds every layout and netlist from source into `build/`, then runs `signoff run` on the tiles, on the size sweep and on the section |
| `make test` | runs the Rust unit and command-line tests and the Python tests |

`signoff` is a required tool. It is the project's sign-off, and a configuration is signed off only when the last line of its run reads `SIGNOFF PASS`. A run that ends `SIGNOFF OPEN` has failed only on rows listed in `signoff/pending`, which CI prints. Nothing else signs a design off.

Further targets are `make build` (layouts and netlists only), `make lef` (copies the built abstracts over the committed ones in `lef/`, which signoff compares with every new build), `make bench-gen` (the generator benchmark against the kit's KLayout PCells, reported in `doc/bench-gen.md`) and `make clean`.

## Building cells

    target/release/ammlay build NAME... --out build/ [--w UM] [--l UM] [--fingers N] [--sizes FILE] [--kit ihp-sg13g2]

A cell name is `DEVICE_ROWSxCOLUMNS`, where DEVICE is `nmos` (sg13_hv_nmos) or `pmos` (sg13_hv_pmos). A name may also carry the unit's sizes, as in `nmos_3x2_w12_l2_nf2`, with `p` for the decimal point (`l0p45` is 0.45 um), and it may end in `_ring` for the array inside its guard ring, as in `nmos_2x3_ring` or `pmos_3x2_w12_l2_nf2_ring`. Sizes in the name take precedence over the options. The sizes apply to one unit: W is its width over all fingers, and W per finger must be a whole number of 5 nm grid steps. The defaults are W = 2 um, L = 0.5 um and two fingers. The command writes `build/gds/NAME.gds`, `build/netlist/NAME.spice` and the LEF abstract `build/lef/NAME.lef`, and writes nothing at all when any name or size is refused.

| Input | Refused when |
|---|---|
| L | below 0.45 um for nmos (Gat.a3) or 0.40 um for pmos (Gat.a4), above 10 um (L.max), or off the 5 nm grid |
| W | below 0.30 um per finger (the kit's minimum), above 20 um per finger (Wfinger.max) or 2000 um in all (W.max), or off the grid per finger |
| fingers | zero, or above 100 (NG.max) |
| rows, columns | zero, above 256 (rows.max, columns.max), or not a number |
| device | not nmos or pmos |
| ring field | given twice, followed by another field, or spelt otherwise than `ring` |
| kit | anything but ihp-sg13g2 |

These bounds keep every coordinate of a cell within 1 m of its origin (xy.max), well inside the 32-bit coordinates of GDS. The build checks every coordinate against xy.max as well, before it writes anything.

The name `tuning_resistor` builds the section's tuning resistor (see The tuning resistor below) from the sizes file that `--sizes` names, `sizing/sizes.toml` by default. A missing or unreadable sizes file, or a device in it that the bounds above refuse, fails the build. The name `pole_core` builds the pole core (see The pole core below) from the same file.

A capacitor array is named `mim_ROWSxCOLUMNS`, as in `mim_2x3`, with 10 um square units. The name may carry the unit's sides, as in `mim_4x4_w20p36_l20p36`. See Capacitor arrays below for its bounds.

A DD pair tile is named `ddpair_ROWSxCOLUMNS`, as in `ddpair_2x3`, with rows and columns of groups and the build's unit size (see Three-input DD pairs below). The name takes no further field.

`ammlay sizes [FILE]` reads the sizing package's sizes file (`sizing/sizes.toml` by default), checks the tuning resistor's W, L and fingers against the bounds above, and prints the cell name that builds it as one unit (such as `nmos_1x1_w11_l2_nf2`) and C in aF.

`ammlay rules` prints every layout rule that the generators use, by its name in the SG13G2 layout rules document, and the bounds above with their sources. Lengths are given in um and areas in um2.

## Tiled arrays

An array holds its unit devices in rows, and each row ends in a dummy device at both sides. A dummy has its drain, gate and source on the bulk net, and Metal1 spines at both sides of the array join every dummy to the tie strips. Each unit has its own drain, gate and source nets, labelled `D_r_c`, `G_r_c` and `S_r_c` on Metal1. The bulk net is `VSS` for nmos (a p+ substrate tie) and `VDD` for pmos (an n+ tie in the array's NWell). Every Metal1 shape that the LEF abstract lists as a pin carries a label of its net in the GDS, and the spines carry the bulk label.

| Figure | Value |
|---|---|
| strap order of a unit, top to bottom | drain, diffusion, source, gate bar and gate contacts |
| ties | a strip below the array, and one more strip before each row that would lie farther than 20 um from the last |
| latch-up check | every diffusion lies within 20 um of one tie of its own well (LU.a, LU.b), measured on the drawn Activ, pSD, NWell and Cont shapes at the diffusion's farthest corner |

The tiler refuses an array that it cannot keep within LU.a or LU.b, which happens for fingers wider than about 18.8 um. The build also writes each array's netlist from the request alone (rows, columns, sizes), without reading the placement, and fails when the netlister's output differs from it. This request-side netlist has its own model names, number format and reader, and the comparison is exact on the subcircuit name and port order but takes the device lines in any order. signoff's LVS then compares the layout with the netlister's output.

The tiler is generic over the unit. A MOS unit and a cap_cmim unit each draw themselves on the nets that they are given and write their own device line, and a device holds its terminals as a list (d g s b for a MOS, plus and minus for a cap_cmim). The array's pattern is data, one row of letters per array row, such as `D A B B A D`, where `D` is a dummy and every other letter a device with its own nets, so interdigitated rows can be asked for. The tiler refuses an unknown letter, rows of unequal length, a letter with the wrong number of nets, and a row without its end dummies where the pattern asks for them. Today's arrays are patterns with one letter per unit; a dummy away from the row ends is refused, because nothing ties its straps to the bulk. A pattern may also hold whole rows of dummies, as the DD pair's does along its top and bottom, and there the straps of each inner dummy run on to its right neighbour's, so every dummy of the row reaches a spine.

The golden netlists in `tests/cases/` (nmos_1x1, pmos_2x2 and nmos_3x2_w0p3_l0p45_nf1) hold both netlists to a fixed text, and the ring tiles of the same names to the same text under their own names. `cargo test` also checks each of their model and parameter names against the kit's HV MOS model library under `PDK_ROOT` (`/opt/pdk` when it is unset), and fails when that library is missing.

## Capacitor arrays

A capacitor array holds rows by columns of cap_cmim units, every top plate on `TOP` and every bottom plate on `BOT`. The units lie over one Metal5 plate, which is the bottom plate of all of them. One TopMetal1 plate covers the units and the spaces between them and ends on the outer edges of the outer units, so it joins every top plate through the TopVia1 squares over each unit. Each plate has its pin beyond the array, with its label there: `TOP` on a strip of TopMetal1 above the array and `BOT` on a strip of Metal5 below it. The `BOT` label must stay off the units, because Magic would give a Metal5 label over a MIM unit to the top plate.

| Figure | Value | Rule |
|---|---|---|
| space between units | 0.6 um | MIM.b |
| Metal5 beyond the units | 0.6 um | MIM.c |
| TopVia1 squares | 0.42 um, 0.42 um apart | TV1.a, TV1.b |
| TopVia1 inside a unit's edge | 0.42 um, the larger of MIM.d and TV1.d, because the TopMetal1 ends at the outer units' edges | MIM.d, TV1.d |
| depth of each pin strip | 1.64 um | TM1.a |

The array has no dummy units, no ring and no substrate tie. Its units are in parallel as one capacitor, so no ratio between units needs matching, and the edge units' larger fringe only adds to the total C, which the extraction measures. The Metal5 plate lies under the whole array, so it shields the top plate from the substrate, and the pole core puts the bottom plate on IN, which a low impedance drives.

| Input | Refused when |
|---|---|
| unit side | below 1.14 um (MIM.a) or 1.64 um (TM1.a, the TopMetal1 over one unit), or off the 5 nm grid |
| unit area | below 1.3 um2 (MIM.f) or above 5625 um2 (MIM.g) |
| rows, columns | zero, above 256 (rows.max, columns.max), or not a number |
| total MIM area | above 174800 um2 (MIM.gR, the kit's recommended limit for a chip) |

The build holds the netlister's output to a request-side netlist written from the unit size and count alone, with every unit as `TOP BOT cap_cmim w=.. l=..`, the top plate first as in the kit's model. The fault `mim_spacing_cut` of `signoff/tiles.toml` cuts the space between units to 0.5 um in a copy of the crate, and signoff's faults check requires the kit's DRC to fail on it.

## Cascoded mirror arrays

A mirror array holds rows by columns of groups. A group holds the units of the reference and of every copy that the ratio list asks for, so a 1:2 group has one reference unit and two copy units. Each unit is a stack of two devices of one type: the mirror device, with its source on the rail, and its cascode directly above it. The cascode unit may have a W, L and finger count of its own, so that a mirror of long devices can sit under short cascodes. The mirror devices of one row of groups lie in one array row and their cascodes in the row above, in the same order, so every stack stands in one column. Along a row the reference's units lie in the middle of each group and each copy's units are dealt to both sides in turn, so a 1:2 row of two groups reads `D C R C C R C D` in the tiler's pattern. Every row ends in a dummy at both sides.

The reference is diode-connected as a simple cascoded mirror: its cascode's drain is IREF, and IREF is also the gate of every mirror device. The cascode gates are VCASC, which the user biases. The schematic is therefore a plain cascoded mirror whose output compliance is one overdrive lower than that of a low-voltage cascode.

| Port | Net |
|---|---|
| IREF | the reference's cascode drains and every mirror gate |
| OUT1 to OUTn | the cascode drains of each copy, in the order of the ratio list |
| VCASC | every cascode gate |
| VSS or VDD | the rail, which is the sources of the mirror devices and the bulk (VSS for nmos, VDD for pmos) |

Each stack has its own node between the mirror device and its cascode, named `NR_g_u` for the reference and `Nk_g_u` for copy k, group g and unit u. These nodes are no ports and carry no label. The routes are drawn with the route module:

- Metal1 along each mirror row joins the mirror gates, and along each cascode row the cascode gates.
- Metal1 along the source straps of each mirror row joins the sources to the rail through the dummies' straps.
- A Metal2 jog joins each mirror drain to the source of its cascode.
- A Metal2 track over each column lands on every cascode drain of the column, and on every mirror gate where the column is the reference's, and rises to a Metal3 line of its output above the array, which joins the columns of that output.
- Where there is more than one row of groups, a Metal2 track over the first column joins the cascode gates of every row.

The mirror rows are drawn in the mirror unit and the cascode rows, with their dummies, in the cascode unit. The two rows of a stack share their columns in this way:

- Every column has the pitch of the longer of the two units plus the 0.4 um column gap, and each unit lies at the left edge of its column.
- The output track runs at the same offset from the column's left edge in both rows, beside the first source column, so it lands on the drains of cascodes of any size.
- The stack track runs at the smaller of the two units' offsets from their last source column. It lands on the mirror drain, and the Metal2 jog runs from it to the right to the cascode's last source column.
- The cascode gate track lies halfway between the output and stack tracks, so it passes left of every jog.
- Each row is as high as its own unit's finger, and the tie strips are placed by each row's own finger width.

When the two units are equal, the array is the one that the equal-unit mirror always drew, shape for shape.

Either unit may have any even number of fingers, so that its source lies at both ends. The source strap joins the inner source columns, and the jog lands on the last one. A ratio list is two or more whole numbers from 1 to 16 apart by colons, such as `1:2` or `1:1:1`.

| Input | Refused when |
|---|---|
| cascode unit | of the other device type than the mirror unit |
| finger count of either unit | odd |
| L of either unit | too short to leave the 0.91 um that the output and stack tracks need between them, which a unit of two fingers has from L = 0.48 um (the default 2/0.5 um unit has 0.95 um) |
| mirror unit of four or more fingers | one of its inner source columns lies within 0.405 um of the stack track, which a short mirror unit under a cascode of fewer fingers can bring about |

The tiles are named `nmirror_RxC` and `pmirror_RxC`, with the ratio 1:2 and the build's unit size, and a name may end in a ratio field such as `_r1-1-1`, where a dash stands for the colon. Before the ratio field a name may give the mirror unit's sizes as `_wW_lL_nfN` and then the cascode unit's as `_cwW_clL_cnfN`, each field optional but in this order, with `p` for the decimal point. For example, `nmirror_1x1_w4_l2_nf2_cw2_cl0p5_cnf2` is a mirror of 4/2 um under cascodes of 2/0.5 um, both in two fingers. A mirror size that the name leaves out takes the build's option, and a cascode size that it leaves out takes the mirror unit's, so a name without cascode fields gives equal units. The build holds the netlister's output to a request-side netlist written from the ratio list, the two unit sizes and the count of groups alone, with the cascodes and the dummies of the cascode rows at the cascode's size. `signoff/tiles.toml` lists both devices from 1x1 to 4x4 groups at the default unit (32 tiles). It also holds `nmirror_1x1_w30_l3_nf2_cw12_cl0p6_cnf2` and `pmirror_1x1_w30_l3_nf2_cw12_cl0p6_cnf2`, one group of 30/3 um mirror units under 12/0.6 um cascodes, which are the conveyor's mirror and cascode sizes. The tiles' ratio error on the extracted netlists, nominal at the five corners and under mismatch, is described in the document Cascoded mirror tiles: ratio error.

## Three-input DD pairs

A DD pair tile holds the six matched sg13_hv_nmos devices of the conveyor's input stage: pairs 1 to 3, each with a positive device (1P, 2P, 3P) and a negative device (1N, 2N, 3N). Every device is split into two halves of one unit each, and a group holds the twelve halves in two rows, the lower row `1P 1N 2P 2N 3P 3N` and above it the same devices in reverse, `3N 3P 2N 2P 1N 1P`. The two halves of each device therefore lie point-symmetrically about the group's centre. A tile named `ddpair_RxC` holds R rows by C columns of groups, and each group is the mirror image of its neighbours, so every device, and with it every pair, has its centroid at the centre of each group and of the tile. The tiler draws the groups from this pattern of letters with a whole row of dummies along the top and bottom and a dummy at both ends of every row between.

| Port | Net |
|---|---|
| G1P, G1N, G2P, G2N, G3P, G3N | the gate of each device, both halves in every group |
| DP | the drains of 1P, 2P and 3P |
| DN | the drains of 1N, 2N and 3N |
| S1, S2, S3 | the tail of each pair, the sources of both of its devices |
| VSS | the bulk, every dummy, the tie strips and the spines |

The routes are drawn with the route module. Each unit carries four Metal2 tracks, so the unit must be at least 1.855 um long, which the default 2/0.5 um unit of two fingers is, and the tile is drawn in sg13_hv_nmos alone.

- Metal1 joins the source straps of neighbours on one tail along each row, which joins the two devices of a pair wherever they stand side by side.
- A Metal2 track over each column lands on the gate straps of each of the column's two gates, and rises to a Metal3 line of that gate above the array.
- A Metal2 track over one column of each side-by-side pair lands on the left source column of every unit on its tail, and falls to a Metal3 line of that tail below the array.
- A short Metal2 jog takes each drain down to its row's DP or DN line on Metal3, and Metal2 tracks over both dummy columns join the lines of every row.

Every net of the tile is a port, so each unit's drain, gate and source straps carry their port's label and pin on Metal1. The tiles take the build's unit size. The build holds the netlister's output, one device line for each half, to a request-side netlist written from the unit size and the rows and columns of groups alone. `signoff/tiles.toml` lists the tiles from 1x1 to 4x4 groups (16 tiles).

`make centroid` measures every built DD pair tile from its GDS alone with `scripts/centroid.py`, and CI runs it after `make build`. The script traces each gate net from its port label through Metal3, Via2, Metal2, Via1, Metal1 and Cont to the GatPoly, takes the gate areas (GatPoly over Activ) of each device, and prints for each pair the distance between the area-weighted centroids of its two devices and, for the three pairs, the largest distance between two pairs' midpoints. It fails when a figure exceeds 1 nm, a device has no label or no gate area, a label names two nets or two names share one net, or the GDS cannot be read. Every tile reads 0 nm. The tiles' transconductance and offset on their extracted netlists are described in the document DD pair tiles: transconductance and offset.

## Guard rings

A ring tile is its plain array inside a guard ring of the bulk's kind. An nmos array gets a substrate ring, a p+ tie of Activ in pSD on `VSS`. A pmos array gets an N-well ring, an n+ tie of Activ without pSD on `VDD`, and the array's NWell grows to enclose the ring by NW.e1. ThickGateOx covers the ring as it covers the ties inside. The ring's Metal1 carries the bulk's pins and label, and Metal1 bridges join it to the array's tie strips and spines, so the whole bulk net is one piece of metal. A ring adds no device, so a ring tile has the netlist and the ports of its plain tile.

| Figure | Value | Rule |
|---|---|---|
| Activ width of a side | 0.30 um, one contact with its enclosure on both sides | Cnt.a, Cnt.c |
| Metal1 width of a side | 0.26 um, 20 nm inside the Activ's edges | Cnt.a, M1.c1 |
| pSD of a substrate ring | the Activ grown by 0.03 um | pSD.c1 |
| contacts | a row along every side at 0.34 um pitch, the vertical sides' rows 0.11 um clear of the corners | Cnt.b |
| gap from the contents to a substrate ring | 0.62 um | NW.f1 |
| gap from the contents to an N-well ring | 0.21 um | Act.b |

Each side is one rectangle per layer, and the bottom and top sides run over the corners, where they overlap the left and right sides. The gap from the contents keeps every spacing rule against a shape of any layer at the edge of the contents' box, except M1.f, which only Metal1 wider than 10 um inside the ring would need. The ring generator refuses a hole in which a vertical side has no room for one contact, or whose space across or area breaks Act.b, Act.e, pSD.b or pSD.l.

## The ring and dummy check

Extraction sees neither a guard ring nor a dummy, so `make ring-check` runs the project's own check, `scripts/ring_check.py`, on every GDS under `build/` after `make build`, and CI runs it too. It reads the GDS alone, never the placement data. A cell whose name ends in `_ring`, and the tuning resistor, must have a closed loop of tie diffusion with its implant, contacts and Metal1 around every gate, a substrate ring for nmos and an N-well ring for pmos. In every cell, each row of devices must begin and end with a dummy, whose gate, drain and source are joined through Metal1 to the bulk's metal, and no other device may be one. A row of dummies alone passes as a dummy row, as along the top and bottom of a DD pair tile. A capacitor array holds no MOS device, so it has no ring to require and no row to close. The check passes it under `--ring none`, saying that it holds no MOS device and how many MIM units, and fails it under any other ring. The check prints one line for each cell that passes and one line for each problem, with the cell and the place in um, and fails on a missing, empty or unreadable GDS. The faults `guard_ring_gap` and `missing_dummy` of `signoff/tiles.toml` plant an open ring and a missing dummy in a copy of the crate, and signoff's faults check requires this check to fail on each.

## The tuning resistor

`tuning_resistor` is the section's R_M: the triode sg13_hv_nmos with W, L and fingers from the sizes file, as one unit between its two end dummies, inside a substrate ring. Its ports follow the sizing package's schematic `cells/tuning_resistor.spice`, which is written apart from the layout.

| Port | Terminal | Label |
|---|---|---|
| XP | drain | on the drain strap, Metal1 |
| XN | source | on the source strap, Metal1 |
| VC | gate | on the gate strap, Metal1 |
| VSS | bulk and the dummies | on the ring, the tie strip and the spines, Metal1 |

The build holds the netlister's output to a request-side netlist with the device XP VC XN VSS and the two shorted dummies. signoff's LVS drops the dummies and matches the one device with the schematic. Source and drain are interchangeable in LVS, so a GDS with the XP and XN labels exchanged passes it, and only the read-back test of the labels finds such a fault.

## The pole core

`pole_core` places the tuning resistor, inside its substrate ring, beside a capacitor array whose unit side, rows and columns come from the sizes file (`[capacitor]`, keys `unit_um`, `rows` and `columns`). The capacitor lies 1.64 um (TM1.b) to the right of the resistor's ring, and no net joins the two, so each keeps its own pins. A sizes file without the three keys, with only some of them, or with a unit that the bounds above refuse fails the build. Its ports follow the sizing package's schematic `cells/pole_core.spice`, which is written apart from the layout.

| Port | Terminal | Label |
|---|---|---|
| IN | the capacitor's bottom plate | on the Metal5 strip below the array |
| ZN | the capacitor's top plate | on the TopMetal1 strip above the array |
| XP, XN, VC, VSS | as in the tuning resistor | Metal1 |

The build holds the netlister's output to a request-side netlist with the tuning resistor, its two dummies and every capacitor unit as `ZN IN cap_cmim`. `signoff extract signoff/allpass.toml pole_core` writes its extracted netlist to `build/extracted/pole_core.spice`.

## Routes

The module `route` draws straps, tracks and via stacks on Metal1 to Metal3 with Via1 and Via2, every width, spacing, enclosure and area from the rule table in tech. A track joins the terminals of one net, reaching a terminal off its line by a short branch and a via stack. A route is checked whole before anything is drawn, and it is refused, with both net names, the layer and the rule, when it would touch or come closer than the layer's spacing to a shape of another net or to metal whose net is unknown. The cascoded mirror arrays and the DD pairs are the cells that use routes. A via stack drawn alone leaves its end pads to the metal that it lands on, so it needs landing metal of at least M1.d and M3.d area.

## Wide-line spacing

Every cell that `ammlay build` makes is measured for the wide-line spacing rules of the kit on its own drawn shapes, and the build fails on a violation, as it does on latch-up. Touching rectangles of one layer are merged into lines first, and a line's wide part is found as the kit's deck finds it.

| Rule | Space | Beside | Over a run above |
|---|---|---|---|
| M1.e | 0.22 um | Metal1 wider than 0.3 um | 1 um |
| M1.f | 0.6 um | Metal1 wider than 10 um | 10 um |
| Mn.e | 0.24 um | Metal2 to Metal5 wider than 0.39 um | 1 um |
| Mn.f | 0.6 um | Metal2 to Metal5 wider than 10 um | 10 um |
| TM2.bR | 5 um | TopMetal2 wider than 5 um | 50 um |

The kit applies M1.e only over a run above 1 um, and marks TM2.bR as recommended; the measurement follows the first and enforces the second. An empty cell and a rule whose layer the cell cannot name fail the measurement.

## Sign-off configurations

| Configuration | Cells | Bench |
|---|---|---|
| `signoff/tiles.toml` | nmos and pmos arrays from 1x1 to 4x4 at the default unit size, each plain and inside its guard ring (64 tiles), capacitor arrays from 1x1 to 4x4 of 10 um units (16 tiles), nmos and pmos cascoded mirrors of ratio 1:2 from 1x1 to 4x4 groups (32 tiles), two mirrors of 30/3 um units under 12/0.6 um cascodes, and DD pairs from 1x1 to 4x4 groups (16 tiles), with LEF abstracts | `tiles_dc`, for the MOS tiles, `mirror_dc` and `mirror_mc`, for the ratio error of the mirror tiles, and `ddpair_dc` and `ddpair_mc`, for the DD pairs' transconductance and offset |
| `signoff/sizes.toml` | built into `build/sizes/`: 1x1 and 3x2 arrays of both devices over eight unit sizes, from 0.3/0.45 um to 36/0.5 um in four fingers, and the pmos minimum of 0.3/0.4 um | `sizes_dc` |
| `signoff/allpass.toml` | the all-pass section, with the locked specification, and the layouts of the tuning resistor and the pole core (drc, lvs, pex and lef) | none yet |

Both tile benches bias every unit of every extracted array at VGS = VDS = 1.65 V and compare its drain current with a kit device of the same size in the same deck. Row T1 allows 1 %. The decks and the cell lists are written by `benches/gen_tiles_dc.py`, and `make test` fails when a committed deck or a configuration's cell list differs from what the script gives.

## Sizing

The Python package in `sizing/` sizes the section's tuning network from ngspice runs of the kit's models. `make sizing` runs `python -m sizing write`, which writes three files that are committed with it: `sizing/sizes.toml` (the triode device, C, the VC range referred to AGND and the targets for the conveyor and the buffer, read by the schematic templates and by ammlay), `cells/tuning_resistor.spice` (the tuning resistor's schematic) and `doc/sizing.md` (the design, the tables per corner and the run that made them).

`make sizing-check` sizes everything again in a temporary folder and fails, with one line per failure, when a committed file would change, when f0 of the tuning network misses 2/(2 pi R_M C) by more than 10 %, when a B1 margin or the device's inversion at VC_MIN does not hold, or when the agreement of equation (3) is unmet without its row in `signoff/pending`. CI runs it after the tests. It runs at most two ngspice processes at a time.

## Repository

| Path | Contents |
|---|---|
| `ammlay/` | the crate: `tech` (layers and rules), `geometry`, `placement`, `primitives` (unit MOS, tie strips, cascoded mirror), `tiler`, `latchup` (latch-up distances from the drawn shapes), `netlist`, `reference` (netlists from the request), `sizes` (the sizing package's sizes file), `gds`, `lef`, `cells` and the `ammlay` command |
| `ammlay/benches/` | the generator benchmark against the kit's KLayout PCells |
| `lef/` | the committed LEF abstracts of the tiles, written by ammlay |
| `tests/cases/` | golden netlists and deliberately bad cases for the Rust tests |
| `ammlay/tests/` | the command-line, bounds, golden-netlist, kit rule value and GDS and LEF read-back tests |
| `signoff/` | the sign-off configurations (`tiles.toml`, `sizes.toml`, `allpass.toml`), the locked specification `allpass.limits.toml` and the pending list |
| `benches/` | ngspice testbenches and the scripts that write them |
| `sizing/` | the sizing package, its templates, tests and the generated `sizes.toml` |
| `cells/` | schematics written by the sizing package from its templates |
| `studies/` | design studies outside sign-off |
| `doc/` | reports and the design review table |
| `scripts/setup.sh` | machine set-up, called by make and CI |
| `.ci/run` | the CI job |
