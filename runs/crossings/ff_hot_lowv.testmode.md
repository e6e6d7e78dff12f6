# Crossing ff_hot_lowv, bench testmode

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica, extracted by Magic; laimix_lobuf, extracted by Magic; laimix_ifbuf, extracted by Magic.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low | at least 170, at most 190 | 180 | deg | ff_hot_lowv | 180 | 180 | met |
| Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30) | at least 0.93 | 1 |  | ff_hot_lowv, mean of 30 samples | 1 | 1 | met |
| IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim | at least -25, at most 25 | 9.963 | mV | ff_hot_lowv, 3sigma of 30 samples | -9.5807 | 9.963 | met |
| IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB | at least 200 | 229.66 | MHz | ff_hot_lowv | 229.66 | 229.66 | met |

```
testmode ff_hot_lowv: lopol_phase_deg=180
 gain_lopol0_db=16.399
 gain_lopol1_db=16.399
 testmode_gain_db=16.399
 offset_lopol0_mv=-1.3344e-06
 offset_lopol1_mv=2.0886e-06
 offset_worst_mv=2.0886e-06
 if_node_pole_mhz=326.7
 if_pole_mhz=229.66
 if_droop_100_db=-0.64658
 delta_ps=99.353
 both_off_ps=0
 switching_factor_db=-4.2046
 predicted_gain_db=12.194
 predicted_ok=1
testmode ff_hot_lowv mismatch: lopol_phase_deg=180
 gain_lopol0_db=16.227..16.664(sigma 0.113)
 gain_lopol1_db=16.229..16.665(sigma 0.113)
 testmode_gain_db=16.227..16.664(sigma 0.113)
 offset_lopol0_mv=-4.7517..8.2783(sigma 3.1)
 offset_lopol1_mv=-4.0907..5.7159(sigma 2.71)
 offset_worst_mv=-4.7517..8.2783(sigma 3.26)
 if_node_pole_mhz=325.31..328.5(sigma 0.686)
 if_pole_mhz=228.69..230.9(sigma 0.533)
 if_droop_100_db=-0.65226..-0.63945(sigma 0.00313)
 delta_ps=94.256..103.15(sigma 2.46)
 both_off_ps=0
 switching_factor_db=-4.2268..-4.1762(sigma 0.014)
 predicted_gain_db=12.014..12.455(sigma 0.11)
 predicted_ok=1
```
