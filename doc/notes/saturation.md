# Headroom on the x side

The x side of the mirror sits one driver Vsg below AVDD, and the mirror, its cascode and a swap switch must fit into that Vsg. In the first cut the output device (75/1 um, weak inversion at 10 uA) had a Vsg of about 0.8 V at tt and 0.69 V at fast, while the vcp bias gave the mirror devices 0.60 to 0.62 V of Vds against a Vdsat of 0.33 to 0.41 V. The x-side cascode was left with 0.18 V at tt (2 mV beyond Vdsat) and 0.05 V at fast, in triode (loop bench, state A, code 0, schematic, after the HBT array change).

The loop bench now prints `saturation_mv`, the smallest Vds beyond Vdsat among the mirror, its cascodes, the collector cascodes and the output device, and `switch_drop_mv`, the largest drop across a conducting swap switch. Vds is taken from the node voltages in each device's forward direction and Vdsat from the PSP model, so a device biased backwards shows a negative margin.

Changes, each checked with the loop bench at tt, slow and fast (schematic):

| change | reason |
|---|---|
| output device 75/1 um ng=6 to 10/1 um ng=2 | Vsg rises by about 0.15 V, so x sits lower |
| vcp diode 1.6/10 um to 2.8/10 um | the mirror devices get 0.42 to 0.55 V of Vds, still 0.15 V or more beyond Vdsat |
| PMOS cascodes 10/0.5 um to 16/0.5 um | Vdsat falls from 0.21 to 0.19 V at fast |
| swap switches 4/0.5 um to 6/0.5 um | drop falls from 30 to 20 mV at tt |

With the first two changes at 12/1 um and 2.4/10 um the fast corner kept only 52 mV, so both were taken one step further. Result on the schematic: `saturation_mv` 139.9 (tt), 116.1 (slow) and 131.0 (fast), `switch_drop_mv` 20.6, 25.6 and 19.9, phase margin 64.1, 71.3 and 57.5 deg. The smaller output device halves its gm, so the loop's unity-gain frequency fell from about 0.44 to 0.36 MHz. The higher driver Vsg also keeps x lower during start-up, and the highest collector voltage in the powerup run at tt fell from 1.466 to 1.410 V.
