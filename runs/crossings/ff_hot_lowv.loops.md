# Crossing ff_hot_lowv, bench loops

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica-bias loop with the load gates as its load | at least 45 | 83.55 | deg | ff_hot_lowv | 83.55 | 83.55 | met on the schematic |
| Phase margin of the self-biased LO input stage | at least 45 | 94.124 | deg | ff_hot_lowv | 94.124 | 94.124 | met on the schematic |

```
loops ff_hot_lowv: unity_replica=5.1337e+05
 phase_replica=-96.45
 replica_dc_gain_db=37.595
 replica_unity_mhz=0.51337
 replica_phase_margin_deg=83.55
 unity_lop=8.4379e+07
 phase_lop=-85.876
 lop_dc_gain_db=19.206
 lop_unity_mhz=84.379
 lop_phase_margin_deg=94.124
 unity_lon=8.4379e+07
 phase_lon=-85.876
 lon_dc_gain_db=19.206
 lon_unity_mhz=84.379
 lon_phase_margin_deg=94.124
 lo_bias_phase_margin_deg=94.124
```
