# Crossing ss_hot_reslow, bench testmode

Written by make crossings. Netlists: laimix_core, extracted by Magic; laimix_replica; laimix_lobuf; laimix_ifbuf.
In the sampled benches (oppoint, testmode) the replay figures (headroom, V_dsat,
delta, switching factor) come from replay devices in a companion deck, which
carry their own mismatch draws.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase of the 20 MHz test-mode gain, LOPOL high against LOPOL low | at least 170, at most 190 | 180 | deg | ss_hot_reslow | 180 | 180 | met on the schematic |
| Share of 30 mismatch samples whose test-mode gain times the switching factor reaches 9 dB (28 of 30) | at least 0.93 | 1 |  | ss_hot_reslow, mean of 30 samples | 1 | 1 | met on the schematic |
| IF output DC offset, the worse LOPOL state, mean plus and minus 3 sigma, no trim | at least -25, at most 25 | -10.61 | mV | ss_hot_reslow, 3sigma of 30 samples | -10.61 | 9.1192 | met on the schematic |
| IF path -3 dB frequency in test mode, RF nodes to IF pins, keeps a 100 MHz IF within 1 dB | at least 200 | 229.66 | MHz | ss_hot_reslow | 229.66 | 229.66 | met on the schematic |

```
testmode ss_hot_reslow: lopol_phase_deg=180
 gain_lopol0_db=18.358
 gain_lopol1_db=18.358
 testmode_gain_db=18.358
 offset_lopol0_mv=-1.4619e-06
 offset_lopol1_mv=2.297e-06
 offset_worst_mv=2.297e-06
 if_node_pole_mhz=327.96
 if_pole_mhz=229.66
 if_droop_100_db=-0.64205
 delta_ps=62.509
 both_off_ps=0
 switching_factor_db=-4.0337
 predicted_gain_db=14.325
 predicted_ok=1
testmode ss_hot_reslow mismatch: lopol_phase_deg=180
 gain_lopol0_db=18.035..18.606(sigma 0.139)
 gain_lopol1_db=18.036..18.606(sigma 0.139)
 testmode_gain_db=18.035..18.606(sigma 0.139)
 offset_lopol0_mv=-7.1268..6.3351(sigma 3.13)
 offset_lopol1_mv=-6.7063..4.0856(sigma 2.79)
 offset_worst_mv=-7.1268..6.3351(sigma 3.29)
 if_node_pole_mhz=324.93..331.08(sigma 1.49)
 if_pole_mhz=227.87..231.17(sigma 0.79)
 if_droop_100_db=-0.65272..-0.63353(sigma 0.00456)
 delta_ps=55.344..77.511(sigma 4.87)
 both_off_ps=0
 switching_factor_db=-4.0937..-4.0096(sigma 0.0183)
 predicted_gain_db=13.985..14.56(sigma 0.142)
 predicted_ok=1
```
