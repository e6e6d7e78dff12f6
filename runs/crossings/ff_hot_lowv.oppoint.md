# Crossing ff_hot_lowv, bench oppoint

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over sinks, common-gate devices and conducting switches | at least 50 | 80.183 | mV | ff_hot_lowv | 80.183 | 80.183 | met on the schematic |

```
oppoint ff_hot_lowv: headroom_mv=80.183
 headroom_sink_mv=80.183
 headroom_common_gate_mv=418.1
 headroom_switch_mv=177.97
 vbl_lopol0_mv=277.22
 vbl_margin_lopol0_mv=188.62
 load_x_lopol0=2.6897
 load_drop_lopol0_mv=402.64
 rfp_lopol0_mv=392.67
 csp_lopol0_mv=889.47
 outp_lopol0_mv=1217.4
 ifp_lopol0_mv=554.18
 vbcg_lopol0_mv=1108
 vbl_lopol1_mv=277.22
 vbl_margin_lopol1_mv=188.62
 load_x_lopol1=2.6897
 load_drop_lopol1_mv=402.64
 rfp_lopol1_mv=392.67
 csp_lopol1_mv=889.47
 outp_lopol1_mv=1217.4
 ifp_lopol1_mv=554.18
 vbcg_lopol1_mv=1108
oppoint ff_hot_lowv mismatch: headroom_mv=70.848..87.076(sigma 3.75)
 headroom_sink_mv=70.848..87.076(sigma 3.75)
 headroom_common_gate_mv=407.72..427.12(sigma 4.45)
 headroom_switch_mv=169.45..183.44(sigma 3.49)
 vbl_lopol0_mv=268.59..287.15(sigma 4.65)
 vbl_margin_lopol0_mv=179.42..199.03(sigma 4.91)
 load_x_lopol0=2.6276..2.7706(sigma 0.0356)
 load_drop_lopol0_mv=394.01..409.76(sigma 3.81)
 rfp_lopol0_mv=382.85..400.97(sigma 3.99)
 csp_lopol0_mv=886.87..894.24(sigma 1.66)
 outp_lopol0_mv=1210.2..1226(sigma 3.81)
 ifp_lopol0_mv=548.24..561.71(sigma 3.65)
 vbcg_lopol0_mv=1097.5..1116.4(sigma 4.6)
 vbl_lopol1_mv=268.59..287.15(sigma 4.65)
 vbl_margin_lopol1_mv=179.42..199.03(sigma 4.91)
 load_x_lopol1=2.6254..2.7738(sigma 0.0354)
 load_drop_lopol1_mv=393.4..409.96(sigma 3.91)
 rfp_lopol1_mv=383.13..401.35(sigma 4.01)
 csp_lopol1_mv=886.78..892.44(sigma 1.48)
 outp_lopol1_mv=1210..1226.6(sigma 3.91)
 ifp_lopol1_mv=547.92..561.94(sigma 3.69)
 vbcg_lopol1_mv=1097.5..1116.4(sigma 4.6)
```
