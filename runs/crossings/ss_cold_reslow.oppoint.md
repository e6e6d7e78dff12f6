# Crossing ss_cold_reslow, bench oppoint

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over sinks, common-gate devices and conducting switches | at least 50 | 125.33 | mV | ss_cold_reslow | 125.33 | 125.33 | met on the schematic |

```
oppoint ss_cold_reslow: headroom_mv=125.33
 headroom_sink_mv=125.33
 headroom_common_gate_mv=338.56
 headroom_switch_mv=400.21
 vbl_lopol0_mv=209.46
 vbl_margin_lopol0_mv=151.93
 load_x_lopol0=1.9543
 load_drop_lopol0_mv=371.87
 rfp_lopol0_mv=341.21
 csp_lopol0_mv=743.92
 outp_lopol0_mv=1248.1
 ifp_lopol0_mv=440.66
 vbcg_lopol0_mv=1202.9
 vbl_lopol1_mv=209.46
 vbl_margin_lopol1_mv=151.93
 load_x_lopol1=1.9543
 load_drop_lopol1_mv=371.87
 rfp_lopol1_mv=341.21
 csp_lopol1_mv=743.92
 outp_lopol1_mv=1248.1
 ifp_lopol1_mv=440.66
 vbcg_lopol1_mv=1202.9
oppoint ss_cold_reslow mismatch: headroom_mv=113.09..134.54(sigma 4.83)
 headroom_sink_mv=113.09..134.54(sigma 4.83)
 headroom_common_gate_mv=325.71..350.36(sigma 5.62)
 headroom_switch_mv=389.06..407(sigma 4.48)
 vbl_lopol0_mv=202.52..218.34(sigma 3.54)
 vbl_margin_lopol0_mv=144.7..161.28(sigma 3.82)
 load_x_lopol0=1.8868..2.0239(sigma 0.0327)
 load_drop_lopol0_mv=361.88..382.67(sigma 4.82)
 rfp_lopol0_mv=328.47..352.09(sigma 5.15)
 csp_lopol0_mv=741.23..748.64(sigma 1.78)
 outp_lopol0_mv=1237.3..1258.1(sigma 4.82)
 ifp_lopol0_mv=431.63..449.25(sigma 4.49)
 vbcg_lopol0_mv=1189.2..1214.1(sigma 5.91)
 vbl_lopol1_mv=202.52..218.34(sigma 3.54)
 vbl_margin_lopol1_mv=144.7..161.28(sigma 3.82)
 load_x_lopol1=1.8881..2.0286(sigma 0.0325)
 load_drop_lopol1_mv=360.92..381.93(sigma 5.01)
 rfp_lopol1_mv=328.62..352.29(sigma 5.15)
 csp_lopol1_mv=740.94..746.85(sigma 1.55)
 outp_lopol1_mv=1238.1..1259.1(sigma 5.01)
 ifp_lopol1_mv=432.28..449.8(sigma 4.58)
 vbcg_lopol1_mv=1189.2..1214.1(sigma 5.91)
```
