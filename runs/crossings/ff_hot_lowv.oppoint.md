# Crossing ff_hot_lowv, bench oppoint

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over sinks, common-gate devices and conducting switches | at least 50 | 78.903 | mV | ff_hot_lowv | 78.903 | 78.903 | met |

```
oppoint ff_hot_lowv: headroom_mv=78.903
 headroom_sink_mv=78.903
 headroom_common_gate_mv=422.37
 headroom_switch_mv=200.66
 vbl_lopol0_mv=248.32
 vbl_margin_lopol0_mv=160.05
 load_x_lopol0=2.9434
 load_drop_lopol0_mv=377.75
 rfp_lopol0_mv=391.18
 csp_lopol0_mv=892.06
 outp_lopol0_mv=1242.2
 ifp_lopol0_mv=578.2
 vbcg_lopol0_mv=1105.8
 vbl_lopol1_mv=248.32
 vbl_margin_lopol1_mv=160.05
 load_x_lopol1=2.9434
 load_drop_lopol1_mv=377.75
 rfp_lopol1_mv=391.18
 csp_lopol1_mv=892.06
 outp_lopol1_mv=1242.2
 ifp_lopol1_mv=578.2
 vbcg_lopol1_mv=1105.8
oppoint ff_hot_lowv mismatch: headroom_mv=69.764..91.231(sigma 4.59)
 headroom_sink_mv=69.764..91.231(sigma 4.59)
 headroom_common_gate_mv=408.24..430(sigma 4.61)
 headroom_switch_mv=192.25..204.43(sigma 3.02)
 vbl_lopol0_mv=238.71..256.38(sigma 4.14)
 vbl_margin_lopol0_mv=150.08..167.66(sigma 4.14)
 load_x_lopol0=2.8646..3.0056(sigma 0.0348)
 load_drop_lopol0_mv=372.43..386.56(sigma 3.33)
 rfp_lopol0_mv=383.45..403.24(sigma 4.39)
 csp_lopol0_mv=889.65..895.47(sigma 1.39)
 outp_lopol0_mv=1233.4..1247.6(sigma 3.33)
 ifp_lopol0_mv=568.39..584.92(sigma 3.85)
 vbcg_lopol0_mv=1095.5..1120.2(sigma 5.55)
 vbl_lopol1_mv=238.71..256.38(sigma 4.14)
 vbl_margin_lopol1_mv=150.08..167.66(sigma 4.14)
 load_x_lopol1=2.8663..3.0047(sigma 0.0344)
 load_drop_lopol1_mv=373.06..385.74(sigma 3.23)
 rfp_lopol1_mv=383.67..403.4(sigma 4.35)
 csp_lopol1_mv=888.81..894.89(sigma 1.65)
 outp_lopol1_mv=1234.3..1246.9(sigma 3.23)
 ifp_lopol1_mv=568.7..584.99(sigma 3.72)
 vbcg_lopol1_mv=1095.5..1120.2(sigma 5.55)
```
