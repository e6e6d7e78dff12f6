# Crossing ff_cold_reshigh_lowv, bench oppoint

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over sinks, common-gate devices and conducting switches | at least 50 | 186.21 | mV | ff_cold_reshigh_lowv | 186.21 | 186.21 | met on the schematic |

```
oppoint ff_cold_reshigh_lowv: headroom_mv=186.21
 headroom_sink_mv=248.61
 headroom_common_gate_mv=324.16
 headroom_switch_mv=186.21
 vbl_lopol0_mv=385.4
 vbl_margin_lopol0_mv=327.52
 load_x_lopol0=1.4448
 load_drop_lopol0_mv=505.96
 rfp_lopol0_mv=459.81
 csp_lopol0_mv=833.92
 outp_lopol0_mv=1114
 ifp_lopol0_mv=422.08
 vbcg_lopol0_mv=1237.8
 vbl_lopol1_mv=385.4
 vbl_margin_lopol1_mv=327.52
 load_x_lopol1=1.4448
 load_drop_lopol1_mv=505.96
 rfp_lopol1_mv=459.81
 csp_lopol1_mv=833.92
 outp_lopol1_mv=1114
 ifp_lopol1_mv=422.08
 vbcg_lopol1_mv=1237.8
oppoint ff_cold_reshigh_lowv mismatch: headroom_mv=161.72..197.34(sigma 7.55)
 headroom_sink_mv=235.28..257.91(sigma 5.13)
 headroom_common_gate_mv=311.67..336.6(sigma 6.06)
 headroom_switch_mv=161.72..197.34(sigma 7.55)
 vbl_lopol0_mv=380.38..392.11(sigma 2.41)
 vbl_margin_lopol0_mv=322.24..334.66(sigma 2.7)
 load_x_lopol0=1.3663..1.4949(sigma 0.0272)
 load_drop_lopol0_mv=490.75..532.38(sigma 8.65)
 rfp_lopol0_mv=445.93..470.73(sigma 5.5)
 csp_lopol0_mv=831.21..839.38(sigma 1.83)
 outp_lopol0_mv=1087.6..1129.2(sigma 8.65)
 ifp_lopol0_mv=399.4..435.41(sigma 7.71)
 vbcg_lopol0_mv=1222.4..1249.4(sigma 6.53)
 vbl_lopol1_mv=380.38..392.11(sigma 2.41)
 vbl_margin_lopol1_mv=322.24..334.66(sigma 2.7)
 load_x_lopol1=1.3665..1.4995(sigma 0.0269)
 load_drop_lopol1_mv=488.57..530.43(sigma 8.92)
 rfp_lopol1_mv=446.27..471.16(sigma 5.51)
 csp_lopol1_mv=830.7..837.49(sigma 1.74)
 outp_lopol1_mv=1089.6..1131.4(sigma 8.92)
 ifp_lopol1_mv=401.1..436.89(sigma 7.86)
 vbcg_lopol1_mv=1222.4..1249.4(sigma 6.53)
```
