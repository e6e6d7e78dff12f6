# Crossing ss_cold_reslow, bench oppoint

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over sinks, common-gate devices and conducting switches | at least 50 | 127.11 | mV | ss_cold_reslow | 127.11 | 127.11 | met |

```
oppoint ss_cold_reslow: headroom_mv=127.11
 headroom_sink_mv=127.11
 headroom_common_gate_mv=337.45
 headroom_switch_mv=419.47
 vbl_lopol0_mv=194.01
 vbl_margin_lopol0_mv=136.21
 load_x_lopol0=2.1102
 load_drop_lopol0_mv=351.71
 rfp_lopol0_mv=343.19
 csp_lopol0_mv=744.86
 outp_lopol0_mv=1268.3
 ifp_lopol0_mv=456.13
 vbcg_lopol0_mv=1205.4
 vbl_lopol1_mv=194.01
 vbl_margin_lopol1_mv=136.21
 load_x_lopol1=2.1102
 load_drop_lopol1_mv=351.71
 rfp_lopol1_mv=343.19
 csp_lopol1_mv=744.86
 outp_lopol1_mv=1268.3
 ifp_lopol1_mv=456.13
 vbcg_lopol1_mv=1205.4
oppoint ss_cold_reslow mismatch: headroom_mv=115.64..142.05(sigma 5.66)
 headroom_sink_mv=115.64..142.05(sigma 5.66)
 headroom_common_gate_mv=320.65..347.94(sigma 5.71)
 headroom_switch_mv=405.83..422.9(sigma 3.87)
 vbl_lopol0_mv=187.32..200.85(sigma 3.18)
 vbl_margin_lopol0_mv=129.21..142.58(sigma 3.17)
 load_x_lopol0=2.0194..2.16(sigma 0.032)
 load_drop_lopol0_mv=345.62..365.68(sigma 4.4)
 rfp_lopol0_mv=333.14..357.98(sigma 5.52)
 csp_lopol0_mv=742.65..748.48(sigma 1.45)
 outp_lopol0_mv=1254.3..1274.4(sigma 4.4)
 ifp_lopol0_mv=443.6..464.63(sigma 4.72)
 vbcg_lopol0_mv=1192..1222.8(sigma 6.86)
 vbl_lopol1_mv=187.32..200.85(sigma 3.18)
 vbl_margin_lopol1_mv=129.21..142.58(sigma 3.17)
 load_x_lopol1=2.0231..2.159(sigma 0.0311)
 load_drop_lopol1_mv=345.46..364.29(sigma 4.14)
 rfp_lopol1_mv=333.28..358.06(sigma 5.5)
 csp_lopol1_mv=741.39..748.05(sigma 1.75)
 outp_lopol1_mv=1255.7..1274.5(sigma 4.14)
 ifp_lopol1_mv=444.81..464.77(sigma 4.45)
 vbcg_lopol1_mv=1192..1222.8(sigma 6.86)
```
