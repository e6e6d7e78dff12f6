# Crossing ff_hot_lowv, bench mixer

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF | at least 10 | 11.721 | dB | ff_hot_lowv | 11.721 | 11.721 | met |
| Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core) | at least 10 | 11.721 | dB | ff_hot_lowv | 11.721 | 11.721 | met |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core) | at least -3, at most 3 | 0.5711 | dB | ff_hot_lowv | 0.5711 | 0.5711 | met |
| Supply power while mixing at 1.43 GHz | at most 28 | 11.254 | mW | ff_hot_lowv | 11.254 | 11.254 | met |

```
mixer ff_hot_lowv: power_mw=11.254
 gain_1430_db=11.721
 gain_611_db=12.292
 gain_611_minus_1430_db=0.5711
 gain_1430_settling_db=0.0004
 gain_611_settling_db=0.0038
 delta_ps=99.5
 both_off_ps=0
 switching_factor_db=-4.2055
 headroom_cg_mv=397.47
 headroom_switch_mv=161.75
 delta_611_ps=109.87
 both_off_611_ps=0
 headroom_cg_611_mv=398.91
 headroom_switch_611_mv=179.04
```
