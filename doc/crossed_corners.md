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

Run on 2026-12-21 with `signoff sim corners/crossed.toml, the runs of make crossed one by one (shifter; settle and dac; stability; linearity; noise at all seven crossings)`, schematic netlists, cells of commit 97159ee. This page is written by
flow/crossed_doc.py from the logs of that run.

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
| ss_hot_3v0 | 75.21 | 69.13 |
| ff_cold_3v6 | 68.19 | 80.48 |
| ff_hot_3v0 | 72.8 | 64.88 |
| sf | 71.71 | 74.89 |
| fs | 71.58 | 75.75 |
| ss_cold_bcs | 71.38 | 67.79 |
| ff_hot_wcs | 72.56 | 80.83 |

### settle

| crossing | t_settle_ns |
|---|---|
| ss_hot_3v0 | 82.33 |
| ff_cold_3v6 | 40.99 |
| ff_hot_3v0 | 51.75 |
| sf | 60.07 |
| fs | 56.8 |
| ss_cold_bcs | 55.74 |
| ff_hot_wcs | 61.65 |

### dac

| crossing | bias_msb_min_step | bias_lsb_min_step | offset_msb_min_step | offset_lsb_min_step | bias_overlap | offset_overlap |
|---|---|---|---|---|---|---|
| ss_hot_3v0 | 0.9999 | 0.9916 | 1 | 0.9979 | 0.7851 | 0.79 |
| ff_cold_3v6 | 1 | 0.9962 | 1 | 0.9995 | 0.7825 | 0.7834 |
| ff_hot_3v0 | 1 | 0.996 | 1 | 0.9996 | 0.7836 | 0.7864 |
| sf | 1 | 0.9941 | 1 | 0.999 | 0.7839 | 0.7869 |
| fs | 1 | 0.9941 | 1 | 0.999 | 0.7839 | 0.7869 |
| ss_cold_bcs | 1 | 0.9957 | 1 | 0.9996 | 0.7825 | 0.7834 |
| ff_hot_wcs | 0.9999 | 0.9928 | 1 | 0.9972 | 0.7852 | 0.79 |

### linearity

| crossing | max_dev_pct |
|---|---|
| ss_hot_3v0 | 0.01897 |
| ff_cold_3v6 | 0.005604 |
| ff_hot_3v0 | 0.003453 |
| sf | 0.00621 |
| fs | 0.01021 |
| ss_cold_bcs | 0.01767 |
| ff_hot_wcs | 0.003035 |

### noise

| crossing | ratio |
|---|---|
| ss_hot_3v0 | 0.6451 |
| ff_cold_3v6 | 0.689 |
| ff_hot_3v0 | 0.6501 |
| sf | 0.5418 |
| fs | 0.5401 |
| ss_cold_bcs | 0.7086 |
| ff_hot_wcs | 0.6454 |

## Rows missed

None of the rows run was missed.
