# Crossing ff_cold_reshigh_lowv, bench loops

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica-bias loop with the load gates as its load | at least 45 | 66.034 | deg | ff_cold_reshigh_lowv | 66.034 | 66.034 | met |
| Phase margin of the self-biased LO input stage | at least 45 | 93.683 | deg | ff_cold_reshigh_lowv | 93.683 | 93.683 | met |

```
loops ff_cold_reshigh_lowv: unity_replica=2.5975e+06
 phase_replica=-113.97
 replica_dc_gain_db=50.767
 replica_unity_mhz=2.5975
 replica_phase_margin_deg=66.034
 unity_lop=6.0647e+07
 phase_lop=-86.317
 lop_dc_gain_db=20.576
 lop_unity_mhz=60.647
 lop_phase_margin_deg=93.683
 unity_lon=6.0647e+07
 phase_lon=-86.317
 lon_dc_gain_db=20.576
 lon_unity_mhz=60.647
 lon_phase_margin_deg=93.683
 lo_bias_phase_margin_deg=93.683
```
