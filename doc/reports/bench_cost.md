# Class-AB buffer: testbench cost

## 1 Swing testbench

The swing testbench (`benches/swing.sp`) finds the output range of the unity-gain
follower, loaded by 10 kohm and 20 pF to VDD/2, over which its incremental gain stays
within 0.1% of unity. The definition is unchanged. The gain at a point of the 2 mV grid
from 0 V to VDD is the central difference of its two neighbours (one-sided at a rail,
as `deriv` gives it on a full sweep). The region is walked out from the grid point
nearest VDD/2 to the first point past the limit on each side, and each edge is
interpolated between the last point inside and the first outside. A region that reaches
a rail ends at the rail point. With no region at VDD/2 nothing is printed, and both rows
fail on the missing figures.

The old deck solved the whole grid, 1,501 to 1,801 points. Under `ngbehavior=hs`, which
signoff sets for sky130, ngspice runs a full operating-point search with gmin stepping at
every DC sweep point, so each point costs about as much as a lone `op` (0.10 to 0.17 s of
CPU in the old runs). The new deck solves only what the decision needs, 28 to 31
operating points a run:

1. A `tf` at VDD/2 checks that the region exists.
2. On each side, `tf` probes walk out from VDD/2 at 1024, 512, 256, 128, 64, 32, 16, 8,
   4 and 2 mV from the rail and at the rail itself, up to the first probe outside the
   limit. The gap between the last probe inside and the first outside is then halved
   with further probes down to 4 mV.
3. The grid points around that gap are solved by short DC sweeps on the same 2 mV grid,
   and the walk and the interpolation are done on them as on the full sweep. A `tf`
   gives the exact small-signal gain, which can differ from the grid difference next to
   the edge. Where the first grid point tested is outside, the grid walk therefore heads
   inward to the last point inside (seen at tt, 125 C, 3.3 V, low side).
4. Every solved grid point is checked for a false root (output more than 0.1 V past a
   rail, or more than 10 mA drawn). One found leaves both figures unprinted.

The old deck solved such points again as the mean of two neighbouring operating points.
None of the 27 full sweeps on the study netlist (section 2) needed that, as their logs
hold no operating-point run besides the sweep, so the re-solve was dropped and the check
kept.

Between VDD/2 and the edge the walk is coarse. A dip of the gain narrower than the probe
spacing would stop the full sweep but not the walk. At the two points traced
probe by probe (tt, 125 C, 3.3 V and ss, -40 C, 3.6 V), the gain error at the walk
probes 0.256 V or more from a rail was at most 1.3e-5, about 1% of the limit.

## 2 Swing edges, old and new deck

Both decks were run at the 27 points of the specification on the study netlist. Table 1
gives the distance of each edge from its rail, as the rows print it, in mV.

| Point | Old low | New low | Old high | New high |
| --- | --- | --- | --- | --- |
| tt, 3.0 V, -40 C | 8.0004 | 8.0004 | 14.1867 | 14.1867 |
| tt, 3.0 V, 27 C | 9.8768 | 9.8768 | 18.4753 | 18.4753 |
| tt, 3.0 V, 125 C | 15.6643 | 15.6643 | 26.4161 | 26.4161 |
| tt, 3.3 V, -40 C | 8.0031 | 8.0031 | 15.1025 | 15.1025 |
| tt, 3.3 V, 27 C | 9.9510 | 9.9510 | 19.5050 | 19.5050 |
| tt, 3.3 V, 125 C | 16.0467 | 16.0467 | 27.6589 | 27.6589 |
| tt, 3.6 V, -40 C | 8.0068 | 8.0068 | 15.8981 | 15.8981 |
| tt, 3.6 V, 27 C | 10.3646 | 10.3646 | 20.5261 | 20.5261 |
| tt, 3.6 V, 125 C | 16.6230 | 16.6230 | 28.9333 | 28.9333 |
| ss, 3.0 V, -40 C | 8.0053 | 8.0053 | 31.8568 | 31.8568 |
| ss, 3.0 V, 27 C | 9.9952 | 9.9952 | 35.0241 | 35.0241 |
| ss, 3.0 V, 125 C | 14.6523 | 14.6523 | 38.5464 | 38.5464 |
| ss, 3.3 V, -40 C | 8.0059 | 8.0059 | 33.0229 | 33.0229 |
| ss, 3.3 V, 27 C | 10.0031 | 10.0031 | 36.5151 | 36.5151 |
| ss, 3.3 V, 125 C | 15.2004 | 15.2004 | 40.4335 | 40.4335 |
| ss, 3.6 V, -40 C | 8.2091 | 8.2091 | 34.1213 | 34.1213 |
| ss, 3.6 V, 27 C | 10.4518 | 10.4518 | 37.9627 | 37.9627 |
| ss, 3.6 V, 125 C | 15.7919 | 15.7919 | 42.2779 | 42.2779 |
| ff, 3.0 V, -40 C | 7.9975 | 7.9975 | 14.4343 | 14.4343 |
| ff, 3.0 V, 27 C | 9.9271 | 9.9271 | 18.9583 | 18.9583 |
| ff, 3.0 V, 125 C | 18.3004 | 18.3004 | 27.7079 | 27.7079 |
| ff, 3.3 V, -40 C | 8.0030 | 8.0030 | 15.3817 | 15.3817 |
| ff, 3.3 V, 27 C | 10.2913 | 10.2913 | 19.9824 | 19.9824 |
| ff, 3.3 V, 125 C | 18.8341 | 18.8341 | 29.0177 | 29.0177 |
| ff, 3.6 V, -40 C | 8.1396 | 8.1396 | 16.2837 | 16.2837 |
| ff, 3.6 V, 27 C | 10.8542 | 10.8542 | 21.1618 | 21.1619 |
| ff, 3.6 V, 125 C | 19.3748 | 19.3748 | 30.3191 | 30.3191 |

The largest difference is 2e-8 mV on the low edge and 1.7e-5 mV on the high edge
(ff, 3.6 V, 27 C), far inside the 1 mV allowed. The remaining difference is the
convergence of the operating points, as both decks solve the same grid points.

## 3 Supply and offset testbenches

`benches/supply.sp` now solves a lone `op` at each output level (0.3 V, VDD/2 and
VDD - 0.3 V, load returned to the input), and `benches/offset.sp` a lone `op` at VDD/2.
The old decks walked a DC sweep up from 0.3 V because a lone `op` on the earlier netlist,
whose nulling-resistor nodes had no DC path, could land on a false root. The study
netlist has no such node. Table 2 compares the figures of both decks on it.

| Testbench | Runs | Figures | Largest difference | Allowed |
| --- | --- | --- | --- | --- |
| supply | 27 points | 81 iq_ua | 1e-8 uA | 0.1 uA |
| offset | 40 samples at tt | 40 offset_mv | 1.4e-8 mV | 0.01 mV |

Every lone `op` converged by dynamic gmin stepping, with no source stepping and no
error in any log, so no point still needs the sweep. The printed names and their order
are as before.

## 4 CPU per run

Each testbench was run once at tt, 3.3 V, 27 C and once at ss, 3.0 V, 125 C on the
study netlist, with at most three runs at a time. Table 3 gives the CPU time (user plus
system) of the ngspice process. The offset testbench gives one mismatch sample per run,
and sample 1 is shown.

| Testbench | tt, 3.3 V, 27 C (s) | ss, 3.0 V, 125 C (s) |
| --- | --- | --- |
| loop | 5.28 | 4.71 |
| psrr | 1.17 | 0.96 |
| swing | 4.15 | 3.58 |
| supply | 1.03 | 0.88 |
| startup | 33.01 | 33.00 |
| offset | 0.79 | 0.74 |
| swing, old deck | 235.36 | 169.91 |
| supply, old deck | 5.46 | 3.53 |
| offset, old deck | 3.14 | 2.19 |

The full sets behind tables 1 and 2 ran two to six at a time, and table 4 gives their
totals. The new swing set is the run of the final deck. Its slowest run took 6.42 s
(tt, 3.0 V, -40 C), and the slowest old one 309.79 s (tt, 3.6 V, -40 C).

| Testbench | Runs | Old deck (s) | New deck (s) |
| --- | --- | --- | --- |
| swing | 27 | 6,259.0 | 126.0 |
| supply | 27 | 136.6 | 26.3 |
| offset | 40 | 122.2 | 28.5 |

Start-up is now the costliest testbench, at 33 s a run at both points measured.

## 5 CPU of one spec run

The spec step of `signoff run signoff/dac_buffer.toml` on the sized buffer (the sizing
with 8 stack units, one step before the sizing of the buffer sizing report) was run
again deck by deck from its run folders, four at a time, each ngspice process under
`/usr/bin/time`. Table 5 gives the CPU time (user plus system) of every run of that
step. The supply testbench includes the 80 runs of the mismatch current row.

| Testbench | Runs | CPU (s) | Slowest run (s) |
| --- | --- | --- | --- |
| loop | 27 | 118.8 | 5.17 |
| psrr | 27 | 31.8 | 1.52 |
| swing | 27 | 75.4 | 3.42 |
| supply | 107 | 127.3 | 1.61 |
| startup | 27 | 832.5 | 35.55 |
| offset | 40 | 39.5 | 1.13 |
| all | 255 | 1,225.3 | |

Start-up takes two thirds of the step.

## 6 Netlist and commands

Every figure was made on the study netlist `build/dac_buffer/dac_buffer.spice` with
cascoded Miller compensation (0.5 pF from OUT to fp2 and 3.0 pF from OUT to fn2, no
nulling resistors or clamp diodes), written from the first sizing. Its SHA-256 is
`e567af9841728ce596d4a46b6972208ea3cb9deede14e50a7c1656a89a6221c3`.
The old decks are those of commit `ee7b504` and ran from a copy of the worktree at that
commit. The new decks are those of the commit that adds this report. The tools were
ngspice-45 and signoff 1.6c, on an 8-core Xeon at 2.0 GHz shared with other work. CPU
was read by `/usr/bin/time -f "%U %S %e"`, placed around each ngspice process by a
wrapper first on PATH, and every run had its own `--out` folder.

The following commands were run from the worktree, or from that copy for the old decks:

```
signoff sim signoff/dac_buffer.toml swing --schematic --corner tt,ss,ff \
    --at vdd=3.0,3.3,3.6 --at temp=-40,27,125 -j 6
signoff sim signoff/dac_buffer.toml supply --schematic --corner tt,ss,ff \
    --at vdd=3.0,3.3,3.6 --at temp=-40,27,125 -j 2
signoff sim signoff/dac_buffer.toml offset --schematic -j 2
signoff sim signoff/dac_buffer.toml BENCH --schematic --corner tt --at vdd=3.3 --at temp=27 -j 1
signoff sim signoff/dac_buffer.toml BENCH --schematic --corner ss --at vdd=3.0 --at temp=125 -j 1
cargo test --release --locked --test bench_psrr_swing --test bench_supply_startup_offset
```

The old swing set ran with `-j 4`. BENCH was each of loop, psrr, swing, supply and
startup. Offset took the same corner flags with `--samples 2`, because signoff takes
either none or at least two samples. Both cargo test groups passed (11 and 15 tests) with the new decks, and
their test files were not changed. No run was made on an extracted netlist, as the
buffer has no layout, and neither `signoff run` nor the CI spec step was run.
