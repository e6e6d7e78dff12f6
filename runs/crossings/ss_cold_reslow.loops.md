# Crossing ss_cold_reslow, bench loops

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica-bias loop with the load gates as its load | at least 45 | 78.948 | deg | ss_cold_reslow | 78.948 | 78.948 | met |
| Phase margin of the self-biased LO input stage | at least 45 | 87.368 | deg | ss_cold_reslow | 87.368 | 87.368 | met |

```
loops ss_cold_reslow: unity_replica=1.036e+06
 phase_replica=-101.05
 replica_dc_gain_db=39.494
 replica_unity_mhz=1.036
 replica_phase_margin_deg=78.948
 unity_lop=1.2404e+08
 phase_lop=-92.633
 lop_dc_gain_db=24.212
 lop_unity_mhz=124.04
 lop_phase_margin_deg=87.368
 unity_lon=1.2404e+08
 phase_lon=-92.633
 lon_dc_gain_db=24.212
 lon_unity_mhz=124.04
 lon_phase_margin_deg=87.368
 lo_bias_phase_margin_deg=87.368
```
