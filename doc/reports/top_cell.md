# Class-AB buffer: top cell

## 1 Floorplan

The top cell `dac_buffer` measures 104.900 by 615.720 um, 64,589 um2 with the guard
ring, against 37,932 um2 for the eleven tiles alone. The tiles stand in one column
right of a 23.6 um met3 channel of 25 tracks. The resistor row is turned a quarter
and stands beside the narrow tiles, so the widest tile (bias, 75.3 um) sets the
block's width. Table 1 gives each tile's place as written in
`build/dac_buffer/dac_buffer.placement.txt` by `make`.

| Tile | x (um) | y (um) | Width (um) | Height (um) | Placed |
| --- | --- | --- | --- | --- | --- |
| bias | 26.600 | 3.000 | 75.300 | 137.830 | as drawn |
| pmos_pair | 26.600 | 146.830 | 41.300 | 64.900 | as drawn |
| nmos_sources | 26.600 | 211.760 | 25.300 | 40.600 | as drawn |
| nmos_cascodes | 26.600 | 252.360 | 21.700 | 34.500 | as drawn |
| miller | 26.600 | 286.860 | 41.240 | 54.400 | turned over |
| nmos_pair | 26.600 | 341.260 | 41.300 | 40.600 | as drawn |
| pmos_cascodes | 26.600 | 381.890 | 26.500 | 34.500 | as drawn |
| pmos_sources | 26.600 | 416.390 | 42.900 | 42.200 | as drawn |
| output_pmos | 26.600 | 458.590 | 69.500 | 102.300 | as drawn |
| output_nmos | 26.600 | 560.920 | 69.500 | 51.800 | as drawn |
| resistors | 67.930 | 146.830 | 25.505 | 225.140 | turned a quarter, pins down |

The resistors' met2 corridor lies at y = 140.830 um, 65.935 by 6.000 um, between the
bias and the PMOS pair. With the resistor row in the column, as first built, the block
was 254.740 by 635.285 um (161,833 um2).

## 2 Routes and wiring capacitance

The nets below were measured on the pex check's netlist of the top cell. The wiring
capacitance of a net is the sum of every capacitor on it, to the supplies and to every
other net. The tiles' share is the same sum over each tile's own extracted netlist,
and the routing share is the difference, which holds the channel, the local track and
the coupling between neighbouring tiles. Table 2 gives the figures.

| Net | Route | met3 (um) | met2 runs (um) | Wiring (fF) | In the tiles (fF) | Routing (fF) |
| --- | --- | --- | --- | --- | --- | --- |
| na | channel | 179.1 | 39.0 | 304.7 | 264.2 | 40.5 |
| nb | channel | 311.1 | 36.6 | 237.0 | 184.0 | 53.0 |
| fp2 | local track | 87.6 | 0 | 90.5 | 80.7 | 9.8 |
| fn2 | channel | 132.3 | 64.8 | 222.6 | 196.0 | 26.6 |
| OUT | channel | 250.8 | 69.8 | 364.5 | 323.2 | 41.3 |

fp2's tile share includes the 17.9 fF of met4 over met3 under ccp that Magic puts in
parallel with the plate. The whole cell carries 4,698 fF of wiring.

One build of the same floorplan put fp2 on a channel track of its own (87.6 um of met3
and 61.6 um of met2 runs) in place of the local track. Its wiring rose to 104.1 fF,
a routing share of 23.4 fF, so the local track saves 13.6 fF. The figures of the other
four nets moved by less than 0.4 fF. That build was not kept.

## 3 Guard ring

The ring's tap runs from (0.4, 0.4) to (104.5, 615.32) um, 0.6 um wide on every side,
with its opening 2 um clear of every other shape. The draft guard-ring check (KLayout
Python), not yet in this branch, was run on `build/dac_buffer/dac_buffer.gds` with
top cell `dac_buffer`. It found one closed ring of 861.384 um2 that reaches the VSS
pin and no other, and printed GUARD RING PASS.
LVS cannot see the ring, so only that check covers it.

## 4 Sign-off

`signoff run signoff/dac_buffer.toml --only drc,lvs,pex,lef -j 2` was run on the
final build. Table 3 gives the verdicts for the top cell. Every tile passed the same
four checks in that run.

| Check | Verdict | Detail |
| --- | --- | --- |
| drc | pass | no violation in the KLayout deck or Magic's full rules |
| lvs | pass | 52 devices and 5 ports match |
| pex | pass | 4,698 fF of wiring, capacitance only |
| lef | pass | 104.9 by 615.72 um, 5 pins, no metal outside a PIN or OBS |

The spec group was not run, so no row after extraction is judged here. Antenna rules
and density rules were not run, as for the tiles.

## 5 Open items

The area stretch row asks for 30,000 um2 and the block is 64,589 um2. The tiles alone
take 37,932 um2, so the row cannot be met with these tiles in any floorplan. Of the
rest, the channel takes 14,390 um2, the ring and its 2 um gap 4,290 um2, and about
8,000 um2 beside the narrow tiles holds nothing. The block is 5.9 times as tall as it
is wide. A second column of tiles on the channel's other side would shorten it and
share the channel.
