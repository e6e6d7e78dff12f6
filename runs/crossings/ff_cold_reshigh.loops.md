# Crossing ff_cold_reshigh, bench loops

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica-bias loop with the load gates as its load | at least 45 | 62.899 | deg | ff_cold_reshigh | 62.899 | 62.899 | met on the schematic |
| Phase margin of the self-biased LO input stage | at least 45 | 95.223 | deg | ff_cold_reshigh | 95.223 | 95.223 | met on the schematic |

```
loops ff_cold_reshigh: unity_replica=3.3744e+06
 phase_replica=-117.1
 replica_dc_gain_db=53.458
 replica_unity_mhz=3.3744
 replica_phase_margin_deg=62.899
 unity_lop=6.1961e+07
 phase_lop=-84.777
 lop_dc_gain_db=19.925
 lop_unity_mhz=61.961
 lop_phase_margin_deg=95.223
 unity_lon=6.1961e+07
 phase_lon=-84.777
 lon_dc_gain_db=19.925
 lon_unity_mhz=61.961
 lon_phase_margin_deg=95.223
 lo_bias_phase_margin_deg=95.223
```
