# Crossing ss_hot_reslow, bench oppoint

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over sinks, common-gate devices and conducting switches | at least 50 | 57.979 | mV | ss_hot_reslow | 57.979 | 57.979 | met on the schematic |

```
oppoint ss_hot_reslow: headroom_mv=57.979
 headroom_sink_mv=57.979
 headroom_common_gate_mv=318.03
 headroom_switch_mv=274.35
 vbl_lopol0_mv=141.23
 vbl_margin_lopol0_mv=52.941
 load_x_lopol0=2.6224
 load_drop_lopol0_mv=396.11
 rfp_lopol0_mv=375.51
 csp_lopol0_mv=785.2
 outp_lopol0_mv=1223.9
 ifp_lopol0_mv=459.31
 vbcg_lopol0_mv=1179
 vbl_lopol1_mv=141.23
 vbl_margin_lopol1_mv=52.941
 load_x_lopol1=2.6224
 load_drop_lopol1_mv=396.11
 rfp_lopol1_mv=375.51
 csp_lopol1_mv=785.2
 outp_lopol1_mv=1223.9
 ifp_lopol1_mv=459.31
 vbcg_lopol1_mv=1179
oppoint ss_hot_reslow mismatch: headroom_mv=48.13..65.298(sigma 3.99)
 headroom_sink_mv=48.13..65.298(sigma 3.99)
 headroom_common_gate_mv=307.15..327.55(sigma 4.62)
 headroom_switch_mv=265.63..279.69(sigma 3.51)
 vbl_lopol0_mv=132.03..152.05(sigma 5)
 vbl_margin_lopol0_mv=43.209..64.332(sigma 5.3)
 load_x_lopol0=2.5587..2.7(sigma 0.0357)
 load_drop_lopol0_mv=388.06..403.15(sigma 3.72)
 rfp_lopol0_mv=365.22..384.36(sigma 4.2)
 csp_lopol0_mv=782.43..789.75(sigma 1.72)
 outp_lopol0_mv=1216.8..1231.9(sigma 3.72)
 ifp_lopol0_mv=453.5..466.32(sigma 3.52)
 vbcg_lopol0_mv=1168.2..1187.8(sigma 4.72)
 vbl_lopol1_mv=132.03..152.05(sigma 5)
 vbl_margin_lopol1_mv=43.209..64.332(sigma 5.3)
 load_x_lopol1=2.5558..2.7037(sigma 0.0355)
 load_drop_lopol1_mv=387.49..403.52(sigma 3.81)
 rfp_lopol1_mv=365.36..384.54(sigma 4.21)
 csp_lopol1_mv=782.37..788.15(sigma 1.49)
 outp_lopol1_mv=1216.5..1232.5(sigma 3.81)
 ifp_lopol1_mv=453.07..466.46(sigma 3.55)
 vbcg_lopol1_mv=1168.2..1187.8(sigma 4.72)
```
