# Crossing ff_cold_reshigh, bench oppoint

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over sinks, common-gate devices and conducting switches | at least 50 | 200.96 | mV | ff_cold_reshigh | 200.96 | 200.96 | met on the schematic |

```
oppoint ff_cold_reshigh: headroom_mv=200.96
 headroom_sink_mv=296.19
 headroom_common_gate_mv=628.43
 headroom_switch_mv=200.96
 vbl_lopol0_mv=744.29
 vbl_margin_lopol0_mv=686.34
 load_x_lopol0=1.4519
 load_drop_lopol0_mv=504.25
 rfp_lopol0_mv=507.19
 csp_lopol0_mv=1180.2
 outp_lopol0_mv=1475.8
 ifp_lopol0_mv=764.91
 vbcg_lopol0_mv=1264.7
 vbl_lopol1_mv=744.29
 vbl_margin_lopol1_mv=686.34
 load_x_lopol1=1.4519
 load_drop_lopol1_mv=504.25
 rfp_lopol1_mv=507.19
 csp_lopol1_mv=1180.2
 outp_lopol1_mv=1475.8
 ifp_lopol1_mv=764.91
 vbcg_lopol1_mv=1264.7
oppoint ff_cold_reshigh mismatch: headroom_mv=176.87..212.02(sigma 7.47)
 headroom_sink_mv=280.72..307.24(sigma 6.08)
 headroom_common_gate_mv=614.02..642.54(sigma 6.92)
 headroom_switch_mv=176.87..212.02(sigma 7.47)
 vbl_lopol0_mv=739.29..751.03(sigma 2.42)
 vbl_margin_lopol0_mv=681.07..693.51(sigma 2.71)
 load_x_lopol0=1.3737..1.5026(sigma 0.0272)
 load_drop_lopol0_mv=489.03..530.28(sigma 8.57)
 rfp_lopol0_mv=491.18..519.99(sigma 6.46)
 csp_lopol0_mv=1177.6..1185.8(sigma 1.85)
 outp_lopol0_mv=1449.7..1491(sigma 8.57)
 ifp_lopol0_mv=742.12..778.46(sigma 7.8)
 vbcg_lopol0_mv=1247.5..1277.7(sigma 7.33)
 vbl_lopol1_mv=739.29..751.03(sigma 2.42)
 vbl_margin_lopol1_mv=681.07..693.51(sigma 2.71)
 load_x_lopol1=1.374..1.5071(sigma 0.0269)
 load_drop_lopol1_mv=486.9..528.35(sigma 8.85)
 rfp_lopol1_mv=491.38..520.26(sigma 6.47)
 csp_lopol1_mv=1177..1183.8(sigma 1.76)
 outp_lopol1_mv=1451.7..1493.1(sigma 8.85)
 ifp_lopol1_mv=743.84..779.97(sigma 7.96)
 vbcg_lopol1_mv=1247.5..1277.7(sigma 7.33)
```
