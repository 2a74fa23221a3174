# Class-AB buffer: rows after extraction

## 1 Extracted netlist

Every row of the buffer is judged on the extraction of the top cell `dac_buffer`.
Magic writes each finger and each resistor unit as a device of its own, 907 MOS and
196 resistor instances for the schematic's 44 devices and six resistors. With each
instance carrying its own copy of the kit's model, one loop run took more than a
minute in place of about 5 s, so the whole spec group would not fit the CI budget.
`kudzu-sizer fold-extraction` therefore writes Magic's extraction with parallel
fingers folded into one device each (m and mult set to the finger count, junction
areas and perimeters summed) and each unit string folded into one body of the
string's value at the typical sheet. Every net and every parasitic capacitor is kept.
A capacitor on an inner net of a string moves to the nearer end of the string, and
one across a segment of the same string is dropped: 43.6 fF of 4,721.6 fF in the
current extraction. Wire capacitance only is extracted (parasitics = "c").

The fold was compared with Magic's own netlist once, on the loop bench at ff, -40 C,
3.0 V (the worst point), both decks run with ngspice 45 and one thread. Table 1 gives
the phase margin at the three output levels.

| Output | Magic's netlist (deg) | Folded (deg) |
| --- | --- | --- |
| 0.3 V | 67.954 | 67.957 |
| VDD/2 | 48.637 | 48.667 |
| VDD - 0.3 V | 58.471 | 58.526 |

The folded run took 6.8 s of CPU and Magic's netlist 134 s.

## 2 Rows

The figures below come from `signoff run signoff/dac_buffer.toml` on commit 5663186
(rows after extraction) and from the CI run of commit 3aad116 (schematic). Every point
is one of the 27 corners at each of the three output levels, 81 values a row, and the
current-mismatch and offset rows take 40 fixed-seed samples. Table 2 lists each row's
worst figure and where it occurs.

| Row | Limit | Schematic | Where | Extracted | Where |
| --- | --- | --- | --- | --- | --- |
| open_loop_gain | at least 75 dB | 79.89 | ff, 125 C, 3.0 V | 79.90 | ff, 125 C, 3.0 V |
| unity_gain_bandwidth | at least 3 MHz | 3.395 MHz | ss, 125 C, 3.0 V | 3.233 MHz | ss, 125 C, 3.0 V |
| phase_margin | at least 55 deg | 56.52 | ff, -40 C, 3.0 V | **49.92** | ff, -40 C, 3.0 V |
| psrr_10k | at least 60 dB | 64.35 | ss, 125 C, 3.0 V | 62.70 | ss, 125 C, 3.0 V |
| swing_low | at most 0.15 V | 0.1007 | ff, 125 C, 3.6 V | 0.1006 | ff, 125 C, 3.6 V |
| swing_high | at most 0.15 V | 0.0678 | ff, 125 C, 3.6 V | 0.0678 | ff, 125 C, 3.6 V |
| quiescent_current | at most 200 uA | 169.10 | ff, -40 C, 3.6 V | 169.18 | ff, -40 C, 3.6 V |
| startup_time | at most 50 us | 0.242 | ss, 125 C, 3.3 V | 0.424 | ss, 125 C, 3.3 V |
| quiescent_current_mismatch | at most 200 uA | 197.44 | ff, sample 1 | 188.58 | ff, sample 31 |
| gain_margin (stretch) | at least 10 dB | 5.50 | ff, -40 C, 3.6 V | 5.40 | ff, -40 C, 3.6 V |
| psrr_1m (stretch) | at least 25 dB | 23.73 | ss, 125 C, 3.0 V | 17.51 | ss, 125 C, 3.0 V |
| offset_sigma (stretch) | at most 2 mV | 3.007 | tt | 3.094 | tt |
| area (stretch) | at most 30,000 um2 | not measured | | 72,326 | bounding box |

Phase margin is missed after extraction at 9 of the 81 points and stays in
`signoff/pending` with its figure. The other binding rows are met. The mismatch
samples of the extracted netlist differ from the schematic's, because the folded
devices draw their mismatch in another order, so the two mismatch figures are
different samples of one spread.

## 3 Wiring capacitance

Table 3 gives the wiring capacitance of the output gates, both cascode sources and
OUT, summed over every capacitor on the net in the extraction of the same run, and
the share that the routing between tiles adds.

| Net | Node | Wiring (fF) | Added between tiles (fF) |
| --- | --- | --- | --- |
| na | output PMOS gate | 304.7 | 40.5 |
| nb | output NMOS gate | 237.0 | 53.0 |
| fp2 | PMOS-side cascode source | 90.5 | 9.8 |
| fn2 | NMOS-side cascode source | 222.5 | 26.6 |
| OUT | output | 363.8 | 40.6 |

The fp2 figure holds the 17.9 fF that Magic puts in parallel with ccp (design review
N-14). fp2 runs on a local met3 track among its four tiles and not in the shared
channel, and its routing between tiles adds 9.8 fF, far below the 0.1 pF that design
review DR-14 counts for a route through the channel.

## 4 Where the phase margin goes

The loop deck at ff, -40 C, 3.0 V was run again with the parasitic capacitors on one
net removed at a time. Table 4 gives the phase margin at VDD/2, where it is least.

| Capacitors removed | Phase margin (deg) |
| --- | --- |
| none (the extracted netlist) | 48.67 |
| all | 53.09 |
| on nb | 54.45 |
| on na | 48.96 |
| on fp2 | 48.45 |
| on fn2 | 47.40 |
| on OUT | 44.82 |
| on la and lb | 50.46 |

Even with no wiring at all the extracted netlist keeps 3.4 deg less than the
schematic: its row-end dummies put junctions on the signal nets, its edge fingers carry
a whole diffusion where the schematic gives each finger half, and Magic counts the
MIM capacitors about 5% high. The wiring on the output NMOS gate nb costs 5.8 deg, most
of it inside output_pmos (103 fF) and output_nmos (75 fF), where each row of the
array carries a met2 track for every net. The capacitance on OUT and fn2 helps the
margin. A fix must either size for the wiring (the sizer models none) or take the
output gates' tracks out of the arrays' shared rows.

## 5 Run cost

The spec group of the run above took 410 s wall on 8 cores while another sizing run
shared them. The CPU of a CI run is given in the closing note of the issue and in
`.ci/run`'s stage times.
