# Class-AB buffer: sizing, model and predictions

## 1 Sized design

The buffer is sized by `kudzu-sizer size designs/dac_buffer.toml
signoff/dac_buffer.limits.toml build/tables build/dac_buffer` from the 18 gm/ID tables,
in the run made by `make` on the commit that adds this report. Its Miller capacitors run
from OUT to the sources of the output-side summing-stage cascodes, a small one on the
PMOS side for supply rejection and a large one on the NMOS side. There is no nulling
resistor and no clamp diode. Table 1 gives the choices of that run, as
`build/dac_buffer/sizing_report.txt` lists them.

| Knob | Value |
| --- | --- |
| Unit current of the bias mirrors | 1.5 uA |
| Input tail | 8 units (12 uA at tt) |
| Summing-stage cascode current | 8 units (12 uA a side) |
| Current into each translinear stack | 9 units (13.5 uA) |
| L of the current sources | 2 um |
| L of the cascodes, gm/ID | 0.8 um, 13 |
| L of the output devices and their class-AB loops | 1 um |
| Output devices | PMOS 66 fingers, NMOS 18 fingers of 6 um |
| Stacks and class-AB devices | PMOS 28 fingers, NMOS 16 fingers of 6 um each |
| Floating current source | a quarter of the class-AB devices' fingers |
| Miller capacitors | 0.373 pF (PMOS side), 2.417 pF (NMOS side), square cap_mim_m3_1 |

The class-AB devices and the stacks are sized from the kit's mismatch coefficients
(8.2 mV um for the NMOS and 12 mV um for the PMOS), with the lower stack device and
the output device weighted by one plus the body factor of the devices stacked on them,
so that each loop's VGS sigma is 1.89 mV. A fixed-seed run of both loops alone at their
operating currents (200 samples) gave 1.99 mV (PMOS) and 1.89 mV (NMOS). The floating current source lies outside those loops
and is narrower, which takes capacitance off the mirror node of the summing stage. The
search walked the four candidates of the design file, which wider runs of up to 192
candidates had pointed to. One of the four met every binding row with the margins and
was kept.

## 2 Model

Each candidate is solved as a network of table devices. The DC operating point is found
by damped Newton steps at every point and output level, and the loop gain (broken at
INN, with the input gates' capacitance put back on OUT) and the ripple from VDD come
from an AC solution of the linearised network. Gate overlap capacitance is taken from
the kit's cgdo and cgdl, since the table's cgg and cgd are ngspice's intrinsic values,
and junction capacitance from an ngspice operating point at zero bias, scaled to each
finger's share of the diffusion. The table current is interpolated in its logarithm and
read at equal overdrive across VSB. A linear blend had put the NMOS input pair's current
at 8.44 uA where ngspice gives 4.54 uA (VSB 0.64 V, VGS 1.01 V, L = 2 um).

The model was compared with the loop bench on the sized schematic at three corners.
Table 2 gives the figures of the model's `model_points.csv` and of ngspice from the
same netlist, flat resistors, with the output at VDD/2.

| Point | UGB model | UGB ngspice | PM model | PM ngspice | Gain model | Gain ngspice |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C, 3.3 V | 6.33 MHz | 6.31 MHz | 68.3 deg | 65.2 deg | 93.1 dB | 93.2 dB |
| ss, 125 C, 3.0 V | 3.32 MHz | 3.45 MHz | 72.5 deg | 70.2 deg | 81.2 dB | 82.3 dB |
| ff, -40 C, 3.0 V | 10.61 MHz | 10.56 MHz | 60.5 deg | 56.6 deg | 98.5 dB | 98.7 dB |

The model's phase margin at VDD/2 lies 2.3 to 3.9 deg above ngspice, so the design file
asks the sizer for 3 deg more than the row. `tests/ugb_worst.rs` holds the UGB at
ss, 125 C, 3.0 V to ngspice within 10% and the phase margin at ff, -40 C, 3.0 V within
5 deg at all three levels.

## 3 Predictions against ngspice

`make check-prediction` simulates the schematic at tt, 3.3 V, 27 C with the output at
VDD/2, and the supply bench at ff, -40 C, 3.6 V with resistors and capacitors low.
Table 3 gives the figures of that run.

| Figure | Predicted | Simulated | Error | Tolerance |
| --- | --- | --- | --- | --- |
| Input-pair gm | 110.1 uS | 110.0 uS | +0.1% | 20% |
| Open-loop gain | 4.537e4 V/V | 4.580e4 V/V | -0.9% | 20% |
| Unity-gain bandwidth | 6.33 MHz | 6.31 MHz | +0.4% | 20% |
| Supply current, output at VDD - 0.3 V | 169.7 uA | 169.3 uA | +0.3% | 10% |

The planted fault `wrong_length_lookup` reads the cascodes' table at 0.5 um in the
prediction, which puts the predicted gain 61.7% below ngspice, and the check prints
"outside".

## 4 Supply current and mismatch

The sizer keeps the worst supply current 10% under the row, over both resistor models
and with 3 sigma of class-AB loop mismatch added to the output stage. Its worst figure
was 179.3 uA at ff, 125 C, 3.6 V with the kit's resistor coefficient. With flat
resistors the model gives 169.7 uA at ff, -40 C, 3.6 V against 169.3 uA in ngspice.

Over 40 fixed-seed mismatch samples the signoff run measured a supply current of
164.8 to 170.2 uA on average at ff, -40 C, 3.6 V, with a sigma of 10.0 to 10.8 uA and a
greatest value of 197.9 uA. The spread is about four times what the loop mismatch
alone gives. The likely cause, found by reasoning and not run apart, is that every
bias current is mirrored from single reference fingers whose own mismatch moves all
branches together, while the stack current enters the output current squared. The
sizer's margin does not model that part. The mismatch row
is met, with 2.1 uA to spare.
