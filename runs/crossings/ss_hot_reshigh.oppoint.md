# Crossing ss_hot_reshigh, bench oppoint

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over sinks, common-gate devices and conducting switches | at least 50 | 156.56 | mV | ss_hot_reshigh | 156.56 | 156.56 | met |

```
oppoint ss_hot_reshigh: headroom_mv=156.56
 headroom_sink_mv=156.56
 headroom_common_gate_mv=212.74
 headroom_switch_mv=180.69
 vbl_lopol0_mv=228.84
 vbl_margin_lopol0_mv=140.86
 load_x_lopol0=1.922
 load_drop_lopol0_mv=494.88
 rfp_lopol0_mv=471.56
 csp_lopol0_mv=778.65
 outp_lopol0_mv=1125.1
 ifp_lopol0_mv=373.52
 vbcg_lopol0_mv=1294.1
 vbl_lopol1_mv=228.84
 vbl_margin_lopol1_mv=140.86
 load_x_lopol1=1.922
 load_drop_lopol1_mv=494.88
 rfp_lopol1_mv=471.56
 csp_lopol1_mv=778.65
 outp_lopol1_mv=1125.1
 ifp_lopol1_mv=373.52
 vbcg_lopol1_mv=1294.1
oppoint ss_hot_reshigh mismatch: headroom_mv=146.93..168.66(sigma 4.65)
 headroom_sink_mv=146.93..168.66(sigma 4.65)
 headroom_common_gate_mv=198.62..220.56(sigma 4.69)
 headroom_switch_mv=166.04..184.78(sigma 4.44)
 vbl_lopol0_mv=222.38..235.49(sigma 2.99)
 vbl_margin_lopol0_mv=134.04..146.98(sigma 2.99)
 load_x_lopol0=1.8589..1.9601(sigma 0.0229)
 load_drop_lopol0_mv=487.44..509.99(sigma 4.94)
 rfp_lopol0_mv=463.31..483.55(sigma 4.51)
 csp_lopol0_mv=776.46..782.22(sigma 1.44)
 outp_lopol0_mv=1110..1132.6(sigma 4.94)
 ifp_lopol0_mv=360.38..382.95(sigma 5.08)
 vbcg_lopol0_mv=1283.5..1308.1(sigma 5.63)
 vbl_lopol1_mv=222.38..235.49(sigma 2.99)
 vbl_margin_lopol1_mv=134.04..146.98(sigma 2.99)
 load_x_lopol1=1.8618..1.9592(sigma 0.0223)
 load_drop_lopol1_mv=487.26..508.46(sigma 4.65)
 rfp_lopol1_mv=463.44..483.64(sigma 4.49)
 csp_lopol1_mv=775.23..781.53(sigma 1.7)
 outp_lopol1_mv=1111.5..1132.7(sigma 4.65)
 ifp_lopol1_mv=361.68..383.1(sigma 4.79)
 vbcg_lopol1_mv=1283.5..1308.1(sigma 5.63)
```
