# Crossing ss_hot_reslow, bench oppoint

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over sinks, common-gate devices and conducting switches | at least 50 | 59.594 | mV | ss_hot_reslow | 59.594 | 59.594 | met |

```
oppoint ss_hot_reslow: headroom_mv=59.594
 headroom_sink_mv=59.594
 headroom_common_gate_mv=317.18
 headroom_switch_mv=293.58
 vbl_lopol0_mv=112.13
 vbl_margin_lopol0_mv=23.212
 load_x_lopol0=2.8405
 load_drop_lopol0_mv=375.94
 rfp_lopol0_mv=377.33
 csp_lopol0_mv=786.25
 outp_lopol0_mv=1244.1
 ifp_lopol0_mv=474.76
 vbcg_lopol0_mv=1181.3
 vbl_lopol1_mv=112.13
 vbl_margin_lopol1_mv=23.212
 load_x_lopol1=2.8405
 load_drop_lopol1_mv=375.94
 rfp_lopol1_mv=377.33
 csp_lopol1_mv=786.25
 outp_lopol1_mv=1244.1
 ifp_lopol1_mv=474.76
 vbcg_lopol1_mv=1181.3
oppoint ss_hot_reslow mismatch: headroom_mv=50.186..72.848(sigma 4.8)
 headroom_sink_mv=50.186..72.848(sigma 4.8)
 headroom_common_gate_mv=302.28..325.45(sigma 4.76)
 headroom_switch_mv=284.75..296.65(sigma 2.91)
 vbl_lopol0_mv=103.28..120.95(sigma 4.19)
 vbl_margin_lopol0_mv=13.764..31.588(sigma 4.23)
 load_x_lopol0=2.7616..2.8887(sigma 0.0319)
 load_drop_lopol0_mv=371.66..384.84(sigma 3.07)
 rfp_lopol0_mv=369.46..390.25(sigma 4.55)
 csp_lopol0_mv=783.88..789.63(sigma 1.4)
 outp_lopol0_mv=1235.2..1248.3(sigma 3.07)
 ifp_lopol0_mv=465.42..481.3(sigma 3.6)
 vbcg_lopol0_mv=1170.6..1196.5(sigma 5.66)
 vbl_lopol1_mv=103.28..120.95(sigma 4.19)
 vbl_margin_lopol1_mv=13.764..31.588(sigma 4.23)
 load_x_lopol1=2.764..2.8874(sigma 0.0314)
 load_drop_lopol1_mv=371.85..383.98(sigma 2.97)
 rfp_lopol1_mv=369.58..390.32(sigma 4.53)
 csp_lopol1_mv=782.78..789.35(sigma 1.72)
 outp_lopol1_mv=1236..1248.2(sigma 2.97)
 ifp_lopol1_mv=465.74..481.38(sigma 3.46)
 vbcg_lopol1_mv=1170.6..1196.5(sigma 5.66)
```
