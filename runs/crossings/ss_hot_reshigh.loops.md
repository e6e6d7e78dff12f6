# Crossing ss_hot_reshigh, bench loops

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica-bias loop with the load gates as its load | at least 45 | 72.591 | deg | ss_hot_reshigh | 72.591 | 72.591 | met on the schematic |
| Phase margin of the self-biased LO input stage | at least 45 | 90.916 | deg | ss_hot_reshigh | 90.916 | 90.916 | met on the schematic |

```
loops ss_hot_reshigh: unity_replica=1.2401e+06
 phase_replica=-107.41
 replica_dc_gain_db=43.709
 replica_unity_mhz=1.2401
 replica_phase_margin_deg=72.591
 unity_lop=7.5647e+07
 phase_lop=-89.084
 lop_dc_gain_db=23.013
 lop_unity_mhz=75.647
 lop_phase_margin_deg=90.916
 unity_lon=7.5647e+07
 phase_lon=-89.084
 lon_dc_gain_db=23.013
 lon_unity_mhz=75.647
 lon_phase_margin_deg=90.916
 lo_bias_phase_margin_deg=90.916
```
