# Crossing ss_hot_reslow, bench mixer

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF | at least 10 | 13.653 | dB | ss_hot_reslow | 13.653 | 13.653 | met on the schematic |
| Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core) | at least 10 | 13.653 | dB | ss_hot_reslow | 13.653 | 13.653 | met on the schematic |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core) | at least -3, at most 3 | 0.5896 | dB | ss_hot_reslow | 0.5896 | 0.5896 | met on the schematic |
| Supply power while mixing at 1.43 GHz | at most 28 | 10.353 | mW | ss_hot_reslow | 10.353 | 10.353 | met on the schematic |

```
mixer ss_hot_reslow: power_mw=10.353
 gain_1430_db=13.653
 gain_611_db=14.243
 gain_611_minus_1430_db=0.5896
 delta_ps=64.072
 both_off_ps=0
 switching_factor_db=-4.0393
 headroom_cg_mv=291.92
 headroom_switch_mv=215.4
 delta_611_ps=56.395
 both_off_611_ps=0
 headroom_cg_611_mv=290.27
 headroom_switch_611_mv=220.7
```
