# Crossing ss_hot_reslow, bench testmode

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low | at least 170, at most 190 | 180 | deg | ss_hot_reslow | 180 | 180 | met |
| Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30) | at least 0.93 | 1 |  | ss_hot_reslow, mean of 30 samples | 1 | 1 | met |
| IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim | at least -25, at most 25 | 9.9414 | mV | ss_hot_reslow, 3sigma of 30 samples | -9.5626 | 9.9414 | met |
| IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB | at least 200 | 225.24 | MHz | ss_hot_reslow | 225.24 | 225.24 | met |

```
testmode ss_hot_reslow: lopol_phase_deg=180
 gain_lopol0_db=17.579
 gain_lopol1_db=17.579
 testmode_gain_db=17.579
 offset_lopol0_mv=-1.3304e-06
 offset_lopol1_mv=2.0932e-06
 offset_worst_mv=2.0932e-06
 if_node_pole_mhz=321.9
 if_pole_mhz=225.24
 if_droop_100_db=-0.66814
 delta_ps=99.234
 both_off_ps=0
 switching_factor_db=-4.2039
 predicted_gain_db=13.375
 predicted_ok=1
testmode ss_hot_reslow mismatch: lopol_phase_deg=180
 gain_lopol0_db=17.413..17.841(sigma 0.107)
 gain_lopol1_db=17.413..17.841(sigma 0.107)
 testmode_gain_db=17.413..17.841(sigma 0.107)
 offset_lopol0_mv=-4.8644..8.2491(sigma 3.1)
 offset_lopol1_mv=-4.263..5.7313(sigma 2.71)
 offset_worst_mv=-4.8644..8.2491(sigma 3.25)
 if_node_pole_mhz=321.06..324.1(sigma 0.666)
 if_pole_mhz=224.39..226.55(sigma 0.498)
 if_droop_100_db=-0.67331..-0.66026(sigma 0.00306)
 delta_ps=89.986..107.23(sigma 4.29)
 both_off_ps=0
 switching_factor_db=-4.2515..-4.1536(sigma 0.0243)
 predicted_gain_db=13.19..13.625(sigma 0.106)
 predicted_ok=1
```
