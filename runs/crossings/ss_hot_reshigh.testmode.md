# Crossing ss_hot_reshigh, bench testmode

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low | at least 170, at most 190 | 180 | deg | ss_hot_reshigh | 180 | 180 | met on the schematic |
| Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30) | at least 0.93 | 1 |  | ss_hot_reshigh, mean of 30 samples | 1 | 1 | met on the schematic |
| IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim | at least -25, at most 25 | -12.423 | mV | ss_hot_reshigh, 3sigma of 30 samples | -12.423 | 10.692 | met on the schematic |
| IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB | at least 200 | 265.18 | MHz | ss_hot_reshigh | 265.18 | 265.18 | met on the schematic |

```
testmode ss_hot_reshigh: lopol_phase_deg=180
 gain_lopol0_db=23.273
 gain_lopol1_db=23.273
 testmode_gain_db=23.273
 offset_lopol0_mv=-2.7262e-06
 offset_lopol1_mv=4.2533e-06
 offset_worst_mv=4.2533e-06
 if_node_pole_mhz=418.69
 if_pole_mhz=265.18
 if_droop_100_db=-0.47772
 delta_ps=55.825
 both_off_ps=0
 switching_factor_db=-4.0111
 predicted_gain_db=19.262
 predicted_ok=1
testmode ss_hot_reshigh mismatch: lopol_phase_deg=180..180(sigma 0.000761)
 gain_lopol0_db=22.808..23.727(sigma 0.209)
 gain_lopol1_db=22.809..23.727(sigma 0.209)
 testmode_gain_db=22.808..23.727(sigma 0.209)
 offset_lopol0_mv=-7.8574..6.8744(sigma 3.54)
 offset_lopol1_mv=-6.5811..4.048(sigma 2.87)
 offset_worst_mv=-7.8574..6.8744(sigma 3.85)
 if_node_pole_mhz=415.76..419.63(sigma 1.17)
 if_pole_mhz=263.66..265.86(sigma 0.685)
 if_droop_100_db=-0.48412..-0.47557(sigma 0.00259)
 delta_ps=55.166..76.123(sigma 4.96)
 both_off_ps=0
 switching_factor_db=-4.0876..-4.009(sigma 0.0183)
 predicted_gain_db=18.759..19.703(sigma 0.213)
 predicted_ok=1
```
