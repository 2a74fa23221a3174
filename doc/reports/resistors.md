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

The top cell stacks every tile in one column about as wide as output_pmos (69.5 um), so
the tile `resistors` folds its units into rows. It takes the fewest rows that keep its
outline within 72 um, with a dummy unit at both ends of every row. A folded row holds an
odd count of units, for the reason given below, so the 184 units take four rows of 47
between their dummies, 49 slots to a row. The four slots left over at the end of the top
row are dummies as well. Table 3 gives the rows, numbered from 0 at the bottom as in the
placement report.

| Row | Direction | Units | Dummies |
| --- | --- | --- | --- |
| 0 | left to right | rb 13, rcn 7, rcp 8, rsu 19 | 2 |
| 1 | right to left | rsu 47 | 2 |
| 2 | left to right | rsu 5, rv1 42 | 2 |
| 3 | right to left | rv1 3, rv2 40 | 6 |

The strings follow each other in the order rb, rcn, rcp, rsu, rv1, rv2. Each unit is
entered where the one before it was left, so along a row the units are entered in turn
at the bottom head and at the top head, and neighbouring heads are joined on li1. A
string turns into the next row at the row end, inside the end dummy, through an li1
jumper from the top head of its last unit to the bottom head of the unit above. The last
unit of a row leaves by its top head only when the row holds an odd count, which is why
the count is odd. rsu turns twice and rv1 once.

Both heads of every dummy run sideways on li1 into the nearer side of the p-tap ring,
and the spare dummies of the top row run through the end dummy beside them. The ring is
on VSS, the body terminal of every unit. A string end on VSS under the bottom row or over
the top row runs on li1 straight into the ring. Every other end reaches a met2 track in
the channel below or above its row, one track to a net in each channel. A VSS track
between rows ends on the left side of the ring. The tracks of every other net meet on a
met1 strap left of the array and leave the tile as a met2 pin on its left edge. Ends of
two nets in one column that reach the same channel from both rows would need crossing
risers, and the compiler refuses such a tile; the buffer's strings have none. The rows
hold no diffusion, so the latch-up rules LU.2 and LU.3 ask for no tap strip between
them, and no resistor rule asks for one.

The unit's layers (poly, the poly-resistor marker 66/13, urpm 79/20, psdm, npc, licon
and li1) follow the kit's rules as Magic's technology file reads them: Magic extracts the
region of urpm, marker, poly and npc as sky130_fd_pr__res_xhigh_po_0p69, with the length
of the marker. One urpm and one npc shape cover the four rows.

The tile was checked with `signoff run signoff/dac_buffer.toml --only drc,lvs,pex,lef
-j 2`, in which every other tile passed as well. Table 4 gives the outcome for the tile,
with the single row of 186 slots it replaces.

| Check | Outcome | One row |
| --- | --- | --- |
| Size | 64.85 by 79.7 um, 5168.5 um2 | 225.14 by 25.505 um, 5742.2 um2 |
| drc | pass: no violation in the KLayout deck or in Magic's full rules | pass |
| lvs | pass: 184 devices and 7 ports match, the 12 dummies dropped | pass, 2 dummies |
| pex | pass: 148.4 fF of wiring | 188.4 fF |
| lef | pass: 7 pins, no metal outside a pin or OBS | pass |
| Own rules | no fault (urpm 0.2 um, psdm 0.11 um and npc 0.095 um around every unit's poly, rules rpm.3 to rpm.5, which neither deck measures on res_xhigh_po) | no fault |

## 4 Resistor check

LVS does not compare resistor bodies. `make check-resistors` therefore extracts the tile
with `signoff extract signoff/dac_buffer.toml resistors` and runs
`kudzu-sizer check-resistors build/extracted/resistors.spice
build/dac_buffer/resistors.spice`. The check follows each schematic resistor as a string
of units between its two end nets, through nodes that join exactly two units, and fails
when the units in series differ at all or when any unit's width or length lies more
than 1% from the schematic's. Table 5 gives what it printed for this tile.

| Resistor | Ends | Units | W (um) | L (um) | Schematic |
| --- | --- | --- | --- | --- | --- |
| rb | nr - VSS | 13 | 0.690 | 13.345 | 13 of 0.690 x 13.345 um |
| rcn | ncr - VSS | 7 | 0.690 | 13.345 | 7 of 0.690 x 13.345 um |
| rcp | VDD - pcr | 8 | 0.690 | 13.345 | 8 of 0.690 x 13.345 um |
| rsu | VDD - ns | 71 | 0.690 | 13.345 | 71 of 0.690 x 13.345 um |
| rv1 | VDD - vref | 45 | 0.690 | 13.345 | 45 of 0.690 x 13.345 um |
| rv2 | vref - VSS | 40 | 0.690 | 13.345 | 40 of 0.690 x 13.345 um |

It also counted 12 dummy units with both ends on one net. The cargo tests run the check
on hand-written extractions of a three-string tile. Table 6 lists the cases and one run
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
| real tile, one marker 13.545 um | fails: unit length 13.545 um in unit X55, 13.345 um in the schematic (1.50% apart) |

## 5 Value against ngspice

The cargo test `drawn_string_meets_ngspice` compares rb as drawn, 13 units of 0.69 by
13.345 um, with an ngspice operating point at tt, 27 C, the body terminal on VSS. The
hand value is the kit's model formula, 13 times a body of 2000 ohm/sq over
(L - 0.0592 um) / (W - 0.056 um) and two heads of 188.2 / (W - 0.056 + 1.41) ohm.
Table 7 gives the figures.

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
ngspice at tt, 3.3 V, 27 C, on a machine shared with other jobs. Table 8 gives the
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
signoff/dac_buffer.toml --only spec`. Table 9 compares each row's worst figure with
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

The resistor temperature study was not run again on the drawn values. The spec step was
not run again after the fold, because the tile's layout does not enter the schematic
netlist that the benches simulate.
