# Crossing ss_hot_reslow, bench mixer

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF | at least 10 | 12.793 | dB | ss_hot_reslow | 12.793 | 12.793 | met |
| Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core) | at least 10 | 12.793 | dB | ss_hot_reslow | 12.793 | 12.793 | met |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core) | at least -3, at most 3 | 0.6593 | dB | ss_hot_reslow | 0.6593 | 0.6593 | met |
| Supply power while mixing at 1.43 GHz | at most 28 | 10.779 | mW | ss_hot_reslow | 10.779 | 10.779 | met |

```
mixer ss_hot_reslow: power_mw=10.779
 gain_1430_db=12.793
 gain_611_db=13.452
 gain_611_minus_1430_db=0.6593
 gain_1430_settling_db=0.0006
 gain_611_settling_db=0.0008
 delta_ps=100.34
 both_off_ps=0
 switching_factor_db=-4.2103
 headroom_cg_mv=294.25
 headroom_switch_mv=242.8
 delta_611_ps=77.428
 both_off_611_ps=0
 headroom_cg_611_mv=292.84
 headroom_switch_611_mv=250.32
```
