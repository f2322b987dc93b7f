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
| 2026-12-20 | not run | 0 of 5 | no figure | no figure |

Not run yet. The trim bench took 20 CPU-minutes at tt without mismatch
(2026-12-20, 22 ngspice runs), so the five samples need about 100
CPU-minutes, which did not fit beside the three sign-off corners in that
session. Without mismatch at tt the worst residual is 2.15 mV and the codes
sit 4602 steps from the nearer end of the range.
