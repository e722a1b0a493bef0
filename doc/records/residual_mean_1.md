# Mean residual, attempt 1

A record of the target for the row `residual_mean`, the signed state difference B minus A after calibration averaged over the ten seeds of each corner, within -0.05 to 0.05 mV at tt, slow and fast. The row itself allows -0.12 to 0.12 mV. The figures are the proxy bench's (`signoff sim runs/glitch.toml swap_glitch --corner CORNER`, 2026-12-26), extracted core, other blocks schematic. The error is the input-referred reading at the strobe less the settled state difference, as the section "Residue at the strobe" of the swap glitch note defines it.

| change | error at the strobe | glitch area | kept |
|---|---|---|---|
| none (core as in the CI run of 03:36 UTC) | 141 (tt), 117 (slow), 151 (fast) uV | 0.781, 0.565 and 1.044 mV us | |
| 2 fF from the level-shifted `swap` to `x`, in the bench | 95 uV at tt | 0.541 mV us | no, a probe |
| -2 fF from `swap` to `x`, in the bench | 188 uV at tt | 1.018 mV us | no, a probe |
| 2 fF from `swap` to `g`, in the bench | 197 uV at tt | 1.067 mV us | no, a probe |
| PMOS of 4.5/0.5 um with source and drain on `x`, gate on `swap`, in the bench | 31 (tt), 27 (fast) uV | 0.204 (tt), 0.263 (fast) mV us | no, sizes the dummy in the core |
| the same at 9/0.5 um | -50 uV at tt | -0.235 mV us | no |

The probes put the missing charge on `x`, about 20 fC at tt. A dummy gated by the level-shifted `swap` in the bench nulls the error near 6 um at tt and 5.5 um at fast.
