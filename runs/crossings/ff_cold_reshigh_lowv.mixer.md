# Crossing ff_cold_reshigh_lowv, bench mixer

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF | at least 10 | 20.758 | dB | ff_cold_reshigh_lowv | 20.758 | 20.758 | met |
| Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core) | at least 10 | 20.758 | dB | ff_cold_reshigh_lowv | 20.758 | 20.758 | met |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core) | at least -3, at most 3 | 0.8935 | dB | ff_cold_reshigh_lowv | 0.8935 | 0.8935 | met |
| Supply power while mixing at 1.43 GHz | at most 28 | 10.78 | mW | ff_cold_reshigh_lowv | 10.78 | 10.78 | met |

```
mixer ff_cold_reshigh_lowv: power_mw=10.78
 gain_1430_db=20.758
 gain_611_db=21.652
 gain_611_minus_1430_db=0.8935
 gain_1430_settling_db=-0.022
 gain_611_settling_db=-0.0051
 delta_ps=80.418
 both_off_ps=0
 switching_factor_db=-4.1069
 headroom_cg_mv=304.29
 headroom_switch_mv=137.48
 delta_611_ps=80.845
 both_off_611_ps=0
 headroom_cg_611_mv=306
 headroom_switch_611_mv=149.54
```
