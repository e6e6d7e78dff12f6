# Crossing ff_cold_reshigh_lowv, bench mixer

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF | at least 10 | 22.424 | dB | ff_cold_reshigh_lowv | 22.424 | 22.424 | met on the schematic |
| Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core) | at least 10 | 22.424 | dB | ff_cold_reshigh_lowv | 22.424 | 22.424 | met on the schematic |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core) | at least -3, at most 3 | 1.0363 | dB | ff_cold_reshigh_lowv | 1.0363 | 1.0363 | met on the schematic |
| Supply power while mixing at 1.43 GHz | at most 28 | 10.341 | mW | ff_cold_reshigh_lowv | 10.341 | 10.341 | met on the schematic |

```
mixer ff_cold_reshigh_lowv: power_mw=10.341
 gain_1430_db=22.424
 gain_611_db=23.46
 gain_611_minus_1430_db=1.0363
 delta_ps=68.012
 both_off_ps=0
 switching_factor_db=-4.0542
 headroom_cg_mv=295.9
 headroom_switch_mv=105.87
 delta_611_ps=71.334
 both_off_611_ps=0
 headroom_cg_611_mv=298.26
 headroom_switch_611_mv=118.54
```
