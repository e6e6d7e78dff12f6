# Crossing ss_hot_reshigh, bench mixer

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF | at least 10 | 18.05 | dB | ss_hot_reshigh | 18.05 | 18.05 | met on the schematic |
| Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core) | at least 10 | 18.05 | dB | ss_hot_reshigh | 18.05 | 18.05 | met on the schematic |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core) | at least -3, at most 3 | 1.0454 | dB | ss_hot_reshigh | 1.0454 | 1.0454 | met on the schematic |
| Supply power while mixing at 1.43 GHz | at most 28 | 10.21 | mW | ss_hot_reshigh | 10.21 | 10.21 | met on the schematic |

```
mixer ss_hot_reshigh: power_mw=10.21
 gain_1430_db=18.05
 gain_611_db=19.095
 gain_611_minus_1430_db=1.0454
 delta_ps=62.117
 both_off_ps=0
 switching_factor_db=-4.0323
 headroom_cg_mv=186.58
 headroom_switch_mv=89.146
 delta_611_ps=56.051
 both_off_611_ps=0
 headroom_cg_611_mv=186.33
 headroom_switch_611_mv=105.61
```
