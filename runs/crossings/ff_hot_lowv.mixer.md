# Crossing ff_hot_lowv, bench mixer

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF | at least 10 | 12.529 | dB | ff_hot_lowv | 12.529 | 12.529 | met on the schematic |
| Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core) | at least 10 | 12.529 | dB | ff_hot_lowv | 12.529 | 12.529 | met on the schematic |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core) | at least -3, at most 3 | 0.5803 | dB | ff_hot_lowv | 0.5803 | 0.5803 | met on the schematic |
| Supply power while mixing at 1.43 GHz | at most 28 | 10.817 | mW | ff_hot_lowv | 10.817 | 10.817 | met on the schematic |

```
mixer ff_hot_lowv: power_mw=10.817
 gain_1430_db=12.529
 gain_611_db=13.109
 gain_611_minus_1430_db=0.5803
 delta_ps=86.42
 both_off_ps=0
 switching_factor_db=-4.1356
 headroom_cg_mv=390.46
 headroom_switch_mv=132.57
 delta_611_ps=99.401
 both_off_611_ps=0
 headroom_cg_611_mv=392.53
 headroom_switch_611_mv=153.97
```
