# kudzu-sizer

kudzu-sizer sizes amplifiers for SKY130 from gm/ID tables and compiles their matched
device arrays into layout. Its first block is the class-AB rail-to-rail buffer of a
10-bit R-2R control DAC on the 3.3 V thick-oxide devices (nfet_g5v0d10v5,
pfet_g5v0d10v5), with res_xhigh_po resistors and cap_mim_m3_1 Miller capacitors. The
sizer writes the sizing database, its own predictions and the buffer's schematic
netlist. The array compiler draws every matched tile itself on the kit's layers and
writes the GDS through gds21, the LEF through lef21 and the schematic netlist from the
device list.

## 1 Set-up

Two commands build and test the project from a clean clone. Both need `PDK_ROOT`
naming the folder that holds `sky130A`, and `make` stops with a message when it is
unset or holds no kit.

| Command | What it does |
| --- | --- |
| `make` | builds the sizer, sweeps the gm/ID tables (1,980 ngspice sweeps in 18 processes, 69 s on 8 cores and 187 s on 2 in the runs of `doc/reports/tables.md`), sizes the buffer and writes its netlist, every tile's GDS, LEF, netlist and placement report, the top cell's GDS, LEF and floorplan report, and the folded extraction of the top cell under `build/` |
| `make test` | runs `cargo test`, `make check-prediction`, `make check-resistors`, `make check-guard-ring`, then `signoff run signoff/dac_buffer.toml` whole (497 s on 8 cores in the CI run of commit fd0a403, whose whole run took 3,751 s of CPU) |

The other targets are listed below.

| Target | What it does |
| --- | --- |
| `make check-prediction` | compares the sizer's predictions with ngspice (section 3) |
| `make check-resistors` | extracts the resistor tile and compares its unit strings with the schematic (section 4) |
| `make check-guard-ring` | reads the buffer's GDS with KLayout (`$PYTHON_EXE`) and demands one closed VSS guard ring around every shape (section 4.7) |
| `kudzu-sizer fold-extraction` | run by `make`: folds Magic's extraction of the top cell into the schematic's devices for the rows after extraction (section 4.8) |
| `make charts` | redraws the design charts and copies them to `doc/charts/` |
| `make clean` | removes `build/` and `target/` |

`JOBS=N` limits the ngspice processes of the table sweep (default: the number of
cores). `.ci/run` installs what is missing, keeps cargo's files in `.cargo-home`, calls
`make test`, prints each stage's time and prints `signoff/pending`.

The sweep writes the tables to `build/tables.partial` and renames the folder only when
all 18 are complete, so an interrupted sweep leaves nothing that `make` trusts. `plot`
writes all six charts or none, and a failed `size` leaves its previous outputs as they
were. `kudzu-sizer help COMMAND` gives each command's arguments.

## 2 Tools

The project needs the tools below on the PATH. `PDK_ROOT` must hold `sky130A`.

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF and the specification tables; it is installed on the design machines and is not part of this repository |
| rustc 1.85 or newer (edition 2024) and cargo | the sizer and array compiler; built here with 1.95 |
| ngspice | the table sweep of `make` and the prediction check, and the benches under `signoff` |
| Magic, netgen, KLayout | run by `signoff` |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which lists what is not met or not
built yet.

The crates are gds21 0.2 and lef21 0.2 from crates.io, the newest releases that are
not pre-releases. lef21 0.2 writes a semicolon after the macro name, which LEF does not
allow and its own reader refuses, so `src/layout/views.rs` takes it off.

## 3 Buffer sizing

The buffer is a two-stage rail-to-rail class-AB amplifier with a folded-cascode summing
stage. Its Miller capacitors run from OUT to the sources of the summing-stage cascodes
on the output side (0.37 pF on the PMOS side, 2.42 pF on the NMOS side in the run of
`doc/reports/buffer_sizing.md`), so no node lacks a DC path through a device channel.
The output devices and every device of their class-AB loops share one length.

`kudzu-sizer size` reads the design file `designs/dac_buffer.toml` (topology, load,
finger width, margins, L grid and the values the search walks) and the locked limits.
The corners (process, resistors, capacitors, supplies and temperatures) come from the
limits file alone. Each candidate is solved as a network of table devices: a DC
operating point at every point and output level, with the load returned to VDD/2 and
to the output level, and an AC analysis of the loop gain broken at INN and of the
ripple from VDD. Every point is solved twice, with the bias resistors flat over
temperature as ngspice simulates them and with the kit's body coefficient. The
candidate with the least worst supply current (3 sigma of class-AB loop mismatch
included) that meets every binding row with the margins is kept, and among those within
2% of that current the one with the widest phase margin. A requirement no candidate
meets stops the run with its name and leaves the previous outputs as they were. The
outputs are listed below.

| File under `build/dac_buffer/` | Contents |
| --- | --- |
| `sizes.toml` | every device with role, W, L and fingers, every resistor with its nets, width, unit length, units, drawn and wanted value, the capacitors, and the tiles |
| `predicted.toml` | input-pair gm, open-loop gain in V/V and UGB at tt, 3.3 V, 27 C, output at VDD/2, and the supply current at ff, -40 C, 3.6 V, output at VDD - 0.3 V |
| `dac_buffer.spice` | the schematic netlist of the whole buffer |
| `sizing_report.txt`, `model_points.csv` | the search's outcome, every candidate's worst figures, and the model at every point, level and resistor model |

`make check-prediction` simulates the schematic and prints "outside" for a gm, gain or
UGB more than 20% from ngspice at tt, 3.3 V, 27 C, or a supply current more than 10%
from ngspice at ff, -40 C, 3.6 V with the output at VDD - 0.3 V.

The testbenches under `benches/` run the buffer as a unity-gain follower into
20 pF || 10 kohm, and `signoff` runs each at the 27 points of the specification. INP
is driven by an ideal voltage source, and the rows are claimed for that source alone.
A resistance in series with INP, such as the output resistance of the R-2R ladder,
lowers the rejection of VDD at 10 kHz and the unity-gain bandwidth, and with 50 kohm
both rows fail at ss, 125 C, 3.0 V. The table below lists the benches.

| Bench | Figures | Method |
| --- | --- | --- |
| `loop.sp` | gain_db, ugb_hz, pm_deg, gm_db at 0.3 V, VDD/2, VDD - 0.3 V | two-injection loop probe of Tian and others, least margin over every 0 dB crossing |
| `psrr.sp` | psrr_10k_db, psrr_1m_db at the three levels | AC on VDD, load returned to VDD/2 |
| `swing.sp` | swing_low_v, swing_high_v | edges where the follower's gain leaves 0.1% of unity, walked out from VDD/2 with small-signal probes and solved on the 2 mV grid near each edge |
| `supply.sp` | iq_ua at the three levels | one operating point a level, load returned to the output level; run also over 40 mismatch samples at tt and ff |
| `startup.sp` | settle_us, six values | 1 us and 1 ms ramps, load returned to VDD/2, VSS and VDD |
| `offset.sp` | offset_mv | one operating point per mismatch sample, input at VDD/2 |

The planted faults under `tests/faults/` are applied to a copy by `signoff`:
`half_compensation` halves the Miller capacitors after the search,
`oversized_class_ab_bias` widens the source that feeds the NMOS translinear stack four
times after the search, and `wrong_length_lookup` reads the cascodes' table at the wrong
length in the prediction.

## 4 Tiles

Every MOS tile of the buffer is one flat cell holding a common-centroid array of unit
fingers, all of one polarity, one finger width and one L. The array has a dummy row
above and below, its own tap ring (p-tap for NMOS, n-tap in n-well for PMOS) and tap
strips between its rows, so every diffusion lies within 15 um of a tap. The devices
keep the buffer's own names and nets, so each tile's netlist repeats the lines of
`dac_buffer.spice` for its devices (for example `Xmp1 fp1 nbp VDD VDD
sky130_fd_pr__pfet_g5v0d10v5 W=6 L=2 m=8`). The ports are the nets the devices use,
each a met2 pin on the left edge labelled with the net name.

### 4.1 Placement

A pair is placed ABBA over BAAB in blocks of two rows. A ratio group takes any number
of devices. Its active rows come in two halves, the second being the first turned by
180 deg, so every device with an even count has its centroid exactly on the array
centre. One device with an odd count is allowed, and its extra finger takes the middle
slot of an odd middle row that is its own turn. A ratio group with two or more odd
counts is refused with the names of those devices (design review DR-8). A loose group
accepts any counts and centres what it can, for the bias tile's single-finger
mirrors, and its placement report gives each device's centroid offset.

Within a row each device is spread evenly, in pairs of fingers that share a
diffusion. Neighbouring fingers share a diffusion where their nets agree, with source
and drain swapped where that helps. Where no net agrees the row gets a diffusion
break, a slot with no gate across which the diffusion is cut. Every active row ends in
a dummy finger that shares the end diffusion, with its gate and both diffusions on
that net, so it stays off and LVS drops it as shorted.

### 4.2 Rows and stacking

The compiler draws a tile at every row count its group can take and keeps the least
area among those within 2:1, or the squarest when none is. The active rows stand in
twos with their gate heads toward a tap strip between them. An odd middle row stands
alone between two strips with its diffusion on the array centre, and the rows above
it mirror those below, so the drawn centroids equal the placement's. The placement
report `build/dac_buffer/TILE.placement.txt` gives the rows, the diffusion breaks,
each centroid in slots and rows, and each drawn offset in um.

### 4.3 Tile list

Every device of the buffer's netlist belongs to exactly one tile, and the test
`tests/union.rs` holds the union of the tiles' netlists to the buffer's: names, W, L,
m and nets, each resistor's string of units folded back to its value. The tiles take
their sizes from `sizes.toml`, and the sizing run in section 1 of the report "Class-AB
buffer: sizing, model and predictions" gave the devices, finger counts and areas in
the table below.

| Tile | Kind | Devices and fingers | L | Size (um) | Area (um2) |
| --- | --- | --- | --- | --- | --- |
| `nmos_pair` | pair | mnip 12, mnin 12 | 2 um | 41.3 x 40.6 | 1,676.8 |
| `pmos_pair` | pair | mpip 24, mpin 24 | 2 um | 41.3 x 64.9 | 2,680.4 |
| `pmos_sources` | ratio | mp1 8, mp2 8, mpi1 4, mpi2 4, mpd 2 | 2 um | 42.9 x 42.2 | 1,810.4 |
| `nmos_sources` | ratio | mn1 6, mn2 6 | 2 um | 25.3 x 40.6 | 1,027.2 |
| `pmos_cascodes` | ratio | mpc1 4, mpc2 4, mpcb 1 | 0.8 um | 26.5 x 34.5 | 914.2 |
| `nmos_cascodes` | ratio | mnc1 2, mnc2 2, mncb 1 | 0.8 um | 21.7 x 34.5 | 748.6 |
| `output_pmos` | ratio | mop 66, msp1 28, msp2 28, mab1 28, mfp 7 | 1 um | 69.5 x 102.3 | 7,109.8 |
| `output_nmos` | ratio | mon 18, msn1 16, msn2 16, mab2 16, mfn 4 | 1 um | 69.5 x 51.8 | 3,600.1 |
| `bias` | bias | 17 devices in two loose arrays (section 4.4) | 2 um | 75.3 x 137.83 | 10,378.6 |
| `resistors` | resistors | rb 13, rcn 7, rcp 8, rsu 71, rv1 45, rv2 40 units | | 64.85 x 79.7 | 5,168.5 |
| `miller` | miller | ccp 13.66 x 13.66 um, ccn 34.76 x 34.76 um | | 41.24 x 54.4 | 2,243.5 |
| Sum | | | | | 37,358.1 |

The sum of the tiles is 37,358 um2, 25% over the 30,000 um2 of the area row, before any
routing. The bias tile and output_pmos take half of it. The area row is a stretch row and
stays open in `signoff/pending`. `kudzu-sizer tiles` prints each tile's area as it
writes the views, and the sign-off run reports each as `TILE.area_um2`.

### 4.4 Bias tile

The bias devices come in two lengths and both polarities, so the `bias` tile holds one
loose array for each model and length (`bias_n2` and `bias_p2`), NMOS below PMOS,
stacked beside a met3 routing channel by `src/layout/column.rs`. Every net that leaves
the tile, or joins the two arrays, has one vertical met3 track, and each array pin
reaches its track on met2 through a via2. The cascode bias diodes (mpcb, mncb, L =
0.8 um) sit in the cascode tiles instead, each as the one odd count of its ratio group,
so each matches the cascodes it biases and the bias tile is not as wide as an array of
its own would make it (design review N-11).

The bias mirrors feed single fingers, and no placement can centre several odd counts.
The reference diodes mpb2 and mnr take the centres of their arrays and every even count
is centred exactly. The single fingers mpb1, mpn, mpcn, mncp, mn8 and ms1 and the
nine-finger mpsn and mnsp sit up to four slots off centre, a known miss listed in
`signoff/pending` (design review N-12).

### 4.5 Miller tile

The `miller` tile holds both cap_mim_m3_1 capacitors, ccp at the bottom end and ccn
above it, so the fp2 pin is the lowest on the left edge and that end can sit beside the
PMOS cascodes and the NMOS pair drains. Each capm top plate is drawn at exactly the
netlist's W and L, filled with via3 at a 0.4 um pitch and covered by met4. Its met3
bottom plate (OUT) reaches 0.5 um past the capm, and 1 um on the left, where a via2
column drops it to a met2 spine shared by both plates. A met4 arm carries each top plate
to a met3 island 1 um to the left of the bottom plate, and via2 take the island down to
its met2 pin. Every capm lies 1.5 um or more inside the boundary, so met3 that a
neighbour draws up to its own edge keeps the 1.34 um that Magic's capm.11 asks.

The tile holds no device in the substrate, so it has no tap ring and no VSS port. LVS
compares the two capacitors and the three ports fp2, fn2 and OUT. The substrate under
the plates is tied in the top cell by the guard ring and the rings of the other tiles.

Magic's extraction adds the met4-to-met3 overlap under each top plate in parallel with
the device, although the capm between them carries the met4 net and screens it. In the
extraction of the 13.66 um and 34.76 um plates this is 17.9 fF on ccp and 106.7 fF on
ccn, so post-layout runs see about 4.5% more Miller capacitance than the kit's model
gives for the drawn plates.

### 4.6 Resistor tile

Every res_xhigh_po of the buffer is a series string of one unit, 0.69 um wide, whose
length the sizer picks once for the block: the longest at which every resistor is a
whole number of units within 1% of its sized value. The sizer's own model takes each
string as its units, each with its body and two heads. The buffer's schematic netlist
writes each string as one body of the same value at the typical sheet, because 184
unit instances made the benches about ten times slower and drove some operating
points to false roots. The `resistors` tile folds the units into the fewest rows that
keep it within 72 um, the width of the column of tiles (output_pmos is 69.5 um wide),
and draws the buffer's 184 units in four rows of 47, 64.85 by 79.7 um. Each row has a
dummy unit at both ends, whose heads run to the VSS ring, so LVS drops it. Neighbouring
heads of a string are joined on li1, and a string turns into the next row through an li1
jumper at the row end, which is why a folded row holds an odd count of units. Each
string's two ends reach met2 tracks in the channels between the rows, and the p-tap
ring is on VSS, the body terminal of every unit. The rows, the units, wanted and drawn
values and the check's run are given in the report "Class-AB buffer: resistor strings".

LVS does not compare resistor bodies, so `kudzu-sizer check-resistors` follows each
schematic resistor as a string of units between its end nets in the extracted
netlist. It fails on a different count of units in series, or on a unit whose width
or length lies more than 1% from the schematic's.

### 4.7 Top cell

The top cell `dac_buffer` is one flat cell written next to the tiles
(`dac_buffer.gds`, `dac_buffer.lef` and the floorplan report
`dac_buffer.placement.txt`). Its schematic is the sizer's `dac_buffer.spice`. Every
tile stands in one column, left edges on a met3 routing channel, in the order below
from the bottom.

| Place | Tile | Note |
| --- | --- | --- |
| 1, 2 | `bias`, `resistors` | slow bias nets only |
| 3 to 5 | `pmos_pair`, `nmos_sources`, `nmos_cascodes` | fn1 and fn2 short |
| 6 | `miller` | turned over, so ccn and fn2 face the NMOS cascodes and ccp faces the fp2 group |
| 7 to 9 | `nmos_pair`, `pmos_cascodes`, `pmos_sources` | the fp2 group with the Miller tile |
| 10, 11 | `output_pmos`, `output_nmos` | na, nb and OUT |

The channel holds one vertical met3 track for each net that two or more tiles share
and for each port, and every pin reaches its track on met2 through a via2. VDD and VSS
run on 2 um tracks, the others on 0.4 um tracks at a 0.8 um pitch. The PMOS-side
cascode source fp2 has no channel track, because each 0.1 pF on it costs more than
1 dB of gain margin (design review DR-14). Its four tiles stand together, and one
0.4 um met3 track over their left margin, 0.2 um right of the channel, joins their
fp2 pins through a via2 each.

An outer P+ tap ring, 0.6 um wide on li1 and met1 with licon and mcon along its
middle, stands 2 um outside every other shape. One hvi covers the tiles and the
channel, and a second the ring. A met1 spur, a via and a met2 run tie the ring to the
VSS run where VSS leaves the channel. The ports are labelled on metal in the top cell:
INP, INN and OUT on met2 at the channel's left edge, VDD and VSS along their whole
met3 tracks. The LEF is CLASS BLOCK with each pin on its own metal and every other
shape of met2, met3 and met4 under OBS, with li1 and met1 blocked whole. The sizes,
route lengths, wiring capacitance and sign-off verdicts are given in the report
"Class-AB buffer: top cell".

LVS cannot see the outer ring, because every tile ties the substrate on its own and a
tap is a wire to netgen. `make check-guard-ring` (`checks/guard_ring.py`, run with
`$PYTHON_EXE` on `build/dac_buffer/dac_buffer.gds`) therefore reads the GDS: it takes the
P+ tap shape with an opening whose outline is largest as the outer ring, and fails unless
that ring is closed, carries li1, met1, licon and mcon, reaches the VSS pin through
metal and no other pin, and holds every shape of the block in its opening (implants and
markers may reach 2 um past it). It prints the ring, its opening, the width of each
side, the ring's area and perimeter and the pins it reaches, and every failure on a line
that starts with `GUARD RING FAIL`. The `no_guard_ring` fault of `signoff/dac_buffer.toml`
builds the buffer without the ring and must fail the check. The cases of
`tests/guard_ring.rs` are rectangle lists in `tests/cases/guard_ring/`, written by
`write_cases.py` there and turned into GDS by the test.

### 4.8 Rows after extraction

Every row is judged on the extraction of the top cell. `make` runs `signoff extract`
on it and folds Magic's netlist with `kudzu-sizer fold-extraction`: parallel fingers
become one device with m and mult set to their count and their junctions summed, and
each resistor unit string becomes one body of the string's value, with every net and
parasitic capacitor kept. Magic's own netlist holds 907 MOS and 196 resistor instances
and ran one loop bench 20 times slower (134 s against 6.8 s of CPU, report "Class-AB buffer:
rows after extraction", section 1). `signoff/dac_buffer.toml` points the top
cell at the folded netlist, and the configuration's `folded` variable is emptied for
`make`'s own extraction, so that one reads Magic's netlist. The figures of every row,
schematic against extracted, and the wiring capacitance of the sensitive nets are given
in the report "Class-AB buffer: rows after extraction". In the CI run of commit
fd0a403 the phase margin after extraction falls to 49.9 deg at ff, -40 C, 3.0 V (row
55 deg) and is listed in `signoff/pending`; every other binding row is met.

## 5 gm/ID tables

`kudzu-sizer tables build/tables` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 at tt, ss
and ff and at -40, 27 and 125 C, one ngspice process for each of the 18 tables, on a
pool of workers that share the cores. Each process loads the kit once and steps L with
alterparam and reset, so the deck `benches/table_sweep.sp` and the kit are all the
tables depend on. The grid is given below. Values are stored per um of a 6 um finger.

| Axis | Points |
| --- | --- |
| L | 0.5, 0.6, 0.65, 0.8, 1, 1.5, 2, 3, 4, 6, 8 um |
| VSB | 0 to 3.6 V in 0.4 V steps |
| VDS | 0.025, 0.05 V, then 0.1 to 3.6 V in 0.1 V steps |
| VGS | 0 to 3.6 V in 25 mV steps |

A table holds id, gm, gds, gmb, cgg, cgd, vth and vdsat. The PMOS tables hold the
source-referred magnitudes (VSG, VSD, VBS). Lookups refuse a point outside the grid.
The current is interpolated in its logarithm and gm, gds and gmb as shares of it, and
across VSB each neighbour is read at the same overdrive, so weak inversion between
grid points follows its exponential. The other quantities are linear in every axis. A query by gm/ID works on the inversion branch,
from the top of the VGS axis down to the first peak of gm/ID. The design charts in
`doc/charts/` are written by `kudzu-sizer plot`.

## 6 Layout of the repository

| Folder | Contents |
| --- | --- |
| `src/kit/` | every SKY130 fact: layers, rules, device models, passives, corners |
| `src/gmid/` | table sweeps, lookups and charts |
| `src/sizing/` | design and limits files, device model, network solver, search, prediction |
| `src/blocks/` | one module for each block (`dac_buffer`) |
| `src/layout/` | geometry, placement, arrays, bias column, Miller plates, resistor strings, tiles, channel, top cell, views and the resistor check |
| `designs/` | design files |
| `benches/` | ngspice testbenches and the table sweep deck |
| `checks/` | decks of the project's own checks |
| `signoff/` | sign-off configurations, copies of the locked limits, pending list |
| `tests/` | cargo tests; `tests/cases/` holds the project's own test inputs, `tests/faults/` the planted faults |
| `doc/` | design review table, charts, reports and studies |
