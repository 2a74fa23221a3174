# Sizer search time

## 1 Change

`kudzu-sizer size` spent most of its time finding the VGS that carries a given current,
by 50 halvings of a four-dimensional table lookup. The search now takes the table's
slice at the device's length, VSB and VDS once and bisects on that slice, with the full
sixteen-term interpolation taken only near the crossing, so every bit of VGS is the
same as before. The candidates run on every core and are gathered back in their own
order, so the choice is that of a serial run.

## 2 Outputs

The five outputs of `kudzu-sizer size designs/dac_buffer.toml signoff/dac_buffer.limits.toml
build/tables OUTDIR` (sizes.toml, predicted.toml, dac_buffer.spice, sizing_report.txt and
model_points.csv) were compared with `cmp` against those of the binary built from commit
27c84c9 and are the same bytes. The cargo test `vgs_search_matches_the_plain_bisection`
compares the slice search with the plain bisection bit for bit on the committed small
tables, and `vgs_search_fails_as_before` checks that a current above the table's reach
and a length off the grid fail with the same messages.

## 3 Time

Both binaries were run side by side on the same command, in turn, five times each after
one warm-up on all 8 cores and three times each pinned to two cores. The figures below
are whole-process medians over those runs, measured on commit dd3a3aa against the
binary of 27c84c9.

| Run | Binary | User (s) | Sys (s) | CPU (s) | Wall (s) |
| --- | --- | --- | --- | --- | --- |
| 8 cores | 27c84c9 | 65.53 | 0.47 | 66.00 | 66.12 |
| 8 cores | dd3a3aa | 5.67 | 0.53 | 6.20 | 1.06 |
| 2 cores | 27c84c9 | 62.34 | 0.50 | 62.84 | 62.88 |
| 2 cores | dd3a3aa | 5.09 | 0.46 | 5.55 | 2.86 |

The median ratio of the new binary to the old is 0.092 in CPU time and 0.016 in wall
time on 8 cores, and 0.088 and 0.046 on two cores. The aim of under 1 s on 8 cores was
missed by a small margin: the median wall time was 1.06 s, with a fastest run of 0.93 s.

## 4 Later change

The sizer of the cascoded Miller buffer interpolates the table current in its logarithm
(sizing report, section 2), so the slice search, which was exact only for a linear
blend, was taken out again. `vgs_for` now bisects on the table lookup down to 0.1 uV,
and the search time is set by the network solutions of each candidate instead.
