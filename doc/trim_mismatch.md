# Trim under mismatch

The offset codes are searched per pixel, so a static mismatch of MN1, MP1,
the OTA's input pair or the DAC units is trimmed away as long as the code it
asks for stays inside the offset DAC's range (0 to 12827 LSB steps) and the
residual stays within the specification's 50 mV. The record below runs the
whole trim bench (benches/trim.py) on mismatch samples at tt to show both.

`make trim-mc` runs `signoff sim corners/trim_mc.toml trim --corner tt --samples 5`.
Its configuration holds one row, the specification's trim row with
`samples = 5`. Each sample is one seed of signoff's fixed draw on the kit's
mismatch model sections (MOS, resistors, cap_cmim). Every DAC unit capacitor
is its own instance and draws on its own; MN1, MP1 and each OTA device draw
once each. Every ngspice run of a sample carries the same seed and lists the
channel's devices ahead of the bench's pixels, so the channel's draw should
repeat from run to run of one sample. That is not checked yet: the first
sample's search and judged runs must agree on a code's residual.

The bench prints, per sample, `residual_mv` (worst judged residual over both
places and both orders) and `offset_margin_codes` (the smallest distance of
any code from either end of the range).

## Record

| date | command | samples run | worst residual (mV) | smallest margin (codes) |
|---|---|---|---|---|
| 2026-12-20 | `make trim-mc RECORD_JOBS=3` | 5 of 5 | 2.201 (sample 1) | 4572 (sample 4) |
| 2026-12-21 | `make trim-mc RECORD_JOBS=3` | 5 of 5 | 1.881 (sample 5) | 5150 (sample 1) |

Schematic netlists of commit ffe7292 (the bus buffer before its 12.8 pF
compensation, which the trim bench's integrator and S/H do not reach
through any node it measures). Every sample met the specification's 50 mV.

| sample | residual_mv | offset_margin_codes | drift_mv_per_k |
|---|---|---|---|
| 1 | 2.201 | 4614 | 0.0002 |
| 2 | 0.948 | 4592 | 0.0004 |
| 3 | 2.056 | 4582 | 0.0016 |
| 4 | 2.073 | 4572 | 0.0016 |
| 5 | 1.835 | 4582 | 0.0014 |

Across the samples the bias code moved by 25 codes (5451 to 5476) and the
−10 % pixel's first offset code by 48 (8207 to 8255), so the mismatch of
MN1, MP1, the OTA and the DAC units uses about 0.4 % of the offset DAC's
range; the codes stay more than 4500 steps from either end.

The second record ran on the schematic netlists of commit 4d0dd88, with
MN1's park switch and the offset plate's reset level at 0.20 vdda. Every
sample met the specification's 50 mV.

| sample | residual_mv | offset_margin_codes | drift_mv_per_k |
|---|---|---|---|
| 1 | 1.690 | 5150 | 0.0012 |
| 2 | 1.702 | 5157 | 0.0012 |
| 3 | 1.796 | 5169 | 0.0002 |
| 4 | 1.054 | 5176 | 0.0008 |
| 5 | 1.881 | 5171 | 0.0010 |

The bias code moved by 34 codes (6199 to 6233) and the −10 % pixel's first
offset code by 26 (7006 to 7032) across the samples; the codes stay more
than 5000 steps from either end of the range.

