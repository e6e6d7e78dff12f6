# Crossing ss_hot_reshigh, bench testmode

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low | at least 170, at most 190 | 180 | deg | ss_hot_reshigh | 180 | 180 | met |
| Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30) | at least 0.93 | 1 |  | ss_hot_reshigh, mean of 30 samples | 1 | 1 | met |
| IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim | at least -25, at most 25 | 10.981 | mV | ss_hot_reshigh, 3sigma of 30 samples | -10.926 | 10.981 | met |
| IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB | at least 200 | 257.81 | MHz | ss_hot_reshigh | 257.81 | 257.81 | met |

```
testmode ss_hot_reshigh: lopol_phase_deg=180
 gain_lopol0_db=22.089
 gain_lopol1_db=22.089
 testmode_gain_db=22.089
 offset_lopol0_mv=-2.3418e-06
 offset_lopol1_mv=3.6619e-06
 offset_worst_mv=3.6619e-06
 if_node_pole_mhz=404.08
 if_pole_mhz=257.81
 if_droop_100_db=-0.50677
 delta_ps=98.543
 both_off_ps=0
 switching_factor_db=-4.2
 predicted_gain_db=17.889
 predicted_ok=1
testmode ss_hot_reshigh mismatch: lopol_phase_deg=180..180(sigma 0.00061)
 gain_lopol0_db=21.805..22.549(sigma 0.174)
 gain_lopol1_db=21.806..22.549(sigma 0.174)
 testmode_gain_db=21.805..22.549(sigma 0.174)
 offset_lopol0_mv=-5.7057..9.232(sigma 3.38)
 offset_lopol1_mv=-4.4325..5.1634(sigma 2.78)
 offset_worst_mv=-5.7057..9.232(sigma 3.65)
 if_node_pole_mhz=398.8..412.23(sigma 2.96)
 if_pole_mhz=255.69..261.06(sigma 1.17)
 if_droop_100_db=-0.51557..-0.49392(sigma 0.00472)
 delta_ps=90.06..107.06(sigma 4.21)
 both_off_ps=0
 switching_factor_db=-4.2505..-4.154(sigma 0.0238)
 predicted_gain_db=17.576..18.338(sigma 0.171)
 predicted_ok=1
```
