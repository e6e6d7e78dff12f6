# Crossing ff_hot_lowv, bench testmode

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low | at least 170, at most 190 | 180 | deg | ff_hot_lowv | 180 | 180 | met on the schematic |
| Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30) | at least 0.93 | 1 |  | ff_hot_lowv, mean of 30 samples | 1 | 1 | met on the schematic |
| IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim | at least -25, at most 25 | -10.615 | mV | ff_hot_lowv, 3sigma of 30 samples | -10.615 | 9.1928 | met on the schematic |
| IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB | at least 200 | 234.09 | MHz | ff_hot_lowv | 234.09 | 234.09 | met on the schematic |

```
testmode ff_hot_lowv: lopol_phase_deg=180
 gain_lopol0_db=17.202
 gain_lopol1_db=17.202
 testmode_gain_db=17.202
 offset_lopol0_mv=-1.4869e-06
 offset_lopol1_mv=2.3243e-06
 offset_worst_mv=2.3243e-06
 if_node_pole_mhz=331.81
 if_pole_mhz=234.09
 if_droop_100_db=-0.62107
 delta_ps=86.13
 both_off_ps=0
 switching_factor_db=-4.1341
 predicted_gain_db=13.068
 predicted_ok=1
testmode ff_hot_lowv mismatch: lopol_phase_deg=180
 gain_lopol0_db=16.903..17.413(sigma 0.124)
 gain_lopol1_db=16.9..17.412(sigma 0.124)
 testmode_gain_db=16.9..17.412(sigma 0.124)
 offset_lopol0_mv=-7.1391..6.6216(sigma 3.14)
 offset_lopol1_mv=-6.5993..4.2079(sigma 2.77)
 offset_worst_mv=-7.1391..6.6216(sigma 3.3)
 if_node_pole_mhz=328.85..334.57(sigma 1.33)
 if_pole_mhz=232.33..235.54(sigma 0.804)
 if_droop_100_db=-0.63127..-0.61333(sigma 0.00439)
 delta_ps=76.366..93.374(sigma 3.54)
 both_off_ps=0
 switching_factor_db=-4.1715..-4.0887(sigma 0.0173)
 predicted_gain_db=12.749..13.287(sigma 0.125)
 predicted_ok=1
```
