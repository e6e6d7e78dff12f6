# Crossing ff_cold_reshigh, bench loops

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica-bias loop with the load gates as its load | at least 45 | 65.81 | deg | ff_cold_reshigh | 65.81 | 65.81 | met |
| Phase margin of the self-biased LO input stage | at least 45 | 94.977 | deg | ff_cold_reshigh | 94.977 | 94.977 | met |

```
loops ff_cold_reshigh: unity_replica=2.6719e+06
 phase_replica=-114.19
 replica_dc_gain_db=51.11
 replica_unity_mhz=2.6719
 replica_phase_margin_deg=65.81
 unity_lop=5.8401e+07
 phase_lop=-85.023
 lop_dc_gain_db=19.922
 lop_unity_mhz=58.401
 lop_phase_margin_deg=94.977
 unity_lon=5.8401e+07
 phase_lon=-85.023
 lon_dc_gain_db=19.922
 lon_unity_mhz=58.401
 lon_phase_margin_deg=94.977
 lo_bias_phase_margin_deg=94.977
```
