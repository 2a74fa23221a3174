# Class-AB buffer: resistor strings

## 1 Unit

Every res_xhigh_po of the buffer is drawn as a series string of one unit. The sizer
picks the unit length once for the block, as the longest on the 5 nm grid at which each
resistor is a whole number of units within 1% of the value the sizing wanted. From then
on its model takes each resistor as that many units, each with its body and two heads.
Table 1 gives the unit of the sizing in this report.

| Quantity | Value |
| --- | --- |
| Model | sky130_fd_pr__res_xhigh_po |
| Width | 0.69 um |
| Unit length, the poly-resistor marker between the two head contacts | 13.345 um |
| Head | poly 2.08 um past the body, one licon of 0.19 by 2.0 um |
| Value at the typical sheet | 42.095 kohm (41.911 kohm of body, two heads of 92.1 ohm) |
| Pitch in the row | 1.17 um (0.48 um between units) |

All units are 0.69 um wide. It is the narrowest of the kit's fixed widths without the
model's current-crowding term. Against 0.35 um it gives the poly CD less than half its
share of a value and about 4.6 times the area per ohm for mismatch, which matters most
for the reference resistor rb, as it sets every bias current. The cost is area: 0.35 um
units would have needed about half the tile, by estimate. The earlier sizing drew rsu, rv1 and rv2 at
0.35 um and the others at 0.69 um.

## 2 Resistors

Table 2 gives each resistor's string, with the value the sizing wanted and the value
drawn. The drawn value is the unit's value at the typical sheet times the units.

| Resistor | Role | Ends | Units | Wanted (kohm) | Drawn (kohm) | Drawn against wanted |
| --- | --- | --- | --- | --- | --- | --- |
| rb | reference | nr, VSS | 13 | 546.7 | 547.2 | +0.10% |
| rcn | cascode bias | ncr, VSS | 7 | 297.2 | 294.7 | -0.86% |
| rcp | cascode bias | VDD, pcr | 8 | 333.5 | 336.8 | +0.98% |
| rsu | start-up | VDD, ns | 71 | 3000.0 | 2988.8 | -0.37% |
| rv1 | switch reference | VDD, vref | 45 | 1908.0 | 1894.3 | -0.72% |
| rv2 | switch reference | vref, VSS | 40 | 1692.0 | 1683.8 | -0.48% |

The ratio of rcn to rcp (7 to 8) is what limits the unit: no longer unit puts both
within 1%. The switch reference moves from 0.4700 to 0.4706 of VDD.

The buffer's schematic netlist writes each string as one res_xhigh_po body whose value
at the typical sheet is that of the string (rb, for example, as 0.69 by 173.4751 um).
The heads past the first pair become body length, so at the sheets 15% high or low the
one body and the string differ by less than 0.07%. Section 6 gives the reason.

## 3 Tile

The tile `resistors` places 186 units side by side in one row: a dummy unit, the
strings in the order rb, rcn, rcp, rsu, rv1, rv2, and a dummy unit. Each string runs as
a serpentine from the top of its first unit, with neighbouring heads joined on li1.
Both heads of each dummy, and every string end on VSS, run on li1 into the p-tap ring,
which is on VSS, the body terminal of every unit. Every other end reaches a met2 track
above or below the row, and each net's tracks meet on a met1 strap beside the row and
leave the tile as a met2 pin on its left edge. The unit's layers (poly, the
poly-resistor marker 66/13, urpm 79/20, psdm, npc, licon and li1) follow the kit's rules
as Magic's technology file reads them: Magic extracts the region of urpm, marker, poly
and npc as sky130_fd_pr__res_xhigh_po_0p69, with the length of the marker.

The tile was checked with `signoff run signoff/dac_buffer.toml --only drc,lvs,pex,lef`.
Table 3 gives the outcome for the tile.

| Check | Outcome |
| --- | --- |
| Size | 225.14 by 25.505 um, 5742.2 um2 |
| drc | pass: no violation in the KLayout deck or in Magic's full rules |
| lvs | pass: 184 devices and 7 ports match, the two dummies dropped |
| pex | pass: 188.4 fF of wiring |
| lef | pass: 7 pins, no metal outside a pin or OBS |
| Own rules | no fault (urpm 0.2 um, psdm 0.11 um and npc 0.095 um around every unit's poly, rules rpm.3 to rpm.5, which neither deck measures on res_xhigh_po) |

## 4 Resistor check

LVS does not compare resistor bodies. `make check-resistors` therefore extracts the tile
with `signoff extract signoff/dac_buffer.toml resistors` and runs
`kudzu-sizer check-resistors build/extracted/resistors.spice
build/dac_buffer/resistors.spice`. The check follows each schematic resistor as a string
of units between its two end nets, through nodes that join exactly two units, and fails
when the units in series differ at all or when any unit's width or length lies more
than 1% from the schematic's. Table 4 gives what it printed for this tile.

| Resistor | Ends | Units | W (um) | L (um) | Schematic |
| --- | --- | --- | --- | --- | --- |
| rb | nr - VSS | 13 | 0.690 | 13.345 | 13 of 0.690 x 13.345 um |
| rcn | ncr - VSS | 7 | 0.690 | 13.345 | 7 of 0.690 x 13.345 um |
| rcp | VDD - pcr | 8 | 0.690 | 13.345 | 8 of 0.690 x 13.345 um |
| rsu | VDD - ns | 71 | 0.690 | 13.345 | 71 of 0.690 x 13.345 um |
| rv1 | VDD - vref | 45 | 0.690 | 13.345 | 45 of 0.690 x 13.345 um |
| rv2 | vref - VSS | 40 | 0.690 | 13.345 | 40 of 0.690 x 13.345 um |

It also counted 2 dummy units with both ends on one net. The cargo tests run the check
on hand-written extractions of a three-string tile. Table 5 lists the cases and one run
on the real tile, whose marker on the fifth unit of rb was lengthened by 0.2 um in a copy
of the GDS and extracted again.

| Case | Outcome |
| --- | --- |
| clean tile | passes |
| ra one unit short | fails: 2 units in series in the layout, 3 in the schematic |
| one unit of rb at 0.35 um | fails: width 0.350 um in unit X5 against 0.690 um |
| one unit of ra 13.479 um long (1.004%) | fails, whether that unit comes first or last |
| one unit of ra 13.478 um long (0.997%) | passes |
| missing file | fails: cannot read |
| a length of 13.3.45 | fails, naming the file and line |
| rc in the schematic with no string | fails: no string of units between VDD and y |
| real tile, one marker 13.545 um | fails: unit length 13.545 um in unit X49, 13.345 um in the schematic (1.50% apart) |

## 5 Value against ngspice

The cargo test `drawn_string_meets_ngspice` compares rb as drawn, 13 units of 0.69 by
13.345 um, with an ngspice operating point at tt, 27 C, the body terminal on VSS. The
hand value is the kit's model formula, 13 times a body of 2000 ohm/sq over
(L - 0.0592 um) / (W - 0.056 um) and two heads of 188.2 / (W - 0.056 + 1.41) ohm.
Table 6 gives the figures.

| Netlist | Across | Hand (ohm) | ngspice (ohm) | Apart |
| --- | --- | --- | --- | --- |
| 13 units | 10 mV | 547237.5 | 547234.0 | -0.001% |
| 13 units | 0.82 V (rb's bias) | 547237.5 | 547125.6 | -0.020% |
| one body, 173.4751 um | 10 mV | 547237.5 | 547237.3 | -0.000% |
| one body, 173.4751 um | 0.82 V | 547237.5 | 547235.6 | -0.000% |

At 0.82 V the string reads 0.02% lower than the one body, because the kit's body term
follows each unit's own voltage to the substrate.

## 6 Simulation cost

The netlist was first written with every unit as its own instance. Two benches were
timed on the same schematic netlist before and after, three runs each in turn with
ngspice at tt, 3.3 V, 27 C, on a machine shared with other jobs. Table 7 gives the
median wall times, and the same for the one-body netlist that replaced it.

| Bench | Earlier netlist (s) | 184 unit instances (s) | One body per resistor (s) |
| --- | --- | --- | --- |
| swing | 2.43 | 52.15 | 3.52 (against 3.81 in the same round) |
| loop | 4.67 | 19.71 | 4.53 (against 4.53 in the same round) |

With unit instances, `signoff run signoff/dac_buffer.toml --only spec` took 2,140 s on
8 cores (13,216 s of CPU) and failed. The kit's body expression overflowed in a Newton
step ("out of range for ^") and voided the loop run at tt, -40 C, 3.6 V and the swing
run at ss, -40 C, 3.6 V. Several of the 40 mismatch samples of the supply bench at ff
(among them samples 5, 14, 15, 18, 20 and 24) settled at a false root of about
-2.5 mA. The one-body netlist keeps the earlier cost: the same run took 182 s
(1,147 s of CPU), with no voided run.

## 7 Rows on the schematic

The spec step was run once on the final netlist with `signoff run
signoff/dac_buffer.toml --only spec`. Table 8 compares each row's worst figure with
section 1 of "Class-AB buffer: every row on the schematic".

| Row | Limit | Earlier worst | Worst now | Where now |
| --- | --- | --- | --- | --- |
| open_loop_gain | >= 75 dB | 80.1 dB | 79.9 dB | ff, 125 C, 3.0 V |
| unity_gain_bandwidth | >= 3 MHz | 3.40 MHz | 3.40 MHz | ss, 125 C, 3.0 V |
| phase_margin | >= 55 deg | 56.6 deg | 56.5 deg | ff, -40 C, 3.0 V |
| psrr_10k | >= 60 dB | 64.3 dB | 64.4 dB | ss, 125 C, 3.0 V |
| swing_low | <= 0.15 V | 0.099 V | 0.101 V | ff, 125 C, 3.6 V |
| swing_high | <= 0.15 V | 0.068 V | 0.068 V | ff, 125 C, 3.6 V |
| quiescent_current | <= 200 uA | 169.3 uA | 169.1 uA | ff, -40 C, 3.6 V |
| startup_time | <= 50 us | 0.18 us | 0.24 us | ss, 125 C, 3.3 V |
| quiescent_current_mismatch | <= 200 uA | 197.9 uA | 197.4 uA | ff, sample 1 |
| gain_margin (stretch) | >= 10 dB | 5.5 dB | 5.5 dB | ff, -40 C, 3.6 V |
| psrr_1m (stretch) | >= 25 dB | 23.7 dB | 23.7 dB | ss, 125 C, 3.0 V |
| offset_sigma (stretch) | <= 2 mV | 3.01 mV | 3.01 mV | tt, 40 samples |

Every binding row is still met. At each of the 27 points of section 2 of that report,
the gain moved by at most 0.24 dB, the phase margin by at most 0.23 deg, the least gain
margin by at most 0.07 dB, the least rejection at 10 kHz by at most 0.06 dB and the
greatest current by at most 0.3 uA. Only the start-up time moved by more than a little:
the 1 us ramp with the load returned to VDD/2 at ss, 125 C, 3.3 V settles in 0.242 us,
against 0.167 us for the earlier netlist run on the same deck. It stays two hundred
times under its limit. The likely cause is the poly of rsu and of the divider, now
0.69 um wide and more than twice as long, whose capacitance to the substrate loads the
start-up and switch reference nodes. That was reasoned from the netlists and not run
apart.

## 8 Open items

The row of 225 um is long for the column of tiles in the floorplan, and folding it into
two rows was not tried. The resistor temperature study was not run again on the drawn
values.
