# Class-AB buffer: every row on the schematic

## 1 Worst figures at 27 points

Every row of the buffer was run on the schematic netlist that `make` writes, at the
three process corners, 3.0, 3.3 and 3.6 V and -40, 27 and 125 C, by
`signoff run signoff/dac_buffer.toml` on the sizing of the commit that adds this report
(spec step 213 s on 8 cores, with `--only spec`). Table 1 gives each row's worst schematic figure and where
it occurs. Offset and the mismatch current are taken over 40 fixed-seed mismatch
samples.

| Row | Limit | Worst on the schematic | Where | Status |
| --- | --- | --- | --- | --- |
| open_loop_gain | >= 75 dB | 80.1 dB | ff, 125 C, 3.0 V | met |
| unity_gain_bandwidth | >= 3 MHz | 3.40 MHz | ss, 125 C, 3.0 V | met |
| phase_margin | >= 55 deg | 56.6 deg | ff, -40 C, 3.0 V | met |
| psrr_10k | >= 60 dB | 64.3 dB | ss, 125 C, 3.0 V | met |
| swing_low | <= 0.15 V | 0.099 V | ff, 125 C, 3.6 V | met |
| swing_high | <= 0.15 V | 0.068 V | ff, 125 C, 3.6 V | met |
| quiescent_current | <= 200 uA | 169.3 uA | ff, -40 C, 3.6 V, output VDD - 0.3 V | met |
| startup_time | <= 50 us | 0.18 us | ss, 125 C, 3.6 V | met |
| quiescent_current_mismatch (project's row) | <= 200 uA | 197.9 uA | ff, 40 samples | met |
| gain_margin (stretch) | >= 10 dB | 5.5 dB | ff, -40 C, 3.6 V | missed |
| psrr_1m (stretch) | >= 25 dB | 23.7 dB | ss, 125 C, 3.0 V | missed |
| offset_sigma (stretch) | <= 2 mV | 3.01 mV | tt, 40 samples | missed |
| area (stretch) | <= 30000 um2 | not measured | no layout | open |

Every supply and offset figure came from one operating point a level, and every one
converged, so the DC sweeps that the nulling-resistor compensation needed are gone.
The start-up figure is the worst of six runs at each point (both ramps, the load
returned to VDD/2, VSS and VDD), and all 162 runs settled.

## 2 Loop figures at each point

Table 2 gives the spread over the three output levels at each point of the same run.

| Process | Temp (C) | VDD (V) | Gain (dB) | UGB (MHz) | PM (deg) | Least GM (dB) | Least PSRR 10 kHz (dB) | Greatest current (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -40 | 3.0 | 98.8 to 100.4 | 7.15 to 9.03 | 64.0 to 77.2 | 6.3 | 72.1 | 137.9 |
| tt | -40 | 3.3 | 99.8 to 100.7 | 7.25 to 9.29 | 64.5 to 77.9 | 6.2 | 72.3 | 142.4 |
| tt | -40 | 3.6 | 100.6 to 100.9 | 7.35 to 9.49 | 65.0 to 78.5 | 6.1 | 72.4 | 146.4 |
| tt | 27 | 3.0 | 92.3 to 95.7 | 5.68 to 6.47 | 64.6 to 79.5 | 6.9 | 70.2 | 129.1 |
| tt | 27 | 3.3 | 93.2 to 96.2 | 5.75 to 6.62 | 65.2 to 80.2 | 6.9 | 70.4 | 132.6 |
| tt | 27 | 3.6 | 94.0 to 96.7 | 5.81 to 6.75 | 65.7 to 80.8 | 6.8 | 70.5 | 135.9 |
| tt | 125 | 3.0 | 81.1 to 88.8 | 4.16 to 4.18 | 65.8 to 81.8 | 7.7 | 66.5 | 112.9 |
| tt | 125 | 3.3 | 82.1 to 89.5 | 4.21 to 4.26 | 66.3 to 82.5 | 7.7 | 66.7 | 115.6 |
| tt | 125 | 3.6 | 83.0 to 90.0 | 4.25 to 4.35 | 66.8 to 83.0 | 7.7 | 66.9 | 118.3 |
| ss | -40 | 3.0 | 98.4 to 100.6 | 5.75 to 7.22 | 69.0 to 81.6 | 6.6 | 70.0 | 123.8 |
| ss | -40 | 3.3 | 99.6 to 100.9 | 5.89 to 7.52 | 69.7 to 82.1 | 6.5 | 70.0 | 130.1 |
| ss | -40 | 3.6 | 100.7 to 101.3 | 6.04 to 7.77 | 70.4 to 82.5 | 6.4 | 70.0 | 136.4 |
| ss | 27 | 3.0 | 92.3 to 96.5 | 4.61 to 5.22 | 69.4 to 83.2 | 7.3 | 68.1 | 117.1 |
| ss | 27 | 3.3 | 93.4 to 97.1 | 4.70 to 5.40 | 70.1 to 83.7 | 7.2 | 68.1 | 122.2 |
| ss | 27 | 3.6 | 94.4 to 97.6 | 4.81 to 5.57 | 70.7 to 84.1 | 7.2 | 68.1 | 127.7 |
| ss | 125 | 3.0 | 82.3 to 90.1 | 3.40 to 3.45 | 70.2 to 84.9 | 8.3 | 64.3 | 103.7 |
| ss | 125 | 3.3 | 83.6 to 90.9 | 3.48 to 3.58 | 70.8 to 85.4 | 8.3 | 64.5 | 108.2 |
| ss | 125 | 3.6 | 84.9 to 91.5 | 3.56 to 3.70 | 71.5 to 85.7 | 8.4 | 64.6 | 113.0 |
| ff | -40 | 3.0 | 98.7 to 99.2 | 9.20 to 11.94 | 56.6 to 72.1 | 5.7 | 74.1 | 159.9 |
| ff | -40 | 3.3 | 99.4 to 99.6 | 9.33 to 12.29 | 57.0 to 72.5 | 5.6 | 74.3 | 164.8 |
| ff | -40 | 3.6 | 99.6 to 100.5 | 9.45 to 12.56 | 57.4 to 72.8 | 5.5 | 74.4 | 169.3 |
| ff | 27 | 3.0 | 91.9 to 94.8 | 7.29 to 8.46 | 57.8 to 73.4 | 6.3 | 72.2 | 149.3 |
| ff | 27 | 3.3 | 92.8 to 95.4 | 7.36 to 8.66 | 58.2 to 74.3 | 6.3 | 72.4 | 153.2 |
| ff | 27 | 3.6 | 93.4 to 95.8 | 7.43 to 8.83 | 58.7 to 75.1 | 6.2 | 72.5 | 156.9 |
| ff | 125 | 3.0 | 80.1 to 87.4 | 5.32 to 5.42 | 59.6 to 77.0 | 6.9 | 68.4 | 130.3 |
| ff | 125 | 3.3 | 81.1 to 88.1 | 5.38 to 5.53 | 60.1 to 77.8 | 6.9 | 68.6 | 133.4 |
| ff | 125 | 3.6 | 82.0 to 88.7 | 5.43 to 5.65 | 60.6 to 78.6 | 6.9 | 68.8 | 136.4 |

The phase margin is least at VDD/2 on the fast corners, where both output devices idle
and the output pole (their gm over the 20 pF load) lies closest to the crossing. The
gain margin of the cascoded Miller stage stays under the stretch row's 10 dB at every
point.

## 3 Planted faults

The faults step of the CI run applied each patch to a copy, rebuilt it with `make` and
ran the row it must fail. Table 3 gives the outcome.

| Fault | Row | Outcome |
| --- | --- | --- |
| half_compensation | phase_margin | 20.2 to 64.0 deg over 81 values, 64 below 55 deg, least at ff, -40 C, 3.6 V |
| oversized_class_ab_bias | quiescent_current | 204.4 to 366.2 uA over 81 values, all above 200 uA |
| wrong_length_lookup | make check-prediction | predicted gain 61.7% below ngspice, "outside" |

## 4 Supply current over mismatch

The project's row `quiescent_current_mismatch` runs the supply bench over 40 fixed-seed
mismatch samples at tt (3.3 V, 27 C) and at ff (3.6 V, -40 C). Table 4 gives the
statistics of that run at each output level.

| Corner | Output | Mean (uA) | Sigma (uA) | Greatest (uA) |
| --- | --- | --- | --- | --- |
| tt | 0.3 V | 127.4 | 7.8 | 148.2 |
| tt | VDD/2 | 130.6 | 7.6 | 151.1 |
| tt | VDD - 0.3 V | 133.3 | 7.4 | 152.5 |
| ff | 0.3 V | 164.8 | 10.8 | 193.8 |
| ff | VDD/2 | 169.3 | 10.5 | 197.9 |
| ff | VDD - 0.3 V | 170.2 | 10.0 | 196.3 |

The spread is about four times what the loop mismatch alone gives. Section 4 of the
sizing report gives the likely cause, which was found by reasoning and not run apart.

## 5 Bench cross-checks

Each bench was compared once with a hand value or a second simulation in the cargo
tests. Table 5 gives the cases.

| Bench | Case | Hand or second value | Bench |
| --- | --- | --- | --- |
| psrr | stand-in coupling 1e-3 of VDD through a zero at 100 kHz | 59.957 and 39.957 dB | 59.957 and 39.957 dB |
| swing | stand-in with soft clips 0.120 V and 0.200 V from the rails | 0.120 and 0.200 V | 0.1200 and 0.2000 V |
| supply | buffer at tt, 27 C, 3.3 V, VDD/2 | 129.904 uA summed over the devices on VDD | 129.905 uA |
| startup | stand-in with a 1 V error and 5 us time constant | 23.026 us | 23.016 us (1 us ramp) |
| offset | stand-ins with 3.0 and -2.0 mV offsets | 3.0 and -2.0 mV | 2.998 and -2.002 mV |
| loop | the same buffer with the loop broken by a 1 GH inductor | within 1 dB and 2 deg | agree at all three levels |
