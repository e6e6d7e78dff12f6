# Crossing ss_cold_reslow, bench mixer

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF | at least 10 | 16.241 | dB | ss_cold_reslow | 16.241 | 16.241 | met |
| Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core) | at least 10 | 16.241 | dB | ss_cold_reslow | 16.241 | 16.241 | met |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core) | at least -3, at most 3 | 0.6545 | dB | ss_cold_reslow | 0.6545 | 0.6545 | met |
| Supply power while mixing at 1.43 GHz | at most 28 | 10.497 | mW | ss_cold_reslow | 10.497 | 10.497 | met |

```
mixer ss_cold_reslow: power_mw=10.497
 gain_1430_db=16.241
 gain_611_db=16.895
 gain_611_minus_1430_db=0.6545
 gain_1430_settling_db=-0.0076
 gain_611_settling_db=-0.0049
 delta_ps=102.7
 both_off_ps=0
 switching_factor_db=-4.2241
 headroom_cg_mv=315.35
 headroom_switch_mv=366.1
 delta_611_ps=92.189
 both_off_611_ps=0
 headroom_cg_611_mv=314.54
 headroom_switch_611_mv=376.06
```
