# Crossing ff_cold_reshigh_lowv, bench oppoint

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over sinks, common-gate devices and conducting switches | at least 50 | 216.95 | mV | ff_cold_reshigh_lowv | 216.95 | 216.95 | met |

```
oppoint ff_cold_reshigh_lowv: headroom_mv=216.95
 headroom_sink_mv=247.17
 headroom_common_gate_mv=329.26
 headroom_switch_mv=216.95
 vbl_lopol0_mv=377.95
 vbl_margin_lopol0_mv=320.38
 load_x_lopol0=1.5636
 load_drop_lopol0_mv=472.28
 rfp_lopol0_mv=458.17
 csp_lopol0_mv=837.2
 outp_lopol0_mv=1147.7
 ifp_lopol0_mv=453.66
 vbcg_lopol0_mv=1235.3
 vbl_lopol1_mv=377.95
 vbl_margin_lopol1_mv=320.38
 load_x_lopol1=1.5636
 load_drop_lopol1_mv=472.28
 rfp_lopol1_mv=458.17
 csp_lopol1_mv=837.2
 outp_lopol1_mv=1147.7
 ifp_lopol1_mv=453.66
 vbcg_lopol1_mv=1235.3
oppoint ff_cold_reshigh_lowv mismatch: headroom_mv=193.31..226(sigma 6.42)
 headroom_sink_mv=235.52..261.52(sigma 6)
 headroom_common_gate_mv=312.19..339.69(sigma 6.17)
 headroom_switch_mv=193.31..226(sigma 6.42)
 vbl_lopol0_mv=374.25..382.65(sigma 2.13)
 vbl_margin_lopol0_mv=316.43..324.73(sigma 2.15)
 load_x_lopol0=1.4805..1.6034(sigma 0.0262)
 load_drop_lopol0_mv=461.33..497.75(sigma 7.65)
 rfp_lopol0_mv=447.74..472.45(sigma 5.94)
 csp_lopol0_mv=834.96..841.2(sigma 1.62)
 outp_lopol0_mv=1122.2..1158.7(sigma 7.65)
 ifp_lopol0_mv=431.06..465.8(sigma 7.45)
 vbcg_lopol0_mv=1221.3..1252.5(sigma 7.5)
 vbl_lopol1_mv=374.25..382.65(sigma 2.13)
 vbl_margin_lopol1_mv=316.43..324.73(sigma 2.15)
 load_x_lopol1=1.485..1.6021(sigma 0.0252)
 load_drop_lopol1_mv=460.82..494.61(sigma 6.99)
 rfp_lopol1_mv=448.03..472.65(sigma 5.9)
 csp_lopol1_mv=833.81..840.42(sigma 1.75)
 outp_lopol1_mv=1125.4..1159.2(sigma 6.99)
 ifp_lopol1_mv=433.81..466.08(sigma 6.83)
 vbcg_lopol1_mv=1221.3..1252.5(sigma 7.5)
```
