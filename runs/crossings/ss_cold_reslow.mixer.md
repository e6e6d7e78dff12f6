# Crossing ss_cold_reslow, bench mixer

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF | at least 10 | 17.568 | dB | ss_cold_reslow | 17.568 | 17.568 | met on the schematic |
| Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core) | at least 10 | 17.568 | dB | ss_cold_reslow | 17.568 | 17.568 | met on the schematic |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core) | at least -3, at most 3 | 0.521 | dB | ss_cold_reslow | 0.521 | 0.521 | met on the schematic |
| Supply power while mixing at 1.43 GHz | at most 28 | 10.071 | mW | ss_cold_reslow | 10.071 | 10.071 | met on the schematic |

```
mixer ss_cold_reslow: power_mw=10.071
 gain_1430_db=17.568
 gain_611_db=18.089
 gain_611_minus_1430_db=0.521
 delta_ps=70.696
 both_off_ps=0
 switching_factor_db=-4.0648
 headroom_cg_mv=312.7
 headroom_switch_mv=344.39
 delta_611_ps=43.573
 both_off_611_ps=0
 headroom_cg_611_mv=311.69
 headroom_switch_611_mv=354.73
```
