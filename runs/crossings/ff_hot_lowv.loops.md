# Crossing ff_hot_lowv, bench loops

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica-bias loop with the load gates as its load | at least 45 | 84.731 | deg | ff_hot_lowv | 84.731 | 84.731 | met |
| Phase margin of the self-biased LO input stage | at least 45 | 93.803 | deg | ff_hot_lowv | 93.803 | 93.803 | met |

```
loops ff_hot_lowv: unity_replica=4.2907e+05
 phase_replica=-95.269
 replica_dc_gain_db=35.435
 replica_unity_mhz=0.42907
 replica_phase_margin_deg=84.731
 unity_lop=7.8404e+07
 phase_lop=-86.197
 lop_dc_gain_db=19.198
 lop_unity_mhz=78.404
 lop_phase_margin_deg=93.803
 unity_lon=7.8404e+07
 phase_lon=-86.197
 lon_dc_gain_db=19.198
 lon_unity_mhz=78.404
 lon_phase_margin_deg=93.803
 lo_bias_phase_margin_deg=93.803
```
