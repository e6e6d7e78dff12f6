# Crossing ss_hot_reshigh, bench loops

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica-bias loop with the load gates as its load | at least 45 | 75.805 | deg | ss_hot_reshigh | 75.805 | 75.805 | met |
| Phase margin of the self-biased LO input stage | at least 45 | 90.138 | deg | ss_hot_reshigh | 90.138 | 90.138 | met |

```
loops ss_hot_reshigh: unity_replica=9.9748e+05
 phase_replica=-104.19
 replica_dc_gain_db=41.079
 replica_unity_mhz=0.99748
 replica_phase_margin_deg=75.805
 unity_lop=7.1079e+07
 phase_lop=-89.862
 lop_dc_gain_db=23.018
 lop_unity_mhz=71.079
 lop_phase_margin_deg=90.138
 unity_lon=7.1079e+07
 phase_lon=-89.862
 lon_dc_gain_db=23.018
 lon_unity_mhz=71.079
 lon_phase_margin_deg=90.138
 lo_bias_phase_margin_deg=90.138
```
