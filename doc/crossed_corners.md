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

Run on 2026-12-20 with `make crossed RECORD_JOBS=2 NOISE_CROSSINGS=ss_cold_bcs,ff_cold_3v6 (the shifter from the same target on commit a8f4500)`, schematic netlists, cells of commit 8093c5f. This page is written by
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
| ss_hot_3v0 | 75.15 | 63.58 |
| ff_cold_3v6 | 68.11 | 73.18 |
| ff_hot_3v0 | 72.73 | 59.28 |
| sf | 71.64 | 68.42 |
| fs | 71.51 | 68.98 |
| ss_cold_bcs | 71.31 | 62.18 |
| ff_hot_wcs | 72.5 | 73.44 |

### settle

| crossing | t_settle_ns |
|---|---|
| ss_hot_3v0 | 85.89 |
| ff_cold_3v6 | 37.28 |
| ff_hot_3v0 | 58.77 |
| sf | 54.57 |
| fs | 50.97 |
| ss_cold_bcs | 60.39 |
| ff_hot_wcs | 56.02 |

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
| ff_cold_3v6 | 0.0008249 |
| ff_hot_3v0 | 0.001889 |
| sf | 0.001161 |
| fs | 0.001019 |
| ss_cold_bcs | 0.0008567 |
| ff_hot_wcs | 0.001533 |

### noise

| crossing | ratio |
|---|---|
| ff_cold_3v6 | 0.7033 |
| ss_cold_bcs | 0.7183 |

## Rows missed

| row | crossing | figure | limit |
|---|---|---|---|
| noise | ss_hot_3v0 | no figure (not run, or the run failed) | max 0.75 |
| noise | ff_hot_3v0 | no figure (not run, or the run failed) | max 0.75 |
| noise | sf | no figure (not run, or the run failed) | max 0.75 |
| noise | fs | no figure (not run, or the run failed) | max 0.75 |
| noise | ff_hot_wcs | no figure (not run, or the run failed) | max 0.75 |
| stability_buffer | ff_hot_3v0 | 59.28 | min 60 |
