# Crossing ff_cold_reshigh_lowv, bench loops

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica-bias loop with the load gates as its load | at least 45 | 63.229 | deg | ff_cold_reshigh_lowv | 63.229 | 63.229 | met on the schematic |
| Phase margin of the self-biased LO input stage | at least 45 | 93.972 | deg | ff_cold_reshigh_lowv | 93.972 | 93.972 | met on the schematic |

```
loops ff_cold_reshigh_lowv: unity_replica=3.2524e+06
 phase_replica=-116.77
 replica_dc_gain_db=53.133
 replica_unity_mhz=3.2524
 replica_phase_margin_deg=63.229
 unity_lop=6.4408e+07
 phase_lop=-86.028
 lop_dc_gain_db=20.579
 lop_unity_mhz=64.408
 lop_phase_margin_deg=93.972
 unity_lon=6.4408e+07
 phase_lon=-86.028
 lon_dc_gain_db=20.579
 lon_unity_mhz=64.408
 lon_phase_margin_deg=93.972
 lo_bias_phase_margin_deg=93.972
```
