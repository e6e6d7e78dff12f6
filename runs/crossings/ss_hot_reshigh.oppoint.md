# Crossing ss_hot_reshigh, bench oppoint

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over sinks, common-gate devices and conducting switches | at least 50 | 152.81 | mV | ss_hot_reshigh | 152.81 | 152.81 | met on the schematic |

```
oppoint ss_hot_reshigh: headroom_mv=152.81
 headroom_sink_mv=155.12
 headroom_common_gate_mv=212.48
 headroom_switch_mv=152.81
 vbl_lopol0_mv=246.37
 vbl_margin_lopol0_mv=158.72
 load_x_lopol0=1.7808
 load_drop_lopol0_mv=524.28
 rfp_lopol0_mv=469.9
 csp_lopol0_mv=776.68
 outp_lopol0_mv=1095.7
 ifp_lopol0_mv=350.55
 vbcg_lopol0_mv=1292.1
 vbl_lopol1_mv=246.37
 vbl_margin_lopol1_mv=158.72
 load_x_lopol1=1.7808
 load_drop_lopol1_mv=524.28
 rfp_lopol1_mv=469.9
 csp_lopol1_mv=776.68
 outp_lopol1_mv=1095.7
 ifp_lopol1_mv=350.55
 vbcg_lopol1_mv=1292.1
oppoint ss_hot_reshigh mismatch: headroom_mv=140.41..157.72(sigma 4.01)
 headroom_sink_mv=145.01..161.88(sigma 3.95)
 headroom_common_gate_mv=202.33..222.26(sigma 4.68)
 headroom_switch_mv=140.41..160.95(sigma 4.92)
 vbl_lopol0_mv=239.77..254.62(sigma 3.2)
 vbl_margin_lopol0_mv=151.79..167.5(sigma 3.52)
 load_x_lopol0=1.7309..1.8284(sigma 0.0229)
 load_drop_lopol0_mv=513.26..536.88(sigma 5.4)
 rfp_lopol0_mv=459.21..478.38(sigma 4.25)
 csp_lopol0_mv=774.1..781.48(sigma 1.71)
 outp_lopol0_mv=1083.1..1106.7(sigma 5.4)
 ifp_lopol0_mv=340.29..359.63(sigma 4.81)
 vbcg_lopol0_mv=1280.9..1300.4(sigma 4.78)
 vbl_lopol1_mv=239.77..254.62(sigma 3.2)
 vbl_margin_lopol1_mv=151.79..167.5(sigma 3.52)
 load_x_lopol1=1.7317..1.8319(sigma 0.0227)
 load_drop_lopol1_mv=512.17..536.04(sigma 5.56)
 rfp_lopol1_mv=459.38..478.59(sigma 4.26)
 csp_lopol1_mv=773.76..779.64(sigma 1.54)
 outp_lopol1_mv=1084..1107.8(sigma 5.56)
 ifp_lopol1_mv=341..360.44(sigma 4.88)
 vbcg_lopol1_mv=1280.9..1300.4(sigma 4.78)
```
