# Crossing ff_cold_reshigh, bench mixer

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF | at least 10 | 22.132 | dB | ff_cold_reshigh | 22.132 | 22.132 | met |
| Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core) | at least 10 | 22.132 | dB | ff_cold_reshigh | 22.132 | 22.132 | met |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core) | at least -3, at most 3 | 0.7997 | dB | ff_cold_reshigh | 0.7997 | 0.7997 | met |
| Supply power while mixing at 1.43 GHz | at most 28 | 15.206 | mW | ff_cold_reshigh | 15.206 | 15.206 | met |

```
mixer ff_cold_reshigh: power_mw=15.206
 gain_1430_db=22.132
 gain_611_db=22.932
 gain_611_minus_1430_db=0.7997
 gain_1430_settling_db=-0.0341
 gain_611_settling_db=-0.0138
 delta_ps=80.999
 both_off_ps=0
 switching_factor_db=-4.1096
 headroom_cg_mv=602.08
 headroom_switch_mv=145.7
 delta_611_ps=80.522
 both_off_611_ps=0
 headroom_cg_611_mv=603.53
 headroom_switch_611_mv=154.94
```
