# Crossing ff_cold_reshigh_lowv, bench testmode

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low | at least 170, at most 190 | 180 | deg | ff_cold_reshigh_lowv | 180 | 180 | met |
| Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30) | at least 0.93 | 1 |  | ff_cold_reshigh_lowv, mean of 30 samples | 1 | 1 | met |
| IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim | at least -25, at most 25 | -14.717 | mV | ff_cold_reshigh_lowv, 3sigma of 30 samples | -14.717 | 14.174 | met |
| IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB | at least 200 | 345.38 | MHz | ff_cold_reshigh_lowv | 345.38 | 345.38 | met |

```
testmode ff_cold_reshigh_lowv: lopol_phase_deg=180
 gain_lopol0_db=25.379
 gain_lopol1_db=25.379
 testmode_gain_db=25.379
 offset_lopol0_mv=-2.0591e-09
 offset_lopol1_mv=4.9618e-09
 offset_worst_mv=4.9618e-09
 if_node_pole_mhz=522.64
 if_pole_mhz=345.38
 if_droop_100_db=-0.27771
 delta_ps=79.689
 both_off_ps=0
 switching_factor_db=-4.1035
 predicted_gain_db=21.275
 predicted_ok=1
testmode ff_cold_reshigh_lowv mismatch: lopol_phase_deg=180..180(sigma 0.000761)
 gain_lopol0_db=24.831..26.417(sigma 0.341)
 gain_lopol1_db=24.832..26.42(sigma 0.342)
 testmode_gain_db=24.831..26.417(sigma 0.342)
 offset_lopol0_mv=-7.2683..11.715(sigma 4.34)
 offset_lopol1_mv=-8.0511..6.3718(sigma 3.4)
 offset_worst_mv=-8.0511..11.715(sigma 4.82)
 if_node_pole_mhz=497.92..533.98(sigma 8.22)
 if_pole_mhz=338.02..348.88(sigma 2.61)
 if_droop_100_db=-0.28865..-0.27292(sigma 0.00385)
 delta_ps=77.574..81.482(sigma 0.825)
 both_off_ps=0
 switching_factor_db=-4.1118..-4.094(sigma 0.00376)
 predicted_gain_db=20.73..22.311(sigma 0.341)
 predicted_ok=1
```
