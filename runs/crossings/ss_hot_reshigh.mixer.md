# Crossing ss_hot_reshigh, bench mixer

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF | at least 10 | 16.851 | dB | ss_hot_reshigh | 16.851 | 16.851 | met |
| Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core) | at least 10 | 16.851 | dB | ss_hot_reshigh | 16.851 | 16.851 | met |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core) | at least -3, at most 3 | 1.0499 | dB | ss_hot_reshigh | 1.0499 | 1.0499 | met |
| Supply power while mixing at 1.43 GHz | at most 28 | 10.654 | mW | ss_hot_reshigh | 10.654 | 10.654 | met |

```
mixer ss_hot_reshigh: power_mw=10.654
 gain_1430_db=16.851
 gain_611_db=17.901
 gain_611_minus_1430_db=1.0499
 gain_1430_settling_db=-0.0063
 gain_611_settling_db=-0.0036
 delta_ps=99.286
 both_off_ps=0
 switching_factor_db=-4.2042
 headroom_cg_mv=189.55
 headroom_switch_mv=121.16
 delta_611_ps=77.035
 both_off_611_ps=0
 headroom_cg_611_mv=189.21
 headroom_switch_611_mv=136.29
```
