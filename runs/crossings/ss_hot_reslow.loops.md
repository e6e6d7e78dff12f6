# Crossing ss_hot_reslow, bench loops

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica-bias loop with the load gates as its load | at least 45 | 87.114 | deg | ss_hot_reslow | 87.114 | 87.114 | met on the schematic |
| Phase margin of the self-biased LO input stage | at least 45 | 89.303 | deg | ss_hot_reslow | 89.303 | 89.303 | met on the schematic |

```
loops ss_hot_reslow: unity_replica=4.3918e+05
 phase_replica=-92.886
 replica_dc_gain_db=24.429
 replica_unity_mhz=0.43918
 replica_phase_margin_deg=87.114
 unity_lop=1.1771e+08
 phase_lop=-90.697
 lop_dc_gain_db=23.013
 lop_unity_mhz=117.71
 lop_phase_margin_deg=89.303
 unity_lon=1.1771e+08
 phase_lon=-90.697
 lon_dc_gain_db=23.013
 lon_unity_mhz=117.71
 lon_phase_margin_deg=89.303
 lo_bias_phase_margin_deg=89.303
```
