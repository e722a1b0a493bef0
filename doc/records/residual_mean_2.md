# Mean residual, attempt 2

A record of the target for the row `residual_mean` (mean over ten seeds within -0.05 to 0.05 mV at tt, slow and fast, against the row's -0.12 to 0.12 mV). The figures are the proxy bench's (`signoff sim runs/glitch.toml swap_glitch --corner CORNER`, 2026-12-26) on the core drawn and extracted with the dummy, other blocks schematic.

| change | error at the strobe | glitch area | kept |
|---|---|---|---|
| `xdummy` in the drawn core, 6/0.5 um, source and drain on `x`, gate on `gsw` | -20 (tt), -32 (fast) uV, against 141 and 151 uV without it | -0.070 (tt), -0.115 (fast) mV us | no, overcorrects |

`gsw` rises faster than the level-shifted `swap` that gated the dummy of attempt 1, so the dummy in the core returns more charge per width. From the two sizes and the core without the dummy, the error crosses zero near 5.3 um at tt and 5.0 um at fast, and attempt 3 takes 5 um.
