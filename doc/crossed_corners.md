# Crossed corners

The sign-off corners pair the slow process with cold and the low supply, and the fast
process with hot and the high supply. The crossings below take the other pairings that the
specification's ranges allow, once, outside CI, with the limits of the specification's rows
for the same benches (corners/crossed.limits.toml). The level shifters get two crossings of
their own, the logic supply at one end against the analog supply at the other.

| crossing | process | vdda (V) | vddd (V) | temperature (C) | passives |
|---|---|---|---|---|---|
| ss_hot_3v0 | ss | 3.0 | 1.08 | 85 | wcs |
| ff_cold_3v6 | ff | 3.6 | 1.32 | -20 | bcs |
| ff_hot_3v0 | ff | 3.0 | 1.08 | 85 | bcs |
| sf | sf | 3.3 | 1.2 | 25 | typ |
| fs | fs | 3.3 | 1.2 | 25 | typ |
| ss_cold_bcs | ss | 3.0 | 1.08 | -20 | bcs |
| ff_hot_wcs | ff | 3.6 | 1.32 | 85 | wcs |
| shift_1v08_3v6 | ss | 3.6 | 1.08 | -20 | wcs |
| shift_1v32_3v0 | ff | 3.0 | 1.32 | 85 | bcs |

Run on 2026-12-20 with `signoff sim corners/crossed.toml BENCH --corner CROSSINGS -j 1, for shifter (05:31 UTC), dac (05:36) and stability, settle and linearity together (07:15); noise not run`, schematic netlists, cells of commit d3ee585 with uncommitted changes to cg_input, integrator and miller_buf (last edited 06:10 UTC; the shifter and dac runs predate the integrator and buffer edits, which touch neither block).

## Figures

### shifter

| crossing | shifter_delay_ns | shifter_edge_ns | shifter_static_na | ibo_ua | ibb_ua |
|---|---|---|---|---|---|
| ss_hot_3v0 | 3.244 | 1.967 | 0.0838 | 3.836 | 3.836 |
| ff_cold_3v6 | 1.49 | 0.9538 | 0.09637 | 6.545 | 6.545 |
| ff_hot_3v0 | 2.286 | 1.351 | 4.013 | 5.154 | 5.154 |
| sf | 2.102 | 1.271 | 0.1461 | 4.873 | 4.873 |
| fs | 2.041 | 1.48 | 0.03876 | 5.13 | 5.13 |
| ss_cold_bcs | 2.706 | 1.663 | 0.002658 | 4.312 | 4.312 |
| ff_hot_wcs | 1.82 | 1.171 | 4.894 | 5.604 | 5.604 |
| shift_1v08_3v6 | 2.894 | 1.493 | 0.002679 | 4.923 | 4.923 |
| shift_1v32_3v0 | 2.02 | 1.351 | 4.722 | 5.154 | 5.154 |

### stability

| crossing | int_pm_deg | buf_pm_deg |
|---|---|---|
| ss_hot_3v0 | 75.15 | 90.28 |
| ff_cold_3v6 | 68.11 | 78.12 |
| ff_hot_3v0 | 72.73 | 83 |
| sf | 84.09 | 91.05 |
| fs | 71.51 | 90.1 |
| ss_cold_bcs | 71.31 | 83.8 |
| ff_hot_wcs | 72.5 | 93.66 |

### settle

| crossing | t_settle_ns |
|---|---|
| ss_hot_3v0 | 85.24 |
| ff_cold_3v6 | 43.99 |
| ff_hot_3v0 | 50.01 |
| sf | 62.04 |
| fs | 59.65 |
| ss_cold_bcs | 55.32 |
| ff_hot_wcs | 68.01 |

### dac

| crossing | bias_msb_min_step | bias_lsb_min_step | offset_msb_min_step | offset_lsb_min_step | bias_overlap | offset_overlap |
|---|---|---|---|---|---|---|
| ss_hot_3v0 | 1 | 0.9999 | 1 | 1 | 0.7851 | 0.79 |
| ff_cold_3v6 | 1 | 1 | 1 | 1 | 0.7825 | 0.7834 |
| ff_hot_3v0 | 1 | 0.9998 | 1 | 0.9999 | 0.7836 | 0.7864 |
| sf | 1 | 0.9999 | 1 | 1 | 0.7839 | 0.7869 |
| fs | 1 | 1 | 1 | 1 | 0.7839 | 0.7869 |
| ss_cold_bcs | 1 | 1 | 1 | 1 | 0.7825 | 0.7834 |
| ff_hot_wcs | 1 | 0.9999 | 1 | 1 | 0.7852 | 0.79 |

### linearity

| crossing | max_dev_pct |
|---|---|
| ss_hot_3v0 | 0.001506 |
| ff_cold_3v6 | 0.0008251 |
| ff_hot_3v0 | 0.001889 |
| sf | 0.001161 |
| fs | 0.001022 |
| ss_cold_bcs | 0.0008567 |
| ff_hot_wcs | 0.001533 |

## Rows missed

None of the rows run was missed.

Not run: noise.

## Observations

Every block that was run works at every crossing and meets its rows. The
slowest settling is at ss_hot_3v0 (85.2 ns against 100 ns), the slow buffer
at the low supply and hot, which no sign-off corner combines. The OTA's DC
gain in the stability bench falls to 70.7 dB at ss_hot_3v0 and 72.1 dB at
ff_hot_3v0 (84 to 95 dB elsewhere), under the plan's 80 dB, while the
linearity row still holds with a deviation of 0.0019 % at most.

At sf the stability bench's operating point has int at 3.30 V and the hold
node at 0.22 V (1.5 to 1.8 V at every other crossing), so the margins it
prints there (84.1° and 91.1°) describe a loop with its OTA at a rail, not
the working integrator. The bench prints its operating point but does not
check it. That crossing's stability is therefore not shown yet.

The noise bench was not run at the crossings: it takes 15 to 25 minutes a
corner, and the time went to the trim bench at the sign-off corners. The
`make crossed` target runs it at every crossing (NOISE_CROSSINGS narrows the
list).
