# Class-AB buffer: top cell

## 1 Floorplan

The top cell `dac_buffer` measures 104.900 by 689.480 um, 72,327 um2 with the guard
ring, against 37,358 um2 for the eleven tiles alone. The tiles stand in one column
right of a 23.6 um met3 channel of 25 tracks, and the widest tile (bias, 75.3 um) sets
the block's width. Table 1 gives each tile's place as written in
`build/dac_buffer/dac_buffer.placement.txt` by `make`.

| Tile | x (um) | y (um) | Width (um) | Height (um) | Placed |
| --- | --- | --- | --- | --- | --- |
| bias | 26.600 | 3.000 | 75.300 | 137.830 | as drawn |
| resistors | 26.600 | 140.860 | 64.850 | 79.700 | as drawn |
| pmos_pair | 26.600 | 220.590 | 41.300 | 64.900 | as drawn |
| nmos_sources | 26.600 | 285.520 | 25.300 | 40.600 | as drawn |
| nmos_cascodes | 26.600 | 326.120 | 21.700 | 34.500 | as drawn |
| miller | 26.600 | 360.620 | 41.240 | 54.400 | turned over |
| nmos_pair | 26.600 | 415.020 | 41.300 | 40.600 | as drawn |
| pmos_cascodes | 26.600 | 455.650 | 26.500 | 34.500 | as drawn |
| pmos_sources | 26.600 | 490.150 | 42.900 | 42.200 | as drawn |
| output_pmos | 26.600 | 532.350 | 69.500 | 102.300 | as drawn |
| output_nmos | 26.600 | 634.680 | 69.500 | 51.800 | as drawn |

The Miller tile is turned over so that ccp and its fp2 pin face the rest of the fp2
group above it, and ccn with fn2 faces the NMOS cascodes below it.

## 2 Routes and wiring capacitance

The nets below were measured on the pex check's netlist of the top cell. The wiring
capacitance of a net is the sum of every capacitor on it, to the supplies and to every
other net. The tiles' share is the same sum over each tile's own extracted netlist,
and the routing share is the difference, which holds the channel, the local track and
the coupling between neighbouring tiles. Table 2 gives the figures, with the met3
track and the met2 runs from the floorplan report.

| Net | Route | met3 (um) | met2 runs (um) | Wiring (fF) | In the tiles (fF) | Routing (fF) |
| --- | --- | --- | --- | --- | --- | --- |
| na | channel | 179.1 | 39.0 | 304.7 | 264.2 | 40.5 |
| nb | channel | 311.1 | 36.6 | 237.0 | 184.0 | 53.0 |
| fp2 | local track | 87.6 | 0 | 90.5 | 80.7 | 9.8 |
| fn2 | channel | 132.3 | 64.8 | 222.5 | 196.0 | 26.6 |
| OUT | channel | 250.8 | 69.8 | 363.8 | 323.2 | 40.6 |

fp2's tile share includes the 17.9 fF of met4 over met3 under ccp that Magic puts in
parallel with the plate. The whole cell carries 4,722 fF of wiring.

One build of the same floorplan put fp2 on a channel track of its own (87.6 um of met3
and 61.6 um of met2 runs) in place of the local track. Its wiring rose to 104.1 fF, a
routing share of 23.4 fF, so the local track saves 13.6 fF. The other four nets moved
by less than 0.4 fF. That build was not kept. Because the four fp2 tiles stand
together, even the channel route stays well under the 0.1 pF that a route along the
whole channel would add.

## 3 Guard ring

The ring's tap runs from (0.4, 0.4) to (104.5, 689.08) um, 0.6 um wide on every side,
with its opening 2 um clear of every other shape. The draft guard-ring check (KLayout
Python), not yet in this branch, was run on `build/dac_buffer/dac_buffer.gds` with top
cell `dac_buffer`. It found one closed ring of 949.896 um2 that reaches the VSS pin and
no other, and printed GUARD RING PASS. With the ring's one line in the compiler
replaced by no ring, the same check failed, finding the resistor tile's own ring as
the outermost with most shapes outside it. LVS cannot see the ring, so only that check
covers it.

## 4 Sign-off

`signoff run signoff/dac_buffer.toml --only drc,lvs,pex,lef -j 2` was run on the
final build. Table 3 gives the verdicts for the top cell. Every tile passed the same
four checks in that run.

| Check | Verdict | Detail |
| --- | --- | --- |
| drc | pass | no violation in the KLayout deck or Magic's full rules |
| lvs | pass | 52 devices and 5 ports match |
| pex | pass | 4,722 fF of wiring, capacitance only |
| lef | pass | 104.9 by 689.48 um, 5 pins, no metal outside a PIN or OBS |

The spec group was not run, so no row after extraction is judged here. Antenna rules
and density rules were not run, as for the tiles.

## 5 Open items

The area stretch row asks for 30,000 um2 and the block is 72,327 um2. The tiles alone
take 37,358 um2, so the row cannot be met with these tiles in any floorplan. Of the
rest, the channel takes about 16,100 um2, the ring and its 2 um gap about 4,700 um2,
and about 14,100 um2 beside the narrow tiles holds nothing. The block is 6.6 times as
tall as it is wide. A second column of tiles on the channel's other side would shorten
it and share the channel.
