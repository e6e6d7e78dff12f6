# Crossing ss_cold_reslow, bench loops

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica-bias loop with the load gates as its load | at least 45 | 76.45 | deg | ss_cold_reslow | 76.45 | 76.45 | met on the schematic |
| Phase margin of the self-biased LO input stage | at least 45 | 88.664 | deg | ss_cold_reslow | 88.664 | 88.664 | met on the schematic |

```
loops ss_cold_reslow: unity_replica=1.2965e+06
 phase_replica=-103.55
 replica_dc_gain_db=41.929
 replica_unity_mhz=1.2965
 replica_phase_margin_deg=76.45
 unity_lop=1.3448e+08
 phase_lop=-91.336
 lop_dc_gain_db=24.207
 lop_unity_mhz=134.48
 lop_phase_margin_deg=88.664
 unity_lon=1.3448e+08
 phase_lon=-91.336
 lon_dc_gain_db=24.207
 lon_unity_mhz=134.48
 lon_phase_margin_deg=88.664
 lo_bias_phase_margin_deg=88.664
```
