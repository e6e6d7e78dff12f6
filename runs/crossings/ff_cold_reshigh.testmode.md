# Crossing ff_cold_reshigh, bench testmode

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low | at least 170, at most 190 | 180 | deg | ff_cold_reshigh | 180 | 180 | met |
| Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30) | at least 0.93 | 1 |  | ff_cold_reshigh, mean of 30 samples | 1 | 1 | met |
| IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim | at least -25, at most 25 | -14.778 | mV | ff_cold_reshigh, 3sigma of 30 samples | -14.778 | 14.488 | met |
| IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB | at least 200 | 336.75 | MHz | ff_cold_reshigh | 336.75 | 336.75 | met |

```
testmode ff_cold_reshigh: lopol_phase_deg=180
 gain_lopol0_db=26.712
 gain_lopol1_db=26.712
 testmode_gain_db=26.712
 offset_lopol0_mv=-2.8617e-09
 offset_lopol1_mv=-2.027e-09
 offset_worst_mv=-2.8617e-09
 if_node_pole_mhz=498.92
 if_pole_mhz=336.75
 if_droop_100_db=-0.29218
 delta_ps=80.996
 both_off_ps=0
 switching_factor_db=-4.1096
 predicted_gain_db=22.603
 predicted_ok=1
testmode ff_cold_reshigh mismatch: lopol_phase_deg=180..180(sigma 0.000504)
 gain_lopol0_db=26.135..27.838(sigma 0.368)
 gain_lopol1_db=26.136..27.839(sigma 0.368)
 testmode_gain_db=26.135..27.838(sigma 0.368)
 offset_lopol0_mv=-7.3577..11.891(sigma 4.4)
 offset_lopol1_mv=-8.0449..6.4674(sigma 3.44)
 offset_worst_mv=-8.0449..11.891(sigma 4.88)
 if_node_pole_mhz=472.19..510.76(sigma 8.72)
 if_pole_mhz=328.17..340.53(sigma 2.89)
 if_droop_100_db=-0.30632..-0.28641(sigma 0.00466)
 delta_ps=79.385..82.283(sigma 0.77)
 both_off_ps=0
 switching_factor_db=-4.1156..-4.1021(sigma 0.00358)
 predicted_gain_db=22.028..23.725(sigma 0.367)
 predicted_ok=1
```
