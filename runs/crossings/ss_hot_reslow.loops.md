# Crossing ss_hot_reslow, bench loops

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica-bias loop with the load gates as its load | at least 45 | 95.107 | deg | ss_hot_reslow | 95.107 | 95.107 | met |
| Phase margin of the self-biased LO input stage | at least 45 | 88.291 | deg | ss_hot_reslow | 88.291 | 88.291 | met |

```
loops ss_hot_reslow: unity_replica=3.4325e+05
 phase_replica=-84.893
 replica_dc_gain_db=15.162
 replica_unity_mhz=0.34325
 replica_phase_margin_deg=95.107
 unity_lop=1.0889e+08
 phase_lop=-91.709
 lop_dc_gain_db=23.018
 lop_unity_mhz=108.89
 lop_phase_margin_deg=88.291
 unity_lon=1.0889e+08
 phase_lon=-91.709
 lon_dc_gain_db=23.018
 lon_unity_mhz=108.89
 lon_phase_margin_deg=88.291
 lo_bias_phase_margin_deg=88.291
```
