# Crossing ff_cold_reshigh, bench oppoint

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over sinks, common-gate devices and conducting switches | at least 50 | 231.81 | mV | ff_cold_reshigh | 231.81 | 231.81 | met |

```
oppoint ff_cold_reshigh: headroom_mv=231.81
 headroom_sink_mv=294.32
 headroom_common_gate_mv=633.89
 headroom_switch_mv=231.81
 vbl_lopol0_mv=736.63
 vbl_margin_lopol0_mv=678.99
 load_x_lopol0=1.5727
 load_drop_lopol0_mv=470.39
 rfp_lopol0_mv=505.13
 csp_lopol0_mv=1183.5
 outp_lopol0_mv=1509.6
 ifp_lopol0_mv=797.28
 vbcg_lopol0_mv=1261.9
 vbl_lopol1_mv=736.63
 vbl_margin_lopol1_mv=678.99
 load_x_lopol1=1.5727
 load_drop_lopol1_mv=470.39
 rfp_lopol1_mv=505.13
 csp_lopol1_mv=1183.5
 outp_lopol1_mv=1509.6
 ifp_lopol1_mv=797.28
 vbcg_lopol1_mv=1261.9
oppoint ff_cold_reshigh mismatch: headroom_mv=208.54..240.7(sigma 6.33)
 headroom_sink_mv=280.79..311.2(sigma 7.05)
 headroom_common_gate_mv=614.46..645.85(sigma 7.13)
 headroom_switch_mv=208.54..240.7(sigma 6.33)
 vbl_lopol0_mv=732.85..741.35(sigma 2.14)
 vbl_margin_lopol0_mv=674.97..683.36(sigma 2.16)
 load_x_lopol0=1.4899..1.6123(sigma 0.0262)
 load_drop_lopol0_mv=459.6..495.49(sigma 7.56)
 rfp_lopol0_mv=492.98..521.93(sigma 6.98)
 csp_lopol0_mv=1181.3..1187.6(sigma 1.64)
 outp_lopol0_mv=1484.5..1520.4(sigma 7.56)
 ifp_lopol0_mv=774.57..809.51(sigma 7.53)
 vbcg_lopol0_mv=1246.5..1281.2(sigma 8.39)
 vbl_lopol1_mv=732.85..741.35(sigma 2.14)
 vbl_margin_lopol1_mv=674.97..683.36(sigma 2.16)
 load_x_lopol1=1.4943..1.6111(sigma 0.0253)
 load_drop_lopol1_mv=459.11..492.39(sigma 6.92)
 rfp_lopol1_mv=493.15..522.05(sigma 6.96)
 csp_lopol1_mv=1180.1..1186.8(sigma 1.78)
 outp_lopol1_mv=1487.6..1520.9(sigma 6.92)
 ifp_lopol1_mv=777.33..809.8(sigma 6.9)
 vbcg_lopol1_mv=1246.5..1281.2(sigma 8.39)
```
