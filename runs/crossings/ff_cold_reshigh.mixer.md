# Crossing ff_cold_reshigh, bench mixer

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole mixer at typical: conversion gain, 1.43 GHz RF to 20 MHz IF | at least 10 | 24.011 | dB | ff_cold_reshigh | 24.011 | 24.011 | met on the schematic |
| Conversion gain, 1.43 GHz RF, 20 MHz IF, every corner (extracted core) | at least 10 | 24.011 | dB | ff_cold_reshigh | 24.011 | 24.011 | met on the schematic |
| Gain at 611 MHz less gain at 1.43 GHz, 20 MHz IF (extracted core) | at least -3, at most 3 | 0.9763 | dB | ff_cold_reshigh | 0.9763 | 0.9763 | met on the schematic |
| Supply power while mixing at 1.43 GHz | at most 28 | 14.555 | mW | ff_cold_reshigh | 14.555 | 14.555 | met on the schematic |

```
mixer ff_cold_reshigh: power_mw=14.555
 gain_1430_db=24.011
 gain_611_db=24.988
 gain_611_minus_1430_db=0.9763
 delta_ps=73.507
 both_off_ps=0
 switching_factor_db=-4.0764
 headroom_cg_mv=592.51
 headroom_switch_mv=109.3
 delta_611_ps=72.775
 both_off_611_ps=0
 headroom_cg_611_mv=594.69
 headroom_switch_611_mv=120.69
```
